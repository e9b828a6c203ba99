# EBERING

EBERING is an all-digital PLL for IHP SG13G2 that clocks a switch fabric and its
network-on-chip routers. It multiplies a 50 MHz reference by an integer frequency
control word (FCW) of 8 to 12, giving 400 to 600 MHz at 1.2 V plus or minus 5 % and
-40 to 125 C. The loop is type II: a four-stage pseudo-differential ring DCO,
current-starved through a binary acquisition bank and a binary tracking bank, a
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
 dco (ring + acquisition + tracking banks) <--- acq_seg[6:0], acq_bin[2:0], trk[7:0] ---+
      |  s[3:0], s_b[3:0]: eight phases, T/8 apart
      v
 tap_buffer x4 -> taps[7:0] (rail to rail) -> coarse samplers, XOR E -> vernier slow line
                                           -> taps[0] = clk_dco -> counter, clk_out
```

## Results

Every figure below comes from the schematics (xschem netlists with junction areas and
estimated wire loads), at the typical corner unless it says otherwise, and names its
run. Figures that are not met yet are listed in `signoff/pending`.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Lowest frequency, codes zero (`dco.f_min_mhz`) | at most 400 MHz (plan budget 330) | 161.4 / 241.0 MHz at typical, 126.7 / 184.5 at slow, 204.9 / 308.5 at fast, at -40 / 125 C; 201.1 to 210.3 in 8 mismatch samples at typical, 27 C | `signoff sim signoff/ebering.toml dco` at each corner |
| Highest frequency, codes full (`dco.f_max_mhz`) | at least 600 MHz (plan budget 760) | 989.4 / 1185.7 MHz at typical, 813.1 / 941.6 at slow, 1199.7 / 1457.2 at fast; 1140.5 to 1180.1 in the samples | the same runs |
| Tracking span over acquisition step (`dco.track_over_acq`) | at least 1.2 | worst 1.64 at typical, 1.52 at slow, 1.76 at fast; 1.54 in the worst sample | the same runs |
| Code-change glitch, tracking 127 to 128 (`dco.glitch_track_mui`) | 2 mUI (plan budget) | 0.0 / 1.15 mUI at typical, 1.50 / 1.59 at slow, 1.18 / 1.24 at fast; 1.49 to 5.24 in the samples, over budget in 6 of 8 | the same runs |
| Code-change glitch, worst acquisition carry (`dco.glitch_acq_mui`) | 20 mUI (plan budget) | 7.9 / 15.9 mUI at typical, 12.6 / 17.8 at slow, 12.3 / 18.4 at fast (carry 15 to 16); 20.6 to 23.4 in the samples (carry 7 to 8), over budget | the same runs |
| Tail with codes full (`dco.tail_v`) | at least about 0.5 V (plan budget) | 0.369 / 0.321 V at typical, 0.296 / 0.268 at slow, 0.444 / 0.378 at fast; 0.316 to 0.327 in the samples, under the floor | the same runs |
| Settling after the worst carry (`dco.settle_ns`) | 20 ns to within 0.1 % (plan budget) | 11.6 / 4.9 ns at typical, 14.4 / 8.4 at slow, 11.3 / 3.9 at fast; 7.8 to 13.7 in the samples | the same runs |
| Tuning curves over all 128 windows | | 205.3 to 1160.7 MHz at typical, 27 C, worst span ratio 1.60 at acquisition 62 (`doc/tuning_typ.png`); 184.6 to 941.6 MHz at slow, 1.14 V, 125 C, worst ratio 1.57 at acquisition 61 (`doc/tuning_slow.png`); 205.1 to 1199.7 MHz at fast, 1.26 V, -40 C, worst ratio 1.68 at acquisition 62 (`doc/tuning_fast.png`) | `make dco-sweep DCO_CORNER=typ`, `slow` and `fast` |
| Settling from a supply ramp (`startup.bias_wait_margin`) | BIAS_WAIT (1.28 us) over the settling time, at least 1 | 6.84 / 4.10 / 7.37 at typical, -40 / 27 / 125 C (settled 187 / 312 / 174 ns after the supply) | `signoff sim signoff/ebering.toml startup --corner typ` |
| DCO, tap buffers and bias supply, 500 MHz | 22 mW for the IP (plan budgets: DCO 2, bias 0.3) | DCO 0.98 mW (about 450 uA of it in the `vpre` follower and its bias diode), tap buffers 0.29 mW, bias 0.28 mW | static run by hand, acquisition 14, tracking 71 (500.3 MHz), 27 C |
| Vernier step in place | 15 to 45 ps | 22.7 ps | `loop` bench calibration point (`make loop`, schematic, 27 C) |
| Tracking gain at acquisition code 14 | 40 to 160 kHz per LSB (GAIN) | 118.0 kHz per LSB | `loop` bench preset search in the same run |
| Preset frequency error, measured in place | within about 0.35 MHz | -0.0001 MHz (acquisition 14, tracking 71) | `loop` bench in the same run |
| Closed-loop lock (`loop.locked`) | 1 | 1: first error 0.25 cycle, lock flag from cycle 40 after the restart, last 32 cycles within 0.023 cycle (TDC) and 0.016 cycle peak to peak on the waveform | `loop` bench in the same run, schematic, 27 C (`doc/lock_transient.png`); the clean-clone CI run gave the same figures |
| Settling run around behavioural blocks fitted at typical | | lock flag from cycle 39, last 32 cycles within 0.023 cycle | `loop` bench in the same run |
| Two runs at slow and fast (`loop.locked`) | 1 | both settling runs lock (cycle 39); the ten transistor cycles fail at slow (decoded phase 0.186 cycle off the waveform's) and stop on a time step at fast | `signoff sim signoff/ebering.toml loop --corner slow` and `--corner fast` |

The `loop` rows were measured on the DCO before its charge dummies and the raised `vpre`,
and have not been rerun on the present DCO.

The phase-domain model, the step bench (spur, power, model agreement), the logic bench
and the OpenROAD flow come next; until then their rows are open.

## Quick start

The kit must be under `$PDK_ROOT` (`ihp-sg13g2`), with ngspice 45, xschem, Icarus
Verilog, Verilator, Yosys and `signoff` on the path. On a fresh machine these two
commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, runs the closed loop on transistors at the typical corner (prints `locked = 1` when it locks) and writes `doc/lock_transient.png`, in about 30 minutes |
| `make test` | installs the Python packages, netlists the schematics and runs the measurement and RTL tests |

`signoff` is the project's sign-off tool, and the project needs it: `make signoff` (or
`signoff run signoff/ebering.toml`) runs every bench at every corner and compares the
figures with the locked limits. Only a last line that reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints.

CI runs `bash .ci/run`.

## Signal interface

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

The logic runs on `clk_sys`, the inverted reference. It registers the TDC words and
the counter sample on clk_sys, and registers new codes one clk_sys period later, so a
code reaches the DCO 1.5 reference cycles after the reference edge that measured it.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `ref_buffer` | `xschem/ref_buffer.sch` | Schmitt input and drivers for fref and clk_sys |
| `bias` | `xschem/bias.sch` | constant-gm reference with an rppd resistor, start-up, filter capacitors and mirrors for both banks |
| `dco` | `xschem/dco.sch` | four pseudo-differential cells on a shared starved tail, fixed source, acquisition bank (7 unary segments above 3 binary bits) with a charge dummy beside every unit, 8-bit tracking bank, a PMOS and an NMOS precharge on every bank switch fed from `vpre`, a follower that holds `vpre` about 0.1 V above the filtered tail, bit drivers of equal delay |
| `tap_buffer` | `xschem/tap_buffer.sch` | swing-restoring level shifter and three inverters, one a stage |
| `tdc` | `xschem/tdc.sch` | balanced XOR tree for E, coarse samplers through a replica of E's path, 20-stage vernier of equal 0.56/1.0 um inverters (a slow step of three inverters on a twisted true and complement pair, a fast step of two on a single reference line), with 20 two-input sense-amplifier flops |
| `counter` | `xschem/counter.sch` | 6-bit ripple counter on clk_dco with a windowed sampler on every bit, two-flop retime of fref |
| `ebering_analog` | `spice/ebering_analog.spice` | the analog top that joins the cells above |
| `ebering_ctrl` | `rtl/*.sv` | TDC decode, phase detector, loop filter, lock detector, acquisition decode and registers |

`make netlists` writes each cell's netlist from its schematic into `build/netlist/`.

## Registers

| Addr | Name | Reset | Contents |
|---|---|---|---|
| 0 | CTRL | 0x0000 | bit 0 enable, bit 1 manual codes, bit 2 open loop, bit 3 restart (self-clearing) |
| 1 | FCW_INT | 10 | integer FCW; the whole FCW, fraction included, must stay within 8 to 12 |
| 2 | FCW_FRAC | 0 | FCW fraction, LSB 2^-16; only zero is accepted while FCW_INT is 12 |
| 3 | ALPHA | 9830 | proportional gain in reference frequencies per cycle of error, Q0.16 (0.15) |
| 4 | BETA | 197 | integral gain, Q0.16 (0.003) |
| 5 | BIAS_WAIT | 64 | bias settling cycles (used by the sequencer) |
| 6 | LOCK_CFG | 0x1420 | [7:0] lock window in cycles, [11:8] threshold in 1/64 cycle, [13:12] count tolerance |
| 7 | CODES | 0x2080 | [13:8] acquisition and [7:0] tracking code: manual or preset on write, live codes on read; the reset value is the power-up code |
| 8 | TRK_OFFSET | 0 | signed offset added to the tracking code |
| 9 | STATUS | 0 | [2:0] state, [3] lock, [4] calibration fail, [5] FCW refused, [6] at rail, [7] coarse bubble, [8] fine saturated; bits 5 to 8 are sticky and clear on a written one |
| 10 | GAIN | 20000 | reference frequency over tracking gain, in tracking LSBs, Q11.5 |
| 11 | RATIO | 0 | acquisition step ratios (with calibration) |
| 12 | NORM | 7340 | fine step as a fraction of one tap interval, Q0.16 |
| 13 | PHASE_ERROR | 0 | last phase error, signed, LSB 2^-16 cycle |
| 14 | PHASE_OFFSET | 0 | phase added at a restart, signed, LSB 2^-16 cycle |

A write to FCW_INT or FCW_FRAC that would take the whole FCW outside 8 to 12 is
refused: the register keeps its value and STATUS bit 5 is set. To go from 11.5 to 12,
you write FCW_FRAC with zero first, and to go from 12 to 11.5 you write FCW_INT first.

GAIN is the reference frequency over the tracking gain, in tracking LSBs (625, or
20000 in the register, at 80 kHz per LSB). Q11.5 holds the whole calibration range of
0.5 to 2 times the design gain, 40 to 160 kHz per LSB (40000 to 10000), and one step
of the register changes the loop gain by at most 0.01 %.

The lock flag (STATUS bit 3 and `lock`) clears, and its window starts again from zero,
whenever the loop stops tracking (enable cleared, manual codes, open loop or reset),
at every restart and at every accepted change of FCW. Loss of lock on the phase error
or the count comes with the sequencer.

The power-up codes are parameters of `ebering_ctrl` (`RESET_ACQ`, 32 by default, and
`RESET_TRK`, 128 by default). They are the codes in reset and the reset value of
CODES, so the DCO starts in the band that you choose and makes no jump when CODES is
written with the same value.

To start the loop from preset codes, write CODES (unless the power-up codes are the
preset), GAIN, NORM and PHASE_OFFSET, then write CTRL with enable and restart set. The
restart loads the reference phase from the measured DCO phase plus PHASE_OFFSET and
preloads the integrator with the tracking code of CODES. Band search and gain
calibration, which will set these values themselves, come with the sequencer.

## Benches

| Bench | Source | Runs | Prints |
|---|---|---|---|
| `dco` | `benches/dco.sp`, `benches/dco_post.py` | short settled windows: at -40 and 125 C at every corner, both range ends and the steps and spans from acquisition codes 0, 15, 31 and 55; in 8 mismatch samples at typical, every acquisition carry, the steps 0 to 1, 1 to 2 and 3 to 4, and codes full; in every run, the tracking 127 to 128 step and the worst carry followed in time. `make dco-sweep` runs all 128 windows at typical | `f_min_mhz`, `f_max_mhz`, `track_over_acq`, `glitch_track_mui`, `glitch_acq_mui`, `tail_v`, `settle_ns` |
| `startup` | `benches/startup.sp`, `benches/startup_post.py` | bias, DCO at the power-up codes and tap buffers with both supplies and the enable ramped from zero over 100 ns, at -40, 27 and 125 C at every corner | `settle_ns`, `bias_ns`, `f_final_mhz`, `bias_wait_margin` |
| `loop` | `benches/loop.py`, `benches/loop_harness.sv`, `benches/loop_settle.sv` | preset search on the oscillator and one calibration point on the whole analog top; then, at typical, the closed loop on transistors with the logic in Icarus through `d_cosim`, started 0.25 cycle from lock; at slow and fast, a settling run of the logic around behavioural blocks fitted at the corner and ten reference cycles on transistors | `locked` and the figures behind it |
| `tdc` | `benches/tdc.py`, `benches/tdc_decode_tb.sv` | bias, DCO at fixed codes, tap buffers, reference buffer and TDC (the counter replaced by its input load); the reference at half a DCO period plus 5 ps sweeps one DCO period at about 600 MHz in steps under 10 ps, every flop read just before its next evaluating edge; words decoded by the RTL decoder in Icarus; code density for step, span and DNL. `TDC_SWEEP=full` sweeps two periods at 400 and 600 MHz for the decode row, by hand (about 36 CPU-minutes) | `step_ps`, `span_ps`, `dnl_lsb`, `interval_0_ps` to `interval_7_ps`, `decode_600_one_period_lsb`, and `decode_error_lsb` from the full sweep |
| `crossings` | `make crossings`, `benches/crossings.toml` | `dco`, `startup` and `loop` once at each crossing corner, outside CI | the same figures, recorded in `doc/crossings.rst` |

At typical, `loop.locked` is 1 only when the first tracking error after the restart is
at least 0.2 cycle, the lock flag is set and held to the end, and the phase error stays
within 0.05 cycle over the last 32 reference cycles. The bench also measures the phase
of `clk_out` against `ref_in` on the waveforms, as a check that does not rely on the TDC.

At slow and fast the whole lock would take over 15 minutes, so two runs stand in. The
settling run closes the same logic, with the same register writes, around a behavioural
oscillator, TDC and counter in Icarus. The oscillator is fitted to the frequency at the
preset codes and the tracking gain that the bench measured at the corner, and the TDC
to the vernier step measured in place. It is judged as the whole lock is (`settle_locked`).
The second run starts the transistors at the preset codes with the same 0.25-cycle error
and runs ten reference cycles. Every counter sample must add FCW within one edge
(`short_count_ok`), the tracking code must move the way that corrects the error, the
error must fall below half its first value, and the waveform must show the phase move
the same way (`short_sign_ok`). The phase change that the logic decoded must follow the
change on the waveform within 1/16 cycle, half a tap, at every cycle
(`short_agree_ok`). `loop.locked` is 1 when both runs pass. The settling run
is made at typical too, where it can be compared with the whole lock.

CPU time on one thread, from the clean-clone CI run of `bash .ci/run` (each run's
time from its first to its last file; every run is one ngspice thread, and `signoff`
ran eight at a time on eight cores):

| Bench | Runs | Each | Total | `minutes` |
|---|---|---|---|---|
| `dco`, temperature runs | 6 | 1.6 to 2.0 min | 10.8 min | 5 |
| `dco`, mismatch samples | 8 | 2.6 to 3.0 min | 21.9 min | 5 |
| `startup` | 9 | 2.0 to 3.9 min | 25.4 min | 10 |
| `loop`, typical (whole lock) | 1 | 29.6 min (closed loop 26.7 min at 1.57 s a simulated ns) | 29.6 min | 40 |
| `loop`, slow and fast (two runs) | 2 | 10.0 and 9.1 min | 19.1 min | 40 |
| all of `signoff run` | 26 | | 107 CPU-minutes, 32 minutes of wall time | |
| `make test` | | | about 1.5 min | |

Counted as the plan counts the budget (runs times `minutes`), the benches hold 280
CPU-minutes against the plan's 245, and the `loop` bench's 40 minutes is over the
plan's 25 for any run. The typical lock's CPU is over the plan's 15 minutes, and the
co-simulated loop runs at about 1.5 s a nanosecond against the plan's 1.0, so the rate
work goes on (`signoff/pending`, `loop-cpu`). `make dco-sweep` (all 128 windows at
typical) took about 9 minutes of wall time on a loaded machine, and 11.7 minutes once
the windows were read on their third period.

Since that CI run, the `dco` deck reads each window on its third period instead of its
second. By hand, on a loaded machine, a temperature run then took 1.4 to 2.4 minutes of
CPU and a mismatch sample 2.2 to 4.2 minutes (`ps` on each ngspice run).

## Open items

Everything that is not built or not met yet is listed, with its reason, in
`signoff/pending`. The review of the plan and what covers each finding is in
`doc/design_review.rst`, and the failures met on the way are in `doc/failures.rst`.
