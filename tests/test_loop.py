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


def settling_log(cycles=70, restart=6, offset=0.25, lock_at=40, wave_offset=0.03):
    """Logic log of a lock from `offset`, and the waveform's error a fixed offset away."""
    phase = np.zeros(cycles)
    phase[restart:] = offset * np.exp(-np.arange(cycles - restart) / 4.0)
    phase = np.round(phase * 65536) / 65536
    lock = np.zeros(cycles)
    lock[restart + lock_at:] = 1
    log = {"time_ns": np.arange(cycles) * 20.0 + 55.0, "phase_error": phase, "lock": lock}
    return log, phase - offset * (np.arange(cycles) >= restart) * 0 + wave_offset


STEP = 0.0125


def decide(log, wave):
    return loop_judge.lock_decision(log, 0.25, wave, STEP)


def test_settled_loop_is_locked():
    decision = decide(*settling_log())
    assert decision["locked"] == 1
    assert decision["restart_cycle"] == 6
    assert decision["lock_cycle"] == 40
    assert decision["held_cycles"] == 24
    assert decision["decode_gap_cycles"] == pytest.approx(0.0, abs=1e-12)
    assert decision["decode_limit_cycles"] == pytest.approx(2 * STEP)


def test_lock_flag_dropping_is_not_locked():
    log, wave = settling_log()
    log["lock"][-1] = 0
    assert decide(log, wave)["locked"] == 0


def test_lock_flag_dropping_once_after_it_rose_is_not_locked():
    log, wave = settling_log()
    log["lock"][50] = 0
    assert decide(log, wave)["locked"] == 0


def test_no_lock_flag_is_not_locked():
    log, wave = settling_log()
    log["lock"][:] = 0
    decision = decide(log, wave)
    assert decision["locked"] == 0
    assert decision["lock_cycle"] == -1


@pytest.mark.parametrize("held, locked", [(15, 0), (16, 1)])
def test_flag_must_be_held_sixteen_cycles(held, locked):
    log, wave = settling_log(cycles=6 + 40 + held)
    decision = decide(log, wave)
    assert decision["held_cycles"] == held
    assert decision["locked"] == locked


@pytest.mark.parametrize("index, value", [(46, 0.10), (-1, 0.10), (46, -0.04), (-1, -0.04)])
def test_waveform_over_the_flag_bound_fails_at_either_end(index, value):
    log, wave = settling_log()
    wave[index] = value
    decision = decide(log, wave)
    assert decision["locked"] == 0
    assert decision["wave_pp_cycles"] == pytest.approx(abs(value - 0.03), abs=1e-4)


def test_waveform_before_the_flag_is_not_judged():
    log, wave = settling_log()
    wave[45] = 0.3
    log["phase_error"][45] += 0.27
    assert decide(log, wave)["locked"] == 1


@pytest.mark.parametrize("misread", [3 * STEP, -3 * STEP])
def test_decode_that_leaves_the_waveform_fails_either_way(misread):
    log, wave = settling_log()
    log["phase_error"][55] += misread
    decision = decide(log, wave)
    assert decision["locked"] == 0
    assert decision["decode_gap_cycles"] == pytest.approx(abs(misread) * (1 - 1 / 24), rel=1e-3)


def test_decode_within_its_limit_passes():
    log, wave = settling_log()
    log["phase_error"][55] += 1.5 * STEP
    assert decide(log, wave)["locked"] == 1


def test_frequency_drift_on_the_waveform_reads_in_ppm():
    log, wave = settling_log()
    wave[46:] -= 0.001 * np.arange(24)
    decision = decide(log, wave)
    assert decision["wave_frequency_ppm"] == pytest.approx(100.0, rel=0.01)
    assert decision["locked"] == 1


def test_waveform_missing_after_the_flag_fails():
    log, wave = settling_log()
    wave[60] = np.nan
    with pytest.raises(BenchError):
        decide(log, wave)


def test_missing_restart_fails():
    log, wave = settling_log()
    with pytest.raises(BenchError):
        loop_judge.lock_decision(log, 0.3, wave, STEP)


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


@pytest.mark.parametrize("jump", [0.25, -0.1])
def test_waveform_error_sign_and_size(jump):
    time_axis, waves = waves_with_phase_step(jump)
    reference, phases = loop_judge.waveform_phases(time_axis, waves, 1.2)
    start = int(np.searchsorted(reference, 100e-9))
    error = loop_judge.phase_errors(phases, start, 10)
    assert error[start] == pytest.approx(0.0, abs=1e-9)
    assert np.ptp(error[start:start + 4]) < 2e-3
    assert np.mean(error[-10:]) == pytest.approx(jump, abs=0.01)


