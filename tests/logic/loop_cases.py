import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from kirlock.plant import Plant  # noqa: E402
from kirlock.plant_params import read  # noqa: E402
from liberty import window_delays, window_ns  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89")
REF_PS = 10000
SLICE_PS = 2500
NSEL = {6: 0, 8: 1, 10: 2}
CONTROLS = ("band", "nsel", "icp", "dac_code", "rx_en", "vco_en", "cp_en", "mon_en",
            "dac_drive", "sar_sel", "div_rst_n")
LSB_STEPS = 1.0

# state codes of the sequencer, as the status register reads them
SEARCH, SOLVE, CLOSE, RUN, FAIL, CONVERT, SLEEP, WAKE, LOOPBACK = 2, 4, 6, 7, 8, 9, 11, 12, 15

# cycle limits
CALIBRATION_LIMIT = 4000
LOCK_HOLD = 200
WAKE_LIMIT = 400
RELOCK_LIMIT = 1000

# relock and ramp conditions of the specification
RELOCK_OFFSET = 10
RAMP_START, RAMP_STOP = 25.0, 105.0


def plant_file(corner):
    return ROOT / "tests" / "cases" / f"plant_{corner}.toml"


def record(case, passed, summary, **values):
    line = {"case": case, "passed": bool(passed), "summary": summary, **values}
    with open(os.environ["KIRLOCK_RESULTS"], "a") as results:
        results.write(json.dumps(line) + "\n")


