# ============================================================================
# test_model.py    Small-signal model against hand-worked answers
# ============================================================================

import os
import stat
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, THREAD_LIMITS, write_raw
from hokdec import MeasurementError, linearity, model, rawfile, smallsignal
from hokdec.model import GROUND, Mos, Network

QUIET = Mos(gm=0.0, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, sid=0.0)


def device(**values):
    return Mos(**{**QUIET.__dict__, **values})


def driven(network, node, frequency):
    """Voltages with node held at 1 V through a 1 kS Norton source."""
    network.conductance(node, GROUND, 1e3)
    return network.solve(frequency, {node: 1e3})


# ---------------------------------------------------------------- stages

@pytest.mark.parametrize("frequency, load", [(1e6, 0.0), (1e9, 200e-15)])
def test_common_source_gain_by_hand(frequency, load):
    network = Network()
    network.mos(device(gm=20e-3, gds=1e-3), d="out", g="in", s=GROUND, b=GROUND)
    network.conductance("out", GROUND, 1 / 250.0)
    network.capacitor("out", GROUND, load)
    voltages = driven(network, "in", frequency)

    # A = -gm / (gds + 1/RL + j w C)
    expected = -20e-3 / (1e-3 + 4e-3 + 2j * np.pi * frequency * load)
    gain = voltages[network.index("out")] / voltages[network.index("in")]
    assert gain == pytest.approx(expected, rel=1e-9)
    if load == 0:
        assert gain.real == pytest.approx(-4.0, rel=1e-9)


def test_degenerated_stage_divides_by_one_plus_gm_rs():
    network = Network()
    network.mos(device(gm=20e-3), d="out", g="in", s="source", b=GROUND)
    network.conductance("out", GROUND, 1 / 500.0)
    network.conductance("source", GROUND, 1 / 50.0)
    voltages = driven(network, "in", 1e6)
    gain = voltages[network.index("out")] / voltages[network.index("in")]
    assert gain.real == pytest.approx(-20e-3 * 500 / (1 + 20e-3 * 50), rel=1e-9)


# ---------------------------------------------------------------- decap

def decap_parts():
    mn = device(gm=80e-3, gds=10e-3, cgs=2e-12, cgd=0.5e-12, cgb=0.5e-12)
    mp = device(gm=60e-3, gds=6e-3, cgs=3e-12, cgd=0.5e-12, cgb=0.5e-12)
    return mn, mp, 10e-12, 12e-12, 20e-12


def test_decap_is_its_conductance_in_series_with_the_miller_capacitance():
    mn, mp, input_n, input_p, miller = decap_parts()
    point = model.decap_point(mn, mp, input_n, input_p, miller)

    # by hand: gates see 10/(10+3) and 12/(12+4) of the rail
    gm_eff = 80e-3 * 10 / 13 + 60e-3 * 12 / 16
    assert point.conductance == pytest.approx(gm_eff + 16e-3, rel=1e-12)
    assert point.capacitance == pytest.approx(20e-12 * (gm_eff + 16e-3) / 16e-3, rel=1e-12)
    assert point.coupling == pytest.approx(10e-12 * 3e-12 / 13e-12 + 12e-12 * 4e-12 / 16e-12, rel=1e-12)

    for frequency in (1e6, 400e6, 3e9):
        network = Network()
        model.decap(network, "rail", point)
        network.conductance("quiet", GROUND, 1e9)
        voltages = driven(network, "rail", frequency)
        admittance = 1e3 * (1 - voltages[network.index("rail")]) / voltages[network.index("rail")]
        omega = 2 * np.pi * frequency
        g, c = point.conductance, point.capacitance
        expected = g * 1j * omega * c / (g + 1j * omega * c) + 1j * omega * point.coupling
        assert admittance == pytest.approx(expected, rel=1e-5)


