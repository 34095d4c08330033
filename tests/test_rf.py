# ============================================================================
# test_rf.py    S11, gain, imbalance and band figures
# ============================================================================

import re

import numpy as np
import pytest

from hokdec import MeasurementError, rawfile, rf

# ---------------------------------------------------------------- hand values
# rc_match.sp at 1 GHz. Zin = 100 / (1 + j 0.6283) = 71.6957 - j 45.0477 ohm.
# The outputs are 4 / (1 + j 1.2566) and -2 / (1 + j 0.6283) times V(port).

S11_1GHZ = 0.2773044888673068 - 0.2675180265748531j
S11_1GHZ_DB = -8.283797959953707
GAIN_1GHZ_DB = 12.312394803983796
IMBALANCE_1GHZ_DB = 3.350926409210202
PHASE_ERROR_1GHZ_DEG = -19.346205110691358


@pytest.fixture(scope="module")
def ac(rc_match):
    return rawfile.read(rc_match / "rc_match.raw").plot_with("frequency", "pad", "outp", "outn")


@pytest.fixture(scope="module")
def spot(ac):
    return rf.nearest_index(ac["frequency"], 1e9)


def analytic_s11(frequency):
    impedance = 1 / (1 / 100 + 2j * np.pi * frequency * 1e-12)
    return (impedance - 50) / (impedance + 50)


# ---------------------------------------------------------------- input match

def test_s11_of_parallel_rc(ac, spot):
    s11 = rf.s11(ac["v(gen)"], ac["v(port)"])
    assert s11[spot] == pytest.approx(S11_1GHZ, rel=1e-9)
    assert rf.db20(s11)[spot] == pytest.approx(S11_1GHZ_DB, abs=1e-6)
    assert np.allclose(s11, analytic_s11(ac["frequency"].real), rtol=1e-9, atol=1e-12)


def test_s11_from_impedance_agrees(ac):
    frequency = ac["frequency"].real
    impedance = rf.input_impedance(ac["v(gen)"], ac["v(port)"])
    assert impedance[20] == pytest.approx(71.69568003248978 - 45.04772433683886j, rel=1e-9)
    through_network = rf.s11_from_impedance(frequency, impedance)
    assert np.allclose(through_network, rf.s11(ac["v(gen)"], ac["v(port)"]), rtol=1e-9, atol=1e-12)


def test_s11_gen_and_port_swapped_is_caught(ac):
    # Swapped vectors make every passive port read at or above 0 dB, so the
    # -8 dB limit can never pass.
    swapped = rf.db20(rf.s11(ac["v(port)"], ac["v(gen)"]))
    assert np.all(swapped > 0)
    assert not np.allclose(swapped, rf.db20(analytic_s11(ac["frequency"].real)), atol=1)


def test_s11_open_port_and_zero_generator():
    assert rf.s11(np.array([2.0]), np.array([2.0]))[0] == pytest.approx(1.0)
    assert rf.s11(np.array([2.0]), np.array([1.0]))[0] == pytest.approx(0.0)
    with pytest.raises(MeasurementError, match="V\\(gen\\) is zero"):
        rf.s11(np.array([1.0, 0.0]), np.array([0.5, 0.5]))


# ---------------------------------------------------------------- gain and balance

def test_gain_imbalance_and_phase_error(ac, spot):
    pad, outp, outn = ac["pad"], ac["outp"], ac["outn"]
    assert rf.gain_db(pad, outp, outn)[spot] == pytest.approx(GAIN_1GHZ_DB, abs=1e-6)
    assert rf.imbalance_db(outp, outn)[spot] == pytest.approx(IMBALANCE_1GHZ_DB, abs=1e-6)
    assert rf.phase_error_deg(outp, outn)[spot] == pytest.approx(PHASE_ERROR_1GHZ_DEG, abs=1e-6)


def test_outputs_swapped(ac, spot):
    pad, outp, outn = ac["pad"], ac["outp"], ac["outn"]
    assert np.allclose(rf.gain_db(pad, outn, outp), rf.gain_db(pad, outp, outn))
    assert rf.imbalance_db(outn, outp)[spot] == pytest.approx(-IMBALANCE_1GHZ_DB, abs=1e-6)
    assert rf.phase_error_deg(outn, outp)[spot] == pytest.approx(-PHASE_ERROR_1GHZ_DEG, abs=1e-6)


def test_gain_over_the_sweep(ac):
    omega = 2 * np.pi * ac["frequency"].real
    expected = 4 / (1 + 0.2e-9j * omega) + 2 / (1 + 0.1e-9j * omega)
    assert np.allclose(rf.gain_db(ac["pad"], ac["outp"], ac["outn"]), 20 * np.log10(np.abs(expected)), atol=1e-9)


def test_balanced_pair_reads_zero():
    outp = np.array([0.5 + 0.1j, 2.0j])
    assert np.allclose(rf.imbalance_db(outp, -outp), 0)
    assert np.allclose(rf.phase_error_deg(outp, -outp), 0)
    assert np.allclose(rf.gain_db(np.array([1.0, 1.0]), outp, -outp), 20 * np.log10(2 * np.abs(outp)))


