"""Datasheet curves from the run folders of a sign-off run (writes doc/*.png, committed).

usage: python3 doc/plots.py RUNS LABEL
RUNS is a sign-off run's spec folder (build/signoff/newt/spec); LABEL names the run on each plot.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas import linearity, sndr  # noqa: E402
from meas.codes import read_codes_file  # noqa: E402
from meas.hostvec import wake_sequence  # noqa: E402

SIZE = (7.0, 3.6)


def footnote(figure, label):
    figure.text(0.99, 0.01, f"doc/plots.py, {label}", ha="right", va="bottom", fontsize=7,
                color="0.4")


def linearity_plot(folder, label, path):
    after = linearity.dnl_inl(*linearity.read_ramp(os.path.join(folder, "ramp.txt")))
    before = linearity.dnl_inl(*linearity.read_ramp(os.path.join(folder, "ramp_raw.txt")))
    codes = np.arange(1, 1023)
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 5.0), sharex=True)
    for axis, index, name in ((axes[0], 0, "DNL"), (axes[1], 1, "INL")):
        axis.plot(codes, before[index], color="0.65", linewidth=0.7, label="before calibration")
        axis.plot(codes, after[index], color="tab:blue", linewidth=0.7, label="after calibration")
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].set_xlabel("code")
    axes[0].set_title("Linearity, model with extracted-array transfers, tt, mismatch seed 1")
    footnote(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def spectrum_plot(folder, label, path):
    codes = sndr.read_codes(os.path.join(folder, "sine.txt"), sndr.COUNT)
    figures = sndr.spectrum_figures(codes, sndr.CYCLES)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    decibels = 10 * np.log10(np.maximum(power, 1e-12) / power[sndr.CYCLES])
    frequency = np.arange(len(power)) * sndr.SAMPLE_RATE / sndr.COUNT / 1e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], decibels[1:], color="tab:blue", linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"0.9 V-peak sine at 480.2 kHz, 4096 samples, model at tt: "
                   f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB")
    axis.title.set_fontsize(9)
    footnote(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def wake_plot(folder, label, path):
    codes = read_codes_file(os.path.join(folder, "codes.txt"))
    sequence, release = wake_sequence()
    times = np.array([time for _, time in codes]) * 1e6
    values = [code for code, _ in codes]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(sequence.pd_time * 1e6, release * 1e6, color="0.9", label="pd high, clock stopped")
    axis.plot(times, values, "o", color="tab:blue", markersize=4, label="code, at its data_valid")
    axis.axvline(release * 1e6, color="tab:red", linewidth=0.8, label="pd released")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("Wake-up, whole converter on transistors with the drawn leaves extracted, tt")
    axis.title.set_fontsize(9)
    footnote(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    runs, label = argv[1], argv[2]
    doc = os.path.dirname(os.path.abspath(__file__))
    linearity_plot(os.path.join(runs, "linearity", "tt_sample_1"), label,
                   os.path.join(doc, "newt_linearity.png"))
    spectrum_plot(os.path.join(runs, "sndr", "tt"), label, os.path.join(doc, "newt_spectrum.png"))
    wake_plot(os.path.join(runs, "wake", "tt"), label, os.path.join(doc, "newt_wake.png"))


if __name__ == "__main__":
    main(sys.argv)
