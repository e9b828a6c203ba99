"""Loop bench decks"""

import os
import resource
import subprocess

ROOT = os.getcwd()
FREF = 50e6
FCW = 10


class BenchError(Exception):
    pass


# Port names
# Every line that names a port of the bias, the DCO or the analog top is in this
# section, so that a port change is made here alone.

CODE_BITS = (
    [f"acq_seg[{i}]" for i in range(6, -1, -1)]
    + [f"acq_bin[{i}]" for i in range(2, -1, -1)]
    + [f"trk_seg[{i}]" for i in range(6, -1, -1)]
    + [f"trk_bin[{i}]" for i in range(4, -1, -1)]
)

# the logic's output stage for every code bit, from the kit's library
CODE_DRIVER = "sg13g2_inv_1"


def acquisition_bits(code):
    segments = code >> 3
    return [1 if segments > i else 0 for i in range(6, -1, -1)] + [(code >> i) & 1 for i in range(2, -1, -1)]


def code_levels(acquisition, tracking):
    segments = tracking >> 5
    return (acquisition_bits(acquisition) + [1 if segments > i else 0 for i in range(6, -1, -1)]
            + [(tracking >> i) & 1 for i in range(4, -1, -1)])


def top_nodes():
    """Bracket-free top-level names for the analog top's buses (XSPICE vectors use brackets)."""
    codes = ([f"seg{i}" for i in range(6, -1, -1)] + [f"bin{i}" for i in range(2, -1, -1)]
             + [f"trk_seg{i}" for i in range(6, -1, -1)] + [f"trk_bin{i}" for i in range(4, -1, -1)])
    coarse = [f"coarse{i}" for i in range(4)]
    fine = [f"fine{i}" for i in range(20)]
    count = [f"count{i}" for i in range(6)]
    return codes, coarse, fine, count


def bias_instance():
    return "xbias vddd 0 vbias_acq vbias_trk vdda 0 bias"


def dco_instance(code_nodes):
    return "xdco " + " ".join(code_nodes) + " vbias_acq vbias_trk s0 s1 s2 s3 sb0 sb1 sb2 sb3 vdda 0 dco"


def analog_instance(code_nodes):
    codes, coarse, fine, count = top_nodes()
    return ("xana ref_in vddd 0 rst_n " + " ".join(code_nodes) + " clk_sys clk_out "
            + " ".join(coarse + fine + count) + " vdda vddd 0 ebering_analog")


# nodes that settle slowly after a start from the operating point: the bias lines
# and the ring's common tail, whose jump at start-up kicks vbias_acq through the
# bank sources' overlap capacitance
SLOW_NODES = ("vbias_acq", "vbias_trk", "xdco.tail", "xdco.vpre", "xdco.tail_f")

OSCILLATOR_RING = ([f"s{stage}" for stage in range(4)], [f"sb{stage}" for stage in range(4)])
TOP_RING = ([f"xana.s[{stage}]" for stage in range(4)], [f"xana.s_b[{stage}]" for stage in range(4)])

# E and the tap that starts its first interval, inside the analog top
E_NODE = "xana.xtdc.e"
TAP_NODE = "xana.taps[0]"

# vernier line nodes inside the analog top. Each line is a twisted true/complement
# pair, so sa[k] and sa[k+2] lie on the same inverter chain two steps apart, while
# sa[k+1] lies on the other one and would add the pair's skew. E edges come faster
# than the whole slow line's delay, so the slow line is timed two steps at a time.
SLOW_PAIRS = [("xana.xtdc.sa[1]", "xana.xtdc.sa[3]"), ("xana.xtdc.sa[9]", "xana.xtdc.sa[11]"),
              ("xana.xtdc.sa[17]", "xana.xtdc.sa[19]")]
SLOW_STAGES = 2
FAST_ENDS = ("xana.xtdc.fl[1]", "xana.xtdc.fl[19]")
FAST_STAGES = 18


# Numerics

# reltol relaxed from 1e-3: 20 % less CPU for a 0.1 % frequency shift that every deck shares.
# At the slow and fast corners the whole top finds no operating point without a shunt
# on every node; 1 Tohm leaks about 1 pA, far below any bias current of the blocks.
SIMULATOR_OPTIONS = ".option reltol=2e-3 klu rshunt=1e12"

