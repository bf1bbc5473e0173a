# ---------------------------------------------------------------------------
# waveform.py  Reader for ngspice wrdata tables
# ---------------------------------------------------------------------------
"""Reader for the text tables written by the ngspice ``wrdata`` command.

By default every vector is written as its own scale column followed by its
values. ``set wr_singlescale`` writes the scale once, in the first column, and
``set wr_vecnames`` adds one header line of vector names. A complex vector
(AC analysis) takes two columns, real then imaginary, and its name appears
twice in the header. All four layouts are accepted. Without a header the
layout is inferred from the columns, and the caller must say whether the
vectors are complex.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPAN_TOLERANCE = 1e-9
BAND_TOLERANCE = 1e-9


# ------------------------------------------------------------------ table
@dataclass(frozen=True)
class Waveform:
    path: str
    scale_name: str
    scale: np.ndarray
    names: tuple[str, ...]
    values: tuple[np.ndarray, ...]

    @property
    def time(self) -> np.ndarray:
        return self.scale

    @property
    def frequency(self) -> np.ndarray:
        return self.scale

    def index(self, key: str | int) -> int:
        text = str(key).strip()
        lowered = [name.lower() for name in self.names]
        matches = lowered.count(text.lower())
        if matches > 1:
            raise ValueError(f"{self.path}: vector name {text!r} appears {matches} times")
        if matches == 1:
            return lowered.index(text.lower())
        if text.isdigit() and 1 <= int(text) <= len(self.names):
            return int(text) - 1
        raise ValueError(
            f"{self.path}: no vector {text!r}; vectors are "
            f"{', '.join(self.names)} (or a 1-based index up to {len(self.names)})"
        )

    def column(self, key: str | int) -> np.ndarray:
        return self.values[self.index(key)]

    def real_column(self, key: str | int) -> np.ndarray:
        values = self.column(key)
        if np.iscomplexobj(values):
            raise ValueError(f"{self.path}: vector {key!r} is complex, a real vector is needed")
        return values

    def require_span(self, start: float, stop: float) -> None:
        check_span(self.scale, start, stop, label=self.path)


# ------------------------------------------------------------------ reader
def read_wrdata(
    path: str | Path,
    complex_default: bool = False,
    names: list[str] | tuple[str, ...] | None = None,
) -> Waveform:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")

    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text table (binary rawfile?)") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields:
            rows.append((number, fields))
    if not rows:
        raise ValueError(f"{path}: file is empty")

    header = None
    if not _numeric(rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if not rows:
        raise ValueError(f"{path}: header line but no data rows")

    width = len(header) if header is not None else len(rows[0][1])
    table = np.empty((len(rows), width))
    for position, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise ValueError(
                f"{path}: line {number} has {len(fields)} fields where {width} are "
                "expected (ragged or truncated row)"
            )
        try:
            table[position] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(
                f"{path}: line {number} holds a field that is not a number "
                "(truncated row?)"
            ) from None

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, col = bad[0]
        raise ValueError(
            f"{path}: NaN or infinite value at line {rows[row][0]}, column {col + 1}"
        )

    if header is not None:
        scale_name, vectors = _layout_from_header(path, header, table)
    else:
        scale_name = "scale"
        vectors = _layout_from_columns(path, table, complex_default)

    if names is not None:
        if len(names) != len(vectors):
            raise ValueError(
                f"{path}: {len(names)} names given for {len(vectors)} vectors"
            )
        vectors = [(name, columns) for name, (_, columns) in zip(names, vectors)]

    scale = table[:, 0].copy()
    check_scale(scale, label=f"{path}: {scale_name}", lines=[number for number, _ in rows])

    values = []
    for _, columns in vectors:
        if len(columns) == 2:
            values.append(table[:, columns[0]] + 1j * table[:, columns[1]])
        else:
            values.append(table[:, columns[0]].copy())
    return Waveform(
        path=str(path),
        scale_name=scale_name,
        scale=scale,
        names=tuple(name for name, _ in vectors),
        values=tuple(values),
    )


def _numeric(fields: list[str]) -> bool:
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def _layout_from_header(path, header, table):
    scale_name = header[0]
    vectors = []
    position = 1
    while position < len(header):
        name = header[position]
        if name.lower() == scale_name.lower():
            if not np.array_equal(table[:, position], table[:, 0]):
                raise ValueError(
                    f"{path}: scale column {position + 1} differs from column 1 "
                    "(vectors from different analyses?)"
                )
            position += 1
            continue
        if position + 1 < len(header) and header[position + 1] == name:
            vectors.append((name, (position, position + 1)))
            position += 2
        else:
            vectors.append((name, (position,)))
            position += 1
    if not vectors:
        raise ValueError(f"{path}: no vectors besides the scale")
    return scale_name, vectors


def _layout_from_columns(path, table, complex_values):
    width = table.shape[1]
    stride = 3 if complex_values else 2
    repeated = width % stride == 0 and all(
        np.array_equal(table[:, column], table[:, 0]) for column in range(0, width, stride)
    )
    if repeated:
        starts = range(1, width, stride)
    else:
        if (width - 1) % (stride - 1) != 0:
            raise ValueError(
                f"{path}: {width} columns do not form complex vectors "
                "(expected scale, real, imaginary)"
            )
        starts = range(1, width, stride - 1)
    vectors = [
        (str(count), tuple(range(start, start + stride - 1)))
        for count, start in enumerate(starts, start=1)
    ]
    if not vectors:
        raise ValueError(f"{path}: no vectors besides the scale")
    return vectors


# ------------------------------------------------------------------ scale checks
def check_scale(scale: np.ndarray, label: str = "scale", lines: list[int] | None = None) -> None:
    scale = np.asarray(scale)
    if scale.ndim != 1 or len(scale) == 0:
        raise ValueError(f"{label}: empty or not one-dimensional")
    if not np.all(np.isfinite(scale)):
        raise ValueError(f"{label}: NaN or infinite value")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        where = f"line {lines[first]}" if lines else f"point {first}"
        raise ValueError(f"{label}: not strictly increasing at {where}")


def check_span(scale: np.ndarray, start: float, stop: float, label: str = "waveform") -> None:
    if not stop > start:
        raise ValueError(f"{label}: empty window [{start:.6g}, {stop:.6g}]")
    slack = SPAN_TOLERANCE * (stop - start)
    if scale[0] > start + slack:
        raise ValueError(
            f"{label}: data begin at {scale[0]:.6g}, after the window start {start:.6g}"
        )
    if scale[-1] < stop - slack:
        raise ValueError(
            f"{label}: data end at {scale[-1]:.6g}, short of the window end {stop:.6g} "
            "(waveform shorter than the window)"
        )


def select_band(
    frequency: np.ndarray, fmin: float | None = None, fmax: float | None = None
) -> np.ndarray:
    frequency = np.asarray(frequency, dtype=float)
    low = frequency[0] if fmin is None else fmin
    high = frequency[-1] if fmax is None else fmax
    if high < low:
        raise ValueError(f"band [{low:.6g}, {high:.6g}] Hz is reversed")
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise ValueError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
            f"the band {low:.6g} to {high:.6g} Hz"
        )
    mask = (frequency >= low * (1 - BAND_TOLERANCE)) & (frequency <= high * (1 + BAND_TOLERANCE))
    if not mask.any():
        raise ValueError(f"no sweep point inside {low:.6g} to {high:.6g} Hz")
    return mask


# ------------------------------------------------------------------ window average
def window_average(scale: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Mean over [start, stop] by the trapezoidal rule, the ends interpolated linearly."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise ValueError("window average needs a real vector")
    values = values.astype(float)
    if scale.shape != values.shape:
        raise ValueError("scale and values differ in length")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinite entries")
    check_scale(scale)
    check_span(scale, start, stop)
    inside = (scale > start) & (scale < stop)
    points = np.concatenate(([start], scale[inside], [stop]))
    samples = np.interp(points, scale, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))
