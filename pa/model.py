"""Model of the PA's gain, compression, band shape and detector reading, from block simulations at one corner."""

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from .match import ladder, transducer_loss_db

Z0 = 50.0
F_P1DB = 1.7e9
BAND = (1.2e9, 2.4e9)
BAND_POINTS = 25
DETECTOR_RANGE_DBM = (0.0, 10.0)

# the series wires of L2 that the calculator counts and benches/board.spice draws
BOND_H, BOND_OHM = 1e-9, 0.25
VSS_PA_H, VSS_PA_OHM = 0.16e-9, 0.02
PAD_OHM = 0.05
NETWORK_KEYS = ("L1_H", "R1_OHM", "L2_BOARD_H", "L2_BOARD_R", "CA_F", "CB_F", "L3_H", "L3_R", "C1_F")


# Output network

@dataclasses.dataclass
class Network:
    """The output match as the benches simulate it: C1 and the coil L1 (series R1) in shunt at the drain,
    L2 in series (bond, VSS_PA wires and board trace), C_a in shunt, C_b in series, L3 in shunt at the antenna."""

    c1: float
    l1: float
    r1: float
    l2: float
    r2: float
    c_a: float
    c_b: float
    l3: float
    r3: float
    z0: float = Z0

    @classmethod
    def from_include(cls, path):
        """Element values from the calculator's include (benches/match.inc), with the bench's own wires."""
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        values = {}
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if line.startswith(".param"):
                found = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
                if not found:
                    raise ValueError(f"{path}:{number}: unreadable line {line!r}")
                try:
                    values[found[1]] = float(found[2])
                except ValueError:
                    raise ValueError(f"{path}:{number}: {found[2]!r} is not a number") from None
        missing = [key for key in NETWORK_KEYS if key not in values]
        if missing:
            raise ValueError(f"{path}: no value for {', '.join(missing)}")
        if any(not values[key] > 0 for key in NETWORK_KEYS):
            raise ValueError(f"{path}: every element must be positive")
        return cls(c1=values["C1_F"], l1=values["L1_H"], r1=values["R1_OHM"],
                   l2=BOND_H + VSS_PA_H + values["L2_BOARD_H"],
                   r2=PAD_OHM + BOND_OHM + VSS_PA_OHM + values["L2_BOARD_R"],
                   c_a=values["CA_F"], c_b=values["CB_F"], l3=values["L3_H"], r3=values["L3_R"])

    @classmethod
    def from_match(cls, match, r1=0.0, r2=0.0, r3=0.0):
        """The network of a pa.match.Match, with series resistance in each coil."""
        return cls(c1=match.c1, l1=match.l1, r1=r1, l2=match.l2, r2=r2, c_a=match.c_a, c_b=match.c_b,
                   l3=match.l3, r3=r3, z0=match.z0)

    def abcd(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        s = 2j * math.pi * freq
        return ladder([("shunt", s * self.c1 + 1 / (self.r1 + s * self.l1)), ("series", self.r2 + s * self.l2),
                       ("shunt", s * self.c_a), ("series", 1 / (s * self.c_b)),
                       ("shunt", 1 / (self.r3 + s * self.l3))])

    def transimpedance(self, freq):
        """Z21: antenna voltage per ampere of drain current, into z0."""
        (a, b), (c, d) = self.abcd(freq)
        return 1 / (c + d / self.z0)

    def drain_impedance(self, freq):
        """Z11: drain voltage per ampere of drain current."""
        (a, b), (c, d) = self.abcd(freq)
        return (a + b / self.z0) / (c + d / self.z0)

    def transducer_loss_db(self, freq, r_source):
        """Loss from a source of resistance r_source at the drain into z0, in dB."""
        return transducer_loss_db(self.abcd(freq), r_source, self.z0)


# Compression

def clip(x, limit, knee):
    """Rapp's soft limiter: linear for x << limit, flat at limit, knee sets how sharp the bend is."""
    x = np.asarray(x, dtype=float)
    return x / (1 + (x / limit) ** (2 * knee)) ** (1 / (2 * knee))


def clip_p1db_input(limit, knee):
    """Input amplitude at which clip() is 1 dB under its linear gain."""
    return limit * (10 ** (knee / 10) - 1) ** (1 / (2 * knee))


def fit_clip(x, y, knees=np.geomspace(0.4, 20, 240)):
    """Gain, limit and knee of y = gain * clip(x, limit / gain, knee), least squares in dB.

    The gain is taken from the lowest step, as the compression point is, and the limit is in units of y.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 4 or x.size != y.size:
        raise ValueError(f"{x.size} drive and {y.size} output steps; a fit needs four at least, paired")
    if np.any(x <= 0) or np.any(y <= 0) or np.any(np.diff(x) <= 0):
        raise ValueError("drive steps must be positive and rising, and outputs positive")
    gain = y[0] / x[0]
    compression = 20 * np.log10(gain * x / y)
    if compression.max() < 0.5:
        raise ValueError(f"the steps compress by {compression.max():.2f} dB at most, too little to place a limit")
    best = (math.inf, None, None)
    for knee in knees:
        # grid over knee and limit; 0.7 % steps in the limit hold P1dB to about 0.03 dB
        for limit in np.geomspace(0.3 * y.max(), 5 * y.max(), 400):
            model = 20 * np.log10(gain * x / clip(gain * x, limit, knee))
            error = float(np.sum((model - compression) ** 2))
            if error < best[0]:
                best = (error, limit, knee)
    error, limit, knee = best
    return gain, limit, knee, math.sqrt(error / x.size)


# Parameters

@dataclasses.dataclass
class Parameters:
    """Every number the model uses, from the block simulations of one corner."""

    corner: str
    iq_a: float               # output stage's idle current
    stage_gm_s: float         # stage: drain current per volt at G, small signal at F_P1DB
    stage_clip_a: float       # stage: limit of the drain current's fundamental
    stage_knee: float
    driver_gain: float        # driver: G per volt of open-circuit source, small signal at F_P1DB
    driver_pole_hz: float     # driver: single-pole roll-off
    driver_clip_v: float      # driver: limit of G's swing
    driver_knee: float
    gm_freq_hz: list          # stage: relative transconductance across the band, from the AC run
    gm_relative: list
    det_gain_per_v: float     # detector: r = det_gain * V_d^2 / (1 + (V_d / det_knee_v)^2)
    det_knee_v: float
    network: dict             # Network's fields
    notes: dict = dataclasses.field(default_factory=dict)

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ValueError(f"{path}: not a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
        if required - set(data):
            raise ValueError(f"{path}: no {', '.join(sorted(required - set(data)))}")
        if set(data) - names:
            raise ValueError(f"{path}: unknown {', '.join(sorted(set(data) - names))}")
        parameters = cls(**data)
        parameters.check(path)
        return parameters

    def check(self, where="parameters", detector=True):
        positive = ("iq_a", "stage_gm_s", "stage_clip_a", "stage_knee", "driver_gain", "driver_pole_hz",
                    "driver_clip_v", "driver_knee") + (("det_gain_per_v", "det_knee_v") if detector else ())
        for name in positive:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{where}: {name} must be a positive number, not {value!r}")
        freq, relative = np.asarray(self.gm_freq_hz, dtype=float), np.asarray(self.gm_relative, dtype=float)
        if freq.ndim != 1 or freq.size < 2 or freq.size != relative.size or np.any(np.diff(freq) <= 0):
            raise ValueError(f"{where}: gm_freq_hz must rise, with one gm_relative a point")
        if not np.all(np.isfinite(relative)) or np.any(relative <= 0):
            raise ValueError(f"{where}: gm_relative must be positive")
        if not isinstance(self.network, dict) or set(self.network) != {f.name for f in dataclasses.fields(Network)}:
            raise ValueError(f"{where}: network must hold {', '.join(f.name for f in dataclasses.fields(Network))}")
        if any(not isinstance(value, (int, float)) or not value >= 0 for value in self.network.values()):
            raise ValueError(f"{where}: network values must be numbers, not negative")

    def net(self):
        return Network(**self.network)


# The model's equations

def driver_gain(params, freq):
    """|v(G) / v_source| at freq: the fitted gain at F_P1DB with a single-pole roll-off."""
    def shape(f):
        return 1 / np.sqrt(1 + (np.asarray(f, dtype=float) / params.driver_pole_hz) ** 2)
    return params.driver_gain * shape(freq) / shape(F_P1DB)


def stage_gm(params, freq):
    relative = np.interp(freq, params.gm_freq_hz, params.gm_relative)
    return params.stage_gm_s * relative / np.interp(F_P1DB, params.gm_freq_hz, params.gm_relative)


def antenna_amplitude(params, freq, source):
    """Antenna voltage (peak) for an open-circuit source amplitude at one frequency."""
    gate = clip(driver_gain(params, freq) * np.asarray(source, dtype=float), params.driver_clip_v, params.driver_knee)
    current = clip(stage_gm(params, freq) * gate, params.stage_clip_a, params.stage_knee)
    return np.abs(params.net().transimpedance(freq)[0]) * current


def gain_db(params, freq):
    """Small-signal transducer gain from the 50 ohm source into the antenna."""
    return float(20 * np.log10(2 * driver_gain(params, freq) * stage_gm(params, freq)
                               * np.abs(params.net().transimpedance(freq)[0])))


def p1db_dbm(params, freq=F_P1DB):
    """Antenna power at 1 dB compression, found by bisection on the source level."""
    small = 1e-6
    linear = antenna_amplitude(params, freq, small) / small

    def compression(source):
        return 20 * math.log10(linear * source / antenna_amplitude(params, freq, source))

    low, high = small, small
    while compression(high) < 1:
        high *= 2
        if high > 1e3:
            raise ValueError(f"no 1 dB compression below a 1 kV source at {freq / 1e9:.3f} GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if compression(middle) < 1 else (low, middle)
    amplitude = antenna_amplitude(params, freq, math.sqrt(low * high))
    return 10 * math.log10(float(amplitude) ** 2 / (2 * Z0) / 1e-3)


def p1db_across(params, freq=None):
    """Frequencies and the model's P1dB at each, across the band by default."""
    freq = np.linspace(*BAND, BAND_POINTS) if freq is None else np.atleast_1d(np.asarray(freq, dtype=float))
    return freq, np.array([p1db_dbm(params, f) for f in freq])


def flatness_db(params):
    _, p1db = p1db_across(params)
    return float(p1db.max() - p1db.min())


def detector_reading(params, drain_amplitude):
    """Square law with a soft top: r = a V^2 / (1 + (V / V_k)^2)."""
    v = np.asarray(drain_amplitude, dtype=float)
    return params.det_gain_per_v * v**2 / (1 + (v / params.det_knee_v) ** 2)


def detector_error_db(params, k_cal_db, freq=F_P1DB, points=21):
    """Worst error of the one-point detector estimate over 0 to 10 dBm at the antenna, at freq."""
    network = params.net()
    ratio = float(np.abs(network.drain_impedance(freq)[0] / network.transimpedance(freq)[0]))
    pout = np.linspace(*DETECTOR_RANGE_DBM, points)
    antenna = np.sqrt(2 * Z0 * 1e-3 * 10 ** (pout / 10))
    estimate = 10 * np.log10(detector_reading(params, ratio * antenna)) + k_cal_db
    return float(np.max(np.abs(estimate - pout)))


# Command line

def main(arguments=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m pa.model", description="P1dB across the band from a model.json")
    parser.add_argument("parameters", help="model.json that the model bench wrote in its run folder")
    options = parser.parse_args(arguments)
    try:
        params = Parameters.load(options.parameters)
        freq, p1db = p1db_across(params)
    except ValueError as error:
        print(f"pa.model: {error}", file=sys.stderr)
        return 1
    print(f"# corner {params.corner}: frequency (GHz), P1dB (dBm), small-signal gain (dB)")
    for f, value in zip(freq, p1db):
        print(f"{f / 1e9:.3f} {value:.3f} {gain_db(params, f):.3f}")
    print(f"# flatness {p1db.max() - p1db.min():.3f} dB")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
