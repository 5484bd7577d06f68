#!/usr/bin/env python3
# Usage: offsets.py SEED CIRCUIT NODES_CAL_HIGH NODES_CAL_OPEN FOLDER TMAX TABLE   (prints the search's lines)
import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "offset"))
import search  # noqa: E402

SLICERS = 8
RESOLUTION_MV = 0.5
# The pad steps out by these levels until every slicer has been seen low and high
REACH_MV = (4.0, 8.0, 16.0, 32.0, 64.0)


class OffsetError(Exception):
    pass


# THRESHOLDS
# calibrate() is offset_cal's rule with cal high (benches/offset/search.py), so each slicer ends
# at the code that the logic would give it on the circuit. At those codes cal opens and the pad
# is searched for each slicer's threshold: every run decides all eight at one pad level, and the
# next level halves the widest bracket left, so slicers with nearby thresholds share their runs.

def thresholds(decide, slicers):
    """(codes, [(low_mv, high_mv)], conflicts): at each slicer's calibrated code, the highest pad
    seen with q low and the lowest seen with q high, within RESOLUTION_MV of each other."""
    codes, _ = search.calibrate(decide, slicers)
    low = [None] * slicers
    high = [None] * slicers
    conflicts = 0

    def run(pad_mv):
        nonlocal conflicts
        decisions = decide(codes, pad_mv * 1e-3, True)
        for k, decision in enumerate(decisions):
            if decision > 0:
                # q low: the threshold lies above this pad
                if high[k] is not None and pad_mv >= high[k]:
                    conflicts += 1
                    low[k], high[k] = high[k], pad_mv
                elif low[k] is None or pad_mv > low[k]:
                    low[k] = pad_mv
            else:
                if low[k] is not None and pad_mv <= low[k]:
                    conflicts += 1
                    low[k], high[k] = pad_mv, low[k]
                elif high[k] is None or pad_mv < high[k]:
                    high[k] = pad_mv

    run(0.0)
    for reach in REACH_MV:
        if all(value is not None for value in high):
            break
        run(reach)
    for reach in REACH_MV:
        if all(value is not None for value in low):
            break
        run(-reach)
    for k in range(slicers):
        if low[k] is None or high[k] is None:
            raise OffsetError(f"slicer {k} at code {codes[k]} keeps one decision over +-{REACH_MV[-1]:g} mV at the pad")
    while True:
        widths = [high[k] - low[k] for k in range(slicers)]
        widest = max(range(slicers), key=lambda k: widths[k])
        if widths[widest] <= RESOLUTION_MV + 1e-9:
            break
        run((low[widest] + high[widest]) / 2)
    return codes, list(zip(low, high)), conflicts


def table_text(codes, brackets):
    lines = ["# slicer trim pad_mv"]
    for k, (low, high) in enumerate(brackets):
        lines.append(f"{k} {codes[k]} {(low + high) / 2:.4f}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 7:
        print("usage: offsets.py SEED CIRCUIT NODES_CAL_HIGH NODES_CAL_OPEN FOLDER TMAX TABLE", file=sys.stderr)
        return 2
    try:
        seed = int(arguments[0])
    except ValueError:
        print(f"offsets.py: seed '{arguments[0]}' is not a whole number", file=sys.stderr)
        return 2
    circuit, high_path, open_path, folder, tmax, table = arguments[1:]
    try:
        if not os.path.isfile(circuit):
            raise OffsetError(f"no circuit {circuit}")
        os.makedirs(folder, exist_ok=True)
        nodes = {False: search.read_nodes(high_path), True: search.read_nodes(open_path)}
        decider = search.SpiceDecider(os.path.abspath(circuit), nodes, folder, tmax, SLICERS)
        codes, brackets, conflicts = thresholds(decider, SLICERS)
    except (search.SearchError, OffsetError) as error:
        print(f"offsets.py: seed {seed}: {error}", file=sys.stderr)
        return 1
    temporary = table + ".partial"
    with open(temporary, "w") as handle:
        handle.write(table_text(codes, brackets))
    os.replace(temporary, table)
    for k, (low, high) in enumerate(brackets):
        print(f"slicer {k} code {codes[k]} low_mv {low:g} high_mv {high:g}")
    print(f"offset_seed = {seed}")
    print(f"offset_decisions = {decider.runs}")
    print(f"offset_runs_to_75ps = {decider.reruns}")
    print(f"offset_source_stepping = {decider.fallbacks}")
    print(f"offset_conflicts = {conflicts}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
