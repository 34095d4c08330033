# ============================================================================
# test_trim.py    Search of the IIP2 trim code
# ============================================================================

import numpy as np
import pytest

from hokdec import MeasurementError, trim


def line(zero, direction=1 + 0.5j, offset=0.0):
    """Residue on a straight line through ZERO, OFFSET away from the origin at its closest."""
    normal = 1j * direction / abs(direction)
    return lambda code: direction * (code - zero) + offset * normal


@pytest.mark.parametrize("zero, expected", [(5.3, 5), (5.7, 6), (11.2, 11), (8.0, 8), (0.4, 0), (14.6, 15)])
def test_search_finds_the_zero_of_a_line(zero, expected):
    code, found = trim.search(line(zero))
    assert code == expected
    assert len(found) <= 5


@pytest.mark.parametrize("zero, expected", [(-3.0, 0), (21.0, 15)])
def test_search_stops_at_the_ends(zero, expected):
    code, found = trim.search(line(zero))
    assert code == expected
    assert all(0 <= c <= 15 for c in found)


def test_search_takes_the_closest_approach_of_a_line_that_misses_zero():
    code, found = trim.search(line(6.2, offset=0.3))
    assert code == 6
    assert min(abs(value) for value in found.values()) == pytest.approx(abs(line(6.2, offset=0.3)(6)))


def test_search_on_a_bent_line_takes_the_best_code_tried():
    # The line bends, so the guess from codes 8 and 12 lands one step off.
    def bent(code):
        return (code - 4.0) * (1 + 0.04 * (code - 8) ** 2)

    code, found = trim.search(bent)
    residues = {c: abs(bent(c)) for c in found}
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
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines and ".param vddq=1.08" in lines
    assert lines[-1] == ".param trim=8"


@pytest.mark.parametrize("dropped, name", [(".temp -40\n", "temp"), (".param vddq=1.08\n", "vddq")])
def test_header_without_a_condition_fails(dropped, name):
    with pytest.raises(MeasurementError, match=name):
        trim.header_at(HEADER.replace(dropped, ""), 8, 27.0, 1.2)


def test_header_with_a_condition_twice_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        trim.header_at(HEADER + ".param vdd=1.2\n", 8, 27.0, 1.2)
