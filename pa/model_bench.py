"""Model bench: block simulations at one corner, the model's figures, and the transistors' P1dB."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import detector, measure, model, post

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"driver": "benches/model_driver.sp", "stage": "benches/model_stage.sp",
         "det": "benches/model_det.sp", "amp": "benches/p1db.sp"}
# the bias bench's deck, run only by --blocks
EXTRA_DECKS = {"bias": "benches/bias.sp"}

# ngspice settings of every run, as the project's benches get them under signoff
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# lines in an ngspice log that void a run
FATAL = ("error", "timestep too small", "singular matrix", "simulation interrupted", "no such vector",
         "doAnalyses", "aborted")


def compose(deck, header, netlist):
    """The deck with the corner's header and the cells after its title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise ValueError(f"{deck}: the first line must be the deck's title")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(name, folder, header, netlist, log):
    deck = ROOT / (DECKS[name] if name in DECKS else EXTRA_DECKS[name])
    run = Path(folder) / f"{name}.sp"
    run.write_text(compose(deck, header, netlist))
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on the PATH") from None
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    print(f"{name}: ngspice exit {result.returncode} in {seconds:.0f} s", file=log)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word.lower() in lowered for word in FATAL) and "warning" not in lowered:
            raise RuntimeError(f"{name}: ngspice said {line.strip()!r}, see {name}.log")
    return output, seconds


# Block figures

def driver_figures(folder):
    path = Path(folder) / "model_driver_ac.dat"
    table = measure.read_wrdata(path)
    freq = measure.column(table, "frequency", path)
    gain = np.abs(measure.column(table, "h_real", path) + 1j * measure.column(table, "h_imag", path))
    gm = np.abs(measure.column(table, "y_real", path) + 1j * measure.column(table, "y_imag", path))
    if freq.size < 3 or np.any(gain <= 0) or np.any(gm <= 0):
        raise ValueError(f"{path}: needs three points at least, with gain and transconductance above zero")

    # single pole: 1 / |H|^2 is a straight line in f^2
    slope, intercept = np.polyfit(freq**2, 1 / gain**2, 1)
    if not (slope > 0 and intercept > 0):
        raise ValueError(f"{path}: the driver's gain does not fall with frequency, so it has no pole to fit")
    pole = math.sqrt(intercept / slope)
    residual = float(np.max(np.abs(20 * np.log10(gain * np.sqrt(intercept + slope * freq**2)))))

    path = Path(folder) / "model_driver_tran.dat"
    table = measure.read_wrdata(path)
    t = measure.column(table, "time", path)
    source, gate = measure.step_amplitudes(t, [measure.column(table, "src", path), measure.column(table, "gate", path)],
                                   model.F_P1DB, 10e-9, 8e-9, 12)
    driver_gain, driver_clip, driver_knee, driver_rms = model.fit_clip(source, gate)
    return {"driver_pole_hz": pole, "driver_gain": driver_gain, "driver_clip_v": driver_clip,
            "driver_knee": driver_knee, "gm_freq_hz": freq.tolist(), "gm_relative": (gm / gm.max()).tolist()}, \
           {"driver_pole_fit_db": residual, "driver_fit_rms_db": driver_rms}


def stage_figures(folder, network):
    path = Path(folder) / "model_stage.dat"
    table = measure.read_wrdata(path)
    t, gate, antenna, idrain = (measure.column(table, name, path) for name in ("time", "gate", "ant", "idrain"))
    idle, step, steps = 10e-9, 15e-9, 16

    # bias from the operating point, and it must not move during the idle
    earlier, later = measure.window_mean(t, idrain, 2e-9, 6e-9), measure.window_mean(t, idrain, 6e-9, idle)
    if not later > 0:
        raise ValueError(f"{path}: the stage draws {later * 1e3:.3f} mA at idle")
    if abs(later - earlier) > 0.01 * later:
        raise ValueError(f"{path}: idle current moves from {earlier * 1e3:.2f} to {later * 1e3:.2f} mA")

    drive, output = measure.step_amplitudes(t, [gate, antenna], model.F_P1DB, idle, step, steps)
    current = output / np.abs(network.transimpedance(model.F_P1DB)[0])
    gm, clip_current, knee, rms = model.fit_clip(drive, current)
    return {"iq_a": later, "stage_gm_s": gm, "stage_clip_a": clip_current, "stage_knee": knee}, \
           {"stage_fit_rms_db": rms}


