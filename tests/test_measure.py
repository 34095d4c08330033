# ============================================================================
# test_measure.py    Command line of the benches' post steps
# ============================================================================

import re

import numpy as np
import pytest

from conftest import parse_figures, run_deck, run_measure, write_raw

AC_FIGURES = [
    "gain_min_db", "gain_max_db", "gain_1ghz_db", "s11_max_db", "package_delta_max_db",
    "gain_ideal_min_db", "s11_ideal_max_db", "imbalance_max_db", "phase_error_max_deg",
]
FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?(e[+-]\d+)?$")


def printed(value):
    """Tolerance of a figure printed with 6 significant digits."""
    return pytest.approx(value, rel=1e-5, abs=1e-6)


def assert_failed(result, *phrases):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert len(result.stderr.strip().splitlines()) == 1
    for phrase in phrases:
        assert phrase in result.stderr


# ---------------------------------------------------------------- ac on ngspice data
# Response of one copy of ac_two_copies.sp, written out by hand.

def copy_response(frequency, amplitude, cin, taup, taun, kref=0.0):
    omega = 2j * np.pi * frequency
    load = 1 / (1 / 100 + omega * cin)
    impedance = 1 / (omega * 1e-9) + load
    gen = amplitude * np.ones_like(omega)
    port = gen * impedance / (impedance + 50)
    pad = port * load / impedance
    return {
        "gen": gen, "port": port, "pad": pad,
        "outp": 4 * pad / (1 + omega * taup), "outn": -2 * pad / (1 + omega * taun),
        "vss": kref * pad,
    }


def expected_ac(frequency, band=(0.1e9, 2.5e9)):
    package = copy_response(frequency, 2, 1.5e-12, 0.3e-9, 0.1e-9, kref=0.25)
    ideal = copy_response(frequency, 1, 1e-12, 0.2e-9, 0.1e-9)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))

    def gain(copy):
        return 20 * np.log10(np.abs((copy["outp"] - copy["outn"]) / copy["pad"]))[inside]

    def s11(copy):
        impedance = 50 * copy["port"] / (copy["gen"] - copy["port"])
        return 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))[inside]

    ratio = ((package["outp"] - package["vss"]) / (package["outn"] - package["vss"]))[inside]
    spot = np.argmin(np.abs(frequency - 1e9))
    return {
        "gain_min_db": gain(package).min(),
        "gain_max_db": gain(package).max(),
        "gain_1ghz_db": 20 * np.log10(np.abs((package["outp"] - package["outn"]) / package["pad"]))[spot],
        "s11_max_db": s11(package).max(),
        "package_delta_max_db": np.abs(gain(package) - gain(ideal)).max(),
        "gain_ideal_min_db": gain(ideal).min(),
        "s11_ideal_max_db": s11(ideal).max(),
        "imbalance_max_db": np.abs(20 * np.log10(np.abs(ratio))).max(),
        "phase_error_max_deg": np.abs(np.angle(-ratio, deg=True)).max(),
    }


def sweep_of(path):
    from hokdec import rawfile
    return rawfile.read(path).plot_with("frequency")["frequency"].real


@pytest.fixture(scope="module")
def band_grid(tmp_path_factory):
    directory = run_deck("ac_band_grid.sp", tmp_path_factory.mktemp("band_grid"), ["ac_band_grid.raw"])
    return directory / "ac_band_grid.raw"


def test_ac_prints_every_figure_in_order(band_grid):
    result = run_measure("ac", band_grid)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == AC_FIGURES
    for line in lines:
        assert FIGURE_LINE.match(line), line
        digits = re.sub(r"e.*$", "", line.split(" = ")[1]).lstrip("-").replace(".", "").lstrip("0")
        assert len(digits) <= 6, line


@pytest.mark.parametrize("band", [None, (0.2e9, 1.5e9)])
def test_ac_figures_match_hand_values(band_grid, band):
    arguments = ["ac", band_grid] + (["--band", *band] if band else [])
    result = run_measure(*arguments)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    expected = expected_ac(sweep_of(band_grid), band or (0.1e9, 2.5e9))
    for name in AC_FIGURES:
        assert figures[name] == pytest.approx(expected[name], rel=2e-5, abs=1e-5), name


