# ----------------------------------------------------------------------
# pushing.py    frequency pushing from osc runs at two supplies
# ----------------------------------------------------------------------
"""Reads the log of make pushing and appends MHz/V of vdd for each corner."""

import re
import sys

LINE = re.compile(r"^osc (\w+) vdd=([0-9.]+): .*\bfrequency_mhz=([0-9.eE+-]+)")


class PushingError(ValueError):
    """A log that lacks a corner's two supplies."""


def slopes(text):
    """Corner -> (MHz/V, {vdd: MHz}) from the printed osc lines, two supplies a corner."""
    points = {}
    for line in text.splitlines():
        found = LINE.match(line)
        if found:
            corner, vdd, mhz = found.group(1), float(found.group(2)), float(found.group(3))
            points.setdefault(corner, {})[vdd] = mhz
    if not points:
        raise PushingError("no osc line with a supply and a frequency")
    result = {}
    for corner, table in points.items():
        if len(table) != 2:
            raise PushingError(f"{corner}: {len(table)} supplies, two needed")
        (low, f_low), (high, f_high) = sorted(table.items())
        result[corner] = ((f_high - f_low) / (high - low), table)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m euclevelvco.pushing LOG", file=sys.stderr)
        return 2
    try:
        text = open(argv[0]).read()
        table = slopes(text)
    except (OSError, PushingError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    print(text.rstrip())
    print()
    print("corner       pushing (MHz/V)")
    for corner, (slope, _) in table.items():
        print(f"{corner:<12} {slope:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
