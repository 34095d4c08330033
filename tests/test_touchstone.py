# ============================================================================
# test_touchstone.py    Port impedances to Touchstone files
# ============================================================================

import re

import numpy as np
import pytest
import skrf

from conftest import deck_raw, parse_figures, run_measure, write_raw
from hokdec import MeasurementError, rawfile, touchstone

# ---------------------------------------------------------------- hand values
# touchstone_network.sp has Z = [100 0 0; 400 200 0; -200 0 100] ohm. In
# 50 ohm, z = Z / 50 is lower triangular and S = (z - 1) / (z + 1) gives the
# three-port below. The outputs in mixed mode are Vd = 600 I1 + 300 Id +
# 50 Ic and Vc = 100 I1 + 50 Id + 75 Ic, and the common mode in 25 ohm
# leaves Z = [100 0; 550 275] for the input and the differential port. In
# 50 and 100 ohm that is S11 = 1/3, S21 = 550 / sqrt(5000) * 8 / 45,
# S12 = 0 and S22 = 7/15.

IMPEDANCE = np.array([[100, 0, 0], [400, 200, 0], [-200, 0, 100]])
THREE_PORT = np.array([[1 / 3, 0, 0], [16 / 15, 3 / 5, 0], [-8 / 9, 0, 1 / 3]])
TWO_PORT = np.array([[1 / 3, 0], [4400 / (45 * np.sqrt(5000)), 7 / 15]])
TWO_PORT_IMPEDANCE = np.array([[100, 0], [550, 275]])
SWAPPED = ("rfin", "outn", "outp")


@pytest.fixture(scope="module")
def network_raw(tmp_path_factory):
    return deck_raw("touchstone_network.sp", tmp_path_factory)


@pytest.fixture(scope="module")
def networks(network_raw):
    frequency, impedance = touchstone.impedance_matrix(network_raw)
    three_port = touchstone.single_ended(frequency, impedance)
    return three_port, touchstone.mixed_mode(three_port)


# ---------------------------------------------------------------- conversion

def test_impedance_matrix_from_ngspice(network_raw):
    frequency, impedance = touchstone.impedance_matrix(network_raw)
    assert frequency[[0, 9, -1]] == pytest.approx([0.1e9, 1e9, 2.5e9], rel=1e-12)
    assert np.allclose(impedance, IMPEDANCE, rtol=1e-9, atol=1e-9)


def test_three_port_hand_values(networks):
    three_port, _ = networks
    assert np.allclose(three_port.s, THREE_PORT, rtol=1e-9, atol=1e-12)
    assert np.allclose(three_port.z0, 50)
    assert three_port.port_names == ["RFIN", "OUTP", "OUTN"]


def test_two_port_hand_values(networks):
    _, two_port = networks
    assert two_port.s[0, 1, 0].real == pytest.approx(1.3827865943, rel=1e-9)
    assert np.allclose(two_port.s, TWO_PORT, rtol=1e-9, atol=1e-12)
    assert np.allclose(two_port.z0, [50, 100])
    assert np.allclose(two_port.z, TWO_PORT_IMPEDANCE, rtol=1e-9, atol=1e-9)
    assert two_port.port_names == ["RFIN", "OUTP-OUTN"]


def test_outputs_swapped_flip_only_the_transmission(network_raw, networks):
    _, two_port = networks
    frequency, impedance = touchstone.impedance_matrix(network_raw, SWAPPED)
    swapped = touchstone.mixed_mode(touchstone.single_ended(frequency, impedance, SWAPPED))
    assert np.allclose(swapped.s[:, 1, 0], -two_port.s[:, 1, 0], rtol=1e-12)
    assert np.allclose(swapped.s[:, 0, 1], -two_port.s[:, 0, 1], atol=1e-15)
    assert np.allclose(swapped.s[:, 0, 0], two_port.s[:, 0, 0], rtol=1e-12)
    assert np.allclose(swapped.s[:, 1, 1], two_port.s[:, 1, 1], rtol=1e-12)
    assert swapped.port_names == ["RFIN", "OUTN-OUTP"]


def test_two_port_holds_for_50_ohm_outputs_only(networks):
    # Each output in 50 ohm is the common mode in 25 ohm, where both files
    # agree (146.67 V for 1 A in). Each in 200 ohm, the unequal outputs turn
    # common mode into differential, which only the three-port holds: 200 V
    # and -133.33 V against 550 V behind 275 ohm into 400 ohm.
    three_port, two_port = networks
    assert np.allclose(touchstone.loaded_response(three_port, [1 / 50, 1 / 50])[1], 1.4666667, rtol=1e-7)
    assert np.allclose(touchstone.loaded_response(two_port, [1 / 100])[1], 1.4666667, rtol=1e-7)
    assert np.allclose(touchstone.loaded_response(three_port, [1 / 200, 1 / 200])[1], 3.3333333, rtol=1e-7)
    assert np.allclose(touchstone.loaded_response(two_port, [1 / 400])[1], 3.2592593, rtol=1e-7)


# ---------------------------------------------------------------- loads

def test_loaded_three_port(networks):
    # OUTP: 400 V behind 200 ohm into 200 ohm, OUTN: -200 V behind 100 ohm
    # into 100 ohm, for 1 A into 100 ohm
    three_port, _ = networks
    impedance, gain = touchstone.loaded_response(three_port, [1 / 200, 1 / 100])
    assert np.allclose(impedance, 100, rtol=1e-9)
    assert np.allclose(gain, (200 + 100) / 100, rtol=1e-9)


