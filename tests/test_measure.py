import math

import numpy as np
import pytest

from pa import measure

FREQ = 1.7e9


def uneven_time(stop, per_cycle=40, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(stop * FREQ * per_cycle) + 10) / (FREQ * per_cycle)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1 / (FREQ * per_cycle)], stop)


def sine_with_harmonics(t, amplitude, phase):
    w = 2 * math.pi * FREQ
    return (amplitude * np.cos(w * t + phase) + 0.3 * amplitude * np.cos(2 * w * t + 1.0)
            + 0.15 * amplitude * np.cos(3 * w * t - 0.4) + 0.8)


# fundamental

def test_fundamental_of_2v_sine_with_harmonics():
    t = uneven_time(60e-9)
    amplitude, phase = measure.fundamental(t, sine_with_harmonics(t, 2.0, 0.7), FREQ, 20e-9, 60e-9)
    assert amplitude == pytest.approx(2.0, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=2e-3)


def test_fundamental_phase_sign_and_scale():
    t = uneven_time(30e-9, seed=2)
    amplitude, phase = measure.fundamental(t, sine_with_harmonics(t, 0.25, -1.2), FREQ, 10e-9, 30e-9)
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert phase == pytest.approx(-1.2, abs=2e-3)


def test_fundamental_ignores_a_window_that_is_not_whole_cycles():
    # a half-cycle too many would leak the offset and the harmonics
    t = uneven_time(20e-9, seed=3)
    amplitude, _ = measure.fundamental(t, sine_with_harmonics(t, 1.0, 0.0), FREQ, 5e-9 + 0.5 / FREQ, 20e-9)
    assert amplitude == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 10e-9), (5e-9, 25e-9), (5e-9, 5.3e-9), (8e-9, 6e-9)])
def test_fundamental_window_outside_or_short(start, stop):
    t = uneven_time(20e-9)
    with pytest.raises(ValueError):
        measure.fundamental(t, np.sin(2 * math.pi * FREQ * t), FREQ, start, stop)


def test_fundamental_bad_input():
    t = uneven_time(20e-9)
    v = np.sin(2 * math.pi * FREQ * t)
    with pytest.raises(ValueError):
        measure.fundamental([], [], FREQ, 0, 1e-9)
    with pytest.raises(ValueError):
        measure.fundamental(t, v[:-1], FREQ, 1e-9, 19e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.fundamental(t, bad, FREQ, 1e-9, 19e-9)
    with pytest.raises(ValueError):
        measure.fundamental(t[::8], v[::8], FREQ, 1e-9, 19e-9)
    with pytest.raises(ValueError):
        measure.fundamental(t[::-1], v, FREQ, 1e-9, 19e-9)


# envelope

def test_envelope_follows_a_step():
    t = uneven_time(40e-9)
    amplitude = np.where(t < 20e-9, 0.5, 1.5)
    centres, values = measure.envelope(t, amplitude * np.sin(2 * math.pi * FREQ * t), FREQ, 0.0, 40e-9)
    assert len(values) == int(40e-9 * FREQ)
    assert np.allclose(np.diff(centres), 1 / FREQ)
    assert centres[0] == pytest.approx(0.5 / FREQ)
    assert np.allclose(values[centres < 19e-9], 0.5, rtol=2e-3)
    assert np.allclose(values[centres > 21e-9], 1.5, rtol=2e-3)


# settle_time

def test_settle_time_of_rising_exponential():
    t = np.linspace(0, 200e-9, 4001)
    v = np.where(t < 20e-9, 0.0, 1 - np.exp(-(t - 20e-9) / 10e-9))
    expected = 10e-9 * math.log(20)
    assert measure.settle_time(t, v, 20e-9, 0.05, final=1.0) == pytest.approx(expected, rel=2e-3)


def test_settle_time_from_above_uses_upper_edge():
    t = np.linspace(0, 200e-9, 4001)
    v = 1 + np.exp(-t / 10e-9)
    assert measure.settle_time(t, v, 0.0, 0.05, final=1.0) == pytest.approx(10e-9 * math.log(20), rel=2e-3)


def test_settle_time_takes_the_last_entry():
    t = np.arange(10) * 1e-9
    early = np.array([0, 1, 1, 0, 1, 1, 1, 1, 1, 1.0])
    late = np.array([0, 1, 1, 1, 1, 0, 1, 1, 1, 1.0])
    assert measure.settle_time(t, early, 0.0, 0.1, final=1.0) == pytest.approx(3.9e-9)
    assert measure.settle_time(t, late, 0.0, 0.1, final=1.0) == pytest.approx(5.9e-9)


def test_settle_time_in_db():
    t = np.linspace(0, 400e-9, 8001)
    v = np.where(t < 20e-9, 0.0, 1 - np.exp(-(t - 20e-9) / 10e-9))
    expected = -10e-9 * math.log(1 - 10 ** (-1 / 20))
    assert measure.settle_time(t, v, 20e-9, 1.0, relative_db=True) == pytest.approx(expected, rel=2e-3)


def test_settle_time_default_final_is_mean_of_last_tenth():
    t = np.arange(100) * 1e-9
    v = np.where(t < 30e-9, 0.0, 2.0)
    assert measure.settle_time(t, v, 0.0, 0.1) == pytest.approx(29.95e-9)


def test_settle_time_never_settles():
    t = np.linspace(0, 102.5e-9, 1026)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.sin(2 * math.pi * 1e8 * t), 0.0, 0.05, final=0.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.zeros_like(t), 0.0, 1.0, relative_db=True)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.ones_like(t), 0.0, 0.0)


