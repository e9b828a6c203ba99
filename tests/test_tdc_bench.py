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


def ideal_vernier(period, step, edges, intervals=None, offset=5e-12):
    """Fine words of an ideal vernier under a reference swept over whole periods."""
    if intervals is None:
        intervals = np.full(tdc.TAPS, period / tdc.TAPS)
    transitions = np.concatenate([[0.0], np.cumsum(intervals)[:-1]])
    words = []
    for edge in range(edges):
        reference = edge * period / edges
        bits = []
        for stage in range(tdc.STAGES):
            instant = reference - offset - stage * step
            crossed = np.floor((instant - transitions) / period) + 1
            bits.append(int(np.sum(crossed)) % 2)
        words.append(bits)
    return np.array(words)


# Code density

def test_change_hits_counts_each_boundary():
    fine = np.zeros((3, tdc.STAGES), dtype=int)
    fine[0, 5:] = 1
    fine[1, 2:9] = 1
    fine[2, :] = 1
    hits = tdc.change_hits(fine)
    expected = np.zeros(tdc.BINS, dtype=int)
    expected[4] = 1
    expected[1] = 1
    expected[8] = 1
    assert np.array_equal(hits, expected)


def test_change_hits_refuses_short_words():
    with pytest.raises(tdc.BenchError):
        tdc.change_hits(np.zeros((4, tdc.STAGES - 1), dtype=int))


def sweep_phases(edges, passes=1):
    return np.mod(np.arange(edges * passes) / edges, 1.0)


def test_ideal_vernier_gives_its_step_and_no_dnl():
    period, step, edges = 1 / 600e6, 22e-12, 2000
    figures = tdc.density_figures(ideal_vernier(period, step, edges), sweep_phases(edges), period)
    assert figures["step"] == pytest.approx(step, rel=0.01)
    assert figures["span"] == pytest.approx(tdc.BINS * step, rel=0.01)
    assert figures["dnl_worst"] < 0.05


def test_second_pass_weighs_no_more():
    period, step, edges = 2.5e-9, 30e-12, 1000
    words = ideal_vernier(period, step, edges)
    once = tdc.density_figures(words, sweep_phases(edges), period)
    twice = tdc.density_figures(np.vstack([words, words]), sweep_phases(edges, 2), period)
    assert twice["step"] == pytest.approx(once["step"])
    assert once["step"] == pytest.approx(step, rel=0.01)


def test_wide_bin_in_either_order():
    period, edges = 1 / 400e6, 1900
    phase = sweep_phases(edges)
    for wide, narrow in ((3, 4), (4, 3)):
        fine = np.zeros((edges, tdc.STAGES), dtype=int)
        row = 0
        for bin_index in range(tdc.BINS):
            count = {wide: 150, narrow: 50}.get(bin_index, 100)
            fine[row:row + count, bin_index + 1:] = 1
            row += count
        figures = tdc.density_figures(fine, phase, period)
        assert figures["dnl_worst"] == pytest.approx(0.5, abs=1e-9)
        assert figures["dnl"][wide] == pytest.approx(0.5, abs=1e-9)
        assert figures["dnl"][narrow] == pytest.approx(-0.5, abs=1e-9)
        assert figures["step"] == pytest.approx(100 * period / edges / tdc.TAPS)


def test_dead_stages_shorten_the_span():
    period, edges = 1 / 400e6, 1900
    fine = np.zeros((edges, tdc.STAGES), dtype=int)
    for bin_index in range(12):
        fine[bin_index * 100:bin_index * 100 + 100, bin_index + 1:] = 1
    figures = tdc.density_figures(fine, sweep_phases(edges), period)
    width = 100 * period / edges / tdc.TAPS
    assert figures["span"] == pytest.approx(12 * width)
    assert figures["dnl_worst"] == pytest.approx(1.0)


def test_no_changes_fail():
    with pytest.raises(tdc.BenchError):
        tdc.density_figures(np.zeros((10, tdc.STAGES), dtype=int), sweep_phases(10), 1e-9)


def test_phase_count_must_match_words():
    with pytest.raises(tdc.BenchError):
        tdc.density_figures(np.ones((10, tdc.STAGES), dtype=int), sweep_phases(9), 1e-9)


# Sweep coverage and waveform phase

def test_phase_counts_from_last_tap_rise():
    taps = np.arange(0.0, 20e-9, 2e-9)
    phase = tdc.waveform_phase(taps, np.array([4.5e-9, 7.9e-9]))
    assert phase == pytest.approx([0.25, 0.95])


def test_cells_sum_to_one_and_split_gaps():
    cells = tdc.phase_cells(np.array([0.0, 0.5, 0.25]))
    assert cells == pytest.approx([0.375, 0.375, 0.25])
    assert tdc.phase_cells(np.random.default_rng(1).random(50)).sum() == pytest.approx(1.0)


