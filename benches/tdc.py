#!/usr/bin/env python3
"""TDC on the real ring"""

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
TAPS = 8
LANES = 4
RISE, FALL = 0, 1

# Every deck of this bench times edges to a fraction of a picosecond, so the step is
# held to 4 ps everywhere: a 40 ps step scattered the vernier's edges by several ps.
# The crossings are interpolated linearly between points at most 4 ps apart on edges
# of about 40 ps. Halving the step to 2 ps moved the bins at typical and 600 MHz by
# at most 0.2 ps and the step by 0.03 ps. reltol stays at the ngspice default of 1e-3,
# which the loop bench relaxes to 2e-3 only for frequency.
MAX_STEP = 4e-12
OPTIONS = ".option reltol=1e-3 klu rshunt=1e12"

# The ring starts from settled bias voltages and a Johnson state, and its edges are
# steady after RING_WARM. The slow line is open from the start, and the reference edge
# comes once every E transition of a whole period has crossed the line with the flops
# still precharging (the line takes up to 2.9 ns at slow). The run ends once the last
# fast stage has risen and its flop decided: 2.4 ns after the reference at slow, and
# longer for a fast line that carries more than its flops' clocks.
RING_WARM = 2.5e-9
LINE_TIME = 3.0e-9
AFTER_REFERENCE = 3.5e-9

# The first run (600 MHz) sets the times of the next from its own line delays: the
# longest slow line plus a tenth, and the longest fast line plus 0.8 ns, since the
# reference reaches the TDC about 0.15 ns after its source and the last flop takes
# about 0.3 ns to decide at slow.
LINE_MARGIN = 1.1
DECIDE_TIME = 0.8e-9
REFERENCE_EDGE = 100e-12

# Each run is read from this many whole DCO periods; the decode sweeps them again in
# 1 ps steps of the reference phase.
PERIODS = 2
PHASE_STEP = 1e-12

# the counter's clock and reference inputs, replaced by their gate and wire loads
COUNTER_CLOCK_LOAD = "3f"
COUNTER_REFERENCE_LOAD = "4f"

# A 70 um MIM square (about 7 pF) decouples each supply behind its 1 ohm feed, as the
# chip's own decoupling would; without it runs stopped on a time step at vdda.
DECAP_SIDE = "70u"

# Targets and the codes tried first. A point within TARGET_TOLERANCE of its target is
# kept, since the bench needs only about 400 and 600 MHz.
TARGETS = (600e6, 400e6)
SAMPLE_TARGETS = (600e6,)
FIRST_CODE = {400e6: 8, 600e6: 20}
TARGET_TOLERANCE = 0.04
GUESS_SLOPE = 10e6
FIRST_POINT = 40e-9
NEXT_POINT = 24e-9


class BenchError(Exception):
    pass


# Crossings of a true and complement pair

def pair_crossings(time_axis, true, complement):
    """Times where true crosses its complement, with the polarity of true (RISE or FALL)."""
    true, complement = np.asarray(true, dtype=float), np.asarray(complement, dtype=float)
    if true.shape != complement.shape:
        raise BenchError("a pair needs two lines of equal length")
    difference = true - complement
    up = measure.crossings(time_axis, difference, 0.0, rising=True)
    down = measure.crossings(time_axis, difference, 0.0, rising=False)
    times = np.concatenate([up, down])
    polarity = np.concatenate([np.full(up.size, RISE), np.full(down.size, FALL)])
    order = np.argsort(times)
    return times[order], polarity[order]


def check_alternating(polarity, name):
    polarity = np.asarray(polarity)
    if polarity.size and np.any(polarity[1:] == polarity[:-1]):
        raise BenchError(f"{name}: two crossings of the same direction in a row")


def follow(times, polarity, node_times, node_polarity, limit):
    """Arrival at a later node of each edge: the first crossing of the same direction within `limit`."""
    arrivals = np.full(len(times), np.nan)
    for index, (instant, direction) in enumerate(zip(times, polarity)):
        later = node_times[(node_times > instant) & (node_polarity == direction)]
        if later.size and later[0] - instant < limit:
            arrivals[index] = later[0]
    return arrivals


# Stage delays

