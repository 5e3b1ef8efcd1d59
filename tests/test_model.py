import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pa import match, measure, model, model_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def network():
    return model.Network.from_include(ROOT / "benches/match.inc")


def parameters(**changes):
    values = dict(corner="tt", iq_a=0.036, stage_gm_s=0.17, stage_clip_a=0.05, stage_knee=1.5,
                  driver_gain=1.0, driver_pole_hz=4e9, driver_clip_v=1e3, driver_knee=2.0,
                  gm_freq_hz=[1.2e9, 2.4e9], gm_relative=[1.0, 1.0], det_gain_per_v=0.1, det_knee_v=1e3,
                  network=dataclasses.asdict(network()))
    values.update(changes)
    return model.Parameters(**values)


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * model.Z0) / 1e-3)


# Clipping stage

def test_clip_is_linear_then_flat():
    assert model.clip(1e-3, 1.0, 2.0) == pytest.approx(1e-3, rel=1e-6)
    assert model.clip(100.0, 1.0, 2.0) == pytest.approx(1.0, rel=1e-3)


def test_p1db_input_of_a_soft_knee():
    # knee 1: x / sqrt(1 + x^2) is 1 dB down where x^2 = 10^0.1 - 1
    assert model.clip_p1db_input(2.0, 1.0) == pytest.approx(2.0 * math.sqrt(10**0.1 - 1), rel=1e-9)
    x = model.clip_p1db_input(2.0, 1.0)
    assert 20 * math.log10(x / model.clip(x, 2.0, 1.0)) == pytest.approx(1.0, abs=1e-9)


def test_hard_knee_p1db_is_the_clip_current_through_the_network():
    params = parameters(stage_knee=60.0, stage_clip_a=0.05)
    z21 = abs(network().transimpedance(model.F_P1DB)[0])
    assert model.p1db_dbm(params) == pytest.approx(dbm(0.05 * z21), abs=0.02)


def test_p1db_moves_with_the_clip_current_and_not_the_gain():
    base = model.p1db_dbm(parameters())
    assert model.p1db_dbm(parameters(stage_clip_a=0.1)) - base == pytest.approx(6.02, abs=0.01)
    assert model.p1db_dbm(parameters(stage_gm_s=0.34)) == pytest.approx(base, abs=1e-6)


def test_driver_compression_lowers_p1db():
    # a driver that clips at the stage's own limit takes part of the 1 dB
    alone = model.p1db_dbm(parameters())
    shared = model.p1db_dbm(parameters(driver_clip_v=0.05 / 0.17, driver_knee=1.5))
    assert shared < alone - 0.5


def test_p1db_across_the_band_follows_the_network():
    freq, p1db = model.p1db_across(parameters(stage_knee=60.0))
    assert freq.size == model.BAND_POINTS and freq[0] == model.BAND[0] and freq[-1] == model.BAND[1]
    z21 = np.abs(network().transimpedance(freq))
    assert p1db == pytest.approx([dbm(0.05 * z) for z in z21], abs=0.02)
    assert model.flatness_db(parameters(stage_knee=60.0)) == pytest.approx(p1db.max() - p1db.min())


def test_gain_of_known_blocks():
    # 2 |H| gm |Z21|, with the driver's pole far away
    params = parameters(driver_gain=1.5, driver_pole_hz=1e15)
    z21 = abs(network().transimpedance(2e9)[0])
    assert model.gain_db(params, 2e9) == pytest.approx(20 * math.log10(2 * 1.5 * 0.17 * z21), abs=1e-6)


def test_driver_pole():
    params = parameters(driver_gain=2.0, driver_pole_hz=model.F_P1DB)
    assert model.driver_gain(params, model.F_P1DB) == pytest.approx(2.0)
    assert model.driver_gain(params, 0.0) == pytest.approx(2.0 * math.sqrt(2))


# Fits, with steps given in both orders of size

@pytest.mark.parametrize("gain, limit, knee", [(0.17, 0.06, 1.3), (2.0, 0.5, 3.0)])
def test_fit_clip_recovers_known_values(gain, limit, knee):
    drive = limit / gain * np.geomspace(0.05, 3.0, 16)
    output = model.clip(gain * drive, limit, knee)
    fitted_gain, fitted_limit, fitted_knee, rms = model.fit_clip(drive, output)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_limit == pytest.approx(limit, rel=0.02)
    assert fitted_knee == pytest.approx(knee, rel=0.05)
    assert rms < 0.01


