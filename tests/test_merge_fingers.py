import pytest

from maisa import merge_fingers
from maisa.waveform import MeasureError

FLAT = """* extracted
.subckt core A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.1 as=0.58 ps=4.29 w=4 l=1
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 A B B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.3
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.3
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 A VSS 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_join_with_their_junctions_on_the_right_side():
    text, before, after = merge_fingers.merge(FLAT)
    assert (before, after) == (6, 4)
    lines = devices(text)
    assert lines["X0"] == "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.45 ps=10.68 w=8 l=1 nf=2"
    assert lines["X2"].endswith("w=4 l=0.5 nf=1")
    assert lines["X3"].endswith("w=2 l=1 nf=1")
    assert lines["X4"].endswith("w=12 l=0.3 nf=2")
    assert "X1" not in lines and "X5" not in lines
    assert "X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text and "C0 A VSS 1.5f" in text


def test_scaled_numbers_and_finger_counts_are_read():
    assert merge_fingers.number("1.82206k") == pytest.approx(1822.06)
    assert merge_fingers.number("0.5u") == pytest.approx(0.5e-6)
    text, _, _ = merge_fingers.merge(FLAT.replace("w=4 l=1\nX1", "w=4 l=1 nf=2\nX1"))
    assert devices(text)["X0"].endswith("w=8 l=1 nf=3")


def test_garbled_or_empty_netlists_fail():
    with pytest.raises(MeasureError, match="cannot read the number"):
        merge_fingers.merge(FLAT.replace("w=4 l=0.5", "w=four l=0.5"))
    with pytest.raises(MeasureError, match="no w"):
        merge_fingers.merge(FLAT.replace("w=2 l=1", "l=1"))
    with pytest.raises(MeasureError, match="no .ends"):
        merge_fingers.merge(FLAT.replace(".ends", ""))
    with pytest.raises(MeasureError, match="no transistor"):
        merge_fingers.merge(".subckt core A\nC0 A 0 1f\n.ends\n")
