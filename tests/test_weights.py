import math

import numpy as np
import pytest

from meas.weights import (CAL_FROM, CAL_TO, CONTROLS, UNITS, array_units, array_wiring, compare_capacitances,
                          elements, read_printed, schedule, spice_number, steps_from, terms, transfers,
                          weights)

VREF = 1.0


def steps_of(units, parasitic=3.0, vref=VREF):
    """The steps that the run would read from an array of these unit counts, the same on both sides."""
    total = sum(units.values()) + parasitic
    transfer = {name: count / total for name, count in units.items()}
    swing = 2 * vref
    steps = {}
    for bit in range(9, 3, -1):
        below = sum(transfer[lower] for lower in range(4, bit)) + 15 / 16 * transfer["sub"]
        steps[f"bit{bit}"] = -swing * (transfer[bit] - below)
    steps["sub"] = swing * 15 / 16 * transfer["sub"]
    steps["cal"] = swing * (CAL_TO - CAL_FROM) / 64 * transfer["cal"]
    return steps


def ideal(**changes):
    units = dict(UNITS) | {"sub": 1, "cal": 1}
    for name, value in changes.items():
        units[int(name[3:]) if name.startswith("bit") else name] += value
    return units


def test_ideal_array():
    result = weights(steps_of(ideal()), VREF)
    assert [result["bits"][bit] for bit in range(9, 3, -1)] == pytest.approx([512, 256, 128, 64, 32, 16])
    assert result["sub"] == pytest.approx(16)
    assert result["cal"] == pytest.approx(16)
    assert result["step"] == pytest.approx(0.25)
    assert result["eta"] == pytest.approx(65 / 68)
    assert result["terms"] == (0, 0, 0, 0)


def test_bit9_one_lsb_heavy():
    # one LSB is a sixteenth of a unit
    result = weights(steps_of(ideal(bit9=1 / 16)), VREF)
    assert result["terms"] == (0, 0, 0, 4)
    assert result["bits"][9] - 2 * result["bits"][8] == pytest.approx(1.0, abs=0.01)


def test_bit9_one_lsb_light_has_the_other_sign():
    assert weights(steps_of(ideal(bit9=-1 / 16)), VREF)["terms"] == (0, 0, 0, -4)


def test_lower_error_carries_into_upper_terms():
    # bit 6 half an LSB heavy: its own term is +2, and bits 7 to 9, measured against it, need none
    assert weights(steps_of(ideal(bit6=1 / 32)), VREF)["terms"] == (2, 0, 0, 0)
    # bit 5 heavy by half an LSB: every upper bit reads light against it
    assert weights(steps_of(ideal(bit5=1 / 32)), VREF)["terms"] == (-2, -4, -8, -16)


def test_caldac_step_sets_the_scale():
    # A calDAC unit 10 percent heavy: a 1 LSB balance reads 64/16/1.1 = 3.64 steps, bit 8 one LSB
    # heavy reads 7.27 and bit 9 against it 0, so d = -0.36, -0.36, 3.27 and -4, rounded 0, 0, 3
    # and -4, and e_9 = -4 + 3 = -1.
    result = weights(steps_of(ideal(cal=0.1, bit8=1 / 16)), VREF)
    assert result["step"] == pytest.approx(1040 * 1.1 / (65.1 + 1 / 16) / 64)
    assert result["terms"] == (0, 0, 3, -1)


def balance_of(differences, step=0.25):
    return {bit: (difference + 4) * step for bit, difference in zip(range(6, 10), differences)}


def test_rounding_tail_of_the_worked_case():
    # Scratch sums 72, 64, 56, 47 are d = 8, 0, -8, -17 sixteenths of a quarter LSB. Rounding each
    # exact term alone gave 1, 1, 1, 0 and a 511/512 carry 0.48 LSB off; rounded differences keep
    # it within 1/16 LSB.
    differences = [8 / 16, 0, -8 / 16, -17 / 16]
    result = terms(balance_of(differences), 0.25)
    assert result == (1, 1, 2, 3)
    carry = result[3] - sum(result[:3])
    assert abs(carry - differences[3]) * 0.25 <= 1 / 16


def test_half_rounds_up_as_the_engine_does():
    assert terms(balance_of([0.5, 0, 0, 0]), 0.25) == (1, 1, 2, 4)
    assert terms(balance_of([-0.5, 0, 0, 0]), 0.25) == (0, 0, 0, 0)
    assert terms(balance_of([-1.5, 0, 0, 0]), 0.25) == (-1, -1, -2, -4)


def test_every_carry_holds_its_own_rounding_only():
    generator = np.random.default_rng(5)
    for _ in range(2000):
        differences = generator.uniform(-6, 6, 4)
        result = terms(balance_of(differences), 0.25)
        for index in range(4):
            carry = result[index] - sum(result[:index])
            assert abs(carry - differences[index]) <= 0.5 + 1e-12


def test_parasitic_moves_eta_not_weights():
    light = weights(steps_of(ideal(bit7=1 / 16), parasitic=2.0), VREF)
    heavy = weights(steps_of(ideal(bit7=1 / 16), parasitic=8.0), VREF)
    assert light["terms"] == heavy["terms"] == (0, 4, 0, 0)
    assert light["eta"] > heavy["eta"]
    assert heavy["eta"] == pytest.approx((65 + 1 / 16) / (65 + 1 / 16 + 8.0))


