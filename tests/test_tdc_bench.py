"""TDC bench measurements"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tdc  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
VDD = 1.2
RISE, FALL = tdc.RISE, tdc.FALL


def ramp_pair(time_axis, instants, directions, edge=20e-12):
    """True and complement lines that cross at mid supply at the given instants."""
    level = np.zeros_like(time_axis) if directions[0] == RISE else np.full_like(time_axis, VDD)
    for instant, direction in zip(instants, directions):
        share = np.clip((time_axis - instant) / edge + 0.5, 0.0, 1.0)
        target = VDD if direction == RISE else 0.0
        level = np.where(time_axis >= instant - edge / 2, level + (target - level) * share, level)
    return level, VDD - level


# Crossings of a pair

def test_pair_crossings_finds_each_instant_and_direction():
    time_axis = np.arange(0, 2e-9, 1e-12)
    true, complement = ramp_pair(time_axis, [0.3e-9, 0.9e-9, 1.4e-9], [RISE, FALL, RISE])
    times, polarity = tdc.pair_crossings(time_axis, true, complement)
    assert np.allclose(times, [0.3e-9, 0.9e-9, 1.4e-9], atol=0.2e-12)
    assert list(polarity) == [RISE, FALL, RISE]


def test_pair_crossings_swapped_lines_swap_directions():
    time_axis = np.arange(0, 1e-9, 1e-12)
    true, complement = ramp_pair(time_axis, [0.3e-9, 0.7e-9], [RISE, FALL])
    _, polarity = tdc.pair_crossings(time_axis, complement, true)
    assert list(polarity) == [FALL, RISE]


def test_pair_crossings_refuses_unequal_lengths():
    with pytest.raises(tdc.BenchError):
        tdc.pair_crossings(np.arange(10.0), np.zeros(10), np.zeros(9))


def test_check_alternating_refuses_a_repeated_direction():
    tdc.check_alternating([RISE, FALL, RISE], "E")
    with pytest.raises(tdc.BenchError):
        tdc.check_alternating([RISE, RISE, FALL], "E")


# Line delays

def line_crossings(heads, polarity, rise_delay, fall_delay):
    """Stage crossings of a line whose stages delay rising and falling edges by their own amounts."""
    stages = []
    for stage in range(1, tdc.STAGES + 1):
        delay = np.where(np.asarray(polarity) == RISE, stage * rise_delay, stage * fall_delay)
        stages.append((np.asarray(heads) + delay, np.asarray(polarity)))
    return stages


def test_line_delays_give_each_edge_its_own_delays():
    heads = np.array([0.0, 0.3e-9, 0.6e-9, 0.9e-9])
    polarity = np.array([RISE, FALL, RISE, FALL])
    stages = line_crossings(heads, polarity, 95e-12, 90e-12)
    times, directions, delays = tdc.line_delays(heads, polarity, stages, deadline=10e-9, limit=0.15e-9)
    assert np.allclose(times, heads)
    assert np.allclose(delays[0], 95e-12 * np.arange(1, 21))
    assert np.allclose(delays[1], 90e-12 * np.arange(1, 21))
    assert list(directions) == list(polarity)


def test_line_delays_leave_out_edges_that_end_after_the_deadline():
    heads = np.array([0.0, 0.3e-9, 0.6e-9])
    polarity = np.array([RISE, FALL, RISE])
    stages = line_crossings(heads, polarity, 95e-12, 95e-12)
    times, _, _ = tdc.line_delays(heads, polarity, stages, deadline=0.3e-9 + 20 * 95e-12 + 1e-12, limit=0.15e-9)
    assert np.allclose(times, [0.0, 0.3e-9])


def test_line_delays_refuse_a_line_that_no_edge_crossed():
    heads = np.array([0.0, 0.3e-9])
    polarity = np.array([RISE, FALL])
    stages = line_crossings(heads, polarity, 95e-12, 95e-12)
    with pytest.raises(tdc.BenchError):
        tdc.line_delays(heads, polarity, stages, deadline=1e-9, limit=0.15e-9)
    with pytest.raises(tdc.BenchError):
        tdc.line_delays(heads, polarity, stages[:-1], deadline=10e-9, limit=0.15e-9)


def test_follow_takes_the_same_direction_within_the_limit():
    arrivals = tdc.follow([0.0, 1.0], [RISE, FALL], np.array([0.2, 0.4, 1.5]), np.array([FALL, RISE, FALL]), limit=0.45)
    assert arrivals[0] == pytest.approx(0.4)
    assert np.isnan(arrivals[1])


def test_edge_delays_take_each_transition_from_its_own_period():
    period = 1e-9
    edges = np.array([0.1e-9, 0.35e-9, 1.1e-9, 1.35e-9])
    delays = np.array([[1.0] * tdc.STAGES, [2.0] * tdc.STAGES, [1.0] * tdc.STAGES, [2.0] * tdc.STAGES])
    chosen = tdc.edge_delays([2.35e-9, 3.1e-9], edges, delays, period)
    assert np.allclose(chosen[:, 0], [2.0, 1.0])
    with pytest.raises(tdc.BenchError):
        tdc.edge_delays([2.6e-9], edges, delays, period)


def test_edge_delays_may_leave_an_unmatched_transition_unknown():
    period = 1e-9
    edges = np.array([0.1e-9, 0.35e-9])
    delays = np.array([[1.0] * tdc.STAGES, [2.0] * tdc.STAGES])
    chosen = tdc.edge_delays([2.35e-9, 2.6e-9, 3.1e-9], edges, delays, period, allow_missing=True)
    assert np.allclose(chosen[[0, 2], 0], [2.0, 1.0])
    assert np.all(np.isnan(chosen[1]))


def test_clock_delays_take_the_first_rise_after_the_reference():
    delays = tdc.clock_delays(1e-9, [np.array([0.5e-9, 1.07e-9]), np.array([1.14e-9, 2e-9])])
    assert np.allclose(delays, [70e-12, 140e-12])
    with pytest.raises(tdc.BenchError):
        tdc.clock_delays(1e-9, [np.array([0.5e-9])])


# Flop transition point

def test_transition_point_lies_between_the_last_catch_and_the_first_miss():
    offsets = np.arange(0, 100e-12, 5e-12)
    caught = offsets < 42e-12
    assert tdc.transition_point(offsets, caught) == pytest.approx(42.5e-12)
    order = np.arange(offsets.size)[::-1]
    assert tdc.transition_point(offsets[order], caught[order]) == pytest.approx(42.5e-12)


def test_transition_point_counts_a_disagreeing_copy():
    offsets = np.arange(0, 100e-12, 5e-12)
    caught = offsets < 42e-12
    caught[7], caught[9] = False, True
    assert tdc.transition_point(offsets, caught) == pytest.approx(42.5e-12)


def test_transition_point_refuses_a_sweep_that_misses_it():
    offsets = np.arange(0, 100e-12, 5e-12)
    with pytest.raises(tdc.BenchError):
        tdc.transition_point(offsets, np.ones(offsets.size, dtype=bool))
    with pytest.raises(tdc.BenchError):
        tdc.transition_point(offsets, np.zeros(offsets.size, dtype=bool))
    with pytest.raises(tdc.BenchError):
        tdc.transition_point(offsets, np.ones(offsets.size - 1, dtype=bool))


def copies_waves(point, vdd=VDD):
    """Copies run of flops whose transition point is `point`."""
    time_axis = np.arange(0, tdc.TEST_EDGE + tdc.READ_AFTER + 0.1e-9, 1e-12)
    clock = np.zeros_like(time_axis)
    for edge in (tdc.PRESET_EDGE, tdc.TEST_EDGE):
        clock[(time_axis >= edge) & (time_axis < edge + tdc.CLOCK_HIGH)] = vdd
    columns = {"clk": clock}
    for direction, label in ((RISE, "r"), (FALL, "f")):
        for index, offset in enumerate(tdc.copy_offsets()):
            true, complement = ramp_pair(time_axis, [tdc.TEST_EDGE + offset], [direction])
            caught = offset < point
            new = vdd if direction == RISE else 0.0
            level = np.full_like(time_axis, vdd - new)
            level[time_axis > tdc.TEST_EDGE + 0.2e-9] = new if caught else vdd - new
            columns[f"d{label}{index}"], columns[f"db{label}{index}"], columns[f"q{label}{index}"] = true, complement, level
    waves = np.column_stack([columns[name] for name in tdc.copies_probes()])
    return time_axis, waves


def test_read_copies_finds_the_point_of_each_direction():
    points = tdc.read_copies(*copies_waves(47e-12), VDD)
    assert np.allclose(points, 47.5e-12, atol=0.6e-12)


def test_read_copies_refuses_a_missing_clock_edge():
    time_axis, waves = copies_waves(47e-12)
    waves[:, 0] = 0.0
    with pytest.raises(tdc.BenchError):
        tdc.read_copies(time_axis, waves, VDD)


# Bins

def uniform_line(slow_step=95e-12, fast_step=70e-12, transitions=8):
    fast = fast_step * np.arange(1, tdc.STAGES + 1)
    slow = np.tile(slow_step * np.arange(1, tdc.STAGES + 1), (transitions, 1))
    return fast, slow, np.full(transitions, 40e-12)


def test_bins_of_a_uniform_vernier():
    figures = tdc.bin_figures(*uniform_line())
    assert figures["step"] == pytest.approx(25e-12)
    assert figures["span"] == pytest.approx(19 * 25e-12)
    assert figures["dnl_worst"] == pytest.approx(0.0, abs=1e-9)


def test_bins_catch_a_slow_stage_and_its_transition():
    fast, slow, threshold = uniform_line()
    slow[2, 5:] += 25e-12
    figures = tdc.bin_figures(fast, slow, threshold)
    assert figures["widths"][4] == pytest.approx(25e-12 * (1 + 1 / 8))
    assert figures["dnl_edge_worst"] > 0.9
    assert figures["dnl_worst"] == pytest.approx(abs(figures["dnl"]).max())
    assert figures["dnl_worst"] > 0.1


def test_bins_double_with_the_step():
    fast, slow, threshold = uniform_line(slow_step=120e-12)
    assert tdc.bin_figures(fast, slow, threshold)["step"] == pytest.approx(50e-12)


def test_bins_of_a_fast_line_slower_than_the_slow_one_have_no_dnl():
    figures = tdc.bin_figures(*uniform_line(slow_step=70e-12, fast_step=95e-12))
    assert figures["step"] == pytest.approx(-25e-12)
    assert "dnl_worst" not in figures


def test_bins_refuse_a_short_line():
    fast, slow, threshold = uniform_line()
    with pytest.raises(tdc.BenchError):
        tdc.bin_figures(fast[:-1], slow, threshold)


# Words from transitions

def test_level_at_follows_the_arrivals():
    levels = tdc.level_at([0.5, 1.5, 2.5, 3.5], [1.0, 2.0, 3.0], [RISE, FALL, RISE])
    assert list(levels) == [0, 1, 0, 1]
    with pytest.raises(tdc.BenchError):
        tdc.level_at([0.5], [2.0, 1.0], [RISE, FALL])


def test_periodic_repeats_whole_periods():
    times, polarity = tdc.periodic([0.1, 0.4, 1.1, 1.4], [RISE, FALL, RISE, FALL], 0.0, 1.0, copies=1)
    assert np.allclose(np.sort(times), [-0.9, -0.6, 0.1, 0.4, 1.1, 1.4])
    with pytest.raises(tdc.BenchError):
        tdc.periodic([0.1, 0.4, 0.7], [RISE, FALL, RISE], 0.0, 1.0)


def test_quiet_start_lies_midway_in_the_widest_gap():
    start = tdc.quiet_start([[1.0, 1.2, 1.9, 2.1], [1.5]], 0.9, 1.0)
    assert start == pytest.approx(1.7)
    with pytest.raises(tdc.BenchError):
        tdc.quiet_start([[1.5]], 0.9, 1.0)


def ideal_tdc(period=1 / 600e6, step=25e-12, intervals=None, lead=0.3, slow_step=95e-12):
    """E and lane transitions of an ideal ring and vernier, in the shapes the bench measures."""
    tap = period / tdc.TAPS
    if intervals is None:
        intervals = np.full(tdc.TAPS, tap)
    intervals = np.asarray(intervals) * period / np.sum(intervals)
    starts = np.concatenate([[0.0], np.cumsum(intervals)[:-1]])
    cycles = np.arange(-4, 8)
    e_times = (starts[None, :] + cycles[:, None] * period).ravel()
    e_polarity = np.tile([FALL, RISE], e_times.size // 2)
    fast, slow_row, _ = uniform_line(slow_step=slow_step, fast_step=slow_step - step, transitions=1)
    slow = np.tile(slow_row, (e_times.size, 1))
    threshold = np.array([40e-12, 40e-12])
    points = threshold[e_polarity]

    # the coarse samplers see transition k lead taps before E's transition k reaches fine[0]
    visible = e_times + slow[:, 0] - points - fast[0]
    lanes = []
    for lane in range(tdc.LANES):
        times, polarity = [], []
        for cycle in cycles:
            for count, direction in ((lane + 1, RISE), ((lane + 5) % 8, FALL)):
                opens = visible[(cycle + 4) * tdc.TAPS + count] - lead * tap
                times.append(opens + threshold[direction] + 0.1e-9)
                polarity.append(direction)
        order = np.argsort(times)
        lanes.append((np.array(times)[order], np.array(polarity)[order]))
    return {"period": period, "e_times": e_times, "e_polarity": e_polarity, "fast": fast, "slow": slow,
            "points": points, "threshold": threshold, "lanes": lanes, "clock": 0.1e-9, "intervals": intervals}


def ideal_words(model, references):
    fine = tdc.fine_words(references, model["e_times"], model["e_polarity"], model["fast"], model["slow"], model["points"])
    coarse = tdc.coarse_words(references, model["lanes"], model["clock"], model["threshold"])
    return coarse, fine


def test_fine_word_changes_at_the_stage_of_its_phase():
    model = ideal_tdc()
    visible = model["e_times"][40] + model["slow"][40, 0] - model["points"][40] - model["fast"][0]
    _, fine = ideal_words(model, [visible + 5.5 * 25e-12])
    first = int(np.nonzero(fine[0] != fine[0][0])[0][0])
    assert first == 6


def test_interval_table_gives_unequal_widths_in_their_order():
    unequal = [1.2, 0.8, 1.0, 1.0, 1.1, 0.9, 1.0, 1.0]
    for widths in (unequal, unequal[::-1]):
        model = ideal_tdc(intervals=widths)
        times, counts = tdc.coarse_events(model["lanes"], model["clock"], model["threshold"])
        visible = tdc.e_visible(model["e_times"], model["fast"], model["slow"], model["points"])
        levels = (model["e_polarity"] == RISE).astype(int)
        intervals, leads, lags = tdc.interval_table(times, counts, visible, levels, model["period"] / tdc.TAPS)
        assert np.allclose(intervals, model["intervals"], rtol=1e-6)
        assert np.allclose(leads, 0.3, atol=1e-6)
        assert np.min(lags) == pytest.approx(0.8 * min(widths) / np.mean(widths) - 0.3 + 0.2, abs=0.21)


def test_interval_table_refuses_coarse_samplers_behind_or_two_ahead():
    for lead in (-0.3, 1.4):
        model = ideal_tdc(lead=lead)
        times, counts = tdc.coarse_events(model["lanes"], model["clock"], model["threshold"])
        visible = tdc.e_visible(model["e_times"], model["fast"], model["slow"], model["points"])
        levels = (model["e_polarity"] == RISE).astype(int)
        with pytest.raises(tdc.BenchError):
            tdc.interval_table(times, counts, visible, levels, model["period"] / tdc.TAPS)


# Oscillator search

def test_next_guess_stops_within_tolerance_and_between_neighbours():
    assert tdc.next_guess({20: 610e6}, 600e6) is None
    assert tdc.next_guess({8: 380e6, 9: 391e6}, 420e6) == 12
    assert tdc.next_guess({8: 380e6, 12: 430e6}, 404e6) in (9, 10, 11)
    assert tdc.next_guess({8: 350e6, 9: 370e6}, 600e6) > 9
    with pytest.raises(tdc.BenchError):
        tdc.next_guess({62: 500e6, 63: 520e6}, 900e6)


# Decode through the RTL decoder

@pytest.fixture(scope="module")
def decoder(tmp_path_factory):
    run = str(tmp_path_factory.mktemp("decode"))
    return run, tdc.compile_decoder(run)


def sweep_decode(decoder, model, widths, name):
    run, binary = decoder
    period = model["period"]
    references = np.arange(period, 3 * period, 2e-12)
    coarse, fine = ideal_words(model, references)
    step = 25e-12
    table, norm = tdc.table_registers(np.asarray(widths) * period / np.sum(widths), step)
    decoded, bubble, saturated = tdc.decode(run, name, binary, coarse, fine, table, norm)
    assert not np.any(bubble)
    return tdc.decode_error(decoded, np.mod(references / period, 1.0), period, step)[0]


UNEQUAL = [1.3, 0.7, 1.0, 1.0, 1.2, 0.8, 1.0, 1.0]


def test_ideal_unequal_tdc_decodes_within_one_step(decoder):
    widths = UNEQUAL
    model = ideal_tdc(intervals=widths)
    assert sweep_decode(decoder, model, widths, "unequal") < 1.0


def test_swapped_table_decodes_worse(decoder):
    widths = UNEQUAL
    model = ideal_tdc(intervals=widths)
    assert sweep_decode(decoder, model, widths[::-1], "swapped") > 1.5


def test_table_registers_sum_to_norm():
    step = 25e-12
    widths, norm = tdc.table_registers([208e-12] * 8, step)
    assert widths == [67] * 8
    assert norm == round(2 ** 22 / (8 * 67))
    with pytest.raises(tdc.BenchError):
        tdc.table_registers([208e-12] * 7, step)
    with pytest.raises(tdc.BenchError):
        tdc.table_registers([2e-9] * 8, step)


def test_read_decoded_refuses_garbled_and_short_files(tmp_path):
    path = tmp_path / "decoded.txt"
    path.write_text("100 0 0\nabc 0 0\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_decoded(str(path), 2)
    path.write_text("100 0 0\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_decoded(str(path), 2)
    with pytest.raises(tdc.BenchError):
        tdc.read_decoded(str(tmp_path / "missing.txt"), 1)


def test_decode_error_removes_a_constant_offset_and_keeps_the_worst():
    phase = np.linspace(0, 1, 200, endpoint=False)
    error = np.zeros(200)
    error[50] = 0.004
    error[120] = -0.002
    worst, _, offset = tdc.decode_error(np.mod(phase + 0.1 + error, 1.0), phase, 1.0, 0.001)
    assert offset == pytest.approx(0.101, abs=1e-9)
    assert worst == pytest.approx(3.0, rel=1e-6)
    worst_swapped, _, _ = tdc.decode_error(np.mod(phase + 0.1 - error, 1.0), phase, 1.0, 0.001)
    assert worst_swapped == pytest.approx(3.0, rel=1e-6)


# Waveform files

def test_read_columns_refuses_garbled_files(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("0 1 2\n1e-12 1 2\n")
    time_axis, waves = tdc.read_columns(str(path), 2)
    assert waves.shape == (2, 2)
    path.write_text("0 1 2\n1e-12 1\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_columns(str(path), 2)
    path.write_text("0 1 2\n0 1 2\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_columns(str(path), 2)
    with pytest.raises(tdc.BenchError):
        tdc.read_columns(str(tmp_path / "missing.txt"), 2)


def test_decoder_testbench_refuses_a_short_table(decoder, tmp_path):
    run, binary = decoder
    words = tmp_path / "words.txt"
    words.write_text("0 00000 1ca0\n")
    result = subprocess.run(["vvp", "-n", binary, f"+words={words}", f"+decoded={tmp_path / 'out.txt'}", "+widths=474747"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "words decoded" not in result.stdout