def test_fit_clip_refuses_too_little_compression_and_bad_steps():
    drive = np.geomspace(0.01, 0.1, 8)
    with pytest.raises(ValueError, match="compress"):
        model.fit_clip(drive, 2 * drive)
    with pytest.raises(ValueError):
        model.fit_clip(drive[::-1], 2 * drive[::-1])
    with pytest.raises(ValueError):
        model.fit_clip(drive[:3], drive[:3])


# Detector

def test_square_law():
    params = parameters(det_gain_per_v=0.1, det_knee_v=1e6)
    assert model.detector_reading(params, 0.2) == pytest.approx(0.004, rel=1e-9)
    assert model.detector_reading(params, 0.4) / model.detector_reading(params, 0.2) == pytest.approx(4.0, rel=1e-9)


def test_detector_error_is_zero_for_a_pure_square_law_at_its_own_constant():
    params = parameters(det_gain_per_v=0.1, det_knee_v=1e6)
    net = network()
    ratio = abs(net.drain_impedance(model.F_P1DB)[0] / net.transimpedance(model.F_P1DB)[0])
    antenna = math.sqrt(2 * model.Z0 * 1e-3 * 10 ** 0.5)
    k_cal = 5.0 - 10 * math.log10(0.1 * (ratio * antenna) ** 2)
    assert model.detector_error_db(params, k_cal) == pytest.approx(0.0, abs=1e-9)
    assert model.detector_error_db(params, k_cal + 0.7) == pytest.approx(0.7, abs=1e-9)
    # a soft top reads low at 10 dBm
    assert model.detector_error_db(parameters(det_gain_per_v=0.1, det_knee_v=0.3), k_cal) > 0.5


def test_detector_fit(tmp_path):
    t = np.linspace(0, 220e-9, 22001)
    amplitude = np.select([t < 40.5e-9, t < 100.5e-9, t < 160.5e-9], [0.0, 0.83, 0.467], 0.2625)
    reading = 0.003 + 0.1 * amplitude**2 / (1 + (amplitude / 1.5) ** 2)
    write(tmp_path / "model_det.dat", {"time": t, "drain": 3.3 + amplitude * np.sin(2 * math.pi * 1.7e9 * t),
                                         "reading": reading})
    values, notes = model_bench.detector_figures(tmp_path)
    assert values["det_gain_per_v"] == pytest.approx(0.1, rel=1e-3)
    assert values["det_knee_v"] == pytest.approx(1.5, rel=1e-2)


# Output network

def test_network_matches_the_calculator_ripple():
    # a point along the contour with a real Chebyshev ripple of 0.026 dB
    synthesized = match.synthesize(1.275, 1.2e9, 2.4e9, q_t=0.42)
    net = model.Network.from_match(synthesized)
    freq = np.linspace(0.8e9, 3.6e9, 57)
    loss = net.transducer_loss_db(freq, synthesized.r_opt)
    assert loss == pytest.approx(synthesized.ideal_loss_db(freq), abs=2e-4)
    band = (freq >= 1.2e9) & (freq <= 2.4e9)
    assert loss[band].max() == pytest.approx(synthesized.ripple_db, abs=2e-3)


def test_network_losses_match_the_calculator():
    synthesized = match.synthesize(1.275, 1.2e9, 2.4e9)
    net = model.Network.from_match(synthesized, r1=10.0, r2=0.5, r3=4.0)
    freq = [1.2e9, 1.7e9, 2.4e9]
    assert net.transducer_loss_db(freq, synthesized.r_opt) == pytest.approx(
        match.insertion_loss_db(synthesized, freq, r_l1=10.0, r_l2=0.5, r_l3=4.0), abs=1e-9)


def test_lossless_network_delivers_all_drain_power():
    net = model.Network.from_match(match.synthesize(1.275, 1.2e9, 2.4e9))
    freq = np.linspace(1.0e9, 3.0e9, 9)
    drain = np.real(net.drain_impedance(freq)) / 2
    antenna = np.abs(net.transimpedance(freq)) ** 2 / (2 * model.Z0)
    assert antenna == pytest.approx(drain, rel=1e-9)


def test_network_from_include_reads_the_benches_values():
    net = network()
    assert net.l1 == pytest.approx(7.7804e-9)
    assert net.l2 == pytest.approx(1e-9 + 0.16e-9 + 9.7919e-10)
    assert net.c1 == pytest.approx(1.1304e-12)


@pytest.mark.parametrize("name, message", [("model_match_garbled.inc", "not a number"),
                                           ("model_match_short.inc", "no value for"),
                                           ("no_such_file.inc", "no such file")])
