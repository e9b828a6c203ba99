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
| Lowest frequency, codes zero (`dco.f_min_mhz`) | at most 400 MHz (design budget 330) | 161.4 / 241.0 MHz at typical, 126.7 / 184.5 at slow, 204.9 / 308.5 at fast, at -40 / 125 C; 201.1 to 210.3 in 8 mismatch samples at typical, 27 C | `signoff sim signoff/ebering.toml dco` at each corner |
| Highest frequency, codes full (`dco.f_max_mhz`) | at least 600 MHz (design budget 760) | 989.4 / 1185.7 MHz at typical, 813.1 / 941.6 at slow, 1199.7 / 1457.2 at fast; 1140.5 to 1180.1 in the samples | the same runs |
| Tracking span over acquisition step (`dco.track_over_acq`) | at least 1.2 | worst 1.64 at typical, 1.52 at slow, 1.76 at fast; 1.54 in the worst sample | the same runs |
| Code-change glitch, tracking 127 to 128 (`dco.glitch_track_mui`) | 2 mUI (design budget) | 0.0 / 1.15 mUI at typical, 1.50 / 1.59 at slow, 1.18 / 1.24 at fast; 1.49 to 5.24 in the samples, over budget in 6 of 8 | the same runs |
| Code-change glitch, worst acquisition carry (`dco.glitch_acq_mui`) | 20 mUI (design budget) | 7.9 / 15.9 mUI at typical, 12.6 / 17.8 at slow, 12.3 / 18.4 at fast (carry 15 to 16); 20.6 to 23.4 in the samples (carry 7 to 8), over budget | the same runs |
| Tail with codes full (`dco.tail_v`) | at least about 0.5 V (design budget) | 0.369 / 0.321 V at typical, 0.296 / 0.268 at slow, 0.444 / 0.378 at fast; 0.316 to 0.327 in the samples, under the floor | the same runs |
| Settling after the worst carry (`dco.settle_ns`) | 20 ns to within 0.1 % (design budget) | 11.6 / 4.9 ns at typical, 14.4 / 8.4 at slow, 11.3 / 3.9 at fast; 7.8 to 13.7 in the samples | the same runs |
| Tuning curves over all 128 windows | | 205.3 to 1160.7 MHz at typical, 27 C, worst span ratio 1.60 at acquisition 62 (`doc/tuning_typ.png`); 184.6 to 941.6 MHz at slow, 1.14 V, 125 C, worst ratio 1.57 at acquisition 61 (`doc/tuning_slow.png`); 205.1 to 1199.7 MHz at fast, 1.26 V, -40 C, worst ratio 1.68 at acquisition 62 (`doc/tuning_fast.png`) | `make dco-sweep DCO_CORNER=typ`, `slow` and `fast` |
| Settling from a supply ramp (`startup.bias_wait_margin`) | BIAS_WAIT (1.28 us) over the settling time, at least 1 | 6.84 / 4.10 / 7.37 at typical, -40 / 27 / 125 C (settled 187 / 312 / 174 ns after the supply) | `signoff sim signoff/ebering.toml startup --corner typ` |
| DCO, tap buffers and bias supply, 500 MHz | 22 mW for the IP (design budgets: DCO 2, bias 0.3) | DCO 0.98 mW (about 450 uA of it in the `vpre` follower and its bias diode), tap buffers 0.29 mW, bias 0.28 mW | static run by hand, acquisition 14, tracking 71 (500.3 MHz), 27 C |
| Fine TDC step (`tdc.step_ps`) | 15 to 45 ps | 26.3 ps at typical, 32.9 at slow, 17.3 at fast | `tdc` bench in the clean-clone CI run, one period at 605.5, 599.5 and 599.4 MHz, schematic |
| Vernier span (`tdc.span_ps`) | at least 312.5 ps | 499 ps at typical, 625 at slow, 329 at fast | the same runs |
| Fine TDC DNL (`tdc.dnl_lsb`) | at most 0.6 LSB in 8 mismatch samples | 0.43 LSB nominal at typical (0.53 slow, 0.38 fast); 0.56 to 0.87 in the 5 of 8 samples that finished (3 refused their sweep for a phase gap over 20 ps, one stopped on a time step) | the same runs, samples at typical |
| Decode error, one period at 600 MHz (`tdc.decode_600_one_period_lsb`) | 1.5 LSB for the two-period sweep at 400 and 600 MHz (`tdc.decode_error_lsb`) | 1.40 LSB at typical, 1.93 at slow, 0.81 at fast; the two-period sweep (`TDC_SWEEP=full`, about 36 CPU-minutes) has not run on the rebuilt vernier | the same runs |
| E intervals (`tdc.interval_0_ps` to `interval_7_ps`) | | 196 to 216 ps at typical, 171 to 235 at slow, 202 to 215 at fast, at 600 MHz | the same runs |
| Vernier step in place | 15 to 45 ps | 29.1 ps at typical, 37.9 at slow, 22.1 at fast | `loop` bench calibration point in the clean-clone CI run, schematic |
| Tracking gain at the preset | 40 to 160 kHz per LSB (GAIN) | 115.0 kHz per LSB at typical (acquisition 14), 88.3 at slow (18), 126.9 at fast (13) | `loop` bench preset search in the same runs |
| Preset frequency error, measured in place | within about 0.35 MHz | +0.237 MHz at typical, +0.076 at slow, +0.128 at fast | `loop` bench in the same runs |
| Closed-loop lock at typical (`loop.locked`) | 1 | 1: first error 0.25 cycle, lock flag from cycle 38 after the restart, last 32 cycles within 0.044 cycle (TDC) and 0.015 cycle peak to peak on the waveform; the decoded phase sits about 0.03 cycle below the waveform's (largest gap 0.064 cycle) | `loop` bench in the clean-clone CI run, schematic, 27 C (`doc/lock_transient.png`) |
| Settling run around behavioural blocks fitted at each corner | | lock flag from cycle 39 at every corner, last 32 cycles within 0.044 cycle at typical, 0.030 at slow, 0.026 at fast | `loop` bench in the same runs |
| Two runs at slow and fast (`loop.locked`) | 1 | 1 at both: ten transistor cycles count FCW every cycle and correct the 0.25-cycle start the right way (tracking moves 21 and 14), with the decoded phase change within 0.0624 cycle (slow) and 0.0497 cycle (fast) of the waveform's, against 1/16 | `loop` bench in the same runs |

