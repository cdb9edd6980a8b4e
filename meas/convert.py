"""Convert and overload benches: the whole converter on transistors converts DC inputs with terms loaded."""

import os
import subprocess
import sys

from meas import hostvec
from meas.codes import read_codes_file
from meas.linefit import best_line, worst

PERIOD = hostvec.PERIOD
SAMPLE_TO_CODE = 11 * PERIOD      # sampling edge (entering step 5) to the result (entering step 0)
FIRST_SAMPLE = 593.75e-9          # sampling edge of the first conversion after the reset release
LSB_NOMINAL = 2 * 1.0 * 0.965 / 1040
SETTLE_BEFORE_SAMPLE = 300e-9

# Differential inputs in volts: the ends of the range, +-0.1 V, and small inputs whose nominal
# codes end in SUB 2, 15, 13 and 1 (the levels next to a carry into bit 4)
INPUTS = [-0.75, -0.1, -34.5 * LSB_NOMINAL, -15.5 * LSB_NOMINAL,
          18.5 * LSB_NOMINAL, 46.5 * LSB_NOMINAL, 0.1, 0.75]
FIRST_CONVERSION = 0

# At 1.0 V common mode: +-0.1 V before and after an input beyond full scale (each side 0.3 V
# to 1.7 V), then +-0.88 V, near full scale
OVERLOAD_INPUTS = [0.1, 1.4, 0.1, -0.1, -1.4, -0.1, 0.88, -0.88]


def input_schedule(inputs=INPUTS):
    """(change time, differential input) for each input, just after the previous sampling edge."""
    schedule = [(0.0, inputs[0])]
    for index, value in enumerate(inputs[1:], 1):
        previous_sample = FIRST_SAMPLE + (FIRST_CONVERSION + index - 1) * PERIOD * 16
        schedule.append((previous_sample + 100e-9, value))
    return schedule


def pwl(schedule, common, sign, edge=2e-9):
    points = []
    for time, value in schedule:
        level = common + sign * value / 2
        if points:
            points.append(f"{time:.6e} {points[-1].split()[1]}")
            points.append(f"{time + edge:.6e} {level:.6f}")
        else:
            points.append(f"{time:.6e} {level:.6f}")
    return "PWL(" + " ".join(points) + ")"


def deck(header, netlist, root, vectors, stop_time, schedule, common):
    return f"""NEWT convert bench: eight DC inputs through the whole converter
.include {header}
.include {netlist}
.include {root}/analog/newt_core.spice

VDDA_SRC vdda_s 0 {{vdd}}
RDDA vdda_s VDDA 1
VDDD_SRC vddd_s 0 {{vdd}}
RDDD vddd_s VDDD 1
VREF_SRC vref_s 0 {{vref}}
RREF vref_s VREF 1
VSSA VSSA 0 0
VSSD VSSD 0 0
VHOST vhost 0 1.8
IBIAS_SRC vhost IBIAS 10u
RBIAS_SRC vhost IBIAS 10Meg

VINP_SRC vinp_s 0 {pwl(schedule, common, +1)}
VINN_SRC vinn_s 0 {pwl(schedule, common, -1)}
RINP vinp_s VINP 50
RINN vinn_s VINN 50

XCORE VDDA VSSA VDDD VSSD VREF IBIAS VINP VINN
+ SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L
+ C5_L C4_L C3_L C2_L C1_L C0_L COMPN_L newt_core

AHOST [clk rst_n pd cal_start ts1 ts0 tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 twe] host
.model host d_source(input_file = "{vectors}")
ACOMP [COMPN_L] [compn] to_logic
.model to_logic adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p)
ASEQ [twe tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0 ts1 ts0 compn cal_start pd rst_n clk]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 csat cabort tvalid cbusy dvalid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+  c5 c4 c3 c2 c1 c0 k3 k2 k1 k0 d5 d4 d3 d2 d1 d0 pda rsttop latch samp] sequencer
.model sequencer d_cosim(simulation = "{root}/build/rtl/newt_cosim.so")
ATOANA [samp latch rsttop pda d5 d4 d3 d2 d1 d0 k3 k2 k1 k0 c5 c4 c3 c2 c1 c0]
+ [SAMP_L LATCH_L RST_L PD_L D5_L D4_L D3_L D2_L D1_L D0_L K3_L K2_L K1_L K0_L C5_L C4_L C3_L C2_L C1_L C0_L]
+ to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {{vdd}} t_rise = 0.3n t_fall = 0.3n)
ARESULT [dvalid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a]
+ to_record
.model to_record dac_bridge(out_low = 0 out_high = 1.8 t_rise = 1n t_fall = 1n)
.options klu

.control
save dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
tran 1n {stop_time:.6e} 0 5n
linearize dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
set wr_singlescale
set wr_vecnames
wrdata codes.txt dvalid_a q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a
.endc
.end
"""


