#!/usr/bin/env python3
import math
import os
import sys

# The shared reader lives in benches/common; no bytecode is written beside it.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from wrdata import MeasureError, read_columns  # noqa: E402


def crossing(times, values, level, start=None, rising=None):
    """First time after start at which values crosses level, linearly interpolated."""
    for k in range(1, len(times)):
        if start is not None and times[k] < start:
            continue
        before, after = values[k - 1] - level, values[k] - level
        if before == after:
            continue
        if rising is True and not (before < 0 <= after):
            continue
        if rising is False and not (before > 0 >= after):
            continue
        if (before < 0 <= after) or (before > 0 >= after):
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
    return None


# AMPLIFIER

def amp_table(sweep_path, table_path):
    """DC transfer: in = pad - vref, out = outp - outn, both in mV; returns scalar figures."""
    pad, vref, outp, outn = read_columns(sweep_path, ["v(pad)", "v(vref)", "v(outp)", "v(outn)"])
    rows = [((p - r) * 1e3, (a - b) * 1e3) for p, r, a, b in zip(pad, vref, outp, outn)]
    if any(rows[k][0] <= rows[k - 1][0] for k in range(1, len(rows))):
        raise MeasureError(f"{sweep_path}: the input does not rise through the sweep")
    if not rows[0][0] < 0 < rows[-1][0]:
        raise MeasureError(f"{sweep_path}: the sweep does not span vref")
    with open(table_path, "w") as handle:
        handle.write("# in_mv out_mv\n")
        for row in rows:
            handle.write(f"{row[0]:.4f} {row[1]:.4f}\n")

    # Gain from the two points either side of vref, common mode over the whole sweep
    above = next(k for k, row in enumerate(rows) if row[0] >= 0)
    low, high = rows[above - 1], rows[above]
    gain = (high[1] - low[1]) / (high[0] - low[0])
    offset = low[1] + (0 - low[0]) * gain
    common = [(a + b) / 2 * 1e3 for a, b in zip(outp, outn)]
    common_at_vref = common[above - 1] + (common[above] - common[above - 1]) * (0 - low[0]) / (high[0] - low[0])
    return {
        "vref_mv": sum(vref) / len(vref) * 1e3,
        "gain": gain,
        "out_at_vref_mv": offset,
        "common_mode_mv": common_at_vref,
        "common_min_mv": min(common),
        "common_max_mv": max(common),
    }


def step_fit(wave_path, step_time):
    """Delay and single-pole time constant of a small step at the amplifier, in ps.

    The input (pad - vref) steps near step_time. The output (outp - outn) is fitted to
    final * (1 - exp(-(t - delay) / pole)): the pole from its 20% and 80% times, the delay
    so that the fitted 50% time matches the measured one. Both count from the input's 50%.
    """
    time, pad, vref, outp, outn = read_columns(wave_path, ["time", "v(pad)", "v(vref)", "v(outp)", "v(outn)"])
    inputs = [p - r for p, r in zip(pad, vref)]
    outputs = [a - b for a, b in zip(outp, outn)]
    before = [k for k, t in enumerate(time) if t < step_time]
    if len(before) < 2:
        raise MeasureError(f"{wave_path}: no samples before the step at {step_time:g} s")
    input_start, output_start = inputs[before[-1]], outputs[before[-1]]
    input_final, output_final = inputs[-1], outputs[-1]
    input_swing, output_swing = input_final - input_start, output_final - output_start
    if abs(input_swing) < 1e-4:
        raise MeasureError(f"{wave_path}: the input does not step")
    if abs(output_swing) < 1e-4:
        raise MeasureError(f"{wave_path}: the output does not step")
    # The last 10% of the window must be settled to 2% of the swing
    tail = [v for t, v in zip(time, outputs) if t >= time[0] + 0.9 * (time[-1] - time[0])]
    if max(abs(v - output_final) for v in tail) > 0.02 * abs(output_swing):
        raise MeasureError(f"{wave_path}: the output has not settled by the end of the window")
    rising = output_swing > 0
    input_middle = crossing(time, inputs, input_start + 0.5 * input_swing, step_time, input_swing > 0)
    times = {}
    for share in (0.2, 0.5, 0.8):
        found = crossing(time, outputs, output_start + share * output_swing, step_time, rising)
        if found is None:
            raise MeasureError(f"{wave_path}: the output never reaches {share:.0%} of its step")
        times[share] = found
    if input_middle is None:
        raise MeasureError(f"{wave_path}: the input never reaches 50% of its step")
    pole = (times[0.8] - times[0.2]) / math.log(4)
    delay = times[0.5] - input_middle - pole * math.log(2)
    return {"delay_ps": delay * 1e12, "pole_ps": pole * 1e12, "gain_small": output_swing / input_swing}


# SLICER TRIM

WEIGHT_CODES = (0, 1, 2, 4, 8, 16, 31)


