"""Readers for what ngspice writes: wrdata tables and the figures of a run log."""

import math
import re
from pathlib import Path

import numpy as np

# ngspice prefixes a vector with its plot (const.x, tran1.x) when it prints several plots at once
FIGURE = re.compile(r"^\s*(?:[A-Za-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def read_table(path, vectors, complex_values=False):
    """Read a wrdata file as (scale, [vector, ...]).

    wrdata repeats the scale before every vector, and writes real and imaginary
    parts side by side for complex vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_values else 2
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != width * vectors:
        raise MeasureError(f"{path}: expected {width * vectors} columns of at least two rows, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    scale = table[:, 0]
    for column in range(width, table.shape[1], width):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the scale columns disagree, so the vectors are misaligned")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise monotonically")
    if complex_values:
        values = [table[:, k + 1] + 1j * table[:, k + 2] for k in range(0, table.shape[1], 3)]
    else:
        values = [table[:, k + 1] for k in range(0, table.shape[1], 2)]
    return scale, values


def read_figures(path):
    """Every 'name = number' line of a run log, by lower-case name; the last value wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2].rstrip(","))
        except ValueError:
            continue
        figures[match[1].lower()] = value
    return figures


def need(figures, names):
    """The named figures, all of them finite, or an error naming what is missing."""
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError("the run printed no value for " + ", ".join(missing))
    return [figures[name] for name in names]
