#!/usr/bin/env python3
"""The offset bench's sigma split by device group, with the kit's mismatch on one group at a time."""
import argparse
import math
import re
import resource
import statistics
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/hourglass.toml"
BENCH = "offset"
CORE = "hg_core"
PREFIX = "split_"
GROUPS = ("pair", "samplers", "dummies", "latch", "rest", "outside")
LABELS = {
    "pair": "pair MPA, MPB",
    "samplers": "samplers MSA, MSB",
    "dummies": "dummies MDA, MDB",
    "latch": "latch (hg_latch)",
    "rest": "rest of the segment",
    "outside": "outside the segment",
    "all": "all on",
    "plain": "all on, sign-off order",
}
DEVICE = re.compile(r"sky130_fd_pr__\w+")
OFFSET = re.compile(r"^offset_mv = (\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"_sample_(\d+)$")
SEARCH_STEP_MV = 0.25


class SplitError(Exception):
    pass


def read_offset(log):
    path = Path(log)
    if not path.is_file():
        raise SplitError(f"{path}: missing")
    found = OFFSET.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise SplitError(f"{path}: {len(found)} lines of offset_mv, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise SplitError(f"{path}: unreadable offset_mv ({error})") from error
    if not math.isfinite(value):
        raise SplitError(f"{path}: offset_mv is {value}")
    return value


def read_samples(folder, bench, corner, samples):
    runs = Path(folder) / "spec" / bench
    numbers = sorted(int(SAMPLE.search(path.name).group(1)) for path in runs.glob(f"{corner}_sample_*") if SAMPLE.search(path.name))
    if numbers != list(range(1, samples + 1)):
        raise SplitError(f"{runs}: {len(numbers)} samples at {corner}, not 1 to {samples}")
    return [read_offset(runs / f"{corner}_sample_{number}" / "run.log") for number in numbers]


def spread(values):
    if len(values) < 2:
        raise SplitError(f"{len(values)} samples give no sigma")
    return statistics.fmean(values), statistics.stdev(values)


def root_sum_square(sigmas):
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def summed_shifts(nominal, groups):
    """Each sample's shift from the nominal offset added over the groups, as if the shifts added linearly."""
    if len({len(values) for values in groups}) != 1:
        raise SplitError(f"the groups have {sorted({len(values) for values in groups})} samples, not one count")
    return [nominal + sum(values - nominal for values in sample) for sample in zip(*groups)]


def summary(nominal, found):
    rows = [(LABELS[group], *reversed(spread(found[group])), len(found[group])) for group in (*GROUPS, "all", "plain")]
    rows.append(("root-sum-square of the groups", root_sum_square(spread(found[group])[1] for group in GROUPS), None, None))
    summed = summed_shifts(nominal, [found[group] for group in GROUPS])
    rows.append(("groups' shifts summed by sample", *reversed(spread(summed)), len(summed)))
    return rows


def printed_sigma(text, bench, corner):
    """The sigma of offset_mv as signoff printed it for the bench's mismatch samples, 0 where they all read the same."""
    match = re.search(rf"^{bench} {corner} mismatch: .*?\boffset_mv=[^,(\s]+(?:\(sigma ([^)]+)\))?", text, re.MULTILINE)
    if not match:
        raise SplitError(f"signoff printed no offset_mv for the samples of {bench} at {corner}")
    return match.group(1) or "0"


# deck

def cards(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def model(line):
    return re.split(r"\s+(?:params:|\S+\s*=)", line)[0].split()[-1]


def is_device(line):
    return line[:1].lower() == "x" and bool(DEVICE.fullmatch(model(line)))


def terminals(line):
    return line.split()[1:line.split().index(model(line))]


def device_group(line):
    nets = terminals(line)
    kind = model(line)
    if any(net.startswith("xseg_xlatch_") for net in nets):
        return "latch"
    if any(net.startswith("xseg_xclk_") for net in nets):
        return "rest"
    if "fet" in kind:
        drain, gate, source = nets[:3]
        if gate in ("xseg_ga", "xseg_gb") and "VIN" in (drain, source):
            return "samplers"
        if gate in ("xseg_gab", "xseg_gbb") and drain == source:
            return "dummies"
        if gate in ("xseg_xsample_ha", "xseg_xsample_hb"):
            return "pair"
    if any(net.startswith("xseg_") for net in nets):
        return "rest"

    # shorted dummies of the drawing
    if len(set(nets[:3] if "fet" in kind else nets[:2])) == 1:
        return "rest"
    return "outside"


def subcircuits(text):
    found, name = {}, None
    for line in cards(text):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[:1] and words[0].lower() == ".ends":
            name = None
        elif name and words and not line.startswith("*"):
            found[name][1].append(line)
    return found


def switch(on):
    return f".param mismatch_factor={1 if on else 0}"


def split_core(ports, lines, group):
    members = {name: [line for line in lines if is_device(line) and device_group(line) == name] for name in GROUPS}
    if empty := [name for name in GROUPS if not members[name]]:
        raise SplitError(f"no device of the extracted {CORE} falls in {', '.join(empty)}: have its nets been renamed?")
    out = [f".subckt {PREFIX}{CORE} {' '.join(ports)}"]
    parts = []
    for name in GROUPS:
        nets = list(dict.fromkeys(net for line in members[name] for net in terminals(line)))
        out.append(f"x{PREFIX}{name} {' '.join(nets)} {PREFIX}{CORE}_{name}")
        parts += [f".subckt {PREFIX}{CORE}_{name} {' '.join(nets)}", switch(group in (name, "all")), *members[name], ".ends"]
    out += [line for line in lines if not is_device(line)]
    return out + [".ends"] + parts


def split_deck(cells, body, group):
    """The bench's deck with the kit's mismatch on the group alone, or as it is for plain.

    Its cells are renamed, since signoff would put its own in their place.
    """
    blocks = subcircuits(cells)
    if CORE not in blocks:
        raise SplitError(f"no {CORE} among the bench's cells")
    divided = group != "plain"
    switches = [switch(group in ("outside", "all"))] * divided
    out = [f"offset split: mismatch on {group}"]
    for name, (ports, lines) in blocks.items():
        if name == CORE and divided:
            out += split_core(ports, lines, group)
        else:
            out += [f".subckt {PREFIX}{name} {' '.join(ports)}", *switches, *lines, ".ends"]
    block = []
    for line in cards(body):
        first = line.split()[0].lower() if line.split() else ""
        if first == ".subckt" or block:
            block.append(line)
            if first == ".ends":
                devices = any(map(is_device, block))
                out += [block[0], *switches * devices, *(rename(line, blocks) for line in block[1:])]
                block = []
            continue
        if is_device(line):
            raise SplitError(f"a device of the kit outside any cell: {line}")
        out.append(rename(line, blocks))
    return "\n".join(out) + "\n"


def rename(line, cells):
    if line[:1].lower() == "x" and model(line) in cells:
        return re.sub(rf"(?<=\s){re.escape(model(line))}(?=\s|$)", PREFIX + model(line), line, count=1)
    return line


def bench_body(deck):
    """What signoff ran after its header and cells, up to the end of the control block, with its includes read in."""
    text = Path(deck).read_text(errors="replace")
    match = re.search(r"^\.include cells\.spice\n(.*?^\.endc\n)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SplitError(f"{deck}: no body between '.include cells.spice' and '.endc'")
    return match.group(1)


# runs

def signoff_sim(config, bench, corner, samples, jobs, folder, reuse):
    """The CPU seconds of one run of signoff sim, whose status is left aside, since it exits 1 on a missed row."""
    log = folder.with_suffix(".log")
    if not (reuse and log.is_file()):
        folder.parent.mkdir(parents=True, exist_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs),
                            "--out", str(folder)], stdout=out, stderr=subprocess.STDOUT, check=False)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        log.with_suffix(".cpu").write_text(f"{seconds:.1f}\n")
    return float(log.with_suffix(".cpu").read_text())


def simulate(config, bench, corner, samples, jobs, folder, reuse):
    seconds = signoff_sim(config, bench, corner, samples, jobs, folder, reuse)
    log = folder.with_suffix(".log")
    try:
        values = read_samples(folder, bench, corner, samples) if samples else [read_offset(folder / "spec" / bench / corner / "run.log")]
    except SplitError as error:
        last = (log.read_text(errors="replace").strip().splitlines() or ["nothing"])[-1]
        raise SplitError(f"{error} ({log} ends with: {last})") from error
    if samples:
        printed, own = printed_sigma(log.read_text(errors="replace"), bench, corner), format(spread(values)[1], ".3g")
        if printed != own:
            raise SplitError(f"{log}: signoff's sigma of offset_mv is {printed}, that of the run logs {own}")
    return values, seconds


def write_config(path, decks):
    lines = [f'include = "{CONFIG}"']
    for name, deck in decks.items():
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
    path.write_text("\n".join(lines) + "\n")


def split(runs, corners, samples, jobs, reuse):
    """{corner: (nominal, {group: offsets}, CPU seconds)}.

    The sign-off deck runs once, at the first corner, and every other run takes its copies, so that a tree that changes
    meanwhile does not enter the figures. The extracted cells do not depend on the corner.
    """
    first = corners[0]
    signed, seconds = simulate(CONFIG, BENCH, first, samples, jobs, runs / "source", reuse)
    source = runs / "source" / "spec" / BENCH / first
    cells, body = (source / "cells.spice").read_text(), bench_body(source / "run.sp")
    decks = {}
    for group in (*GROUPS, "all", "plain", "none"):
        deck = runs / "decks" / f"{group}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(split_deck(cells, body, group))
        decks[f"split_{group}"] = deck
    config = runs / "split.toml"
    write_config(config, decks)

    results = {}
    for corner in corners:
        (nominal,), cost = simulate(config, "split_plain", corner, 0, 1, runs / corner / "nominal", reuse)
        quiet, more = simulate(config, "split_none", corner, 2, jobs, runs / corner / "none", reuse)
        if any(value != nominal for value in quiet):
            raise SplitError(f"at {corner} the deck with every group off read {quiet} mV, not the nominal {nominal} mV")
        found = {}
        for group in (*GROUPS, "all", "plain"):
            found[group], spent = simulate(config, f"split_{group}", corner, samples, jobs, runs / corner / group, reuse)
            more += spent
        if corner == first and (found["plain"] != signed or nominal != read_offset(source / "run.log")):
            raise SplitError(f"at {corner} the copy of the sign-off deck does not read as the deck itself")
        results[corner] = (nominal, found, seconds * (corner == first) + cost + more)
    return results


# document

def render(results, command, commit, samples):
    first = next(iter(results))
    nominals = " and ".join(f"{nominal:g} mV at {corner}" for corner, (nominal, _, _) in results.items())
    seconds = sum(entry[2] for entry in results.values())
    lines = [f"Written by `{command}` from runs of the extracted segment on commit {commit}. Rerun it rather than editing this file.", "",
             "# Offset sigma by device group", "",
             f"The offset bench (benches/offset.sp) runs through `signoff sim` with {samples} fixed-seed mismatch samples at each corner. "
             f"The sign-off deck, with the segment extracted from its drawing, ran once at {first}, and every run here takes copies of it, "
             "so that changes to the tree during the runs stay out of the figures.", "",
             "A copy of the deck divides the devices among subcircuits, one for each group, and each subcircuit sets the kit's "
             "mismatch_factor to 1 where its group is on and to 0 elsewhere. Every device still draws its random numbers and the division "
             "is the same in every copy, so each group has the draws of the all-on row. These are not the sign-off run's draws, since the "
             "division changes the order in which the devices draw. The undivided copy keeps that order, and it read the sign-off run "
             f"sample by sample at {first}. With every group off, each sample reads the nominal offset.", "",
             "The rest of the segment is its clock gates, tail, cascodes, loads and common-source capacitor, with the drawing's shorted "
             "dummies. Outside the segment are the input node, the bias, the clock inputs, the bench's reference mirror and the output buffer. "
             f"Without mismatch the bench reads {nominals}, and its search resolves the offset to {SEARCH_STEP_MV:g} mV. The last row of "
             "each corner adds each sample's shift from the nominal offset over the six groups, which gives the all-on figures where the "
             f"shifts add linearly. The runs took {seconds / 3600:.1f} CPU hours.", "",
             "| group | corner | sigma, mV | mean, mV | samples |", "|---|---|---|---|---|"]
    for corner, (nominal, found, _) in results.items():
        for label, sigma, mean, count in summary(nominal, found):
            lines.append(f"| {label} | {corner} | {sigma:.2f} | {'-' if mean is None else format(mean, '.2f')} | {count or '-'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt ss_hot")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--runs", default="build/split")
    parser.add_argument("--out", default="doc/offset_split.md")
    parser.add_argument("--command", help="the command to name in the document")
    parser.add_argument("--reuse", action="store_true", help="take the runs already in the folder")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        corners = args.corners.split()
        if not corners or args.samples < 2:
            raise SplitError("no corners, or fewer than two samples")
        runs.mkdir(parents=True, exist_ok=True)
        if not (args.reuse and (runs / "commit").is_file()):
            commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True).stdout
            (runs / "commit").write_text(commit)
        commit = (runs / "commit").read_text().strip()
        results = split(runs, corners, args.samples, args.jobs, args.reuse)
    except (SplitError, OSError, subprocess.CalledProcessError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1
    command = args.command or f'doc/offset_split.py --corners "{args.corners}" --samples {args.samples}'
    Path(args.out).write_text(render(results, command, commit, args.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
