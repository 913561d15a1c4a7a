# =============================================================================
# test_review.py    Tests of the review bench figures
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from ikatank import review
from ikatank.measure import MeasureError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("review")
    subprocess.run(["ngspice", "-b", str(CASES / "review_waves.sp")], cwd=folder,
                   capture_output=True, text=True, check=True)
    return folder


def figures(case, folder, capsys):
    review.CASES[case](folder)
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def copy_as(records, tmp_path, renames):
    for source, target in renames.items():
        shutil.copy(records / source, tmp_path / target)
    return tmp_path


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_bandchange(records, capsys):
    found = figures("bandchange", records, capsys)
    assert found["t_done_band0_ns"] == pytest.approx(95.0, abs=0.01)
    assert found["t_done_band7_ns"] == pytest.approx(100.0, abs=0.01)
    assert (found["code_band0"], found["code_band7"]) == (2, 5)
    assert found["amp_band0_v"] == pytest.approx(0.6, rel=1e-3)
    assert found["amp_band7_v"] == pytest.approx(0.55, rel=1e-3)
    assert found["f_band0_ghz"] == pytest.approx(2.6, rel=1e-4)
    assert found["f_band7_ghz"] == pytest.approx(2.2, rel=1e-4)
    assert found["amp_in_limits"] == 1


def test_bandmisuse(records, capsys):
    found = figures("bandmisuse", records, capsys)
    assert (found["code_before"], found["code_after"], found["code_kept"]) == (2, 2, 1)
    assert found["amp_before_v"] == pytest.approx(0.6, rel=1e-3)
    assert found["amp_after_v"] == pytest.approx(0.3, rel=1e-3)
    assert found["amp_change_pct"] == pytest.approx(-50.0, abs=0.1)
    assert found["f_before_ghz"] == pytest.approx(2.6, rel=1e-4)
    assert found["f_after_ghz"] == pytest.approx(2.2, rel=1e-4)
    assert found["amp_after_in_limits"] == 0


def test_enpulse(records, capsys):
    found = figures("enpulse", records, capsys)
    assert found["pulse_ns"] == pytest.approx(22.0, abs=0.01)
    assert found["fall_after_trial_ns"] == pytest.approx(10.1, abs=0.01)
    assert found["rise_before_sample_ns"] == pytest.approx(23.0, abs=0.01)
    assert found["t_done_ns"] == pytest.approx(88.0, abs=0.01)
    assert (found["code_in_pulse"], found["code_reference"], found["code"]) == (31, 6, 6)
    assert found["amp_diff_v"] == pytest.approx(0.58, rel=1e-3)
    assert found["f_ghz"] == pytest.approx(2.44, rel=1e-4)
    assert (found["pulse_in_window"], found["code_matches"]) == (1, 1)


def test_enphase(records, capsys):
    found = figures("enphase", records, capsys)
    assert found["lead_early_ns"] == pytest.approx(0.5, abs=0.01)
    assert found["lead_late_ns"] == pytest.approx(-0.5, abs=0.01)
    assert found["t_done_early_ns"] == pytest.approx(95.0, abs=0.01)
    assert found["t_done_late_ns"] == pytest.approx(127.75, abs=0.01)
    assert (found["code_early"], found["code_late"], found["codes_equal"]) == (6, 6, 1)


def test_enphase_sees_unequal_codes(records, tmp_path, capsys):
    folder = copy_as(records, tmp_path, {"enphase_other.raw": "enphase.raw"})
    found = figures("enphase", folder, capsys)
    assert (found["code_early"], found["code_late"], found["codes_equal"]) == (6, 7, 0)


# -----------------------------------------------------------------------------
# Missing and garbled records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(review.CASES))
def test_missing_record_fails(case, tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        review.CASES[case](tmp_path)


def test_missing_vector_fails(records, tmp_path):
    folder = copy_as(records, tmp_path, {"bandchange_nodone.raw": "bandchange.raw"})
    with pytest.raises(MeasureError, match="no vector"):
        review.bandchange(folder)


def test_wrong_edge_count_fails(records, tmp_path):
    folder = copy_as(records, tmp_path, {"bandmisuse.raw": "bandchange.raw"})
    with pytest.raises(MeasureError, match="rising edges, expected 2"):
        review.bandchange(folder)


def test_cut_record_fails(records, tmp_path):
    data = (records / "enpulse.raw").read_bytes()
    (tmp_path / "enpulse.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(MeasureError):
        review.enpulse(tmp_path)


def test_command_line_exit_codes(records, tmp_path, capsys):
    assert review.main(["enphase", "--folder", str(records)]) == 0
    assert "codes_equal = 1" in capsys.readouterr().out
    assert review.main(["enphase", "--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# VTUNE at the rails
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rail_records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rails")
    subprocess.run(["ngspice", "-b", str(CASES / "rail_waves.sp")], cwd=folder,
                   capture_output=True, text=True, check=True)
    return folder


def test_railtune(rail_records, capsys):
    found = figures("railtune", rail_records, capsys)
    # the envelope reaches 90 % at 5 ns + 4 ns ln 10, EN crosses at 5.1 ns
    assert found["t90_ns"] == pytest.approx(9.11, abs=0.1)
    assert found["amp_full_v"] == pytest.approx(1.1, rel=1e-3)
    assert found["t_done_ns"] == pytest.approx(415.0, abs=0.01)
    assert found["code"] == 5
    assert found["vtune_pin_v"] == pytest.approx(0.0, abs=1e-6)
    assert found["tune_search_v"] == pytest.approx(0.95, abs=1e-3)
    assert found["amp_after_v"] == pytest.approx(0.55, rel=1e-3)
    assert found["f_after_ghz"] == pytest.approx(2.5, rel=1e-4)
    assert found["envelope_after_pct"] < 0.01
    assert (found["tune_after_v"], found["tuned_after_v"]) == (pytest.approx(0.0, abs=1e-6),) * 2
    assert found["amp_in_limits"] == 1


def test_railband(rail_records, capsys):
    found = figures("railband", rail_records, capsys)
    assert (found["code_band0"], found["code_band7"]) == (5, 9)
    assert found["amp_band0_v"] == pytest.approx(0.6, rel=1e-3)
    assert found["amp_band7_v"] == pytest.approx(0.55, rel=1e-3)
    # the pin is read before the first DONE, ahead of its 0.5 V rise
    assert found["vtune_pin_v"] == pytest.approx(1.8, abs=1e-3)
    for band in (0, 7):
        assert found[f"tune_en_band{band}_v"] == pytest.approx(0.95, abs=1e-3)
        assert found[f"tune_search_band{band}_v"] == pytest.approx(0.95, abs=1e-3)
        assert found[f"tune_band{band}_v"] == pytest.approx(1.8, abs=1e-3)


def test_rail_record_without_the_tuning_node_fails(rail_records, tmp_path):
    folder = copy_as(rail_records, tmp_path, {"railband.raw": "railtune.raw"})
    with pytest.raises(MeasureError, match="tuned"):
        review.railtune(folder)


def test_railband_needs_two_calibrations(rail_records, tmp_path):
    folder = copy_as(rail_records, tmp_path, {"railtune.raw": "railband.raw"})
    with pytest.raises(MeasureError, match="rising edges, expected 2"):
        review.railband(folder)
