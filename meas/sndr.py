"""SNDR bench: block runs at the corner, then the model calibrates and converts a coherent sine."""

import os
import sys

import numpy as np

from meas import hostvec, model

COUNT = 4096
CYCLES = 1967             # 480.2 kHz at 1 MS/s, odd, so every sample falls on its own phase
SAMPLE_RATE = 1e6
AMPLITUDE = 0.9


def read_codes(path, count):
    try:
        codes = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable codes: {error}") from error
    if codes.size != count:
        raise ValueError(f"{path}: {codes.size} codes, expected {count}")
    if np.any(codes < 0) or np.any(codes > 1023) or np.any(codes != np.round(codes)):
        raise ValueError(f"{path}: a code is not an integer from 0 to 1023")
    return codes


def spectrum_figures(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent record, no window.

    Everything but DC and the fundamental's bin counts as noise and distortion.
    """
    count = len(codes)
    if np.gcd(cycles, count) != 1 or not 0 < cycles < count // 2:
        raise ValueError("the cycles must be coprime with the count and below Nyquist")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    power[0] = 0.0
    strongest = int(np.argmax(power))
    if strongest != cycles:
        raise ValueError(f"strongest bin {strongest}, expected the fundamental at {cycles}")
    signal = power[cycles]
    rest = np.delete(power, cycles)
    if rest.sum() <= 0:
        raise ValueError("the record holds no noise at all")
    sndr = 10 * np.log10(signal / rest.sum())
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * np.log10(signal / rest.max()),
        "enob_bits": (sndr - 1.76) / 6.02,
        "amplitude_lsb": 2 * np.sqrt(signal) / count,
    }


def main():
    folder, header, netlist, vref = hostvec.bench_environment("sndr")
    root = os.getcwd()
    try:
        params = model.block_parameters(folder, root, header, netlist, vref,
                                        model.noise_seed(header), distortion=None)
        codes_path = os.path.join(folder, "sine.txt")
        printed = model.run(folder, root, params, "sndr", amplitude=f"{AMPLITUDE:.6f}",
                            frequency=f"{CYCLES / COUNT * SAMPLE_RATE:.6f}", count=COUNT,
                            codes=codes_path)
        figures = spectrum_figures(read_codes(codes_path, COUNT), CYCLES)
        saturated, valid = model.need(printed, ["calibration_saturated", "calibration_terms_valid"],
                                      "model")
    except (RuntimeError, ValueError) as error:
        sys.exit(f"sndr: {error}")

    lsb = model.lsb_volts(params)
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob_bits = {figures['enob_bits']:.3f}")
    print(f"amplitude_lsb = {figures['amplitude_lsb']:.2f}")
    print(f"input_frequency_khz = {CYCLES / COUNT * SAMPLE_RATE / 1e3:.3f}")
    print(f"full_scale_v = {1024 * lsb:.5f}")
    print(f"calibration_saturated = {int(saturated)}")
    print(f"calibration_terms_valid = {int(valid)}")
    terms = " ".join(str(int(printed[f"calibration_term{bit}"])) for bit in range(6, 10))
    print(f"# terms {terms}")
    for name in ("hd2_dbc", "hd3_dbc"):
        print(f"sampler_{name} = {params[name]:.2f}")
    print(f"threshold_mv = {params['threshold'] * 1e3:.4f}")
    print(f"charge_step_lsb = {params['charge_step'] / (params['hold_gain'] * lsb):.4f}")
    print(f"comparator_noise_uv = {params['comparator_noise'] * 1e6:.1f}")
    print(f"tau_ns = {params['tau_ns']:.4f}")
    print(f"ktc_noise_uv = {np.sqrt(2 * 1.380649e-23 * (params['temp_c'] + 273.15) / params['sampled_cap']) * 1e6:.1f}")


if __name__ == "__main__":
    main()