def test_network_from_a_bad_include_fails(name, message):
    with pytest.raises(ValueError, match=message):
        model.Network.from_include(CASES / name)


# Parameters file

def test_parameters_round_trip(tmp_path):
    params = parameters()
    params.save(tmp_path / "model.json")
    loaded = model.Parameters.load(tmp_path / "model.json")
    assert loaded == params
    assert model.p1db_dbm(loaded) == model.p1db_dbm(params)


@pytest.mark.parametrize("name, message", [("model_garbled.json", "not JSON"),
                                           ("model_missing_field.json", "no stage_clip_a"),
                                           ("model_negative.json", "stage_knee must be a positive"),
                                           ("no_such_file.json", "no such file")])
def test_bad_parameters_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        model.Parameters.load(CASES / name)


# Bench

def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def test_compose_puts_the_corner_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("A title\nR1 a 0 1\n.end\n")
    lines = model_bench.compose(deck, "/h.spice", "/n.spice").splitlines()
    assert lines[:3] == ["A title", ".include /h.spice", ".include /n.spice"]
    deck.write_text(".include x\n")
    with pytest.raises(ValueError, match="title"):
        model_bench.compose(deck, "/h.spice", "/n.spice")


def test_driver_pole_fit(tmp_path):
    freq = np.linspace(1.2e9, 2.4e9, 25)
    gain = 1.3 / np.sqrt(1 + (freq / 3e9) ** 2)
    write(tmp_path / "model_driver_ac.dat", {"frequency": freq, "h_real": -gain, "h_imag": 0 * freq,
                                             "y_real": 0.17 - 1e-11 * freq, "y_imag": 0 * freq})
    t = np.linspace(0, 106e-9, 5301)
    step = np.clip(np.floor((t - 10e-9) / 8e-9), -1, 11)
    source = np.where(step >= 0, 0.05 * 10 ** (2 * step / 20), 0.0)
    gate = model.clip(1.1 * source, 0.4, 2.0)
    wave = np.sin(2 * math.pi * 1.7e9 * t)
    write(tmp_path / "model_driver_tran.dat", {"time": t, "src": source * wave, "gate": 0.9 + gate * wave,
                                               "idrain": 0 * t})
    values, notes = model_bench.driver_figures(tmp_path)
    assert values["driver_pole_hz"] == pytest.approx(3e9, rel=1e-3)
    assert values["driver_gain"] == pytest.approx(1.1, rel=1e-3)
    assert values["driver_clip_v"] == pytest.approx(0.4, rel=0.03)
    assert values["gm_relative"][0] == pytest.approx(1.0) and values["gm_relative"][-1] < 1.0


