#!/usr/bin/env python3
"""kirlock_ctrl in Icarus under cocotb.

    python3 benches/logic.py logic                 loop cases around the plant
    python3 benches/logic.py reset                 reset test
    python3 benches/logic.py model PLANT [--ramp CYCLES]
                                                   cold starts and relock at N = 6, 8, 10,
                                                   and the temperature ramp, around one plant
    python3 benches/logic.py vcd [--out DIR] [--netlist 6_final.v]
                                                   a VCD of a window of locked operation at
                                                   N = 10, with the netlist's pin names

Runs go to --out, $SIGNOFF_DIR, or build/logic/MODE. Prints its figures as "name = value"
and exits non-zero when a simulation fails to run or leaves a case unreported.
"""

import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import Icarus, get_runner

from cores import core

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic"
MODULES = {"logic": "loop_cases", "reset": "reset_cases", "model": "loop_cases", "vcd": "loop_cases"}


class BenchError(Exception):
    pass


def build(out, extra_sources=(), extra_args=(), runner=None):
    if not SOURCES:
        raise BenchError("no RTL in rtl/")
    runner = runner or get_runner("icarus")
    with core():
        runner.build(sources=SOURCES + list(extra_sources), hdl_toplevel="kirlock_ctrl",
                     build_dir=out / "sim", build_args=["-g2012", *extra_args],
                     timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    return runner


def run(runner, out, module, cases, environment, plusargs=(), build_dir=None):
    out.mkdir(parents=True, exist_ok=True)
    results = out / "records.jsonl"
    results.unlink(missing_ok=True)
    xml = out / "results.xml"
    xml.unlink(missing_ok=True)
    # the runner hands this process's sys.path to the simulator's Python
    for folder in (str(ROOT / "model"), str(CASES)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {"KIRLOCK_RESULTS": str(results), **environment}
    with core():
        runner.test(hdl_toplevel="kirlock_ctrl", test_module=module, testcase=cases,
                    build_dir=build_dir or out / "sim", test_dir=out, results_xml=str(xml),
                    extra_env=env, plusargs=list(plusargs), seed=1, log_file=out / "sim.log")
    if not xml.exists():
        raise BenchError(f"the simulation of {module} wrote no results")
    outcome = {}
    for case in ElementTree.parse(xml).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    missing = [name for name in cases or [] if name not in outcome]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    return outcome, records


def print_model(records, ramp_cycles):
    starts = [record for record in records if record["case"] == "cold_start"]
    if len(starts) != 3:
        raise BenchError(f"cold start reported {len(starts)} of 3 values of N")
    for record in starts:
        print(f"cold start {record['summary']}")
    print(f"cal_failures = {sum(1 for record in starts if not record['passed'])}")

    relocks = [record for record in records if record["case"] == "relock"]
    for record in relocks:
        print(f"relock {record['summary']}")
    if len(relocks) != 3:
        raise BenchError("relock was not run at every N")
    for record in relocks:
        print(f"relock_us = {record['relock_us']:.4f}")

    if ramp_cycles:
        ramps = [record for record in records if record["case"] == "ramp"]
        if len(ramps) != 1 or not ramps[0]["locked"]:
            raise BenchError("the temperature ramp did not run from lock")
        ramp = ramps[0]
        print(f"ramp over {ramp_cycles} reference cycles: {ramp['summary']}")
        print(f"ramp_tie_ps = {ramp['tie_ps']:.2f}")
        print(f"ramp_lock_drops = {ramp['lock_drops']}")
        print(f"ramp_band_changes = {ramp['band_changes']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODULES))
    parser.add_argument("plant", nargs="?", help="plant parameter file (model)")
    parser.add_argument("--ramp", type=int, default=0, help="temperature ramp length in reference cycles")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--netlist", help="gate netlist whose pin names the VCD takes (vcd)")
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / args.mode).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if args.mode == "vcd":
        return run_vcd(out, args.netlist)
    runner = build(out)

    if args.mode == "reset":
        outcome, records = run(runner, out, "reset_cases",
                               ["from_unknown", "from_all_ones", "from_random"], {})
        if len(records) < 6:
            raise BenchError("the reset test reported fewer start states than it ran")
        for record in records:
            print(f"reset from {record['start']}: unknown {', '.join(record['unknown']) or 'none'}")
        unknown = {name for record in records for name in record["unknown"]}
        print(f"unknown_outputs = {len(unknown)}")
        return 0

    from liberty import LIBRARY_CORNERS, plusargs
    if args.mode == "model":
        if not args.plant:
            raise BenchError("the model rows need a plant parameter file")
        outcome, records = run(runner, out, "loop_cases", ["model_rows"],
                               {"KIRLOCK_PLANT": str(Path(args.plant).resolve()),
                                "KIRLOCK_RAMP_CYCLES": str(args.ramp)}, plusargs("tt_025C_1v80"))
        print_model(records, args.ramp)
        return 0

    # the window's cells at the typical library corner, then its own cases at each corner
    from loop_cases import CASE_NAMES, WINDOW_CASES
    outcome, records = run(runner, out, "loop_cases", CASE_NAMES, {}, plusargs("tt_025C_1v80"))
    for corner in LIBRARY_CORNERS:
        more, extra = run(runner, out / corner, "loop_cases", WINDOW_CASES[corner],
                          {"KIRLOCK_LIBRARY_CORNER": corner}, plusargs(corner), out / "sim")
        outcome.update(more)
        records += extra
    for record in records:
        print(f"{record['case']}: {'pass' if record['passed'] else 'FAIL'}: {record['summary']}")
    failed = [name for name, passed in outcome.items() if not passed]
    misses = listed_misses()
    for name in failed:
        if name in misses:
            print(f"listed miss: {name}: {misses[name]}")
        else:
            print(f"failed case: {name}")
    # a listed case that passes again must leave the list, so it counts as a failure
    mended = [name for name in misses if outcome.get(name)]
    for name in mended:
        print(f"failed case: {name} passes but is still a listed miss")
    unknown = [name for name in misses if name not in outcome]
    if unknown:
        raise BenchError(f"listed misses that are no case: {', '.join(unknown)}")
    print(f"failures = {len([name for name in failed if name not in misses]) + len(mended)}")
    return 0


# the VCD of the locked case for the logic's power (make logic-power): the whole run is
# dumped by a second top module, and the window that the case reports is kept
DUMP_MODULE = """module kirlock_dump;
    initial begin
        $dumpfile("{path}");
        $dumpvars(0, kirlock_ctrl);
    end
endmodule
"""
VCD_KINDS = {"wire", "reg", "logic", "bit"}
VCD_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}


class IcarusVcd(Icarus):
    """cocotb's Icarus runner (cocotb 2.1), whose simulation writes the VCD that the
    dump module names: the stock runner ends vvp's arguments with -none, which stops
    every dump unless it writes an FST of its own, and vvp takes the last of them."""

    def _test_command(self):
        commands = super()._test_command()
        for command in commands:
            command.append("-vcd")
        return commands


def run_vcd(out, netlist):
    from liberty import plusargs
    whole = out / "whole.vcd"
    dump = out / "kirlock_dump.v"
    dump.write_text(DUMP_MODULE.format(path=whole))
    runner = build(out, [dump], ["-s", "kirlock_dump"], IcarusVcd())
    outcome, records = run(runner, out, "loop_cases", ["locked_window"], {},
                           plusargs("tt_025C_1v80"))
    windows = [record for record in records if record["case"] == "locked_window"]
    if not outcome.get("locked_window") or len(windows) != 1:
        raise BenchError("the locked case did not hold lock through its window")
    window = windows[0]
    print(f"locked_window: {window['summary']}")
    if not whole.exists():
        raise BenchError("the simulation wrote no VCD")
    signals = read_vcd(whole)
    start, stop = window["start_ps"], window["stop_ps"]
    print(f"vcd_window_us = {(stop - start) / 1e6:.3f}")
    print(f"vcd_bits = {sum(len(bits) for _, bits in signals['vars'].values())}")
    write_window(signals, whole, out / "locked_rtl.vcd", start, stop)
    if netlist:
        pins = netlist_pins(Path(netlist).read_text())
        recoded = recoded_vectors(signals, pins)
        pins = {name: paths for name, paths in pins.items() if vector_of(name) not in recoded}
        print(f"vcd_recoded = {', '.join(sorted(recoded)) or 'none'}")
        bits, pins = write_window(signals, whole, out / "locked.vcd", start, stop, pins)
        print(f"vcd_bits_on_netlist = {bits}")
        print(f"vcd_netlist_pins = {pins}")
    whole.unlink()
    return 0


def read_vcd(path):
    """The header of a VCD: its time unit in ps and, for each id, its width and the
    names of its bits, most significant first, as dotted paths below the top scope
    (several for an id that stands for several signals)."""
    tokens = []
    with open(path) as vcd:
        for line in vcd:
            tokens += line.split()
            if "$enddefinitions" in line:
                break
    scopes, variables, unit, index = [], {}, None, 0
    while index < len(tokens):
        token = tokens[index]
        end = tokens.index("$end", index)
        body = tokens[index + 1:end]
        if token == "$timescale":
            found = re.fullmatch(r"(\d+)\s*(fs|ps|ns|us)", "".join(body))
            if not found:
                raise BenchError(f"VCD time scale {' '.join(body)} not understood")
            unit = int(found.group(1)) * VCD_UNITS[found.group(2)]
        elif token == "$scope":
            scopes.append(body[1])
        elif token == "$upscope":
            scopes.pop()
        elif token == "$var" and body[0] in VCD_KINDS:
            width, code, name = int(body[1]), body[2], body[3]
            rest = "".join(body[4:])
            path = ".".join(scopes[1:] + [name])
            found = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", rest)
            if found:
                msb = int(found.group(1))
                lsb = int(found.group(2)) if found.group(2) is not None else msb
                step = -1 if msb >= lsb else 1
                bits = [f"{path}[{bit}]" for bit in range(msb, lsb + step, step)]
            elif width == 1:
                bits = [path]
            else:
                raise BenchError(f"VCD variable {path} has {width} bits and no range")
            if len(bits) != width:
                raise BenchError(f"VCD variable {path} has a range of {len(bits)} for {width} bits")
            variables.setdefault(code, []).append(bits)
        index = end + 1
    if unit is None:
        raise BenchError("the VCD has no time scale")
    # aliases: one id for several paths, each of the same width
    merged = {}
    for code, lists in variables.items():
        merged[code] = (len(lists[0]), [list(names) for names in zip(*lists)])
    return {"unit_ps": unit, "vars": merged}


def value_bits(value, width):
    """A VCD vector value (after its b) as bits, most significant first."""
    value = value.lower()
    if len(value) < width:
        value = ("0" if value[0] == "1" else value[0]) * (width - len(value)) + value
    return value[-width:]


def vcd_code(number):
    digits = ""
    while True:
        number, digit = divmod(number, 94)
        digits += chr(33 + digit)
        if not number:
            return digits


def write_window(signals, source, target, start_ps, stop_ps, pins=None):
    """Changes in [start, stop) of the source VCD, from time 0 at its start, with each
    bit's value at the start as its initial value. Without `pins` every bit keeps its
    dotted name; with `pins` (bit name -> netlist pin paths) each bit goes to its pins,
    and bits with no pin are left out. Returns the bits and the names written."""
    unit = signals["unit_ps"]
    start, stop = round(start_ps / unit), round(stop_ps / unit)
    # one output id for each kept bit, and one $var for each of its names
    kept, ids, declarations, written = {}, {}, [], set()
    for code, (_, bits) in signals["vars"].items():
        for position, names in enumerate(bits):
            if pins is None:
                targets = names[:1]
            else:
                targets = sorted({pin for name in names for pin in pins.get(name, ())} - written)
            if not targets:
                continue
            kept.setdefault(code, []).append(position)
            ids[(code, position)] = fresh = vcd_code(len(ids))
            for name in targets:
                written.add(name)
                declarations.append(f"$var wire 1 {fresh} {name} $end")
    state = {code: "x" * width for code, (width, _) in signals["vars"].items()}

    def change(code, value):
        width = signals["vars"][code][0]
        bits = value_bits(value, width)
        old, state[code] = state[code], bits
        return [(ids[(code, position)], bits[position]) for position in kept.get(code, ())
                if bits[position] != old[position]]

    time, opened = 0, False
    with open(source) as vcd, open(target, "w") as out:
        out.write(f"$timescale {unit:g}ps $end\n$scope module kirlock_ctrl $end\n")
        out.write("\n".join(declarations) + "\n$upscope $end\n$enddefinitions $end\n")
        for line in vcd:
            if line.startswith("$enddefinitions"):
                break
        for line in vcd:
            line = line.strip()
            if not line or line[0] == "$":
                continue
            if line[0] == "#":
                time = int(line[1:])
                if time >= start and not opened:
                    opened = True
                    out.write("#0\n$dumpvars\n")
                    out.writelines(f"{state[code][position]}{ids[(code, position)]}\n"
                                   for code, positions in kept.items() for position in positions)
                    out.write("$end\n")
                if time >= stop:
                    break
                if opened:
                    out.write(f"#{time - start}\n")
                continue
            kind = line[0].lower()
            if kind in "rs":
                continue
            value, code = line[1:].split() if kind == "b" else (line[0], line[1:])
            if code in state:
                changes = change(code, value)
                if opened:
                    out.writelines(f"{bit}{fresh}\n" for fresh, bit in changes)
        if time < stop:
            raise BenchError(f"the VCD ends at {time * unit / 1e6:.3f} us, before its window ends")
        out.write(f"#{stop - start}\n")
    return sum(len(positions) for positions in kept.values()), len(written)


def recoded_vectors(signals, pins):
    """RTL vectors with bits in the netlist beyond their own range: registers that
    synthesis encoded anew (a state machine), whose bits no longer mean the RTL's."""
    names = {name for _, bits in signals["vars"].values() for names in bits for name in names}
    vectors = {vector_of(name) for name in names} - {None}
    return {vector_of(name) for name in pins if name not in names and vector_of(name) in vectors}


def vector_of(name):
    """The vector of a bit name, a[3] of a[3][2], or None for a name that is no bit."""
    return name[:name.rindex("[")] if name.endswith("]") else None


def netlist_pins(text):
    """Netlist pins that carry each RTL bit of a flat gate netlist (ORFS's 6_final.v):
    top-level port bits by name, the output pin that drives each net named after an RTL
    signal, and the Q pin of each flop named after its register (NAME$_DFF...). Returns
    the pins for each bit name, as OpenSTA writes pin paths."""
    from liberty import is_output

    def plain(name):
        return name[1:].rstrip() if name.startswith("\\") else name

    def sta(name):
        return re.sub(r"([\[\]/\\])", r"\\\1", name)

    pins = {}
    body = text[text.index(";") + 1:]
    for _, msb, lsb, name in re.findall(
            r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", body, re.M):
        if msb:
            for bit in range(min(int(msb), int(lsb)), max(int(msb), int(lsb)) + 1):
                pins.setdefault(f"{name}[{bit}]", set()).add(f"{name}[{bit}]")
        else:
            pins.setdefault(name, set()).add(name)
    outputs = {}
    instance = re.compile(r"^\s*sky130_fd_sc_hd__(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
    connection = re.compile(r"\.(\w+)\(\s*(\\\S+|[^()\s]+)?\s*\)")
    for cell, name, connections in instance.findall(body):
        name = plain(name)
        for pin, net in connection.findall(connections):
            if not net or "'" in net:
                continue
            if (cell, pin) not in outputs:
                outputs[(cell, pin)] = is_output("tt_025C_1v80", cell, pin)
            if not outputs[(cell, pin)]:
                continue
            path = f"{sta(name)}/{pin}"
            pins.setdefault(plain(net), set()).add(path)
            if pin == "Q" and "$_" in name:
                pins.setdefault(name[:name.index("$_")], set()).add(path)
    return pins


def listed_misses():
    """Cases known to fail, each with its reason, kept in and printed on every run."""
    misses = {}
    for line in (CASES / "listed_misses").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise BenchError(f"listed miss {name} has no reason")
            misses[name] = reason.strip()
    return misses


if __name__ == "__main__":
    sys.path.insert(0, str(CASES))
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
