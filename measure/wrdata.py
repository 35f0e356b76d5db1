"""Reader for the column files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A run left no usable data, so no figure can be given."""


def read_columns(path, names):
    """Return {name: array} from a wrdata file written with the vectors in `names` order.

    wrdata writes the scale before every vector, so a file of n vectors has 2n columns
    (complex vectors take three: scale, real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (the simulation did not write it)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows of unequal width {sorted(widths)}")
    data = np.array(rows)
    width = data.shape[1]
    if width == 2 * len(names):
        columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    elif width == 3 * len(names):
        columns = {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
                   for index, name in enumerate(names)}
    else:
        raise MeasureError(f"{path}: {width} columns for {len(names)} vectors {names}")
    columns["scale"] = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return columns


def run_dir():
    """The run folder that the sign-off tool names in SIGNOFF_DIR (the current folder otherwise)."""
    import os
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def emit(name, value, digits=5):
    """Print a figure in the form the sign-off tool reads."""
    if not np.isfinite(value):
        raise MeasureError(f"{name}: not finite ({value})")
    print(f"{name} = {value:.{digits}g}")
