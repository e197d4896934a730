"""Tables over (Vin / VDD, Vout / VDD, VDD) in ngspice's table3D file format, and the same lookup in Python."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class TableError(RuntimeError):
    pass


def to_asinh(current, scale):
    return np.arcsinh(np.asarray(current, dtype=float) / scale)


def from_asinh(value, scale):
    return scale * np.sinh(np.asarray(value, dtype=float))


def asinh_scale(currents, inside, share=0.1):
    """I0 for asinh(I / I0): a share of the smallest current magnitude at the points inside the rails."""
    magnitudes = np.abs(np.asarray(currents, dtype=float)[np.asarray(inside, dtype=bool)])
    if magnitudes.size == 0:
        raise TableError("no grid point lies inside the rails")
    smallest = float(magnitudes.min())
    if not smallest > 0 or not math.isfinite(smallest):
        raise TableError(f"the smallest current inside the rails is {smallest!r}, so asinh has no scale")
    return share * smallest


@dataclass
class Table:
    """values[k, j, i] at x[i], y[j], z[k], the order table3D reads."""

    x: np.ndarray
    y: np.ndarray
    z: np.ndarray
    values: np.ndarray
    labels: tuple = ("Vin / VDD", "Vout / VDD", "VDD")

    def __post_init__(self):
        self.x, self.y, self.z = (np.asarray(axis, dtype=float) for axis in (self.x, self.y, self.z))
        self.values = np.asarray(self.values, dtype=float)
        for label, axis in (("x", self.x), ("y", self.y), ("z", self.z)):
            if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"the {label} axis is not increasing with two points or more")
        shape = (self.z.size, self.y.size, self.x.size)
        if self.values.shape != shape:
            raise TableError(f"table of shape {self.values.shape} does not match its axes {shape}")
        if not np.all(np.isfinite(self.values)):
            raise TableError("the table holds a non-finite value")

    def __call__(self, x, y, z):
        """Trilinear lookup, held at the edge outside the axes as table3D holds it."""
        weights = []
        for axis, value in ((self.x, x), (self.y, y), (self.z, z)):
            value = min(max(float(value), axis[0]), axis[-1])
            index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
            share = (value - axis[index]) / (axis[index + 1] - axis[index])
            weights.append((index, share))
        (i, u), (j, v), (k, w) = weights
        cube = self.values[k:k + 2, j:j + 2, i:i + 2]
        return float(np.einsum("kji,k,j,i->", cube, [1 - w, w], [1 - v, v], [1 - u, u]))

    def text(self, title):
        lines = [f"* {title}", "* x, y and z counts"]
        lines += [str(self.x.size), str(self.y.size), str(self.z.size)]
        lines += [f"* x: {self.labels[0]}", _row(self.x), f"* y: {self.labels[1]}", _row(self.y),
                  f"* z: {self.labels[2]}", _row(self.z)]
        for k, level in enumerate(self.z):
            lines.append(f"* VDD = {level:.4g} V" if self.labels[2] == "VDD" else f"* {self.labels[2]} = {level:.4g}")
            lines += [_row(row) for row in self.values[k]]
        return "\n".join(lines) + "\n"

    def write(self, path, title):
        Path(path).write_text(self.text(title))


def _row(values):
    return " ".join(f"{value:.10g}" for value in values)


def _numbers(line, count, what, path):
    try:
        numbers = [float(word) for word in line.split()]
    except ValueError:
        raise TableError(f"{path}: {what} is not a row of numbers: {line[:60]!r}") from None
    if len(numbers) != count:
        raise TableError(f"{path}: {what} holds {len(numbers)} numbers, not {count}")
    return numbers


def read(path):
    """A table3D file, with every count checked; ngspice itself would fill a short table with zeros."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise TableError(f"cannot read table {path}: {error}") from None
    lines = [line for line in lines if line and not line.startswith("*")]
    if len(lines) < 6:
        raise TableError(f"{path}: fewer than six lines of counts and axes")
    try:
        counts = [int(lines[index]) for index in range(3)]
    except ValueError:
        raise TableError(f"{path}: the first three lines are not counts") from None
    nx, ny, nz = counts
    x = _numbers(lines[3], nx, "the x axis", path)
    y = _numbers(lines[4], ny, "the y axis", path)
    z = _numbers(lines[5], nz, "the z axis", path)
    rows = lines[6:]
    if len(rows) != ny * nz:
        raise TableError(f"{path}: {len(rows)} table rows where {ny} by {nz} are needed")
    values = np.array([_numbers(row, nx, f"row {index + 1}", path) for index, row in enumerate(rows)])
    return Table(x, y, z, values.reshape(nz, ny, nx))
