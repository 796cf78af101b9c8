#!/usr/bin/env python3
"""Wake time against the average photocurrent, from the runs of make wake-sweep."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^wake_(\d+) (\w+): (.*)$")


class SweepError(Exception):
    pass


def read_run(log, level):
    """wake_ns and data_ns of one run, or the reason it gave none."""
    path = Path(log)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or int(match.group(1)) != level:
            continue
        values = dict(item.split("=", 1) for item in match.group(3).split(", ") if "=" in item)
        if "wake_ns" in values and "data_ns" in values:
            try:
                return float(values["wake_ns"]), float(values["data_ns"]), ""
            except ValueError as error:
                raise SweepError(f"{path}: unreadable figure ({error})") from error
        return None, None, match.group(3).strip()
    raise SweepError(f"{path}: no line for wake_{level}")


def render(rows, nominal_ua, corner, commit):
    lines = [f"Written by `make wake-sweep` from runs on commit {commit}. Rerun it rather than editing this file.", "",
             "# Wake time against the average photocurrent", "",
             f"The wake bench (benches/wake.sp) releases the channel from power-down with the light on, at {corner}, "
             f"with the 40-bit pattern at 20 uA peak-to-peak around averages from 0.75 to 1.25 of I_nom = 4 x IREF = {nominal_ua:g} uA. "
             "Every segment is extracted and the other blocks are schematics, as in the sign-off configuration. "
             "wake_ns runs from the release to the first correct bit with dvalid high, data_ns to the first bit of the stretch of correct bits that lasts to the end of the run.",
             "", "| average photocurrent, uA | of I_nom | wake_ns | data_ns | run |", "|---|---|---|---|---|"]
    for level, wake, data, reason in rows:
        share = f"{level / nominal_ua:.3g}"
        if wake is None:
            lines.append(f"| {level} | {share} | failed | failed | {reason} |")
        else:
            lines.append(f"| {level} | {share} | {wake:g} | {data:g} | figures printed |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--levels", required=True, help="average photocurrents in uA")
    parser.add_argument("--nominal-ua", type=float, default=40.0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        levels = [int(level) for level in args.levels.split()]
        if not levels:
            raise SweepError("no levels")
        rows = [(level, *read_run(Path(args.runs) / f"{level}.log", level)) for level in levels]
    except (SweepError, ValueError) as error:
        print(f"wake_sweep: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(rows, args.nominal_ua, args.corner, args.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