def test_waveform_frequency_error_is_seen():
    time_axis = np.arange(0, 1.4e-6, 10e-12)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 502e6 * time_axis))
    reference = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (50e6 * time_axis - 0.25)))
    edges, phases = loop_judge.waveform_phases(time_axis, np.column_stack([clock, reference, reference]), 1.2)
    error = loop_judge.phase_errors(phases, 5, 10)
    assert error[6] - error[5] == pytest.approx(-0.04, abs=1e-3)


def test_still_clock_fails():
    time_axis = np.arange(0, 100e-9, 10e-12)
    waves = np.column_stack([np.zeros_like(time_axis)] * 3)
    with pytest.raises(BenchError):
        loop_judge.waveform_phases(time_axis, waves, 1.2)


def test_rows_meet_the_edges_they_decoded():
    log = {"time_ns": np.array([15.0, 35.0, 55.0, 75.0, 300.0])}
    reference = np.array([5.1e-9, 25.0e-9, 45.2e-9, 65.0e-9, 85.0e-9])
    assert list(loop_judge.logged_edges(log, reference)) == [0, 1, 2, 3, -1]
    wave = loop_judge.errors_by_row(log, reference, 10.0 * np.arange(5) + np.array([0, 0.01, 0.03, 0, 0]), 1)
    assert wave[1] == 0.0
    assert wave[2] == pytest.approx(-0.02)
    assert np.isnan(wave[4])


def test_restart_without_its_edge_fails():
    log = {"time_ns": np.array([15.0, 35.0, 300.0])}
    with pytest.raises(BenchError):
        loop_judge.errors_by_row(log, np.array([5e-9, 25e-9, 45e-9]), np.zeros(3), 2)


def test_settle_phases_are_read(tmp_path):
    path = tmp_path / "settle_wave.csv"
    path.write_text("5.000,2.5\n25.000,12.5\n")
    reference, phases = loop_judge.read_settle_wave(str(path))
    assert reference == pytest.approx([5e-9, 25e-9])
    assert phases == pytest.approx([2.5, 12.5])


@pytest.mark.parametrize("text", ["", "5.000,2.5\n", "5.000,2.5\n25.000,x\n", "5.000,2.5,1\n25.000,12.5,1\n"])
def test_garbled_settle_phases_fail(tmp_path, text):
    path = tmp_path / "settle_wave.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        loop_judge.read_settle_wave(str(path))


def test_missing_settle_phases_fail(tmp_path):
    with pytest.raises(BenchError):
        loop_judge.read_settle_wave(str(tmp_path / "absent.csv"))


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


def clock_wave(time_axis, frequency):
    phase = np.cumsum(frequency) * (time_axis[1] - time_axis[0])
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * phase))
    return np.column_stack([clock, clock, clock])


def test_preset_frequency_ignores_start_and_first_new_code():
    # the first new code reaches the ring 1.5 periods (30 ns) after the restart's edge
    time_axis = np.arange(0.0, 200e-9, 5e-12)
    frequency = np.where(time_axis < 30e-9, 520e6, np.where(time_axis < 150e-9, 500.2e6, 480e6))
    waves = clock_wave(time_axis, frequency)
    assert loop_judge.preset_frequency(time_axis, waves, 1.2, 120e-9) == pytest.approx(500.2e6, rel=2e-4)


def test_preset_frequency_reads_up_to_one_period_after_the_restart():
    time_axis = np.arange(0.0, 200e-9, 5e-12)
    early = clock_wave(time_axis, np.where(time_axis < 135e-9, 500.2e6, 450e6))
    assert loop_judge.preset_frequency(time_axis, early, 1.2, 120e-9) < 499e6
    late = clock_wave(time_axis, np.where(time_axis < 145e-9, 500.2e6, 450e6))
    assert loop_judge.preset_frequency(time_axis, late, 1.2, 120e-9) == pytest.approx(500.2e6, rel=2e-4)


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


# typical tracking gain and fine step in place, as cycles at 500 MHz
GAIN = 115e3
STEP_CYCLES = 29.1e-12 * 500e6


def expected(scale=1.0, preset_error=0.0, start=0.25):
    return loop_judge.phase_change(start, GAIN * scale, 50e6 / GAIN, STEP_CYCLES, preset_error)


