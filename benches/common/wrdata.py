# Reading of ngspice wrdata files, shared by the slicer and jitter measures.
import math


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    index = [header.index(name) for name in names]
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        for column, position in zip(columns, index):
            try:
                value = float(fields[position])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {fields[position]}")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not a finite number: {fields[position]}")
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return columns