class Loop:
    """kirlock_ctrl closed around the plant, in slices of a quarter reference period."""

    def __init__(self, dut, params):
        self.dut = dut
        self.plant = Plant(params)
        self.now = 0
        self.reference = True
        self.clk_level = 0
        self.rx_since = None
        self.late_edges = 0
        self.ref_edges = []
        self.fb_rises = []
        self.history = []
        self.wake_at = None
        self.cycle_hooks = []
        self.slice_hooks = []
        self.last_state = None
        self.fb_source = None
        if os.environ.get("KIRLOCK_TRACE"):
            self.cycle_hooks.append(Loop.trace)

    def trace(self):
        state = self.state()
        done = int(self.dut.measure_done.value)
        if state != self.last_state or done:
            print(f"{self.now / 1e3:10.1f} ns state {state:2d} nsel {self.value('nsel')} band {self.value('band')} "
                  f"dac {self.value('dac_code'):2d} icp {self.value('icp'):2d} "
                  f"count {int(self.dut.measure_result.value)} ring {self.plant.ring_hz / 1e6:8.2f} MHz "
                  f"vctrl {self.plant.vctrl * 1e3:7.1f} mV vint {self.plant.vint * 1e3:7.1f} mV "
                  f"lock {self.value('lock')} error {self.plant.last_error_ps}")
        self.last_state = state

    def outputs(self):
        return {name: int(getattr(self.dut, name).value) for name in CONTROLS}

    def value(self, name):
        return int(getattr(self.dut, name).value)

    async def start(self):
        dut = self.dut
        for name, level in (("clk", 0), ("fb_clk", 0), ("cmp_hi", 0), ("cmp_lo", 0),
                            ("standby", 0), ("wake", 0), ("reg_addr", 0), ("reg_wdata", 0),
                            ("reg_we", 0), ("rst_n", 0)):
            getattr(dut, name).value = level
        await Timer(1, "ps")
        self.now = 1
        self.plant.controls(1, **self.outputs())
        self.plant.advance(1)
        await self.wait_ps(REF_PS - 1)

    async def wait_ps(self, duration):
        """Step the plant and the logic together for `duration` ps from a slice edge."""
        end = self.now + duration
        while self.now < end:
            await self.slice(min(SLICE_PS - self.now % SLICE_PS, end - self.now))

    def receiver_ready(self):
        rx = self.value("rx_en")
        if not rx:
            self.rx_since = None
            return False
        if self.rx_since is None:
            self.rx_since = self.now
        return self.now - self.rx_since >= self.plant.refclk_delay_ps

    async def slice(self, length):
        dut = self.dut
        phase = self.now % REF_PS

        # reference: the receiver gates REFCLK and holds it low while it starts
        if phase == 0:
            if self.reference and self.receiver_ready():
                hi, lo, valid = self.plant.reference_edge(self.now)
                self.pending = [(valid, "cmp", (hi, lo))]
                dut.clk.value = 1
                self.clk_level = 1
                self.ref_edges.append(self.now)
            else:
                self.pending = []
        else:
            self.pending = []
            if phase == REF_PS // 2 and self.clk_level:
                dut.clk.value = 0
                self.clk_level = 0
            if not self.value("rx_en") and self.clk_level:
                dut.clk.value = 0
                self.clk_level = 0

        await Timer(1, "ps")
        self.now += 1
        outputs = self.outputs()
        self.plant.controls(self.now, **outputs)
        for time, level in self.plant.advance(self.now + length - 1):
            if self.fb_source is None:
                self.pending.append((time, "fb", level))
        if self.fb_source is not None:
            for time, level in self.fb_source(self.now, self.now + length - 1):
                self.pending.append((time, "fb", level))
        self.pending.sort(key=lambda event: event[0])

        for time, kind, value in self.pending:
            if time < self.now:
                self.late_edges += 1
                time = self.now
            if time > self.now:
                await Timer(time - self.now, "ps")
                self.now = time
            if kind == "fb":
                dut.fb_clk.value = value
                if value:
                    self.fb_rises.append(time)
                    if os.environ.get("KIRLOCK_TRACE") and int(dut.cp_en_q.value):
                        w = dut.watchdog
                        print(f"fb {time/1e3:.3f} seen {w.seen.value} idle {w.idle.value} armed {w.armed.value} lost {w.lost.value} refs {self.ref_edges[-3:]}")
            else:
                dut.cmp_hi.value, dut.cmp_lo.value = value
        end = self.now - (self.now % SLICE_PS) + SLICE_PS if self.now % SLICE_PS else self.now
        if end > self.now:
            await Timer(end - self.now, "ps")
            self.now = end

        for hook in self.slice_hooks:
            hook(self)
        if phase == 0:
            for hook in self.cycle_hooks:
                hook(self)

    async def cycles(self, count, until=None):
        """Run up to `count` reference periods; stop early when `until` holds."""
        for index in range(count):
            await self.wait_ps(REF_PS)
            if until is not None and until(self):
                return index + 1
        return None

    async def edges(self, count, limit=1000):
        """Wait for `count` REFCLK edges that the logic really saw."""
        seen = len(self.ref_edges)
        for _ in range(limit):
            if len(self.ref_edges) >= seen + count:
                return True
            await self.wait_ps(REF_PS)
        return False

    async def middle(self):
        """Move to the middle of a reference period, away from REFCLK's rising edge."""
        await self.wait_ps((REF_PS // 2 - self.now % REF_PS) % REF_PS)

    async def write(self, address, data):
        dut = self.dut
        await self.middle()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.edges(1)
        await self.middle()
        dut.reg_we.value = 0

    async def read(self, address):
        await self.middle()
        self.dut.reg_addr.value = address
        await self.wait_ps(SLICE_PS)
        return int(self.dut.reg_rdata.value)

    def state(self):
        return int(self.dut.state.value)

    def error_ps(self):
        return self.plant.last_error_ps

    async def pulse_wake(self):
        """A 2 ns WAKE pulse in the middle of a reference period; returns its start."""
        await self.middle()
        start = self.now
        self.dut.wake.value = 1
        await Timer(2, "ns")
        self.now += 2000
        enables = all(self.value(name) for name in ("rx_en", "vco_en", "mon_en"))
        self.dut.wake.value = 0
        await self.wait_ps(SLICE_PS - self.now % SLICE_PS)
        return start, enables

    async def reset(self, ratio):
        self.dut.rst_n.value = 0
        await self.cycles(4)
        self.dut.rst_n.value = 1
        await self.edges(3)
        await self.write(0, 0b100 | NSEL[ratio])


async def calibrate_and_lock(loop, ratio):
    """Reset, calibrate and lock at one N; returns the record values."""
    await loop.reset(ratio)
    start = loop.now
    locked = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.value("lock") or lp.value("cal_fail"))
    values = {"n": ratio, "band": loop.value("band"), "icp": loop.value("icp"),
              "code": loop.value("dac_code"), "cal_fail": loop.value("cal_fail")}
    if not locked or not loop.value("lock"):
        return False, f"no lock after {CALIBRATION_LIMIT} cycles (cal_fail {values['cal_fail']})", values
    values["lock_us"] = (loop.now - start) / 1e6
    target = ratio * 1e8
    values["ring_mhz"] = loop.plant.ring_hz / 1e6
    values["vctrl_mv"] = loop.plant.vctrl * 1e3
    values["error_ps"] = loop.error_ps()

    # held lock, loop really at N times the reference
    drops = 0
    previous = 1
    for _ in range(LOCK_HOLD):
        await loop.cycles(1)
        lock = loop.value("lock")
        drops += previous and not lock
        previous = lock
    ring_error = abs(loop.plant.ring_hz / target - 1)
    values["oow"] = loop.value("oow")
    passed = (drops == 0 and ring_error < 1e-3 and abs(loop.error_ps()) < 500
              and not values["oow"])
    summary = (f"band {values['band']} icp {values['icp']} code {values['code']}, "
               f"lock {values['lock_us']:.2f} us after reset, ring {values['ring_mhz']:.2f} MHz, "
               f"VCTRL {values['vctrl_mv']:.1f} mV, error {loop.error_ps():.1f} ps, "
               f"{drops} drops in {LOCK_HOLD} cycles, oow {values['oow']}")
    return passed, summary, values


async def cold_starts(dut, name, corner_file):
    loop = Loop(dut, read(corner_file))
    await loop.start()
    failures = 0
    for ratio in (6, 8, 10):
        passed, summary, values = await calibrate_and_lock(loop, ratio)
        record(name, passed, f"N {ratio}: {summary}", **values)
        failures += not passed
    assert failures == 0, f"{failures} of 3 cold starts failed"


@cocotb.test()
async def cold_start_tt(dut):
    await cold_starts(dut, "cold_start_tt", plant_file("tt_025C_1v80"))


@cocotb.test()
async def cold_start_ss(dut):
    await cold_starts(dut, "cold_start_ss", plant_file("ss_105C_1v71"))


@cocotb.test()
async def cold_start_ff(dut):
    await cold_starts(dut, "cold_start_ff", plant_file("ff_n40C_1v89"))


async def relock(loop, offset):
    """Standby from lock, the die moved by `offset` C while asleep, then WAKE:
    the time from the pulse to lock, or None."""
    await enter_standby(loop)
    loop.dut.standby.value = 0
    await loop.cycles(20)
    loop.plant.temperature_c += offset
    await loop.cycles(20)
    woke, _ = await loop.pulse_wake()
    relocked = await loop.cycles(RELOCK_LIMIT, until=lambda lp: lp.value("lock"))
    return (loop.now - woke) / 1e6 if relocked else None


async def ramp(loop, cycles):
    """25 to 105 C in `cycles` reference periods at N = 10, locked at 25 C first."""
    loop.plant.temperature_c = RAMP_START
    passed, summary, _ = await calibrate_and_lock(loop, 10)
    if not passed:
        return {"locked": 0, "summary": f"no lock at {RAMP_START} C: {summary}"}
    band = loop.value("band")
    errors, drops, changes = [], 0, 0
    last_lock, last_band = loop.value("lock"), band
    for index in range(cycles):
        loop.plant.temperature_c = RAMP_START + (RAMP_STOP - RAMP_START) * (index + 1) / cycles
        await loop.cycles(1)
        lock, now_band = loop.value("lock"), loop.value("band")
        drops += last_lock and not lock
        changes += now_band != last_band
        last_lock, last_band = lock, now_band
        errors.append(loop.error_ps())
    worst = max(abs(error) for error in errors)
    return {"locked": 1, "tie_ps": worst, "lock_drops": drops, "band_changes": changes,
            "band": band, "first_ps": errors[0], "last_ps": errors[-1],
            "vctrl_mv": loop.plant.vctrl * 1e3,
            "summary": f"band {band}, error {errors[0]:+.1f} ps at {RAMP_START} C and "
                       f"{errors[-1]:+.1f} ps at {RAMP_STOP} C, largest {worst:.1f} ps, "
                       f"{drops} lock drops, {changes} band changes, VCTRL "
                       f"{loop.plant.vctrl * 1e3:.1f} mV at the end"}


def describe(relock_us):
    return "no lock within the limit" if relock_us is None else f"{relock_us:.2f} us"


@cocotb.test()
async def model_rows(dut):
    """Cold start, relock 10 C either way and the temperature ramp around one plant."""
    loop = Loop(dut, read(Path(os.environ.get("KIRLOCK_PLANT", plant_file(CORNERS[0])))))
    await loop.start()
    corner_temperature = loop.plant.temperature_c
    failures = 0
    for ratio in (6, 8, 10):
        loop.plant.temperature_c = corner_temperature
        passed, summary, values = await calibrate_and_lock(loop, ratio)
        record("cold_start", passed, f"N {ratio}: {summary}", **values)
        failures += not passed

        # a relock that does not come within the limit counts as the limit itself
        limit_us = RELOCK_LIMIT * REF_PS / 1e6
        if not passed:
            record("relock", False, f"N {ratio}: no lock to enter standby from",
                   n=ratio, relock_us=limit_us)
            continue
        warmer = await relock(loop, +RELOCK_OFFSET)
        cooler = await relock(loop, -RELOCK_OFFSET) if warmer is not None else None
        times = [limit_us if time is None else time for time in (warmer, cooler)]
        record("relock", None not in (warmer, cooler),
               f"N {ratio}: wake to lock {describe(warmer)} {RELOCK_OFFSET} C warmer than at "
               f"entry, {describe(cooler)} {RELOCK_OFFSET} C cooler", n=ratio,
               relock_us=max(times))
    cycles = int(os.environ.get("KIRLOCK_RAMP_CYCLES", "0"))
    if cycles:
        result = await ramp(loop, cycles)
        summary = result.pop("summary")
        record("ramp", result["locked"], summary, cycles=cycles, **result)
    assert failures == 0, f"{failures} cold starts failed"




async def locked(dut, ratio=10, corner="tt_025C_1v80", adjust=None):
    loop = Loop(dut, read(plant_file(corner)))
    if adjust:
        adjust(loop.plant)
    await loop.start()
    passed, summary, _ = await calibrate_and_lock(loop, ratio)
    assert passed, f"no lock to start from: {summary}"
    return loop


def scale_ring(plant, factor):
    frequency = plant._frequency
    plant._frequency = lambda vreg: factor * frequency(vreg)


class Watch:
    """Outputs sampled at every slice: when each fell, and whether it was ever high."""

    def __init__(self, loop, names):
        self.names = names
        self.ever_high = {name: False for name in names}
        self.fell = {name: [] for name in names}
        self.last = {name: loop.value(name) for name in names}
        loop.slice_hooks.append(self.sample)

    def sample(self, loop):
        for name in self.names:
            level = loop.value(name)
            self.ever_high[name] |= bool(level)
            if self.last[name] and not level:
                self.fell[name].append(loop.now)
            self.last[name] = level


@cocotb.test()
async def bands_miss(dut):
    """Every band of a ring at half speed misses 1 GHz: cal_fail, never lock."""
    loop = Loop(dut, read(plant_file("tt_025C_1v80")))
    scale_ring(loop.plant, 0.5)
    await loop.start()
    watch = Watch(loop, ["lock", "cp_en"])
    await loop.reset(10)
    await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.value("cal_fail"))
    await loop.cycles(200)
    cal_fail = loop.value("cal_fail")
    passed = cal_fail and not watch.ever_high["lock"] and not watch.ever_high["cp_en"]
    summary = (f"cal_fail {cal_fail}, lock ever {int(watch.ever_high['lock'])}, "
               f"cp_en ever {int(watch.ever_high['cp_en'])}, last band {loop.value('band')}")
    record("bands_miss", passed, summary)
    assert passed, summary


