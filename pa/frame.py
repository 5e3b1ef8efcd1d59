"""Self-test frame on TEST: eight bits, header 1110, then LOW, HIGH, PASS and odd parity, MSB first."""

import collections

import numpy as np

HEADER = (1, 1, 1, 0)
LENGTH = 8

Frame = collections.namedtuple("Frame", "start low high passed")


def encode(low, high):
    """The eight bits of the frame that reports LOW and HIGH."""
    passed = int(not low and not high)
    payload = [int(low), int(high), passed]
    parity = (sum(HEADER) + sum(payload) + 1) % 2
    return list(HEADER) + payload + [parity]


def legal(bits):
    """True for exactly the frames that encode() can give."""
    bits = [int(bit) for bit in bits]
    if len(bits) != LENGTH or any(bit not in (0, 1) for bit in bits):
        return False
    low, high = bits[4], bits[5]
    return not (low and high) and bits == encode(low, high)


def decode(bits, start=0):
    """Frames of a bit stream read from bit `start` on, as a tester reads them.

    The reader locks on the first legal frame at or after `start` and then takes every
    following eight bits as a frame. A stream with no legal frame, or an illegal frame
    after the lock, raises ValueError.
    """
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")

    lock = next((index for index in range(start, len(bits) - LENGTH + 1)
                 if legal(bits[index:index + LENGTH])), None)
    if lock is None:
        raise ValueError(f"no legal frame from bit {start} on in {len(bits)} bits")

    frames = []
    for index in range(lock, len(bits) - LENGTH + 1, LENGTH):
        word = bits[index:index + LENGTH]
        if not legal(word):
            raise ValueError(f"lock lost at bit {index}: {''.join(map(str, word))}")
        frames.append(Frame(index, bool(word[4]), bool(word[5]), bool(word[6])))
    return frames


def sample(times, values, at, threshold):
    """Logic levels of a waveform at the times `at`."""
    times, values, at = np.asarray(times, float), np.asarray(values, float), np.asarray(at, float)
    if times.size < 2 or times.shape != values.shape:
        raise ValueError("a waveform needs at least two points and one value per time")
    if at.size and (at.min() < times[0] or at.max() > times[-1]):
        raise ValueError("a sample time is outside the record")
    return [int(level) for level in np.interp(at, times, values) > threshold]
