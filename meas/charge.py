"""Input-dependent sampling charge: residue of nulled top-plate voltages from a straight line, and the step at 0 V."""

import argparse
import os
import sys

import numpy as np

# Nominal LSB, 2 VREF eta / 1040 at eta = 0.97, for the dac_step_lsb print only
LSB_V = 2 * 1.0 * 0.97 / 1040
MID_CODE = 512

# Inputs closer to 0 V than this, and not on it, belong to the step group
STEP_WINDOW_V = 2 * LSB_V


def read_residuals(path):
    """Return input, code and residual columns of the deck's table."""
    with open(path) as handle:
        header = handle.readline().split()
    names = ("vin", "code", "vdiff")
    if not all(name in header for name in names):
        raise ValueError(f"{path}: header {header} lacks {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    columns = [data[:, header.index(name)] for name in names]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError(f"{path}: non-finite value")
    return columns


def split_groups(vin):
    """Boolean masks of the sweep and of the step group (just either side of 0 V)."""
    near = (np.abs(vin) < STEP_WINDOW_V) & (vin != 0)
    return ~near, near


def fit_residue(vin, code, vdiff):
    """Fit vdiff = a vin + b (code - 512) + c; return the fit and the largest residue in LSB."""
    if len(vin) < 5:
        raise ValueError(f"{len(vin)} points are too few for a three-term fit")
    if np.any(code != np.round(code)) or np.any((code < 0) | (code > 1023)):
        raise ValueError("codes must be integers from 0 to 1023")
    basis = np.column_stack([vin, code - MID_CODE, np.ones_like(vin)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("inputs and codes do not separate gain from DAC step")
    coefficients, *_ = np.linalg.lstsq(basis, vdiff, rcond=None)
    residue = vdiff - basis @ coefficients
    worst = int(np.argmax(np.abs(residue)))

    # The fitted DAC step is the LSB of this corner, so eta needs no assumption. A gross error
    # in the sampled charge bends the step too, and the residue then reads large, as it should.
    step = abs(coefficients[1])
    if not step > 0.01 * LSB_V:
        raise ValueError(f"fitted DAC step {step * 1e3:.4f} mV: the nulls do not follow the code")
    return {
        "gain": coefficients[0],
        "step_v": coefficients[1],
        "offset_v": coefficients[2],
        "residue_v": residue,
        "worst_vin": vin[worst],
        "residue_lsb": abs(residue[worst]) / step,
    }


def fit_step(vin, code, vdiff):
    """Fit vdiff = a vin + c + s sign(vin) / 2 to inputs just either side of 0 V at one code.

    s is the jump of the nulled top-plate voltage from 0 V- to 0 V+, in volts at the top plates.
    A positive s reads a positive input as larger, so it moves the codes above mid-scale up.
    """
    if np.any(vin == 0) or np.any(np.abs(vin) >= STEP_WINDOW_V):
        raise ValueError("the step group holds an input on 0 V or outside the window")
    if min(np.sum(vin < 0), np.sum(vin > 0)) < 2:
        raise ValueError("the step needs two inputs on each side of 0 V")
    if len(set(code.tolist())) != 1:
        raise ValueError("the inputs of the step group are not nulled at one code")
    basis = np.column_stack([vin, np.ones_like(vin), np.sign(vin) / 2])
    coefficients, *_ = np.linalg.lstsq(basis, vdiff, rcond=None)
    slope, level, step = coefficients
    if not 0.5 < slope < 1.5:
        raise ValueError(f"slope {slope:.4f} near 0 V: the nulls do not follow the input")
    return {"step_v": step, "slope": slope, "level_v": level,
            "residue_v": vdiff - basis @ coefficients}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="residual.txt", help="deck table, relative to SIGNOFF_DIR")
    args = parser.parse_args(argv)

    directory = os.environ.get("SIGNOFF_DIR", ".")
    vin, code, vdiff = read_residuals(os.path.join(directory, args.file))
    sweep, near = split_groups(vin)
    result = fit_residue(vin[sweep], code[sweep], vdiff[sweep])
    found = fit_step(vin[near], code[near], vdiff[near])
    lsb = abs(result["step_v"])

    for value, residue in zip(vin[sweep], result["residue_v"]):
        print(f"input {value:+.4f} V: residue {residue / lsb:+.3f} LSB")
    for value, residue in zip(vin[near], found["residue_v"]):
        print(f"input {value * 1e3:+.4f} mV: residue from the step fit {residue / lsb:+.4f} LSB")
    print(f"residue_lsb = {result['residue_lsb']:.4f}")
    print(f"dac_step_lsb = {result['step_v'] / LSB_V:.4f}")
    print(f"offset_mv = {result['offset_v'] * 1e3:.4f}")
    print(f"step_lsb = {abs(found['step_v']) / lsb:.4f}")
    print(f"step_signed_lsb = {found['step_v'] / lsb:.4f}")
    print(f"step_uv = {found['step_v'] * 1e6:.2f}")
    print(f"step_slope = {found['slope']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