@cocotb.test()
async def ratio_change(dut):
    """A write from N = 10 to N = 6 drops lock and the pump, searches again and relocks."""
    loop = await locked(dut, 10)
    states = set()
    loop.cycle_hooks.append(lambda lp: states.add(lp.state()))
    watch = Watch(loop, ["lock", "cp_en"])
    await loop.write(0, 0b100 | NSEL[6])
    write_at = loop.now
    await loop.cycles(2)
    dropped = not loop.value("lock") and not loop.value("cp_en")
    watch.ever_high["lock"] = False
    relocked = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.value("lock"))
    ring = loop.plant.ring_hz / 1e6
    passed = (dropped and relocked and 2 in states and abs(ring / 600 - 1) < 1e-3
              and loop.value("nsel") == 0)
    summary = (f"lock and pump off two cycles after the write: {int(dropped)}, band search ran: "
               f"{int(2 in states)}, relock {((loop.now - write_at) / 1e6) if relocked else 0:.2f} us "
               f"after the write at band {loop.value('band')}, ring {ring:.2f} MHz")
    record("ratio_change", passed, summary)
    assert passed, summary


@cocotb.test()
async def free_running(dut):
    """Pump dead and the ring 5 % fast once the loop closes: the count passes, lock never."""
    loop = Loop(dut, read(plant_file("tt_025C_1v80")))
    loop.plant._bias_scale = 0.0
    await loop.start()
    await loop.reset(10)
    closed = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.state() == RUN)
    scale_ring(loop.plant, 1.05)
    watch = Watch(loop, ["lock"])
    await loop.cycles(2000)
    ring = loop.plant.ring_hz / 1e6
    passed = bool(closed) and not watch.ever_high["lock"]
    summary = (f"loop closed {int(bool(closed))}, ring {ring:.1f} MHz free-running for 2000 cycles, "
               f"lock ever {int(watch.ever_high['lock'])}")
    record("free_running", passed, summary)
    assert passed, summary


