"""DCO bench post-processing"""

import csv
import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import dco_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
SWING = 0.7
STEP = 10e-12
EDGE = 150e-12
TEMPERATURE = dco_post.TEMPERATURE_STEPS
MISMATCH = dco_post.MISMATCH_STEPS


def square(rising, falling, end, step=STEP):
    """Ring output s[0] - s_b[0] with linear edges crossing zero exactly at the given
    times, starting low."""
    points = [(0.0, -SWING)]
    for when, low, high in sorted([(t, -SWING, SWING) for t in rising] + [(t, SWING, -SWING) for t in falling]):
        points += [(when - EDGE / 2, low), (when + EDGE / 2, high)]
    points.append((end, points[-1][1]))
    time = np.arange(0.0, end, step)
    return time, np.interp(time, *zip(*points))


def edges_of(phase_at, end):
    """Times where a rising phase function passes each whole cycle."""
    grid = np.linspace(0.0, end, 200001)
    phase = phase_at(grid)
    cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, grid)


def ring(phase_at, end, duty=(0.5,), step=STEP):
    """Ring output whose rising edges follow the phase; the high time cycles through duty."""
    rising = edges_of(phase_at, end)
    periods = np.diff(rising)
    falling = rising[:-1] + periods * np.resize(duty, periods.size)
    return square(rising, falling, end, step)


def window_phase(frequency, start_frequency):
    """Phase of a window: the ring runs its first period at start_frequency, then settles."""
    settled = 1.3 / start_frequency
    return lambda t: np.where(t < settled, -0.3 + start_frequency * t, 1.0 + frequency * (t - settled))


