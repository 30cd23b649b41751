import importlib.util
import shutil
from pathlib import Path

import pytest

from jorf import cmrange

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("cmrange_table", Path(__file__).parent.parent / "scripts/cmrange_table.py")
cmrange_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmrange_table)

TOP = """* top
.subckt jorf VDD VSS INP INN OUTP OUTN VCMI TRIM0 TRIM1 TRIM2
XVCM VBP VBPC VCMI VDD VSS jorf_vcm
XSTAGE3 INP INN MIDP MIDN TRIM0 TRIM1 TRIM2 VBN VBNC VBP VDD VSS jorf_stage3
.ends jorf
"""

PASS = (80.0, -65.0)
LOW_HEADROOM = (-20.0, None)
HIGH_HD3 = (35.0, -47.0)


def steps(**named):
    return {int(name[1:]) * (-1 if name[0] == "m" else 1): value for name, value in named.items()}


# offset labels

def test_labels_carry_the_sign_and_read_back():
    assert cmrange.label(-125) == "m125mv"
    assert cmrange.label(0) == "p0mv"
    assert cmrange.offset_of(cmrange.label(-125)) == -125
    assert cmrange.offset_of(cmrange.label(300)) == 300


def test_a_garbled_label_fails():
    with pytest.raises(ValueError):
        cmrange.offset_of("m12.5mv")


# top cell with the offset

def test_the_pin_sits_the_offset_above_the_reference():
    text = cmrange.offset_top(-0.125, TOP)
    lines = text.splitlines()
    assert "voffset VCMI vcmi_ref -0.125" in lines
    assert "XVCM VBP VBPC vcmi_ref VDD VSS jorf_vcm" in lines
    assert lines[1] == ".subckt jorf VDD VSS INP INN OUTP OUTN VCMI TRIM0 TRIM1 TRIM2"
    assert lines[2:].index("voffset VCMI vcmi_ref -0.125") < lines[2:].index(".ends jorf")


def test_the_project_top_takes_the_offset():
    text = cmrange.offset_top(0.1)
    assert "voffset VCMI vcmi_ref 0.1" in text.splitlines()
    assert text.lower().count("vcmi_ref") >= 2


def test_a_top_whose_blocks_leave_vcmi_open_fails():
    with pytest.raises(ValueError, match="connects to VCMI"):
        cmrange.offset_top(0.1, TOP.replace("XVCM VBP VBPC VCMI", "XVCM VBP VBPC VREF"))


def test_a_netlist_without_the_top_fails():
    with pytest.raises(ValueError, match="exactly once"):
        cmrange.offset_top(0.1, TOP.replace(".subckt jorf ", ".subckt jorf_other "))


# judging a step

def test_headroom_must_be_above_zero_and_hd3_at_most_the_limit():
    assert cmrange.holds(0.1, -50.0)
    assert not cmrange.holds(0.0, -70.0)
    assert not cmrange.holds(0.1, -49.9)
    assert not cmrange.holds(-5.0, None)


def test_a_step_with_headroom_and_no_hd3_fails():
    with pytest.raises(ValueError, match="hd3 was not run"):
        cmrange.holds(5.0, None)


# window edges

def test_edges_of_an_uneven_window():
    results = steps(m300=LOW_HEADROOM, m200=PASS, m100=PASS, p0=PASS, p100=PASS, p200=HIGH_HD3, p300=LOW_HEADROOM)
    assert cmrange.edges(results) == ((-200, -300), (100, 200))


def test_edges_of_the_mirrored_window():
    results = steps(m300=LOW_HEADROOM, m200=HIGH_HD3, m100=PASS, p0=PASS, p100=PASS, p200=PASS, p300=LOW_HEADROOM)
    assert cmrange.edges(results) == ((-100, -200), (200, 300))


def test_a_holding_step_beyond_a_failing_one_is_outside_the_window():
    results = steps(m300=PASS, m200=LOW_HEADROOM, m100=PASS, p0=PASS, p100=HIGH_HD3, p200=PASS)
    assert cmrange.edges(results) == ((-100, -200), (0, 100))


def test_a_window_at_the_last_step_has_nothing_beyond():
    results = steps(m100=PASS, p0=PASS, p100=LOW_HEADROOM)
    assert cmrange.edges(results) == ((-100, None), (0, 100))


