import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

from benches import link_post, stimulus

from . import blocks
from .channel import BIT_S, ModelError, Parameters, Servo, bathtub, noise, opening, simulate, swing_either

PATTERN = Path("tests/cases/pattern40.txt")
PARAMETERS = "model_parameters.json"
PASSES = 3
PHASES_UI = np.arange(-0.75, 0.7501, 0.0375)

# a lone one in segment 2 and one in segment 0, whose parameters the model takes, then a run of
# five ones and the lone zero after it; the channel deck starts the light at 16.2 ns as the
# link bench does, so bit i is taken by segment i mod 5
AGREE_BITS = [0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 0, 1, 1]
AGREE_OTHER = 2
AGREE_LONE = 5
AGREE_RUN_END = 12
AGREE_START_NS = 16.2


def run_of_five_end(bits):
    """Position of the last bit of the first run of exactly five equal bits."""
    starts = link_post.runs_of_five(bits)
    if not starts:
        raise ModelError("the pattern has no run of five bits")
    return starts[0] + 4


def save_parameters(path, params, worse):
    """The run's parameters for the datasheet's curves (doc/plots.py)."""
    values = dataclasses.asdict(params)
    values["worse_polarity"] = worse
    path.write_text(json.dumps(values, indent=1) + "\n")


def load_parameters(path):
    """Parameters and worse polarity that a model run saved; a missing or garbled file fails."""
    try:
        values = json.loads(Path(path).read_text())
        worse = values.pop("worse_polarity")
        servo = Servo(**values.pop("servo"))
        params = Parameters(servo=servo, **values)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: no model parameters ({error})") from error
    params.check()
    return params, worse


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def model_figures(bits, params, sigma):
    """Swing for BER 1e-12 and 1e-10 at this sample's offset in its worse polarity, the
    bathtub's opening at 20 uA pp, at 1e-12 and 1e-9, and the smallest latch-input difference
    of the pattern, which the link bench also prints."""
    result = simulate(bits * PASSES, params)
    last = slice(len(bits) * (PASSES - 1), None)
    step = result.step[last]
    signs = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    run_end = run_of_five_end(bits)
    rates = bathtub(bits, params, sigma, params.offset, PHASES_UI * BIT_S, PASSES)
    return {
        "swing_ua": 1e6 * swing_either(1e-12, step, bits, params.offset, sigma),
        "swing_1e10_ua": 1e6 * swing_either(1e-10, step, bits, params.offset, sigma),
        "bathtub_ui": opening(PHASES_UI, rates, 1e-12),
        "bathtub_1e9_ui": opening(PHASES_UI, rates, 1e-9),
        "latch_min_mv": 1e3 * float(np.min(signs * result.latch[last])),
        "run_end_step_mv": 1e3 * step[run_end] * (1 if bits[run_end] else -1),
        "run_end_retrack_mv": 1e3 * result.retrack[last][run_end] * (1 if bits[run_end] else -1),
        "run_end_wander_mv": 1e3 * result.wander[last][run_end] * (1 if bits[run_end] else -1),
    }


def parameter_figures(params, hold_delay, parts):
    return {
        "c_in_ff": params.c_in * 1e15,
        "c_eff_ff": params.servo.c_eff * 1e15,
        "c_hold_ff": params.c_hold * 1e15,
        "tau_ps": params.tau * 1e12,
        "aperture_a_ps": params.early_a * 1e12,
        "aperture_b_ps": params.early_b * 1e12,
        "hold_delay_ps": hold_delay * 1e12,
        "transfer": params.transfer,
        "gain": params.gain,
        "latch_zero_mv": params.latch_zero * 1e3,
        "offset_mv": params.offset * 1e3,
        "noise_uv": parts["total"] * 1e6,
        "noise_ktc_uv": parts["ktc"] * 1e6,
        "noise_shot_uv": parts["shot"] * 1e6,
        "noise_sink_uv": parts["sink"] * 1e6,
        "noise_pair_estimate_uv": parts["pair"] * 1e6,
        "noise_latch_estimate_uv": parts["latch"] * 1e6,
    }