def test_interleaved_halves_leave_no_gap():
    # a reference of 1.5 DCO periods plus half the grid step alternates between two halves
    edges = 200
    phase = np.mod(np.arange(edges + 4) * (1.5 + 0.5 / edges), 1.0)
    assert tdc.largest_gap(phase) == pytest.approx(1.0 / edges, rel=0.02)
    assert max(tdc.sweep_gaps(np.concatenate([phase, phase]), 2)) == pytest.approx(1.0 / edges, rel=0.02)


def test_short_sweep_leaves_a_gap():
    phase = np.arange(150) * 0.005
    assert tdc.largest_gap(phase) == pytest.approx(0.255, abs=1e-9)


def test_timing_fits_the_tdc_cycle():
    # 700 MHz: half a period is too short, so one whole period and the grid step
    period, edges = tdc.reference_timing(700e6, 1)
    assert period == pytest.approx(1 / 700e6 + tdc.SWEEP_STEP)
    assert edges * (tdc.SWEEP_STEP - tdc.ADVANCE_ERROR) >= 1 / 700e6

    # 600 and 400 MHz: half a period, half the grid step an edge
    for frequency in (600e6, 400e6):
        period, edges = tdc.reference_timing(frequency, 2)
        assert period == pytest.approx(0.5 / frequency + tdc.SWEEP_STEP / 2)
        assert period >= tdc.HIGH_TIME + tdc.MIN_LOW_TIME
        assert edges * (tdc.SWEEP_STEP - 2 * tdc.ADVANCE_ERROR) >= 2 / frequency
    assert tdc.SWEEP_STEP <= tdc.MAX_SWEEP_STEP


# Each flop read before its next evaluating edge

def square_wave(time_axis, *pulses):
    high = np.zeros(time_axis.size, dtype=bool)
    for rise, fall in pulses:
        high |= (time_axis >= rise) & (time_axis < fall)
    return np.where(high, VDD, 0.0)


CLOCK_PULSES = ((1e-9, 1.5e-9), (3e-9, 3.5e-9), (5e-9, 5.5e-9))


def test_bit_read_before_the_next_edge():
    time_axis = np.arange(0.0, 7e-9, 1e-12)
    clock = square_wave(time_axis, *CLOCK_PULSES)

    # decided high on the first edge and low on the second, 0.2 ns after each
    output = square_wave(time_axis, (1.2e-9, 3.2e-9))
    levels = tdc.read_bits(time_axis, output, clock, VDD, 2)
    assert levels.tolist() == [VDD, 0.0]


def test_bit_missing_clock_edge_fails():
    time_axis = np.arange(0.0, 7e-9, 1e-12)
    clock = square_wave(time_axis, *CLOCK_PULSES)
    with pytest.raises(tdc.BenchError):
        tdc.read_bits(time_axis, clock, clock, VDD, 3)


def probe_waves(time_axis):
    names = tdc.probe_names()
    waves = np.zeros((time_axis.size, len(names)))
    clock = square_wave(time_axis, *CLOCK_PULSES)
    for index, name in enumerate(names):
        if name == "xtdc.lf" or name.startswith("xtdc.fl["):
            waves[:, index] = clock
    return names, waves


def test_words_take_each_flop_from_its_own_clock():
    time_axis = np.arange(0.0, 7e-9, 1e-12)
    names, waves = probe_waves(time_axis)

    # coarse[1] and fine[2] decide high on the first edge only; fine[5]'s clock comes
    # 0.4 ns later, so its output, set 0.1 ns after its own first edge, reads high too
    waves[:, names.index("coarse1")] = square_wave(time_axis, (1.2e-9, 3.2e-9))
    waves[:, names.index("fine2")] = square_wave(time_axis, (1.2e-9, 3.2e-9))
    late = [(rise + 0.4e-9, fall + 0.4e-9) for rise, fall in CLOCK_PULSES]
    waves[:, names.index("xtdc.fl[6]")] = square_wave(time_axis, *late)
    waves[:, names.index("fine5")] = square_wave(time_axis, (1.5e-9, 3.5e-9))
    coarse, fine, unresolved = tdc.read_words(time_axis, waves, VDD, 2)
    assert coarse.tolist() == [[0, 1, 0, 0], [0, 0, 0, 0]]
    assert fine[0].tolist() == [0, 0, 1, 0, 0, 1] + [0] * (tdc.STAGES - 6)
    assert fine[1].sum() == 0
    assert unresolved == 0
    assert tdc.word_value(coarse[0]) == 2
    assert tdc.word_value(fine[0]) == 36


