# =============================================================================
# test_tune_runs.py    Tests of the tuning and VTUNE rail review runs
# =============================================================================

import sys

import numpy as np
import pytest

from ikatank import post, runs
from ikatank.measure import MeasureError

# Tuning node of each segment of the synthetic tune record: 0.16 V outside
# the window, with the frequency 20 MHz off its curve as if still settling,
# and rising by 40 mV a ns inside it. A post that reads a wider window takes
# in the settling cycles, one that reads a narrower window leaves them to
# the curves here, and one that starts 1 ns later misses 0.2 V.
REST_V, REST_OFFSET_HZ, RAMP_RATE = 0.16, 20e6, 0.04e9
RAMP_DELAY = post.TUNE_WINDOW[0]
STEP_S = 4e-12


# -----------------------------------------------------------------------------
# Synthetic tune runs
# -----------------------------------------------------------------------------

def write_raw(path, time, vectors):
    """ngspice binary raw file of one transient plot."""
    names = ["time", *vectors]
    header = [
        "Title: synthetic tune", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:", ""]
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes("\n".join(header).encode() + data.tobytes())


def linear_curve(code, middle_ghz=2.6, step_mhz=40.0, kvco_mhz_per_v=100.0):
    """Frequency against tuning voltage of one band code, in Hz."""
    return lambda volts: (middle_ghz * 1e9 - step_mhz * 1e6 * code
                          + kvco_mhz_per_v * 1e6 * (np.asarray(volts) - 0.9))


def write_tune_run(folder, curve_of_code=linear_curve):
    """tune.raw with one segment a band code, each following its curve."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(post.TUNE_FIRST - 5e-9, post.TUNE_FIRST + 8 * post.TUNE_SEGMENT, STEP_S)
    code = np.clip((time - post.TUNE_FIRST) // post.TUNE_SEGMENT, 0, 7).astype(int)
    into = time - post.TUNE_FIRST - code * post.TUNE_SEGMENT - RAMP_DELAY
    ramping = (into >= 0) & (into < post.TUNE_WINDOW[1] - post.TUNE_WINDOW[0])
    node = np.where(ramping, REST_V + RAMP_RATE * into, REST_V)
    frequency = np.choose(code, [curve_of_code(band)(node) for band in range(8)]) + REST_OFFSET_HZ * ~ramping
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP_S)))
    swing = 0.3 * np.sin(phase + 0.3)
    write_raw(folder / "tune.raw", time, {"v(outp)": 0.95 + swing, "v(outn)": 0.95 - swing, "v(xdut.tune)": node})


def post_log(folder, figures):
    (folder / "post.log").write_text("".join(f"{name} = {value:.10g}\n" for name, value in figures.items()))


def printed_figures(summary, curves):
    """Figures as the tune bench's post prints them."""
    figures = {name: summary[name] for name in ("overlap_min_mhz", "cover_margin_mhz", "kvco_max_mhz_per_v")}
    for code, (values, slopes) in curves.items():
        figures[f"f{code}_low_ghz"] = values[0] / 1e9
        figures[f"f{code}_high_ghz"] = values[-1] / 1e9
        figures[f"kvco{code}_max_mhz_per_v"] = np.max(np.abs(slopes)) / 1e6
    return figures


# -----------------------------------------------------------------------------
# Tuning curves
# -----------------------------------------------------------------------------

def test_curves_of_known_lines(tmp_path):
    write_tune_run(tmp_path)
    grid, curves = post.tuning_curves(tmp_path)
    assert grid[0] == pytest.approx(0.2) and grid[-1] == pytest.approx(1.6) and grid.size == 141
    for code, (values, slopes) in curves.items():
        assert values / 1e6 == pytest.approx(linear_curve(code)(grid) / 1e6, abs=0.05)
        assert slopes / 1e6 == pytest.approx(np.full(grid.size, 100.0), abs=0.2)

    # ranges 2.53 GHz to 2.67 GHz less 40 MHz a code: 100 MHz of overlap,
    # and a union of 2.25 GHz to 2.67 GHz
    summary = runs.tuning_summary(grid, curves)
    assert summary["overlap_min_mhz"] == pytest.approx(100.0, abs=0.1)
    assert summary["cover_margin_mhz"] == pytest.approx(140.0, abs=0.1)
    assert summary["f_lowest_ghz"] == pytest.approx(2.25, abs=1e-4)
    assert summary["f_highest_ghz"] == pytest.approx(2.67, abs=1e-4)


def test_record_that_misses_the_range_fails(tmp_path):
    write_tune_run(tmp_path)
    with pytest.raises(MeasureError, match="the record covers"):
        post.tuning_curves(tmp_path, window=(post.TUNE_WINDOW[0] + 3e-9, post.TUNE_WINDOW[1]))


def test_window_is_the_posts(tmp_path, capsys):
    write_tune_run(tmp_path)
    assert post.main(["tune", "--folder", str(tmp_path)]) == 0, capsys.readouterr().err
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}
    grid, curves = post.tuning_curves(tmp_path)
    runs.check_printed(runs.tuning_summary(grid, curves), curves, printed, "post")

    # the settling cycles move the fit at 0.2 V when they are read
    early = post.tuning_curves(tmp_path, window=(post.TUNE_WINDOW[0] - 5e-9, post.TUNE_WINDOW[1]))[1]
    assert abs(early[0][0][0] - curves[0][0][0]) > 1e5


