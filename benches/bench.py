#!/usr/bin/env python3
"""Run kirlock bench decks in ngspice at one corner and collect their figures.

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST. Outside it (block work only) the kit's combined library is
loaded at the corner that signoff/kirlock.limits.toml names.
"""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from cores import core

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from kirlock import figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "refrx", "pfd", "chargepump", "loopfilter", "vco", "clkbuf",
         "divider", "monitor"]
# the vco is drawn as two cells, so its own level sits above the netlist
HALVES = {"vco": ["vco_reg", "vco_core"]}
PREFIXES = set(CELLS) | {"supply", "loop", "pump", "standby", "wake"}
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# a failed source stepping falls back to a pseudo-transient operating point, which
# leaves slow nodes such as the regulator's filtered references unsettled
FAILED = re.compile(r"(?i)(^error|\berror:|meas.*failed|failed\b.*meas|source stepping failed|"
                    r"timestep too small|singular matrix|doAnalyses: |simulation\(s\) aborted|"
                    r"could not find a valid modelname)")


FINGER = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$",
                    re.I)
FINGER_KEYS = {"ad", "as", "pd", "ps", "w", "l"}


class BenchError(RuntimeError):
    pass


def merge_fingers(text):
    """A netlist with the fingers of each extracted transistor joined into one
    device with m. Only devices that share model, size and all four nets are
    joined, and their junction areas and perimeters add up on the same nets, so
    the circuit is the same; the simulation is several times faster."""
    lines = text.splitlines()
    groups, order, section = {}, [], 0
    for index, line in enumerate(lines):
        if line.lower().startswith((".subckt", ".ends")):
            section += 1
        match = FINGER.match(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        try:
            values = {key.lower(): float(value) for key, value in
                      (item.split("=") for item in rest.split())}
        except ValueError:
            continue
        if set(values) != FINGER_KEYS:
            continue
        first, second = sorted((drain, source))
        key = (section, model.lower(), gate, bulk, first, second, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"index": index, "name": name, "count": 0,
                           "area": [0.0, 0.0], "perimeter": [0.0, 0.0]}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        sides = (0, 1) if (drain, source) == (first, second) else (1, 0)
        group["area"][sides[0]] += values["ad"]
        group["area"][sides[1]] += values["as"]
        group["perimeter"][sides[0]] += values["pd"]
        group["perimeter"][sides[1]] += values["ps"]
        lines[index] = None
    for key in order:
        group = groups[key]
        _, model, gate, bulk, first, second, width, length = key
        count = group["count"]
        ad, source_area = (area / count for area in group["area"])
        pd, source_perimeter = (perimeter / count for perimeter in group["perimeter"])
        lines[group["index"]] = (
            f"{group['name']} {first} {gate} {second} {bulk} {model} ad={ad:.6g} pd={pd:.6g} "
            f"as={source_area:.6g} ps={source_perimeter:.6g} w={width:.6g} l={length:.6g} m={count}")
    return "\n".join(line for line in lines if line is not None) + "\n"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "kirlock.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def library_section(path, name):
    """Cards of one section of the kit's combined library, with whole paths and
    the sections that it calls written out."""
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise BenchError(f"{path.name} has no section {name}")
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(folder, spec):
    """Device models of a corner. The kit pairs its resistor and capacitor
    corners with typical transistors only, so the corner's own res and cap
    files replace the nominal ones here."""
    text = "\n".join(library_section(folder / "sky130.lib.spice", spec["process"]))
    res, cap = spec.get("res", "typical"), spec.get("cap", "typical")
    if res != "typical" or cap != "typical":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.splitlines()


def corner_text(corner):
    pdk = os.environ.get("PDK_ROOT", "")
    lines = []
    if os.environ.get("SIGNOFF_HEADER"):
        lines.append(f".include {os.environ['SIGNOFF_HEADER']}")
        lines.append(".include cells.spice")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
        lines += [f".include {ROOT / 'spice' / block}.spice" for block in HALVES
                  if f".subckt {block} " not in netlist]
    else:
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        spec = corners()[corner]
        lines += model_lines(Path(pdk) / "sky130A/libs.tech/combined", spec)
        lines.append(f".temp {spec['temp']}")
        lines.append(f".param vdd={spec['vdd']}")
        for cell in CELLS:
            for name in HALVES.get(cell, []) + [cell]:
                lines.append(f".include {ROOT / 'spice' / name}.spice")
    lines.append(".include stdcells.spice")
    return "\n".join(lines) + "\n"


def stdcell_text(deck_text):
    """The kit's standard-cell subcircuits that a deck names, and nothing else,
    because parsing the whole library costs about 20 s a run."""
    names = set(re.findall(r"sky130_fd_sc_hd__\w+", deck_text))
    if not names:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "")) / STDCELLS
    if not library.exists():
        raise BenchError(f"{library} is missing")
    found, keep, out = set(), False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            keep = words[1] in names
            if keep:
                found.add(words[1])
        if keep:
            out.append(line)
        if keep and words and words[0].lower() == ".ends":
            keep = False
    if found != names:
        raise BenchError(f"no standard cell {', '.join(sorted(names - found))}")
    return "\n".join(out) + "\n"