def write_columns(path, time, *columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def write_window(folder, acq, track, frequency, tail=0.45, periods=4.6, step=None):
    end = periods / frequency
    step = step or 1 / (80 * frequency)
    time, output = ring(window_phase(frequency, 0.98 * frequency), end, step=step)
    ripple = tail + 0.01 * np.sin(2 * np.pi * 4 * frequency * time)
    write_columns(os.path.join(folder, dco_post.window_file(acq, track)), time, output, ripple)


def step_phase(before, after, change, kick, settle, start=0.97):
    """Ring phase through a code change: a first period at start times the frequency before,
    then the new frequency from the change plus a kick that dies away with settle."""
    settled = 1.3 / (start * before)

    def phase(t):
        late = np.maximum(t - change, 0.0)
        running = 1.0 + before * (np.minimum(t, change) - settled) + after * late
        running += kick * (1 - np.exp(-late / settle))
        return np.where(t < settled, -0.3 + start * before * t, running)
    return phase


def bit(time, change, rising=True):
    level = np.clip((time - change) / 100e-12 + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def write_step(folder, start, end_code, before, after, kick, settle=2e-9, length=30e-9):
    change = 3.2 / before
    phase = step_phase(before, after, change, kick, settle)
    time, output = ring(phase, change + length, step=1 / (80 * after))
    write_columns(os.path.join(folder, dco_post.step_file(start, end_code)), time, output,
                  np.full_like(time, 0.4), bit(time, change, rising=start > end_code))


def write_track(folder, before, lsb, kick, settle=1e-9):
    change = 4.0 / before
    phase = step_phase(before, before + lsb, change, kick, settle)
    time, output = ring(phase, change + 15e-9, step=1 / (80 * before))
    write_columns(os.path.join(folder, dco_post.track_file()), time, output,
                  np.full_like(time, 0.45), bit(time, change, rising=False))


def tuning(code, track, extra=None, span_steps=2.0):
    """Known tuning: 10 MHz a code plus the extra MHz of each step below the code; tracking
    full adds span_steps nominal steps."""
    extra = extra or {}
    low = 300.0 + 10.0 * code + sum(value for below, value in extra.items() if below < code)
    return (low + (span_steps * 10.0 if track else 0.0)) * 1e6


TAIL_OHMS = 200.0


def noise_summary(currents, tail_ohms=TAIL_OHMS, band=dco_post.NOISE_BAND_HZ, extra=()):
    """ngspice's integrated noise summary for generators of known noise current at the
    tail, in A per root Hz, each device's own total first and set to a value that is not
    the sum of its generators."""
    lines, total = [], 0.0
    for name, current in currents:
        device = name.split("_")[0]
        lines.append(f"onoise_total_{device} = 1.0000000000e-03")
        lines.append(f"onoise_total_{name} = {current * tail_ohms * np.sqrt(band):.10e}")
        total += current ** 2
    lines.append(f"onoise_total = {np.sqrt(total * band) * tail_ohms:.10e}")
    lines.append(f"inoise_total = {np.sqrt(total * band):.10e}")
    return "\n".join(sorted(lines + list(extra))) + "\n"


KNOWN_NOISE = [
    ("n.xbias.xmpa.nsg13_lv_pmos_flicker", 0.0),
    ("n.xbias.xmpa.nsg13_lv_pmos_flicker", 6e-12),
    ("n.xbias.xmpa.nsg13_lv_pmos_idid", 8e-12),
    ("r.xbias.xr1.nr1_body thermal noise", 2e-12),
    ("n.xdco.xms0.nsg13_lv_nmos_idid", 4e-12),
    ("n.xdco.xcell0.xmna.nsg13_lv_nmos_idid", 50e-12),
]


def write_run(folder, steps, spans=None, extra=None, carry=None, kicks=(0.03, -0.05),
              settles=(2e-9, 2e-9), track_kick=0.07, top_tail=0.31, track_errors=None):
    """A whole run: the windows that the steps need, both steps across a carry and the
    tracking step. Every code has a span of 2 nominal steps unless spans says otherwise."""
    spans = spans or {}
    for acq, track in dco_post.windows_for(steps):
        tail = top_tail if (acq, track) == dco_post.TOP else 0.5 - 0.003 * acq
        write_window(folder, acq, track, tuning(acq, track, extra, spans.get(acq, 2.0)), tail=tail)
    carry = dco_post.carries(steps)[0] if carry is None else carry
    low, high = tuning(carry, 0, extra), tuning(carry + 1, 0, extra)
    write_step(folder, carry, carry + 1, low, high, kicks[0], settle=settles[0])
    write_step(folder, carry + 1, carry, high, low, kicks[1], settle=settles[1])
    track_low = tuning(dco_post.TRACK_ACQ, 0, extra)
    track_high = tuning(dco_post.TRACK_ACQ, 255, extra, spans.get(dco_post.TRACK_ACQ, 2.0))
    write_track(folder, 0.5 * (track_low + track_high), (track_high - track_low) / 255, track_kick)
    with open(os.path.join(folder, dco_post.NOISE_FILE), "w") as handle:
        handle.write(noise_summary(KNOWN_NOISE))
    write_track_currents(folder, track_errors)


def track_levels(errors=None, lsb=105.0):
    """Known tail current above code 0 at the step code, in nA: one LSB a code, and each
    step in errors off by its error in LSB."""
    errors = errors or {}
    return {code: lsb * (code + sum(value for step, value in errors.items() if step < code))
            for code in dco_post.track_codes()}


def write_track_currents(folder, errors=None, rows=None):
    rows = rows if rows is not None else sorted(track_levels(errors).items())
    with open(os.path.join(folder, dco_post.TRACK_FILE), "w") as handle:
        handle.write("code tail_na\n")
        for code, current in rows:
            handle.write(f"{code} {current:.6g}\n")


def expected_error(errors, code):
    """Error of one step against the mean LSB, which the errors themselves move."""
    mean = (255 + sum(errors.values())) / 255
    return (1 + errors.get(code, 0.0)) / mean - 1


def run_post(folder, seed="", cwd=None, extra=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_SEED=seed)
    return subprocess.run([sys.executable, os.path.join(BENCHES, "dco_post.py"), *extra],
                          cwd=cwd or os.path.dirname(__file__), env=environment,
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def settled_after(frequency, kick, settle):
    """When the excess frequency of a decaying kick, averaged over the two periods before,
    meets 0.1 % of the frequency; the measured time lies up to one period later."""
    span = 2 / frequency
    return span + settle * np.log(abs(kick) * (1 - np.exp(-span / settle)) / (span * 1e-3 * frequency))


# One window

def test_window_frequency_skips_the_start(tmp_path):
    write_window(tmp_path, 5, 0, 500e6, tail=0.42)
    time, columns = measure.read_wrdata(str(tmp_path / dco_post.window_file(5, 0)), columns=2)
    frequency, tail, points = dco_post.window(time, columns[:, 0], columns[:, 1])
    assert frequency == pytest.approx(500e6, rel=1e-4)
    assert tail == pytest.approx(0.42, abs=2e-3)
    assert points == pytest.approx(80, rel=0.01)


def test_window_frequency_skips_the_second_period():
    frequency = 500e6
    settled = 2.3 / (0.999 * frequency)
    phase = lambda t: np.where(t < settled, -0.3 + 0.999 * frequency * t, 2.0 + frequency * (t - settled))
    time, output = ring(phase, 4.6 / frequency)
    measured, _, _ = dco_post.window(time, output, np.zeros_like(time))
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_window_frequency_uses_rising_edges():
    frequency = 400e6
    time, output = ring(window_phase(frequency, frequency), 4.3 / frequency, duty=(0.3, 0.7))
    measured, _, _ = dco_post.window(time, output, np.zeros_like(time))
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_window_ignores_falling_edges_that_drift():
    frequency = 400e6
    rising = edges_of(window_phase(frequency, frequency), 4.3 / frequency)
    falling = rising[:-1] + np.linspace(0.3, 0.6, rising.size - 1) / frequency
    time, output = square(rising, falling, 4.3 / frequency)
    measured, _, _ = dco_post.window(time, output, np.zeros_like(time))
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_window_needs_four_rising_edges():
    frequency = 400e6
    time, output = ring(window_phase(frequency, frequency), 2.5 / frequency)
    with pytest.raises(measure.MeasureError, match="rising edges"):
        dco_post.window(time, output, np.zeros_like(time))


def test_flat_ring_fails():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError, match="does not swing"):
        dco_post.window(time, np.full_like(time, 0.3), np.zeros_like(time))



def test_coarse_time_step_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    write_window(tmp_path, 0, 0, tuning(0, 0), step=1 / (40 * tuning(0, 0)))
    with pytest.raises(measure.MeasureError, match="time steps a period"):
        dco_post.read_windows(str(tmp_path), dco_post.windows_for(TEMPERATURE))


# Span over step

def test_carries_of_each_kind_of_run():
    assert dco_post.carries(TEMPERATURE) == (15, 31, 55)
    assert dco_post.carries(MISMATCH) == (7, 15, 23, 31, 39, 47, 55)


def test_mismatch_steps_hold_every_carry_and_the_low_steps():
    assert set(MISMATCH) == {0, 1, 3} | set(range(7, 63, 8))


def test_ratio_of_known_tuning():
    frequencies = {(code, track): tuning(code, track, span_steps=1.5) for code in range(3) for track in (0, 255)}
    assert dco_post.ratios(frequencies, (0, 1))[1] == pytest.approx(1.5, rel=1e-9)


def test_ratio_divides_span_by_step():
    frequencies = {(7, 0): 400e6, (8, 0): 410e6, (7, 255): 430e6}
    assert dco_post.ratios(frequencies, (7,))[7] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("spans, worst", [({0: 1.3, 31: 1.9}, 0), ({0: 1.9, 31: 1.3}, 31)])
def test_worst_ratio_is_found_in_either_order(tmp_path, spans, worst):
    write_run(tmp_path, TEMPERATURE, spans=spans)
    values = printed(run_post(tmp_path).stdout)
    assert values["track_over_acq"] == pytest.approx(1.3, rel=2e-3)
    assert values["track_worst_code"] == worst


def test_tracking_span_of_wrong_sign_is_reported():
    frequencies = {(code, track): tuning(code, track, span_steps=-0.8) for code in range(3) for track in (0, 255)}
    assert dco_post.ratios(frequencies, (0,))[0] == pytest.approx(-0.8, rel=1e-9)


def test_falling_acquisition_step_fails():
    frequencies = {(0, 0): 300e6, (1, 0): 299e6, (0, 255): 320e6}
    with pytest.raises(measure.MeasureError, match="not positive"):
        dco_post.ratios(frequencies, (0,))


# Code changes

@pytest.mark.parametrize("rising", [True, False])
def test_code_change_instant(rising):
    time = np.arange(0.0, 10e-9, STEP)
    assert dco_post.code_change(time, bit(time, 4.2e-9, rising)) == pytest.approx(4.2e-9, abs=1e-12)


def test_code_bit_that_never_moves_fails():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError, match="does not switch"):
        dco_post.code_change(time, np.zeros_like(time))


def test_code_bit_that_moves_twice_fails():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError, match="2 times"):
        dco_post.code_change(time, bit(time, 3e-9) * (1 - bit(time, 6e-9) / VDD))


