#!/usr/bin/env python3
"""The worst of several figures that one run printed."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedata import MeasureError, read_figures  # noqa: E402


def matching(figures, prefix, count):
    """The figures named PREFIX followed by a number, exactly count of them."""
    pattern = re.compile(rf"{re.escape(prefix.lower())}\d+")
    found = {name: value for name, value in figures.items() if pattern.fullmatch(name)}
    if len(found) != count:
        raise MeasureError(f"expected {count} figures {prefix}N, found {len(found)}: {', '.join(sorted(found)) or 'none'}")
    return list(found.values())


def pick(figures, rule, count):
    """rule is (kind, name, prefix[, reference]); kind is min, max or error_pct."""
    kind, name, prefix, *rest = rule
    values = matching(figures, prefix, count)
    if kind == "min":
        return name, min(values)
    if kind == "max":
        return name, max(values)
    reference = float(rest[0])
    if reference == 0:
        raise MeasureError("a percentage error needs a reference other than zero")
    return name, max(abs(value - reference) / abs(reference) * 100.0 for value in values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding run.log")
    parser.add_argument("--count", type=int, required=True, help="how many figures each prefix must match")
    parser.add_argument("--min", nargs=2, action="append", default=[], metavar=("NAME", "PREFIX"))
    parser.add_argument("--max", nargs=2, action="append", default=[], metavar=("NAME", "PREFIX"))
    parser.add_argument("--error-pct", nargs=3, action="append", default=[], metavar=("NAME", "PREFIX", "REFERENCE"))
    options = parser.parse_args(argv)
    rules = [("min", *rule) for rule in options.min] + [("max", *rule) for rule in options.max]
    rules += [("error_pct", *rule) for rule in options.error_pct]
    try:
        if not rules:
            raise MeasureError("nothing to pick: give --min, --max or --error-pct")
        print(f"picking {len(rules)} worst figures from run.log", file=sys.stderr)
        figures = read_figures(Path(options.dir) / "run.log")
        results = [pick(figures, rule, options.count) for rule in rules]
    except (MeasureError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
