#!/usr/bin/env python3
"""TDC on the real ring"""

import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = os.getcwd()
STAGES = 20
BINS = STAGES - 1
TAPS = 8
MAX_SWEEP_STEP = 10e-12

# The ring's phase at successive reference edges wanders a few ps about the planned
# advance, so the sweep is refused only when it leaves a gap of two steps.
MAX_SWEEP_GAP = 2 * MAX_SWEEP_STEP

# Targets and passes over the DCO period. The decode row's sweep, two periods at both
# frequencies, is about 950 ns of simulation at 2.2 s of CPU a ns on a loaded machine
# (about 36 minutes), over the 25 minutes that a run may take, and one period at both
# took 21.6 minutes and timed out once. CI therefore sweeps one period at 600 MHz,
# which serves the step, span and DNL rows, and TDC_SWEEP=full runs the whole sweep by
# hand. Mismatch samples sweep the same period.
SWEEPS = {"short": ((600e6,), 1), "full": ((400e6, 600e6), 2), "sample": ((600e6,), 1)}

# Phase grid and the slowest advance that the sweep must still cover a period with.
# The ring in place runs up to 0.1 % off its oscillator run and drifts by as much.
SWEEP_STEP = 8e-12
ADVANCE_ERROR = 0.5e-12

SETTLE = 15e-9
REFERENCE_EDGE = 100e-12

# Reference high and low times. Every flop decides within the high time and
# precharges within the low time. Half a period at 600 MHz (0.4 ns high, 0.43 ns low)
# gave the same bins at typ and slow as a whole period (0.5 ns high, 1.17 ns low).
HIGH_TIME = 0.4e-9
MIN_LOW_TIME = 0.4e-9

# the last flop's clock lags the reference by up to 2.1 ns at ss (20 fast steps and
# the reference buffer), so each run goes on this long after its last edge
LINE_DELAY = 3e-9

# One stage of the ring starts from a Johnson state, since a ring solved at its DC
# balance may never leave it: an oscillator run of a mismatch sample at ss gave no
# crossing at all.
def ring_kick(env):
    return f".ic v(s0)=0 v(sb0)={float(env['SIGNOFF_VDD']):g}"

# a flop output read within this share of the supply from mid-rail counts as unresolved
UNRESOLVED_BAND = 0.25
# each flop is read this long before its next evaluating edge
READ_MARGIN = 20e-12

# the counter's clock and reference inputs, replaced by their gate and wire loads
COUNTER_CLOCK_LOAD = "3f"
COUNTER_REFERENCE_LOAD = "4f"


class BenchError(Exception):
    pass


# Deck of the ring, tap buffers, reference buffer and TDC at fixed codes

def probe_names():
    coarse = [f"coarse{index}" for index in range(4)]
    fine = [f"fine{index}" for index in range(STAGES)]
    clocks = [f"xtdc.fl[{stage}]" for stage in range(1, STAGES + 1)]
    return ["fref", "taps0", "xtdc.e", "xtdc.lf"] + coarse + fine + clocks


def reference_timing(frequency, periods):
    """Reference period, edge count and grid of a sweep over whole DCO periods.

    The period is the shortest whole or odd-half number of DCO periods that leaves the
    high and low times, plus a small advance. After a whole number of periods the phase
    moves by the grid step; after an odd number of half periods it alternates between
    two halves of the cycle, each advancing by the grid step every second edge.
    """
    period = 1.0 / frequency
    halves = 1
    while halves * period / 2 < HIGH_TIME + MIN_LOW_TIME:
        halves += 1
    odd = halves % 2 == 1
    advance = SWEEP_STEP / 2 if odd else SWEEP_STEP
    slowest = SWEEP_STEP - ADVANCE_ERROR * (2 if odd else 1)
    edges = int(math.ceil(periods * (period + 2 * SWEEP_STEP) / slowest))
    return halves * period / 2 + advance, edges


# Sweeps at typ and ff stopped on a time step too small at vdda, which the 1 ohm feed
# left with no capacitance of its own; a 70 um MIM square (about 7 pF) decouples each
# supply, as the chip's own decoupling would
DECAP_SIDE = "70u"