def test_series_form_matches_the_inverter_with_its_miller_capacitor():
    mn, mp, input_n, input_p, miller = decap_parts()
    point = model.decap_point(mn, mp, input_n, input_p, miller)
    gm_eff = point.conductance - (mn.gds + mp.gds)

    # Output node of the inverter, its gates taken as the divided rail
    frequency = 300e6
    network = Network()
    network.transconductance("out", GROUND, "rail", GROUND, gm_eff)
    network.conductance("out", GROUND, mn.gds + mp.gds)
    network.capacitor("out", "rail", miller)
    voltages = driven(network, "rail", frequency)
    rail = voltages[network.index("rail")]
    inverter = 1e3 * (1 - rail) / rail

    omega = 2 * np.pi * frequency
    series = point.conductance * 1j * omega * point.capacitance / (point.conductance + 1j * omega * point.capacitance)
    assert inverter == pytest.approx(series, rel=1e-9)


def test_decap_without_output_conductance_fails():
    mn, mp, input_n, input_p, miller = decap_parts()
    with pytest.raises(MeasurementError, match="output conductance"):
        model.decap_point(device(gm=1e-3), device(gm=1e-3), input_n, input_p, miller)


# ---------------------------------------------------------------- input match

@pytest.mark.parametrize("resistance, capacitance", [(100.0, 1e-12), (20.0, 5e-12)])
def test_rc_input_s11(resistance, capacitance):
    frequencies = np.array([0.1e9, 1e9, 2.5e9])
    network = Network()
    network.conductance("src", GROUND, 1 / model.SOURCE_RESISTANCE)
    network.conductance("src", "a", 1 / resistance)
    network.capacitor("a", GROUND, capacitance)
    network.conductance("outp", "a", 1.0)
    network.conductance("outn", GROUND, 1.0)
    network.conductance("x", "src", 1.0)
    found = model.response(network, frequencies)

    impedance = resistance + 1 / (2j * np.pi * frequencies * capacitance)
    expected = 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))
    assert found.s11_db == pytest.approx(expected, abs=1e-6)


# ---------------------------------------------------------------- noise

@pytest.mark.parametrize("shunt", [200.0, 50.0])
def test_noise_figure_of_a_shunt_resistor(shunt):
    network = Network()
    network.conductance("src", GROUND, 1 / 50.0, model.NOISE_TEMPERATURE, "source")
    network.conductance("src", GROUND, 1 / shunt, model.NOISE_TEMPERATURE, "shunt")
    network.conductance("outp", "src", 1e3)
    network.conductance("outp", GROUND, 1.0)
    network.conductance("outn", GROUND, 1.0)
    figure, shares = model.noise(network, 1e9)

    # F = 1 + Rs / Rshunt, both at T0
    assert figure == pytest.approx(10 * np.log10(1 + 50 / shunt), abs=1e-6)
    assert shares["shunt"] == pytest.approx((50 / shunt) / (1 + 50 / shunt), rel=1e-6)


def test_noise_cancels_when_both_outputs_carry_it():
    network = Network()
    network.conductance("src", GROUND, 1 / 50.0, model.NOISE_TEMPERATURE, "source")
    network.noise_current("node", GROUND, 1e-22, "device")
    network.conductance("node", GROUND, 1 / 100.0)
    network.conductance("outp", "node", 1e3)
    network.conductance("outn", "node", 1e3)
    network.transconductance(GROUND, "outp", "src", GROUND, 1e-3)
    network.conductance("outp", GROUND, 1.0)
    network.conductance("outn", GROUND, 1.0)
    _, shares = model.noise(network, 1e9)
    assert shares["device"] < 1e-12


def test_noise_without_a_source_term_fails():
    network = Network()
    network.conductance("outp", GROUND, 1.0, 300.0, "load")
    network.conductance("outn", GROUND, 1.0)
    with pytest.raises(MeasurementError, match="no source term"):
        model.noise(network, 1e9)


# ---------------------------------------------------------------- second order

