import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .channel import BIT_S, ModelError, Parameters, Servo, window_response

DECKS = Path(__file__).resolve().parent / "decks"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(?:[a-z]+[0-9]*\.)?([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:,\s*[-+0-9.eE]+)?\s*$")

PHASE_S = 0.1e-9
FRAME_S = 4e-9


@dataclass(frozen=True)
class Environment:
    root: Path
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp_c: float


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from error
    except ValueError as error:
        raise ModelError(f"unreadable supply or temperature: {error}") from error
    for path in (folder, header, netlist):
        if not path.exists():
            raise ModelError(f"{path}: missing")
    return Environment(Path.cwd(), folder, header, netlist, vdd, temp_c)


def nominal_header(env):
    """The corner's header with the mismatch switched off, for the systematic offset."""
    text = env.header.read_text()
    path = env.folder / "header_nominal.spice"
    path.write_text(re.sub(r"(?m)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", text))
    return path


def write_deck(env, name, body, settings, header=None, includes=(), params=None):
    """A deck of the project's body text behind the corner's header and netlist; params become
    .param lines, and settings control-language vectors right after .control."""
    lines = [f"{name}: model bench block run", f".include {header or env.header}", f".include {env.netlist}"]
    lines += [f".include {env.root / path}" for path in includes]
    lines += [f".param {key}={value:.10g}" for key, value in (params or {}).items()]
    lets = []
    for key, value in settings.items():
        if np.ndim(value):
            lets.append(f"compose {key} values " + " ".join(f"{item:.10g}" for item in value))
        else:
            lets.append(f"let {key} = {value:.10g}")
    for line in (DECKS / body).read_text().splitlines():
        lines.append(line)
        if line.strip().lower() == ".control":
            lines += lets
    deck = env.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse_figures(text, required):
    """The last value printed under each name; an ngspice error or a missing name fails."""
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise ModelError(f"ngspice: {errors[0].strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the output")
    for name in required:
        if not np.isfinite(figures[name]):
            raise ModelError(f"{name} is not a number")
    return figures


def run_deck(env, deck, required):
    (env.folder / ".spiceinit").write_text(SPICEINIT)
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=env.folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"ngspice exited with {status} on {deck.name}")
    return parse_figures(text, required)


# parameters from the block runs

CORE_FIGURES = ["step_mv", "hold_a_ns", "hold_b_ns", "fire_ns", "retrack_ns", "gate_up_mv", "gate_down_mv",
                "latch_up_mv", "latch_down_mv", "charge_up_fc", "charge_down_fc", "lag_up_mv", "lag_down_mv",
                "offset_lo_mv", "offset_hi_mv", "bound_mv", "center_mv", "pair_noise_uv"]
WINDOW_FIGURES = ["base_gate_mv", "pulse_gate_mv", "first_gate_mv", "second_gate_mv", "near_gate_mv"]
WINDOW_SHARES = ["first_gate_mv", "second_gate_mv", "near_gate_mv"]
NODE_FIGURES = ["gms_us", "gota_us", "cnode_ff", "filter_k", "filter_pole_mhz", "rz_kohm", "co_pf"]


def window_runs(b_after_a):
    """Light of the window runs as (current, on, off) in seconds from A's gate crossing, each
    inside one bit whose edges sit on A's crossings as in the channel: none, a short pulse in
    the middle, the first half, the second half, and the second half cut short 150 ps before
    B's gate crossing. Light before A holds is left out, because it moves the held
    difference by more than its charge does."""
    return [(0.0, 0.3e-9, 0.5e-9), (40e-6, 0.3e-9, 0.5e-9), (10e-6, 0.0, 0.4e-9),
            (10e-6, 0.4e-9, BIT_S), (10e-6, 0.4e-9, b_after_a - 0.15e-9)]


def window_fit(figures, b_after_a):
    """Tracking time constant and apertures of A and B (how long before their gates'
    half-supply crossings they hold, on a node that light charges) that best give the held
    shares of the window runs against the pulse in the middle of the bit: the first half of
    the bit bears on A's aperture, the second half on B's, and the second half cut short on
    the time constant. A fit that misses a share by more than 0.05 fails."""
    pulse = figures["pulse_gate_mv"] - figures["base_gate_mv"]
    if pulse <= 0:
        raise ModelError("the window runs' pulse did not move the held difference")
    measured = np.array([(figures[name] - figures["base_gate_mv"]) / pulse for name in WINDOW_SHARES])
    runs = window_runs(b_after_a)

    def residuals(point):
        tau, early_a, early_b = point * 1e-12
        reference = window_response([runs[1]], tau, early_a, early_b, b_after_a)
        shares = [window_response([run], tau, early_a, early_b, b_after_a) / reference for run in runs[2:]]
        return np.array(shares) - measured

    fit = least_squares(residuals, x0=[50.0, 0.0, 50.0], bounds=([2.0, -300.0, -300.0], [400.0, 300.0, 300.0]),
                        diff_step=1e-3)
    if np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError(f"no sampler gives the window shares {np.round(measured, 3).tolist()}")
    tau, early_a, early_b = fit.x * 1e-12
    return tau, early_a, early_b


def window_settings(core):
    hold_a, hold_b, fire = (core[name] * 1e-9 for name in ("hold_a_ns", "hold_b_ns", "fire_ns"))
    runs = window_runs(hold_b - hold_a)
    return {"hold_a": hold_a, "hold_b": hold_b, "fire": fire, "quiet_before": hold_a - 0.3e-9,
            "quiet_after": hold_b + 0.3e-9, "runs": [run[0] for run in runs],
            "on": [hold_a + run[1] for run in runs], "off": [hold_a + run[2] for run in runs]}