def test_ac_hand_values_are_not_degenerate(band_grid):
    # the package copy sits below the ideal one and both are mismatched
    expected = expected_ac(sweep_of(band_grid))
    assert 1 < expected["package_delta_max_db"] < 3
    assert expected["gain_min_db"] < expected["gain_ideal_min_db"]
    assert expected["s11_max_db"] > expected["s11_ideal_max_db"]
    assert expected["imbalance_max_db"] > 3
    assert expected["phase_error_max_deg"] > 10

    # the reference node moves the balance
    package = copy_response(sweep_of(band_grid), 2, 1.5e-12, 0.3e-9, 0.1e-9)
    grounded = np.abs(20 * np.log10(np.abs(package["outp"] / package["outn"]))).max()
    assert abs(grounded - expected["imbalance_max_db"]) > 1


# ---------------------------------------------------------------- ac on shaped data
# Band 0.1 to 2.5 GHz. The points outside the band hold the most extreme
# values of all, and each worst case is placed at the first or the last
# band point.

FREQUENCY = np.array([0.05e9, 0.1e9, 0.5e9, 1e9, 2e9, 2.5e9, 3e9])


def copy_vectors(gain_db, imbalance_db, phase_error_deg, s11):
    ratio = 10 ** (imbalance_db / 20) * np.exp(1j * np.radians(180 + phase_error_deg))
    outn = 10 ** (gain_db / 20) / (ratio - 1)
    return {
        "gen": np.full(FREQUENCY.size, 2.0 + 0j),
        "port": (1 + s11) + 0j,
        "pad": np.full(FREQUENCY.size, 0.5 + 0j),
        "outp": 0.5 * ratio * outn,
        "outn": 0.5 * outn,
    }


def shaped_file(path, worst, sign):
    edge = np.zeros(FREQUENCY.size)
    edge[worst] = 1
    outside = np.array([1.0, 0, 0, 0, 0, 0, 1])

    ideal_gain = np.full(FREQUENCY.size, 14.0)
    package_gain = ideal_gain + sign * (0.3 + 1.2 * edge + 5 * outside)
    imbalance = sign * (0.2 + 0.6 * edge + 4 * outside)
    phase_error = -sign * (2 + 8 * edge + 30 * outside)
    s11 = -0.2 - 0.2 * edge - 0.5 * outside
    ideal_s11 = -0.1 - 0.2 * edge - 0.6 * outside

    vectors = {"frequency": FREQUENCY + 0j}
    for copy, values in (
        ("pkg", copy_vectors(package_gain, imbalance, phase_error, s11)),
        ("ideal", copy_vectors(ideal_gain, 0 * imbalance, 0 * phase_error, ideal_s11)),
    ):
        for node, vector in values.items():
            vectors[f"{copy}_{node}"] = vector
    vectors["pkg_vss"] = np.zeros(FREQUENCY.size, dtype=complex)
    return write_raw(path, vectors)


@pytest.mark.parametrize("sign", [1, -1], ids=["pkg above", "pkg below"])
@pytest.mark.parametrize("worst", [1, 5], ids=["first", "last"])
def test_ac_worst_case_at_either_edge(tmp_path, worst, sign):
    result = run_measure("ac", shaped_file(tmp_path / "shaped.raw", worst, sign))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)

    assert figures["package_delta_max_db"] == printed(1.5)
    assert figures["imbalance_max_db"] == printed(0.8)
    assert figures["phase_error_max_deg"] == printed(10)
    assert figures["s11_max_db"] == printed(20 * np.log10(0.4))
    assert figures["s11_ideal_max_db"] == printed(20 * np.log10(0.3))
    assert figures["gain_ideal_min_db"] == printed(14)
    if sign > 0:
        assert figures["gain_min_db"] == printed(14.3)
        assert figures["gain_max_db"] == printed(15.5)
    else:
        assert figures["gain_min_db"] == printed(12.5)
        assert figures["gain_max_db"] == printed(13.7)


def test_ac_decade_grid_without_the_top_edge_fails(two_copies):
    # 20 points a decade from 10 MHz hold 100 MHz but not 2.5 GHz
    assert_failed(run_measure("ac", two_copies), "band edge 2.5e+09 Hz is no sweep point")


