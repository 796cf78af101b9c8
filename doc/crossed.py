#!/usr/bin/env python3
"""Figures of the short benches at the crossed corners, written as doc/crossed_corners.md (make crossed)."""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURES = {
    "link": [
        ("errors", "bit errors on the 40-bit pattern", "bits"),
        ("power_mw", "active power", "mW"),
        ("dvlatch_min_mv", "smallest latch-input difference at the latch instant", "mV"),
        ("vin_dev_mv", "mean node offset from VREF", "mV"),
    ],
    "offset": [
        ("offset_mv", "systematic input-referred offset", "mV"),
        ("transfer", "node-to-pair transfer", ""),
    ],
    "servo": [
        ("pm_deg", "servo phase margin", "deg"),
        ("fc_mhz", "servo crossover", "MHz"),
    ],
    "pd": [
        ("ipd_ua", "power-down current", "uA"),
        ("op_proper", "proper operating point (1 for yes)", ""),
    ],
    "wake": [
        ("wake_ns", "release to the first correct bit with dvalid high", "ns"),
        ("lead_ns", "data right before dvalid rises", "ns"),
        ("node_valid_mv", "node's mean over the pass before dvalid, against VREF", "mV"),
        ("vc_vref_mv", "V(VC) - VREF at the end of PRE", "mV"),
    ],
}

# why a corner earns a wake run, which costs about 4 CPU-minutes
WAKE_REASONS = {
    "sf_cold": "The pMOS side is slow at 1.62 V and 0 C, where the pMOS halves of the preset and acquisition "
               "gates carry the node near VREF with the least overdrive.",
    "fs_cold": "The nMOS side is slow at 1.62 V and 0 C. The sink needs its highest V_GS, so the acquisition "
               "starts closest to VREF, and the nMOS halves of the gates conduct least.",
    "ss_hv_hot": "Both types are slow and hot, and Co and Cf are at their largest, so the servo takes up "
                 "what the acquisition leaves over most slowly after release.",
}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class RunError(Exception):
    pass


def load_config(path, root):
    """Corners, rows and benches of a configuration and everything it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from error
    merged = {"corner": [], "spec": [], "bench": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(Path(root) / include, root)
        for key in merged:
            merged[key] += inner[key]
    source = "specification" if path.name.endswith(".limits.toml") else "project"
    merged["corner"] += data.get("corner", [])
    merged["spec"] += [dict(row, source=source) for row in data.get("spec", [])]
    merged["bench"] += data.get("bench", [])
    merged["own_corners"] = [corner["name"] for corner in data.get("corner", [])]
    return merged


def parse_figures(text):
    """Every value printed under a name, as name = number."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def pick(figures, name, where):
    """The one value printed under name; a missing, unreadable or changing value fails."""
    texts = figures.get(name)
    if not texts:
        raise RunError(f"{where}: {name} was not printed")
    try:
        values = {float(text) for text in texts}
    except ValueError as error:
        raise RunError(f"{where}: {name} is not a number ({texts[0]})") from error
    if len(values) != 1:
        raise RunError(f"{where}: {name} was printed with {len(values)} different values")
    value = values.pop()
    if not math.isfinite(value):
        raise RunError(f"{where}: {name} is {value}")
    return value


def read_run(runs, bench, corner, has_post):
    """Figures, netlist kind and CPU seconds of one bench at one corner."""
    folder = Path(runs) / bench / corner / "spec" / bench / corner
    logs = [folder / "run.log"] + ([folder / "post.log"] if has_post else [])
    text = ""
    for log in logs:
        if not log.is_file():
            raise RunError(f"{log}: missing")
        text += log.read_text(errors="replace") + "\n"
    figures = parse_figures(text)
    values = {name: pick(figures, name, f"{bench} at {corner}") for name, _, _ in FIGURES[bench]}

    table = Path(runs) / bench / corner / "spec" / "values.csv"
    try:
        with open(table, newline="") as handle:
            netlists = {row["netlist"] for row in csv.DictReader(handle)}
    except (OSError, KeyError, csv.Error) as error:
        raise RunError(f"{table}: {error}") from error
    if not netlists or "" in netlists or None in netlists:
        raise RunError(f"{table}: no netlist kind")

    return values, netlists, read_cpu(Path(runs) / bench / f"{corner}.cpu")


