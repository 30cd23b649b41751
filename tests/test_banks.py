import dataclasses
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("banks", ROOT / "layout/banks.py")
banks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(banks)

SCHEMATIC = (ROOT / "spice/jorf_stage3.spice").read_text()

# a frozen copy of the stage with the table it was drawn from, so that the cases below do not
# follow the sizes of the day
CASE = (ROOT / "tests/cases/stage3_banks.spice").read_text()
CASE_TABLE = {
    "c1": banks.Bank(side=11.45, fixed=11, bits=(1, 2, 4, 8), switch_width=16.0, switch_fingers=4),
    "c2": banks.Bank(side=5.60, fixed=8, bits=(1, 2, 4, 8), switch_width=6.3, switch_fingers=2),
    "c3": banks.Bank(side=3.80, fixed=9, bits=(1, 2, 4, 8), switch_width=2.3, switch_fingers=1),
}


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_schematic_matches_table():
    assert banks.differences(SCHEMATIC) == []


def test_case_matches_its_table():
    assert banks.differences(CASE, CASE_TABLE) == []


def test_every_bank_device_is_compared():
    # fixed part, four bits and four switches, for three capacitors and two halves
    assert len(banks.expected()) == 3 * 2 * 9


def test_double_unit_side_is_caught():
    text = CASE.replace("w=3.8u l=3.8u", "w=7.6u l=7.6u")
    problems = banks.differences(text, CASE_TABLE)
    assert "XC3P has w=7.6, not 3.8" in problems
    assert len([line for line in problems if line.startswith("XC3N3 ")]) == 2


def test_swapped_bits_are_caught():
    text = replaced(CASE, "XC2P1 OUTP C2P1 cap_cmim w=5.6u l=5.6u m=2", "XC2P1 OUTP C2P1 cap_cmim w=5.6u l=5.6u m=4")
    text = replaced(text, "XC2P2 OUTP C2P2 cap_cmim w=5.6u l=5.6u m=4", "XC2P2 OUTP C2P2 cap_cmim w=5.6u l=5.6u m=2")
    assert banks.differences(text, CASE_TABLE) == ["XC2P1 has m=4.0, not 2", "XC2P2 has m=2.0, not 4"]


def test_switch_on_the_wrong_side_is_caught():
    text = replaced(CASE, "XS1N2 C1N2 TRIM2 OUTN VSS", "XS1N2 OUTN TRIM2 C1N2 VSS")
    assert banks.differences(text, CASE_TABLE) == ["XS1N2 connects OUTN TRIM2 C1N2 VSS sg13_hv_nmos, not C1N2 TRIM2 OUTN VSS sg13_hv_nmos"]


def test_table_change_is_caught():
    table = dict(CASE_TABLE, c1=dataclasses.replace(CASE_TABLE["c1"], switch_fingers=2, fixed=12))
    problems = banks.differences(CASE, table)
    assert "XC1P has m=11.0, not 12" in problems
    assert "XS1N3 has ng=4.0, not 2" in problems


def test_missing_bit_fails():
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith("XS2N3 "))
    assert banks.differences(text, CASE_TABLE) == ["XS2N3 is missing"]


def test_extra_bit_fails():
    text = replaced(CASE, ".ends jorf_stage3", "XC3N4 YN C3N4 cap_cmim w=3.8u l=3.8u m=16\n.ends jorf_stage3")
    assert banks.differences(text, CASE_TABLE) == ["XC3N4 is not in the table"]


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="cannot read"):
        banks.differences(CASE.replace("w=6.3u", "w=6,3u", 1), CASE_TABLE)


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="no devices"):
        banks.differences("* nothing\n.subckt other A\nX1 A B cap_cmim\n.ends other\n")
