# EBERING

EBERING is an all-digital PLL for IHP SG13G2 that clocks a switch fabric and its
network-on-chip routers. It multiplies a 50 MHz reference by an integer frequency
control word (FCW) of 8 to 12, giving 400 to 600 MHz at 1.2 V plus or minus 5 % and
-40 to 125 C. The loop is type II: a four-stage pseudo-differential ring DCO,
current-starved through a segmented acquisition bank and a segmented tracking bank, a
time-to-digital converter (TDC) built from the ring's own eight phases with a 20-stage
vernier for the fine fraction, and synthesisable SystemVerilog that decodes the TDC,
filters the phase error with H(z) = alpha + beta/(z-1) and drives the banks.

```
ref_in -> ref_buffer -> fref ------------+--------------------+------------------+
                                          |                    |                  |
                              coarse samplers (taps      vernier fast line   retime flops (clk_dco fall)
                              through E-path replica)          |                  |
 bias -> vbias_acq, vbias_trk        coarse[3:0]         fine[19:0]          ckr -> count[5:0]
            |                             \                    |                  /
            v                              +---- ebering_ctrl (clk_sys = fref inverted) ----+
 dco (ring + acquisition + tracking banks) <--- acq_seg[6:0], acq_bin[2:0], trk_seg[6:0], trk_bin[4:0]
      |  s[3:0], s_b[3:0]: eight phases, T/8 apart
      v
 tap_buffer x4 -> taps[7:0] (rail to rail) -> coarse samplers, XOR E -> vernier slow line
                                           -> taps[0] = clk_dco -> counter, clk_out
```

## Results

Every figure below comes from the schematics (xschem netlists with junction areas and
estimated wire loads), at the typical corner unless it says otherwise, and names its
run. Figures that are not met yet are listed in `signoff/pending`. A design budget
beside a limit is the design's own, from the sections Frequency plan, DCO and Noise,
spur and power of the EBERING design note (`doc/design.rst`).