@cocotb.test()
async def feedback_at_reference(dut):
    """FB rising within 0.45 ns of REFCLK, swept through zero, for 1,000 cycles: lock holds."""
    loop = await locked(dut, 10)

    # take FB over while the loop's own FB is low
    await loop.middle()
    await loop.wait_ps(SLICE_PS)
    start = loop.now - loop.now % REF_PS + REF_PS
    sweep = [round(450 * (1 - abs(2 * ((k % 200) / 200) - 1) * 2)) for k in range(1010)]

    def feedback(begin, end):
        edges = []
        for index, offset in enumerate(sweep):
            rise = start + index * REF_PS + offset
            for time, level in ((rise, 1), (rise + REF_PS // 2, 0)):
                if begin < time <= end:
                    edges.append((time, level))
        return edges

    loop.fb_source = feedback
    watch = Watch(loop, ["lock"])
    await loop.cycles(1000)
    loop.fb_source = None
    passed = not watch.fell["lock"] and loop.value("lock")
    summary = (f"1000 cycles with FB offsets {min(sweep)} to {max(sweep)} ps, {sweep.count(0)} at 0 ps, "
               f"lock drops {len(watch.fell['lock'])}")
    record("feedback_at_reference", passed, summary)
    assert passed, summary


@cocotb.test()
async def lost_reference(dut):
    """REFCLK stops while locked: lock and cp_en fall within four FB edges, VCTRL holds."""
    loop = await locked(dut, 10)
    watch = Watch(loop, ["lock", "cp_en"])
    vctrl = loop.plant.vctrl
    await loop.cycles(1)
    loop.reference = False
    missing = loop.now - loop.now % REF_PS + REF_PS
    await loop.cycles(50)
    held = loop.plant.vctrl
    await loop.cycles(50)
    drift = loop.plant.vctrl - held
    fall = min((times[0] for times in watch.fell.values() if times), default=None)
    both = all(watch.fell[name] for name in ("lock", "cp_en"))
    edges = [time for time in loop.fb_rises if missing - 1000 <= time <= (fall or 0)]
    step = held - vctrl

    loop.reference = True
    relocked = await loop.cycles(1000, until=lambda lp: lp.value("lock"))
    passed = (both and fall is not None and len(edges) <= 4 and abs(step) < 0.025
              and abs(drift) < 0.001 and bool(relocked) and relocked > 32)
    summary = (f"lock and cp_en fell at the {len(edges)}th FB edge after the missing reference edge, "
               f"VCTRL moved {step * 1e3:.1f} mV and then {drift * 1e3:.2f} mV in 0.5 us, "
               f"relock {relocked or 0} cycles after the reference returned")
    record("lost_reference", passed, summary)
    assert passed, summary


async def enter_standby(loop):
    """Standby from lock; returns the checks of the conversion."""
    vctrl = loop.plant.vctrl
    lock, oow = loop.value("lock"), loop.value("oow")
    changed = []

    def check(lp):
        if lp.state() == CONVERT and (lp.value("lock") != lock or lp.value("oow") != oow):
            changed.append(lp.now)

    loop.cycle_hooks.append(check)
    await loop.middle()
    loop.dut.standby.value = 1
    converted = await loop.cycles(200, until=lambda lp: lp.state() == SLEEP)
    loop.cycle_hooks.remove(check)
    return vctrl, lock, oow, changed, converted


@cocotb.test()
async def standby_entry(dut):
    """Lock and OOW hold through the conversion, the code is within a step, blocks turn off."""
    loop = await locked(dut, 10)
    band, icp = loop.value("band"), loop.value("icp")
    vctrl, lock, oow, changed, converted = await enter_standby(loop)
    code = loop.value("dac_code")
    lsb = loop.plant.dac_volts(1) - loop.plant.dac_volts(0)
    error = (vctrl - loop.plant.dac_volts(code)) / lsb
    edges = len(loop.ref_edges)
    await loop.cycles(50)
    stopped = len(loop.ref_edges) == edges
    off = not any(loop.value(name) for name in ("rx_en", "vco_en", "cp_en", "mon_en", "lock"))
    kept = loop.value("band") == band and loop.value("icp") == icp
    passed = (bool(converted) and not changed and abs(error) <= LSB_STEPS + 0.5 and off
              and stopped and kept)
    summary = (f"lock {lock} and oow {oow} changed in {len(changed)} conversion cycles, code {code} "
               f"{error:+.2f} steps below VCTRL {vctrl * 1e3:.1f} mV, blocks off {int(off)}, "
               f"REFCLK stopped {int(stopped)}, band and pump kept {int(kept)}")
    record("standby_entry", passed, summary)
    assert passed, summary


@cocotb.test()
async def standby_wake(dut):
    """WAKE restarts the receiver with REFCLK stopped, restores the codes and relocks."""
    loop = await locked(dut, 10)
    band, icp = loop.value("band"), loop.value("icp")
    _, _, _, _, converted = await enter_standby(loop)
    code = loop.value("dac_code")
    await loop.cycles(100)
    loop.dut.standby.value = 0
    woke, enables = await loop.pulse_wake()
    relocked = await loop.cycles(WAKE_LIMIT, until=lambda lp: lp.value("lock"))
    relock_us = (loop.now - woke) / 1e6
    ring = loop.plant.ring_hz / 1e6
    kept = loop.value("band") == band and loop.value("icp") == icp
    passed = (bool(converted) and enables and bool(relocked) and kept
              and abs(ring / 1000 - 1) < 1e-3)
    summary = (f"rx_en, vco_en and mon_en set by WAKE with REFCLK stopped {int(enables)}, "
               f"stored code {code}, wake to lock {relock_us:.2f} us (margin {RELOCK_MARGIN_US}, limit 2), "
               f"codes kept {int(kept)}, ring {ring:.2f} MHz")
    record("standby_wake", passed, summary, wake_to_lock_us=relock_us if relocked else None)
    assert passed, summary


@cocotb.test()
async def reset_in_standby(dut):
    """Reset with REFCLK stopped starts the receiver, and the loop calibrates and locks."""
    loop = await locked(dut, 10)
    _, _, _, _, converted = await enter_standby(loop)
    await loop.cycles(50)
    loop.dut.standby.value = 0
    loop.dut.rst_n.value = 0
    await Timer(1, "ps")
    loop.now += 1
    receiver = loop.value("rx_en")
    await loop.wait_ps(SLICE_PS - loop.now % SLICE_PS)
    await loop.cycles(30)
    loop.dut.rst_n.value = 1
    relocked = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.value("lock"))
    passed = bool(converted) and receiver and bool(relocked)
    summary = (f"rx_en set by reset with REFCLK stopped {receiver}, lock "
               f"{(relocked or 0) / 100:.2f} us after the reset was released")
    record("reset_in_standby", passed, summary)
    assert passed, summary


@cocotb.test()
async def wake_during_entry(dut):
    """A WAKE pulse during the conversion is kept: the loop wakes and relocks."""
    loop = await locked(dut, 10)
    await loop.middle()
    loop.dut.standby.value = 1
    converting = await loop.cycles(100, until=lambda lp: lp.state() == CONVERT)
    await loop.cycles(10)
    await loop.pulse_wake()
    states = []
    loop.cycle_hooks.append(lambda lp: states.append(lp.state()))
    relocked = await loop.cycles(WAKE_LIMIT, until=lambda lp: WAKE in states and lp.state() == RUN
                                 and lp.value("lock"))
    slept = SLEEP in states
    loop.dut.standby.value = 0
    passed = bool(converting) and bool(relocked) and not slept and loop.value("rx_en")
    summary = (f"WAKE in the conversion, slept {int(slept)}, wake sequence and lock "
               f"{relocked or 0} cycles after the pulse")
    record("wake_during_entry", passed, summary)
    assert passed, summary


def track(loop):
    """State and lock at every reference edge from now on."""
    history = []
    loop.cycle_hooks.append(lambda lp: history.append((lp.state(), lp.value("lock"))))
    return history


def calibrated_before_lock(history):
    """A band search and a solution ran, with lock low, before lock first rose."""
    states = []
    for state, lock in history:
        if lock:
            break
        states.append(state)
    return SEARCH in states and SOLVE in states


async def settle_at(loop, ratio, since):
    """Lock, then LOCK_HOLD cycles: whether lock holds with the ring at N times 100 MHz,
    the ring's frequency and the time to lock from `since` (ps)."""
    locked = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.value("lock"))
    lock_us = (loop.now - since) / 1e6
    if locked:
        await loop.cycles(LOCK_HOLD)
    ring = loop.plant.ring_hz / 1e6
    held = bool(locked) and loop.value("lock") and abs(ring / (100 * ratio) - 1) < 1e-3
    return held, ring, lock_us


