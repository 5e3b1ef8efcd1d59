"""Measurements on ngspice transients, shared by the benches' post scripts."""

import collections
import math
import sys
import re
from pathlib import Path

import numpy as np

MIN_SAMPLES_PER_CYCLE = 16
GRID_POINTS_PER_CYCLE = 64

Compression = collections.namedtuple("Compression", "pout_dbm pin_dbm gain_ss_db lower fraction")


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name.

    A voltage v(net) is also filed under its bare net name, unless the file has a vector of that name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = [name.lower() for name in lines[0]]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names} (a complex vector, or a missing wr_singlescale)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows of data")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")

    columns = {name: table[:, index] for index, name in enumerate(names)}
    for name in names:
        bare = re.fullmatch(r"v\((\w+)\)", name)
        if bare and bare[1] not in columns:
            columns[bare[1]] = columns[name]
    return columns


def column(columns, name, path=""):
    """A named column, or ValueError naming what the file holds."""
    try:
        return columns[name.lower()]
    except KeyError:
        raise ValueError(f"{path}: no column {name!r} among {sorted(columns)}") from None


def fundamental(t, v, freq, t_start, t_stop):
    """Peak amplitude and phase (v = A cos(2 pi f t + phase)) at freq over the whole cycles that end at t_stop."""
    t, v = _series(t, v)
    cycles, start = _cycles(t, freq, t_start, t_stop, end_aligned=True)
    grid, values = _uniform(t, v, freq, start, cycles)
    coefficient = 2.0 / values.size * np.sum(values * np.exp(-2j * math.pi * freq * grid))
    return float(abs(coefficient)), float(np.angle(coefficient))


def envelope(t, v, freq, t_start, t_stop):
    """Fundamental amplitude of every whole cycle from t_start on, and the cycle centres."""
    t, v = _series(t, v)
    cycles, start = _cycles(t, freq, t_start, t_stop, end_aligned=False)
    grid, values = _uniform(t, v, freq, start, cycles)
    grid, values = grid.reshape(cycles, -1), values.reshape(cycles, -1)
    coefficients = 2.0 / values.shape[1] * np.sum(values * np.exp(-2j * math.pi * freq * grid), axis=1)
    centres = start + (np.arange(cycles) + 0.5) / freq
    return centres, np.abs(coefficients)


