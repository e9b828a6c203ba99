"""Loop bench preset search and calibration point"""

import os

import numpy as np

import measure
from loop_decks import (FCW, FREF, SLOW_NODES, SLOW_PAIRS, SLOW_STAGES, FAST_STAGES, BenchError,
                        calibration_deck, calibration_probes, oscillator_deck, run_ngspice)

# Calibration's window for the measured tracking gain. GAIN holds FREF over the gain
# in Q11.5, 45714 at the low end and 6400 at the high end.
GAIN_RANGE = (35e3, 250e3)

# a start from settled slow nodes is within 0.1 MHz after 20 ns; the first point of a
# search has nothing to start from, so it runs longer
POINT_NS = 40
FIRST_POINT_NS = 80

# At slow, vpre and the follower's filter node settle with a time constant near 25 ns,
# so a 40 ns point started from another code's values read 1.1 MHz high there. The
# preset codes get one longer run, read over its last POINT_NS.
SETTLE_NS = 120

# a correction of a few LSB is applied without a second point: the gain is known to a
# few percent, so it lands within a small fraction of an LSB
SMALL_CORRECTION = 8

TAPS = 8

# whole DCO periods over which E's intervals are averaged, at least
INTERVAL_PERIODS = 4


# Register values

def check_gain(gain):
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise BenchError(f"tracking gain {gain / 1e3:.1f} kHz/LSB is outside the calibration window of "
                         f"{GAIN_RANGE[0] / 1e3:.0f} to {GAIN_RANGE[1] / 1e3:.0f} kHz/LSB")


def gain_register(gain):
    check_gain(gain)
    value = int(round(FREF / gain * 32))
    if not 0 < value < 0x10000:
        raise BenchError(f"GAIN {value} does not fit 16 bits")
    return value


def offset_register(offset):
    if not -0.5 < offset < 0.5:
        raise BenchError(f"phase offset {offset} cycle is outside (-1/2, 1/2)")
    return int(round(offset * 65536)) & 0xFFFF


def power_up_parameters(widths, gain, offset):
    """The interval table, GAIN and PHASE_OFFSET as the logic's power-up values, table
    entry 0 lowest. The logic takes NORM from the table."""
    if len(widths) != TAPS or not all(0 < width < 256 for width in widths):
        raise BenchError(f"interval table {widths} is not eight widths of 1 to 255")
    packed = sum(width << (8 * index) for index, width in enumerate(widths))
    return [("PRESET_WIDTHS", f"64'h{packed:016x}"),
            ("PRESET_GAIN", gain_register(gain)), ("PRESET_OFFSET", offset_register(offset))]


def preset_registers():
    """Register writes that start the loop, with None for a wait of some cycles."""
    # Every other register the run needs holds its power-up value, and the decoder
    # resets to the starts of the power-up table, so the first write can restart the
    # loop. The register paths of those values are tested in the RTL.
    return [(0, 0x9, "CTRL enable and restart")]


# Oscillator points

def settled_point(time_axis, waves, vdd, after):
    """Frequency of the first column and mean of the others, from `after` to the end."""
    edges = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    frequency = measure.frequency(edges[edges > after])
    keep = time_axis > after
    values = {node: float(np.mean(waves[keep, 1 + index])) for index, node in enumerate(SLOW_NODES)}
    return frequency, values


def reading_start(length_ns):
    """Start of the settled reading: the second half of a short run, the last POINT_NS of a long one."""
    if not length_ns > 0:
        raise BenchError(f"run length {length_ns} ns is not positive")
    return (length_ns - min(length_ns / 2, POINT_NS)) * 1e-9


def oscillator_point(env, run, acquisition, tracking, start, length_ns=None, name="osc"):
    if length_ns is None:
        length_ns = POINT_NS if start else FIRST_POINT_NS
    stop = length_ns * 1e-9
    run_ngspice(run, f"{name}_a{acquisition}_t{tracking}", oscillator_deck(env, acquisition, tracking, stop, start))
    time_axis, waves = measure.read_wrdata(os.path.join(run, "oscillator.txt"), columns=1 + len(SLOW_NODES))
    return settled_point(time_axis, waves, float(env["SIGNOFF_VDD"]), reading_start(length_ns))


