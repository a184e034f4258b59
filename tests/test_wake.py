import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "wake.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

WAKE = 50e-9
DRIVE = 223e-9
CLOSE = 533e-9
STOP = 683e-9

# settled values that the test signals settle to
SETTLED = {"ibmon": 0.612, "xmon.vwl": 0.85, "xmon.tap40": 1.1, "xmon.vwh": 1.25,
           "xmon.nbias": 0.72, "xmon.cascodep": 0.42, "xreg.vr0": 1.25, "xreg.vmid": 1.05,
           "up": 12e-6, "down": 12e-6}
SETTLED_NAMES = {"ibmon": "bias", "xmon.vwl": "vwl", "xmon.tap40": "tap", "xmon.vwh": "vwh",
                 "xmon.nbias": "nbias", "xmon.cascodep": "cascodep", "xreg.vr0": "vr0",
                 "xreg.vmid": "vmid", "up": "iup", "down": "idn"}
ORDER = ["bias", "taps", "buffer", "comparator", "references", "pump"]


def section(first, last):
    text = DECK.read_text()
    start = text.index(first)
    return text[start:text.index(last, start)]


def probe(text):
    """The deck's own lines with its nodes and pump currents on the test's sources."""
    text = text.replace("@m.xpump.xb3.xms.msky130_fd_pr__pfet_01v8[id]", "v(up)")
    text = text.replace("@m.xpump.xb3.xmk.msky130_fd_pr__nfet_01v8[id]", "v(down)")
    return re.sub(r"v\((xmon|xreg)\.(\w+)\)", r"v(\1_\2)", text)


def node(name):
    return name.replace(".", "_")


def step(start, end, at):
    """PWL from start to end at time at."""
    return f"pwl(0 {start} {at:.4g} {start} {at + 0.1e-9:.4g} {end} {STOP:.4g} {end})"


def run(signals, extra="", vint=None):
    """ready times and the precharge settle that the deck's lines read from the
    given waveforms; every signal not given sits at its settled value."""
    lines = ["wake measure test"]
    for name, value in SETTLED.items():
        source = signals.get(name, f"dc {value}")
        lines.append(f"v{node(name)} {node(name)} 0 {source}")
        lines.append(f"r{node(name)} {node(name)} 0 1k")
    lines.append(f"vvint vint 0 {vint or 'dc 0'}")
    lines.append("rvint vint 0 1k")
    lines.append(".control")
    lines.append("let ready = vector(6)")
    lines.append("let index = 0")
    for name, value in SETTLED.items():
        lines.append(f"let {SETTLED_NAMES[name]}_on = {value}")
    lines.append(f"let tails_on = {SETTLED['xmon.nbias']}")
    lines.append(f"let twake = {WAKE}")
    lines.append(f"let tdrive = {DRIVE}")
    lines.append(f"let tclose = {CLOSE}")
    lines.append(f"let tstop = {STOP}")
    lines.append(f"tran 0.1n {STOP} 0 0.2n")
    lines.append(f"let drive_seen = {DRIVE}")
    lines.append(extra)
    lines.append(probe(section("  * bands, each above zero", "  * ready times")))
    lines.append(probe(section("  * ready times", "  * errors at the start of the precharge")))
    if vint:
        lines.append(probe(section("    * settle of the precharge", "    let taps_start_mv")))
        lines.append('echo "settle = $&settle_ns"')
    lines.append("let index = 0")
    lines.append("while index < 6")
    lines.append("  let value = ready[index]")
    lines.append('  echo "ready$&index = $&value"')
    lines.append("  let index = index + 1")
    lines.append("end")
    lines.append(".endc")
    lines.append(".end")
    deck = "\n".join(lines) + "\n"
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    values = {}
    for match in re.finditer(r"^(ready\d|settle) = (\S+)", output, re.M):
        values[match.group(1)] = float(match.group(2))
    ready = {name: values.get(f"ready{index}") for index, name in enumerate(ORDER)}
    return ready, values.get("settle"), output


def test_known_entries_read_as_their_ready_times():
    signals = {"xmon.vwh": step(1.2, 1.25, 150e-9), "xreg.vr0": step(0.9, 1.25, 400e-9),
               "up": step(6e-6, 12e-6, 300e-9), "ibmon": step(0.7, 0.612, 80e-9)}
    ready, _, output = run(signals)
    assert ready["taps"] == pytest.approx(100, abs=0.3), output
    assert ready["references"] == pytest.approx(350, abs=0.3)
    assert ready["pump"] == pytest.approx(250, abs=0.3)
    assert ready["bias"] == pytest.approx(30, abs=0.3)
    assert ready["buffer"] == 0 and ready["comparator"] == 0


def test_a_signal_that_leaves_its_band_reads_as_not_ready():
    signals = {"xmon.vwl": step(0.85, 0.80, 150e-9)}
    ready, _, _ = run(signals)
    assert ready["taps"] == pytest.approx(1e9 * (STOP - WAKE), abs=0.01)


def test_a_disturbance_after_the_step_that_needs_it_is_not_counted():
    signals = {"xmon.cascodep": f"pwl(0 0 100n 0 100.1n 0.42 300n 0.42 300.1n 0.5 {STOP} 0.5)"}
    ready, _, _ = run(signals)
    assert ready["buffer"] == pytest.approx(50, abs=0.3)


def test_a_block_that_misses_its_step_reads_its_late_entry():
    signals = {"xreg.vmid": step(0.5, 1.05, 600e-9)}
    ready, _, _ = run(signals)
    assert ready["references"] == pytest.approx(550, abs=0.3)


def test_twice_the_band_is_outside_and_half_of_it_inside():
    outside, _, _ = run({"xmon.tap40": "dc 1.102", "down": "dc 12.5e-6"})
    inside, _, _ = run({"xmon.tap40": "dc 1.1005", "down": "dc 12.12e-6"})
    whole = 1e9 * (STOP - WAKE)
    assert outside["taps"] == pytest.approx(whole) and outside["pump"] == pytest.approx(whole)
    assert inside["taps"] == 0 and inside["pump"] == 0


def test_the_larger_of_two_errors_sets_the_band():
    ready, _, _ = run({"xmon.nbias": step(0.73, 0.72, 100e-9),
                       "xmon.cascodep": step(0.40, 0.42, 180e-9)})
    assert ready["buffer"] == pytest.approx(130, abs=0.3)
    assert ready["comparator"] == pytest.approx(50, abs=0.3)


def test_a_missing_signal_fails():
    _, _, output = run({}, extra="destroy all\nlet ready = vector(6)")
    assert re.search(r"(?i)error", output)


def test_precharge_settle_is_read_from_drive_to_the_band():
    vint = f"pwl(0 0 {DRIVE} 0 {DRIVE + 150e-9} 1.0985 {STOP} 1.0995)"
    _, settle, output = run({}, vint=vint)
    assert settle == pytest.approx(150, abs=0.5), output


def test_precharge_that_never_reaches_the_band_reads_the_whole_run():
    _, settle, _ = run({}, vint=f"pwl(0 0 {DRIVE} 0 {STOP} 0.55)")
    assert settle == pytest.approx(1e9 * (STOP - DRIVE), abs=0.5)


def test_precharge_starting_inside_the_band_fails():
    _, settle, output = run({}, vint="dc 1.2")
    assert settle is None
    assert "error: wake bench VINT was not below the tap" in output
