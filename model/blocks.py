import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from benches import link_post

from .channel import BIT_S, ModelError, Parameters, Servo, integrated_noise, sampled_difference, window_response

DECKS = Path(__file__).resolve().parent / "decks"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(?:[a-z]+[0-9]*\.)?([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:,\s*[-+0-9.eE]+)?\s*$")

PHASE_S = 0.1e-9
FRAME_S = 4e-9
# transient steps of the runs read at the latch instant: halved, they move the channel's lone one
# by 0.3 % or less, and 20 ps steps read it 1.2 % low at ff_cold
LATCH_STEP_S = 10e-12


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


def run_table(env, deck, required, table, columns):
    """Figures of a deck and the table that it wrote with wrdata, a shared first column (in
    seconds or hertz) and one column a vector; a missing or short table fails."""
    path = env.folder / table
    path.unlink(missing_ok=True)
    figures = run_deck(env, deck, required)
    # the reader takes the first column in seconds and gives it in nanoseconds
    first, values = link_post.read_wrdata(path, columns)
    return figures, first * 1e-9, values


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
                "offset_lo_mv", "offset_hi_mv", "bound_mv", "center_mv", "pair_noise_uv", "latch_p", "latch_n"]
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


def window_fit(figures, b_after_a, late=0.0):
    """Tracking time constant and apertures of A and B (how long before their gates'
    half-supply crossings they hold, on a node that light charges) that best give the held
    shares of the window runs against the pulse in the middle of the bit: the first half of
    the bit bears on A's aperture, the second half on B's, and the second half cut short on
    the time constant. The runs' light sat late before A's crossing. A fit that misses a
    share by more than 0.05 fails."""
    pulse = figures["pulse_gate_mv"] - figures["base_gate_mv"]
    if pulse <= 0:
        raise ModelError("the window runs' pulse did not move the held difference")
    measured = np.array([(figures[name] - figures["base_gate_mv"]) / pulse for name in WINDOW_SHARES])
    runs = [(current, on - late, off - late) for current, on, off in window_runs(b_after_a)]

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


BANK_FRAMES = ["base", "pulse", "first", "second", "near"]
BANK_COLUMNS = ["vin", "ga0", "lck0", "gate0", "x0", "x1", "x2", "x3", "x4"]
FRAME_NS = 4.0


def bank_light(b_after_a):
    """Pieces of light as (current, on, off) in seconds from segment 0's A crossing of the
    second frame: each window run in a frame of its own, from the second frame on, and after
    each piece the same piece negative two bits later, so that the node's level returns; the
    first frame has no light and gives every segment's latch input on a still node."""
    pieces = []
    for frame, (current, on, off) in enumerate(window_runs(b_after_a)[1:], start=1):
        start = frame * FRAME_NS * 1e-9
        pieces.append((current, start + on, start + off))
        pieces.append((-current, start + 2 * BIT_S + on, start + 2 * BIT_S + off))
    return pieces


def light_points(pieces, edge=0.1e-9):
    """Corner points (seconds, amperes) of the sum of the pieces, each with linear edges."""
    corners = sorted({0.0} | {t + sign * edge / 2 for _, on, off in pieces for t in (on, off) for sign in (-1, 1)})
    points = []
    for instant in corners:
        value = 0.0
        for current, on, off in pieces:
            value += current * np.interp(instant, [on - edge / 2, on + edge / 2, off - edge / 2, off + edge / 2],
                                         [0, 1, 1, 0], left=0, right=0)
        points.append((instant, value))
    return points


def bank_subcircuit(points, delay):
    """The light of the bank deck, every corner point moved by delay."""
    body = " ".join(f"{t + delay:.6e} {i:.6e}" for t, i in points)
    return "\n".join([".subckt hg_bank_light VIN VSS", "cpd VIN VSS 150f", f"ipd VSS VIN pwl(0 0 {body})",
                       ".ends hg_bank_light"])


