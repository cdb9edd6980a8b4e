import numpy as np
import pytest

from meas.codes import read_codes, read_codes_file, read_table

NAMES = ["time", "dvalid"] + [f"q{bit}" for bit in range(9, -1, -1)]


def table(strobes, step=5e-9, length=2e-6):
    """A bridged-logic table with a 62.5 ns strobe and the code held around it."""
    time = np.arange(0, length, step)
    columns = {name: np.zeros_like(time) for name in NAMES}
    columns["time"] = time
    for start, code in strobes:
        held = (time >= start - 10e-9) & (time < start + 100e-9)
        columns["dvalid"][(time >= start) & (time < start + 62.5e-9)] = 1.8
        for bit in range(10):
            if code >> bit & 1:
                columns[f"q{bit}"][held] = 1.8
    return columns


def test_codes_at_strobes():
    codes = read_codes(table([(0.5e-6, 680), (1.5e-6, 0x2A5)]))
    assert [code for code, _ in codes] == [680, 0x2A5]
    assert codes[0][1] == pytest.approx(0.5e-6, abs=6e-9)
    assert codes[1][1] == pytest.approx(1.5e-6, abs=6e-9)


def test_bit_order():
    assert read_codes(table([(0.5e-6, 1)]))[0][0] == 1
    assert read_codes(table([(0.5e-6, 512)]))[0][0] == 512


def test_file_round_trip(tmp_path):
    columns = table([(0.3e-6, 77)])
    path = tmp_path / "codes.txt"
    header = " ".join(["time", "dvalid_a"] + [f"q{bit}_a" for bit in range(9, -1, -1)])
    np.savetxt(path, np.column_stack([columns[name] for name in NAMES]), header=header, comments="")
    assert read_codes_file(path)[0][0] == 77


def test_no_strobe_fails():
    with pytest.raises(ValueError):
        read_codes(table([]))


def test_missing_column_fails():
    columns = table([(0.5e-6, 3)])
    del columns["q4"]
    with pytest.raises(ValueError):
        read_codes(columns)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time dvalid_a q9_a\n0 0 0\n1e-9 garbage 0\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        read_table(path)
