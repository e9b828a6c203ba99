#!/usr/bin/env python3
"""Start-up figures"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

WAVE_FILE = "startup_wave.txt"
HELD_FILE = "startup_held.txt"
RELEASED_FILE = "startup_released.txt"
LOG_FILE = "run.log"
COLUMNS = ("vdda", "ring", "i_probe_acq", "i_probe_trk", "vbias_acq", "vbias_trk", "tail", "bypass")
PROBES = ("acq", "trk")

BIAS_WAIT_NS = 64 * 20.0
SUPPLY_SHARE = 0.9
BIAS_SHARE = 0.9
BAND = 1e-3

# the logic sees the DCO frequency over one reference period, so the settling check does too
WINDOW_NS = 20.0
# The ring must settle within the 0.1 % band of the frequency that it holds over the last
# 100 ns before the release, and that span must lie wholly after the settling instant.
# The final frequency is read over the last 60 ns, after the kick of the release.
HELD_NS = 100.0
FINAL_NS = 60.0
MIN_FINAL_EDGES = 12


def final_mean(time, value, final_ns=FINAL_NS):
    keep = time >= time[-1] - final_ns * 1e-9
    return float(np.mean(value[keep]))


def first_reaching(time, value, level):
    """First time the value reaches the level, rising, interpolated."""
    above = np.flatnonzero(value >= level)
    if above.size == 0:
        raise measure.MeasureError(f"never reaches {level:.4g}")
    index = above[0]
    if index == 0:
        return float(time[0])
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def supply_instant(time, supply):
    final = final_mean(time, supply)
    if final < 0.5:
        raise measure.MeasureError(f"the supply ends at {final:.3f} V")
    return first_reaching(time, supply, SUPPLY_SHARE * final)


def window_frequencies(edges, window_ns=WINDOW_NS):
    """Frequency over the whole periods that span at least one window before each edge."""
    window = window_ns * 1e-9
    ends, values = [], []
    for index, end in enumerate(edges):
        first = np.searchsorted(edges, end - window, side="right") - 1
        if first < 0:
            continue
        ends.append(end)
        values.append((index - first) / (end - edges[first]))
    return np.array(ends), np.array(values)


def settling(time, ring, release, band=BAND, held_ns=HELD_NS):
    """Frequency held before the release, and the instant after which every window that
    ends before the release stays within the band of it."""
    edges = measure.crossings(time, ring, 0.0, rising=True)
    held_start = release - held_ns * 1e-9
    held_edges = edges[(edges >= held_start) & (edges <= release)]
    if held_edges.size < MIN_FINAL_EDGES:
        raise measure.MeasureError(f"{held_edges.size} rising edges in the {held_ns:g} ns before the release: "
                                   "the ring does not run")
    held = measure.frequency(held_edges)
    ends, values = window_frequencies(edges[edges <= release])
    outside = np.flatnonzero(np.abs(values / held - 1) > band)
    if outside.size == 0:
        raise measure.MeasureError("the first window is already settled: the run does not show the start")
    settled_at = ends[outside[-1]]
    if settled_at >= held_start:
        raise measure.MeasureError(f"still {values[outside[-1]] / held - 1:+.2%} off at {settled_at * 1e9:.0f} ns: "
                                   "the ring does not settle before the release")
    return held, settled_at


def moving_average(time, value, span_ns=WINDOW_NS):
    """Average over the span centred on each sample, from the trapezoidal integral."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    half = span_ns * 1e-9 / 2
    low = np.maximum(time - half, time[0])
    high = np.minimum(time + half, time[-1])
    return (np.interp(high, time, integral) - np.interp(low, time, integral)) / (high - low)


def bias_instant(time, current):
    """First time the averaged current reaches 90 % of its final value."""
    average = moving_average(time, current)
    final = final_mean(time, average)
    if not final > 0:
        raise measure.MeasureError("a bias probe carries no current at the end")
    return first_reaching(time, average, BIAS_SHARE * final)


def release_instant(time, bypass, vdd):
    """First falling crossing of the bypass through half the supply."""
    falls = measure.crossings(time, bypass, vdd / 2, rising=False)
    if falls.size == 0:
        raise measure.MeasureError("the bypass is never released")
    return float(falls[0])


def release_step(time, ring, release, held, final_ns=FINAL_NS):
    """Final frequency, over the end of the run, and its step from the held one as a fraction."""
    edges = measure.crossings(time, ring, 0.0, rising=True)
    final_start = time[-1] - final_ns * 1e-9
    if final_start <= release:
        raise measure.MeasureError(f"the run ends {(time[-1] - release) * 1e9:.0f} ns after the release, "
                                   f"less than the {final_ns:g} ns that give the final frequency")
    final_edges = edges[edges >= final_start]
    if final_edges.size < MIN_FINAL_EDGES:
        raise measure.MeasureError(f"{final_edges.size} rising edges in the last {final_ns:g} ns: "
                                   "the ring stops after the release")
    final = measure.frequency(final_edges)
    return final, final / held - 1