def settle_time(times, values, t_ref, tolerance, final=None, relative_db=False):
    """Time from t_ref until values enter and stay within final +- tolerance.

    With relative_db the values are amplitudes and the band is +- tolerance dB (20 log10) about final.
    final defaults to the mean of the last 10 % of the samples.
    """
    times, values = _series(times, values)
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if final is None:
        final = float(np.mean(values[-max(1, values.size // 10):]))
    if not math.isfinite(final):
        raise ValueError(f"final value {final} is not finite")

    if relative_db:
        if final <= 0:
            raise ValueError(f"final amplitude {final} is not positive, so no dB band")
        with np.errstate(divide="ignore"):
            measure = 20 * np.log10(np.maximum(values, 0) / final)
        low, high = -tolerance, tolerance
    else:
        measure, low, high = values, final - tolerance, final + tolerance

    after = np.nonzero(times >= t_ref)[0]
    if after.size < 2:
        raise ValueError(f"fewer than two samples after t_ref = {t_ref:g}")
    measure, times = measure[after], times[after]
    inside = (measure >= low) & (measure <= high)
    if not inside[-1]:
        raise ValueError(f"never settles within {tolerance:g} of {final:g}")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(times[0] - t_ref)

    last = outside[-1]
    edge = high if measure[last] > high else low
    before, next_value = measure[last], measure[last + 1]
    if not np.isfinite(before):
        return float(times[last + 1] - t_ref)
    fraction = (edge - before) / (next_value - before)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_ref)


def crossing(t, v, level, rising=True, after=0.0):
    """First time at or after 'after' that v crosses level in the given direction, interpolated."""
    t, v = _series(t, v)
    start = np.searchsorted(t, after, side="left")
    a, b = v[start:-1], v[start + 1:]
    hits = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if hits.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")
    i = start + hits[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Output and input power where the gain has fallen drop_db below the gain of the lowest input step.

    Returns a Compression; lower is the index of the step below the point and fraction the way to the next.
    """
    pin, pout = _series(pin_dbm, pout_dbm, "input power")
    if pin.size < 2 or np.any(np.diff(pin) <= 0):
        raise ValueError("input power must rise from step to step, over two steps at least")
    if not drop_db > 0:
        raise ValueError(f"drop_db must be positive, not {drop_db}")
    gain = pout - pin
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise ValueError(f"gain never falls {drop_db:g} dB below {gain[0]:.2f} dB (least {gain.min():.2f} dB)")
    i = below[0]
    fraction = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    pin_point = pin[i - 1] + fraction * (pin[i] - pin[i - 1])
    return Compression(float(pin_point + target), float(pin_point), float(gain[0]), int(i - 1), float(fraction))


def step_amplitudes(t, signals, freq, idle, step, steps):
    """Fundamental of each signal over the last half of every step of a stepped-amplitude run."""
    ends = idle + step * (np.arange(steps) + 1)
    return [np.array([fundamental(t, signal, freq, end - step / 2, end)[0] for end in ends]) for signal in signals]


def window_mean(t, v, t_start, t_stop):
    """Time-weighted mean of v over [t_start, t_stop]."""
    t, v = _window(t, v, t_start, t_stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def window_min(t, v, t_start, t_stop):
    return float(np.min(_window(t, v, t_start, t_stop)[1]))


def dbm(watts):
    if not watts > 0:
        raise ValueError(f"power {watts} W is not positive")
    return 10 * math.log10(watts / 1e-3)


def peak_to_dbm(amplitude, resistance=50.0):
    """Power of a sine of the given peak voltage across a resistance, in dBm."""
    return dbm(amplitude ** 2 / (2 * resistance))


# Helpers

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _series(t, v, what="time"):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("expected one-dimensional arrays")
    if t.size == 0 or v.size == 0:
        raise ValueError("empty input")
    if t.size != v.size:
        raise ValueError(f"{what} has {t.size} values and the signal {v.size}")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a value is not finite")
    if what == "time" and np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def _cycles(t, freq, t_start, t_stop, end_aligned):
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency must be positive, not {freq}")
    span = t[-1] - t[0]
    if t_start < t[0] - 1e-9 * span or t_stop > t[-1] + 1e-9 * span or t_stop <= t_start:
        raise ValueError(f"window {t_start:g} to {t_stop:g} is not inside the run {t[0]:g} to {t[-1]:g}")
    cycles = int(math.floor((t_stop - t_start) * freq * (1 + 1e-9)))
    if cycles < 1:
        raise ValueError(f"window {t_start:g} to {t_stop:g} holds no whole cycle at {freq:g} Hz")
    start = t_stop - cycles / freq if end_aligned else t_start
    inside = np.count_nonzero((t >= start) & (t <= start + cycles / freq))
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise ValueError(f"{inside} samples for {cycles} cycles, too coarse for a Fourier sum")
    return cycles, start


def _uniform(t, v, freq, start, cycles):
    """v on a uniform grid of whole cycles, by cubic Hermite interpolation of the non-uniform samples."""
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    inside = np.count_nonzero((t >= start) & (t <= start + cycles / freq))
    per_cycle = max(GRID_POINTS_PER_CYCLE, 2 * int(math.ceil(inside / cycles)))
    grid = start + np.arange(cycles * per_cycle) / (per_cycle * freq)
    return grid, _hermite(t, v, np.clip(grid, t[0], t[-1]))


def _hermite(t, v, x):
    # slopes of the parabola through each sample and its neighbours, so the error is third order
    slope = np.empty_like(v)
    h = np.diff(t)
    d = np.diff(v) / h
    slope[1:-1] = (h[1:] * d[:-1] + h[:-1] * d[1:]) / (h[:-1] + h[1:])
    slope[0], slope[-1] = d[0], d[-1]
    i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    step = h[i]
    s = (x - t[i]) / step
    h00, h10, h01, h11 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s, -2 * s**3 + 3 * s**2, s**3 - s**2
    return h00 * v[i] + h10 * step * slope[i] + h01 * v[i + 1] + h11 * step * slope[i + 1]


def _window(t, v, t_start, t_stop):
    t, v = _series(t, v)
    span = t[-1] - t[0]
    if t_start < t[0] - 1e-9 * span or t_stop > t[-1] + 1e-9 * span or t_stop <= t_start:
        raise ValueError(f"window {t_start:g} to {t_stop:g} is not inside the run {t[0]:g} to {t[-1]:g}")
    inner = (t > t_start) & (t < t_stop)
    ends = np.interp([t_start, t_stop], t, v)
    return np.concatenate(([t_start], t[inner], [t_stop])), np.concatenate(([ends[0]], v[inner], [ends[1]]))


def print_figures(figures, label):
    """Print name = value lines for a bench; a value that is not finite fails, and nothing is printed."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{label}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
