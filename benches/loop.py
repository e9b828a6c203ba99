#!/usr/bin/env python3
"""Closed loop on transistors"""

import math
import os
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.getcwd()
FREF = 50e6
FCW = 10
PHASE_OFFSET = 0.25
# the reset synchroniser and four register writes put the restart's first error
# about eight reference cycles after time zero
RESTART_CYCLE = 8
# the whole lock on transistors runs at these corners; elsewhere it would take over
# 15 minutes, so the two runs of the specification stand in
TYPICAL_CORNERS = ("typ",)
SHORT_CYCLES = 10
LOCK_WINDOW = 32
SETTLED_BOUND = 0.05
FIRST_ERROR_MIN = 0.2
# GAIN holds FREF over the tracking gain as Q11.5, over calibration's range
GAIN_RANGE = (40e3, 160e3)

CODE_BITS = (
    [f"acq_seg[{i}]" for i in range(6, -1, -1)]
    + [f"acq_bin[{i}]" for i in range(2, -1, -1)]
    + [f"trk_seg[{i}]" for i in range(6, -1, -1)]
    + [f"trk_bin[{i}]" for i in range(4, -1, -1)]
)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def gain_register(gain):
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise BenchError(f"tracking gain {gain / 1e3:.1f} kHz/LSB is outside GAIN's "
                         f"{GAIN_RANGE[0] / 1e3:.0f} to {GAIN_RANGE[1] / 1e3:.0f} kHz/LSB")
    return int(round(FREF / gain * 32))


def acquisition_bits(code):
    segments = code >> 3
    return [1 if segments > i else 0 for i in range(6, -1, -1)] + [(code >> i) & 1 for i in range(2, -1, -1)]


def code_levels(acquisition, tracking):
    segments = tracking >> 5
    return (acquisition_bits(acquisition) + [1 if segments > i else 0 for i in range(6, -1, -1)]
            + [(tracking >> i) & 1 for i in range(4, -1, -1)])


def write_spiceinit(run):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{os.path.join(pdk, name)}'")
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stdcell_netlist():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def run_ngspice(run, name, text):
    deck = os.path.join(run, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(run, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=open(log, "w"), stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode}; see {log}")
    check_log(name, output)
    print(f"  {name}: {seconds:.1f} s CPU", flush=True)
    return output, seconds


def check_log(name, output):
    """Refuse a run whose log reports an error, a fatal condition, a stopped transient or a
    singular matrix.

    KLU can find the first Newton matrix of the operating point singular (a node whose
    devices are all off at zero volts); ngspice then steps gmin and converges. Such a
    warning is accepted only before the operating point is printed, never after.
    """
    solved = False
    for line in output.splitlines():
        lowered = line.lower()
        if "initial transient solution" in lowered:
            solved = True
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered or "simulation(s) aborted" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}")
        if "singular matrix" in lowered and (solved or "initial transient solution" not in output.lower()):
            raise BenchError(f"ngspice {name}: {line.strip()}")


# reltol relaxed from 1e-3: 20 % less CPU for a 0.1 % frequency shift that every deck shares.
# At the slow and fast corners the whole top finds no operating point without a shunt
# on every node; 1 Tohm leaks about 1 pA, far below any bias current of the blocks.
SIMULATOR_OPTIONS = ".option reltol=2e-3 klu rshunt=1e12"

# The ten-cycle run at fast stopped on a time step too small 46 ns in (ff, -40 C) and
# runs through with reltol 1e-3; it is short, so it takes the tighter setting
SHORT_RUN_OPTIONS = SIMULATOR_OPTIONS.replace("reltol=2e-3", "reltol=1e-3")

# ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE A device, which doubled
# the time points of the co-simulated loop; xtrtol keeps every deck at the default
LOOP_TRTOL = 7

# With trtol 7 the ten-cycle run at fast still stopped on a time step too small 0.7 ns
# after a reference edge, where the vernier lines and the E-path latches swung 1.1 V in
# single 40 ps steps. A tighter truncation check puts points on those edges alone.
# trtol 5 cost 7 % more a simulated nanosecond but stopped another deck at 305.9 ns;
# trtol 3 costs 36 % more.
SHORT_RUN_TRTOL = 3

def transistor_numerics(corner):
    """Options and trtol of the transistor run at this corner, which its calibration point shares."""
    if corner in TYPICAL_CORNERS:
        return SIMULATOR_OPTIONS, LOOP_TRTOL
    return SHORT_RUN_OPTIONS, SHORT_RUN_TRTOL


