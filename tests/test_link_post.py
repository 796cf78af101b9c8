import re
from pathlib import Path

import numpy as np
import pytest

import link_post
import wake_post
from link_post import BenchError

PATTERN = "tests/cases/pattern40.txt"
VDD = 1.8


def clock(time, first_ns, high_ns):
    """A once-a-frame clock crossing half supply upwards at first_ns plus whole frames, with
    linear 50 ps edges, so that it crosses a tenth of the supply 20 ps earlier."""
    frame = link_post.FRAME_NS
    phase = np.mod(time - first_ns + frame / 2, frame) - frame / 2
    rise = np.clip(phase / 0.05 + 0.5, 0.0, 1.0)
    fall = np.clip((high_ns - phase) / 0.05 + 0.5, 0.0, 1.0)
    return VDD * np.minimum(rise, fall)


def synthetic(bits, cin_ff=300.0, flip=(), shift_bits=0, end_ns=116.0, dvalid_ns=None, run_scale=None,
              transfer=0.9, gate_scale=None, latch_scale=None, hold_delay=0.1, latch_delay=0.2, kick=1.0):
    """Waveforms of an ideal channel: the node integrates the light, aligned to the hold instants,
    and D_k holds its bit from the latch instant."""
    time = np.arange(0.0, end_ns, 0.005)
    step = np.zeros_like(time)
    count = len(bits)
    light_start = 16.0 + link_post.PHASE_NS + hold_delay
    total = int((end_ns - light_start) / 0.8) + 1
    for index in range(total):
        start = light_start + index * 0.8
        light = 10e-6 if bits[index % count] else -10e-6
        if run_scale and index % count in run_scale:
            light *= run_scale[index % count]
        step[(time >= start) & (time < start + 0.8)] = light
    vin = 1.0 + np.cumsum(step) * 0.005e-9 / (cin_ff * 1e-15)
    waves = {"vin": vin,
             "ga0": clock(time, link_post.PHASE_NS + hold_delay, 2.0),
             "lck0": clock(time, link_post.LCK_PHASE_NS + latch_delay, 2.0)}
    for segment in range(5):
        waves[f"d{segment}"] = np.zeros_like(time)
        waves[f"x{segment}"] = np.zeros_like(time)
        waves[f"g{segment}"] = np.zeros_like(time)
    for index in range(total):
        source = index - shift_bits
        value = bits[source % count] if source >= 0 else 0
        if index in flip:
            value = 1 - value
        segment = index % 5
        _, _, latch, _ = link_post.bit_times(index, hold_delay, latch_delay)
        held = (time >= latch + 0.2) & (time < latch + 4.2)
        waves[f"d{segment}"][held] = VDD * value
        window = (time >= latch - 0.8) & (time < latch + 3.2)
        latch_value = 0.05 * (1 if value else -1)
        if latch_scale and index % count in latch_scale:
            latch_value *= latch_scale[index % count]
        waves[f"x{segment}"][window] = latch_value
        # the latch's kickback shrinks its input from the clock's half-supply crossing on
        waves[f"x{segment}"][(time >= latch) & (time < latch + 3.2)] = kick * latch_value
        sample_a, sample_b, _, _ = link_post.bit_times(index, hold_delay, latch_delay)
        held = transfer * (np.interp(sample_b, time, vin) - np.interp(sample_a, time, vin))
        if gate_scale and index % count in gate_scale:
            held *= gate_scale[index % count]
        waves[f"g{segment}"][window] = held
    if dvalid_ns is not None:
        waves["dvalid"] = np.where(time > dvalid_ns, VDD, 0.0)
    return time, waves


def write(path, time, waves, names):
    columns = []
    for name in names:
        columns += [time * 1e-9, waves[name]]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def bits():
    return link_post.read_pattern(PATTERN)


def test_clean_channel_has_no_errors(bits):
    time, waves = synthetic(bits)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["errors"] == 0


def test_one_flipped_bit_in_the_last_pass_is_one_error(bits):
    time, waves = synthetic(bits, flip={97})
    assert link_post.decide(time, waves, bits, VDD) == [17]


def test_flips_in_the_first_two_passes_are_not_counted(bits):
    time, waves = synthetic(bits, flip={3, 20, 57})
    assert link_post.decide(time, waves, bits, VDD) == []


def test_data_one_bit_late_fails(bits):
    time, waves = synthetic(bits, shift_bits=1)
    assert len(link_post.decide(time, waves, bits, VDD)) > 10


def test_undecided_level_is_an_error(bits):
    time, waves = synthetic(bits)
    waves["d2"] = np.where(waves["d2"] > 0, 0.9, waves["d2"])
    assert len(link_post.decide(time, waves, bits, VDD)) > 0