@pytest.mark.parametrize("worst", [1, 5], ids=["first", "last"])
def test_ac_grid_past_the_worst_edge_fails(tmp_path, worst):
    # The worst point moves just inside the band, so a reader that took the
    # points within the band would report it a little short.
    path = shaped_file(tmp_path / "shaped.raw", worst, 1)
    edge = FREQUENCY[worst]
    moved = edge * (1.02 if worst == 1 else 0.98)
    text = path.read_text().replace(f"{edge:.15e},0", f"{moved:.15e},0")
    assert text != path.read_text()
    path.write_text(text)
    assert_failed(run_measure("ac", path), f"band edge {edge:g} Hz is no sweep point")


def test_ac_band_outside_sweep_fails(two_copies):
    assert_failed(run_measure("ac", two_copies, "--band", 0.1e9, 20e9), "does not cover")
    assert_failed(run_measure("ac", two_copies, "--band", 1.01e9, 1.02e9), "no sweep point")


def test_ac_without_1ghz_point_fails(tmp_path):
    path = shaped_file(tmp_path / "shaped.raw", 1, 1)
    text = path.read_text().replace("1.000000000000000e+09,0", "1.100000000000000e+09,0")
    path.write_text(text)
    assert_failed(run_measure("ac", path), "within 1 % of 1e+09 Hz")


# ---------------------------------------------------------------- point
# rc_match.sp at 1 GHz: 12.3124 dB, +3.3509 dB and -19.3462 deg.

def test_point_figures(rc_match):
    result = run_measure("point", rc_match / "rc_match.raw", "--freq", 1e9)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "gain_db = 12.3124",
        "imbalance_db = 3.35093",
        "phase_error_deg = -19.3462",
    ]


def test_point_takes_nearest_within_one_percent(rc_match):
    result = run_measure("point", rc_match / "rc_match.raw", "--freq", 1.009e9)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["gain_db"] == pytest.approx(12.3124, abs=1e-4)
    assert_failed(run_measure("point", rc_match / "rc_match.raw", "--freq", 1.03e9), "within 1 %")


@pytest.mark.parametrize("min_gain, max_imbalance, passed", [
    (12.3, 3.36, 1),
    (12.32, 3.36, 0),
    (12.3, 3.34, 0),
    (12.32, 3.34, 0),
])
def test_point_pass_flag(rc_match, min_gain, max_imbalance, passed):
    result = run_measure("point", rc_match / "rc_match.raw", "--freq", 1e9,
                         "--min-gain", min_gain, "--max-imbalance", max_imbalance)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == f"passed = {passed}"


@pytest.mark.parametrize("max_imbalance, passed", [(3.36, 1), (3.34, 0)])
def test_point_outputs_swapped(rc_match, tmp_path, max_imbalance, passed):
    # imbalance is judged by magnitude, in either sign
    from hokdec import rawfile
    plot = rawfile.read(rc_match / "rc_match.raw").plot_with("frequency", "pad")
    path = write_raw(tmp_path / "swapped.raw", {
        "frequency": plot["frequency"], "pad": plot["pad"], "outp": plot["outn"], "outn": plot["outp"],
        "vss": 0 * plot["pad"],
    })
    result = run_measure("point", path, "--freq", 1e9, "--min-gain", 12.3, "--max-imbalance", max_imbalance)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "gain_db = 12.3124",
        "imbalance_db = -3.35093",
        "phase_error_deg = 19.3462",
        f"passed = {passed}",
    ]


def test_point_balance_against_the_reference(rc_match, tmp_path):
    # A reference at a quarter of V(pad) moves the balance by a known amount
    # and leaves the gain, which is taken across the outputs, as it was.
    from hokdec import rawfile
    plot = rawfile.read(rc_match / "rc_match.raw").plot_with("frequency", "pad", "outp", "outn")
    index = int(np.argmin(np.abs(plot["frequency"].real - 1e9)))
    vss = 0.25 * plot["pad"]
    path = write_raw(tmp_path / "offset.raw", {
        "frequency": plot["frequency"], "pad": plot["pad"], "outp": plot["outp"], "outn": plot["outn"], "vss": vss,
    })
    outp, outn = plot["outp"][index] - vss[index], plot["outn"][index] - vss[index]
    result = run_measure("point", path, "--freq", 1e9)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["gain_db"] == printed(12.3124)
    assert figures["imbalance_db"] == printed(20 * np.log10(abs(outp / outn)))
    assert figures["phase_error_deg"] == printed(np.angle(-outp / outn, deg=True))
    assert abs(figures["imbalance_db"] - 3.35093) > 1


