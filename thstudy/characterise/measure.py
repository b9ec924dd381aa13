import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path: str | Path, columns: list[str]) -> dict:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in columns]
    if [name.lower() for name in header] != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(wanted):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(wanted)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(["time"] + list(columns))}


# CROSSINGS

def crossing(time, volts, level: float, rising: bool, after: float = -math.inf) -> float:
    """First time at or after 'after' that the waveform passes level in the given sense."""
    time, volts = np.asarray(time), np.asarray(volts)
    if rising:
        hits = np.nonzero((volts[:-1] < level) & (volts[1:] >= level) & (time[1:] >= after))[0]
    else:
        hits = np.nonzero((volts[:-1] > level) & (volts[1:] <= level) & (time[1:] >= after))[0]
    if hits.size == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} V after {after:.4g} s")
    i = hits[0]
    return float(time[i] + (level - volts[i]) * (time[i + 1] - time[i]) / (volts[i + 1] - volts[i]))


def delay(time, driver, output, vdd: float, driver_rising: bool, output_rising: bool,
          after: float, threshold: float = 0.5) -> float:
    start = crossing(time, driver, threshold * vdd, driver_rising, after)
    return crossing(time, output, threshold * vdd, output_rising, start) - start


def slew(time, volts, vdd: float, rising: bool, after: float, lower: float = 0.2, upper: float = 0.8) -> float:
    """Time between the lower and upper thresholds, in the edge's own order."""
    first, second = (lower, upper) if rising else (upper, lower)
    start = crossing(time, volts, first * vdd, rising, after)
    return crossing(time, volts, second * vdd, rising, start) - start


def settled(volts, level: float, vdd: float, share: float = 0.02) -> bool:
    return abs(float(volts[-1]) - level) <= share * vdd


# CHARGE AND ENERGY

def integral(time, values, start: float, stop: float) -> float:
    """Trapezoidal integral between two times, interpolating at both ends."""
    time, values = np.asarray(time), np.asarray(values)
    # ngspice may stop a rounding short of the requested end
    if time[-1] < stop <= time[-1] * (1 + 1e-6):
        stop = float(time[-1])
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)
