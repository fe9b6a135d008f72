import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

FINGER_A = "X0 tail inp fold tail sky130_fd_pr__pfet_01v8_lvt ad=6.25 pd=25.5 as=6.25 ps=25.5 w=25 l=4"
FINGER_B = "X1 fold inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=6.25 pd=25.5 as=341 ps=1.391k w=25 l=4"
OTHER_GATE = "X2 tail inn fold tail sky130_fd_pr__pfet_01v8_lvt ad=6.25 pd=25.5 as=6.25 ps=25.5 w=25 l=4"


def test_fingers_either_way_round_merge():
    merged, removed = merge_fingers.merge([".subckt a tail fold inp inn", FINGER_A, "C0 fold 0 1.2f", FINGER_B, ".ends a"])
    assert removed == 1
    assert merged[0] == ".subckt a tail fold inp inn"
    assert merged[1] == "X0 tail inp fold tail sky130_fd_pr__pfet_01v8_lvt w=50 ad=12.5 as=347.25 pd=51 ps=1416.5 l=4 nf=2"
    assert merged[2:] == ["C0 fold 0 1.2f", ".ends a"]


def test_other_gate_or_length_stays_apart():
    longer = FINGER_B.replace("l=4", "l=5")
    merged, removed = merge_fingers.merge([FINGER_A, OTHER_GATE, longer])
    assert removed == 0
    assert [line.split()[0] for line in merged] == ["X0", "X2", "X1"]


def test_multiplied_or_continued_lines_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([FINGER_A + " nf=2"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([FINGER_A, "+ m=2"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([FINGER_A.replace("w=25", "w=2x5")])


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_resistor_segments_and_mim_units_pass_unchanged():
    lines = [
        "X3 net_a in vss sky130_fd_pr__res_high_po_0p35 l=254.125",
        "X4 net_a net_b vss sky130_fd_pr__res_high_po_0p35 l=254.125",
        "X5 xnet_x vss sky130_fd_pr__cap_mim_m3_1 l=29 w=29",
        "X6 xnet_x vss sky130_fd_pr__cap_mim_m3_1 l=29 w=29",
    ]
    merged, removed = merge_fingers.merge(lines)
    assert removed == 0
    assert merged == lines
