#!/usr/bin/env python3
"""Wake time and data time of the wake bench, from the release to the start of the last unbroken stretch of
correct bits, and how long before dvalid rises the data is right."""
import os
import sys
from pathlib import Path

import numpy as np

from link_post import BenchError, at, bit_times, level, read_pattern, read_wrdata

RELEASE_NS = 18.0
PROOF_BITS = 40         # correct bits that must follow the first one in the run
COLUMNS = ["vin", "d0", "d1", "d2", "d3", "d4", "dvalid"]


def captures(time, waves, bits, vdd):
    """Capture instant, correct decision and dvalid level of every bit captured after the release."""
    results = []
    index = 0
    while True:
        capture = bit_times(index)[3]
        if capture > time[-1]:
            break
        if capture > RELEASE_NS:
            decided = level(at(time, waves[f"d{index % 5}"], capture), vdd)
            valid = level(at(time, waves["dvalid"], capture), vdd)
            results.append((capture, decided == bits[index % len(bits)], valid == 1))
        index += 1
    return results


def stretch_start(results, need_valid, what):
    """Capture instant, less the release, of the first bit of the unbroken stretch that reaches the end of the run."""
    first = None
    for position in range(len(results) - 1, -1, -1):
        _, correct, valid = results[position]
        if not correct or (need_valid and not valid):
            break
        first = position
    if first is None or len(results) - first < PROOF_BITS:
        raise BenchError(f"no stretch of {PROOF_BITS} {what} reaches the end of the run")
    return results[first][0] - RELEASE_NS


def wake_time(time, waves, bits, vdd):
    return stretch_start(captures(time, waves, bits, vdd), True, "correct bits with dvalid high")


def data_time(time, waves, bits, vdd):
    return stretch_start(captures(time, waves, bits, vdd), False, "correct bits")


def dvalid_rise(time, waves, vdd):
    """Half-supply crossing of dvalid's last rise after the release; dvalid must stay high from there to the end."""
    wave = waves["dvalid"]
    half = 0.5 * vdd
    if wave[-1] <= half:
        raise BenchError("dvalid is not high at the end of the run")
    rising = np.nonzero((wave[:-1] <= half) & (wave[1:] > half) & (time[1:] > RELEASE_NS))[0]
    if rising.size == 0:
        raise BenchError("dvalid never rises after the release")
    index = rising[-1]
    fraction = (half - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def data_lead(time, waves, bits, vdd):
    """Time from the capture of the first bit of the last correct stretch to dvalid's rise; negative
    where dvalid rises over wrong data."""
    return dvalid_rise(time, waves, vdd) - (data_time(time, waves, bits, vdd) + RELEASE_NS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pattern = Path(argv[0]) if argv else Path("tests/cases/pattern40.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        bits = read_pattern(pattern)
        time, waves = read_wrdata(folder / "wake.dat", COLUMNS)
        wake = wake_time(time, waves, bits, vdd)
        data = data_time(time, waves, bits, vdd)
        lead = data_lead(time, waves, bits, vdd)
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {wake:.4g}")
    print(f"data_ns = {data:.4g}")
    print(f"lead_ns = {lead:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
