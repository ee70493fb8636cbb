import pytest

from homagc.breaks import EVERY_GATE, BreakError, break_gates

SCHEMATIC = """.subckt setpoint vdd vss vbg
XB1 o1 vbg btail vss sky130_fd_pr__nfet_01v8 L=4 W=16
XB2 d2 vref btail vss sky130_fd_pr__nfet_01v8 L=4 W=16
XRT t15 vref vss sky130_fd_pr__res_high_po_0p35 L=111
.ends
"""

EXTRACTED = """.subckt setpoint vdd vss vbg
X3 btail vref d2 vss sky130_fd_pr__nfet_01v8 w=8 l=4
X9 d2 vref btail vss sky130_fd_pr__nfet_01v8 w=8 l=4
X10 t15 vref vss sky130_fd_pr__res_high_po_0p35 l=111
X11 o1 vbg btail vss sky130_fd_pr__nfet_01v8 w=8 l=4
.ends
"""


def test_a_named_device_is_broken_at_its_gate():
    broken = break_gates(SCHEMATIC, {("setpoint", "XB2"): "vref"})
    assert "XB2 d2 vref_brk btail vss" in broken
    assert "XRT t15 vref vss" in broken


def test_every_gate_breaks_each_finger_and_no_resistor():
    broken = break_gates(EXTRACTED, {("setpoint", EVERY_GATE): "vref"})
    assert "X3 btail vref_brk d2 vss" in broken
    assert "X9 d2 vref_brk btail vss" in broken
    assert "X10 t15 vref vss" in broken
    assert "X11 o1 vbg btail vss" in broken


def test_a_missing_device_fails():
    with pytest.raises(BreakError):
        break_gates(EXTRACTED, {("setpoint", "XB2"): "vref"})
    with pytest.raises(BreakError):
        break_gates(EXTRACTED, {("setpoint", EVERY_GATE): "nothing"})