def detector_figures(folder):
    path = Path(folder) / "model_det.dat"
    table = measure.read_wrdata(path)
    t, drain, reading = (measure.column(table, name, path) for name in ("time", "drain", "reading"))
    idle, step, span = 40e-9, 60e-9, 10 / model.F_P1DB
    r_off = measure.window_mean(t, reading, idle - span, idle)
    ends = idle + step * (np.arange(3) + 1)
    amplitude = np.array([measure.fundamental(t, drain, model.F_P1DB, end - span, end)[0] for end in ends])
    value = np.array([measure.window_mean(t, reading, end - span, end) for end in ends]) - r_off
    if np.any(value <= 0):
        raise ValueError(f"{path}: readings {np.round(value * 1e3, 3).tolist()} mV are not all positive")

    # V^2 / r = 1 / a + V^2 / (a V_k^2), a straight line in V^2
    slope, intercept = np.polyfit(amplitude**2, amplitude**2 / value, 1)
    if not (slope > 0 and intercept > 0):
        raise ValueError(f"{path}: readings {np.round(value * 1e3, 3).tolist()} mV do not follow a compressing square law")
    gain = 1 / intercept
    knee = math.sqrt(intercept / slope)
    fitted = gain * amplitude**2 / (1 + (amplitude / knee) ** 2)
    return {"det_gain_per_v": gain, "det_knee_v": knee}, \
           {"det_fit_db": float(np.max(np.abs(10 * np.log10(fitted / value)))), "det_r_5dbm_mv": float(value[1] * 1e3)}


def printed(output, names, where):
    """Figures that a deck echoed as name = number."""
    values = {}
    for line in output.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found and found[1] in names:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise ValueError(f"{where}: {found[1]} reads {found[2]!r}, not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{where}: printed no {', '.join(missing)}")
    return values


def rising(levels, *series):
    """The steps up to the first one whose amplitude no longer rises, since a stage in hard
    compression can give back a little at its top steps."""
    levels = np.asarray(levels, dtype=float)
    falls = np.flatnonzero(np.diff(levels) <= 0)
    end = falls[0] + 1 if falls.size else levels.size
    if end < 2:
        raise ValueError("step amplitudes do not rise")
    return [levels[:end]] + [np.asarray(values, dtype=float)[:end] for values in series]


def rise_at(levels, values, idle, level, what):
    """Rise of a supply current over its idle value at one drive level, between the steps around it."""
    try:
        levels, values = rising(levels, values)
    except ValueError as error:
        raise ValueError(f"{what}: {error}") from None
    if not levels[0] <= level <= levels[-1]:
        raise ValueError(f"{what}: {level:.4g} V lies outside the steps, {levels[0]:.4g} to {levels[-1]:.4g} V")
    return float(np.interp(level, levels, values)) - idle


def power_at_p1db(folder, p1db_model_dbm, vdd, vdd_pa):
    """DC power that the supplies add at the model's P1dB, from the stage and driver decks' supply currents.

    The antenna amplitude at P1dB gives the stage deck's gate swing and VDD_PA current there; that gate
    swing gives the driver deck's VDD current."""
    antenna_p1db = math.sqrt(2 * model.Z0 * 1e-3 * 10 ** (p1db_model_dbm / 10))

    path = Path(folder) / "model_stage.dat"
    table = measure.read_wrdata(path)
    t, gate, antenna, ipa = (measure.column(table, name, path) for name in ("time", "gate", "ant", "ipa"))
    idle, step, steps = 10e-9, 15e-9, 16
    drive, output = measure.step_amplitudes(t, [gate, antenna], model.F_P1DB, idle, step, steps)
    ends = idle + step * (np.arange(steps) + 1)
    current = [measure.window_mean(t, ipa, end - step / 2, end) for end in ends]
    rise_pa = rise_at(output, current, measure.window_mean(t, ipa, 6e-9, idle), antenna_p1db, path)
    output, drive = rising(output, drive)
    gate_p1db = float(np.interp(antenna_p1db, output, drive))

    path = Path(folder) / "model_driver_tran.dat"
    table = measure.read_wrdata(path)
    t, gate, ivdd = (measure.column(table, name, path) for name in ("time", "gate", "ivdd"))
    idle, step, steps = 10e-9, 8e-9, 12
    (drive,) = measure.step_amplitudes(t, [gate], model.F_P1DB, idle, step, steps)
    ends = idle + step * (np.arange(steps) + 1)
    current = [measure.window_mean(t, ivdd, end - step / 2, end) for end in ends]
    rise_dd = rise_at(drive, current, measure.window_mean(t, ivdd, 6e-9, idle), gate_p1db, path)
    return vdd_pa * rise_pa + vdd * rise_dd