At slow the decoded phase change met its 1/16-cycle bound by 0.0001 cycle, so that
corner's margin is thin.

The phase-domain model, the step bench (spur, power, model agreement), the logic bench
and the OpenROAD flow come next; until then their rows are open.

## Quick start

You need the kit and these tools on the path:

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) | device models, standard cells, xschem symbols |
| ngspice 45 with OSDI and KLU | every bench |
| xschem 3.4 | netlists from the schematics |
| Icarus Verilog 13 | RTL tests, the logic in the loop bench, the TDC decode |
| Verilator 5 | RTL lint |
| Yosys with `read_slang` | the synthesis check in `make test` |
| Python 3.11 or later with pip | bench scripts, tests and `make deck`; `make` installs numpy, scipy, control, matplotlib and pytest |
| GNU Make, bash | the flow |
| `signoff` | the sign-off runs |

On a fresh machine these two commands do all the set-up:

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
| `dco` | `xschem/dco.sch`, `dco_cell`, `dco_acq_unit`, `dco_trk_unit` | four pseudo-differential delay cells (`dco_cell`, placed four times) on a shared starved tail, a fixed source, and two banks built from one unit each, placed with its weight as its multiplicity: the acquisition bank (7 segments of 8 units above 3 binary bits, `dco_acq_unit`) and the tracking bank (7 segments of 32 units above 5 binary bits, `dco_trk_unit`). Every unit carries its own source, switch, PMOS and NMOS precharge fed from `vpre`, charge dummy and two-inverter bit driver, so every bit has the same delay. The tracking units (0.8u/14u, moderate inversion) sit on their own diode, fed from `vbias_trk` through a 1:4 mirror. A follower holds `vpre` about 0.1 V above the filtered tail |
| `tap_buffer` | `xschem/tap_buffer.sch` | swing-restoring level shifter and three inverters, one a stage |
| `tdc` | `xschem/tdc.sch` | balanced XOR tree for E, coarse samplers through a replica of E's path, 20-stage vernier of equal 0.56/1.0 um inverters (a slow step of three inverters on a twisted true and complement pair, a fast step of two on a single reference line), with 20 two-input sense-amplifier flops |
| `counter` | `xschem/counter.sch` | 6-bit ripple counter on clk_dco with a windowed sampler on every bit, two-flop retime of fref |
| `ebering_analog` | `spice/ebering_analog.spice` | the analog top that joins the cells above |
| `ebering_ctrl` | `rtl/*.sv` | TDC decode, phase detector, loop filter, lock detector, a decoder of each bank's code into segments and binary bits (`ebering_code_decode`) and registers |

