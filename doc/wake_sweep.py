#!/usr/bin/env python3
"""Wake against the average photocurrent at each corner, and in mismatch samples, from the runs of make wake-sweep."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^wake_(\d+) (\w+): (.*)$")
NAMES = ("wake_ns", "data_ns", "lead_ns", "node_valid_mv")
SAMPLE = re.compile(r"_sample_(\d+)$")


class SweepError(Exception):
    pass


def figures(text, where):
    """The four figures of one run from its 'name=value' or 'name = value' items, or None where the run gave none."""
    values = dict(re.findall(r"(\w+) ?= ?([^\s,]+)", text))
    if not all(name in values for name in NAMES[:3]):
        return None
    try:
        return tuple(float(values[name]) if name in values else None for name in NAMES)
    except ValueError as error:
        raise SweepError(f"{where}: unreadable figure ({error})") from error


def read_run(log, level, corner):
    """Figures of one run at one level and corner, or None and the reason it gave none."""
    path = Path(log)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or (int(match.group(1)), match.group(2)) != (level, corner):
            continue
        found = figures(match.group(3), path)
        return (found, "") if found else (None, match.group(3).strip())
    raise SweepError(f"{path}: no line for wake_{level} at {corner}")


def read_samples(folder, corner):
    """Figures of every mismatch sample of the wake bench at one corner, from the samples' post logs."""
    bench = Path(folder) / "spec" / "wake"
    samples = sorted((int(SAMPLE.search(path.name).group(1)), path) for path in bench.glob(f"{corner}_sample_*")
                     if SAMPLE.search(path.name))
    if not samples:
        raise SweepError(f"{bench}: no mismatch sample at {corner}")
    rows = []
    for number, path in samples:
        log = path / "post.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        # the node's mean is printed by the deck, the times by the post
        deck = path / "run.log"
        node = re.findall(r"^node_valid_mv = (\S+)", deck.read_text(errors="replace"), re.MULTILINE) if deck.is_file() else []
        found = figures(text + (f"\nnode_valid_mv = {node[-1]}" if node else ""), log)
        rows.append((number, found, "" if found else (text.strip().splitlines() or ["no post log"])[-1]))
    return rows


def cell(value, digits="g"):
    return "-" if value is None else format(value, digits)


def render(rows, samples, nominal_ua, commit):
    lines = [f"Written by `make wake-sweep` from runs on commit {commit}. Rerun it rather than editing this file.", "",
             "# Wake against the average photocurrent", "",
             "The wake bench (benches/wake.sp) releases the channel from power-down with the light on, with the 40-bit "
             f"pattern at 20 uA peak-to-peak around averages from 0.5 to 1.5 of I_nom = 4 x IREF = {nominal_ua:g} uA. "
             "Every segment is extracted and the other blocks are schematics, as in the sign-off configuration. "
             "wake_ns runs from the release to the first correct bit with dvalid high, data_ns to the first bit of the stretch "
             "of correct bits that lasts to the end of the run, and lead_ns the time from that bit to dvalid's rise. "
             "The node's mean is taken over the pass (32 ns) before dvalid rises, against VREF.",
             "", "| corner | average, uA | of I_nom | wake_ns | data_ns | lead_ns | node at dvalid, mV | run |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, level, found, reason in rows:
        share = f"{level / nominal_ua:.3g}"
        if found is None:
            lines.append(f"| {corner} | {level} | {share} | failed | failed | failed | - | {reason} |")
        else:
            wake, data, lead, node = found
            lines.append(f"| {corner} | {level} | {share} | {wake:g} | {data:g} | {lead:g} | {cell(node, '.0f')} | figures printed |")
    if samples:
        lines += ["", "## Mismatch samples at I_nom", "",
                  "The wake bench with the kit's mismatch, fixed seeds, at the corners below.", "",
                  "| corner | sample | wake_ns | data_ns | lead_ns | node at dvalid, mV | run |", "|---|---|---|---|---|---|---|"]
        for corner, number, found, reason in samples:
            if found is None:
                lines.append(f"| {corner} | {number} | failed | failed | failed | - | {reason} |")
            else:
                wake, data, lead, node = found
                lines.append(f"| {corner} | {number} | {wake:g} | {data:g} | {lead:g} | {cell(node, '.0f')} | figures printed |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--levels", required=True, help="average photocurrents in uA")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--mismatch", default="", help="corners of the runs with mismatch samples")
    parser.add_argument("--nominal-ua", type=float, default=40.0)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        levels = [int(level) for level in args.levels.split()]
        corners = args.corners.split()
        if not levels or not corners:
            raise SweepError("no levels or corners")
        rows = [(corner, level, *read_run(runs / corner / f"{level}.log", level, corner))
                for corner in corners for level in levels]
        samples = [(corner, number, found, reason) for corner in args.mismatch.split()
                   for number, found, reason in read_samples(runs / "mismatch" / corner, corner)]
    except (SweepError, ValueError) as error:
        print(f"wake_sweep: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(rows, samples, args.nominal_ua, args.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
