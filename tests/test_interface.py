import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from helpers import write_wrdata
from jorf import bench, interface

CASES = Path(__file__).resolve().parent / "cases" / "interface"
F0 = 2e6
PERIODS = 2


# log figures

def test_log_value_reads_the_named_line():
    assert interface.log_value(CASES / "hd3_run.txt", "vcmi") == pytest.approx(1.78622)
    assert interface.log_value(CASES / "hd3_run.txt", "core_ua") == pytest.approx(42.6049)


def test_log_value_fails_on_a_missing_name():
    with pytest.raises(ValueError, match="0 lines"):
        interface.log_value(CASES / "hd3_run.txt", "vcmi_shift_mv")


def test_log_value_fails_on_a_garbled_number():
    with pytest.raises(ValueError):
        interface.log_value(CASES / "hd3_run_garbled.txt", "vcmi")


def test_log_value_fails_on_a_repeated_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vcmi = 1.1\nvcmi = 1.2\n")
    with pytest.raises(ValueError, match="2 lines"):
        interface.log_value(log, "vcmi")


def test_log_value_fails_on_nan_and_a_missing_file(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vcmi = nan\n")
    with pytest.raises(ValueError, match="not finite"):
        interface.log_value(log, "vcmi")
    with pytest.raises(ValueError, match="no such file"):
        interface.log_value(tmp_path / "absent.log", "vcmi")


# worse side

def test_worst_hd3_picks_the_higher_in_either_order():
    assert interface.worst_hd3({"low": -46.5, "high": -64.3}) == ("low", -46.5)
    assert interface.worst_hd3({"low": -64.3, "high": -46.5}) == ("high", -46.5)


def test_worst_hd3_fails_without_results():
    with pytest.raises(ValueError):
        interface.worst_hd3({})


# the bench on tones of known distortion

def tone(folder, hd3_dbc):
    t = np.arange(0, 1.5e-6 + 1e-12, 0.5e-9)
    ratio = 10 ** (hd3_dbc / 20)
    v = 0.5 * np.sin(2 * math.pi * F0 * t) + 0.5 * ratio * np.sin(2 * math.pi * 3 * F0 * t)
    write_wrdata(folder / "hd3.txt", "time", t, {"vout": v})
    (folder / "hd3.par").write_text(f"f0 = {F0:g}\nperiods = {PERIODS}\n")


def fake_runs(monkeypatch, levels, log=CASES / "hd3_run.txt"):
    """run_deck stand-in: a tone whose HD3 is levels[cm], with the given log."""
    asked = []

    def run_deck(name, folder, temp, vdd, code, netlist=None, params=None):
        assert name == "hd3.sp" and code == 5
        asked.append(params["cm"])
        folder.mkdir(parents=True)
        tone(folder, levels[params["cm"]])
        shutil.copy(log, folder / "run.log")
        return folder

    monkeypatch.setattr(bench, "pick_code", lambda workdir: (5, 49.6, {}))
    monkeypatch.setattr(bench, "run_deck", run_deck)
    return asked


def test_hd3_cm_reads_each_side_at_its_own_offset(tmp_path, monkeypatch):
    asked = fake_runs(monkeypatch, {-0.1: -46.0, 0.1: -64.0})
    figures = dict(interface.hd3_cm(tmp_path, 125.0, 3.6))
    assert sorted(asked) == [-0.1, 0.1]
    assert figures["code"] == 5
    assert figures["hd3_low_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert figures["hd3_high_dbc"] == pytest.approx(-64.0, abs=0.1)
    assert figures["hd3_cm_worst_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert figures["vcmi"] == pytest.approx(1.78622)


def test_hd3_cm_worst_follows_the_higher_side(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {-0.1: -64.0, 0.1: -46.0})
    figures = dict(interface.hd3_cm(tmp_path, 125.0, 3.6))
    assert figures["hd3_low_dbc"] == pytest.approx(-64.0, abs=0.1)
    assert figures["hd3_cm_worst_dbc"] == pytest.approx(-46.0, abs=0.1)
    assert "# worse side: high" in figures


def test_hd3_cm_fails_when_the_log_has_no_level(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {-0.1: -60.0, 0.1: -60.0}, log=CASES / "hd3_run_garbled.txt")
    with pytest.raises(ValueError):
        interface.hd3_cm(tmp_path, 125.0, 3.6)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert interface.main(["hd3_cm"]) == 1
    assert "interface: error" in capsys.readouterr().err