def test_a_failing_zero_step_gives_no_window():
    with pytest.raises(ValueError, match="no window"):
        cmrange.edges(steps(m100=PASS, p0=HIGH_HD3, p100=PASS))


def test_a_missing_zero_step_fails():
    with pytest.raises(ValueError, match="zero offset"):
        cmrange.edges(steps(m100=PASS, p100=PASS))


# widening and refining

def test_widening_adds_a_step_beyond_each_open_end():
    results = steps(m100=PASS, p0=PASS, p100=PASS)
    assert cmrange.widening(results, 1.14, 3.3) == [-200, 200]
    results = steps(m200=LOW_HEADROOM, m100=PASS, p0=PASS, p100=PASS)
    assert cmrange.widening(results, 1.14, 3.3) == [200]
    results = steps(m100=PASS, p0=PASS, p100=PASS, p200=HIGH_HD3)
    assert cmrange.widening(results, 1.14, 3.3) == [-200]


def test_widening_stops_at_the_supply():
    results = steps(m100=PASS, p0=PASS, p100=HIGH_HD3)
    assert cmrange.widening(results, 0.45, 3.3) == [-200]
    with pytest.raises(ValueError, match="reach the supply"):
        cmrange.widening(results, 0.4, 3.3)
    results = steps(m100=LOW_HEADROOM, p0=PASS, p100=PASS)
    assert cmrange.widening(results, 2.8, 3.3) == [200]
    with pytest.raises(ValueError, match="reach the supply"):
        cmrange.widening(results, 2.9, 3.3)


def test_refining_halves_the_gap_at_each_edge():
    results = steps(m300=LOW_HEADROOM, m200=PASS, m100=PASS, p0=PASS, p100=PASS, p200=HIGH_HD3)
    assert cmrange.refining(results) == [-250, 150]
    results.update(steps(m250=PASS, p150=LOW_HEADROOM))
    assert cmrange.refining(results) == [-275, 125]


def test_refining_needs_a_failing_step_beyond():
    with pytest.raises(ValueError, match="no failing step"):
        cmrange.refining(steps(m100=LOW_HEADROOM, p0=PASS, p100=PASS))


def test_figures_give_the_window_about_vcmi_and_skip_the_tones_not_run():
    results = {offset: (headroom_mv, hd3_dbc, "xstage3.xm1n")
               for offset, (headroom_mv, hd3_dbc) in steps(m200=LOW_HEADROOM, m150=PASS, m100=PASS, p0=PASS,
                                                              p100=PASS, p200=HIGH_HD3).items()}
    levels = {"vcmi": 1.14, "out_cm": 2.71, "mid_cm": 1.95}
    found = dict(cmrange.figures(27.0, 3.3, levels, results))
    assert found["cm_low_v"] == pytest.approx(-0.15)
    assert found["cm_high_v"] == pytest.approx(0.1)
    assert found["in_cm_min_v"] == pytest.approx(0.99)
    assert found["in_cm_max_v"] == pytest.approx(1.24)
    assert found["out_cm_v"] == 2.71 and found["mid_cm_v"] == 1.95
    assert found["headroom_mv_at_m200mv"] == -20.0
    assert "hd3_dbc_at_m200mv" not in found
    assert found["hd3_dbc_at_p200mv"] == -47.0


# table

def copied_runs(tmp_path):
    """The case runs under TMP_PATH as signoff leaves them under the project root, each
    command.txt of the cases as its run's command.log."""
    shutil.copytree(CASES / "cmrange", tmp_path / "tests/cases/cmrange")
    for case in (tmp_path / "tests/cases/cmrange").rglob("command.txt"):
        case.rename(case.with_suffix(".log"))
    return (CASES / "cmrange_sim.txt").read_text(), tmp_path / "tests/cases/cmrange/runs/cmrange/tt_vdd_3.0/command.log"


def copied_root(folder):
    copied_runs(folder)
    return folder


