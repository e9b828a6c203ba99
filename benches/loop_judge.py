"""Loop bench lock decision"""

import os

import numpy as np

import measure
from loop_decks import FCW, FREF, BenchError

# the lock flag's own bound (LOCK_CFG threshold, 4/64 cycle), judged peak to peak on the waveform
FLAG_BOUND = 1 / 16

# a run ends once the flag has been held this long, or this many cycles after the restart
HELD_CYCLES = 16
MAX_CYCLES = 100

# The decoded phase may miss the true phase by the 1.5 fine steps that the decode row
# allows about a fixed offset. The comparison removes the window's mean offset in place
# of that fixed one, which can add half a step.
DECODE_LIMIT_STEPS = 2.0

# the ten-cycle run judges the waveform's phase change over these first cycles
MOVE_CYCLES = 4
MOVE_TOLERANCE = 0.2

# ALPHA and BETA at reset, Q0.16
ALPHA = 9830 / 65536
BETA = 197 / 65536

# the slow nodes start settled, so the ring is on its preset frequency from here on
PRESET_SETTLED_NS = 30

# The first new code reaches the ring 1.5 reference periods after the restart's edge, so
# the preset frequency is read up to one period after that edge.
PRESET_HELD_CYCLES = 1

# time, phase error, tracking, integrator, acquisition, lock, reset released, counter sample
LOG_FIELDS = 8

# reference periods from an edge to the log row that shows its phase error
LOG_DELAY = 0.5


# Logic log