| Figure | Limit | Value | Run |
|---|---|---|---|
| Lowest frequency, codes zero (`dco.f_min_mhz`) | at most 400 MHz (design budget 330) | 161.4 / 242.8 MHz at typical, 126.3 / 185.3 at slow, 205.7 / 311.8 at fast, at -40 / 125 C; 202.3 to 212.3 in 8 mismatch samples at typical, 27 C | `dco` bench in the clean-clone CI run |
| Highest frequency, codes full (`dco.f_max_mhz`) | at least 600 MHz (design budget 760) | 991.2 / 1188.5 MHz at typical, 811.4 / 942.3 at slow, 1204.5 / 1463.5 at fast; 1150.5 to 1189.3 in the samples | the same runs |
| Tracking span over acquisition step (`dco.track_over_acq`) | at least 1.2 | worst 1.45 at typical, 1.35 at slow, 1.46 at fast; 1.46 in the worst sample | the same runs |
| Tracking step against the mean LSB, worst segment step or binary carry (`dco.track_step_error_lsb`) | at most 1 LSB in 8 mismatch samples | 0.13 to 0.51 LSB in the samples; 0.012 / 0.043 at typical, 0.013 / 0.008 at slow, 0.009 / 0.015 at fast; mean LSB 102.9 / 139.1 nA at typical | the same runs, acquisition 14 |
| Code-change glitch, tracking 127 to 128 (`dco.glitch_track_mui`) | 2 mUI (design budget) | 0.54 / 1.97 mUI at typical, 3.52 / 2.27 at slow, 0.38 / 1.42 at fast; 1.25 to 3.39 in the samples, over budget at slow and in some samples | the same runs |
| Code-change glitch, worst acquisition carry (`dco.glitch_acq_mui`) | 20 mUI (design budget) | 15.2 / 20.3 mUI at typical, 13.0 / 19.7 at slow, 11.9 / 22.2 at fast (carry 15 to 16); 21.2 to 26.7 in the samples (carry 7 to 8), over budget | the same runs |
| Tail with codes full (`dco.tail_v`) | at least about 0.5 V (design budget) | 0.369 / 0.320 V at typical, 0.297 / 0.268 at slow, 0.443 / 0.376 at fast; 0.314 to 0.326 in the samples, under the floor | the same runs |
| Settling after the worst carry (`dco.settle_ns`) | 20 ns to within 0.1 % (design budget) | 11.6 / 4.8 ns at typical, 17.4 / 8.4 at slow, 11.3 / 3.9 at fast; 9.8 to 13.6 in the samples | the same runs |
| Noise current of bias, mirrors and banks at the tail, 1 MHz (`dco.tail_noise_pa`) | 20 pA per root Hz (design budget) | 16.8 / 16.9 at typical (89.9 before the filter, tt, 27 C, by hand), 9.6 / 12.4 at slow, 19.5 / 23.4 at fast; 17.5 to 21.6 in the samples; over budget at fast, 125 C and in some samples | the same runs, acquisition 14 and tracking 71 at every corner |
| Tuning curves over all 128 windows | | 204.9 to 1158.5 MHz at typical, 27 C, worst span ratio 1.54 at acquisition 57 (`doc/tuning_typ.png`); 185.5 to 942.3 MHz at slow, 1.14 V, 125 C, worst ratio 1.32 at acquisition 45 (`doc/tuning_slow.png`); 205.9 to 1204.5 MHz at fast, 1.26 V, -40 C, worst ratio 1.73 at acquisition 0 (`doc/tuning_fast.png`) | `make dco-sweep DCO_CORNER=typ`, `slow` and `fast` |
| Settling from a supply ramp (`startup.bias_wait_margin`) | at least 1 | 2.04 / 2.31 / 2.41 at typical, -40 / 27 / 125 C (settled 626 / 554 / 531 ns after the supply), 1.47 / 1.74 / 1.85 at slow, 2.76 / 1.88 / 2.36 at fast (fast, 27 C set by the drift) | `startup` bench, `signoff sim` at each corner on a 36.2 ps step |
| Step at the bypass's release and drift to the filter's level (`startup.release_step_pct`, `release_drift_pct`) | 0.1 % | step -0.029 to +0.010 %, drift -0.006 to -0.053 % over every corner and temperature | the same runs |
| Bias supply current | design budget 0.3 mW | 236 uA released (0.28 mW), 419 uA while the bypass is high | operating point by hand, tt, 27 C |
| DCO and tap buffers, 500 MHz | 22 mW for the IP (design budget DCO 2) | DCO 0.98 mW (about 450 uA of it in the `vpre` follower and its bias diode), tap buffers 0.29 mW | static run by hand, acquisition 14, tracking 71 (500.3 MHz), 27 C, before the bias filter |
| Fine TDC step (`tdc.step_ps`) | 15 to 45 ps | 24.1 ps at typical, 34.5 at slow, 17.2 at fast at 600 MHz, and within 1 ps of those at 400 MHz | `tdc` bench in the clean-clone CI run, 4 ps step |
| Vernier span (`tdc.span_ps`) | at least 312.5 ps | 457 ps at typical, 655 at slow, 325 at fast | the same runs |
| Fine TDC DNL under mismatch (`tdc.dnl_lsb`) | at most 0.6 LSB in 8 mismatch samples | 0.10 to 0.24 LSB in the 8 samples at typical | the same runs |
| Fine TDC DNL at every corner, nominal devices (`tdc.dnl_lsb`) | at most 0.6 LSB | 0.01 at typical and fast, 0.29 at slow (600 MHz) | the same runs |
| Decode error over two DCO periods at 400 and 600 MHz (`tdc.decode_error_lsb`) | at most 1.5 LSB | 0.58 / 0.57 LSB at typical, 1.04 / 0.61 at slow, 0.55 / 0.60 at fast (600 / 400 MHz) | the same runs, through the RTL decoder with the measured interval table |
| E intervals at 600 MHz (`tdc.interval_0_ps` to `interval_7_ps`) | | 197 to 216 ps at typical, 146 to 241 at slow, 196 to 208 at fast | the same runs |
| Coarse lead over E, least (`tdc.coarse_lead_min_600_tap`, `_400_`) | above 0, under one interval | 0.49 / 0.32 tap at typical, 0.51 / 0.43 at slow, 0.36 / 0.23 at fast (600 / 400 MHz); at least 0.42 in the samples | the same runs |
| TDC supply current, 507 MHz, 50 MHz reference | | 2.04 mA before the gate, 1.14 mA after | by-hand deck at typical |
| Vernier step in place | 15 to 45 ps | 30.5 ps at typical, 39.2 at slow, 22.5 at fast | `loop` bench calibration point in the clean-clone CI run |
| Tracking gain at the preset | 35 to 250 kHz per LSB (calibration window) | 105.2 kHz per LSB at typical (acquisition 14, tracking 89), 74.0 at slow, 124.7 at fast | `loop` bench preset search in the same runs |
| Preset frequency error, measured in place | within about 0.35 MHz | -0.008 MHz at typical, +0.017 at slow, +0.140 at fast | `loop` bench in the same runs |
| Settling run around behavioural blocks fitted at each corner (`loop.settle_locked`) | 1 | 1 at every corner: lock flag from cycle 40 after the restart at every corner, held 16 cycles, phase 0.006, 0.011 and 0.015 cycle peak to peak after the flag, decode within 0.013 cycle of the oscillator's phase | the same runs |
| Ten transistor cycles from a 0.25-cycle start (`loop.short_count_ok`, `short_move_ok`, `short_agree_ok`) | count FCW every cycle; phase move over four cycles within 20 % of the loop's equations; decode within 2 fine steps of the waveform | typical: move -0.092 cycle against -0.091 (ratio 1.01), decode gap 0.007 cycle against 0.030; slow: -0.090 against -0.097 (0.93), gap 0.009 against 0.039; fast: -0.094 against -0.103 (0.91), gap 0.008 against 0.023; the count was FCW at every cycle at every corner | the same runs, logic in Icarus through `d_cosim` |
| Closed loop on transistors at every corner (`loop.locked`) | 1 | 1 at typical, slow and fast | the same runs |
| Whole lock on transistors at typical | 1 | 1: lock flag from cycle 40 after the restart, held 17 cycles, `clk_out` against `ref_in` within 0.006 cycle peak to peak after the flag, decode within 0.011 cycle of the waveform (limit 0.030), preset 0.008 MHz off; 23.5 CPU-minutes for the closed loop at 1.21 s a simulated ns on an idle machine, 26.0 for the bench (`doc/lock_transient.png`) | `make loop` on commit c14eef2 |
| Logic bench around the model (`logic.failures`, `cases_passed`, `reset_unknowns`) | 0, at least 6, 0 | 0 failed checks, 15 of 15 cases, 0 unknown output bits after reset (Icarus) | `signoff sim signoff/ebering.toml logic` (model, typical table) |
| Lock time from enable, band search included (`lock_time_us` of the `logic` bench) | 15 us | 10.9 us at FCW 8, 10 and 12 (model) | the same run |
| 0.5 % tracking step in lock | no loss of lock | peaks 0.24, 0.31 and 0.37 cycle at FCW 8, 10 and 12, no loss of lock (model) | the same run |
| Whole -40 to 125 C ramp at 10 C/ms through the RTL (`ramp` case) | runs in seconds; 0.2 cycle, no loss of lock | 825,592 reference cycles in 1.5 s of CPU (Verilator), 10 recentrings, peak 0.076 cycle, no loss of lock; 0.035 cycle with every carry 50 % short (model, typical table) | the same run |