def square_law_stage(k_gg, k_dd=0.0, polarity=1.0):
    network = Network()
    network.conductance("src", GROUND, 1 / model.SOURCE_RESISTANCE)
    network.mos(device(gm=10e-3, curvature=(polarity * k_gg, 0.0, polarity * k_dd)),
                d="outp", g="src", s=GROUND, b=GROUND, name="m")
    network.conductance("outp", GROUND, 1 / 500.0)
    network.conductance("outn", GROUND, 1.0)
    return network


def test_iip2_of_a_square_law_stage_by_hand():
    # v1 = gm R E and v2 = k R E^2 at f1 + f2, so E(IIP2) = gm / k = 0.2 V.
    found = model.second_order(square_law_stage(0.05))
    assert found.fundamental == pytest.approx(5.0, rel=1e-9)
    assert found.differential == pytest.approx(0.05 * 500, rel=1e-9)
    assert found.iip2_dbm == pytest.approx(linearity.available_dbm(0.2), abs=1e-9)
    assert found.iip2_dbm == pytest.approx(-10.0, abs=1e-9)


def test_iip2_from_the_drain_term_by_hand():
    # vds1 = -gm R E, so i2 = k (gm R)^2 E^2 and v2 = k (gm R)^2 R E^2.
    found = model.second_order(square_law_stage(0.0, k_dd=1e-3))
    assert found.differential == pytest.approx(1e-3 * 25 * 500, rel=1e-9)


def test_iip2_ignores_the_sign_of_the_curvature():
    assert model.second_order(square_law_stage(0.05, polarity=-1)).iip2_dbm == pytest.approx(
        model.second_order(square_law_stage(0.05)).iip2_dbm, abs=1e-9)


def test_matched_paths_cancel_their_products():
    network = Network()
    network.conductance("src", GROUND, 1 / model.SOURCE_RESISTANCE)
    for output, k in (("outp", 0.05), ("outn", 0.05)):
        network.mos(device(gm=10e-3, curvature=(k, 0.0, 0.0)), d=output, g="src", s=GROUND, b=GROUND)
        network.conductance(output, GROUND, 1 / 500.0)
    with pytest.raises(MeasurementError, match="no IM2"):
        model.second_order(network)


def test_breakdown_by_device_and_term_by_hand():
    # vgs = E and vds = -gm R E, so the three terms give -k_gg R, +k_gd gm R^2
    # and -k_dd (gm R)^2 R at OUTP, and nothing at OUTN.
    network = Network()
    network.conductance("src", GROUND, 1 / model.SOURCE_RESISTANCE)
    network.mos(device(gm=10e-3, curvature=(0.05, 2e-3, 1e-3)), d="outp", g="src", s=GROUND, b=GROUND, name="m")
    network.conductance("outp", GROUND, 1 / 500.0)
    network.conductance("outn", GROUND, 1.0)
    found = {(one.device, one.term): one for one in model.breakdown(network)}
    assert sorted(found) == [("m", "k_dd"), ("m", "k_gd"), ("m", "k_gg")]
    assert found["m", "k_gg"].outp == pytest.approx(-0.05 * 500, rel=1e-9)
    assert found["m", "k_gd"].outp == pytest.approx(2e-3 * 10e-3 * 500 ** 2, rel=1e-9)
    assert found["m", "k_dd"].outp == pytest.approx(-1e-3 * 25 * 500, rel=1e-9)
    assert all(abs(one.outn) < 1e-12 for one in found.values())
    assert abs(sum(one.outp for one in found.values())) == pytest.approx(model.second_order(network).outp, rel=1e-9)


