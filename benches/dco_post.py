#!/usr/bin/env python3
"""DCO bench figures"""

import argparse
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CODES = 64
TRACK_FULL = 255
TOP = (CODES - 1, TRACK_FULL)
TEMPERATURE_STEPS = (0, 15, 31, 55)
MISMATCH_STEPS = (0, 1, 3, 7, 15, 23, 31, 39, 47, 55)
TRACK_ACQ = 15
STEP_ACQ = 14
TRACK_STEPS = (1, 3, 7, 15) + tuple(range(31, TRACK_FULL, 32))
TRACK_FILE = "dco_trk_current.txt"
MIN_POINTS = 50
SETTLE_BAND = 1e-3
AFTER_EDGES = 3
CHOICE_TOLERANCE = 1e-3
TUNING_FILE = "tuning.csv"
WINDOW_TABLE = "dco_windows.csv"


NOISE_FILE = "dco_noise.txt"
# the deck's noise band around 1 MHz and the devices counted: the bias, the bank units
# and the fixed source, but not the ring's delay cells
NOISE_BAND_HZ = 0.02e6
NOISE_DEVICES = ("xbias.", "xdco.")
NOISE_EXCLUDED = ("xdco.xcell",)


def tail_noise(text, band=NOISE_BAND_HZ, devices=NOISE_DEVICES, excluded=NOISE_EXCLUDED):
    """Noise current at the tail, in A per root Hz, with its largest device and that
    device's share, from the output noise of each generator over the band.

    The output noise is the tail's voltage, and the whole output over the whole input
    noise gives the tail's impedance, which turns each generator into a current there.
    ngspice's input-referred figure of a single generator is not consistent with its
    output figure, so it is not used. A device's own total also heads the list of its
    generators, and for some models it is not their sum, so only names that no other name
    extends count. A model may list two generators under one name, so those add.
    """
    totals = {}
    for line in text.splitlines():
        if not line.startswith(("onoise_total", "inoise_total")):
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise measure.MeasureError(f"unreadable noise line '{line.strip()}'")
        try:
            level = float(value)
        except ValueError:
            raise measure.MeasureError(f"not a number in '{line.strip()}'") from None
        totals[name] = totals.get(name, 0.0) + level ** 2
    for name in ("onoise_total", "inoise_total"):
        if not totals.get(name, 0.0) > 0:
            raise measure.MeasureError(f"the noise summary has no {name}")
    impedance_squared = totals["onoise_total"] / totals["inoise_total"]

    generators = {name[len("onoise_total_"):]: total for name, total in totals.items()
                  if name.startswith("onoise_total_")}
    heads = {name[:index] for name in generators for index, letter in enumerate(name) if letter == "_"}
    power = {}
    for name, total in generators.items():
        device = name.split(".", 1)[-1]
        if name in heads or not device.startswith(devices) or device.startswith(excluded):
            continue
        key = device.rsplit(".", 1)[0]
        power[key] = power.get(key, 0.0) + total / impedance_squared / band
    if not power:
        raise measure.MeasureError(f"no noise generator of {', '.join(devices)} in the summary")
    largest = max(power, key=power.get)
    return float(np.sqrt(sum(power.values()))), largest, float(np.sqrt(power[largest]))


def window_file(acq, track):
    return f"dco_a{acq}_t{track}.txt"


def step_file(start, end):
    return f"dco_step_a{start}_a{end}.txt"


def track_file():
    return f"dco_track_a{TRACK_ACQ}.txt"


def track_codes():
    """Tracking codes whose windows the steps need: both codes of every step, and both ends."""
    return {0, TRACK_FULL} | {code + side for code in TRACK_STEPS for side in (0, 1)}


def carries(steps):
    """The segment carries among the steps: 7 to 8, 15 to 16 and so on."""
    return tuple(code for code in steps if code % 8 == 7)


def windows_for(steps):
    """Every (acquisition, tracking) window that the steps need, and codes full."""
    needed = {TOP}
    for code in steps:
        needed |= {(code, 0), (code + 1, 0), (code, TRACK_FULL)}
    return needed


def sweep_windows():
    return {(code, track) for code in range(CODES) for track in (0, TRACK_FULL)}


