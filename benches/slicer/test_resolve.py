#!/usr/bin/env python3
# Usage: benches/slicer/test_resolve.py SCRATCH   (from the project root; prints pass: and fail: lines)
# Runs the slicer deck through signoff sim on stand-ins from tests/cases/slicer whose q follows
# the input's sign down an ideal line, so each decision's delay is known.
import os
import re
import subprocess
import sys

scratch = sys.argv[1]
os.makedirs(scratch, exist_ok=True)
failures = 0

# The deck's input sources cross zero 205 ps after each 250 ps cycle starts, and the pins
# follow through 150 ohm and 10 fF, 1.5 ps later at tt. q crosses one line delay after that.
INPUT_CROSSING = 206.5e-12
FAST, SLOW = 110e-12, 125e-12


def check(name, condition, detail=""):
    global failures
    if condition:
        print(f"pass: slicer deck {name}")
    else:
        failures += 1
        print(f"fail: slicer deck {name} {detail}")


def run(variant):
    result = subprocess.run(["signoff", "sim", "tests/cases/slicer/standin.toml", "slicer", "--corner", "tt",
                             "-D", f"variant={variant}", "--out", os.path.join(scratch, variant)],
                            capture_output=True, text=True)
    return result.stdout + result.stderr


NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


def figure(text, name):
    found = re.search(rf"\b{name}={NUMBER}(?![.0-9])", text)
    return float(found.group(1)) if found else None


def clock_edge(text):
    # signoff prints a measure printed more than once as its range; the first is decision 2's edge
    found = re.search(rf"\btck={NUMBER}", text)
    return float(found.group(1)) if found else None


for variant, slow_common in (("slow_low", "280"), ("slow_high", "460")):
    text = run(variant)
    edge = clock_edge(text)
    worst = figure(text, "resolve_ps")
    if edge is None or worst is None:
        check(f"{variant} prints resolve_ps", False, text.strip().splitlines()[-3:])
        continue
    expected_slow = (INPUT_CROSSING + SLOW - edge) * 1e12
    expected_fast = (INPUT_CROSSING + FAST - edge) * 1e12
    check(f"{variant} worst is the slow common mode", abs(worst - expected_slow) < 1.0,
          f"({worst:.2f} ps, expected {expected_slow:.2f})")
    slow = figure(text, f"resolve_ps_cm{slow_common}")
    check(f"{variant} slow common mode alone", slow is not None and abs(slow - expected_slow) < 1.0, f"({slow})")
    fast = figure(text, "resolve_ps_cm370")
    check(f"{variant} fast common mode", fast is not None and abs(fast - expected_fast) < 1.0,
          f"({fast}, expected {expected_fast:.2f})")
    check(f"{variant} no missed decision", figure(text, "missed_decisions") == 0)

for variant in ("inverted", "stuck"):
    text = run(variant)
    check(f"{variant} q prints no resolve_ps", figure(text, "resolve_ps") is None, text.strip().splitlines()[-2:])

print(f"slicer deck tests: {failures} failed")
sys.exit(1 if failures else 0)
