import math
from pathlib import Path

import numpy as np
import pytest

from pa import detector

FREQ = 1.7e9
CASES = Path(__file__).parent / "cases"
K_DB = 19.0
SCHEDULE = {"idle": 15e-9, "step": 12e-9, "steps": 8}
OPTIONS = ["--idle", "15e-9", "--step", "12e-9", "--steps", "8"]


def write_record(path, pout_dbm, errors_db=None, k_db=K_DB, offset=0.005, polarity=1.0, idle=15e-9):
    """A square-law detector: r = 10^((P - K) / 10) V, with a static offset and a 2f ripple on VDET."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    errors_db = np.zeros_like(pout_dbm) if errors_db is None else np.asarray(errors_db, dtype=float)
    step, steps = SCHEDULE["step"], len(pout_dbm)
    stop = idle + steps * step
    t = np.linspace(0, stop, math.ceil(stop * FREQ * 24) + 1)
    index = np.floor((t - idle) / step).astype(int)
    on = (index >= 0) & (index < steps)
    index = np.clip(index, 0, steps - 1)

    amplitude = np.where(on, np.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm[index] / 10)), 0.0)
    reading = np.where(on, 10 ** ((pout_dbm[index] + errors_db[index] - k_db) / 10), 0.0)
    ant = amplitude * np.cos(2 * math.pi * FREQ * t + 0.3)
    vref = np.full(t.shape, 0.9)
    vdet = vref - polarity * (offset + reading) + 0.01 * np.where(on, 1, 0) * np.sin(4 * math.pi * FREQ * t)

    lines = ["time ant vdet vref"] + [f"{a:.12e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(t, ant, vdet, vref)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def figures(path, k_db=K_DB):
    return detector.evaluate(*detector.steps(path, **SCHEDULE), k_db)


LADDER = [-1, 1, 3, 5, 7, 9, 11, 13]


def test_square_law_reads_exactly(tmp_path):
    result = figures(write_record(tmp_path / "detector.dat", LADDER))
    assert result["det_err_db"] == pytest.approx(0, abs=0.01)
    assert result["det_k_db"] == pytest.approx(K_DB, abs=0.01)
    assert result["det_steps_in_range"] == 5
    assert result["det_pout4_dbm"] == pytest.approx(5, abs=0.01)
    assert result["det_r4_mv"] == pytest.approx(1e3 * 10 ** ((5 - K_DB) / 10), rel=1e-3)


@pytest.mark.parametrize("errors", [
    [0, 0, 1.5, 0, -0.5, 0, 0, 0],
    [0, 0, -0.5, 0, 1.5, 0, 0, 0],
    [0, 0, -1.5, 0, 0.5, 0, 0, 0],
    [0, 0, 0.5, 0, -1.5, 0, 0, 0],
])
def test_worst_step_is_picked_in_either_order(tmp_path, errors):
    result = figures(write_record(tmp_path / "detector.dat", LADDER, errors))
    assert result["det_err_db"] == pytest.approx(1.5, abs=0.01)


def test_errors_outside_the_range_do_not_count(tmp_path):
    result = figures(write_record(tmp_path / "detector.dat", LADDER, [3, 0, 0, 0, 0, 0, -3, 4]))
    assert result["det_err_db"] == pytest.approx(0, abs=0.01)


def test_wrong_constant_shows_as_error_in_power_db(tmp_path):
    # a reading twice the square law is 3.01 dB, not 6.02
    result = figures(write_record(tmp_path / "detector.dat", LADDER), k_db=K_DB + 10 * math.log10(2))
    assert result["det_err_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_own_constant_follows_the_reading(tmp_path):
    result = figures(write_record(tmp_path / "detector.dat", LADDER, k_db=K_DB - 2))
    assert result["det_k_db"] == pytest.approx(K_DB - 2, abs=0.01)
    assert result["det_est4_dbm"] == pytest.approx(7, abs=0.01)


def test_own_constant_is_interpolated_at_5_dbm(tmp_path):
    ladder = [-2, 0, 2, 4, 6, 8, 10, 12]
    result = figures(write_record(tmp_path / "detector.dat", ladder, [0, 0, 0, 1.0, 0, 0, 0, 0]))
    # K at 4 dBm is 1 dB low, at 6 dBm right, so 0.5 dB low halfway
    assert result["det_k_db"] == pytest.approx(K_DB - 0.5, abs=0.01)


def test_too_few_steps_in_range_fail(tmp_path):
    path = write_record(tmp_path / "detector.dat", [5, 7, 9, 11, 13, 15, 17, 19])
    with pytest.raises(ValueError, match="fewer than 5"):
        figures(path)


def test_swapped_outputs_fail(tmp_path):
    path = write_record(tmp_path / "detector.dat", LADDER, polarity=-1.0)
    with pytest.raises(ValueError, match="not positive"):
        figures(path)


def test_rf_in_the_off_span_fails(tmp_path):
    path = write_record(tmp_path / "detector.dat", LADDER, idle=5e-9)
    with pytest.raises(ValueError, match="RF should be off"):
        figures(path)


def run(capsys, monkeypatch, *arguments):
    monkeypatch.setattr(detector, "calibration", lambda: K_DB)
    code = detector.main([str(word) for word in arguments])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}, captured.err


def test_command_prints_the_figures(tmp_path, capsys, monkeypatch):
    path = write_record(tmp_path / "detector.dat", LADDER, [0, 0, 0, 0, 0, 0.8, 0, 0])
    code, printed, _ = run(capsys, monkeypatch, "--data", path, *OPTIONS)
    assert code == 0
    assert printed["det_err_db"] == pytest.approx(0.8, abs=0.01)


def test_command_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    write_record(tmp_path / "detector.dat", LADDER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, printed, _ = run(capsys, monkeypatch, *OPTIONS)
    assert code == 0
    assert printed["det_err_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("detector_missing.dat", "no such file"),
    ("detector_garbled.dat", "not a number|values under"),
    ("detector_no_vref.dat", "no column 'vref'"),
])
def test_bad_records_fail(capsys, monkeypatch, name, message):
    code, printed, error = run(capsys, monkeypatch, "--data", CASES / name, *OPTIONS)
    assert code != 0
    assert "det_err_db" not in printed
    assert any(part in error for part in message.split("|"))


def test_missing_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, error = run(capsys, monkeypatch)
    assert code != 0
    assert "SIGNOFF_DIR" in error


def test_calibration_file_is_generated(tmp_path, monkeypatch):
    path = write_record(tmp_path / "detector.dat", LADDER, k_db=18.25)
    monkeypatch.setattr(detector, "CAL_FILE", tmp_path / "detector_cal.py")
    assert detector.calibrate(path, SCHEDULE) == pytest.approx(18.25, abs=0.01)
    text = (tmp_path / "detector_cal.py").read_text()
    assert text.startswith("# Generated by `python3 -m pa.detector --calibrate")
    namespace = {}
    exec(text, namespace)
    assert namespace["K_CAL_DB"] == pytest.approx(18.25, abs=0.01)


def test_missing_calibration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(detector, "CAL_FILE", tmp_path / "detector_cal.py")
    with pytest.raises(ValueError, match="missing"):
        detector.calibration()
