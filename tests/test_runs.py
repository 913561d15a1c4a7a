# =============================================================================
# test_runs.py    Tests of the review runs and their tables
# =============================================================================

import math
import subprocess
from pathlib import Path

import pytest

from ikatank import corners, mismatch, settle
from ikatank import runs as review
from ikatank.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# -----------------------------------------------------------------------------
# Figure logs
# -----------------------------------------------------------------------------

RUN_LOG = """\
diff_min            =  -5.805126e-01 at=  4.006750e-08
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trip_v = 0.580941
resolution_v = 0.000861
"""


def test_figures_of_a_run_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG)
    assert review.read_figures(path) == {"trip_v": 0.580941, "resolution_v": 0.000861}
    assert review.figure(path, "trip_v") == 0.580941


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such log"):
        review.read_figures(tmp_path / "absent.log")
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG)
    with pytest.raises(MeasureError, match="no figure amp_diff_v"):
        review.figure(path, "amp_diff_v")


@pytest.mark.parametrize("line", ["trip_v = 0.58x", "trip_v = nan", "trip_v = inf"])
def test_garbled_figure_fails(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(RUN_LOG + line + "\n")
    with pytest.raises(MeasureError):
        review.read_figures(path)


# -----------------------------------------------------------------------------
# Spread and calibration
# -----------------------------------------------------------------------------

def test_spread_of_known_values():
    mean, sigma, low, high = review.spread([0.56, 0.58, 0.60, 0.62, 0.64])
    assert mean == pytest.approx(0.60, abs=1e-12)
    assert sigma == pytest.approx(math.sqrt(0.001), rel=1e-9)
    assert low == pytest.approx(0.60 - 3 * math.sqrt(0.001), rel=1e-9)
    assert high == pytest.approx(0.60 + 3 * math.sqrt(0.001), rel=1e-9)


@pytest.mark.parametrize("values", [[0.6], [], [0.6, float("nan")]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        review.spread(values)


LADDER = {4: 0.51, 5: 0.55, 6: 0.59, 7: 0.63}


@pytest.mark.parametrize("trip, code, amplitude", [
    (0.52, 5, 0.55), (0.55, 5, 0.55), (0.551, 6, 0.59), (0.60, 7, 0.63)])
def test_lowest_code_that_reaches_the_trip(trip, code, amplitude):
    assert mismatch.calibrated(trip, LADDER) == (code, amplitude)


@pytest.mark.parametrize("trip", [0.50, 0.64])
def test_trip_outside_the_ladder_fails(trip):
    with pytest.raises(MeasureError):
        mismatch.calibrated(trip, LADDER)


def test_code_zero_needs_no_code_below():
    assert mismatch.calibrated(0.30, {0: 0.39, 1: 0.42}) == (0, 0.39)


def test_ladder_that_falls_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        mismatch.calibrated(0.56, {5: 0.55, 6: 0.54, 7: 0.63})


def test_codes_needed_fill_the_range_of_the_trips():
    # 0.56 V lies at code 5.1 and 0.61 V at 6.6 on a straight line through
    # 0.52 V at code 4 and 0.66 V at code 8
    assert mismatch.codes_needed([0.61, 0.56], {4: 0.52, 8: 0.66}) == [5, 6, 7]
    filled = {4: 0.52, 5: 0.555, 6: 0.59, 7: 0.625, 8: 0.66}
    assert mismatch.codes_needed([0.56, 0.61], filled) == []


def test_codes_needed_reach_beyond_the_ladder():
    # two top steps of 35 mV above code 8 reach 0.70 V
    assert mismatch.codes_needed([0.70], {4: 0.52, 8: 0.66}) == [9, 10]
    assert mismatch.codes_needed([0.45], {4: 0.52, 8: 0.66}) == [2, 3]


def test_step_of_adjacent_codes():
    assert mismatch.step_v(LADDER, [5, 6, 7]) == pytest.approx(0.04, rel=1e-9)
    with pytest.raises(MeasureError):
        mismatch.step_v({4: 0.51, 8: 0.66}, [8])


def test_sample_table_gives_each_trip_its_calibrated_code(tmp_path):
    path = tmp_path / mismatch.SAMPLES_FILE
    mismatch.write_samples(path, {"tt": (["tt_sample_1", "tt_sample_2"], [0.52, 0.58], LADDER)})
    assert path.read_text().splitlines() == [
        "corner,sample,trip_v,code,amp_v", "tt,tt_sample_1,0.52,5,0.55", "tt,tt_sample_2,0.58,6,0.59"]


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_widest_spread_in_both_orders(order):
    spreads = {"tt": (0.60, 0.01, 0.57, 0.63), "ss_cold": (0.62, 0.02, 0.56, 0.68)}
    spreads = {corner: spreads[corner] for corner in order}
    assert mismatch.widest(spreads) == (("ss_cold", 0.56), ("ss_cold", 0.68))
    spreads["tt"] = (0.60, 0.05, 0.45, 0.75)
    assert mismatch.widest(spreads) == (("tt", 0.45), ("tt", 0.75))


# -----------------------------------------------------------------------------
# Corners and settling
# -----------------------------------------------------------------------------

def band_row(f0, f7, step):
    row = {f"f{code}_ghz": f0 - code * (f0 - f7) / 7 for code in range(8)}
    row["step_max_mhz"] = step
    return row


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_band_edges_in_both_orders(order):
    rows = {"tt": band_row(2.66, 2.24, 72.9), "ss_cold": band_row(2.53, 2.31, 77.4)}
    band = {corner: rows[corner] for corner in order}
    edges = corners.band_edges(band)
    assert edges["f_high_worst_ghz"] == (2.53, "ss_cold")
    assert edges["f_low_worst_ghz"] == (2.31, "ss_cold")
    assert edges["step_worst_mhz"] == (77.4, "ss_cold")


def test_largest_moves_first():
    figures = {"vbp_move_mv": 4.7, "dac_g0_move_mv": -46.0, "dac_g0_v": 0.916,
               "i_core_move_ua": 64.7, "hold_move_mv": 11.6}
    assert [name for name, _ in settle.largest_moves(figures, 3)] == [
        "i_core_move_ua", "dac_g0_move_mv", "hold_move_mv"]


def test_labels_of_saved_vectors():
    assert review.label("v(xdut.xana.xcm.vff)") == ("cm_vff", "node")
    assert review.label("V(XDUT.XANA.VBN)") == ("vbn", "node")
    assert review.label("i(@m.xdut.xana.xcore.xmp1.msky130_fd_pr__pfet_01v8[id])") == (
        "core_mp1", "id")
    assert review.label("v(@m.xdut.xana.xdac.xmgba.msky130_fd_pr__nfet_01v8[vth])") == (
        "dac_mgba", "vth")
    assert review.label("v(outp)") == (None, None)


# -----------------------------------------------------------------------------
# Bench posts on a synthetic record
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("record")
    subprocess.run(["ngspice", "-b", str(CASES / "settle_record.sp")], cwd=folder,
                   capture_output=True, text=True, check=True)
    return folder


def test_settle_of_a_known_record(record, capsys):
    review.settle(record)
    figures = figures_of(capsys.readouterr().out)
    assert figures["t_done_ns"] == pytest.approx(400, abs=0.1)
    assert figures["code"] == 5
    assert figures["amp_window_v"] == pytest.approx(0.60, rel=1e-3)
    assert figures["amp_late_v"] == pytest.approx(0.66, rel=1e-3)
    assert figures["amp_rise_pct"] == pytest.approx(10.0, abs=0.05)
    assert figures["amp_1000ns_v"] == pytest.approx(0.60, rel=1e-3)
    assert figures["amp_1500ns_v"] == pytest.approx(0.66, rel=1e-3)
    assert figures["i_supply_window_ma"] == pytest.approx(1.8, rel=1e-6)
    # 0.9 V rising by 50 mV over 2 us, averaged over 460-500 ns and 1.95-2.00 us
    assert figures["dac_g0_v"] == pytest.approx(0.912, abs=1e-5)
    assert figures["dac_g0_move_mv"] == pytest.approx(37.375, abs=0.01)
    assert figures["vbn_move_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ladder_of_a_known_record(record, capsys):
    review.ladder(record)
    figures = figures_of(capsys.readouterr().out)
    assert figures["amp_diff_v"] == pytest.approx(0.60, rel=1e-3)
    assert figures["i_supply_ma"] == pytest.approx(1.8, rel=1e-6)


@pytest.mark.parametrize("post, raw", [(review.settle, "settle.raw"),
                                       (review.ladder, "ladder.raw")])
def test_missing_or_cut_record_fails(record, tmp_path, post, raw):
    with pytest.raises(MeasureError):
        post(tmp_path)
    data = (record / raw).read_bytes()
    (tmp_path / raw).write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasureError):
        post(tmp_path)


def write_runs(out, corner, trips):
    for number, trip in enumerate(trips, start=1):
        folder = out / "spec" / "threshold" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trip_v = {trip}\n")


def test_trips_of_every_sample(tmp_path):
    write_runs(tmp_path, "ss_cold", [0.57, 0.55, 0.56])
    write_runs(tmp_path, "tt", [0.58])
    assert sorted(mismatch.trips(tmp_path, "ss_cold", 3)) == [0.55, 0.56, 0.57]
    assert list(mismatch.trips(tmp_path, "tt", 1)) == [0.58]


def test_missing_sample_or_corner_fails(tmp_path):
    write_runs(tmp_path, "tt", [0.58, 0.59])
    with pytest.raises(MeasureError, match="2 runs"):
        mismatch.trips(tmp_path, "tt", 3)
    with pytest.raises(MeasureError, match="no runs"):
        mismatch.trips(tmp_path, "ss_cold", 2)
    (tmp_path / "spec" / "threshold" / "tt_sample_2" / "run.log").write_text("trip outside\n")
    with pytest.raises(MeasureError, match="no figure trip_v"):
        mismatch.trips(tmp_path, "tt", 2)


# -----------------------------------------------------------------------------
# signoff sim calls
# -----------------------------------------------------------------------------

def fake_signoff(tmp_path, monkeypatch, printed, status):
    script = tmp_path / "signoff"
    script.write_text(f"#!/bin/sh\nprintf '{printed}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(script))


def test_missed_row_is_returned(tmp_path, monkeypatch, capsys):
    line = "row band_low, missed on the schematic: 2.41 GHz (at most 2.4) at ff_cold"
    fake_signoff(tmp_path, monkeypatch, line + "\\n", 1)
    assert review.simulate("c.toml", "band", ["tt"], tmp_path / "out") == [line]
    assert review.report_missed([line]) == 1
    assert review.report_missed([]) == 0


@pytest.mark.parametrize("printed", ["", "band tt: the post of bench band exited with 1\\n"])
def test_failed_signoff_sim_fails(tmp_path, monkeypatch, printed):
    fake_signoff(tmp_path, monkeypatch, printed, 1)
    with pytest.raises(MeasureError, match="exited with 1"):
        review.simulate("c.toml", "band", ["tt"], tmp_path / "out")


def test_stretch_rows_do_not_gate_a_review():
    rows = [{"name": "phase_noise"}, {"name": "phase_noise_typ", "stretch": True}]
    missed = ["row phase_noise_typ, missed on the schematic: -112.1 dBc/Hz (at most -116) at ff_hot",
              "row phase_noise, missed on the schematic: -109.4 dBc/Hz (at most -110) at ff_hot"]
    assert review.binding(missed, rows) == missed[1:]
    assert review.binding(list(reversed(missed)), rows) == missed[1:]
    with pytest.raises(MeasureError):
        review.binding(["phase_noise missed"], rows)
