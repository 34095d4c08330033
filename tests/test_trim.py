# ============================================================================
# test_trim.py    Search of the IIP2 trim code and its headers
# ============================================================================

import re

import numpy as np
import pytest

from hokdec import MeasurementError, bench, devices, smallsignal, trim


def line(zero, direction=1 + 0.5j, offset=0.0):
    """Residue on a straight line through ZERO, OFFSET away from the origin at its closest."""
    normal = 1j * direction / abs(direction)
    return lambda code: direction * (code - zero) + offset * normal


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("zero, expected", [(5.3, 5), (5.7, 6), (11.2, 11), (8.0, 8), (0.4, 0), (14.6, 15)])
def test_search_finds_the_zero_of_a_line(zero, expected):
    code, found = trim.search(line(zero))
    assert code == expected
    assert len(found) <= 5


@pytest.mark.parametrize("zero, expected", [(-3.0, 0), (21.0, 15)])
def test_search_stops_at_the_ends(zero, expected):
    code, found = trim.search(line(zero))
    assert code == expected
    assert all(0 <= one <= 15 for one in found)


def test_search_takes_the_closest_approach_of_a_line_that_misses_zero():
    code, found = trim.search(line(6.2, offset=0.3))
    assert code == 6
    assert min(abs(value) for value in found.values()) == pytest.approx(abs(line(6.2, offset=0.3)(6)))


def test_search_on_a_bent_line_takes_the_best_code_tried():
    # The guess from codes 8 and 12 lands one step off.
    def bent(code):
        return (code - 4.0) * (1 + 0.04 * (code - 8) ** 2)

    code, found = trim.search(bent)
    residues = {one: abs(bent(one)) for one in found}
    assert code == min(residues, key=residues.get)
    assert abs(bent(code)) <= abs(bent(8))


def test_search_without_a_slope_keeps_the_middle_code():
    code, found = trim.search(lambda code: 0.2 + 0.1j)
    assert code == 8
    assert sorted(found) == [8, 12]


def test_search_refuses_a_residue_that_is_not_finite():
    with pytest.raises(MeasurementError, match="code 12"):
        trim.search(lambda code: np.nan if code == 12 else 1.0)


def test_search_refuses_codes_without_its_probe():
    with pytest.raises(MeasurementError, match="codes 8 and 12"):
        trim.search(line(3.0), codes=range(10))


# ---------------------------------------------------------------- header

HEADER = """* ss_cold sample 3
.lib models.lib mos_ss_mismatch
.option seed=3 method=gear
.temp -40
.param vdd=1.08
.param vddq=1.08
.param trim=15
"""


def test_header_at_test_conditions_keeps_process_and_seed():
    lines = trim.header_at(HEADER, 5, 27.0, 1.2).splitlines()
    assert ".lib models.lib mos_ss_mismatch" in lines
    assert ".option seed=3 method=gear" in lines
    assert ".temp 27" in lines and ".temp -40" not in lines
    assert ".param vdd=1.2" in lines and ".param vddq=1.2" in lines
    assert [line for line in lines if "trim" in line] == [".param trim=5"]


def test_header_at_the_corner_changes_only_the_code():
    lines = trim.header_at(HEADER, 8).splitlines()
    assert lines[:-1] == [line for line in HEADER.splitlines() if "trim" not in line]
    assert lines[-1] == ".param trim=8"


@pytest.mark.parametrize("dropped, name", [(".temp -40\n", "temp"), (".param vddq=1.08\n", "vddq")])
def test_header_without_a_condition_fails(dropped, name):
    with pytest.raises(MeasurementError, match=name):
        trim.header_at(HEADER.replace(dropped, ""), 8, 27.0, 1.2)


def test_header_with_a_condition_twice_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        trim.header_at(HEADER + ".param vdd=1.2\n", 8, 27.0, 1.2)


def test_code_of_the_header_comes_after_the_fixture_default():
    # ngspice takes the last .param of a name, so the fixture's default of 8
    # must not follow the header's code.
    deck = bench.deck("title", trim.header_at(HEADER, 3, 27.0, 1.2), "* netlist")
    settings = re.findall(r"(?im)^\.param\s+trim\s*=\s*(\S+)", deck)
    assert settings[-1] == "3"
    assert deck.rindex(".param trim=3") > deck.index(".subckt hokdec_fixture")


# ---------------------------------------------------------------- parts

def trim_devices(name):
    """The trim's devices, each instance named by name(role)."""
    nmos = "sg13_lv_nmos"
    found = [
        devices.Device(name("cqp"), "cap_cmim", {"p": "outp", "n": "gqp"}),
        devices.Device(name("cqn"), "cap_cmim", {"p": "outn", "n": "gqn"}),
        devices.Device(name("rqp"), "rppd", {"p": "vqb", "n": "gqp", "b": "vss"}),
        devices.Device(name("rqn"), "rppd", {"p": "vqb", "n": "gqn", "b": "vss"}),
        devices.Device(name("cload"), "cap_cmim", {"p": "outp", "n": "vss"}),
    ]
    for bit in range(4):
        drain = f"xstage3_q{bit}"
        found += [
            devices.Device(name(f"mqp{bit}"), nmos, {"d": drain, "g": "gqp", "s": "vss", "b": "vss"}),
            devices.Device(name(f"mqn{bit}"), nmos, {"d": drain, "g": "gqn", "s": "vss", "b": "vss"}),
            devices.Device(name(f"msp{bit}"), nmos, {"d": "outp", "g": f"trim{bit}", "s": drain, "b": "vss"}),
            devices.Device(name(f"msn{bit}"), nmos, {"d": "outn", "g": f"xstage3_trimb{bit}", "s": drain, "b": "vss"}),
        ]
    return found


def roles(found):
    parts, nodes = smallsignal.trim_parts(found)
    return {role: [(one.model, one.nets) for one in units] for role, units in parts.items()}, nodes


def test_trim_parts_are_named_by_role_on_either_netlist():
    schematic = roles(trim_devices(lambda role: f"xstage3.x{role}"))
    order = iter(range(100, 200))
    extracted = roles(trim_devices(lambda role: f"x{next(order)}"))
    assert extracted == schematic
    parts, nodes = schematic
    bits = [f"{kind}{bit}" for kind in ("mqp", "mqn", "msp", "msn") for bit in range(4)]
    assert set(parts) == {"cqp", "cqn", "rqp", "rqn", *bits}
    assert nodes["gqp"] == "gqp" and nodes["xstage3_q2"] == "q_xstage3_q2"


def test_trim_pairs_without_a_switch_fail():
    found = [one for one in trim_devices(lambda role: f"x{role}") if one.path != "xmsn1"]
    with pytest.raises(devices.NetlistError, match="xstage3_q1"):
        smallsignal.trim_parts(found)


def test_netlist_without_a_trim_has_no_trim_parts():
    found = [one for one in trim_devices(lambda role: f"x{role}") if one.model != "sg13_lv_nmos"]
    assert smallsignal.trim_parts(found) == ({}, {})
