"""Waveform measurements: crossings, charge, energy, hold-off and counts."""

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(RuntimeError):
    """A measurement could not find its event or read its input."""


def crossings(time, signal, level, edge):
    """Times where signal crosses level, edge "rise", "fall" or "both", linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal differ in shape")

    # A sample exactly on the level counts with the side it leaves to.
    above = signal > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        changes = changes[above[changes + 1]]
    elif edge == "fall":
        changes = changes[~above[changes + 1]]

    before, after = signal[changes], signal[changes + 1]
    fraction = np.where(after != before, -before / np.where(after != before, after - before, 1), 0.0)
    return time[changes] + fraction * (time[changes + 1] - time[changes])


def crossing(time, signal, level, edge, after=None, what="signal"):
    """First crossing at or after a time; fails if there is none."""
    found = crossings(time, signal, level, edge)
    if after is not None:
        found = found[found >= after]
    if found.size == 0:
        start = "" if after is None else f" after {after * 1e9:.3f} ns"
        raise MeasureError(f"{what} never crosses {level:g} ({edge}){start}")
    return float(found[0])


def value_at(time, signal, instant):
    """Signal interpolated at one instant inside the record."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.3f} ns lies outside the record")
    return float(np.interp(instant, time, signal))


def integrate(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop <= start:
        raise MeasureError("integration window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns leaves the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(trapezoid(values, points))


def peak(time, signal, start, stop):
    """Largest value of signal from start to stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if stop < start:
        raise MeasureError("peak window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns leaves the record")
    inside = signal[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, signal)
    return float(np.max(np.concatenate((ends, inside))))


def mean(time, signal, start, stop):
    """Time average over a window."""
    return integrate(time, signal, start, stop) / (stop - start)


def event_energy(time, volts, amps, idle, window):
    """Energy that one rail delivers over window, less its idle power over the same time.

    amps is the current delivered by the rail; idle is the window (start, stop) of idle
    power taken before the event. Only delivered power counts: whatever holds a rail that
    takes current in burns that energy, so a sinking rail earns no credit.
    """
    power = np.clip(np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float), 0.0, None)
    idle_power = mean(time, power, *idle)
    start, stop = window
    return integrate(time, power, start, stop) - idle_power * (stop - start)


def holdoff_errors(measured, nominal):
    """Worst relative error in percent and the number of codes not longer than the code below."""
    measured = np.asarray(measured, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if measured.shape != nominal.shape or measured.size < 2:
        raise MeasureError("need one hold-off per code, at least two codes")
    error = np.max(np.abs(measured - nominal) / nominal) * 100
    reversals = int(np.sum(np.diff(measured) <= 0))
    return float(error), reversals


def pulses(time, signal, level):
    """(start, stop) of every excursion above level; an open last pulse ends at the record's end."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    result = []
    if signal[0] > level:
        rises = np.concatenate(([time[0]], rises))
    for start in rises:
        later = falls[falls > start]
        result.append((float(start), float(later[0]) if later.size else float(time[-1])))
    return result


def count_errors(avalanches, outputs, window):
    """Avalanches without exactly one output pulse, plus output pulses no avalanche caused.

    Each output pulse start is charged to the latest avalanche start before it, if that lies
    within window seconds; otherwise it is spurious.
    """
    avalanches = np.sort(np.asarray(avalanches, dtype=float))
    counts = np.zeros(avalanches.size, dtype=int)
    spurious = 0
    for start in outputs:
        earlier = np.nonzero(avalanches <= start)[0]
        if earlier.size and start - avalanches[earlier[-1]] <= window:
            counts[earlier[-1]] += 1
        else:
            spurious += 1
    return int(np.sum(counts != 1)) + spurious
