"""Linearity bench: block runs at the corner and seed, then the model calibrates and converts a ramp."""

import os
import sys

import numpy as np

from meas import hostvec, model

STEPS_PER_LSB = 20        # 0.05 LSB of resolution on every code width
RAW_STEPS_PER_LSB = 8
MARGIN_LSB = 16
OFFSET_SIGMA_BOUND = 2.7e-3   # the largest sigma that the offset rows allow


def read_ramp(path):
    """(inputs, codes) of a ramp record, one 'input code' pair a line."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable ramp: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected input and code columns")
    return data[:, 0], data[:, 1].astype(int)


def code_widths(inputs, codes):
    """Width of every code that the ramp crossed, in LSB of the average inner width.

    The ramp must start below code 0's upper edge and end above code 1023's lower edge, so that
    codes 1 to 1022 are whole. A missing code has width 0.
    """
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-4 * abs(np.mean(steps)):
        raise ValueError("the ramp is not evenly spaced and rising")
    counts = np.bincount(codes, minlength=1024)
    if len(counts) != 1024 or codes.min() < 0:
        raise ValueError("codes lie outside 0 to 1023")
    if counts[0] == 0 or counts[1023] == 0:
        raise ValueError("the ramp does not reach both ends of the range")
    inner = counts[1:1023].astype(float)
    return inner / inner.mean()


def dnl_inl(inputs, codes):
    """DNL of codes 1 to 1022 and the end-point INL of their upper edges, in LSB."""
    dnl = code_widths(inputs, codes) - 1.0
    inl = np.cumsum(dnl)
    return dnl, inl


def worst_magnitude(values):
    return float(np.max(np.abs(values)))


def ramp_range(params, margin=MARGIN_LSB):
    lsb = model.lsb_volts(params)
    return lsb, -(512 + margin) * lsb, (512 + margin) * lsb


def main():
    folder, header, netlist, vref = hostvec.bench_environment("linearity")
    root = os.getcwd()
    try:
        params = model.block_parameters(folder, root, header, netlist, vref,
                                        model.noise_seed(header))
        lsb, low, high = ramp_range(params)
        codes_path = os.path.join(folder, "ramp.txt")
        raw_path = os.path.join(folder, "ramp_raw.txt")
        printed = model.run(folder, root, params, "linearity", **{
            "from": f"{low:.9e}", "to": f"{high:.9e}", "step": f"{lsb / STEPS_PER_LSB:.9e}",
            "raw_step": f"{lsb / RAW_STEPS_PER_LSB:.9e}", "codes": codes_path, "raw_codes": raw_path,
            "offset_spread": f"{3 * OFFSET_SIGMA_BOUND:.6e}"})
        dnl, inl = dnl_inl(*read_ramp(codes_path))
        raw_dnl, raw_inl = dnl_inl(*read_ramp(raw_path))
        flags = model.need(printed, [f"{label}_{name}" for label in ("calibration", "plus", "minus")
                                     for name in ("saturated", "terms_valid", "null_margin")],
                           "model")
    except (RuntimeError, ValueError) as error:
        sys.exit(f"linearity: {error}")

    print(f"dnl_lsb = {worst_magnitude(dnl):.4f}")
    print(f"inl_lsb = {worst_magnitude(inl):.4f}")
    print(f"inl_uncal_lsb = {worst_magnitude(raw_inl):.4f}")
    print(f"dnl_uncal_lsb = {worst_magnitude(raw_dnl):.4f}")
    print(f"missing_codes = {int(np.sum(dnl <= -1.0))}")
    for label in ("calibration", "plus", "minus"):
        terms = " ".join(str(int(printed[f"{label}_term{bit}"])) for bit in range(6, 10))
        print(f"# {label}: terms {terms}")
    print(f"calibration_null_margin_codes = {flags[2]:.3f}")
    print(f"offset_3sigma_null_margin_codes = {min(flags[5], flags[8]):.3f}")
    print(f"offset_3sigma_saturated = {int(max(flags[3], flags[6]))}")
    print(f"offset_3sigma_mv = {3 * OFFSET_SIGMA_BOUND * 1e3:.2f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"full_scale_v = {1024 * lsb:.5f}")
    print(f"hold_gain = {params['hold_gain']:.5f}")
    print(f"threshold_mv = {params['threshold'] * 1e3:.4f}")
    print(f"threshold_cal_mv = {params['threshold_cal'] * 1e3:.4f}")
    print(f"injection_mv = {params['injection'] * 1e3:.4f}")
    print(f"charge_step_lsb = {params['charge_step'] / (params['hold_gain'] * lsb):.4f}")
    for bit in range(9, 3, -1):
        weight = (params[f"p_bit{bit}"] + params[f"n_bit{bit}"]) * vref / lsb
        print(f"weight{bit}_error_lsb = {weight - (1 << bit):.4f}")
    if flags[0] or not flags[1]:
        sys.exit("linearity: the calibration at the seed's own offset saturated or committed nothing")


if __name__ == "__main__":
    main()
