#!/usr/bin/env python3
# Usage: benches/offset/test_offset.py CASES SCRATCH   (prints pass: and fail: lines)
import math
import os
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.dont_write_bytecode = True  # keep the source tree free of __pycache__
import mismatch  # noqa: E402
import residual  # noqa: E402
import search  # noqa: E402

cases, scratch = sys.argv[1], sys.argv[2]
inputs = cases
os.makedirs(scratch, exist_ok=True)
failures = 0


def check(name, condition, detail=""):
    global failures
    if condition:
        print(f"pass: offset {name}")
    else:
        failures += 1
        print(f"fail: offset {name} {detail}")


def fails(name, function, *arguments):
    try:
        function(*arguments)
    except (mismatch.MismatchError, residual.ResidualError, search.SearchError):
        check(name, True)
        return
    check(name, False, "(no error raised)")


# GENERATOR
# SplitMix64 from state 0 gives these four outputs in its published reference code.
generator = mismatch.SplitMix64(0)
check("splitmix64 reference outputs",
      [generator.next() for _ in range(4)] ==
      [0xE220A8397B1DCDAF, 0x6E789E6AA1B965F4, 0x06C45D188009454F, 0xF88BB8A8724C81EC])

generator = mismatch.SplitMix64(7)
draws = [generator.normal() for _ in range(20000)]
mean = sum(draws) / len(draws)
sigma = math.sqrt(sum((draw - mean) ** 2 for draw in draws) / len(draws))
check("normal draws have mean 0", abs(mean) < 0.03, f"(mean {mean:.4f})")
check("normal draws have sigma 1", abs(sigma - 1) < 0.03, f"(sigma {sigma:.4f})")
check("seeds differ", mismatch.SplitMix64(1).normal() != mismatch.SplitMix64(2).normal())

# NETLIST COPIES
# Device order rx_amp then slicers; each shift is 25 mV/sqrt(nfin) times the next draw.
out, listing = os.path.join(scratch, "cells_seed3.spice"), os.path.join(scratch, "draws_seed3.txt")
status = mismatch.main([os.path.join(cases, "cells.spice"), "3", "2", out, listing])
check("copy written", status == 0)
text = open(out).read() if status == 0 else ""
generator = mismatch.SplitMix64(3)
expected = [25e-3 / 4 * generator.normal(), 25e-3 / 2 * generator.normal(),
            25e-3 * generator.normal(), 25e-3 * generator.normal()]
found = [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]
check("one shift a device", len(found) == 4, f"({len(found)} shifts)")
check("shifts scale with 1/sqrt(nfin) in netlist order",
      len(found) == 4 and all(abs(a - b) <= 1e-6 * abs(b) for a, b in zip(found, expected)), f"({found} against {expected})")
check("subcircuits renamed", ".subckt rx_amp_seed3 " in text and ".subckt slicer_seed3_0 " in text
      and ".subckt slicer_seed3_1 " in text and ".ends slicer_seed3_1" in text)
check("continued line joined", "Nload outn outn vdd vdd pmos_lvt l=21n nfin=4" in text)
check("capacitor kept without a shift", "Cwire outn vss {0.15f*wire*cfactor}" in text)
check("two slicers draw differently", len(found) == 4 and found[2] != found[3])

# BAD NETLISTS
bad = os.path.join(scratch, "bad.spice")
for name, case in (("device without nfin", "no_nfin.spice"), ("device already shifted", "has_shift.spice"),
                   ("netlist without slicer", "no_slicer.spice"), ("fractional fins", "fractional_fins.spice"),
                   ("instance inside a shifted cell", "nested.spice"), ("missing netlist", "absent.spice")):
    fails(name + " fails", mismatch.write_seed, os.path.join(cases, case), 1, 1, bad, bad + ".txt")
check("seed 0 refused", mismatch.main([os.path.join(cases, "cells.spice"), "0", "1", bad, bad + ".txt"]) != 0)
check("garbled seed refused", mismatch.main([os.path.join(cases, "cells.spice"), "x", "1", bad, bad + ".txt"]) != 0)


# RESIDUAL
def write_seed(folder, seed, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"final_seed{seed}.txt"), "w") as handle:
        handle.write(text)