def rising_edges(time, ring):
    """Rising zero crossings of the ring's differential output s[0] - s_b[0]."""
    if ring.max() - ring.min() < 0.5:
        raise measure.MeasureError("the ring does not swing")
    return measure.crossings(time, ring, 0.0, rising=True)


def window(time, ring, tail):
    """Frequency, mean tail and time steps a period of one window.

    The first two rising edges end the ring's start and are dropped; the frequency
    comes from the first and last of the edges after them, as the deck measures it.
    """
    edges = rising_edges(time, ring)[2:]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size + 2} rising edges, need 4")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside]
    tail_mean = np.trapezoid(tail[inside], span) / (span[-1] - span[0])
    return frequency, tail_mean, 1.0 / (frequency * np.max(np.diff(span)))


def read_track_currents(folder):
    """Tail current above code 0 at every tracking code of the steps, in nA."""
    path = os.path.join(folder, TRACK_FILE)
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["code", "tail_na"]:
        raise measure.MeasureError(f"{path}: no header 'code tail_na'")
    currents = {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            code, current = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"{path}:{number}: not a code and a current: {' '.join(fields)[:60]}")
        if len(fields) != 2 or not np.isfinite(current) or code in currents:
            raise measure.MeasureError(f"{path}:{number}: bad row: {' '.join(fields)[:60]}")
        currents[code] = current
    expected = track_codes()
    if set(currents) != expected:
        raise measure.MeasureError(f"{path}: missing codes {sorted(expected - set(currents))}, "
                                   f"not expected {sorted(set(currents) - expected)}")
    return currents


def step_errors(levels):
    """Mean LSB (span over 255) and the error of every segment step and binary carry in LSB."""
    lsb = (levels[TRACK_FULL] - levels[0]) / TRACK_FULL
    if lsb <= 0:
        raise measure.MeasureError("the tracking span at the step code is not positive")
    return lsb, {code: (levels[code + 1] - levels[code]) / lsb - 1.0 for code in TRACK_STEPS}


def read_windows(folder, expected):
    """Measure every expected window; a missing, extra or coarse one fails."""
    found = set()
    for name in os.listdir(folder):
        match = re.fullmatch(r"dco_a(\d+)_t(\d+)\.txt", name)
        if match:
            found.add((int(match[1]), int(match[2])))
    if found - expected:
        raise measure.MeasureError(f"windows not expected in this run: {sorted(found - expected)}")
    results = {}
    for acq, track in sorted(expected):
        path = os.path.join(folder, window_file(acq, track))
        time, columns = measure.read_wrdata(path, columns=2)
        try:
            frequency, tail_mean, points = window(time, columns[:, 0], columns[:, 1])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
        if points < MIN_POINTS:
            raise measure.MeasureError(f"{path}: {points:.1f} time steps a period, need {MIN_POINTS}")
        results[acq, track] = frequency, tail_mean, points
    return results


def acquisition_step(frequencies, code):
    return frequencies[code + 1, 0] - frequencies[code, 0]


def ratios(frequencies, steps):
    """Tracking span over acquisition step at each code."""
    table = {}
    for code in steps:
        step = acquisition_step(frequencies, code)
        if step <= 0:
            raise measure.MeasureError(f"acquisition step from code {code} is not positive")
        table[code] = (frequencies[code, TRACK_FULL] - frequencies[code, 0]) / step
    return table


def stepped_carry(folder, frequencies, steps):
    """The carry that the deck stepped across, which must be the largest carry measured."""
    found = set()
    for name in os.listdir(folder):
        match = re.fullmatch(r"dco_step_a(\d+)_a(\d+)\.txt", name)
        if match:
            found.add((int(match[1]), int(match[2])))
    codes = {min(pair) for pair in found}
    if len(codes) != 1 or found != {(min(codes), min(codes) + 1), (min(codes) + 1, min(codes))}:
        raise measure.MeasureError(f"expected one acquisition step up and down, found {sorted(found)}")
    code = codes.pop()
    candidates = carries(steps)
    if code not in candidates:
        raise measure.MeasureError(f"the step from code {code} is not a carry of this run")
    largest = max(acquisition_step(frequencies, carry) for carry in candidates)
    if acquisition_step(frequencies, code) < (1 - CHOICE_TOLERANCE) * largest:
        raise measure.MeasureError(f"the carry from code {code} is not the largest measured")
    return code


