"""Waveform measurements for the azul-tock benches.

Every function raises MeasureError rather than returning a number it could
not really measure, so a bench that loses a trace fails instead of passing.
"""

import math
from pathlib import Path

import numpy as np


ELECTRONS_PER_FC = 6241.509


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Read an ngspice wrdata file into `count` columns.

    wrdata writes a scale column before every vector, so a file of two
    vectors has four columns. We keep the first scale and each value column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return read_columns_from_lines(path.read_text().splitlines(), count, path)


def read_columns_from_lines(lines, count, source="input"):
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{source}:{number}: not a number row") from None
        if len(values) != 2 * count - 2:
            raise MeasureError(f"{source}:{number}: {len(values)} fields, expected {2 * count - 2}")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError(f"{source}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{source}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{source}: scale is not increasing")
    return [data[:, column] for column in range(count)]


def integrated_rms(frequency, density):
    """Integrate a noise density (V/sqrt(Hz)) over frequency to an rms value."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("noise spectrum needs matching frequency and density arrays")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    power = np.trapezoid(density ** 2, frequency)
    return math.sqrt(power)


def crossing(time, value, level, direction="rise", start=None):
    """Time and slope of the first crossing of `level` after `start`.

    The slope is the straight line through the two samples around the
    crossing, so the transient must be sampled finely there.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"unknown direction {direction!r}")
    sign = 1.0 if direction == "rise" else -1.0
    above = sign * (value - level) > 0
    first = 0 if start is None else int(np.searchsorted(time, start))
    for index in range(max(first, 1), len(time)):
        if above[index] and not above[index - 1]:
            dt = time[index] - time[index - 1]
            dv = value[index] - value[index - 1]
            when = time[index - 1] + (level - value[index - 1]) * dt / dv
            return when, dv / dt
    raise MeasureError(f"no {direction} crossing of {level:.4g}")


def jitter_ps(noise_rms, slope):
    """Jitter estimate in ps: rms noise (V) over the crossing slope (V/s)."""
    if noise_rms <= 0 or not math.isfinite(noise_rms):
        raise MeasureError("noise must be positive")
    if slope <= 0 or not math.isfinite(slope):
        raise MeasureError("the threshold crossing must rise")
    return noise_rms / slope * 1e12


def rising_edges(time, value, level):
    """Times of every rising crossing of `level`."""
    value = np.asarray(value, dtype=float)
    time = np.asarray(time, dtype=float)
    above = value > level
    indices = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    return [float(time[index]) for index in indices]


def edges_at_and_after(times, rise, fall):
    """Edges from `rise` up to `fall`, and edges from `fall` on.

    Both counts are only meaningful when the pulse itself was seen, so an
    edge before `rise` or a fall that is not after the rise is an error.
    """
    if not fall > rise:
        raise MeasureError(f"fall at {fall:.4g} s is not after rise at {rise:.4g} s")
    times = np.asarray(times, dtype=float)
    if np.any(times < rise):
        raise MeasureError(f"an edge at {times.min():.4g} s comes before the rise")
    return int(np.sum(times < fall)), int(np.sum(times >= fall))


def settle_time(time, value, final, tolerance, start):
    """Time after `start` from which `value` stays within `tolerance` of `final`.

    Returns 0 when it never leaves the band. A trace that ends outside the
    band has not settled, which is an error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    outside = np.abs(value - final) > tolerance
    outside &= time >= start
    if outside[-1]:
        raise MeasureError("trace ends outside the settling band")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1] - start)


def inl_percent(charges, peaks):
    """Largest deviation of the peaks from their least-squares line, in
    percent of the peak at the largest charge."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.size < 3 or charges.shape != peaks.shape:
        raise MeasureError("linearity needs at least three charges with a peak each")
    slope, offset = np.polyfit(charges, peaks, 1)
    if slope <= 0:
        raise MeasureError("the peak must grow with charge")
    deviation = np.abs(peaks - (slope * charges + offset))
    return float(deviation.max() / peaks[np.argmax(charges)] * 100.0)


def trim_thresholds(codes, trips, gain):
    """Charge threshold of each code in electrons, from the vth at which the
    discriminator trips with the CSA at its baseline.

    A lower trip voltage means that out must rise further past vth, so the
    threshold in charge is the negative trip voltage over the gain.
    """
    codes = np.asarray(codes, dtype=float)
    if not np.array_equal(codes, np.arange(16)):
        raise MeasureError("trim needs the trip voltage of codes 0 to 15 in order")
    if gain <= 0:
        raise MeasureError("gain must be positive")
    return -np.asarray(trips, dtype=float) / gain * ELECTRONS_PER_FC * 1e15


def trim_steps(thresholds):
    """The 15 threshold steps between adjacent codes, in electrons."""
    return [float(step) for step in np.diff(thresholds)]


def trim_spans(thresholds):
    """Shift of code 15 above and code 0 below mid-scale (codes 7 and 8)."""
    middle = (thresholds[7] + thresholds[8]) / 2
    return [float(thresholds[15] - middle), float(middle - thresholds[0])]
