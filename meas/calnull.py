"""Calibration-null bench: the first AB/BA pair of bit 9 after conversions near both ends of the range."""

import os
import sys

from meas import convert, hostvec, weights
from meas.codes import read_codes_file

PERIOD = hostvec.PERIOD
SETUP = hostvec.SETUP

# Engine timing, in clocks after the falling edge that samples a rising cal_start
RESET_AB_CLOCK = 1
RESET_BA_CLOCK = 11
NULL_AB_CLOCK = 9
NULL_BA_CLOCK = 19
PAIR_CLOCKS = 20
CAL_BITS = 6

# The engine holds the calDAC at 28 (AB) or 36 (BA) through the reset, so both nulls of an ideal
# array sit at 32 plus the offset and r_9 is ideally 0.
RESET_CODES = (28, 36)
CAL_MID = 32

INPUTS = (0.88, -0.88)
COMMON = 0.9
PD_CLOCKS = 4
CLOCKS_AFTER_WAKE = 20
RAIL_MARGIN = 4

FLAG_BRIDGE = ("AFLAGS [cbusy cabort csat tvalid] [cbusy_a cabort_a csat_a tvalid_a] to_record",)
NULL_SAVES = (convert.RECORDED + " v(c5_l) v(c4_l) v(c3_l) v(c2_l) v(c1_l) v(c0_l)"
              " v(xcore.topp) v(xcore.topn) v(cabort_a)")


def start_calibration(sequence):
    """Raise cal_start for two clocks; returns the time of the falling edge that samples it."""
    sequence.set(cal_start=1)
    edge = sequence.time + PERIOD / 2
    sequence.run(2)
    sequence.set(cal_start=0)
    return edge


def null_times(edge):
    """Middle of the clocks in which the first pair's two null codes stand on the cal bus."""
    return (edge + (NULL_AB_CLOCK + 0.5) * PERIOD, edge + (NULL_BA_CLOCK + 0.5) * PERIOD)


def reset_times(edge):
    """Middle of the last reset clock of each direction of the first pair."""
    return (edge + (RESET_AB_CLOCK + 0.5) * PERIOD, edge + (RESET_BA_CLOCK + 0.5) * PERIOD)


def sequence_and_schedule():
    """Host pins, input schedule, times of the four nulls, their resets and the abort check, stop
    time."""
    sequence = hostvec.start(hostvec.HostSequence())

    # first conversion of the positive input, then the first pair
    first_code = convert.FIRST_SAMPLE + convert.SAMPLE_TO_CODE
    sequence.run(int(first_code / PERIOD) + 1 - round(sequence.time / PERIOD))
    edge = start_calibration(sequence)
    reads = list(null_times(edge))
    resets = list(reset_times(edge))
    sequence.run(PAIR_CLOCKS)

    # pd aborts the calibration; the input changes while the converter sleeps
    sequence.set(pd=1)
    pd_time = sequence.time + SETUP
    sequence.run(PD_CLOCKS)
    sequence.set(pd=0)
    release = sequence.time + SETUP
    sequence.run(CLOCKS_AFTER_WAKE)
    abort_check = sequence.time
    edge = start_calibration(sequence)
    reads += list(null_times(edge))
    resets += list(reset_times(edge))
    sequence.run(PAIR_CLOCKS)
    stop_time = sequence.time + PERIOD

    schedule = [(0.0, INPUTS[0]), (pd_time + 2 * PERIOD, INPUTS[1])]
    bias = {"bias_off": pd_time, "bias_on": release}
    return sequence, schedule, reads, resets, abort_check, bias, stop_time


def measure_lines(reads, resets, abort_check):
    lines = []
    for index, time in enumerate(reads):
        for bit in range(CAL_BITS):
            lines.append(f"meas tran null{index}_c{bit} find v(c{bit}_l) at={time:.6e}")
        lines.append(f"meas tran null{index}_topp find v(xcore.topp) at={time:.6e}")
        lines.append(f"meas tran null{index}_topn find v(xcore.topn) at={time:.6e}")
    for index, time in enumerate(resets):
        for bit in range(CAL_BITS):
            lines.append(f"meas tran reset{index}_c{bit} find v(c{bit}_l) at={time:.6e}")
    lines.append(f"meas tran aborted find v(cabort_a) at={abort_check:.6e}")
    return lines


