import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jorf import post
from helpers import write_wrdata

ROOT = Path(__file__).resolve().parent.parent


def butterworth(freq, corner, order=5):
    k = np.arange(1, order + 1)
    poles = np.exp(1j * np.pi * (2 * k + order - 1) / (2 * order))
    s = 1j * freq[:, None] / corner
    return np.prod(-poles / (s - poles), axis=1)


def second_order(freq, natural, q):
    x = freq / natural
    return 1.0 / (1.0 - x * x + 1j * x / q)


def zero_pair(freq, zero, q):
    x = freq / zero
    return 1.0 - x * x + 1j * x / q


def ac_sweep():
    return np.logspace(4, 9, 5 * 50 + 1)


def write_ac(path, corner=50e6, notch=True):
    # a zero pair at 280 MHz and three real zeros at 150 MHz give the notch and the floor
    freq = ac_sweep()
    h = butterworth(freq, corner)
    if notch:
        h = h * zero_pair(freq, 280e6, 20) * (1 + 1j * freq / 150e6) ** 3
    write_wrdata(path, "frequency", freq, {"vout": h})


def write_hd3(folder, f0=2e6, periods=2, hd3_dbc=-55.0, amplitude=0.5):
    t = np.union1d(np.linspace(0, 3 / f0, 1201), np.linspace(0, 3 / f0, 77))
    w = 2 * math.pi * f0
    v = amplitude * (np.sin(w * t) + 10 ** (hd3_dbc / 20) * np.sin(3 * w * t))
    write_wrdata(folder / "hd3.txt", "time", t, {"vout": v})
    (folder / "hd3.par").write_text(f"f0 = {f0:g}\nperiods = {periods}\n")


def write_noise(folder, density=20e-9, stop=100e6):
    freq = np.logspace(3, math.log10(stop), 101)
    write_wrdata(folder / "noise.txt", "frequency", freq, {"onoise": np.full_like(freq, density)})


def step_wave(t, t_step, level, zeta=0.5, natural=50e6):
    w = 2 * math.pi * natural
    x = np.clip(t - t_step, 0.0, None)
    root = math.sqrt(1 - zeta * zeta)
    return level * (1 - np.exp(-zeta * w * x) / root * np.sin(w * root * x + math.acos(zeta)))


def write_step(path, gain=1.0, zeta=0.5, t_step=20e-9):
    t = np.union1d(np.linspace(0, 400e-9, 4001), [t_step])
    vin = np.where(t > t_step, 0.2, 0.0)
    write_wrdata(path, "time", t, {"vout": step_wave(t, t_step, 0.2 * gain, zeta), "vin": vin})


def write_step_par(folder, t_step=20e-9):
    (folder / "step.par").write_text(f"t_step = {t_step:g}\n")


