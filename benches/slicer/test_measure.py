#!/usr/bin/env python3
# Usage: benches/slicer/test_measure.py SCRATCH   (prints pass: and fail: lines)
import math
import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.dont_write_bytecode = True  # keep the source tree free of __pycache__
import measure  # noqa: E402

scratch = sys.argv[1]
os.makedirs(scratch, exist_ok=True)
failures = 0


def check(name, condition, detail=""):
    global failures
    if condition:
        print(f"pass: slicer measure {name}")
    else:
        failures += 1
        print(f"fail: slicer measure {name} {detail}")


def fails(name, function, *arguments):
    try:
        function(*arguments)
    except measure.MeasureError:
        check(name, True)
        return
    check(name, False, "(no error raised)")


def path(name):
    return os.path.join(scratch, name)


# STEP FIT
# The input ramps by `swing` over 1 ps from 100 ps; the output is that ramp delayed by
# `delay` through one pole `pole`, times `gain`, integrated in 0.01 ps steps.
def write_step(name, delay, pole, gain, swing, settle=True):
    step = 0.01e-12
    output = 0.0
    with open(path(name), "w") as handle:
        handle.write(" time v(pad) v(vref) v(outp) v(outn)\n")
        for index in range(int(300e-12 / step)):
            time = index * step
            ramp = min(max((time - 100e-12) / 1e-12, 0.0), 1.0)
            delayed = min(max((time - 100e-12 - delay) / 1e-12, 0.0), 1.0)
            target = gain * swing * (delayed - 0.5)
            output += (target - output) * step / pole if settle else 0.0
            if index == 0:
                output = target
            if index % 20 == 0:
                handle.write(f"{time:.6e} {0.35 + swing * (ramp - 0.5):.9e} 0.35 "
                             f"{0.37 + output / 2:.9e} {0.37 - output / 2:.9e}\n")


write_step("rise.txt", 3e-12, 8e-12, 0.9, 20e-3)
figures = measure.step_fit(path("rise.txt"), 100e-12)
check("delay of a known step", abs(figures["delay_ps"] - 3.0) < 0.3, f"({figures['delay_ps']:.2f} ps, expected 3)")
check("pole of a known step", abs(figures["pole_ps"] - 8) < 0.3, f"({figures['pole_ps']:.2f} ps, expected 8)")
check("small-step gain", abs(figures["gain_small"] - 0.9) < 0.01, f"({figures['gain_small']:.3f})")
write_step("fall.txt", 3e-12, 4e-12, 0.9, -20e-3)
figures = measure.step_fit(path("fall.txt"), 100e-12)
check("falling step", abs(figures["delay_ps"] - 3.0) < 0.3 and abs(figures["pole_ps"] - 4) < 0.3,
      f"({figures['delay_ps']:.2f}, {figures['pole_ps']:.2f} ps)")
write_step("inverted.txt", 3e-12, 8e-12, -0.9, 20e-3)
figures = measure.step_fit(path("inverted.txt"), 100e-12)
check("inverting output keeps its timing", abs(figures["pole_ps"] - 8) < 0.3 and figures["gain_small"] < 0)
write_step("slow.txt", 3e-12, 80e-12, 0.9, 20e-3)
fails("unsettled output fails", measure.step_fit, path("slow.txt"), 100e-12)
write_step("flat.txt", 3e-12, 8e-12, 0.9, 20e-3, settle=False)
fails("output that never steps fails", measure.step_fit, path("flat.txt"), 100e-12)
fails("step before the window fails", measure.step_fit, path("rise.txt"), 0.0)
fails("missing file fails", measure.step_fit, path("absent.txt"), 100e-12)
lines = open(path("rise.txt")).read().splitlines()
open(path("no_column.txt"), "w").write("\n".join([lines[0].replace("v(outn)", "v(out)")] + lines[1:]) + "\n")
fails("missing column fails", measure.step_fit, path("no_column.txt"), 100e-12)
open(path("garbled.txt"), "w").write("\n".join(lines[:500] + [lines[500].replace("e", "q", 1)] + lines[501:]) + "\n")
fails("garbled number fails", measure.step_fit, path("garbled.txt"), 100e-12)
open(path("short.txt"), "w").write("\n".join(lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:]) + "\n")
fails("short row fails", measure.step_fit, path("short.txt"), 100e-12)


# AMPLIFIER TABLE
# out = 0.9 * (pad - vref) + 2 mV, limited to +-0.2 V
def write_sweep(name, first, last):
    with open(path(name), "w") as handle:
        handle.write(" v-sweep v(pad) v(vref) v(outp) v(outn)\n")
        for index in range(71):
            pad = first + (last - first) * index / 70
            out = max(min(0.9 * (pad - 0.35) + 2e-3, 0.2), -0.2)
            handle.write(f"{pad:.6e} {pad:.9e} 0.35 {0.37 + out / 2:.9e} {0.37 - out / 2:.9e}\n")


