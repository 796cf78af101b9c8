from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
BIT_S = 0.8e-9
EDGE_S = 0.1e-9
STEP_S = 2e-12
LEAD_S = 4e-9
MEAN_A = 40e-6
SWING_A = 20e-6

# the servo settles within about 1 us, so a lone stretch of light is padded to this length
# before its response is taken by FFT, to keep the wrap-around of the transform out of it
SERVO_PAD_S = 3e-6


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Servo:
    gms: float
    gota: float
    divider: float
    filter_pole_hz: float
    rz: float
    co: float
    c_eff: float


@dataclass(frozen=True)
class Parameters:
    c_in: float
    c_hold: float
    tau: float
    early_a: float
    early_b: float
    b_after_a: float
    retrack_after_a: float
    transfer: float
    gain: float
    latch_zero: float
    offset: float
    pair_noise: float
    latch_noise: float
    node_noise: float
    temp_k: float
    servo: Servo

    def check(self):
        for name, value in vars(self).items():
            if name == "servo":
                continue
            if not np.isfinite(value):
                raise ModelError(f"{name} is not a number")
        for name in ("c_in", "c_hold", "tau", "b_after_a", "transfer", "gain", "pair_noise", "latch_noise",
                     "node_noise", "temp_k"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name):.4g}")
        for name, value in vars(self.servo).items():
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"servo {name} must be positive, not {value:.4g}")
        for name in ("early_a", "early_b"):
            if not -BIT_S / 2 < getattr(self, name) < BIT_S / 2:
                raise ModelError(f"{name} of {getattr(self, name) * 1e12:.0f} ps is outside half a bit")
        if self.retrack_after_a <= BIT_S:
            raise ModelError("the samplers re-track before B holds")


# light and servo

def light(times, bits, phase, swing=SWING_A):
    """Photocurrent less its mean: +-swing/2 a bit, 100 ps linear edges centred on the bit
    boundaries, which sit at the A hold instants moved by phase."""
    levels = np.where(np.asarray(bits) > 0, swing / 2, -swing / 2)
    before = np.concatenate(([0.0], levels))
    after = np.concatenate((levels, [0.0]))
    boundaries = np.arange(len(bits) + 1) * BIT_S + phase
    corners = np.ravel(np.column_stack((boundaries - EDGE_S / 2, boundaries + EDGE_S / 2)))
    values = np.ravel(np.column_stack((before, after)))
    return np.interp(times, corners, values)


def servo_gain(frequency, servo):
    """L / (1 + L) of the loop node, filter, OTA, Rz-Co and sink, which is the share of the
    light's deviation that the sink takes over."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    s = np.where(s == 0, 1e-30j, s)
    compensation = servo.rz + 1 / (s * servo.co)
    filtering = servo.divider / (1 + s / (2 * np.pi * servo.filter_pole_hz))
    loop = servo.gms * servo.gota * filtering * compensation / (s * servo.c_eff)
    return loop / (1 + loop)


def servo_current(deviation, servo, periodic):
    """Sink current's deviation from the light's deviation on the STEP_S grid; periodic light
    is taken in its steady state, and other light as starting from rest."""
    count = len(deviation)
    length = count if periodic else count + int(SERVO_PAD_S / STEP_S)
    spectrum = np.fft.rfft(deviation, n=length)
    frequency = np.fft.rfftfreq(length, STEP_S)
    return np.fft.irfft(spectrum * servo_gain(frequency, servo), n=length)[:count]


# node and samplers

def integrate(current, capacitance):
    """Node voltage from the current into it, trapezoidal on the STEP_S grid."""
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2) * STEP_S))
    return charge / capacitance


def track(node, tau):
    """A tracking sampler's view of the node: a first-order lag of time constant tau, started
    settled on the node's first value."""
    decay = np.exp(-STEP_S / tau)
    held = np.empty(len(node))
    previous = node[0]
    # the recursion in closed form over blocks short enough that decay to the minus the
    # block length stays finite
    block = max(1, int(20 * tau / STEP_S))
    for start in range(0, len(node), block):
        chunk = node[start:start + block]
        powers = decay ** np.arange(1, len(chunk) + 1)
        held[start:start + len(chunk)] = powers * (previous + (1 - decay) * np.cumsum(chunk / powers))
        previous = held[start + len(chunk) - 1]
    return held


