"""Unit tests of backphasedriver.fingers on small netlists with known answers."""

import pytest

from backphasedriver import fingers

NETLIST = """* extracted
.subckt leg GP GN OUT VDD VSS
X0 OUT GP VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X1 VDD GP OUT VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X2 OUT GN VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 A VCM S S sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X4 B VINT S S sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X5 A VCM S S sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=2u pre_layout=0
X6 C VSS cap_cmim l=6u w=6u
Cw0 OUT VSS 1.5e-15
.ends leg
"""


def devices(lines):
    return [fingers.device(line) for line in lines if fingers.device(line)]


def test_fingers_in_either_orientation_become_one_line_with_m():
    merged = fingers.merge(NETLIST.splitlines(True))
    pmos = [d for d in devices(merged) if d[2] == "GP"]
    assert len(pmos) == 1
    name, drain, gate, source, bulk, model, params = pmos[0]
    assert (name, drain, source) == ("X0", "OUT", "VDD")
    assert fingers.value(params["w"]) == pytest.approx(10e-6)
    assert fingers.value(params["ad"]) == pytest.approx(1.9e-12)
    assert fingers.value(params["ps"]) == pytest.approx(10.38e-6)
    assert (params["ng"], params["m"]) == ("1", "2")


def test_mixed_widths_add_up_as_fingers():
    netlist = [
        ".subckt pair A B S",
        "X0 A G S S sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=1u",
        "X1 A G S S sg13_hv_nmos ad=2p pd=9u as=2p ps=9u w=10u l=1u",
        ".ends pair",
    ]
    (device,) = devices(fingers.merge(netlist))
    params = device[6]
    assert fingers.value(params["w"]) == pytest.approx(15e-6)
    assert fingers.value(params["ad"]) == pytest.approx(3e-12)
    assert params["ng"] == "2" and "m" not in params


def test_different_gate_or_length_stays_apart():
    merged = devices(fingers.merge(NETLIST.splitlines(True)))
    assert len(merged) == 5
    pair = {d[0]: d for d in merged if d[4] == "S"}
    assert set(pair) == {"X3", "X4", "X5"}
    assert all((d[6]["ng"], d[6]["m"]) == ("1", "1") for d in pair.values())


def test_other_lines_are_kept():
    merged = fingers.merge(NETLIST.splitlines(True))
    assert "X6 C VSS cap_cmim l=6u w=6u" in merged
    assert "Cw0 OUT VSS 1.5e-15" in merged
    assert merged[0] == "* extracted" and merged[-1] == ".ends leg"


def test_values_with_suffixes():
    assert fingers.value("10u") == pytest.approx(1e-5)
    assert fingers.value("1.9p") == pytest.approx(1.9e-12)
    assert fingers.value("2meg") == pytest.approx(2e6)
    assert fingers.value("3e-6") == pytest.approx(3e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])


@pytest.mark.parametrize("line", [
    "X0 OUT GP VDD VDD sg13_hv_pmos ad=1.9p w=10u l=",
    "X0 OUT GP VDD VDD sg13_hv_pmos ad=1.9p w=ten l=0.4u",
    "X0 OUT GP VDD VDD sg13_hv_pmos ad=1.9p l=0.4u",
    "X0 OUT GP VDD VDD sg13_hv_pmos ad=1.9p w=10u l=0.4u m=2",
])
def test_garbled_device_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(f".subckt leg GP OUT VDD\n{line}\n.ends leg\n")
    with pytest.raises(ValueError):
        fingers.main([str(path), str(tmp_path / "out.spice")])


def test_file_without_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        fingers.main([str(path), str(tmp_path / "out.spice")])
