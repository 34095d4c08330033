# ============================================================================
# test_netlists.py    Leaf cells and levels above hold kit devices only
# ============================================================================

import re

import pytest

from conftest import ROOT

CELLS = ["lna_input", "lna_stage2", "lna_stage3", "decap", "en_receiver"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
PORTS = {
    "lna_input": ["x", "y", "vdd", "vss", "en"],
    "lna_stage2": ["in", "out", "vdd", "vss", "en"],
    "lna_stage3": ["in", "out", "vdd", "vss", "en", "outn", "trim0", "trim1", "trim2", "trim3"],
    "decap": ["rail", "vddq", "vssq", "vss", "en"],
    "en_receiver": ["en", "env", "enq", "vdd", "vss", "vddq", "vssq"],
}


def netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlists"
    return path


def model(line):
    return [word for word in line.split() if "=" not in word][-1].lower()


def elements(path):
    """Element lines of a SPICE file, continuation lines joined."""
    text = path.read_text().replace("\n+", " ")
    lines = [line.strip() for line in text.split("\n")]
    return [line for line in lines if line and line[0] not in "*." and not line.lower().startswith("**")]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_holds_kit_devices_only(cell):
    found = elements(netlist(cell))
    assert found, f"{cell} holds no element"
    for line in found:
        assert line[0].lower() == "x", f"{cell}: {line!r} is not a kit device"
        assert model(line) in KIT_DEVICES, f"{cell}: {line!r} uses {model(line)}"
        assert not re.search(r"(?i)\bm=(?!1\b)", line), f"{cell}: {line!r} has m other than 1"


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_ports_in_order(cell):
    text = netlist(cell).read_text()
    match = re.search(rf"(?im)^\*\*\.subckt {cell} (.*)$", text)
    assert match, f"{cell}: no subcircuit line"
    assert match[1].lower().split() == PORTS[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_rppd_body_is_a_block_net(cell):
    for line in elements(netlist(cell)):
        if " rppd " in f" {line.lower()} ":
            assert "sub!" not in line.lower(), f"{cell}: {line!r} ties its body to the global substrate"
    assert "IS MISSING" not in netlist(cell).read_text()


def test_levels_above_hold_blocks_kit_devices_and_wire_loads():
    for name in ("hokdec_core", "hokdec"):
        for line in elements(ROOT / "spice" / f"{name}.spice"):
            first = line.split()[0].lower()
            if first.startswith("cw_"):
                continue
            assert first[0] == "x", f"{name}: {line!r} is an ideal element"
            assert model(line) in set(CELLS) | {"hokdec_core", "cap_cmim"}, f"{name}: {line!r}"