def read_brackets(path):
    """Lines 'bracket CODE LOW_MV HIGH_MV START_LOW_MV START_HIGH_MV' from a bisection.

    Returns {code: shift_mv}, the middle of each final bracket. A final bracket that still
    touches an end of its starting bracket means the threshold may lie outside it, and fails.
    """
    shifts = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or fields[0] != "bracket":
            raise MeasureError(f"{path}:{number}: expected 'bracket CODE LOW HIGH START_LOW START_HIGH'")
        try:
            code = int(fields[1])
            low, high, start_low, start_high = (float(field) for field in fields[2:])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line}'")
        if not all(math.isfinite(value) for value in (low, high, start_low, start_high)):
            raise MeasureError(f"{path}:{number}: not a finite number in '{line}'")
        if not 0 <= code <= 31:
            raise MeasureError(f"{path}:{number}: code {code} outside 0..31")
        if code in shifts:
            raise MeasureError(f"{path}:{number}: code {code} twice")
        if not start_low <= low < high <= start_high:
            raise MeasureError(f"{path}:{number}: bracket {low:g}..{high:g} outside its start {start_low:g}..{start_high:g}")
        if low <= start_low or high >= start_high:
            raise MeasureError(f"{path}:{number}: code {code} ended at the edge of its bracket "
                               f"{start_low:g}..{start_high:g} mV")
        shifts[code] = (low + high) / 2
    if not shifts:
        raise MeasureError(f"{path}: no brackets")
    return shifts


def trim_predict(weights_path, margin_v):
    """Brackets in volts for the codes other than the weight codes, each centred on the
    straight line between the nearest weight codes below and above it."""
    shifts = read_brackets(weights_path)
    missing = [code for code in WEIGHT_CODES if code not in shifts]
    if missing:
        raise MeasureError(f"{weights_path}: no code {', '.join(map(str, missing))}")
    lines = []
    for code in range(32):
        if code in WEIGHT_CODES:
            continue
        below = max(known for known in WEIGHT_CODES if known < code)
        above = min(known for known in WEIGHT_CODES if known > code)
        expected = shifts[below] + (shifts[above] - shifts[below]) * (code - below) / (above - below)
        lines.append(f"{code} {expected * 1e-3 - margin_v:.6e} {expected * 1e-3 + margin_v:.6e}")
    return lines


def trim_table(paths, table_path):
    """slicer.table from bracket files that hold every code once; returns trim figures."""
    shifts = {}
    for path in paths:
        for code, shift in read_brackets(path).items():
            if code in shifts:
                raise MeasureError(f"{path}: code {code} also in another file")
            shifts[code] = shift
    missing = [code for code in range(32) if code not in shifts]
    if missing:
        raise MeasureError(f"no shift for code {', '.join(map(str, missing))}")
    with open(table_path, "w") as handle:
        handle.write("# trim shift_mv\n")
        for code in range(32):
            handle.write(f"{code} {shifts[code]:.4f}\n")
    steps = [shifts[code] - shifts[code + 1] for code in range(31)]
    return {
        "trim_step_mv": (shifts[0] - shifts[31]) / 31,
        "trim_step_min_mv": min(steps),
        "trim_step_max_mv": max(steps),
        "trim_nonmonotonic_steps": sum(1 for step in steps if step <= 0),
        "trim_low_mv": shifts[31],
        "trim_high_mv": shifts[0],
        "trim_centre_mv": shifts[16],
    }


def read_table(path, columns):
    """A table written for the link model: '# name ...' then rows of numbers."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path}: no '# name ...' header line")
    header = lines[0][2:].split()
    if header != columns:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line}'")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number in '{line}'")
        rows.append(values)
    return rows


def trim_check(path):
    rows = read_table(path, ["trim", "shift_mv"])
    if [row[0] for row in rows] != list(range(32)):
        raise MeasureError(f"{path}: codes are not 0..31 in order")


# FIGURES

def write_figures(path, figures):
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")


def main(arguments):
    try:
        if len(arguments) == 4 and arguments[0] == "amp-table":
            figures = amp_table(arguments[1], arguments[2])
            write_figures(arguments[3], figures)
        elif len(arguments) == 3 and arguments[0] == "trim-predict":
            print("\n".join(trim_predict(arguments[1], float(arguments[2]))))
        elif len(arguments) >= 4 and arguments[0] == "trim-table":
            figures = trim_table(arguments[1:-2], arguments[-2])
            write_figures(arguments[-1], figures)
        elif len(arguments) == 2 and arguments[0] == "trim-check":
            trim_check(arguments[1])
        elif len(arguments) == 4 and arguments[0] == "step-fit":
            figures = step_fit(arguments[1], float(arguments[2]))
            write_figures(arguments[3], figures)
        else:
            raise MeasureError("usage: measure.py amp-table SWEEP TABLE FIGURES | step-fit WAVES STEP_TIME FIGURES"
                               " | trim-predict WEIGHTS MARGIN_V | trim-table BRACKETS... TABLE FIGURES")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
