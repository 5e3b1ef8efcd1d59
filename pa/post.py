"""Post scripts of the benches: read what a deck wrote in $SIGNOFF_DIR and print name = value figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import frame, measure

Z0 = 50.0


def load(folder, name, columns):
    path = Path(folder) / name
    table = measure.read_wrdata(path)
    return [measure.column(table, column, path) for column in columns]


# p1db

def p1db(folder, freq=1.7e9, idle=20e-9, step=15e-9, steps=12):
    columns = ["time", "src", "ant", "gate", "cas", "drain", "vx", "pdc", "ipa"]
    path = Path(folder) / "p1db.dat"
    table = measure.read_wrdata(path)
    t, src, ant, gate, cas, drain, vx, pdc, ipa = [measure.column(table, column, path) for column in columns]
    # voltage across each MIM on the RF side, one column a capacitor
    mims = {name: values for name, values in table.items() if name.startswith("mim_")}
    if not mims:
        raise ValueError(f"{path}: no mim_ columns, so no MIM voltage to read")

    ends = idle + step * (np.arange(steps) + 1)
    windows = [(end - step / 2, end) for end in ends]

    source, antenna, drive, cascode = measure.step_amplitudes(t, [src, ant, gate, cas], freq, idle, step, steps)
    power = np.array([measure.window_mean(t, pdc, *window) for window in windows])

    # available power of the source behind its 50 ohm, delivered power into the antenna's 50 ohm
    pin = np.array([measure.dbm(amplitude**2 / (8 * Z0)) for amplitude in source])
    pout = np.array([measure.peak_to_dbm(amplitude, Z0) for amplitude in antenna])
    point = measure.compression_point(pin, pout)

    def at_point(values):
        return values[point.lower] + point.fraction * (values[point.lower + 1] - values[point.lower])

    # no step may be read while the bias still moves
    idle_power = measure.window_mean(t, pdc, idle / 2, idle)
    if idle_power <= 0 or np.any(power <= 0):
        raise ValueError("pdc is not positive, so it is not the power drawn from the supplies")
    earlier = measure.window_mean(t, pdc, idle / 2, 3 * idle / 4)
    later = measure.window_mean(t, pdc, 3 * idle / 4, idle)
    if abs(later - earlier) > 0.01 * idle_power:
        raise ValueError(f"idle power moves from {earlier * 1e3:.2f} to {later * 1e3:.2f} mW before the first step")
    idle_current = measure.window_mean(t, ipa, idle / 2, idle)
    if idle_current <= 0:
        raise ValueError(f"ipa is {idle_current:g} A at idle; it must be the current drawn, positive")

    # compression of the driver (source to gate) and of the stage (gate to antenna) apart
    driver_gain = 20 * np.log10(drive / source)
    stage_gain = 20 * np.log10(antenna / drive)
    first = idle + point.lower * step
    transfer = {}
    for number, (power_in, power_out) in enumerate(zip(pin, pout), start=1):
        transfer[f"step{number}_pin_dbm"] = float(power_in)
        transfer[f"step{number}_pout_dbm"] = float(power_out)
    figures = {
        "p1db_dbm": point.pout_dbm,
        "gain_ss_db": point.gain_ss_db,
        "pdc_idle_mw": idle_power * 1e3,
        "pdc_p1db_mw": at_point(power) * 1e3,
        "pdc_mw": max(idle_power, at_point(power)) * 1e3,
        "iq_ma": idle_current * 1e3,
        "vx_min_v": measure.window_min(t, vx, first, first + 2 * step),
        "mim_max_v": max(-measure.window_min(t, -np.abs(values), ends[-2], ends[-1]) for values in mims.values()),
        "vd_min_v": measure.window_min(t, drain, first, first + 2 * step),
        "driver_swing_v": at_point(drive),
        "cas_swing_v": at_point(cascode),
        "driver_comp_db": driver_gain[0] - at_point(driver_gain),
        "stage_comp_db": stage_gain[0] - at_point(stage_gain),
    }
    return figures | transfer


# wakeup

def wakeup(folder, freq=1.7e9, final_window=50e-9):
    t, en, ant = load(folder, "wakeup.dat", ["time", "en", "ant"])
    span = t[-1] - t[0]
    en_final = measure.window_mean(t, en, t[-1] - span / 10, t[-1])
    if en_final <= 0:
        raise ValueError(f"EN ends at {en_final:g} V, so it never rises")
    edge = measure.crossing(t, en, en_final / 2, rising=True)

    centres, amplitude = measure.envelope(t, ant, freq, edge, t[-1])
    last = centres >= t[-1] - final_window
    if centres[0] >= t[-1] - final_window or not np.any(last):
        raise ValueError(f"the run ends {(t[-1] - edge) * 1e9:.1f} ns after EN, too short for a {final_window * 1e9:g} ns final")
    final = float(np.mean(amplitude[last]))
    return {
        "wake_ns": measure.settle_time(centres, amplitude, edge, 1.0, final=final, relative_db=True) * 1e9,
        "pout_final_dbm": measure.peak_to_dbm(final, Z0),
    }


# startup

def startup(folder):
    t, vdd, vddpa, ipa = load(folder, "startup.dat", ["time", "vdd", "vddpa", "ipa"])
    tail = (t[-1] - (t[-1] - t[0]) / 10, t[-1])
    ready = []
    for name, supply in (("vdd", vdd), ("vddpa", vddpa)):
        final = measure.window_mean(t, supply, *tail)
        if final <= 0:
            raise ValueError(f"{name} ends at {final:g} V")
        ready.append(measure.crossing(t, supply, 0.9 * final, rising=True))
    current = measure.window_mean(t, ipa, *tail)
    if current <= 0:
        raise ValueError(f"ipa ends at {current:g} A; it must be the current drawn, positive")
    return {
        "start_ns": measure.settle_time(t, ipa, max(ready), 0.05 * current, final=current) * 1e9,
        "iq_ma": current * 1e3,
    }


# loadpull

def loadpull(folder, freq=1.7e9, f0=1.697e9, idle=3e-9, step=4e-9, steps=22, drain_limit=4.6):
    """R_opt, C_D and tau of one unit cell from the loadpull deck's Y22 and its load sweep.

    The deck writes loadpull_y22.dat and one loadpull_rR.dat (time g d) a load of R ohm.
    """
    real, imaginary = load(folder, "loadpull_y22.dat", ["y22_real", "y22_imag"])
    c_d = float(imaginary[0]) / (2 * math.pi * f0)
    if c_d <= 0:
        raise ValueError(f"Im(Y22) = {imaginary[0]:g} S is not capacitive")

    loads = sorted((int(match[1]), path) for path in Path(folder).glob("loadpull_r*.dat")
                   if (match := re.fullmatch(r"loadpull_r(\d+)\.dat", path.name)))
    if len(loads) < 3:
        raise ValueError(f"{len(loads)} load files in {folder}, and the optimum needs three at least")

    figures, p1db, peak = {}, [], []
    for resistance, path in loads:
        table = measure.read_wrdata(path)
        t, gate, drain = (measure.column(table, name, path) for name in ("time", "g", "d"))
        windows = [(end - step / 2, end) for end in idle + step * (np.arange(steps) + 1)]
        vin, vout = measure.step_amplitudes(t, [gate, drain], freq, idle, step, steps)
        highest = np.array([-measure.window_min(t, -drain, *window) for window in windows])
        # gate drive referred to 50 ohm, so only the gain's compression counts
        point = measure.compression_point([measure.peak_to_dbm(v, Z0) for v in vin], [measure.peak_to_dbm(v, resistance) for v in vout])
        p1db.append(point.pout_dbm)
        peak.append(highest[point.lower] + point.fraction * (highest[point.lower + 1] - highest[point.lower]))
        figures[f"p1db_r{resistance}_dbm"] = point.pout_dbm
        figures[f"vd_peak_r{resistance}_v"] = peak[-1]

    resistances = np.array([resistance for resistance, _ in loads], dtype=float)
    p1db, peak = np.array(p1db), np.array(peak)
    best = int(np.argmax(p1db))
    if best in (0, len(loads) - 1):
        raise ValueError(f"P1dB is highest at {resistances[best]:g} ohm, the end of the sweep, so the optimum is outside it")

    # parabola in log R through the best load and its neighbours
    x = np.log(resistances[best - 1:best + 2])
    a, b, c = np.polyfit(x, p1db[best - 1:best + 2], 2)
    x_opt = -b / (2 * a)
    r_opt = math.exp(x_opt)
    figures |= {
        "c_d_ff": c_d * 1e15,
        "g_d_us": float(real[0]) * 1e6,
        "r_opt_ohm": r_opt,
        "tau_ps": r_opt * c_d * 1e12,
        "p1db_dbm": a * x_opt**2 + b * x_opt + c,
        "vd_peak_v": float(np.interp(x_opt, np.log(resistances), peak)),
    }

    # largest load whose drain peak at P1dB stays under the drain limit
    over = np.nonzero(peak > drain_limit)[0]
    if over.size == 0 or over[0] == 0:
        raise ValueError(f"the drain limit {drain_limit} V is not crossed inside the sweep (peaks {peak.min():.2f} to {peak.max():.2f} V)")
    i = over[0]
    fraction = (drain_limit - peak[i - 1]) / (peak[i] - peak[i - 1])
    x_limit = math.log(resistances[i - 1]) + fraction * (math.log(resistances[i]) - math.log(resistances[i - 1]))
    figures |= {
        "r_swing_ohm": math.exp(x_limit),
        "tau_swing_ps": math.exp(x_limit) * c_d * 1e12,
        "p1db_swing_dbm": p1db[i - 1] + fraction * (p1db[i] - p1db[i - 1]),
    }
    return figures


# top: self-test stream on TEST after the change from DC test

def read_frames(folder, data, entry, rf_off, settle):
    """Frames on TEST, read at every falling TCK edge after `entry`, as a tester reads them.

    Frames sampled before `rf_off` must pass, and every frame sampled `settle` or more
    after it must read LOW. The reader starts at each bit of the first frame in turn.
    Returns the frames decoded, the passing and LOW frames among them, and the failures.
    """
    t, tck, test, strobe = load(folder, data, ["time", "tck", "test", "strobe"])
    vdd = float(np.max(tck))
    if vdd < 1.0:
        raise ValueError(f"TCK peaks at {vdd:.3f} V, so the record holds no clock")

    falling = edges(t, tck, vdd / 2, rising=False, after=entry)
    strobes = edges(t, strobe, vdd / 2, rising=True, after=entry)
    if len(falling) < 3 * frame.LENGTH or not len(strobes):
        raise ValueError(f"{len(falling)} TCK edges and {len(strobes)} strobes after the mode change")
    bits = frame.sample(t, test, falling, vdd / 2)

    fails = 0
    first = frame.decode(bits)[0].start
    # DATA stays low until the first strobe
    if any(bits[:first]) or falling[first] < strobes[0]:
        fails += 1

    passed = low = decoded = 0
    for offset in range(frame.LENGTH):
        try:
            frames = frame.decode(bits, first + offset)
        except ValueError:
            fails += 1
            continue
        if offset == 0:
            decoded = len(frames)
        for word in frames:
            # the strobe is the last one before the frame's first bit is read
            before = np.searchsorted(strobes, falling[word.start])
            if before == 0:
                raise ValueError(f"a frame is read at {falling[word.start] * 1e9:.1f} ns, before any strobe")
            sampled = strobes[before - 1]
            if sampled < rf_off:
                fails += int(not word.passed)
                passed += int(word.passed and offset == 0)
            elif sampled >= rf_off + settle:
                fails += int(word.passed or not word.low)
                low += int(word.low and offset == 0)
        if not any(word.passed for word in frames) or not any(word.low for word in frames):
            fails += 1
    return decoded, passed, low, fails


def top(folder, entry=282e-9, rf_off=534e-9, settle=80e-9):
    """DC test's own verdict and the self-test frames after the change from DC test."""
    dc_test_fails = logged_figure(folder, "dc_test_fails")
    decoded, passed, low, fails = read_frames(folder, "top.dat", entry, rf_off, settle)
    return {
        "selftest_frames": decoded,
        "selftest_pass_frames": passed,
        "selftest_low_frames": low,
        "selftest_fails": fails,
        "function_ok": int(fails == 0 and dc_test_fails == 0),
    }


