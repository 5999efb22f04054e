# Waveform files from ngspice wrdata

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or record that cannot give a trustworthy figure."""


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(path, lines, first_row):
    rows = []
    width = None
    for number, line in lines:
        tokens = line.split()
        if width is None:
            width = len(tokens)
        if len(tokens) != width:
            raise WaveformError(
                f"{path}: line {number} has {len(tokens)} columns, "
                f"line {first_row} has {width} (ragged or truncated file)")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise WaveformError(
                f"{path}: line {number} holds the non-numeric token {bad!r}") from None
        for token, value in zip(tokens, values):
            if not math.isfinite(value):
                raise WaveformError(
                    f"{path}: line {number} holds the non-finite value {token!r}")
        rows.append(values)
    return np.array(rows, dtype=float)


def _fold_multiscale(path, header, data):
    # Fold x y x y pairs onto one scale when every pair repeats the first scale
    scale = header[0]
    count = len(header)
    if count < 4 or count % 2 or any(header[i] != scale for i in range(0, count, 2)):
        return header, data
    for column in range(2, count, 2):
        if not np.array_equal(data[:, column], data[:, 0]):
            raise WaveformError(
                f"{path}: column {column} repeats the name {scale!r} "
                f"but its values differ from the first scale")
    keep = [0] + list(range(1, count, 2))
    return [header[i] for i in keep], data[:, keep]


def read_wrdata(path, names=None, breakpoints=False):
    """Read an ngspice wrdata file into a dict of name -> numpy array.

    With breakpoints=True a row that repeats the time of the row before it is
    dropped, keeping the later one, because a transient stopped and resumed
    writes its breakpoint twice, and two points either side of a source's
    breakpoint can print alike. Time must still never go backwards.

    A header line of vector names (set wr_vecnames) is used when present,
    with the names lowered to match ngspice, otherwise the columns are named col0, col1 and so on. The multi-scale
    form (time v1 time v2 ...) is folded onto one time column. Lines that
    begin with # ahead of the data are skipped. When names is given, only
    the scale column and those vectors are returned, keyed as requested
    and looked up without regard to case.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    # Collect numbered non-blank lines
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if not lines and line.lstrip().startswith("#"):
            continue
        lines.append((number, line))
    if not lines:
        raise WaveformError(f"{path}: empty file, no header and no data")

    # Split header from data
    first_number, first_line = lines[0]
    tokens = first_line.split()
    numeric = [_is_number(token) for token in tokens]
    if all(numeric):
        header = None
        body = lines
    elif not any(numeric):
        header = [token.lower() for token in tokens]
        body = lines[1:]
        if not body:
            raise WaveformError(f"{path}: header line but no data rows")
    else:
        raise WaveformError(
            f"{path}: line {first_number} mixes names and numbers (garbled header)")

    data = _parse_rows(path, body, body[0][0])
    if header is None:
        header = [f"col{i}" for i in range(data.shape[1])]
    elif len(header) != data.shape[1]:
        raise WaveformError(
            f"{path}: header names {len(header)} vectors but the rows "
            f"have {data.shape[1]} columns")
    else:
        header, data = _fold_multiscale(path, header, data)

    # Reject duplicate names
    seen = set()
    for name in header:
        if name in seen:
            raise WaveformError(f"{path}: vector {name!r} appears twice in the header")
        seen.add(name)

    # Drop breakpoints written twice
    scale = data[:, 0]
    if breakpoints and header[0] in ("time", "col0"):
        keep = np.append(np.diff(scale) != 0, True)
        data = data[keep]
        scale = data[:, 0]

    # Check the scale
    if header[0] in ("time", "col0") and np.any(np.diff(scale) <= 0):
        index = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise WaveformError(
            f"{path}: {header[0]} is not strictly increasing at data row {index + 1} "
            f"({scale[index - 1]!r} then {scale[index]!r})")

    waves = {name: data[:, i].copy() for i, name in enumerate(header)}
    if names is None:
        return waves

    # Pick the requested vectors
    selected = {header[0]: waves[header[0]]}
    for name in names:
        key = name.lower()
        if key not in waves:
            raise WaveformError(
                f"{path}: no vector {name!r}, the file holds {', '.join(header)}")
        selected[name] = waves[key]
    return selected
