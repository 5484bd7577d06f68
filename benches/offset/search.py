#!/usr/bin/env python3
# Usage: search.py SEED SLICERS CIRCUIT NODES_CAL_HIGH NODES_CAL_OPEN FOLDER TMAX   (prints final, upper and lower lines)
import math
import os
import re
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
run_spice = os.path.join(here, "..", "common", "run_spice")


class SearchError(Exception):
    pass


# CALIBRATION RULE
# decide(codes, pad, cal_open) returns op - on of every slicer in volts; positive is q low.
# pad is in volts above vdd/2 and matters only with cal open.

def calibrate(decide, slicers):
    """offset_cal from the MSB, then the check round: (codes, check-round decisions)."""
    codes = [0] * slicers
    for weight in (16, 8, 4, 2, 1):
        test = [code + weight for code in codes]
        decisions = decide(test, 0.0, False)
        codes = [test[k] if decisions[k] > 0 else codes[k] for k in range(slicers)]
    return codes, decide(codes, 0.0, False)


def highs(decisions):
    return sum(1 for decision in decisions if decision < 0)


def bisect(decide, codes, low, high, steps, want_high):
    """The deck's pad bisection: for want_high, high ends at the lowest pad known to put every
    slicer high; otherwise low ends at the highest pad known to put every slicer low."""
    found = 0
    for _ in range(steps):
        middle = (low + high) / 2
        count = highs(decide(codes, middle, True))
        if want_high and count == len(codes):
            high, found = middle, 1
        elif not want_high and count == 0:
            low, found = middle, 1
        elif want_high:
            low = middle
        else:
            high = middle
    return low, high, found


def residual_bounds(decide, codes, check):
    """(upper_mv, found, lower_mv or None, found): four steps over 8 mV, seven more up to 64 mV
    only when 8 mV is not enough, and the lower side only when the check round left a slicer high.
    lower_mv is a pad known to put every slicer low, at or below the highest such pad."""
    slicers = len(codes)
    low, high, found = bisect(decide, codes, 0.0, 8e-3, 4, True)
    if not found:
        if highs(decide(codes, 8e-3, True)) == slicers:
            high, found = 8e-3, 1
        else:
            low, high, found = bisect(decide, codes, 8e-3, 64e-3, 7, True)
    upper = (high * 1e3, found)
    if highs(check) == 0:
        return upper + (None, None)

    # The residual is the larger of upper and -lower, so one run at minus the upper bound
    # settles the lower side when every slicer is low there. Otherwise the full search runs.
    if found and highs(decide(codes, -high, True)) == 0:
        return upper + (-high * 1e3, 1)
    low, high, found = bisect(decide, codes, -8e-3, 0.0, 4, False)
    if not found:
        if highs(decide(codes, -8e-3, True)) == 0:
            low, found = -8e-3, 1
        else:
            low, high, found = bisect(decide, codes, -64e-3, -8e-3, 7, False)
    return upper + (low * 1e3, found)


def seed_lines(decide, seed, slicers):
    codes, check = calibrate(decide, slicers)
    lines = [f"final {seed} {k} {codes[k]} {check[k]:.8e}" for k in range(slicers)]
    upper, upper_found, lower, lower_found = residual_bounds(decide, codes, check)
    lines.append(f"upper {seed} {upper:.6g} {upper_found}")
    if lower is not None:
        lines.append(f"lower {seed} {lower:.6g} {lower_found}")
    return lines


# OPERATING POINT AS NODESET
# The seed's operating points at code 0 with cal high and with cal open (from wrnodev) seed
# Newton for every decision. The nodes that a decision sets (trim inputs and both trim
# inverters, pad) are written at their new levels, because Newton from the old levels hits
# a singular matrix and falls back to source stepping.

def read_nodes(path):
    nodes = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^)\s]+)\) = (\S+)", line.strip())
        if not found:
            raise SearchError(f"{path}:{number}: unexpected line '{line}'")
        try:
            value = float(found.group(2))
        except ValueError:
            raise SearchError(f"{path}:{number}: not a number in '{line}'")
        if not math.isfinite(value):
            raise SearchError(f"{path}:{number}: not a number in '{line}'")
        nodes[found.group(1).lower()] = value
    for name in ("vdd", "pad", "padsource", "cal", "calsource"):
        if name not in nodes:
            raise SearchError(f"{path}: no node {name}")
    return nodes


def nodeset_lines(nodes, codes, pad):
    vdd = nodes["vdd"]
    levels = dict(nodes)
    for k, code in enumerate(codes):
        for bit in range(5):
            on = (code >> bit) & 1
            for name, value in ((f"trim{k}_{bit}source", on * vdd), (f"trim{k}_{bit}", on * vdd),
                                (f"xslicer{k}.trimb{bit}", (1 - on) * vdd), (f"xslicer{k}.trimbb{bit}", on * vdd)):
                if name not in levels:
                    raise SearchError(f"operating point has no node {name}")
                levels[name] = value
    levels["padsource"] = levels["pad"] = vdd / 2 + pad
    return [f".nodeset v({name}) = {value:.9g}" for name, value in levels.items()]