def window_response(pieces, tau, early_a, early_b, b_after_a):
    """B less A of one segment's samplers on a node of unit capacitance that the light pieces
    (current, on, off, with 100 ps edges, in seconds from A's gate crossing) charge."""
    times = np.arange(-3e-9, 2e-9, STEP_S)
    current = np.zeros_like(times)
    for amplitude, start, end in pieces:
        corners = [start - EDGE_S / 2, start + EDGE_S / 2, end - EDGE_S / 2, end + EDGE_S / 2]
        current += np.interp(times, corners, [0, amplitude, amplitude, 0], left=0, right=0)
    tracked = track(integrate(current, 1.0), tau)
    return np.interp(b_after_a - early_b, times, tracked) - np.interp(-early_a, times, tracked)


def retrack_step(node_at_retrack, held_a, held_b, params):
    """Node step when a segment's two samplers re-track: each hands its hold capacitance times
    its lag behind the node back to the node."""
    lag = (node_at_retrack - held_a) + (node_at_retrack - held_b)
    return -params.c_hold * lag / params.c_in


def held_samples(times, node, tracked, params, bit_count):
    """A and B samples of each bit with the re-track steps of the segments before it; the
    steps are added in time order, because each one moves the samples taken after it. The
    samplers hold their apertures ahead of their gates' half-supply crossings, and the light is
    aligned to A's crossing."""
    tau = params.tau
    steps = []
    step_times = []
    held_a = np.zeros(bit_count)
    held_b = np.zeros(bit_count)

    def with_steps(instant):
        index = min(int(round((instant - times[0]) / STEP_S)), len(times) - 1)
        earlier = [(when, size) for when, size in zip(step_times[-8:], steps[-8:]) if when < instant]
        # steps before the last eight are more than 6 ns old and have settled in every sampler
        settled = sum(steps[:-8]) if len(steps) > 8 else 0.0
        value_node = node[index] + settled + sum(size for _, size in earlier)
        value_held = tracked[index] + settled + sum(size * (1 - np.exp(-(instant - when) / tau)) for when, size in earlier)
        return value_node, value_held

    retracks = np.arange(bit_count) * BIT_S + params.retrack_after_a
    pending = 0
    for bit in range(bit_count):
        hold_a = bit * BIT_S - params.early_a
        hold_b = bit * BIT_S + params.b_after_a - params.early_b
        while pending < bit and retracks[pending] < hold_b:
            node_now, _ = with_steps(retracks[pending])
            steps.append(retrack_step(node_now, held_a[pending], held_b[pending], params))
            step_times.append(retracks[pending])
            pending += 1
        held_a[bit] = with_steps(hold_a)[1]
        held_b[bit] = with_steps(hold_b)[1]
    return held_a, held_b, np.array(step_times), np.array(steps)


@dataclass
class Bits:
    step: np.ndarray
    latch: np.ndarray
    wander: np.ndarray
    retrack: np.ndarray


def simulate(bits, params, phase=0.0, swing=SWING_A, periodic=True):
    """Held node step (B less A), latch-input difference, servo wander and re-track steps of
    every bit; the A sample of bit n is taken at n T. Periodic bits repeat for ever, and
    other bits start from the mean light with the servo at rest."""
    bits = list(bits)
    count = len(bits)
    per_bit = int(round(BIT_S / STEP_S))
    lead = int(round(LEAD_S / STEP_S))
    indices = np.arange(-lead, (count + 1) * per_bit)
    times = indices * STEP_S
    if periodic:
        period = count * per_bit
        copies = light(times + count * BIT_S, bits * 3, phase, swing)
        one_period = light(np.arange(period) * STEP_S + count * BIT_S, bits * 3, phase, swing)
        sink = servo_current(one_period, params.servo, periodic=True)[np.mod(indices, period)]
        deviation = copies
    else:
        deviation = light(times, bits, phase, swing)
        sink = servo_current(deviation, params.servo, periodic=False)
    node = integrate(deviation - sink, params.c_in)
    tracked = track(node, params.tau)
    held_a, held_b, step_times, steps = held_samples(times, node, tracked, params, count)
    step = held_b - held_a

    starts = lead + np.arange(count) * per_bit
    sink_charge = integrate(sink, 1.0)
    wander = -(sink_charge[starts + per_bit] - sink_charge[starts]) / params.c_in
    retrack = np.zeros(count)
    for when, size in zip(step_times, steps):
        retrack[min(int(when // BIT_S), count - 1)] += size
    return Bits(step=step, latch=params.gain * step + params.latch_zero, wander=wander, retrack=retrack)


# noise, node-referred

def integrated_noise(frequency, density, window):
    """RMS of noise of the given one-sided density (per root hertz) averaged over a window of
    the given length, as an integrating stage sees it: the density weighted by sinc squared."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if window <= 0 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("no noise spectrum to integrate")
    weight = np.sinc(frequency * window) ** 2
    power = density ** 2 * weight
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def sampled_difference(frequency, density, interval):
    """RMS of the difference of two samples of a noise, taken interval apart, from its one-sided
    density (per root hertz): the density weighted by 4 sin^2(pi f interval), integrated on a
    fine linear grid because the weight swings faster than the analysis points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (interval <= 0 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density))
            or np.any(density < 0)):
        raise ModelError("no noise spectrum to integrate")
    grid = np.linspace(frequency[0], frequency[-1], 400001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    weighted = power * 4 * np.sin(np.pi * grid * interval) ** 2
    return float(np.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid))))


