import math
from pathlib import Path

import numpy as np
import pytest

from pa import post

FREQ = 1.7e9
CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)] + [" ".join(f"{value: .9e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_time(stop, per_cycle=24, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(stop * FREQ * per_cycle) + 10) / (FREQ * per_cycle)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.1 / (FREQ * per_cycle)], stop)


def run(capsys, *arguments):
    code = post.main([str(word) for word in arguments])
    printed = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}
    return code, figures


# p1db

IDLE, STEP, STEPS = 4e-9, 3e-9, 12
P1DB_OPTIONS = ["--freq", FREQ, "--idle", IDLE, "--step", STEP, "--steps", STEPS]


def amplifier(pin):
    """20 dB, compressing 0.5 dB for each dB over -5 dBm in, so P1dB is 16 dBm out at -3 dBm in."""
    return pin + 20 - 0.5 * np.maximum(pin + 5, 0)


def write_p1db(folder, pdc_steps, vx_swing, compressed=True, pdc_sign=1.0, driver_db_per_db=None,
               idle_drift=0.0, ipa_sign=1.0, tap_growth=0.1, mims=True):
    t = uneven_time(IDLE + STEPS * STEP)
    step = np.clip(np.floor((t - IDLE) / STEP), -1, STEPS - 1).astype(int)
    pin = -20.0 + 2 * step
    pout = amplifier(pin) if compressed else pin + 20
    on = step >= 0
    source = np.where(on, np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10)), 0.0)
    antenna = np.where(on, np.sqrt(2 * 50 * 1e-3 * 10 ** (pout / 10)), 0.0)
    if driver_db_per_db is None:
        gate = np.where(on, 0.1 + 0.01 * step, 0.0)
    else:
        # the driver's 6 dB, less its own share of the compression
        gate = 2 * source / 2 * 10 ** (-driver_db_per_db * np.maximum(pin + 5, 0) / 20)
    wave = np.sin(2 * math.pi * FREQ * t)
    pdc = np.where(on, np.asarray(pdc_steps)[np.maximum(step, 0)], 0.1 + idle_drift * t / IDLE)
    ipa = np.where(on, 0.04, 0.036) * ipa_sign
    swing = np.where(on, np.asarray(vx_swing)[np.maximum(step, 0)], 0.0)
    # deep dips of vx in the steps just before and after the two that bracket P1dB
    dips = sum(0.3 * np.exp(-(((t - IDLE - (k + 0.5) * STEP) / 0.1e-9) ** 2)) for k in (7, 10))
    columns = {
        "time": t, "src": source * wave, "ant": -antenna * np.cos(2 * math.pi * FREQ * t + 0.4),
        "gate": 0.9 + gate * wave, "cas": 2.3 + np.where(on, 0.05 + 0.01 * step, 0.0) * wave,
        "drain": 2.9 - np.where(on, 0.1 * (step + 1), 0.0) * np.cos(2 * math.pi * FREQ * t),
        "vx": 0.45 + swing * wave - dips, "pdc": pdc_sign * pdc, "ipa": ipa}
    if mims:
        # one MIM swinging about 0.5 V, 2.9 V at its peak in the last step, after a 6 V spike
        # in the step before, and one held negative, -(1 + 12 tap_growth) V in the last step
        spike = 5.5 * np.exp(-(((t - IDLE - 10.5 * STEP) / 0.05e-9) ** 2))
        columns["mim_cx"] = 0.5 + np.where(on, 0.2 * (step + 1), 0.0) * wave + spike
        columns["mim_tap"] = -(1.0 + np.where(on, tap_growth * (step + 1), 0.0))
    write_wrdata(Path(folder) / "p1db.dat", columns)


RISING_PDC = 0.1 + 0.005 * np.arange(STEPS)
FALLING_PDC = 0.15 - 0.005 * np.arange(STEPS)
VX_SWING = np.array([0.02 * k for k in range(10)] + [0.05, 0.3])


