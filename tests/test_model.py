import dataclasses

import numpy as np
import pytest

from benches import link_post
from model import bench, blocks, channel
from model.channel import BIT_S, ModelError, Parameters, Servo


def ideal(**changes):
    """A channel whose samplers are instantaneous at the gate crossings, with a servo too slow
    to matter over a pattern and a re-track capacitance that can be switched off."""
    servo = Servo(gms=1e-9, gota=1e-9, divider=0.3, filter_pole_hz=20e6, rz=40e3, co=5e-12, c_eff=400e-15)
    params = Parameters(c_in=400e-15, c_hold=1e-21, tau=1e-12, early_a=0.0, early_b=0.0, b_after_a=BIT_S,
                        retrack_after_a=2.5 * BIT_S, transfer=0.8, gain=5.0, latch_zero=0.0, offset=0.0,
                        pair_noise=1e-3, latch_noise=0.2e-3, node_noise=0.1e-3, temp_k=300.0, servo=servo)
    return dataclasses.replace(params, **changes)


PATTERN = [int(bit) for bit in "1111010011011000001011111010010000111000"]


# integration, sampling and the eye

def test_noise_free_eye_is_the_bit_charge_over_c_in():
    result = channel.simulate(PATTERN * 2, ideal())
    signs = np.where(np.array(PATTERN) > 0, 1, -1)
    # each change of level centred on a bit boundary takes a quarter of the 100 ps edge's
    # full-swing charge from the bits on either side
    changes = (signs != np.roll(signs, 1)).astype(int) + (signs != np.roll(signs, -1)).astype(int)
    expected = 10e-6 * (BIT_S - changes * channel.EDGE_S / 4) / 400e-15
    assert np.allclose(signs * result.step[40:], expected, rtol=2e-3)


def test_latch_input_is_gain_times_step_plus_its_zero():
    params = ideal(latch_zero=-3e-3)
    result = channel.simulate(PATTERN, params)
    assert np.allclose(result.latch, 5.0 * result.step - 3e-3)


def test_light_late_by_a_quarter_bit_takes_a_quarter_from_the_bit_before():
    bits = [0, 0, 1, 0, 0]
    result = channel.simulate(bits, ideal(), phase=BIT_S / 4, periodic=False)
    full = 10e-6 * BIT_S / 400e-15
    # the one's window holds three quarters of its light and a quarter of the zero before
    assert result.step[2] == pytest.approx(full * (0.75 - 0.25), rel=0.03)


def test_tracking_lag_holds_a_ramp_tau_behind():
    node = np.arange(20000) * 1e-3
    tau = 100e-12
    held = channel.track(node, tau)
    lag = node[-1] - held[-1]
    assert lag == pytest.approx(1e-3 * tau / channel.STEP_S, rel=0.01)


def test_retrack_step_after_a_run_is_four_hold_capacitances_against_it():
    params = ideal(c_hold=10e-15)
    bits = [0, 1, 0, 1, 1, 1, 1, 1, 0, 1, 0]
    result = channel.simulate(bits, params, periodic=False)
    step = 10e-6 * BIT_S / 400e-15
    # the last bit of the run holds the re-track of the third: 2.5 and 1.5 bits of lag
    assert result.retrack[7] == pytest.approx(-4 * 10e-15 / 400e-15 * step, rel=0.15)
    assert result.retrack[7] < 0


def test_servo_takes_the_slow_light_and_leaves_the_fast():
    servo = ideal().servo
    strong = dataclasses.replace(servo, gms=300e-6, gota=3e-6)
    assert abs(channel.servo_gain(1e3, strong)) == pytest.approx(1, abs=1e-3)
    assert abs(channel.servo_gain(1e9, strong)) < 0.01


def test_wander_of_a_long_run_opposes_it():
    params = ideal(servo=dataclasses.replace(ideal().servo, gms=300e-6, gota=3e-6))
    bits = [1] * 60 + [0] * 60
    result = channel.simulate(bits, params, periodic=False)
    assert result.wander[55] < 0
    assert result.wander[115] > 0


# noise, error rate, swing and bathtub