The `model` bench (lock time, bandwidth, peaking, ramp and jitter at every corner),
the step bench (spur, power, model agreement) and the OpenROAD flow come next; until
then their rows are open. The logic bench's lock time and ramp run at the typical
table only and do not stand in for those rows.

## Quick start

You need the kit and these tools on the path:

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | device models, standard cells, xschem symbols |
| ngspice 45 with OSDI and KLU | every bench |
| xschem 3.4 | netlists from the schematics |
| Icarus Verilog 13 | RTL tests, the logic in the loop bench, the TDC decode |
| Verilator 5 | RTL lint, the logic bench |
| Yosys with `read_slang` | the synthesis check in `make test`, `make sta` |
| OpenSTA (`sta`) | `make sta` |
| Python 3.11 or later with pip | bench scripts, tests and `make deck`; `make` installs numpy, scipy, control, matplotlib and pytest |
| GNU Make, bash | the flow |
| `signoff` | the sign-off runs |

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, runs the whole lock on transistors at the typical corner (prints `locked = 1` when it locks) and writes `build/lock_transient.png`, in about 30 minutes of CPU |
| `make test` | installs the Python packages, netlists the schematics and runs the measurement and RTL tests |

`signoff` is the project's sign-off tool, and the project needs it: `make signoff` (or
`signoff run signoff/ebering.toml`) runs every bench at every corner and compares the
figures with the locked limits. Only a last line that reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints. CI runs `bash .ci/run`.