folder = os.path.join(scratch, "seeds")
# Seed 1: both slicers low at their codes, every slicer high from 2.5 mV.
# Seed 2: slicer 1 railed at code 0 and high at vref, every slicer low below -6.25 mV.
# Seed 3: every slicer high at seed 2's 6.25 mV, a bound.
write_seed(folder, 1, "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1 exact\n")
write_seed(folder, 2, "final 2 0 31 0.6\nfinal 2 1 0 -0.6\nupper 2 3.0 1 exact\nlower 2 -6.25 1\n")
write_seed(folder, 3, "final 3 0 15 0.6\nfinal 3 1 17 0.6\nupper 3 6.25 1 bound\n")
rows = residual.measure([folder], 3, 2)
worst, rails = residual.summary(rows)
check("residual is the larger of upper and -lower", abs(rows[1][2] - 6.25) < 1e-9, f"({rows[1][2]})")
check("residual from -lower is exact", rows[1][4] and rows[0][4])
check("bound seed is not exact", not rows[2][4] and abs(rows[2][2] - 6.25) < 1e-9)
check("worst residual over seeds", abs(worst - 6.25) < 1e-9, f"({worst})")
check("rail hits at code 31 with q low and code 0 with q high", rails == 2, f"({rails})")
check("worst in the other order", residual.summary(list(reversed(rows)))[0] == worst)
check("worst of unequal seeds either way", residual.summary([(1, [], 7.0, 0, True), (2, [], 3.0, 0, True)])[0] == 7.0
      and residual.summary([(1, [], 3.0, 0, True), (2, [], 7.0, 0, True)])[0] == 7.0)
fails("worst that is only a bound fails", residual.summary, [(1, [], 3.0, 0, True), (2, [], 7.0, 0, False)])
fails("worst that is only a bound fails in the other order", residual.summary, [(1, [], 7.0, 0, False), (2, [], 3.0, 0, True)])
check("no rail hit at code 31 with q high", not residual.rail_hit(31, -0.6))
check("no rail hit at code 0 with q low", not residual.rail_hit(0, 0.6))
check("no rail hit inside the range", not residual.rail_hit(16, -0.6) and not residual.rail_hit(16, 0.6))
seed_file = os.path.join(folder, "final_seed2.txt")
check("next level from none is the seed's residual", residual.next_level("none", seed_file, 2, 2) == 6.25)
check("next level keeps a larger level", residual.next_level("7.5", seed_file, 2, 2) == 7.5)
check("next level takes a larger residual", residual.next_level("4", seed_file, 2, 2) == 6.25)
fails("garbled level fails", residual.next_level, "4x", seed_file, 2, 2)
fails("level of 0 fails", residual.next_level, "0", seed_file, 2, 2)

# BAD RESULTS
bad = os.path.join(scratch, "bad")
cases = {
    "missing seed fails": None,
    "threshold beyond range fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 64 0 exact\n",
    "missing upper line fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\n",
    "upper line without its kind fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1\n",
    "unknown kind fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1 near\n",
    "missing lower line fails": "final 1 0 15 0.6\nfinal 1 1 0 -0.6\nupper 1 2.5 1 exact\n",
    "missing slicer line fails": "final 1 0 15 0.6\nupper 1 2.5 1 exact\n",
    "code beyond 31 fails": "final 1 0 40 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1 exact\n",
    "non-number fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.x5 1 exact\n",
    "short line fails": "final 1 0 15 0.6\nfinal 1 1 17\nupper 1 2.5 1 exact\n",
    "wrong seed fails": "final 1 0 15 0.6\nfinal 3 1 17 0.6\nupper 1 2.5 1 exact\n",
    "unknown line fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1 exact\nnoise\n",
}
for name, text in cases.items():
    case_folder = os.path.join(bad, name.replace(" ", "_"))
    os.makedirs(case_folder, exist_ok=True)
    if text is not None:
        write_seed(case_folder, 1, text)
    fails(name, residual.measure, [case_folder], 1, 2)
check("command fails on a missing folder",
      subprocess.run([sys.executable, os.path.join(here, "residual.py"), "--seeds", "1", "--slicers", "2",
                      os.path.join(scratch, "absent")], capture_output=True).returncode != 0)

# CALIBRATION RULE
# A slicer model with known answers: slicer k is high (op - on < 0) when
# offset_k + (code_k - 16)*step + pad > 0 with cal high, and when pad > threshold_k with cal open.
class Slicers:
    def __init__(self, offsets, thresholds, step=3e-3):
        self.offsets, self.thresholds, self.step, self.calls = offsets, thresholds, step, []

    def __call__(self, codes, pad, cal_open, want="all"):
        self.calls.append((list(codes), pad, cal_open, want))
        if cal_open:
            return [-0.6 if pad > threshold else 0.6 for threshold in self.thresholds]
        return [-0.6 if offset + (code - 16) * self.step > 0 else 0.6 for offset, code in zip(self.offsets, codes)]


