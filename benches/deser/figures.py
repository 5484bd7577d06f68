#!/usr/bin/env python3
import argparse
import re
import sys

CLOCKS = ("dclk", "dclkb")
FIXED_PERIOD_PS = 250.0
INSTANT = re.compile(r"^instant_([de][0-3])_(rise|fall)_(dclk|dclkb)_(old|new)_ps$")
LAUNCH = "instant_launch_rise_dclk_old_ps"
READ_NAMES = ("write_delay_ps", "read_setup_ps", "read_hold_ps")
TAP_NAMES = ("tap_delay_p0_ps", "tap_delay_p1_ps", "tap_delay_p2_ps", "tap_delay_p3_ps", "read_start_cycles", "deser_clock_ps")
DELAY_NAMES = ("first_low_v", "first_high_v", "last_high_v", "last_low_v", "q_rise_ps", "q_fall_ps")


def fail(message):
    print(f"figures.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_figures(path):
    """name = number lines; anything else is an error."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 3 or fields[1] != "=":
                    fail(f"{path}:{number}: expected 'name = value'")
                try:
                    value = float(fields[2])
                except ValueError:
                    fail(f"{path}:{number}: '{fields[2]}' is not a number")
                if value != value or value in (float("inf"), float("-inf")):
                    fail(f"{path}:{number}: '{fields[2]}' is not a finite number")
                if fields[0] in values:
                    fail(f"{path}:{number}: {fields[0]} given twice")
                values[fields[0]] = value
    except OSError as error:
        fail(str(error))
    if not values:
        fail(f"{path}: no figures")
    return values


def window(values, path):
    """Retiming setup is the longest lead a transition needs on its clock, hold the negative
    of the shortest; the launch setup is the tap's own instant."""
    if LAUNCH not in values:
        fail(f"{path}: no {LAUNCH}")
    launch = values.pop(LAUNCH)
    if not -FIXED_PERIOD_PS / 2 < launch < FIXED_PERIOD_PS / 2:
        fail(f"{path}: {LAUNCH} = {launch} is outside half a fixed cycle")
    clocks, kinds = set(), set()
    for name in values:
        match = INSTANT.match(name)
        if not match:
            fail(f"{path}: unexpected figure {name}")
        clocks.add(match.group(3))
        kinds.add((match.group(2), match.group(4)))
    for clock in CLOCKS:
        if clock not in clocks:
            fail(f"{path}: no instant on {clock}")
    for direction in ("rise", "fall"):
        for prior in ("old", "new"):
            if (direction, prior) not in kinds:
                fail(f"{path}: no {direction} instant from a flop holding the {prior} level")
    for name, instant in values.items():
        if not -FIXED_PERIOD_PS / 2 < instant < FIXED_PERIOD_PS / 2:
            fail(f"{path}: {name} = {instant} is outside half a fixed cycle")
    return max(values.values()), -min(values.values()), launch


def exact(values, path, names):
    for name in names:
        if name not in values:
            fail(f"{path}: no {name}")
    for name in values:
        if name not in names:
            fail(f"{path}: unexpected figure {name}")
    return values


def read(values, path):
    exact(values, path, READ_NAMES)
    if not 0.0 < values["write_delay_ps"] < FIXED_PERIOD_PS / 2:
        fail(f"{path}: write_delay_ps = {values['write_delay_ps']} is outside half a fixed cycle")
    # The late read pairs put both near 50 ps at tt and 75 ps at ss
    for name in ("read_setup_ps", "read_hold_ps"):
        if not -FIXED_PERIOD_PS / 2 < values[name] < FIXED_PERIOD_PS / 2:
            fail(f"{path}: {name} = {values[name]} is outside half a fixed cycle")
    # Every read flop has taken the word by the setup lead, so none can have taken it at minus the hold
    if values["read_setup_ps"] < -values["read_hold_ps"]:
        fail(f"{path}: read setup {values['read_setup_ps']} ps is earlier than minus the hold {values['read_hold_ps']} ps")
    return values


def tap(values, path):
    exact(values, path, TAP_NAMES)
    for phase in range(4):
        name = f"tap_delay_p{phase}_ps"
        if not 0.0 < values[name] < FIXED_PERIOD_PS / 2:
            fail(f"{path}: {name} = {values[name]} is outside half a fixed cycle")
    cycles = values["read_start_cycles"]
    if cycles != int(cycles) or not 1 <= cycles <= 8:
        fail(f"{path}: read_start_cycles = {cycles} is not a whole number of cycles from 1 to 8")
    if not 0.0 < values["deser_clock_ps"] < FIXED_PERIOD_PS / 2:
        fail(f"{path}: deser_clock_ps = {values['deser_clock_ps']} is outside half a fixed cycle")
    return values


def delay(values, path, vdd):
    for name in DELAY_NAMES:
        if name not in values:
            fail(f"{path}: no {name}")
    for name in values:
        if name not in DELAY_NAMES:
            fail(f"{path}: unexpected figure {name}")

    # The measured edges must be decisions: each latch starts on the other side and ends on the new one.
    low, high = 0.1 * vdd, 0.9 * vdd
    if not (values["first_low_v"] < low and values["first_high_v"] > high):
        fail(f"{path}: the first clock edge left the slicers at {values['first_low_v']} and {values['first_high_v']} V")
    if not (values["last_high_v"] > high and values["last_low_v"] < low):
        fail(f"{path}: the second clock edge left the slicers at {values['last_high_v']} and {values['last_low_v']} V")
    for name in ("q_rise_ps", "q_fall_ps"):
        if not 0.0 < values[name] < FIXED_PERIOD_PS:
            fail(f"{path}: {name} = {values[name]} is outside one fixed cycle")
    return values["q_rise_ps"], values["q_fall_ps"]


def main():
    parser = argparse.ArgumentParser(description="deser.figures from the retiming window, read, tap and slicer delay runs.")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", required=True, help="instant_PORT_DIRECTION_CLOCK_PRIOR_ps lines and the launch instant")
    parser.add_argument("--read", required=True, help="write delay, read setup and read hold")
    parser.add_argument("--tap", required=True, help="tap delay at each wphase, read start cycles and ck2 after f0")
    parser.add_argument("--delay", required=True, help="slicer delay and level lines")
    args = parser.parse_args()
    if not 0.5 < args.vdd < 0.9:
        fail("--vdd out of range")

    setup, hold, launch = window(read_figures(args.window), args.window)
    reads = read(read_figures(args.read), args.read)
    taps = tap(read_figures(args.tap), args.tap)
    rise, fall = delay(read_figures(args.delay), args.delay, args.vdd)

    # The latest tap, so that theta less it never puts a dclk edge before its tap
    print(f"retime_setup_ps = {setup:.2f}")
    print(f"retime_hold_ps = {hold:.2f}")
    print(f"tap_delay_ps = {max(taps[f'tap_delay_p{phase}_ps'] for phase in range(4)):.2f}")
    print(f"launch_setup_ps = {launch:.2f}")
    print(f"write_delay_ps = {reads['write_delay_ps']:.2f}")
    print(f"read_setup_ps = {reads['read_setup_ps']:.2f}")
    print(f"read_hold_ps = {reads['read_hold_ps']:.2f}")
    print(f"read_start_cycles = {int(taps['read_start_cycles'])}")
    print(f"deser_clock_ps = {taps['deser_clock_ps']:.2f}")
    # The later edge, because the capture must wait for both
    print(f"slicer_q_delay_ps = {max(rise, fall):.2f}")
    print(f"slicer_q_rise_ps = {rise:.2f}")
    print(f"slicer_q_fall_ps = {fall:.2f}")


if __name__ == "__main__":
    main()