def test_phase_change_known_answer():
    assert loop_judge.phase_change(0.25, GAIN, 50e6 / GAIN, 1e-6) == pytest.approx(-0.094, rel=0.01)
    assert expected() == pytest.approx(-0.094, rel=0.03)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_loop_gain_off_by_two_leaves_the_tolerance(scale):
    ratio = expected(scale) / expected()
    assert abs(ratio - 1) > 2 * loop_judge.MOVE_TOLERANCE


def test_phase_change_at_half_and_double_gain():
    assert expected(0.5) == pytest.approx(-0.047, rel=0.03)
    assert expected(2.0) == pytest.approx(-0.185, rel=0.03)


def test_negative_start_moves_the_other_way():
    assert expected(start=-0.25) == pytest.approx(-expected(), rel=0.05)


def test_fast_preset_adds_to_the_move():
    assert expected(preset_error=0.25e6) == pytest.approx(expected() - 4 * 0.25e6 / 50e6, abs=2e-3)


@pytest.mark.parametrize("gain, logic, step", [(0.0, 434.8, 0.01), (115e3, -1.0, 0.01), (115e3, 434.8, 0.0)])
def test_phase_change_from_garbled_figures_fails(gain, logic, step):
    with pytest.raises(BenchError):
        loop_judge.phase_change(0.25, gain, logic, step)


def wave_after_restart(move, start=3, cycles=12):
    wave = np.full(cycles, np.nan)
    wave[start:] = np.linspace(0.0, move * (cycles - start - 1) / 4, cycles - start)
    return wave


@pytest.mark.parametrize("move, ok", [(-0.094, 1), (-0.08, 1), (-0.11, 1), (-0.047, 0), (-0.185, 0), (0.094, 0)])
def test_move_against_the_equations(move, ok):
    result = loop_judge.move_check(wave_after_restart(move), 3, -0.094)
    assert result["move_cycles"] == pytest.approx(move)
    assert result["move_ok"] == ok


def test_too_short_a_waveform_for_the_move_fails():
    with pytest.raises(BenchError):
        loop_judge.move_check(wave_after_restart(-0.094)[:6], 3, -0.094)


def test_decode_gap_removes_each_mean():
    decoded = 0.25 - 0.02 * np.arange(11)
    assert loop_judge.decode_gap(decoded, decoded - 0.25) == pytest.approx(0.0, abs=1e-12)
    assert loop_judge.decode_gap(decoded, 0.5 * (decoded - 0.25)) == pytest.approx(0.05)


@pytest.mark.parametrize("wave", [np.zeros(5), np.array([0.0, np.nan, 0.0, 0.0])])
def test_decode_gap_of_unequal_or_broken_phases_fails(wave):
    with pytest.raises(BenchError):
        loop_judge.decode_gap(np.zeros(4), wave)


EQUAL = np.full(8, 250e-12)
UNEQUAL = np.array([230, 270, 240, 260, 235, 265, 245, 255]) * 1e-12


@pytest.mark.parametrize("intervals", [EQUAL, UNEQUAL])
def test_settling_run_locks_at_the_typical_fit(tmp_path, intervals):
    decision = loop.settling_run(str(tmp_path), 18, 103, 500.0e6, 83.6e3, 23.0e-12, intervals)
    assert decision["locked"] == 1
    assert decision["held_cycles"] == loop_judge.HELD_CYCLES
    assert 30 <= decision["lock_cycle"] <= 50


def test_settling_run_far_off_does_not_lock(tmp_path):
    decision = loop.settling_run(str(tmp_path), 18, 103, 512.0e6, 83.6e3, 23.0e-12, EQUAL)
    assert decision["locked"] == 0
    log = loop_judge.read_logic_log(str(tmp_path / "settle_logic.csv"))
    assert log["time_ns"].size == loop.restart_at(loop_preset.preset_registers()) + loop_judge.MAX_CYCLES + 1


def ring_edges(intervals, periods=8, shift=30e-12):
    period = float(np.sum(intervals))
    starts = np.arange(periods) * period
    taps = starts + 1e-9
    e_edges = np.concatenate([start + 1e-9 + shift + np.concatenate([[0.0], np.cumsum(intervals)[:-1]]) for start in starts])
    return taps, e_edges