def full_search(offsets, step=3e-3):
    """offset_cal's five rounds as the rule states them, for comparison."""
    codes = [0] * len(offsets)
    for weight in (16, 8, 4, 2, 1):
        codes = [code + weight if offset + (code + weight - 16) * step <= 0 else code for offset, code in zip(offsets, codes)]
    return codes


# -10 mV needs code 19 (three steps of 3 mV), +20 mV code 9.
model = Slicers([-10e-3, 20e-3], [0, 0])
codes, decisions = search.calibrate(model, 2)
check("search finds the largest code with q low", codes == [19, 9], f"({codes})")
check("bit 3 taken from bit 4: four rounds and a check", len(model.calls) == 5 and model.calls[0][0] == [16] * 2
      and model.calls[1][0] == [20, 12], f"({[call[0] for call in model.calls]})")
check("check round at the final codes", model.calls[-1][0] == codes)
check("check round keeps q low inside the trim", decisions[0] > 0 and decisions[1] > 0, f"({decisions})")
model = Slicers([20e-3, -10e-3], [0, 0])
check("search in the other order", search.calibrate(model, 2)[0] == [9, 19])

# Beyond the trim it rails: -100 mV ends at 31 and +100 mV at 0, past the guess of bit 3, so
# bit 3 is decided and the lower bits searched again.
model = Slicers([-10e-3, 20e-3, -100e-3, 100e-3], [0] * 4)
codes, decisions = search.calibrate(model, 4)
check("search rails at 31 and 0", codes == [19, 9, 31, 0], f"({codes})")
check("rails take bit 3 and a second search", len(model.calls) == 9 and model.calls[4][0] == [24, 8, 24, 8],
      f"({[call[0] for call in model.calls]})")
check("check round keeps q high at code 0", decisions[3] < 0 and decisions[2] > 0, f"({decisions})")
# Thresholds at 23.5 and 8.5 codes end at the edge of their halves with the guess right:
# bit 3 is decided once and agrees.
model = Slicers([-22.5e-3, 22.5e-3], [0, 0])
codes, _ = search.calibrate(model, 2)
check("edge of the half checked once", codes == [23, 8] and len(model.calls) == 6, f"({codes}, {len(model.calls)} runs)")
# A threshold just past 8 codes from the middle, either side, needs bit 3 the other way.
for offsets in ([-25.5e-3, 25.5e-3], [25.5e-3, -25.5e-3], [-48e-3, 3e-3], [3e-3, 46e-3]):
    model = Slicers(offsets, [0, 0])
    codes, _ = search.calibrate(model, 2)
    check(f"codes as the full search for offsets {offsets}", codes == full_search(offsets), f"({codes} against {full_search(offsets)})")

# Every pair of offsets over the trim range and past it, in 1.3 mV steps, both orders
offsets = [step * 1.3e-3 for step in range(-40, 41)]
wrong = [(a, b) for a in offsets for b in offsets[::7]
         if search.calibrate(Slicers([a, b], [0, 0]), 2)[0] != full_search([a, b])]
check("codes as the full search over the trim range", not wrong, f"({wrong[:3]})")


def bounds(thresholds, check_round, level=None):
    model = Slicers([0] * len(thresholds), thresholds)
    result = search.residual_bounds(model, [16] * len(thresholds), check_round, level)
    return result, model


# Every slicer high from 2.2 mV: the first grid point above on 0.5 mV is 2.5 mV.
(upper, found, exact, lower, _), model = bounds([1.0e-3, 2.2e-3], [0.6, 0.6])
check("upper bound on the 0.5 mV grid", found == 1 and exact and abs(upper - 2.5) < 1e-9, f"({upper})")
check("upper search steps down from 4 mV", [call[1] for call in model.calls] == [4e-3, 3.5e-3, 3e-3, 2.5e-3, 2e-3]
      and all(call[3] == "high" for call in model.calls), f"({model.calls})")
