"""Per-device noise, headroom and pole-pair measurements, on inputs with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from jorf import bench, measure, poles, post

BAND = (10e3, 50e6)


def write_raw(path, freq, vectors, flags="real", count=None, points=None):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test case", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {count if count is not None else len(names)}",
             f"No. Points: {points if points is not None else len(freq)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for row, f in enumerate(freq):
        lines.append(f" {row}\t{f:.12e}")
        lines += [f"\t{vectors[name][row]:.12e}" for name in vectors]
    Path(path).write_text("\n".join(lines) + "\n")


def flat(freq, density):
    return np.full(len(freq), density)


def sweep():
    return np.logspace(4, 8, 81)


def expected_rms(density):
    return density * math.sqrt(BAND[1] - BAND[0])


# reading the raw file

def test_raw_reads_names_and_values(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "n.raw", freq, {"onoise": flat(freq, 3e-9), "onoise_n.xa": flat(freq, 2e-9)})
    data = measure.read_raw_ascii(tmp_path / "n.raw")
    assert list(data) == ["frequency", "onoise", "onoise_n.xa"]
    assert data["frequency"][0] == pytest.approx(1e4)
    assert data["onoise_n.xa"] == pytest.approx(flat(freq, 2e-9))


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_raw_ascii(tmp_path / "absent.raw")


def test_raw_short_values_fail(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "n.raw", freq, {"onoise": flat(freq, 3e-9)}, points=len(freq) + 1)
    with pytest.raises(ValueError, match="fields"):
        measure.read_raw_ascii(tmp_path / "n.raw")


def test_raw_garbled_number_fails(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "n.raw", freq, {"onoise": flat(freq, 3e-9)})
    text = (tmp_path / "n.raw").read_text().replace("3.000000000000e-09", "3.0e-0x", 1)
    (tmp_path / "n.raw").write_text(text)
    with pytest.raises(ValueError, match="unparsable"):
        measure.read_raw_ascii(tmp_path / "n.raw")


def test_raw_complex_fails(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "n.raw", freq, {"onoise": flat(freq, 3e-9)}, flags="complex")
    with pytest.raises(ValueError, match="complex"):
        measure.read_raw_ascii(tmp_path / "n.raw")


def test_raw_without_header_fails(tmp_path):
    (tmp_path / "n.raw").write_text("Values:\n 0 1.0 2.0\n")
    with pytest.raises(ValueError, match="header"):
        measure.read_raw_ascii(tmp_path / "n.raw")


# per-device shares

def test_contributions_integrate_each_device_total_only():
    freq = sweep()
    vectors = {"frequency": freq, "onoise": flat(freq, 5e-9),
               "onoise_n.xa.m1": flat(freq, 4e-9), "onoise_n.xa.m1_flicker": flat(freq, 1e-9),
               "onoise_n.xb.r1": flat(freq, 3e-9)}
    shares = measure.noise_contributions(vectors, *BAND)
    assert set(shares) == {"xa.m1", "xb.r1"}
    assert shares["xa.m1"] == pytest.approx(expected_rms(4e-9), rel=1e-6)
    assert shares["xb.r1"] == pytest.approx(expected_rms(3e-9), rel=1e-6)


def test_contributions_count_a_silent_dummy_as_zero():
    freq = sweep()
    vectors = {"frequency": freq, "onoise_n.xa.m1": flat(freq, 4e-9), "onoise_n.xa.x12": flat(freq, 0.0)}
    shares = measure.noise_contributions(vectors, *BAND)
    assert shares["xa.x12"] == 0.0
    assert shares["xa.m1"] == pytest.approx(expected_rms(4e-9), rel=1e-6)


def test_contributions_without_devices_fail():
    freq = sweep()
    with pytest.raises(ValueError, match="per-device"):
        measure.noise_contributions({"frequency": freq, "onoise": flat(freq, 1e-9)}, *BAND)
    with pytest.raises(ValueError, match="frequency"):
        measure.noise_contributions({"onoise_n.xa": flat(freq, 1e-9)}, *BAND)


def write_noise_run(folder, switch_density, follower_density):
    freq = sweep()
    total = math.hypot(switch_density, follower_density)
    lines = [" frequency       onoise"] + [f" {f:.8e}  {total:.8e}" for f in freq]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    write_raw(folder / "noise.raw", freq, {
        "onoise": flat(freq, total),
        "onoise_n.xdut.xstage3.xsc1a0.nsg13_hv_nmos": flat(freq, switch_density),
        "onoise_n.xdut.xstage3.xm1.nsg13_hv_pmos": flat(freq, follower_density)})


def test_post_noise_names_the_switch_share(tmp_path):
    write_noise_run(tmp_path, 1e-9, 3e-9)
    figures = dict(item for item in post.post_noise(str(tmp_path)) if item[1] is not None)
    assert figures["switch_noise_uvrms"] == pytest.approx(expected_rms(1e-9) * 1e6, rel=1e-6)
    assert figures["vn_uvrms"] == pytest.approx(expected_rms(math.hypot(1e-9, 3e-9)) * 1e6, rel=1e-4)
    ranked = (tmp_path / "noise_contributions.csv").read_text().splitlines()
    assert ranked[1].startswith("xdut.xstage3.xm1.")


def test_post_noise_without_a_switch_fails(tmp_path):
    write_noise_run(tmp_path, 1e-9, 3e-9)
    text = (tmp_path / "noise.raw").read_text().replace("xsc1a0", "xmc1a0")
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(ValueError, match="trim switch"):
        post.post_noise(str(tmp_path))


# headroom

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_headroom_takes_the_least_margin(order):
    margins = {"a": 0.212, "b": 0.047}
    figures = post.least_margin({name: margins[name] for name in order})
    assert figures[0] == ("headroom_mv", pytest.approx(47.0))
    assert figures[1][0].endswith(": b")


def test_headroom_keeps_the_sign_of_a_negative_margin():
    assert post.least_margin({"a": 0.1, "b": -0.03})[0] == ("headroom_mv", pytest.approx(-30.0))


def test_headroom_empty_fails():
    with pytest.raises(ValueError, match="no devices"):
        post.least_margin({})


TERMINALS = {"m1": ("x", "out"), "mn": ("n1", "s1")}
REFERENCE = {"x": 1.50, "out": 2.00, "n1": 0.60, "s1": 0.20}


def test_drawn_nets_move_the_margin_by_their_vds_change():
    levels = dict(REFERENCE, x=1.52)
    margins, shift = bench.shifted_margins({"m1": 0.100, "mn": 0.080, "other": 0.3}, REFERENCE, levels, TERMINALS)
    assert shift["m1"] == pytest.approx(-0.020)
    assert shift["mn"] == pytest.approx(0.0)
    assert margins == {"m1": pytest.approx(0.080), "mn": pytest.approx(0.080), "other": 0.3}


def test_drawn_nets_move_an_nmos_margin_up_when_its_drain_rises():
    levels = dict(REFERENCE, n1=0.65)
    margins, _ = bench.shifted_margins({"m1": 0.1, "mn": 0.080}, REFERENCE, levels, TERMINALS)
    assert margins["mn"] == pytest.approx(0.130)


def test_drawn_nets_missing_a_net_or_a_device_fail():
    with pytest.raises(ValueError, match="net s1"):
        bench.shifted_margins({"m1": 0.1, "mn": 0.08}, REFERENCE, {"x": 1.5, "out": 2.0, "n1": 0.6}, TERMINALS)
    with pytest.raises(ValueError, match="no margin for mn"):
        bench.shifted_margins({"m1": 0.1}, REFERENCE, REFERENCE, TERMINALS)


def test_well_loads_go_inside_the_stage():
    netlist = ".subckt jorf_stage3 OUTP OUTN VSS\nX0 a b\n.ends jorf_stage3\n.subckt other A\n.ends other\n"
    text = bench.with_wells(netlist)
    inside = text[text.index(".subckt jorf_stage3"):text.index(".ends jorf_stage3")]
    assert "cwell_outp OUTP VSS 1.8e-14" in inside
    assert "cwell_yn yn VSS 7.5e-15" in inside
    assert "cwell" not in text[text.index(".ends jorf_stage3"):]


def test_well_loads_need_the_stage():
    with pytest.raises(ValueError, match="exactly once"):
        bench.with_wells(".subckt other A\n.ends other\n")


def test_stage3_terminals_cover_both_halves():
    assert len(bench.STAGE3_TERMINALS) == 10
    assert bench.STAGE3_TERMINALS["xstage3.xm1n"] == ("xn", "xdut.midn")


# pole pairs

def butterworth(freq, corner, order=5):
    k = np.arange(1, order + 1)
    roots = np.exp(1j * np.pi * (2 * k + order - 1) / (2 * order))
    s = 1j * freq[:, None] / corner
    return np.prod(-roots / (s - roots), axis=1)


@pytest.mark.parametrize("corner", [50e6, 25e6])
def test_poles_of_an_ideal_butterworth(corner):
    freq = np.logspace(5, 9, 201)
    table = poles.filter_poles(freq, butterworth(freq, corner))
    assert table["real_mhz"] == pytest.approx(corner / 1e6, rel=1e-3)
    assert table["f0_low_q_mhz"] == pytest.approx(corner / 1e6, rel=1e-3)
    assert table["f0_high_q_mhz"] == pytest.approx(corner / 1e6, rel=1e-3)
    assert table["q_low"] == pytest.approx(0.618, rel=2e-3)
    assert table["q_high"] == pytest.approx(1.618, rel=2e-3)


def test_poles_see_through_imaginary_zeros():
    freq = np.logspace(5, 9, 201)
    zero = 400e6
    h = butterworth(freq, 50e6) * (1 - (freq / zero) ** 2)
    table = poles.filter_poles(freq, h)
    assert table["q_high"] == pytest.approx(1.618, rel=5e-3)
    assert table["q_low"] == pytest.approx(0.618, rel=5e-3)


def test_poles_of_a_third_order_response_fail():
    freq = np.logspace(5, 9, 201)
    with pytest.raises(ValueError):
        poles.filter_poles(freq, butterworth(freq, 50e6, order=3) / (1 + 1j * freq / 5e9) ** 2)


def test_poles_with_a_dead_point_fail():
    freq = np.logspace(5, 9, 201)
    h = butterworth(freq, 50e6)
    h[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        poles.filter_poles(freq, h)


def write_codes(folder, q_scale):
    freq = np.logspace(5, 9, 201)
    for code in range(16):
        h = butterworth(freq, 50e6 * (1 + 0.04 * (8 - code)))
        lines = [" frequency       vout            vout"]
        lines += [f" {f:.8e}  {v.real:.8e}  {v.imag:.8e}" for f, v in zip(freq, h)]
        (folder / f"ac_code{code}.txt").write_text("\n".join(lines) + "\n")


def test_poles_main_prints_no_spread_for_scaled_codes(tmp_path, capsys):
    write_codes(tmp_path, 1.0)
    assert poles.main(["--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(out["q_spread_pct"]) < 0.5
    assert float(out["q_error_pct"]) < 0.5


def test_poles_main_fails_on_a_missing_code(tmp_path, capsys):
    write_codes(tmp_path, 1.0)
    (tmp_path / "ac_code5.txt").unlink()
    assert poles.main(["--dir", str(tmp_path)]) == 1
