import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from bench import merge_fingers  # noqa: E402

NETLIST = """.subckt vco a b VDD VSS
X1 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X2 s g d VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.9 ps=7.0 w=4 l=1
X3 d h s VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1
X5 d g s VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=4 l=1
X6 a b VSS sky130_fd_pr__res_high_po_0p35 l=100
X7 d g s VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 m=16
.ends vco
.subckt other d g s VSS
X8 d g s VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
.ends other
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return {key: float(value) for key, value in (item.split("=") for item in line.split()[6:])}


def test_fingers_on_the_same_nets_join_with_their_areas_on_the_right_nets():
    joined = devices(merge_fingers(NETLIST))
    assert "X2" not in joined
    words = joined["X1"].split()
    assert words[1:6] == ["d", "g", "s", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = params(joined["X1"])
    assert values["m"] == 2
    # X1 has 0.58 um2 on d and 1.16 on s, X2 (turned round) 0.2 on s and 0.9 on d
    assert values["ad"] == pytest.approx((0.58 + 0.9) / 2, rel=0, abs=1e-9)
    assert values["as"] == pytest.approx((1.16 + 0.2) / 2, rel=0, abs=1e-9)
    assert values["pd"] == pytest.approx((4.29 + 7.0) / 2, rel=0, abs=1e-9)
    assert values["ps"] == pytest.approx((8.58 + 2.0) / 2, rel=0, abs=1e-9)
    assert (values["w"], values["l"]) == (4, 1)


def test_another_gate_size_bulk_or_cell_keeps_a_device_apart():
    joined = devices(merge_fingers(NETLIST))
    for name in ("X3", "X4", "X5", "X8"):
        assert params(joined[name])["m"] == 1
    assert params(joined["X8"])["as"] == pytest.approx(1.16, rel=0, abs=1e-9)


def test_resistors_and_devices_with_their_own_multiplier_are_left_as_written():
    original = devices(NETLIST)
    joined = devices(merge_fingers(NETLIST))
    assert joined["X6"] == original["X6"]
    assert joined["X7"] == original["X7"]
    assert merge_fingers(NETLIST).count(".ends") == 2