check("no lower search when every slicer was low", lower is None)
(upper, found, exact, lower, _), model = bounds([2.2e-3, 1.0e-3], [0.6, 0.6])
check("upper bound in the other order", abs(upper - 2.5) < 1e-9, f"({upper})")
(upper, found, exact, _, _), model = bounds([5.7e-3, 1.0e-3], [0.6, 0.6])
check("upper search steps up from 4 mV", abs(upper - 6.0) < 1e-9 and len(model.calls) == 5, f"({upper}, {len(model.calls)} runs)")
(upper, found, exact, _, _), model = bounds([-2e-3, -1e-3], [0.6, 0.6])
check("upper bound at the grid's first point", abs(upper - 0.5) < 1e-9 and len(model.calls) == 8, f"({upper})")
# The lowest 0.5 mV grid point above the larger threshold, as the bisection gives it
levels = [step * 0.37e-3 for step in range(-5, 22)]
wrong = [(a, b) for a in levels for b in levels[::3]
         if abs(bounds([a, b], [0.6, 0.6])[0][0] - max(0.5, math.ceil(max(a, b) / 0.5e-3 + 1e-9) * 0.5)) > 1e-9]
check("upper bound as the bisection's from -1.9 to 7.8 mV", not wrong, f"({wrong[:3]})")
(upper, found, exact, _, _), model = bounds([20e-3], [0.6])
check("upper bound beyond 8 mV on the 0.4375 mV grid", found == 1 and abs(upper - 20.25) < 1e-9, f"({upper})")
(upper, found, _, _, _), model = bounds([70e-3], [0.6])
check("threshold beyond 64 mV is not found", found == 0)

# A level found on an earlier seed: one run there when every slicer is high, a bound; otherwise
# the search steps up from it and is exact.
(upper, found, exact, _, _), model = bounds([1.0e-3, 2.2e-3], [0.6, 0.6], 4.5)
check("seed inside the level keeps it as a bound", not exact and upper == 4.5 and len(model.calls) == 1, f"({upper}, {exact})")
(upper, found, exact, _, _), model = bounds([4.7e-3, 2.2e-3], [0.6, 0.6], 4.5)
check("seed above the level is searched", exact and abs(upper - 5.0) < 1e-9 and len(model.calls) == 2, f"({upper}, {exact})")
(upper, found, exact, _, _), model = bounds([2.2e-3, 5.2e-3], [0.6, 0.6], 4.5)
check("seed above the level in the other order", exact and abs(upper - 5.5) < 1e-9 and len(model.calls) == 3, f"({upper})")
(upper, found, exact, _, _), model = bounds([9e-3], [0.6], 4.5)
check("seed above the level beyond 8 mV", exact and abs(upper - 9.3125) < 1e-9, f"({upper})")

# Lower side: settled by one run at minus the upper bound when every slicer is low there,
# and otherwise the full search, which ends at the highest grid point below the lowest threshold.
(upper, found, exact, lower, lower_found), model = bounds([-1.2e-3, 2.2e-3], [0.6, -0.6])
check("lower side settled by one run", lower_found == 1 and abs(lower + 2.5) < 1e-9 and len(model.calls) == 6
      and model.calls[-1][1:] == (-2.5e-3, True, "low"), f"({lower}, {model.calls})")
(upper, found, exact, lower, lower_found), model = bounds([-3.2e-3, 2.2e-3], [0.6, -0.6])
check("lower side searched when it is the larger", lower_found == 1 and abs(lower + 3.5) < 1e-9 and len(model.calls) == 10,
      f"({lower}, {len(model.calls)} runs)")
(upper, found, exact, lower, lower_found), model = bounds([2.2e-3, -3.2e-3], [-0.6, 0.6])
check("lower side in the other order", abs(lower + 3.5) < 1e-9, f"({lower})")
(upper, found, exact, lower, lower_found), model = bounds([-20e-3, 2.2e-3], [0.6, -0.6])
check("lower side beyond 8 mV", lower_found == 1 and abs(lower + 20.25) < 1e-9, f"({lower})")
(upper, found, exact, lower, lower_found), model = bounds([-1.2e-3, 2.2e-3], [0.6, -0.6], 4.5)
check("lower side at minus the level", not exact and abs(lower + 4.5) < 1e-9 and len(model.calls) == 2, f"({lower})")

lines = search.seed_lines(Slicers([-10e-3, 20e-3], [-3.2e-3, 2.2e-3]), 5, 2)
check("seed lines in residual.py's form", lines[0] == "final 5 0 19 6.00000000e-01" and lines[-1] == "upper 5 2.5 1 exact", f"({lines})")
write_seed(os.path.join(scratch, "search"), 5, "\n".join(lines) + "\n")
check("search lines give the residual", abs(residual.read_seed(os.path.join(scratch, "search", "final_seed5.txt"), 5, 2)[1] - 2.5) < 1e-9)
lines = search.seed_lines(Slicers([-10e-3, 20e-3], [-3.2e-3, 2.2e-3]), 5, 2, 4.5)
check("seed lines with a bound", lines[-1] == "upper 5 4.5 1 bound", f"({lines})")

