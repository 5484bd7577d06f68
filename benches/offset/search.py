#!/usr/bin/env python3
# Usage: search.py start SLICERS CIRCUIT NODES_CAL_HIGH FOLDER TMAX   (prints the start of every decision)
#        search.py seed SEED SLICERS CIRCUIT NODES_CAL_HIGH NODES_CAL_OPEN START FOLDER TMAX LEVEL
#        (prints final, upper and lower lines; LEVEL is a residual in mV already found, or none)
#        search.py worker INDEX WORKERS SEEDS SLICERS NODES_CAL_HIGH NODES_CAL_OPEN START TMAX
#        (in the worker's folder: seeds INDEX+1, INDEX+1+WORKERS, ..., with $header and $netlist set)
import math
import os
import re
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
run_spice = os.path.join(here, "..", "common", "run_spice")
sys.path.insert(0, here)
sys.dont_write_bytecode = True  # keep the source tree free of __pycache__
import mismatch  # noqa: E402
import residual  # noqa: E402


class SearchError(Exception):
    pass


# CALIBRATION RULE
# decide(codes, pad, cal_open) returns op - on of every slicer in volts; positive is q low.
# pad is in volts above vdd/2 and matters only with cal open.

def calibrate(decide, slicers):
    """offset_cal from the MSB, then the check round: (codes, check-round decisions)."""
    after_msb = search_rounds(decide, [0] * slicers, (16,))
    # Bit 3 is taken as the opposite of bit 4: a threshold 8 codes from the middle is 26 mV,
    # about 3 sigma of the offset budget. A slicer for which that is wrong ends at the edge of
    # its half (code 8 below, 23 above), and only then is bit 3 decided and, if it differs, the
    # lower bits searched again, so the codes are those of the full search.
    guess = [code if code else 8 for code in after_msb]
    codes = search_rounds(decide, guess, (4, 2, 1))
    if any(code == (23 if first else 8) for code, first in zip(codes, after_msb)):
        decided = search_rounds(decide, after_msb, (8,))
        if decided != guess:
            codes = search_rounds(decide, decided, (4, 2, 1))
    return codes, decide(codes, 0.0, False)


def search_rounds(decide, codes, weights):
    for weight in weights:
        test = [code + weight for code in codes]
        decisions = decide(test, 0.0, False)
        codes = [test[k] if decisions[k] > 0 else codes[k] for k in range(len(codes))]
    return codes


def highs(decisions):
    return sum(1 for decision in decisions if decision < 0)


def bisect(decide, codes, low, high, steps, want_high):
    """The deck's pad bisection: for want_high, high ends at the lowest pad known to put every
    slicer high; otherwise low ends at the highest pad known to put every slicer low."""
    found = 0
    for _ in range(steps):
        middle = (low + high) / 2
        count = highs(decide(codes, middle, True, "high" if want_high else "low"))
        if want_high and count == len(codes):
            high, found = middle, 1
        elif not want_high and count == 0:
            low, found = middle, 1
        elif want_high:
            low = middle
        else:
            high = middle
    return low, high, found


def all_high(decide, codes, pad):
    return highs(decide(codes, pad, True, "high")) == len(codes)


# RESIDUAL
# The pad grid is the bisection's: 0.5 mV steps over 0 to 8 mV, then 7 halvings up to 64 mV.
GRID = [step * 0.5e-3 for step in range(1, 17)]
FIRST = 7


def upper_bound(decide, codes, level):
    """(upper_mv, found, exact): the lowest grid pad at which every slicer is high, as the
    bisection finds it while "every slicer high" rises with the pad. With a residual level in
    mV already found, a seed all high at that level stops there, and that level is its bound."""
    if level is not None:
        if all_high(decide, codes, level * 1e-3):
            return level, 1, False
        index = next((index for index, pad in enumerate(GRID) if pad > level * 1e-3 + 1e-12), len(GRID))
    else:
        # From 4 mV, the bisection's first level, down while every slicer stays high
        index = FIRST
        if all_high(decide, codes, GRID[index]):
            while index > 0 and all_high(decide, codes, GRID[index - 1]):
                index -= 1
            return GRID[index] * 1e3, 1, True
        index += 1
    while index < len(GRID):
        if all_high(decide, codes, GRID[index]):
            return GRID[index] * 1e3, 1, True
        index += 1
    low, high, found = bisect(decide, codes, GRID[-1], 64e-3, 7, True)
    return high * 1e3, found, True


