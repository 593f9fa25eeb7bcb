import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def read_wrdata(path, complex_data=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (scale, vectors), with vectors a dict of name to array. In a
    complex file every vector takes two columns under the same name, the real
    part and then the imaginary part.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path}: blank header line")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(cells)} columns, the header has {len(names)}")
        row = []
        for cell in cells:
            try:
                value = float(cell)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {cell!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {cell} in the data")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    table = np.array(rows)

    scale_name = names[0]
    scale = table[:, 0]
    width = 2 if complex_data else 1
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if complex_data and names[column + 1:column + 2] != [name]:
            raise MeasurementError(
                f"{path}: complex vector {name} lacks its imaginary column")
        if name in vectors:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        if complex_data:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
        column += width

    # "wrdata all" repeats the scale as an ordinary vector.
    if scale_name in vectors:
        copy = vectors.pop(scale_name)
        if not np.array_equal(copy, scale):
            raise MeasurementError(f"{path}: vector {scale_name} differs from the scale")
    if not vectors:
        raise MeasurementError(f"{path}: no vectors besides the scale {scale_name}")
    return scale, vectors
