# =============================================================================
# test_datasheet.py    Datasheet generator on a synthetic sign-off run
# =============================================================================

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from ikatank import datasheet, model, post, runs
from test_tune_runs import linear_curve, printed_figures, write_tune_run

CASES = Path(__file__).parent / "cases"
CONFIG = "tests/cases/datasheet_spec.toml"
README = CASES / "datasheet_readme.md"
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
    ("tune_overlap",       "tt",                          46.87606,  "MHz",    "46.88"),
    ("tune_overlap",       "ss_hot",                      18.2,      "MHz",    "18.20"),
    ("tune_overlap",       "ff_cold",                     30.5,      "MHz",    "30.50"),
    ("tune_coverage",      "tt",                          60.21656,  "MHz",    "60.22"),
    ("tune_coverage",      "ss_hot",                      5.0,       "MHz",    "5.000"),
    ("tune_coverage",      "ff_cold",                     20.0,      "MHz",    "20.00"),
    ("kvco_max",           "tt",                          148.3010,  "MHz/V",  "148.3"),
    ("kvco_max",           "ss_hot",                      120.0,     "MHz/V",  "120.0"),
    ("kvco_max",           "ff_cold",                     160.4,     "MHz/V",  "160.4"),
    ("amplitude_tuned_low",  "tt, 3sigma of 10 samples",      0.51,  "V",      None),
    ("amplitude_tuned_low",  "tt, 3sigma of 10 samples",      0.66,  "V",      "0.5100 to 0.6600"),
    ("amplitude_tuned_low",  "ss_hot, 3sigma of 10 samples",  0.49,  "V",      None),
    ("amplitude_tuned_low",  "ss_hot, 3sigma of 10 samples",  0.64,  "V",      "0.4900 to 0.6400"),
    ("amplitude_tuned_high", "tt, 3sigma of 10 samples",      0.53,  "V",      None),
    ("amplitude_tuned_high", "tt, 3sigma of 10 samples",      0.70,  "V",      "0.5300 to 0.7000"),
]
# Corners of the least overlap and of the largest KVCO in VALUES
OVERLAP_CORNER, KVCO_CORNER = "ss_hot", "ff_cold"
STATUSES = {
    "startup_time": ("met on the schematic", "met"),
    "amplitude_mismatch": ("missed on the schematic", "**unmet**"),
    "power": ("met on the schematic", "met"),
    "band_low": ("met on the schematic", "met"),
    "band_high": ("met on the schematic", "met"),
    "phase_noise": ("met on the schematic", "met"),
    "phase_noise_typ": ("not measured (stretch)", "**unmet**, not measured, stretch"),
    "logic_bench": ("met", "met"),
    "tune_overlap": ("met on the schematic", "met"),
    "tune_coverage": ("met on the schematic", "met"),
    "kvco_max": ("missed on the schematic", "**unmet**"),
    "amplitude_tuned_low": ("met on the schematic", "met"),
    "amplitude_tuned_high": ("met on the schematic", "met"),
}
# Tuning curves of each corner, as band-code middle, step and KVCO
CURVES = {"tt": (2.60, 40.0, 100.0), "ss_hot": (2.50, 35.0, 90.0), "ff_cold": (2.70, 45.0, 130.0)}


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


def corner_curve(corner):
    middle, step, kvco = CURVES[corner]
    return lambda code: linear_curve(code, middle, step, kvco)


@pytest.fixture(scope="module")
def tune_runs(tmp_path_factory):
    """Tune runs at tt and ss_hot with their post logs, and make tune's curves at ff_cold."""
    folder = tmp_path_factory.mktemp("tune")
    for corner in ("tt", "ss_hot"):
        write_tune_run(folder / corner, corner_curve(corner))
        grid, curves = post.tuning_curves(folder / corner)
        figures = printed_figures(runs.tuning_summary(grid, curves), curves)
        (folder / corner / "post.log").write_text("".join(f"{name} = {value:.10g}\n"
                                                          for name, value in figures.items()))
    grid = post.tune_grid()
    curves = {code: (corner_curve("ff_cold")(code)(grid), np.full(grid.size, 130e6)) for code in range(8)}
    runs.write_curves(folder / "curves.csv", runs.curve_lines("ff_cold", grid, curves))
    return folder


