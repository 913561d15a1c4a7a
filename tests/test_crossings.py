# =============================================================================
# test_crossings.py    Tests of the crossings and blocks tables
# =============================================================================

from pathlib import Path

import pytest

from ikatank import blocks, crossings
from ikatank.measure import MeasureError

ROOT = Path(__file__).parent.parent
SPEC = "tests/cases/crossings_spec.toml"
CORNERS = ("ss_1v98_cold", "ff_1v62_hot")
BENCHES = (
    ("startup",   ("t90_ns",), ()),
    ("calibrate", ("amp_diff_v", "lo_swing_v", "power_mw"), ()),
    ("threshold", ("trip_v",), ()),
    ("buffer",    ("lo_swing_v",), ()),
)


def write_run(build, bench, corner, run_log="", post_log=None):
    folder = build / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


@pytest.fixture
def build(tmp_path):
    write_run(tmp_path, "startup", "ss_1v98_cold",
              "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n", "t90_ns = 55.5\n")
    write_run(tmp_path, "startup", "ff_1v62_hot", "", "t90_ns = 111\n")
    for corner, amplitude in zip(CORNERS, (0.582, 0.96)):
        write_run(tmp_path, "calibrate", corner, "",
                  f"amp_diff_v = {amplitude}\nlo_swing_v = 0.7\npower_mw = 4.1\n")
    for corner in CORNERS:
        write_run(tmp_path, "threshold", corner,
                  "diff_min            =  -5.8e-01 at=  4.0e-08\ntrip_v = 0.581\n")
        write_run(tmp_path, "buffer", corner, "lo_swing_v = 0.21\n")
    return tmp_path


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def test_rows_follow_the_include():
    rows = crossings.spec_rows(SPEC, ROOT)
    assert [row["name"] for row in rows][:2] == ["startup_time", "amplitude_typ"]
    assert len(rows) == 6


def test_limit_of_a_figure():
    rows = crossings.spec_rows(SPEC, ROOT)
    assert crossings.limit_of(rows, "calibrate.amp_diff_v")["name"] == "amplitude_corners"
    assert crossings.limit_of(rows, "calibrate.power_mw")["name"] == "power"
    assert crossings.limit_of(rows, "buffer.lo_swing_v")["name"] == "lo_swing"
    assert crossings.limit_of(rows, "threshold.trip_v") is None
    assert crossings.limit_text(crossings.limit_of(rows, "startup.t90_ns")) == \
        "at most 100 ns (startup_time)"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such configuration"):
        crossings.spec_rows("absent.toml", tmp_path)
    (tmp_path / "broken.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(MeasureError):
        crossings.spec_rows("broken.toml", tmp_path)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def test_table_marks_each_miss(build):
    values, errors = crossings.collect(build, BENCHES, CORNERS)
    assert errors == []
    assert values[("startup", "t90_ns", "ss_1v98_cold")] == 55.5
    assert values[("threshold", "trip_v", "ff_1v62_hot")] == 0.581

    text, missed = crossings.table(values, BENCHES, CORNERS, crossings.spec_rows(SPEC, ROOT))
    lines = {tuple(line.split()[:2]): line for line in text.splitlines()[1:]}
    assert "55.5 " in lines[("startup", "t90_ns")]
    assert "111*" in lines[("startup", "t90_ns")]
    assert "0.96*" in lines[("calibrate", "amp_diff_v")]
    assert "0.582 " in lines[("calibrate", "amp_diff_v")]
    assert lines[("threshold", "trip_v")].endswith("no row")
    assert "0.21*" in lines[("buffer", "lo_swing_v")]
    assert missed == [
        "startup.t90_ns = 111 at ff_1v62_hot, at most 100 ns (startup_time)",
        "calibrate.amp_diff_v = 0.96 at ff_1v62_hot, 0.48 to 0.72 V (amplitude_corners)",
        "buffer.lo_swing_v = 0.21 at ss_1v98_cold, at least 0.42 V (lo_swing)",
        "buffer.lo_swing_v = 0.21 at ff_1v62_hot, at least 0.42 V (lo_swing)",
    ]


def test_missing_run_or_figure_is_an_error(build):
    benches = BENCHES + (("code0", ("amp_diff_v",), ()),
                         ("threshold", ("resolution_v",), ()))
    values, errors = crossings.collect(build, benches, CORNERS)
    assert values[("code0", "amp_diff_v", "ss_1v98_cold")] is None
    assert any("no runs of code0" in error for error in errors)
    assert any("no resolution_v" in error for error in errors)
    text, _ = crossings.table(values, benches, CORNERS, None)
    assert "failed" in text.splitlines()[-1]


def test_garbled_figure_is_an_error(build):
    log = build / "startup" / "spec" / "startup" / "ff_1v62_hot" / "post.log"
    log.write_text("t90_ns = 1.1e2x\n")
    values, errors = crossings.collect(build, BENCHES, CORNERS)
    assert values[("startup", "t90_ns", "ff_1v62_hot")] is None
    assert len(errors) == 1 and "not a number" in errors[0]


def test_blocks_table_lists_every_codestep_figure():
    names = dict((bench, figures) for bench, figures, _ in blocks.BENCHES)
    assert len(names["codestep"]) == 16
    assert "hold_strobe_1314_mv" in names["codestep"]


def test_command_bench_is_read_from_its_command_log(tmp_path):
    folder = tmp_path / "model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("pn_1mhz_dbc = -113.6\namp_error_pct = 2.8\n")
    figures = crossings.run_figures(tmp_path / "model", "model", "tt")
    assert figures == {"pn_1mhz_dbc": -113.6, "amp_error_pct": 2.8}


def test_run_without_any_log_fails(tmp_path):
    (tmp_path / "model" / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        crossings.run_figures(tmp_path / "model", "model", "tt")