@pytest.mark.parametrize("cin_ff", [150.0, 300.0, 600.0])
def test_input_capacitance_from_the_lone_bits(bits, cin_ff):
    time, waves = synthetic(bits, cin_ff=cin_ff)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["cin_ff"] == pytest.approx(cin_ff, rel=0.02)
    assert result["dv_lone_mv"] == pytest.approx(8000.0 / cin_ff, rel=0.02)


def test_node_steps_are_signed_so_that_a_wrong_step_is_negative(bits):
    time, waves = synthetic(bits)
    waves["vin"] = 2.0 - waves["vin"]
    result = link_post.figures(time, waves, bits, VDD)
    assert result["dv_lone_mv"] < 0
    assert result["dv_run_b5_mv"] < 0


@pytest.mark.parametrize("weak, strong", [(17, 24), (24, 17)])
def test_the_worst_fifth_bit_of_a_run_is_taken(bits, weak, strong):
    # positions 17 and 24 are the fifth bits of the two 5-bit runs
    time, waves = synthetic(bits, run_scale={weak: 0.5, strong: 0.9})
    result = link_post.figures(time, waves, bits, VDD)
    assert result["dv_run_b5_mv"] == pytest.approx(0.5 * 8000.0 / 300.0, rel=0.03)


def test_runs_and_lone_bits_of_the_pattern(bits):
    assert link_post.runs_of_five(bits) == [13, 20]
    assert link_post.lone_bits(bits) == [4, 5, 10, 18, 19, 25, 26, 29]


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        link_post.read_wrdata(tmp_path / "link.dat", link_post.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "link.dat"
    path.write_text("0 1 2\nthis is not a number\n")
    with pytest.raises(BenchError):
        link_post.read_wrdata(path, link_post.COLUMNS)


def test_wrong_column_count_fails(tmp_path, bits):
    time, waves = synthetic(bits)
    path = tmp_path / "link.dat"
    write(path, time, waves, link_post.COLUMNS[:-1])
    with pytest.raises(BenchError):
        link_post.read_wrdata(path, link_post.COLUMNS)


def test_garbled_pattern_fails(tmp_path):
    path = tmp_path / "pattern.txt"
    path.write_text("1100x1\n")
    with pytest.raises(BenchError):
        link_post.read_pattern(path)


def test_main_prints_figures_from_files(tmp_path, bits, monkeypatch, capsys):
    time, waves = synthetic(bits)
    write(tmp_path / "link.dat", time, waves, link_post.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert link_post.main([PATTERN]) == 0
    assert "errors = 0" in capsys.readouterr().out


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert link_post.main([PATTERN]) == 1


@pytest.mark.parametrize("valid_ns", [300.0, 500.0])
def test_wake_time_follows_dvalid(bits, valid_ns):
    time, waves = synthetic(bits, end_ns=700.0, dvalid_ns=valid_ns)
    wake = wake_post.wake_time(time, waves, bits, VDD)
    assert valid_ns - wake_post.RELEASE_NS < wake < valid_ns - wake_post.RELEASE_NS + 0.8


def test_wake_time_waits_for_the_last_error(bits):
    time, waves = synthetic(bits, end_ns=700.0, dvalid_ns=300.0, flip={500})
    wake = wake_post.wake_time(time, waves, bits, VDD)
    assert wake == pytest.approx(link_post.bit_times(501)[3] - wake_post.RELEASE_NS)


def test_wake_fails_when_errors_reach_the_end(bits):
    time, waves = synthetic(bits, end_ns=700.0, dvalid_ns=300.0, shift_bits=1)
    with pytest.raises(BenchError):
        wake_post.wake_time(time, waves, bits, VDD)


def write_pattern(tmp_path, text):
    path = tmp_path / "pattern.txt"
    path.write_text(text + "\n")
    return path


def test_pattern_without_a_five_bit_run_is_decided(tmp_path):
    bits = link_post.read_pattern(write_pattern(tmp_path, "1111010000101100111100001101001011110000"))
    assert link_post.runs_of_five(bits) == []
    time, waves = synthetic(bits, flip={85})
    result = link_post.figures(time, waves, bits, VDD)
    assert result["errors"] == 1
    assert "dv_run_b5_mv" not in result and "dv_lone_mv" not in result
    assert result["cin_ff"] == pytest.approx(300.0, rel=0.02)


def test_pattern_without_a_lone_bit_has_no_capacitance_figure(tmp_path):
    bits = link_post.read_pattern(write_pattern(tmp_path, "1100111000110011100011000111001100011100"))
    assert link_post.lone_bits(bits) == []
    time, waves = synthetic(bits)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["errors"] == 0
    assert "cin_ff" not in result


@pytest.mark.parametrize("text", ["1111010011011000001011111010010000111001", "1111110000"])
def test_unbalanced_pattern_or_long_run_fails(tmp_path, text):
    with pytest.raises(BenchError):
        link_post.read_pattern(write_pattern(tmp_path, text))


def test_run_that_wraps_round_the_pattern_counts_whole(tmp_path):
    with pytest.raises(BenchError):
        link_post.read_pattern(write_pattern(tmp_path, "11100010000111"))


@pytest.mark.parametrize("transfer", [0.45, 0.9])
def test_gate_transfer_known_answer(bits, transfer):
    time, waves = synthetic(bits, transfer=transfer)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["transfer_worst"] == pytest.approx(transfer, rel=0.02)


@pytest.mark.parametrize("weak, strong", [(17, 4), (4, 17)])
def test_the_worst_gate_transfer_is_taken(bits, weak, strong):
    time, waves = synthetic(bits, gate_scale={weak: 0.5, strong: 0.8})
    result = link_post.figures(time, waves, bits, VDD)
    assert result["transfer_worst"] == pytest.approx(0.45, rel=0.02)
    assert result["transfer_worst_bit"] == weak


def test_a_wrong_gate_sign_gives_a_negative_transfer(bits):
    time, waves = synthetic(bits, gate_scale={17: -1.0})
    result = link_post.figures(time, waves, bits, VDD)
    assert result["transfer_worst"] == pytest.approx(-0.9, rel=0.02)


@pytest.mark.parametrize("one, zero", [(0, 17), (17, 0)])
def test_latch_margin_for_each_polarity(bits, one, zero):
    # bit 0 is a one and bit 17 a zero, whichever is scaled down
    scale = {one: 0.2, zero: 0.6} if bits[one] else {one: 0.6, zero: 0.2}
    time, waves = synthetic(bits, latch_scale=scale)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["dvlatch_one_mv"] == pytest.approx(50.0 * scale[0], rel=0.01)
    assert result["dvlatch_zero_mv"] == pytest.approx(50.0 * scale[17], rel=0.01)
    assert result["dvlatch_min_mv"] == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("hold_delay, latch_delay", [(0.35, 0.2), (0.2, 0.35)])
def test_hold_and_latch_delays_are_measured(bits, hold_delay, latch_delay):
    time, waves = synthetic(bits, hold_delay=hold_delay, latch_delay=latch_delay)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["hold_ps"] == pytest.approx(hold_delay * 1e3, abs=3)
    assert result["latch_ps"] == pytest.approx(latch_delay * 1e3 - 20, abs=3)
    assert result["cin_ff"] == pytest.approx(300.0, rel=0.02)
    assert result["transfer_worst"] == pytest.approx(0.9, rel=0.02)


@pytest.mark.parametrize("kick", [0.3, 1.5])
def test_latch_input_is_read_before_the_kickback(bits, kick):
    # read at LCK's half-supply crossing, the latch margin would be 15 or 75 mV
    time, waves = synthetic(bits, kick=kick)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["dvlatch_min_mv"] == pytest.approx(50.0, rel=0.01)
    assert result["latch_ps"] == pytest.approx(180.0, abs=3)


@pytest.mark.parametrize("deck", ["benches/offset.sp", "benches/range.sp", "model/decks/core.sp"])
def test_decks_read_at_the_same_latch_level(deck):
    text = (Path(__file__).resolve().parents[1] / deck).read_text()
    levels = re.findall(r"^let fire_level = ([0-9.]+|latch_level) \*", text, re.M)
    assert levels
    assert all(level == "latch_level" or float(level) == link_post.LATCH_LEVEL for level in levels)
    assert re.search(r"lck\)=\$&fire_level rise", text) and not re.search(r"lck\)=\$&half", text)


def test_light_read_at_the_wrong_instants_is_seen(bits):
    # the light follows a 0.35 ns hold, but the clock says 0.1 ns: bits smear into their neighbours
    time, waves = synthetic(bits, hold_delay=0.35)
    waves["ga0"] = clock(time, link_post.PHASE_NS + 0.1, 2.0)
    result = link_post.figures(time, waves, bits, VDD)
    assert result["hold_ps"] == pytest.approx(100.0, abs=3)
    assert result["cin_ff"] > 600.0


def test_a_clock_that_never_runs_fails(bits):
    time, waves = synthetic(bits)
    waves["ga0"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        link_post.figures(time, waves, bits, VDD)


@pytest.mark.parametrize("level", [0.0, 1.0, -0.1, 1.5])
def test_a_crossing_level_outside_the_supply_fails(bits, level):
    time, waves = synthetic(bits)
    with pytest.raises(BenchError):
        link_post.rising_delay(time, waves["lck0"], VDD, link_post.LCK_PHASE_NS, level)


def capture_after_release(index):
    return link_post.bit_times(index)[3] - wake_post.RELEASE_NS


def test_data_time_starts_at_the_first_bit_of_the_last_correct_stretch(bits):
    # bits up to 180 are decided wrong, dvalid comes much later
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0, flip=set(range(181)))
    assert wake_post.data_time(time, waves, bits, VDD) == pytest.approx(capture_after_release(181))
    assert capture_after_release(181) == pytest.approx(146.5)
    assert 382.0 < wake_post.wake_time(time, waves, bits, VDD) < 382.8


def test_data_time_ignores_a_lone_early_correct_stretch(bits):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0, flip=set(range(100)) | {200})
    assert wake_post.data_time(time, waves, bits, VDD) == pytest.approx(capture_after_release(201))


def test_data_after_dvalid_sets_both_times(bits):
    # the other order: dvalid at 150 ns, the last wrong bit at 300 ns
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=150.0, flip=set(range(335)))
    data = wake_post.data_time(time, waves, bits, VDD)
    assert data == pytest.approx(capture_after_release(335))
    assert wake_post.wake_time(time, waves, bits, VDD) == pytest.approx(data)


