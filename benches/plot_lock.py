#!/usr/bin/env python3
"""Lock transient plot"""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import loop_judge  # noqa: E402


def find_run(path):
    """Accept a run folder or a folder above it that holds exactly one loop run."""
    if os.path.isfile(os.path.join(path, "loop_logic.csv")):
        return path
    found = glob.glob(os.path.join(path, "**", "loop_logic.csv"), recursive=True)
    if len(found) != 1:
        raise SystemExit(f"{path}: expected one loop run, found {len(found)}")
    return os.path.dirname(found[0])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    run = find_run(sys.argv[1])
    log = loop_judge.read_logic_log(os.path.join(run, "loop_logic.csv"))
    analog = np.loadtxt(os.path.join(run, "loop_analog.csv"), delimiter=",", ndmin=2)
    start = loop_judge.restart_cycle(log, loop.PHASE_OFFSET)
    flag = np.nonzero(log["lock"][start:] > 0.5)[0]
    after = start + int(flag[0]) if flag.size else log["lock"].size - 1
    offset = np.nanmean(analog[after:, 1] - log["phase_error"][after:])

    # phase error, logic and waveform
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    time_us = log["time_ns"] / 1e3
    upper.step(time_us[start:], log["phase_error"][start:], where="post", label="logic (TDC)")
    upper.plot(analog[start:, 0] / 1e3, analog[start:, 1] - offset, ".", markersize=3,
               label="waveform, offset to the logic's after the lock flag")
    upper.axhline(1 / 16, color="grey", linewidth=0.5)
    upper.axhline(-1 / 16, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (cycles)")
    upper.legend(fontsize=7)

    # codes
    middle.step(time_us, log["tracking"], where="post", label="tracking")
    middle.set_ylabel("tracking code")
    twin = middle.twinx()
    twin.step(time_us, log["acquisition"], where="post", color="tab:orange")
    twin.set_ylabel("acquisition code", color="tab:orange")

    # lock flag
    lower.step(time_us, log["lock"], where="post")
    lower.set_ylabel("lock")
    lower.set_xlabel("time (us)")
    figure.suptitle("EBERING lock from a 0.25-cycle phase error, typical corner, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
