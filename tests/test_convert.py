import pytest

from meas.convert import (FIRST_CONVERSION, INPUTS, OVERLOAD_INPUTS, SAMPLE_TO_CODE, assign_codes, sampled_parasitic,
                          corrected_value, figures, input_schedule, overload_figures)


def test_each_input_gets_the_conversion_that_sampled_it():
    schedule = [(0.0, -0.5), (1.7e-6, 0.0), (2.7e-6, 0.5)]
    samples = [0.6e-6, 1.6e-6, 2.6e-6, 3.6e-6]
    codes = [(100 + index, sample + SAMPLE_TO_CODE) for index, sample in enumerate(samples)]
    assert assign_codes(codes, schedule) == [100 + FIRST_CONVERSION, 102, 103]


def test_missing_conversion_fails():
    schedule = [(0.0, -0.5), (1.7e-6, 0.0)]
    codes = [(100, 0.6e-6 + SAMPLE_TO_CODE), (101, 1.6e-6 + SAMPLE_TO_CODE)]
    with pytest.raises(ValueError):
        assign_codes(codes, schedule)


def test_schedule_changes_after_each_sampling_edge():
    schedule = input_schedule()
    gaps = [later[0] - earlier[0] for earlier, later in zip(schedule[1:], schedule[2:])]
    assert all(gap == pytest.approx(1e-6) for gap in gaps)


def test_figures_of_an_ideal_transfer():
    lsb = 2 * 1.0 * 0.96 / 1040
    inputs = [-0.7, -0.1, 0.0, 0.1, 0.7]
    codes = [round(511.5 + value / lsb) for value in inputs]
    lines = dict(line.split(" = ") for line in figures(inputs, codes, 1.0, terms=(0, 0, 0, 0)))
    assert float(lines["eta"]) == pytest.approx(0.96, rel=2e-3)
    assert float(lines["inl8_lsb"]) < 0.6
    assert float(lines["full_scale_v"]) == pytest.approx(1024 * lsb, rel=2e-3)


def test_corrected_value_counts_the_terms_of_set_bits():
    terms = (3, -2, 5, -6)
    assert corrected_value(107, terms) == pytest.approx(107 + (-6 + 5 - 2) / 4)
    assert corrected_value(557, terms) == pytest.approx(557 + (5 - 2 + 3) / 4)
    assert corrected_value(1023, terms) == 1023
    assert corrected_value(0, terms) == pytest.approx((3 - 2 + 5 - 6) / 4)


def sar_codes(inputs, errors, terms, lsb):
    """Codes of an ideal SAR whose bits 6 to 9 are off by errors (LSB), with terms on the calDAC."""
    codes = []
    for value in inputs:
        d = 0
        for bit in range(9, -1, -1):
            trial = d | 1 << bit
            array = sum(error for k, error in zip(range(6, 10), errors) if trial >> k & 1)
            correction = -sum(term for k, term in zip(range(6, 10), terms) if trial >> k & 1) / 4
            if value / lsb + trial + array - 512 + correction <= 0:
                d = trial
        codes.append(1023 - d)
    return codes


def test_calibrating_terms_give_a_straight_line():
    errors, terms = (0.75, -0.5, 1.25, -1.5), (3, -2, 5, -6)
    lsb = 2 * 1.0 * 0.96 / 1040
    inputs = [-0.75, -0.1, -0.06, -0.03, 0.03, 0.09, 0.1, 0.75]
    lines = dict(line.split(" = ") for line in figures(inputs, sar_codes(inputs, errors, terms, lsb), 1.0, terms))
    assert float(lines["inl8_lsb"]) < 0.6
    assert float(lines["inl8_raw_lsb"]) > 1.0


def test_terms_that_miss_show_in_the_codes():
    errors = (0.75, -0.5, 1.25, -1.5)
    lsb = 2 * 1.0 * 0.96 / 1040
    inputs = [-0.75, -0.1, -0.06, -0.03, 0.03, 0.09, 0.1, 0.75]
    codes = sar_codes(inputs, errors, (0, 0, 0, 0), lsb)
    lines = dict(line.split(" = ") for line in figures(inputs, codes, 1.0, (0, 0, 0, 0)))
    assert float(lines["inl8_lsb"]) > 1.0
    assert lines["inl8_lsb"] == lines["inl8_raw_lsb"]


def test_overload_figures():
    codes = [566, 1023, 567, 457, 0, 457, 987, 36]
    lines = dict(line.split(" = ") for line in overload_figures(OVERLOAD_INPUTS, codes, 1.0, (0, 0, 0, 0)))
    assert lines["overload_high_code"] == "1023"
    assert lines["overload_low_code"] == "0"
    assert lines["recovery_lsb"] == "1"
    assert float(lines["near_full_scale_codes_lsb"]) < 1.0


def test_overload_recovery_is_the_worse_side_in_both_orders():
    codes = [566, 1023, 566, 457, 0, 461, 987, 36]
    assert "recovery_lsb = 4" in overload_figures(OVERLOAD_INPUTS, codes, 1.0)
    codes = [566, 1023, 570, 457, 0, 457, 987, 36]
    assert "recovery_lsb = 4" in overload_figures(OVERLOAD_INPUTS, codes, 1.0)


def test_overload_figures_need_their_inputs():
    with pytest.raises(ValueError):
        overload_figures(INPUTS, [0] * 8, 1.0)


def test_inputs_spread_over_the_range():
    assert min(INPUTS) == pytest.approx(-0.85) and max(INPUTS) == pytest.approx(0.85)
    assert -0.1 in INPUTS and 0.1 in INPUTS
    # nominal codes of the other four, and their SUB parts under a gain error of +-1 percent
    lsb = 2 * 1.0 * 0.96 / 1040
    for value in INPUTS:
        if abs(value) in (0.1, 0.85):
            continue
        for gain in (0.99, 1.0, 1.01):
            assert int(511.5 + value * gain / lsb) % 16 in (13, 14, 15, 0, 1, 2, 3)


def test_sampled_parasitic_from_eta():
    assert sampled_parasitic(1300.0, 0.96) == pytest.approx(54.17, abs=0.01)
    assert sampled_parasitic(1300.0, 0.90) > sampled_parasitic(1300.0, 0.96)
    with pytest.raises(ValueError):
        sampled_parasitic(1300.0, 1.2)
