import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossings_table", Path(__file__).parent.parent / "scripts/crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

HEADER = "row,where,value,unit,netlist\n"


def test_runs_merge_into_one_sorted_table(tmp_path):
    (tmp_path / "b.csv").write_text(HEADER + "stability,ff_wcs temp=125 vdd=3.6,10.4,%,schematic\n")
    (tmp_path / "a.csv").write_text(HEADER + "headroom,ss_bcs temp=125 vdd=3.0,62.1,mV,schematic\n"
                                    "headroom,ff_wcs temp=125 vdd=3.6,-37.0,mV,schematic\n")
    out = tmp_path / "out.csv"
    assert crossings_table.main([str(tmp_path / "b.csv"), str(tmp_path / "a.csv"), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated")
    assert lines[1] == "row,where,value,unit"
    assert lines[2:] == ["headroom,ff_wcs temp=125 vdd=3.6,-37.0,mV", "headroom,ss_bcs temp=125 vdd=3.0,62.1,mV",
                         "stability,ff_wcs temp=125 vdd=3.6,10.4,%"]


@pytest.mark.parametrize("text", ["", HEADER, "row,value\nheadroom,62\n", HEADER + "headroom,tt,sixty,mV,schematic\n"])
def test_empty_or_garbled_input_fails(tmp_path, text):
    (tmp_path / "a.csv").write_text(text)
    assert crossings_table.main([str(tmp_path / "a.csv"), "--out", str(tmp_path / "out.csv")]) == 1


def test_missing_input_fails(tmp_path):
    assert crossings_table.main([str(tmp_path / "none.csv"), "--out", str(tmp_path / "out.csv")]) == 1
