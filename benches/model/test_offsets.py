#!/usr/bin/env python3
# Usage: test_offsets.py   (the threshold search of benches/model/offsets.py on a slicer model)
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import offsets  # noqa: E402

failures = 0


def check(name, good, detail=""):
    global failures
    print(f"{'pass' if good else 'fail'}: offsets: {name}{'' if good or not detail else ': ' + detail}")
    failures += not good


# SLICER MODEL
# Slicer k sees gain * pad, or cal_mv with cal high; its threshold at code c is
# 3 (16 - c) mV plus its offset. A decision is threshold less input: positive is q low.
class Slicers:
    def __init__(self, offsets_mv, gain=0.94, cal_mv=0.8):
        self.offsets_mv, self.gain, self.cal_mv = offsets_mv, gain, cal_mv
        self.runs = 0

    def threshold(self, k, code):
        return 3.0 * (16 - code) + self.offsets_mv[k]

    def __call__(self, codes, pad, cal_open):
        self.runs += 1
        level = self.gain * pad * 1e3 if cal_open else self.cal_mv
        return [(self.threshold(k, code) - level) * 1e-3 or 1e-9 for k, code in enumerate(codes)]


def expected_code(slicers, k):
    # offset_cal keeps a bit while q stays low, so it ends at the highest code with q low at cal
    code = 0
    for weight in (16, 8, 4, 2, 1):
        if slicers.threshold(k, code + weight) > slicers.cal_mv:
            code += weight
    return code


def run_case(name, offsets_mv):
    slicers = Slicers(offsets_mv)
    codes, brackets, conflicts = offsets.thresholds(slicers, len(offsets_mv))
    good = True
    detail = ""
    for k in range(len(offsets_mv)):
        want_code = expected_code(slicers, k)
        want_pad = slicers.threshold(k, want_code) / slicers.gain
        low, high = brackets[k]
        middle = (low + high) / 2
        if codes[k] != want_code or not low < want_pad <= high or high - low > offsets.RESOLUTION_MV + 1e-9 \
                or abs(middle - want_pad) > 0.25 + 1e-9:
            good = False
            detail += f" slicer {k}: code {codes[k]} (want {want_code}), bracket {low:g}..{high:g} (want {want_pad:.3f})"
    check(f"{name}: codes and pad thresholds within 0.25 mV", good, detail)
    check(f"{name}: no conflicts", conflicts == 0, f"{conflicts}")
    return slicers.runs, codes, brackets


# Offsets up to 30 mV each way, some thresholds below vref at their code (cal_mv of 0.8 mV)
spread = [-10.0, 7.3, 0.2, 25.0, -30.0, 1.1, -1.1, 4.4]
runs, codes, brackets = run_case("spread offsets", spread)
check("spread offsets: at most 26 decisions", runs <= 26, f"{runs}")
check("spread offsets: the codes move", min(codes) < 14 and max(codes) > 18, f"{codes}")
# A worst taken the other way round gives the same answers slicer by slicer
reversed_runs, reversed_codes, reversed_brackets = run_case("reversed order", spread[::-1])
check("reversed order: same codes and brackets, reversed",
      reversed_codes == codes[::-1] and reversed_brackets == brackets[::-1], f"{reversed_codes} {reversed_brackets}")

# Known answer: offset 0 ends at code 15 (threshold 3 mV), turning at 3 / 0.94 = 3.19 mV
slicers = Slicers([0.0] * 8)
codes, brackets, _ = offsets.thresholds(slicers, 8)
check("no offset: code 15 and 3.19 mV", codes == [15] * 8 and all(low < 3.1915 <= high for low, high in brackets),
      f"{codes} {brackets}")
table = offsets.table_text(codes, brackets).splitlines()
check("table: header and eight rows", table[0] == "# slicer trim pad_mv" and len(table) == 9, f"{table[:2]}")
check("table: a row", table[1].split()[:2] == ["0", "15"] and abs(float(table[1].split()[2]) - 3.1915) <= 0.25,
      table[1])

# A slicer that never turns within 64 mV of the pad fails the search
try:
    offsets.thresholds(Slicers([0.0] * 7 + [160.0]), 8)
    check("offset beyond the reach: refused", False, "accepted")
except offsets.OffsetError as error:
    check("offset beyond the reach: refused", "slicer 7" in str(error), str(error))

print(f"offsets: {failures} failed")
sys.exit(1 if failures else 0)
