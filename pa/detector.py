"""Detector error of the whole amplifier in DC test mode, and the one-point calibration that it uses."""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure

FREQ = 1.7e9
Z0 = 50.0
IDLE = 250e-9
STEP = 25e-9
STEPS = 14
WINDOW = 10e-9
RANGE_DBM = (0.0, 10.0)
EDGE_DB = 0.01
MIN_STEPS_IN_RANGE = 5
CAL_DBM = 5.0
RF_OFF_MAX_DBM = -40.0

ROOT = Path(__file__).resolve().parent.parent
CAL_FILE = Path(__file__).resolve().parent / "detector_cal.py"
TYPICAL_RUN = ROOT / "build/signoff/pa.sim.detector/spec/detector/tt/detector.dat"


def windows(idle=IDLE, step=STEP, steps=STEPS, window=WINDOW):
    """(start, stop) of the RF-off span's last part, then of each step's last part."""
    stops = idle + step * np.arange(steps + 1)
    return [(stop - window, stop) for stop in stops]


def steps(path, **schedule):
    """Antenna power (dBm) and reading r (V, less the RF-off reading) of every step of a detector record."""
    table = measure.read_wrdata(path)
    t, ant, vdet, vref = (measure.column(table, name, path) for name in ("time", "ant", "vdet", "vref"))
    spans = windows(**schedule)

    off = spans[0]
    amplitude, _ = measure.fundamental(t, ant, FREQ, *off)
    if amplitude > 0 and measure.peak_to_dbm(amplitude, Z0) > RF_OFF_MAX_DBM:
        raise ValueError(f"{path}: {measure.peak_to_dbm(amplitude, Z0):.1f} dBm at the antenna while RF should be off")
    difference = vref - vdet
    r_off = measure.window_mean(t, difference, *off)

    pout, reading = [], []
    for span in spans[1:]:
        amplitude, _ = measure.fundamental(t, ant, FREQ, *span)
        pout.append(measure.peak_to_dbm(amplitude, Z0) if amplitude > 0 else -math.inf)
        # mean over the same whole cycles as the fundamental, so the ripple drops out
        cycles = math.floor((span[1] - span[0]) * FREQ * (1 + 1e-9))
        reading.append(measure.window_mean(t, difference, span[1] - cycles / FREQ, span[1]) - r_off)
    return np.array(pout), np.array(reading)


def own_constant(pout, reading, at_dbm=CAL_DBM):
    """The K that makes 10 log10(r / 1 V) + K exact at at_dbm, interpolated between the steps around it."""
    order = np.argsort(pout)
    pout, reading = pout[order], reading[order]
    below = np.nonzero(pout <= at_dbm)[0]
    above = np.nonzero(pout >= at_dbm)[0]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"no steps on both sides of {at_dbm:g} dBm (steps at {np.round(pout, 2).tolist()} dBm)")
    low, high = below[-1], above[0]
    for index in (low, high):
        if not reading[index] > 0:
            raise ValueError(f"reading {reading[index] * 1e3:.3f} mV at {pout[index]:.2f} dBm is not positive")
    constants = pout - 10 * np.log10(np.where(reading > 0, reading, np.nan))
    if low == high:
        return float(constants[low])
    fraction = (at_dbm - pout[low]) / (pout[high] - pout[low])
    return float(constants[low] + fraction * (constants[high] - constants[low]))