`make sta` synthesises `ebering_ctrl` onto `sg13g2_stdcell` with Yosys and times it
with OpenSTA on the slow Liberty (1.08 V, 125 C) with a 5 % derate and no wires, in
about a minute of CPU, and keeps the netlist and the worst paths in `build/sta/`. The
reset synchroniser drives every flop's reset pin without buffers until the layout
flow builds its tree, so each of those pins counts as a slew violation and the
recovery figure is pessimistic.

## Using EBERING

| Signal | Direction | Domain | Description |
|---|---|---|---|
| `ref_in` | in | vddd | 50 MHz reference clock |
| `rst_n` | in | clk_sys | reset, asserted asynchronously, released on clk_sys |
| `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_we` | in | clk_sys | register write port |
| `reg_rdata[15:0]` | out | clk_sys | register read data |
| `clk_out` | out | vddd | output clock, FCW times the reference |
| `lock` | out | clk_sys | lock flag |
| `vdda` | supply | | DCO core, bias and tap buffers, 1.2 V |
| `vddd` | supply | | reference buffer, TDC, counter and logic, 1.2 V |
| `vss` | supply | | ground |

The logic runs on `clk_sys`, the inverted reference. After reset FCW is 10 (500 MHz).
For another frequency write FCW_INT and then FCW_FRAC, which commits both. Then write
CTRL (address 0) with bit 0, enable, set. The logic settles the bias, searches the
DCO's band, calibrates the tracking gain and the TDC's interval table, and acquires.
`lock` rises 10.9 us after enable (`logic` bench, model). STATUS (address 9) gives the state and the sticky
flags for loss of lock, a refused FCW, a code at its rail, a failed calibration and a
TDC bubble. The ring has no regulator, so keep fast steps on `vdda` well under 15 mV.

The EBERING datasheet (`doc/datasheet.rst`) holds the register map, the calibration
entries, the states, a start from preset codes, the FCW rules, the power-up
parameters and the supply sensitivity. The EBERING design note (`doc/design.rst`)
explains the TDC decode, the sequencer and the loop, with the design's budgets.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `ref_buffer` | `xschem/ref_buffer.sch` | Schmitt input and drivers for fref and clk_sys |
| `bias` | `xschem/bias.sch` | constant-gm reference with an rppd resistor and start-up, an RC low-pass (about 0.5 Mohm and 20 pF, pole near 16 kHz at typical) ahead of the PMOS devices that feed both banks' diodes, and an 8-times copy of the core that precharges the filter while `bypass` is high |
| `dco` | `xschem/dco.sch`, `dco_cell`, `dco_acq_unit`, `dco_trk_unit` | four pseudo-differential delay cells on a shared starved tail, a fixed source, an acquisition bank (7 segments of 8 units above 3 binary bits) whose units switch their source with precharge from `vpre` and a charge dummy, and a tracking bank (7 segments of 32 units above 5 binary bits) whose units stay on and steer their current to the tail or into `vpre` |
| `tap_buffer` | `xschem/tap_buffer.sch` | swing-restoring level shifter and three inverters, one a stage |
| `tdc` | `xschem/tdc.sch` | balanced XOR tree for E, a gate that passes E and the taps only while fref is low, coarse lanes through a replica of E's path, and a 20-stage vernier with 20 sense-amplifier flops |
| `counter` | `xschem/counter.sch` | 6-bit ripple counter on clk_dco with a windowed sampler on every bit, two-flop retime of fref |
| `ebering_analog` | `spice/ebering_analog.spice` | the analog top that joins the cells above |
| `ebering_ctrl` | `rtl/*.sv` | TDC decode, phase detector, loop filter, lock detector, sequencer (`ebering_sequencer`), frequency meter, interval table (`ebering_interval_table`), divider, code decoder (`ebering_code_decode`) and registers |