def residual_bounds(decide, codes, check, level=None):
    """(upper_mv, found, exact, lower_mv or None, found): the upper side as upper_bound gives it,
    and the lower side only when the check round left a slicer high. lower_mv is a pad known
    to put every slicer low, at or below the highest such pad."""
    upper, found, exact = upper_bound(decide, codes, level)
    if highs(check) == 0:
        return upper, found, exact, None, None

    # The residual is the larger of upper and -lower, so one run at minus upper (or at minus the
    # level that bounds it) settles the lower side when every slicer is low there. Otherwise
    # the full search runs.
    if found and highs(decide(codes, -upper * 1e-3, True, "low")) == 0:
        return upper, found, exact, -upper, 1
    low, high, lower_found = bisect(decide, codes, -8e-3, 0.0, 4, False)
    if not lower_found:
        if highs(decide(codes, -8e-3, True, "low")) == 0:
            low, lower_found = -8e-3, 1
        else:
            low, high, lower_found = bisect(decide, codes, -64e-3, -8e-3, 7, False)
    return upper, found, exact, low * 1e3, lower_found


def seed_lines(decide, seed, slicers, level=None):
    codes, check = calibrate(decide, slicers)
    lines = [f"final {seed} {k} {codes[k]} {check[k]:.8e}" for k in range(slicers)]
    upper, upper_found, exact, lower, lower_found = residual_bounds(decide, codes, check, level)
    lines.append(f"upper {seed} {upper:.6g} {upper_found} {'exact' if exact else 'bound'}")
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
# The model bench's offsets step (benches/model/offsets.py) runs decision_deck through
# SpiceDecider: from the operating point at t = 0, read at 60 ps, or 75 ps when a latch is slow.

def decision_deck(circuit, nodes, codes, pad, cal_open, tmax, stop="75p"):
    slicers = len(codes)
    lines = [f"offset decision, codes {' '.join(map(str, codes))}, pad {pad * 1e3:g} mV, cal {'open' if cal_open else 'high'}"]
    lines += parameter_lines(codes, pad, cal_open, 0.0)
    lines.append(f".include {circuit}")
    lines += nodeset_lines(nodes[cal_open], codes, pad)
    # Newton from the nodeset first. A pivot tolerance of 1e-25 lets it through the
    # varactors' internal nodes, and source stepping stays as the fallback.
    lines.append(".options gminsteps=0 rshunt=1e9 pivtol=1e-25")
    lines += [".control", "set noaskquit", f"tran 1p {stop} 0 {tmax}"]
    lines += read_lines(slicers)
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parameter_lines(codes, pad, cal_open, clockstart):
    lines = []
    for k, code in enumerate(codes):
        lines += [f".param trim{k}_{bit} = {(code >> bit) & 1}" for bit in range(5)]
    lines.append(f".param padlevel = {pad:.9g}")
    lines.append(f".param calhigh = {0 if cal_open else 1}")
    lines.append(f".param clockstart = {clockstart:.12g}")
    return lines


def read_lines(slicers):
    lines = ["let last = length(time) - 1"]
    for k in range(slicers):
        lines.append(f"let decision = v(xslicer{k}.op)[last] - v(xslicer{k}.on)[last]")
        lines.append(f"echo \"decision {k} $&decision\"")
    lines += ["let stop = time[last]", "echo \"stop $&stop\""]
    return lines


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


def read_stop(log):
    """The time of a run's last point in s."""
    try:
        with open(log) as handle:
            found = re.findall(r"^stop (\S+)$", handle.read(), re.M)
    except OSError as error:
        raise SearchError(f"{log}: {error.strerror}")
    if len(found) != 1:
        raise SearchError(f"{log}: {len(found)} stop lines, expected 1")
    try:
        stop = float(found[0])
    except ValueError:
        raise SearchError(f"{log}: garbled stop time '{found[0]}'")
    if not math.isfinite(stop) or stop <= 0:
        raise SearchError(f"{log}: stop time {found[0]}")
    return stop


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

    def __call__(self, codes, pad, cal_open, want="all"):
        self.runs += 1
        decisions = self.run(f"decision{self.runs}", codes, pad, cal_open, EARLY_STOP)
        if resolved(decisions):
            return decisions
        self.reruns += 1
        return self.run(f"decision{self.runs}_75ps", codes, pad, cal_open, "75p")


