"""Loop bench lock decision"""

import os

import numpy as np

import measure
from loop_decks import FREF, BenchError

LOCK_WINDOW = 32
SETTLED_BOUND = 0.05
FIRST_ERROR_MIN = 0.2

# the slow nodes start settled, so the ring is on its preset frequency from here on
PRESET_SETTLED_NS = 30

# the code reaches the DCO 1.5 cycles after the error that set it
FIRST_MOVE = 2

# the decoded phase must follow the waveform's within half a tap
AGREEMENT_BOUND = 1 / 16

# time, phase error, tracking, integrator, acquisition, lock, reset released, counter sample
LOG_FIELDS = 8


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


def lock_decision(log, offset, window=LOCK_WINDOW, bound=SETTLED_BOUND, first_min=FIRST_ERROR_MIN):
    """Lock as the plan defines it, from the logic's own log.

    The restart is the first cycle whose phase error equals the programmed offset; from there
    the first error must be at least first_min, the lock flag must rise and stay set to the end,
    and the last `window` errors must stay within `bound`.
    """
    phase = log["phase_error"]
    lock = log["lock"]
    start = restart_cycle(log, offset)
    result = {"restart_cycle": start, "first_error_cycles": float(phase[start])}
    tail = phase[start:]
    set_at = np.nonzero(lock[start:] > 0.5)[0]
    result["lock_cycle"] = int(set_at[0]) if set_at.size else -1
    held = set_at.size > 0 and bool(np.all(lock[start + set_at[0]:] > 0.5))
    enough = tail.size >= window + 1
    settled = enough and float(np.max(np.abs(tail[-window:]))) <= bound
    result["settled_error_cycles"] = float(np.max(np.abs(tail[-window:]))) if enough else float("nan")
    result["locked"] = int(held and settled and abs(phase[start]) >= first_min)
    return result


# Waveforms

def analog_check(time_axis, waves, vdd, fcw, restart_time, window=LOCK_WINDOW):
    """Phase and frequency of clk_out against ref_in, measured on the waveforms."""
    dco = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    reference = measure.crossings(time_axis, waves[:, 1], vdd / 2)
    reference = reference[(reference > dco[0]) & (reference < dco[-1])]
    start = int(np.searchsorted(reference, restart_time))
    if reference.size - start < window + 2:
        raise BenchError("too few reference edges after the restart")
    error = measure.tracking_error(dco, reference, fcw, start, 0.0)
    settled = error[-window:]
    span = reference[-1] - reference[-window - 1]
    cycles = measure.phase_at(dco, [reference[-1]])[0] - measure.phase_at(dco, [reference[-window - 1]])[0]
    return {
        "analog_start_error_cycles": float(np.mean(settled) - error[start]),
        "analog_settled_pp_cycles": float(np.ptp(settled)),
        "analog_frequency_ppm": float((cycles / span / (fcw * FREF) - 1) * 1e6),
        "error": error,
        "reference": reference,
        "start": start,
    }


def preset_frequency(time_axis, waves, vdd, restart_time):
    """Frequency of clk_out over the settled span before the restart."""
    edges = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    return measure.frequency(edges[(edges > PRESET_SETTLED_NS * 1e-9) & (edges < restart_time)])


# Ten-cycle checks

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


def agreement_check(log, start, wave_error, wave_start, cycles):
    """Largest gap between the phase change that the logic decoded and the change on the
    waveform, cycle by cycle from the restart."""
    if wave_start + cycles >= len(wave_error) or start + cycles >= len(log["phase_error"]):
        raise BenchError(f"fewer than {cycles} cycles after the restart to compare")
    logic = log["phase_error"][start:start + cycles + 1] - log["phase_error"][start]
    wave = np.asarray(wave_error[wave_start:wave_start + cycles + 1]) - wave_error[wave_start]
    gap = float(np.max(np.abs(logic - wave)))
    return {"decode_gap_cycles": gap, "agree_ok": int(gap <= AGREEMENT_BOUND)}


def correction_check(log, start, preset_tracking, cycles):
    """Sign of the loop's first correction and the error left after `cycles`.

    A positive error means the DCO lags, so the tracking code must rise, and the error
    must have fallen to less than half its first value.
    """
    phase = log["phase_error"]
    if phase.size < start + cycles + 1:
        raise BenchError(f"{phase.size - start - 1} cycles after the restart, need {cycles}")
    first = float(phase[start])
    move = float(log["tracking"][start + FIRST_MOVE] - preset_tracking)
    last = float(phase[start + cycles])
    return {
        "first_error_cycles": first,
        "end_error_cycles": last,
        "tracking_move": move,
        "sign_ok": int(first != 0 and move * first > 0 and abs(last) < abs(first) / 2),
    }
