#!/usr/bin/env python3
import argparse
import sys

UI = 62.5e-12
CYCLE = 4 * UI
CLOCK_START = 40e-12       # first f0 rising crossing
SLICER_EDGE = 15e-12       # 0-100% ramp of a slicer output
CLOCK_EDGE = 12e-12
EDGE_LEAD = UI / 2         # edge slicer clock ahead of its data slicer
EDGE_STREAM_OFFSET = 40    # the edge slicers carry the PRBS7 forty bits ahead
# A short run compares only a few cycles. From 33 bits into the PRBS7 every slicer's data
# and edge bits change at least twice in cycles 2 to 7, so each capture sees both levels.
STREAM_START = 33
LEAD_CYCLES = 3            # stream cycles before time 0

# Capture instant aimed at, in ps after the d0 transition (rx_deser design note, Select rule)
SELECT_CENTRE = 125.0


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1, seeded with all ones."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def select_rule(transition_ps):
    """sel from the d0 slicer output transition time after the f0 rising edge, in ps."""
    return int(round((transition_ps + SELECT_CENTRE) / (UI * 1e12))) % 4


def pwl(name, node, bits, first_transition):
    """A held-bit waveform; bit m is valid from first_transition + m*CYCLE, and the
    bit in force at time 0 is held from there."""
    start = 0
    while start + 1 < len(bits) and first_transition + (start + 1) * CYCLE - SLICER_EDGE / 2 <= 0.0:
        start += 1
    points = [(0.0, bits[start])]
    for m in range(start + 1, len(bits)):
        if bits[m] != bits[m - 1]:
            centre = first_transition + m * CYCLE
            points.append((centre - SLICER_EDGE / 2, bits[m - 1]))
            points.append((centre + SLICER_EDGE / 2, bits[m]))
    text = [f"V{name} {node}_source 0 pwl("]
    for time, level in points:
        text.append(f"+ {time * 1e12:.4f}p {{{level}*vdd}}")
    text.append("+ )")
    text.append(f"R{name} {node}_source {node} {{200*rfactor}}")
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Slicer-like PRBS7 sources, fixed clocks and selects for one data clock phase of the rx_deser bench.")
    parser.add_argument("--phase-index", type=int, required=True, help="data clock phase step, 0..15")
    parser.add_argument("--slicer-delay-ps", type=float, default=30.0)
    parser.add_argument("--sel", type=int, default=None, help="override the sel rule (window scan)")
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bits-out", required=True, help="sent streams for the word check")
    args = parser.parse_args()

    if not 0 <= args.phase_index < 16:
        sys.exit("sources.py: --phase-index must be 0..15")
    if not 0.0 < args.slicer_delay_ps < 250.0:
        sys.exit("sources.py: --slicer-delay-ps must be inside one 4 GHz cycle")
    if args.sel is not None and not 0 <= args.sel <= 3:
        sys.exit("sources.py: --sel must be 0..3")
    if not 0.5 < args.stop_ns < 100.0:
        sys.exit("sources.py: --stop-ns out of range")

    phase_ps = args.phase_index * 250.0 / 16
    transition_ps = phase_ps + args.slicer_delay_ps
    sel = select_rule(transition_ps) if args.sel is None else args.sel

    cycles = int(args.stop_ns * 1e-9 / CYCLE) + 3 + LEAD_CYCLES
    stream = prbs7(STREAM_START + 4 * cycles + EDGE_STREAM_OFFSET + 8)[STREAM_START:]
    deck = [f"* phase {phase_ps:.3f} ps, d0 transition {transition_ps:.3f} ps after f0, sel {sel}"]

    # FIXED CLOCKS
    for k in range(4):
        delay = CLOCK_START - CLOCK_EDGE / 2 + k * UI
        deck.append(f"Vf{90 * k} f{90 * k}_source 0 pulse(0 {{vdd}} {delay * 1e12:.4f}p "
                    f"{CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
                    f"{(CYCLE / 2 - CLOCK_EDGE) * 1e12:.4f}p {CYCLE * 1e12:.1f}p)")
        deck.append(f"Rf{90 * k} f{90 * k}_source f{90 * k} {{50*rfactor}}")

    # SLICER OUTPUTS
    # Slicer k holds bit 4m + k from its clock edge plus the slicer delay for one cycle.
    # The streams begin LEAD_CYCLES before the first clock edge, so no slicer holds one
    # bit from time 0 across two captures.
    for k in range(4):
        data_first = CLOCK_START + transition_ps * 1e-12 + k * UI - LEAD_CYCLES * CYCLE
        edge_first = data_first - EDGE_LEAD
        data_bits = [stream[4 * m + k] for m in range(cycles)]
        edge_bits = [stream[4 * m + k + EDGE_STREAM_OFFSET] for m in range(cycles)]
        deck.append(pwl(f"d{k}", f"d{k}", data_bits, data_first))
        deck.append(pwl(f"e{k}", f"e{k}", edge_bits, edge_first))

    # RESET
    # Released half a cycle after the first f0 edge, clear of every f0 edge.
    release = CLOCK_START + CYCLE / 2
    deck.append(f"Vrst rst_source 0 pwl(0 {{vdd}} {(release - 10e-12) * 1e12:.4f}p {{vdd}} {(release + 10e-12) * 1e12:.4f}p 0)")
    deck.append("Rrst rst_source rst {1k*rfactor}")

    # SELECT
    # sel is 0 at the start and takes its value 10 to 20 ps in, long before the first
    # compared capture. It was held for the operating point, which failed at ss with sel1 high.
    for bit, level in ((0, sel & 1), (1, sel >> 1)):
        deck.append(f"Vsel{bit} sel{bit}_source 0 pwl(0 0 10p 0 20p {{{level}*vdd}})")
        deck.append(f"Rsel{bit} sel{bit}_source sel{bit} {{1k*rfactor}}")

    with open(args.out, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    # Stream n of the sent data starts at d0 of cycle 0
    with open(args.bits_out, "w") as handle:
        handle.write(f"phase_ps {phase_ps:.3f}\ntransition_ps {transition_ps:.3f}\nsel {sel}\n")
        handle.write("data " + "".join(str(bit) for bit in stream[:4 * cycles]) + "\n")
        handle.write("edge " + "".join(str(bit) for bit in stream[EDGE_STREAM_OFFSET:EDGE_STREAM_OFFSET + 4 * cycles]) + "\n")


if __name__ == "__main__":
    main()