def test_gaussian_tail_at_q_7_03_is_1e_12():
    assert channel.q_for(1e-12) == pytest.approx(7.034, abs=0.01)
    rate = channel.bit_error_rate(np.array([7.03e-3]), [1], 0.0, 1e-3)
    assert rate == pytest.approx(1e-12, rel=0.05)


def test_error_rate_counts_the_offset_against_ones():
    ones = channel.bit_error_rate(np.array([5e-3]), [1], 1e-3, 1e-3)
    zeros = channel.bit_error_rate(np.array([-5e-3]), [0], 1e-3, 1e-3)
    assert ones == pytest.approx(channel.bit_error_rate(np.array([4e-3]), [1], 0.0, 1e-3))
    assert zeros == pytest.approx(channel.bit_error_rate(np.array([6e-3]), [1], 0.0, 1e-3))


def test_noise_sources_in_quadrature():
    parts = channel.noise(ideal(c_hold=20e-15))
    kt = channel.BOLTZMANN * 300.0
    assert parts["ktc"] == pytest.approx(np.sqrt(2 * kt / 20e-15) / 0.8, rel=1e-6)
    assert parts["pair"] == pytest.approx(1e-3 / 5.0)
    assert parts["latch"] == pytest.approx(0.2e-3 / 5.0)
    assert parts["sink"] == pytest.approx(0.1e-3)
    names = ("ktc", "shot", "sink", "pair", "latch")
    assert parts["total"] == pytest.approx(np.sqrt(sum(parts[name] ** 2 for name in names)))


def test_sampled_difference_of_white_current_on_a_capacitor():
    # white current noise of density i on C: the difference of samples T apart has the
    # variance of the charge over T, i^2 T / 2, over C^2
    current, capacitance, interval = 2e-12, 400e-15, BIT_S
    frequency = np.logspace(3, 12, 400)
    density = current / (2 * np.pi * frequency * capacitance)
    expected = current * np.sqrt(interval / 2) / capacitance
    assert channel.sampled_difference(frequency, density, interval) == pytest.approx(expected, rel=0.02)
    assert channel.sampled_difference(frequency, density, 2 * interval) == pytest.approx(expected * np.sqrt(2), rel=0.02)


def test_sampled_difference_of_white_voltage():
    # white voltage noise: the difference of two independent samples has twice its variance
    frequency = np.linspace(1e3, 1e11, 50)
    density = np.full(50, 1e-9)
    expected = 1e-9 * np.sqrt(2 * (1e11 - 1e3))
    assert channel.sampled_difference(frequency, density, BIT_S) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("frequency, density", [([1e3], [1e-9]), ([1e3, 1e4], [1e-9, np.nan]), ([1e4, 1e3], [1e-9, 1e-9]),
                                                ([1e3, 1e4], [1e-9, -1e-9])])
def test_sampled_difference_of_a_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ModelError):
        channel.sampled_difference(frequency, density, BIT_S)


@pytest.mark.parametrize("steps", [[0.012, 0.008, -0.01, -0.015], [0.008, 0.012, -0.015, -0.01]])
def test_worst_margin_in_either_order(steps):
    bits = [1, 1, 0, 0]
    assert channel.worst_margin(steps, bits, +1) == pytest.approx(0.008)
    assert channel.worst_margin(steps, bits, -1) == pytest.approx(0.01)


def test_swing_is_linear_in_the_offset_of_the_worse_polarity():
    steps = np.array([0.02, -0.025])
    bits = [1, 0]
    sigma = 1e-3
    base = channel.swing_for(1e-12, steps, bits, +1, 0.0, sigma)
    assert base == pytest.approx(20e-6 * 7.034e-3 / 0.02, rel=1e-3)
    worse = channel.swing_for(1e-12, steps, bits, +1, 2e-3, sigma)
    assert worse - base == pytest.approx(20e-6 * 2e-3 / 0.02, rel=1e-6)
    # the same offset helps when the zeros are the worse polarity
    assert channel.swing_for(1e-12, steps, bits, -1, 2e-3, sigma) < channel.swing_for(1e-12, steps, bits, -1, 0.0, sigma)


@pytest.mark.parametrize("offset, expected", [(-4.7e-3, 20e-6 * (4.7e-3 + 7.034e-3) / 0.025),
                                              (4.7e-3, 20e-6 * (4.7e-3 + 7.034e-3) / 0.02)])