def core_parameters(figures):
    """Transfer, gain, re-track capacitance and hold capacitance from the core deck's steps of
    both signs, and its hold, latch and re-track instants."""
    step = figures["step_mv"] * 1e-3
    gate_up, gate_down = figures["gate_up_mv"] * 1e-3, figures["gate_down_mv"] * 1e-3
    latch_up, latch_down = figures["latch_up_mv"] * 1e-3, figures["latch_down_mv"] * 1e-3
    charge = (figures["charge_down_fc"] - figures["charge_up_fc"]) * 1e-15
    lag = (figures["lag_up_mv"] - figures["lag_down_mv"]) * 1e-3
    if step <= 0:
        raise ModelError("the core deck's step must be positive")
    if lag == 0:
        raise ModelError("the held samples did not move with the step")
    transfer = (gate_up - gate_down) / (2 * step)
    return {
        "transfer": transfer,
        "gain": (latch_up - latch_down) / (2 * step),
        "latch_zero": (latch_up + latch_down) / 2,
        # the node moved by the step since A held and not since B held
        "c_x": charge / (2 * step),
        "c_hold": charge / lag,
        "retrack_after_a": (figures["retrack_ns"] - figures["hold_a_ns"]) * 1e-9,
        "b_after_a": (figures["hold_b_ns"] - figures["hold_a_ns"]) * 1e-9,
        "hold_delay": figures["hold_a_ns"] * 1e-9 - FRAME_S - PHASE_S,
    }


def searched_offset(figures):
    """Signed node-referred offset from the bisection; a search pinned to a bound gives none."""
    low, high, bound = figures["offset_lo_mv"], figures["offset_hi_mv"], figures["bound_mv"]
    center = figures["center_mv"]
    if low <= center - bound or high >= center + bound:
        raise ModelError(f"offset search pinned to its bound of {bound:g} mV round {center:.2f} mV")
    return (low + high) / 2 * 1e-3


def worse_polarity(figures):
    """+1 where the mismatch-free core decides zero on a zero step, so that ones need more
    signal, and -1 where it decides one."""
    return 1 if figures["offset_lo_mv"] >= 0 else -1


def servo_parameters(figures):
    return Servo(gms=figures["gms_us"] * 1e-6, gota=figures["gota_us"] * 1e-6, divider=figures["filter_k"],
                 filter_pole_hz=figures["filter_pole_mhz"] * 1e6, rz=figures["rz_kohm"] * 1e3,
                 co=figures["co_pf"] * 1e-12, c_eff=figures["cnode_ff"] * 1e-15)


def parameters(core, node, window, offset, temp_c):
    """The model's parameters. Every sampler tracks in the node deck, while four of the ten
    hold at any instant of a bit, so C_in is the node's capacitance less four times the charge
    that a re-tracking side takes per volt that the node moved since it held (C_x). The
    re-track step itself takes the hold capacitance times the held node's own lag, because
    the held gate follows part of the node's later moves."""
    derived = core_parameters(core)
    servo = servo_parameters(node)
    tau, early_a, early_b = window_fit(window, derived["b_after_a"])
    params = Parameters(
        c_in=servo.c_eff - 4 * derived["c_x"],
        c_hold=derived["c_hold"],
        tau=tau,
        early_a=early_a,
        early_b=early_b,
        b_after_a=derived["b_after_a"],
        retrack_after_a=derived["retrack_after_a"],
        transfer=derived["transfer"],
        gain=derived["gain"],
        latch_zero=derived["latch_zero"],
        offset=offset,
        pair_noise=core["pair_noise_uv"] * 1e-6,
        temp_k=temp_c + 273.15,
        servo=servo,
    )
    params.check()
    return params, derived["hold_delay"]


def measure(env, bisection_steps=4):
    """Block runs at this corner and sample: the drawn core with its node held by a source
    (steps of both signs, pair noise and, with bisection_steps, the offset search), the node
    with the servo, and the drawn core on a node that light charges (window runs)."""
    settings = {"vdd_value": env.vdd, "transfer_runs": 1, "bisection_steps": bisection_steps, "fire_given": 0}
    core_deck = write_deck(env, "core", "core.sp", settings, includes=["benches/fixture.spice"])
    core = run_deck(env, core_deck, CORE_FIGURES)
    node = run_deck(env, write_deck(env, "node", "node.sp", {}), NODE_FIGURES)
    # the other four segments' share of the node besides the photodiode and the spine
    rest = 0.8 * (node["cnode_ff"] - 170.0) * 1e-15
    window_deck = write_deck(env, "window", "window.sp", window_settings(core), includes=["benches/fixture.spice"],
                             params={"crest": rest})
    window = run_deck(env, window_deck, WINDOW_FIGURES)
    offset = searched_offset(core) if bisection_steps else 0.0
    params, hold_delay = parameters(core, node, window, offset, env.temp_c)
    return params, hold_delay, core, node


def polarity(env, fire):
    """The polarity that the systematic offset makes worse, from one decision of the core
    without mismatch on a zero step, read after the latch instant fire of the core deck."""
    settings = {"vdd_value": env.vdd, "transfer_runs": 0, "bisection_steps": 1, "fire_given": fire}
    deck = write_deck(env, "polarity", "core.sp", settings, header=nominal_header(env),
                      includes=["benches/fixture.spice"])
    return worse_polarity(run_deck(env, deck, ["offset_lo_mv", "offset_hi_mv"]))