def test_mid_rail_bit_counts_unresolved():
    time_axis = np.arange(0.0, 7e-9, 1e-12)
    names, waves = probe_waves(time_axis)
    waves[:, names.index("fine7")] = VDD / 2
    assert tdc.read_words(time_axis, waves, VDD, 2)[2] == 2


def test_too_few_clock_edges_fail():
    time_axis = np.arange(0.0, 7e-9, 1e-12)
    names, waves = probe_waves(time_axis)
    with pytest.raises(tdc.BenchError):
        tdc.read_words(time_axis, waves, VDD, 3)


# E intervals

def test_interval_widths_in_order():
    period = 2.5e-9
    widths = np.array([300, 320, 280, 310, 290, 330, 270, 400]) * 1e-12
    widths *= period / widths.sum()
    starts = np.concatenate([[0.0], np.cumsum(widths)[:-1]]) + 50e-12
    e_edges = np.concatenate([starts + cycle * period for cycle in range(6)])
    taps = np.arange(6) * period
    assert tdc.interval_widths(taps, e_edges) == pytest.approx(widths, abs=1e-15)


def test_missing_e_crossing_fails():
    period = 2.5e-9
    starts = np.arange(8) * period / 8 + 50e-12
    e_edges = np.concatenate([starts + cycle * period for cycle in range(6)])
    e_edges = np.delete(e_edges, 13)
    with pytest.raises(tdc.BenchError):
        tdc.interval_widths(np.arange(6) * period, e_edges)


# Decode error

def test_decode_error_removes_only_a_constant():
    phase = np.linspace(0.0, 0.99, 100)
    decoded = np.mod(phase + 0.3, 1.0)
    decoded[40] += 0.01
    worst, error, offset = tdc.decode_error(decoded, phase, 2e-9, 20e-12)
    assert offset == pytest.approx(0.305, abs=1e-9)
    assert worst == pytest.approx(0.005 * 2e-9 / 20e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_decode_error_sees_either_sign(sign):
    phase = np.linspace(0.0, 0.99, 100)
    decoded = phase.copy()
    decoded[10] += sign * 0.02
    decoded[70] -= sign * 0.005
    worst, _, _ = tdc.decode_error(np.mod(decoded, 1.0), phase, 1e-9, 10e-12)
    assert worst == pytest.approx(0.0125 * 100)


def test_decode_error_refuses_unequal_lengths():
    with pytest.raises(tdc.BenchError):
        tdc.decode_error(np.zeros(5), np.zeros(6), 1e-9, 10e-12)


# Files

def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(tdc.BenchError):
        tdc.read_sweep(str(tmp_path / "sweep.txt"), 3)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1 2 3\n1e-12 1 2\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_sweep(str(path), 3)


def test_sweep_file_reads_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1 2 3\n1e-12 4 5 6\n")
    time_axis, waves = tdc.read_sweep(str(path), 3)
    assert time_axis.tolist() == [0, 1e-12]
    assert waves[1].tolist() == [4, 5, 6]


def test_garbled_decoder_output_fails(tmp_path):
    path = tmp_path / "decoded.txt"
    path.write_text("1200 0 0\nx 0 0\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_decoded(str(path), 2)


def test_short_decoder_output_fails(tmp_path):
    path = tmp_path / "decoded.txt"
    path.write_text("1200 0 0\n")
    with pytest.raises(tdc.BenchError):
        tdc.read_decoded(str(path), 2)


# RTL decoder on known words

def test_rtl_decoder_reads_words(tmp_path):
    if subprocess.run(["which", "iverilog"], capture_output=True).returncode:
        pytest.skip("iverilog is not installed")
    old = os.getcwd()
    os.chdir(ROOT)
    try:
        binary = tdc.compile_decoder(str(tmp_path))
    finally:
        os.chdir(old)
    norm = 7340
    coarse = [[0, 0, 0, 0], [1, 1, 0, 0]]
    fine_low = [0] * 4 + [1] * 16
    fine_high = [1] * 10 + [0] * 10
    theta, bubble, saturated = tdc.decode(str(tmp_path), "known", binary, coarse, [fine_low, fine_high], norm)

    # tap 0 agrees in parity; tap 2 disagrees late in its interval, so it reads as tap 1
    assert theta[0] == pytest.approx((4 * norm / 65536) / 8, abs=1 / 65536)
    assert theta[1] == pytest.approx((1 + 10 * norm / 65536) / 8, abs=1 / 65536)
    assert bubble.tolist() == [0, 0]
    assert saturated.tolist() == [0, 0]


def test_stopped_transient_fails():
    log = 'Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 2.04e-08: trouble with node "vdda"\n'
    with pytest.raises(tdc.BenchError):
        tdc.check_transient("sweep", log)
    tdc.check_transient("sweep", "Initial Transient Solution\nngspice-45 done\n")