The DCO's ports, in the order of its subcircuit, are these. The logic decodes each
code into segments and binary bits, so the drawn DCO holds no decoder.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| `acq_seg[6:0]` | in | vddd | acquisition segments of 8 units, segment i on when code[5:3] > i |
| `acq_bin[2:0]` | in | vddd | acquisition binary bits, code[2:0] |
| `trk_seg[6:0]` | in | vddd | tracking segments of 32 units, segment i on when code[7:5] > i |
| `trk_bin[4:0]` | in | vddd | tracking binary bits, code[4:0] |
| `vbias_acq`, `vbias_trk` | in | vdda | bias lines from the `bias` cell |
| `s[0:3]`, `s_b[0:3]` | out | vdda | the ring's eight phases, T/8 apart |
| `vdda`, `vss` | supply | | |

`make netlists` writes each cell's netlist, with the private cells under it, from its
schematic into `build/netlist/`.

## TDC decode

The decoder turns the coarse and fine words, registered on clk_sys, into the phase of
the DCO at the reference edge (theta, in 2^-16 cycle). The coarse word is the Johnson
state of the four tap samplers, and with the parity check below it gives the interval
k that the last transition of E opened. The fine word gives n, the number of fine
steps since that transition, as the index of the first bit that differs from
`fine[0]`.

E's eight intervals are not equal, so the decoder holds the width of each one in fine
steps (TDC_TABLE), and interval k starts at the sum S(k) of the widths before it. The
phase is

theta = (S(k) + n) / S(8) cycle,

where S(8) is the sum of all eight widths. NORM keeps its meaning (the fine step over
the mean tap interval), and the two agree when NORM is 2^22 over S(8) in Q5.3 units.
If they do not, NORM sets the size of every distance in fine steps, since the loop
gains are set against it, and S(8) only sets the mean interval. The starts then
still average k/8 cycle and close the cycle at exactly one. With equal widths the
decoder gives k/8 + n NORM/2^19 cycle for any NORM, which is the equal-interval
decode, so the reset table and NORM 7340 decode as before the table existed.

| Case | Coarse word and `fine[0]` | Interval k |
|---|---|---|
| normal | parities agree | the coarse tap |
| coarse ahead | parities differ | the coarse tap less one |
| bubble | coarse word not a Johnson state | as above, from the tap between its two legal neighbours (STATUS bit 7) |
| saturated | no change in the 20 fine bits | as above, with n = 20 (STATUS bit 8) |

The coarse samplers see every tap transition about half a tap before E does (at the
fastest corner and 600 MHz), so they are never behind. When the parities differ they
have seen one transition that E has not, and the decoder takes the interval before
without looking at n. This holds while the lead is more than zero and less than the
shortest interval. A test of n against half an interval would be wrong here. With a
6-step interval and a lead of 4.4 steps, a reference edge 1.6 to 6 steps into the
interval shows differing parities, and below 3 steps such a test would pick the tap
two intervals away.

The per-cycle path is the first change, a look-up of the start and an add. The eight
starts are recomputed from the table and NORM one a clk_sys cycle by a single
multiplier, so a write of TDC_TABLE or NORM is in use within eight cycles. Write the
table while the loop does not track.