def entry(folder, entry=13e-9, rf_off=272e-9, settle=60e-9):
    """Self-test entered from power-down: every frame passes from the first strobe, then LOW."""
    dc_fails = logged_figure(folder, "entry_dc_fails")
    decoded, passed, low, fails = read_frames(folder, "entry.dat", entry, rf_off, settle)
    return {
        "entry_frames": decoded,
        "entry_pass_frames": passed,
        "entry_low_frames": low,
        "entry_fails": fails,
        "entry_ok": int(fails == 0 and dc_fails == 0),
    }


def edges(t, v, level, rising=True, after=0.0):
    """Times at which v crosses level in one direction, after a time."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    index = index[above[index] == rising]
    times = t[index - 1] + (level - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])
    return times[times > after]


def logged_figure(folder, name):
    """A figure that the deck printed as 'name = value' in its run.log, exactly once."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} lines '{name} = ...', one expected")
    return float(values[0])


# Command line

BENCHES = {"p1db": p1db, "wakeup": wakeup, "startup": startup, "loadpull": loadpull, "top": top, "entry": entry}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa.post", description="Figures of a bench from its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--freq", type=float, default=None)
    parser.add_argument("--idle", type=float, default=None)
    parser.add_argument("--step", type=float, default=None)
    parser.add_argument("--steps", type=int, default=None)
    parser.add_argument("--drain-limit", type=float, default=None, help="loadpull: highest drain voltage, V")
    parser.add_argument("--entry", type=float, default=None, help="top, entry: change into self-test, s")
    parser.add_argument("--rf-off", type=float, default=None, help="top, entry: RF off during self-test, s")
    parser.add_argument("--settle", type=float, default=None, help="top, entry: detector's settling after RF off, s")
    options = parser.parse_args(arguments)
    if not options.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")

    settings = {name: getattr(options, name) for name in ("freq", "idle", "step", "steps", "drain_limit",
                                                              "entry", "rf_off", "settle")}
    allowed = {"p1db": {"freq", "idle", "step", "steps"}, "wakeup": {"freq"}, "startup": set(),
               "loadpull": {"freq", "idle", "step", "steps", "drain_limit"},
               "top": {"entry", "rf_off", "settle"}, "entry": {"entry", "rf_off", "settle"}}[options.bench]
    given = {name: value for name, value in settings.items() if value is not None}
    if set(given) - allowed:
        parser.error(f"{options.bench} takes no {', '.join('--' + name.replace('_', '-') for name in set(given) - allowed)}")
    if any(value <= 0 for value in given.values()):
        parser.error("timings, counts and frequencies must be positive")

    try:
        figures = BENCHES[options.bench](options.dir, **given)
    except (ValueError, OSError) as error:
        print(f"pa.post {options.bench}: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, f"pa.post {options.bench}")


if __name__ == "__main__":
    sys.exit(main())