# At ff the sweep stopped on a time step too small at vdda 105 ns in with reltol 2e-3
# and 119 ns in with 1e-3 and the decoupling, as the loop's ten-cycle run did, so the
# fast corner takes the tighter setting and a 20 ps maximum step
TIGHT_CORNERS = ("fast",)

# A typical mismatch sample stopped the same way at 101 ns with trtol 7; the loop's
# ten-cycle runs needed trtol 3 for it, so every sweep takes that
SWEEP_TRTOL = 3


def sweep_deck(env, acquisition, tracking, start, reference_period, edges):
    stop = SETTLE + (edges + 1) * reference_period + LINE_DELAY
    options = loop.SHORT_RUN_OPTIONS if env["SIGNOFF_CORNER"] in TIGHT_CORNERS else loop.SIMULATOR_OPTIONS
    lines = ["* EBERING TDC sweep"] + loop.header_lines(env, f"{options} trtol={SWEEP_TRTOL}") + loop.supplies()

    # on-chip decoupling on both supplies
    lines += [f"xdecap_{supply} {supply} 0 cap_cmim w={DECAP_SIDE} l={DECAP_SIDE}" for supply in ("vdda", "vddd")]

    # reference from a 50 ohm source through the reference buffer
    lines += [
        f"vreference reference 0 pulse(0 {{vdd}} {SETTLE:.6g} {REFERENCE_EDGE:.3g} {REFERENCE_EDGE:.3g} "
        f"{HIGH_TIME - REFERENCE_EDGE:.6g} {reference_period:.9g})",
        "rreference reference ref_in 50",
        "xref ref_in fref clk_sys vddd 0 ref_buffer",
        "xload_clk_sys clk_sys 0 cparasitic c=2f",
        f"xload_counter_fref fref 0 cparasitic c={COUNTER_REFERENCE_LOAD}",
    ]

    # codes held by the logic's output stage
    nodes = []
    for index, level in enumerate(loop.code_levels(acquisition, tracking)):
        lines.append(f"vcode{index} code{index}_in 0 {{{1 - level}*vdd}}")
        lines.append(f"xdrive{index} code{index} code{index}_in vddd 0 {loop.CODE_DRIVER}")
        nodes.append(f"code{index}")

    # oscillator, tap buffers and the loads that the counter and clock output put on taps[0]
    lines += [
        "xbias vdda 0 vbias_acq vbias_trk vdda 0 bias",
        "xdco " + " ".join(nodes) + " vbias_acq vbias_trk s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco",
    ]
    for stage in range(4):
        lines.append(f"xtap{stage} s{stage} sb{stage} taps{stage} taps{stage + 4} vdda 0 tap_buffer")
    lines += [
        f"xload_counter_clock taps0 0 cparasitic c={COUNTER_CLOCK_LOAD}",
        "xout clk_out taps0 vddd 0 sg13g2_buf_4",
        "xload_clk_out clk_out 0 cparasitic c=50f",
    ]

    # device under test with the logic's input pins
    coarse = [f"coarse{index}" for index in range(4)]
    fine = [f"fine{index}" for index in range(STAGES)]
    lines.append("xtdc fref " + " ".join(f"taps{index}" for index in range(TAPS)) + " "
                 + " ".join(coarse + fine) + " vddd 0 tdc")
    lines += [f"xload_{node} {node} 0 cparasitic c=2f" for node in coarse + fine]
    lines += loop.initial_conditions(start, float(env["SIGNOFF_VDD"]))
    if not start:
        lines.append(ring_kick(env))
    lines += [
        ".control",
        "set wr_singlescale",
        "rusage totiter",
        f"tran 10p {stop:.6g} 0 {'20p' if env['SIGNOFF_CORNER'] in TIGHT_CORNERS else '40p'}",
        "rusage everything",
        "wrdata sweep.txt " + " ".join(f'"v({name})"' for name in probe_names()),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, columns):
    """Time and signal columns of a single-scale wrdata file."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    data = np.fromfile(path, sep=" ")
    width = columns + 1
    if data.size < 2 * width or data.size % width:
        raise BenchError(f"{path}: {data.size} numbers do not make rows of {width}")
    data = data.reshape(-1, width)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1:]


# Words read before each flop's next evaluating edge

def read_bits(time_axis, output, clock, vdd, count):
    """Level of one flop output just before each of its clock's next rising edges.

    Word n is the decision on clock edge n, read before edge n + 1, so `count` words
    need count + 1 clock edges.
    """
    edges = measure.crossings(time_axis, clock, vdd / 2, rising=True)
    if edges.size < count + 1:
        raise BenchError(f"{edges.size} clock edges at a flop, expected {count + 1}")
    return np.interp(edges[1:count + 1] - READ_MARGIN, time_axis, output)


def read_words(time_axis, waves, vdd, count):
    """Coarse and fine bits of the first `count` reference edges, with the unresolved count."""
    names = probe_names()
    column = {name: index for index, name in enumerate(names)}
    levels = []
    if count < 1:
        raise BenchError("no reference edge to read")
    for index in range(4):
        levels.append(read_bits(time_axis, waves[:, column[f"coarse{index}"]], waves[:, column["xtdc.lf"]], vdd, count))
    for index in range(STAGES):
        levels.append(read_bits(time_axis, waves[:, column[f"fine{index}"]],
                                waves[:, column[f"xtdc.fl[{index + 1}]"]], vdd, count))
    levels = np.column_stack(levels)
    unresolved = int(np.count_nonzero(np.abs(levels - vdd / 2) < UNRESOLVED_BAND * vdd))
    bits = (levels > vdd / 2).astype(int)
    return bits[:, :4], bits[:, 4:], unresolved


def word_value(bits):
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


# Phase on the waveform and sweep coverage

def waveform_phase(tap_edges, reference_edges):
    """Fraction of a DCO cycle from the last tap 0 rising crossing to each reference crossing."""
    return np.mod(measure.phase_at(tap_edges, reference_edges), 1.0)


def phase_cells(phase):
    """Share of the cycle nearer to each phase than to any other, so the shares sum to one."""
    phase = np.mod(np.asarray(phase, dtype=float), 1.0)
    if phase.size < 2:
        raise BenchError("need two or more phases")
    order = np.argsort(phase)
    ordered = phase[order]
    gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
    cells = np.empty(phase.size)
    cells[order] = (gaps + np.roll(gaps, 1)) / 2
    return cells


def largest_gap(phase):
    """Largest gap between neighbouring phases around the cycle, in cycles."""
    ordered = np.sort(np.mod(np.asarray(phase, dtype=float), 1.0))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


def sweep_gaps(phase, periods):
    """Largest phase gap of each of the sweep's passes over the cycle."""
    return [largest_gap(part) for part in np.array_split(np.asarray(phase), periods)]