# The ten-cycle run at fast stopped on a time step too small 46 ns in (ff, -40 C) and
# runs through with reltol 1e-3; it is short, so it takes the tighter setting. With
# trtol 3, reltol 2e-3 still stopped it 0.55 ns after the restart's reference edge,
# though it cut the calibration point's CPU by 7 % and moved its ring by -0.43 MHz
# and its vernier step by +1.2 %.
SHORT_RUN_OPTIONS = SIMULATOR_OPTIONS.replace("reltol=2e-3", "reltol=1e-3")

# ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE A device, which doubled
# the time points of the co-simulated loop; xtrtol keeps every deck at the default
LOOP_TRTOL = 7

# With trtol 7 the ten-cycle run at fast still stopped on a time step too small 0.7 ns
# after a reference edge, where the vernier lines and the E-path latches swung 1.1 V in
# single 40 ps steps. A tighter truncation check puts points on those edges alone.
# trtol 5 cost 7 % more a simulated nanosecond but stopped another deck at 305.9 ns;
# trtol 3 costs 36 % more. trtol 4 stopped the fast run 1 ns after the reference edge
# at 241 ns and read the fast vernier step 6 % longer.
SHORT_RUN_TRTOL = 3


# corners whose transistor runs take the looser numerics, with which the whole lock ran through
LOOSE_CORNERS = ("typ",)


def transistor_numerics(corner):
    """Options and trtol of the transistor runs at this corner, which its calibration point shares."""
    if corner in LOOSE_CORNERS:
        return SIMULATOR_OPTIONS, LOOP_TRTOL
    return SHORT_RUN_OPTIONS, SHORT_RUN_TRTOL


# Common lines

def write_spiceinit(run):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{os.path.join(pdk, name)}'")
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def stdcell_netlist():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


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


# First rising reference edge. It comes before reset is released at 2 ns, so the logic's
# reset synchroniser is through on the second falling edge, 31 ns in.
REFERENCE_DELAY = 1e-9


def reference_source():
    # 50 MHz off-chip clock through 50 ohm with 200 ps edges
    return [
        f"vreference reference 0 pulse(0 {{vdd}} {REFERENCE_DELAY * 1e9:g}n 200p 200p 9.8n 20n)",
        "rreference reference ref_in 50",
    ]


def next_stage_loads():
    # logic input pins and the clock output's wire
    codes, coarse, fine, count = top_nodes()
    lines = [f"xload_{node} {node} 0 cparasitic c=2f" for node in coarse + fine + count + ["clk_sys"]]
    lines.append("xload_clk_out clk_out 0 cparasitic c=50f")
    return lines


def held_codes(levels, prefix="code"):
    """Kit inverters that hold each code bit, and the nodes they drive."""
    lines, nodes = [], []
    for index, level in enumerate(levels):
        lines.append(f"v{prefix}{index} {prefix}{index}_in 0 {{{1 - level}*vdd}}")
        lines.append(f"xdrive{index} {prefix}{index} {prefix}{index}_in vddd 0 {CODE_DRIVER}")
        nodes.append(f"{prefix}{index}")
    return lines, nodes


# Released from its DC balance, the ring pulls the tail down while it starts, and vpre
# follows through its filter for tens of nanoseconds, so at slow a ring started that way
# ran 1.2 MHz fast 20 to 30 ns in. A deck that starts its slow nodes settled therefore
# starts the ring in a Johnson state (s high in the first half, s_b the complement).
RING_STATE = (1, 1, 0, 0)


def initial_conditions(start, vdd, prefix="", ring=OSCILLATOR_RING):
    """.ic line that starts the slow nodes from settled values and the ring in a Johnson state."""
    if not start:
        return []
    levels = [f"v({prefix}{node})={start[node]:.5f}" for node in SLOW_NODES]
    for true, complement, level in zip(*ring, RING_STATE):
        levels += [f"v({true})={level * vdd:g}", f"v({complement})={(1 - level) * vdd:g}"]
    return [".ic " + " ".join(levels)]


# Decks

def oscillator_deck(env, acquisition, tracking, stop, start=None):
    """DCO with its bias and tap buffers, codes held by kit buffers."""
    lines = ["* EBERING oscillator point"] + header_lines(env) + supplies()
    driven, nodes = held_codes(code_levels(acquisition, tracking))
    lines += driven
    lines += [bias_instance(), dco_instance(nodes)]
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


