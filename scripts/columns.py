# ============================================================================
# columns.py  Named columns of a whitespace data file
# ============================================================================

import math
import pathlib

import numpy


class ColumnError(Exception):
    pass


def read_columns(path, names):
    """Columns of a whitespace table whose first line names them, as ngspice's
    wrdata writes with wr_vecnames, keyed by the names given."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ColumnError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    if not lines:
        raise ColumnError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    if header != [name.lower() for name in names]:
        raise ColumnError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ColumnError(f"{path}:{number}: unreadable line {line.strip()!r}")
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise ColumnError(f"{path}:{number}: unreadable line {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ColumnError(f"{path} holds {len(rows)} data lines")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}
