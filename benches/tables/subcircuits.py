#!/usr/bin/env python3
# Usage: subcircuits.py NETLIST OUT CELL [CELL ...]
# Writes to OUT the subcircuits CELL... of NETLIST and every subcircuit they
# instantiate, each once and in order of name, so that the same cells give the
# same file whatever else the netlist holds. Fails on a cell that is not
# there, on an unterminated or stray .subckt/.ends, and on text outside a subcircuit.
import re
import sys


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Joins '+' continuations; yields (first physical line number, line)."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def read_subcircuits(text):
    """{name: [lines]}, keeping the first definition of a name, as ngspice does."""
    cells, body, name = {}, None, None
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            if body is not None:
                body.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if body is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            body.append(line)
            if name not in cells:
                cells[name] = body
            body, name = None, None
        elif body is None:
            raise NetlistError(f"line {number}: '{line[:40]}' outside a subcircuit")
        else:
            body.append(line)
    if body is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    return cells


def instantiated(lines):
    """Subcircuit names that X lines of a body use: the last word that is not a parameter."""
    used = set()
    for line in lines[1:-1]:
        words = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word and not word.lower().startswith("params:")]
        if not names:
            raise NetlistError(f"instance '{words[0]}' names no subcircuit")
        used.add(names[-1].lower())
    return used


def closure(cells, wanted):
    keep, queue = set(), [cell.lower() for cell in wanted]
    while queue:
        cell = queue.pop()
        if cell in keep:
            continue
        if cell not in cells:
            raise NetlistError(f"no subcircuit {cell}")
        keep.add(cell)
        queue.extend(instantiated(cells[cell]))
    return keep


def main(argv):
    if len(argv) < 4:
        print("usage: subcircuits.py NETLIST OUT CELL [CELL ...]", file=sys.stderr)
        return 2
    netlist, out, wanted = argv[1], argv[2], argv[3:]
    try:
        with open(netlist) as handle:
            cells = read_subcircuits(handle.read())
        keep = closure(cells, wanted)
    except (OSError, NetlistError) as error:
        print(f"subcircuits: {netlist}: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        for name in sorted(keep):
            handle.write("\n".join(cells[name]) + "\n\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
