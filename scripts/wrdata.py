"""Reader for ngspice wrdata files"""

import math
import os

import numpy as np

# Scale columns written for different vectors of one plot are printed from
# the same value, but the comparison keeps a little slack for rounding.
SCALE_SLACK = 1e-9


class WrdataError(Exception):
    pass


def resolve(path):
    if os.path.isabs(path):
        return path
    return os.path.join(os.environ.get("SIGNOFF_DIR") or os.getcwd(), path)


def parse(text, vectors, complex_values=False, label="wrdata", min_points=2):
    width = 3 if complex_values else 2
    columns = vectors * width
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # check the layout of every line
        if len(fields) != columns:
            raise WrdataError(
                f"{label}: line {number} has {len(fields)} columns, expected "
                f"{columns} for {vectors} {'complex' if complex_values else 'real'} "
                f"vector(s): {line.strip()[:80]!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(
                f"{label}: line {number} is not numeric: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(
                f"{label}: line {number} is not finite: {line.strip()[:80]!r}")

        # check the repeated scale columns
        scale = values[0]
        for index in range(1, vectors):
            other = values[index * width]
            if abs(other - scale) > SCALE_SLACK * max(abs(scale), abs(other), 1e-300):
                raise WrdataError(
                    f"{label}: line {number} repeats the scale as {other!r} in "
                    f"vector {index + 1}, expected {scale!r}")
        rows.append(values)

    if not rows:
        raise WrdataError(f"{label}: no data lines")
    if len(rows) < min_points:
        raise WrdataError(f"{label}: {len(rows)} points, at least {min_points} needed")

    data = np.array(rows)
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise WrdataError(
            f"{label}: scale does not increase at point {first + 2} "
            f"({scale[first]!r} then {scale[first + 1]!r})")

    result = []
    for index in range(vectors):
        start = index * width
        if complex_values:
            result.append(data[:, start + 1] + 1j * data[:, start + 2])
        else:
            result.append(data[:, start + 1].copy())
    return scale.copy(), result


def read(path, vectors, complex_values=False, min_points=2):
    full = resolve(path)
    if not os.path.isfile(full):
        raise WrdataError(f"{path}: file not found (looked for {full})")
    with open(full, encoding="ascii", errors="replace") as stream:
        text = stream.read()
    if not text.strip():
        raise WrdataError(f"{path}: file is empty")
    return parse(text, vectors, complex_values, label=path, min_points=min_points)