# nodes that settle slowly after a start from the operating point: the bias lines
# and the ring's common tail, whose jump at start-up kicks vbias_acq through the
# bank sources' overlap capacitance
SLOW_NODES = ("vbias_acq", "vbias_trk", "xdco.tail", "xdco.vpre", "xdco.tail_f")


# the logic's output stage for every code bit, from the kit's library
CODE_DRIVER = "sg13g2_inv_1"


def header_lines(env, options=SIMULATOR_OPTIONS):
    return [options,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcell_netlist()}",
    ]


def supplies():
    return [
        "vsupply vdd 0 {vdd}",
        "rvdda vdd vdda 1",
        "rvddd vdd vddd 1",
    ]


# Released from its DC balance, the ring pulls the tail down while it starts, and vpre
# follows through its filter for tens of nanoseconds, so at slow a ring started that way
# ran 1.2 MHz fast 20 to 30 ns in. A deck that starts its slow nodes settled therefore
# starts the ring in a Johnson state (s high in the first half, s_b the complement).
RING_STATE = (1, 1, 0, 0)
OSCILLATOR_RING = ([f"s{stage}" for stage in range(4)], [f"sb{stage}" for stage in range(4)])
TOP_RING = ([f"xana.s[{stage}]" for stage in range(4)], [f"xana.s_b[{stage}]" for stage in range(4)])


def initial_conditions(start, vdd, prefix="", ring=OSCILLATOR_RING):
    """.ic line that starts the slow nodes from settled values and the ring in a Johnson state."""
    if not start:
        return []
    levels = [f"v({prefix}{node})={start[node]:.5f}" for node in SLOW_NODES]
    for true, complement, level in zip(*ring, RING_STATE):
        levels += [f"v({true})={level * vdd:g}", f"v({complement})={(1 - level) * vdd:g}"]
    return [".ic " + " ".join(levels)]