def test_e_intervals_known_answer():
    taps, e_edges = ring_edges(UNEQUAL)
    assert loop_preset.e_intervals(taps, e_edges) == pytest.approx(UNEQUAL, abs=1e-15)


def test_e_crossing_missing_fails():
    taps, e_edges = ring_edges(UNEQUAL)
    with pytest.raises(BenchError):
        loop_preset.e_intervals(taps, np.delete(e_edges, 20))


def test_too_few_periods_for_e_fail():
    taps, e_edges = ring_edges(UNEQUAL, periods=3)
    with pytest.raises(BenchError):
        loop_preset.e_intervals(taps, e_edges)


def test_table_widths_are_q5_3():
    assert loop_preset.table_widths(UNEQUAL, 25e-12) == [74, 86, 77, 83, 75, 85, 78, 82]


@pytest.mark.parametrize("intervals", [np.full(8, 1e-9), np.full(7, 250e-12), np.array([0.0] + [250e-12] * 7)])
def test_table_widths_that_do_not_fit_fail(intervals):
    with pytest.raises(BenchError):
        loop_preset.table_widths(intervals, 25e-12)


def test_settle_intervals_give_fractions(tmp_path):
    loop_preset.write_settle_intervals(str(tmp_path), UNEQUAL)
    text = (tmp_path / "settle_intervals.svh").read_text()
    assert "0: return 0.000000;" in text
    assert "1: return 0.115000;" in text
    assert "7: return 0.872500;" in text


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


def test_calibration_shares_the_transistor_run_numerics():
    assert loop_decks.transistor_numerics("typ") == (loop_decks.SIMULATOR_OPTIONS, 7)
    for corner in ("slow", "fast"):
        options, trtol = loop_decks.transistor_numerics(corner)
        assert "reltol=1e-3" in options and "rshunt=1e12" in options
        assert trtol == loop_decks.SHORT_RUN_TRTOL == 3


@pytest.mark.parametrize("corner, option", [("typ", "reltol=2e-3 klu rshunt=1e12 trtol=7"),
                                            ("fast", "reltol=1e-3 klu rshunt=1e12 trtol=3")])
def test_calibration_deck_options(monkeypatch, corner, option):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
    deck = loop_decks.calibration_deck(env, 14, 72, 40e-9, None, loop_decks.transistor_numerics(corner))
    assert deck.splitlines()[1] == ".option " + option