def line_delays(head_times, head_polarity, stage_crossings, deadline, limit):
    """Delay from the head to every slow stage of each E edge that crossed the whole line.

    Only edges that reach the last stage before `deadline` count, so every flop was
    still precharging while they passed. Returns their head times, directions and
    delays, shape (edges, STAGES).
    """
    times, polarity = np.asarray(head_times, dtype=float), np.asarray(head_polarity)
    arrivals = []
    current = times
    for node_times, node_polarity in stage_crossings:
        current = follow(current, polarity, np.asarray(node_times), np.asarray(node_polarity), limit)
        arrivals.append(current)
    arrivals = np.array(arrivals)
    if arrivals.shape != (STAGES, times.size):
        raise BenchError(f"{len(stage_crossings)} stages given, expected {STAGES}")
    whole = np.all(np.isfinite(arrivals), axis=0) & (arrivals[-1] < deadline)
    if not np.any(whole):
        raise BenchError("no E edge crossed the whole slow line before the reference")
    return times[whole], polarity[whole], (arrivals[:, whole] - times[whole]).T


def edge_delays(base_times, edge_times, delays, period, allow_missing=False):
    """Line delays of each transition of the base, from a measured edge a whole number of periods away.

    The E pattern repeats every period, and a line delay depends on the intervals
    before an edge (short pulses shrink at slow), so each transition takes the delays
    of its own edge in another period. With allow_missing a transition that no edge
    matches gets NaN delays instead of stopping the bench.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    chosen = []
    for instant in np.asarray(base_times, dtype=float):
        cycles = (edge_times - instant) / period
        near = np.nonzero(np.abs(cycles - np.round(cycles)) < 1 / (2 * TAPS))[0]
        if not near.size:
            if not allow_missing:
                raise BenchError(f"no measured edge matches the E transition {instant * 1e9:.3f} ns in another period")
            chosen.append(np.full(np.asarray(delays).shape[1], np.nan))
            continue
        chosen.append(np.mean(np.asarray(delays)[near], axis=0))
    return np.array(chosen)


def clock_delays(reference, clock_crossings):
    """Delay from the reference edge to the first rising crossing of each clock after it."""
    delays = []
    for crossings in clock_crossings:
        later = np.asarray(crossings)[np.asarray(crossings) > reference]
        if not later.size:
            raise BenchError("a fast stage never rose after the reference edge")
        delays.append(later[0] - reference)
    return np.array(delays)


# Flop transition point

def transition_point(offsets, caught):
    """Offset of the data crossing from the clock below which the flop takes the new value.

    Copies of the flop see the same edge at spread offsets. With mismatch a copy or two
    near the point may disagree, so the point is placed by count: as many copies caught
    the edge as lie below it.
    """
    offsets = np.asarray(offsets, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if offsets.size < 3 or offsets.shape != caught.shape:
        raise BenchError("need three or more copies, each with an offset and a decision")
    count = int(np.count_nonzero(caught))
    if count == 0 or count == offsets.size:
        raise BenchError(f"{count} of {offsets.size} copies caught the edge: the point lies outside the swept offsets")
    ordered = np.sort(offsets)
    return float((ordered[count - 1] + ordered[count]) / 2)


# Bins from the delays and thresholds

def bin_figures(fast, slow, threshold):
    """Step, span and DNL of the vernier over the E transitions of whole periods.

    A transition at the head is taken by the flop of stage j when it leads the
    reference by less than boundary j = fast j + threshold - slow j, so bin j is the
    gap between boundaries j and j+1. Every transition of a period crosses every bin
    once, so code density sees the mean of their widths. slow holds each
    transition's line delays and threshold its flop's transition point.
    """
    fast = np.asarray(fast, dtype=float)
    slow = np.atleast_2d(np.asarray(slow, dtype=float))
    threshold = np.asarray(threshold, dtype=float).reshape(-1)
    if fast.shape != (STAGES,) or slow.shape[1] != STAGES or threshold.shape != (slow.shape[0],):
        raise BenchError("fast delays (20), slow delays (transitions x 20) and a threshold a transition are needed")
    boundary = fast[None, :] + threshold[:, None] - slow
    edges = boundary[:, :-1] - boundary[:, 1:]
    widths = np.mean(edges, axis=0)
    step = float(np.mean(widths))
    figures = {"widths": widths, "step": step, "span": float(np.sum(widths))}

    # a vernier whose fast line is no faster than its slow one has a step but no bins
    if step > 0:
        figures.update(dnl=widths / step - 1.0, dnl_worst=float(np.max(np.abs(widths / step - 1.0))),
                       dnl_edge_worst=float(np.max(np.abs(edges / step - 1.0))))
    return figures


# Transitions as the samplers see them

def level_at(instants, arrivals, polarity):
    """Level after the last arrival before each instant; before the first, the level it leaves."""
    arrivals = np.asarray(arrivals, dtype=float)
    polarity = np.asarray(polarity)
    if np.any(np.diff(arrivals) <= 0):
        raise BenchError("transitions reach a sampler out of order: a pulse is lost in the line")
    after = (polarity == RISE).astype(int)
    index = np.searchsorted(arrivals, np.asarray(instants, dtype=float), side="left") - 1
    levels = np.where(index >= 0, after[np.maximum(index, 0)], 1 - after[0])
    return levels


def periodic(times, polarity, start, length, copies=3):
    """Transitions in [start, start + length) repeated over `copies` lengths either side."""
    times, polarity = np.asarray(times, dtype=float), np.asarray(polarity)
    keep = (times >= start) & (times < start + length)
    base, base_polarity = times[keep], polarity[keep]
    if base.size % 2:
        raise BenchError(f"{base.size} transitions in a whole number of periods, expected an even count")
    shifts = np.arange(-copies, copies + 1) * length
    repeated = (base[None, :] + shifts[:, None]).ravel()
    return repeated, np.tile(base_polarity, shifts.size)


def quiet_start(transitions, after, period):
    """Start of a window of whole periods, midway in the widest gap between transitions in the period after `after`.

    The ring's period is a mean, so a window that starts next to a transition may hold
    it at both ends.
    """
    times = np.sort(np.concatenate([np.asarray(values, dtype=float) for values in transitions]))
    times = times[(times >= after) & (times <= after + period)]
    if times.size < 2:
        raise BenchError("fewer than two transitions in the period after the ring settled")
    widest = int(np.argmax(np.diff(times)))
    return float((times[widest] + times[widest + 1]) / 2)


def fine_words(references, e_times, e_polarity, fast, slow, threshold):
    """Fine words for reference edges at `references`, bit j from stage j + 1; slow holds each transition's delays."""
    words = []
    for stage in range(STAGES):
        arrivals = e_times + slow[:, stage] - threshold
        words.append(level_at(np.asarray(references) + fast[stage], arrivals, e_polarity))
    return np.column_stack(words)


