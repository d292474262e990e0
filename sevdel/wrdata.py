# ------------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata text files
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np


def _parse_rows(lines, path):
    rows = []
    for number, line in lines:
        try:
            rows.append([float(token) for token in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
    return rows


def read(path, names, singlescale=None, complex_values=False, scale="time", monotonic=True):
    """Return {scale: x, name: values} for the vectors in ``names``.

    ``singlescale`` None detects the layout from the header or the column
    count.  ``monotonic`` requires a strictly increasing scale.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or scale in names:
        raise ValueError(f"duplicate names in {names} (scale {scale!r})")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # Split header and data
    lines = [(number, line) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = None
    first = lines[0][1].split()
    try:
        [float(token) for token in first]
    except ValueError:
        header = first
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")
    rows = _parse_rows(lines, path)
    width = len(rows[0])
    for (number, _), row in zip(lines, rows):
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {width}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value in the data")

    # Column layout
    # Without wr_singlescale every vector carries its own scale column, and
    # a complex vector takes two columns (real, imaginary).
    per_vector = 2 if complex_values else 1
    single_width = 1 + per_vector * len(names)
    split_width = (1 + per_vector) * len(names)
    if singlescale is None:
        singlescale = width == single_width
        repeated = width % 2 == 0 and width > 2 and all(
            np.array_equal(data[:, column], data[:, 0]) for column in range(2, width, 2))
        if singlescale and header is None and repeated and width != split_width:
            raise ValueError(f"{path}: {width} columns look like {width // 2} vectors with a "
                             f"scale each, not {len(names)} with one scale")
    expected = single_width if singlescale else split_width
    if width != expected:
        raise ValueError(f"{path}: {width} columns, expected {expected} for {len(names)} "
                         f"{'complex ' if complex_values else ''}vectors "
                         f"({'one scale' if singlescale else 'a scale each'})")
    if header is not None and len(header) != width:
        raise ValueError(f"{path}: header has {len(header)} names for {width} columns")

    # Vectors
    result = {scale: data[:, 0].copy()}
    step = per_vector if singlescale else per_vector + 1
    for index, name in enumerate(names):
        first_column = 1 + index * step if singlescale else index * step + 1
        if not singlescale and not np.array_equal(data[:, index * step], data[:, 0]):
            raise ValueError(f"{path}: scale of {name} differs from the first scale")
        if header is not None and header[first_column].lower() != name.lower():
            raise ValueError(f"{path}: column {first_column + 1} is {header[first_column]!r}, "
                             f"expected {name!r}")
        if complex_values:
            result[name] = data[:, first_column] + 1j * data[:, first_column + 1]
        else:
            result[name] = data[:, first_column].copy()

    if monotonic and result[scale].size > 1 and np.any(np.diff(result[scale]) <= 0):
        raise ValueError(f"{path}: {scale} is not strictly increasing")
    return result
