import os

import numpy as np


def _parse_row(text, path, line_number):
    try:
        row = [float(token) for token in text.split()]
    except ValueError:
        raise ValueError(f"{path}: line {line_number} is not numeric: {text.strip()[:60]!r}") from None
    if not all(np.isfinite(row)):
        raise ValueError(f"{path}: line {line_number} holds a NaN or infinite value")
    return row


def _is_header(tokens):
    try:
        float(tokens[0])
    except ValueError:
        return True
    return False


def read_wrdata(path):
    """Read an ngspice wrdata file into (time, col1, col2, ...).

    Both the single-scale layout (time v1 v2 ...) and the default layout
    (time v1 time v2 ...) are accepted, with or without the name line.
    Repeated time points are merged, keeping the last.
    """
    path = os.fspath(path)
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such wrdata file") from None

    names = None
    rows = []
    width = None
    for line_number, text in enumerate(lines, start=1):
        tokens = text.split()
        if not tokens:
            continue
        if names is None and not rows and _is_header(tokens):
            names = tokens
            continue
        row = _parse_row(text, path, line_number)
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise ValueError(f"{path}: line {line_number} has {len(row)} columns, expected {width}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data in wrdata file")
    if width < 2:
        raise ValueError(f"{path}: a time column and at least one vector are needed")
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: {len(names)} names in the header but {width} data columns")
    if len(rows) < 2:
        raise ValueError(f"{path}: only one sample")

    data = np.array(rows).T

    # LAYOUT
    if names is not None:
        paired = width % 2 == 0 and width > 2 and all(
            names[i] == names[0] for i in range(0, width, 2))
    else:
        paired = width % 2 == 0 and width > 2 and all(
            np.array_equal(data[i], data[0]) for i in range(2, width, 2))
    if paired:
        for i in range(2, width, 2):
            if not np.array_equal(data[i], data[0]):
                raise ValueError(f"{path}: scale column {i + 1} differs from the first")
        columns = [data[0]] + [data[i] for i in range(1, width, 2)]
    else:
        columns = list(data)

    # TIME ORDER
    # ngspice prints nine significant digits, so time points closer than that
    # come out equal. Such repeats are merged, keeping the last, while time
    # that goes backwards is refused.
    time = columns[0]
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0))
        raise ValueError(f"{path}: time goes backwards after {time[index]:.6e} s (sample {index + 1})")
    keep = np.append(steps > 0, True)
    if keep.sum() < 2:
        raise ValueError(f"{path}: time does not increase")
    return tuple(column[keep] for column in columns)
