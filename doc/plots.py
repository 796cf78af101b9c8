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

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench as model_bench  # noqa: E402
from model import channel  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}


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
    node.set_ylim(700, 1200)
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
    node.set_title("2 uA step of average photocurrent at 80.2 ns (step bench, extracted segments)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def sweep_plot(runs, output):
    """Lead of the data over dvalid and the node at dvalid against the average photocurrent, each corner."""
    figure, (lead_axis, node_axis) = plt.subplots(1, 2, figsize=(8, 3))
    for corner in CORNERS:
        levels, leads, nodes, failed = [], [], [], []
        for log in sorted((runs / corner).glob("*.log"), key=lambda path: int(path.stem)):
            found, _ = wake_sweep.read_run(log, int(log.stem), corner)
            if found is None:
                failed.append(int(log.stem))
                continue
            levels.append(int(log.stem))
            leads.append(found[2])
            nodes.append(found[3])
        line = lead_axis.plot(levels, leads, "o-", linewidth=0.9, label=corner)[0]
        node_axis.plot(levels, nodes, "o-", linewidth=0.9, color=line.get_color())
        if failed:
            lead_axis.plot(failed, [0] * len(failed), "x", color="red")
    lead_axis.axhline(40, color="red", linewidth=0.5)
    lead_axis.set_xlabel("average photocurrent (uA)")
    lead_axis.set_ylabel("data right before dvalid (ns)")
    lead_axis.set_ylim(0, 200)
    lead_axis.legend(fontsize=7)
    node_axis.set_xlabel("average photocurrent (uA)")
    node_axis.set_ylabel("node at dvalid - VREF (mV)")
    figure.suptitle("wake against the average photocurrent (extracted segments)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def model_runs(run, nominal, corner):
    """Parameters of the model at a corner: the run without mismatch of make model first, then
    the mismatch samples of the sign-off run."""
    folders = [nominal / f"model_{corner}/spec/model/{corner}"]
    folders += sorted((run / "spec/model").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise SystemExit(f"no mismatch samples of the model at {corner} in {run}")
    return [model_bench.load_parameters(folder / model_bench.PARAMETERS) for folder in folders]


def last_pass(bits, params):
    result = channel.simulate(bits * model_bench.PASSES, params)
    return result.step[-len(bits):]


def ber_plot(run, nominal, output):
    bits = link_post.read_pattern("tests/cases/pattern40.txt")
    swings = np.linspace(4e-6, 40e-6, 200)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    crossing = []
    for index, (params, _) in enumerate(model_runs(run, nominal, "ss_hot")):
        sigma = channel.noise(params)["total"]
        step = last_pass(bits, params)
        # each sample in the polarity that its own offset makes worse, as the model bench takes it
        worse = max((1, -1), key=lambda polarity: channel.swing_for(1e-12, step, bits, polarity, params.offset, sigma))
        rate = channel.worst_bit_rate(swings, step, bits, worse, params.offset, sigma)
        axes.semilogy(swings * 1e6, rate, color="black" if index == 0 else "grey",
                      linewidth=1.2 if index == 0 else 0.4)
        if index:
            crossing.append(channel.swing_either(1e-12, step, bits, params.offset, sigma))
    three_sigma = np.mean(crossing) + 3 * np.std(crossing, ddof=1)
    axes.axhline(1e-12, color="grey", linewidth=0.5)
    axes.axvline(18, color="red", linewidth=0.6)
    axes.axvline(three_sigma * 1e6, color="black", linestyle="--", linewidth=0.6)
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("photocurrent swing, peak to peak (uA)")
    axes.set_ylabel("BER of the worst bit")
    axes.set_title(f"model, ss_hot: no mismatch (black), {len(crossing)} samples (grey),\n"
                   f"mean + 3 sigma at 1e-12 {three_sigma * 1e6:.1f} uA (dashed), limit 18 uA (red)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def bits_plot(run, nominal, output, corner="ss_hot"):
    """Latch-input difference of every bit of the pattern's last pass: link bench and model."""
    bits = link_post.read_pattern("tests/cases/pattern40.txt")
    time, waves = link_post.read_wrdata(run / f"spec/link/{corner}/link.dat", link_post.COLUMNS)
    hold_delay = link_post.rising_delay(time, waves["ga0"], SUPPLY[corner], link_post.PHASE_NS)
    latch_delay = link_post.latch_delay(time, waves["lck0"], SUPPLY[corner])
    _, _, latch = link_post.signed_steps(time, waves, bits, hold_delay, latch_delay)
    transistors = np.array([latch[p] for p in range(len(bits))])
    params, _ = model_runs(run, nominal, corner)[0]
    result = channel.simulate(bits * model_bench.PASSES, params)
    signs = np.where(np.array(bits) > 0, 1.0, -1.0)
    model = 1e3 * signs * result.latch[-len(bits):]
    figure, axes = plt.subplots(figsize=(7, 3.2))
    positions = np.arange(len(bits))
    axes.plot(positions, transistors, "o", color="black", markersize=4, label="link bench (extracted segments)")
    axes.plot(positions, model, "x", color="red", markersize=5, label="model")
    axes.set_xlabel("bit of the pattern")
    axes.set_ylabel("latch input, right sign positive (mV)")
    axes.set_ylim(0, None)
    axes.legend(fontsize=7)
    axes.set_title(f"every bit at {corner}, no mismatch: smallest {transistors.min():.1f} mV (link),"
                   f" {model.min():.1f} mV (model)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def bathtub_plot(run, nominal, output):
    bits = link_post.read_pattern("tests/cases/pattern40.txt")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    phases = model_bench.PHASES_UI
    for index, (params, _) in enumerate(model_runs(run, nominal, "tt")):
        sigma = channel.noise(params)["total"]
        rates = channel.bathtub(bits, params, sigma, params.offset, phases * channel.BIT_S, model_bench.PASSES)
        axes.semilogy(phases, np.maximum(rates, 1e-30), color="black" if index == 0 else "grey",
                      linewidth=1.2 if index == 0 else 0.4)
    axes.axhline(1e-12, color="grey", linewidth=0.5)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("phase of the light against the hold instants (UI)")
    axes.set_ylabel("BER")
    axes.set_title("model at tt, 20 uA pp: no mismatch (black) and 12 mismatch samples (grey)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/hourglass")
    parser.add_argument("--step-runs", help="run folders of make servo-step")
    parser.add_argument("--sweep-runs", help="run folders of make wake-sweep")
    parser.add_argument("--model-runs", default="build/model_runs", help="run folders of make model")
    args = parser.parse_args()
    run = Path(args.run)
    link_plot(run, "doc/link_tt.png")
    servo_plot(run, "doc/servo_loop.png")
    wake_plot(run, "doc/wake_tt.png")
    ber_plot(run, Path(args.model_runs), "doc/ber_swing.png")
    bits_plot(run, Path(args.model_runs), "doc/model_bits.png")
    bathtub_plot(run, Path(args.model_runs), "doc/bathtub_tt.png")
    if args.step_runs:
        step_plot(Path(args.step_runs), "doc/servo_step.png")
    if args.sweep_runs:
        sweep_plot(Path(args.sweep_runs), "doc/wake_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