def run(kind, folder, capsys):
    code = post.main([kind, "--dir", str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# ac

def test_ac(tmp_path, capsys):
    # references from the same response on a grid ten thousand times finer
    write_ac(tmp_path / "ac.txt")
    code, figures, _ = run("ac", tmp_path, capsys)
    assert code == 0
    assert list(figures) == ["dc_gain_db", "f3db_mhz", "peaking_db", "rejection_db",
                             "notch_mhz", "notch_db", "floor_db", "floor_mhz"]
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(52.52, rel=0.005)
    assert figures["peaking_db"] == pytest.approx(0.434, abs=0.01)
    assert figures["rejection_db"] == pytest.approx(53.07, abs=0.05)
    assert figures["notch_mhz"] == pytest.approx(280.29, rel=0.002)
    assert figures["notch_db"] == pytest.approx(-81.30, abs=0.2)
    assert figures["floor_db"] == pytest.approx(-58.97, abs=0.02)
    assert figures["floor_mhz"] == pytest.approx(1000.0)


def test_ac_without_notch(tmp_path, capsys):
    write_ac(tmp_path / "ac.txt", notch=False)
    code, figures, error = run("ac", tmp_path, capsys)
    assert code != 0 and not figures
    assert "no notch" in error


def test_ac_codes(tmp_path, capsys):
    write_ac(tmp_path / "ac.txt")
    write_ac(tmp_path / "ac_code0.txt", corner=40e6, notch=False)
    freq = ac_sweep()
    write_wrdata(tmp_path / "ac_code15.txt", "frequency", freq, {"vout": second_order(freq, 60e6, 2.0)})
    code, figures, _ = run("ac", tmp_path, capsys)
    assert code == 0
    assert figures["f3db_code0_mhz"] == pytest.approx(40.0, rel=0.01)
    assert figures["peaking_code0_db"] < 0.01
    assert figures["peaking_code15_db"] == pytest.approx(6.30, abs=0.05)
    assert not any("code8" in name for name in figures)


def test_ac_rejects_real_vector(tmp_path, capsys):
    freq = ac_sweep()
    write_wrdata(tmp_path / "ac.txt", "frequency", freq, {"vout": np.abs(butterworth(freq, 50e6))})
    code, figures, error = run("ac", tmp_path, capsys)
    assert code != 0 and not figures
    assert "ac.txt" in error


def test_ac_without_200mhz(tmp_path, capsys):
    freq = np.logspace(4, 8, 201)
    write_wrdata(tmp_path / "ac.txt", "frequency", freq, {"vout": butterworth(freq, 50e6)})
    code, figures, error = run("ac", tmp_path, capsys)
    assert code != 0 and not figures
    assert "outside the sweep" in error


def test_ac_garbled_code_file(tmp_path, capsys):
    write_ac(tmp_path / "ac.txt")
    (tmp_path / "ac_code7.txt").write_text(" frequency vout vout\n 1e3 1.0\n")
    code, figures, error = run("ac", tmp_path, capsys)
    assert code != 0 and not figures
    assert "ac_code7.txt" in error


# hd3

def test_hd3(tmp_path, capsys):
    write_hd3(tmp_path)
    code, figures, _ = run("hd3", tmp_path, capsys)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-55.0, abs=0.5)
    assert figures["hd2_dbc"] < -100
    assert figures["thd_pct"] == pytest.approx(100 * 10 ** (-55 / 20), rel=0.05)
    assert figures["vout_vpp"] == pytest.approx(1.0, rel=0.01)


def test_hd3_record_too_short(tmp_path, capsys):
    write_hd3(tmp_path)
    (tmp_path / "hd3.par").write_text("f0 = 2e6\nperiods = 8\n")
    code, figures, error = run("hd3", tmp_path, capsys)
    assert code != 0 and not figures
    assert "shorter" in error


@pytest.mark.parametrize("text", ["f0 = 2e6\n", "f0 = 2e6\nperiods = two\n", "f0 2e6\nperiods = 2\n",
                                  "f0 = nan\nperiods = 2\n"])
def test_hd3_bad_par(tmp_path, capsys, text):
    write_hd3(tmp_path)
    (tmp_path / "hd3.par").write_text(text)
    code, figures, error = run("hd3", tmp_path, capsys)
    assert code != 0 and not figures
    assert "hd3.par" in error


def test_hd3_missing_par(tmp_path, capsys):
    write_hd3(tmp_path)
    (tmp_path / "hd3.par").unlink()
    code, figures, error = run("hd3", tmp_path, capsys)
    assert code != 0 and not figures
    assert "hd3.par" in error


# noise

def test_noise(tmp_path, capsys):
    write_noise(tmp_path)
    code, figures, _ = run("noise", tmp_path, capsys)
    assert code == 0
    assert figures == {"vn_uvrms": pytest.approx(20e-3 * math.sqrt(50e6 - 10e3), rel=1e-5)}


def test_noise_sweep_short_of_band(tmp_path, capsys):
    write_noise(tmp_path, stop=48.9778819e6)
    code, figures, error = run("noise", tmp_path, capsys)
    assert code != 0 and not figures
    assert "not covered" in error


# step

def test_step(tmp_path, capsys):
    write_step(tmp_path / "step.txt", gain=0.9)
    write_step_par(tmp_path)
    code, figures, _ = run("step", tmp_path, capsys)
    assert code == 0
    assert list(figures) == ["gain_db", "overshoot_pct", "settle_ns"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.1)
    assert 10 < figures["settle_ns"] < 100


@pytest.mark.parametrize("gains, worst_code", [((0.9, 1.05), 0), ((1.05, 0.9), 15)])
def test_step_codes(tmp_path, capsys, gains, worst_code):
    write_step(tmp_path / "step_code0.txt", gain=gains[0], zeta=0.6)
    write_step(tmp_path / "step_code15.txt", gain=gains[1], zeta=0.4)
    write_step_par(tmp_path)
    code, figures, _ = run("step", tmp_path, capsys)
    assert code == 0
    assert figures["gain_code0_db"] == pytest.approx(20 * math.log10(gains[0]), abs=1e-3)
    assert figures["gain_code15_db"] == pytest.approx(20 * math.log10(gains[1]), abs=1e-3)
    assert figures["overshoot_code0_pct"] == pytest.approx(overshoot(0.6), abs=0.1)
    assert figures["overshoot_code15_pct"] == pytest.approx(overshoot(0.4), abs=0.1)
    assert figures["gain_db"] == figures[f"gain_code{worst_code}_db"]
    assert figures["overshoot_pct"] == figures["overshoot_code15_pct"]
    assert figures["settle_ns"] == max(figures["settle_code0_ns"], figures["settle_code15_ns"])


def test_step_highest_code_missing(tmp_path, capsys):
    write_step(tmp_path / "step_code0.txt")
    write_step_par(tmp_path)
    code, figures, error = run("step", tmp_path, capsys)
    assert code != 0 and not figures
    assert "step_code15.txt" in error


def test_step_both_layouts(tmp_path, capsys):
    write_step(tmp_path / "step.txt")
    write_step(tmp_path / "step_code0.txt")
    write_step(tmp_path / "step_code15.txt")
    write_step_par(tmp_path)
    code, figures, _ = run("step", tmp_path, capsys)
    assert code != 0 and not figures


def test_step_missing_vin(tmp_path, capsys):
    t = np.linspace(0, 400e-9, 401)
    write_wrdata(tmp_path / "step.txt", "time", t, {"vout": step_wave(t, 20e-9, 0.2)})
    write_step_par(tmp_path)
    code, figures, error = run("step", tmp_path, capsys)
    assert code != 0 and not figures
    assert "vin" in error


def test_step_missing_par(tmp_path, capsys):
    write_step(tmp_path / "step.txt")
    code, figures, error = run("step", tmp_path, capsys)
    assert code != 0 and not figures
    assert "step.par" in error


# sweep

SWEEP_HD3_DBC = {"2e6": -62.0, "5e6": -51.0, "10e6": -40.0, "20e6": -24.0, "40e6": -38.0}
SHIFTS_DB = {"0.25": -0.02, "0.5": -0.05, "0.75": -0.08, "1.0": -0.12, "1.5": -0.3}


def write_sweep(folder, shifts=SHIFTS_DB):
    for name, hd3 in SWEEP_HD3_DBC.items():
        f0 = float(name)
        t = np.linspace(0, 0.3e-6 + 2 / f0, 2001)
        w = 2 * math.pi * f0
        v = 0.5 * (np.sin(w * t) + 10 ** (hd3 / 20) * np.sin(3 * w * t))
        write_wrdata(folder / f"hd3_{name}.txt", "time", t, {"vout": v})

    # the blocker's leftover at the output must fall in no bin of the tone
    t = np.linspace(0, 0.7e-6, 3501)
    for level, shift in {"0": 0.0, **shifts}.items():
        tone = 0.025 * 10 ** (shift / 20) * np.sin(2 * math.pi * 2e6 * t)
        blocker = 1e-3 * float(level) * np.sin(2 * math.pi * 200e6 * t)
        write_wrdata(folder / f"tone_{level}.txt", "time", t, {"vout": tone + blocker})
    (folder / "sweep.par").write_text("periods = 2\ntone_hz = 2e6\ntone_periods = 1\n")


def test_sweep(tmp_path, capsys):
    write_sweep(tmp_path)
    code, figures, _ = run("sweep", tmp_path, capsys)
    assert code == 0
    x = np.linspace(0, 2 * math.pi, 100001)
    for name, hd3 in SWEEP_HD3_DBC.items():
        megahertz = f"{float(name) / 1e6:.0f}"
        swing = 0.5 * np.ptp(np.sin(x) + 10 ** (hd3 / 20) * np.sin(3 * x))
        assert figures[f"hd3_{megahertz}mhz_dbc"] == pytest.approx(hd3, abs=0.1)
        assert figures[f"vout_{megahertz}mhz_vpp"] == pytest.approx(swing, rel=0.005)
    for level, millivolts in (("0.25", 250), ("0.5", 500), ("0.75", 750), ("1.0", 1000), ("1.5", 1500)):
        assert figures[f"blocker_{millivolts}mvpp_shift_db"] == pytest.approx(SHIFTS_DB[level], abs=0.002)
    assert figures["blocker_limit_vpp"] == 0.75


@pytest.mark.parametrize("shifts, limit", [
    ((-0.01, -0.02, -0.03, -0.05, -0.09), 1.5),
    ((-0.11, -0.02, -0.03, -0.05, -0.09), 0.0),
    ((-0.01, 0.12, -0.03, -0.05, -0.09), 0.25),
    ((-0.01, -0.02, -0.15, -0.05, -0.09), 0.5),
])
def test_sweep_blocker_limit(tmp_path, capsys, shifts, limit):
    write_sweep(tmp_path, dict(zip(SHIFTS_DB, shifts)))
    code, figures, _ = run("sweep", tmp_path, capsys)
    assert code == 0
    assert figures["blocker_limit_vpp"] == limit


@pytest.mark.parametrize("name", ["tone_0.txt", "tone_1.5.txt", "hd3_2e6.txt", "sweep.par"])
def test_sweep_missing_file(tmp_path, capsys, name):
    write_sweep(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run("sweep", tmp_path, capsys)
    assert code != 0 and not figures
    assert name in error


def test_sweep_garbled_tone(tmp_path, capsys):
    write_sweep(tmp_path)
    (tmp_path / "tone_0.75.txt").write_text(" time vout\n 0.0 0.0\n 1e-9 0.0x1\n")
    code, figures, error = run("sweep", tmp_path, capsys)
    assert code != 0 and not figures
    assert "tone_0.75.txt" in error


# every kind: missing, empty and garbled input

MAIN_FILES = {"ac": "ac.txt", "hd3": "hd3.txt", "noise": "noise.txt", "step": "step.txt"}

GARBLED = {
    "ac": " frequency vout vout\n 1e4 1.0 0.0\n 1e5 0.9 -0.1 7\n",
    "hd3": " time vout\n 0.0 0.0\n 1e-9 0.0x1\n",
    "noise": "\x00\x01\x02\n\xff\n",
    "step": " time vout vin\n 0.0 0.0 0.0\n 1e-9 -- 0.2\n",
}


def write_kind(kind, folder):
    if kind == "ac":
        write_ac(folder / "ac.txt")
    elif kind == "hd3":
        write_hd3(folder)
    elif kind == "noise":
        write_noise(folder)
    else:
        write_step(folder / "step.txt")
        write_step_par(folder)


@pytest.mark.parametrize("kind", sorted(MAIN_FILES))
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_kind_rejects_damaged_file(tmp_path, capsys, kind, damage):
    write_kind(kind, tmp_path)
    path = tmp_path / MAIN_FILES[kind]
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        path.write_bytes(GARBLED[kind].encode("latin-1"))
    code, figures, error = run(kind, tmp_path, capsys)
    assert code != 0
    assert not figures
    assert MAIN_FILES[kind] in error


@pytest.mark.parametrize("kind", sorted(MAIN_FILES))
def test_kind_rejects_wrong_analysis(tmp_path, capsys, kind):
    scale = "time" if kind in ("ac", "noise") else "frequency"
    axis = np.logspace(3, 9, 61) if scale == "frequency" else np.linspace(0, 2e-6, 61)
    write_wrdata(tmp_path / MAIN_FILES[kind], scale, axis,
                 {"vout": np.ones(61), "vin": np.ones(61), "onoise": np.ones(61)})
    (tmp_path / "hd3.par").write_text("f0 = 2e6\nperiods = 2\n")
    write_step_par(tmp_path)
    code, figures, error = run(kind, tmp_path, capsys)
    assert code != 0 and not figures


@pytest.mark.parametrize("kind", sorted(MAIN_FILES))
def test_kind_reads_signoff_dir(tmp_path, capsys, monkeypatch, kind):
    write_kind(kind, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([kind]) == 0
    assert " = " in capsys.readouterr().out


# command line

def test_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_folder_does_not_exist(tmp_path, capsys):
    assert post.main(["ac", "--dir", str(tmp_path / "absent")]) != 0
    assert "absent" in capsys.readouterr().err


def test_unknown_kind(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        post.main(["power", "--dir", str(tmp_path)])
    assert exit_info.value.code != 0


def test_module_entry_point(tmp_path):
    write_ac(tmp_path / "ac.txt")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "jorf.post", "ac", "--dir", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 8
    assert all(line.count(" = ") == 1 for line in lines)
    name, _, value = lines[4].partition(" = ")
    assert name == "notch_mhz"
    assert float(value) == pytest.approx(280.29, rel=0.002)


def test_module_entry_point_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "jorf.post", "noise", "--dir", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise.txt" in result.stderr


# parameter reader

def test_read_par(tmp_path):
    path = tmp_path / "hd3.par"
    path.write_text("* drive\nf0 = 2e6\n\nperiods=2\n")
    assert post.read_par(path, ("f0", "periods")) == {"f0": 2e6, "periods": 2.0}


@pytest.mark.parametrize("content", [b"", b"\n\n", b"f0 = 2e6\nperiods = 2 periods\n", b"f0 = 2e6\n= 2\n",
                                     b"\xff\xfe\x00garbage\n"])
def test_read_par_rejects(tmp_path, content):
    path = tmp_path / "hd3.par"
    path.write_bytes(content)
    with pytest.raises(ValueError, match="hd3.par"):
        post.read_par(path, ("f0", "periods"))


def test_read_par_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        post.read_par(tmp_path / "hd3.par", ("f0",))
