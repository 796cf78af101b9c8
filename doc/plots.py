#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run (make plots)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import link_post  # noqa: E402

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


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hourglass")
    link_plot(run, "doc/link_tt.png")
    servo_plot(run, "doc/servo_loop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
