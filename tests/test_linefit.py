import numpy as np
import pytest

from meas.linefit import best_line, worst


def test_exact_line():
    inputs = np.linspace(-0.8, 0.8, 8)
    codes = 535.0 * inputs + 511.5
    gain, offset, residues = best_line(inputs, codes)
    assert gain == pytest.approx(535.0)
    assert offset == pytest.approx(511.5)
    assert np.max(np.abs(residues)) < 1e-9


def test_one_bent_point_shows_with_its_sign():
    inputs = np.linspace(-0.8, 0.8, 8)
    codes = 535.0 * inputs + 511.5
    codes[3] += 2.0
    _, _, residues = best_line(inputs, codes)
    assert worst(residues) == pytest.approx(2.0 * 7 / 8, rel=0.05)
    codes[3] -= 4.0
    _, _, residues = best_line(inputs, codes)
    assert worst(residues) == pytest.approx(-2.0 * 7 / 8, rel=0.05)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -1.5, 1.0]) == -1.5
    assert worst([1.0, -1.5, 0.5]) == -1.5
    assert worst([-0.2, 0.7]) == 0.7
    assert worst([0.7, -0.2]) == 0.7


@pytest.mark.parametrize("inputs, codes", [([0.1, 0.2], [1, 2]), ([0.1, 0.1, 0.1], [1, 2, 3]),
                                           ([0.1, 0.2, float("nan")], [1, 2, 3]),
                                           ([0.1, 0.2, 0.3], [1, 2])])
def test_bad_input_fails(inputs, codes):
    with pytest.raises(ValueError):
        best_line(inputs, codes)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])
