"""Waveform measurements shared by the command benches and post scripts."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, scale):
    """Names and rows of an ngspice wrdata file (wr_singlescale and wr_vecnames set) on one scale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            raw = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no vector names on a {scale} scale in the first line")
    if raw.shape[1] != len(header):
        raise MeasureError(f"{path}: {raw.shape[1]} columns under {len(header)} names")
    if raw.shape[0] < 10:
        raise MeasureError(f"{path}: only {raw.shape[0]} rows")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    return header, raw


def read_wrdata(path, names):
    """Read the named vectors of an ngspice wrdata file of a transient run."""
    header, raw = read_table(path, "time")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: vectors missing: {' '.join(missing)}")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: raw[:, header.index(name)] for name in names}


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, signal))


def mean_between(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def steps(time, signal, threshold, settle):
    """Midpoint times and signed sizes of the steps in a piecewise-flat signal.

    A step is a change of more than threshold that is complete within settle seconds; its time is
    where the signal passes halfway between the levels before and after it.
    """
    events = []
    level = float(signal[0])
    position = 0
    while True:
        moved = np.nonzero(np.abs(signal[position:] - level) > threshold)[0]
        if len(moved) == 0:
            return events
        detected = float(time[position + moved[0]])
        if detected + settle > time[-1]:
            raise MeasureError(f"the step at {detected:g} s does not settle inside the record")
        new_level = value_at(time, signal, detected + settle)
        mask = (time >= detected - settle) & (time <= detected + settle)
        half = 0.5 * (level + new_level)
        found = crossings(time[mask], signal[mask], half, rising=new_level > level)
        if len(found) != 1:
            raise MeasureError(f"the step at {detected:g} s is not monotonic")
        events.append((float(found[0]), new_level - level))
        level = new_level
        position = int(np.searchsorted(time, detected + settle))


def pulse(time, signal, start, stop, baseline_window):
    """Baseline, peak excursion (signed) and peak time of a pulse between start and stop.

    The baseline is the mean over baseline_window seconds before start; the peak is the sample of
    largest excursion from it.
    """
    baseline = mean_between(time, signal, start - baseline_window, start)
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError("too few samples in the pulse window")
    excursion = signal[mask] - baseline
    index = int(np.argmax(np.abs(excursion)))
    return baseline, float(excursion[index]), float(time[mask][index])


def decay_time_constant(time, signal, start, stop, baseline_window, high=0.6, low=0.2):
    """Exponential time constant of a pulse's tail, from its high and low crossings."""
    baseline, height, peak_time = pulse(time, signal, start, stop, baseline_window)
    if height == 0:
        raise MeasureError("no pulse")
    mask = (time >= peak_time) & (time <= stop)
    tail_time = time[mask]
    normalised = (signal[mask] - baseline) / height
    first = crossings(tail_time, normalised, high, rising=False)
    second = crossings(tail_time, normalised, low, rising=False)
    if len(first) == 0 or len(second) == 0:
        raise MeasureError(f"the tail does not fall to {low:g} of the peak before {stop:g} s")
    return float((second[0] - first[0]) / math.log(high / low))


def logic_level(time, signal, at, supply):
    """0 or 1 for a logic net at one time; a level between 20 % and 80 % of supply is an error."""
    value = value_at(time, signal, at)
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise MeasureError(f"logic level {value:.3f} V at {at:g} s is undefined for a {supply:g} V supply")


def first_rise(time, signal, supply, after=0.0):
    times = crossings(time, signal, 0.5 * supply, rising=True)
    times = times[times > after]
    if len(times) == 0:
        raise MeasureError("the signal never rises")
    return float(times[0])


def edges_between(time, clock, supply, start, stop):
    """Rising clock edges in (start, stop]."""
    times = crossings(time, clock, 0.5 * supply, rising=True)
    return int(np.count_nonzero((times > start) & (times <= stop)))


def recovery_time(time, signal, start, baseline, bound, hold):
    """Time from start until the signal is back within bound of baseline for good.

    The signal must leave the band after start, and stay inside it for at least hold seconds
    before the record ends.
    """
    if not bound > 0 or not hold > 0:
        raise MeasureError("the band and the hold time must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    index = np.nonzero(time >= start)[0]
    excess = np.abs(signal[index] - baseline) - bound
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        raise MeasureError("the signal never leaves the band")
    last = outside[-1]
    if last + 1 == len(index):
        raise MeasureError("the signal is outside the band at the end of the record")
    before, after = index[last], index[last + 1]
    share = excess[last] / (excess[last] - excess[last + 1])
    back = time[before] + share * (time[after] - time[before])
    if time[-1] - back < hold:
        raise MeasureError(f"the record ends {(time[-1] - back) * 1e9:.0f} ns after the signal "
                           f"is back, short of {hold * 1e9:.0f} ns")
    return float(back - start)


def linear_range(charges, peaks, fit_limit, tolerance):
    """Largest charge up to which every peak lies within tolerance of the line through the small charges.

    The line is a least-squares fit through the points at or below fit_limit, at least three.
    Returns that charge and the relative deviation of every point, in rising order of charge.
    """
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.ndim != 1:
        raise MeasureError("charges and peaks differ in length")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasureError("charges or peaks are not finite")
    if np.any(charges <= 0) or np.any(peaks <= 0):
        raise MeasureError("charges and peaks must be positive")
    order = np.argsort(charges)
    charges, peaks = charges[order], peaks[order]
    if np.any(np.diff(charges) == 0):
        raise MeasureError("a charge comes twice")
    small = charges <= fit_limit
    if np.count_nonzero(small) < 3:
        raise MeasureError(f"fewer than three charges at or below {fit_limit:g} to fit")
    slope, offset = np.polyfit(charges[small], peaks[small], 1)
    deviation = peaks / (slope * charges + offset) - 1
    inside = np.abs(deviation) <= tolerance
    if not inside[0]:
        raise MeasureError("the smallest charge is off the fitted line")
    count = len(inside) if np.all(inside) else int(np.argmin(inside))
    return float(charges[count - 1]), charges, deviation


def post(name, measure_folder, argv):
    """Print the figures of the run folder (argv[1] or SIGNOFF_DIR) as 'name = value' lines."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure_folder(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
