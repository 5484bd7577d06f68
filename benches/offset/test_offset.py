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
write_seed(folder, 1, "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1\n")
write_seed(folder, 2, "final 2 0 31 0.6\nfinal 2 1 0 -0.6\nupper 2 3.0 1\nlower 2 -6.25 1\n")
rows = residual.measure([folder], 2, 2)
worst, rails = residual.summary(rows)
check("residual is the larger of upper and -lower", abs(rows[1][2] - 6.25) < 1e-9, f"({rows[1][2]})")
check("worst residual over seeds", abs(worst - 6.25) < 1e-9, f"({worst})")
check("rail hits at code 31 with q low and code 0 with q high", rails == 2, f"({rails})")
check("worst in the other order", residual.summary(list(reversed(rows)))[0] == worst)
check("worst of unequal seeds either way", residual.summary([(1, [], 7.0, 0), (2, [], 3.0, 0)])[0] == 7.0
      and residual.summary([(1, [], 3.0, 0), (2, [], 7.0, 0)])[0] == 7.0)
check("no rail hit at code 31 with q high", not residual.rail_hit(31, -0.6))
check("no rail hit at code 0 with q low", not residual.rail_hit(0, 0.6))
check("no rail hit inside the range", not residual.rail_hit(16, -0.6) and not residual.rail_hit(16, 0.6))

# BAD RESULTS
bad = os.path.join(scratch, "bad")
cases = {
    "missing seed fails": None,
    "threshold beyond range fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 64 0\n",
    "missing upper line fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\n",
    "missing lower line fails": "final 1 0 15 0.6\nfinal 1 1 0 -0.6\nupper 1 2.5 1\n",
    "missing slicer line fails": "final 1 0 15 0.6\nupper 1 2.5 1\n",
    "code beyond 31 fails": "final 1 0 40 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1\n",
    "non-number fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.x5 1\n",
    "short line fails": "final 1 0 15 0.6\nfinal 1 1 17\nupper 1 2.5 1\n",
    "wrong seed fails": "final 1 0 15 0.6\nfinal 3 1 17 0.6\nupper 1 2.5 1\n",
    "unknown line fails": "final 1 0 15 0.6\nfinal 1 1 17 0.6\nupper 1 2.5 1\nnoise\n",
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

    def __call__(self, codes, pad, cal_open):
        self.calls.append((list(codes), pad, cal_open))
        if cal_open:
            return [-0.6 if pad > threshold else 0.6 for threshold in self.thresholds]
        return [-0.6 if offset + (code - 16) * self.step > 0 else 0.6 for offset, code in zip(self.offsets, codes)]


# -10 mV needs code 19 (three steps of 3 mV), +20 mV code 9; beyond the trim it rails.
model = Slicers([-10e-3, 20e-3, -100e-3, 100e-3], [0, 0, 0, 0])
codes, decisions = search.calibrate(model, 4)
check("search finds the largest code with q low", codes[:2] == [19, 9], f"({codes})")
check("search rails at 31 and 0", codes[2:] == [31, 0], f"({codes})")
check("search takes five rounds and a check", len(model.calls) == 6 and model.calls[0][0] == [16] * 4)
check("check round at the final codes", model.calls[-1][0] == codes)
check("check round keeps q low inside the trim and q high at code 0",
      decisions[0] > 0 and decisions[1] > 0 and decisions[3] < 0, f"({decisions})")
model = Slicers([20e-3, -10e-3], [0, 0])
check("search in the other order", search.calibrate(model, 2)[0] == [9, 19])


def bounds(thresholds, check_round):
    model = Slicers([0] * len(thresholds), thresholds)
    result = search.residual_bounds(model, [16] * len(thresholds), check_round)
    return result, len(model.calls)


# Every slicer high from 2.2 mV: the first grid point above on 0.5 mV is 2.5 mV.
(upper, found, lower, _), runs = bounds([1.0e-3, 2.2e-3], [0.6, 0.6])
check("upper bound on the 0.5 mV grid", found == 1 and abs(upper - 2.5) < 1e-9, f"({upper})")
check("no lower search when every slicer was low", lower is None and runs == 4, f"({lower}, {runs} runs)")
(upper, found, lower, _), runs = bounds([2.2e-3, 1.0e-3], [0.6, 0.6])
check("upper bound in the other order", abs(upper - 2.5) < 1e-9, f"({upper})")
(upper, found, _, _), runs = bounds([20e-3], [0.6])
check("upper bound beyond 8 mV on the 0.4375 mV grid", found == 1 and abs(upper - 20.25) < 1e-9, f"({upper})")
(upper, found, _, _), runs = bounds([70e-3], [0.6])
check("threshold beyond 64 mV is not found", found == 0)

# Lower side: settled by one run at minus the upper bound when every slicer is low there,
# and otherwise the full search, which ends at the highest grid point below the lowest threshold.
(upper, found, lower, lower_found), runs = bounds([-1.2e-3, 2.2e-3], [0.6, -0.6])
check("lower side settled by one run", lower_found == 1 and abs(lower + 2.5) < 1e-9 and runs == 5,
      f"({lower}, {runs} runs)")
(upper, found, lower, lower_found), runs = bounds([-3.2e-3, 2.2e-3], [0.6, -0.6])
check("lower side searched when it is the larger", lower_found == 1 and abs(lower + 3.5) < 1e-9 and runs == 9,
      f"({lower}, {runs} runs)")
(upper, found, lower, lower_found), runs = bounds([2.2e-3, -3.2e-3], [-0.6, 0.6])
check("lower side in the other order", abs(lower + 3.5) < 1e-9, f"({lower})")
(upper, found, lower, lower_found), runs = bounds([-20e-3, 2.2e-3], [0.6, -0.6])
check("lower side beyond 8 mV", lower_found == 1 and abs(lower + 20.25) < 1e-9, f"({lower})")

lines = search.seed_lines(Slicers([-10e-3, 20e-3], [-3.2e-3, 2.2e-3]), 5, 2)
check("seed lines in residual.py's form", lines[0] == "final 5 0 19 6.00000000e-01" and lines[-1] == "upper 5 2.5 1", f"({lines})")
write_seed(os.path.join(scratch, "search"), 5, "\n".join(lines) + "\n")
check("search lines give the residual", abs(residual.read_seed(os.path.join(scratch, "search", "final_seed5.txt"), 5, 2)[1] - 2.5) < 1e-9)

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
check("deck runs 75 ps with the given step", "tran 1p 75p 0 1p" in deck)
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
check("search refuses a garbled step", subprocess.run([sys.executable, os.path.join(here, "search.py"), "1", "8", "c", "h", "o", "f", "1ns"],
                                                       capture_output=True).returncode != 0)

print(f"offset tests: {failures} failed")
sys.exit(1 if failures else 0)