def test_point_needs_both_limits(rc_match):
    assert_failed(run_measure("point", rc_match / "rc_match.raw", "--freq", 1e9, "--min-gain", 10), "together")


# ---------------------------------------------------------------- broken input

def test_missing_file_fails(tmp_path):
    assert_failed(run_measure("ac", tmp_path / "absent.raw"), "absent.raw", "no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    assert_failed(run_measure("point", path, "--freq", 1e9), "empty.raw", "empty")


@pytest.mark.parametrize("at_line_end, phrase", [(True, "points"), (False, "ends inside a line")])
def test_truncated_file_fails(two_copies, tmp_path, at_line_end, phrase):
    text = two_copies.read_text()
    cut = len(text) * 2 // 3
    if at_line_end:
        cut = text.rindex("\n", 0, cut) + 1
    else:
        text = text.rstrip()
        cut = len(text) - 3
    path = tmp_path / "truncated.raw"
    path.write_text(text[:cut])
    assert_failed(run_measure("ac", path), "truncated.raw", phrase)


def test_bad_number_fails(two_copies, tmp_path):
    text = two_copies.read_text()
    value = re.findall(r"-?\d\.\d+e[+-]\d\d,-?\d\.\d+e[+-]\d\d", text)[40]
    path = tmp_path / "bad.raw"
    path.write_text(text.replace(value, value.replace("e", "q", 1), 1))
    assert_failed(run_measure("ac", path), "bad.raw", "not a complex value")


def test_nan_fails(two_copies, tmp_path):
    text = two_copies.read_text()
    value = re.findall(r"-?\d\.\d+e[+-]\d\d,-?\d\.\d+e[+-]\d\d", text)[40]
    path = tmp_path / "nan.raw"
    path.write_text(text.replace(value, "nan,nan", 1))
    assert_failed(run_measure("ac", path), "nan.raw", "not finite")


@pytest.mark.parametrize("vector", ["pkg_outn", "pkg_vss", "ideal_gen", "frequency"])
def test_missing_vector_fails(two_copies, tmp_path, vector):
    from hokdec import rawfile
    plot = rawfile.read(two_copies).plots[0]
    kept = {name: plot[name] for name in plot.names if name not in (vector, f"v({vector})")}
    path = write_raw(tmp_path / "short.raw", kept)
    assert_failed(run_measure("ac", path), "short.raw", vector)


def test_bad_arguments_fail(two_copies):
    assert_failed(run_measure("ac"), "required")
    assert_failed(run_measure("noise", two_copies), "invalid choice")
    assert_failed(run_measure("ac", two_copies, "--band", "low", "2.5e9"), "invalid float")


# ---------------------------------------------------------------- power

def test_window_mean_of_a_ramp_on_uneven_steps():
    from hokdec.measure import window_mean
    time = np.array([0.0, 1e-6, 1.5e-6, 4e-6, 10e-6])
    values = 2e5 * time
    # the mean of a ramp over 2 to 6 us is its value at 4 us
    assert window_mean(time, values, (2e-6, 6e-6)) == pytest.approx(0.8)
    assert window_mean(time, -values, (2e-6, 6e-6)) == pytest.approx(-0.8)


@pytest.mark.parametrize("window, phrase", [
    ((2e-6, 12e-6), "does not cover"),
    ((5e-6, 5e-6), "empty"),
])
def test_window_mean_outside_the_run_fails(window, phrase):
    from hokdec import MeasurementError
    from hokdec.measure import window_mean
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasurementError, match=phrase):
        window_mean(time, np.ones(11), window)
    with pytest.raises(MeasurementError, match="differ in length"):
        window_mean(time, np.ones(10), (1e-6, 2e-6))
    with pytest.raises(MeasurementError, match="not finite"):
        window_mean(time, np.full(11, np.nan), (1e-6, 2e-6))


def power_file(path, drop=None):
    time = np.linspace(0, 20e-6, 201)
    enabled = time < 15e-6
    vectors = {
        "time": time,
        "vdd_v": np.full(time.size, 1.2),
        "vddq_v": np.full(time.size, 1.1),
        "vdd_a": np.where(enabled, 8e-3, 0.5e-6),
        "vddq_a": np.where(enabled, 10e-3, 0.25e-6),
        "decap_vdd_a": np.where(enabled, 5e-3, 0.0),
        "decap_vss_a": np.where(enabled, 3e-3, 0.0),
    }
    vectors.pop(drop, None)
    return write_raw(path, vectors, plotname="Transient Analysis")