def current_corner(requested):
    if os.environ.get("SIGNOFF_CORNER"):
        return os.environ["SIGNOFF_CORNER"]
    return requested


def corner_values(corner):
    """vdd and temperature of the corner being run."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spec = corners()[corner]
    return float(spec["vdd"]), float(spec["temp"])


def parse_figures(text):
    """Figures a deck printed; ngspice's own measure printout is not one,
    so only names that start with a cell or bench name are taken."""
    try:
        return figures.parse(text, PREFIXES)
    except figures.FigureError as exc:
        raise BenchError(str(exc)) from exc


def merge(figures, more, source):
    """Add one deck's figures, refusing a name that another deck printed."""
    twice = sorted(set(figures) & set(more))
    if twice:
        raise BenchError(f"{source} prints {', '.join(twice)} again")
    figures.update(more)


def check_log(text, deck):
    for line in text.splitlines():
        if FAILED.search(line):
            raise BenchError(f"{deck}: {line.strip()}")


def ngspice(run, name, timeout, priority=False):
    """One batch run's exit code, output and CPU seconds. The CPU time is that of
    this process alone, because a bench may run two decks at once."""
    with core(priority), open(run / "stdout.txt", "w") as out, \
            open(run / "stderr.txt", "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", name], cwd=run, stdout=out, stderr=err)
        timer = threading.Timer(timeout, proc.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
    if os.WIFSIGNALED(status) and os.WTERMSIG(status) == signal.SIGKILL:
        raise BenchError(f"{name}: no result after {timeout} s")
    stdout = (run / "stdout.txt").read_text(errors="replace")
    stderr = (run / "stderr.txt").read_text(errors="replace")
    (run / "stdout.txt").unlink()
    (run / "stderr.txt").unlink()
    return os.waitstatus_to_exitcode(status), stdout, stderr, usage.ru_utime + usage.ru_stime


def run_deck(deck, workdir, corner, params=None, timeout=3600, require_figures=True,
             priority=False):
    """Run one deck in its own folder and return the figures it printed."""
    deck = Path(deck)
    run = Path(workdir) / deck.stem
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    (run / "corner.spice").write_text(corner_text(corner))
    if os.environ.get("SIGNOFF_HEADER"):
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        # a mismatch sample draws each finger on its own, so it keeps them apart
        if not os.environ.get("SIGNOFF_SEED"):
            netlist = merge_fingers(netlist)
        (run / "cells.spice").write_text(netlist)
    (run / "top.spice").write_text(f".include {ROOT / 'spice' / 'kirlock.spice'}\n")
    text = deck.read_text()
    for key, value in (params or {}).items():
        text = text.replace("{{" + key + "}}", str(value))
    if "{{" in text:
        missing = re.findall(r"\{\{(\w+)\}\}", text)
        raise BenchError(f"{deck.name}: no value for {', '.join(missing)}")
    (run / deck.name).write_text(text)
    (run / "stdcells.spice").write_text(stdcell_text(text))
    returncode, stdout, stderr, cpu = ngspice(run, deck.name, timeout, priority)
    log = stdout + stderr
    (run / "run.log").write_text(log + f"\nngspice cpu seconds: {cpu:.1f}\n")
    if returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {returncode}, see {run / 'run.log'}")
    check_log(log, deck.name)
    figures = parse_figures(stdout)
    if require_figures and not figures:
        raise BenchError(f"{deck.name}: printed no figure")
    return figures, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", default=str(ROOT / "build" / "bench"))
    args = parser.parse_args()
    corner = current_corner(args.corner)
    figures = {}
    for deck in args.decks:
        result, _ = run_deck(deck, Path(args.out) / corner, corner)
        merge(figures, result, deck)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    json.dump(figures, sys.stderr, indent=1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