def test_short_record_fails(tmp_path):
    write_tune_run(tmp_path)
    data = (tmp_path / "tune.raw").read_bytes()
    header = data.index(b"Binary:\n") + len(b"Binary:\n")
    points = (len(data) - header) // 32
    text = data[:header].replace(f"No. Points: {points}".encode(), f"No. Points: {points * 7 // 8}".encode())
    (tmp_path / "tune.raw").write_bytes(text + data[header:header + 32 * (points * 7 // 8)])
    with pytest.raises(MeasureError, match="outside the data"):
        post.tuning_curves(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="tune.raw: no such raw file"):
        post.tuning_curves(tmp_path)


def flat_curves(ranges, kvco):
    """Curves on a three-point grid with the given ranges and largest slopes."""
    grid = np.array([0.2, 0.9, 1.6])
    return grid, {code: (np.array([low, (low + high) / 2, high]), np.array([0.5, 1.0, 0.8]) * peak)
                  for code, ((low, high), peak) in enumerate(zip(ranges, kvco))}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_overlap_and_kvco_in_both_orders(reverse):
    ranges = [(2.50e9, 2.60e9), (2.45e9, 2.55e9), (2.42e9, 2.48e9), (2.35e9, 2.44e9)]
    kvco = [120e6, 90e6, 140e6, 100e6]
    if reverse:
        ranges, kvco = ranges[::-1], kvco[::-1]
    summary = runs.tuning_summary(*flat_curves(ranges, kvco))
    # 50, 30 and 20 MHz, the least between the two lowest ranges
    assert summary["overlap_min_mhz"] == pytest.approx(20.0)
    assert summary["overlap_codes"] == ((2, 3) if not reverse else (0, 1))
    assert summary["kvco_max_mhz_per_v"] == pytest.approx(140.0)
    assert summary["kvco_code"] == (2 if not reverse else 1)
    assert summary["kvco_at_v"] == pytest.approx(0.9)


def test_printed_figures_must_match_the_curves(tmp_path):
    grid, curves = flat_curves([(2.50e9, 2.60e9), (2.45e9, 2.55e9)], [120e6, 90e6])
    summary = runs.tuning_summary(grid, curves)
    printed = printed_figures(summary, curves)
    runs.check_printed(summary, curves, printed, "tt")

    with pytest.raises(MeasureError, match="f1_low_ghz is 2.451 in the post"):
        runs.check_printed(summary, curves, dict(printed, f1_low_ghz=2.451), "tt")
    del printed["kvco0_max_mhz_per_v"]
    with pytest.raises(MeasureError, match="no figure kvco0_max_mhz_per_v"):
        runs.check_printed(summary, curves, printed, "tt")


def test_curves_file_has_every_grid_point(tmp_path):
    grid, curves = flat_curves([(2.50e9, 2.60e9), (2.45e9, 2.55e9)], [120e6, 90e6])
    runs.write_curves(tmp_path / "curves.csv", runs.curve_lines("tt", grid, curves))
    lines = (tmp_path / "curves.csv").read_text().splitlines()
    assert lines[0] == ",".join(runs.CURVES_HEADER)
    assert lines[1:4] == ["tt,0,0.200,2.500000,60.000", "tt,0,0.900,2.550000,120.000",
                          "tt,0,1.600,2.600000,96.000"]
    assert len(lines) == 1 + 2 * grid.size


# -----------------------------------------------------------------------------
# VTUNE at the rails
# -----------------------------------------------------------------------------

RAIL_FIGURES = dict.fromkeys(runs.RAILTUNE, 1.0)


def rail_folder(root, name, pin, code):
    folder = root / name
    folder.mkdir(parents=True)
    post_log(folder, dict(RAIL_FIGURES, vtune_pin_v=pin, code=code))
    return folder


def test_levels_of_a_corner():
    assert runs.pin_levels("ss_cold") == (0.0, 0.95, 1.62)
    assert runs.pin_levels("ff_hot") == (0.0, 0.95, 1.98)
    with pytest.raises(MeasureError, match="no corner ss_warm"):
        runs.pin_levels("ss_warm")


def test_runs_are_keyed_by_the_measured_pin(tmp_path):
    folders = [rail_folder(tmp_path, "ss_cold_vtune_1.62", 1.6195, 6),
               rail_folder(tmp_path, "ss_cold_vtune_0.0", 1e-6, 5),
               rail_folder(tmp_path, "ss_cold_vtune_0.95", 0.9502, 5)]
    found = runs.by_level(folders, (0.0, 0.95, 1.62), runs.RAILTUNE)
    assert {level: figures["code"] for level, figures in found.items()} == {0.0: 5, 0.95: 5, 1.62: 6}


@pytest.mark.parametrize("pins, message", [
    ((0.0, 0.95, 1.30), "matches no single level"),
    ((0.0, 0.95, 0.951), "matches no single level"),
    ((0.0, 0.95), "expected"),
])
def test_runs_at_wrong_levels_fail(tmp_path, pins, message):
    folders = [rail_folder(tmp_path, f"run_{index}", pin, 5) for index, pin in enumerate(pins)]
    with pytest.raises(MeasureError, match=message):
        runs.by_level(folders, (0.0, 0.95, 1.62), runs.RAILTUNE)


def test_run_without_a_figure_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    post_log(folder, {"vtune_pin_v": 0.0, "code": 5})
    with pytest.raises(MeasureError, match="no t90_ns"):
        runs.by_level([folder], (0.0, 0.95, 1.62), runs.RAILTUNE)


@pytest.mark.parametrize("codes, failures", [
    ({0.0: 6, 0.95: 5, 1.62: 4}, 0),
    ({0.0: 7, 0.95: 5, 1.62: 5}, 1),
    ({0.0: 5, 0.95: 5, 1.62: 3}, 1),
    ({0.0: 3, 0.95: 5, 1.62: 7}, 2),
])
def test_codes_more_than_one_apart_fail(codes, failures):
    found = {level: {"code": code} for level, code in codes.items()}
    failed = runs.rail_failures("ss_cold", found, ("code",))
    assert len(failed) == failures
    for line in failed:
        assert line.startswith("ss_cold, VTUNE ") and "against 5 at 0.95 V" in line


def fake_signoff(tmp_path, monkeypatch, codes):
    """A signoff sim that writes one run a pin level, with the given code at each."""
    script = tmp_path / "signoff"
    figures = "".join(f"{name} = 1.0\\n" for name in runs.RAILTUNE if name not in ("vtune_pin_v", "code"))
    script.write_text(f"""#!{sys.executable}
import sys
from pathlib import Path
arguments = sys.argv[1:]
bench, corner = arguments[2], arguments[arguments.index("--corner") + 1]
out = Path(arguments[arguments.index("--out") + 1])
codes = {codes!r}
for text in arguments[arguments.index("--at") + 1].removeprefix("vtune=").split(","):
    folder = out / "spec" / bench / f"{{corner}}_vtune_{{text}}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("{figures}" + f"vtune_pin_v = {{text}}\\ncode = {{codes[text]}}\\n")
""")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(script))


@pytest.mark.parametrize("codes, status", [
    ({"0": 5, "0.95": 5, "1.62": 6}, 0),
    ({"0": 5, "0.95": 5, "1.62": 8}, 1),
])
def test_rail_review_fails_on_a_shifted_code(tmp_path, monkeypatch, capsys, codes, status):
    fake_signoff(tmp_path, monkeypatch, codes)
    assert runs.main(["railtune", "--corners", "ss_cold", "--build", str(tmp_path / "build")]) == status
    out = capsys.readouterr().out
    assert f"code_shift_max = {3 if status else 1}" in out
    assert ("Checks failed:" in out) == bool(status)


# -----------------------------------------------------------------------------
# make tune
# -----------------------------------------------------------------------------

def fake_tune_signoff(tmp_path, monkeypatch, template):
    """A signoff sim that copies a tune run to tt and leaves ss_cold unmeasured."""
    script = tmp_path / "signoff"
    script.write_text(f"""#!{sys.executable}
import shutil, sys
from pathlib import Path
arguments = sys.argv[1:]
out = Path(arguments[arguments.index("--out") + 1])
if Path({str(template)!r}).is_dir():
    shutil.copytree({str(template)!r}, out / "spec" / "tune" / "tt")
(out / "spec" / "tune" / "ss_cold").mkdir(parents=True)
print("row tune_overlap, not measured: 1 of 2 runs gave no value: at ss_cold, the post failed")
sys.exit(1)
""")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(script))


def test_unmeasured_rows_are_returned_only_when_asked(tmp_path, monkeypatch):
    fake_tune_signoff(tmp_path, monkeypatch, tmp_path / "absent")
    with pytest.raises(MeasureError, match="exited with 1"):
        runs.simulate("c.toml", "tune", ["tt"], tmp_path / "first")
    missed = runs.simulate("c.toml", "tune", ["tt"], tmp_path / "second", unmeasured=True)
    assert missed == ["row tune_overlap, not measured: 1 of 2 runs gave no value: at ss_cold, the post failed"]


def test_tune_review_tables_the_corners_that_measured(tmp_path, monkeypatch, capsys):
    template = tmp_path / "template"
    write_tune_run(template)
    grid, curves = post.tuning_curves(template)
    post_log(template, printed_figures(runs.tuning_summary(grid, curves), curves))
    fake_tune_signoff(tmp_path, monkeypatch, template)

    build = tmp_path / "build"
    assert runs.main(["tune", "--corners", "tt ss_cold", "--build", str(build)]) == 1
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert figures["overlap_worst_mhz"] == pytest.approx(100.0, abs=0.1) and "Checks failed:" in out
    assert "ss_cold: " in out and "no such raw file" in out
    lines = (build / "curves.csv").read_text().splitlines()
    assert len(lines) == 1 + 8 * grid.size and all(line.startswith("tt,") for line in lines[1:])
