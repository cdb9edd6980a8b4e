"""Output codes of the cosimulated sequencer, from the table that a whole-converter deck writes."""

import numpy as np

THRESHOLD = 0.9        # volts on the bridged logic nodes
HOLD_AFTER_STROBE = 20e-9
COLUMNS = ["dvalid"] + [f"q{bit}" for bit in range(9, -1, -1)]


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty table")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable table: {error}") from error
    if not header or data.size == 0:
        raise ValueError(f"{path}: empty table")
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    names = [name.lower().removeprefix("v(").removesuffix(")").removesuffix("_a") for name in header]
    return dict(zip(names, data.T))


def read_codes(table):
    """[(code, time of the strobe's rising edge in seconds)] from a table of time, dvalid and q9..q0."""
    missing = [name for name in ["time"] + COLUMNS if name not in table]
    if missing:
        raise ValueError(f"table lacks {', '.join(missing)}")
    time = table["time"]
    strobe = table["dvalid"] > THRESHOLD
    rising = np.flatnonzero(~strobe[:-1] & strobe[1:]) + 1
    codes = []
    for index in rising:
        read_at = np.searchsorted(time, time[index] + HOLD_AFTER_STROBE)
        if read_at >= len(time) or not strobe[read_at]:
            raise ValueError(f"strobe at {time[index]:.4e} s is too short to read")
        bits = [table[f"q{bit}"][read_at] > THRESHOLD for bit in range(10)]
        codes.append((sum(1 << bit for bit, high in enumerate(bits) if high), float(time[index])))
    if not codes:
        raise ValueError("no conversion result in the table")
    return codes


def read_codes_file(path):
    return read_codes(read_table(path))