@pytest.fixture
def run(tmp_path, tune_runs):
    run = tmp_path / "run"
    spec = run / "spec"
    for corner in ("tt", "ss_hot"):
        shutil.copytree(tune_runs / corner, spec / "tune" / corner)
    shutil.copy(tune_runs / "curves.csv", tmp_path / "curves.csv")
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
        write_log(spec / "conduction" / corner,
                  {"angle_n_deg": 149.0 + CORNERS.index(corner), "angle_p_deg": 177.0,
                   "i1_i0_n": 1.66, "i1_i0_p": 1.56}, "command.log")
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


def generate(run, readme=README):
    doc = run.parent / "doc"
    status = datasheet.main(["--run", str(run), "--samples", str(run.parent / "samples.csv"),
                             "--config", CONFIG, "--doc", str(doc), "--curves", str(run.parent / "curves.csv"),
                             "--readme", str(readme)])
    return status, doc


def spec_lines(text, table=0):
    """Cells of a table of rows, by row name and column title; table 1 is the tuning rows'."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.startswith("Row ")][table]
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
    for plot in ("calibration", "amplitude", "band", "phase_noise", "mismatch", "tuning", "kvco", "pn_tuning"):
        assert (doc / f"datasheet_{plot}.png").stat().st_size < 60_000

    tuning = spec_lines((doc / "datasheet.rst").read_text(), table=1)
    assert [line["Row"] for line in tuning] == list(datasheet.TUNE_ROWS)
    for line in tuning:
        assert line == cells[line["Row"]]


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


# -----------------------------------------------------------------------------
# Fine tuning
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_tuning_corners_are_plotted(run, order):
    write_values(run, order)
    status, doc = generate(run)
    assert status == 0
    text = " ".join((doc / "datasheet.rst").read_text().split())
    assert f"at tt and at {OVERLAP_CORNER}, the corner of the least overlap" in text
    assert f"at tt and at {KVCO_CORNER}, the corner of the largest KVCO" in text
    assert "Curves at tt and ss_hot from the tune bench of the run in" in text
    assert "at ff_cold from make tune's curves in" in text


def test_vtune_pin_is_listed_with_its_standby_state(run):
    status, doc = generate(run)
    assert status == 0
    lines = (doc / "datasheet.rst").read_text().splitlines()
    row = lines.index("   * - VTUNE")
    assert lines[row + 3] == "     - leakage only, the tuning node is held at VCM_REF"


def test_readme_without_vtune_fails(run, tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("".join(line for line in README.read_text().splitlines(keepends=True)
                              if not line.startswith("| VTUNE")))
    status, doc = generate(run, readme)
    assert status == 1
    assert "differ from the standby table" in capsys.readouterr().err
    assert not doc.exists()


def test_missing_tune_record_fails(run, capsys):
    (run / "spec" / "tune" / "tt" / "tune.raw").unlink()
    status, doc = generate(run)
    assert status == 1
    assert "tune.raw: no such raw file" in capsys.readouterr().err
    assert not doc.exists()


def test_post_that_disagrees_with_the_record_fails(run, capsys):
    path = run / "spec" / "tune" / "ss_hot" / "post.log"
    figures = datasheet.read_figures(path)
    figures["f2_high_ghz"] += 0.001
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    status, doc = generate(run)
    assert status == 1
    assert "f2_high_ghz" in capsys.readouterr().err
    assert not doc.exists()


def test_missing_curves_fail(run, capsys):
    (run.parent / "curves.csv").unlink()
    status, doc = generate(run)
    assert status == 1
    assert "curves.csv: no such file" in capsys.readouterr().err
    assert not doc.exists()


@pytest.mark.parametrize("garble", [
    lambda lines: [lines[0].replace("tune_v", "vtune")] + lines[1:],
    lambda lines: lines[:5] + [lines[5].replace(".", "x", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5] + ",1"] + lines[6:],
    lambda lines: [line for line in lines if not line.startswith("ff_cold,5,")],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: [line.replace("ff_cold", "ss_hot") for line in lines],
], ids=["header", "number", "field", "code", "point", "corner"])
def test_garbled_curves_fail(run, capsys, garble):
    path = run.parent / "curves.csv"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    status, doc = generate(run)
    assert status == 1
    assert "curves.csv" in capsys.readouterr().err
    assert not doc.exists()


# -----------------------------------------------------------------------------
# FM terms of the model
# -----------------------------------------------------------------------------

def tuning_table():
    """Varactors whose capacitance falls linearly with well voltage less gate voltage."""
    tune = [round(0.1 + 0.1 * row, 2) for row in range(17)]
    common = [round(0.55 + 0.1 * column, 2) for column in range(9)]
    return {
        "tank_band": 3, "tune_point_v": 0.95, "cm_point_v": 0.95, "coil_l_h": 3e-9, "coil_r_ohm": 0.0,
        "running_f_hz": 2.45e9, "cm_slope_hz_per_v": -50e6, "vbn_slope_hz_per_v": -20e6,
        "cv_frequency_hz": 2.44e9,
        "cv_tune_v": tune, "cv_cm_v": common,
        "cv_c_f": [[1.3e-12 - 40e-15 * (well - gate) for gate in common] for well in tune],
        "cv_g_s": [[0.3e-3] * len(common) for _ in tune],
        "band_c_f": [1.3e-12 + 0.1e-12 * (band - 3) for band in range(8)], "band_g_s": [0.5e-3] * 8,
        "bias_ports": [], "port_levels_v": [], "port_slopes_f_per_v": [],
        "fm_code": 5, "fm_nodes": ["tune", "cm", "vbn"],
        "fm_cross_v2": {"tune": [[4e-16, 0, 0], [0, 0, 0], [0, 0, 0]], "cm": [[0, 0, 0], [0, 9e-16, 0], [0, 0, 0]],
                        "vbn": [[0, 0, 0], [0, 0, 0], [0, 0, 1e-20]]},
        "tone_gains": {"vtune": [[1.0, 0.0], [0.0, 0.0], [0.0, 0.0]], "vcm_ref": [[0.0, 0.0], [1.0, 0.0], [0.0, 0.0]],
                       "vbn": [[0.0, 0.0], [0.0, 0.0], [1.0, 0.0]]},
    }


def add_fm(run, tuning=True, printed=True):
    parameters = json.loads((CASES / "datasheet_parameters.json").read_text())
    if tuning:
        parameters["tuning"] = tuning_table()
    result = model.evaluate(parameters)
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        (folder / "parameters.json").write_text(json.dumps(parameters))
        if printed:
            with open(folder / "command.log", "a") as log:
                log.write("pn_fm_tune_dbc = -117.0\npn_fm_cm_dbc = -103.01\n")
    return result


def test_fm_terms_are_tabled_and_plotted(run):
    result = add_fm(run)
    assert result["pn_fm_cm_dbc"] == pytest.approx(-119.25, abs=0.01)
    status, doc = generate(run)
    assert status == 0
    lines = (doc / "datasheet.rst").read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith("Source ")))
    assert lines[start].split() == ["Source", *CORNERS]
    assert lines[start + 2].split() == ["tune", "-117.0", "-117.0", "-117.0"]
    assert lines[start + 3].split() == ["cm", "-103.0", "-103.0", "-103.0"]
    assert lines[start + 4].split() == ["total", "-116.7", "-115.2", "-117.1"]
    assert (doc / "datasheet_phase_noise.png").stat().st_size < 60_000


@pytest.mark.parametrize("tuning, printed, message", [
    (True, False, "no pn_fm_*_dbc figure"),
    (False, True, "FM terms printed"),
])
def test_fm_terms_without_their_table_fail(run, capsys, tuning, printed, message):
    add_fm(run, tuning, printed)
    status, doc = generate(run)
    assert status == 1
    assert message in capsys.readouterr().err
    assert not doc.exists()
