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
REFERENCE_CYCLES = 52
TYPICAL_CORNERS = ("typ",)
LOCK_WINDOW = 32
SETTLED_BOUND = 0.05
FIRST_ERROR_MIN = 0.2

CODE_BITS = (
    [f"acq_seg[{i}]" for i in range(6, -1, -1)]
    + [f"acq_bin[{i}]" for i in range(2, -1, -1)]
    + [f"trk[{i}]" for i in range(7, -1, -1)]
)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def acquisition_bits(code):
    segments = code >> 3
    return [1 if segments > i else 0 for i in range(6, -1, -1)] + [(code >> i) & 1 for i in range(2, -1, -1)]


def code_levels(acquisition, tracking):
    return acquisition_bits(acquisition) + [(tracking >> i) & 1 for i in range(7, -1, -1)]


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
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}")
    print(f"  {name}: {seconds:.1f} s CPU", flush=True)
    return output, seconds


# relaxed from 1e-3: 20 % less CPU for a 0.1 % frequency shift that every deck shares
SIMULATOR_OPTIONS = ".option reltol=2e-3"


def header_lines(env):
    return [SIMULATOR_OPTIONS,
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


def oscillator_deck(env, acquisition, tracking, stop):
    """DCO with its bias and tap buffers, codes held by kit buffers."""
    lines = ["* EBERING oscillator point"] + header_lines(env) + supplies()
    nodes = []
    for index, (bit, level) in enumerate(zip(CODE_BITS, code_levels(acquisition, tracking))):
        node = f"code{index}"
        lines.append(f"vcode{index} code{index}_in 0 {{{level}*vdd}}")
        lines.append(f"xdrive{index} {node} code{index}_in vddd 0 sg13g2_buf_1")
        nodes.append(node)
    lines += [
        "xbias vddd vbias_acq vbias_trk vdda 0 bias",
        "xdco " + " ".join(nodes) + " vbias_acq vbias_trk s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco",
    ]
    for stage in range(4):
        lines.append(f"xtap{stage} s{stage} sb{stage} tap{stage} tap{stage + 4} vdda 0 tap_buffer")
        lines.append(f"xtapload{stage} tap{stage} 0 cparasitic c=10f")
        lines.append(f"xtapload{stage + 4} tap{stage + 4} 0 cparasitic c=10f")
    lines += [
        ".control",
        f"tran 10p {stop:.4g} 0 40p",
        "wrdata oscillator.txt v(tap0)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillator_frequency(env, run, acquisition, tracking):
    stop = 30e-9
    run_ngspice(run, f"osc_a{acquisition}_t{tracking}", oscillator_deck(env, acquisition, tracking, stop))
    time_axis, value = measure.read_wrdata(os.path.join(run, "oscillator.txt"))
    vdd = float(env["SIGNOFF_VDD"])
    edges = measure.crossings(time_axis, value, vdd / 2)
    edges = edges[edges > stop / 2]
    return measure.frequency(edges)


def find_preset(env, run, target):
    """Binary search of the acquisition code at mid tracking, then the tracking gain."""
    low, high = 0, 63
    frequencies = {}
    while low < high:
        middle = (low + high + 1) // 2
        frequencies[middle] = oscillator_frequency(env, run, middle, 128)
        print(f"  acquisition {middle}: {frequencies[middle] / 1e6:.2f} MHz", flush=True)
        if frequencies[middle] <= target:
            low = middle
        else:
            high = middle - 1
    acquisition = low
    f_low = oscillator_frequency(env, run, acquisition, 64)
    f_high = oscillator_frequency(env, run, acquisition, 192)
    gain = (f_high - f_low) / 128
    if gain <= 0:
        raise BenchError("tracking gain not positive")
    f_mid = frequencies.get(acquisition) or oscillator_frequency(env, run, acquisition, 128)
    tracking = int(round(128 + (target - f_mid) / gain))
    print(f"  preset acquisition {acquisition}, tracking {tracking}, gain {gain / 1e3:.1f} kHz/LSB", flush=True)
    if not 16 <= tracking <= 239:
        raise BenchError(f"preset tracking code {tracking} too near a rail")
    return acquisition, tracking, gain, f_mid + (tracking - 128) * gain


def top_nodes():
    """Bracket-free top-level names for the analog top's buses (XSPICE vectors use brackets)."""
    codes = [f"seg{i}" for i in range(6, -1, -1)] + [f"bin{i}" for i in range(2, -1, -1)] + [f"trk{i}" for i in range(7, -1, -1)]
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


def calibration_deck(env, acquisition, tracking, probes, stop):
    """Whole analog top at fixed codes: frequency in place and the vernier step."""
    lines = ["* EBERING calibration point"] + header_lines(env) + [f".include {ROOT}/spice/ebering_analog.spice"] + supplies()
    lines += reference_source()
    lines.append("vreset rst_n 0 pwl(0 0 2n 0 2.1n {vdd})")
    driven = []
    for index, level in enumerate(code_levels(acquisition, tracking)):
        lines.append(f"vcode{index} code{index}_in 0 {{{level}*vdd}}")
        lines.append(f"xdrive{index} code{index} code{index}_in vddd 0 sg13g2_buf_1")
        driven.append(f"code{index}")
    lines.append(analog_instance(driven))
    lines += next_stage_loads()
    lines += [
        ".control",
        f"tran 10p {stop:.4g} 0 40p",
        # quote probe names, since brackets would read as vector indices
        "wrdata calibration.txt v(clk_out) " + " ".join(f'"{probe}"' for probe in probes),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(env, stop):
    codes, coarse, fine, count = top_nodes()
    lines = ["* EBERING closed loop"] + header_lines(env) + [f".include {ROOT}/spice/ebering_analog.spice"] + supplies()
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
        ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        "xload_lock q_lock 0 cparasitic c=2f",
    ]

    # code drivers: the logic's output buffers
    for node in codes:
        lines.append(f"xdrive_{node} a_{node} q_{node} vddd 0 sg13g2_buf_1")
    lines += [
        ".control",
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


def compile_logic(run, preset):
    with open(os.path.join(run, "loop_preset.svh"), "w") as handle:
        handle.write("// Generated by benches/loop.py for this run\n")
        for address, value, label in preset:
            handle.write(f"    write_register(4'd{address}, 16'h{value & 0xffff:04x});  // {label}\n")
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    command = ["iverilog", "-g2012", "-o", os.path.join(run, "loop.vvp"), "-I", run,
               "-s", "ebering_loop_harness"] + sources + [os.path.join(ROOT, "benches", "loop_harness.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


# vernier line nodes inside the analog top: adjacent slow-line taps (E edges come
# faster than the whole line's delay, so only one stage is timed at a time) and the
# fast line's ends
SLOW_PAIRS = [("xana.xtdc.sa[1]", "xana.xtdc.sa[2]"), ("xana.xtdc.sa[10]", "xana.xtdc.sa[11]"),
              ("xana.xtdc.sa[19]", "xana.xtdc.sa[20]")]
FAST_ENDS = ("xana.xtdc.fl[1]", "xana.xtdc.fl[20]")
FAST_STAGES = 19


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


def vernier_step(env, run, acquisition, tracking, vdd):
    stop = 30e-9
    probes = [node for pair in SLOW_PAIRS for node in pair] + list(FAST_ENDS)
    run_ngspice(run, "calibration", calibration_deck(env, acquisition, tracking, probes, stop))
    time_axis, waves = measure.read_wrdata(os.path.join(run, "calibration.txt"), columns=1 + len(probes))
    edges = measure.crossings(time_axis, waves[:, 0], vdd / 2)
    frequency = measure.frequency(edges[edges > stop / 2])
    slow = []
    for index in range(len(SLOW_PAIRS)):
        slow += edge_delays(time_axis, waves[:, 1 + 2 * index], waves[:, 2 + 2 * index], vdd, stop / 3)
    fast = edge_delays(time_axis, waves[:, -2], waves[:, -1], vdd, 0.0)
    step = float(np.median(slow)) - float(np.median(fast)) / FAST_STAGES
    if not 5e-12 < step < 100e-12:
        raise BenchError(f"vernier step {step * 1e12:.1f} ps is not plausible")
    return step, frequency


def read_logic_log(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: the logic wrote no log")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.strip().split(",")
            if len(fields) != 7:
                raise BenchError(f"{path}:{number}: expected 7 fields, got {line.strip()[:60]}")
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
    }


def lock_decision(log, offset, window=LOCK_WINDOW, bound=SETTLED_BOUND, first_min=FIRST_ERROR_MIN):
    """Lock as the plan defines it, from the logic's own log.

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


def main():
    started = time.time()
    env = environment()
    run = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    write_spiceinit(run)
    print(f"loop at {env['SIGNOFF_CORNER']}: {run}", flush=True)

    # Run the typical corner only: one transistor lock costs over an hour of CPU, which
    # CI can't give three corners until the TDC is leaner
    if env["SIGNOFF_CORNER"] not in TYPICAL_CORNERS:
        raise BenchError(f"corner {env['SIGNOFF_CORNER']} is not run yet: the transistor loop "
                         "runs at the typical corner only")

    # find preset codes on the oscillator alone
    target = FCW * FREF
    print("preset search", flush=True)
    acquisition, tracking, gain, alone = find_preset(env, run, target)

    # measure the vernier step and frequency in place; the TDC's load pulls the ring,
    # so search again for the target scaled by that pull when the tracking bank can't
    # absorb it
    print("calibration point", flush=True)
    step, in_place = vernier_step(env, run, acquisition, tracking, vdd)
    print(f"  in place {in_place / 1e6:.3f} MHz, alone {alone / 1e6:.3f} MHz, "
          f"vernier step {step * 1e12:.1f} ps", flush=True)
    if abs(target - in_place) / gain > 16:
        print("preset search for the loaded ring", flush=True)
        acquisition, tracking, gain, alone = find_preset(env, run, target * alone / in_place)
        step, in_place = vernier_step(env, run, acquisition, tracking, vdd)
        print(f"  in place {in_place / 1e6:.3f} MHz, vernier step {step * 1e12:.1f} ps", flush=True)
    tracking = int(round(tracking + (target - in_place) / gain))
    if not 16 <= tracking <= 239:
        raise BenchError(f"preset tracking code {tracking} too near a rail")
    print(f"  preset acquisition {acquisition}, tracking {tracking}", flush=True)

    # closed loop
    gain_register = int(round(FREF / gain * 64))
    norm_register = int(round(step * 8 * FCW * FREF * 65536))
    offset_register = int(round(PHASE_OFFSET * 65536)) & 0xFFFF
    # FCW_INT resets to 10 and FCW_FRAC to 0, so they are not written
    preset = [
        (7, (acquisition << 8) | tracking, "CODES"),
        (10, gain_register, "GAIN"),
        (12, norm_register, "NORM"),
        (14, offset_register, "PHASE_OFFSET"),
        (0, 0x9, "CTRL enable and restart"),
    ]
    compile_logic(run, preset)
    stop = REFERENCE_CYCLES / FREF
    print(f"closed loop, {stop * 1e9:.0f} ns", flush=True)
    output, seconds = run_ngspice(run, "loop", loop_deck(env, stop))

    log = read_logic_log(os.path.join(run, "loop_logic.csv"))
    decision = lock_decision(log, PHASE_OFFSET)
    time_axis, waves = measure.read_wrdata(os.path.join(run, "loop_wave.txt"), columns=3)
    restart_time = log["time_ns"][decision["restart_cycle"]] * 1e-9 - 10e-9
    analog = analog_check(time_axis, waves, vdd, FCW, restart_time)
    np.savetxt(os.path.join(run, "loop_analog.csv"),
               np.column_stack([analog["reference"], analog["error"]]), delimiter=",",
               header="reference_edge_s,error_cycles")

    for name in ("first_error_cycles", "settled_error_cycles"):
        measure.print_figure(name, decision[name])
    print(f"lock_cycle = {decision['lock_cycle']}")
    for name in ("analog_start_error_cycles", "analog_settled_pp_cycles", "analog_frequency_ppm"):
        measure.print_figure(name, analog[name])
    measure.print_figure("loop_cpu_minutes", seconds / 60)
    measure.print_figure("bench_minutes", (time.time() - started) / 60)
    print(f"locked = {decision['locked']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