def test_breakdown_of_the_body_terms_by_hand():
    # With the bulk on the EMF node as well, vbs = vgs = E and vds = -gm R E,
    # so k_bb and k_gb give -k R at OUTP, and k_db gives +k_db gm R^2.
    network = Network()
    network.conductance("src", GROUND, 1 / model.SOURCE_RESISTANCE)
    network.mos(device(gm=10e-3, curvature=(0.0, 0.0, 0.0, 0.02, 0.01, 1e-3)),
                d="outp", g="src", s=GROUND, b="src", name="m")
    network.conductance("outp", GROUND, 1 / 500.0)
    network.conductance("outn", GROUND, 1.0)
    found = {(one.device, one.term): one for one in model.breakdown(network)}
    assert found["m", "k_bb"].outp == pytest.approx(-0.02 * 500, rel=1e-9)
    assert found["m", "k_gb"].outp == pytest.approx(-0.01 * 500, rel=1e-9)
    assert found["m", "k_db"].outp == pytest.approx(1e-3 * 10e-3 * 500 ** 2, rel=1e-9)
    assert abs(sum(one.outp for one in found.values())) == pytest.approx(model.second_order(network).outp, rel=1e-9)


def test_no_curvature_fails():
    network = Network()
    network.conductance("src", GROUND, 1 / model.SOURCE_RESISTANCE)
    network.conductance("outp", "src", 1.0)
    network.conductance("outn", GROUND, 1.0)
    with pytest.raises(MeasurementError, match="second-order"):
        model.second_order(network)


# ---------------------------------------------------------------- figures

@pytest.mark.parametrize("model_db, transistor_db", [(16.0, 15.2), (15.2, 16.0)])
def test_gain_error_in_both_orders(model_db, transistor_db):
    assert model.gain_error_db(model_db, transistor_db) == pytest.approx(0.8)


def test_unknown_node_fails():
    network = Network()
    network.conductance("a", GROUND, 1.0)
    with pytest.raises(MeasurementError, match="no node b"):
        network.index("b")


# ---------------------------------------------------------------- reading ngspice

def copies_raw(path, order):
    """A stepped copy of each signal device whose current is a known quadratic."""
    grid = [(g, d) for g in (-1, 0, 1) for d in (-1, 0, 1)]
    if order == "drain first":
        grid = [(g, d) for d in (-1, 0, 1) for g in (-1, 0, 1)]
    step = smallsignal.STEP
    vectors = {"v(step_g)": [g * step for g, _ in grid], "v(step_d)": [d * step for _, d in grid]}
    for index, name in enumerate(smallsignal.SIGNAL_DEVICES):
        k_gg, k_gd, k_dd = 0.05 * (index + 1), -0.004, 0.0003 * (index + 1)

        # i(vd) is minus the drain current
        vectors[f"i(vd_{name})"] = [-(1e-3 + 0.02 * g * step + k_gg * (g * step) ** 2 + k_gd * g * d * step ** 2
                                      + k_dd * (d * step) ** 2) for g, d in grid]
    return write_raw(path, vectors, "DC transfer characteristic")


@pytest.mark.parametrize("order", ["gate first", "drain first"])
def test_curvatures_from_stepped_copies(tmp_path, order):
    found = smallsignal.curvatures(copies_raw(tmp_path / "copies.raw", order))
    for index, name in enumerate(smallsignal.SIGNAL_DEVICES):
        assert found[name] == pytest.approx((0.05 * (index + 1), -0.004, 0.0003 * (index + 1)), rel=1e-6)


def body_raws(directory):
    """Copies stepped in vgs and vbs, and in vds and vbs, whose current is a known quadratic."""
    step = smallsignal.STEP
    grid = [(i, j) for i in (-1, 0, 1) for j in (-1, 0, 1)]
    paths = []
    for first, other in (("g", "d"), ("d", "g")):
        vectors = {f"v(step_{first})": [i * step for i, _ in grid], "v(step_b)": [j * step for _, j in grid]}
        for index, name in enumerate(smallsignal.SIGNAL_DEVICES):
            k_bb, k_gb, k_db = 0.01 * (index + 1), 0.002, -0.0005 * (index + 1)
            k_xb = k_gb if first == "g" else k_db
            vectors[f"i(vd_{name})"] = [-(1e-3 + 0.02 * i * step + k_bb * (j * step) ** 2 + k_xb * i * j * step ** 2)
                                          for i, j in grid]
        paths.append(write_raw(directory / f"copies_{first}b.raw", vectors, "DC transfer characteristic"))
    return paths


