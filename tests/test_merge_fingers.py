# =============================================================================
# test_merge_fingers.py    Tests of the varactor merge of the extracted core
# =============================================================================

from pathlib import Path

import pytest

from layout import merge_fingers

CASES = Path(__file__).parent / "cases"


def test_alike_fingers_become_one_instance(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(CASES / "varactor_fingers.spice", target)
    lines = target.read_text().splitlines()
    varactors = [line for line in lines if "cap_var" in line]
    assert varactors == [
        "X0 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=4",
        "X2 OUTN VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=2",
        "X5 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=1",
    ]


def test_every_other_line_is_kept_in_order(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(CASES / "varactor_fingers.spice", target)
    source = (CASES / "varactor_fingers.spice").read_text().splitlines()
    kept = [line for line in source if "cap_var" not in line and not line.startswith("+")]
    assert [line for line in target.read_text().splitlines() if "cap_var" not in line] == kept


def test_garbled_netlist_fails(tmp_path):
    target = tmp_path / "merged.spice"
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main(CASES / "varactor_garbled.spice", target)
    assert "merge_fingers" in str(stop.value.code)
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    target = tmp_path / "merged.spice"
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main(tmp_path / "absent.spice", target)
    assert "merge_fingers" in str(stop.value.code)
    assert not target.exists()


@pytest.mark.parametrize("line, reason", [
    ("X1 OUTP VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18", "three nets"),
    ("X1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5", "w and l"),
    ("X1 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=two", "not read"),
])
def test_unreadable_varactor_fails(line, reason):
    with pytest.raises(merge_fingers.NetlistError, match=reason):
        merge_fingers.merge(f".subckt core OUTP VTUNE VSS\n{line}\n.ends core\n")
