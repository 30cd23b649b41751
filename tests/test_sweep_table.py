import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("sweep_table", Path(__file__).parent.parent / "scripts/sweep_table.py")
sweep_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_table)

LINE = ("sweep slow_cold: core_ua=7.4476, hd3_5mhz_dbc=-41.107, vout_5mhz_vpp=0.98343, hd3_10mhz_dbc=-28.209, "
        "vout_10mhz_vpp=0.94427, hd3_20mhz_dbc=-23.363, vout_20mhz_vpp=0.66546, hd3_40mhz_dbc=-41.409, "
        "vout_40mhz_vpp=0.29032, blocker_gain_shift_db=-0.13836")


def test_one_run_gives_one_row_in_column_order():
    (row,) = sweep_table.rows("signoff header\n" + LINE + "\nNot a sign-off.\n")
    assert row[0] == "slow_cold"
    assert row[1:3] == ["7.4476", "-41.107"]
    assert row[-1] == "-0.13836"


def test_a_run_missing_a_figure_fails():
    with pytest.raises(ValueError, match="blocker_gain_shift_db"):
        sweep_table.rows(LINE.replace(", blocker_gain_shift_db=-0.13836", ""))


def test_a_log_without_runs_fails():
    with pytest.raises(ValueError, match="no sweep run"):
        sweep_table.rows("sweep: error\n")


def test_a_garbled_number_fails():
    with pytest.raises(ValueError):
        sweep_table.rows(LINE.replace("=-41.107", "=-41.1x7"))