# Code density of the fine word

def change_hits(fine):
    """Count of fine words that change between bit j-1 and bit j, for j = 1 to 19."""
    fine = np.asarray(fine, dtype=int)
    if fine.ndim != 2 or fine.shape[1] != STAGES:
        raise BenchError(f"fine words must have {STAGES} bits")
    return np.count_nonzero(fine[:, 1:] != fine[:, :-1], axis=0)


def density_figures(fine, phase, period):
    """Step, DNL and span by code density over phases that cover the DCO cycle.

    Every E transition crosses every bin once a cycle, so a bin's width is the phase
    share of the words that change in it, over eight transitions a cycle. Each word
    counts with its own share of the cycle, so overlapping passes weigh no more.
    """
    changes = np.asarray(fine, dtype=int)
    hits = change_hits(changes)
    weights = phase_cells(phase) * period / TAPS
    if changes.shape[0] != weights.size:
        raise BenchError("one phase is needed for each fine word")
    widths = (changes[:, 1:] != changes[:, :-1]).astype(float).T @ weights
    mean = float(np.mean(widths))
    if mean <= 0:
        raise BenchError("no fine word changed over the sweep")
    dnl = widths / mean - 1.0

    # stages that stop resolving see no change, so their bins add nothing to the span
    return {
        "step": mean,
        "dnl": dnl,
        "dnl_worst": float(np.max(np.abs(dnl))),
        "span": float(np.sum(widths)),
        "widths": widths,
        "hits": hits,
    }


# E intervals