def code_change(time, bit):
    """Instant where a buffered code bit crosses mid supply."""
    if bit.max() - bit.min() < 0.5:
        raise measure.MeasureError("the code bit does not switch")
    level = 0.5 * (bit.max() + bit.min())
    rising = measure.crossings(time, bit, level, rising=True)
    falling = measure.crossings(time, bit, level, rising=False)
    both = np.concatenate((rising, falling))
    if both.size != 1:
        raise measure.MeasureError(f"the code bit switches {both.size} times, expected once")
    return both[0]


def phase_offset(edges, first, frequency):
    """Offset of the line of slope frequency through edges numbered from first, in cycles."""
    numbers = first + np.arange(edges.size)
    return np.mean(numbers - frequency * edges)


def kick(edges, change, before, after):
    """Phase kick of a code change, in cycles, against the settled lines before and after.

    Positive when the ring ends up ahead of an ideal oscillator that switched from the
    settled frequency before to the settled frequency after at the change.
    """
    settled = np.flatnonzero(edges < change)[1:]
    if settled.size < 1:
        raise measure.MeasureError("no settled rising edge before the code change")
    late = np.arange(edges.size - AFTER_EDGES, edges.size)
    if late[0] <= settled[-1] + 2:
        raise measure.MeasureError("too few rising edges after the code change")
    line_before = phase_offset(edges[settled], settled[0], before) + before * change
    line_after = phase_offset(edges[late], late[0], after) + after * change
    return line_after - line_before


def settling(edges, change, settled):
    """Time from the change to the end of the first two-period span after which every
    span stays within the band around the settled frequency, and whether the ring settled
    within the run at all. Two periods, because single periods alternate."""
    ends = np.flatnonzero(edges > change)
    ends = ends[ends > 1]
    if ends.size < 2:
        raise measure.MeasureError("too few periods after the code change")
    frequencies = 2.0 / (edges[ends] - edges[ends - 2])
    outside = np.abs(frequencies / settled - 1.0) > SETTLE_BAND
    if outside[-1]:
        return edges[ends[-1]] - change, False
    first = np.flatnonzero(outside)[-1] + 1 if outside.any() else 0
    return edges[ends[first]] - change, True


def step_run(folder, start, end, frequencies):
    """Kick and settling time of one acquisition step."""
    path = os.path.join(folder, step_file(start, end))
    time, columns = measure.read_wrdata(path, columns=3)
    try:
        edges = rising_edges(time, columns[:, 0])
        change = code_change(time, columns[:, 2])
        before, after = frequencies[start, 0], frequencies[end, 0]
        return (kick(edges, change, before, after),) + settling(edges, change, after)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def track_run(folder, frequencies):
    """Kick of tracking 127 to 128; the step after is the bank's mean LSB at that code."""
    path = os.path.join(folder, track_file())
    time, columns = measure.read_wrdata(path, columns=3)
    try:
        edges = rising_edges(time, columns[:, 0])
        change = code_change(time, columns[:, 2])
        settled = edges[1:][edges[1:] < change]
        if settled.size < 3:
            raise measure.MeasureError("fewer than two settled periods before the code change")
        before = measure.frequency(settled)
        lsb = (frequencies[TRACK_ACQ, TRACK_FULL] - frequencies[TRACK_ACQ, 0]) / TRACK_FULL
        return kick(edges, change, before, before + lsb)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def write_windows(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["acq", "trk", "f_mhz", "tail_v", "points_per_period"])
        for (acq, track), (frequency, tail_mean, points) in sorted(results.items()):
            writer.writerow([acq, track, f"{frequency / 1e6:.4f}", f"{tail_mean:.5f}", f"{points:.1f}"])


def write_tuning(path, frequencies):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_trk0_mhz", "f_trk255_mhz"])
        for code in range(CODES):
            writer.writerow([code] + [f"{frequencies[code, track] / 1e6:.4f}" for track in (0, TRACK_FULL)])