@pytest.mark.parametrize("kick", [0.04, -0.025])
def test_kick_has_its_size_and_sign(kick):
    before, after, change = 400e6, 410e6, 4.25e-9
    edges = edges_of(step_phase(before, after, change, kick, 2e-9), 40e-9)
    assert dco_post.kick(edges, change, before, after) == pytest.approx(kick, abs=2e-4)


def test_kick_is_zero_for_a_clean_switch():
    before, after, change = 400e6, 440e6, 4.25e-9
    edges = edges_of(step_phase(before, after, change, 0.0, 1e-9), 30e-9)
    assert dco_post.kick(edges, change, before, after) == pytest.approx(0.0, abs=1e-5)


def test_kick_uses_frequency_before_and_after_in_their_places():
    before, after, change = 400e6, 440e6, 4.25e-9
    edges = edges_of(step_phase(before, after, change, 0.0, 1e-9), 30e-9)
    assert abs(dco_post.kick(edges, change, after, before)) > 0.5


def test_kick_needs_edges_after_the_change():
    before, after, change = 400e6, 410e6, 4.25e-9
    edges = edges_of(step_phase(before, after, change, 0.02, 1e-9), 7e-9)
    with pytest.raises(measure.MeasureError, match="after the code change"):
        dco_post.kick(edges, change, before, after)