`make netlists` writes each cell's netlist, with the private cells under it, from its
schematic into `build/netlist/`.

## Benches

| Bench | Source | Runs | Prints |
|---|---|---|---|
| `dco` | `benches/dco.sp`, `benches/dco_post.py` | short settled windows at -40 and 125 C at every corner and in 8 mismatch samples at typical: range ends, steps and spans, the tracking 127 to 128 step and the worst carry in time, the tail current at every segment step and binary carry, and a `.noise` run of the bias, mirrors and banks. `make dco-sweep DCO_CORNER=typ` (or `slow`, `fast`) runs all 128 windows | `f_min_mhz`, `f_max_mhz`, `track_over_acq`, `track_step_error_lsb`, `glitch_track_mui`, `glitch_acq_mui`, `tail_v`, `settle_ns`, `tail_noise_pa` |
| `startup` | `benches/startup.sp`, `benches/startup_post.py` | bias, DCO and tap buffers with the supplies ramped from zero over 100 ns and the filter's bypass released after BIAS_WAIT, then operating points for the drift to the filter's level, at -40, 27 and 125 C at every corner | `settle_ns`, `bias_ns`, `f_final_mhz`, `release_step_pct`, `release_drift_pct`, `bias_wait_margin` |
| `tdc` | `benches/tdc.py`, `benches/tdc_decode_tb.sv` | the sampling flop's transition point, then at 600 and 400 MHz one run of bias, DCO, tap buffers, reference buffer and TDC on a 4 ps maximum step that times every E edge through every stage; the words of a reference swept over two periods are decoded by the RTL decoder with the measured interval table | `step_ps`, `span_ps`, `dnl_lsb`, `decode_error_lsb`, the E intervals and the coarse lead |
| `loop` | `benches/loop.py`, `loop_preset.py`, `loop_decks.py`, `loop_judge.py`, `loop_harness.sv`, `loop_settle.sv` | preset search and a calibration point on the analog top, a settling run of the logic around blocks fitted at the corner, and ten reference cycles on transistors with the logic in Icarus through `d_cosim` (EBERING design note, Loop bench) | `locked` and the figures behind it |
| `logic` | `benches/logic.py`, `logic_tb.sv`, `logic_reset_tb.sv`, `model/*.sv`, `tests/cases/model_typ.txt` | the RTL around the real-number models in Verilator, 15 cases at the typical table, and the reset test in Icarus (EBERING design note, Logic bench) | `failures`, `cases_passed`, `reset_unknowns` |
| `crossings` | `make crossings`, `benches/crossings.toml` | `dco`, `startup` and `loop` once at each crossing corner, outside CI | the same figures, recorded in `doc/crossings.rst` |

`make loop` runs the whole lock on transistors at typical from its own configuration
(`benches/whole_lock.toml`) and writes `build/lock_transient.png`. `make loop
PLOT=doc/lock_transient.png` replaces the committed plot, and `LOOP_RUN=settle` runs
the bench up to the settling run alone, in a few minutes, with no verdict. `make dco`,
`make tdc` and `make logic` run one bench at typical through `signoff sim` (`tdc`
without its mismatch samples), and `make model-params` writes the model's parameter
file from the tuning sweeps at -40, 27 and 125 C and a `tdc` log.

