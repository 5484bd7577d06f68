#!/usr/bin/env python3
import argparse
import sys

WORD_PERIOD = 500e-12
SAMPLE_BEFORE_EDGE = 20e-12   # setup of the logic flip-flop that takes the word
CK1_AFTER_CK2 = 150e-12


def fail(message):
    """A check that cannot run exits 2; a word mismatch exits 1."""
    print(f"check_words.py: {message}", file=sys.stderr)
    sys.exit(2)


def read_waves(path):
    times, columns = [], []
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if len(header) != 19 or header[1] != "v(ck2)":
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
    fields = {}
    try:
        with open(path) as handle:
            for line in handle:
                key, _, value = line.strip().partition(" ")
                fields[key] = value
    except OSError as error:
        fail(str(error))
    for key in ("phase_ps", "transition_ps", "sel", "data", "edge"):
        if key not in fields:
            fail(f"{path}: no {key} line")
    for key in ("data", "edge"):
        if not fields[key] or set(fields[key]) - {"0", "1"}:
            fail(f"{path}: {key} is not a bit string")
    return fields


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


def main():
    parser = argparse.ArgumentParser(description="Samples q0..q15 at ck2, rebuilds the data and edge streams and compares them with the sent PRBS7.")
    parser.add_argument("waves")
    parser.add_argument("bits")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--skip-words", type=int, default=3)
    parser.add_argument("--min-bits", type=int, default=127)
    args = parser.parse_args()
    if not 0.5 < args.vdd < 0.9:
        fail("--vdd out of range")

    times, rows = read_waves(args.waves)
    sent = read_bits(args.bits)
    columns = list(zip(*rows))
    half = args.vdd / 2

    # A divider that does not start or run at 2 GHz is a failed phase, not a broken check
    edges = rising_crossings(times, columns[0], half)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    steady = len(edges) >= args.skip_words + 2 and max(abs(period - WORD_PERIOD) for period in periods) <= 5e-12
    print(f"deser_ck2_edges = {len(edges)}")
    print(f"deser_ck2_steady = {int(steady)}")
    if not steady:
        sys.exit(1)

    # ck1 rises within 150 ps after the first ck2 edge and every second one after it, and never elsewhere
    ck1_edges = rising_crossings(times, columns[1], half)
    even_edges = edges[0::2]
    ck1_aligned = len(ck1_edges) > 0
    for ck1_edge in ck1_edges:
        if not any(0 < ck1_edge - edge_time < CK1_AFTER_CK2 for edge_time in even_edges):
            ck1_aligned = False
    for edge_time in even_edges:
        if edge_time + CK1_AFTER_CK2 < times[-1]:
            if sum(1 for ck1_edge in ck1_edges if 0 < ck1_edge - edge_time < CK1_AFTER_CK2) != 1:
                ck1_aligned = False

    # Words are read just before the next ck2 edge and must sit clear of vdd/2
    data, edge, unsettled, latest = [], [], 0, 0.0
    hint = 0
    for number, start in enumerate(edges[:-1]):
        sample = edges[number + 1] - SAMPLE_BEFORE_EDGE
        levels = []
        for bit in range(16):
            level, _ = value_at(times, columns[2 + bit], sample, hint)
            levels.append(level)
        hint = max(0, times.index(next(t for t in times if t >= start)) - 1)
        if number < args.skip_words:
            continue
        for level in levels:
            if abs(level - half) < 0.3 * args.vdd:
                unsettled += 1
        data += [1 if level > half else 0 for level in levels[0:8]]
        edge += [1 if level > half else 0 for level in levels[8:16]]

        # Latest output crossing after this ck2 edge
        for bit in range(16):
            column = columns[2 + bit]
            for i in range(hint, len(times) - 1):
                if times[i] > edges[number + 1]:
                    break
                low_before, low_after = column[i] < half, column[i + 1] < half
                if times[i] >= start and low_before != low_after:
                    fraction = (half - column[i]) / (column[i + 1] - column[i])
                    latest = max(latest, times[i] + fraction * (times[i + 1] - times[i]) - start)

    if len(data) < args.min_bits:
        fail(f"only {len(data)} data bits compared, need {args.min_bits}")
    sent_data = [int(c) for c in sent["data"]]
    sent_edge = [int(c) for c in sent["edge"]]
    data_shift, data_errors = best_shift(data, sent_data)
    edge_shift, edge_errors = best_shift(edge, sent_edge)

    print(f"deser_phase_ps = {float(sent['phase_ps']):.3f}")
    print(f"deser_transition_ps = {float(sent['transition_ps']):.3f}")
    print(f"deser_sel = {sent['sel']}")
    print(f"deser_data_bits = {len(data)}")
    print(f"deser_data_errors = {data_errors}")
    print(f"deser_edge_bits = {len(edge)}")
    print(f"deser_edge_errors = {edge_errors}")
    print(f"deser_data_shift_bits = {data_shift}")
    print(f"deser_edge_shift_bits = {edge_shift}")
    print(f"deser_unsettled_samples = {unsettled}")
    print(f"deser_ck2_to_q_max_ps = {latest * 1e12:.1f}")
    print(f"deser_ck1_aligned = {int(ck1_aligned)}")
    if data_errors or edge_errors or unsettled or data_shift != edge_shift or not ck1_aligned:
        sys.exit(1)


if __name__ == "__main__":
    main()
