"""Input-dependent sampling charge: residue of nulled top-plate voltages from a straight line."""

import argparse
import os
import sys

import numpy as np

# Nominal LSB, 2 VREF eta / 1040 at eta = 0.97, for the dac_step_lsb print only
LSB_V = 2 * 1.0 * 0.97 / 1040
MID_CODE = 512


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="residual.txt", help="deck table, relative to SIGNOFF_DIR")
    args = parser.parse_args(argv)

    directory = os.environ.get("SIGNOFF_DIR", ".")
    vin, code, vdiff = read_residuals(os.path.join(directory, args.file))
    result = fit_residue(vin, code, vdiff)
    for value, residue in zip(vin, result["residue_v"]):
        print(f"input {value:+.4f} V: residue {residue / abs(result['step_v']):+.3f} LSB")
    print(f"residue_lsb = {result['residue_lsb']:.4f}")
    print(f"dac_step_lsb = {result['step_v'] / LSB_V:.4f}")
    print(f"offset_mv = {result['offset_v'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
