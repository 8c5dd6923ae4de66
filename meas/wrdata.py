"""Reader for tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""

from pathlib import Path

import numpy as np


class DataError(Exception):
    """A bench result that is missing, garbled or too short to measure."""


def columns(path):
    """Names in the header row, complex vectors twice."""
    try:
        with open(path) as file:
            header = next((line.split() for line in file if line.strip()), [])
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    return header


def read(path, names=(), complex_names=(), min_rows=2):
    """Real columns by name, and complex vectors from their adjacent real and imaginary columns."""
    header, table = _parse(path)
    if len(table) < min_rows:
        raise DataError(f"{path}: {len(table)} data rows, at least {min_rows} needed")

    data = {}
    for name in names:
        where = _find(path, header, name)
        if len(where) != 1:
            raise DataError(f"{path}: {name} is complex, a real column was expected")
        data[name] = table[:, where[0]]

    for name in complex_names:
        where = _find(path, header, name)
        if len(where) != 2 or where[1] != where[0] + 1:
            raise DataError(f"{path}: {name} is not a complex vector (two adjacent columns)")
        data[name] = table[:, where[0]] + 1j * table[:, where[1]]
    return data


def _find(path, header, name):
    where = [index for index, column in enumerate(header) if column == name]
    if not where:
        raise DataError(f"{path}: no column named {name} (found {' '.join(dict.fromkeys(header))})")
    return where


def _parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")
    header = lines[0][1].split()
    if _is_number(header[0]):
        raise DataError(f"{path}: no header row, the deck must set wr_vecnames")

    body = lines[1:]
    rows = [line.split() for _, line in body]
    for (number, _), fields in zip(body, rows):
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} columns, {len(header)} expected")

    # Convert in one go, and search line by line only when that fails
    try:
        table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError:
        table = None
    if table is None or any("_" in line for _, line in body):
        for (number, _), fields in zip(body, rows):
            if not all(map(_is_number, fields)):
                raise DataError(f"{path}: line {number} has a non-numeric entry")
        raise DataError(f"{path}: unreadable numbers")

    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise DataError(f"{path}: line {body[np.argmin(finite)][0]} has a NaN or infinite entry")
    return header, table


def _number(field):
    # Python's float() takes digit separators (1_000), which no simulator writes.
    if "_" in field:
        raise ValueError(field)
    return float(field)


def _is_number(field):
    try:
        _number(field)
    except ValueError:
        return False
    return True