def oscillator_deck(env, acquisition, tracking, stop, start=None):
    """DCO with its bias and tap buffers, codes held by kit buffers."""
    lines = ["* EBERING oscillator point"] + header_lines(env) + supplies()
    nodes = []
    for index, (bit, level) in enumerate(zip(CODE_BITS, code_levels(acquisition, tracking))):
        node = f"code{index}"
        lines.append(f"vcode{index} code{index}_in 0 {{{1 - level}*vdd}}")
        lines.append(f"xdrive{index} {node} code{index}_in vddd 0 {CODE_DRIVER}")
        nodes.append(node)
    lines += [
        "xbias vddd vbias_acq vbias_trk vdda 0 bias",
        "xdco " + " ".join(nodes) + " vbias_acq vbias_trk s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco",
    ]
    for stage in range(4):
        lines.append(f"xtap{stage} s{stage} sb{stage} tap{stage} tap{stage + 4} vdda 0 tap_buffer")
        lines.append(f"xtapload{stage} tap{stage} 0 cparasitic c=10f")
        lines.append(f"xtapload{stage + 4} tap{stage + 4} 0 cparasitic c=10f")
    lines += initial_conditions(start, float(env["SIGNOFF_VDD"]))
    lines += [
        ".control",
        f"tran 10p {stop:.4g} 0 40p",
        "wrdata oscillator.txt v(tap0) " + " ".join(f"v({node})" for node in SLOW_NODES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_point(time_axis, waves, vdd, after):
    """Frequency of the first column and mean of the others, from `after` to the end."""
    edges = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    frequency = measure.frequency(edges[edges > after])
    keep = time_axis > after
    values = {node: float(np.mean(waves[keep, 1 + index])) for index, node in enumerate(SLOW_NODES)}
    return frequency, values


# a start from settled slow nodes is within 0.1 MHz after 20 ns; the first point of a
# search has nothing to start from, so it runs longer
POINT_NS = 40
FIRST_POINT_NS = 80

# At slow, vpre and the follower's filter node settle with a time constant near 25 ns,
# so a 40 ns point started from another code's values read 1.1 MHz high there. The
# preset codes get one longer run, read over its last POINT_NS.
SETTLE_NS = 120


def oscillator_point(env, run, acquisition, tracking, start, length_ns=None, name="osc"):
    if length_ns is None:
        length_ns = POINT_NS if start else FIRST_POINT_NS
    stop = length_ns * 1e-9
    run_ngspice(run, f"{name}_a{acquisition}_t{tracking}", oscillator_deck(env, acquisition, tracking, stop, start))
    time_axis, waves = measure.read_wrdata(os.path.join(run, "oscillator.txt"), columns=1 + len(SLOW_NODES))
    return settled_point(time_axis, waves, float(env["SIGNOFF_VDD"]), reading_start(length_ns))


def reading_start(length_ns):
    """Start of the settled reading: the second half of a short run, the last POINT_NS of a long one."""
    if not length_ns > 0:
        raise BenchError(f"run length {length_ns} ns is not positive")
    return (length_ns - min(length_ns / 2, POINT_NS)) * 1e-9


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
    if gain <= 0:
        raise BenchError("tracking gain not positive")
    tracking = int(round(128 + (target - frequencies[acquisition]) / gain))
    print(f"  preset acquisition {acquisition}, tracking {tracking}, gain {gain / 1e3:.1f} kHz/LSB", flush=True)
    if not 16 <= tracking <= 239:
        raise BenchError(f"preset tracking code {tracking} too near a rail")
    return acquisition, tracking, gain, start


def top_nodes():
    """Bracket-free top-level names for the analog top's buses (XSPICE vectors use brackets)."""
    codes = ([f"seg{i}" for i in range(6, -1, -1)] + [f"bin{i}" for i in range(2, -1, -1)]
             + [f"trk_seg{i}" for i in range(6, -1, -1)] + [f"trk_bin{i}" for i in range(4, -1, -1)])
    coarse = [f"coarse{i}" for i in range(4)]
    fine = [f"fine{i}" for i in range(20)]
    count = [f"count{i}" for i in range(6)]
    return codes, coarse, fine, count


def analog_instance(code_nodes):
    codes, coarse, fine, count = top_nodes()
    return ("xana ref_in vddd rst_n " + " ".join(code_nodes) + " clk_sys clk_out "
            + " ".join(coarse + fine + count) + " vdda vddd 0 ebering_analog")


def reference_source():
    # 50 MHz off-chip clock through 50 ohm with 200 ps edges
    return [
        "vreference reference 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)",
        "rreference reference ref_in 50",
    ]


def next_stage_loads():
    # logic input pins and the clock output's wire
    codes, coarse, fine, count = top_nodes()
    lines = [f"xload_{node} {node} 0 cparasitic c=2f" for node in coarse + fine + count + ["clk_sys"]]
    lines.append("xload_clk_out clk_out 0 cparasitic c=50f")
    return lines


def calibration_deck(env, acquisition, tracking, probes, stop, start, numerics=(SIMULATOR_OPTIONS, LOOP_TRTOL)):
    """Whole analog top at fixed codes: frequency in place and the vernier step."""
    options, trtol = numerics
    lines = (["* EBERING calibration point"] + header_lines(env, f"{options} trtol={trtol}")
             + [f".include {ROOT}/spice/ebering_analog.spice"] + supplies())
    lines += reference_source()
    lines.append("vreset rst_n 0 pwl(0 0 2n 0 2.1n {vdd})")
    driven = []
    for index, level in enumerate(code_levels(acquisition, tracking)):
        lines.append(f"vcode{index} code{index}_in 0 {{{1 - level}*vdd}}")
        lines.append(f"xdrive{index} code{index} code{index}_in vddd 0 {CODE_DRIVER}")
        driven.append(f"code{index}")
    lines.append(analog_instance(driven))
    lines += next_stage_loads()
    lines += initial_conditions(start, float(env["SIGNOFF_VDD"]), "xana.", TOP_RING)
    lines += [
        ".control",
        f"tran 10p {stop:.4g} 0 40p",
        # quote probe names, since brackets would read as vector indices
        "wrdata calibration.txt v(clk_out) " + " ".join(f"v(xana.{node})" for node in SLOW_NODES)
        + " " + " ".join(f'"{probe}"' for probe in probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(env, acquisition, tracking, stop, start, options=SIMULATOR_OPTIONS, trtol=LOOP_TRTOL):
    codes, coarse, fine, count = top_nodes()
    lines = ["* EBERING closed loop"] + header_lines(env, options) + [f".include {ROOT}/spice/ebering_analog.spice"] + supplies()
    lines += reference_source()
    lines.append("vreset reset_in 0 pwl(0 0 2n 0 2.1n {vdd})")
    lines.append("rreset reset_in rst_n 1k")
    lines.append(analog_instance([f"a_{node}" for node in codes]))
    lines += next_stage_loads()

    # logic co-simulated in Icarus; every bridge delay and edge is set
    inputs = ["clk_sys", "rst_n"] + list(reversed(count)) + list(reversed(coarse)) + list(reversed(fine))
    outputs = ["lock"] + codes
    lines += [
        "abridge_in [" + " ".join(inputs) + "] [" + " ".join("d_" + node for node in inputs) + "] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "alogic [" + " ".join("d_" + node for node in inputs) + "] [" + " ".join("d_" + node for node in outputs) + "] logic",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"loop.vvp\"] delay=150p",
        "abridge_out [" + " ".join("d_" + node for node in outputs) + "] [" + " ".join("q_" + node for node in outputs) + "] logic_out",
        # the bridge gives the complement of each output, which the code driver inverts
        ".model logic_out dac_bridge out_low={vdd} out_high=0 t_rise=60p t_fall=60p",
        "xload_lock q_lock 0 cparasitic c=2f",
    ]

    # code drivers: the logic's output buffers
    for node in codes:
        lines.append(f"xdrive_{node} a_{node} q_{node} vddd 0 {CODE_DRIVER}")
    vdd = float(env["SIGNOFF_VDD"])
    lines += initial_conditions(start, vdd, "xana.", TOP_RING)

    # The bridges hold every code at zero in the operating point, so the code lines
    # start at their power-up levels instead; a jump at time zero would kick the bias.
    levels = code_levels(acquisition, tracking)
    lines.append(".ic " + " ".join(f"v(a_{node})={level * vdd:g}" for node, level in zip(codes, levels)))
    lines += [
        ".control",
        f"set xtrtol={trtol}",
        "rusage totiter",
        f"tran 10p {stop:.4g} 0 40p",
        "rusage totiter",
        "rusage time",
        "wrdata loop_wave.txt v(clk_out) v(ref_in) v(q_lock)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_preset(run, preset):
    with open(os.path.join(run, "loop_preset.svh"), "w") as handle:
        handle.write("// Generated by benches/loop.py for this run\n")
        for address, value, label in preset:
            handle.write(f"    write_register(4'd{address}, 16'h{value & 0xffff:04x});  // {label}\n")


def compile_logic(run, acquisition, tracking, preset):
    """Compile the logic with its power-up codes at the preset and its register writes."""
    write_preset(run, preset)
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    command = ["iverilog", "-g2012", "-o", os.path.join(run, "loop.vvp"), "-I", run,
               "-s", "ebering_loop_harness",
               f"-Pebering_loop_harness.PRESET_ACQ={acquisition}",
               f"-Pebering_loop_harness.PRESET_TRK={tracking}"] + sources + [os.path.join(ROOT, "benches", "loop_harness.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


# vernier line nodes inside the analog top. Each line is a twisted true/complement
# pair, so sa[k] and sa[k+2] lie on the same inverter chain two steps apart, while
# sa[k+1] lies on the other one and would add the pair's skew. E edges come faster
# than the whole slow line's delay, so the slow line is timed two steps at a time.
SLOW_PAIRS = [("xana.xtdc.sa[1]", "xana.xtdc.sa[3]"), ("xana.xtdc.sa[9]", "xana.xtdc.sa[11]"),
              ("xana.xtdc.sa[17]", "xana.xtdc.sa[19]")]
SLOW_STAGES = 2
FAST_ENDS = ("xana.xtdc.fl[1]", "xana.xtdc.fl[19]")
FAST_STAGES = 18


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


def calibration_point(env, run, acquisition, tracking, start, numerics, name="calibration"):
    """Frequency, settled slow nodes and vernier step of the whole top at fixed codes."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = POINT_NS * 1e-9
    probes = [node for pair in SLOW_PAIRS for node in pair] + list(FAST_ENDS)
    run_ngspice(run, f"{name}_a{acquisition}_t{tracking}", calibration_deck(env, acquisition, tracking, probes, stop, start, numerics))
    time_axis, waves = measure.read_wrdata(os.path.join(run, "calibration.txt"), columns=1 + len(SLOW_NODES) + len(probes))
    frequency, settled = settled_point(time_axis, waves[:, :1 + len(SLOW_NODES)], vdd, stop / 2)
    lines = waves[:, 1 + len(SLOW_NODES):]
    slow = []
    for index in range(len(SLOW_PAIRS)):
        slow += edge_delays(time_axis, lines[:, 2 * index], lines[:, 2 * index + 1], vdd, stop / 3)
    fast = edge_delays(time_axis, lines[:, -2], lines[:, -1], vdd, 0.0)
    step = float(np.median(slow)) / SLOW_STAGES - float(np.median(fast)) / FAST_STAGES
    if not 5e-12 < step < 100e-12:
        raise BenchError(f"vernier step {step * 1e12:.1f} ps is not plausible")
    return frequency, settled, step


# time, phase error, tracking, integrator, acquisition, lock, reset released, counter sample
LOG_FIELDS = 8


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


def lock_decision(log, offset, window=LOCK_WINDOW, bound=SETTLED_BOUND, first_min=FIRST_ERROR_MIN):
    """Lock as the README's bench section defines it, from the logic's own log.

    The restart is the first cycle whose phase error equals the programmed offset; from there
    the first error must be at least first_min, the lock flag must rise and stay set to the end,
    and the last `window` errors must stay within `bound`.
    """
    phase = log["phase_error"]
    lock = log["lock"]
    candidates = np.nonzero(np.abs(phase - offset) < 2.0 / 65536)[0]
    if candidates.size == 0:
        raise BenchError("no restart: the phase error never equals the programmed offset")
    start = int(candidates[0])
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


# a correction of a few LSB is applied without a second point: the gain is known to a
# few percent, so it lands within a small fraction of an LSB
SMALL_CORRECTION = 8

# the slow nodes start settled, so the ring is on its preset frequency from here on
PRESET_SETTLED_NS = 30

# cycles from the restart to the end: the error falls under 1/16 cycle about seven
# cycles after the restart, the lock flag needs 32 more, and then must be seen held
CYCLES_AFTER_RESTART = 43


def compile_settle(run, acquisition, tracking, frequency, gain, step, cycles):
    """Compile the logic around the behavioural oscillator, TDC and counter."""
    write_preset(run, preset_registers(gain, step, PHASE_OFFSET))
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    command = ["iverilog", "-g2012", "-o", os.path.join(run, "settle.vvp"), "-I", run,
               "-s", "ebering_settle_harness",
               f"-Pebering_settle_harness.PRESET_ACQ={acquisition}",
               f"-Pebering_settle_harness.PRESET_TRK={tracking}",
               f"-Pebering_settle_harness.F_PRESET={frequency / 1e9:.9f}",
               f"-Pebering_settle_harness.TRK_GAIN={gain / 1e9:.6e}",
               f"-Pebering_settle_harness.FINE_STEP={step * 1e9:.6f}",
               f"-Pebering_settle_harness.CYCLES={cycles}"] + sources + [os.path.join(ROOT, "benches", "loop_settle.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


def run_settle(run):
    """Settling run: the logic closes the loop around the behavioural blocks."""
    result = subprocess.run(["vvp", "-n", "settle.vvp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError("settling run failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return read_logic_log(os.path.join(run, "settle_logic.csv"))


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


# the code reaches the DCO 1.5 cycles after the error that set it
FIRST_MOVE = 2


# the decoded phase must follow the waveform's within half a tap
AGREEMENT_BOUND = 1 / 16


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


def follow(process, log_path, every=4):
    """Print every few lines of the logic's log while the co-simulation runs."""
    shown = 0
    while process.poll() is None:
        time.sleep(20)
        if not os.path.isfile(log_path):
            continue
        with open(log_path) as handle:
            rows = [line.strip().split(",") for line in handle if line.count(",") == LOG_FIELDS - 1]
        for index in range(shown, len(rows)):
            if index % every == 0:
                row = rows[index]
                try:
                    error = f"{int(row[1]) / 65536:+.4f}"
                except ValueError:
                    error = row[1]
                print(f"  {row[0]} ns  phase error {error} cycle  tracking {row[2]}  lock {row[5]}", flush=True)
        shown = len(rows)


def run_loop(run, text):
    deck = os.path.join(run, "loop.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(run, "loop.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=output, stderr=subprocess.STDOUT)
        follow(process, os.path.join(run, "loop_logic.csv"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(log) as handle:
        output = handle.read()
    if process.returncode != 0:
        raise BenchError(f"ngspice loop exited {process.returncode}; see {log}")
    check_log("loop", output)
    print(f"  loop: {seconds:.1f} s CPU", flush=True)
    return seconds


def preset_registers(gain, step, offset):
    gain_value = gain_register(gain)
    norm_register = int(round(step * 8 * FCW * FREF * 65536))
    offset_register = int(round(offset * 65536)) & 0xFFFF
    # FCW_INT resets to 10, FCW_FRAC to 0 and CODES to the power-up codes, so they are not written
    return [
        (10, gain_value, "GAIN"),
        (12, norm_register, "NORM"),
        (14, offset_register, "PHASE_OFFSET"),
        (0, 0x9, "CTRL enable and restart"),
    ]


def settling_run(run, acquisition, tracking, frequency, gain, step):
    """The loop around behavioural blocks fitted at this corner, as far as the whole lock runs."""
    print("settling run, behavioural oscillator, TDC and counter", flush=True)
    compile_settle(run, acquisition, tracking, frequency, gain, step, RESTART_CYCLE + CYCLES_AFTER_RESTART)
    log = run_settle(run)
    decision = lock_decision(log, PHASE_OFFSET)
    print(f"  lock flag from cycle {decision['lock_cycle']} after the restart, last {LOCK_WINDOW} cycles "
          f"within {decision['settled_error_cycles']:.4f} cycle", flush=True)
    measure.print_figure("settle_settled_error_cycles", decision["settled_error_cycles"])
    print(f"settle_lock_cycle = {decision['lock_cycle']}")
    print(f"settle_locked = {decision['locked']}")
    return decision


def whole_lock(env, run, acquisition, tracking, start, gain, step, target):
    """Lock on transistors from a 0.25-cycle error, run until it has settled."""
    vdd = float(env["SIGNOFF_VDD"])
    compile_logic(run, acquisition, tracking, preset_registers(gain, step, PHASE_OFFSET))
    stop = (RESTART_CYCLE + CYCLES_AFTER_RESTART) / FREF
    print(f"closed loop on transistors, {stop * 1e9:.0f} ns", flush=True)
    seconds = run_loop(run, loop_deck(env, acquisition, tracking, stop, start))

    log = read_logic_log(os.path.join(run, "loop_logic.csv"))
    decision = lock_decision(log, PHASE_OFFSET)
    time_axis, waves = measure.read_wrdata(os.path.join(run, "loop_wave.txt"), columns=3)
    restart_time = log["time_ns"][decision["restart_cycle"]] * 1e-9 - 10e-9
    analog = analog_check(time_axis, waves, vdd, FCW, restart_time)
    np.savetxt(os.path.join(run, "loop_analog.csv"),
               np.column_stack([analog["reference"], analog["error"]]), delimiter=",",
               header="reference_edge_s,error_cycles")

    measure.print_figure("preset_error_mhz", (preset_frequency(time_axis, waves, vdd, restart_time) - target) / 1e6)
    for name in ("first_error_cycles", "settled_error_cycles"):
        measure.print_figure(name, decision[name])
    print(f"lock_cycle = {decision['lock_cycle']}")
    for name in ("analog_start_error_cycles", "analog_settled_pp_cycles", "analog_frequency_ppm"):
        measure.print_figure(name, analog[name])
    agreed = agreement_check(log, decision["restart_cycle"], analog["error"], analog["start"], SHORT_CYCLES)
    measure.print_figure("decode_gap_cycles", agreed["decode_gap_cycles"])
    measure.print_figure("loop_cpu_minutes", seconds / 60)
    measure.print_figure("loop_cpu_s_per_ns", seconds / (stop * 1e9))
    return decision["locked"]


def short_run(env, run, acquisition, tracking, start, gain, step, target):
    """Ten reference cycles on transistors from the preset codes and a 0.25-cycle error:
    the counter must count FCW and the first correction must have the right sign."""
    vdd = float(env["SIGNOFF_VDD"])
    compile_logic(run, acquisition, tracking, preset_registers(gain, step, PHASE_OFFSET))
    stop = (RESTART_CYCLE + SHORT_CYCLES + 1) / FREF
    print(f"{SHORT_CYCLES} cycles on transistors, {stop * 1e9:.0f} ns", flush=True)
    seconds = run_loop(run, loop_deck(env, acquisition, tracking, stop, start, SHORT_RUN_OPTIONS, SHORT_RUN_TRTOL))

    log = read_logic_log(os.path.join(run, "loop_logic.csv"))
    candidates = np.nonzero(np.abs(log["phase_error"] - PHASE_OFFSET) < 2.0 / 65536)[0]
    if candidates.size == 0:
        raise BenchError("no restart: the phase error never equals the programmed offset")
    restart = int(candidates[0])
    counted = count_check(log, restart, FCW, SHORT_CYCLES)
    corrected = correction_check(log, restart, tracking, SHORT_CYCLES)
    time_axis, waves = measure.read_wrdata(os.path.join(run, "loop_wave.txt"), columns=3)
    restart_time = log["time_ns"][restart] * 1e-9 - 10e-9
    analog = analog_check(time_axis, waves, vdd, FCW, restart_time, window=2)
    # on the waveform the error is counted the other way, so a correction of a positive
    # logic error shows as a negative move
    analog_ok = analog["analog_start_error_cycles"] * corrected["first_error_cycles"] < 0
    agreed = agreement_check(log, restart, analog["error"], analog["start"], SHORT_CYCLES)

    measure.print_figure("preset_error_mhz", (preset_frequency(time_axis, waves, vdd, restart_time) - target) / 1e6)
    measure.print_figure("first_error_cycles", corrected["first_error_cycles"])
    measure.print_figure("short_end_error_cycles", corrected["end_error_cycles"])
    measure.print_figure("short_tracking_move", corrected["tracking_move"])
    measure.print_figure("analog_start_error_cycles", analog["analog_start_error_cycles"])
    print(f"short_count_min = {counted['count_min']}")
    print(f"short_count_max = {counted['count_max']}")
    print(f"short_count_ok = {counted['count_ok']}")
    print(f"short_sign_ok = {int(corrected['sign_ok'] and analog_ok)}")
    measure.print_figure("short_decode_gap_cycles", agreed["decode_gap_cycles"])
    print(f"short_agree_ok = {agreed['agree_ok']}")
    measure.print_figure("loop_cpu_minutes", seconds / 60)
    measure.print_figure("loop_cpu_s_per_ns", seconds / (stop * 1e9))
    return int(counted["count_ok"] and corrected["sign_ok"] and analog_ok and agreed["agree_ok"])


def main():
    started = time.time()
    env = environment()
    run = env["SIGNOFF_DIR"]
    write_spiceinit(run)
    corner = env["SIGNOFF_CORNER"]
    print(f"loop at {corner}: {run}", flush=True)

    # Find preset codes on the oscillator alone
    target = FCW * FREF
    print("preset search", flush=True)
    acquisition, tracking, gain, start = find_preset(env, run, target)

    # Settle the oscillator at the preset codes; its values start every top deck
    print("settled oscillator at the preset codes", flush=True)
    tracking, start = settle_preset(env, run, acquisition, tracking, start, gain, target)

    # Measure frequency and vernier step in place, then move the tracking code by the
    # difference; the TDC's load pulls the ring, and a large move is measured again.
    # The point shares the numerics of the transistor run, which move the ring by up to
    # 0.1 % (0.35 MHz at fast with trtol 5 against trtol 7 and reltol 2e-3).
    print("calibration point", flush=True)
    for attempt in range(3):
        in_place, start, step = calibration_point(env, run, acquisition, tracking, start, transistor_numerics(corner))
        measured = tracking
        tracking, correction = corrected_tracking(tracking, in_place, target, gain)
        print(f"  tracking {measured}: in place {in_place / 1e6:.3f} MHz, vernier step {step * 1e12:.1f} ps, "
              f"correction {correction:+d}", flush=True)
        if abs(correction) <= SMALL_CORRECTION:
            break
    else:
        raise BenchError("the in-place tracking code did not stand after three calibration points")
    print(f"  preset acquisition {acquisition}, tracking {tracking}", flush=True)
    measure.print_figure("vernier_step_ps", step * 1e12)
    measure.print_figure("tracking_gain_khz", gain / 1e3)

    # Settle the loop around blocks fitted here, then run the transistors: the whole
    # lock at typical, ten cycles elsewhere
    preset = in_place + gain * correction
    settle = settling_run(run, acquisition, tracking, preset, gain, step)
    if corner in TYPICAL_CORNERS:
        transistors = whole_lock(env, run, acquisition, tracking, start, gain, step, target)
        locked = transistors
    else:
        transistors = short_run(env, run, acquisition, tracking, start, gain, step, target)
        locked = int(transistors and settle["locked"])
    measure.print_figure("bench_minutes", (time.time() - started) / 60)
    print(f"locked = {locked}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