def test_undecided_bit_breaks_the_data_stretch(bits):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0)
    segment = 250 % 5
    capture = link_post.bit_times(250)[3]
    waves[f"d{segment}"][np.abs(time - capture) < 0.1] = 0.5 * VDD
    assert wake_post.data_time(time, waves, bits, VDD) == pytest.approx(capture_after_release(251))


def test_data_time_fails_when_errors_reach_the_end(bits):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=300.0, flip=set(range(590)))
    with pytest.raises(BenchError):
        wake_post.data_time(time, waves, bits, VDD)


def test_wake_fails_when_the_run_ends_before_the_proof_stretch(bits):
    # data is right from the start, but only 20 bits follow dvalid
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=500.0 - 20 * 0.8 - 3.7)
    assert wake_post.data_time(time, waves, bits, VDD) < 10.0
    with pytest.raises(BenchError):
        wake_post.wake_time(time, waves, bits, VDD)


def test_wake_main_prints_both_times(tmp_path, bits, monkeypatch, capsys):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0, flip=set(range(181)))
    write(tmp_path / "wake.dat", time, waves, wake_post.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake_post.main([PATTERN]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "data_ns = 146.5"
    assert lines[0].startswith("wake_ns = 382.")
    assert lines[2].startswith("lead_ns = 235.")


def test_lead_of_the_data_over_dvalid(bits):
    # data right from bit 181 (captured at 164.5 ns), dvalid rising between the samples at 400 ns
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0, flip=set(range(181)))
    lead = wake_post.data_lead(time, waves, bits, VDD)
    assert lead == pytest.approx(400.0 - capture_after_release(181) - wake_post.RELEASE_NS, abs=0.05)
    assert lead == pytest.approx(235.5, abs=0.05)


def test_lead_is_negative_when_dvalid_rises_over_wrong_data(bits):
    # the other order: dvalid at 150 ns, the data right only from bit 335 (captured at 287.7 ns)
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=150.0, flip=set(range(335)))
    assert wake_post.data_lead(time, waves, bits, VDD) == pytest.approx(150.0 - 287.7, abs=0.05)


def test_lead_takes_the_last_rise_of_dvalid(bits):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0, flip=set(range(181)))
    waves["dvalid"][(time > 100.0) & (time < 120.0)] = VDD
    assert wake_post.dvalid_rise(time, waves, VDD) == pytest.approx(400.0, abs=0.05)


def test_lead_fails_when_dvalid_falls_again(bits):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0)
    waves["dvalid"][time > 450.0] = 0.0
    with pytest.raises(BenchError):
        wake_post.dvalid_rise(time, waves, VDD)


def test_lead_fails_when_dvalid_is_high_from_the_start(bits):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=-1.0)
    with pytest.raises(BenchError):
        wake_post.dvalid_rise(time, waves, VDD)


def test_wake_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake_post.main([PATTERN]) == 1


def test_wake_main_fails_without_dvalid(tmp_path, bits, monkeypatch):
    time, waves = synthetic(bits, end_ns=500.0, dvalid_ns=400.0)
    write(tmp_path / "wake.dat", time, waves, wake_post.COLUMNS[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake_post.main([PATTERN]) == 1


def test_wake_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "wake.dat").write_text("0 0 0 0\n1e-9 nan? 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert wake_post.main([PATTERN]) == 1
