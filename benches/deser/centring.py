#!/usr/bin/env python3
"""Centring codes of the write start rule from a deser.figures file."""
import math
import sys

CODE_PS = 250.0 / 64
LAUNCH_GUARD_PS = 6.0      # least time from the tap's arrival to the dclk edge, beyond launch setup
NEEDED = ("tap_delay_ps", "write_delay_ps", "read_setup_ps", "read_hold_ps", "launch_setup_ps")


def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                name, equals, value = text.partition("=")
                if not equals:
                    raise ValueError(f"{path}:{number}: no '='")
                figures[name.strip()] = float(value)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}")
    for name in NEEDED:
        if name not in figures or not math.isfinite(figures[name]):
            raise ValueError(f"{path}: no {name}")
    return figures


def centring_codes(figures):
    """Codes added to theta so the start fill sits mid-way between its read limits, capped by the tap's margin."""
    wanted = figures["tap_delay_ps"] + figures["write_delay_ps"] + (figures["read_setup_ps"] - figures["read_hold_ps"]) / 2
    cap = math.floor(16 - (figures["launch_setup_ps"] + LAUNCH_GUARD_PS) / CODE_PS)
    return max(0, min(round(wanted / CODE_PS), cap))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: centring.py DESER_FIGURES")
    try:
        print(centring_codes(read_figures(sys.argv[1])))
    except ValueError as error:
        sys.exit(f"centring.py: {error}")


if __name__ == "__main__":
    main()
