"""Edge and level measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds non-finite samples")
    return time, values


def crossings(time, values, level, edge, start=-np.inf, stop=np.inf):
    """Interpolated times at which values cross level, edge 'rise' or 'fall', inside [start, stop]."""
    time, values = _check(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    result = t0 + fraction * (t1 - t0)
    return result[(result >= start) & (result <= stop)]


def first_crossing(time, values, level, edge, start=-np.inf, stop=np.inf):
    found = crossings(time, values, level, edge, start, stop)
    if found.size == 0:
        raise MeasureError(f"no {edge} through {level:g} between {start:g} and {stop:g}")
    return float(found[0])


def last_crossing(time, values, level, start=-np.inf, stop=np.inf):
    """Last crossing of level in either direction, or None if the signal never crosses."""
    both = np.concatenate([crossings(time, values, level, "rise", start, stop),
                           crossings(time, values, level, "fall", start, stop)])
    return float(both.max()) if both.size else None


def value_at(time, values, when):
    time, values = _check(time, values)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} is outside the waveform")
    return float(np.interp(when, time, values))


def peak(time, values, start, stop):
    time, values = _check(time, values)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    return float(values[inside].max())


def energy(time, current, volts, start, stop):
    """Energy drawn from a supply of fixed voltage whose source current ngspice reports (negative when it delivers)."""
    time, current = _check(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} is outside the waveform")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    delivered = -np.interp(grid, time, current)
    return float(volts * np.trapezoid(delivered, grid))


def plateau(time, values, start, stop):
    """Level of a pulse: the median over the middle half of the span where it stands above half its peak.

    The median of the middle half leaves out the edges and the kick that the driver's gate-drain
    capacitance gives the line when the pulse ends.
    """
    top = peak(time, values, start, stop)
    half = top / 2
    rises = crossings(time, values, half, "rise", start, stop)
    falls = crossings(time, values, half, "fall", start, stop)
    if rises.size == 0:
        raise MeasureError(f"no pulse between {start:g} and {stop:g}")
    begin = float(rises[0])
    later = falls[falls > begin]
    end = float(later[0]) if later.size else stop
    quarter = (end - begin) / 4
    grid = np.linspace(begin + quarter, end - quarter, 201)
    return float(np.median(np.interp(grid, np.asarray(time, float), np.asarray(values, float))))
