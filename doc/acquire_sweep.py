#!/usr/bin/env python3
"""The sink's error at the release and the node at dvalid against where the acquisition ends in the pattern, from make acquire-sweep."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^acquire_(\d+)_(\d+) (\w+): (.*)$")
NAMES = ("isink_release_ua", "vin_valid_mv", "vin_acq_max_mv")


class SweepError(Exception):
    pass


def read_run(log, level, phase, corner):
    """Sink error at the release (uA, positive for a sink that takes more than the light), node's mean
    over the pass before dvalid against VREF (mV) and the node's highest point while acquiring (mV)."""
    path = Path(log)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or (int(match.group(1)), int(match.group(2)), match.group(3)) != (level, phase, corner):
            continue
        values = dict(item.split("=", 1) for item in match.group(4).split(", ") if "=" in item)
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise SweepError(f"{path}: no {', '.join(missing)}: {match.group(4).strip()}")
        try:
            sink, node, peak = (float(values[name]) for name in NAMES)
        except ValueError as error:
            raise SweepError(f"{path}: unreadable figure ({error})") from error
        return sink - level, node, peak
    raise SweepError(f"{path}: no line for acquire_{level}_{phase} at {corner}")


def summary(results):
    """Per corner and level: the error's range, the node's lowest and highest mean at dvalid with
    their phases, and the node's highest point while acquiring."""
    rows = []
    for (corner, level), runs in results.items():
        errors = [error for error, _, _ in runs.values()]
        low = min(runs, key=lambda phase: runs[phase][1])
        high = max(runs, key=lambda phase: runs[phase][1])
        rows.append((corner, level, min(errors), max(errors), runs[low][1], low, runs[high][1], high,
                     max(peak for _, _, peak in runs.values())))
    return rows


def render(rows, phases, commit):
    lines = [f"Written by `make acquire-sweep` from runs on commit {commit}. Rerun it rather than editing this file.", "",
             "# Acquisition against the pattern's phase", "",
             "The acquire bench (benches/acquire.sp) takes the servo's blocks through a wake with the sequencer's timing from "
             "sources and the segments as a capacitor of the node's capacitance at the loop's frequencies. The 40-bit pattern, "
             "20 uA peak-to-peak around the average, starts 5 bits later for each phase, so that the acquisition ends at "
             f"{len(phases)} places in it. The sink's error is its current at the end of the second clamp less the light's average, "
             "the node's mean is taken over the pass (32 ns) before dvalid, against VREF, and the peak is the node's highest point "
             "while the sink acquires. Schematic, no mismatch.", "",
             "| corner | average, uA | sink error at release, uA | node at dvalid, lowest, mV (phase) | node at dvalid, highest, mV (phase) | node's peak while acquiring, mV |",
             "|---|---|---|---|---|---|"]
    for corner, level, low_error, high_error, low, low_phase, high, high_phase, peak in rows:
        lines.append(f"| {corner} | {level} | {low_error:+.2f} to {high_error:+.2f} | {low:+.0f} ({low_phase}) | "
                     f"{high:+.0f} ({high_phase}) | {peak:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--levels", required=True, help="average photocurrents in uA")
    parser.add_argument("--phases", required=True, help="phases, each starting the pattern 5 bits later")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        levels = [int(level) for level in args.levels.split()]
        phases = [int(phase) for phase in args.phases.split()]
        corners = args.corners.split()
        if not levels or not phases or not corners:
            raise SweepError("no levels, phases or corners")
        results = {}
        for corner in corners:
            for level in levels:
                results[(corner, level)] = {phase: read_run(Path(args.runs) / corner / f"{level}_{phase}.log", level, phase, corner)
                                            for phase in phases}
    except (SweepError, ValueError) as error:
        print(f"acquire_sweep: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(summary(results), phases, args.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