async def asleep(loop):
    """Standby from lock, then 20 cycles with the request low."""
    _, _, _, _, converted = await enter_standby(loop)
    loop.dut.standby.value = 0
    await loop.cycles(20)
    return bool(converted)


@cocotb.test()
async def ratio_in_entry(dut):
    """N written during the standby conversion: lock drops, and wake calibrates at the new N."""
    loop = await locked(dut, 10)
    await loop.middle()
    dut.standby.value = 1
    converting = await loop.cycles(100, until=lambda lp: lp.state() == CONVERT)
    await loop.cycles(5)
    await loop.write(0, 0b100 | NSEL[8])
    await loop.cycles(3)
    dropped = not loop.value("lock")
    slept = await loop.cycles(200, until=lambda lp: lp.state() == SLEEP)
    dut.standby.value = 0
    await loop.cycles(20)
    history = track(loop)
    woke, _ = await loop.pulse_wake()
    held, ring, lock_us = await settle_at(loop, 8, woke)
    calibrated = calibrated_before_lock(history)
    passed = bool(converting) and dropped and bool(slept) and calibrated and held
    summary = (f"lock low after the write {int(dropped)}, slept {int(bool(slept))}, calibration with "
               f"lock low after wake {int(calibrated)}, wake to lock {lock_us:.2f} us, held at ring {ring:.2f} MHz {int(held)}")
    record("ratio_in_entry", passed, summary)
    assert passed, summary


@cocotb.test()
async def ratio_in_standby(dut):
    """N presented on the bus with REFCLK stopped: taken once REFCLK returns, then calibrated."""
    loop = await locked(dut, 10)
    slept = await asleep(loop)
    await loop.middle()
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0b100 | NSEL[8]
    dut.reg_we.value = 1
    await loop.cycles(20)
    untaken = loop.value("nsel") == NSEL[10]
    history = track(loop)
    woke, _ = await loop.pulse_wake()
    await loop.edges(1)
    await loop.middle()
    dut.reg_we.value = 0
    held, ring, lock_us = await settle_at(loop, 8, woke)
    calibrated = calibrated_before_lock(history)
    passed = slept and untaken and calibrated and held
    summary = (f"write untaken while REFCLK stopped {int(untaken)}, calibration with lock low after "
               f"wake {int(calibrated)}, wake to lock {lock_us:.2f} us, held at ring {ring:.2f} MHz {int(held)}")
    record("ratio_in_standby", passed, summary)
    assert passed, summary