def test_loaded_two_port(networks):
    # 550 V behind 275 ohm into 275 ohm
    _, two_port = networks
    impedance, gain = touchstone.loaded_response(two_port, [1 / 275])
    assert np.allclose(impedance, 100, rtol=1e-9)
    assert np.allclose(gain, 2.75, rtol=1e-9)


def test_loaded_outputs_swapped(network_raw):
    frequency, impedance = touchstone.impedance_matrix(network_raw, SWAPPED)
    three_port = touchstone.single_ended(frequency, impedance, SWAPPED)
    assert np.allclose(touchstone.loaded_response(three_port, [1 / 100, 1 / 200])[1], -3, rtol=1e-9)


def test_loads_of_the_wrong_shape_fail(networks):
    three_port, _ = networks
    with pytest.raises(MeasurementError, match="2 load admittances"):
        touchstone.loaded_response(three_port, [1 / 200])
    with pytest.raises(MeasurementError, match="no output"):
        touchstone.loaded_response(three_port.s11, [])


# ---------------------------------------------------------------- files

def test_files_read_back(network_raw, tmp_path):
    three_port, two_port, written = touchstone.convert(network_raw, tmp_path, "net", ["made by the test"])
    assert [path.name for path in written] == ["net.s3p", "net.s2p"]

    for path, network, references in ((written[0], three_port, [50, 50, 50]), (written[1], two_port, [50, 100])):
        text = path.read_text()
        assert text.startswith("! made by the test\n")
        back = skrf.Network(str(path))
        assert np.allclose(back.f, network.f, rtol=1e-12)
        assert np.allclose(back.s, network.s, rtol=1e-8, atol=1e-12)
        assert np.allclose(back.z0, references)

    assert "[Version]" not in written[0].read_text()
    assert "[Reference] 50.0 100.0" in written[1].read_text()
    assert "common mode of OUTP-OUTN is terminated in 25 ohm" in written[1].read_text()


# ---------------------------------------------------------------- command line

def test_figures_of_the_command(network_raw, tmp_path):
    # Loads of 150 fF and a 1 nF block at 1 GHz: (400 / (1 + j 0.1885)
    # + 200 / (1 + j 0.0942)) / 100 on the three-port, 5.5 / (1 + j 0.1296)
    # on the two-port, and 100 - j 0.159 ohm into the 50 ohm source.
    result = run_measure("touchstone", network_raw, "--out", tmp_path, "--name", "net", "--note", "test run")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    expected = {
        "s11_1ghz_db":           -9.542425094,
        "sds21_1ghz_db":          2.815103211,
        "sdd22_1ghz_db":         -6.619864381,
        "loaded_gain_1ghz_db":   15.441034408,
        "loaded_s11_1ghz_db":    -9.542385981,
        "loaded_gain_min_db":    14.866203281,
        "loaded_s11_max_db":     -9.538515896,
        "two_port_gain_1ghz_db": 14.734925115,
        "two_port_gain_min_db":  14.373784569,
        "two_port_s11_max_db":   -9.538515896,
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert (tmp_path / "net.s2p").read_text().startswith("! test run\n")


def assert_failed(result, *phrases):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    for phrase in phrases:
        assert phrase in result.stderr


def convert(path, tmp_path):
    return run_measure("touchstone", path, "--out", tmp_path / "out", "--name", "net")


def test_missing_file_fails(tmp_path):
    assert_failed(convert(tmp_path / "absent.raw", tmp_path), "absent.raw", "no such file")
    assert not (tmp_path / "out").exists()


def test_truncated_file_fails(network_raw, tmp_path):
    text = network_raw.read_text()
    path = tmp_path / "truncated.raw"
    path.write_text(text[:text.rindex("\n", 0, len(text) // 2) + 1])
    assert_failed(convert(path, tmp_path), "truncated.raw", "points")


def test_garbled_number_fails(network_raw, tmp_path):
    text = network_raw.read_text()
    value = re.findall(r"-?\d\.\d+e[+-]\d\d,-?\d\.\d+e[+-]\d\d", text)[30]
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(value, value.replace("e", "x", 1), 1))
    assert_failed(convert(path, tmp_path), "garbled.raw", "not a complex value")


@pytest.mark.parametrize("vector", ["z_outn_outp", "z_rfin_rfin", "frequency"])
def test_missing_vector_fails(network_raw, tmp_path, vector):
    plot = rawfile.read(network_raw).plots[0]
    kept = {name: plot[name] for name in plot.names if name not in (vector, f"v({vector})")}
    path = write_raw(tmp_path / "short.raw", kept)
    assert_failed(convert(path, tmp_path), "short.raw", vector)


def test_operating_point_alone_fails(tmp_path):
    names = ["frequency", *(touchstone.vector_name(sensed, driven)
                            for sensed in touchstone.PORTS for driven in touchstone.PORTS)]
    path = write_raw(tmp_path / "op.raw", {name: np.array([1.0]) for name in names}, plotname="Operating Point")
    assert_failed(convert(path, tmp_path), "op.raw", "not complex")


def test_non_finite_s_parameters_fail():
    # Z of -50 ohm at every port leaves z + 1 singular in 50 ohm.
    with pytest.raises(MeasurementError, match="not finite"):
        touchstone.single_ended(np.array([1e9]), -50 * np.eye(3)[np.newaxis])


def test_repeated_port_fails(network_raw):
    with pytest.raises(MeasurementError, match="repeat"):
        touchstone.impedance_matrix(network_raw, ("rfin", "outp", "outp"))
