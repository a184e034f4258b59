import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import blocks  # noqa: E402
import logic  # noqa: E402
from bench import BenchError  # noqa: E402

REPORT = (ROOT / "tests" / "cases" / "logic_power_tt_025C_1v80.txt").read_text()


def power_from(monkeypatch, report):
    def made(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=report, stderr="")
    monkeypatch.setattr(blocks.subprocess, "run", made)
    return blocks.logic_power("tt_025C_1v80")


def test_the_known_report_gives_its_power(monkeypatch):
    assert power_from(monkeypatch, REPORT) == pytest.approx(3.89)


def test_a_power_twice_as_high_reads_twice_as_high(monkeypatch):
    doubled = REPORT.replace("logic_power_mw = 3.89", "logic_power_mw = 7.78")
    assert power_from(monkeypatch, doubled) == pytest.approx(2 * 3.89)


@pytest.mark.parametrize("line", ["", "logic_power_mw = ", "logic_power_mw = 3.8.9",
                                  "logic_power_mw = nan", "logic_power_mw 3.89",
                                  "logic_power = 3.89"])
def test_a_missing_or_garbled_power_fails(monkeypatch, line):
    with pytest.raises(BenchError):
        power_from(monkeypatch, REPORT.replace("logic_power_mw = 3.89", line))


def test_a_power_printed_twice_fails(monkeypatch):
    with pytest.raises(BenchError):
        power_from(monkeypatch, REPORT + "logic_power_mw = 3.89\n")


def test_a_failed_make_fails(monkeypatch):
    def failed(*args, **kwargs):
        return subprocess.CompletedProcess(args, 2, stdout="logic_power_mw = 3.89\n",
                                           stderr="no slack\n")
    monkeypatch.setattr(blocks.subprocess, "run", failed)
    with pytest.raises(BenchError, match="logic-power failed"):
        blocks.logic_power("tt_025C_1v80")


VCD = """$timescale 1ps $end
$scope module kirlock_ctrl $end
$var wire 1 ! clk $end
$var wire 3 " count [2:0] $end
$var real 1 # rise $end
$scope module phase $end
$var wire 1 ! clk $end
$var reg 2 $ step [1:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b0 "
r0.06 #
b0 $
$end
#100
1!
b1 "
#150
b10 $
#200
0!
#300
1!
b10 "
#400
0!
#500
1!
b11 "
"""


def window(tmp_path, start, stop, pins=None):
    source = tmp_path / "whole.vcd"
    source.write_text(VCD)
    signals = logic.read_vcd(source)
    target = tmp_path / "window.vcd"
    kept = logic.write_window(signals, source, target, start, stop, pins)
    return signals, target.read_text(), kept


def test_the_vcd_header_names_every_bit_below_the_top(tmp_path):
    signals, _, _ = window(tmp_path, 0, 500)
    assert signals["unit_ps"] == 1
    assert signals["vars"]["!"] == (1, [["clk", "phase.clk"]])
    assert signals["vars"]['"'] == (3, [["count[2]"], ["count[1]"], ["count[0]"]])
    assert "#" not in signals["vars"]


def test_a_window_starts_from_its_values_at_time_zero(tmp_path):
    _, text, (bits, names) = window(tmp_path, 200, 400)
    head, body = text.split("$dumpvars\n")
    declared = {line.split()[4]: line.split()[3] for line in head.splitlines() if line.startswith("$var")}
    # the values just before 200 ps: clk high, count 001, step 10
    initial = {line[1:]: line[0] for line in body.split("$end")[0].split()}
    assert {name: initial[code] for name, code in declared.items()} == {
        "clk": "1", "count[2]": "0", "count[1]": "0", "count[0]": "1",
        "phase.step[1]": "1", "phase.step[0]": "0"}
    # the window counts the change at its start and not the one at its stop (400 ps)
    changes = body.split("$end\n")[1].split()
    assert changes == ["#0", f"0{declared['clk']}", "#100", f"1{declared['clk']}",
                       f"1{declared['count[1]']}", f"0{declared['count[0]']}", "#200"]
    assert (bits, names) == (6, 6)


def test_a_window_past_the_end_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        window(tmp_path, 200, 900)


def test_bits_go_to_their_netlist_pins(tmp_path):
    pins = {"phase.clk": {"clkbuf_1/X"}, "clk": {"clk"}, "count[1]": {"count\\[1\\]$_DFF_/Q"}}
    _, text, kept = window(tmp_path, 0, 500, pins)
    declared = [line.split()[3:5] for line in text.splitlines() if line.startswith("$var")]
    assert sorted(name for _, name in declared) == ["clk", "clkbuf_1/X", "count\\[1\\]$_DFF_/Q"]
    # one id for clk's two pins
    assert len({code for code, _ in declared}) == 2
    assert kept == (2, 3)


def test_a_register_encoded_anew_is_left_out():
    signals = {"vars": {"$": (2, [["phase.step[1]"], ["phase.step[0]"]]), "!": (1, [["clk"]])}}
    pins = {"phase.step[0]": {"a/Q"}, "phase.step[3]": {"b/Q"}, "clk": {"clk"}, "_0001_": {"c/Y"}}
    assert logic.recoded_vectors(signals, pins) == {"phase.step"}