def crossing(time, wave, level, after):
    """First rising crossing of level after the instant after, interpolated."""
    above = wave > level
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        if time[index + 1] > after:
            t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ModelError(f"no rising crossing after {after * 1e9:.2f} ns")


def bank_figures(time, waves, placed, vdd):
    """A's crossing of segment 0 in the still frame next to the instant placed, and the held
    difference and latch input of segment 0 in each frame of the bank run and every segment's
    latch input in the still frame, at the latch instants."""
    hold = crossing(time, waves["ga0"], vdd / 2, placed - 0.3e-9)
    if abs(hold - placed) > 0.2e-9:
        raise ModelError(f"A holds {(hold - placed) * 1e12:.0f} ps from where the light was placed")
    fire = crossing(time, waves["lck0"], link_post.LATCH_LEVEL * vdd, hold)
    figures = {"bank_hold_ns": hold * 1e9, "bank_late_ps": (hold - placed) * 1e12, "bank_fire_ns": fire * 1e9}
    for frame, name in enumerate(BANK_FRAMES):
        instant = fire + frame * FRAME_NS * 1e-9
        if instant > time[-1]:
            raise ModelError(f"the bank run ends before the {name} frame's latch instant")
        figures[f"{name}_gate_mv"] = 1e3 * float(np.interp(instant, time, waves["gate0"]))
        figures[f"{name}_latch_mv"] = 1e3 * float(np.interp(instant, time, waves["x0"]))
    for segment in range(5):
        instant = fire + segment * BIT_S
        figures[f"zero{segment}_mv"] = 1e3 * float(np.interp(instant, time, waves[f"x{segment}"]))
    return figures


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
    """+1 where the mismatch-free core decides zero on a step at the search's centre, so that
    ones need more signal, and -1 where it decides one."""
    return 1 if figures["offset_lo_mv"] >= figures["center_mv"] else -1


def servo_parameters(figures):
    return Servo(gms=figures["gms_us"] * 1e-6, gota=figures["gota_us"] * 1e-6, divider=figures["filter_k"],
                 filter_pole_hz=figures["filter_pole_mhz"] * 1e6, rz=figures["rz_kohm"] * 1e3,
                 co=figures["co_pf"] * 1e-12, c_eff=figures["cnode_ff"] * 1e-15)


def node_run(env):
    """The node deck's figures and the node-referred noise of two samples a bit apart."""
    deck = write_deck(env, "node", "node.sp", {})
    figures, frequency, spectrum = run_table(env, deck, NODE_FIGURES, "node_noise.dat", ["density"])
    figures["node_noise"] = sampled_difference(frequency, spectrum["density"], BIT_S)
    return figures


def latch_noise(env, core):
    """Input-referred noise of the latch (schematic) over the time that its input pair
    integrates, with its inputs at the common mode that the core deck's pair gives."""
    common = (core["latch_p"] + core["latch_n"]) / 2
    settings = {"vdd_value": env.vdd, "vcm": common}
    timing = run_deck(env, write_deck(env, "latch_time", "latch_time.sp", settings), ["integrate_ps"])
    deck = write_deck(env, "latch_noise", "latch_noise.sp", settings)
    _, frequency, spectrum = run_table(env, deck, ["latch_inoise_uv"], "latch_noise.dat", ["density"])
    window = timing["integrate_ps"] * 1e-12
    return integrated_noise(frequency, spectrum["density"], window), window