def corrected_tracking(tracking, frequency, target, gain):
    """Tracking code moved by the frequency error over the tracking gain, kept off the rails."""
    if not (np.isfinite(frequency) and frequency > 0 and gain > 0):
        raise BenchError(f"cannot correct from {frequency} Hz at a gain of {gain} Hz/LSB")
    correction = int(round((target - frequency) / gain))
    if not 16 <= tracking + correction <= 239:
        raise BenchError(f"preset tracking code {tracking + correction} too near a rail")
    return tracking + correction, correction


def settle_preset(env, run, acquisition, tracking, start, gain, target):
    """Frequency and slow nodes at the preset codes once settled, and the tracking code they give."""
    frequency, settled = oscillator_point(env, run, acquisition, tracking, start, SETTLE_NS, "settle")
    tracking, correction = corrected_tracking(tracking, frequency, target, gain)
    print(f"  settled at {frequency / 1e6:.3f} MHz, correction {correction:+d}, tracking {tracking}", flush=True)
    return tracking, settled


# Preset search

def bracket(frequencies, target):
    """Nearest measured codes below and above the target, or None where none is."""
    below = [code for code, frequency in frequencies.items() if frequency <= target]
    above = [code for code, frequency in frequencies.items() if frequency > target]
    return (max(below) if below else None), (min(above) if above else None)


def next_code(frequencies, target):
    """Code to measure next, interpolated between the bracketing codes, or None when done."""
    below, above = bracket(frequencies, target)
    if below is None:
        if 0 in frequencies:
            raise BenchError(f"{target / 1e6:.1f} MHz is below the lowest acquisition code")
        return 0
    if above is None:
        if 63 in frequencies:
            raise BenchError(f"{target / 1e6:.1f} MHz is above the highest acquisition code")
        return 63
    if above - below == 1:
        return None
    share = (target - frequencies[below]) / (frequencies[above] - frequencies[below])
    return min(max(below + int(round(share * (above - below))), below + 1), above - 1)


def find_preset(env, run, target):
    """Interpolating search of the acquisition code at mid tracking, then the tracking gain.

    Each point starts its slow nodes from the last point's settled values.
    """
    frequencies = {}
    settled = {}
    code = 16
    while code is not None:
        # start from the nearest code measured so far, whose tail sits closest
        nearest = min(settled, key=lambda other: abs(other - code), default=None)
        frequencies[code], settled[code] = oscillator_point(env, run, code, 128, settled.get(nearest))
        print(f"  acquisition {code}: {frequencies[code] / 1e6:.2f} MHz", flush=True)
        code = next_code(frequencies, target)

    # take the nearer of the two codes around the target, so tracking starts near mid-scale
    acquisition = min(bracket(frequencies, target), key=lambda code: abs(frequencies[code] - target))
    start = settled[acquisition]
    f_low, _ = oscillator_point(env, run, acquisition, 64, start)
    f_high, _ = oscillator_point(env, run, acquisition, 192, start)
    gain = (f_high - f_low) / 128
    check_gain(gain)
    tracking = int(round(128 + (target - frequencies[acquisition]) / gain))
    print(f"  preset acquisition {acquisition}, tracking {tracking}, gain {gain / 1e3:.1f} kHz/LSB", flush=True)
    if not 16 <= tracking <= 239:
        raise BenchError(f"preset tracking code {tracking} too near a rail")
    return acquisition, tracking, gain, start


# Calibration point

def edge_delays(time_axis, first, last, vdd, after):
    """Delays from each edge at `first` to the next edge of the same sense at `last`."""
    delays = []
    for rising in (True, False):
        start = measure.crossings(time_axis, first, vdd / 2, rising)
        end = measure.crossings(time_axis, last, vdd / 2, rising)
        for edge in start[start > after]:
            later = end[end > edge]
            if later.size:
                delays.append(later[0] - edge)
    if not delays:
        raise BenchError("no edge crossed the vernier line")
    return delays


