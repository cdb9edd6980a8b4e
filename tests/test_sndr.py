import numpy as np
import pytest

from meas import sndr

COUNT = 4096
CYCLES = 1967


def sine_codes(amplitude_lsb=487.0, harmonic_dbc=None, order=3):
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + 0.2
    values = 511.5 + amplitude_lsb * np.sin(phase)
    if harmonic_dbc is not None:
        values += amplitude_lsb * 10 ** (harmonic_dbc / 20) * np.sin(order * phase + 0.7)
    return np.clip(np.floor(values + 0.5), 0, 1023)


def test_quantised_sine_meets_the_quantisation_limit():
    figures = sndr.spectrum_figures(sine_codes(), CYCLES)
    ideal = 6.02 * 10 + 1.76 + 20 * np.log10(487.0 / 512.0)
    assert figures["sndr_db"] == pytest.approx(ideal, abs=0.5)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)
    assert figures["amplitude_lsb"] == pytest.approx(487.0, rel=1e-3)


def test_a_harmonic_sets_the_sfdr():
    figures = sndr.spectrum_figures(sine_codes(harmonic_dbc=-50), CYCLES)
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.3)
    assert figures["sndr_db"] < 50.5


def test_halving_the_amplitude_costs_six_db():
    full = sndr.spectrum_figures(sine_codes(487.0), CYCLES)["sndr_db"]
    half = sndr.spectrum_figures(sine_codes(243.5), CYCLES)["sndr_db"]
    assert full - half == pytest.approx(6.0, abs=0.7)


def test_clipping_ruins_the_sndr():
    assert sndr.spectrum_figures(sine_codes(600.0), CYCLES)["sndr_db"] < 40


def test_wrong_fundamental_fails():
    with pytest.raises(ValueError):
        sndr.spectrum_figures(sine_codes(), CYCLES + 2)
    with pytest.raises(ValueError):
        sndr.spectrum_figures(sine_codes(), 2048)


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("\n".join(["512"] * 10) + "\n")
    with pytest.raises(ValueError):
        sndr.read_codes(path, COUNT)
    path.write_text("512\n1024\n" + "\n".join(["3"] * (COUNT - 2)) + "\n")
    with pytest.raises(ValueError):
        sndr.read_codes(path, COUNT)
    path.write_text("512\nx\n")
    with pytest.raises(ValueError):
        sndr.read_codes(path, 2)