The `tdc` bench decodes its words through `benches/tdc_decode_tb.sv`, which takes
the table as `+widths=` and 16 hex digits (interval 7 first, the register's Q5.3
widths) and uses the reset table when you leave it out.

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
| 15 | TDC_TABLE | 0x0047 | E's interval widths: a write sets interval [15:13] to the width [7:0] in fine steps, unsigned Q5.3; a read gives the index, five zero bits and the width of the last entry written; every width resets to 71 (8.875 steps) |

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
preset), GAIN, NORM, the eight TDC_TABLE entries (unless the intervals are taken as
equal) and PHASE_OFFSET, then write CTRL with enable and restart set. The
restart loads the reference phase from the measured DCO phase plus PHASE_OFFSET and
preloads the integrator with the tracking code of CODES. Band search and gain
calibration, which will set these values themselves, come with the sequencer.

## Benches

| Bench | Source | Runs | Prints |
|---|---|---|---|
| `dco` | `benches/dco.sp`, `benches/dco_post.py` | short settled windows: at -40 and 125 C at every corner, both range ends and the steps and spans from acquisition codes 0, 15, 31 and 55; in 8 mismatch samples at typical, every acquisition carry, the steps 0 to 1, 1 to 2 and 3 to 4, and codes full; in every run, the tracking 127 to 128 step and the worst carry followed in time, and the tail current of the stopped ring at both codes of every tracking segment step and binary carry, at acquisition 14. `make dco-sweep DCO_CORNER=typ` (or `slow`, `fast`) runs all 128 windows at one corner | `f_min_mhz`, `f_max_mhz`, `track_over_acq`, `track_step_error_lsb` (worst step against the mean LSB, span over 255), `glitch_track_mui`, `glitch_acq_mui`, `tail_v`, `settle_ns` |
| `startup` | `benches/startup.sp`, `benches/startup_post.py` | bias, DCO at the power-up codes and tap buffers with both supplies and the enable ramped from zero over 100 ns, at -40, 27 and 125 C at every corner | `settle_ns`, `bias_ns`, `f_final_mhz`, `bias_wait_margin` |
| `loop` | `benches/loop.py`, `benches/loop_harness.sv`, `benches/loop_settle.sv` | preset search on the oscillator and one calibration point on the whole analog top; then, at typical, the closed loop on transistors with the logic in Icarus through `d_cosim`, started 0.25 cycle from lock; at slow and fast, a settling run of the logic around behavioural blocks fitted at the corner and ten reference cycles on transistors | `locked` and the figures behind it |
| `tdc` | `benches/tdc.py`, `benches/tdc_decode_tb.sv` | bias, DCO at fixed codes, tap buffers, reference buffer and TDC (the counter replaced by its input load); the reference at half a DCO period plus 5 ps sweeps one DCO period at about 600 MHz in steps under 10 ps, every flop read just before its next evaluating edge; words decoded by the RTL decoder in Icarus; code density for step, span and DNL. `TDC_SWEEP=full` sweeps two periods at 400 and 600 MHz for the decode row, by hand (about 36 CPU-minutes) | `step_ps`, `span_ps`, `dnl_lsb`, `interval_0_ps` to `interval_7_ps`, `decode_600_one_period_lsb`, and `decode_error_lsb` from the full sweep |
| `crossings` | `make crossings`, `benches/crossings.toml` | `dco`, `startup` and `loop` once at each crossing corner, outside CI | the same figures, recorded in `doc/crossings.rst` |

At typical, `loop.locked` is 1 only when the first tracking error after the restart is
at least 0.2 cycle, the lock flag is set and held to the end, and the phase error stays
within 0.05 cycle over the last 32 reference cycles. The bench also measures the phase
of `clk_out` against `ref_in` on the waveforms, as a check that does not rely on the TDC.

At slow and fast the whole lock would take longer than a run may (EBERING design note,
Simulation budgets), so two runs stand in. The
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

### Running a bench by hand

