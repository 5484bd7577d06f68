#!/usr/bin/env python3
# Usage: mismatch.py NETLIST SEED SLICERS OUT DRAWS
import math
import re
import sys

SIGMA_ONE_FIN = 25e-3
MASK = (1 << 64) - 1


class MismatchError(Exception):
    pass


# GENERATOR
# Seed s starts its own SplitMix64 at state s. A normal draw is Box-Muller on two outputs,
# cosine branch only. Devices take draws in netlist order, rx_amp's first, then slicer 0
# to 7, and a device of n fins gets delvtrand = 25 mV / sqrt(n) times its draw. Written out
# here so that the draws do not depend on the Python version.

class SplitMix64:
    def __init__(self, state):
        self.state = state & MASK

    def next(self):
        self.state = (self.state + 0x9E3779B97F4A7C15) & MASK
        z = self.state
        z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
        z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
        return z ^ (z >> 31)

    def uniform(self):
        # 53 bits, never 0 or 1
        return ((self.next() >> 11) + 0.5) / float(1 << 53)

    def normal(self):
        first, second = self.uniform(), self.uniform()
        return math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)


# NETLIST

def read_subcircuits(path):
    """{name: (ports line, [body lines])} with continuations joined and comments removed."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}")
    lines = []
    for line in raw:
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"{path}: .subckt {words[1]} inside {current}")
            current = words[1].lower()
            subcircuits[current] = (line, [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    if current is not None:
        raise MismatchError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits


def shifted_copy(definition, new_name, generator, draws):
    """The subcircuit renamed, with delvtrand on every device line (name starting with N)."""
    header, body = definition
    words = header.split()
    lines = [" ".join([words[0], new_name] + words[2:])]
    devices = 0
    for line in body:
        if line[0] in "Nn":
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MismatchError(f"{line.split()[0]} in {words[1]} already has delvtrand")
            found = re.search(r"\bnfin\s*=\s*(\S+)", line, re.IGNORECASE)
            if not found:
                raise MismatchError(f"{line.split()[0]} in {words[1]} has no nfin")
            try:
                fins = float(found.group(1))
            except ValueError:
                raise MismatchError(f"{line.split()[0]} in {words[1]}: nfin '{found.group(1)}' is not a number")
            if fins < 1 or fins != int(fins):
                raise MismatchError(f"{line.split()[0]} in {words[1]}: nfin {found.group(1)} is not a whole count")
            shift = SIGMA_ONE_FIN / math.sqrt(fins) * generator.normal()
            draws.append((new_name, line.split()[0], int(fins), shift))
            line = f"{line} delvtrand={shift:.6e}"
            devices += 1
        elif line[0] in "Xx":
            raise MismatchError(f"{words[1]} holds an instance {line.split()[0]}, which would get no shift")
        lines.append(line)
    if devices == 0:
        raise MismatchError(f"{words[1]} has no device")
    lines.append(f".ends {new_name}")
    return lines


def write_seed(netlist, seed, slicers, out_path, draws_path):
    subcircuits = read_subcircuits(netlist)
    for name in ("rx_amp", "slicer"):
        if name not in subcircuits:
            raise MismatchError(f"{netlist}: no subcircuit {name}")
    generator = SplitMix64(seed)
    draws = []
    lines = shifted_copy(subcircuits["rx_amp"], f"rx_amp_seed{seed}", generator, draws)
    for index in range(slicers):
        lines += shifted_copy(subcircuits["slicer"], f"slicer_seed{seed}_{index}", generator, draws)
    with open(out_path, "w") as handle:
        handle.write(f"* Written by benches/offset/mismatch.py for seed {seed}\n")
        handle.write("\n".join(lines) + "\n")
    with open(draws_path, "w") as handle:
        handle.write("# subcircuit device nfin delvtrand_mv\n")
        for subcircuit, device, fins, shift in draws:
            handle.write(f"{subcircuit} {device} {fins} {shift * 1e3:.4f}\n")


def main(arguments):
    if len(arguments) != 5:
        print("usage: mismatch.py NETLIST SEED SLICERS OUT DRAWS", file=sys.stderr)
        return 2
    try:
        seed, slicers = int(arguments[1]), int(arguments[2])
    except ValueError:
        print(f"mismatch.py: seed '{arguments[1]}' and slicer count '{arguments[2]}' must be integers", file=sys.stderr)
        return 2
    if seed < 1 or slicers < 1:
        print("mismatch.py: seed and slicer count must be at least 1", file=sys.stderr)
        return 2
    try:
        write_seed(arguments[0], seed, slicers, arguments[3], arguments[4])
    except MismatchError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