def test_settling_time_of_known_decay():
    before, after, change, settle, kick = 400e6, 410e6, 4.25e-9, 3e-9, 0.05
    edges = edges_of(step_phase(before, after, change, kick, settle), 60e-9)
    expected = settled_after(after, kick, settle) + 0.5 / after
    time, settled = dco_post.settling(edges, change, after)
    assert settled
    assert time == pytest.approx(expected, abs=0.5 / after)


def test_settling_that_never_ends_gives_the_run_length():
    before, after, change = 400e6, 410e6, 4.25e-9
    edges = edges_of(step_phase(before, after, change, 0.2, 20e-9), 30e-9)
    time, settled = dco_post.settling(edges, change, after)
    assert not settled
    assert time == pytest.approx(edges[-1] - change)


# Tracking steps

def test_tracking_codes_hold_every_segment_step_and_binary_carry():
    assert dco_post.TRACK_STEPS == (1, 3, 7, 15, 31, 63, 95, 127, 159, 191, 223)
    assert dco_post.track_codes() == {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128,
                                      159, 160, 191, 192, 223, 224, 255}


def test_step_errors_of_known_currents(tmp_path):
    errors = {127: -0.6, 15: 0.25}
    write_track_currents(tmp_path, errors)
    lsb, measured = dco_post.step_errors(dco_post.read_track_currents(str(tmp_path)))
    assert lsb == pytest.approx(105.0 * (255 - 0.35) / 255, rel=1e-5)
    for code in dco_post.TRACK_STEPS:
        assert measured[code] == pytest.approx(expected_error(errors, code), abs=1e-4)


def test_step_error_has_its_sign():
    _, errors = dco_post.step_errors(track_levels({63: -1.5}))
    assert errors[63] == pytest.approx(expected_error({63: -1.5}, 63), abs=1e-9)
    assert errors[63] < -1


def test_step_error_is_against_the_mean_lsb_not_the_first_step():
    levels = {code: 2.0 * value for code, value in track_levels({1: 0.5}).items()}
    _, errors = dco_post.step_errors(levels)
    assert errors[1] == pytest.approx(expected_error({1: 0.5}, 1), abs=1e-9)
    assert errors[3] == pytest.approx(expected_error({1: 0.5}, 3), abs=1e-9)


def test_step_error_of_a_falling_span_fails():
    levels = {code: -value for code, value in track_levels().items()}
    with pytest.raises(measure.MeasureError, match="not positive"):
        dco_post.step_errors(levels)


@pytest.mark.parametrize("errors, worst", [({31: 0.7, 159: -0.4}, 31), ({31: 0.4, 159: -0.7}, 159),
                                           ({3: -0.7, 223: 0.4}, 3), ({3: 0.4, 223: -0.7}, 223)])
def test_worst_step_is_found_in_either_order(tmp_path, errors, worst):
    write_run(tmp_path, MISMATCH, track_errors=errors)
    result = run_post(tmp_path, seed="3")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["track_step_worst_code"] == worst
    assert values["track_step_error_lsb"] == pytest.approx(abs(expected_error(errors, worst)), abs=1e-4)
    assert values["track_lsb_na"] == pytest.approx(105.0 * (255 + sum(errors.values())) / 255, rel=1e-5)


