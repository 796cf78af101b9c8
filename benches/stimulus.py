#!/usr/bin/env python3
"""Writes the photocurrent sources of the link and wake benches from a bit pattern."""
import argparse
import sys
from pathlib import Path

BIT_NS = 0.8
EDGE_NS = 0.1


def read_pattern(path):
    text = Path(path).read_text().split()
    if len(text) != 1 or not text[0] or set(text[0]) - {"0", "1"}:
        raise ValueError(f"{path}: expected one line of 0 and 1")
    return [int(bit) for bit in text[0]]


def rotated(bits, count):
    """The pattern started count bits later, so that a fixed instant of the bench meets another
    part of it; the cyclic runs are kept."""
    if not 0 <= count < len(bits):
        raise ValueError(f"a rotation of {count} bits does not fit a pattern of {len(bits)}")
    return bits[count:] + bits[:count]


def pwl_points(bits, start_ns, mean_ua, swing_ua):
    """Corner points of the light, one level per bit, edges centred on the bit boundaries."""
    high = mean_ua + swing_ua / 2
    low = mean_ua - swing_ua / 2
    points = [(0.0, mean_ua)]
    level = mean_ua
    for index, bit in enumerate(bits):
        edge = start_ns + index * BIT_NS
        target = high if bit else low
        if target != level:
            points.append((edge - EDGE_NS / 2, level))
            points.append((edge + EDGE_NS / 2, target))
            level = target
    end = start_ns + len(bits) * BIT_NS
    points.append((end - EDGE_NS / 2, level))
    points.append((end + EDGE_NS / 2, mean_ua))
    return points


def add_step(points, step_ns, step_ua):
    """The light plus a step of average photocurrent, its edge centred on step_ns."""
    ramp = [(step_ns - EDGE_NS / 2, 0.0), (step_ns + EDGE_NS / 2, step_ua)]
    times = sorted({t for t, _ in points} | {t for t, _ in ramp})

    def value(pairs, instant):
        if instant <= pairs[0][0]:
            return pairs[0][1]
        for (t0, i0), (t1, i1) in zip(pairs, pairs[1:]):
            if t0 <= instant <= t1:
                return i0 + (i1 - i0) * (instant - t0) / (t1 - t0)
        return pairs[-1][1]

    return [(t, value(points, t) + value(ramp, t)) for t in times]


def subcircuit(name, points, cap_ff, delay_param=None):
    """The photodiode; with delay_param, every corner point after the first moves by that
    parameter, so a deck can align the light to its measured sampling instants."""
    lines = [f".subckt {name} VIN VSS", f"cpd VIN VSS {cap_ff}f"]
    if delay_param:
        times = ["0"] + [f"{{{t:.4f}e-9+{delay_param}}}" for t, _ in points[1:]]
    else:
        times = [f"{t:.4f}n" for t, _ in points]
    body = " ".join(f"{time} {i:.3f}u" for time, (_, i) in zip(times, points))
    lines.append(f"ipd VSS VIN pwl({body})")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern")
    parser.add_argument("output")
    parser.add_argument("--start-ns", type=float, required=True, help="start of the first bit")
    parser.add_argument("--repeat", type=int, default=2)
    parser.add_argument("--mean-ua", type=float, default=40.0)
    parser.add_argument("--swing-ua", type=float, default=20.0)
    parser.add_argument("--cap-ff", type=float, default=150.0)
    parser.add_argument("--name", default="hg_light")
    parser.add_argument("--delay-param", help="deck parameter that delays the light, in seconds")
    parser.add_argument("--step-ua", type=float, default=0.0, help="step of average photocurrent")
    parser.add_argument("--step-ns", type=float, help="centre of the step's edge")
    parser.add_argument("--rotate-bits", type=int, default=0, help="start the pattern this many bits later")
    parser.add_argument("--pattern-out", help="where to write the rotated pattern for the bench's reader")
    args = parser.parse_args(argv)
    if args.repeat < 1 or args.start_ns <= EDGE_NS:
        parser.error("repeat must be at least 1 and the start later than one edge")
    if args.step_ua and (args.step_ns is None or args.step_ns <= EDGE_NS):
        parser.error("a step needs --step-ns later than one edge")
    try:
        pattern = rotated(read_pattern(args.pattern), args.rotate_bits)
    except ValueError as error:
        parser.error(str(error))
    if args.pattern_out:
        Path(args.pattern_out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.pattern_out).write_text("".join(str(bit) for bit in pattern) + "\n")
    bits = pattern * args.repeat
    points = pwl_points(bits, args.start_ns, args.mean_ua, args.swing_ua)
    if args.step_ua:
        points = add_step(points, args.step_ns, args.step_ua)
    text = "* written by benches/stimulus.py from " + Path(args.pattern).name
    text += f", started {args.rotate_bits} bits late\n" if args.rotate_bits else "\n"
    text += subcircuit(args.name, points, args.cap_ff, args.delay_param) + "\n"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