def test_power_figures(tmp_path):
    from hokdec.measure import measure_power
    figures = dict(measure_power(power_file(tmp_path / "power.raw"), (8e-6, 12e-6), (18e-6, 20e-6),
                                 ["decap_vdd", "decap_vss"]))
    assert figures["vdd_mw"] == pytest.approx(9.6)
    assert figures["vddq_mw"] == pytest.approx(11.0)
    assert figures["total_mw"] == pytest.approx(20.6)
    assert figures["decap_vdd_ma"] == pytest.approx(5.0)
    assert figures["decap_vss_ma"] == pytest.approx(3.0)
    assert figures["disabled_ua"] == pytest.approx(0.75)


@pytest.mark.parametrize("vector", ["vddq_a", "decap_vss_a"])
def test_power_without_a_vector_fails(tmp_path, vector):
    from hokdec import MeasurementError
    from hokdec.measure import measure_power
    with pytest.raises(MeasurementError, match=vector):
        measure_power(power_file(tmp_path / "power.raw", drop=vector), (8e-6, 12e-6), (18e-6, 20e-6),
                      ["decap_vdd", "decap_vss"])


# ---------------------------------------------------------------- operating points

def op_file(path, drop=None):
    from hokdec.measure import OP_QUANTITIES
    # one nmos unit, and a pmos of four units each at half the current
    each = {"ids": 2e-3, "gm": 20e-3, "gds": 1e-3, "vgs": 0.5, "vds": 0.6, "vth": 0.36, "vdss": 0.19,
            "cgg": 90e-15, "cgs": 80e-15, "cgd": 1e-15, "cgsol": 44e-15, "cgdol": 42e-15}
    vectors, groups = {"x_v": [0.53]}, [("m1", {}), ("mp1", {})]
    for quantity, _, _, kind in OP_QUANTITIES:
        # ngspice writes a current output as i(@n...[ids])
        written = f"i(@n.xm1.nsg13_lv_nmos[{quantity}])" if quantity == "ids" else f"@n.xm1.nsg13_lv_nmos[{quantity}]"
        vectors[written] = [each[quantity]]
        groups[0][1][quantity] = [f"@n.xm1.nsg13_lv_nmos[{quantity}]"]
        groups[1][1][quantity] = []
        for unit in range(4):
            name = f"@n.x{unit}.nsg13_lv_pmos[{quantity}]"
            vectors[name] = [-(0.5 if kind == "sum" else 1) * each[quantity]]
            groups[1][1][quantity].append(name)
    vectors.pop(drop, None)
    path = write_raw(path, {name: np.array(values) for name, values in vectors.items()}, plotname="Operating Point")
    return path, groups


def test_op_sums_currents_and_averages_voltages(tmp_path):
    from hokdec.measure import measure_op
    path, groups = op_file(tmp_path / "op.raw")
    figures = dict(measure_op(path, groups, ["x_v"]))
    assert figures["x_v"] == pytest.approx(0.53)
    assert figures["m1_units"] == 1 and figures["mp1_units"] == 4
    assert figures["m1_id_ma"] == pytest.approx(2.0)
    assert figures["m1_vgs"] == pytest.approx(0.5)
    assert figures["m1_cgg_ff"] == pytest.approx(90)
    # four half units carry twice the current, with negative signs
    assert figures["mp1_id_ma"] == pytest.approx(4.0)
    assert figures["mp1_gm_ms"] == pytest.approx(40.0)
    assert figures["mp1_vgs"] == pytest.approx(0.5)
    assert figures["mp1_vdsat"] == pytest.approx(0.19)
    assert figures["mp1_cgdol_ff"] == pytest.approx(84)


def test_op_without_a_vector_fails(tmp_path):
    from hokdec import MeasurementError
    from hokdec.measure import measure_op
    path, groups = op_file(tmp_path / "op.raw", drop="@n.x2.nsg13_lv_pmos[vth]")
    with pytest.raises(MeasurementError, match=re.escape("@n.x2.nsg13_lv_pmos[vth]")):
        measure_op(path, groups, ["x_v"])
    path, groups = op_file(tmp_path / "op.raw")
    groups[1][1]["gm"].pop()
    with pytest.raises(MeasurementError, match="same units"):
        measure_op(path, groups, ["x_v"])