def noise(params):
    """Node-referred noise sigma of one decision, by source. The node's share comes from .noise
    of the node deck (the sink, its gate through Rz, Co and the filter, and the OTA), weighted
    as the difference of the two samples a bit apart. The pair's and the latch's shares are
    estimates from .noise, the pair at the tracking operating point and the latch's input pair
    at the start of its integration, because ngspice has no periodic noise."""
    kt = BOLTZMANN * params.temp_k
    parts = {
        "ktc": np.sqrt(2 * kt / params.c_hold) / params.transfer,
        "shot": np.sqrt(ELECTRON * MEAN_A * BIT_S) / params.c_in,
        "sink": params.node_noise,
        "pair": params.pair_noise / params.gain,
        "latch": params.latch_noise / params.gain,
    }
    parts["total"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts


# error rate, swing and bathtub

def q_for(ber):
    return float(-ndtri(ber))


def bit_error_rate(step, bits, offset, sigma):
    """Mean error probability of the bits: a one is decided when its step exceeds the offset."""
    polarity = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    if sigma <= 0:
        raise ModelError("noise sigma must be positive")
    return float(np.mean(ndtr(-polarity * (step - offset) / sigma)))


def worst_margin(step, bits, polarity):
    """Smallest step of the bits of one polarity (+1 ones, -1 zeros), signed so that right is positive."""
    chosen = [polarity * value for value, bit in zip(step, bits) if (1 if bit else -1) == polarity]
    if not chosen:
        raise ModelError("the pattern has no bit of that polarity")
    return min(chosen)


def swing_for(ber, step, bits, worse, offset, sigma, swing=SWING_A):
    """Swing at which the worst bit of the worse polarity reaches ber against the offset; the
    node steps scale with the swing, so the swing is linear in the offset."""
    margin = worst_margin(step, bits, worse)
    if margin <= 0:
        raise ModelError("the worst bit is wrong without noise")
    return swing * (worse * offset + q_for(ber) * sigma) / margin


def swing_either(ber, step, bits, offset, sigma, swing=SWING_A):
    """Swing for ber of one sample: the larger of its two polarities' swings, since its own
    offset decides which polarity is worse."""
    return max(swing_for(ber, step, bits, polarity, offset, sigma, swing) for polarity in (1, -1))


def worst_bit_rate(swing, step, bits, worse, offset, sigma, reference=SWING_A):
    """Error probability of the worst bit of the worse polarity at the given swing, with the
    node steps taken at the reference swing; the inverse of swing_for."""
    if sigma <= 0:
        raise ModelError("noise sigma must be positive")
    margin = worst_margin(step, bits, worse)
    return ndtr(-(margin * np.asarray(swing, dtype=float) / reference - worse * offset) / sigma)


def opening(phases, rates, ber):
    """Width of the stretch of phases round the best one where the error rate is at most ber,
    with its ends interpolated on the logarithm of the rate."""
    phases = np.asarray(phases, dtype=float)
    logs = np.log10(np.maximum(np.asarray(rates, dtype=float), 1e-300))
    target = np.log10(ber)
    best = int(np.argmin(logs))
    if logs[best] > target:
        return 0.0
    if best in (0, len(phases) - 1):
        raise ModelError("the best phase lies at the end of the sweep")

    def edge(direction):
        index = best
        while 0 <= index + direction < len(phases) and logs[index + direction] <= target:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(phases):
            raise ModelError("the eye is open over the whole sweep")
        share = (target - logs[index]) / (logs[outer] - logs[index])
        return phases[index] + share * (phases[outer] - phases[index])

    return edge(+1) - edge(-1)


def bathtub(bits, params, sigma, offset, phases, passes=3):
    """Error rate of the last pass of a repeated pattern against the light's phase."""
    pattern = list(bits)
    rates = []
    for phase in phases:
        result = simulate(pattern * passes, params, phase=phase)
        last = result.step[-len(pattern):]
        rates.append(bit_error_rate(last, pattern, offset, sigma))
    return np.array(rates)
