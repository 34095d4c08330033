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
