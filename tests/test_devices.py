# ============================================================================
# test_devices.py    Kit devices found by nets, schematic and extracted
# ============================================================================

import shutil

import pytest

from conftest import CASES
from hokdec import devices
from hokdec.devices import NetlistError

CORE = "xfix.xdut.xcore"
PORTS = ("rfin", "outp", "outn", "vdd", "vss", "vddq", "vssq", "en")


def read(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def netlist(request):
    return request.param, read(f"devices_{request.param}.spice")


def total_width(found):
    return sum(one.width for one in found)


# ---------------------------------------------------------------- flattening

def test_schematic_paths_nets_and_sizes():
    found = {one.path: one for one in devices.flatten(read("devices_schematic.spice"))}
    assert len(found) == 12 + 2 * 2 + 2 * 11
    m1 = found["xinput.xm1"]
    assert m1.model == "sg13_lv_nmos"
    assert m1.nets == {"d": "y", "g": "rfin", "s": "vss", "b": "vss"}
    # w={2*wu} with wu=25u given on the instance, over the default of 10u
    assert m1.params == {"w": pytest.approx(50e-6), "l": pytest.approx(0.2e-6), "ng": 4.0}
    assert found["xinput.xmp1"].nets["g"] == "xinput_gp"
    assert found["xinput.xmp1"].params["w"] == pytest.approx(16e-6)
    assert found["xinput.xrf"].nets == {"p": "y", "n": "rfin", "b": "vss"}
    assert found["xdecap_vss.xcm3"].nets == {"p": "vss", "n": "xdecap_vss_out"}
    assert "ng" not in found["xdecap_vdd.xcm1"].params


def test_extracted_paths_and_nets():
    found = {one.path: one for one in devices.flatten(read("devices_extracted.spice"))}
    assert len(found) == 63
    assert found["x1"].nets == {"d": "y", "g": "rfin", "s": "vss", "b": "vss"}
    assert found["x1"].params == {"w": pytest.approx(12.5e-6), "l": pytest.approx(0.2e-6), "ng": 1.0}


@pytest.mark.parametrize("model, nets, width", [
    ("sg13_lv_nmos", {"g": "rfin", "d": "y"}, 50e-6),
    ("sg13_lv_pmos", {"d": "xdecap_vdd_out", "s": "vddq"}, 30e-6),
    ("sg13_lv_nmos", {"d": "xdecap_vss_out", "g": "xdecap_vss_gn"}, 16e-6),
])
def test_units_add_up_to_the_schematic_device(model, nets, width):
    schematic = devices.select(devices.flatten(read("devices_schematic.spice")), model, **nets)
    extracted = devices.select(devices.flatten(read("devices_extracted.spice")), model, **nets)
    assert len(schematic) == 1
    assert len(extracted) == schematic[0].params["ng"]
    assert total_width(schematic) == pytest.approx(width)
    assert total_width(extracted) == pytest.approx(width)


def test_flat_copy_keeps_every_device_and_net(netlist):
    _, text = netlist
    flat = devices.flat_subcircuit(text)
    again = devices.flatten(flat)
    before = devices.flatten(text)
    assert sorted((one.model, tuple(one.nets.values())) for one in again) == \
        sorted((one.model, tuple(one.nets.values())) for one in before)
    assert "cw_y" in flat or "Cw1".lower() in flat


# ---------------------------------------------------------------- finding devices

def test_select_matches_on_every_net_given(netlist):
    found = devices.flatten(netlist[1])
    assert {one.nets["g"] for one in devices.select(found, "sg13_lv_pmos", d="y", s="vdd")} == {"xinput_gp", "en"}
    assert all(one.nets["g"] == "en" for one in devices.select(found, "SG13_LV_PMOS", d="Y", g="en"))


@pytest.mark.parametrize("model, nets", [
    ("sg13_lv_nmos", {"g": "y", "d": "outn"}),
    ("sg13_lv_pmos", {"g": "rfin"}),
    ("sg13_hv_nmos", {}),
])
def test_select_without_a_match_fails(netlist, model, nets):
    with pytest.raises(NetlistError, match=f"no {model}"):
        devices.select(devices.flatten(netlist[1]), model, **nets)


def test_widest_takes_the_main_device_over_a_helper(netlist):
    found = devices.flatten(netlist[1])
    main = devices.widest(found, "sg13_lv_pmos", d="y", s="vdd")
    assert {one.nets["g"] for one in main} == {"xinput_gp"}
    assert total_width(main) == pytest.approx(16e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_in_either_order(order):
    found = devices.flatten(read("devices_schematic.spice"))[::order]
    main = devices.widest(found, "sg13_lv_nmos", d="xdecap_vdd_out", s="vssq")
    assert [one.path for one in main] == ["xdecap_vdd.xmn"]


def test_widest_refuses_a_tie():
    found = devices.flatten(read("devices_schematic.spice"))
    twin = devices.Device("xinput.xtwin", "sg13_lv_nmos", {"d": "y", "g": "xinput_vgd", "s": "vss", "b": "vss"},
                          {"w": 50e-6, "l": 0.2e-6, "ng": 4.0})
    with pytest.raises(NetlistError, match="equal width"):
        devices.widest(found + [twin], "sg13_lv_nmos", d="y", s="vss")


def test_decap_output_and_miller_units(netlist):
    found = devices.flatten(netlist[1])
    for rail in ("vdd", "vss"):
        output, units = devices.decap_output(found, rail)
        assert output == f"xdecap_{rail}_out"
        assert len(units) == 3
        assert all(set(one.nets.values()) == {output, rail} for one in units)


def test_decap_output_missing_fails():
    with pytest.raises(NetlistError, match="0 decap outputs"):
        devices.decap_output(devices.flatten(read("devices_schematic.spice")), "vddq")


def test_block_and_its_reference(netlist):
    found = devices.flatten(netlist[1])
    front = devices.connected(found, "y", PORTS)
    reference = devices.diode_connected(front, "sg13_lv_nmos", "vss")
    assert {one.nets["d"] for one in reference} == {"xinput_vgn"}
    # The decaps share only the enable line, which reaches their gates.
    output, _ = devices.decap_output(found, "vss")
    decap = devices.connected(found, output, PORTS)
    assert all("xinput" not in net and "xdecap_vdd" not in net for one in decap for net in one.nets.values())
    reference = devices.diode_connected(decap, "sg13_lv_nmos", "vssq")
    assert {one.nets["d"] for one in reference} == {"xdecap_vss_nb"}
    assert total_width(reference) == pytest.approx(10e-6)


# ---------------------------------------------------------------- vectors

def test_probe_names_the_kit_inner_instance():
    schematic = devices.select(devices.flatten(read("devices_schematic.spice")), "sg13_lv_nmos", g="rfin", d="y")
    assert devices.probe(schematic[0], CORE) == "@n.xfix.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]"
    extracted = devices.select(devices.flatten(read("devices_extracted.spice")), "sg13_lv_pmos", g="en")
    assert devices.probe(extracted[0], CORE, "gm") == "@n.xfix.xdut.xcore.x29.nsg13_lv_pmos[gm]"
    assert devices.probe(extracted[0], "") == "@n.x29.nsg13_lv_pmos[ids]"


def test_probe_of_a_passive_fails():
    found = devices.flatten(read("devices_schematic.spice"))
    with pytest.raises(NetlistError, match="no PSP instance"):
        devices.probe(devices.select(found, "cap_cmim", p="rfin")[0], CORE)
    with pytest.raises(NetlistError, match="not a model output"):
        devices.probe(devices.select(found, "sg13_lv_nmos", g="rfin")[0], CORE, "ids] + v(x")


@pytest.mark.parametrize("name, vector", [
    ("schematic", "v(xfix.xdut.xcore.xdecap_vdd.out)"),
    ("extracted", "v(xfix.xdut.xcore.xdecap_vdd_out)"),
])
def test_voltage_of_an_inner_net(name, vector):
    text = read(f"devices_{name}.spice")
    assert devices.voltage(text, "xdecap_vdd_out", CORE) == vector
    assert devices.voltage(text, "y", CORE) == "v(xfix.xdut.xcore.y)"
    with pytest.raises(NetlistError, match="no net"):
        devices.voltage(text, "xdecap_vdd_nowhere", CORE)
    with pytest.raises(NetlistError, match="port"):
        devices.voltage(text, "vdd", CORE)


# ---------------------------------------------------------------- the core

def test_core_comes_from_the_netlist_when_it_holds_one():
    extracted, schematic = read("devices_extracted.spice"), read("devices_schematic.spice")
    assert devices.core_netlist(extracted, schematic) is extracted
    leaves = devices.without_subcircuit(schematic, "hokdec_core")
    assert "hokdec_core" not in leaves
    joined = devices.core_netlist(leaves, "\n.subckt hokdec_core a\nxa a front\n.ends\n")
    assert joined.count(".subckt hokdec_core") == 1


def test_moved_terminals_cut_every_unit():
    text = read("devices_extracted.spice")
    found = devices.flatten(text)
    output, units = devices.decap_output(found, "vdd")
    moved = {one.path: {"p" if one.nets["p"] == output else "n": "tian"} for one in units}
    flat = devices.flat_subcircuit(text, name="core_cut", head=["vprobe xdecap_vdd_out tian dc 0"], moved=moved)
    assert flat.startswith(".subckt core_cut rfin outp outn vdd vss vddq vssq en\nvprobe")
    cut = devices.flatten(flat, "core_cut")
    assert sum(set(one.nets.values()) == {"tian", "vdd"} for one in cut if one.model == "cap_cmim") == 3
    assert not any("xdecap_vdd_out" in one.nets.values() for one in cut if one.model == "cap_cmim")
    assert len(devices.select(cut, "sg13_lv_nmos", d="xdecap_vdd_out", s="vssq")) > 0
    with pytest.raises(NetlistError, match="no kit device x999"):
        devices.flat_subcircuit(text, moved={"x999": {"p": "tian"}})
    with pytest.raises(NetlistError, match="no terminal g"):
        devices.flat_subcircuit(text, moved={units[0].path: {"g": "tian"}})


def test_decaps_taken_out_of_the_core_only():
    text = read("devices_schematic.spice")
    stripped = devices.without_instances(text, ("xdecap_vdd", "xdecap_vss"))
    found = devices.flatten(stripped)
    assert not any(one.path.startswith("xdecap_") for one in found)
    assert len(devices.flatten(text)) - len(found) == 2 * 11
    assert stripped.count(".subckt damper") == 1
    with pytest.raises(NetlistError, match="0 instances xdecap_vdd"):
        devices.without_instances(stripped, ("xdecap_vdd",))
    with pytest.raises(NetlistError, match="0 definitions of hokdec_core"):
        devices.without_instances(text.replace("hokdec_core", "other_core"), ("xdecap_vdd",))


def test_instance_with_continuation_lines_goes_whole():
    text = ".subckt hokdec_core a b\nxkeep a b cell\nxgone a\n+ b cell\nxlast a b cell\n.ends hokdec_core\n"
    assert devices.without_instances(text, ("xgone",)) == ".subckt hokdec_core a b\nxkeep a b cell\nxlast a b cell\n.ends hokdec_core\n"


# ---------------------------------------------------------------- broken input

@pytest.mark.parametrize("case, phrase", [
    ("no_ends.spice",      "has no .ends"),
    ("unknown_cell.spice", "neither defined nor a kit device"),
    ("node_count.spice",   "has 3 nodes, sg13_lv_nmos has 4"),
    ("garbled_size.spice", "w is not a number"),
    ("nested.spice",       ".subckt inside"),
])
def test_broken_netlist_fails(case, phrase):
    with pytest.raises(NetlistError, match=phrase.replace(".", r"\.")):
        devices.flatten(read(f"devices_broken/{case}"))


def test_empty_or_missing_top_fails():
    with pytest.raises(NetlistError, match="empty"):
        devices.flatten("")
    with pytest.raises(NetlistError, match="no subcircuit hokdec_core"):
        devices.flatten(read("devices_schematic.spice").replace("hokdec_core", "other_core"))
    with pytest.raises(NetlistError, match="2 definitions"):
        devices.without_subcircuit(read("devices_schematic.spice") * 2, "hokdec_core")


# ---------------------------------------------------------------- simulation

def test_simulation_error_is_raised(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with pytest.raises(devices.SimulationError, match="ngspice failed"):
        devices.simulate(tmp_path, "broken", read("devices_broken/ngspice_error.sp"))
    assert (tmp_path / "broken.log").exists()


# ---------------------------------------------------------------- benches
# The benches' own device choice, on both netlists of the same core.

def bench(name):
    import importlib.util
    from conftest import ROOT
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_main_devices_are_the_same_in_both():
    chosen = {name: devices.main_devices(devices.flatten(read(f"devices_{name}.spice")))
              for name in ("schematic", "extracted")}
    assert set(chosen["schematic"]) == {"m1", "mp1", "mref_in", "m2", "m3", "mn_vdd", "mp_vdd", "mref_vdd",
                                        "mn_vss", "mp_vss", "mref_vss"}
    assert set(chosen["extracted"]) == set(chosen["schematic"])
    for key, units in chosen["schematic"].items():
        assert len(units) == 1, key
        assert len(chosen["extracted"][key]) == units[0].params["ng"], key
        assert total_width(chosen["extracted"][key]) == pytest.approx(total_width(units)), key
    assert chosen["schematic"]["m3"][0].path == "xstage3.xm"
    assert chosen["schematic"]["mref_vss"][0].path == "xdecap_vss.xmref"


def test_power_bench_probes_every_amplifier_unit():
    probes = bench("power").amplifier_probes(devices.flatten(read("devices_extracted.spice")))
    assert sorted(probes) == ["decap_vdd", "decap_vss"]
    assert len(probes["decap_vdd"]) == 4
    assert "@n.xfix.xdut.xcore.x5.nsg13_lv_nmos[ids]" in probes["decap_vdd"]
    assert "@n.xfix.xdut.xcore.x0.nsg13_lv_nmos[ids]" in probes["decap_vss"]


@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_stability_bench_cuts_every_unit(name):
    loops = bench("stability").cuts(devices.flatten(read(f"devices_{name}.spice")))
    assert loops["input"][0] == "rfin"
    assert [terminal for _, terminal in loops["input"][1]] == ["n"]
    for loop, rail in (("decap_vdd", "vdd"), ("decap_gnd", "vss")):
        node, terminals = loops[loop]
        assert node == f"xdecap_{rail}_out"
        assert len(terminals) == 3
        assert all(one.nets[terminal] == node for one, terminal in terminals)
        assert {terminal for _, terminal in terminals} == {"p", "n"}
    node, terminals = loops["bias"]
    assert node == "xinput_vgp"
    gates = [one for one, terminal in terminals if terminal == "g"]
    assert sum(one.params["w"] for one in gates) == pytest.approx(24e-6)
    assert [one.model for one, terminal in terminals if terminal != "g"] == ["rppd"]
    assert all(one.nets[terminal] == node for one, terminal in terminals)


# ---------------------------------------------------------------- wire loads

def test_wire_capacitors_of_both_netlists():
    assert devices.capacitors(read("devices_extracted.spice")) == [
        ("rfin", "vss", pytest.approx(38.2e-15)), ("y", "vss", pytest.approx(19.5e-15)),
        ("xdecap_vdd_out", "vdd", pytest.approx(3.1e-15))]
    assert devices.capacitors(read("devices_schematic.spice")) == [("y", "vss", pytest.approx(20e-15))]


def test_wire_capacitor_without_a_value_fails():
    text = ".subckt hokdec_core a b\ncw a b\nxm a b a b sg13_lv_nmos w=1u l=0.13u\n.ends hokdec_core\n"
    with pytest.raises(NetlistError, match="cw has no value"):
        devices.capacitors(text)
