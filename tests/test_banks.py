import dataclasses
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("banks", ROOT / "layout/banks.py")
banks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(banks)

SCHEMATIC = (ROOT / "spice/jorf_stage3.spice").read_text()


def replaced(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_schematic_matches_table():
    assert banks.differences(SCHEMATIC) == []


def test_every_bank_device_is_compared():
    # fixed part, four bits and four switches, for three capacitors and two halves
    assert len(banks.expected()) == 3 * 2 * 9


def test_double_unit_side_is_caught():
    text = SCHEMATIC.replace("w=4.2u l=4.2u", "w=8.4u l=8.4u")
    problems = banks.differences(text)
    assert "XC3P has w=8.4, not 4.2" in problems
    assert len([line for line in problems if line.startswith("XC3N3 ")]) == 2


def test_swapped_bits_are_caught():
    text = replaced(SCHEMATIC, "XC2P1 OUTP C2P1 cap_cmim w=6u l=6u m=2", "XC2P1 OUTP C2P1 cap_cmim w=6u l=6u m=4")
    text = replaced(text, "XC2P2 OUTP C2P2 cap_cmim w=6u l=6u m=4", "XC2P2 OUTP C2P2 cap_cmim w=6u l=6u m=2")
    assert banks.differences(text) == ["XC2P1 has m=4.0, not 2", "XC2P2 has m=2.0, not 4"]


def test_switch_on_the_wrong_side_is_caught():
    text = replaced(SCHEMATIC, "XS1N2 C1N2 TRIM2 OUTN VSS", "XS1N2 OUTN TRIM2 C1N2 VSS")
    assert banks.differences(text) == ["XS1N2 connects OUTN TRIM2 C1N2 VSS sg13_hv_nmos, not C1N2 TRIM2 OUTN VSS sg13_hv_nmos"]


def test_table_change_is_caught():
    table = dict(banks.BANKS, c1=dataclasses.replace(banks.BANKS["c1"], switch_fingers=2, fixed=11))
    problems = banks.differences(SCHEMATIC, table)
    assert "XC1P has m=12.0, not 11" in problems
    assert "XS1N3 has ng=4.0, not 2" in problems


def test_missing_bit_fails():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XS2N3 "))
    assert banks.differences(text) == ["XS2N3 is missing"]


def test_extra_bit_fails():
    text = replaced(SCHEMATIC, ".ends jorf_stage3", "XC3N4 YN C3N4 cap_cmim w=4.2u l=4.2u m=16\n.ends jorf_stage3")
    assert banks.differences(text) == ["XC3N4 is not in the table"]


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="cannot read"):
        banks.differences(SCHEMATIC.replace("w=6.3u", "w=6,3u", 1))


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="no devices"):
        banks.differences("* nothing\n.subckt other A\nX1 A B cap_cmim\n.ends other\n")