def interval_widths(tap_edges, e_edges):
    """Mean width of the eight E intervals, counted from the first E crossing after a tap 0 rise."""
    widths = [[] for _ in range(TAPS)]
    for start, end in zip(tap_edges[:-1], tap_edges[1:]):
        inside = e_edges[(e_edges >= start) & (e_edges < end)]
        following = e_edges[e_edges >= end]
        if inside.size != TAPS or not following.size:
            if following.size:
                raise BenchError(f"{inside.size} E crossings in the DCO period from {start * 1e9:.3f} ns, expected {TAPS}")
            continue
        bounds = np.append(inside, following[0])
        for index, width in enumerate(np.diff(bounds)):
            widths[index].append(width)
    if not widths[0]:
        raise BenchError("no whole DCO period with its E crossings")
    return np.array([np.mean(values) for values in widths])


# Decode by the RTL decoder

def norm_register(step, frequency):
    value = int(round(step * TAPS * frequency * 65536))
    if not 0 < value < 0x10000:
        raise BenchError(f"NORM {value} does not fit 16 bits")
    return value


def compile_decoder(run):
    binary = os.path.join(run, "tdc_decode.vvp")
    sources = [os.path.join(ROOT, "rtl", "ebering_tdc_decode.sv"), os.path.join(ROOT, "benches", "tdc_decode_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "tdc_decode_tb"] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def decode(run, name, binary, coarse, fine, norm):
    """Decoded phase in cycles, bubble and saturation flags, from the RTL decoder in Icarus."""
    words = os.path.join(run, f"{name}_words.txt")
    decoded = os.path.join(run, f"{name}_decoded.txt")
    with open(words, "w") as handle:
        for coarse_bits, fine_bits in zip(coarse, fine):
            handle.write(f"{word_value(coarse_bits):01x} {word_value(fine_bits):05x} {norm:04x}\n")
    result = subprocess.run(["vvp", "-n", binary, f"+words={words}", f"+decoded={decoded}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "words decoded" not in result.stdout:
        raise BenchError("decoder run failed:\n" + result.stdout + result.stderr)
    return read_decoded(decoded, len(coarse))


def read_decoded(path, count):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 3 or not all(field.isdigit() for field in fields):
                raise BenchError(f"{path}:{number}: expected theta, bubble and saturated: {line.strip()[:60]}")
            rows.append([int(field) for field in fields])
    if len(rows) != count:
        raise BenchError(f"{path}: {len(rows)} decoded words, expected {count}")
    data = np.array(rows)
    return data[:, 0] / 65536.0, data[:, 1], data[:, 2]


def decode_error(decoded, phase, period, step):
    """Worst decode error in fine steps, after the constant offset that centres the errors.

    The offset is the mid-range of the wrapped errors, so the worst error reads the same
    on both sides; the loop's own offset is arbitrary.
    """
    decoded = np.asarray(decoded, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if decoded.shape != phase.shape or decoded.size < 2:
        raise BenchError("decoded and waveform phases must be equal, with two or more")
    raw = measure.wrap(decoded - phase)
    centre = np.angle(np.mean(np.exp(2j * np.pi * raw))) / (2 * np.pi)
    around = measure.wrap(raw - centre)
    offset = centre + (np.max(around) + np.min(around)) / 2
    error = measure.wrap(raw - offset)
    return float(np.max(np.abs(error)) * period / step), error, float(measure.wrap(offset))


def check_transient(name, output):
    """Refuse a transient that ngspice stopped early, which it reports without an error status."""
    for line in output.splitlines():
        lowered = line.lower()
        if "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}")


# One sweep at one frequency

def sweep(env, run, name, acquisition, tracking, start, frequency, periods):
    vdd = float(env["SIGNOFF_VDD"])
    reference_period, edges = reference_timing(frequency, periods)
    print(f"{name}: acquisition {acquisition}, tracking {tracking}, reference period {reference_period * 1e9:.4f} ns, "
          f"{edges} edges", flush=True)
    output, seconds = loop.run_ngspice(run, name, sweep_deck(env, acquisition, tracking, start, reference_period, edges))
    check_transient(name, output)
    time_axis, waves = read_sweep(os.path.join(run, "sweep.txt"), len(probe_names()))
    os.replace(os.path.join(run, "sweep.txt"), os.path.join(run, f"{name}.txt"))

    reference = measure.crossings(time_axis, waves[:, 0], vdd / 2, rising=True)
    taps = measure.crossings(time_axis, waves[:, 1], vdd / 2, rising=True)
    taps = taps[taps > SETTLE / 2]
    clocks = [column for column, probe in enumerate(probe_names()) if probe == "xtdc.lf" or probe.startswith("xtdc.fl[")]
    seen = min(measure.crossings(time_axis, waves[:, column], vdd / 2, rising=True).size for column in clocks)
    count = min(edges, reference.size, seen - 1)
    coarse, fine, unresolved = read_words(time_axis, waves, vdd, count)
    reference = reference[:count]
    if reference[0] <= taps[0]:
        raise BenchError(f"{name}: the first reference edge comes before the ring has settled")
    in_place = measure.frequency(taps)
    period = 1.0 / in_place
    phase = waveform_phase(taps, reference)
    gap = max(sweep_gaps(phase, periods)) * period
    if gap > MAX_SWEEP_GAP:
        raise BenchError(f"{name}: the sweep left a phase gap of {gap * 1e12:.1f} ps")

    density = density_figures(fine, phase, period)
    e_edges = np.sort(np.concatenate([measure.crossings(time_axis, waves[:, 2], vdd / 2, rising)
                                      for rising in (True, False)]))
    intervals = interval_widths(taps, e_edges)
    return {
        "frequency": in_place, "period": period, "phase": phase, "coarse": coarse, "fine": fine,
        "count": len(phase), "unresolved": unresolved, "density": density, "intervals": intervals,
        "seconds": seconds, "gap": gap, "reference_period": reference_period,
    }


# Codes near each target on the oscillator alone

# acquisition slope for the first guess, about 10 MHz a code at every corner
GUESS_SLOPE = 10e6
FIRST_CODE = {400e6: 8, 600e6: 28}


def next_guess(frequencies, target):
    """Next acquisition code to measure, or None once two adjacent codes bracket the target."""
    below, above = loop.bracket(frequencies, target)
    if below is not None and above is not None:
        if above - below == 1:
            return None
        share = (target - frequencies[below]) / (frequencies[above] - frequencies[below])
        return min(max(below + int(round(share * (above - below))), below + 1), above - 1)
    nearest = below if below is not None else above
    slope = GUESS_SLOPE
    if len(frequencies) > 1:
        codes = sorted(frequencies)
        slope = max((frequencies[codes[-1]] - frequencies[codes[0]]) / (codes[-1] - codes[0]), 1e6)
    move = int(round((target - frequencies[nearest]) / slope))
    move = max(move, 1) if below is not None else min(move, -1)
    code = min(max(nearest + move, 0), 63)
    if code in frequencies:
        raise BenchError(f"{target / 1e6:.0f} MHz lies outside the acquisition range")
    return code


def oscillator_point(env, run, acquisition, tracking, start):
    """The loop bench's oscillator point; a first point without settled values gets one ring stage kicked."""
    stop = (loop.POINT_NS if start else loop.FIRST_POINT_NS) * 1e-9
    deck = loop.oscillator_deck(env, acquisition, tracking, stop, start)
    if not start:
        deck = deck.replace("\n.control\n", f"\n{ring_kick(env)}\n.control\n", 1)
    loop.run_ngspice(run, f"osc_a{acquisition}_t{tracking}", deck)
    time_axis, waves = measure.read_wrdata(os.path.join(run, "oscillator.txt"), columns=1 + len(loop.SLOW_NODES))
    return loop.settled_point(time_axis, waves, float(env["SIGNOFF_VDD"]), stop / 2)


def find_codes(env, run, targets):
    """Acquisition code nearest each target at mid tracking, each point started from the nearest settled one."""
    frequencies, settled, chosen = {}, {}, {}
    for target in targets:
        code = FIRST_CODE.get(target, 16) if not frequencies else next_guess(frequencies, target)
        while code is not None:
            nearest = min(settled, key=lambda other: abs(other - code), default=None)
            frequencies[code], settled[code] = oscillator_point(env, run, code, 128, settled.get(nearest))
            print(f"  acquisition {code}: {frequencies[code] / 1e6:.2f} MHz", flush=True)
            code = next_guess(frequencies, target)
        best = min((code for code in loop.bracket(frequencies, target) if code is not None),
                   key=lambda code: abs(frequencies[code] - target))
        chosen[target] = (best, frequencies[best], settled[best])
    return chosen


def cpu_seconds():
    usage = loop.resource.getrusage(loop.resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.time()
    env = loop.environment()
    run = env["SIGNOFF_DIR"]
    loop.write_spiceinit(run)
    sample = os.environ.get("SIGNOFF_SEED", "")
    mode = "sample" if sample else os.environ.get("TDC_SWEEP", "short")
    if mode not in SWEEPS:
        raise BenchError(f"TDC_SWEEP={mode}: expected short or full")
    targets, periods = SWEEPS[mode]
    print(f"tdc at {env['SIGNOFF_CORNER']}{' sample ' + sample if sample else ''}, {mode} sweep: {run}", flush=True)

    print("oscillator search", flush=True)
    before = cpu_seconds()
    codes = find_codes(env, run, targets)
    cpu = {"search": cpu_seconds() - before}

    binary = compile_decoder(run)
    results = {}
    for target in targets:
        acquisition, _, start = codes[target]
        name = f"sweep_{int(round(target / 1e6))}"
        result = sweep(env, run, name, acquisition, 128, start, codes[target][1], periods)
        cpu[name] = result["seconds"]
        density = result["density"]
        print(f"  {name}: {result['frequency'] / 1e6:.2f} MHz in place, {result['count']} edges over {periods} "
              f"period(s), largest phase gap {result['gap'] * 1e12:.2f} ps, {result['unresolved']} unresolved bits",
              flush=True)
        print("  bins ps " + " ".join(f"{width * 1e12:.1f}" for width in density["widths"]), flush=True)
        norm = norm_register(density["step"], result["frequency"])
        decoded, bubble, saturated = decode(run, name, binary, result["coarse"], result["fine"], norm)
        worst, error, offset = decode_error(decoded, result["phase"], result["period"], density["step"])
        np.savetxt(os.path.join(run, f"{name}_error.csv"), np.column_stack([result["phase"], decoded, error]),
                   delimiter=",", header="waveform_cycles,decoded_cycles,error_cycles")
        result.update(decode_lsb=worst, bubbles=int(np.sum(bubble)), saturated=int(np.sum(saturated)), norm=norm)
        print(f"  {name}: NORM {norm}, offset {offset:+.4f} cycle, worst error {worst:.2f} LSB, "
              f"{result['bubbles']} bubbles, {result['saturated']} saturated", flush=True)
        results[target] = result

    # Figures, once for each frequency so that every value is judged
    for target, result in results.items():
        density = result["density"]
        label = int(round(target / 1e6))
        print(f"at {label} MHz", flush=True)
        measure.print_figure(f"f_dco_{label}_mhz", result["frequency"] / 1e6)
        measure.print_figure(f"reference_period_{label}_ns", result["reference_period"] * 1e9)
        measure.print_figure(f"phase_gap_{label}_ps", result["gap"] * 1e12)
        measure.print_figure(f"unresolved_bits_{label}", result["unresolved"])
        measure.print_figure("dnl_lsb", density["dnl_worst"])
        if sample:
            measure.print_figure(f"step_{label}_ps", density["step"] * 1e12)
            continue
        measure.print_figure("step_ps", density["step"] * 1e12)
        measure.print_figure("span_ps", density["span"] * 1e12)

        # the decode row asks for two periods; a shorter sweep names its figure apart
        measure.print_figure("decode_error_lsb" if mode == "full" else f"decode_{label}_one_period_lsb", result["decode_lsb"])
        measure.print_figure(f"bubbles_{label}", result["bubbles"])
        measure.print_figure(f"saturated_{label}", result["saturated"])
        prefix = "interval" if target == targets[-1] else f"interval_{label}"
        for index, width in enumerate(result["intervals"]):
            measure.print_figure(f"{prefix}_{index}_ps", width * 1e12)
    for name, seconds in cpu.items():
        measure.print_figure(f"cpu_{name}_s", seconds)
    measure.print_figure("cpu_minutes", sum(cpu.values()) / 60)
    measure.print_figure("bench_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, measure.MeasureError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
