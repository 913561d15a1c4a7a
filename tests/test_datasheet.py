# =============================================================================
# test_datasheet.py    Datasheet generator on a synthetic sign-off run
# =============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from ikatank import datasheet

CASES = Path(__file__).parent / "cases"
CONFIG = "tests/cases/datasheet_spec.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
BAND = {"tt": 2.60, "ss_hot": 2.50, "ff_cold": 2.70}
PHASE_NOISE = {"tt": -116.7, "ss_hot": -115.2, "ff_cold": -117.1}

# Row, where, value and unit of values.csv, and the cell each gives
VALUES = [
    ("startup_time",       "tt",                          8.940339,  "ns",     "8.940"),
    ("startup_time",       "ss_hot",                      13.74734,  "ns",     "13.75"),
    ("startup_time",       "ff_cold",                     7.175145,  "ns",     "7.175"),
    ("amplitude_mismatch", "tt, 3sigma of 10 samples",      0.565443,  "V",      None),
    ("amplitude_mismatch", "tt, 3sigma of 10 samples",      0.673424,  "V",      "0.5654 to 0.6734"),
    ("amplitude_mismatch", "ss_hot, 3sigma of 10 samples",  0.606810,  "V",      None),
    ("amplitude_mismatch", "ss_hot, 3sigma of 10 samples",  0.653234,  "V",      "0.6068 to 0.6532"),
    ("amplitude_mismatch", "ff_cold, 3sigma of 10 samples", 0.545418,  "V",      None),
    ("amplitude_mismatch", "ff_cold, 3sigma of 10 samples", 0.727766,  "V",      "0.5454 to 0.7278"),
    ("power",              "tt",                          3.876736,  "mW",     "3.877"),
    ("band_low",           "tt",                          2.233369,  "GHz",    "2.233"),
    ("band_low",           "ss_hot",                      2.132435,  "GHz",    "2.132"),
    ("band_low",           "ff_cold",                     2.343273,  "GHz",    "2.343"),
    ("band_high",          "tt",                          2.600241,  "GHz",    "2.600"),
    ("band_high",          "ss_hot",                      2.496325,  "GHz",    "2.496"),
    ("band_high",          "ff_cold",                     2.704197,  "GHz",    "2.704"),
    ("phase_noise",        "tt",                          -116.7,    "dBc/Hz", "-116.7"),
    ("phase_noise",        "ss_hot",                      -115.2,    "dBc/Hz", "-115.2"),
    ("phase_noise",        "ff_cold",                     -117.1,    "dBc/Hz", "-117.1"),
    ("logic_bench",        "tt",                          0.0,       "",       "0"),
]
STATUSES = {
    "startup_time": ("met on the schematic", "met"),
    "amplitude_mismatch": ("missed on the schematic", "**unmet**"),
    "power": ("met on the schematic", "met"),
    "band_low": ("met on the schematic", "met"),
    "band_high": ("met on the schematic", "met"),
    "phase_noise": ("met on the schematic", "met"),
    "phase_noise_typ": ("not measured (stretch)", "**unmet**, not measured, stretch"),
    "logic_bench": ("met", "met"),
}


# -----------------------------------------------------------------------------
# Synthetic run
# -----------------------------------------------------------------------------

