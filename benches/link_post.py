#!/usr/bin/env python3
"""Bit decisions and node steps of the link bench, read from the waveforms it wrote."""
import os
import sys
from pathlib import Path

import numpy as np

BIT_NS = 0.8
FRAME_NS = 5 * BIT_NS
PHASE_NS = 0.1          # half-supply crossing of PH0 in the first frame
SAMPLE_NS = 0.2         # A hold instant of segment 0 in the first frame
START_FRAME = 4         # the pattern's first bit is taken by segment 0 in this frame
PASSES = 3
LIGHT_UA = 10.0         # light step of one bit against the sink
MAX_RUN = 5
COLUMNS = ["vin", "ga0", "lck0", "d0", "d1", "d2", "d3", "d4", "x0", "x1", "x2", "x3", "x4",
           "g0", "g1", "g2", "g3", "g4"]
HOLD_DELAY_NS = SAMPLE_NS - PHASE_NS     # phase crossing to A's hold, where nothing is measured
LCK_PHASE_NS = 2 * BIT_NS + PHASE_NS     # PH2's crossing in the first frame, which fires segment 0's latch
# the latch instant is LCK's rise through a tenth of the supply, before the latch's tail conducts;
# at LCK's half-supply crossing the kickback pulls the pair outputs together by about 1 mV per ps
LATCH_LEVEL = 0.1


class BenchError(Exception):
    pass


def read_wrdata(path, names):
    """ngspice wrdata: a time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 10 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path}: expected {2 * len(names)} columns, found {data.shape[1]}")
    time = data[:, 0] * 1e9
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_pattern(path):
    """A DC-balanced pattern of 0 and 1 whose runs, taken cyclically, are at most MAX_RUN long."""
    text = Path(path).read_text().split()
    if len(text) != 1 or set(text[0]) - {"0", "1"}:
        raise BenchError(f"{path}: expected one line of 0 and 1")
    bits = [int(bit) for bit in text[0]]
    if 2 * sum(bits) != len(bits):
        raise BenchError(f"{path}: the pattern is not DC-balanced")
    if max(run_lengths(bits)) > MAX_RUN:
        raise BenchError(f"{path}: a run is longer than {MAX_RUN} bits")
    return bits


def run_lengths(bits):
    """Lengths of the runs of the repeated pattern, starting at a change of level."""
    count = len(bits)
    first = next((p for p in range(count) if bits[p] != bits[p - 1]), None)
    if first is None:
        return [count * 2]
    lengths = []
    length = 0
    for offset in range(count):
        position = (first + offset) % count
        if offset and bits[position] != bits[position - 1]:
            lengths.append(length)
            length = 0
        length += 1
    lengths.append(length)
    return lengths


def bit_times(index, hold_delay=HOLD_DELAY_NS, latch_delay=0.0):
    """A and B hold instants, latch instant and capture instant of pattern bit index, in ns;
    the delays run from the phase crossings to GA crossing half supply and to the latch instant."""
    segment = index % 5
    frame = START_FRAME + index // 5
    start = frame * FRAME_NS + segment * BIT_NS
    sample_a = start + PHASE_NS + hold_delay
    latch = start + 2 * BIT_NS + PHASE_NS + latch_delay
    # D_k is captured on the falling edge of its own latch clock PH[k+2]
    capture = start + 4.5 * BIT_NS + PHASE_NS
    return sample_a, sample_a + BIT_NS, latch, capture


def rising_delay(time, wave, vdd, phase_ns, level=0.5):
    """Median delay of the rising crossings of level times vdd by a once-a-frame clock after
    its phase crossing at phase_ns plus a whole number of frames; the first frame is skipped."""
    if not 0 < level < 1:
        raise BenchError(f"crossing level {level} is not inside the supply")
    threshold = level * vdd
    above = wave > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    delays = []
    for edge in edges:
        t0, t1 = time[edge], time[edge + 1]
        v0, v1 = wave[edge], wave[edge + 1]
        crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if crossing < FRAME_NS:
            continue
        delays.append((crossing - phase_ns) % FRAME_NS)
    if len(delays) < 3:
        raise BenchError("too few clock edges to measure a delay")
    delays = np.array(delays)
    if np.ptp(delays) > BIT_NS:
        raise BenchError("clock edges do not repeat once a frame")
    return float(np.median(delays))


def latch_delay(time, lck, vdd):
    """Delay from PH2's crossing to segment 0's latch instant, once a frame."""
    return rising_delay(time, lck, vdd, LCK_PHASE_NS, LATCH_LEVEL)


def at(time, wave, instant):
    if instant < time[0] or instant > time[-1]:
        raise BenchError(f"no data at {instant:.3f} ns")
    return float(np.interp(instant, time, wave))


def level(value, vdd):
    """Logic level of an output; between 20% and 80% of vdd it is undecided."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def decide(time, waves, bits, vdd):
    """Decisions of the last pass; an undecided level is an error."""
    errors = []
    first = len(bits) * (PASSES - 1)
    for index in range(first, len(bits) * PASSES):
        decided = level(at(time, waves[f"d{index % 5}"], bit_times(index)[3]), vdd)
        if decided != bits[index % len(bits)]:
            errors.append(index - first)
    return errors