@pytest.mark.parametrize("order", [1, -1])
def test_each_sample_takes_its_own_worse_polarity(offset, expected, order):
    # ones' worst bit 20 mV, zeros' 25 mV, in both orders of the bits; a negative offset
    # makes the zeros the worse polarity, whatever the nominal core's was
    steps = np.array([0.02, -0.025, 0.03, -0.04])[::order]
    bits = [1, 0, 1, 0][::order]
    swing = channel.swing_either(1e-12, steps, bits, offset, 1e-3)
    assert swing == pytest.approx(expected, rel=1e-3)
    assert swing == max(channel.swing_for(1e-12, steps, bits, polarity, offset, 1e-3) for polarity in (1, -1))


def test_swing_fails_when_the_worst_bit_is_wrong():
    with pytest.raises(ModelError):
        channel.swing_for(1e-12, np.array([-0.001, -0.02]), [1, 0], +1, 0.0, 1e-3)


@pytest.mark.parametrize("flip", [False, True])
def test_opening_of_a_known_bathtub(flip):
    phases = np.linspace(-0.5, 0.5, 101)
    # log rate falls 40 decades per UI from each wall, walls at -0.3 and +0.2
    logs = np.maximum(-40 * (phases + 0.3), 40 * (phases - 0.2)) - 8
    if flip:
        phases, logs = -phases[::-1], logs[::-1]
    width = channel.opening(phases, 10.0 ** logs, 1e-12)
    assert width == pytest.approx(0.5 - 2 * 4 / 40, abs=0.002)


def test_opening_is_zero_for_a_closed_eye():
    phases = np.linspace(-0.5, 0.5, 11)
    assert channel.opening(phases, np.full(11, 1e-6), 1e-12) == 0.0


def test_parameters_refuse_a_negative_capacitance():
    with pytest.raises(ModelError):
        ideal(c_in=-1e-15).check()


# block figures

CORE = {"step_mv": 10, "hold_a_ns": 4.4, "hold_b_ns": 5.2, "fire_ns": 5.9, "retrack_ns": 6.5,
        "gate_up_mv": 7.0, "gate_down_mv": -9.0, "latch_up_mv": 30.0, "latch_down_mv": -70.0,
        "charge_up_fc": -35.6, "charge_down_fc": -35.4, "lag_up_mv": -25.0, "lag_down_mv": -35.0,
        "offset_lo_mv": 2.0, "offset_hi_mv": 3.0, "bound_mv": 8.0, "center_mv": 3.0, "pair_noise_uv": 2500.0,
        "latch_p": 1.29, "latch_n": 1.27}


def test_core_figures_give_transfer_gain_and_capacitances():
    derived = blocks.core_parameters(CORE)
    assert derived["transfer"] == pytest.approx(0.8)
    assert derived["gain"] == pytest.approx(5.0)
    assert derived["latch_zero"] == pytest.approx(-0.02)
    assert derived["c_x"] == pytest.approx(10e-15)
    assert derived["c_hold"] == pytest.approx(20e-15)
    assert derived["b_after_a"] == pytest.approx(0.8e-9)
    assert derived["retrack_after_a"] == pytest.approx(2.1e-9)


def window_figures(tau, early_a, early_b, b_after_a):
    runs = blocks.window_runs(b_after_a)
    pulse = channel.window_response([runs[1]], tau, early_a, early_b, b_after_a)
    figures = {"base_gate_mv": 6.0, "pulse_gate_mv": 16.0}
    for name, run in zip(blocks.WINDOW_SHARES, runs[2:]):
        figures[name] = 6.0 + 10 * channel.window_response([run], tau, early_a, early_b, b_after_a) / pulse
    return figures


def test_window_fit_recovers_a_known_sampler():
    truth = (60e-12, -40e-12, 70e-12)
    tau, early_a, early_b = blocks.window_fit(window_figures(*truth, 0.78e-9), 0.78e-9)
    assert tau == pytest.approx(truth[0], abs=5e-12)
    assert early_a == pytest.approx(truth[1], abs=5e-12)
    assert early_b == pytest.approx(truth[2], abs=5e-12)