def test_missing_tracking_currents_fail(tmp_path):
    write_run(tmp_path, MISMATCH)
    os.remove(tmp_path / dco_post.TRACK_FILE)
    result = run_post(tmp_path, seed="3")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_missing_tracking_code_fails(tmp_path):
    write_track_currents(tmp_path, rows=[row for row in sorted(track_levels().items()) if row[0] != 128])
    with pytest.raises(measure.MeasureError, match="missing codes \\[128\\]"):
        dco_post.read_track_currents(str(tmp_path))


def test_extra_tracking_code_fails(tmp_path):
    write_track_currents(tmp_path, rows=sorted(track_levels().items()) + [(225, 1.0)])
    with pytest.raises(measure.MeasureError, match="not expected \\[225\\]"):
        dco_post.read_track_currents(str(tmp_path))


def test_repeated_tracking_code_fails(tmp_path):
    write_track_currents(tmp_path, rows=sorted(track_levels().items()) + [(64, 1.0)])
    with pytest.raises(measure.MeasureError, match="bad row"):
        dco_post.read_track_currents(str(tmp_path))


def test_garbled_tracking_current_fails(tmp_path):
    write_run(tmp_path, MISMATCH)
    with open(tmp_path / dco_post.TRACK_FILE, "a") as handle:
        handle.write("96 1.0e4x\n")
    result = run_post(tmp_path, seed="3")
    assert result.returncode != 0
    assert "not a code and a current" in result.stderr
    assert result.stdout == ""


def test_tracking_file_without_its_header_fails(tmp_path):
    write_track_currents(tmp_path)
    lines = (tmp_path / dco_post.TRACK_FILE).read_text().splitlines()[1:]
    (tmp_path / dco_post.TRACK_FILE).write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no header"):
        dco_post.read_track_currents(str(tmp_path))


# Whole runs

def test_temperature_run_gives_every_figure(tmp_path):
    write_run(tmp_path, TEMPERATURE, kicks=(0.03, -0.05), settles=(3e-9, 1e-9), track_kick=0.07)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert list(values) == ["f_min_mhz", "f_max_mhz", "track_over_acq", "track_worst_code", "track_step_error_lsb",
                            "track_step_worst_code", "track_lsb_na", "glitch_track_mui", "glitch_acq_mui",
                            "glitch_acq_code", "tail_v", "settle_ns", "tail_noise_pa"]
    assert values["f_min_mhz"] == pytest.approx(300.0, rel=1e-4)
    assert values["f_max_mhz"] == pytest.approx(300.0 + 630.0 + 20.0, rel=1e-4)
    assert values["track_over_acq"] == pytest.approx(2.0, rel=2e-3)
    assert values["glitch_track_mui"] == pytest.approx(70.0, abs=0.5)
    assert values["glitch_acq_mui"] == pytest.approx(50.0, abs=0.5)
    assert values["glitch_acq_code"] == 15
    assert values["tail_v"] == pytest.approx(0.31, abs=2e-3)
    after = tuning(16, 0)
    expected = settled_after(after, 0.03, 3e-9) + 0.5 / after
    assert values["settle_ns"] == pytest.approx(1e9 * expected, abs=0.5e9 / after)


@pytest.mark.parametrize("kicks, larger", [((-0.06, 0.02), 60.0), ((0.02, -0.045), 45.0)])
def test_larger_acquisition_kick_is_reported_in_either_direction(tmp_path, kicks, larger):
    write_run(tmp_path, TEMPERATURE, kicks=kicks)
    values = printed(run_post(tmp_path).stdout)
    assert values["glitch_acq_mui"] == pytest.approx(larger, abs=0.5)


@pytest.mark.parametrize("settles, slow", [((4e-9, 1e-9), 0), ((1e-9, 4e-9), 1)])
def test_longer_settling_is_reported_in_either_direction(tmp_path, settles, slow):
    write_run(tmp_path, TEMPERATURE, kicks=(0.05, 0.05), settles=settles)
    values = printed(run_post(tmp_path).stdout)
    after = tuning(16 - slow, 0)
    expected = settled_after(after, 0.05, 4e-9) + 0.5 / after
    assert values["settle_ns"] == pytest.approx(1e9 * expected, abs=0.5e9 / after)