def read_operating_point(path):
    """Probe currents of one operating point written by wrdata, one row of pairs."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * len(PROBES):
        raise measure.MeasureError(f"{path}: expected one row of {len(PROBES)} pairs")
    try:
        values = [float(field) for field in rows[0][1::2]]
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number row: {' '.join(rows[0])[:60]}") from None
    if not all(np.isfinite(values)) or not all(value < 0 for value in values):
        raise measure.MeasureError(f"{path}: a probe carries no current")
    return dict(zip(PROBES, values))


def release_drift(held, released):
    """Largest relative change of a probe current from the held bias to the released one."""
    changes = {probe: released[probe] / held[probe] - 1 for probe in PROBES}
    worst = max(changes, key=lambda probe: abs(changes[probe]))
    return changes[worst], worst


def simulation_seconds(text):
    """CPU seconds that ngspice counted for parsing and the analysis."""
    seconds = 0.0
    for label in ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
                  "Total analysis time (seconds)"):
        found = re.findall(rf"(?m)^{re.escape(label)} = ([0-9.eE+-]+)", text)
        if not found:
            raise measure.MeasureError(f"the log has no line '{label}'")
        seconds += float(found[-1])
    return seconds


def figures(time, waves, held_point=None, released_point=None):
    if waves.shape[1] != len(COLUMNS):
        raise measure.MeasureError(f"{waves.shape[1]} signals, expected {len(COLUMNS)}")
    signal = dict(zip(COLUMNS, waves.T))
    supply_at = supply_instant(time, signal["vdda"])
    vdd = final_mean(time, signal["vdda"])
    release = release_instant(time, signal["bypass"], vdd)
    held, settled_at = settling(time, signal["ring"], release)
    final, step = release_step(time, signal["ring"], release, held)
    settle_ns = (settled_at - supply_at) * 1e9
    if settle_ns <= 0:
        raise measure.MeasureError("the ring settled before the supply reached 90 %")

    # the probes' sources deliver the current, so it is negative in ngspice's sign
    bias_acq_ns = (bias_instant(time, -signal["i_probe_acq"]) - supply_at) * 1e9
    bias_trk_ns = (bias_instant(time, -signal["i_probe_trk"]) - supply_at) * 1e9
    results = {
        "settle_ns": settle_ns,
        "bias_ns": max(bias_acq_ns, bias_trk_ns),
        "bias_acq_ns": bias_acq_ns,
        "bias_trk_ns": bias_trk_ns,
        "f_final_mhz": final / 1e6,
        "supply_90_ns": supply_at * 1e9,
        "release_ns": (release - supply_at) * 1e9,
        "release_step_pct": 100 * step,
    }

    # The margin is the least of BIAS_WAIT over the settling time and the band over the
    # step and the drift at the release. The filter's drift is far slower than the run,
    # so it is taken from the two operating points. A bias current's change bounds the
    # ring's, whose frequency rises more slowly than its tail current.
    margin = BIAS_WAIT_NS / settle_ns
    if step != 0:
        margin = min(margin, BAND / abs(step))
    if held_point is not None or released_point is not None:
        if held_point is None or released_point is None:
            raise measure.MeasureError("one of the two operating points is missing")
        drift, probe = release_drift(held_point, released_point)
        results["release_drift_pct"] = 100 * drift
        print(f"drift after the release: {100 * drift:+.3f} % on the {probe} probe", file=sys.stderr)
        if drift != 0:
            margin = min(margin, BAND / abs(drift))
    results["bias_wait_margin"] = margin
    return results


def main(folder):
    print(f"reading {WAVE_FILE}, {HELD_FILE}, {RELEASED_FILE} and {LOG_FILE} in {folder}", file=sys.stderr)
    time, waves = measure.read_wrdata(os.path.join(folder, WAVE_FILE), columns=len(COLUMNS))
    held = read_operating_point(os.path.join(folder, HELD_FILE))
    released = read_operating_point(os.path.join(folder, RELEASED_FILE))
    results = figures(time, waves, held, released)
    log = os.path.join(folder, LOG_FILE)
    if not os.path.isfile(log):
        raise measure.MeasureError(f"{log}: no such file")
    with open(log) as handle:
        results["cpu_s"] = simulation_seconds(handle.read())
    for name, value in results.items():
        measure.print_figure(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
