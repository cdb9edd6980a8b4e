import pytest

from meas.wake import wake_time

PD = 6.5e-6
RELEASE = 7.63e-6


def codes(after):
    before = [(600, 5.28e-6), (601, 6.28e-6)]
    return before + [(code, RELEASE + (1.2e-6 + 1e-6 * index)) for index, code in enumerate(after)]


def test_first_code_within_one_lsb():
    seconds, steady, first = wake_time(codes([602, 601]), PD, RELEASE)
    assert steady == 601
    assert first == 602
    assert seconds == pytest.approx(1.2e-6)


def test_unsettled_first_code_is_skipped_either_side():
    assert wake_time(codes([598, 601]), PD, RELEASE)[0] == pytest.approx(2.2e-6)
    assert wake_time(codes([604, 601]), PD, RELEASE)[0] == pytest.approx(2.2e-6)


def test_codes_before_release_do_not_count():
    log = [(601, 6.28e-6), (601, 7.0e-6), (590, RELEASE + 1.1e-6), (601, RELEASE + 2.1e-6)]
    assert wake_time(log, PD, RELEASE)[0] == pytest.approx(2.1e-6)


def test_no_settled_code_fails():
    with pytest.raises(ValueError):
        wake_time(codes([700, 710]), PD, RELEASE)


def test_no_code_before_pd_fails():
    with pytest.raises(ValueError):
        wake_time([(600, RELEASE + 1e-6)], PD, RELEASE)
