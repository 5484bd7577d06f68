#!/usr/bin/env python3
"""The read setup's bracket from the hold runs, and read.figures from the hold and setup runs."""
import argparse
import math
import sys

NAMES = ("write_delay_ps", "lead_less_offset_ps", "threshold_ps")
# Setup lead over the write delay at tt, ss, ff and ss with the passives at 0.8: 0.5946 to 0.5967
SETUP_RATIO = 0.5958
HALF_WIDTH_PS = 2


def fail(message):
    print(f"read_figures.py: {message}", file=sys.stderr)
    sys.exit(1)


def read(path, threshold):
    """name = number lines of one read case; the threshold only where asked for."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 3 or fields[1] != "=" or fields[0] not in NAMES:
                    fail(f"{path}:{number}: expected one of {', '.join(NAMES)} as 'name = value'")
                try:
                    value = float(fields[2])
                except ValueError:
                    fail(f"{path}:{number}: '{fields[2]}' is not a number")
                if not math.isfinite(value):
                    fail(f"{path}:{number}: '{fields[2]}' is not a finite number")
                if fields[0] in values:
                    fail(f"{path}:{number}: {fields[0]} given twice")
                values[fields[0]] = value
    except OSError as error:
        fail(str(error))
    for name in NAMES[:2] + ((NAMES[2],) if threshold else ()):
        if name not in values:
            fail(f"{path}: no {name}" + (" (the case left its bracket)" if name == "threshold_ps" else ""))
    if not 0.0 < values["write_delay_ps"] < 125.0:
        fail(f"{path}: write_delay_ps = {values['write_delay_ps']} is outside half a fixed cycle")
    return values


def bracket(hold):
    """Whole picoseconds, HALF_WIDTH_PS either side of the predicted offset, so the last 0.5 ps step lands on the wide bracket's."""
    offset = -SETUP_RATIO * hold["write_delay_ps"] - hold["lead_less_offset_ps"]
    low = math.floor(offset + 0.5) - HALF_WIDTH_PS
    return low, low + 2 * HALF_WIDTH_PS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("bracket", "combine"))
    parser.add_argument("hold", help="the hold case's figures")
    parser.add_argument("setup", nargs="?", help="the setup case's figures (combine)")
    args = parser.parse_args()

    if args.mode == "bracket":
        if args.setup:
            fail("bracket takes the hold figures alone")
        low, high = bracket(read(args.hold, threshold=False))
        print(f"{low} {high}")
        return
    if not args.setup:
        fail("combine takes the hold and the setup figures")
    hold = read(args.hold, threshold=True)
    setup = read(args.setup, threshold=True)
    # The hold is the least lead at which any flop takes the word, negated
    if setup["threshold_ps"] < hold["threshold_ps"]:
        fail(f"the setup lead {setup['threshold_ps']} ps is below the hold's {hold['threshold_ps']} ps")
    # The latest write of all the runs
    print(f"write_delay_ps = {max(hold['write_delay_ps'], setup['write_delay_ps']):.6g}")
    print(f"read_setup_ps = {setup['threshold_ps']:.6g}")
    print(f"read_hold_ps = {-hold['threshold_ps']:.6g}")


if __name__ == "__main__":
    main()