def assign_codes(codes, schedule):
    """The code of each input: the conversion that sampled it after it had settled."""
    results = []
    for index, (change, value) in enumerate(schedule):
        end = schedule[index + 1][0] if index + 1 < len(schedule) else float("inf")
        found = [code for code, time in codes
                 if change + SETTLE_BEFORE_SAMPLE <= time - SAMPLE_TO_CODE < end]
        if index == 0:
            found = found[FIRST_CONVERSION:]
        if not found:
            raise ValueError(f"no conversion sampled input {index} ({value:+.4f} V)")
        results.append(found[0])
    return results


def corrected_value(code, terms=hostvec.BENCH_TERMS):
    """The input, in LSB above code 0, that a code stands for once the loaded terms are counted.

    The terms act on the top plates through the calDAC, not on the code: a conversion that ends
    with bit k of D = 1023 - code set has moved the top plates by -e_k/4 LSB.
    """
    d = 1023 - code
    return code + sum(term for bit, term in zip(range(6, 10), terms) if d >> bit & 1) / 4


def figures(inputs, codes, vref, terms=hostvec.BENCH_TERMS):
    values = [corrected_value(code, terms) for code in codes]
    gain, offset, residues = best_line(inputs, values)
    raw_residues = best_line(inputs, codes)[2]
    lsb = 1.0 / gain
    eta = lsb * 1040 / (2 * vref)
    lines = [f"inl8_lsb = {abs(worst(residues)):.4f}",
             f"inl8_raw_lsb = {abs(worst(raw_residues)):.4f}",
             f"lsb_mv = {lsb * 1e3:.5f}",
             f"eta = {eta:.5f}",
             f"full_scale_v = {1024 * lsb:.5f}",
             f"offset_lsb = {offset - 511.5:.4f}"]
    for index, residue in enumerate(residues, 1):
        lines.append(f"residue{index}_mv = {residue * lsb * 1e3:.4f}")
    return lines


def overload_figures(inputs, codes, vref, terms=hostvec.BENCH_TERMS):
    """Codes beyond full scale, recovery after them, and the line through the in-range inputs."""
    if inputs != OVERLOAD_INPUTS:
        raise ValueError("overload figures need the overload inputs")
    recovery = max(abs(codes[2] - codes[0]), abs(codes[5] - codes[3]))
    in_range = [0, 3, 6, 7]
    values = [corrected_value(codes[index], terms) for index in in_range]
    residues = best_line([inputs[index] for index in in_range], values)[2]
    return [f"overload_high_code = {codes[1]}",
            f"overload_low_code = {codes[4]}",
            f"recovery_lsb = {recovery}",
            f"near_full_scale_codes_lsb = {abs(worst(residues)):.4f}",
            f"full_scale_high_code = {codes[6]}",
            f"full_scale_low_code = {codes[7]}"]


CASES = {
    "convert": (INPUTS, 0.9, figures),
    "overload": (OVERLOAD_INPUTS, 1.0, overload_figures),
}


def main(argv):
    case = argv[1] if len(argv) > 1 else "convert"
    if case not in CASES or len(argv) > 2:
        sys.exit(f"usage: python3 -m meas.convert [{'|'.join(CASES)}]")
    inputs, common, make_figures = CASES[case]
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vref = os.environ.get("SIGNOFF_VREF")
    if not (folder and header and netlist and vref):
        sys.exit("convert: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VREF must be set")
    root = os.getcwd()

    sequence = hostvec.start(hostvec.HostSequence())
    stop_time = FIRST_SAMPLE + (FIRST_CONVERSION + len(inputs) - 1) * 16 * PERIOD + SAMPLE_TO_CODE + 50e-9
    sequence.run(int(stop_time / PERIOD) + 2 - 8)
    vectors = os.path.join(folder, "convert_host.vec")
    with open(vectors, "w", encoding="utf-8") as handle:
        handle.write(sequence.vectors())

    schedule = input_schedule(inputs)
    path = os.path.join(folder, "convert.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(deck(header, netlist, root, vectors, stop_time, schedule, common))
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    log = os.path.join(folder, "convert.log")
    with open(log, "w", encoding="utf-8") as handle:
        run = subprocess.run(["ngspice", "-b", "convert.spice"], cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT, check=False)
    if run.returncode != 0:
        sys.exit(f"convert: ngspice exited with {run.returncode}; see {log}")

    codes = assign_codes(read_codes_file(os.path.join(folder, "codes.txt")), schedule)
    for index, code in enumerate(codes, 1):
        print(f"code{index} = {code}")
    for line in make_figures([value for _, value in schedule], codes, float(vref)):
        print(line)


if __name__ == "__main__":
    main(sys.argv)