`make deck BENCH=NAME CORNER=CORNER` writes a bench for one corner of
`signoff/ebering.limits.toml` (`typ`, `slow` or `fast`) into `build/deck/NAME_CORNER/`.
The folder holds `header.sp` with the kit's model libraries for that corner, its
temperature and its supply (`vdd`), `netlist.sp` with the netlists of the cells that
the bench uses, and a copy of the kit's `.spiceinit` with the kit's path filled in, so
the run does not depend on `PDK` in your environment. `TEMP=-40` or `TEMP=125`
replaces the corner's temperature, as the rows judged at both temperature ends need,
and is added to the folder's name. A run by hand is nominal, with no mismatch sample.

For the `dco` and `startup` decks the target also writes `run.sp`, the deck with the
header, the netlists and the kit's standard cells in place of what `signoff` supplies.
You run it in its folder and read it from the project's root:

```
make deck BENCH=dco CORNER=slow
cd build/deck/dco_slow && ngspice -b run.sp > run.log; cd -
python3 benches/dco_post.py build/deck/dco_slow
```

`python3 benches/startup_post.py build/deck/startup_slow` reads a start-up run in the
same way. `make dco-sweep` writes its deck with the same recipe. At slow, 125 C the
`dco` deck written this way printed the same figures as the `signoff sim` run in the
results table (184.5 and 941.6 MHz, 17.8 and 1.59 mUI, 0.268 V, 8.4 ns), in 93 s of
wall time on a loaded machine.

The `tdc` and `loop` benches are scripts that write their own decks. For them the
target writes `header.sp` and `netlist.sp` and then runs the script in the project's
root with the variables that `signoff` would set: `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`
and `SIGNOFF_DIR` name the two files and the folder, and `SIGNOFF_CORNER`,
`SIGNOFF_PROCESS`, `SIGNOFF_TEMP` and `SIGNOFF_VDD` give the corner. The script prints
its progress and its figures, and takes about as long as its run in the table below.
`TDC_SWEEP=full make deck BENCH=tdc` runs the two-period decode sweep.

### CPU time

CPU time on one thread, from the clean-clone CI run of `bash .ci/run` (each run's
time from its first to its last file; every run is one ngspice thread, and `signoff`
ran eight at a time on eight cores):

| Bench | Runs | Each | Total | `minutes` |
|---|---|---|---|---|
| `dco`, temperature runs | 6 | 3.1 to 3.7 min | 20.1 min | 7 |
| `dco`, mismatch samples | 8 | 4.8 to 5.7 min | 42.0 min | 7 |
| `startup` | 9 | 2.2 to 4.8 min | 31.3 min | 10 |
| `tdc`, corners | 3 | 15.4 (typical), 12.5 (slow), 21.5 (fast) min | 49.3 min | 25 |
| `tdc`, mismatch samples | 8 | 7.3 to 15.0 min (four stopped early) | 104.8 min | 25 |
| `loop`, typical (whole lock) | 1 | 39.1 min (closed loop 34.6 min of CPU at 2.03 s a simulated ns) | 39.1 min | 55 |
| `loop`, slow and fast (two runs) | 2 | 17.1 and 26.2 min (ten-cycle runs at 2.05 and 3.32 s a simulated ns) | 43.3 min | 55 |
| all of `signoff run` | 37 | | 330 CPU-minutes, 62 minutes of wall time | |
| `make test` | | | about 1.5 min | |

Counted as runs times `minutes`, as the EBERING design note counts its budget
(section Simulation budgets), the benches hold 628 CPU-minutes against its 310 for the
whole specification, and the `tdc` and `loop` benches' 25 and 55 minutes are over its
4 and 20 for those benches. The typical lock's CPU is over the 20 minutes, and the
co-simulated loop runs at about 2.0 s a nanosecond against the note's 1.0, so the rate
work goes on (`signoff/pending`, `loop-cpu` and `cpu-budget`). The CI run's wall time
of 62 minutes is over the 30 that CI aims at. `make dco-sweep` (all 128 windows at one corner) took about 12 to 16 minutes of wall
time on a loaded machine.

## Open items

Everything that is not built or not met yet is listed, with its reason, in
`signoff/pending`. The design's budgets are in the EBERING design note
(`doc/design.rst`), the design review's findings and the run that covers each are in
`doc/design_review.rst`, and the failures met on the way are in `doc/failures.rst`.
