#!/usr/bin/env python3
# Usage: residual.py --seeds N --slicers N [--table FILE] FOLDER...
import argparse
import glob
import math
import os
import sys


class ResidualError(Exception):
    pass


def rail_hit(code, decision):
    # q high (op below on) at code 0, or q low at code 31: the trim can go no further
    return (code == 0 and decision < 0) or (code == 31 and decision > 0)


# Each seed's lines, as search.py prints them:
#   final SEED SLICER CODE DECISION   trim code after the search, and op - on (V) in the check round
#   upper SEED PAD_MV FOUND KIND      lowest pad above vref known to put every slicer high (KIND
#                                     exact), or a residual found on an earlier seed at which every
#                                     slicer is already high (KIND bound)
#   lower SEED PAD_MV FOUND           a pad known to put every slicer low: the highest one found,
#                                     or minus upper when that settles it; printed only when a
#                                     slicer was high in the check round
# FOUND is 0 when the search ran out of its 64 mV range. A seed's residual is the larger of
# upper and -lower, an upper bound of every slicer's threshold within the search's last step.
# It is exact when upper is, or when -lower is the larger; otherwise it is a bound.
def read_seed(path, seed, slicers):
    finals, bounds, kind = {}, {}, None
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResidualError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "final" and len(fields) == 5:
                line_seed, slicer = int(fields[1]), int(fields[2])
                code, decision = float(fields[3]), float(fields[4])
                if not 0 <= slicer < slicers or slicer in finals:
                    raise ResidualError(f"{path}:{number}: unexpected slicer in '{line}'")
                if code != int(code) or not 0 <= code <= 31:
                    raise ResidualError(f"{path}:{number}: code out of 0..31 in '{line}'")
                if not math.isfinite(decision) or decision == 0:
                    raise ResidualError(f"{path}:{number}: no decision in '{line}'")
                finals[slicer] = (int(code), decision)
            elif (fields[0] == "upper" and len(fields) == 5) or (fields[0] == "lower" and len(fields) == 4):
                line_seed, value, found = int(fields[1]), float(fields[2]), float(fields[3])
                if fields[0] in bounds:
                    raise ResidualError(f"{path}:{number}: a second {fields[0]} line")
                if not math.isfinite(value) or found not in (0, 1):
                    raise ResidualError(f"{path}:{number}: bad value in '{line}'")
                if found == 0:
                    raise ResidualError(f"{path}:{number}: a slicer's threshold lies beyond 64 mV ('{line}')")
                if fields[0] == "upper":
                    if fields[4] not in ("exact", "bound"):
                        raise ResidualError(f"{path}:{number}: kind '{fields[4]}' is neither exact nor bound")
                    kind = fields[4]
                bounds[fields[0]] = value
            else:
                raise ResidualError(f"{path}:{number}: unexpected line '{line}'")
        except ValueError:
            raise ResidualError(f"{path}:{number}: not a number in '{line}'")
        if line_seed != seed:
            raise ResidualError(f"{path}:{number}: seed {line_seed}, expected {seed}")
    if len(finals) != slicers:
        raise ResidualError(f"{path}: {len(finals)} slicers, expected {slicers}")
    if "upper" not in bounds:
        raise ResidualError(f"{path}: no upper line")
    if "lower" in bounds and bounds["lower"] > 0:
        raise ResidualError(f"{path}: lower bound {bounds['lower']} mV above vref")
    if bounds["upper"] < 0:
        raise ResidualError(f"{path}: upper bound {bounds['upper']} mV below vref")
    any_high = any(decision < 0 for code, decision in finals.values())
    if any_high and "lower" not in bounds:
        raise ResidualError(f"{path}: a slicer was high in the check round but there is no lower line")
    lower = -bounds.get("lower", 0.0)
    residual = max(bounds["upper"], lower)
    return finals, residual, kind == "exact" or lower > bounds["upper"]


def measure(folders, seeds, slicers):
    rows = []
    for seed in range(1, seeds + 1):
        found = [folder for folder in folders if os.path.exists(os.path.join(folder, f"final_seed{seed}.txt"))]
        if len(found) != 1:
            raise ResidualError(f"seed {seed}: final_seed{seed}.txt found in {len(found)} folders, expected 1")
        finals, residual, exact = read_seed(os.path.join(found[0], f"final_seed{seed}.txt"), seed, slicers)
        codes = [finals[slicer][0] for slicer in range(slicers)]
        rails = sum(1 for code, decision in finals.values() if rail_hit(code, decision))
        rows.append((seed, codes, residual, rails, exact))
    return rows


def summary(rows):
    """(worst residual, rail hits). The worst must be a seed's exact residual: a bound is a
    residual found on an earlier seed, so a bound above every exact one means a broken search."""
    if not rows:
        raise ResidualError("no seed measured")
    worst = max(abs(row[2]) for row in rows)
    exact = [abs(row[2]) for row in rows if row[4]]
    if not exact or max(exact) < worst:
        raise ResidualError(f"the largest residual, {worst:g} mV, is only a bound")
    return worst, sum(row[3] for row in rows)


def next_level(level, path, seed, slicers):
    """The larger of level (mV, or none) and the seed's residual, for a worker's next seed."""
    residual = read_seed(path, seed, slicers)[1]
    if level == "none":
        return residual
    try:
        value = float(level)
    except ValueError:
        raise ResidualError(f"level '{level}' is neither a number nor none")
    if not math.isfinite(value) or value <= 0:
        raise ResidualError(f"level '{level}' must be above 0")
    return max(value, residual)


def main(arguments):
    parser = argparse.ArgumentParser(description="residual offset after trim and rail hits")
    parser.add_argument("--seeds", type=int, required=True)
    parser.add_argument("--slicers", type=int, required=True)
    parser.add_argument("--table")
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args(arguments)
    try:
        if options.seeds < 1 or options.slicers < 1:
            raise ResidualError("--seeds and --slicers must be at least 1")
        folders = []
        for pattern in options.folders:
            folders += sorted(glob.glob(pattern)) or [pattern]
        for folder in folders:
            if not os.path.isdir(folder):
                raise ResidualError(f"{folder}: not a folder")
        rows = measure(folders, options.seeds, options.slicers)
        worst, rails = summary(rows)
        if options.table:
            with open(options.table, "w") as handle:
                handle.write("# seed residual_mv kind rail_hits " + " ".join(f"code{k}" for k in range(options.slicers)) + "\n")
                for seed, codes, residual, count, exact in rows:
                    handle.write(f"{seed} {residual:.3f} {'exact' if exact else 'bound'} {count} " + " ".join(map(str, codes)) + "\n")
    except ResidualError as error:
        print(f"residual.py: {error}", file=sys.stderr)
        return 1
    print(f"residual_mv = {worst:.3f}")
    print(f"rail_hits = {rails}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