def parameters(core, node, bank, offset, temp_c, core_nominal=None, latch=(1e-9, 1e-12)):
    """The model's parameters. Every sampler tracks in the node deck, while four of the ten
    hold at any instant of a bit, so C_in is the node's capacitance less four times the charge
    that a re-tracking side takes per volt that the node moved since it held (C_x). The
    re-track step itself takes the hold capacitance times the held node's own lag, because
    the held gate follows part of the node's later moves. The latch input on a still node
    comes from the bank run, where the other segments' clocks and re-tracks reach the node as
    in the channel; its difference from the core deck's latch input at zero step, both
    without mismatch, is the node step (still) that a still node in the channel stands for,
    and the offset moves by it."""
    derived = core_parameters(core)
    nominal = core_parameters(core_nominal or core)
    servo = servo_parameters(node)
    tau, early_a, early_b = window_fit(bank, derived["b_after_a"], bank["bank_late_ps"] * 1e-12)
    latch_zero = bank["zero0_mv"] * 1e-3
    still = (latch_zero - nominal["latch_zero"]) / nominal["gain"]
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
        latch_zero=latch_zero,
        offset=offset - still,
        pair_noise=core["pair_noise_uv"] * 1e-6,
        latch_noise=latch[0],
        node_noise=node["node_noise"],
        temp_k=temp_c + 273.15,
        servo=servo,
    )
    params.check()
    return params, derived["hold_delay"], still


def bank_run(env, core, header):
    """The bank deck with its light, and its figures from the waveforms it wrote."""
    b_after_a = (core["hold_b_ns"] - core["hold_a_ns"]) * 1e-9
    light = env.folder / "light_bank.spice"
    placed = core["hold_a_ns"] * 1e-9
    light.write_text(bank_subcircuit(light_points(bank_light(b_after_a)), placed) + "\n")
    stop_ns = core["fire_ns"] + (len(BANK_FRAMES) - 1) * FRAME_NS + 0.3
    settings = {"vdd_value": env.vdd, "stop_ns": stop_ns, "latch_step": LATCH_STEP_S}
    deck = write_deck(env, "bank", "bank.sp", settings, header=header, includes=["benches/fixture.spice", light])
    _, time, waves = run_table(env, deck, [], "bank.dat", BANK_COLUMNS)
    return bank_figures(time, waves, placed, env.vdd)


def measure(env, bisection_steps=4):
    """Block runs at this corner and sample: the drawn core with its node held by a source
    (steps of both signs, pair noise and, with bisection_steps, the offset search), the node
    with the servo, and the five drawn segments on a node that light charges (bank run). Each
    deck draws its own mismatch, so the bank runs without it, and the core's steps are run
    again without it for the bank's still node to be set against."""
    settings = {"vdd_value": env.vdd, "transfer_runs": 1, "bisection_steps": bisection_steps, "fire_given": 0,
                "center_given": 0, "latch_level": link_post.LATCH_LEVEL, "latch_step": LATCH_STEP_S}
    core_deck = write_deck(env, "core", "core.sp", settings, includes=["benches/fixture.spice"])
    core = run_deck(env, core_deck, CORE_FIGURES)
    node = node_run(env)
    header = nominal_header(env)
    core_nominal = core
    if header.read_text() != env.header.read_text():
        settings = dict(settings, bisection_steps=0)
        deck = write_deck(env, "core_nominal", "core.sp", settings, header=header, includes=["benches/fixture.spice"])
        core_nominal = run_deck(env, deck, CORE_FIGURES)
    bank = bank_run(env, core_nominal, header)
    latch = latch_noise(env, core)
    offset = searched_offset(core) if bisection_steps else 0.0
    params, hold_delay, still = parameters(core, node, bank, offset, env.temp_c, core_nominal, latch)
    return params, hold_delay, core, node, bank, still


def polarity(env, fire, center):
    """The polarity that the systematic offset makes worse, from one decision of the core
    without mismatch, read after the latch instant fire of the core deck, on the node step
    center that stands for a still node in the channel (the bank's latch input on a still
    node less the core's, over the gain)."""
    settings = {"vdd_value": env.vdd, "transfer_runs": 0, "bisection_steps": 1, "fire_given": fire,
                "center_given": center, "latch_level": link_post.LATCH_LEVEL, "latch_step": LATCH_STEP_S}
    deck = write_deck(env, "polarity", "core.sp", settings, header=nominal_header(env),
                      includes=["benches/fixture.spice"])
    return worse_polarity(run_deck(env, deck, ["offset_lo_mv", "offset_hi_mv", "center_mv"]))