def test_body_curvatures_from_stepped_copies(tmp_path):
    found = smallsignal.body_curvatures(*body_raws(tmp_path))
    for index, name in enumerate(smallsignal.SIGNAL_DEVICES):
        assert found[name] == pytest.approx((0.01 * (index + 1), 0.002, -0.0005 * (index + 1)), rel=1e-6)


def test_curvatures_with_a_missing_device_fail(tmp_path):
    path = copies_raw(tmp_path / "copies.raw", "gate first")
    table = rawfile.vectors(path)
    vectors = {name: np.real(table[name]) for name in ("v(step_g)", "v(step_d)", "i(vd_m1)")}
    with pytest.raises(MeasurementError, match="i\\(vd_mp1\\)"):
        smallsignal.curvatures(write_raw(tmp_path / "short.raw", vectors, "DC transfer characteristic"))


# ---------------------------------------------------------------- the bench, end to end

def schematic_cells(directory):
    """The leaf netlists as signoff hands them to a bench."""
    cells = []
    for cell in ("lna_input", "lna_stage2", "lna_stage3", "decap", "en_receiver"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        assert path.exists(), f"{path} is missing: run make netlists"
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        cells.append("\n".join(line for line in text.splitlines() if line.strip().lower() != ".end"))
    netlist = directory / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    return netlist


FAKE_NGSPICE = """#!/bin/sh
# Deliberately broken simulator for the test: it writes an operating point
# that is either empty of the vectors asked for or not a raw file at all.
case "$2" in
  model_op.sp) printf '%s\\n' "$HOKDEC_FAKE_RAW" > model_op.raw ;;
esac
exit 0
"""

GARBLED = {
    "missing": "Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
               "Variables:\n\t0\tv(outp)\tvoltage\nValues:\n 0\t1.0\n",
    "garbled": "this is not a raw file",
}


@pytest.mark.parametrize("case, phrase", [("missing", "no vector"), ("garbled", "model_op.raw")])
def test_bench_fails_on_a_missing_or_garbled_operating_point(tmp_path, case, phrase):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    run = tmp_path / "run"
    run.mkdir()

    environment = dict(os.environ, **THREAD_LIMITS, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(schematic_cells(tmp_path)), SIGNOFF_TEMP="27",
                       HOKDEC_FAKE_RAW=GARBLED[case])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error:") and phrase in done.stderr


def test_parts_of_the_schematic_core(tmp_path):
    from hokdec import devices
    text = devices.core_netlist(schematic_cells(tmp_path).read_text(), (ROOT / "spice/hokdec_core.spice").read_text())
    _, chosen, nets = smallsignal.parts(text)
    assert {name: units[0].path for name, units in chosen.items() if name in ("rf", "rdeg", "cc", "clag")} == {
        "rf": "xinput.xrf", "rdeg": "xstage3.xrdeg", "cc": "xinput.xcc", "clag": "xstage2.xclag"}
    assert len(chosen["cdeg"]) == 1 and len(chosen["cm_vdd"]) == 18 and len(chosen["cinn_vss"]) == 9
    assert len(chosen["cc3"]) == 2 and chosen["rb3"][0].path == "xstage3.xrb3"
    assert nets["xstage3_src"] == "src3" and nets["xinput_gp1"] == "gp1" and nets["xstage3_g3"] == "g3"
    assert len(smallsignal.bypass_units(text)) == 16

    # A wire load to a net outside the model counts to VSS, one within a node drops out.
    assert smallsignal.wiring(text, nets) == [("x", "vss", pytest.approx(40e-15)), ("y", "vss", pytest.approx(20e-15)),
                                              ("outp", "vss", pytest.approx(25e-15)),
                                              ("outn", "vss", pytest.approx(25e-15))]
