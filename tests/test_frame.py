import itertools

import pytest

from pa import frame

LEGAL = [(False, False), (True, False), (False, True)]


def test_known_frames():
    assert frame.encode(False, False) == [1, 1, 1, 0, 0, 0, 1, 1]
    assert frame.encode(True, False) == [1, 1, 1, 0, 1, 0, 0, 1]
    assert frame.encode(False, True) == [1, 1, 1, 0, 0, 1, 0, 1]


def test_parity_is_odd():
    for low, high in LEGAL:
        assert sum(frame.encode(low, high)) % 2 == 1


def test_both_thresholds_is_not_legal():
    assert not frame.legal([1, 1, 1, 0, 1, 1, 0, 0])
    assert not frame.legal([1, 1, 1, 0, 1, 1, 0, 1])


def test_lock_from_every_bit_of_every_pair():
    # the reader must never lock between two frames, whatever bit it starts on
    for first, second, third in itertools.product(LEGAL, repeat=3):
        stream = frame.encode(*first) + frame.encode(*second) + frame.encode(*third)
        for start in range(1, 9):
            frames = frame.decode(stream, start)
            assert frames[0].start == 8
            assert (frames[0].low, frames[0].high) == second


def test_idle_low_then_frames():
    stream = [0] * 13 + frame.encode(False, False) + frame.encode(True, False)
    frames = frame.decode(stream)
    assert [f.passed for f in frames] == [True, False]
    assert frames[1].low


def test_no_frame_fails():
    with pytest.raises(ValueError):
        frame.decode([0] * 20)


def test_lost_lock_fails():
    stream = frame.encode(False, False) + [1, 0, 1, 0, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        frame.decode(stream)


def test_bad_level_fails():
    with pytest.raises(ValueError):
        frame.decode([1, 1, 2, 0, 0, 0, 1, 1])


def test_sample():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    assert frame.sample(times, values, [0.25, 1.5, 2.9], 0.9) == [0, 1, 0]
    with pytest.raises(ValueError):
        frame.sample(times, values, [3.5], 0.9)