@cocotb.test()
async def ratio_in_wake(dut):
    """N written during the wake's clean cycles: calibration at the new N instead of the restore."""
    loop = await locked(dut, 10)
    slept = await asleep(loop)
    history = track(loop)
    woke, _ = await loop.pulse_wake()
    waking = await loop.cycles(100, until=lambda lp: lp.state() == WAKE)
    await loop.cycles(3)
    await loop.write(0, 0b100 | NSEL[8])
    held, ring, lock_us = await settle_at(loop, 8, woke)
    calibrated = calibrated_before_lock(history)
    passed = slept and bool(waking) and calibrated and held
    summary = (f"write in the wake sequence {int(bool(waking))}, calibration with lock low "
               f"{int(calibrated)}, wake to lock {lock_us:.2f} us, held at ring {ring:.2f} MHz {int(held)}")
    record("ratio_in_wake", passed, summary)
    assert passed, summary


@cocotb.test()
async def wake_without_codes(dut):
    """Recalibration requested during the conversion: the wake calibrates with lock low."""
    loop = await locked(dut, 10)
    await loop.middle()
    dut.standby.value = 1
    converting = await loop.cycles(100, until=lambda lp: lp.state() == CONVERT)
    await loop.write(0, 0b1100 | NSEL[10])
    slept = await loop.cycles(200, until=lambda lp: lp.state() == SLEEP)
    dut.standby.value = 0
    await loop.cycles(20)
    history = track(loop)
    woke, _ = await loop.pulse_wake()
    held, ring, lock_us = await settle_at(loop, 10, woke)
    calibrated = calibrated_before_lock(history)
    passed = bool(converting) and bool(slept) and calibrated and held
    summary = (f"slept {int(bool(slept))}, calibration with lock low after wake {int(calibrated)}, "
               f"wake to lock {lock_us:.2f} us, held at ring {ring:.2f} MHz {int(held)}")
    record("wake_without_codes", passed, summary)
    assert passed, summary


@cocotb.test()
async def standby_in_calibration(dut):
    """Standby requested during the band search is taken at closure, and the codes wake."""
    loop = Loop(dut, read(plant_file("tt_025C_1v80")))
    await loop.start()
    await loop.reset(10)
    searching = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.state() == SEARCH)
    await loop.cycles(50)
    history = track(loop)
    await loop.middle()
    dut.standby.value = 1
    slept = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.state() == SLEEP)
    states = [state for state, _ in history]
    finished = (SOLVE in states and CLOSE in states and CONVERT in states
                and states.index(CLOSE) < states.index(CONVERT))
    dut.standby.value = 0
    await loop.cycles(20)
    woken = track(loop)
    start, _ = await loop.pulse_wake()
    relocked = await loop.cycles(WAKE_LIMIT, until=lambda lp: lp.value("lock"))
    restored = SEARCH not in [state for state, _ in woken]
    ring = loop.plant.ring_hz / 1e6
    passed = (bool(searching) and bool(slept) and finished and bool(relocked) and restored
              and abs(ring / 1000 - 1) < 1e-3)
    summary = (f"calibration finished before the conversion {int(finished)}, slept {int(bool(slept))}, "
               f"wake to lock {(loop.now - start) / 1e6 if relocked else 0:.2f} us with the kept codes "
               f"{int(restored)}, ring {ring:.2f} MHz")
    record("standby_in_calibration", passed, summary)
    assert passed, summary


@cocotb.test()
async def standby_after_fail(dut):
    """Standby after cal_fail powers the blocks down, and wake calibrates again with lock low."""
    loop = Loop(dut, read(plant_file("tt_025C_1v80")))
    scale_ring(loop.plant, 0.5)
    await loop.start()
    watch = Watch(loop, ["lock", "cp_en"])
    await loop.reset(10)
    failed = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.value("cal_fail"))
    await loop.middle()
    dut.standby.value = 1
    slept = await loop.cycles(200, until=lambda lp: lp.state() == SLEEP)
    edges = len(loop.ref_edges)
    await loop.cycles(50)
    stopped = len(loop.ref_edges) == edges
    off = not any(loop.value(name) for name in ("rx_en", "vco_en", "cp_en", "mon_en", "dac_drive"))
    dut.standby.value = 0
    history = track(loop)
    await loop.pulse_wake()
    again = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.state() == FAIL
                              and SEARCH in [state for state, _ in history])
    await loop.cycles(2)
    passed = (bool(failed) and bool(slept) and stopped and off and bool(again)
              and not watch.ever_high["lock"] and loop.value("cal_fail"))
    summary = (f"cal_fail {int(bool(failed))}, slept {int(bool(slept))} with blocks off {int(off)} and "
               f"REFCLK stopped {int(stopped)}, calibration after wake {int(bool(again))}, "
               f"lock ever {int(watch.ever_high['lock'])}")
    record("standby_after_fail", passed, summary)
    assert passed, summary


# relock margin: two lock windows inside the 2 us limit
RELOCK_MARGIN_US = 1.68
CLOSURE_ERROR = 0.006
FALSE_LOCK_ERROR = 0.048
SETTLED_CYCLES = 500
LOCK_WINDOWS_CYCLES = 32