def write_raw(path, time, vectors):
    """ngspice binary raw file of one transient plot."""
    names = ["time", *vectors]
    header = [
        "Title: synthetic calibrate", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:", ""]
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes("\n".join(header).encode() + data.tobytes())


def calibration(path):
    time = np.arange(0, 100e-9, 25e-12)
    enabled = time >= 5e-9
    swing = 0.3 * np.sin(2 * np.pi * 0.5e9 * (time - 5e-9)) * enabled
    code = np.where(time < 40e-9, 31, 5)
    vectors = {"v(outp)": 1.0 + swing, "v(outn)": 1.0 - swing,
               "v(done)": 1.8 * (time >= 80e-9), "v(en)": 1.8 * enabled,
               "v(vdd)": np.full(time.size, 1.8)}
    vectors.update({f"v(code{bit})": 1.8 * ((code >> bit) & 1) for bit in range(5)})
    write_raw(path, time, vectors)


def write_log(folder, figures, name="post.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def write_values(run, order):
    lines = VALUES if order == "forward" else VALUES[::-1]
    text = "row,where,value,unit,netlist\n"
    text += "".join(f'{row},"{where}",{value},{unit},schematic\n' for row, where, value, unit, _ in lines)
    (run / "spec" / "values.csv").write_text(text)


@pytest.fixture
def run(tmp_path):
    run = tmp_path / "run"
    spec = run / "spec"
    (spec / "calibrate" / "tt").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "FAIL", "figures": {}}))
    write_values(run, "forward")

    rows = datasheet.config_entries(CONFIG, "spec")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    table += [f"| {row['about']} | | | | | | | {STATUSES[row['name']][0]} |" for row in rows]
    (spec / "table.md").write_text("\n".join(table) + "\n")

    calibration(spec / "calibrate" / "tt" / "calibrate.raw")
    write_log(spec / "code0" / "tt", {"amp_diff_v": 0.43})
    write_log(spec / "startup" / "tt", {"t90_ns": 8.9, "amp31_v": 1.12})
    parameters = (CASES / "datasheet_parameters.json").read_text()
    for corner in CORNERS:
        write_log(spec / "band" / corner,
                  {f"f{code}_ghz": BAND[corner] - 0.05 * code for code in range(8)})
        write_log(spec / "model" / corner,
                  {"held_code": 4, "held_amp_v": 0.56, "transistor_code": 5, "transistor_amp_v": 0.6,
                   "model_code": 4, "model_amp_v": 0.57, "trip_v": 0.56,
                   "pn_1mhz_dbc": PHASE_NOISE[corner]}, "command.log")
        (spec / "model" / corner / "parameters.json").write_text(parameters)

    samples = ["corner,sample,trip_v,code,amp_v"]
    samples += [f"{corner},{corner}_sample_{index},0.56,{4 + index % 2},{0.56 + 0.03 * (index % 2)}"
                for corner in ("tt", "ss_hot") for index in range(10)]
    (tmp_path / "samples.csv").write_text("\n".join(samples) + "\n")
    return run


def generate(run):
    doc = run.parent / "doc"
    status = datasheet.main(["--run", str(run), "--samples", str(run.parent / "samples.csv"),
                             "--config", CONFIG, "--doc", str(doc)])
    return status, doc


def spec_lines(text):
    """Cells of the specification table, by row name and column title."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Row "))
    rule = lines[start - 1]
    bounds, position = [], 0
    for width in (len(group) for group in rule.split("  ") if group):
        position = rule.index("=" * width, position)
        bounds.append((position, position + width))
        position += width
    bounds[-1] = (bounds[-1][0], None)
    cut = lambda line: [line[first:last].strip() for first, last in bounds]
    titles = cut(lines[start])
    body = []
    for line in lines[start + 2:]:
        if line.startswith("="):
            break
        body.append(dict(zip(titles, cut(line))))
    return body


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_table_has_each_row_once_with_its_values(run, order):
    write_values(run, order)
    status, doc = generate(run)
    assert status == 0
    body = spec_lines((doc / "datasheet.rst").read_text())

    names = [row["name"] for row in datasheet.config_entries(CONFIG, "spec")]
    assert [line["Row"] for line in body] == names
    cells = {line["Row"]: line for line in body}
    for row, where, _, _, cell in VALUES:
        if cell is not None:
            assert cells[row][where.split(",")[0]] == cell, (row, where)
    assert cells["power"]["ss_hot"] == "" and cells["phase_noise_typ"]["tt"] == ""
    for name, (_, shown) in STATUSES.items():
        assert cells[name]["Status"] == shown
    for plot in ("calibration", "amplitude", "band", "phase_noise", "mismatch"):
        assert (doc / f"datasheet_{plot}.png").stat().st_size < 60_000


def test_worst_phase_noise_corner_is_named(run):
    status, doc = generate(run)
    assert status == 0
    text = (doc / "datasheet.rst").read_text()
    assert text.startswith(".. ====")
    assert "Generated by ikatank/datasheet.py" in text.splitlines()[1]
    assert "The sign-off verdict is FAIL." in text
    assert "spec/model/ss_hot/parameters.json" in text


def test_missing_report_fails(run, capsys):
    (run / "report.json").unlink()
    status, doc = generate(run)
    assert status == 1
    assert "report.json" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("8.940339", "8.94O339"),
    lambda text: text.replace(",ns,schematic", ",ns", 1),
    lambda text: text.replace('"ss_hot"', '"ss_warm"', 1),
    lambda text: text.replace("row,where", "row;where"),
    lambda text: text + "pushing,tt,17.6,MHz/V,schematic\n",
], ids=["number", "field", "corner", "header", "row"])
def test_garbled_values_fail(run, capsys, garble):
    path = run / "spec" / "values.csv"
    path.write_text(garble(path.read_text()))
    status, doc = generate(run)
    assert status == 1
    assert "values.csv" in capsys.readouterr().err
    assert not doc.exists()


def test_missing_figure_fails(run, capsys):
    write_log(run / "spec" / "band" / "ff_cold", {"f0_ghz": 2.7})
    status, doc = generate(run)
    assert status == 1
    assert "no figure f1_ghz" in capsys.readouterr().err
    assert not doc.exists()
