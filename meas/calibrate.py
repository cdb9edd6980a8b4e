"""Calibration record: eight DC codes, one full calibration on transistors, the same codes again."""

import os
import sys

from meas import calnull, convert, hostvec, weights
from meas.codes import read_codes_file

PERIOD = hostvec.PERIOD

# Engine timing, in clocks after the falling edge that samples cal_start
COMMIT_CLOCK = 643
FIRST_SAMPLE_CLOCK = 648
FIRST_CODE_CLOCK = 659
NO_TERMS = (0, 0, 0, 0)
TERM_BITS = 8


def sequence_and_schedule(inputs=convert.INPUTS):
    """Host pins, input schedule, code times after the calibration, term read times, stop time."""
    sequence = hostvec.start(hostvec.HostSequence(), NO_TERMS)
    schedule = convert.input_schedule(inputs)

    last_code = convert.FIRST_SAMPLE + (len(inputs) - 1) * 16 * PERIOD + convert.SAMPLE_TO_CODE
    sequence.run(int(last_code / PERIOD) + 1 - round(sequence.time / PERIOD))
    edge = calnull.start_calibration(sequence)
    sequence.run(COMMIT_CLOCK + 1)

    # term port read-back, one term a clock, while the first conversion tracks
    reads = []
    for select in range(4):
        sequence.set(term_sel1=select >> 1 & 1, term_sel0=select & 1)
        reads.append(sequence.time + PERIOD * 0.75)
        sequence.run(1)

    first_sample = edge + FIRST_SAMPLE_CLOCK * PERIOD
    after = [(edge + (COMMIT_CLOCK - 40) * PERIOD, inputs[0])]
    after += [(first_sample + (index - 1) * 16 * PERIOD + 100e-9, value)
              for index, value in enumerate(inputs[1:], 1)]
    code_times = [edge + (FIRST_CODE_CLOCK + 16 * index) * PERIOD for index in range(len(inputs))]
    stop_time = code_times[-1] + 50e-9
    sequence.run(int((stop_time - sequence.time) / PERIOD) + 2)
    return sequence, schedule + after, code_times, reads, stop_time


def term_lines(reads):
    return [f"meas tran term{select}_b{bit} find v(rd{bit}_a) at={time:.6e}"
            for select, time in enumerate(reads) for bit in range(TERM_BITS)]


def read_terms(values):
    terms = []
    for select in range(4):
        byte = 0
        for bit in range(TERM_BITS):
            key = f"term{select}_b{bit}"
            if key not in values:
                raise ValueError(f"the run printed no {key}")
            byte |= int(values[key] > 0.9) << bit
        terms.append(byte - 256 if byte > 127 else byte)
    return tuple(terms)


def codes_at(codes, times):
    """The code whose strobe lies within half a clock of each expected time."""
    found = []
    for expected in times:
        near = [code for code, time in codes if abs(time - expected) < PERIOD / 2]
        if len(near) != 1:
            raise ValueError(f"{len(near)} codes near {expected:.4e} s")
        found.append(near[0])
    return found


def main():
    folder, header, netlist, vref = hostvec.bench_environment("calibrate")
    root = os.getcwd()

    try:
        predicted, weight_caps, units, weight_lines = weights.run(folder, header, netlist, root, vref)

        sequence, schedule, code_times, reads, stop_time = sequence_and_schedule()
        vectors = os.path.join(folder, "calibrate_host.vec")
        with open(vectors, "w", encoding="utf-8") as handle:
            handle.write(sequence.vectors())
        harness = hostvec.copy_harness(root, folder)
        bridge = ("AREAD [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] [rd7_a rd6_a rd5_a rd4_a rd3_a rd2_a rd1_a rd0_a] "
                  "to_record",) + calnull.FLAG_BRIDGE
        measures = term_lines(reads) + weights.capacitance_lines(units)
        measures.append(f"meas tran terms_valid find v(tvalid_a) at={reads[-1]:.6e}")
        measures.append(f"meas tran saturated find v(csat_a) at={reads[-1]:.6e}")
        with open(os.path.join(folder, "calibrate.spice"), "w", encoding="utf-8") as handle:
            handle.write(convert.whole_deck("NEWT calibration record: a full calibration between two sets of DC codes",
                                            header, netlist, harness, vectors, stop_time, schedule,
                                            calnull.COMMON,
                                            hostvec.bias_always_on(stop_time), bridge, measures,
                                            convert.RECORDED + " v(tvalid_a) v(csat_a) "
                                            + " ".join(f"v(rd{bit}_a)" for bit in range(8))))
        log = os.path.join(folder, "calibrate.log")
        hostvec.run_ngspice(folder, "calibrate.spice", log)

        values = weights.read_printed(log)
        caps = weights.capacitances(values, units)
        differ = weights.compare_capacitances(weight_caps, caps)
        if differ:
            raise ValueError(f"the weights run drew other unit capacitances ({', '.join(differ[:6])})")
        terms = read_terms(values)
        codes = read_codes_file(os.path.join(folder, "codes.txt"))
        inputs = convert.INPUTS
        calibration_start = code_times[0] - FIRST_CODE_CLOCK * PERIOD
        before = convert.assign_codes([item for item in codes if item[1] < calibration_start],
                                      convert.input_schedule(inputs))
        after = codes_at(codes, code_times)
        flags = {name: int(values[name] > 0.9) for name in ("terms_valid", "saturated")}
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"calibrate: {error}")

    print("\n".join(weight_lines))
    for bit, (engine, weight) in enumerate(zip(terms, predicted["terms"]), 6):
        print(f"e{bit}_engine_qlsb = {engine}")
        print(f"e{bit}_weights_qlsb = {weight}")
    print(f"terms_valid = {flags['terms_valid']}")
    print(f"cal_saturated = {flags['saturated']}")
    for index, (first, second) in enumerate(zip(before, after), 1):
        print(f"code{index}_before = {first}")
        print(f"code{index}_after = {second}")
    for line in convert.figures(inputs, before, vref, NO_TERMS):
        print(line.replace(" = ", "_before = ", 1))
    for line in convert.figures(inputs, after, vref, terms):
        print(line.replace(" = ", "_after = ", 1))


if __name__ == "__main__":
    main()