def test_swapped_sign_fails():
    steps = {name: -value for name, value in steps_of(ideal()).items()}
    with pytest.raises(ValueError):
        weights(steps, VREF)


def test_missing_step_fails():
    steps = steps_of(ideal())
    del steps["cal"]
    with pytest.raises(ValueError):
        weights(steps, VREF)


def test_garbled_step_fails():
    for bad in (math.nan, "0.001", 3.0):
        steps = steps_of(ideal())
        steps["bit6"] = bad
        with pytest.raises(ValueError):
            transfers(steps, VREF)


def test_terms_that_overflow_fail():
    with pytest.raises(ValueError):
        terms({6: 0.25, 7: 0.25, 8: 0.25, 9: 40.0}, 0.25)


def test_schedule_steps_each_bit_at_balance():
    rows, reads, stop = schedule()
    assert all(len(levels) == len(CONTROLS) for _, levels in rows)
    assert [time for time, _ in rows] == sorted(time for time, _ in rows)
    assert all(time_a < time_b < stop for time_a, time_b in reads.values())
    names = [name for name, _, _ in elements()]
    assert list(reads) == names
    pairs = {name: (state_a, state_b) for name, state_a, state_b in elements()}
    assert pairs["bit9"] == ((32, 0, 32), (31, 15, 32))
    assert pairs["bit4"] == ((1, 0, 32), (0, 15, 32))


def test_schedule_holds_reset_in_state_a_only():
    rows, _, _ = schedule()
    column = CONTROLS.index("rsttop")
    assert [levels[column] for _, levels in rows[:3]] == [1, 0, 0]
    for name in ("samp", "latch", "pda"):
        assert all(levels[CONTROLS.index(name)] == 0 for _, levels in rows)


CORE = """* core
.subckt newt_core VDDA VSSA TOPP TOPN
XARRN VDDA VSSA TOPN BN9 BN8 BN7 BN6 BN5 BN4 BNSUB BNCAL newt_cdac
XARRP VDDA VSSA TOPP BP9 BP8 BP7 BP6 BP5 BP4 BPSUB BPCAL newt_cdac
CWTOPP TOPP VSSA 20f
.ends newt_core
"""

CELLS = """* cells
.subckt newt_cdac VDDA VSSA TOP B9 B8 B7 B6 B5 B4 BSUB BCAL
XC1 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2 B8 TOP sky130_fd_pr__cap_mim_m3_1
+ w=3 l=3
CPAR TOP VSSA 2f
CW1 B9 TOP 1.5e-15
CW2 TOP B8 0.5f
XDUMMY VSSA VSSA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XROW TOP BCAL VSSA unit_row
.ends newt_cdac
.subckt unit_row T B G
XU1 T B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XU2 T G sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends unit_row
"""


def test_array_units_found_at_any_depth():
    units = array_units(CORE, CELLS)
    assert units["p"] == [("c.xcore.xarrp.xc1.c1", "b9"), ("c.xcore.xarrp.xc2.c1", "b8"),
                          ("c.xcore.xarrp.xrow.xu1.c1", "bcal")]
    assert [name for name, _ in units["n"]][0] == "c.xcore.xarrn.xc1.c1"


def test_array_wiring_counts_only_top_to_bottom_plates():
    wiring = array_wiring(CORE, CELLS)
    assert wiring["p"] == pytest.approx(2e-15)
    assert wiring["n"] == pytest.approx(2e-15)


def test_spice_numbers():
    assert spice_number("13.1f") == pytest.approx(13.1e-15)
    assert spice_number("1.31012e-14") == pytest.approx(13.1012e-15)
    assert spice_number("2MEG") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        spice_number("f13")


def test_array_units_need_both_arrays():
    with pytest.raises(ValueError):
        array_units(CORE.replace("XARRN", "* XARRN"), CELLS)
    with pytest.raises(ValueError):
        array_units(CORE, CELLS.replace("newt_cdac", "other_array"))


def test_capacitance_differences_in_both_orders():
    first = {"p": [20e-15, 20.1e-15], "n": [19.9e-15, 20e-15]}
    second = {"p": [20e-15, 20.1e-15], "n": [19.9e-15, 20.2e-15]}
    assert compare_capacitances(first, second) == ["n1"]
    assert compare_capacitances(second, first) == ["n1"]
    assert compare_capacitances(first, first) == []
    assert compare_capacitances(first, {"p": [20e-15], "n": [19.9e-15, 20e-15]}) == ["the unit count"]


def test_readings_from_a_log(tmp_path):
    log = tmp_path / "weights.log"
    log.write_text("bit9_a = 1.5e-06\nbit9_b = -1.788e-03\nnoise line = here\n"
                   "bit9_a                =  9.9e-06\nbit9_a = 2.5e-06\n")
    values = read_printed(log)
    assert steps_from(values, {"bit9": (0, 1)})["bit9"] == pytest.approx(-1.7905e-3)
    with pytest.raises(ValueError):
        steps_from(values, {"bit9": (0, 1), "bit8": (1, 2)})
