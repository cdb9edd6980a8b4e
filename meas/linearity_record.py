"""Linearity yield over many mismatch seeds, from the ramp records of a linearity run folder."""

import argparse
import os
import re
import sys

import numpy as np

from meas import linearity, model

DNL_LIMIT = 0.5
INL_LIMIT = 1.0
MID_CODE = 511


def mid_edge(dnl):
    """Displacement of the 511/512 code edge from the middle of its neighbours, in LSB.

    dnl[i] is the width error of code i + 1. The edge moving up by e widens code 511 and narrows
    code 512 by the same e. This edge is the MSB carry, where the terms of bits 6 to 9 meet.
    """
    return (dnl[MID_CODE - 1] - dnl[MID_CODE]) / 2


def seed_record(folder):
    """Figures of one run folder: its seed, and DNL, INL and the mid-scale edge after and before calibration."""
    header = os.path.join(folder, "header.spice")
    if not os.path.isfile(header):
        raise ValueError(f"{folder} has no header.spice")
    seed = model.mismatch_seed(header)
    if seed is None:
        raise ValueError(f"{folder} ran without mismatch")
    record = {"seed": seed}
    for label, name in (("", "ramp.txt"), ("uncal_", "ramp_raw.txt")):
        dnl, inl = linearity.dnl_inl(*linearity.read_ramp(os.path.join(folder, name)))
        record[f"{label}dnl"] = linearity.worst_magnitude(dnl)
        record[f"{label}inl"] = linearity.worst_magnitude(inl)
        record[f"{label}mid_edge"] = mid_edge(dnl)
    return record


def corner_records(folder):
    """Records of every sample folder under a bench folder, by corner; unreadable samples are listed apart."""
    names = sorted(os.listdir(folder))
    samples = [name for name in names if re.fullmatch(r"[\w.]+_sample_\d+", name)]
    if not samples:
        raise ValueError(f"{folder} holds no sample folders")
    records, failed = {}, {}
    for name in samples:
        corner = name.split("_sample_")[0]
        try:
            records.setdefault(corner, []).append(seed_record(os.path.join(folder, name)))
        except ValueError as error:
            failed.setdefault(corner, []).append(f"{name}: {error}")
    return records, failed


def summary(records, failed=()):
    """Yield and worst figures of one corner. A sample without a readable ramp counts as a miss."""
    if not records:
        raise ValueError("no readable sample")
    count = len(records) + len(failed)
    dnl_pass = sum(record["dnl"] <= DNL_LIMIT for record in records)
    inl_pass = sum(record["inl"] <= INL_LIMIT for record in records)
    both = sum(record["dnl"] <= DNL_LIMIT and record["inl"] <= INL_LIMIT for record in records)
    result = {"samples": count, "unreadable": len(failed),
              "dnl_yield": dnl_pass / count, "inl_yield": inl_pass / count, "yield": both / count}
    for name in ("dnl", "inl", "uncal_dnl", "uncal_inl"):
        worst = max(records, key=lambda record, name=name: record[name])
        result[f"worst_{name}"] = (worst[name], worst["seed"])
    edges = np.array([record["mid_edge"] for record in records])
    result["mid_edge_mean"] = float(np.mean(edges))
    result["mid_edge_sigma"] = float(np.std(edges, ddof=1)) if len(edges) > 1 else 0.0
    return result


def report_lines(corner, result):
    lines = [f"{corner}: {result['samples']} samples, {result['unreadable']} unreadable"]
    lines.append(f"  within +-{DNL_LIMIT} LSB DNL: {100 * result['dnl_yield']:.1f} %, within +-{INL_LIMIT} LSB"
                 f" INL: {100 * result['inl_yield']:.1f} %, both: {100 * result['yield']:.1f} %")
    for name, label in (("dnl", "DNL after calibration"), ("inl", "INL after calibration"),
                        ("uncal_dnl", "DNL before calibration"), ("uncal_inl", "INL before calibration")):
        value, seed = result[f"worst_{name}"]
        lines.append(f"  worst {label}: {value:.3f} LSB (seed {seed})")
    lines.append(f"  mid-scale edge after calibration: mean {result['mid_edge_mean']:+.3f} LSB,"
                 f" sigma {result['mid_edge_sigma']:.3f} LSB")
    return lines


def histogram(records, path):
    """PNG of the mid-scale edge after calibration, one bar set a corner (needs matplotlib)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.arange(-0.5, 0.5001, 0.025)
    for corner, rows in sorted(records.items()):
        axes.hist([row["mid_edge"] for row in rows], bins=bins, histtype="step", linewidth=1.5,
                  label=f"{corner}, {len(rows)} seeds")
    axes.set_xlabel("511/512 edge displacement after calibration (LSB)")
    axes.set_ylabel("seeds")
    axes.legend(frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the linearity bench folder of a signoff sim run (spec/linearity)")
    parser.add_argument("--png", help="write the histogram of the mid-scale edge here")
    args = parser.parse_args(argv)
    try:
        records, failed = corner_records(args.folder)
        for corner in sorted(set(records) | set(failed)):
            for line in report_lines(corner, summary(records.get(corner, []), failed.get(corner, []))):
                print(line)
            for line in failed.get(corner, []):
                print(f"  unreadable: {line}")
    except (OSError, ValueError) as error:
        sys.exit(f"linearity_record: {error}")
    if args.png:
        histogram(records, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
