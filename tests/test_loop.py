"""Lock decision and waveform check of the loop bench"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import loop_decks  # noqa: E402
import loop_judge  # noqa: E402
import loop_preset  # noqa: E402
from loop_decks import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def settling_log(cycles=60, restart=6, offset=0.25, lock_at=40, tail_error=None):
    phase = np.zeros(cycles)
    phase[restart:] = offset * np.exp(-np.arange(cycles - restart) / 4.0)
    if tail_error is not None:
        index, value = tail_error
        phase[index] = value
    lock = np.zeros(cycles)
    lock[restart + lock_at:] = 1
    return {
        "time_ns": np.arange(cycles) * 20.0 + 10.0,
        "phase_error": np.round(phase * 65536) / 65536,
        "lock": lock,
    }


def test_settled_loop_is_locked():
    decision = loop_judge.lock_decision(settling_log(), 0.25)
    assert decision["locked"] == 1
    assert decision["restart_cycle"] == 6
    assert decision["first_error_cycles"] == pytest.approx(0.25)
    assert decision["lock_cycle"] == 40


def test_lock_flag_dropping_is_not_locked():
    log = settling_log()
    log["lock"][-1] = 0
    assert loop_judge.lock_decision(log, 0.25)["locked"] == 0


def test_no_lock_flag_is_not_locked():
    log = settling_log()
    log["lock"][:] = 0
    assert loop_judge.lock_decision(log, 0.25)["locked"] == 0


@pytest.mark.parametrize("index", [-32, -1])
def test_one_large_error_in_window_fails_either_end(index):
    decision = loop_judge.lock_decision(settling_log(tail_error=(index, -0.06)), 0.25)
    assert decision["locked"] == 0
    assert decision["settled_error_cycles"] == pytest.approx(0.06, abs=1e-4)


def test_error_just_outside_window_is_ignored():
    decision = loop_judge.lock_decision(settling_log(tail_error=(-33, 0.06)), 0.25)
    assert decision["locked"] == 1


def test_small_start_error_is_not_a_lock_test():
    decision = loop_judge.lock_decision(settling_log(offset=0.1), 0.1)
    assert decision["first_error_cycles"] == pytest.approx(0.1, abs=1e-4)
    assert decision["locked"] == 0


def test_missing_restart_fails():
    with pytest.raises(BenchError):
        loop_judge.lock_decision(settling_log(offset=0.25), 0.3)


def test_garbled_log_fails():
    with pytest.raises(BenchError):
        loop_judge.read_logic_log(os.path.join(CASES, "garbled_logic_log.csv"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        loop_judge.read_logic_log(str(tmp_path / "absent.csv"))


def test_log_scaling():
    log = loop_judge.read_logic_log(os.path.join(CASES, "logic_log.csv"))
    assert log["phase_error"][1] == pytest.approx(0.25)
    assert log["phase_error"][2] == pytest.approx(-0.125)
    assert log["lock"][2] == 1


def waves_with_phase_step(step_cycles):
    """clk_out at 500 MHz that jumps by step_cycles at 200 ns, against a 50 MHz reference."""
    time_axis = np.arange(0, 1.4e-6, 10e-12)
    phase = 500e6 * time_axis + np.where(time_axis > 200e-9, -step_cycles, 0.0)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (phase - 0.25)))
    reference = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (50e6 * time_axis - 0.25)))
    return time_axis, np.column_stack([clock, reference, np.zeros_like(time_axis)])


def test_waveform_error_sign_and_size():
    time_axis, waves = waves_with_phase_step(0.25)
    result = loop_judge.analog_check(time_axis, waves, 1.2, 10, 100e-9)
    assert result["analog_start_error_cycles"] == pytest.approx(0.25, abs=0.01)
    assert result["analog_settled_pp_cycles"] < 0.01
    assert abs(result["analog_frequency_ppm"]) < 100


def test_waveform_frequency_error_is_seen():
    time_axis = np.arange(0, 1.4e-6, 10e-12)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 502e6 * time_axis))
    reference = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (50e6 * time_axis - 0.25)))
    result = loop_judge.analog_check(time_axis, np.column_stack([clock, reference, reference]), 1.2, 10, 100e-9)
    assert result["analog_frequency_ppm"] == pytest.approx(4000, rel=0.01)


SOLVED = "Initial Transient Solution\n"
SINGULAR = "Warning: singular matrix:  check node xdco.trk7_on\n"


def test_singular_first_matrix_before_the_operating_point_is_allowed():
    loop_decks.check_log("deck", SINGULAR + "Note: Dynamic gmin stepping completed\n" + SOLVED + "done\n")


@pytest.mark.parametrize("log", [
    SINGULAR + "Error: Transient op failed, timestep too small\n",
    SINGULAR,
    SOLVED + SINGULAR,
    SOLVED + "Error: Transient op failed, timestep too small\n",
    SOLVED + "doAnalyses: fatal error in tran\n",
])
def test_log_faults_fail(log):
    with pytest.raises(BenchError):
        loop_decks.check_log("deck", "Circuit: x\n" + log)


def test_stopped_transient_fails():
    stop = (" Reference value :  2.25644e-07 Reference value :  2.25764e-07doAnalyses: TRAN:  Timestep too small;"
            " time = 2.25764e-07, timestep = 5e-23: cause unrecorded.\ntran simulation(s) aborted\n")
    with pytest.raises(BenchError):
        loop_decks.check_log("deck", "Circuit: x\n" + SOLVED + stop + "ngspice-45 done\n")


def ring_and_nodes(frequency, levels, duration=40e-9, step=5e-12):
    time_axis = np.arange(0.0, duration, step)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * frequency * time_axis))
    columns = [clock] + [np.full_like(time_axis, first) + (second - first) * (time_axis > duration / 2)
                         for first, second in levels]
    return time_axis, np.column_stack(columns)


def test_settled_point_reads_the_late_window():
    levels = [(0.61, 0.60), (0.21, 0.22), (0.40, 0.47), (0.45, 0.46), (0.41, 0.47)]
    time_axis, waves = ring_and_nodes(496e6, levels)
    frequency, values = loop_preset.settled_point(time_axis, waves, 1.2, 20e-9)
    assert frequency == pytest.approx(496e6, rel=1e-3)
    assert values == {node: pytest.approx(second, abs=1e-3) for node, (_, second) in zip(loop_decks.SLOW_NODES, levels)}


def test_initial_conditions_name_every_slow_node():
    start = {"vbias_acq": 0.6025, "vbias_trk": 0.2119, "xdco.tail": 0.4672, "xdco.vpre": 0.4551, "xdco.tail_f": 0.4670}
    line = loop_decks.initial_conditions(start, 1.2, "xana.", loop_decks.TOP_RING)[0]
    assert line.startswith(".ic v(xana.vbias_acq)=0.60250 v(xana.vbias_trk)=0.21190 v(xana.xdco.tail)=0.46720"
                           " v(xana.xdco.vpre)=0.45510 v(xana.xdco.tail_f)=0.46700 ")
    assert loop_decks.initial_conditions(None, 1.2) == []


@pytest.mark.parametrize("ring, vdd", [(loop_decks.OSCILLATOR_RING, 1.14), (loop_decks.TOP_RING, 1.26)])
def test_ring_starts_in_a_johnson_state(ring, vdd):
    start = dict.fromkeys(loop_decks.SLOW_NODES, 0.4)
    line = loop_decks.initial_conditions(start, vdd, "xana." if ring is loop_decks.TOP_RING else "", ring)[0]
    values = dict(item[2:].split(")=") for item in line.split()[1:])
    true = [float(values[node]) for node in ring[0]]
    complement = [float(values[node]) for node in ring[1]]
    assert true == [vdd, vdd, 0.0, 0.0]
    assert complement == [0.0, 0.0, vdd, vdd]
    assert len(values) == len(loop_decks.SLOW_NODES) + 8


@pytest.mark.parametrize("length_ns, start_ns", [(40, 20), (80, 40), (120, 80), (200, 160)])
def test_reading_start(length_ns, start_ns):
    assert loop_preset.reading_start(length_ns) == pytest.approx(start_ns * 1e-9)


@pytest.mark.parametrize("length_ns", [0, -40, float("nan")])
def test_reading_start_of_no_run_fails(length_ns):
    with pytest.raises(BenchError):
        loop_preset.reading_start(length_ns)


@pytest.mark.parametrize("frequency, gain, tracking", [
    (499.0e6, 100e3, 110), (501.0e6, 100e3, 90), (499.0e6, 50e3, 120), (500.02e6, 100e3, 100)])
def test_tracking_correction(frequency, gain, tracking):
    corrected, correction = loop_preset.corrected_tracking(100, frequency, 500e6, gain)
    assert corrected == tracking
    assert correction == tracking - 100


@pytest.mark.parametrize("frequency, gain", [(float("nan"), 100e3), (0.0, 100e3), (499e6, 0.0), (499e6, -100e3)])
def test_tracking_correction_from_garbled_figures_fails(frequency, gain):
    with pytest.raises(BenchError):
        loop_preset.corrected_tracking(100, frequency, 500e6, gain)


@pytest.mark.parametrize("tracking, frequency", [(235, 499.0e6), (20, 501.0e6)])
def test_tracking_correction_onto_a_rail_fails(tracking, frequency):
    with pytest.raises(BenchError):
        loop_preset.corrected_tracking(tracking, frequency, 500e6, 100e3)


def test_preset_frequency_ignores_start_and_restart():
    time_axis = np.arange(0.0, 200e-9, 5e-12)
    frequency = np.where(time_axis < 30e-9, 520e6, np.where(time_axis < 120e-9, 500.2e6, 480e6))
    phase = np.cumsum(frequency) * 5e-12
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * phase))
    waves = np.column_stack([clock, clock, clock])
    assert loop_judge.preset_frequency(time_axis, waves, 1.2, 120e-9) == pytest.approx(500.2e6, rel=2e-4)


def search(curve, target, first=16):
    """Codes that the preset search measures on a known tuning curve, and its choice."""
    frequencies = {}
    code = first
    while code is not None:
        frequencies[code] = curve(code)
        code = loop_preset.next_code(frequencies, target)
    below, above = loop_preset.bracket(frequencies, target)
    return list(frequencies), min((below, above), key=lambda code: abs(frequencies[code] - target))


def test_search_brackets_the_target_on_a_straight_curve():
    visited, choice = search(lambda code: 260e6 + 11e6 * code, 500e6)
    assert choice == 22
    assert len(visited) <= 5
    assert 21 in visited and 22 in visited


def test_search_takes_the_nearer_neighbour():
    assert search(lambda code: 260e6 + 11e6 * code, 507.5e6 - 1e5)[1] == 22
    assert search(lambda code: 260e6 + 11e6 * code, 507.5e6 + 1e5)[1] == 23


def test_search_on_a_bent_curve_from_either_side():
    curve = lambda code: 200e6 * (1 + code / 20.0) ** 0.8
    for first in (0, 16, 63):
        visited, choice = search(curve, 500e6, first)
        target_code = min(range(64), key=lambda code: abs(curve(code) - 500e6))
        assert choice == target_code
        assert len(visited) <= 7


@pytest.mark.parametrize("target", [150e6, 1200e6])
def test_search_outside_the_range_fails(target):
    with pytest.raises(BenchError):
        search(lambda code: 260e6 + 11e6 * code, target)


def counter_log(steps, start_count=60):
    count = np.mod(start_count + np.concatenate([[0], np.cumsum(steps)]), 64)
    return {"count": count.astype(float)}


def test_count_of_fcw_every_cycle_passes_across_the_wrap():
    result = loop_judge.count_check(counter_log([10] * 10), 0, 10, 10)
    assert result == {"count_min": 10, "count_max": 10, "count_ok": 1}


def test_half_count_fails():
    assert loop_judge.count_check(counter_log([5] * 10), 0, 10, 10)["count_ok"] == 0


@pytest.mark.parametrize("steps", [[11, 9] + [10] * 8, [9, 11] + [10] * 8])
def test_one_edge_moved_between_cycles_passes(steps):
    assert loop_judge.count_check(counter_log(steps), 0, 10, 10)["count_ok"] == 1


def test_one_extra_edge_every_cycle_fails():
    assert loop_judge.count_check(counter_log([11] * 10), 0, 10, 10)["count_ok"] == 0


def test_too_few_counter_samples_fail():
    with pytest.raises(BenchError):
        loop_judge.count_check(counter_log([10] * 5), 0, 10, 10)


def correction_log(first, move, last, cycles=12):
    phase = np.linspace(first, last, cycles)
    tracking = np.full(cycles, 100.0)
    tracking[loop_judge.FIRST_MOVE:] += move
    return {"phase_error": phase, "tracking": tracking}


@pytest.mark.parametrize("first, move, last", [(0.25, 20, 0.02), (-0.25, -20, -0.02)])
def test_correction_of_the_right_sign_passes(first, move, last):
    result = loop_judge.correction_check(correction_log(first, move, last, 11), 0, 100, 10)
    assert result["sign_ok"] == 1
    assert result["first_error_cycles"] == pytest.approx(first)
    assert result["tracking_move"] == move


@pytest.mark.parametrize("first, move", [(0.25, -20), (-0.25, 20)])
def test_correction_of_the_wrong_sign_fails(first, move):
    assert loop_judge.correction_check(correction_log(first, move, first / 4, 11), 0, 100, 10)["sign_ok"] == 0


def test_error_left_above_half_fails():
    assert loop_judge.correction_check(correction_log(0.25, 20, 0.15, 11), 0, 100, 10)["sign_ok"] == 0


def test_too_few_cycles_for_the_correction_fail():
    with pytest.raises(BenchError):
        loop_judge.correction_check(correction_log(0.25, 20, 0.02, 6), 0, 100, 10)


def test_settling_run_locks_at_the_typical_fit(tmp_path):
    gain, step = 83.6e3, 23.0e-12
    decision = loop.settling_run(str(tmp_path), 18, 103, 500.0e6, gain, step)
    assert decision["locked"] == 1
    assert decision["first_error_cycles"] == pytest.approx(0.25)


def test_settling_run_far_off_does_not_lock(tmp_path):
    gain, step = 83.6e3, 23.0e-12
    decision = loop.settling_run(str(tmp_path), 18, 103, 512.0e6, gain, step)
    assert decision["locked"] == 0


@pytest.mark.parametrize("gain, register", [(35e3, 45714), (80e3, 20000), (83.6e3, 19139), (250e3, 6400)])
def test_gain_register_is_q11_5(gain, register):
    assert loop_preset.gain_register(gain) == register


def test_gain_register_holds_the_window_finely():
    for gain in loop_preset.GAIN_RANGE:
        register = loop_preset.gain_register(gain)
        assert register < 0x10000
        assert 1 / register < 2e-4


@pytest.mark.parametrize("gain", [34.9e3, 250.1e3, 0.0, -80e3])
def test_gain_outside_the_window_is_refused_with_its_figure(gain):
    with pytest.raises(BenchError, match=f"{gain / 1e3:.1f} kHz/LSB"):
        loop_preset.gain_register(gain)


@pytest.mark.parametrize("gain", [57e3, 230e3])
def test_corner_gains_are_accepted(gain):
    loop_preset.check_gain(gain)


def agreement_case(gap_at=None, gap=0.0, cycles=12):
    phase = 0.25 - 0.02 * np.arange(cycles)
    wave = 0.1 - 0.02 * np.arange(cycles + 3)
    if gap_at is not None:
        phase[gap_at] += gap
    return {"phase_error": phase}, wave


def test_decode_that_follows_the_waveform_agrees():
    log, wave = agreement_case()
    result = loop_judge.agreement_check(log, 0, wave, 0, 10)
    assert result["decode_gap_cycles"] == pytest.approx(0.0, abs=1e-12)
    assert result["agree_ok"] == 1


@pytest.mark.parametrize("gap", [0.2, -0.2])
def test_a_two_tap_misread_fails_either_way(gap):
    log, wave = agreement_case(gap_at=10, gap=gap)
    result = loop_judge.agreement_check(log, 0, wave, 0, 10)
    assert result["decode_gap_cycles"] == pytest.approx(0.2)
    assert result["agree_ok"] == 0


def test_half_rate_correction_fails():
    log, wave = agreement_case()
    log["phase_error"] = 0.25 - 0.01 * np.arange(12)
    assert loop_judge.agreement_check(log, 0, wave, 0, 10)["agree_ok"] == 0


def test_too_short_a_waveform_fails():
    log, wave = agreement_case()
    with pytest.raises(BenchError):
        loop_judge.agreement_check(log, 0, wave[:5], 0, 10)


def test_calibration_shares_the_transistor_run_numerics():
    assert loop_decks.transistor_numerics(False) == (loop_decks.SIMULATOR_OPTIONS, 7)
    for short in (True,):
        options, trtol = loop_decks.transistor_numerics(short)
        assert "reltol=1e-3" in options and "rshunt=1e12" in options
        assert trtol == loop_decks.SHORT_RUN_TRTOL == 3


@pytest.mark.parametrize("short, option", [(False, "reltol=2e-3 klu rshunt=1e12 trtol=7"),
                                           (True, "reltol=1e-3 klu rshunt=1e12 trtol=3")])
def test_calibration_deck_options(monkeypatch, short, option):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
    deck = loop_decks.calibration_deck(env, 14, 72, 40e-9, None, loop_decks.transistor_numerics(short))
    assert deck.splitlines()[1] == ".option " + option
