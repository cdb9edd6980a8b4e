import pytest

from meas.hostvec import PINS, HostSequence, start, term_byte, wake_sequence


def test_clock_and_term_write():
    sequence = HostSequence(period=10e-9)
    sequence.run(1)
    sequence.write_term(2, 0xA5)
    states = sequence.states()
    clock = [(time, state["clk"]) for time, state in states]
    assert clock[0] == (0.0, 1)
    write = [state for time, state in states if state["term_we"]]
    assert write and all(state["term_sel1"] == 1 and state["term_sel0"] == 0 for state in write)
    assert [write[0][f"term_wdata{b}"] for b in range(7, -1, -1)] == [1, 0, 1, 0, 0, 1, 0, 1]


def test_stopped_clock_leaves_a_gap():
    sequence, release = wake_sequence(conversions_before=1, pd_seconds=1e-6, conversions_after=1)
    states = sequence.states()
    rising = [time for (_, before), (time, state) in zip(states, states[1:])
              if before["clk"] == 0 and state["clk"] == 1]
    gaps = [later - earlier for earlier, later in zip(rising, rising[1:])]
    assert max(gaps) == pytest.approx(1e-6 + 62.5e-9)
    assert sequence.pd_time < release


def test_vectors_have_every_pin():
    lines = HostSequence().vectors().splitlines()
    assert lines[0].split()[1:] == PINS
    assert len(lines[1].split()) == len(PINS) + 1


def test_term_bytes():
    assert term_byte(-6) == 0xFA
    assert term_byte(5) == 0x05
    with pytest.raises(ValueError):
        term_byte(200)


def test_unknown_pin_fails():
    with pytest.raises(KeyError):
        HostSequence().set(clock=1)


def test_reset_is_asserted_with_a_falling_edge():
    states = start(HostSequence()).states()
    levels = [state["rst_n"] for _, state in states]
    assert levels[0] == 1
    assert 0 in levels
    assert levels[-1] == 1
