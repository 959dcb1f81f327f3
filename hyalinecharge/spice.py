"""Reading what ngspice writes: wrdata tables, numbers and deck parameters."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def number(text):
    """A SPICE number such as 0.5u, 65p, 1meg or 2.5e-6."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def deck_params(path):
    """Plain numeric .param assignments of a deck; expressions are left out."""
    params = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
            try:
                params[name.lower()] = number(value)
            except ValueError:
                pass
    return params


def read_wrdata(path, names):
    """Columns of a wrdata file, which repeats the scale before every vector."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no trace at {path}")
    rows = []
    width = 2 * len(names)
    with open(path) as handle:
        for number_, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasurementError(f"{path}:{number_}: {len(fields)} fields, "
                                       f"{width} expected")
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number_}: unreadable line") from None
    if not rows:
        raise MeasurementError(f"{path} is empty")
    data = np.array(rows)
    columns = {"time": data[:, 0]}
    for k, name in enumerate(names):
        columns[name] = data[:, 2 * k + 1]
    return columns
