#!/usr/bin/env python3
import argparse
import sys

WORD_PERIOD = 500e-12
SAMPLE_BEFORE_EDGE = 20e-12   # setup of the logic flip-flop that takes the word
CK1_AFTER_CK2 = 150e-12
MIN_WORDS = 5                 # words a start must compare: from the first whole word to the reads after the moves


def fail(message):
    """A check that cannot run exits 2; a word mismatch exits 1."""
    print(f"check_words.py: {message}", file=sys.stderr)
    sys.exit(2)


def read_waves(path):
    times, columns = [], []
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if len(header) != 19 or header[1] != "v(ck2)" or header[2] != "v(ck1)":
                fail(f"{path}: expected time, v(ck2), v(ck1), v(q0)..v(q15) in the header")
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if len(fields) != 19:
                    fail(f"{path}:{number}: {len(fields)} columns, expected 19")
                values = [float(field) for field in fields]
                times.append(values[0])
                columns.append(values[1:])
    except OSError as error:
        fail(str(error))
    except ValueError as error:
        fail(f"{path}: {error}")
    if len(times) < 1000:
        fail(f"{path}: only {len(times)} rows")
    return times, columns


def read_bits(path):
    """data and edge bit strings and one 'start N theta T phase P from S to S' line per start."""
    fields, starts = {}, []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if not words:
                    continue
                if words[0] == "start":
                    if len(words) != 10 or words[2::2] != ["theta", "phase", "from", "to"]:
                        fail(f"{path}:{number}: expected 'start N theta T phase P from S to S'")
                    try:
                        start = dict(number=int(words[1]), theta=int(words[3]), phase=int(words[5]),
                                     begin=float(words[7]), end=float(words[9]))
                    except ValueError:
                        fail(f"{path}:{number}: garbled start line")
                    if not start["begin"] < start["end"]:
                        fail(f"{path}:{number}: the compare window ends before it begins")
                    starts.append(start)
                elif len(words) == 2:
                    fields[words[0]] = words[1]
                else:
                    fail(f"{path}:{number}: unreadable line")
    except OSError as error:
        fail(str(error))
    for key in ("data", "edge"):
        if key not in fields:
            fail(f"{path}: no {key} line")
        if set(fields[key]) - {"0", "1"}:
            fail(f"{path}: {key} is not a bit string")
    if not starts:
        fail(f"{path}: no start lines")
    return fields, starts


def rising_crossings(times, values, level):
    found = []
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return found


def value_at(times, column, time, start):
    """Linear interpolation; start is a search hint that only moves forward."""
    i = start
    while i + 1 < len(times) and times[i + 1] < time:
        i += 1
    if i + 1 >= len(times):
        fail("sample time beyond the end of the run")
    fraction = (time - times[i]) / (times[i + 1] - times[i])
    return column[i] + fraction * (column[i + 1] - column[i]), i


def best_shift(received, sent):
    best = None
    for shift in range(0, len(sent) - len(received) + 1):
        errors = sum(1 for j, bit in enumerate(received) if bit != sent[shift + j])
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        fail("more bits received than sent")
    return best


def fewest_word_errors(data, edge, sent_data, sent_edge):
    """The shift with the fewest words in error, both groups at it; a word is in error if
    any of its 16 bits is, so a lost or repeated entry leaves the shorter side in error."""
    best = None
    for shift in range(0, min(len(sent_data), len(sent_edge)) - len(data) + 1):
        errors = 0
        for lo in range(0, len(data), 8):
            if data[lo:lo + 8] != sent_data[shift + lo:shift + lo + 8] or edge[lo:lo + 8] != sent_edge[shift + lo:shift + lo + 8]:
                errors += 1
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        fail("more bits received than sent")
    return best


