import pytest

from meas import calibrate, calnull

PERIOD = calnull.PERIOD
VDD = 1.62


def bus(index, code, vdd=VDD, name="null"):
    return {f"{name}{index}_c{bit}": vdd * (code >> bit & 1) for bit in range(6)}


def lines_of(lines):
    return dict(line.split(" = ") for line in lines)


def test_null_code_reads_the_bus():
    values = bus(0, 37) | bus(1, 26)
    assert calnull.null_code(values, 0, VDD) == 37
    assert calnull.null_code(values, 1, VDD) == 26


def test_null_code_between_rails_fails():
    values = bus(0, 37)
    values["null0_c3"] = 0.5 * VDD
    with pytest.raises(ValueError):
        calnull.null_code(values, 0, VDD)


def test_missing_bit_fails():
    values = bus(0, 37)
    del values["null0_c5"]
    with pytest.raises(ValueError):
        calnull.null_code(values, 0, VDD)


def test_reset_codes_read_off_the_bus():
    values = bus(0, 28, name="reset") | bus(1, 36, name="reset")
    assert calnull.bus_code(values, "reset0", VDD) == 28
    assert calnull.bus_code(values, "reset1", VDD) == 36
    del values["reset1_c2"]
    with pytest.raises(ValueError):
        calnull.bus_code(values, "reset1", VDD)


def test_reset_codes_of_each_direction():
    calnull.check_reset_codes([28, 36, 28, 36])
    for codes in ([32, 32, 32, 32], [36, 28, 36, 28], [28, 36, 28, 32], [28, 36, 28]):
        with pytest.raises(ValueError):
            calnull.check_reset_codes(codes)


def test_pair_figures():
    # c_AB 34 and c_BA 29 give r_9 = 2.5 quarter LSB against an ideal 0, centred 0.5 below 32
    figures = lines_of(calnull.figures([34, 29, 37, 30], [0.1, -0.2, 0.05, 0.0], [988, 36], True))
    assert float(figures["r9_pos_qlsb"]) == 2.5
    assert float(figures["r9_neg_qlsb"]) == 3.5
    assert float(figures["r9_shift_qlsb"]) == 1.0
    assert float(figures["offset_pos_qlsb"]) == -0.5
    assert float(figures["offset_neg_qlsb"]) == 1.5
    assert int(figures["null_margin_codes"]) == 26
    assert float(figures["null_residue_mv"]) == -0.2
    assert figures["aborted_by_pd"] == "1"


def test_ideal_pair_reads_zero():
    figures = lines_of(calnull.figures([32, 32, 32, 32], [0.0] * 4, [988, 36], False))
    assert float(figures["r9_pos_qlsb"]) == 0.0
    assert float(figures["offset_pos_qlsb"]) == 0.0
    assert int(figures["null_margin_codes"]) == 31
    assert figures["aborted_by_pd"] == "0"


def test_swapped_pair_changes_sign():
    low = lines_of(calnull.figures([30, 33, 26, 31], [0.0] * 4, [988, 36], True))
    high = lines_of(calnull.figures([33, 30, 31, 26], [0.0] * 4, [988, 36], True))
    assert float(low["r9_pos_qlsb"]) == -1.5
    assert float(high["r9_pos_qlsb"]) == 1.5
    assert float(low["r9_shift_qlsb"]) == float(high["r9_shift_qlsb"]) == 1.0
    assert float(low["offset_pos_qlsb"]) == float(high["offset_pos_qlsb"]) == -0.5
    assert float(low["offset_neg_qlsb"]) == float(high["offset_neg_qlsb"]) == -3.5


def test_margin_is_the_worst_code_in_either_order():
    low_first = lines_of(calnull.figures([3, 40, 30, 30], [0.0] * 4, [988, 36], True))
    high_last = lines_of(calnull.figures([30, 30, 30, 61], [0.0] * 4, [988, 36], True))
    assert int(low_first["null_margin_codes"]) == 3
    assert int(high_last["null_margin_codes"]) == 2


def test_three_codes_fail():
    with pytest.raises(ValueError):
        calnull.figures([30, 30, 30], [0.0] * 3, [988, 36], True)


def test_conversion_before_each_pair():
    reads = [2000e-9, 2625e-9, 5000e-9, 5625e-9]
    codes = [(990, 1281e-9), (500, 2600e-9), (36, 4000e-9)]
    assert calnull.conversion_codes(codes, reads) == [990, 36]
    with pytest.raises(ValueError):
        calnull.conversion_codes([(36, 4000e-9)], reads)


def test_schedule_reads_after_each_conversion():
    _, schedule, reads, resets, abort_check, bias, stop_time = calnull.sequence_and_schedule()
    assert [value for _, value in schedule] == [0.88, -0.88]
    assert reads[1] - reads[0] == pytest.approx(10 * PERIOD)
    for pair in (0, 2):
        assert reads[pair] - resets[pair] == pytest.approx(8 * PERIOD)
        assert resets[pair + 1] - reads[pair] == pytest.approx(2 * PERIOD)
    assert bias["bias_off"] < schedule[1][0] < bias["bias_on"] < abort_check < reads[2]
    assert reads[3] < stop_time


def term_values(terms):
    values = {}
    for select, term in enumerate(terms):
        byte = term & 0xFF
        for bit in range(8):
            values[f"term{select}_b{bit}"] = 1.8 * (byte >> bit & 1)
    return values


def test_terms_read_back_with_sign():
    assert calibrate.read_terms(term_values((-3, 3, -7, 100))) == (-3, 3, -7, 100)
    assert calibrate.read_terms(term_values((0, -128, 127, -1))) == (0, -128, 127, -1)


def test_missing_term_bit_fails():
    values = term_values((1, 2, 3, 4))
    del values["term2_b7"]
    with pytest.raises(ValueError):
        calibrate.read_terms(values)


def test_codes_at_expected_times():
    codes = [(10, 1.0e-6), (20, 2.0e-6), (30, 3.0e-6)]
    assert calibrate.codes_at(codes, [2.0e-6 + 10e-9, 3.0e-6]) == [20, 30]
    with pytest.raises(ValueError):
        calibrate.codes_at(codes, [2.5e-6])


def test_calibration_schedule_order():
    _, schedule, code_times, reads, stop_time = calibrate.sequence_and_schedule()
    times = [time for time, _ in schedule]
    assert times == sorted(times)
    assert len(schedule) == 16
    assert reads[-1] < code_times[0] < stop_time
    assert code_times[1] - code_times[0] == pytest.approx(16 * PERIOD)