class PhaseWatch:
    """Reference edges since the last phase miss that the lock detector saw, when lock rose."""

    def __init__(self, loop):
        self.since_miss = None
        self.at_rise = []
        self.icp_at_rise = []
        self.last_lock = loop.value("lock")
        loop.cycle_hooks.append(self.sample)

    def sample(self, loop):
        if loop.state() != RUN:
            self.since_miss = None
        elif not int(loop.dut.phase_ok.value):
            self.since_miss = 0
        elif self.since_miss is not None:
            self.since_miss += 1
        lock = loop.value("lock")
        if lock and not self.last_lock:
            self.at_rise.append(self.since_miss)
            self.icp_at_rise.append(loop.value("icp"))
        self.last_lock = lock


async def wake_and_hold(loop, woke):
    """Wake to lock (us, or None), then SETTLED_CYCLES: lock drops and the ring's error."""
    watch = Watch(loop, ["lock"])
    relocked = await loop.cycles(WAKE_LIMIT, until=lambda lp: lp.value("lock"))
    wake_us = (loop.now - woke) / 1e6 if relocked else None
    watch.fell["lock"].clear()
    await loop.cycles(SETTLED_CYCLES)
    loop.slice_hooks.remove(watch.sample)
    return wake_us, len(watch.fell["lock"]), loop.plant.ring_hz / 1e9 - 1


