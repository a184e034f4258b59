#!/usr/bin/env python3
"""Writes doc/characteristics.rst, the datasheet's table of electrical
characteristics, from the spec/values.csv that a signoff run leaves.

    python3 doc/characteristics.py VALUES COMMIT [--config FILE] [--output FILE]

VALUES is build/signoff/kirlock/spec/values.csv of the run, and COMMIT the
commit that the run was made on.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = "tt_025C_1v80"
WHERE = re.compile(r"^(\S+?)(?: sample (\d+))?$")

# conditions that neither the limits nor the run's values carry
EACH_N = "N = 6, 8, 10"
CONDITIONS = {
    "calibration": EACH_N,
    "loop_bandwidth": EACH_N,
    "loop_peaking": EACH_N,
    "jitter": "N = 10",
    "jitter_stretch": "N = 10",
    "ramp_tie": "N = 10, 25 to 105 C in 200 us",
    "ramp_lock_drops": "N = 10, 25 to 105 C in 200 us",
    "ramp_band_changes": "N = 10, 25 to 105 C in 200 us",
    "relock": f"{EACH_N}, 10 C either way",
    "relock_mismatch": f"{EACH_N}, 10 C either way",
    "spur_mismatch": "N = 10",
    "lock_typical": "N = 10",
    "lock_corners": "N = 10",
    "reference_spur": "N = 10",
    "active_power": "N = 10, logic from its routed netlist (Liberty estimate)",
    "model_agreement": "N = 10",
    "supply_ripple": "N = 10",
    "logic_bench": f"{EACH_N}, plants of tt, ss and ff, library corners ss_100C_1v60, "
                   "tt_025C_1v80 and ff_n40C_1v95",
    "flow_routed": "library corners ss_100C_1v60 and ff_n40C_1v95",
    "flow_setup_slack": "library corners ss_100C_1v60 and ff_n40C_1v95",
    "flow_hold_slack": "library corners ss_100C_1v60 and ff_n40C_1v95",
    "divider_recovery": EACH_N,
}


# benches that simulate no netlist
NO_NETLIST = {
    "logic": "model",
    "reset": "RTL in Icarus",
    "flow": "routed layout of the stock flow",
}


class DataError(Exception):
    pass


def load_config(path):
    """The [[spec]] rows, [[bench]] entries, corners and drawn cells of a
    configuration and the files that it includes, which are relative to the
    project's root (the folder above signoff/)."""
    path = Path(path)
    root = path.resolve().parent.parent
    config = {"spec": [], "bench": {}, "corners": [], "drawn": set()}

    def load(current):
        try:
            data = tomllib.loads(current.read_text())
        except FileNotFoundError:
            raise DataError(f"{current}: no such file") from None
        except tomllib.TOMLDecodeError as exc:
            raise DataError(f"{current}: {exc}") from None

        # included rows come first, as in the run's own table
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(root / name)
        config["corners"].extend(corner["name"] for corner in data.get("corner", []))
        config["spec"].extend(data.get("spec", []))
        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            config["bench"][bench["name"]] = {
                "cells": {cells} if isinstance(cells, str) else set(cells),
                "corners": "no_corners" not in bench,
            }
        config["drawn"] |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}

    load(path)
    if not config["spec"]:
        raise DataError(f"{path}: no [[spec]] rows")
    return config


