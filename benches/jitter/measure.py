#!/usr/bin/env python3
# Usage: measure.py crossings FILE COLUMN THRESHOLD START STOP PREFIX
#        measure.py level FILE AT THRESHOLD OF START STOP PREFIX
#        measure.py noise FILE PREFIX INSTANCE [INSTANCE ...]
#        measure.py jitter FIGURES BLOCK NOISE SLOPE
#        measure.py total FIGURES BLOCK [BLOCK ...]
#        measure.py worst FIGURES NAME CANDIDATE [CANDIDATE ...]
# Prints "name = number" lines; any missing or garbled input is an error.
import bisect
import math
import os
import re
import sys

# The shared reader lives in benches/common; no bytecode is written beside it.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "common"))
from wrdata import MeasureError, read_columns  # noqa: E402


# READING

def read_figures(path):
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise MeasureError(f"{path}:{number}: not 'name = number': {line}")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {fields[2]}")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a finite number: {fields[2]}")
        figures[fields[0]] = value
    return figures


def figure(figures, name, path="figures"):
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    return figures[name]


# CROSSINGS

def crossings(times, values, threshold, start, stop):
    """(time, slope) of each crossing of threshold in [start, stop], rising and falling apart.
    The slope is the chord of the two samples that bracket the crossing, in V/s."""
    if not stop > start:
        raise MeasureError(f"window {start}..{stop} is empty")
    rising, falling = [], []
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        v0, v1 = values[k - 1] - threshold, values[k] - threshold
        if t1 <= t0:
            raise MeasureError(f"time does not increase at {t1}")
        if t0 < start or t1 > stop:
            continue
        if v0 < 0 <= v1 or v0 > 0 >= v1:
            if v0 == v1:
                continue
            time = t0 + (t1 - t0) * (-v0) / (v1 - v0)
            slope = (v1 - v0) / (t1 - t0)
            (rising if slope > 0 else falling).append((time, slope))
    return rising, falling


def edge_slopes(times, values, threshold, start, stop):
    """Mean slope magnitude of the rising and of the falling crossings, V/ps, and the worse (lower)."""
    rising, falling = crossings(times, values, threshold, start, stop)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling crossings of {threshold} "
                           f"in {start}..{stop}, want two of each")
    rise = sum(slope for _, slope in rising) / len(rising) * 1e-12
    fall = -sum(slope for _, slope in falling) / len(falling) * 1e-12
    return rise, fall, min(rise, fall), len(rising), len(falling)


def level_at_crossings(times, at, threshold, of, start, stop):
    """Mean of column 'of' at every crossing of column 'at' through threshold."""
    rising, falling = crossings(times, at, threshold, start, stop)
    instants = [time for time, _ in rising + falling]
    if len(instants) < 2:
        raise MeasureError(f"{len(instants)} crossings of {threshold} in {start}..{stop}, want two")
    values = []
    for instant in instants:
        k = next(index for index in range(1, len(times)) if times[index] >= instant)
        fraction = (instant - times[k - 1]) / (times[k] - times[k - 1])
        values.append(of[k - 1] + fraction * (of[k] - of[k - 1]))
    return sum(values) / len(values), len(values)


# NOISE

NOISE_LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