def test_window_fit_fails_on_shares_no_sampler_gives():
    figures = window_figures(60e-12, 0.0, 50e-12, 0.78e-9)
    figures["near_gate_mv"] = figures["second_gate_mv"] + 3.0
    with pytest.raises(ModelError):
        blocks.window_fit(figures, 0.78e-9)
    with pytest.raises(ModelError):
        blocks.window_fit(dict(figures, pulse_gate_mv=5.0), 0.78e-9)


def test_offset_search_pinned_to_a_bound_fails():
    assert blocks.searched_offset(CORE) == pytest.approx(2.5e-3)
    with pytest.raises(ModelError):
        blocks.searched_offset(dict(CORE, offset_lo_mv=10.5, offset_hi_mv=11.0))
    with pytest.raises(ModelError):
        blocks.searched_offset(dict(CORE, offset_lo_mv=-5.0, offset_hi_mv=-4.5))


@pytest.mark.parametrize("center, low, worse", [(0.0, 0.0, 1), (0.0, -8.0, -1), (-1.5, -1.5, 1), (1.5, -6.5, -1)])
def test_worse_polarity_from_the_decision_at_the_centre(center, low, worse):
    assert blocks.worse_polarity({"offset_lo_mv": low, "offset_hi_mv": low + 8, "center_mv": center}) == worse


# bank run

def test_bank_light_returns_the_node_to_its_level():
    pieces = blocks.bank_light(0.78e-9)
    assert len(pieces) == 2 * (len(blocks.BANK_FRAMES) - 1)
    assert sum(current * (off - on) for current, on, off in pieces) == pytest.approx(0, abs=1e-22)
    # the pulse sits in the middle of segment 0's bit one frame after the still frame, its
    # return two bits later
    assert pieces[0] == pytest.approx((40e-6, 4.3e-9, 4.5e-9))
    assert pieces[1] == pytest.approx((-40e-6, 5.9e-9, 6.1e-9))


def test_light_points_of_one_piece_and_of_two_that_meet():
    points = np.array(blocks.light_points([(10e-6, 1e-9, 2e-9)]))
    expected = [(0, 0), (0.95e-9, 0), (1.05e-9, 10e-6), (1.95e-9, 10e-6), (2.05e-9, 0)]
    assert np.allclose(points, expected, rtol=1e-9, atol=1e-15)
    joined = np.array(blocks.light_points([(10e-6, 1e-9, 2e-9), (-10e-6, 2e-9, 3e-9)]))
    assert np.interp(1.95e-9, *joined.T) == pytest.approx(10e-6)
    assert np.interp(2.05e-9, *joined.T) == pytest.approx(-10e-6)


def bank_waves(hold, fire, gates, latches, zeros):
    """Waveforms of a bank run that hold each frame's figures for 0.4 ns round its latch instant."""
    time = np.arange(0, 30e-9, 10e-12)
    waves = {name: np.zeros_like(time) for name in blocks.BANK_COLUMNS}
    # LCK crosses half supply at fire on a linear 50 ps edge, so a tenth of it 20 ps earlier
    phase = np.mod(time - fire + 2e-9, 4e-9) - 2e-9
    waves["lck0"] = 1.8 * np.clip(np.minimum(phase / 50e-12 + 0.5, (1e-9 - phase) / 50e-12 + 0.5), 0.0, 1.0)
    waves["lck0"][time < 1e-9] = 0.0
    waves["ga0"] = np.where(np.mod(time - hold, 4e-9) < 2e-9, 1.8, 0.0)
    waves["ga0"][time < 1e-9] = 0.0
    for frame, (gate, latch) in enumerate(zip(gates, latches)):
        near = np.abs(time - (fire + frame * 4e-9)) < 0.2e-9
        waves["gate0"][near] = gate
        waves["x0"][near] = latch
    for segment, zero in enumerate(zeros[1:], start=1):
        near = np.abs(time - (fire + segment * 0.8e-9)) < 0.2e-9
        waves[f"x{segment}"][near] = zero
    return time, waves