def blocks(folder, header, netlist, corner, log):
    """The model's P1dB and the active power on the block decks alone, without the whole-amplifier run."""
    output, _ = simulate("bias", folder, header, netlist, log)
    bias = printed(output, ("iq_ma", "pdc_idle_mw", "vbg_v", "idrv_ua", "ibias_ua", "idet_ua"), "bias")
    if not bias["iq_ma"] > 0:
        raise ValueError("bias: the output stage's idle current is not settled")
    for name in ("driver", "stage"):
        simulate(name, folder, header, netlist, log)

    network = model.Network.from_include(ROOT / "benches/match.inc")
    driver, driver_notes = driver_figures(folder)
    stage, stage_notes = stage_figures(folder, network)
    params = model.Parameters(corner=corner, network=dataclasses.asdict(network), notes=driver_notes | stage_notes,
                              det_gain_per_v=math.nan, det_knee_v=math.nan, **driver, **stage)
    params.check("block figures", detector=False)

    p1db = model.p1db_dbm(params)
    vdd, vdd_pa = (float(os.environ.get(name, default)) for name, default in
                   (("SIGNOFF_VDD", "nan"), ("SIGNOFF_VDD_PA", "nan")))
    if not (vdd > 0 and vdd_pa > 0):
        raise ValueError("no supply voltages: run under signoff, or set SIGNOFF_VDD and SIGNOFF_VDD_PA")
    added = power_at_p1db(folder, p1db, vdd, vdd_pa) * 1e3
    return {
        "p1db_model_dbm": p1db,
        "gain_model_db": model.gain_db(params, model.F_P1DB),
        "iq_ma": bias["iq_ma"],
        "stage_iq_ma": params.iq_a * 1e3,
        "pdc_idle_mw": bias["pdc_idle_mw"],
        "pdc_p1db_mw": bias["pdc_idle_mw"] + added,
        "pdc_mw": max(bias["pdc_idle_mw"], bias["pdc_idle_mw"] + added),
        "vbg_v": bias["vbg_v"],
        "idrv_ua": bias["idrv_ua"],
        "ibias_ua": bias["ibias_ua"],
        "idet_ua": bias["idet_ua"],
    } | params.notes


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa.model_bench", description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--blocks", action="store_true",
                        help="the bias, driver and stage decks and the model's P1dB only, no whole-amplifier run")
    options = parser.parse_args(arguments)
    for name in ("dir", "header", "netlist"):
        if not getattr(options, name):
            parser.error(f"no --{name}: run under signoff, or give it")
    folder = Path(options.dir)
    for path in (options.header, options.netlist):
        if not Path(path).is_file():
            parser.error(f"{path}: no such file")

    log = sys.stderr
    try:
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        if options.blocks:
            return measure.print_figures(blocks(folder, options.header, options.netlist, options.corner, log),
                                         "pa.model_bench")
        for name in DECKS:
            simulate(name, folder, options.header, options.netlist, log)

        network = model.Network.from_include(ROOT / "benches/match.inc")
        driver, driver_notes = driver_figures(folder)
        stage, stage_notes = stage_figures(folder, network)
        reading, reading_notes = detector_figures(folder)
        transistors = post.p1db(folder, freq=model.F_P1DB, idle=40e-9, step=15e-9, steps=13)

        params = model.Parameters(corner=options.corner, network=dataclasses.asdict(network),
                                  notes=driver_notes | stage_notes | reading_notes, **driver, **stage, **reading)
        params.check("model.json")
        params.save(folder / "model.json")

        p1db_model = model.p1db_dbm(params)
        band, p1db_band = model.p1db_across(params)
        figures = {
            "p1db_model_dbm": p1db_model,
            "p1db_xtor_dbm": transistors["p1db_dbm"],
            "p1db_error_db": abs(p1db_model - transistors["p1db_dbm"]),
            "p1db_flatness_db": float(p1db_band.max() - p1db_band.min()),
            "p1db_low_dbm": float(p1db_band[0]),
            "p1db_high_dbm": float(p1db_band[-1]),
            "p1db_least_dbm": float(p1db_band.min()),
            "gain_model_db": model.gain_db(params, model.F_P1DB),
            "gain_xtor_db": transistors["gain_ss_db"],
            "iq_ma": params.iq_a * 1e3,
            "clip_ratio": params.stage_clip_a / params.iq_a,
            "stage_knee": params.stage_knee,
            "driver_clip_v": params.driver_clip_v,
            "driver_pole_ghz": params.driver_pole_hz / 1e9,
            "det_err_model_db": model.detector_error_db(params, detector.calibration()),
        } | params.notes
    except (ValueError, OSError, RuntimeError) as error:
        print(f"pa.model_bench: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures, "pa.model_bench")


if __name__ == "__main__":
    sys.exit(main())
