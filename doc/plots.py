#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run (make plots)."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import link_post  # noqa: E402
import servo_step_post  # noqa: E402
import wake_post  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wake_sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def link_plot(run, output):
    time, waves = link_post.read_wrdata(run / "spec/link/tt/link.dat", link_post.COLUMNS)
    bits = link_post.read_pattern("tests/cases/pattern40.txt")
    first = len(bits) * (link_post.PASSES - 1)
    start = link_post.bit_times(first)[0] - 0.5
    window = (time >= start) & (time <= start + len(bits) * link_post.BIT_NS + 0.5)
    figure, (node, data) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    node.plot(time[window], waves["vin"][window] * 1e3, color="black", linewidth=0.8)
    node.set_ylabel("VIN (mV)")
    decided = link_post.decide(time, waves, bits, 1.8)
    for index in range(first, first + len(bits)):
        capture = link_post.bit_times(index)[3]
        level = link_post.at(time, waves[f"d{index % 5}"], capture)
        data.plot(capture, index % 5, "o", color="red" if index - first in decided else ("black" if level > 0.9 else "white"),
                  markeredgecolor="black", markersize=5)
    data.set_yticks(range(5), [f"D{k}" for k in range(5)])
    data.set_xlabel("time (ns)")
    node.set_title("link bench, last pass of the pattern, tt (extracted hg_core and hg_segment)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def servo_plot(run, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    for corner in CORNERS:
        data = np.loadtxt(run / f"spec/servo/{corner}/servo_loop.dat")
        frequency, gain, angle = data[:, 0], data[:, 1], data[:, 3]
        magnitude.semilogx(frequency, 20 * np.log10(gain), linewidth=0.8, label=corner)
        phase.semilogx(frequency, angle, linewidth=0.8)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|L| (dB)")
    magnitude.set_ylim(-60, 80)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("servo loop gain, Tian probe at VG (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def wake_plot(run, output):
    time, waves = link_post.read_wrdata(run / "spec/wake/tt/wake.dat", wake_post.COLUMNS)
    figure, (node, logic) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    node.plot(time, waves["vin"] * 1e3, color="black", linewidth=0.5)
    node.set_ylabel("VIN (mV)")
    node.set_ylim(800, 1300)
    logic.plot(time, waves["d0"], color="grey", linewidth=0.5, label="D0")
    logic.plot(time, waves["dvalid"], color="black", linewidth=1.0, label="dvalid")
    logic.set_ylabel("V")
    logic.set_xlabel("time (ns)")
    logic.legend(fontsize=7, loc="upper left")
    for axis in (node, logic):
        axis.axvline(wake_post.RELEASE_NS, color="grey", linewidth=0.5, linestyle="--")
    node.set_title(f"wake bench, release from power-down at {wake_post.RELEASE_NS:g} ns, tt (extracted segments)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def step_plot(runs, output):
    figure, node = plt.subplots(1, 1, figsize=(7, 3))
    for corner in ("ff_cold", "ss_hot"):
        time, waves = link_post.read_wrdata(runs / corner / f"spec/servo_step/{corner}/servo_step.dat", servo_step_post.COLUMNS)
        pass_ns = 40 * link_post.BIT_NS
        grid = np.arange(time[0] + pass_ns, time[-1], 1.0)
        integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (waves["vin"][1:] + waves["vin"][:-1]))])
        mean = (np.interp(grid, time, integral) - np.interp(grid - pass_ns, time, integral)) / pass_ns
        node.plot(grid, (mean - 1.0) * 1e3, linewidth=0.9, label=corner)
    node.set_ylabel("VIN mean - VREF (mV)")
    node.set_xlabel("time (ns)")
    node.legend(fontsize=7)
    node.set_title("2 uA step of average photocurrent at 80.2 ns (step bench, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def sweep_plot(runs, output):
    levels, wakes, datas, failed = [], [], [], []
    for log in sorted(runs.glob("*.log"), key=lambda path: int(path.stem)):
        wake, data, _ = wake_sweep.read_run(log, int(log.stem))
        if wake is None:
            failed.append(int(log.stem))
        else:
            levels.append(int(log.stem))
            wakes.append(wake)
            datas.append(data)
    figure, axis = plt.subplots(1, 1, figsize=(7, 3))
    if failed:
        axis.plot(failed, [1050] * len(failed), "x", color="red", label="no correct stretch with dvalid before the run ends")
    axis.plot(levels, wakes, "o-", color="black", label="first correct bit with dvalid high")
    axis.plot(levels, datas, "s--", color="grey", label="first bit of the correct stretch")
    axis.axhline(1000, color="red", linewidth=0.5)
    axis.set_xlabel("average photocurrent (uA)")
    axis.set_ylabel("time after release (ns)")
    axis.set_ylim(0, 1100)
    axis.legend(fontsize=7)
    axis.set_title("wake time against the average photocurrent, tt (extracted segments)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/hourglass")
    parser.add_argument("--step-runs", help="run folders of make servo-step")
    parser.add_argument("--sweep-runs", help="run folders of make wake-sweep")
    args = parser.parse_args()
    run = Path(args.run)
    link_plot(run, "doc/link_tt.png")
    servo_plot(run, "doc/servo_loop.png")
    wake_plot(run, "doc/wake_tt.png")
    if args.step_runs:
        step_plot(Path(args.step_runs), "doc/servo_step.png")
    if args.sweep_runs:
        sweep_plot(Path(args.sweep_runs), "doc/wake_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