def test_stage_figures_fail_on_garbled_or_missing_output(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        model_bench.stage_figures(tmp_path, network())
    (tmp_path / "model_stage.dat").write_text((CASES / "model_stage_garbled.dat").read_text())
    with pytest.raises(ValueError, match="not a number"):
        model_bench.stage_figures(tmp_path, network())


def test_stage_figures_fail_when_the_bias_moves(tmp_path):
    t = np.linspace(0, 250e-9, 12501)
    write(tmp_path / "model_stage.dat", {"time": t, "gate": 0.9 + 0 * t, "ant": 0 * t, "drain": 3 + 0 * t,
                                         "idrain": 0.036 * (1 + t / 10e-9), "ipa": 0.036 + 0 * t})
    with pytest.raises(ValueError, match="idle current moves"):
        model_bench.stage_figures(tmp_path, network())


def test_bench_without_a_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model_bench.main([])


def test_a_failing_simulation_stops_the_bench(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty corner\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = tmp_path / "bad.sp"
    deck.write_text("Deck with a cell that does not exist\nX1 a 0 nosuch\nR1 a 0 1k\n.end\n")
    monkeypatch.setitem(model_bench.DECKS, "bad", str(deck))
    with pytest.raises(RuntimeError, match="bad"):
        model_bench.simulate("bad", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", open(tmp_path / "log", "w"))

    deck.write_text("Divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    output, _ = model_bench.simulate("bad", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                     open(tmp_path / "log", "w"))
    assert re.search(r"v\(b\) = 5\.0+e-01", output)


@pytest.mark.parametrize("offset, worst", [(1.0, "low"), (-0.3, "high")])
def test_detector_error_takes_the_worst_end_of_either_sign(offset, worst):
    # the soft top reads high at 0 dBm and low at 10 dBm, and the offset decides which end is worse
    params = parameters(det_gain_per_v=0.1, det_knee_v=0.6)
    net = network()
    ratio = abs(net.drain_impedance(model.F_P1DB)[0] / net.transimpedance(model.F_P1DB)[0])

    def reading_db(pout):
        drain = ratio * math.sqrt(2 * model.Z0 * 1e-3 * 10 ** (pout / 10))
        return 10 * math.log10(0.1 * drain**2 / (1 + (drain / 0.6) ** 2))

    k_cal = 5.0 - reading_db(5.0) + offset
    low, high = reading_db(0.0) + k_cal, reading_db(10.0) + k_cal - 10.0
    assert low > 0 > high
    assert (abs(low) > abs(high)) == (worst == "low")
    assert model.detector_error_db(params, k_cal) == pytest.approx(max(abs(low), abs(high)), abs=1e-9)


# Block-only route: printed figures and the supply power at P1dB

def test_printed_reads_named_figures_and_fails_on_missing_or_garbled():
    output = "noise\niq_ma = 36.5\npdc_idle_mw = 1.4e2\nother = 3\n"
    assert model_bench.printed(output, ("iq_ma", "pdc_idle_mw"), "bias") == {"iq_ma": 36.5, "pdc_idle_mw": 140.0}
    with pytest.raises(ValueError, match="printed no vbg_v"):
        model_bench.printed(output, ("iq_ma", "vbg_v"), "bias")
    with pytest.raises(ValueError, match="not a number"):
        model_bench.printed("iq_ma = 3x6\n", ("iq_ma",), "bias")


def test_rise_at_interpolates_and_refuses_a_level_outside_the_steps():
    levels, currents = [0.1, 0.2, 0.4], [0.037, 0.038, 0.042]
    assert model_bench.rise_at(levels, currents, 0.036, 0.3, "x") == pytest.approx(0.004)
    assert model_bench.rise_at(levels, currents, 0.036, 0.1, "x") == pytest.approx(0.001)
    with pytest.raises(ValueError, match="outside the steps"):
        model_bench.rise_at(levels, currents, 0.036, 0.5, "x")
    with pytest.raises(ValueError, match="do not rise"):
        model_bench.rise_at(levels[::-1], currents, 0.036, 0.3, "x")


def test_rise_at_drops_the_steps_past_the_top():
    levels, currents = [0.1, 0.2, 0.4, 0.39], [0.037, 0.038, 0.042, 0.5]
    assert model_bench.rise_at(levels, currents, 0.036, 0.3, "x") == pytest.approx(0.004)
    with pytest.raises(ValueError, match="outside the steps"):
        model_bench.rise_at(levels, currents, 0.036, 0.45, "x")


def stepped(t, idle, step, steps, first, ratio):
    index = np.clip(np.floor((t - idle) / step), -1, steps - 1)
    return np.where(index >= 0, first * ratio**index, 0.0)


def test_power_at_p1db_adds_both_supplies_at_the_right_drive(tmp_path):
    # stage: antenna = 20 x gate, VDD_PA current rises 10 mA a volt of antenna
    t = np.linspace(0, 250e-9, 12501)
    wave = np.sin(2 * math.pi * 1.7e9 * t)
    gate = stepped(t, 10e-9, 15e-9, 16, 0.05, 10 ** (1.5 / 20))
    write(tmp_path / "model_stage.dat", {"time": t, "gate": 0.9 + gate * wave, "ant": 20 * gate * wave,
                                         "drain": 3 + 0 * t, "idrain": 0.036 + 0 * t, "ipa": 0.036 + 0.01 * 20 * gate})
    # driver: VDD current rises 1 mA a volt of gate swing
    t = np.linspace(0, 106e-9, 5301)
    wave = np.sin(2 * math.pi * 1.7e9 * t)
    gate = stepped(t, 10e-9, 8e-9, 12, 0.05, 10 ** (2 / 20))
    write(tmp_path / "model_driver_tran.dat", {"time": t, "src": gate * wave, "gate": 0.9 + gate * wave,
                                               "idrain": 0 * t, "ivdd": 0.005 + 0.001 * gate})
    antenna = 2.0
    p1db = 10 * math.log10(antenna**2 / (2 * model.Z0) / 1e-3)
    added = model_bench.power_at_p1db(tmp_path, p1db, 1.8, 3.3)
    assert added == pytest.approx(3.3 * 0.01 * antenna + 1.8 * 0.001 * antenna / 20, rel=0.01)
    with pytest.raises(ValueError, match="outside the steps"):
        model_bench.power_at_p1db(tmp_path, p1db + 20, 1.8, 3.3)