def test_bank_figures_read_each_frame_at_its_latch_instant():
    gates = [-1.6e-3, 14.4e-3, 6.0e-3, 4.3e-3, 2.8e-3]
    latches = [-7.6e-3, 87.4e-3, 39.4e-3, 23.7e-3, 16.0e-3]
    zeros = [-7.6e-3, -5.3e-3, -0.8e-3, -1.8e-3, -5.1e-3]
    time, waves = bank_waves(4.45e-9, 5.9e-9, gates, latches, zeros)
    figures = blocks.bank_figures(time, waves, 4.43e-9, 1.8)
    assert figures["bank_late_ps"] == pytest.approx(20, abs=6)
    assert figures["bank_fire_ns"] == pytest.approx(5.88, abs=0.002)
    assert [figures[f"{name}_gate_mv"] for name in blocks.BANK_FRAMES] == pytest.approx([1e3 * g for g in gates])
    assert [figures[f"{name}_latch_mv"] for name in blocks.BANK_FRAMES] == pytest.approx([1e3 * v for v in latches])
    assert [figures[f"zero{k}_mv"] for k in range(5)] == pytest.approx([1e3 * z for z in zeros])


def test_bank_figures_fail_on_a_short_run_or_no_latch_clock():
    time, waves = bank_waves(4.43e-9, 5.9e-9, [0] * 5, [0] * 5, [0] * 5)
    short = time < 20e-9
    with pytest.raises(ModelError):
        blocks.bank_figures(time[short], {k: v[short] for k, v in waves.items()}, 4.43e-9, 1.8)
    with pytest.raises(ModelError):
        blocks.bank_figures(time, dict(waves, lck0=np.zeros_like(time)), 4.43e-9, 1.8)
    # light placed half a bit away from A's crossing
    with pytest.raises(ModelError):
        blocks.bank_figures(time, waves, 4.83e-9, 1.8)


def test_window_fit_takes_the_light_late_against_the_crossing():
    truth = (60e-12, -40e-12, 70e-12)
    figures = window_figures(*truth, 0.78e-9)
    tau, early_a, early_b = blocks.window_fit(figures, 0.78e-9, late=0.0)
    # the same shares with the light 20 ps ahead of the crossing put both holds 20 ps earlier
    late = blocks.window_fit(figures, 0.78e-9, late=20e-12)
    assert late[1] == pytest.approx(early_a + 20e-12, abs=3e-12)
    assert late[2] == pytest.approx(early_b + 20e-12, abs=3e-12)


def test_still_node_moves_the_offset_by_the_latch_zeros_over_the_gain():
    node = {"gms_us": 200.0, "gota_us": 3.0, "cnode_ff": 458.0, "filter_k": 0.33, "filter_pole_mhz": 60.0,
            "rz_kohm": 40.0, "co_pf": 5.4, "node_noise": 0.2e-3}
    bank = window_figures(60e-12, -40e-12, 70e-12, 0.8e-9)
    # the core's latch zero is -20 mV; the bank's still node gives -10 mV, so the channel's
    # threshold is 2 mV lower than the core's searched 2.5 mV
    bank["bank_late_ps"] = 0.0
    params, _, still = blocks.parameters(CORE, node, dict(bank, zero0_mv=-10.0), 2.5e-3, 27.0)
    assert params.latch_zero == pytest.approx(-0.01)
    assert still == pytest.approx(2e-3)
    assert params.offset == pytest.approx(0.5e-3)
    params, _, _ = blocks.parameters(CORE, node, dict(bank, zero0_mv=-30.0), 2.5e-3, 27.0)
    assert params.offset == pytest.approx(4.5e-3)
    # the still node is set against the core without mismatch, whose latch zero is -15 mV
    nominal = dict(CORE, latch_up_mv=35.0, latch_down_mv=-65.0)
    params, _, still = blocks.parameters(CORE, node, dict(bank, zero0_mv=-10.0), 2.5e-3, 27.0, nominal)
    assert still == pytest.approx(1e-3)
    assert params.offset == pytest.approx(1.5e-3)


def test_figures_parsed_from_ngspice_output():
    text = "tran3.gate_up_mv = 7.004000e+00\ncnode_ff = 4.58e+02,0.000000e+00\nnoise: fine\n"
    figures = blocks.parse_figures(text, ["gate_up_mv", "cnode_ff"])
    assert figures == {"gate_up_mv": 7.004, "cnode_ff": 458.0}