def e_intervals(tap_edges, e_edges):
    """Mean width of E's eight intervals, the first from E's first crossing after a tap 0 rise."""
    widths = []
    for start, end in zip(tap_edges[:-1], tap_edges[1:]):
        inside = e_edges[(e_edges >= start) & (e_edges < end)]
        following = e_edges[e_edges >= end]
        if not following.size:
            break
        if inside.size != TAPS:
            raise BenchError(f"{inside.size} E crossings in the DCO period from {start * 1e9:.3f} ns, expected {TAPS}")
        widths.append(np.diff(np.append(inside, following[0])))
    if len(widths) < INTERVAL_PERIODS:
        raise BenchError(f"{len(widths)} whole DCO periods with their E crossings, need {INTERVAL_PERIODS}")
    return np.mean(widths, axis=0)


def table_widths(intervals, step):
    """E's intervals in fine steps as the logic's table holds them, unsigned Q5.3."""
    widths = [int(round(8 * interval / step)) for interval in intervals]
    if len(widths) != TAPS or not all(0 < width < 256 for width in widths):
        raise BenchError(f"interval widths {widths} do not fit the table's 8 bits")
    return widths


def write_settle_intervals(run, intervals):
    """Give the behavioural TDC E's transitions as fractions of a DCO cycle."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.size != TAPS or not np.all(intervals > 0):
        raise BenchError(f"E intervals {intervals} are not eight positive widths")
    edges = np.concatenate([[0.0], np.cumsum(intervals)[:-1]]) / np.sum(intervals)
    with open(os.path.join(run, "settle_intervals.svh"), "w") as handle:
        handle.write("// Generated by benches/loop.py for this run\n")
        handle.write("  function automatic real e_edge(input int k);\n    case (k)\n")
        for index, edge in enumerate(edges):
            handle.write(f"      {index}: return {edge:.6f};\n")
        handle.write("      default: return 2.0;\n    endcase\n  endfunction\n")


def calibration_point(env, run, acquisition, tracking, start, numerics, name="calibration"):
    """Frequency, settled slow nodes, vernier step and E's intervals of the whole top at fixed codes."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = POINT_NS * 1e-9
    probes = calibration_probes()
    run_ngspice(run, f"{name}_a{acquisition}_t{tracking}", calibration_deck(env, acquisition, tracking, stop, start, numerics))
    time_axis, waves = measure.read_wrdata(os.path.join(run, "calibration.txt"), columns=1 + len(SLOW_NODES) + len(probes))
    frequency, settled = settled_point(time_axis, waves[:, :1 + len(SLOW_NODES)], vdd, stop / 2)
    lines = waves[:, 1 + len(SLOW_NODES):]
    slow = []
    for index in range(len(SLOW_PAIRS)):
        slow += edge_delays(time_axis, lines[:, 2 * index], lines[:, 2 * index + 1], vdd, stop / 3)
    fast = edge_delays(time_axis, lines[:, 2 * len(SLOW_PAIRS)], lines[:, 2 * len(SLOW_PAIRS) + 1], vdd, 0.0)
    step = float(np.median(slow)) / SLOW_STAGES - float(np.median(fast)) / FAST_STAGES
    if not 5e-12 < step < 100e-12:
        raise BenchError(f"vernier step {step * 1e12:.1f} ps is not plausible")
    taps = measure.crossings(time_axis, lines[:, -2], vdd / 2)
    e_edges = np.sort(np.concatenate([measure.crossings(time_axis, lines[:, -1], vdd / 2, rising)
                                      for rising in (True, False)]))
    intervals = e_intervals(taps[taps > stop / 2], e_edges)
    return frequency, settled, step, intervals


def calibrate(env, run, acquisition, tracking, start, gain, target, numerics):
    """Frequency and vernier step in place, with the tracking code moved by the difference.

    The TDC's load pulls the ring, and a large move is measured again. The point shares
    the numerics of the transistor run, which move the ring by up to 0.1 % (0.35 MHz at
    fast with trtol 5 against trtol 7 and reltol 2e-3).
    """
    for attempt in range(3):
        in_place, start, step, intervals = calibration_point(env, run, acquisition, tracking, start, numerics)
        measured = tracking
        tracking, correction = corrected_tracking(tracking, in_place, target, gain)
        print(f"  tracking {measured}: in place {in_place / 1e6:.3f} MHz, vernier step {step * 1e12:.1f} ps, "
              f"correction {correction:+d}", flush=True)
        if abs(correction) <= SMALL_CORRECTION:
            return tracking, start, step, in_place + gain * correction, intervals
    raise BenchError("the in-place tracking code did not stand after three calibration points")
