"""AC measurements on the filter testbench sweeps: gain, centre, bandwidth, Q and S11."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf

S11_FREQUENCY = 915e6
Z0_DIFFERENTIAL = 100.0

# We use the half-power level (3.01 dB) rather than 3.00 dB, so that the
# bandwidth of a single resonator is exactly f0/Q.
HALF_POWER_DB = 10 * np.log10(2)


class MeasurementError(Exception):
    pass


@dataclass
class AcResult:
    centre: float
    gain_db: float
    bandwidth: float
    q: float
    s11_db: float


def read_wrdata(path, scale="frequency"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    if header[0] != scale:
        raise MeasurementError(f"{path}: first column is '{header[0]}', expected '{scale}'")

    table = np.empty((len(rows), len(header)))
    for row_index, row in enumerate(rows):
        line_number = row_index + 2
        if len(row) != len(header):
            raise MeasurementError(
                f"{path}:{line_number}: {len(row)} fields, header has {len(header)}")
        for column, text in enumerate(row):
            try:
                table[row_index, column] = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{line_number}: bad number '{text}'") from None
            if not np.isfinite(table[row_index, column]):
                raise MeasurementError(f"{path}:{line_number}: {header[column]} is {text}")

    # ngspice writes a transient breakpoint more than once, so a repeated time keeps its last point
    if scale == "time":
        repeated = np.append(np.diff(table[:, 0]) == 0, False)
        table = table[~repeated]
    if len(table) < 3:
        raise MeasurementError(f"{path}: {len(table)} points, at least 3 are needed")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: {scale} does not increase")

    # complex vectors appear as two adjacent columns of the same name
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return frequency, vectors


def magnitude_db(values):
    return 20 * np.log10(np.abs(values))


def find_peak(frequency, db):
    """Return (frequency, level) of the maximum, refined by a parabola in dB."""
    i = int(np.argmax(db))
    if i == 0 or i == len(db) - 1:
        raise MeasurementError(f"peak at the sweep edge ({frequency[i] / 1e6:.1f} MHz)")

    x = frequency[i - 1:i + 2] - frequency[i]
    a, b, c = np.polyfit(x, db[i - 1:i + 2], 2)
    if a >= 0:
        return frequency[i], db[i]
    vertex = -b / (2 * a)
    return frequency[i] + vertex, c - b * b / (4 * a)


def _crossing(f1, db1, f2, db2, level):
    return f1 + (level - db1) * (f2 - f1) / (db2 - db1)


def half_power_edges(frequency, db):
    """Return the lower and upper half-power frequencies nearest the peak."""
    i = int(np.argmax(db))
    _, peak_db = find_peak(frequency, db)
    level = peak_db - HALF_POWER_DB
    if db[i] < level:
        raise MeasurementError("sweep too coarse to resolve the peak")

    below = np.flatnonzero(db[:i] < level)
    if below.size == 0:
        raise MeasurementError(
            f"lower half-power edge is below the sweep start ({frequency[0] / 1e6:.1f} MHz)")
    j = below[-1]
    lower = _crossing(frequency[j], db[j], frequency[j + 1], db[j + 1], level)

    below = np.flatnonzero(db[i + 1:] < level)
    if below.size == 0:
        raise MeasurementError(
            f"upper half-power edge is above the sweep end ({frequency[-1] / 1e6:.1f} MHz)")
    j = i + 1 + below[0]
    upper = _crossing(frequency[j - 1], db[j - 1], frequency[j], db[j], level)
    return lower, upper


def s11_db(frequency, zin, at=S11_FREQUENCY, z0=Z0_DIFFERENTIAL):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at / 1e6:.1f} MHz is outside the sweep")
    port = rf.Network.from_z(np.reshape(zin, (-1, 1, 1)),
                             frequency=rf.Frequency.from_f(frequency, unit="Hz"), z0=z0)
    point = port.interpolate(rf.Frequency.from_f([at], unit="Hz"))
    return float(point.s_db[0, 0, 0])


def fit_q_cell(codes, q, always_on):
    """Fit 1/Q(c) = 1/Q0 - (A + c) k and return (Q0, k)."""
    codes = np.asarray(codes, dtype=float)
    if np.unique(codes).size < 2:
        raise MeasurementError("the Q-cell fit needs at least two distinct codes")
    slope, intercept = np.polyfit(codes, 1 / np.asarray(q, dtype=float), 1)
    k = -slope
    inverse_q0 = intercept + always_on * k
    if inverse_q0 <= 0:
        raise MeasurementError(f"fitted 1/Q0 = {inverse_q0:.4g} is not positive")
    return 1 / inverse_q0, k


def measure_sweep(path):
    frequency, vectors = read_wrdata(path)
    missing = [name for name in ("vin", "vout", "iin") if name not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")

    vin, vout, iin = vectors["vin"], vectors["vout"], vectors["iin"]
    if np.any(vin == 0) or np.any(iin == 0):
        raise MeasurementError(f"{path}: vin or iin is zero, so H or Zin is undefined")
    db = magnitude_db(vout / vin)
    if not np.all(np.isfinite(db)):
        raise MeasurementError(f"{path}: vout is zero, so |H| in dB is undefined")

    try:
        centre, gain_db = find_peak(frequency, db)
        lower, upper = half_power_edges(frequency, db)
        s11 = s11_db(frequency, vin / iin)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    bandwidth = upper - lower
    return AcResult(centre, gain_db, bandwidth, centre / bandwidth, s11)