def bus_code(values, name, vdd):
    """The calDAC code on the bus at the read called name, from the bridged levels."""
    code = 0
    for bit in range(CAL_BITS):
        key = f"{name}_c{bit}"
        if key not in values:
            raise ValueError(f"the run printed no {key}")
        level = values[key] / vdd
        if 0.1 < level < 0.9:
            raise ValueError(f"{key} sits between the rails ({values[key]:.3f} V)")
        code |= int(level > 0.5) << bit
    return code


def null_code(values, index, vdd):
    return bus_code(values, f"null{index}", vdd)


def check_reset_codes(codes):
    """Fails unless each reset held the code of its direction, which the nulls are read against."""
    expected = list(RESET_CODES) * 2
    if list(codes) != expected:
        raise ValueError(f"calDAC codes through the resets {codes}, {expected} expected")


def figures(codes, residues_mv, conversion_codes, aborted):
    """Rows and print-out from the four null codes, AB then BA after each input."""
    if len(codes) != 4:
        raise ValueError(f"{len(codes)} null codes, four expected")
    r9 = [(codes[0] - codes[1]) / 2, (codes[2] - codes[3]) / 2]
    # a pair's mean less 32 is the offset and reset injection
    centre = [(codes[0] + codes[1]) / 2 - CAL_MID, (codes[2] + codes[3]) / 2 - CAL_MID]
    margin = min(min(code, 63 - code) for code in codes)
    lines = [f"null_ab_pos = {codes[0]}", f"null_ba_pos = {codes[1]}",
             f"null_ab_neg = {codes[2]}", f"null_ba_neg = {codes[3]}",
             f"r9_pos_qlsb = {r9[0]:.1f}", f"r9_neg_qlsb = {r9[1]:.1f}",
             f"r9_shift_qlsb = {abs(r9[0] - r9[1]):.1f}",
             f"offset_pos_qlsb = {centre[0]:.1f}", f"offset_neg_qlsb = {centre[1]:.1f}",
             f"null_margin_codes = {margin}",
             f"null_residue_mv = {max(residues_mv, key=abs):.4f}",
             f"code_pos = {conversion_codes[0]}", f"code_neg = {conversion_codes[1]}",
             f"aborted_by_pd = {int(aborted)}"]
    return lines


def conversion_codes(codes, reads):
    """The last code before each pair: the conversion whose residue the reset must clear."""
    found = []
    for read in (reads[0], reads[2]):
        before = [code for code, time in codes if time < read - NULL_AB_CLOCK * PERIOD]
        if not before:
            raise ValueError(f"no conversion before the pair read at {read:.4e} s")
        found.append(before[-1])
    return found


def main():
    folder, header, netlist, vdd = hostvec.bench_environment("calnull", "VDD")
    root = os.getcwd()

    sequence, schedule, reads, resets, abort_check, bias, stop_time = sequence_and_schedule()
    vectors = os.path.join(folder, "calnull_host.vec")
    with open(vectors, "w", encoding="utf-8") as handle:
        handle.write(sequence.vectors())
    harness = hostvec.copy_harness(root, folder)
    path = os.path.join(folder, "calnull.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(convert.whole_deck("NEWT calibration nulls after conversions near full scale", header,
                                netlist, harness, vectors, stop_time, schedule, COMMON, bias,
                                FLAG_BRIDGE, measure_lines(reads, resets, abort_check), NULL_SAVES))
    log = os.path.join(folder, "calnull.log")
    try:
        hostvec.run_ngspice(folder, "calnull.spice", log)
        values = weights.read_printed(log)
        check_reset_codes([bus_code(values, f"reset{index}", vdd) for index in range(4)])
        codes = [null_code(values, index, vdd) for index in range(4)]
        residues = [(values[f"null{index}_topp"] - values[f"null{index}_topn"]) * 1e3
                    for index in range(4)]
        if "aborted" not in values:
            raise ValueError("the run printed no cal_aborted level")
        converted = conversion_codes(read_codes_file(os.path.join(folder, "codes.txt")), reads)
        lines = figures(codes, residues, converted, values["aborted"] > vdd / 2)
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"calnull: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