def model_main():
    env = blocks.environment()
    bits = link_post.read_pattern(env.root / PATTERN)
    params, hold_delay, core, _, _, still = blocks.measure(env)
    worse = blocks.polarity(env, core["fire_ns"] * 1e-9, still)
    parts = noise(params)
    figures = model_figures(bits, params, parts["total"])
    figures["worse_polarity"] = worse
    figures.update(parameter_figures(params, hold_delay, parts))
    save_parameters(env.folder / PARAMETERS, params, worse)
    return figures


def transistor_latch(env, bits, stop_ns, name="agree", step=blocks.LATCH_STEP_S):
    """Latch-input difference of each bit of the channel on the transistors, at its latch
    instant, from the link bench's timing of segment 0; bits after stop_ns give nan."""
    points = stimulus.pwl_points(bits, AGREE_START_NS, 40.0, 20.0)
    light = env.folder / "light_agree.spice"
    light.write_text(stimulus.subcircuit("hg_light", points, 150, "tlight") + "\n")
    settings = {"vdd_value": env.vdd, "stop_ns": stop_ns, "latch_step": step}
    deck = blocks.write_deck(env, name, "agree.sp", settings,
                             includes=["spice/hg_rx.spice", "benches/fixture.spice", light])
    written = env.folder / "channel.dat"
    written.unlink(missing_ok=True)
    blocks.run_deck(env, deck, ["t_hold"])
    data = env.folder / f"{name}.dat"
    written.replace(data)
    columns = ["vin", "ga0", "lck0", "x0", "x1", "x2", "x3", "x4"]
    time, waves = link_post.read_wrdata(data, columns)
    latch_delay = link_post.latch_delay(time, waves["lck0"], env.vdd)
    latch = []
    for index in range(len(bits)):
        fire = link_post.bit_times(index, latch_delay=latch_delay)[2]
        latch.append(link_post.at(time, waves[f"x{index % 5}"], fire) if fire < time[-1] else np.nan)
    return np.array(latch)


def error_pct(model, transistors):
    if not np.isfinite(transistors) or transistors == 0:
        raise ModelError("no latch-input difference on the transistors")
    return 100 * abs(model - transistors) / abs(transistors)


def agree_main():
    env = blocks.environment()
    params, hold_delay, _, _, bank, _ = blocks.measure(env, bisection_steps=0)
    model = simulate(AGREE_BITS, params, periodic=False).latch
    last_fire_ns = link_post.bit_times(AGREE_RUN_END + 1)[2]
    transistors = transistor_latch(env, AGREE_BITS, last_fire_ns + 0.5)

    # the lone one again with half the step, which must leave it where it was
    lone_fire_ns = link_post.bit_times(AGREE_LONE)[2]
    halved = transistor_latch(env, AGREE_BITS, lone_fire_ns + 0.5, "agree_halved", blocks.LATCH_STEP_S / 2)
    figures = {
        "dv_err_pct": error_pct(model[AGREE_LONE], transistors[AGREE_LONE]),
        "lone_halved_pct": error_pct(transistors[AGREE_LONE], halved[AGREE_LONE]),
        "lone_halved_mv": halved[AGREE_LONE] * 1e3,
        "run_end_err_pct": error_pct(model[AGREE_RUN_END], transistors[AGREE_RUN_END]),
        "lone_segment2_err_pct": error_pct(model[AGREE_OTHER], transistors[AGREE_OTHER]),
        "lone_model_mv": model[AGREE_LONE] * 1e3,
        "lone_transistors_mv": transistors[AGREE_LONE] * 1e3,
        "run_end_model_mv": model[AGREE_RUN_END] * 1e3,
        "run_end_transistors_mv": transistors[AGREE_RUN_END] * 1e3,
        "after_run_model_mv": model[AGREE_RUN_END + 1] * 1e3,
        "after_run_transistors_mv": transistors[AGREE_RUN_END + 1] * 1e3,
        "c_in_ff": params.c_in * 1e15,
        "hold_delay_ps": hold_delay * 1e12,
    }
    figures.update({name: value for name, value in bank.items() if name.startswith("zero")})
    figures.update({"bank_late_ps": bank["bank_late_ps"], "tau_ps": params.tau * 1e12,
                    "aperture_a_ps": params.early_a * 1e12, "aperture_b_ps": params.early_b * 1e12,
                    "gain": params.gain})
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"model": model_main, "agree": agree_main}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m model.bench model|agree", file=sys.stderr)
        return 2
    try:
        figures = benches[argv[0]]()
    except (ModelError, link_post.BenchError, OSError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