def test_the_table_reads_measured_and_failed_runs(tmp_path):
    text, _ = copied_runs(tmp_path)
    found = cmrange_table.rows(text, tmp_path)
    assert [values[0] for values in found] == ["tt vdd=3.0", "fast_hot vdd=3.6", "slow_cold vdd=3.0"]
    row = dict(zip(cmrange_table.COLUMNS, found[0]))
    assert row["vcmi_v"] == "0.98641"
    assert row["cm_low_v"] == "-0.175" and row["cm_high_v"] == "0.125"
    assert row["in_cm_min_v"] == "0.81141" and row["in_cm_max_v"] == "1.11141"
    assert (row["low_limit"], row["high_limit"]) == ("headroom", "hd3")
    assert (row["headroom_mv"], row["hd3_dbc"], row["status"]) == ("101.58", "-71.245", "measured")
    row = dict(zip(cmrange_table.COLUMNS, found[1]))
    assert (row["temp_c"], row["vdd_v"]) == ("125", "3.6")
    assert (row["low_limit"], row["high_limit"]) == ("hd3", "headroom")
    row = dict(zip(cmrange_table.COLUMNS, found[2]))
    assert row["status"].startswith("failed: the command of bench cmrange exited with 1: cmrange: error: no window")
    assert row["vcmi_v"] == ""


def test_the_table_file_begins_with_its_origin(tmp_path, monkeypatch):
    text, _ = copied_runs(tmp_path)
    (tmp_path / "sim.log").write_text(text)
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "cmrange.csv"
    assert cmrange_table.main([str(tmp_path / "sim.log"), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by scripts/cmrange_table.py from `make cmrange`")
    assert lines[1] == ",".join(cmrange_table.COLUMNS)
    assert len(lines) == 5


def test_a_run_missing_a_level_fails(tmp_path):
    text, command_log = copied_runs(tmp_path)
    command_log.write_text(command_log.read_text().replace("out_cm_v = 2.4663\n", ""))
    with pytest.raises(ValueError, match="out_cm_v"):
        cmrange_table.rows(text, tmp_path)


def test_a_garbled_number_fails(tmp_path):
    text, command_log = copied_runs(tmp_path)
    command_log.write_text(command_log.read_text().replace("vcmi_v = 0.98641", "vcmi_v = 0.98x41"))
    with pytest.raises(ValueError, match="not 'name = number'"):
        cmrange_table.rows(text, tmp_path)
    with pytest.raises(ValueError, match="unparsable"):
        cmrange_table.rows(text.replace("temp_c=27", "temp_c=2x7"), copied_root(tmp_path / "clean"))


def test_a_run_folder_that_disagrees_with_the_log_fails(tmp_path):
    text, command_log = copied_runs(tmp_path)
    command_log.write_text(command_log.read_text().replace("temp_c = 27", "temp_c = 125"))
    with pytest.raises(ValueError, match="differs"):
        cmrange_table.rows(text, tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    text, command_log = copied_runs(tmp_path)
    command_log.unlink()
    with pytest.raises(OSError):
        cmrange_table.rows(text, tmp_path)


def test_a_printed_edge_that_the_steps_contradict_fails(tmp_path):
    text, command_log = copied_runs(tmp_path)
    command_log.write_text(command_log.read_text().replace("cm_high_v = 0.125", "cm_high_v = -0.125"))
    with pytest.raises(ValueError, match="the steps give"):
        cmrange_table.rows(text, tmp_path)


def test_a_step_with_headroom_and_no_hd3_fails_in_the_table(tmp_path):
    text, command_log = copied_runs(tmp_path)
    command_log.write_text(command_log.read_text().replace("hd3_dbc_at_m100mv = -70.93\n", ""))
    with pytest.raises(ValueError, match="hd3"):
        cmrange_table.rows(text, tmp_path)


def test_an_unknown_line_from_a_run_fails(tmp_path):
    with pytest.raises(ValueError, match="not 'name=number'"):
        cmrange_table.rows("cmrange tt vdd=3.0: timed out after 30 minutes\nruns in tests/cases/cmrange/runs\n",
                           copied_root(tmp_path))


def test_a_log_without_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no cmrange run"):
        cmrange_table.rows("Not a sign-off. Schematic; runs in build/cmrange/ends/spec\nexit status 0\n")
    with pytest.raises(ValueError, match="folder of its runs"):
        cmrange_table.rows("exit status 2\n")
    assert cmrange_table.main([str(tmp_path / "missing.log"), "--out", str(tmp_path / "out.csv")]) == 1
