# ngspice wrdata reader

from pathlib import Path

import numpy as np


def _compact(text):
    return "".join(text.split()).lower()


def _check_header(path, tokens, line, names):
    scale = tokens[0]
    expected = "".join(scale + name for name in names)
    if _compact(line) != _compact(expected):
        raise ValueError(f"{path.name}: header '{' '.join(tokens)}' does not name {names}")


def read_wrdata(path, names):
    """Scale and vectors from an ngspice wrdata file.

    Every vector takes two columns (scale, value). A header line, written when
    wr_vecnames is set, is checked against names. Returns (time, values) with
    values a dict keyed by name.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read wrdata file {path}: {error.strerror}") from error

    # Drop blank lines and the optional header
    rows = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise ValueError(f"{path.name} is empty")
    first = rows[0][1].split()
    try:
        float(first[0])
    except ValueError:
        _check_header(path, first, rows[0][1], names)
        rows = rows[1:]
        if not rows:
            raise ValueError(f"{path.name} holds a header and no data")

    # Parse numbers
    columns = 2 * len(names)
    table = np.empty((len(rows), columns))
    for index, (number, line) in enumerate(rows):
        tokens = line.split()
        if len(tokens) != columns:
            raise ValueError(
                f"{path.name} line {number}: {len(tokens)} columns, expected {columns} for {len(names)} vectors"
            )
        for column, token in enumerate(tokens):
            try:
                table[index, column] = float(token)
            except ValueError:
                raise ValueError(f"{path.name} line {number}: '{token}' is not a number") from None
    finite = np.all(np.isfinite(table), axis=1)
    if not np.all(finite):
        number = rows[int(np.argmin(finite))][0]
        raise ValueError(f"{path.name} line {number}: non-finite value")

    # Check the scale
    time = table[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path.name}: scale of {names[column // 2]} differs from the first")
    if len(time) < 2:
        raise ValueError(f"{path.name} holds a single point")
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise ValueError(f"{path.name} line {number}: time does not increase")

    values = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, values