def evaluate(pout, reading, k_cal_db):
    """det_err_db (worst error over the steps inside the range), det_k_db and each step's figures."""
    # a step placed exactly on a range end may read a hair outside it
    inside = (pout >= RANGE_DBM[0] - EDGE_DB) & (pout <= RANGE_DBM[1] + EDGE_DB)
    if np.count_nonzero(inside) < MIN_STEPS_IN_RANGE:
        raise ValueError(f"{np.count_nonzero(inside)} steps within {RANGE_DBM[0]:g} to {RANGE_DBM[1]:g} dBm, "
                         f"fewer than {MIN_STEPS_IN_RANGE} (steps at {np.round(pout, 2).tolist()} dBm)")
    bad = inside & ~(reading > 0)
    if np.any(bad):
        raise ValueError(f"reading not positive at {np.round(pout[bad], 2).tolist()} dBm: "
                         f"{np.round(reading[bad] * 1e3, 3).tolist()} mV")

    estimate = np.full(pout.shape, np.nan)
    estimate[reading > 0] = 10 * np.log10(reading[reading > 0]) + k_cal_db
    error = estimate - pout
    figures = {
        "det_err_db": float(np.max(np.abs(error[inside]))),
        "det_k_db": own_constant(pout, reading),
        "det_steps_in_range": int(np.count_nonzero(inside)),
    }
    for number, (power, value, guess) in enumerate(zip(pout, reading, estimate), start=1):
        figures[f"det_pout{number}_dbm"] = float(power)
        figures[f"det_r{number}_mv"] = float(value * 1e3)
        if math.isfinite(guess):
            figures[f"det_est{number}_dbm"] = float(guess)
    return figures


def calibration():
    if not CAL_FILE.is_file():
        raise ValueError(f"{CAL_FILE.name} is missing; make it with python3 -m pa.detector --calibrate")
    from . import detector_cal
    value = getattr(detector_cal, "K_CAL_DB", None)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{CAL_FILE.name} holds no finite K_CAL_DB")
    return float(value)


def calibrate(data, schedule):
    """Write detector_cal.py from a typical run, simulating one when no record is named."""
    if data is None:
        command = ["signoff", "sim", "signoff/pa.toml", "detector", "--corner", "tt", "--samples", "0"]
        started = time.time()
        done = subprocess.run(command, cwd=ROOT)
        # The run exits 1 when the old constant misses a row, which is why we calibrate,
        # so only a record written by this very run is taken.
        fresh = TYPICAL_RUN.is_file() and TYPICAL_RUN.stat().st_mtime >= started
        if done.returncode not in (0, 1) or not fresh:
            raise ValueError(f"{' '.join(command)} exited with {done.returncode} and wrote no new {TYPICAL_RUN.name}")
        data, origin = TYPICAL_RUN, " ".join(command)
    else:
        origin = f"the record {data}"
    pout, reading = steps(data, **schedule)
    k_db = own_constant(pout, reading)
    flags = "".join(f" --{name.replace('_', '-')} {value:g}" for name, value in schedule.items())
    argument = "" if data == TYPICAL_RUN else f" --data {data}{flags}"
    CAL_FILE.write_text(
        f"# Generated by `python3 -m pa.detector --calibrate{argument}` from {origin}; do not edit.\n"
        f'"""Detector constant: antenna dBm = 10 log10(r / 1 V) + K_CAL_DB, from the typical reading at {CAL_DBM:g} dBm."""\n'
        f"\nK_CAL_DB = {k_db:.4f}\n")
    return k_db


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa.detector")
    parser.add_argument("--calibrate", action="store_true", help="write detector_cal.py from a typical run")
    parser.add_argument("--data", type=Path, help="detector record (default: $SIGNOFF_DIR/detector.dat)")
    parser.add_argument("--idle", type=float, help="RF-off span before the first step, s")
    parser.add_argument("--step", type=float, help="length of each step, s")
    parser.add_argument("--steps", type=int, help="number of steps")
    arguments = parser.parse_args(argv)
    schedule = {name: value for name, value in
                (("idle", arguments.idle), ("step", arguments.step), ("steps", arguments.steps)) if value is not None}

    try:
        if arguments.calibrate:
            print(f"K_CAL_DB = {calibrate(arguments.data, schedule):.4f}")
            return 0
        data = arguments.data
        if data is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ValueError("SIGNOFF_DIR is not set and no --data given")
            data = Path(os.environ["SIGNOFF_DIR"]) / "detector.dat"
        k_cal_db = calibration()
        figures = evaluate(*steps(data, **schedule), k_cal_db)
    except ValueError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, "detector")


if __name__ == "__main__":
    sys.exit(main())
