"""Reading ngspice output and checking measurement inputs."""

import math
from pathlib import Path

import numpy as np


def read_wrdata(path, columns):
    """Return the requested columns of an ngspice ``wrdata`` file.

    ``wrdata`` writes an x,y pair per vector, so the file for vectors v1 and
    v2 has the columns x, v1, x, v2. ``columns`` is a sequence of zero-based
    column indices and a tuple of 1-D float arrays is returned in the same
    order. A first line made only of names (``set wr_vecnames``) is skipped.
    """
    path = Path(path)
    columns = list(columns)
    if not columns:
        raise ValueError("no columns requested")
    for column in columns:
        if isinstance(column, bool) or not isinstance(column, (int, np.integer)) or column < 0:
            raise ValueError(f"column index must be a non-negative integer, got {column!r}")

    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise ValueError(f"{path}: file not found") from error
    except OSError as error:
        raise ValueError(f"{path}: cannot read file ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if lines and not any(_is_number(token) for token in lines[0][1]):
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: file contains no data")

    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise ValueError(
                f"{path}, line {number}: expected {width} columns, found {len(tokens)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise ValueError(f"{path}, line {number}: non-numeric value {bad!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: NaN or infinite value")
        rows.append(row)

    data = np.array(rows)
    for column in columns:
        if column >= width:
            raise ValueError(f"{path}: column {column} requested, file has {width} columns")
    return tuple(data[:, column].copy() for column in columns)


def vector(values, name):
    """Return ``values`` as a 1-D float array with finite, non-empty content."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def trace(x, y, x_name, y_name, minimum=2):
    """Check a sampled waveform and return it as two float arrays.

    The abscissa must be strictly increasing, which is what ngspice produces
    for both transient and AC sweeps.
    """
    x = vector(x, x_name)
    y = vector(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} and {y_name} differ in length ({x.size} and {y.size})")
    if x.size < minimum:
        raise ValueError(f"at least {minimum} points are needed, got {x.size}")
    if np.any(np.diff(x) <= 0):
        index = int(np.argmax(np.diff(x) <= 0))
        raise ValueError(
            f"{x_name} is not strictly increasing at index {index + 1} "
            f"({x[index]!r} then {x[index + 1]!r})")
    return x, y


def scalar(value, name):
    """Return ``value`` as a finite float."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number!r}")
    return number


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
