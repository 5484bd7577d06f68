#!/usr/bin/env python3
import argparse
import math
import sys

UI = 62.5e-12
CYCLE = 4 * UI
CODE = CYCLE / 64          # one data code
CLOCK_START = 40e-12       # first f0 rising crossing
SLICER_EDGE = 15e-12       # 0-100% ramp of a slicer output
CLOCK_EDGE = 12e-12
EDGE_LEAD = UI / 2         # edge slicer clock ahead of its data slicer
EDGE_STREAM_OFFSET = 40    # the edge slicers carry the PRBS7 forty bits ahead
STREAM_START = 33
LEAD_CYCLES = 3            # stream cycles before time 0
WSTART_AFTER_F0 = 90e-12   # a ck2 rise about 50 ps after f0, plus a logic clock-to-q
WSTART_EDGE = 15e-12

# A start at each quarter cycle, four codes inside its P range, two at each end of it,
# so every start moves 270 ps both ways and each range's worst end is started once.
STARTS = (20, 43, 52, 11)
DRIFT_PS = 270.0
MOVE_AFTER_CYCLES = 2      # start to the first move, after the launch flop took the tap
SETTLE_CYCLES = 8          # start to the first compared word, the first whole word at the outputs
TAIL_CYCLES = 4.4          # end of the moves to the last compared launch, reads of the last fill included
GAP_CYCLES = 4             # wstart low, and the data clock moved to the next start
FIRST_RISE_CYCLE = 1       # after the first ck2 rise; the deck starts the cell's run and pointer flops in reset


def prbs7(count):
    """PRBS7, x^7 + x^6 + 1, seeded with all ones."""
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def start_rule(theta, centring=0):
    """Write launch phase P from theta in codes and the centring codes (rx_deser elastic stage, Start rule)."""
    return ((theta + centring - 16) % 64) // 16


def plan(starts, drift_ps, leg_cycles, tap_delay_ps, centring=0):
    """Data clock phase knots (f0 cycle, phase in ps after f0) and the starts' timing in f0 cycles."""
    knots = []
    events = []
    cycle = FIRST_RISE_CYCLE
    phase = starts[0] * CODE * 1e12 + tap_delay_ps
    knots.append((0, phase))
    for number, theta in enumerate(starts):
        target = theta * CODE * 1e12 + tap_delay_ps
        if number > 0:
            # Move to this start's theta the short way round while wstart is low
            step = (target - phase + 125.0) % 250.0 - 125.0
            knots.append((cycle, phase))
            cycle += GAP_CYCLES
            phase += step
            knots.append((cycle, phase))
        rise = cycle
        cycle += MOVE_AFTER_CYCLES
        # Earlier first, then straight through to later at the same rate, and stay: the
        # shortest fill, at the end, reaches the outputs soonest.
        for move, legs in ((-drift_ps, 1), (2 * drift_ps, 2)):
            knots.append((cycle, phase))
            cycle += legs * leg_cycles
            phase += move
            knots.append((cycle, phase))
        events.append(dict(number=number, theta=theta, phase=start_rule(theta, centring), rise=rise,
                           compare_from=rise + SETTLE_CYCLES, compare_to=cycle + TAIL_CYCLES, fall=cycle + TAIL_CYCLES + 1))
        cycle += TAIL_CYCLES + 2
    knots.append((cycle, phase))
    return knots, events, cycle


def phase_at(knots, cycle):
    """Piecewise linear in f0 cycles; flat outside."""
    if cycle <= knots[0][0]:
        return knots[0][1]
    for (c0, p0), (c1, p1) in zip(knots, knots[1:]):
        if c0 <= cycle <= c1:
            return p0 if c1 == c0 else p0 + (p1 - p0) * (cycle - c0) / (c1 - c0)
    return knots[-1][1]


def clock_time(knots, nominal):
    """Real time of a data clock event nominally `nominal` seconds after CLOCK_START."""
    cycle = nominal / CYCLE
    return CLOCK_START + nominal + phase_at(knots, cycle) * 1e-12