def own_noise(path, instances):
    """Output noise (V rms) of the devices inside the given instances, from the integrated
    noise that ngspice prints for each noise generator ('print all' of plot noise2)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    total = None
    entries = []
    for line in lines:
        if "onoise_total" not in line:
            continue
        match = NOISE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unparsed noise line: {line.strip()}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: not a number in: {line.strip()}")
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: not a finite noise in: {line.strip()}")
        if name == "onoise_total":
            total = value
        else:
            entries.append((name[len("onoise_total_"):], value))
    if total is None:
        raise MeasureError(f"{path}: no onoise_total")
    if not entries:
        raise MeasureError(f"{path}: no noise of any device")
    # Each device prints DEVICE and then DEVICE_GENERATOR for each generator, a name sometimes
    # twice. The DEVICE line of an OSDI device inside a subcircuit with parameters can be
    # garbage (kilovolts beside microvolts of generators), so the generators are summed.
    ordered = sorted({name for name, _ in entries})
    devices = set()
    for name in ordered:
        # Names that start with NAME_ follow it closely in sorted order
        index = bisect.bisect_left(ordered, name + "_")
        if index < len(ordered) and ordered[index].startswith(name + "_"):
            devices.add(name)
    generators = []
    for name, value in entries:
        if name in devices:
            continue
        owner = name
        cut = name.rfind("_")
        while cut > 0:
            if name[:cut] in devices:
                owner = name[:cut]
                break
            cut = name.rfind("_", 0, cut)
        generators.append((owner, value))
    every = math.sqrt(sum(value ** 2 for _, value in generators))
    if total > 0 and abs(every - total) > 0.01 * total:
        raise MeasureError(f"{path}: generators add to {every:.4g} V, onoise_total is {total:.4g} V")
    own = 0.0
    found = set()
    for device, value in generators:
        # TYPE.INSTANCE.DEVICE inside a subcircuit, DEVICE at the top
        path_name = device.split(".", 1)[1] if "." in device else device
        for instance in instances:
            if path_name.startswith(instance.lower() + "."):
                own += value ** 2
                found.add(instance)
    missing = [instance for instance in instances if instance not in found]
    if missing:
        raise MeasureError(f"{path}: no device inside {', '.join(missing)}")
    return math.sqrt(own), total


# JITTER

def jitter_ps(noise_v, slope_v_per_ps):
    if not noise_v >= 0:
        raise MeasureError(f"noise {noise_v} V is not a noise")
    if not slope_v_per_ps > 0:
        raise MeasureError(f"slope {slope_v_per_ps} V/ps is not positive")
    return noise_v / slope_v_per_ps


def root_sum_square(values):
    if not values:
        raise MeasureError("no block to add")
    for value in values:
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"block jitter {value} is not a jitter")
    return math.sqrt(sum(value * value for value in values))


def worst(named):
    """(name, value) of the largest value; the first of equal values."""
    if not named:
        raise MeasureError("nothing to pick the worst of")
    best = named[0]
    for item in named[1:]:
        if item[1] > best[1]:
            best = item
    return best


# COMMANDS

def main(arguments):
    if not arguments:
        raise MeasureError("usage: measure.py crossings|level|noise|jitter|total ...")
    command, rest = arguments[0], arguments[1:]

    def number(text):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"not a number: {text}")
        if not math.isfinite(value):
            raise MeasureError(f"not a finite number: {text}")
        return value

    if command == "crossings" and len(rest) == 6:
        path, column, threshold, start, stop, prefix = rest
        times, values = read_columns(path, ["time", column])
        rise, fall, least, rises, falls = edge_slopes(times, values, number(threshold), number(start), number(stop))
        print(f"{prefix}_rise_v_per_ps = {rise:.6g}")
        print(f"{prefix}_fall_v_per_ps = {fall:.6g}")
        print(f"{prefix}_slope_v_per_ps = {least:.6g}")
        print(f"{prefix}_crossings = {rises + falls}")
    elif command == "level" and len(rest) == 7:
        path, at, threshold, of, start, stop, prefix = rest
        times, at_values, of_values = read_columns(path, ["time", at, of])
        mean, count = level_at_crossings(times, at_values, number(threshold), of_values, number(start), number(stop))
        print(f"{prefix}_v = {mean:.6g}")
    elif command == "noise" and len(rest) >= 3:
        path, prefix, instances = rest[0], rest[1], rest[2:]
        own, total = own_noise(path, instances)
        print(f"{prefix}_noise_v = {own:.6g}")
        print(f"{prefix}_noise_all_v = {total:.6g}")
    elif command == "jitter" and len(rest) == 4:
        path, block, noise, slope = rest
        figures = read_figures(path)
        value = jitter_ps(figure(figures, noise, path), figure(figures, slope, path))
        print(f"jitter_{block}_ps = {value:.6g}")
    elif command == "total" and len(rest) >= 2:
        path, blocks = rest[0], rest[1:]
        figures = read_figures(path)
        values = [figure(figures, f"jitter_{block}_ps", path) for block in blocks]
        total = root_sum_square(values)
        print(f"jitter_rms_ps = {total:.6g}")
        if "pi" in blocks:
            print(f"jitter_pi_fraction = {figure(figures, 'jitter_pi_ps', path) / total:.6g}")
    elif command == "worst" and len(rest) >= 3:
        path, name, candidates = rest[0], rest[1], rest[2:]
        figures = read_figures(path)
        chosen, value = worst([(candidate, figure(figures, candidate, path)) for candidate in candidates])
        print(f"{name} = {value:.6g}")
        print(f"{name}_from = {candidates.index(chosen)}")
    else:
        raise MeasureError(f"bad arguments: {' '.join(arguments)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"jitter measure: {error}", file=sys.stderr)
        sys.exit(1)
