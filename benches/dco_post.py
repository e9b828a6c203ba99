#!/usr/bin/env python3
"""DCO tuning figures"""

import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TAP_FILE = "dco_tap0.txt"
WINDOW_FILE = "dco_window.txt"
TUNING_FILE = "tuning.csv"
CODES = 64
TRACK_ENDS = (0, 255)
MIN_EDGES = 3

# The bench sweeps the acquisition code up at tracking 0 and back down at tracking 255, so
# every code change but one moves a single acquisition step.
WINDOWS = [(code, TRACK_ENDS[0]) for code in range(CODES)] + \
    [(code, TRACK_ENDS[1]) for code in reversed(range(CODES))]


def window_spans(time, marker):
    """Start and end of each window, the longest run of samples where the marker holds its index."""
    spans = []
    for index in range(len(WINDOWS)):
        inside = np.abs(marker - index) < 0.25
        if not inside.any():
            raise measure.MeasureError(f"window {index} is missing from the marker")
        padded = np.concatenate(([False], inside, [False]))
        changes = np.flatnonzero(np.diff(padded.astype(int)))
        starts, ends = changes[0::2], changes[1::2] - 1
        longest = np.argmax(ends - starts)
        spans.append((time[starts[longest]], time[ends[longest]]))
    return spans


def window_frequencies(time, tap, marker_time, marker):
    """Frequency in every window from the rising crossings of taps[0] at mid swing."""
    level = 0.5 * (tap.max() + tap.min())
    if tap.max() - tap.min() < 0.1:
        raise measure.MeasureError("taps[0] does not swing")
    edges = measure.crossings(time, tap, level, rising=True)
    frequencies = {}
    for (code, track), (start, end) in zip(WINDOWS, window_spans(marker_time, marker)):
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < MIN_EDGES:
            raise measure.MeasureError(
                f"acquisition {code}, tracking {track}: {inside.size} rising edges, need {MIN_EDGES}")
        frequencies[code, track] = measure.frequency(inside)
    return frequencies


def figures(frequencies):
    """Lowest and highest frequency, and the worst tracking span in acquisition steps."""
    low, high = TRACK_ENDS
    ratios = []
    for code in range(CODES - 1):
        step = frequencies[code + 1, low] - frequencies[code, low]
        if step <= 0:
            raise measure.MeasureError(f"acquisition step from code {code} is not positive")
        ratios.append((frequencies[code, high] - frequencies[code, low]) / step)
    return frequencies[0, low], frequencies[CODES - 1, high], min(ratios)


def write_tuning(path, frequencies):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_trk0_mhz", "f_trk255_mhz"])
        for code in range(CODES):
            writer.writerow([code] + [f"{frequencies[code, track] / 1e6:.4f}" for track in TRACK_ENDS])


def main(folder="."):
    print(f"reading {TAP_FILE} and {WINDOW_FILE}", file=sys.stderr)
    time, tap = measure.read_wrdata(os.path.join(folder, TAP_FILE), columns=1)
    marker_time, marker = measure.read_wrdata(os.path.join(folder, WINDOW_FILE), columns=1)
    frequencies = window_frequencies(time, tap, marker_time, marker)
    f_min, f_max, track_over_acq = figures(frequencies)
    write_tuning(os.path.join(folder, TUNING_FILE), frequencies)
    measure.print_figure("f_min_mhz", f_min / 1e6)
    measure.print_figure("f_max_mhz", f_max / 1e6)
    measure.print_figure("track_over_acq", track_over_acq)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ".")
    except measure.MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        sys.exit(1)
