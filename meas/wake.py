"""Post of the wake bench: wake-up time from pd release to the first settled code."""

import os
import sys

from meas.codes import read_codes_file
from meas.hostvec import wake_sequence


def wake_time(codes, pd_time, release_time, tolerance=1):
    """Seconds from release to the first code within tolerance of the last code before pd."""
    before = [code for code, time in codes if time < pd_time]
    if not before:
        raise ValueError("no code before power-down")
    steady = before[-1]
    for code, time in codes:
        if time > release_time and abs(code - steady) <= tolerance:
            return time - release_time, steady, code
    raise ValueError("no code after release came within tolerance of the steady code")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    codes = read_codes_file(os.path.join(folder, "codes.txt"))
    sequence, release = wake_sequence()
    pd_time = sequence.pd_time
    seconds, steady, first = wake_time(codes, pd_time, release)
    print(f"wake_us = {seconds * 1e6:.4f}")
    print(f"steady_code = {steady}")
    print(f"wake_code = {first}")


if __name__ == "__main__":
    main()