def coarse_words(references, lanes, clock, threshold):
    """Coarse words for reference edges at `references`; lanes hold each lane's arrivals at its sampler."""
    bits = []
    for times, polarity in lanes:
        arrivals = np.asarray(times) - threshold[np.asarray(polarity)]
        bits.append(level_at(np.asarray(references) + clock, arrivals, polarity))
    return np.column_stack(bits)


# E intervals and the coarse lead

def coarse_events(lanes, clock, threshold):
    """Reference times from which each coarse transition is seen, with the count it gives."""
    events = []
    for lane, (times, polarity) in enumerate(lanes):
        for instant, direction in zip(times, polarity):
            count = lane + 1 if direction == RISE else (lane + 1 + LANES) % TAPS
            events.append((instant - threshold[direction] - clock, count))
    events.sort()
    return np.array([event[0] for event in events]), np.array([event[1] for event in events])


def e_visible(e_times, fast, slow, threshold):
    """Reference times from which the first fine flop sees each E transition."""
    return e_times + slow[:, 0] - threshold - fast[0]


def interval_table(coarse_times, coarse_counts, e_times, e_levels, tap):
    """E intervals by the count that opens them, and the coarse lead over each E transition.

    E transition k is the first E transition after the coarse count becomes k. Its
    level must be the parity of k, else the coarse samplers are behind E. Returns the
    mean width of each interval, how far each coarse transition leads its E
    transition and its lag after the E transition before, in taps.
    """
    coarse_times, e_times = np.asarray(coarse_times, dtype=float), np.asarray(e_times, dtype=float)
    widths = [[] for _ in range(TAPS)]
    leads, lags = [], []
    for index in range(coarse_times.size - 1):
        instant, count = coarse_times[index], coarse_counts[index]
        after = np.nonzero(e_times > instant)[0]
        if not after.size or after[0] == 0 or after[0] + 1 >= e_times.size:
            continue
        first = after[0]
        if e_levels[first] != count % 2:
            raise BenchError(f"coarse count {count} is seen after E's transition: the coarse samplers are behind")
        if e_times[first] > coarse_times[index + 1]:
            raise BenchError(f"coarse count {count} is two transitions ahead of E")
        leads.append((e_times[first] - instant) / tap)
        lags.append((instant - e_times[first - 1]) / tap)
        widths[count].append(e_times[first + 1] - e_times[first])
    if any(not values for values in widths):
        raise BenchError("an E interval was never opened by its coarse count")
    return np.array([np.mean(values) for values in widths]), np.array(leads), np.array(lags)


# Decode by the RTL decoder

def table_registers(intervals, step):
    """TDC_TABLE widths (Q5.3 fine steps, interval 0 first) and the NORM that matches their sum."""
    widths = [int(round(width / step * 8)) for width in intervals]
    if len(widths) != TAPS or not all(0 < width < 256 for width in widths):
        raise BenchError(f"interval widths {widths} (1/8 step) do not fit TDC_TABLE")
    norm = int(round(2 ** 22 / sum(widths)))
    if not 0 < norm < 0x10000:
        raise BenchError(f"NORM {norm} does not fit 16 bits")
    return widths, norm