# NODESETS
nodes = search.read_nodes(os.path.join(inputs, "nodes.ic"))
levels = {line.split()[1]: float(line.split()[3]) for line in search.nodeset_lines(nodes, [5], 2e-3)}
check("nodeset keeps the other nodes", levels.get("v(xslicer0.xn)") == 0.699 and levels.get("v(vref)") == 0.35)
check("nodeset sets code 5 on the trim inputs", [levels[f"v(trim0_{bit})"] for bit in range(5)] == [0.7, 0, 0.7, 0, 0],
      f"({[levels[f'v(trim0_{bit})'] for bit in range(5)]})")
check("nodeset sets both trim inverters", [levels[f"v(xslicer0.trimb{bit})"] for bit in range(2)] == [0, 0.7]
      and [levels[f"v(xslicer0.trimbb{bit})"] for bit in range(2)] == [0.7, 0])
check("nodeset sets the pad above vdd/2", abs(levels["v(pad)"] - 0.352) < 1e-12 and abs(levels["v(padsource)"] - 0.352) < 1e-12)
fails("nodeset for a slicer the point lacks fails", search.nodeset_lines, nodes, [5, 5], 0.0)
fails("garbled operating point fails", search.read_nodes, os.path.join(inputs, "nodes_garbled.ic"))
fails("operating point without vdd fails", search.read_nodes, os.path.join(inputs, "nodes_no_vdd.ic"))
fails("missing operating point fails", search.read_nodes, os.path.join(inputs, "absent.ic"))

# DECISION RUNS
deck = search.decision_deck("circuit.spice", {False: nodes, True: nodes}, [1], 0.0, False, "1p")
check("deck sets code 1 and cal high", ".param trim0_0 = 1" in deck and ".param trim0_1 = 0" in deck and ".param calhigh = 1" in deck)
check("deck runs 75 ps with the given step from the clock's start", "tran 1p 75p 0 1p" in deck and ".param clockstart = 0\n" in deck)
check("early deck stops at the given time", "tran 1p 60p 0 1p" in search.decision_deck("c", {False: nodes, True: nodes}, [1], 0.0, False, "1p", "60p"))
check("early read kept when every slicer is latched", search.resolved([0.31, -0.6, 0.6]))
check("full run when the first slicer is not latched", not search.resolved([0.29, -0.6, 0.6]))
check("full run when the last slicer is not latched", not search.resolved([0.6, -0.6, -0.29]))
decisions, stepped = search.read_decisions(os.path.join(inputs, "decision_good.log"), 2)
check("decisions read in slicer order", decisions == [0.664, -0.5] and not stepped, f"({decisions})")
check("source stepping noticed", search.read_decisions(os.path.join(inputs, "decision_stepped.log"), 2)[1])
for name in ("missing", "garbled", "zero", "twice"):
    fails(f"{name} decision fails", search.read_decisions, os.path.join(inputs, f"decision_{name}.log"), 2)
fails("absent decision log fails", search.read_decisions, os.path.join(inputs, "absent.log"), 2)
check("stop time read", search.read_stop(os.path.join(inputs, "decision_good.log")) == 3.95673e-11)
for name in ("missing", "garbled", "twice"):
    fails(f"{name} stop time fails", search.read_stop, os.path.join(inputs, f"decision_stop_{name}.log"))

# START
start = search.read_start(os.path.join(inputs, "start.txt"), 1)
check("start read", start[0] == 1.7536e-11 and start[1] == {"xclock0.pre": 0.611823497235, "xclock0.mid": 0.312832548655,
                                                            "clock0": -0.00339408586395}, f"({start})")
for name in ("missing_node", "extra_node", "garbled", "late", "twice", "unknown_line"):
    fails(f"start with {name.replace('_', ' ')} fails", search.read_start, os.path.join(inputs, f"start_{name}.txt"), 1)
fails("absent start fails", search.read_start, os.path.join(inputs, "absent.txt"), 1)
fails("start for a slicer it lacks fails", search.read_start, os.path.join(inputs, "start.txt"), 2)
# The table's clocks pass 10 mV between 17.5 and 18.5 ps, in slicer 1 first.
t0, levels = search.start_from_data(os.path.join(inputs, "start.data"), 2)
check("start at the last point with every clock below 10 mV", t0 == 1.75e-11 and levels["clock1"] == 0.009 and levels["xclock0.mid"] == 0.31,
      f"({t0}, {levels})")
