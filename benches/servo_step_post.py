#!/usr/bin/env python3
"""Recovery of the servo from a step of average photocurrent, read from the waveforms of the servo_step bench."""
import os
import sys
from pathlib import Path

import numpy as np

from link_post import BenchError, read_wrdata

PERIOD_NS = 32.0        # one pass of the 40-bit pattern
STEP_NS = 80.2          # centre of the step's edge, the start of the third pass
STEP_UA = 2.0
BAND_MV = 10.0          # the node's mean counts as back within this of its mean before the step
FRAME_NS = 4.0
FILTER_OHM = 1.125e6    # hg_filter's two arms from the node to VREF
VREF = 1.0
TAIL_SHARE = 0.7        # the tail fit starts once the excursion has fallen to this share of its peak
COLUMNS = ["vin", "vg", "isink"]


def resample(time, waves, step_ns=0.01):
    grid = np.arange(time[0], time[-1], step_ns)
    return grid, {name: np.interp(grid, time, wave) for name, wave in waves.items()}


def running_mean(grid, wave, width_ns):
    """Mean over a window of width_ns centred on each point; nan where the window leaves the data."""
    count = int(round(width_ns / (grid[1] - grid[0])))
    cumulative = np.concatenate(([0.0], np.cumsum(wave)))
    mean = np.full(len(wave), np.nan)
    half = count // 2
    mean[half:len(wave) - count + half + 1] = (cumulative[count:] - cumulative[:-count]) / count
    return mean


def loop_capacitance(grid, waves, step_ns, step_ua):
    """Node capacitance over the first pass after the step.

    Over any whole pass the DC-balanced light brings the same charge, so the change of the
    node over the pass after the step, less its change over the pass before, is the step's
    charge less the extra charge of the sink and the filter; whatever else the node carries cancels.
    """
    # the filter's current grows with the excursion, so it is counted with the sink's
    current = waves["isink"] + (waves["vin"] - VREF) / FILTER_OHM
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(grid) * 1e-9)))
    instants = grid[(grid > step_ns + PERIOD_NS - FRAME_NS) & (grid <= step_ns + PERIOD_NS)]

    def at(wave, times):
        return np.interp(times, grid, wave)

    rise = at(waves["vin"], instants) - 2 * at(waves["vin"], instants - PERIOD_NS) + at(waves["vin"], instants - 2 * PERIOD_NS)
    sink = (at(charge, instants) - 2 * at(charge, instants - PERIOD_NS) + at(charge, instants - 2 * PERIOD_NS))
    light = step_ua * 1e-6 * (instants - step_ns) * 1e-9
    if np.mean(rise) * step_ua <= 0:
        raise BenchError("the node does not move with the step")
    return float(np.mean(light - sink) / np.mean(rise))


def tail(grid, deviation, peak):
    """Time constant of the excursion's decay, from a straight fit of its logarithm."""
    falling = np.arange(len(deviation)) > peak
    window = falling & (np.abs(deviation) < TAIL_SHARE * abs(deviation[peak])) & (np.abs(deviation) > 0.5 * BAND_MV)
    window &= np.sign(deviation) == np.sign(deviation[peak])
    if np.count_nonzero(window) < 2 or np.ptp(grid[window]) < PERIOD_NS:
        raise BenchError("less than one pass of the excursion's decay")
    slope = np.polyfit(grid[window], np.log(np.abs(deviation[window])), 1)[0]
    if slope >= 0:
        raise BenchError("the node's excursion does not decay")
    return -1.0 / slope


def figures(time, waves, step_ns=STEP_NS, step_ua=STEP_UA):
    if time[0] > step_ns - 2 * PERIOD_NS or time[-1] < step_ns + 4 * PERIOD_NS:
        raise BenchError("the run does not cover two passes before and four passes after the step")
    grid, waves = resample(time, waves)
    mean = running_mean(grid, waves["vin"], PERIOD_NS)

    before = (grid >= step_ns - PERIOD_NS) & (grid < step_ns)
    after = (grid >= step_ns) & ~np.isnan(mean)
    reference = float(np.mean(waves["vin"][before]))
    deviation = (mean[after] - reference) * 1e3
    since = grid[after] - step_ns
    peak = int(np.argmax(np.abs(deviation)))
    if deviation[peak] * step_ua <= 0:
        raise BenchError("the node's mean moves against the step")

    # measured where the mean comes back within the band, else projected along the tail
    outside = np.nonzero(np.abs(deviation) > BAND_MV)[0]
    tau = tail(since, deviation, peak)
    if not len(outside):
        recovery, projected = 0.0, 0
    elif outside[-1] < len(deviation) - 1:
        recovery, projected = float(since[outside[-1] + 1]), 0
    else:
        recovery = float(since[-1] + tau * np.log(abs(deviation[-1]) / BAND_MV))
        projected = 1

    gate_before = float(np.mean(waves["vg"][before]))
    gate_end = float(np.mean(waves["vg"][grid >= grid[-1] - PERIOD_NS]))
    return {
        "vin_before": reference,
        "dv_peak_mv": float(deviation[peak]),
        "t_peak_ns": float(since[peak]),
        "tau_tail_ns": tau,
        "recovery_ns": recovery,
        "recovery_projected": projected,
        "cin_loop_ff": loop_capacitance(grid, waves, step_ns, step_ua) * 1e15,
        "dvg_mv": (gate_end - gate_before) * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_wrdata(folder / "servo_step.dat", COLUMNS)
        result = figures(time, waves)
    except (BenchError, ValueError, OSError) as error:
        print(f"servo_step_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
