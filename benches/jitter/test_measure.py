#!/usr/bin/env python3
# Usage: benches/jitter/test_measure.py CASES SCRATCH   (prints pass: and fail: lines)
import math
import os
import subprocess
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
sys.dont_write_bytecode = True  # keep the source tree free of __pycache__
import measure  # noqa: E402

cases = sys.argv[1]
scratch = sys.argv[2]
os.makedirs(scratch, exist_ok=True)
failures = 0


def check(name, condition, detail=""):
    global failures
    if condition:
        print(f"pass: jitter measure {name}")
    else:
        failures += 1
        print(f"fail: jitter measure {name} {detail}")


def near(name, value, expected, tolerance):
    check(name, abs(value - expected) <= tolerance, f"got {value}, want {expected} +- {tolerance}")


def fails(name, function, *arguments):
    try:
        function(*arguments)
    except measure.MeasureError:
        check(name, True)
        return
    check(name, False, "accepted")


def write(name, text):
    path = os.path.join(scratch, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# SLOPES
# A 4 GHz sine of 0.3 V amplitude: 2 pi f A = 7.540 mV/ps at every crossing
frequency = 4e9
amplitude = 0.3
times = [k * 0.25e-12 for k in range(int(1.5e-9 / 0.25e-12) + 1)]
sine = [amplitude * math.sin(2 * math.pi * frequency * t) for t in times]
expected = 2 * math.pi * frequency * amplitude * 1e-12
rise, fall, least, rises, falls = measure.edge_slopes(times, sine, 0.0, 0.2e-9, 1.4e-9)
near("sine: rising slope", rise, expected, 1e-4 * expected)
near("sine: falling slope", fall, expected, 1e-4 * expected)
check("sine: crossings counted", rises == 5 and falls == 5, f"got {rises} and {falls}")

# Known answer: 10.36 mV rms over 7.540 mV/ps is 1.374 ps; a factor 2 in either must show
near("sine: jitter", measure.jitter_ps(10.36e-3, least), 10.36e-3 / expected, 1e-3)
check("sine: twice the noise is twice the jitter",
      abs(measure.jitter_ps(20.72e-3, least) - 2 * measure.jitter_ps(10.36e-3, least)) < 1e-9)
double = [2 * value for value in sine]
check("sine: twice the amplitude halves the jitter",
      abs(measure.jitter_ps(10.36e-3, measure.edge_slopes(times, double, 0.0, 0.2e-9, 1.4e-9)[2])
          - 0.5 * measure.jitter_ps(10.36e-3, least)) < 1e-6)


# Unequal edges: a rise of 60 ps and a fall of 20 ps between +-0.3 V; the worse edge is the rise,
# and the same wave with its edges swapped picks the fall
def trapezoid(rise_ps, fall_ps, period_ps=250.0):
    values = []
    for t in times:
        phase = (t * 1e12) % period_ps
        if phase < rise_ps:
            values.append(-0.3 + 0.6 * phase / rise_ps)
        elif phase < period_ps / 2:
            values.append(0.3)
        elif phase < period_ps / 2 + fall_ps:
            values.append(0.3 - 0.6 * (phase - period_ps / 2) / fall_ps)
        else:
            values.append(-0.3)
    return values


slow_rise = measure.edge_slopes(times, trapezoid(60.0, 20.0), 0.0, 0.2e-9, 1.4e-9)
slow_fall = measure.edge_slopes(times, trapezoid(20.0, 60.0), 0.0, 0.2e-9, 1.4e-9)
near("trapezoid: rise of 60 ps is 10 mV/ps", slow_rise[0], 0.010, 1e-6)
near("trapezoid: fall of 20 ps is 30 mV/ps", slow_rise[1], 0.030, 1e-6)
near("trapezoid: the slower rise is the worse edge", slow_rise[2], 0.010, 1e-6)
near("trapezoid, edges swapped: rise 30 mV/ps", slow_fall[0], 0.030, 1e-6)
near("trapezoid, edges swapped: the slower fall is the worse edge", slow_fall[2], 0.010, 1e-6)

# A threshold off the centre moves the crossing instants, not a linear edge's slope
near("trapezoid: slope at a threshold of 0.1 V", measure.edge_slopes(times, trapezoid(60.0, 20.0), 0.1, 0.2e-9, 1.4e-9)[2],
     0.010, 1e-6)
fails("a window with one crossing of each kind", measure.edge_slopes, times, sine, 0.0, 0.2e-9, 0.45e-9)
fails("a wave that never crosses", measure.edge_slopes, times, [0.1] * len(times), 0.0, 0.2e-9, 1.4e-9)
fails("an empty window", measure.edge_slopes, times, sine, 0.0, 1.0e-9, 1.0e-9)

# Level of one column at the crossings of another: the common mode of a pair at its crossing
common = [0.45 + 0.02 * math.cos(2 * math.pi * frequency * t) ** 2 for t in times]
near("level: common mode at the crossings", measure.level_at_crossings(times, sine, 0.0, common, 0.2e-9, 1.4e-9)[0],
     0.47, 1e-5)

# NOISE OUTPUT OF NGSPICE
noise = os.path.join(cases, "noise_good.txt")
own, total = measure.own_noise(noise, ["xdut"])
near("noise: own devices only", own, math.sqrt(3e-3 ** 2 + 4e-3 ** 2 + 1e-3 ** 2), 1e-9)
near("noise: total of every device", total, math.sqrt(3e-3 ** 2 + 4e-3 ** 2 + 1e-3 ** 2 + 2e-3 ** 2 + 2e-3 ** 2 + 1e-3 ** 2), 1e-9)
own_load, _ = measure.own_noise(noise, ["xload"])
near("noise: the load's devices alone", own_load, 2e-3, 1e-9)
both, _ = measure.own_noise(noise, ["xdut", "xload"])
near("noise: two instances add", both, math.sqrt(own ** 2 + own_load ** 2), 1e-9)
fails("noise: no device inside the instance", measure.own_noise, noise, ["xnone"])
fails("noise: a missing file", measure.own_noise, os.path.join(scratch, "no_such.txt"), ["xdut"])
fails("noise: no onoise_total", measure.own_noise, os.path.join(cases, "noise_no_total.txt"), ["xdut"])
fails("noise: a garbled number", measure.own_noise, os.path.join(cases, "noise_garbled.txt"), ["xdut"])
fails("noise: devices that do not add to the total", measure.own_noise, os.path.join(cases, "noise_short.txt"),
      ["xdut"])
fails("noise: an unparsed line", measure.own_noise, os.path.join(cases, "noise_unparsed.txt"), ["xdut"])
fails("noise: an empty file", measure.own_noise, write("empty.txt", ""), ["xdut"])

# SUM AND WORST
near("sum: 0.3 and 0.4 ps make 0.5", measure.root_sum_square([0.3, 0.4]), 0.5, 1e-12)
near("sum: the other order", measure.root_sum_square([0.4, 0.3]), 0.5, 1e-12)
near("sum: unequal blocks", measure.root_sum_square([0.7, 0.08, 0.3, 0.07]), math.sqrt(0.49 + 0.0064 + 0.09 + 0.0049), 1e-12)
fails("sum: nothing", measure.root_sum_square, [])
fails("sum: not a number", measure.root_sum_square, [0.3, float("nan")])
check("worst: the larger first", measure.worst([("a", 0.71), ("b", 0.64)]) == ("a", 0.71))
check("worst: the larger second", measure.worst([("a", 0.64), ("b", 0.71)]) == ("b", 0.71))
fails("jitter: a zero slope", measure.jitter_ps, 1e-3, 0.0)
fails("jitter: a negative slope", measure.jitter_ps, 1e-3, -0.01)


# COMMANDS
def command(*arguments):
    result = subprocess.run([sys.executable, "-B", os.path.join(here, "measure.py")] + list(arguments),
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


blocks = write("blocks.figures", "jitter_tx_div2_ps = 0.1\njitter_pi_ps = 0.6\njitter_c2c_ps = 0.3\n")
status, output, _ = command("total", blocks, "tx_div2", "pi", "c2c")
check("total: root sum of squares and pi's fraction",
      status == 0 and "jitter_rms_ps = 0.678233" in output and "jitter_pi_fraction = 0.884652" in output, output)
status, _, error = command("total", blocks, "tx_div2", "pi", "div2")
check("total: a block without a figure fails", status != 0 and "no figure jitter_div2_ps" in error, error)
garbled = write("garbled.figures", "jitter_pi_ps = 0.6ps\n")
status, _, error = command("total", garbled, "pi")
check("total: a garbled figure fails", status != 0 and "not a number" in error, error)
status, _, error = command("crossings", write("short.data", "time clkrx\n0 0.1\n1e-12 0.2 0.3\n"),
                           "clkrx", "0", "0", "1e-9", "clkrx")
check("crossings: a short row fails", status != 0 and "fields" in error, error)
status, _, error = command("crossings", write("columns.data", "time other\n0 0.1\n1e-12 0.2\n"),
                           "clkrx", "0", "0", "1e-9", "clkrx")
check("crossings: a missing column fails", status != 0 and "no column clkrx" in error, error)
status, _, error = command("noise", os.path.join(cases, "noise_garbled.txt"), "pi", "xdut")
check("noise command: garbled output fails", status != 0 and "jitter measure:" in error, error)

sys.exit(1 if failures else 0)