def test_carry_that_never_settles_still_gives_its_figures(tmp_path):
    write_run(tmp_path, TEMPERATURE, kicks=(0.3, 0.02), settles=(40e-9, 1e-9))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "lower bound" in result.stderr
    time, columns = measure.read_wrdata(str(tmp_path / dco_post.step_file(15, 16)), columns=3)
    edges = dco_post.rising_edges(time, columns[:, 0])
    last = edges[-1] - dco_post.code_change(time, columns[:, 2])
    assert printed(result.stdout)["settle_ns"] == pytest.approx(1e9 * last, abs=1e-3)


def test_tracking_kick_takes_the_frequency_before_from_its_own_run(tmp_path):
    write_run(tmp_path, TEMPERATURE, track_kick=-0.04)
    low, high = tuning(dco_post.TRACK_ACQ, 0), tuning(dco_post.TRACK_ACQ, 255)
    write_track(tmp_path, 0.5 * (low + high) + 3e6, (high - low) / 255, -0.04)
    frequencies = {(dco_post.TRACK_ACQ, 0): low, (dco_post.TRACK_ACQ, 255): high}
    assert dco_post.track_run(str(tmp_path), frequencies) == pytest.approx(-0.04, abs=2e-4)


@pytest.mark.parametrize("carry, extra", [(15, {15: 2.0, 55: 1.0}), (55, {15: 1.0, 55: 2.0})])
def test_largest_carry_is_found_in_either_order(tmp_path, carry, extra):
    write_run(tmp_path, TEMPERATURE, extra=extra, carry=carry)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["glitch_acq_code"] == carry


def test_carry_that_is_not_the_largest_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE, extra={31: 2.0}, carry=15)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not the largest" in result.stderr


def test_step_that_is_not_a_carry_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE, extra={0: 5.0}, carry=0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a carry" in result.stderr


def test_mismatch_run_reads_every_carry(tmp_path):
    write_run(tmp_path, MISMATCH, spans={39: 1.25}, extra={7: 1.0}, carry=7)
    result = run_post(tmp_path, seed="3")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["track_over_acq"] == pytest.approx(1.25, rel=2e-3)
    assert values["track_worst_code"] == 39
    assert values["glitch_acq_code"] == 7


def test_mismatch_run_finds_the_low_steps(tmp_path):
    write_run(tmp_path, MISMATCH, extra={3: 4.0})
    values = printed(run_post(tmp_path, seed="3").stdout)
    assert values["track_over_acq"] == pytest.approx(20.0 / 14.0, rel=2e-3)
    assert values["track_worst_code"] == 3


def test_mismatch_run_without_its_carries_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    result = run_post(tmp_path, seed="3")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_windows_of_another_kind_of_run_fail(tmp_path):
    write_run(tmp_path, MISMATCH)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not expected" in result.stderr


def test_missing_step_down_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    os.remove(tmp_path / dco_post.step_file(16, 15))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "one acquisition step up and down" in result.stderr