def main():
    parser = argparse.ArgumentParser(description="Samples q0..q15 at ck2 and compares the words of each write start's window with the sent PRBS7, at one shift a window, so that a lost or repeated bit is an error.")
    parser.add_argument("waves")
    parser.add_argument("bits")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    if not 0.5 < args.vdd < 0.9:
        fail("--vdd out of range")

    times, rows = read_waves(args.waves)
    sent, starts = read_bits(args.bits)
    columns = list(zip(*rows))
    half = args.vdd / 2

    # A divider that does not run at 2 GHz is a failed run, not a broken check
    edges = rising_crossings(times, columns[0], half)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    steady = len(edges) >= 3 and max(abs(period - WORD_PERIOD) for period in periods) <= 5e-12
    if steady:
        for start in starts:
            count = sum(1 for launch in edges[:-1] if start["begin"] <= launch <= start["end"])
            if count < MIN_WORDS:
                fail(f"start {start['number']}: {count} words in its window, need {MIN_WORDS}")
    print(f"deser_ck2_edges = {len(edges)}")
    print(f"deser_ck2_steady = {int(steady)}")
    if not steady:
        sys.exit(1)

    # ck1 rises within 150 ps after the first ck2 edge and every second one after it, and never elsewhere
    ck1_edges = rising_crossings(times, columns[1], half)
    even_edges = edges[0::2]
    ck1_aligned = len(ck1_edges) > 0
    for ck1 in ck1_edges:
        if not any(0 < ck1 - edge < CK1_AFTER_CK2 for edge in even_edges):
            ck1_aligned = False
    for edge in even_edges:
        if edge + CK1_AFTER_CK2 < times[-1]:
            if sum(1 for ck1 in ck1_edges if 0 < ck1 - edge < CK1_AFTER_CK2) != 1:
                ck1_aligned = False

    # Word n is launched on ck2 edge n and read just before edge n + 1, clear of vdd/2
    words = []
    hint = 0
    for number, launch in enumerate(edges[:-1]):
        sample = edges[number + 1] - SAMPLE_BEFORE_EDGE
        levels = []
        for bit in range(16):
            level, found = value_at(times, columns[2 + bit], sample, hint)
            levels.append(level)
        hint = max(0, found - 2)
        words.append((launch, levels))

    sent_data = [int(c) for c in sent["data"]]
    sent_edge = [int(c) for c in sent["edge"]]
    unsettled = 0
    wrap_errors = 0
    compared = 0
    for start in starts:
        chosen = [levels for launch, levels in words if start["begin"] <= launch <= start["end"]]
        if len(chosen) < MIN_WORDS:
            fail(f"start {start['number']}: {len(chosen)} words in its window, need {MIN_WORDS}")
        data, edge = [], []
        for levels in chosen:
            unsettled += sum(1 for level in levels if abs(level - half) < 0.3 * args.vdd)
            data += [1 if level > half else 0 for level in levels[0:8]]
            edge += [1 if level > half else 0 for level in levels[8:16]]
        shift, errors = fewest_word_errors(data, edge, sent_data, sent_edge)
        edge_shift, _ = best_shift(edge, sent_edge)
        tag = f"deser_start{start['number']}"
        print(f"{tag}_theta_codes = {start['theta']}")
        print(f"{tag}_wphase = {start['phase']}")
        print(f"{tag}_words = {len(chosen)}")
        print(f"{tag}_word_errors = {errors}")
        print(f"{tag}_data_shift_bits = {shift}")
        print(f"{tag}_edge_shift_bits = {edge_shift}")
        wrap_errors += errors
        compared += len(chosen)

    print(f"deser_starts_run = {len(starts)}")
    print(f"deser_words_compared = {compared}")
    print(f"deser_unsettled_samples = {unsettled}")
    print(f"deser_ck1_aligned = {int(ck1_aligned)}")
    print(f"deser_wrap_errors = {wrap_errors}")
    if wrap_errors or unsettled or not ck1_aligned:
        sys.exit(1)


if __name__ == "__main__":
    main()