def read_logic_log(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: the logic wrote no log")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.strip().split(",")
            if len(fields) != LOG_FIELDS:
                raise BenchError(f"{path}:{number}: expected {LOG_FIELDS} fields, got {line.strip()[:60]}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if not rows:
        raise BenchError(f"{path}: empty")
    data = np.array(rows)
    return {
        "time_ns": data[:, 0],
        "phase_error": data[:, 1] / 65536.0,
        "tracking": data[:, 2],
        "integrator": data[:, 3],
        "acquisition": data[:, 4],
        "lock": data[:, 5],
        "reset_released": data[:, 6],
        "count": data[:, 7],
    }


def restart_cycle(log, offset):
    """First cycle whose phase error equals the programmed offset."""
    candidates = np.nonzero(np.abs(log["phase_error"] - offset) < 2.0 / 65536)[0]
    if candidates.size == 0:
        raise BenchError("no restart: the phase error never equals the programmed offset")
    return int(candidates[0])


# Waveform phase

def phase_errors(phases, start, fcw=FCW):
    """Wrapped error of the DCO phase at each reference edge against an ideal reference of
    FCW cycles a period loaded at edge `start`; positive means the DCO lags."""
    phases = np.asarray(phases, dtype=float)
    if not 0 <= start < phases.size:
        raise BenchError(f"reference edge {start} outside the {phases.size} edges")
    reference = phases[start] + fcw * (np.arange(phases.size) - start)
    return measure.wrap(reference - phases)


def waveform_phases(time_axis, waves, vdd):
    """Reference edges and the DCO phase at each, from clk_out and ref_in."""
    dco = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    reference = measure.crossings(time_axis, waves[:, 1], vdd / 2)
    if dco.size < 2:
        raise BenchError("clk_out does not run")
    reference = reference[(reference > dco[0]) & (reference < dco[-1])]
    return reference, measure.phase_at(dco, reference)


def read_settle_wave(path):
    """Reference edges and the behavioural oscillator's phase at each."""
    if not os.path.isfile(path) or not os.path.getsize(path):
        raise BenchError(f"{path}: the settling run wrote no phases")
    try:
        data = np.loadtxt(path, delimiter=",", ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected rows of time and phase")
    return data[:, 0] * 1e-9, data[:, 1]


def logged_edges(log, reference):
    """Index of the reference edge that each log row decoded, or -1 where none was seen.

    The logic registers the TDC words on clk_sys, half a reference period after the
    edge, and the row written just after that clk_sys edge shows the phase detector's
    output from those words, so a row comes 0.5 period after its reference edge.
    """
    measured = log["time_ns"] * 1e-9 - LOG_DELAY / FREF
    index = np.clip(np.searchsorted(reference, measured), 1, max(reference.size - 1, 1))
    nearer = np.where(np.abs(reference[index - 1] - measured) < np.abs(reference[index] - measured), index - 1, index)
    return np.where(np.abs(reference[nearer] - measured) < 0.1 / FREF, nearer, -1)


def errors_by_row(log, reference, phases, restart, fcw=FCW):
    """Waveform phase error at each log row, with the reference loaded at the restart's edge."""
    edges = logged_edges(log, np.asarray(reference, dtype=float))
    if edges[restart] < 0:
        raise BenchError("no reference edge on the waveform for the restart")
    errors = phase_errors(phases, int(edges[restart]), fcw)
    return np.where(edges >= 0, errors[edges], np.nan)


# Decisions

def decode_gap(decoded, wave):
    """Largest gap between the decoded and the waveform phase, each less its mean."""
    decoded = np.asarray(decoded, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if decoded.shape != wave.shape or decoded.size < 2 or not np.all(np.isfinite(wave)):
        raise BenchError("decoded and waveform phases must be equal and whole, two or more")
    return float(np.max(np.abs((decoded - np.mean(decoded)) - (wave - np.mean(wave)))))


def lock_decision(log, offset, wave_error, step_cycles):
    """Lock from the flag, judged on the waveform over the cycles after it.

    The flag must rise after the restart and stay set to the end, for at least HELD_CYCLES.
    Over those cycles the waveform's phase must stay within the flag's bound peak to
    peak, and the decoded phase must follow it within DECODE_LIMIT_STEPS fine steps.
    """
    start = restart_cycle(log, offset)
    lock = log["lock"]
    set_at = np.nonzero(lock[start:] > 0.5)[0]
    limit = DECODE_LIMIT_STEPS * step_cycles
    result = {"restart_cycle": start, "lock_cycle": -1, "held_cycles": 0, "wave_pp_cycles": float("nan"),
              "decode_gap_cycles": float("nan"), "decode_limit_cycles": limit,
              "wave_frequency_ppm": float("nan"), "locked": 0}
    if not set_at.size:
        return result
    flag = start + int(set_at[0])
    held = bool(np.all(lock[flag:] > 0.5))
    result["lock_cycle"] = flag - start
    result["held_cycles"] = lock.size - flag if held else 0
    after = np.asarray(wave_error, dtype=float)[flag:]
    if after.size < 2 or not np.all(np.isfinite(after)):
        raise BenchError(f"the waveform does not cover the {after.size} cycles after the lock flag")
    result["wave_pp_cycles"] = float(np.ptp(after))
    result["wave_frequency_ppm"] = float(-(after[-1] - after[0]) / ((after.size - 1) * FCW) * 1e6)
    result["decode_gap_cycles"] = decode_gap(log["phase_error"][flag:], after)
    result["locked"] = int(held and result["held_cycles"] >= HELD_CYCLES
                           and result["wave_pp_cycles"] <= FLAG_BOUND
                           and result["decode_gap_cycles"] <= limit)
    return result


def preset_frequency(time_axis, waves, vdd, restart_time):
    """Frequency of clk_out over the settled span before the first new code."""
    edges = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    end = restart_time + PRESET_HELD_CYCLES / FREF
    return measure.frequency(edges[(edges > PRESET_SETTLED_NS * 1e-9) & (edges < end)])


# Ten-cycle run

def count_check(log, start, fcw, cycles):
    """Counter samples over `cycles` reference cycles from the restart.

    Each cycle must add FCW within one edge, since the phase moves by less than a
    cycle while it is corrected, and the whole run must add FCW x cycles within one.
    """
    count = log["count"][start:start + cycles + 1]
    if count.size < cycles + 1:
        raise BenchError(f"{count.size - 1} counter samples after the restart, need {cycles}")
    steps = np.mod(np.diff(count), 64)
    return {
        "count_min": int(np.min(steps)),
        "count_max": int(np.max(steps)),
        "count_ok": int(np.all(np.abs(steps - fcw) <= 1) and abs(int(np.sum(steps)) - fcw * cycles) <= 1),
    }


def phase_change(start_error, dco_gain, logic_gain, step_cycles, preset_error=0.0, cycles=MOVE_CYCLES,
                 alpha=ALPHA, beta=BETA):
    """Change of the phase error over `cycles` reference cycles after a restart, in cycles.

    The logic decodes e[n] to the fine step as d[n] and sets the code
    c[n] = round(G (alpha d[n] + beta sum of d[k] for k < n)) above the preset, where G
    is its gain in tracking LSBs a reference frequency. The code reaches the DCO 1.5
    cycles later, so the cycle from n to n + 1 runs half on c[n - 2] and half on c[n - 1]:
    e[n + 1] = e[n] - f0 / FREF - K (c[n - 2] + c[n - 1]) / (2 FREF), where K is the DCO
    gain and f0 the preset's frequency error.
    """
    if not (dco_gain > 0 and logic_gain > 0 and step_cycles > 0):
        raise BenchError(f"no loop from a DCO gain of {dco_gain}, logic gain {logic_gain}, step {step_cycles}")
    errors = [start_error]
    codes = [0, 0]
    integral = 0.0
    for _ in range(cycles):
        decoded = step_cycles * round(errors[-1] / step_cycles)
        codes.append(round(logic_gain * (alpha * decoded + integral)))
        integral += beta * decoded
        errors.append(errors[-1] - preset_error / FREF - dco_gain * (codes[-3] + codes[-2]) / (2 * FREF))
    return errors[-1] - errors[0]


def move_check(wave_error, start, expected, cycles=MOVE_CYCLES):
    """The waveform's phase change over the first cycles after the restart against the
    loop's equations."""
    wave_error = np.asarray(wave_error, dtype=float)
    if start + cycles >= wave_error.size or not np.all(np.isfinite(wave_error[start:start + cycles + 1])):
        raise BenchError(f"the waveform does not cover {cycles} cycles after the restart")
    if expected == 0:
        raise BenchError("the loop's equations give no phase change")
    move = float(wave_error[start + cycles] - wave_error[start])
    ratio = move / expected
    return {"move_cycles": move, "expected_move_cycles": float(expected), "move_ratio": ratio,
            "move_ok": int(abs(ratio - 1) <= MOVE_TOLERANCE)}