def read_cpu(path):
    """User plus system seconds from the last line of /usr/bin/time -f '%U %S %e'."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise RunError(f"{path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    try:
        user, system, _ = (float(field) for field in lines[-1].split())
    except (IndexError, ValueError) as error:
        raise RunError(f"{path}: no CPU time") from error
    return user + system


def limit_text(row, unit):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def rows_of(specs, bench, name):
    """Rows on one figure that a crossed corner can judge: single runs, not stretch.
    A row named at fewer corners serves for reference only, and only where no row
    of every corner covers the figure."""
    rows = [row for row in specs if row.get("figure") == f"{bench}.{name}"
            and "samples" not in row and not row.get("stretch")]
    binding = [row for row in rows if "corners" not in row]
    return binding, ([] if binding else rows)


def misses(specs, results, corners):
    """(binding, reference) statements of each figure outside a row, in corner order."""
    found = ([], [])
    for bench, by_corner in results.items():
        for name, label, unit in FIGURES[bench]:
            binding, reference = rows_of(specs, bench, name)
            for kind, rows in enumerate((binding, reference)):
                for row in rows:
                    for corner in corners:
                        if corner not in by_corner:
                            continue
                        value = by_corner[corner][0][name]
                        if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
                            found[kind].append(
                                f"At {corner}, the {bench} bench gives {number(value)}{' ' + unit if unit else ''} "
                                f"for the {label}, "
                                f"outside the {row['source']}'s row {row['name']} ({limit_text(row, unit)}"
                                + (f", named at {', '.join(row['corners'])})." if kind else ")."))
    return found


def wrong_sign(results, corners):
    """Link runs with no error whose smallest latch-input difference has the wrong sign."""
    found = []
    for corner in corners:
        run = results.get("link", {}).get(corner)
        if run and run[0]["errors"] == 0 and run[0]["dvlatch_min_mv"] <= 0:
            found.append(f"At {corner}, the smallest latch-input difference is {number(run[0]['dvlatch_min_mv'])} mV. "
                         "A bit reached the latch with the wrong sign and was decided right only through "
                         "the latch's own offset.")
    return found


def number(value):
    return f"{value:.4g}"


def corner_table(config, corners):
    by_name = {corner["name"]: corner for corner in config["corner"]}
    lines = ["| corner | process | supply, V | temperature, C | resistors and capacitors |",
             "|---|---|---|---|---|"]
    for name in corners:
        corner = by_name[name]
        rc = corner.get("res", "nominal")
        if corner.get("cap", "nominal") != rc:
            rc = f"res {rc}, cap {corner.get('cap', 'nominal')}"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {rc} |")
    return lines


def render(config, results, cpu, netlists, corners, benches, wake_corners, command, commit):
    crossed = config["own_corners"]
    known = [corner["name"] for corner in config["corner"]]
    columns = [name for name in crossed + known if name in corners + wake_corners]
    columns = list(dict.fromkeys(columns))
    not_run = [name for name in crossed if name not in columns]
    kinds = " and ".join(sorted(netlists))
    lines = [f"Written by `{command}` from runs on commit {commit}. Rerun it rather than editing this file.", "",
             "# Crossed corners", "",
             "The locked corners pair slow transistors with 1.62 V and high resistors and capacitors, and fast "
             "transistors with 1.98 V and low ones. Before the corners count as closed, each block's shortest "
             "bench is run once at the crossings that the supply range (1.62 to 1.98 V) and the temperature "
             "range (0 to 100 C) allow. These corners are defined in corners/crossed.toml, which includes "
             "signoff/hourglass.toml and stays out of CI. "
             "Every figure below is from one `signoff sim` run for each bench and corner, without mismatch "
             "samples, with the cells that signoff/hourglass.toml lists with a layout simulated extracted and "
             f"the others as schematics (signoff's netlist label for these runs: {kinds}).", "",
             "## Corners", ""]
    lines += corner_table(config, columns)
    lines += ["", "In the kit's models, process sf makes the nMOS faster and the pMOS slower than tt, and fs "
              "the reverse, so sf sets a fast nMOS pair against slow pMOS samplers."]
    if not_run:
        lines += ["", f"Not run for this file: {', '.join(not_run)}."]

    lines += ["", "## Figures", "",
              "| figure | bench | unit | " + " | ".join(columns) + " |",
              "|---|---|---|" + "---|" * len(columns)]
    for bench in benches:
        for name, label, unit in FIGURES[bench]:
            cells = []
            for corner in columns:
                run = results.get(bench, {}).get(corner)
                cells.append(number(run[0][name]) if run else "not run")
            lines.append(f"| {label} | {bench} | {unit} | " + " | ".join(cells) + " |")

    binding, reference = misses(config["spec"], results, columns)
    lines += ["", "## Limits missed", ""]
    if binding:
        lines += [f"- {text}" for text in binding]
    else:
        lines.append("No figure misses a row of the specification or of the project that holds at every corner.")
    for text in wrong_sign(results, columns):
        lines += ["", text]
    if reference:
        lines += ["", "The rows below are named at fewer corners, so these figures are for reference and bind nothing.", ""]
        lines += [f"- {text}" for text in reference]

    lines += ["", "## Wake corners", "",
              "The wake bench takes about 4 CPU-minutes a run, so make crossed runs it only at the corners "
              "that stress the preset and the acquisition most (WAKE_CORNERS). By default these are:", ""]
    lines += [f"- {corner}: {reason}" for corner, reason in WAKE_REASONS.items()]
    lines.append("")
    if wake_corners:
        lines.append(f"The wake bench was run for this file at {', '.join(wake_corners)}.")
        chosen = [corner for corner in wake_corners if corner not in WAKE_REASONS]
        if chosen:
            lines.append(f"Of these, {', '.join(chosen)} were chosen on the command line, with no reason recorded here.")
    else:
        lines.append("The wake bench was not run for this file.")

    lines += ["", "## CPU time", "",
              "CPU minutes of each run (user and system time of `signoff sim` and its ngspice), on a loaded machine.", "",
              "| bench | " + " | ".join(columns) + " |",
              "|---|" + "---|" * len(columns)]
    for bench in benches:
        cells = [f"{cpu[bench][corner] / 60:.2f}" if corner in cpu.get(bench, {}) else "not run" for corner in columns]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    total = sum(seconds for by_corner in cpu.values() for seconds in by_corner.values())
    lines += ["", f"The runs took {total / 60:.1f} CPU-minutes in all."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--wake-corners", default="")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    corners = args.corners.split()
    benches = args.benches.split()
    wake_corners = args.wake_corners.split()

    try:
        if not args.commit.strip():
            raise RunError("the commit of the runs is not known")
        config = load_config(args.config, ".")
        known = [corner["name"] for corner in config["corner"]]
        for name in corners + wake_corners:
            if name not in known:
                raise RunError(f"{name}: no such corner in {args.config}")
        for bench in benches:
            if bench not in FIGURES or bench == "wake":
                raise RunError(f"{bench}: not a short bench of this report")
        posts = {bench["name"]: "post" in bench for bench in config["bench"]}
        for bench in benches + (["wake"] if wake_corners else []):
            if bench not in posts:
                raise RunError(f"{bench}: no such bench in {args.config}")

        plan = [(bench, corner) for bench in benches for corner in corners]
        plan += [("wake", corner) for corner in wake_corners]
        results, cpu, netlists = {}, {}, set()
        for bench, corner in plan:
            values, kinds, seconds = read_run(args.runs, bench, corner, posts[bench])
            results.setdefault(bench, {})[corner] = (values, kinds)
            cpu.setdefault(bench, {})[corner] = seconds
            netlists |= kinds
    except RunError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    shown = benches + (["wake"] if wake_corners else [])
    text = render(config, results, cpu, netlists, corners, shown, wake_corners, args.command, args.commit)
    Path(args.out).write_text(text)
    print(f"crossed: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