def test_calibration_deck_probes_e_and_its_tap(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
    deck = loop_decks.calibration_deck(env, 14, 72, 40e-9, None)
    assert deck.split("wrdata")[1].split("\n")[0].endswith('"xana.taps[0]" "xana.xtdc.e"')


def test_loop_deck_stops_on_the_done_bit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.26"}
    deck = loop_decks.loop_deck(env, 14, 72, 1e-6, None)
    assert "stop when v(q_done) > 0.63" in deck
    assert "] [d_done d_lock d_seg6" in deck
    assert deck.index("stop when") < deck.index("tran 10p 1e-06")


RUSAGE = ("Transient iterations = 40310\nCircuit Equations = 2500\nTransient timepoints = 9500\n"
          "Accepted timepoints = 9100\nRejected timepoints = 400\n")


def test_simulation_cost_is_read():
    assert loop_decks.simulation_cost("Circuit: x\n" + RUSAGE) == {
        "time_points": 9500, "rejected_points": 400, "iterations": 40310}


@pytest.mark.parametrize("text", ["Circuit: x\n", RUSAGE.replace("9500", "many")])
def test_simulation_cost_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        loop_decks.simulation_cost(text)


@pytest.mark.parametrize("value, kind", [(None, "two"), ("two", "two"), ("whole", "whole"), ("settle", "settle")])
def test_run_kind(monkeypatch, value, kind):
    if value is None:
        monkeypatch.delenv("LOOP_RUN", raising=False)
    else:
        monkeypatch.setenv("LOOP_RUN", value)
    assert loop.run_kind() == kind


@pytest.mark.parametrize("value", ["1", "", "Whole"])
def test_garbled_run_kind_fails(monkeypatch, value):
    monkeypatch.setenv("LOOP_RUN", value)
    with pytest.raises(BenchError):
        loop.run_kind()


def test_preset_restarts_with_its_first_write():
    preset = loop_preset.preset_registers()
    assert preset == [(0, 0x9, "CTRL enable and restart")]
    assert loop.restart_at(preset) == 2
    assert loop.restart_at([(10, 1, "GAIN"), (None, 4, "wait")] + preset) == 7


def test_ten_cycle_run_ends_just_after_its_last_row():
    # restart row on the third clk_sys edge (51 ns), ten rows after it at 251 ns
    assert loop.last_row_time(loop.restart_at(loop_preset.preset_registers()) + 10) == pytest.approx(252e-9)


def test_settling_run_restarts_on_the_first_row(tmp_path):
    loop.settling_run(str(tmp_path), 18, 103, 500.0e6, 83.6e3, 23.0e-12, UNEQUAL)
    log = loop_judge.read_logic_log(str(tmp_path / "settle_logic.csv"))
    restart = loop_judge.restart_cycle(log, 0.25)
    assert restart == 0
    assert log["time_ns"][restart] == pytest.approx(51.001)
    assert np.all(log["phase_error"][:restart] == 0)
    # the restart's reference edge is the third, 41 ns in
    reference, _ = loop_judge.read_settle_wave(str(tmp_path / "settle_wave.csv"))
    assert loop_judge.logged_edges(log, reference)[restart] == 2
    assert reference[2] == pytest.approx(41e-9)


def test_power_up_gain_and_offset():
    parameters = dict(loop_preset.power_up_parameters([71] * 8, 115e3, 0.25))
    assert parameters["PRESET_GAIN"] == 13913
    assert parameters["PRESET_OFFSET"] == 16384
    assert dict(loop_preset.power_up_parameters([71] * 8, 115e3, -0.25))["PRESET_OFFSET"] == 49152


@pytest.mark.parametrize("gain, offset", [(20e3, 0.25), (115e3, 0.5), (115e3, float("nan"))])
def test_power_up_gain_or_offset_out_of_range_fails(gain, offset):
    with pytest.raises(BenchError):
        loop_preset.power_up_parameters([71] * 8, gain, offset)


def test_power_up_parameters_pack_the_table_entry_zero_lowest():
    parameters = dict(loop_preset.power_up_parameters([71, 72, 73, 74, 75, 76, 77, 78], 115e3, 0.25))
    assert "PRESET_NORM" not in parameters
    assert parameters["PRESET_WIDTHS"] == "64'h4e4d4c4b4a494847"


def test_power_up_parameters_order_matters():
    forward = dict(loop_preset.power_up_parameters([60, 90, 71, 71, 71, 71, 71, 71], 115e3, 0.25))
    swapped = dict(loop_preset.power_up_parameters([90, 60, 71, 71, 71, 71, 71, 71], 115e3, 0.25))
    assert forward["PRESET_WIDTHS"] != swapped["PRESET_WIDTHS"]


@pytest.mark.parametrize("widths", [[71] * 7, [71] * 7 + [0], [71] * 7 + [256]])
def test_power_up_parameters_refuse_a_bad_table(widths):
    with pytest.raises(BenchError):
        loop_preset.power_up_parameters(widths, 115e3, 0.25)


def test_preset_file_waits_with_the_port_idle(tmp_path):
    loop.write_preset(str(tmp_path), [(12, 7628, "NORM"), (None, 6, "wait"), (0, 9, "CTRL")])
    lines = (tmp_path / "loop_preset.svh").read_text().splitlines()
    assert lines[1:] == ["    write_register(4'd12, 16'h1dcc);  // NORM", "    idle(6);  // wait",
                         "    write_register(4'd0, 16'h0009);  // CTRL"]


def test_settling_run_decode_follows_its_own_oscillator(tmp_path):
    loop.settling_run(str(tmp_path), 18, 103, 500.0e6, 83.6e3, 23.0e-12, UNEQUAL)
    log = loop_judge.read_logic_log(str(tmp_path / "settle_logic.csv"))
    reference, phases = loop_judge.read_settle_wave(str(tmp_path / "settle_wave.csv"))
    restart = loop_judge.restart_cycle(log, 0.25)
    wave = loop_judge.errors_by_row(log, reference, phases, restart)
    span = slice(restart, restart + 11)
    assert loop_judge.decode_gap(log["phase_error"][span], wave[span]) < 1.5 * 23.0e-12 * 500e6


def test_figures_without_a_value_are_named_without_one(capsys):
    loop.print_figures({"held_cycles": 0, "wave_pp_cycles": float("nan"), "decode_gap_cycles": 0.0125})
    assert capsys.readouterr().out.splitlines() == [
        "held_cycles = 0", "  wave_pp_cycles: no value", "decode_gap_cycles = 0.0125"]