@pytest.mark.parametrize("degrees, expected", [(179, -1), (-179, 1), (90, -90), (-90, 90), (0, 180)])
def test_phase_error_wraps_near_180(degrees, expected):
    outp = np.array([np.exp(1j * np.radians(degrees))])
    assert rf.phase_error_deg(outp, np.array([1.0]))[0] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("angle, expected", [(180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (0, 0)])
def test_wrap_degrees(angle, expected):
    assert rf.wrap_degrees(angle) == pytest.approx(expected)


def test_zero_pad_or_output_fails():
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError, match="V\\(pad\\) is zero at point 1"):
        rf.gain_db(np.array([1, 0, 1]), ones, -ones)
    with pytest.raises(MeasurementError, match="V\\(outn\\) is zero"):
        rf.imbalance_db(ones, np.array([1, 1, 0]))


def test_unequal_lengths_and_nan_fail():
    with pytest.raises(MeasurementError, match="differ in length"):
        rf.gain_db(np.ones(3), np.ones(3), np.ones(2))
    with pytest.raises(MeasurementError, match="not finite"):
        rf.s11(np.array([1.0, np.nan]), np.array([0.5, 0.5]))


# ---------------------------------------------------------------- band figures

FREQUENCY = np.array([0.05e9, 0.1e9, 0.5e9, 1e9, 2e9, 2.5e9, 3e9])
BAND = (0.1e9, 2.5e9)


@pytest.mark.parametrize("worst", [1, 5], ids=["first", "last"])
def test_band_min_and_max_take_either_edge(worst):
    # the points outside the band hold the most extreme values of all
    values = np.array([-50.0, 10, 12, 13, 12.5, 11, 80])
    values[worst] = 3.0
    assert rf.band_min(FREQUENCY, values, BAND) == 3.0
    values[worst] = 40.0
    assert rf.band_max(FREQUENCY, values, BAND) == 40.0


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("worst", [1, 5], ids=["first", "last"])
def test_band_max_gap_either_way(sign, worst):
    ideal = np.array([0.0, 14, 14, 14, 14, 14, 0])
    package = ideal + sign * np.array([9.0, 0.2, 0.1, 0.3, 0.4, 0.2, 9.0])
    package[worst] = ideal[worst] + sign * 1.7
    assert rf.band_max_gap(FREQUENCY, package, ideal, BAND) == pytest.approx(1.7)
    assert rf.band_max_gap(FREQUENCY, ideal, package, BAND) == pytest.approx(1.7)


@pytest.mark.parametrize("sign", [1, -1])
def test_band_max_abs_takes_either_sign(sign):
    values = np.array([5.0, 0.1, -0.2, 0.3, -0.1, 0.2, -5.0])
    values[3] = sign * 0.9
    assert rf.band_max_abs(FREQUENCY, values, BAND) == pytest.approx(0.9)


@pytest.mark.parametrize("worst", [1, 5], ids=["low edge", "high edge"])
@pytest.mark.parametrize("direction", ["min", "max"])
def test_grid_that_misses_the_worst_edge_fails(worst, direction):
    # The worst value sits exactly on the edge. Moved 1 % inside, the edge
    # point would give a figure that is short, so the grid is refused.
    values = np.array([0.0, 10, 12, 13, 12.5, 11, 0.0])
    values[worst] = 3.0 if direction == "min" else 40.0
    figure = rf.band_min if direction == "min" else rf.band_max
    assert figure(FREQUENCY, values, BAND) == values[worst]

    missed = FREQUENCY.copy()
    missed[worst] *= 1.01 if worst == 1 else 0.99
    with pytest.raises(MeasurementError, match=re.escape(f"band edge {FREQUENCY[worst]:g} Hz is no sweep point")):
        figure(missed, values, BAND)


def test_linear_sweep_of_the_band_holds_both_edges():
    # the ac bench's grid, as ngspice's lin sweep steps it
    sweep = np.linspace(0.1e9, 2.5e9, 97)
    assert rf.band_mask(sweep, BAND).all()
    assert sweep[rf.nearest_index(sweep, 1e9)] == pytest.approx(1e9, rel=1e-12)


def test_band_edges_are_closed():
    mask = rf.band_mask(FREQUENCY, BAND)
    assert mask.tolist() == [False, True, True, True, True, True, False]
    nudged = FREQUENCY * np.array([1, 1 + 1e-12, 1, 1, 1, 1 - 1e-12, 1])
    assert rf.band_mask(nudged, BAND).tolist() == mask.tolist()


@pytest.mark.parametrize("band, phrase", [
    ((0.01e9, 2.5e9), "does not cover"),
    ((0.1e9, 3.5e9),  "does not cover"),
    ((2.1e9, 2.4e9),  "no sweep point"),
    ((0.5e9, 2.4e9),  "band edge 2.4e.09 Hz is no sweep point"),
    ((2.5e9, 0.1e9),  "not a rising"),
    ((-1.0, 1e9),     "not a rising"),
])
def test_bad_band_fails(band, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        rf.band_min(FREQUENCY, np.zeros(7), band)


def test_bad_sweep_fails():
    with pytest.raises(MeasurementError, match="rise"):
        rf.band_mask(FREQUENCY[::-1], BAND)
    with pytest.raises(MeasurementError, match="at or below 0 Hz"):
        rf.band_mask(np.array([0.0, 1e9, 3e9]), BAND)


# ---------------------------------------------------------------- spot values

def test_nearest_index_within_one_percent():
    assert rf.nearest_index(FREQUENCY, 1e9) == 3
    assert rf.nearest_index(FREQUENCY, 1.0099e9) == 3
    assert rf.nearest_index(FREQUENCY, 2.02e9) == 4
    with pytest.raises(MeasurementError, match="within 1 %"):
        rf.nearest_index(FREQUENCY, 1.2e9)