def sweep_title(folder):
    """Corner named on the first line of the deck's header, if it is there."""
    header = os.path.join(folder, "header.sp")
    if not os.path.isfile(header):
        return None
    with open(header) as handle:
        match = re.fullmatch(r"\* (\w+) corner: (\w+), ([\d.]+) V, (-?[\d.]+) C\b.*", handle.readline().strip())
    return f"DCO tuning, {match[1]} ({match[2]}, {match[3]} V, {match[4]} C)" if match else None


def plot_tuning(path, frequencies, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(CODES)
    figure, axes = plt.subplots(figsize=(6, 4))
    for track in (0, TRACK_FULL):
        axes.plot(codes, [frequencies[code, track] / 1e6 for code in codes], ".-", label=f"tracking {track}")
    axes.set_xlabel("acquisition code")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True)
    axes.legend()
    if title:
        axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(folder, sweep=False):
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    steps = tuple(range(CODES - 1)) if sweep else MISMATCH_STEPS if mismatch else TEMPERATURE_STEPS
    expected = sweep_windows() if sweep else windows_for(steps)
    print(f"reading {len(expected)} windows in {folder}", file=sys.stderr)
    results = read_windows(folder, expected)
    frequencies = {key: value[0] for key, value in results.items()}
    write_windows(os.path.join(folder, WINDOW_TABLE), results)
    track = None if sweep else read_track_currents(folder)

    table = ratios(frequencies, steps)
    worst = min(table, key=table.get)
    measure.print_figure("f_min_mhz", frequencies[0, 0] / 1e6)
    measure.print_figure("f_max_mhz", frequencies[TOP] / 1e6)
    measure.print_figure("track_over_acq", table[worst])
    measure.print_figure("track_worst_code", worst)
    if sweep:
        write_tuning(os.path.join(folder, TUNING_FILE), frequencies)
        plot_tuning(os.path.join(folder, "tuning.png"), frequencies, sweep_title(folder))
        return

    lsb, errors = step_errors(track)
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"tracking steps at acquisition {STEP_ACQ}, mean LSB {lsb:.2f} nA: "
          + ", ".join(f"{code}: {errors[code]:+.3f}" for code in TRACK_STEPS) + " LSB", file=sys.stderr)
    measure.print_figure("track_step_error_lsb", abs(errors[worst]))
    measure.print_figure("track_step_worst_code", worst)
    measure.print_figure("track_lsb_na", lsb)

    code = stepped_carry(folder, frequencies, steps)
    print(f"reading the carry {code} to {code + 1} and back, and tracking 127 to 128", file=sys.stderr)
    up, settle_up, settled_up = step_run(folder, code, code + 1, frequencies)
    down, settle_down, settled_down = step_run(folder, code + 1, code, frequencies)
    track = track_run(folder, frequencies)
    print(f"kicks: carry up {1000 * up:+.2f}, down {1000 * down:+.2f}, tracking {1000 * track:+.2f} mUI",
          file=sys.stderr)
    if not (settled_up and settled_down):
        print(f"the carry did not settle within {SETTLE_BAND:.1%} by the end of its run, "
              "so settle_ns is the run's length after the change, a lower bound", file=sys.stderr)
    measure.print_figure("glitch_track_mui", 1000 * abs(track))
    measure.print_figure("glitch_acq_mui", 1000 * max(abs(up), abs(down)))
    measure.print_figure("glitch_acq_code", code)
    measure.print_figure("tail_v", results[TOP][1])
    measure.print_figure("settle_ns", 1e9 * max(settle_up, settle_down))

    path = os.path.join(folder, NOISE_FILE)
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    with open(path) as handle:
        noise, largest, largest_noise = tail_noise(handle.read())
    print(f"tail noise at 1 MHz: {noise * 1e12:.2f} pA per root Hz, largest from {largest} "
          f"({largest_noise * 1e12:.2f})", file=sys.stderr)
    measure.print_figure("tail_noise_pa", noise * 1e12)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--sweep", action="store_true", help="every code at both tracking ends")
    arguments = parser.parse_args()
    try:
        if not arguments.folder:
            raise measure.MeasureError("no run folder: give one or set SIGNOFF_DIR")
        main(arguments.folder, arguments.sweep)
    except measure.MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