def test_missing_tracking_step_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    os.remove(tmp_path / dco_post.track_file())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_window_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    os.remove(tmp_path / dco_post.window_file(31, 255))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_window_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    with open(tmp_path / dco_post.window_file(55, 0), "a") as handle:
        handle.write("1.0e-06 nan-ish 1.0e-06 0.4\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert result.stdout == ""


def test_garbled_step_fails(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    with open(tmp_path / dco_post.step_file(15, 16), "a") as handle:
        handle.write("1.0e-06 0.4\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "unequal or odd width" in result.stderr


def test_files_are_read_through_signoff_dir(tmp_path):
    write_run(tmp_path, TEMPERATURE)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    result = run_post(tmp_path, cwd=elsewhere)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / dco_post.WINDOW_TABLE).exists()


def test_run_folder_must_be_known(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "dco_post.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_sweep_title_names_the_corner(tmp_path):
    (tmp_path / "header.sp").write_text("* slow corner: ss, 1.14 V, 125 C, resistors wcs, capacitors wcs\n.temp 125\n")
    assert dco_post.sweep_title(str(tmp_path)) == "DCO tuning, slow (ss, 1.14 V, 125 C)"


def test_sweep_without_a_header_has_no_title(tmp_path):
    assert dco_post.sweep_title(str(tmp_path)) is None


def test_sweep_writes_the_tuning_curves(tmp_path):
    for acq, track in dco_post.sweep_windows():
        write_window(tmp_path, acq, track, tuning(acq, track, span_steps=1.8 if acq == 40 else 2.0))
    result = run_post(tmp_path, extra=("--sweep",))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["track_over_acq"] == pytest.approx(1.8, rel=2e-3)
    assert values["track_worst_code"] == 40
    with open(tmp_path / dco_post.TUNING_FILE) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == dco_post.CODES
    assert float(rows[10]["f_trk0_mhz"]) == pytest.approx(400.0, rel=1e-4)
    assert float(rows[10]["f_trk255_mhz"]) == pytest.approx(420.0, rel=1e-4)


def test_tail_noise_known_answer():
    # 6 and 8 pA make 10 from the mirror, with 2 from the core's resistor and 4 from a
    # bank source: 11.0 pA; the ring's 50 pA and every device's own total are left out
    noise, largest, share = dco_post.tail_noise(noise_summary(KNOWN_NOISE))
    assert noise == pytest.approx(np.sqrt(120) * 1e-12, rel=1e-6, abs=0)
    assert largest == "xbias.xmpa"
    assert share == pytest.approx(10e-12, rel=1e-6, abs=0)


def test_tail_noise_counts_every_bank_unit():
    # 3 pA from an acquisition segment's source and 4 pA from a tracking unit add to the
    # 11.0 pA above: sqrt(120 + 9 + 16)
    units = KNOWN_NOISE + [("n.xdco.xacq_seg[3].xms.nsg13_lv_nmos_idid", 3e-12),
                           ("n.xdco.xmstrk7.nsg13_lv_nmos_flicker", 4e-12)]
    noise, _, _ = dco_post.tail_noise(noise_summary(units))
    assert noise == pytest.approx(np.sqrt(145) * 1e-12, rel=1e-6, abs=0)


def test_tail_noise_follows_the_tail_impedance():
    # the same generators seen through twice the impedance are the same currents
    noise, _, _ = dco_post.tail_noise(noise_summary(KNOWN_NOISE, tail_ohms=2 * TAIL_OHMS))
    assert noise == pytest.approx(np.sqrt(120) * 1e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_tail_noise_adds_generators_of_one_name_in_either_order(order):
    text = noise_summary(KNOWN_NOISE)
    lines = text.splitlines()
    flicker = [line for line in lines if line.startswith("onoise_total_n.xbias.xmpa.nsg13_lv_pmos_flicker")]
    rest = [line for line in lines if line not in flicker]
    _, _, share = dco_post.tail_noise("\n".join(rest + flicker[::order]) + "\n")
    assert share == pytest.approx(10e-12, rel=1e-6, abs=0)


def test_tail_noise_picks_the_largest_device_in_either_order():
    swapped = [(name, 20e-12 if "xms0" in name else current) for name, current in KNOWN_NOISE]
    assert dco_post.tail_noise(noise_summary(swapped))[1] == "xdco.xms0"
    assert dco_post.tail_noise(noise_summary(KNOWN_NOISE))[1] == "xbias.xmpa"


def test_tail_noise_without_totals_fails():
    text = "\n".join(line for line in noise_summary(KNOWN_NOISE).splitlines() if not line.startswith("inoise_total"))
    with pytest.raises(measure.MeasureError, match="no inoise_total"):
        dco_post.tail_noise(text)


def test_tail_noise_garbled_value_fails():
    text = noise_summary(KNOWN_NOISE).replace("onoise_total_n.xdco.xms0.nsg13_lv_nmos_idid = ",
                                               "onoise_total_n.xdco.xms0.nsg13_lv_nmos_idid = nan?")
    with pytest.raises(measure.MeasureError, match="not a number"):
        dco_post.tail_noise(text)


def test_tail_noise_without_bias_devices_fails():
    ring_only = [item for item in KNOWN_NOISE if "xcell0" in item[0]]
    with pytest.raises(measure.MeasureError, match="no noise generator"):
        dco_post.tail_noise(noise_summary(ring_only))


def test_run_prints_tail_noise(tmp_path):
    write_run(str(tmp_path), dco_post.TEMPERATURE_STEPS)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["tail_noise_pa"] == pytest.approx(np.sqrt(120), rel=1e-4)


def test_run_without_noise_summary_fails(tmp_path):
    write_run(str(tmp_path), dco_post.TEMPERATURE_STEPS)
    os.remove(os.path.join(str(tmp_path), dco_post.NOISE_FILE))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
