"""Delays of the phase window's cells from the sky130_fd_sc_hd Liberty tables."""

import os
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

LIBRARY_CORNERS = ("ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95")

# estimated wire on each net of the lines and the ring (pF)
WIRE_PF = 0.0015


def library(corner):
    root = Path(os.environ.get("PDK_ROOT", "/usr/local/share/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


@lru_cache(maxsize=None)
def _text(corner):
    return library(corner).read_text()


def _group(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise ValueError("unbalanced Liberty group")


def _cell(corner, cell):
    text = _text(corner)
    return _group(text, text.index(f'cell ("sky130_fd_sc_hd__{cell}")'))


def _pin(block, pin):
    return _group(block, re.search(rf'pin\s*\("{pin}"\)', block).start())


def pin_cap(corner, cell, pin):
    return float(re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)", _pin(_cell(corner, cell), pin)).group(1))


def is_output(corner, cell, pin):
    """Whether `pin` of the cell sky130_fd_sc_hd__`cell` is an output."""
    block = _pin(_cell(corner, cell), pin)
    return re.search(r'\bdirection\s*:\s*"?output\b', block) is not None


def _table(block, name, related):
    for match in re.finditer(r"timing\s*\(\)\s*\{", block):
        arc = _group(block, match.start())
        if not re.search(rf'related_pin\s*:\s*"{related}"', arc):
            continue
        found = re.search(rf'{name}\s*\("[^"]*"\)\s*\{{\s*index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\);'
                          r'\s*values\s*\((.*?)\);', arc, re.S)
        if found:
            slews = np.array([float(x) for x in found.group(1).split(",")])
            loads = np.array([float(x) for x in found.group(2).split(",")])
            rows = re.findall(r'"([^"]*)"', found.group(3))
            return slews, loads, np.array([[float(x) for x in row.split(",")] for row in rows])
    raise ValueError(f"no {name} from {related}")


def _lookup(table, slew, load):
    slews, loads, values = table
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    a = (slew - slews[i]) / (slews[i + 1] - slews[i])
    b = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float(values[i, j] * (1 - a) * (1 - b) + values[i + 1, j] * a * (1 - b)
                 + values[i, j + 1] * (1 - a) * b + values[i + 1, j + 1] * a * b)


def stage(corner, cell, pin, output, load):
    """Rise and fall delay (ns) of one stage of a chain of like stages at `load` (pF)."""
    block = _pin(_cell(corner, cell), output)
    rise, fall = _table(block, "cell_rise", pin), _table(block, "cell_fall", pin)
    rise_slew, fall_slew = _table(block, "rise_transition", pin), _table(block, "fall_transition", pin)
    # an inverting stage sees the previous stage's opposite edge
    slew_in_rise = slew_in_fall = 0.05
    for _ in range(10):
        out_rise = _lookup(rise_slew, slew_in_fall, load)
        out_fall = _lookup(fall_slew, slew_in_rise, load)
        slew_in_rise, slew_in_fall = out_rise, out_fall
    return _lookup(rise, slew_in_fall, load), _lookup(fall, slew_in_rise, load)


@lru_cache(maxsize=None)
def window_delays(corner):
    """Plusargs for kirlock_delay.sv's cell models at one library corner."""
    inverter = pin_cap(corner, "inv_1", "A")
    flop = pin_cap(corner, "dfrtp_1", "D")
    line = stage(corner, "inv_1", "A", "Y", inverter + flop + WIRE_PF)
    ring = stage(corner, "inv_1", "A", "Y", inverter + WIRE_PF)
    gate = stage(corner, "nand2_1", "A", "Y", inverter + WIRE_PF)
    return {"line_inv_rise": line[0], "line_inv_fall": line[1],
            "ring_inv_rise": ring[0], "ring_inv_fall": ring[1],
            "ring_nand_rise": gate[0], "ring_nand_fall": gate[1]}


def window_ns(delays, taps):
    """Delay of FB's or REF's rising edge to a tap, the half-width of the window."""
    return sum(delays["line_inv_fall"] if index % 2 else delays["line_inv_rise"]
               for index in range(1, taps + 1))


def plusargs(corner):
    return [f"+{name}={value:.5f}" for name, value in window_delays(corner).items()]