for name in ("high", "flat", "garbled", "heading"):
    fails(f"start table {name} fails", search.start_from_data, os.path.join(inputs, f"start_{name}.data"), 2)

deck = search.started_deck("circuit.spice", {False: nodes, True: nodes}, start, [5], 2e-3, True, "1p", "high")
check("started deck holds the buffers by .ic", ".ic v(clock0) = -0.00339408586395" in deck and ".ic v(xclock0.pre) = 0.611823497235" in deck)
check("started deck drops the held nodes' nodesets", ".nodeset v(clock0)" not in deck and ".nodeset v(xslicer0.xn)" in deck)
check("started deck starts the clock's edge at its level", f".param clockstart = {1.7536e-11 / 19e-12:.12g}" in deck, deck)
check("started deck reads by 75 ps of the edge", "tran 10p 1000p 0 1p" in deck and "set autostop" in deck
      and "0.3*time/5.6964e-11" in deck)
check("started deck sets code 5, the pad and cal open", ".param trim0_2 = 1" in deck and ".param padlevel = 0.002" in deck
      and ".param calhigh = 0" in deck)
check("started deck stops when decided", ".meas tran decided when par('max(max(abs(" in deck and "')=0.3" in deck)
check("stop when every slicer is latched", search.stop_expression(2, "all", 1.7e-11) ==
      "max(min(abs(v(xslicer0.op)-v(xslicer0.on)), abs(v(xslicer1.op)-v(xslicer1.on))), 0.3*time/5.75e-11)")
check("pad test above stops on a slicer latched low", "max(min(abs(" in search.stop_expression(2, "high", 1.7e-11)
      and ", max((v(xslicer0.op)-v(xslicer0.on)), (v(xslicer1.op)-v(xslicer1.on))))" in search.stop_expression(2, "high", 1.7e-11))
check("pad test below stops on a slicer latched high",
      ", -min((v(xslicer0.op)-v(xslicer0.on)), (v(xslicer1.op)-v(xslicer1.on))))" in search.stop_expression(2, "low", 1.7e-11))
fails("unknown run kind fails", search.stop_expression, 2, "either", 1.7e-11)

# WORKER
saved = {name: os.environ.pop(name, None) for name in ("header", "netlist")}
fails("circuit without $header fails", search.write_circuit, 1, "cells.spice", os.path.join(scratch, "circuit.spice"), 8)
os.environ.update({"header": "h.spice", "netlist": "n.spice"})
search.write_circuit(3, os.path.join(scratch, "cells_seed3.spice"), os.path.join(scratch, "circuit_seed3.spice"), 2)
circuit = open(os.path.join(scratch, "circuit_seed3.spice")).read()
check("worker's circuit has the started edge and the seed's cells",
      "Vclock clocksource 0 pwl(0 {vdd*clockstart} {19p*(1-clockstart)} {vdd})" in circuit
      and "Xslicer1 outp outn clock1 trim1_0" in circuit and "slicer_seed3_1" in circuit and ".include h.spice" in circuit)
for name, value in saved.items():
    if value is None:
        os.environ.pop(name, None)
    else:
        os.environ[name] = value

# COMMAND
for name, arguments in (("a garbled step", ["seed", "1", "8", "c", "h", "o", "s", "f", "1ns", "none"]),
                        ("a garbled level", ["seed", "1", "8", "c", "h", "o", "s", "f", "1p", "4x"]),
                        ("a level of 0", ["seed", "1", "8", "c", "h", "o", "s", "f", "1p", "0"]),
                        ("seed 0", ["seed", "0", "8", "c", "h", "o", "s", "f", "1p", "none"]),
                        ("an unknown mode", ["run", "1", "8", "c", "h", "o", "s", "f", "1p", "none"]),
                        ("a worker index at the count", ["worker", "2", "2", "32", "8", "h", "o", "s", "1p"]),
                        ("a garbled seed count", ["worker", "0", "2", "3x", "8", "h", "o", "s", "1p"]),
                        ("too few arguments", ["start", "8", "c", "h", "f"]),
                        ("a missing circuit", ["seed", "1", "8", os.path.join(scratch, "absent.spice"), "h", "o", "s", "f", "1p", "none"])):
    check(f"search refuses {name}", subprocess.run([sys.executable, os.path.join(here, "search.py")] + arguments,
                                                   capture_output=True).returncode != 0)

print(f"offset tests: {failures} failed")
sys.exit(1 if failures else 0)