def signed_steps(time, waves, bits, hold_delay=HOLD_DELAY_NS, latch_delay=0.0):
    """Node step between the hold instants, held gate difference and latch-input difference at
    the latch instant, of each bit of the last pass, signed so that right is positive."""
    node = {}
    gate = {}
    latch = {}
    first = len(bits) * (PASSES - 1)
    for position in range(len(bits)):
        index = first + position
        sign = 1.0 if bits[position] else -1.0
        sample_a, sample_b, fire, _ = bit_times(index, hold_delay, latch_delay)
        node[position] = sign * (at(time, waves["vin"], sample_b) - at(time, waves["vin"], sample_a)) * 1e3
        gate[position] = sign * at(time, waves[f"g{index % 5}"], fire) * 1e3
        latch[position] = sign * at(time, waves[f"x{index % 5}"], fire) * 1e3
    return node, gate, latch


def worst_transfer(node, gate):
    """Smallest held gate difference at the latch instant over its own node step, and its bit."""
    ratios = {}
    for position, step in node.items():
        if step == 0:
            raise BenchError(f"bit {position}: the node did not step")
        ratios[position] = gate[position] / abs(step)
    position = min(ratios, key=ratios.get)
    return ratios[position], position


def runs_of_five(bits):
    """Start positions of the runs of exactly five equal bits."""
    starts = []
    position = 0
    while position < len(bits):
        end = position
        while end + 1 < len(bits) and bits[end + 1] == bits[position]:
            end += 1
        if end - position + 1 == 5:
            starts.append(position)
        position = end + 1
    return starts


def lone_bits(bits):
    count = len(bits)
    return [p for p in range(count) if bits[p] != bits[p - 1] and bits[p] != bits[(p + 1) % count]]


def figures(time, waves, bits, vdd):
    """Errors and latch-input margins for any pattern; node-step figures where the pattern has the bits they need."""
    hold_delay = rising_delay(time, waves["ga0"], vdd, PHASE_NS)
    fire_delay = latch_delay(time, waves["lck0"], vdd)
    node, gate, latch = signed_steps(time, waves, bits, hold_delay, fire_delay)
    transfer, transfer_bit = worst_transfer(node, gate)
    ones = [latch[p] for p in latch if bits[p]]
    zeros = [latch[p] for p in latch if not bits[p]]
    result = {
        "errors": len(decide(time, waves, bits, vdd)),
        "dvlatch_min_mv": min(latch.values()),
        "dvlatch_one_mv": min(ones),
        "dvlatch_zero_mv": min(zeros),
        "transfer_worst": transfer,
        "transfer_worst_bit": transfer_bit,
        "hold_ps": hold_delay * 1e3,
        "latch_ps": fire_delay * 1e3,
    }
    lone = lone_bits(bits)
    if lone:
        lone_mean = float(np.mean([node[p] for p in lone]))
        result["cin_ff"] = LIGHT_UA * BIT_NS / lone_mean * 1e3
    runs = runs_of_five(bits)
    after_runs = [start + 5 for start in runs if start + 5 < len(bits) and start + 5 in lone]
    if after_runs:
        result["dv_lone_mv"] = min(node[p] for p in after_runs)
        result["dvlatch_lone_mv"] = min(latch[p] for p in after_runs)
    if runs:
        for bit in (3, 4, 5):
            result[f"dv_run_b{bit}_mv"] = min(node[start + bit - 1] for start in runs)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pattern = Path(argv[0]) if argv else Path("tests/cases/pattern40.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        bits = read_pattern(pattern)
        time, waves = read_wrdata(folder / "link.dat", COLUMNS)
        result = figures(time, waves, bits, vdd)
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"link_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
