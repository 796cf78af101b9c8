#!/usr/bin/env python3
"""Wake time of the wake bench: release to the first correct bit with dvalid high, all later bits correct."""
import os
import sys
from pathlib import Path

from link_post import BenchError, at, bit_times, level, read_pattern, read_wrdata

RELEASE_NS = 50.0
PROOF_BITS = 40         # correct bits that must follow the first one in the run
COLUMNS = ["vin", "d0", "d1", "d2", "d3", "d4", "dvalid"]


def wake_time(time, waves, bits, vdd):
    """Capture instant of the first bit that starts an unbroken correct stretch with dvalid high, less the release."""
    results = []
    index = 0
    while True:
        capture = bit_times(index)[3]
        if capture > time[-1]:
            break
        if capture > RELEASE_NS:
            decided = level(at(time, waves[f"d{index % 5}"], capture), vdd)
            valid = level(at(time, waves["dvalid"], capture), vdd)
            results.append((capture, valid == 1 and decided == bits[index % len(bits)]))
        index += 1
    first = None
    for position in range(len(results) - 1, -1, -1):
        if not results[position][1]:
            break
        first = position
    if first is None or len(results) - first < PROOF_BITS:
        raise BenchError("no stretch of correct bits with dvalid high reaches the end of the run")
    return results[first][0] - RELEASE_NS


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pattern = Path(argv[0]) if argv else Path("tests/cases/pattern40.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        bits = read_pattern(pattern)
        time, waves = read_wrdata(folder / "wake.dat", COLUMNS)
        result = wake_time(time, waves, bits, vdd)
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {result:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
