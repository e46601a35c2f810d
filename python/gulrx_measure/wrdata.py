"""ngspice wrdata reader."""

import math

import numpy as np


def read_wrdata(path, names):
    """Read the named vectors from an ngspice wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames set,
    so the first line holds the scale name and one name per column. A complex
    vector is written as two adjacent columns of the same name (real, then
    imaginary) and is returned as a complex array. The result maps every
    header name, the scale included, to its array.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: file is empty")

    # Parse the header
    header_line, header = rows[0]
    if _is_number(header[0]):
        raise ValueError(f"{path}: line {header_line} is data, not a header of vector names")
    columns = _group_columns(path, header)

    # Parse the data rows
    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds NaN or an infinite value")
        data.append(values)
    if not data:
        raise ValueError(f"{path}: header only, no data rows")
    table = np.array(data)

    result = {}
    for name, (first, width) in columns.items():
        if width == 2:
            result[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            result[name] = table[:, first]

    # Check the requested vectors
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in result]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    return result


def _group_columns(path, header):
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise ValueError(f"{path}: column name {name} is repeated")
        width = 2 if index > 0 and index + 1 < len(header) and header[index + 1] == name else 1
        columns[name] = (index, width)
        index += width
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