def test_p1db_known_answers(tmp_path, capsys):
    write_p1db(tmp_path, RISING_PDC, VX_SWING)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(16.0, abs=0.02)
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["pdc_idle_mw"] == pytest.approx(100.0, rel=1e-3)
    assert figures["pdc_p1db_mw"] == pytest.approx(142.5, rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(142.5, rel=1e-3)
    assert figures["vx_min_v"] == pytest.approx(0.45 - 0.18, abs=2e-3)
    assert figures["driver_swing_v"] == pytest.approx(0.185, rel=2e-3)
    assert figures["iq_ma"] == pytest.approx(36.0, rel=1e-3)
    assert figures["cas_swing_v"] == pytest.approx(0.135, rel=2e-3)
    assert figures["vd_min_v"] == pytest.approx(2.9 - 1.0, abs=2e-3)


@pytest.mark.parametrize("driver_db_per_db, driver_comp", [(0.0, 0.0), (0.25, 0.5), (0.4, 0.8)])
def test_p1db_compression_split_between_driver_and_stage(tmp_path, capsys, driver_db_per_db, driver_comp):
    write_p1db(tmp_path, RISING_PDC, VX_SWING, driver_db_per_db=driver_db_per_db)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code == 0
    assert figures["p1db_dbm"] == pytest.approx(16.0, abs=0.02)
    assert figures["driver_comp_db"] == pytest.approx(driver_comp, abs=0.02)
    assert figures["stage_comp_db"] == pytest.approx(1.0 - driver_comp, abs=0.02)


def test_p1db_mim_voltage_in_the_last_step(tmp_path, capsys):
    write_p1db(tmp_path, RISING_PDC, VX_SWING)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code == 0
    assert figures["mim_max_v"] == pytest.approx(2.9, abs=0.01)


def test_p1db_mim_voltage_of_the_negative_capacitor(tmp_path, capsys):
    write_p1db(tmp_path, RISING_PDC, VX_SWING, tap_growth=0.3)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code == 0
    assert figures["mim_max_v"] == pytest.approx(4.6, abs=0.01)


def test_p1db_without_mim_columns_fails(tmp_path, capsys):
    write_p1db(tmp_path, RISING_PDC, VX_SWING, mims=False)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code != 0 and figures == {}


# idle power still moving, supply current or power of the wrong sign, no compression
@pytest.mark.parametrize("fault", [{"idle_drift": 0.01}, {"ipa_sign": -1.0}, {"pdc_sign": -1.0}, {"compressed": False}])
def test_p1db_bad_record_fails(tmp_path, capsys, fault):
    write_p1db(tmp_path, RISING_PDC, VX_SWING, **fault)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code != 0 and figures == {}


def test_p1db_worst_power_and_vx_in_the_other_order(tmp_path, capsys):
    swing = VX_SWING.copy()
    swing[8] = 0.25
    write_p1db(tmp_path, FALLING_PDC, swing)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code == 0
    assert figures["pdc_idle_mw"] == pytest.approx(100.0, rel=1e-3)
    assert figures["pdc_p1db_mw"] == pytest.approx(107.5, rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(107.5, rel=1e-3)
    assert figures["vx_min_v"] == pytest.approx(0.45 - 0.25, abs=2e-3)


def test_p1db_idle_power_as_the_larger(tmp_path, capsys):
    write_p1db(tmp_path, FALLING_PDC - 0.02, VX_SWING)
    code, figures = run(capsys, "p1db", "--dir", tmp_path, *P1DB_OPTIONS)
    assert code == 0
    assert figures["pdc_p1db_mw"] == pytest.approx(87.5, rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(100.0, rel=1e-3)


def test_p1db_run_shorter_than_the_steps_fails(tmp_path, capsys):
    write_p1db(tmp_path, RISING_PDC, VX_SWING)
    assert run(capsys, "p1db", "--dir", tmp_path, "--idle", IDLE, "--step", STEP, "--steps", STEPS + 2)[0] != 0


@pytest.mark.parametrize("case", ["p1db_missing_column", "p1db_garbled", "p1db_ragged", "p1db_empty", "no_such_case"])
def test_p1db_bad_files_fail(capsys, case):
    code, figures = run(capsys, "p1db", "--dir", CASES / case, *P1DB_OPTIONS)
    assert code != 0 and figures == {}


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit:
        post.main(["p1db"])
    assert exit.value.code != 0


def test_run_folder_from_environment(tmp_path, capsys, monkeypatch):
    write_p1db(tmp_path, RISING_PDC, VX_SWING)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures = run(capsys, "p1db", *P1DB_OPTIONS)
    assert code == 0 and figures["p1db_dbm"] == pytest.approx(16.0, abs=0.02)


# wakeup

def write_wakeup(folder, stop=300e-9, tau=10e-9, ripple=0.0):
    t = uneven_time(stop, seed=2)
    # EN pulses low first, so only its rising edge at 20.5 ns is the enable
    en = np.interp(t, [0, 5e-9, 6e-9, 20e-9, 21e-9, stop], [1.8, 1.8, 0, 0, 1.8, 1.8])
    edge = 20.5e-9
    amplitude = np.where(t < edge, 0.0, 1 - np.exp(-(t - edge) / tau)) * (1 + ripple * np.sin(2 * math.pi * 10e6 * t))
    write_wrdata(Path(folder) / "wakeup.dat", {"time": t, "en": en, "ant": amplitude * np.sin(2 * math.pi * FREQ * t)})


def test_wakeup_known_answer(tmp_path, capsys):
    write_wakeup(tmp_path)
    code, figures = run(capsys, "wakeup", "--dir", tmp_path, "--freq", FREQ)
    assert code == 0
    # within 1 dB when 1 - exp(-x / tau) reaches 10^(-1/20)
    assert figures["wake_ns"] == pytest.approx(-10 * math.log(1 - 10 ** (-1 / 20)), abs=0.3)
    assert figures["pout_final_dbm"] == pytest.approx(10.0, abs=0.02)


def test_wakeup_too_short_or_never_settled(tmp_path, capsys):
    write_wakeup(tmp_path, stop=60e-9)
    assert run(capsys, "wakeup", "--dir", tmp_path)[0] != 0
    # a 10 MHz ripple of +-2.3 dB that ends at its crest
    write_wakeup(tmp_path, stop=325e-9, ripple=0.3)
    assert run(capsys, "wakeup", "--dir", tmp_path)[0] != 0


# startup

def write_startup(folder, vdd_ramp, vddpa_ramp, current_sign=1.0):
    t = np.linspace(0, 3e-6, 30001)
    vdd = 1.8 * np.clip((t - vdd_ramp[0]) / (vdd_ramp[1] - vdd_ramp[0]), 0, 1)
    vddpa = 3.3 * np.clip((t - vddpa_ramp[0]) / (vddpa_ramp[1] - vddpa_ramp[0]), 0, 1)
    ipa = np.where(t < 1.3e-6, 2e-3 * t / 1.3e-6, 36e-3 * (1 - np.exp(-(t - 1.3e-6) / 50e-9)))
    write_wrdata(Path(folder) / "startup.dat", {"time": t, "vdd": vdd, "vddpa": vddpa, "ipa": current_sign * ipa})


@pytest.mark.parametrize("vdd_ramp, vddpa_ramp, ready", [
    ((0, 1e-6), (0.2e-6, 1.4e-6), 1.28e-6),
    ((0.3e-6, 1.5e-6), (0, 1e-6), 1.38e-6),
])
def test_startup_from_the_later_supply(tmp_path, capsys, vdd_ramp, vddpa_ramp, ready):
    write_startup(tmp_path, vdd_ramp, vddpa_ramp)
    code, figures = run(capsys, "startup", "--dir", tmp_path)
    assert code == 0
    settled = 1.3e-6 + 50e-9 * math.log(20)
    assert figures["start_ns"] == pytest.approx((settled - ready) * 1e9, abs=0.5)
    assert figures["iq_ma"] == pytest.approx(36.0, rel=1e-3)


def test_startup_negative_current_fails(tmp_path, capsys):
    write_startup(tmp_path, (0, 1e-6), (0, 1e-6), current_sign=-1.0)
    assert run(capsys, "startup", "--dir", tmp_path)[0] != 0


def test_startup_takes_no_frequency(tmp_path):
    with pytest.raises(SystemExit):
        post.main(["startup", "--dir", str(tmp_path), "--freq", "1e9"])


# loadpull

LP_IDLE, LP_STEP, LP_STEPS = 1e-9, 3e-9, 10
LP_OPTIONS = ["--idle", LP_IDLE, "--step", LP_STEP, "--steps", LP_STEPS]


def p1db_of(resistance):
    return 6.0 - 4 * math.log(resistance / 500) ** 2


def write_loadpull(folder, resistances, c_d=50e-15):
    omega = 2 * math.pi * 1.697e9
    write_wrdata(Path(folder) / "loadpull_y22.dat", {"frequency": [1.697e9], "y22_real": [4e-5], "y22_imag": [omega * c_d]})
    for number, resistance in enumerate(resistances):
        t = uneven_time(LP_IDLE + LP_STEPS * LP_STEP, seed=10 + number)
        step = np.clip(np.floor((t - LP_IDLE) / LP_STEP), -1, LP_STEPS - 1).astype(int)
        drive = np.where(step >= 0, 0.02 * 10 ** (step / 10), 0.0)
        pin = 10 * np.log10(np.maximum(drive, 1e-9) ** 2 / 100 / 1e-3)
        knee = p1db_of(resistance) - 21
        pout = pin + 20 - 0.5 * np.maximum(pin - knee, 0)
        swing = np.where(step >= 0, np.sqrt(2 * resistance * 1e-3 * 10 ** (pout / 10)), 0.0)
        wave = np.sin(2 * math.pi * FREQ * t)
        write_wrdata(Path(folder) / f"loadpull_r{resistance}.dat", {"time": t, "v(g)": 0.95 + drive * wave, "v(d)": 3.3 - swing * wave})


def test_loadpull_known_optimum(tmp_path, capsys):
    write_loadpull(tmp_path, [250, 350, 500, 700, 1000])
    code, figures = run(capsys, "loadpull", "--dir", tmp_path, *LP_OPTIONS)
    assert code == 0
    assert figures["c_d_ff"] == pytest.approx(50.0, rel=1e-6)
    assert figures["r_opt_ohm"] == pytest.approx(500, rel=0.01)
    assert figures["p1db_dbm"] == pytest.approx(6.0, abs=0.03)
    assert figures["tau_ps"] == pytest.approx(figures["r_opt_ohm"] * 0.05, rel=1e-4)
    assert figures["p1db_r350_dbm"] == pytest.approx(p1db_of(350), abs=0.03)

    # drain peak at P1dB: 3.3 V plus the swing, crossing 4.6 V between 250 and 350 ohm
    peak = {r: 3.3 + math.sqrt(2 * r * 1e-3 * 10 ** (p1db_of(r) / 10)) for r in (250, 350)}
    assert figures["vd_peak_r250_v"] == pytest.approx(peak[250], abs=0.03)
    assert figures["vd_peak_r350_v"] == pytest.approx(peak[350], abs=0.03)
    share = (4.6 - peak[250]) / (peak[350] - peak[250])
    assert figures["r_swing_ohm"] == pytest.approx(250 * (350 / 250) ** share, rel=0.02)


def test_loadpull_optimum_at_the_sweep_end_fails(tmp_path, capsys):
    write_loadpull(tmp_path, [250, 350, 500])
    assert run(capsys, "loadpull", "--dir", tmp_path, *LP_OPTIONS)[0] != 0


def test_loadpull_without_y22_fails(tmp_path, capsys):
    write_loadpull(tmp_path, [250, 350, 500, 700, 1000])
    (tmp_path / "loadpull_y22.dat").unlink()
    assert run(capsys, "loadpull", "--dir", tmp_path, *LP_OPTIONS)[0] != 0


def test_loadpull_inductive_drain_fails(tmp_path, capsys):
    write_loadpull(tmp_path, [250, 350, 500, 700, 1000], c_d=-50e-15)
    assert run(capsys, "loadpull", "--dir", tmp_path, *LP_OPTIONS)[0] != 0



# top: self-test stream on TEST

from pa import frame  # noqa: E402

TCK_PERIOD = 10e-9
ENTRY, RF_OFF, SETTLE = 92e-9, 360e-9, 150e-9


def write_top(folder, payloads, dc_test_fails=0, first_strobe=275e-9, log=True, early_bit=False, bench="top"):
    """TCK at 100 MHz; frames strobed every 80 ns from first_strobe, one bit a rising edge."""
    t = np.arange(0, first_strobe + 8 * TCK_PERIOD * len(payloads) + 5e-9, 0.1e-9)
    phase = np.mod(t - 5e-9, TCK_PERIOD)
    tck = np.where(phase < TCK_PERIOD / 2, 1.8, 0.0)
    strobe = np.zeros_like(t)
    test = np.zeros_like(t)
    for number, (low, high) in enumerate(payloads):
        start = first_strobe + number * 8 * TCK_PERIOD
        strobe[(t >= start) & (t < start + TCK_PERIOD)] = 1.8
        for index, bit in enumerate(frame.encode(low, high)):
            test[(t >= start + index * TCK_PERIOD) & (t < start + (index + 1) * TCK_PERIOD)] = 1.8 * bit
    if early_bit:
        test[(t >= first_strobe - 40e-9) & (t < first_strobe - 30e-9)] = 1.8
    write_wrdata(Path(folder) / f"{bench}.dat", {"time": t, "tck": tck, "test": test, "strobe": strobe})
    verdict = {"top": "dc_test_fails", "entry": "entry_dc_fails"}[bench]
    if log:
        Path(folder, "run.log").write_text(f"pout_dbm = 6.6\n{verdict} = {dc_test_fails}\n")


TOP_OPTIONS = ["--entry", ENTRY, "--rf-off", RF_OFF, "--settle", SETTLE]
GOOD = [(False, False), (False, False), (True, False), (True, False)]


def test_top_known_answer(tmp_path, capsys):
    write_top(tmp_path, GOOD)
    code, figures = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert code == 0
    assert figures == {"selftest_frames": 4, "selftest_pass_frames": 2, "selftest_low_frames": 1,
                       "selftest_fails": 0, "function_ok": 1}


@pytest.mark.parametrize("payloads", [
    [(False, False), (False, False), (True, False), (False, False)],   # passes with RF off
    [(False, False), (True, False), (True, False), (True, False)],     # LOW at the test drive
    [(False, True), (False, False), (True, False), (True, False)],     # HIGH at the test drive
    [(False, False), (False, False), (False, False), (False, True)],   # HIGH with RF off
])
def test_top_wrong_frames_fail(tmp_path, capsys, payloads):
    write_top(tmp_path, payloads)
    code, figures = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert code == 0
    assert figures["function_ok"] == 0
    assert figures["selftest_fails"] > 0


def test_top_data_before_the_first_strobe_fails(tmp_path, capsys):
    write_top(tmp_path, GOOD, early_bit=True)
    code, figures = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert figures["function_ok"] == 0


def test_top_dc_test_fail_fails(tmp_path, capsys):
    write_top(tmp_path, GOOD, dc_test_fails=1)
    code, figures = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert figures == {"selftest_frames": 4, "selftest_pass_frames": 2, "selftest_low_frames": 1,
                       "selftest_fails": 0, "function_ok": 0}


def test_top_missing_log_fails(tmp_path, capsys):
    write_top(tmp_path, GOOD, log=False)
    code, _ = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert code == 1


def test_top_garbled_log_fails(tmp_path, capsys):
    write_top(tmp_path, GOOD)
    Path(tmp_path, "run.log").write_text("dc_test_fails = 0\ndc_test_fails = 0\n")
    code, _ = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert code == 1


def test_top_no_frames_fails(tmp_path, capsys):
    write_top(tmp_path, [])
    code, _ = run(capsys, "top", "--dir", tmp_path, *TOP_OPTIONS)
    assert code == 1


# entry: self-test straight from power-down

ENTRY_OPTIONS = ["--entry", 13e-9, "--rf-off", 272e-9, "--settle", 60e-9]
ENTRY_GOOD = [(False, False), (False, False), (True, False)]


def test_entry_known_answer(tmp_path, capsys):
    write_top(tmp_path, ENTRY_GOOD, first_strobe=186e-9, bench="entry")
    code, figures = run(capsys, "entry", "--dir", tmp_path, *ENTRY_OPTIONS)
    assert code == 0
    assert figures == {"entry_frames": 3, "entry_pass_frames": 2, "entry_low_frames": 1,
                       "entry_fails": 0, "entry_ok": 1}


@pytest.mark.parametrize("payloads", [
    [(True, False), (False, False), (True, False)],     # first strobe before the detector settled
    [(False, False), (False, False), (False, False)],   # passes with RF off
])
def test_entry_wrong_frames_fail(tmp_path, capsys, payloads):
    write_top(tmp_path, payloads, first_strobe=186e-9, bench="entry")
    code, figures = run(capsys, "entry", "--dir", tmp_path, *ENTRY_OPTIONS)
    assert code == 0
    assert figures["entry_ok"] == 0


def test_entry_deck_verdict_fails(tmp_path, capsys):
    write_top(tmp_path, ENTRY_GOOD, dc_test_fails=2, first_strobe=186e-9, bench="entry")
    code, figures = run(capsys, "entry", "--dir", tmp_path, *ENTRY_OPTIONS)
    assert figures["entry_fails"] == 0 and figures["entry_ok"] == 0


def test_entry_reads_its_own_record(tmp_path, capsys):
    write_top(tmp_path, ENTRY_GOOD, first_strobe=186e-9, bench="top")
    code, _ = run(capsys, "entry", "--dir", tmp_path, *ENTRY_OPTIONS)
    assert code == 1