def calibration_probes():
    return [node for pair in SLOW_PAIRS for node in pair] + list(FAST_ENDS) + [TAP_NODE, E_NODE]


def calibration_deck(env, acquisition, tracking, stop, start, numerics=(SIMULATOR_OPTIONS, LOOP_TRTOL)):
    """Whole analog top at fixed codes: frequency in place, vernier step and E's intervals."""
    options, trtol = numerics
    lines = (["* EBERING calibration point"] + header_lines(env, f"{options} trtol={trtol}")
             + [f".include {ROOT}/spice/ebering_analog.spice"] + supplies())
    lines += reference_source()
    lines.append("vreset rst_n 0 pwl(0 0 2n 0 2.1n {vdd})")
    driven, nodes = held_codes(code_levels(acquisition, tracking))
    lines += driven
    lines.append(analog_instance(nodes))
    lines += next_stage_loads()
    lines += initial_conditions(start, float(env["SIGNOFF_VDD"]), "xana.", TOP_RING)
    lines += [
        ".control",
        f"tran 10p {stop:.4g} 0 40p",
        # quote probe names, since brackets would read as vector indices
        "wrdata calibration.txt v(clk_out) " + " ".join(f"v(xana.{node})" for node in SLOW_NODES)
        + " " + " ".join(f'"{probe}"' for probe in calibration_probes()),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_deck(env, acquisition, tracking, stop, start, numerics=(SIMULATOR_OPTIONS, LOOP_TRTOL)):
    """Whole analog top with the logic co-simulated; the run stops when the logic's done bit rises."""
    options, trtol = numerics
    codes, coarse, fine, count = top_nodes()
    vdd = float(env["SIGNOFF_VDD"])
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
        "alogic [" + " ".join("d_" + node for node in inputs) + "] [d_done " + " ".join("d_" + node for node in outputs) + "] logic",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"loop.vvp\"] delay=150p",
        "abridge_out [" + " ".join("d_" + node for node in outputs) + "] [" + " ".join("q_" + node for node in outputs) + "] logic_out",
        # the bridge gives the complement of each output, which the code driver inverts
        ".model logic_out dac_bridge out_low={vdd} out_high=0 t_rise=60p t_fall=60p",
        "xload_lock q_lock 0 cparasitic c=2f",
        "abridge_done [d_done] [q_done] logic_done",
        ".model logic_done dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        "xload_done q_done 0 cparasitic c=2f",
    ]

    # code drivers: the logic's output buffers
    for node in codes:
        lines.append(f"xdrive_{node} a_{node} q_{node} vddd 0 {CODE_DRIVER}")
    lines += initial_conditions(start, vdd, "xana.", TOP_RING)

    # The bridges hold every code at zero in the operating point, so the code lines
    # start at their power-up levels instead; a jump at time zero would kick the bias.
    levels = code_levels(acquisition, tracking)
    lines.append(".ic " + " ".join(f"v(a_{node})={level * vdd:g}" for node, level in zip(codes, levels)))
    lines += [
        ".control",
        f"set xtrtol={trtol}",
        f"stop when v(q_done) > {vdd / 2:g}",
        "rusage totiter",
        f"tran 10p {stop:.4g} 0 40p",
        "rusage everything",
        "wrdata loop_wave.txt v(clk_out) v(ref_in) v(q_lock)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Running ngspice

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(run, name, text):
    deck = os.path.join(run, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(run, name + ".log")
    before = cpu_seconds()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=output, stderr=subprocess.STDOUT)
    seconds = cpu_seconds() - before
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


def simulation_cost(output):
    """Time points and Newton iterations of the transient, from the log's rusage report."""
    names = {"transient timepoints": "time_points", "rejected timepoints": "rejected_points",
             "transient iterations": "iterations"}
    figures = {}
    for line in output.splitlines():
        label, _, value = line.partition("=")
        name = names.get(label.strip().lower())
        if name:
            try:
                figures[name] = int(float(value.split()[0]))
            except (ValueError, IndexError):
                raise BenchError(f"rusage line not read: {line.strip()}")
    missing = set(names.values()) - set(figures)
    if missing:
        raise BenchError("the log reports no " + " or ".join(sorted(missing)))
    return figures
