from pathlib import Path

import pytest

from pa import datasheet


def test_numbered_in_order():
    figures = {"det_pout2_dbm": 3.0, "det_pout1_dbm": 1.0, "det_pout3_dbm": 5.0, "det_pout5_dbm": 9.0}
    assert list(datasheet.numbered(figures, "det_pout%d_dbm")) == [1.0, 3.0, 5.0]


def test_numbered_missing_fails():
    with pytest.raises(ValueError):
        datasheet.numbered({"p1db_dbm": 12.0}, "step%d_pin_dbm")


def test_printed(tmp_path):
    Path(tmp_path, "post.log").write_text("p1db_dbm = 12.2071\nstep1_pin_dbm = -22\nnot a figure\n")
    assert datasheet.printed(tmp_path, "post.log") == {"p1db_dbm": 12.2071, "step1_pin_dbm": -22.0}


@pytest.mark.parametrize("text", ["", "p1db_dbm = twelve\n"])
def test_printed_garbled_fails(tmp_path, text):
    Path(tmp_path, "post.log").write_text(text)
    with pytest.raises(ValueError):
        datasheet.printed(tmp_path, "post.log")


def test_printed_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.printed(tmp_path, "post.log")


def test_run_folder(tmp_path):
    (tmp_path / "ac-tt" / "spec" / "ac" / "tt").mkdir(parents=True)
    assert datasheet.run_folder(tmp_path, "ac", "tt") == tmp_path / "ac-tt" / "spec" / "ac" / "tt"
    assert datasheet.run_folder(tmp_path / "ac-tt", "ac", "tt") == tmp_path / "ac-tt" / "spec" / "ac" / "tt"


def test_run_folder_missing_or_twice_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.run_folder(tmp_path, "ac", "tt")
    (tmp_path / "one" / "spec" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "two" / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        datasheet.run_folder(tmp_path, "ac", "tt")
