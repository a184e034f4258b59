import json
import os
import random

import cocotb
from cocotb.triggers import Timer

INPUTS = {"clk": 0, "fb_clk": 0, "cmp_hi": 0, "cmp_lo": 0, "standby": 0, "wake": 0,
          "reg_addr": 0, "reg_wdata": 0, "reg_we": 0}
OUTPUTS = ["reg_rdata", "band", "nsel", "icp", "dac_code", "rx_en", "vco_en", "cp_en",
           "mon_en", "dac_drive", "sar_sel", "div_rst_n", "lock", "oow", "cal_fail"]
PORTS = set(INPUTS) | set(OUTPUTS) | {"rst_n"}


def internal_signals(handle, top=True):
    for child in handle:
        kind = type(child).__name__
        if kind == "HierarchyObject":
            yield from internal_signals(child, top=False)
        elif kind in ("LogicObject", "PackedObject"):
            if top and child._name in PORTS:
                continue
            yield child
        elif kind == "ArrayObject":
            yield from (element for element in child)


def deposit(dut, fill):
    for signal in internal_signals(dut):
        width = len(signal)
        signal.value = fill(width)


def unknown(dut):
    bad = []
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        if any(ch not in "01" for ch in value):
            bad.append(name)
    return bad


async def cycles(dut, count, seen):
    for _ in range(count):
        for level in (1, 0):
            dut.clk.value = level
            dut.fb_clk.value = level
            await Timer(5, "ns")
            seen.update(unknown(dut))


async def reset_from(dut, start, fill):
    for name, value in INPUTS.items():
        getattr(dut, name).value = value
    dut.rst_n.value = 1
    await Timer(1, "ns")
    if fill is not None:
        deposit(dut, fill)
        await Timer(1, "ns")

    # reset asserted with no clock, then clocked, then released
    seen = set()
    dut.rst_n.value = 0
    await Timer(2, "ns")
    seen.update(unknown(dut))
    await cycles(dut, 8, seen)
    dut.rst_n.value = 1
    await cycles(dut, 40, seen)

    record = {"start": start, "unknown": sorted(seen)}
    with open(os.environ["KIRLOCK_RESULTS"], "a") as results:
        results.write(json.dumps(record) + "\n")
    assert not seen, f"outputs unknown after reset from {start}: {sorted(seen)}"


@cocotb.test()
async def from_unknown(dut):
    await reset_from(dut, "unknown", None)


@cocotb.test()
async def from_all_ones(dut):
    await reset_from(dut, "all ones", lambda width: (1 << width) - 1)


@cocotb.test()
async def from_random(dut):
    generator = random.Random(20261220)
    for trial in range(4):
        await reset_from(dut, f"random {trial}", lambda width: generator.getrandbits(width))