# crossing

def test_crossing_rising_and_falling():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    v = np.array([0, 1, 2, 1, 0, 2.0])
    assert measure.crossing(t, v, 1.5) == pytest.approx(1.5)
    assert measure.crossing(t, v, 1.5, rising=False) == pytest.approx(2.5)
    assert measure.crossing(t, v, 1.5, after=3) == pytest.approx(4.75)
    with pytest.raises(ValueError):
        measure.crossing(t, v, 3.0)
    with pytest.raises(ValueError):
        measure.crossing(t, v, 0.5, rising=False, after=4.5)


# compression_point

def amplifier(pin):
    """20 dB gain, compressing 0.5 dB for each dB over -5 dBm in."""
    return pin + 20 - 0.5 * np.maximum(pin + 5, 0)


def test_compression_point_known_p1db():
    pin = np.arange(-20.0, 6.0, 2.0)
    point = measure.compression_point(pin, amplifier(pin))
    assert point.pin_dbm == pytest.approx(-3.0)
    assert point.pout_dbm == pytest.approx(16.0)
    assert point.gain_ss_db == pytest.approx(20.0)
    assert pin[point.lower] == -4.0 and point.fraction == pytest.approx(0.5)
    assert measure.compression_point(pin, amplifier(pin), drop_db=3).pout_dbm == pytest.approx(18.0)


def test_compression_point_after_expansion():
    pin = np.arange(-20.0, 6.0, 1.0)
    pout = amplifier(pin) + np.where(pin < -10, 0.0, 0.4)
    point = measure.compression_point(pin, pout)
    assert point.gain_ss_db == pytest.approx(20.0)
    assert point.pin_dbm == pytest.approx(-2.2)
    assert point.pout_dbm == pytest.approx(16.8)


def test_compression_point_never_reached_or_garbled():
    pin = np.arange(-20.0, 0.0, 2.0)
    with pytest.raises(ValueError):
        measure.compression_point(pin, pin + 20)
    with pytest.raises(ValueError):
        measure.compression_point(pin[::-1], amplifier(pin[::-1]))
    with pytest.raises(ValueError):
        measure.compression_point(pin, amplifier(pin)[:-1])
    with pytest.raises(ValueError):
        measure.compression_point([], [])


# windows and power

def test_window_mean_and_min():
    t = np.array([0, 1, 3, 4.0])
    v = np.array([0, 2, 2, -2.0])
    assert measure.window_mean(t, v, 0, 3) == pytest.approx(5 / 3)
    assert measure.window_min(t, v, 0.5, 3.5) == pytest.approx(0.0)
    assert measure.window_min(t, v, 0.5, 4) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, 2, 5)


def test_peak_to_dbm():
    assert measure.peak_to_dbm(1.0) == pytest.approx(10.0)
    assert measure.peak_to_dbm(2.0) == pytest.approx(16.0206, abs=1e-4)
    with pytest.raises(ValueError):
        measure.dbm(0.0)


# read_wrdata

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time            v(ant)          pdc\n 0.0 1.0 2.0\n 1e-9 1.5 2.5\n 2e-9 -1.0 3.0\n")
    columns = measure.read_wrdata(path)
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["ant"]) == [1.0, 1.5, -1.0]
    assert columns["v(ant)"] is columns["ant"]
    assert list(columns["pdc"]) == [2.0, 2.5, 3.0]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0\n 1e-9 2.0\n 2e-9 3.0\n",
    " time ant\n 0.0 1.0\n 1e-9\n 2e-9 3.0\n",
    " time ant\n 0.0 1.0\n 1e-9 abc\n 2e-9 3.0\n",
    " time ant\n 0.0 1.0\n 1e-9 nan\n 2e-9 3.0\n",
    " time v(ant) v(ant)\n 0.0 1.0 0.0\n 1e-9 2.0 0.0\n 2e-9 3.0 0.0\n",
    " time ant\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "none.dat")