# DECISION RUNS

def decision_deck(circuit, nodes, codes, pad, cal_open, tmax, stop="75p"):
    slicers = len(codes)
    lines = [f"offset decision, codes {' '.join(map(str, codes))}, pad {pad * 1e3:g} mV, cal {'open' if cal_open else 'high'}"]
    for k, code in enumerate(codes):
        lines += [f".param trim{k}_{bit} = {(code >> bit) & 1}" for bit in range(5)]
    lines.append(f".param padlevel = {pad:.9g}")
    lines.append(f".param calhigh = {0 if cal_open else 1}")
    lines.append(f".include {circuit}")
    lines += nodeset_lines(nodes[cal_open], codes, pad)
    # Newton from the nodeset first. A pivot tolerance of 1e-25 lets it through the
    # varactors' internal nodes, and source stepping stays as the fallback.
    lines.append(".options gminsteps=0 rshunt=1e9 pivtol=1e-25")
    lines += [".control", "set noaskquit", f"tran 1p {stop} 0 {tmax}", "let last = length(time) - 1"]
    for k in range(slicers):
        lines.append(f"let decision = v(xslicer{k}.op)[last] - v(xslicer{k}.on)[last]")
        lines.append(f"echo \"decision {k} $&decision\"")
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_decisions(log, slicers):
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise SearchError(f"{log}: {error.strerror}")
    decisions = {}
    for line in text.splitlines():
        if line.startswith("decision "):
            fields = line.split()
            try:
                k, value = int(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise SearchError(f"{log}: garbled line '{line}'")
            if not 0 <= k < slicers or k in decisions or len(fields) != 3:
                raise SearchError(f"{log}: unexpected line '{line}'")
            if not math.isfinite(value) or value == 0:
                raise SearchError(f"{log}: no decision in '{line}'")
            decisions[k] = value
    if len(decisions) != slicers:
        raise SearchError(f"{log}: {len(decisions)} decisions, expected {slicers}")
    return [decisions[k] for k in range(slicers)], "source stepping" in text.lower()


# A decision is read 75 ps into the run. It is first read at 60 ps and kept when every slicer's
# op - on is at least 0.3 V, a latch well into regeneration; otherwise the 75 ps run follows.
# On 72 runs at tt, ss and ff every sign at 50 to 65 ps matched the one at 75 ps.
EARLY_STOP = "60p"
RESOLVED = 0.3


def resolved(decisions):
    return all(abs(decision) >= RESOLVED for decision in decisions)


class SpiceDecider:
    def __init__(self, circuit, nodes, folder, tmax, slicers):
        self.circuit, self.nodes, self.folder, self.tmax, self.slicers = circuit, nodes, folder, tmax, slicers
        self.runs = 0
        self.reruns = 0
        self.fallbacks = 0

    def run(self, name, codes, pad, cal_open, stop):
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(decision_deck(self.circuit, self.nodes, codes, pad, cal_open, self.tmax, stop))
        if subprocess.run([run_spice, deck, log]).returncode != 0:
            raise SearchError(f"run {name} failed (log {log})")
        decisions, stepped = read_decisions(log, self.slicers)
        self.fallbacks += stepped
        return decisions

    def __call__(self, codes, pad, cal_open):
        self.runs += 1
        decisions = self.run(f"decision{self.runs}", codes, pad, cal_open, EARLY_STOP)
        if resolved(decisions):
            return decisions
        self.reruns += 1
        return self.run(f"decision{self.runs}_75ps", codes, pad, cal_open, "75p")


def main(arguments):
    if len(arguments) != 7:
        print("usage: search.py SEED SLICERS CIRCUIT NODES_CAL_HIGH NODES_CAL_OPEN FOLDER TMAX", file=sys.stderr)
        return 2
    try:
        seed, slicers = int(arguments[0]), int(arguments[1])
    except ValueError:
        print(f"search.py: seed '{arguments[0]}' and slicer count '{arguments[1]}' must be integers", file=sys.stderr)
        return 2
    circuit, high_path, open_path, folder, tmax = arguments[2:]
    if seed < 1 or slicers < 1 or not re.fullmatch(r"[0-9.]+p", tmax):
        print("search.py: seed and slicers must be at least 1 and TMAX a time in ps such as 1p", file=sys.stderr)
        return 2
    try:
        if not os.path.isfile(circuit):
            raise SearchError(f"no circuit {circuit}")
        os.makedirs(folder, exist_ok=True)
        nodes = {False: read_nodes(high_path), True: read_nodes(open_path)}
        decider = SpiceDecider(os.path.abspath(circuit), nodes, folder, tmax, slicers)
        lines = seed_lines(decider, seed, slicers)
    except SearchError as error:
        print(f"search.py: seed {arguments[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"# decisions {decider.runs} runs_to_75ps {decider.reruns} source_stepping {decider.fallbacks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