def read_values(path):
    """Lines of values.csv as dicts, with value as a float and where split
    into corner and sample."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    reader = csv.DictReader(text.splitlines())
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise DataError(f"{path}: missing column {', '.join(missing)}")

    values = []
    for number, line in enumerate(reader, start=2):
        if None in line or any(line[column] is None for column in COLUMNS):
            raise DataError(f"{path}:{number}: wrong number of fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise DataError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: value {line['value']!r} is not finite")
        where = WHERE.match(line["where"].strip())
        if not line["row"].strip() or not where:
            raise DataError(f"{path}:{number}: cannot read row {line['row']!r} at {line['where']!r}")
        values.append({
            "row": line["row"].strip(),
            "corner": where.group(1),
            "sample": int(where.group(2)) if where.group(2) else None,
            "value": value,
            "unit": line["unit"].strip(),
            "netlist": line["netlist"].strip(),
        })
    return values


def number(value):
    return format(value, "g")


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        raise DataError(f"row {spec['name']}: no min or max")
    return f"{text} (stretch)" if spec.get("stretch") else text


def parameter_text(spec):
    about = spec.get("about", spec["name"])
    about = re.sub(r"^stretch:\s*", "", about)
    about = re.sub(r"\s*\([^()]*\)$", "", about)
    return f"{about[:1].upper()}{about[1:]} ({spec['name']})"


def source_text(spec, bench, lines, config, commit):
    """Model, schematic or extracted, then the bench and the run."""
    run = f"CI run of commit {commit}"
    if not lines:
        return f"no value from the {bench} bench in the {run}"
    about = spec.get("about", "")
    model = re.search(r"\bmodel\b", about) is not None
    netlists = {line["netlist"] for line in lines}

    # a drawn half such as vco_reg names its block
    drawn = config["drawn"] & config["bench"].get(bench, {}).get("cells", set())
    if "layout" in netlists or drawn:
        blocks = sorted({cell.split("_")[0] for cell in drawn}) or ["layout"]
        circuit = f"extracted {', '.join(blocks)}"
    else:
        circuit = "schematic"

    if bench in NO_NETLIST:
        source = NO_NETLIST[bench]
    elif netlists == {"configured"}:
        source = "model" if model else "RTL"
    elif model and "transistors" in about:
        source = f"model against {circuit}"
    elif model:
        source = "model"
    else:
        source = circuit
    if model and "estimated" in about:
        source += ", estimate from device noise"
    return f"{source}, {bench} bench, {run}"


def conditions_text(spec, bench, lines, config):
    parts = [CONDITIONS[spec["name"]]] if spec["name"] in CONDITIONS else []
    if not config["bench"].get(bench, {}).get("corners", False):
        return ", ".join(parts)
    corners = [corner for corner in config["corners"] if any(line["corner"] == corner for line in lines)]
    if not lines:
        corners = spec.get("corners", config["corners"])
    samples = {line["sample"] for line in lines if line["sample"] is not None}
    if len(corners) == 1:
        parts.append(f"{corners[0]} only" if not samples else corners[0])
    else:
        parts.append(", ".join(corners))
    if samples:
        parts.append(f"{len(samples)} mismatch samples")
    return ", ".join(parts)


def characteristics(config, values, commit):
    """One dict a row of the table, in the configuration's order."""
    names = {spec["name"] for spec in config["spec"]}
    unknown = sorted({line["row"] for line in values} - names)
    if unknown:
        raise DataError(f"values for rows that the configuration does not hold: {', '.join(unknown)}")
    strange = sorted({line["corner"] for line in values} - set(config["corners"]))
    if strange:
        raise DataError(f"values at corners that the configuration does not hold: {', '.join(strange)}")

    rows = []
    for spec in config["spec"]:
        lines = [line for line in values if line["row"] == spec["name"]]
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        for line in lines:
            if line["unit"] != unit:
                raise DataError(f"row {spec['name']}: unit {line['unit']!r} against {unit!r} in the limits")
        row = {
            "name": spec["name"],
            "parameter": parameter_text(spec),
            "conditions": conditions_text(spec, bench, lines, config),
            "unit": unit,
            "limit": limit_text(spec),
            "source": source_text(spec, bench, lines, config, commit),
        }

        # min and max over the corners or samples, typical at tt
        corners = {line["corner"] for line in lines}
        samples = [line for line in lines if line["sample"] is not None]
        if not lines:
            row.update(minimum="not measured", typical="not measured", maximum="not measured")
        elif samples:
            row.update(minimum=number(min(line["value"] for line in lines)), typical="",
                       maximum=number(max(line["value"] for line in lines)))
        elif len(corners) == 1:
            row.update(minimum="", typical=span([line["value"] for line in lines]), maximum="")
        else:
            typical = [line["value"] for line in lines if line["corner"] == TYPICAL]
            row.update(minimum=number(min(line["value"] for line in lines)),
                       typical=span(typical) if typical else "",
                       maximum=number(max(line["value"] for line in lines)))
        rows.append(row)
    return rows


def render(rows, command, commit):
    lines = [
        f".. Generated from the signoff values of the CI run of commit {commit} by",
        f"   {command}",
        "   Regenerate it rather than edit it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 18 8 8 8 5 9 20",
        "",
    ]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source, run"]
    keys = ["parameter", "conditions", "minimum", "typical", "maximum", "unit", "limit", "source"]
    for cells in [header] + [[row[key] for key in keys] for row in rows]:
        # a lone % would read as a section adornment
        cells = [f"\\{cell}" if re.fullmatch(r"[^\w\s]", cell) else cell for cell in cells]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("values", help="spec/values.csv of the signoff run")
    parser.add_argument("commit", help="commit that the run was made on")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kirlock.toml"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "characteristics.rst"))
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9A-Za-z._-]+", args.commit):
        print(f"characteristics: {args.commit!r} is not a commit name", file=sys.stderr)
        return 1

    try:
        config = load_config(args.config)
        rows = characteristics(config, read_values(args.values), args.commit)
    except DataError as exc:
        print(f"characteristics: {exc}", file=sys.stderr)
        return 1

    command = f"python3 doc/characteristics.py {args.values} {args.commit}"
    if Path(args.config).resolve() != ROOT / "signoff" / "kirlock.toml":
        command += f" --config {args.config}"
    Path(args.output).write_text(render(rows, command, args.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