def word_value(bits):
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


def compile_decoder(run):
    binary = os.path.join(run, "tdc_decode.vvp")
    sources = [os.path.join(ROOT, "rtl", "ebering_tdc_decode.sv"), os.path.join(ROOT, "benches", "tdc_decode_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "tdc_decode_tb"] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def decode(run, name, binary, coarse, fine, widths, norm):
    """Decoded phase in cycles, bubble and saturation flags, from the RTL decoder in Icarus with its interval table."""
    words = os.path.join(run, f"{name}_words.txt")
    decoded = os.path.join(run, f"{name}_decoded.txt")
    with open(words, "w") as handle:
        for coarse_bits, fine_bits in zip(coarse, fine):
            handle.write(f"{word_value(coarse_bits):01x} {word_value(fine_bits):05x} {norm:04x}\n")
    table = "".join(f"{width:02x}" for width in reversed(widths))
    result = subprocess.run(["vvp", "-n", binary, f"+words={words}", f"+decoded={decoded}", f"+widths={table}"],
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


# Waveform files

def read_columns(path, columns):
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


def quoted(nodes):
    return " ".join(f'"v({node})"' for node in nodes)


def deck_header(env, title):
    return [f"* {title}"] + loop.header_lines(env, OPTIONS) + loop.supplies() + [
        f"xdecap_{supply} {supply} 0 cap_cmim w={DECAP_SIDE} l={DECAP_SIDE}" for supply in ("vdda", "vddd")]


def deck_end(stop, probes, output):
    return [
        ".control",
        "set wr_singlescale",
        "rusage totiter",
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
        "rusage everything",
        f"wrdata {output} {quoted(probes)}",
        "quit",
        ".endc",
        ".end",
    ]


# Ring, tap buffers, reference buffer and TDC at fixed codes

def ring_probes():
    tdc = "xtdc."
    nodes = ["taps0", "fref", tdc + "e", tdc + "eb", tdc + "lf"]
    nodes += [f"{tdc}{line}[{stage}]" for line in ("sa", "sb", "fl") for stage in range(1, STAGES + 1)]
    nodes += [f"{tdc}{line}[{lane}]" for line in ("la", "lb", "gla", "glb") for lane in range(LANES)]
    nodes += [f"coarse{index}" for index in range(LANES)] + [f"fine{index}" for index in range(STAGES)]
    return nodes


def ring_deck(env, acquisition, tracking, start, frequency, line_time=LINE_TIME, after=AFTER_REFERENCE):
    reference_at = RING_WARM + 1.05 / frequency + line_time
    stop = reference_at + after
    lines = deck_header(env, "EBERING TDC on the ring")

    # reference from a 50 ohm source through the reference buffer, one rising edge
    lines += [
        f"vreference reference 0 pulse(0 {{vdd}} {reference_at:.6g} {REFERENCE_EDGE:.3g} {REFERENCE_EDGE:.3g} "
        f"{stop:.6g} {2 * stop:.6g})",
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
    coarse = [f"coarse{index}" for index in range(LANES)]
    fine = [f"fine{index}" for index in range(STAGES)]
    lines.append("xtdc fref " + " ".join(f"taps{index}" for index in range(TAPS)) + " "
                 + " ".join(coarse + fine) + " vddd 0 tdc")
    lines += [f"xload_{node} {node} 0 cparasitic c=2f" for node in coarse + fine]
    lines += loop.initial_conditions(start, float(env["SIGNOFF_VDD"]))
    return "\n".join(lines + deck_end(stop, ring_probes(), "ring.txt")) + "\n"


# Copies of the sampling flop

# Half of the copies see the data pair rise and half see it fall, each copy at its own
# offset from a common clock edge. A first clock edge sets every copy to the value that
# it keeps when it misses the edge, so a copy that does not resolve reads as a miss, as
# a TDC flop would. Data and clock come from PWL sources through inverters of the line's
# size, loaded as a line node is, so their edges are the vernier's own. The point lies
# 40 to 60 ps after the clock edge at typical, because the tail only starts to conduct
# as the clock rises.
COPIES = 20
OFFSET_FIRST = 0.0
OFFSET_STEP = 5e-12
PRESET_EDGE = 0.2e-9
TEST_EDGE = 1.2e-9
CLOCK_HIGH = 0.5e-9
SOURCE_EDGE = 40e-12
READ_AFTER = 0.45e-9


def copy_offsets():
    return OFFSET_FIRST + OFFSET_STEP * np.arange(COPIES)


def pwl(points):
    return "pwl(" + " ".join(f"{instant:.6g} {level}" for instant, level in points) + ")"


def copies_probes():
    nodes = ["clk"]
    for direction in ("r", "f"):
        nodes += [f"d{direction}{index}" for index in range(COPIES)] + [f"db{direction}{index}" for index in range(COPIES)]
        nodes += [f"q{direction}{index}" for index in range(COPIES)]
    return nodes


def copies_deck(env):
    stop = TEST_EDGE + READ_AFTER + 0.1e-9
    lines = deck_header(env, "EBERING TDC flop copies")
    inverter = "xmn{name} {out} {inp} 0 0 sg13_lv_nmos w=0.56u l=0.13u m={m} as=0.1904p ad=0.1904p ps=1.8u pd=1.8u\n" \
               "xmp{name} {out} {inp} vddd vddd sg13_lv_pmos w=1u l=0.13u m={m} as=0.34p ad=0.34p ps=2.68u pd=2.68u"

    # clock: two inverters as a fast step, loaded as 2 x COPIES fast nodes
    clock = [(0, 0)]
    for edge in (PRESET_EDGE, TEST_EDGE):
        clock += [(edge, 0), (edge + SOURCE_EDGE, "{vdd}"), (edge + CLOCK_HIGH, "{vdd}"), (edge + CLOCK_HIGH + SOURCE_EDGE, 0)]
    lines.append(f"vclock clk_in 0 {pwl(clock)}")
    for name, out, inp in (("c1", "clkm", "clk_in"), ("c2", "clk", "clkm"), ("c3", "clkz", "clk")):
        lines.append(inverter.format(name=name, out=out, inp=inp, m=2 * COPIES))
    lines.append(f"xload_clk clk 0 cparasitic c={2 * COPIES}f")

    # data pairs, each crossing at its offset after the test edge
    for direction, start in (("r", 0), ("f", "{vdd}")):
        end = "{vdd}" if start == 0 else 0
        for index, offset in enumerate(copy_offsets()):
            instant = TEST_EDGE + offset
            true = [(0, start), (instant, start), (instant + SOURCE_EDGE, end)]
            complement = [(0, end), (instant, end), (instant + SOURCE_EDGE, start)]
            for line, points in (("d", true), ("db", complement)):
                node = f"{line}{direction}{index}"
                lines.append(f"v{node} {node}_in 0 {pwl(points)}")
                lines.append(inverter.format(name=f"{node}a", out=f"{node}_m", inp=f"{node}_in", m=1))
                lines.append(inverter.format(name=f"{node}b", out=node, inp=f"{node}_m", m=1))
                lines.append(inverter.format(name=f"{node}z", out=f"{node}_z", inp=node, m=1))
                lines.append(f"xload_{node} {node} 0 cparasitic c=1f")
            lines.append(f"xcopy{direction}{index} d{direction}{index} db{direction}{index} clk q{direction}{index} vddd 0 tdc_flop")
            lines.append(f"xload_q{direction}{index} q{direction}{index} 0 cparasitic c=2f")
    return "\n".join(lines + deck_end(stop, copies_probes(), "copies.txt")) + "\n"


def read_copies(time_axis, waves, vdd):
    """Transition point of the flop for a rising and a falling data pair."""
    column = {name: index for index, name in enumerate(copies_probes())}
    clock = measure.crossings(time_axis, waves[:, column["clk"]], vdd / 2, rising=True)
    if clock.size != 2:
        raise BenchError(f"{clock.size} clock edges in the copies run, expected 2")
    edge = clock[1]
    points = []
    for direction, label in ((RISE, "r"), (FALL, "f")):
        offsets, caught = [], []
        for index in range(COPIES):
            times, polarity = pair_crossings(time_axis, waves[:, column[f"d{label}{index}"]],
                                             waves[:, column[f"db{label}{index}"]])
            crossing = times[(polarity == direction) & (times > clock[0])]
            if crossing.size != 1:
                raise BenchError(f"copy {label}{index}: {crossing.size} data edges after the first clock edge, expected 1")
            offsets.append(crossing[0] - edge)
            high = np.interp(edge + READ_AFTER, time_axis, waves[:, column[f"q{label}{index}"]]) > vdd / 2
            caught.append(high == (direction == RISE))
        points.append(transition_point(offsets, caught))
    return np.array(points)


# Codes near each target on the oscillator alone

def next_guess(frequencies, target):
    """Next acquisition code to try, or None once a point is within tolerance or two adjacent codes bracket the target."""
    if any(abs(frequency - target) <= TARGET_TOLERANCE * target for frequency in frequencies.values()):
        return None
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


def ring_kick(env):
    return f".ic v(s0)=0 v(sb0)={float(env['SIGNOFF_VDD']):g}"


def oscillator_point(env, run, acquisition, tracking, start):
    """Frequency and settled bias of the oscillator; a first point without settled values gets one stage kicked."""
    stop = NEXT_POINT if start else FIRST_POINT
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
        code = FIRST_CODE[target] if FIRST_CODE[target] not in frequencies else next_guess(frequencies, target)
        while code is not None:
            nearest = min(settled, key=lambda other: abs(other - code), default=None)
            frequencies[code], settled[code] = oscillator_point(env, run, code, 128, settled.get(nearest))
            print(f"  acquisition {code}: {frequencies[code] / 1e6:.2f} MHz", flush=True)
            code = next_guess(frequencies, target)
        best = min(frequencies, key=lambda code: abs(frequencies[code] - target))
        chosen[target] = (best, frequencies[best], settled[best])
    return chosen


# One ring run and what it gives

def ring_run(env, run, name, acquisition, start, frequency, times):
    _, seconds = loop.run_ngspice(run, name, ring_deck(env, acquisition, 128, start, frequency, *times))
    path = os.path.join(run, f"{name}.txt")
    os.replace(os.path.join(run, "ring.txt"), path)
    ring = read_ring(path, float(env["SIGNOFF_VDD"]), name)
    ring["seconds"] = seconds
    return ring


def read_ring(path, vdd, name):
    """Delays, E and lane transitions, and the TDC's own word from one ring run."""
    probes = ring_probes()
    time_axis, waves = read_columns(path, len(probes))
    column = {probe: index for index, probe in enumerate(probes)}

    def wave(probe):
        return waves[:, column[probe]]

    def pair(true, complement):
        return pair_crossings(time_axis, wave(true), wave(complement))

    # DCO period from E, eight transitions a period, and the reference edge at the TDC
    e_times, e_polarity = pair("xtdc.e", "xtdc.eb")
    check_alternating(e_polarity, f"{name} E")
    settled = e_times[e_times > RING_WARM]
    if settled.size < 2 * TAPS + 1:
        raise BenchError(f"{name}: {settled.size} E transitions after the ring settled, expected {2 * TAPS + 1} or more")
    period = TAPS * (settled[-1] - settled[0]) / (settled.size - 1)
    taps = measure.crossings(time_axis, wave("taps0"), vdd / 2, rising=True)
    references = measure.crossings(time_axis, wave("fref"), vdd / 2, rising=True)
    if references.size != 1:
        raise BenchError(f"{name}: {references.size} reference edges at the TDC, expected 1")
    reference = references[0]

    # slow line from E at the XOR outputs
    stages = [pair(f"xtdc.sa[{stage}]", f"xtdc.sb[{stage}]") for stage in range(1, STAGES + 1)]
    fresh = e_times > RING_WARM
    # a stage never takes a fifth of a period, and an edge of the same direction comes
    # two E intervals later, so a lost pulse is not taken for a slow stage
    line = line_delays(e_times[fresh], e_polarity[fresh], stages, reference, limit=period / 5)

    # fast line and coarse clock from the reference edge
    clocks = [measure.crossings(time_axis, wave(f"xtdc.fl[{stage}]"), vdd / 2) for stage in range(1, STAGES + 1)]
    fast = clock_delays(reference, clocks)
    coarse_clock = clock_delays(reference, [measure.crossings(time_axis, wave("xtdc.lf"), vdd / 2)])[0]

    # lanes: each gate's delay while open, added to its XOR output's transitions
    lanes = []
    for lane in range(LANES):
        times, polarity = pair(f"xtdc.la[{lane}]", f"xtdc.lb[{lane}]")
        check_alternating(polarity, f"{name} lane {lane}")
        gated, gated_polarity = pair(f"xtdc.gla[{lane}]", f"xtdc.glb[{lane}]")
        open_edges = (times > RING_WARM) & (times < reference)
        arrivals = follow(times[open_edges], polarity[open_edges], gated, gated_polarity, period / 4)
        gate = []
        for direction in (RISE, FALL):
            chosen = np.isfinite(arrivals) & (polarity[open_edges] == direction)
            if not np.any(chosen):
                raise BenchError(f"{name}: lane {lane} passed no edge of each direction through its gate")
            gate.append(np.mean(arrivals[chosen] - times[open_edges][chosen]))
        lanes.append((times + np.array(gate)[polarity], polarity))

    # words the TDC itself took, read at the end of the run
    last = time_axis[-1]
    real_fine = [int(np.interp(last, time_axis, wave(f"fine{index}")) > vdd / 2) for index in range(STAGES)]
    real_coarse = [int(np.interp(last, time_axis, wave(f"coarse{index}")) > vdd / 2) for index in range(LANES)]
    return {
        "period": period, "taps": taps, "reference": reference, "line": line, "fast": fast,
        "coarse_clock": coarse_clock, "e": (e_times, e_polarity), "lanes": lanes,
        "real_fine": np.array(real_fine), "real_coarse": np.array(real_coarse), "stop": last,
    }


def analyse(ring, threshold):
    """Bins, words over two DCO periods, intervals and lead from one ring run and the thresholds."""
    period, fast = ring["period"], ring["fast"]

    # two whole periods of E and the lanes, which run on after the reference edge
    length = PERIODS * period
    start = quiet_start([ring["e"][0]] + [times for times, _ in ring["lanes"]], RING_WARM, period)
    if start + length > ring["stop"]:
        raise BenchError("the run holds fewer than two whole DCO periods after the ring settled")
    e_times, e_polarity = periodic(*ring["e"], start, length)
    order = np.argsort(e_times)
    e_times, e_polarity = e_times[order], e_polarity[order]
    lanes = []
    for times, polarity in ring["lanes"]:
        repeated, repeated_polarity = periodic(times, polarity, start, length)
        order = np.argsort(repeated)
        lanes.append((repeated[order], repeated_polarity[order]))

    # every transition with its own line delays and its flop's transition point
    edge_times, _, delays = ring["line"]
    slow = edge_delays(e_times, edge_times, delays, period, allow_missing=True)
    points = threshold[e_polarity]
    base = (e_times >= start) & (e_times < start + length)
    matched = base & np.isfinite(slow[:, 0])
    if not np.any(matched):
        raise BenchError("no E transition of the two periods matches an edge that crossed the slow line")
    bins = bin_figures(fast, slow[matched], points[matched])

    # a transition that never crossed the whole slow line leaves the words unknown, so
    # only the bins are given and the decode row gets no value
    unmatched = int(np.count_nonzero(base & ~np.isfinite(slow[:, 0])))
    if unmatched or not bins["step"] > 0:
        return {"bins": bins, "unmatched": unmatched}

    # the words that the real edge should have given, and how near the point a disagreeing bit lies
    model_fine = fine_words([ring["reference"]], e_times, e_polarity, fast, slow, points)[0]
    model_coarse = coarse_words([ring["reference"]], lanes, ring["coarse_clock"], threshold)[0]
    differ = int(np.sum(model_fine != ring["real_fine"]) + np.sum(model_coarse != ring["real_coarse"]))
    nearest = 0.0
    for stage in np.nonzero(model_fine != ring["real_fine"])[0]:
        margins = ring["reference"] + fast[stage] - (e_times + slow[:, stage] - points)
        nearest = max(nearest, float(np.min(np.abs(margins))))

    # reference swept over two periods, phase counted from a tap 0 edge
    references = start + length + np.arange(0.0, length, PHASE_STEP)
    fine = fine_words(references, e_times, e_polarity, fast, slow, points)
    coarse = coarse_words(references, lanes, ring["coarse_clock"], threshold)
    phase = np.mod((references - ring["taps"][0]) / period, 1.0)

    # intervals by the count that opens them
    coarse_times, counts = coarse_events(lanes, ring["coarse_clock"], threshold)
    visible = e_visible(e_times, fast, slow, points)
    order = np.argsort(visible)
    levels = (e_polarity[order] == RISE).astype(int)
    intervals, leads, lags = interval_table(coarse_times, counts, visible[order], levels, period / TAPS)
    return {"bins": bins, "fine": fine, "coarse": coarse, "phase": phase, "intervals": intervals,
            "leads": leads, "lags": lags, "model_bits_differ": differ, "model_disagree": nearest, "unmatched": 0}


def cpu_seconds():
    usage = loop.resource.getrusage(loop.resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.time()
    env = loop.environment()
    run = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    loop.write_spiceinit(run)
    sample = os.environ.get("SIGNOFF_SEED", "")
    targets = SAMPLE_TARGETS if sample else TARGETS
    print(f"tdc at {env['SIGNOFF_CORNER']}{' sample ' + sample if sample else ''}: {run}", flush=True)
    cpu = {}

    print("flop copies", flush=True)
    _, cpu["copies"] = loop.run_ngspice(run, "copies", copies_deck(env))
    threshold = read_copies(*read_columns(os.path.join(run, "copies.txt"), len(copies_probes())), vdd)
    print(f"  transition point {threshold[RISE] * 1e12:+.2f} ps rising, {threshold[FALL] * 1e12:+.2f} ps falling", flush=True)

    print("oscillator search", flush=True)
    before = cpu_seconds()
    codes = find_codes(env, run, targets)
    cpu["search"] = cpu_seconds() - before

    binary = compile_decoder(run)
    results = {}
    times = (LINE_TIME, AFTER_REFERENCE)
    for target in targets:
        acquisition, frequency, start = codes[target]
        label = int(round(target / 1e6))
        name = f"ring_{label}"
        print(f"{name}: acquisition {acquisition}, {frequency / 1e6:.2f} MHz", flush=True)
        ring = ring_run(env, run, name, acquisition, start, frequency, times)
        cpu[name] = ring["seconds"]
        times = (LINE_MARGIN * float(np.max(ring["line"][2][:, -1])), float(ring["fast"][-1]) + DECIDE_TIME)
        result = analyse(ring, threshold)
        bins = result["bins"]
        print("  bins ps " + " ".join(f"{width * 1e12:.1f}" for width in bins["widths"]), flush=True)
        if result.get("unmatched"):
            print(f"  {result['unmatched']} E transitions never crossed the whole slow line before the "
                  "reference, so nothing is decoded", flush=True)
            result.update(ring=ring)
            results[target] = result
            continue
        if not bins["step"] > 0:
            print(f"  mean bin {bins['step'] * 1e12:.2f} ps: the fast line is not faster than the slow one, "
                  "so nothing is decoded", flush=True)
            result.update(ring=ring)
            results[target] = result
            continue
        print(f"  model and TDC words differ in {result['model_bits_differ']} bits at the real edge, "
              f"each within {result['model_disagree'] * 1e12:.1f} ps of its transition point", flush=True)
        widths, norm = table_registers(result["intervals"], bins["step"])
        decoded, bubble, saturated = decode(run, name, binary, result["coarse"], result["fine"], widths, norm)
        worst, error, offset = decode_error(decoded, result["phase"], ring["period"], bins["step"])
        np.savetxt(os.path.join(run, f"{name}_error.csv"), np.column_stack([result["phase"], decoded, error]),
                   delimiter=",", header="waveform_cycles,decoded_cycles,error_cycles")
        result.update(ring=ring, decode_lsb=worst, bubbles=int(np.sum(bubble)), saturated=int(np.sum(saturated)), norm=norm)
        print(f"  table {' '.join(str(width) for width in widths)} (1/8 step), NORM {norm}, offset {offset:+.4f} cycle, worst error {worst:.2f} LSB, "
              f"{result['bubbles']} bubbles, {result['saturated']} saturated", flush=True)
        results[target] = result

    # Figures, once for each frequency so that every value is judged
    for target, result in results.items():
        ring, bins = result["ring"], result["bins"]
        label = int(round(target / 1e6))
        print(f"at {label} MHz", flush=True)
        measure.print_figure(f"f_dco_{label}_mhz", 1e-6 / ring["period"])
        if result.get("unmatched"):
            measure.print_figure(f"unmatched_{label}", result["unmatched"])
        if result.get("unmatched") or not bins["step"] > 0:
            measure.print_figure(f"step_{label}_ps" if sample else "step_ps", bins["step"] * 1e12)
            measure.print_figure(f"span_{label}_ps" if sample else "span_ps", bins["span"] * 1e12)
            continue
        measure.print_figure("dnl_lsb", bins["dnl_worst"])
        measure.print_figure(f"dnl_edge_{label}_lsb", bins["dnl_edge_worst"])
        measure.print_figure(f"model_bits_differ_{label}", result["model_bits_differ"])
        measure.print_figure(f"model_disagree_{label}_ps", result["model_disagree"] * 1e12)
        measure.print_figure(f"coarse_lead_min_{label}_tap", float(np.min(result["leads"])))
        measure.print_figure(f"coarse_lag_min_{label}_tap", float(np.min(result["lags"])))
        if sample:
            measure.print_figure(f"step_{label}_ps", bins["step"] * 1e12)
            continue
        measure.print_figure("step_ps", bins["step"] * 1e12)
        measure.print_figure("span_ps", bins["span"] * 1e12)
        measure.print_figure("decode_error_lsb", result["decode_lsb"])
        measure.print_figure(f"bubbles_{label}", result["bubbles"])
        measure.print_figure(f"saturated_{label}", result["saturated"])
        prefix = "interval" if label == 600 else f"interval_{label}"
        for index, width in enumerate(result["intervals"]):
            measure.print_figure(f"{prefix}_{index}_ps", width * 1e12)
    measure.print_figure("threshold_rise_ps", threshold[RISE] * 1e12)
    measure.print_figure("threshold_fall_ps", threshold[FALL] * 1e12)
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
