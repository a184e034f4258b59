"""Figures as the benches print them, one `name = value` a line."""

import json
import re
from pathlib import Path

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class FigureError(ValueError):
    pass


def lines(text):
    """(name, value) of every figure line of text, in order."""
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            yield match.group(1), float(match.group(2))


def parse(text, prefixes=None):
    """The figures of one run. With prefixes, only names whose first word is one
    of them; a name printed twice is refused."""
    figures = {}
    for name, value in lines(text):
        if prefixes is not None and name.split("_")[0] not in prefixes:
            continue
        if name in figures:
            raise FigureError(f"figure {name} printed twice")
        figures[name] = value
    return figures


def one(text, name):
    """A figure that text must print exactly once."""
    values = [value for found, value in lines(text) if found == name]
    if len(values) != 1:
        raise FigureError(f"{name} printed {len(values)} times, not once")
    return values[0]


def read(folder):
    """The figures of a blocks bench's corner folder: its figures.json, or else
    the last value of each name in signoff's command.log."""
    folder = Path(folder)
    path = folder / "figures.json"
    if path.exists():
        return json.loads(path.read_text())
    path = folder / "command.log"
    if not path.exists():
        raise FigureError(f"{folder} holds neither figures.json nor command.log")
    return dict(lines(path.read_text()))


def need(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise FigureError(f"no figure {name}") from None
