import numpy as np
import pytest

from meas import charge
from postrun import run_post

LSB = charge.LSB_V
NOMINAL = np.array([-0.9, -0.7, -0.5, -0.3, -0.1, 0.0, 0.1, 0.3, 0.5, 0.7, 0.9])
OFFSETS = {0.1: 0.4, 0.3: -0.4, 0.5: -0.4, 0.7: 0.4, 0.9: 0.0}


def sweep():
    code = np.round(512 - NOMINAL / LSB)
    delta = np.array([np.sign(v) * OFFSETS.get(round(abs(v), 1), 0.0) for v in NOMINAL])
    vin = (512 - code + delta) * LSB
    return vin, code


def nulled(vin, code, gain=0.998, step=1.01 * LSB, offset=0.2e-3):
    return gain * vin + step * (code - 512) + offset


# The deck's inputs just either side of 0 V, all nulled at the track code
NEAR = np.array([-0.75, -0.25, 0.25, 0.75]) * LSB


def near_zero(jump=0.0, **line):
    code = np.full(len(NEAR), 512.0)
    return NEAR, code, nulled(NEAR, code, **line) + jump * np.sign(NEAR) / 2


def write_table(directory, vin, code, vdiff, near=None):
    """The deck's table: the sweep, then the step group (by default on the same line, no step)."""
    near_vin, near_code, near_vdiff = near if near is not None else near_zero()
    vin, code, vdiff = (np.concatenate(pair) for pair in
                        ((vin, near_vin), (code, near_code), (vdiff, near_vdiff)))
    path = directory / "residual.txt"
    rows = np.column_stack([np.arange(len(vin)), vin, code, vdiff])
    np.savetxt(path, rows, header="number vin code vdiff", comments="")
    return path


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_straight_line_has_no_residue():
    vin, code = sweep()
    result = charge.fit_residue(vin, code, nulled(vin, code))
    assert result["residue_lsb"] < 1e-9
    assert result["gain"] == pytest.approx(0.998)
    assert result["step_v"] == pytest.approx(1.01 * LSB)
    assert result["offset_v"] == pytest.approx(0.2e-3)


def test_midscale_step_is_seen():
    # A sign-dependent charge of 1 LSB must not vanish into the gain or the DAC step
    vin, code = sweep()
    vdiff = nulled(vin, code) + 0.5 * LSB * np.sign(vin)
    assert 0.3 < charge.fit_residue(vin, code, vdiff)["residue_lsb"] < 0.6


def test_single_outlier_either_end():
    vin, code = sweep()
    for index, size in ((0, 0.8), (-1, 0.3)):
        vdiff = nulled(vin, code)
        vdiff[index] += size * LSB
        result = charge.fit_residue(vin, code, vdiff)
        assert result["worst_vin"] == pytest.approx(vin[index])
        assert 0.5 * size < result["residue_lsb"] < size


def test_residue_is_counted_in_the_fitted_step():
    # The same 0.45 mV of residue is more LSB at a corner whose step is small
    vin, code = sweep()
    residues = {}
    for step in (0.9 * LSB, 1.1 * LSB):
        vdiff = nulled(vin, code, step=step)
        vdiff[4] += 0.45e-3
        result = charge.fit_residue(vin, code, vdiff)
        assert result["worst_vin"] == pytest.approx(vin[4])
        residues[step] = result["residue_lsb"]
    assert residues[0.9 * LSB] / residues[1.1 * LSB] == pytest.approx(1.1 / 0.9, rel=0.02)


def test_flat_nulls_fail():
    vin, code = sweep()
    with pytest.raises(ValueError):
        charge.fit_residue(vin, code, nulled(vin, code, step=0.001 * LSB))


def test_bent_step_reads_a_large_residue():
    # A charge error as large as the planted enable fault halves the fitted step
    vin, code = sweep()
    vdiff = nulled(vin, code, step=0.45 * LSB) + 2 * LSB * np.sign(vin) * np.abs(vin) ** 0.5
    assert charge.fit_residue(vin, code, vdiff)["residue_lsb"] > 0.25