# START
# Before the clock edge reaches the slicers every decision is its operating point, and only the
# clock buffers move. One run a corner (seed 1 at code 0, cal high, the old decision's deck and
# steps) keeps the buffers' nodes at the last time point with every slicer clock below 10 mV,
# about 16 to 18 ps. Each decision then starts there: its operating point with those nodes held
# by .ic, and the clock source from its level at that instant.
START_CLOCK = 0.01
CLOCK_RISE = 19e-12
READ_END = 75e-12
READ_LATE = 74e-12


def start_nodes(slicers):
    return [name for k in range(slicers) for name in (f"xclock{k}.pre", f"xclock{k}.mid", f"clock{k}")]


def start_deck(circuit, nodes, slicers, tmax, data):
    codes = [0] * slicers
    lines = [f"offset decision start, code 0, cal high"]
    lines += parameter_lines(codes, 0.0, False, 0.0)
    lines.append(f".include {circuit}")
    lines += nodeset_lines(nodes, codes, 0.0)
    lines.append(".options gminsteps=0 rshunt=1e9 pivtol=1e-25")
    lowest = "v(clock0)"
    for k in range(1, slicers):
        lowest = f"min({lowest}, v(clock{k}))"
    # The run stops once every slicer clock is up by 0.1 V.
    lines.append(f".meas tran clockup when par('{lowest}')=0.1 rise=1")
    columns = " ".join(f"v({name})" for name in [f"clock{k}" for k in range(slicers)] + start_nodes(slicers))
    lines += [".control", "set noaskquit", "set autostop", f"tran 1p 60p 0 {tmax}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"wrdata {data} {columns}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_from_data(path, slicers):
    """(t0, {node: volts}) at the last point of the start run with every slicer clock below
    START_CLOCK, from its wrdata table."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}")
    names = start_nodes(slicers)
    heading = ["time"] + [f"v(clock{k})" for k in range(slicers)] + [f"v({name})" for name in names]
    if not rows or [field.lower() for field in rows[0]] != heading:
        raise SearchError(f"{path}: unexpected heading")
    found = None
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SearchError(f"{path}:{number}: not a number")
        if len(values) != len(heading) or not all(math.isfinite(value) for value in values):
            raise SearchError(f"{path}:{number}: garbled row")
        if max(values[1:1 + slicers]) >= START_CLOCK:
            break
        found = values
    else:
        raise SearchError(f"{path}: the slicer clocks never rose")
    if found is None:
        raise SearchError(f"{path}: a slicer clock was at {START_CLOCK} V or more from the start")
    return found[0], dict(zip(names, found[1 + slicers:]))


def read_start(path, slicers):
    """(t0 in s, {node: volts}) from the start file that search.py start prints."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}")
    start, levels = None, {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "start" and len(fields) == 2:
                if start is not None:
                    raise SearchError(f"{path}:{number}: a second start line")
                start = float(fields[1])
            elif fields[0] == "node" and len(fields) == 3:
                if fields[1] in levels:
                    raise SearchError(f"{path}:{number}: node {fields[1]} twice")
                levels[fields[1]] = float(fields[2])
            else:
                raise SearchError(f"{path}:{number}: unexpected line '{line}'")
        except ValueError:
            raise SearchError(f"{path}:{number}: not a number in '{line}'")
    if start is None:
        raise SearchError(f"{path}: no start line")
    if not math.isfinite(start) or not 0 < start < CLOCK_RISE:
        raise SearchError(f"{path}: start {start} s outside the clock's rise")
    wanted = start_nodes(slicers)
    missing = [name for name in wanted if name not in levels]
    if missing:
        raise SearchError(f"{path}: no level for {missing[0]}")
    extra = [name for name in levels if name not in wanted]
    if extra:
        raise SearchError(f"{path}: unexpected node {extra[0]}")
    if not all(math.isfinite(value) for value in levels.values()):
        raise SearchError(f"{path}: a level is not a number")
    return start, levels


# A run stops at the first point at which it is decided: every slicer's |op - on| at least
# RESOLVED, or for a pad test a slicer resolved against the test. Past 75 ps of the old run the
# signs are read as they are, as the old bench read them at 75 ps.
def stop_expression(slicers, want, start):
    def fold(function, terms):
        result = terms[0]
        for term in terms[1:]:
            result = f"{function}({result}, {term})"
        return result
    sides = [f"(v(xslicer{k}.op)-v(xslicer{k}.on))" for k in range(slicers)]
    metric = fold("min", [f"abs{side}" for side in sides])
    if want == "high":
        metric = f"max({metric}, {fold('max', sides)})"
    elif want == "low":
        metric = f"max({metric}, -{fold('min', sides)})"
    elif want != "all":
        raise SearchError(f"unknown run kind '{want}'")
    end = READ_END - start - 0.5e-12
    return f"max({metric}, {RESOLVED}*time/{end:.6g})"


def started_deck(circuit, nodes, start, codes, pad, cal_open, tmax, want="all"):
    t0, levels = start
    slicers = len(codes)
    lines = [f"offset decision, codes {' '.join(map(str, codes))}, pad {pad * 1e3:g} mV, cal {'open' if cal_open else 'high'}, from {t0 * 1e12:.4g} ps"]
    lines += parameter_lines(codes, pad, cal_open, t0 / CLOCK_RISE)
    lines.append(f".include {circuit}")
    held = {f"v({name})" for name in levels}
    lines += [line for line in nodeset_lines(nodes[cal_open], codes, pad) if line.split()[1] not in held]
    lines += [f".ic v({name}) = {value:.12g}" for name, value in levels.items()]
    lines.append(".options gminsteps=0 rshunt=1e9 pivtol=1e-25")
    lines.append(f".meas tran decided when par('{stop_expression(slicers, want, t0)}')={RESOLVED}")
    # The stop time is far past the read, so that ngspice's first step, a hundredth of the time
    # to the clock's corner here, is as long as it gets: two points fewer than with the read's
    # end as the stop. The read ends the run.
    lines += [".control", "set noaskquit", "set autostop", f"tran 10p 1000p 0 {tmax}"]
    lines += read_lines(slicers)
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class StartedDecider:
    def __init__(self, circuit, nodes, start, folder, tmax, slicers):
        self.circuit, self.nodes, self.start, self.folder, self.tmax, self.slicers = circuit, nodes, start, folder, tmax, slicers
        self.runs = 0
        self.full = 0
        self.fallbacks = 0

    def __call__(self, codes, pad, cal_open, want="all"):
        self.runs += 1
        name = f"decision{self.runs}"
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(started_deck(self.circuit, self.nodes, self.start, codes, pad, cal_open, self.tmax, want))
        if subprocess.run([run_spice, deck, log]).returncode != 0:
            raise SearchError(f"run {name} failed (log {log})")
        decisions, stepped = read_decisions(log, self.slicers)
        self.fallbacks += stepped
        self.full += read_stop(log) >= READ_LATE - self.start[0]
        return decisions


# WORKER
# One process takes a worker's seeds in turn, as the bench's shell loop did: the draws, the
# circuit from deck.sh, the search. Its first seed's residual is searched in full; each later
# seed is first tried at the largest residual the worker has found, and a seed whose slicers
# are all high there cannot raise the figure and keeps that level as its bound.

def write_circuit(seed, cells, circuit, slicers):
    environment = dict(os.environ, seed_cells=os.path.abspath(cells), slicers=str(slicers))
    for name in ("header", "netlist"):
        if not environment.get(name):
            raise SearchError(f"${name} is not set")
    command = f'source "{os.path.join(here, "deck.sh")}" && write_circuit {seed} "{circuit}" edge'
    if subprocess.run(["bash", "-c", command], env=environment).returncode != 0:
        raise SearchError(f"cannot write {circuit}")


def run_seed(seed, slicers, circuit, nodes, start, folder, tmax, level):
    os.makedirs(folder, exist_ok=True)
    decider = StartedDecider(os.path.abspath(circuit), nodes, start, folder, tmax, slicers)
    lines = seed_lines(decider, seed, slicers, level)
    return lines + [f"# runs {decider.runs} read_at_75ps {decider.full} source_stepping {decider.fallbacks}"]


def worker(index, workers, seeds, slicers, nodes, start, tmax):
    level = "none"
    for seed in range(index + 1, seeds + 1, workers):
        cells, circuit = f"cells_seed{seed}.spice", f"circuit_seed{seed}.spice"
        try:
            mismatch.write_seed(os.environ.get("netlist", ""), seed, slicers, cells, f"draws_seed{seed}.txt")
        except (mismatch.MismatchError, OSError) as error:
            raise SearchError(f"mismatch draw: {error}")
        try:
            write_circuit(seed, cells, circuit, slicers)
            lines = run_seed(seed, slicers, circuit, nodes, start, f"decisions_seed{seed}", tmax,
                             None if level == "none" else float(level))
        except SearchError as error:
            raise SearchError(f"seed {seed}: {error}")
        with open(f"search_seed{seed}.txt", "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(f"final_seed{seed}.txt", "w") as handle:
            handle.write("\n".join(line for line in lines if not line.startswith("#")) + "\n")
        try:
            level = f"{residual.next_level(level, f'final_seed{seed}.txt', seed, slicers):g}"
        except residual.ResidualError as error:
            raise SearchError(f"seed {seed}: {error}")


def usage():
    print("usage: search.py start SLICERS CIRCUIT NODES_CAL_HIGH FOLDER TMAX\n"
          "       search.py seed SEED SLICERS CIRCUIT NODES_CAL_HIGH NODES_CAL_OPEN START FOLDER TMAX LEVEL\n"
          "       search.py worker INDEX WORKERS SEEDS SLICERS NODES_CAL_HIGH NODES_CAL_OPEN START TMAX", file=sys.stderr)
    return 2


def whole(text, name, least=1):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < least:
        raise ValueError(f"{name} '{text}' must be a whole number of at least {least}")
    return int(text)


COUNTS = {"start": 6, "seed": 10, "worker": 9}


def main(arguments):
    if not arguments or arguments[0] not in COUNTS or len(arguments) != COUNTS[arguments[0]]:
        return usage()
    mode = arguments[0]
    tmax = arguments[-2] if mode == "seed" else arguments[-1]
    try:
        if mode == "start":
            slicers = whole(arguments[1], "slicer count")
        elif mode == "seed":
            seed, slicers = whole(arguments[1], "seed"), whole(arguments[2], "slicer count")
            level = None if arguments[-1] == "none" else float(arguments[-1])
            if level is not None and not (math.isfinite(level) and level > 0):
                raise ValueError(f"level '{arguments[-1]}' must be a residual in mV above 0, or none")
        else:
            index, workers = whole(arguments[1], "worker index", 0), whole(arguments[2], "worker count")
            seeds, slicers = whole(arguments[3], "seed count"), whole(arguments[4], "slicer count")
            if index >= workers:
                raise ValueError(f"worker index {index} must be below the worker count {workers}")
        if not re.fullmatch(r"[0-9.]+p", tmax):
            raise ValueError(f"TMAX '{tmax}' must be a time in ps such as 1p")
    except ValueError as error:
        print(f"search.py: {error}", file=sys.stderr)
        return 2
    try:
        if mode == "start":
            circuit, high_path, folder = arguments[2:5]
            if not os.path.isfile(circuit):
                raise SearchError(f"no circuit {circuit}")
            os.makedirs(folder, exist_ok=True)
            deck, log = os.path.join(folder, "start.sp"), os.path.join(folder, "start.log")
            data = os.path.join(folder, "start.data")
            with open(deck, "w") as handle:
                handle.write(start_deck(os.path.abspath(circuit), read_nodes(high_path), slicers, tmax, data))
            if subprocess.run([run_spice, deck, log]).returncode != 0:
                raise SearchError(f"start run failed (log {log})")
            start, levels = start_from_data(data, slicers)
            print(f"start {start:.12g}")
            for name, value in levels.items():
                print(f"node {name} {value:.12g}")
            return 0
        if mode == "worker":
            nodes = {False: read_nodes(arguments[5]), True: read_nodes(arguments[6])}
            worker(index, workers, seeds, slicers, nodes, read_start(arguments[7], slicers), tmax)
            return 0
        circuit, high_path, open_path, start_path, folder = arguments[3:8]
        if not os.path.isfile(circuit):
            raise SearchError(f"no circuit {circuit}")
        nodes = {False: read_nodes(high_path), True: read_nodes(open_path)}
        lines = run_seed(seed, slicers, circuit, nodes, read_start(start_path, slicers), folder, tmax, level)
    except SearchError as error:
        print(f"search.py: {mode} {arguments[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