write_sweep("sweep.txt", 0.0, 0.7)
figures = measure.amp_table(path("sweep.txt"), path("amp.table"))
check("gain at vref", abs(figures["gain"] - 0.9) < 1e-6, f"({figures['gain']})")
check("output at vref", abs(figures["out_at_vref_mv"] - 2.0) < 1e-6, f"({figures['out_at_vref_mv']})")
check("vref in mV", abs(figures["vref_mv"] - 350) < 1e-6)
rows = measure.read_table(path("amp.table"), ["in_mv", "out_mv"])
check("table rows in mV", len(rows) == 71 and abs(rows[0][0] + 350) < 1e-3 and abs(rows[0][1] + 200) < 1e-3)
write_sweep("half.txt", 0.0, 0.3)
fails("sweep that misses vref fails", measure.amp_table, path("half.txt"), path("amp_half.table"))
fails("table with other columns fails", measure.read_table, path("amp.table"), ["in_mv", "out_v"])


# TRIM
def write_brackets(name, entries):
    with open(path(name), "w") as handle:
        for code, low, high, start_low, start_high in entries:
            handle.write(f"bracket {code} {low} {high} {start_low} {start_high}\n")


# A trim of -3 mV a code about +1 mV, measured to 0.25 mV
def shift(code):
    return 1.0 - 3.0 * (code - 16)


weights = [(code, shift(code) - 0.125, shift(code) + 0.125, -64, 64) for code in measure.WEIGHT_CODES]
write_brackets("weights.brackets", weights)
predicted = measure.trim_predict(path("weights.brackets"), 2e-3)
middles = {int(line.split()[0]): (float(line.split()[1]) + float(line.split()[2])) / 2 * 1e3 for line in predicted}
check("prediction for the other 25 codes", len(predicted) == 25 and all(abs(middles[code] - shift(code)) < 1e-6
                                                                       for code in middles))
rest = [(code, shift(code) - 0.125, shift(code) + 0.125, shift(code) - 2, shift(code) + 2) for code in middles]
write_brackets("rest.brackets", rest)
figures = measure.trim_table([path("weights.brackets"), path("rest.brackets")], path("slicer.table"), )
check("trim step", abs(figures["trim_step_mv"] - 3.0) < 1e-9, f"({figures['trim_step_mv']})")
check("trim ends", abs(figures["trim_high_mv"] - 49) < 1e-9 and abs(figures["trim_low_mv"] + 44) < 1e-9)
check("monotonic trim", figures["trim_nonmonotonic_steps"] == 0)
measure.trim_check(path("slicer.table"))
check("table reads back", True)
write_brackets("edge.brackets", [(3, 47.625, 47.875, 47.625, 51.625)])
fails("result at the bracket edge fails", measure.read_brackets, path("edge.brackets"))
write_brackets("twice.brackets", weights + [weights[0]])
fails("code twice fails", measure.read_brackets, path("twice.brackets"))
write_brackets("short.brackets", rest[:-1])
fails("missing code fails", measure.trim_table, [path("weights.brackets"), path("short.brackets")], path("bad.table"))
fails("overlapping files fail", measure.trim_table, [path("weights.brackets"), path("weights.brackets")], path("bad.table"))
open(path("garbled.brackets"), "w").write("bracket 3 47.7 4x.8 40 50\n")
fails("garbled bracket fails", measure.read_brackets, path("garbled.brackets"))
open(path("wrong.table"), "w").write("# trim shift_mv\n" + "".join(f"{code} 1.0\n" for code in range(31)))
fails("table without code 31 fails", measure.trim_check, path("wrong.table"))

# TABLE MAKERS WITHOUT THEIR INPUTS
import subprocess  # noqa: E402

root = os.path.dirname(os.path.dirname(here))
clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
for maker in ("amp", "slicer"):
    result = subprocess.run([os.path.join(root, "benches", "tables", maker), path(f"maker_{maker}")],
                            cwd=root, env=clean, capture_output=True, text=True)
    check(f"tables/{maker} fails without SIGNOFF_HEADER",
          result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr, result.stderr.strip())
    missing = dict(clean, SIGNOFF_HEADER=path("absent.spice"), SIGNOFF_NETLIST=path("absent.spice"))
    result = subprocess.run([os.path.join(root, "benches", "tables", maker), path(f"maker_{maker}")],
                            cwd=root, env=missing, capture_output=True, text=True)
    check(f"tables/{maker} fails on a missing header", result.returncode != 0 and "missing" in result.stderr,
          result.stderr.strip())
result = subprocess.run([os.path.join(root, "benches", "offset", "offset")], cwd=root,
                        env=dict(clean, SIGNOFF_HEADER=path("rise.txt"), SIGNOFF_NETLIST=path("rise.txt"),
                                 SIGNOFF_DIR=path("offset_run")), capture_output=True, text=True)
check("offset fails on a netlist without its cells", result.returncode != 0 and "no subcircuit" in result.stderr,
      result.stderr.strip())

cells = os.path.join(root, "tests", "cases", "offset", "cells.spice")
for workers in ("0", "two"):
    result = subprocess.run([os.path.join(root, "benches", "offset", "offset")], cwd=root,
                            env=dict(clean, SIGNOFF_HEADER=cells, SIGNOFF_NETLIST=cells, SIGNOFF_DIR=path("offset_run"),
                                     OFFSET_WORKERS=workers), capture_output=True, text=True)
    check(f"offset refuses OFFSET_WORKERS={workers}", result.returncode != 0 and "OFFSET_WORKERS" in result.stderr,
          result.stderr.strip())

print(f"slicer measure tests: {failures} failed")
sys.exit(1 if failures else 0)