def test_post_prints_figures(tmp_path):
    vin, code = sweep()
    vdiff = nulled(vin, code)
    vdiff[3] -= 0.4 * LSB
    write_table(tmp_path, vin, code, vdiff)
    result = run_post("meas.charge", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert 0.2 < float(figures["residue_lsb"]) < 0.4
    assert float(figures["offset_mv"]) == pytest.approx(0.2, abs=0.1)


def test_post_prints_dac_step(tmp_path):
    vin, code = sweep()
    write_table(tmp_path, vin, code, nulled(vin, code, step=0.97 * LSB))
    result = run_post("meas.charge", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["dac_step_lsb"]) == pytest.approx(0.97, abs=1e-3)


def test_missing_file_fails(tmp_path):
    result = run_post("meas.charge", tmp_path)
    assert result.returncode != 0
    assert "residue_lsb" not in result.stdout


def test_garbled_table_fails(tmp_path):
    vin, code = sweep()
    vdiff = nulled(vin, code)
    vdiff[2] = np.nan
    write_table(tmp_path, vin, code, vdiff)
    assert run_post("meas.charge", tmp_path).returncode != 0
    (tmp_path / "residual.txt").write_text("number vin vdiff\n0 0.1 0.0\n")
    assert run_post("meas.charge", tmp_path).returncode != 0


def test_collinear_codes_fail():
    # Inputs exactly on code centres cannot separate gain from DAC step
    code = np.round(512 - NOMINAL / LSB)
    vin = (512 - code) * LSB
    with pytest.raises(ValueError):
        charge.fit_residue(vin, code, nulled(vin, code))


@pytest.mark.parametrize("size", [1.0, -1.0, 0.2, -0.2])
def test_known_step_is_recovered(size):
    # A gain and an offset of their own, and a step of both signs, read within 10 percent
    vin, code, vdiff = near_zero(size * LSB, gain=0.93, offset=-0.35e-3)
    found = charge.fit_step(vin, code, vdiff)
    assert found["step_v"] == pytest.approx(size * LSB, rel=0.1)
    assert found["slope"] == pytest.approx(0.93, rel=1e-6)


def test_step_is_not_soaked_up_by_the_gain():
    # The three-term fit read a 1 LSB step as 0.42 to 0.47 LSB
    vin, code, vdiff = near_zero(1.0 * LSB)
    assert charge.fit_step(vin, code, vdiff)["step_v"] / LSB > 0.99


def test_a_heavy_bit9_is_no_step(tmp_path):
    # Bit 9 is set in D for every input at or below 0 V of the sweep, so a weight error there
    # looks like a step to a sign term over the sweep. The step group shares one code.
    vin, code = sweep()
    vdiff = nulled(vin, code) - 0.3 * LSB * (code >= 512)
    near_vin, near_code, near_vdiff = near_zero()
    near_vdiff = near_vdiff - 0.3 * LSB
    write_table(tmp_path, vin, code, vdiff, (near_vin, near_code, near_vdiff))
    result = run_post("meas.charge", tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures_of(result)["step_lsb"]) < 1e-6


def test_post_prints_the_step_with_its_sign(tmp_path):
    vin, code = sweep()
    for size in (0.2, -0.2):
        write_table(tmp_path, vin, code, nulled(vin, code, step=0.95 * LSB),
                    near_zero(size * 0.95 * LSB, step=0.95 * LSB))
        result = run_post("meas.charge", tmp_path)
        assert result.returncode == 0, result.stderr
        figures = figures_of(result)
        assert float(figures["step_lsb"]) == pytest.approx(0.2, rel=0.02)
        assert float(figures["step_signed_lsb"]) == pytest.approx(size, rel=0.02)
        assert float(figures["residue_lsb"]) < 1e-3


def test_step_group_needs_both_sides_and_one_code():
    vin, code, vdiff = near_zero()
    with pytest.raises(ValueError):
        charge.fit_step(vin[1:], code[1:], vdiff[1:])
    code[0] = 511
    with pytest.raises(ValueError):
        charge.fit_step(vin, code, vdiff)
    with pytest.raises(ValueError):
        charge.fit_step(np.append(vin, 0.0), np.full(5, 512.0), np.append(vdiff, 0.0))


def test_step_group_against_its_input_fails():
    vin, code, vdiff = near_zero()
    with pytest.raises(ValueError):
        charge.fit_step(vin, code, -vdiff)


def test_table_without_the_step_group_fails(tmp_path):
    vin, code = sweep()
    path = tmp_path / "residual.txt"
    rows = np.column_stack([np.arange(len(vin)), vin, code, nulled(vin, code)])
    np.savetxt(path, rows, header="number vin code vdiff", comments="")
    result = run_post("meas.charge", tmp_path)
    assert result.returncode != 0
    assert "step_lsb" not in result.stdout
