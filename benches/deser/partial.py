#!/usr/bin/env python3
"""A copy of a cell netlist with one subcircuit's listed elements left out."""
import argparse
import fnmatch
import sys

CELL = "rx_deser"
ELEMENTS = "NXCRM"     # devices, instances, capacitors, resistors
GROUND = "vss"


def fail(message):
    print(f"partial.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_lines(path):
    """Lines with continuations joined."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        fail(str(error))
    lines = []
    for number, line in enumerate(raw, start=1):
        if line.startswith("+"):
            if not lines:
                fail(f"{path}:{number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuits(lines, path):
    """name -> (first index, last index) of each .subckt ... .ends."""
    found, name, start = {}, None, None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                fail(f"{path}:{number}: .subckt inside {name}")
            if len(words) < 2:
                fail(f"{path}:{number}: .subckt with no name")
            name, start = words[1], index
        elif keyword == ".ends":
            if name is None:
                fail(f"{path}:{number}: .ends outside a subcircuit")
            # ngspice keeps the first of two definitions, and so does the count
            if name in found and name == CELL:
                fail(f"{path}: subcircuit {name} defined twice")
            found.setdefault(name, (start, index))
            name = None
    if name is not None:
        fail(f"{path}: subcircuit {name} has no .ends")
    return found


def nodes(words):
    """Node names of an element line: an instance's are all fields before the subcircuit name."""
    kind = words[0][0].upper()
    if kind == "X":
        fields = [word for word in words[1:] if "=" not in word]
        return fields[:-1]
    if kind in "NM":
        return words[1:5]
    return words[1:3]


def devices(name, table, lines, seen=()):
    """Transistors in one instance of a subcircuit, flattened."""
    if name in seen:
        fail(f"subcircuit {name} instantiates itself")
    if name not in table:
        return None
    start, end = table[name]
    count = 0
    for _, line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind in "NM":
            count += 1
        elif kind == "X":
            inner = devices([word for word in words[1:] if "=" not in word][-1], table, lines, seen + (name,))
            if inner is None:
                return None
            count += inner
    return count


def main():
    parser = argparse.ArgumentParser(description=f"Writes NETLIST with the {CELL} elements whose names match a pattern left out, and the wire capacitors left on nets nothing else touches; the other subcircuits stay as they are.")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("patterns", nargs="+", help="element names, shell patterns (Xout*, Nm?d?n)")
    parser.add_argument("--keep", action="store_true", help="keep only the elements that match, in place of leaving them out")
    args = parser.parse_args()

    lines = read_lines(args.netlist)
    table = subcircuits(lines, args.netlist)
    if CELL not in table:
        fail(f"{args.netlist}: no subcircuit {CELL}")
    start, end = table[CELL]
    header = lines[start][1].split()
    ports = [word for word in header[2:] if "=" not in word]

    body = []
    for number, line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() not in ELEMENTS:
            fail(f"{args.netlist}:{number}: unexpected line in {CELL}: {line.strip()}")
        body.append((number, words))

    names = [words[0] for _, words in body]
    if len(set(name.lower() for name in names)) != len(names):
        fail(f"{args.netlist}: an element name appears twice in {CELL}")
    matched = set()
    for pattern in args.patterns:
        found = [name for name in names if fnmatch.fnmatchcase(name.lower(), pattern.lower())]
        if not found:
            fail(f"no element of {CELL} matches '{pattern}'")
        matched.update(found)
    if args.keep:
        # Wire capacitors follow their nets below
        dropped = set(name for name in names if name not in matched and name[0].upper() != "C")
    else:
        dropped = matched

    kept = [(number, words) for number, words in body if words[0] not in dropped]
    # A wire capacitor stays only on a net that a kept device, instance or port still touches
    touched = set(ports)
    for _, words in kept:
        if words[0][0].upper() != "C":
            touched.update(nodes(words))
    final = []
    for number, words in kept:
        if words[0][0].upper() == "C" and not any(node in touched for node in nodes(words) if node != GROUND):
            dropped.add(words[0])
            continue
        final.append(words)

    total = devices(CELL, table, lines)
    if total is None:
        fail(f"{args.netlist}: {CELL} instantiates a subcircuit the netlist does not define")
    out = [line for _, line in lines[:start + 1]]
    mode = "kept only" if args.keep else "left out"
    out.append(f"* {len(dropped)} elements left out by benches/deser/partial.py, {mode}: {' '.join(args.patterns)}")
    out += [" ".join(words) for words in final]
    out += [line for _, line in lines[end:]]
    try:
        with open(args.out, "w") as handle:
            handle.write("\n".join(out) + "\n")
    except OSError as error:
        fail(str(error))
    part = devices(CELL, subcircuits(read_lines(args.out), args.out), read_lines(args.out))
    print(f"partial_devices = {part}")
    print(f"cell_devices = {total}")


if __name__ == "__main__":
    main()