@pytest.mark.parametrize("text", ["gate_up_mv = 7\n", "gate_up_mv = 7\ncnode_ff = nan\n",
                                  "gate_up_mv = 7\ncnode_ff = 1\nError: measure out of interval\n",
                                  "gate_up_mv = seven\ncnode_ff = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ModelError):
        blocks.parse_figures(text, ["gate_up_mv", "cnode_ff"])


def test_agreement_needs_a_transistor_figure():
    assert bench.error_pct(0.09, 0.1) == pytest.approx(10.0)
    assert bench.error_pct(0.11, 0.1) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        bench.error_pct(0.1, float("nan"))


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["model"]) == 1
    assert bench.main(["agree"]) == 1
    assert "swing_ua" not in capsys.readouterr().out


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bench.main(["model"]) == 1


def test_saved_parameters_load_back(tmp_path):
    path = tmp_path / "parameters.json"
    bench.save_parameters(path, ideal(offset=-1.5e-3), -1)
    params, worse = bench.load_parameters(path)
    assert params == ideal(offset=-1.5e-3)
    assert worse == -1


@pytest.mark.parametrize("text", [None, "", "{\"c_in\": 4e-13}", "not json"])
def test_missing_or_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError):
        bench.load_parameters(path)


@pytest.mark.parametrize("worse, offset", [(1, 2e-3), (-1, -1e-3), (1, -1e-3)])
def test_worst_bit_rate_is_the_inverse_of_the_swing(worse, offset):
    step = np.array([12e-3, -15e-3, 20e-3, -9e-3])
    bits = [1, 0, 1, 0]
    swing = channel.swing_for(1e-12, step, bits, worse, offset, 1e-3)
    assert channel.worst_bit_rate(swing, step, bits, worse, offset, 1e-3) == pytest.approx(1e-12, rel=1e-6)
    # a larger swing lowers the rate
    assert channel.worst_bit_rate(1.2 * swing, step, bits, worse, offset, 1e-3) < 1e-12


def test_white_noise_over_a_window_is_its_density_over_twice_the_window():
    frequency = np.logspace(3, 13, 4000)
    rms = channel.integrated_noise(frequency, np.full(len(frequency), 3e-9), 50e-12)
    assert rms == pytest.approx(3e-9 / np.sqrt(2 * 50e-12), rel=0.01)
    # twice the window, a root two less noise
    assert channel.integrated_noise(frequency, np.full(len(frequency), 3e-9), 100e-12) == pytest.approx(
        rms / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("frequency, density, window", [([1e3], [1e-9], 5e-11), ([1e3, 1e4], [1e-9, np.nan], 5e-11),
                                                        ([1e4, 1e3], [1e-9, 1e-9], 5e-11), ([1e3, 1e4], [1e-9, 1e-9], 0)])
def test_noise_integration_refuses_a_broken_spectrum(frequency, density, window):
    with pytest.raises(ModelError):
        channel.integrated_noise(frequency, density, window)


def test_table_of_a_deck_comes_back_in_its_own_units(tmp_path, monkeypatch):
    env = blocks.Environment(tmp_path, tmp_path, tmp_path / "h", tmp_path / "n", 1.8, 27.0)
    first = np.logspace(3, 11, 20)

    def fake_run(env, deck, required):
        np.savetxt(tmp_path / "table.dat", np.column_stack([first, 2 * first, first, -first]))
        return {}

    monkeypatch.setattr(blocks, "run_deck", fake_run)
    _, column, values = blocks.run_table(env, "deck.sp", [], "table.dat", ["a", "b"])
    assert np.allclose(column, first)
    assert np.allclose(values["a"], 2 * first)
    assert np.allclose(values["b"], -first)
    # a deck that writes no table, or fewer columns than asked for, fails
    monkeypatch.setattr(blocks, "run_deck", lambda env, deck, required: {})
    with pytest.raises(link_post.BenchError):
        blocks.run_table(env, "deck.sp", [], "table.dat", ["a", "b"])
    monkeypatch.setattr(blocks, "run_deck", fake_run)
    with pytest.raises(link_post.BenchError):
        blocks.run_table(env, "deck.sp", [], "table.dat", ["a", "b", "c"])
