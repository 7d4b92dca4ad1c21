import re
from pathlib import Path

import pytest

from rageflop.spice.netlist import NetlistError, alter_lines, read_subcircuit, write_subcircuit

TESTS = Path(__file__).resolve().parents[1]
FIXTURE = TESTS / "fixtures" / "sky130_fd_sc_hd__dfxtp_1.spice"
CASES = TESTS / "cases" / "netlists"
CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
AGED_V = 0.0693


@pytest.fixture(scope="module")
def flop():
    return read_subcircuit(FIXTURE, CELL)


def fixture_lines(prefix):
    return [line for line in FIXTURE.read_text().splitlines() if line.startswith(prefix)]


def test_devices_are_read(flop):
    assert len(flop.devices) == 24
    assert len(flop.pmos) == 12
    assert flop.ports == PORTS


def test_write_puts_a_source_on_every_gate(flop):
    keys = flop.device_keys()
    shifts = {key: 0.01 * (number + 1) for number, key in enumerate(keys.values())}
    text = write_subcircuit(flop, shifts)
    lines = text.splitlines()

    assert lines[0] == f".subckt {CELL} {' '.join(PORTS)}"
    assert lines[-1] == f".ends {CELL}"
    assert sum(line.startswith("vshift_") for line in lines) == 12

    written = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    for device in flop.pmos:
        name = device.instance.lower()
        words = written[device.instance]
        assert words[2] == f"shifted_gate_{name}"
        assert [words[1], words[3], words[4], words[5]] == [device.drain, device.source, device.body, device.model]
        source = [line for line in lines if line.startswith(f"vshift_{name} ")]
        assert source == [f"vshift_{name} shifted_gate_{name} {device.gate} dc {shifts[keys[device.instance]]:.9g}"]


def test_write_keeps_nmos_and_capacitors(flop):
    lines = write_subcircuit(flop, None).splitlines()
    nmos = [line for line in fixture_lines("X") if "nfet" in line]
    capacitors = fixture_lines("C")
    assert len(nmos) == 12 and len(capacitors) == 80
    assert [line for line in lines if "nfet" in line] == nmos
    assert [line for line in lines if line.startswith("C")] == capacitors


def test_unknown_key_raises(flop):
    with pytest.raises(NetlistError, match="not in the cell"):
        write_subcircuit(flop, {"a_1:VPWR:nokit": 0.05})
    with pytest.raises(NetlistError, match="not in the cell"):
        alter_lines(flop, {"a_1:VPWR:nokit": 0.05})


def test_alter_lines(flop):
    shifts = {key: AGED_V for key in flop.device_keys().values()}
    lines = alter_lines(flop, shifts)
    assert sorted(lines) == sorted(f"alter v.xdut.vshift_{device.instance.lower()} dc = 0.0693"
                                   for device in flop.pmos)


@pytest.mark.parametrize("path, cell, message", [
    (FIXTURE, "nokit_dfxtp_1", "holds no subcircuit nokit_dfxtp_1"),
    (CASES / "nokit_missing.sp", "nokit_inv_1", "is missing"),
    (CASES / "no_ends.sp", "nokit_inv_1", "has no .ends"),
    (CASES / "unknown_line.sp", "nokit_inv_1", "neither a MOS nor a capacitor: 'R0 Y VGND 1e6'"),
    (CASES / "no_pmos.sp", "nokit_pulldown_1", "has no pMOS"),
])
def test_bad_netlists_raise(path, cell, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        read_subcircuit(path, cell)


def test_parallel_fingers_get_numbered_keys():
    inverter = read_subcircuit(CASES / "parallel_pmos.sp", "nokit_inv_2")
    assert inverter.device_keys() == {"X1": "A:VPWR:Y", "X2": "A:VPWR:Y#2"}
    text = write_subcircuit(inverter, {"A:VPWR:Y": 0.0, "A:VPWR:Y#2": 0.05})
    assert "vshift_x1 shifted_gate_x1 A dc 0" in text
    assert "vshift_x2 shifted_gate_x2 A dc 0.05" in text


def test_partial_shift_set_raises():
    inverter = read_subcircuit(CASES / "parallel_pmos.sp", "nokit_inv_2")
    with pytest.raises(NetlistError, match="leaves out 1 pMOS"):
        write_subcircuit(inverter, {"A:VPWR:Y#2": 0.05})
    with pytest.raises(NetlistError, match="leaves out 1 pMOS"):
        alter_lines(inverter, {"A:VPWR:Y": 0.05})