def split_at_zero(events, edge):
    """The level in force at time 0 and the changes after it; an edge under way at 0 counts as done."""
    level0 = 1 - events[0][1]
    changes = []
    for time, level in events:
        if time - edge / 2 <= 0.0:
            level0 = level
        else:
            changes.append((time, level))
    return level0, changes


def held(name, node, changes, first_level, edge, resistance):
    """A level source from (time, level) changes with linear edges of `edge`."""
    points = [(0.0, first_level)]
    level = first_level
    for time, new in changes:
        if new == level:
            continue
        if time - edge / 2 <= points[-1][0]:
            raise ValueError(f"{name}: edges closer than {edge * 1e12:.1f} ps at {time * 1e12:.1f} ps")
        points.append((time - edge / 2, level))
        points.append((time + edge / 2, new))
        level = new
    text = [f"V{name} {node}_source 0 pwl("]
    for time, value in points:
        text.append(f"+ {time * 1e12:.4f}p {{{value}*vdd}}")
    text.append("+ )")
    text.append(f"R{name} {node}_source {node} {{{resistance}*rfactor}}")
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Sources of the rx_deser wrap bench: fixed clocks, a data clock that starts the write side at four phases and drifts 270 ps each way from each, slicer-like PRBS7 outputs following it, wstart, wphase and rst.")
    parser.add_argument("--leg-cycles", type=int, default=4, help="f0 cycles for each 270 ps drift")
    parser.add_argument("--drift-ps", type=float, default=DRIFT_PS)
    parser.add_argument("--tap-delay-ps", type=float, required=True, help="assumed f(90P) to tap delay, added to theta")
    parser.add_argument("--centring-codes", type=int, default=0, help="codes the logic adds to theta in the start rule")
    parser.add_argument("--slicer-delay-ps", type=float, default=30.0)
    parser.add_argument("--starts", default=",".join(str(theta) for theta in STARTS), help="theta codes, comma separated")
    parser.add_argument("--out", required=True)
    parser.add_argument("--bits-out", required=True, help="sent streams and compare windows for the word check")
    args = parser.parse_args()

    try:
        starts = [int(field) for field in args.starts.split(",")]
    except ValueError:
        sys.exit("sources.py: --starts must be whole codes")
    if not starts or any(not 0 <= theta < 64 for theta in starts):
        sys.exit("sources.py: every start must be 0..63")
    if not 2 <= args.leg_cycles <= 100:
        sys.exit("sources.py: --leg-cycles must be 2..100")
    if not 0.0 <= args.drift_ps <= 500.0:
        sys.exit("sources.py: --drift-ps out of range")
    if not 0.0 <= args.tap_delay_ps < 125.0:
        sys.exit("sources.py: --tap-delay-ps out of range")
    # centring.py allows more than 16 codes only where the launch flop takes a tap after dclk
    if not 0 <= args.centring_codes < 32:
        sys.exit("sources.py: --centring-codes must be 0..31")
    if not 0.0 < args.slicer_delay_ps < 125.0:
        sys.exit("sources.py: --slicer-delay-ps must be under half a cycle")
    # A drift of more than 40% of a cycle each cycle is no longer a slow wander
    if args.drift_ps / args.leg_cycles > 0.4 * CYCLE * 1e12:
        sys.exit("sources.py: the drift is too fast for its legs")

    knots, starts_planned, cycles = plan(starts, args.drift_ps, args.leg_cycles, args.tap_delay_ps, args.centring_codes)
    # The last compared word is sampled on the ck2 edge after it, at most two cycles on
    stop = CLOCK_START + (starts_planned[-1]["compare_to"] + 2.1) * CYCLE
    cycles = math.ceil(cycles)
    stream_cycles = cycles + 3 + LEAD_CYCLES
    stream = prbs7(STREAM_START + 4 * stream_cycles + EDGE_STREAM_OFFSET + 8)[STREAM_START:]
    deck = [f"* {len(starts_planned)} starts, {args.drift_ps:.0f} ps drift in {args.leg_cycles} cycles, stop {stop * 1e9:.4f} ns"]

    # FIXED CLOCKS
    for k in range(4):
        delay = CLOCK_START - CLOCK_EDGE / 2 + k * UI
        deck.append(f"Vf{90 * k} f{90 * k}_source 0 pulse(0 {{vdd}} {delay * 1e12:.4f}p "
                    f"{CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
                    f"{(CYCLE / 2 - CLOCK_EDGE) * 1e12:.4f}p {CYCLE * 1e12:.1f}p)")
        deck.append(f"Rf{90 * k} f{90 * k}_source f{90 * k} {{50*rfactor}}")

    # DATA CLOCK
    # Cycle n of the data clock rises at n cycles plus the phase of that moment after f0.
    dclk = []
    for n in range(-LEAD_CYCLES, cycles + 2):
        dclk.append((clock_time(knots, n * CYCLE), 1))
        dclk.append((clock_time(knots, n * CYCLE + CYCLE / 2), 0))
    level0, changes = split_at_zero(dclk, CLOCK_EDGE)
    deck.append(held("dclk", "dclk", changes, level0, CLOCK_EDGE, 50))
    deck.append(held("dclkb", "dclkb", [(time, 1 - level) for time, level in changes], 1 - level0, CLOCK_EDGE, 50))

    # SLICER OUTPUTS
    # Slicer k holds bit 4n + k from its clock edge plus the slicer delay until the next one.
    for k in range(4):
        for group, lead, offset in (("d", 0.0, 0), ("e", EDGE_LEAD, EDGE_STREAM_OFFSET)):
            events = []
            for n in range(-LEAD_CYCLES, cycles + 2):
                time = clock_time(knots, n * CYCLE + k * UI - lead) + args.slicer_delay_ps * 1e-12
                events.append((time, stream[4 * (n + LEAD_CYCLES) + k + offset]))
            level0, changes = split_at_zero(events, SLICER_EDGE)
            deck.append(held(f"{group}{k}", f"{group}{k}", changes, level0, SLICER_EDGE, 200))

    # START, PHASE AND RESET
    # wphase holds the first start's P from time 0, and each later one's from two cycles before it
    wstart, wphase0, wphase1 = [], [], []
    for event in starts_planned:
        if event["number"] > 0:
            before = CLOCK_START + (event["rise"] - 2) * CYCLE + UI
            wphase0.append((before, event["phase"] & 1))
            wphase1.append((before, event["phase"] >> 1))
        wstart.append((CLOCK_START + event["rise"] * CYCLE + WSTART_AFTER_F0, 1))
        wstart.append((CLOCK_START + event["fall"] * CYCLE + WSTART_AFTER_F0, 0))
    first = starts_planned[0]["phase"]
    deck.append(held("wstart", "wstart", wstart, 0, WSTART_EDGE, "1k"))
    deck.append(held("wphase0", "wphase0", wphase0, first & 1, WSTART_EDGE, "1k"))
    deck.append(held("wphase1", "wphase1", wphase1, first >> 1, WSTART_EDGE, "1k"))
    release = CLOCK_START + CYCLE / 2
    deck.append(f"Vrst rst_source 0 pwl(0 {{vdd}} {(release - 10e-12) * 1e12:.4f}p {{vdd}} {(release + 10e-12) * 1e12:.4f}p 0)")
    deck.append("Rrst rst_source rst {1k*rfactor}")

    with open(args.out, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    # Stream bit 4n + k is slicer k's bit of data clock cycle n - LEAD_CYCLES
    with open(args.bits_out, "w") as handle:
        handle.write(f"stop_s {stop:.6e}\n")
        handle.write("data " + "".join(str(bit) for bit in stream[:4 * stream_cycles]) + "\n")
        handle.write("edge " + "".join(str(bit) for bit in stream[EDGE_STREAM_OFFSET:EDGE_STREAM_OFFSET + 4 * stream_cycles]) + "\n")
        for event in starts_planned:
            handle.write(f"start {event['number']} theta {event['theta']} phase {event['phase']} "
                         f"from {CLOCK_START + event['compare_from'] * CYCLE:.6e} "
                         f"to {CLOCK_START + event['compare_to'] * CYCLE:.6e}\n")


if __name__ == "__main__":
    main()
