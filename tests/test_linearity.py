import numpy as np
import pytest

from meas import linearity

STEPS = 20


def quantise(inputs, edges):
    return np.searchsorted(edges, inputs, side="right")


def ramp(edges, steps=STEPS):
    inputs = np.arange(-2.0, 1026.0, 1.0 / steps)
    return inputs, quantise(inputs, edges)


def ideal_edges():
    return np.arange(1, 1024, dtype=float)


def test_ideal_converter_has_no_dnl_or_inl():
    dnl, inl = linearity.dnl_inl(*ramp(ideal_edges()))
    assert len(dnl) == 1022
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_one_wide_code_reads_its_width():
    edges = ideal_edges()
    edges[300:] += 0.5           # code 300 is 1.5 LSB wide
    dnl, inl = linearity.dnl_inl(*ramp(edges))
    assert dnl[299] == pytest.approx(0.5, abs=0.01)
    assert np.max(np.abs(np.delete(dnl, 299))) < 0.01
    # end-point INL: the extra half LSB is spread over the 1022 inner codes
    assert linearity.worst_magnitude(inl) == pytest.approx(0.5 * (1 - 300 / 1022), abs=0.02)


def test_missing_code_reads_minus_one():
    edges = ideal_edges()
    edges[511] = edges[510]      # code 511 never comes
    dnl, _ = linearity.dnl_inl(*ramp(edges))
    assert dnl[510] == pytest.approx(-1.0, abs=0.01)


def test_bow_shows_in_inl():
    edges = ideal_edges() + 2.0 * np.sin(np.pi * np.arange(1, 1024) / 1024)
    _, inl = linearity.dnl_inl(*ramp(edges))
    assert linearity.worst_magnitude(inl) == pytest.approx(2.0, abs=0.1)


def test_worst_magnitude_in_both_orders():
    assert linearity.worst_magnitude([0.1, -0.3]) == pytest.approx(0.3)
    assert linearity.worst_magnitude([-0.3, 0.1]) == pytest.approx(0.3)


def test_uneven_ramp_fails():
    inputs, codes = ramp(ideal_edges())
    inputs = inputs.copy()
    inputs[100] += 0.01
    with pytest.raises(ValueError):
        linearity.dnl_inl(inputs, codes)


def test_ramp_that_misses_an_end_fails():
    inputs, codes = ramp(ideal_edges())
    with pytest.raises(ValueError):
        linearity.dnl_inl(inputs[:-200], codes[:-200])


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0.1 5\n0.2 five\n0.3 7\n")
    with pytest.raises(ValueError):
        linearity.read_ramp(path)
    path.write_text("")
    with pytest.raises(ValueError):
        linearity.read_ramp(path)