### Running a bench by hand

`make deck BENCH=NAME CORNER=CORNER` writes a bench for one corner (`typ`, `slow` or
`fast`) into `build/deck/NAME_CORNER/`: `header.sp` with the kit's model libraries,
temperature and supply for that corner, `netlist.sp` with the cells that the bench
uses, and a copy of the kit's `.spiceinit` with its path filled in. `TEMP=-40` or
`TEMP=125` replaces the corner's temperature. A run by hand is nominal, with no
mismatch sample.

For the `dco` and `startup` decks the target also writes `run.sp`, which you run in
its folder and read from the project's root:

```
make deck BENCH=dco CORNER=slow
cd build/deck/dco_slow && ngspice -b run.sp > run.log; cd -
python3 benches/dco_post.py build/deck/dco_slow
```

`benches/startup_post.py` reads a start-up run in the same way. At slow, 125 C the
`dco` deck written this way printed the same figures as the `signoff sim` run in the
results table (184.5 and 941.6 MHz, 17.8 and 1.59 mUI, 0.268 V, 8.4 ns).

The `tdc` and `loop` benches write their own decks. For them the target writes the
header and netlist and runs the script in the project's root with the variables that
`signoff` would set (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`,
`SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_TEMP`, `SIGNOFF_VDD`).

### CPU time

CPU time on one thread, from the clean-clone CI run of `bash .ci/run` on commit
c14eef2, whose circuits, logic and benches are those of this release. `signoff` ran
eight runs at a time on eight cores. A `dco` run's time is from its first to its last
file, and the `startup` deck and the other benches print their own CPU.

| Bench | Runs | Each | Total | `minutes` |
|---|---|---|---|---|
| `dco`, temperature runs | 6 | 2.4 to 2.8 min | 15.4 min | 12 |
| `dco`, mismatch samples | 8 | 3.5 to 3.7 min | 28.8 min | 12 |
| `startup` | 9 | 5.4 (slow) to 6.4 (fast) min | 53.6 min | 16 |
| `tdc`, corners | 3 | 3.3 (typical), 3.5 (slow), 3.6 (fast) min | 10.3 min | 8 |
| `tdc`, mismatch samples | 8 | 1.8 to 2.0 min | 15.2 min | 8 |
| `loop`, two runs at each corner | 3 | 9.8 (typical), 10.0 (slow), 13.3 (fast) min, of which the ten transistor cycles took 6.4, 6.4 and 9.4 min at 1.52, 1.53 and 2.25 s a simulated ns | 33.1 min | 26 |
| `logic` | 1 | 0.6 min (about 30 s of it the Verilator compile) | 0.6 min | 4 |
| the `spec` group of `signoff run` | 38 | | about 157 CPU-minutes, 21.6 minutes of wall time | |
| the faults: `tdc` at three corners and `logic` once | 4 | | 3.1 minutes of wall time | |

The EBERING design note (section Simulation budgets) gives these five benches 184.5
of its 310 CPU-minutes, and they took about 157: `dco` 44.1 (budget 56), `startup`
53.6 (22.5), `tdc` 25.5 (44), `loop` 33.1 (60) and `logic` 0.6 (2). The `startup` runs
and the fast `loop` bench are over budget (`cpu-budget`, `loop-cpu` in
`signoff/pending`). The limits add up to 482 CPU-minutes, plus 28 for the two faults.
The whole lock at typical (`make loop` on c14eef2, run alone) took 23.5 CPU-minutes
for the closed loop and 26.0 for the bench. The three sweeps at typical behind the
model's tables (`make dco-sweep`, all 128 windows) took 12.3, 9.7 and 11.2
CPU-minutes at -40, 27 and 125 C. The whole CI run took 27 minutes of wall time, `make test` about 3 of them.

## Open items

Everything that is not built or not met yet is listed, with its reason, in
`signoff/pending`. The design review's findings and the run that covers each are in
`doc/design_review.rst`, the crossing runs in `doc/crossings.rst`, and the failures met
on the way, each with its cause and fix, in `doc/failures.rst`.
