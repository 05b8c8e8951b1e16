"""Reader for ngspice wrdata files."""

import warnings

import numpy as np


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _rows(path):
    skip = 0
    header = None
    with open(path) as file:
        for line in file:
            tokens = line.split()
            skip += 1
            if tokens:
                break
        else:
            raise ValueError(f"{path}: empty file")
    if any(_is_number(token) for token in tokens):
        skip -= 1
    else:
        header = tokens
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, dtype=float, comments=None, skiprows=skip, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.size == 0:
        raise ValueError(f"{path}: no data rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    return header, table


def _columns_from_header(path, header, table):
    if len(header) != table.shape[1]:
        raise ValueError(f"{path}: header has {len(header)} names for {table.shape[1]} columns")
    scale = header[0]
    paired = len(header) % 2 == 0 and len(header) > 2 and all(
        name == scale for name in header[0::2])
    if paired:
        names = [scale] + header[1::2]
        for column in range(2, table.shape[1], 2):
            if not np.array_equal(table[:, column], table[:, 0]):
                raise ValueError(f"{path}: scale columns differ between vectors")
        table = np.column_stack([table[:, 0], table[:, 1::2]])
    else:
        names = header
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _columns_from_names(path, names, table):
    count = len(names)
    width = table.shape[1]
    if width == count + 1:
        columns = [table[:, 0]] + [table[:, column] for column in range(1, width)]
    elif width == 2 * count:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], table[:, 0]):
                raise ValueError(f"{path}: scale columns differ between vectors")
        columns = [table[:, 0]] + [table[:, column] for column in range(1, width, 2)]
    else:
        raise ValueError(f"{path}: {width} columns do not fit {count} vectors")
    return {name: column.copy() for name, column in zip(["time"] + list(names), columns)}


def read_wrdata(path, names=None):
    """Vectors of a wrdata file keyed by name, the scale first ('time' without a header)."""
    header, table = _rows(path)
    if header is not None:
        data = _columns_from_header(path, header, table)
    elif names is not None:
        data = _columns_from_names(path, names, table)
    else:
        raise ValueError(f"{path}: no header line and no names given")

    # ngspice lower-cases vector names
    if names is not None:
        lower = {key.lower(): key for key in data}
        for name in names:
            if name not in data:
                if name.lower() not in lower:
                    raise ValueError(f"{path}: no vector {name!r}")
                data[name] = data[lower[name.lower()]]

    if "time" in data:
        step = np.diff(data["time"])
        if np.any(step < 0) or not np.all(np.isfinite(data["time"])):
            raise ValueError(f"{path}: time does not increase")
        # ngspice may write a breakpoint twice
        keep = np.concatenate([[True], step > 0])
        data = {name: vector[keep] for name, vector in data.items()}
        if len(data["time"]) < 2:
            raise ValueError(f"{path}: fewer than two time points")
    return data
