import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("node_caps", Path(__file__).parent.parent / "scripts/node_caps.py")
node_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(node_caps)

NETLIST = """* extracted
.subckt cell XP XN VDD VSS
X1 xp c1p2 cap_cmim l=13.62u w=13.62u
Cw0 xp VSS 2e-15
Cw1 VSS xp 1.5f
Cw2 xp VDD 0.5e-15
Cw3 XN xp 3e-15
Cw4 xp OUTP 10e-15
Cw5 yn VSS 4e-15
.ends cell
"""


def test_each_far_end_is_summed_once():
    parts = node_caps.split(node_caps.capacitors(NETLIST), "XP")
    assert parts["vss"] == pytest.approx(3.5e-15)
    assert parts["ac_ground"] == pytest.approx(0.5e-15)
    assert parts["complement"] == pytest.approx(3e-15)
    assert parts["other"] == pytest.approx(10e-15)


def test_complement_of_either_half():
    found = node_caps.capacitors(NETLIST)
    assert node_caps.split(found, "xn")["complement"] == pytest.approx(3e-15)
    assert node_caps.split(found, "yn") == {"vss": pytest.approx(4e-15), "ac_ground": 0.0, "complement": 0.0, "other": 0.0}


def test_net_without_capacitors_fails():
    with pytest.raises(ValueError, match="net yp"):
        node_caps.split(node_caps.capacitors(NETLIST), "yp")


@pytest.mark.parametrize("text", ["* nothing\n", "Cw0 a b\n", "Cw0 a b 2e-15x\n"])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(ValueError):
        node_caps.capacitors(text)


def test_command_line(tmp_path, capsys):
    (tmp_path / "cell.spice").write_text(NETLIST)
    assert node_caps.main([str(tmp_path / "cell.spice"), "xp"]) == 0
    assert capsys.readouterr().out.splitlines()[1] == "xp,3.50,0.50,3.00,10.00"
    assert node_caps.main([str(tmp_path / "none.spice"), "xp"]) == 1


def test_every_trim_pin_is_an_ac_ground():
    text = "Cw0 outp TRIM3 3e-15\nCw1 outp trim0 1e-15\nCw2 outp c1p3 2e-15\n"
    parts = node_caps.split(node_caps.capacitors(text), "outp")
    assert parts["ac_ground"] == pytest.approx(4e-15)
    assert parts["other"] == pytest.approx(2e-15)