@cocotb.test()
async def relock_closure_error(dut):
    """The ring 0.6 % fast while asleep, then back: wake to lock inside 1.68 us, lock
    rising 32 edges after the last phase miss, never while the pump is raised, and held."""
    loop = await locked(dut, 10)
    icp = loop.value("icp")
    frequency = loop.plant._frequency
    phases = PhaseWatch(loop)
    boosted = set()
    loop.slice_hooks.append(lambda lp: boosted.add(lp.value("icp")) if lp.value("cp_en") else None)
    results = []
    # the second wake finds the ring back at its own speed, 0.6 % slower than at entry
    for scale in (1 + CLOSURE_ERROR, 1.0):
        await asleep(loop)
        loop.plant._frequency = (lambda vreg, curve=None, scale=scale:
                                 scale * frequency(vreg, curve))
        woke, _ = await loop.pulse_wake()
        results.append(await wake_and_hold(loop, woke))
    raised = max(boosted)
    passed = (all(wake_us is not None and wake_us <= RELOCK_MARGIN_US and drops == 0
                  and abs(error) < 1e-3 for wake_us, drops, error in results)
              and len(phases.at_rise) == 2
              and all(edges is not None and edges <= LOCK_WINDOWS_CYCLES + 1 for edges in phases.at_rise)
              and phases.icp_at_rise == [icp, icp] and raised == min(31, icp + icp // 2))
    summary = ", ".join(f"ring {sign * 100 * CLOSURE_ERROR:+.1f} %: wake to lock "
                        f"{'none' if wake_us is None else f'{wake_us:.2f} us'}, {drops} drops in "
                        f"{SETTLED_CYCLES} cycles, ring {100 * error:+.3f} %"
                        for sign, (wake_us, drops, error) in zip((+1, -1), results))
    summary += (f"; lock {phases.at_rise} edges after the last phase miss, pump {icp} raised to "
                f"{raised} and {phases.icp_at_rise} at lock")
    record("relock_closure_error", passed, summary)
    assert passed, summary


@cocotb.test()
async def boost_false_lock(dut):
    """A closure error too large for two windows inside the raised gain: lock waits, and once
    it rises it holds through the pump's step back."""
    loop = await locked(dut, 10, corner="ff_n40C_1v89")
    frequency = loop.plant._frequency
    phases = PhaseWatch(loop)
    await asleep(loop)
    loop.plant._frequency = lambda vreg, curve=None: (1 + FALSE_LOCK_ERROR) * frequency(vreg, curve)
    woke, _ = await loop.pulse_wake()
    wake_us, drops, error = await wake_and_hold(loop, woke)
    passed = (wake_us is not None and drops == 0 and abs(error) < 1e-3
              and len(phases.at_rise) == 1 and phases.icp_at_rise[0] == loop.value("icp"))
    summary = (f"ring {100 * FALSE_LOCK_ERROR:+.1f} % at ff: wake to lock "
               f"{'none' if wake_us is None else f'{wake_us:.2f} us'}, lock rose {len(phases.at_rise)} "
               f"times, {drops} drops in {SETTLED_CYCLES} cycles, ring {100 * error:+.3f} %")
    record("boost_false_lock", passed, summary)
    assert passed, summary


@cocotb.test()
async def standby_loopback(dut):
    """Comparator and buffer offsets of about three DAC steps: the loop-back's code puts the
    precharge within a step of VCTRL where the first conversion alone is off by more than two,
    lock falls when the loop opens, and the wake relocks inside 1.68 us."""

    def offsets(plant):
        plant._sar_offset = -13.4e-3
        plant._buffer_error = 4e-3

    loop = await locked(dut, 10, adjust=offsets)
    plant = loop.plant
    vctrl = plant.vctrl
    watch = Watch(loop, ["lock", "cp_en"])
    states = track(loop)
    await asleep(loop)
    first, code = int(dut.converted.value), loop.value("dac_code")
    opened = [lock for state, lock in states if state == LOOPBACK]
    lsb = plant.dac_volts(1) - plant.dac_volts(0)
    release = plant._release * plant._c / plant._c1

    def precharge_error(value):
        return (plant.dac_volts(value) + plant._buffer_error + release - vctrl) / lsb

    woke, _ = await loop.pulse_wake()
    wake_us, drops, error = await wake_and_hold(loop, woke)
    # lock follows the state by one reference edge
    dropped = len(opened) > 1 and not any(opened[1:])
    passed = (abs(precharge_error(code)) < 1.0 and abs(precharge_error(first)) > 2.0
              and dropped and watch.fell["cp_en"]
              and wake_us is not None and wake_us <= RELOCK_MARGIN_US and drops == 0)
    summary = (f"first code {first} puts VINT {precharge_error(first):+.2f} steps from VCTRL, "
               f"stored code {code} {precharge_error(code):+.2f} steps, lock low in the loop-back "
               f"{int(dropped)}, wake to lock "
               f"{'none' if wake_us is None else f'{wake_us:.2f} us'}, {drops} drops")
    record("standby_loopback", passed, summary)
    assert passed, summary


# phase window at each library corner
TRANSIENT_PS = 300
FREE_RING_ERROR = 0.003
FREE_RING_CYCLES = 1500
WINDOW_LIMITS_NS = (0.35, 0.7)


def library_window(dut, corner):
    """The window of the taps that the logic chose, from the corner's Liberty delays."""
    if os.environ.get("KIRLOCK_LIBRARY_CORNER") != corner:
        raise RuntimeError(f"the simulation does not carry the delays of {corner}")
    taps = int(dut.window_taps.value)
    return taps, window_ns(window_delays(corner), taps), int(dut.phase.ring_count.value)


def phase_transient(corner):
    async def case(dut):
        loop = await locked(dut, 10)
        taps, window, count = library_window(dut, corner)

        # FB taken over while it is low, stepped by the transient and back
        await loop.middle()
        await loop.wait_ps(SLICE_PS)
        start = loop.now - loop.now % REF_PS + REF_PS
        block = [0] * 30 + [TRANSIENT_PS] * 12 + [0] * 30 + [-TRANSIENT_PS] * 12
        offsets = block * 2 + [0] * 20

        def feedback(begin, end):
            edges = []
            for index, offset in enumerate(offsets):
                rise = start + index * REF_PS + offset
                for time, level in ((rise, 1), (rise + REF_PS // 2, 0)):
                    if begin < time <= end:
                        edges.append((time, level))
            return edges

        loop.fb_source = feedback
        watch = Watch(loop, ["lock"])
        await loop.cycles(len(offsets) - 2)
        loop.fb_source = None
        inside = WINDOW_LIMITS_NS[0] <= window <= WINDOW_LIMITS_NS[1]
        passed = inside and not watch.fell["lock"] and loop.value("lock")
        summary = (f"{corner}: ring count {count}, {taps} taps, window {window:.3f} ns, steps of +-{TRANSIENT_PS} ps "
                   f"for 12 cycles, lock drops {len(watch.fell['lock'])}")
        record(case.__name__, passed, summary, window_ns=window, taps=taps, ring_count=count)
        assert passed, summary
    return case


def free_ring(corner):
    async def case(dut):
        loop = Loop(dut, read(plant_file("tt_025C_1v80")))
        loop.plant._bias_scale = 0.0
        await loop.start()
        await loop.reset(10)
        closed = await loop.cycles(CALIBRATION_LIMIT, until=lambda lp: lp.state() == RUN)

        # the ring held exactly off frequency, whatever VREG does
        loop.plant._frequency = lambda vreg, curve=None: (1 + FREE_RING_ERROR) * 1e9
        taps, window, count = library_window(dut, corner)
        watch = Watch(loop, ["lock"])
        await loop.cycles(FREE_RING_CYCLES)
        error = loop.plant.ring_hz / 1e9 - 1
        passed = bool(closed) and not watch.ever_high["lock"] and abs(error - FREE_RING_ERROR) < 1e-4
        summary = (f"{corner}: ring count {count}, {taps} taps, window {window:.3f} ns, ring {100 * error:+.3f} % with the "
                   f"pump dead for {FREE_RING_CYCLES} cycles, lock ever {int(watch.ever_high['lock'])}")
        record(case.__name__, passed, summary, window_ns=window, taps=taps, ring_count=count)
        assert passed, summary
    return case


# locked operation for the logic's power: not a case of the logic bench, but run alone by
# benches/logic.py vcd, which dumps the whole run and keeps this window of it
POWER_WINDOW_CYCLES = 500


@cocotb.test()
async def locked_window(dut):
    """Calibrated and held locked at N = 10, then POWER_WINDOW_CYCLES reference cycles
    whose start and stop (ps of simulation time) go to the record."""
    loop = await locked(dut, 10)
    watch = Watch(loop, ["lock"])
    start = get_sim_time("ps")
    await loop.cycles(POWER_WINDOW_CYCLES)
    stop = get_sim_time("ps")
    ring = loop.plant.ring_hz / 1e6
    passed = (not watch.fell["lock"] and loop.value("lock") and loop.value("nsel") == NSEL[10]
              and abs(ring / 1000 - 1) < 1e-3)
    summary = (f"{POWER_WINDOW_CYCLES} cycles from {start / 1e6:.3f} us, lock drops "
               f"{len(watch.fell['lock'])}, ring {ring:.2f} MHz")
    record("locked_window", passed, summary, start_ps=start, stop_ps=stop,
           cycles=POWER_WINDOW_CYCLES)
    assert passed, summary


WINDOW_CASES = {}
for short, library_corner in (("ss", "ss_100C_1v60"), ("tt", "tt_025C_1v80"), ("ff", "ff_n40C_1v95")):
    WINDOW_CASES[library_corner] = []
    for make, stem in ((phase_transient, "phase_transient"), (free_ring, "free_ring")):
        name = f"{stem}_{short}"
        test = make(library_corner)
        test.__name__ = test.__qualname__ = name
        globals()[name] = cocotb.test()(test)
        WINDOW_CASES[library_corner].append(name)


CASE_NAMES = ["cold_start_tt", "cold_start_ss", "cold_start_ff", "bands_miss", "ratio_change",
              "free_running", "feedback_at_reference", "lost_reference", "standby_entry",
              "standby_wake", "reset_in_standby", "wake_during_entry", "ratio_in_entry",
              "ratio_in_standby", "ratio_in_wake", "wake_without_codes", "standby_in_calibration",
              "standby_after_fail", "relock_closure_error", "boost_false_lock", "standby_loopback"]
