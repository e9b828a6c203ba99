Design failures
===============

Each note gives what failed, its cause and the fix. They are kept so that the same
slip is not made twice.

Closed loop
-----------

Lost preset write
   The first register write of the co-simulation harness (CODES) went nowhere, so the
   loop restarted at the reset acquisition code 32 (about 660 MHz) and the phase error
   wrapped every cycle. Cause: the write came while the logic's own two-flop reset
   synchroniser still held its registers in reset. Fix: the harness waits two clk_sys
   cycles after releasing ``rst_n`` before it writes.

Two cycles a register write
   The preset took twelve reference cycles instead of six. Cause: the harness's write
   task waited for one falling edge to set up and another to clear. Fix: one write a
   cycle, with ``reg_we`` cleared once after the last.

Behavioural TDC front end
   With the transistor DCO and a behavioural TDC in Verilog, the loop corrected the
   0.25-cycle start and settled, then saw a false one-tap step and walked away. Cause:
   the behavioural model timed the last E transition from all eight taps, so the skew
   between a tap buffer's two outputs moved it near a tap boundary. The real E is the
   XOR of taps 0 to 3 only. The behavioural stage was dropped once the transistor TDC
   was in; the waveform showed the loop's correction to be right.

Simulation time of the closed loop
   The first full analog top simulated at 5.7 s of CPU for each nanosecond, so the
   1.04 us lock run would have taken about 100 minutes. Cause: the TDC alone holds
   about 940 of the loop's 1,490 MOSFETs (complementary slow lines and 16-transistor
   sense-amplifier flops with differential inputs, chosen for equal rising and falling
   sampling), and every kit MOSFET costs about 12 us of CPU each Newton iteration.
   First fix: every deck of the bench uses a 40 ps maximum step (50 steps a 500 MHz
   cycle) and ``reltol=2e-3``, which shift the frequency by about 0.1 % in every deck
   alike, and the preset takes fewer register writes. The rate fell to 3.9 s a
   nanosecond. The fixes below and leaner TDC and counter cells took it further.

Co-simulation at twice the time points
   The loop deck took 991 time points and 4,620 Newton iterations for 20 ns of the
   typical top, against 539 and 3,077 for the same top at fixed codes, with about a
   fifth of its steps rejected. Cause: ngspice cuts ``trtol`` from 7 to 1 as soon as
   a deck holds an XSPICE A device (its log says "Reducing trtol to 1 for xspice 'A'
   devices") and ignores ``.option trtol`` after that. An A device alone on a grounded
   node gave the same count, so neither the bridges nor the logic were at fault. Fix:
   the loop deck sets ``xtrtol=7``, which gives 539 time points and 3,163 iterations.

KLU and the first operating-point matrix
   KLU cut the top at fixed codes from 1.9 to 1.6 s of CPU a simulated nanosecond
   (60 ns, typical). With it, a few decks reported a singular matrix at a node whose
   devices are all off at zero volts (a bit-driver output, a model's internal noise
   node) before ngspice stepped gmin and found the operating point. Fix: the bench
   accepts that warning only before the operating point is printed, and fails a run
   that reports one during the transient.

Loop still over its time after the lean cells (open)
   With the lean TDC flops (938 to 792 MOSFETs in the TDC) and the ripple counter
   (230 to 131), the top holds 1,242 MOSFETs, and the closed loop of the ``make loop``
   run at typical took 1,541 s of CPU for 1,020 ns, 1.51 s a simulated nanosecond,
   with two other simulations on the machine. The whole bench took 28.4 minutes
   against the plan's 15 and the rate targets of 0.8 s a nanosecond (top at fixed
   codes) and 1.0 s (co-simulated loop). Cause: the kit's MOSFET model costs the same
   for every device, and the TDC with its vernier lines is still the largest block.
   Not fixed yet. The bench has 40 minutes in CI meanwhile.
   With the rebuilt vernier (three inverters a slow step on both lines of a pair, two
   a fast step) the closed loop of the clean-clone CI run at typical took 34.6 minutes
   of CPU for 1,020 ns, 2.03 s a simulated nanosecond, and the bench 39.1 minutes, so
   its time is now 55 minutes. The ten-cycle runs took 2.05 s a nanosecond at slow
   and 3.32 s at fast, where trtol 3 is needed.

Looser voltage and current tolerances gave nothing
   To cut the Newton iterations of the top (about 5.7 a time point at fixed codes),
   40 ns of the calibration deck ran at vntol 1e-4 and abstol 1e-10, and at vntol
   1e-5 and abstol 1e-11. The iterations went from 6,120 to 5,932 and 6,062 on the
   same 1,060 time points, and the CPU from 56.6 s to 60.3 s and 66.8 s, so the
   defaults stay. The time points are set by the 40 ps maximum step, not by the
   truncation error.

Ring fast for 60 ns after a start
   Started from the operating point, the oscillator at acquisition 17, tracking 189
   read 498.7 MHz over 20 to 40 ns, 496.7 MHz over 40 to 60 ns and 496.2 MHz from
   then on. Cause: the common tail rises by about 50 mV when the ring starts to
   oscillate, and that step reaches ``vbias_acq`` through the overlap capacitance of
   every acquisition source, which lifts it by about 4 mV; the line then recovers with
   a time constant near 25 ns. Starting the bias lines alone from their settled values
   did not help, since the kick still came. Fix: every oscillator and top deck starts
   ``vbias_acq``, ``vbias_trk`` and the tail from the values of the last settled run
   (``.ic``), which puts the ring within 0.1 MHz of its settled frequency after 20 ns.

Codes at their reset values before the preset
   The loop's codes sat at their reset values (acquisition 32, about 650 MHz) for
   eight reference cycles until the preset writes came, then jumped to the preset, and
   the jump disturbed the bias for tens of nanoseconds. Fix: the power-up codes are
   parameters of the logic (``RESET_ACQ``, ``RESET_TRK``), and the bench builds the
   logic with its preset as power-up codes, so the codes stand from the first instant.

Unknowns in the logic log
   The harness logged a line on every clk_sys edge from time zero, and its first line
   held unknowns that the bench's reader refused, so a finished run failed on its own
   log. Fix: the harness logs only once the logic's reset is released.

Preset near a rail
   The preset search took the highest acquisition code below the target, which can
   leave the target almost a whole step above it: acquisition 17 gave 491.0 MHz at
   mid tracking and a preset tracking code of 237, 18 codes from the rail. Fix: the
   search takes the nearer of the two codes around the target (acquisition 18,
   502.2 MHz, tracking 101).

Preset measured before the bias settled
   In the first full transistor run the loop started 0.25 cycle away as planned and
   moved its codes the right way, but the phase error grew to 0.45 cycle before the
   integrator turned it, and it was still at 0.39 cycle when the run was stopped after
   475 of its 1,040 ns. That run used an earlier tracking-bias mirror (2.2 um, now 1.6 um).
   Cause: the preset frequency was measured 15 to 30 ns after a start from the DC
   operating point, while the bias and the tail node settle over a few hundred
   nanoseconds once the ring runs. A sweep of the reference against the whole analog
   top at fixed codes showed the ring falling from 499.7 MHz to about 496 MHz over
   the first 100 ns, and the same sweep showed the TDC itself right (decoded phase
   within plus or minus 0.03 cycle of the waveform's, parity agreeing at every edge,
   ten counts a cycle). Fix: measure the preset point after the bias has settled and
   start the loop deck from those settled bias voltages, which the specification
   allows (preset codes and voltages).

No operating point at slow and fast
   The whole analog top found no DC operating point at slow (ss, 1.14 V, 125 C) or
   fast (ff, 1.26 V, -40 C): dynamic and true gmin stepping and source stepping all
   failed, with singular matrices at nodes whose devices are all off (an input of a
   counter flop, a bank driver, a tap buffer). The oscillator alone solved. Without
   KLU it failed the same way. Cause: at the ring's DC balance every tap buffer's
   outputs sit high, so ``clk_dco`` stands still, and the internal nodes of the
   counter's ripple bits, which reset does not reach, have no DC path to a rail; the
   counter alone failed the same way at slow. Fix: ``.option rshunt=1e12`` in every
   deck of the loop bench, a leak of about 1 pA a node, and the top then solves at
   both corners. A reset that reaches every ripple bit would remove the cause.

Time step too small at fast
   The ten-cycle transistor run at fast stopped 46 ns in with "Timestep too small"
   and a singular matrix at an acquisition bank driver, before any code had changed,
   both with KLU and without. The same deck ran through at reltol 1e-3 or with a
   20 ps maximum step. Fix: the ten-cycle run uses reltol 1e-3, which costs about
   20 % more on a run of 380 ns.

TDC misread in the ten-cycle run at slow (open)
   At slow (acquisition 26, tracking 188, vernier step 29.9 ps) the ten-cycle run
   corrected the 0.25-cycle start as the behavioural settling run did, within
   0.015 cycle a cycle, until the decoded error jumped from +0.065 to -0.144 cycle in
   one reference cycle at 335 ns. The waveform shows no such jump (0.156 of the
   0.25 cycle corrected at the end), so the decode was about two taps wrong, and the
   loop pulled the tracking code from 200 to 174. The run fails ``short_sign_ok``.
   With the repaired DCO and the preset held in place (``signoff sim`` at slow,
   acquisition 18, tracking 77, vernier step 29.2 ps, preset +0.18 MHz), the decoded
   error stayed at 0.25 cycle for two cycles after the restart and then jumped to
   0.388 cycle at 215 ns, while the waveform's phase moved the correcting way by
   0.039 to 0.060 cycle a cycle. The loop then drove the tracking code from 98 to 110,
   and the decoded phase strayed 0.333 cycle from the waveform's. The counter and
   sign checks pass. Cause not found yet; the ``tdc`` bench's decode row at slow is
   the test for it.

Preset off at slow after the DCO repair
   With the repaired DCO, the ten-cycle run at slow (acquisition 18, tracking 62) ran
   1.06 MHz under the frequency that the calibration point had measured in place
   (500.24 MHz at tracking 65, 40 ns of the top). Two causes read the ring fast. The
   search's 40 ns points start from another code's settled values, and at slow
   ``vpre`` and the follower's filter node settle with a time constant near 25 ns, so
   a 120 ns run at acquisition 18, tracking 65 settled at 498.86 MHz, 1.1 MHz under
   what the search's points gave. Every top deck also started the ring from its DC
   balance, where the tail sits low. The tail recovers within 10 ns once the ring
   runs, but it pulls ``tail_f`` and ``vpre`` down on the way, and an oscillator
   started that way at slow ran 1.16 MHz fast 20 to 30 ns in. Fix: a 120 ns
   oscillator run at the preset codes, read over its last 40 ns, corrects the
   tracking code and gives the calibration point its start values, and every deck
   that starts from settled values starts the ring in a Johnson state (``s[0]`` and
   ``s[1]`` high, ``s[2]`` and ``s[3]`` low, ``s_b`` the complement). Started that
   way, the same oscillator read 499.93 MHz from 10 ns on, and the calibration point
   at slow read 500.058, 500.005 and 499.997 MHz over 10 to 20, 20 to 30 and 30 to
   40 ns. The ten-cycle run then held its preset to +0.21 MHz, and to +0.18 MHz once
   the calibration point shared its numerics (below). The settled run costs 23 s of
   CPU at typical and 24 to 40 s at slow and fast.

Time step too small at fast after the DCO repair
   With the repaired DCO the ten-cycle run at fast (acquisition 13, tracking 166)
   stopped on "Timestep too small" at 225.76 ns, at reltol 1e-3, and from the settled
   preset (tracking 164) at 265.70 ns. Both stops came 0.7 ns after a reference edge,
   while the coarse samplers and the vernier resolved. The last accepted steps were
   the 40 ps maximum, across which the E-path latch outputs (``lza[2]``, ``lzb[2]``),
   both vernier lines (``fc[10]``, ``fl[10]``, ``sa[17]``) and a tap buffer swung by up
   to 1.16 V. The next time point took 1,414 Newton iterations before the step fell
   to 5e-23 s, and ngspice gave "cause unrecorded", since the kit's PSP devices record
   no trouble node. The first deck had 6,173 accepted and 453 rejected time points
   and took 459.5 s of CPU (2.03 s a simulated nanosecond), the second 485.5 s
   (1.83 s). Cause: trtol 7, which the loop decks set back from the 1 that ngspice
   gives a deck with XSPICE devices, let 40 ps steps cross edges of 10 to 20 ps at ff,
   -40 C. Fix: the ten-cycle run uses trtol 3, which ran both decks through in 941
   and 950 s for 380 ns (2.48 and 2.50 s a nanosecond). trtol 5 ran the second deck
   through at 1.95 s a nanosecond, but the full bench run at fast (tracking 163) then
   stopped the same way at 305.87 ns. Gear integration also ran the second deck
   through, at 2.55 s a nanosecond, but the ring ran 1.9 MHz under the trapezoidal
   runs at the same codes (497.9 MHz), so it is not used. With trtol 3 the bench's
   ten-cycle run at fast (``signoff sim``, tracking 161) ran through in 858 s of CPU,
   2.26 s a simulated nanosecond on a loaded machine.

Calibration point and ten-cycle run at different numerics
   With trtol 5, the first full bench run at fast held its preset to +0.346 MHz,
   against the frequency that the calibration point had read in place (499.918 MHz at
   tracking 165, corrected to 166). Cause: the calibration point ran at reltol 2e-3
   and trtol 7, the ten-cycle run at reltol 1e-3 and trtol 5, and the truncation
   tolerance moves a ring of this speed by about 0.1 %. The same loop deck at fast
   gave 499.80, 500.15 and 500.34 MHz before the restart at trtol 7, 5 and 3. Fix: at
   slow and fast the calibration point runs at the ten-cycle run's reltol and trtol.
   At typical both keep reltol 2e-3 and trtol 7. The point then read 500.475 MHz at
   fast (tracking 165, corrected to 161) and the ten-cycle run held its preset to
   +0.007 MHz. The point costs more at the tighter settings: 133 s of CPU at fast
   against 49 s, and 79 s at slow against 54 s.

Decoded phase near its bound at fast
   In the same first run at fast the decoded phase strayed 0.069 cycle from the
   waveform's at the ninth cycle, against the 1/16 cycle bound, after following it
   within 0.054 cycle. The gap grew steadily over the run rather than in one jump, as
   the error crossed bins of the vernier, whose widths alternate from 2.5 to 33 ps at
   fast (``tdc_span``). The final run at fast (tracking 161) stayed within 0.059
   cycle. The margin is small until the vernier is repaired.

Stopped transient taken for a finished run
   When the ten-cycle run at fast stopped, the bench went on and failed on "3 counter
   samples after the restart, need 10". Cause: ngspice writes a stopped transient at
   the end of its progress line ("doAnalyses: TRAN: Timestep too small"), without the
   "Error" prefix that the bench looked for. Fix: the bench also refuses a log that
   reports a time step too small or aborted simulations.

Bracketed node names
   ``wrdata`` refused ``v(xana.xtdc.sa[1])``. Cause: ngspice reads brackets as a
   vector index. Fix: probe names with brackets are quoted.

Start-up
--------

Start-up run over its CPU
   The first start-up deck (200 ns ramp, 1.5 us at a 25 ps maximum step, one kit
   buffer for each code bit) took 502 s of CPU at typical against 3 minutes. Cause: the
   step limit set all 60,000 time points, and the code buffers held 72 of the deck's
   311 MOSFETs. Fix: a 100 ns ramp, a 40 ps step, one buffer for the set code bits and
   one for the clear bits, and a fixed stop at 600 ns. With the default reltol (below)
   a run takes 89 to 180 s of CPU over the three corners at -40, 27 and 125 C.

Frequency wander read as settling
   With the loop bench's ``reltol=2e-3`` the start-up run at ff, 27 C gave a settling
   time of 315 ns, and the same deck run to 1 us never settled. Its 20 ns windows
   wandered between 784.2 and 786.0 MHz from 400 ns on, while both bias lines and the
   tail stayed within 10 uV. Cause: the relaxed tolerance, whose frequency error drifts
   over hundreds of nanoseconds by more than the 0.1 % band. Fix: the default reltol,
   with which the windows stay within 0.04 % and the run settles 218 ns after the ramp.
   It costs 175 s of CPU there instead of 101 s.

Tracking bias probe read the ring's ripple
   A 1/4 um probe on ``vbias_trk``, which sits near 0.2 V, carried 0.06 to 0.17 uA
   that followed the ring rather than the bias. Cause: in weak inversion its channel
   current was smaller than the current that the ripple on the line couples through
   its gate overlap. Fix: a probe of sixteen 0.3/1 um units, and probe currents
   averaged over 20 ns centred on each sample before the 90 % point is taken.

Analog top without an operating point at slow and fast
   The whole analog top at fixed codes (acquisition 18, tracking 103) found no DC
   operating point at ss, 1.14 V, 125 C. Dynamic gmin stepping, true gmin stepping,
   source stepping and the transient fallback all failed after 9 minutes of CPU, with
   every node at NaN. Earlier runs found the same at ff, 1.26 V, -40 C. Cause: a ring
   has no stable DC state, and its balanced point (every ``s`` and ``s_b`` at 0.68 V at
   ss, 0.79 V at ff) leaves both outputs of every tap buffer high, so clk_dco stands
   still, high. The counter's ripple bits are TSPC toggle cells whose reset reaches
   only the retime path. With the clock stopped, their dynamic nodes (``a`` and ``b``
   in each bit, and the next bit's clock) can be left with no DC path to either rail,
   so only leakage sets them. The counter alone, with clk_dco high, reset asserted and
   fref low, failed the same way at ss, 125 C and converged at ff, -40 C only by source
   stepping, with ``count[5]`` high under reset. The TDC alone with every tap high
   converged at both corners, and so did the bias, ring and tap buffers alone. Fix,
   shown on the calibration deck and not yet in ``benches/loop.py``: vddd is held at
   zero in the operating point and ramps over 20 ns, while the ring already runs on
   vdda from its settled bias (``.ic`` as before). The bias enable and the code drivers
   are fed from vdda for this, and the reference and the reset release come after the
   ramp. The digital blocks then start from a dead supply with their clock running, so
   no dynamic node is set by leakage alone. The top then ran 60 ns at every corner with
   no convergence failure: 499.9 MHz at typical (106 s of CPU), 427.7 MHz at ss, 125 C
   (76 s) and 512.8 MHz at ff, -40 C (122 s), each over 30 to 60 ns. Ramping vdda and
   vddd together from zero over 100 ns, as the start-up bench does, also ran (ss, 125
   C: 290 ns, 288 s; ff, -40 C: 250 ns, 361 s), but the bias then settles within the
   run, which adds 200 to 300 ns to every top deck. A reset that reaches every ripple
   bit would also give the counter a DC state.

TDC and counter
---------------

Decode far off with the first vernier
   A reference sweep of the whole top over two DCO periods (acquisition 17, tracking
   189, typical, 400 edges 10 ps apart) decoded up to 13.6 fine steps from the
   waveform's phase with the step that the loop bench measured, and parity disagreed
   at 90 of the 400 edges. The first vernier's step also came to 56.5 ps at ss,
   1.14 V, 125 C, above the 45 ps limit. Cause: the bench timed one slow stage
   between adjacent nodes and read 38.6 ps against a code spacing of 23.7 ps, and the
   two-inverter stages were slow at ss. Fix: the lean TDC below, and a step measured
   over two stages of one chain (22 to 23 ps in place at typical).

Single slow line against its own mid node
   Rising and falling E were sampled 40 to 50 ps apart. Cause: the mid node leads the
   stage output by one inverter, so the pair crossed near 0.2 V for a rising E and
   near 1.05 V for a falling one, and the NMOS-input flop decided late at the low
   crossing. A local inverter on the output failed the same way, and a fixed
   mid-supply reference gave 9 to 10 ps with 25 ps more for each 50 mV of reference
   error. Fix: a complement slow line, so the flop compares two nodes that switch
   together and cross at mid supply.

Precharge shared along the vernier
   With one precharge for every flop, the flops returned stale or wrong bits. Cause:
   between the reference edge and its own clock a flop floated, and every E edge
   coupled charge into its input nodes. Fix: each flop precharges on its own clock and
   keeps its set-reset output.

Twisted fast lines out of step
   Odd and even fast steps alternated by 28 ps. Cause: a twisted pair keeps any skew
   between its heads and alternates it, and the clocked line's rising edges are slower
   because it carries the flop tails. Fix: a dummy tail on every complement node and a
   splitter (``tdc_split``) whose single inverter leads the two-inverter output by half
   that difference. About 6 ps of alternation is left at typical and 10 ps at ff,
   -40 C. The splitter moves the timing by about 185 ps per um of that inverter. The
   twisted fast line and the splitter have since been replaced by a single line
   ("Vernier rebuilt from equal inverters").

Slow single inverters swallowed E pulses
   Slow steps of about 105 ps behind two-inverter fast stages swallowed 200 to 300 ps E
   pulses at ss in a 20-stage test. Fix: single-inverter steps on both lines. That
   vernier still lost E at ss, see "Vernier dead past its third stage".

Calibration deck stopped at reset release
   With the splitter inverter at 0.51 um the top at fixed codes stopped at 2.06 ns with
   "timestep too small" on ``vdda``. 0.52 and 0.53 um run, as did the first TDC. The
   cause was not found. The 0.52 um size runs in the 60 ns top with KLU and in 30 ns
   with the default solver. The splitter has since been removed.

Ripple slower than the sample window
   The first ripple counter, whose sample window closed just after the falling
   clk_dco edge, gave 6 wrong samples in 70 at ss, 1.14 V, 819 MHz, at -40 and at
   125 C. Cause: the last bit settled 0.91 to 0.96 ns after the rising edge and the
   window closed 0.96 to 0.99 ns after it. Fix: the window closes through three more
   inverters and a weak ckr pull-up, 1.21 to 1.31 ns after the edge at -40 C, and
   the samplers of the rising-edge bits got 0.3 um pull-downs.

Counter check blind to long ripples
   A first check at 16 + 1/40 DCO periods a reference cycle passed a counter whose
   ripple outlasted the sample. Cause: the count advanced by 16 each cycle, so the
   sample met only four count values and never the 31 to 32 or 63 to 0 carry. Fix:
   16.382 periods a cycle over 70 cycles, so every count value meets the sample.

Partly charged b at ff and 125 C
   The counter miscounted 50 and 65 of 70 samples at ff, 1.26 V, 125 C (1,119 and
   369 MHz). Cause: in the falling-edge bit, node a rose as soon as x fell and turned
   M5 off before b had charged, and the next bit, clocked by b, leaked through its
   half-on clocked PMOS until it toggled. Fix: a weak M3 (0.15/0.26 um), so b charges
   fully first.

Operating point of the ripple chain
   The analog top found no operating point at the typical corner. Cause: with
   clk_dco high and reset asserted, node b of each falling-edge bit floats while x is
   high and clocks the next bit. Fix: MK1 and MK2 hold b low while x is high.
   A single x-gated hold device instead left b at 0.6 to 0.7 V at ss, -40 C, because
   it fought the PMOS stack, so MK1 is in series with MK2 (gate a).

Long-channel window delay
   A window NAND and inverter with L = 0.5 um gave 38 wrong samples in 70 at ss,
   125 C, 819 MHz. Cause: the long devices slow down when hot while the ripple is
   slowest cold, so at 125 C the window closed past the next bit 0 change. Fix:
   short-channel delay inverters (L = 0.2 um) and a NOR window.

Late count read at the slow corner's low end
   The first counter's sample register was clocked by ckr, which at ss, 125 C,
   169 MHz came after clk_sys, so the logic read 26 of 71 samples one cycle late and
   2 wrong. The windowed samplers of the ripple counter settle before clk_sys there
   (71 of 71 read right), with outputs quiet 0.74 ns before the read.

Fine step alternates and late stages misread (open)
   Code density from one period at 600 MHz gave bin widths that alternate between
   adjacent stages: 2.5 to 33 ps about a mean of 13.1 ps at ff (first ``tdc`` run at
   fast, 1.0 ns high time, 97 % of a period covered), and 5.7 to 50.2 ps about
   21.6 ps at typical (by-hand run with Gear and direct feeds, 1.55 ns high time,
   largest phase gap 25.5 ps). DNL was 1.53 and 1.32 LSB, and the RTL decoder was off
   by up to 9.0 and 6.0 fine steps. At typical the first change in a word came at the
   same stage for E transitions up to 270 ps apart, so stages decide out of order.
   The 18.3 ps step at ff came from the free-running delays of the two lines;
   the sampling step found here is 13.1 ps, so the 19 bins span 248 ps, which matches
   the 249 ps found by hand, under the 312.5 ps row.
   With the rebuilt vernier ("Vernier rebuilt from equal inverters") the bins no longer
   alternate between neighbours, but one period at typical still spreads them: 12.1 to
   44.0 ps about 26.5 ps at 397.7 MHz (DNL 0.66 LSB, decode error 1.02 LSB) and 6.4 to
   38.9 ps about 25.9 ps at 605.2 MHz (DNL 0.75 LSB, decode error 1.22 LSB, with a 22.4
   ps phase gap). A wide bin 3 next to a narrow bin 4 came back in two runs, so part of
   the spread is the vernier's; the 10 ps grid crossed by eight E transitions a period
   adds a few ps to every bin.

Top without an operating point at ss and ff
   The ``tdc`` bench's deck, the whole top at fixed codes, found no operating point at
   ss, 1.14 V, 125 C (gmin and source stepping failed near ``xtdc.fl[13]`` and a coarse
   flop's ``sb``), and in most runs none at ff, 1.26 V, -40 C, where the transient
   operating point also stopped with "timestep too small" at ``vdda``. Cause: at the
   ring's DC balance every tap, E and both vernier lines sit near mid supply, where
   the long inverter chains leave the Newton matrix nearly singular. A Johnson state
   on the ring's nodes (``.ic``, every ``s`` low and every ``s_b`` high) finds the
   point at ss but loses it at typical, where the counter's ripple chain then fails.
   At ff, ``.option rshunt=1e9`` (1 nS from every node to ground) found it when
   nothing else did. Fix: the bench tries a plain start, then the Johnson state, then
   the Johnson state with the shunt, and keeps the first that converges.
   The ``tdc`` bench now leaves out the counter, whose inputs it replaces with their
   loads, and its decks find the operating point at every corner with a plain start.

Runs stopped on a timestep (open)
   Sweep runs stopped on "timestep too small" at ``vdda`` after 20 to 360 ns, at ff
   and at typical, with trapezoidal and with Gear integration, with and without the
   shunt, and at reltol 2e-3 and 1e-3, while runs of the same decks at every corner
   also finished. With ``vdda`` and ``vddd`` straight from their own sources and Gear
   integration a run at ff stopped at 285 ns on ``xtdc.sa[20]`` instead. Not fixed yet.
   The sweeps of the rebuilt TDC without the counter stopped the same way at ff (113
   and 119 ns, reltol 1e-3, with and without 7 pF of decoupling on each supply) and
   once at typical (188 ns, reltol 2e-3, no decoupling), while typical with the
   decoupling ran through. The fast corner now runs with a 20 ps maximum step.
   In the first ``signoff sim`` of the bench at typical, one of the eight mismatch
   samples stopped the same way at 101 ns (trtol 7, reltol 2e-3). The loop's ten-cycle
   runs at fast needed trtol 3 for the same stop, so every sweep now runs at trtol 3,
   which costs about 36 % more a simulated nanosecond.

Phase gap on the 10 ps grid
   The same typical run swept one period at 604.7 MHz on a 10 ps grid and refused its
   own sweep with a gap of 20.7 ps, over the 20 ps that it accepts, and the patched
   copy for the fault did the same (20.9 ps). Cause: the ring's phase at successive
   edges wanders a few ps about the planned advance. Fix: an 8 ps grid, with 25 % more
   edges.

Sweep stalled with Gear and direct feeds
   A sweep at ff integrated by Gear, with ``vdda`` and ``vddd`` straight from their
   sources, ran the ring at 601.5 MHz against 604.3 MHz in its oscillator run
   (trapezoidal, 1 ohm feeds), so the phase advanced by under 1 ps a reference edge
   instead of 8 ps and 162 edges covered 0.04 of a period. The two changes were not
   tried apart. Fix: the sweep deck keeps the oscillator run's integration and feeds.

Ring stalled after a start from zero
   With the operating point skipped (``uic``) and the bias lines and tail started from
   settled values, the ring ran two cycles and stopped for 23 ns at ff, and crept from
   105 to 400 MHz over 50 ns at typical. The bench does not start that way.

Sweep short of a whole period
   The first ``tdc`` runs at ss and ff failed their own coverage check, with gaps of
   12.1 and 50.2 ps in the swept phase. Cause: the reference period was set from the
   oscillator run, and in place the ring ran 0.14 MHz slower at ff and drifted by
   0.4 MHz over the sweep at ss, so the phase fell short of a whole period. Fix: an
   8 ps grid, and enough edges to cover the period at a 1 ps slower advance a DCO
   period (2 ps for a reference of an odd number of half periods). The ring's phase
   at successive edges also wanders by a few ps (4 to 15 ps for an 8.5 ps advance at
   typical), so the bench prints the largest gap and refuses only gaps over 20 ps.

Words read before the last stages decided
   At typical, with the reference high for 1.2 ns, 81 bits of 261 words were read
   within a quarter of the supply from mid rail, and the last stages showed tails such
   as ``0101`` that no E waveform gives. Cause: the words are read on the falling
   reference edge, and the reference reaches the last flop about 1.0 ns after its
   rising edge at typical (1.4 ns at ss), which left the flop too little time to
   decide. Fix: a high time of 1.55 ns at typical, 1.85 ns at ss and 1.2 ns at ff.
   The bench now reads each flop just before its own next evaluating edge, so every
   flop has its whole high time to decide and the reference needs no long high time.

Vernier dead past its third stage at ss and 600 MHz (open)
   In the first ``tdc`` run at ss, 1.14 V, 125 C (acquisition 41, 597.9 MHz in place,
   201 reference edges over one period), ``fine[3]`` to ``fine[19]`` never rose, while
   E switched rail to rail with intervals of 184 to 229 ps and ``fine[0]`` to
   ``fine[2]`` followed it. The code density gave a span of 160 ps. The slow line has
   not been probed yet. Its single-inverter stages, loaded by the 2.4 um flop inputs,
   are the first suspect: a slow stage takes about 107 ps there (a fast stage of
   63 ps, measured at ss, plus the 43.8 ps step), and the shortest E interval is only
   1.7 times that.
   With the rebuilt vernier every stage resolves at ss: at 401.9 MHz the step is 35.0
   ps, the span 665 ps and the decode error 1.07 LSB, and at 607.5 MHz, where the E
   intervals are 164 to 235 ps, the step is 30.0 ps and the span 569 ps, but the decode
   error is 7.4 LSB (one period each, the 600 MHz sweep with a 23.1 ps phase gap). The
   164 ps interval is close to the shortest pulse that the slow line carries through 20
   stages at ss.

Two-inverter steps with dummy loads
   A vernier of two-inverter steps on both lines, with dummy inverter inputs on the
   slow nodes to make the step, was tried on a deck of the TDC alone (kit inverters
   from PWL sources for the taps and the reference, 600 MHz). With 0.3/0.6 um line
   inverters and 0.45/0.9 um dummies the sampled step was 8.7 ps at typical. With
   0.5/1.0 um inverters and 0.73/1.46 um dummies on both slow nodes of a step it was
   47 ps at typical, and at ss, 1.14 V, 125 C no stage past the third changed. With
   0.37/0.74 um dummies (21 ps at typical, 28 ps at ss) E pulses of 159 to 181 ps at ss
   shrank to under 50 ps within ten stages. Cause: every loaded inverter is one and a
   half to two times slower than an inverter that drives only its own size, and an E
   interval shorter than about four such delays shrinks at every stage. Fix: the slow
   step is one inverter longer than the fast step, so no inverter carries extra load.

Free-running delays read the step high
   Timing single edges along the free-running lines of the deck above gave 14 to 20 ps
   at typical with 0.3/0.6 um dummies, while code density gave 8.7 ps with larger
   dummies (0.45/0.9 um). Cause: a flop input loads the slow
   line fully only while its clock is high, because before the clock its tail floats
   and the input pair follows the line. An E edge that the reference meets has passed
   every earlier stage while those flops precharged, so only the sampled step counts.
   Fix: the vernier is sized from code density, and the bench keeps the reference low
   for longer than the span before each edge (below).


Vernier rebuilt from equal inverters
   The twisted fast line, the splitter, the dummy tails and the 2.4 um flop inputs
   are gone. A slow step is three inverters on each line of a twisted pair and a fast
   step two inverters of one line, all 0.56/1.0 um and each driving one of its own
   size, so the step is one inverter delay less the flop clock's load on the fast
   line and tracks the inverter delay over the corners. Every fast node rises with the
   reference, so no skew between two heads is carried down the line. The flop inputs
   are 0.6 um and its tail 0.5 um. On the TDC-alone deck (600 MHz, reference one
   period plus 5 ps, 0.5 ns high) code density over a quarter period gave bins of 20
   to 29 ps at typical, 15 to 23 ps at ff, -40 C and 24 to 40 ps at ss, 125 C. The
   first ``tdc`` run at typical (acquisition 8, 397.7 MHz, one period, read again
   after the fix above) gave a step of 26.6 ps, a span of 506 ps, a DNL of 0.56 LSB,
   a decode error of 1.03 LSB, and E intervals of 304 to 324 ps. E pulses of 141 ps
   at ss still shrink below 50 ps within ten stages on the TDC-alone deck, so the
   slow line does not pass the 110 ps interval that the unbalanced XOR once made.

Twisted slow line of three inverters alternated
   With 0.5/1.0 um inverters the bins of the twisted slow line alternated between
   about 20 and 27 ps at typical. Cause: with p twice n the fall was about 3 ps slower
   than the rise, each line of the twist carries two falls in one step and two rises
   in the next, and the crossing that the flop sees leans towards the steeper edge.
   Fix: 0.56/1.0 um, which left about 2 to 3 ps between neighbouring bins at typical.

Last flops read past the end of the run
   The first ``tdc`` runs with the rebuilt vernier stopped with "265 clock edges at a
   flop, expected 266" at typical and 261 of 262 at ss. Cause: the run ended 1.2
   reference periods after the last edge, while the clock of the last flop lags the
   reference by up to 2.1 ns at ss. Fix: each run goes on 3 ns after its last edge,
   and the words are counted from the clock edges that every flop saw.

Ring held at its DC balance
   In eight mismatch samples at ss the oscillator run at acquisition 28 gave no
   crossing in 80 ns. Cause: the ring was solved at its DC balance, where every
   stage sits at the same level, and nothing moved it off. Fix: the ``tdc`` bench
   starts one stage of the ring from a Johnson state (``.ic``, ``s0`` low and ``sb0``
   high) in its oscillator and sweep decks.

Sweep at ff stopped on a time step
   The first ``tdc`` sweep at ff, 1.26 V, -40 C stopped 105 ns in with "timestep too
   small" at ``vdda``, as the loop's ten-cycle run had at reltol 2e-3. Fix: the sweep
   takes reltol 1e-3 at the fast corner.

Whole decode sweep over a run's time
   Two periods at 400 and 600 MHz in 10 ps steps, with the reference at half a DCO
   period plus 5 ps, is about 950 ns of the ring, tap buffers, reference buffer and
   TDC. One period at 400 MHz (265 edges, 350 ns) took 766 s of CPU at typical with
   other simulations on the machine, 2.2 s a simulated ns, so the whole sweep with the
   oscillator search needs about 36 minutes against the 25 that a run may take. One
   period at each frequency took 21.6 minutes at typical, and with the wide-tail fault
   it ran past 25 minutes of wall time. CI sweeps one period at 600 MHz, which serves
   the step, span and DNL rows, and ``TDC_SWEEP=full`` runs both periods at both
   frequencies by hand. The decode row is judged only on the whole sweep.

DCO and bias
------------

Ring at twice the minimum length
   At L = 0.26 um the tail fell to about 0.2 V at 760 MHz and left the banks no
   headroom. Fix: L = 0.18 um, with stronger pull-ups and keepers.

Fixed source too large
   With 30 units the ring ran at 423 MHz at code zero. A later cut of 12 units still
   gave 365.4 MHz at ff, 125 C against the 330 MHz budget. Fix: 6 units of the wider
   acquisition unit (309 MHz at ff, 125 C).

Top frequency capped at ss
   Codes full gave 645.3 MHz at ss, -40 C against 760 MHz, with the acquisition units
   out of saturation on a 0.26 V tail. Fix: ring inputs 20u/0.18u with 12u pull-ups
   and 10u keepers, acquisition units 3u/3u at about 22 uA and 1.2u switches a unit
   (814 MHz at ss, -40 C). Keepers as wide as the inputs cost 18 % of the top
   frequency.

Slow tracking bias line
   Tracking units of 0.15/10 um on a 1.6 uA diode let ``vbias_trk`` recover with a
   time constant of about 140 ns. Fix: 0.3/1 um units and a 256-unit diode.

Tracking switches scaled with weight
   Switch and precharge widths that followed the bit weight (38 um at bit 7) dipped
   the ring by 60 MHz on a tracking step. A single small switch on bit 7 instead
   dropped 13 mV across a weak-inversion source, so 127 to 128 stepped down by 2 MHz.
   Fix: one switch finger for every eight units (the 127 to 128 step is now
   -0.07 MHz).

Precharge body on vdda
   Off units kept conducting for 10 to 30 ns. Fix: precharge body on the tail node and
   1.2 um a unit (body and source on ``vpre`` since).

Tap duty cycle
   A 1 um shifter input against a 0.3 um latch gave a 20/80 duty cycle at ff and
   125 C. Fix: 0.4 um input and 0.4 um latch.

Acquisition bias dip
   ``vbias_acq`` dipped about 2 mV for each unit switched and took 5 to 10 ns to
   recover. Fix: a 17 pF MOS capacitor on the line. It later made the line slow (see
   "Slow recovery of vbias_acq"), and the charge dummies of "Gate charge on
   vbias_acq" took the dip away at its source.

Code inputs loaded by weight
   With one driver chain a switch finger, tracking bit 7 loaded its code input with
   sixteen driver inputs and bit 0 with one, so the logic's driver switched bit 7
   late and tracking 127 to 128 kicked -2.6 mUI at tt, 27 C. Fix: dummy driver inputs
   on every smaller bit up to the largest bit's finger count of its bank (-1.75 mUI,
   and 28 mUI instead of 32 on the carry 32 to 31).

Tuning bench read the span low
   Interleaved tracking ends with 3 ns of settling read ``track_over_acq`` as 1.02
   against 2.2 from static runs. Fix: a monotonic sweep whose settling grows with the
   units switched off. The descending half still reads the tracking-255 end up to
   3.5 MHz high, so longer settling there is still to come.

Code-change glitches over budget
   The first cut kicked the phase by up to 108 mUI on an acquisition carry and by
   54 mUI on a tracking step 127 to 128, against plan budgets of 20 and 2 mUI. Cause:
   each unit that switched off took its inner node's charge from the tail into the
   ring through the precharge device. Fix: every precharge PMOS has its source and
   well on ``vpre``, which a PMOS-input follower on vdda holds near the filtered tail,
   with an NMOS precharge beside each PMOS for the low tail of ss with codes full.
   ``vbias_trk`` carries a MOS capacitor, and each switch finger has its own driver
   chain, with dummy driver inputs so that every code input of a bank carries the
   same load and every bit has the same delay. The worst carry still kicked 32 to
   53 mUI in the ``dco`` bench and settled 25 to 29 ns after it at 125 C. Short decks
   of the bias and the DCO alone (carry 16 to 15, tt, 125 C, 86 ns) split the rest:
   with ``vbias_acq`` and ``vpre`` both held by ideal sources the carry kicked 5.5 mUI
   and settled in 4.3 ns, and with either one ideal it still kicked about 25 mUI. The
   two causes and their fixes are the next two notes. With both, the ``dco`` bench
   gives:

   ========== ===================== ===================== ==========================
   Corner     Worst carry           Tracking 127 to 128   Within 0.1 % after the carry
   ========== ===================== ===================== ==========================
   typ        7.9 / 15.9 mUI        0.00 / 1.15 mUI       11.6 / 4.9 ns
   slow       12.6 / 17.8 mUI       1.50 / 1.59 mUI       14.4 / 8.4 ns
   fast       12.3 / 18.4 mUI       1.18 / 1.24 mUI       11.3 / 3.9 ns
   ========== ===================== ===================== ==========================

   Each pair is -40 / 125 C, from ``signoff sim signoff/ebering.toml dco`` at the
   corner, and every worst carry is 15 to 16. The mismatch samples are in the README
   and in "Carry 7 to 8 under mismatch".

Gate charge on vbias_acq
   A unit that switches off loses its channel, and the gate charge goes onto
   ``vbias_acq``. One unit off (acquisition 17 to 16, tt, 125 C) lifted the line by
   2.9 mV, which took about 5 ns to recover through the diode and kicked the ring by
   36 mUI, as much as the carry 16 to 15, which lifted it by 2.7 mV. The area of the
   excursion is the charge over the diode's conductance, so more capacitance cannot
   help and more diode current costs bias power. Fix: a charge dummy beside every
   unit, an NMOS of two thirds of the unit's gate area (3u/2u) with its gate on
   ``vbias_acq`` and its source and drain on the complement of the switch gate, so its
   channel forms as the unit's vanishes and the other way round. The single-unit step
   then moved the line by 0.4 mV and kicked 17 mUI, with the dummies still on the
   switch gate (next note).

Dummies on the switch driver
   The first charge dummies hung on the switch gate itself, whose second inverter
   (0.15u and 0.3u a finger) then edged so slowly that a carry's units turning on
   lagged those turning off, and the carry 16 to 15 at tt, 125 C kicked -64 mUI. Fix:
   each dummy has its own inverter from the inverted bit, and the acquisition bank's
   second inverters are twice as wide (0.3u and 0.6u), which moved the carry at ss,
   125 C by about 4 mUI.

Off units led by a drooping vpre
   An off unit's inner node sits at ``vpre``, with the tail on the drain of its source
   device, which conducts in weak inversion in proportion to the tail minus ``vpre``.
   A carry's units that switch off take their inner nodes' charge from ``vpre``, which
   then follows the 7 ns tail filter and the follower's own lag back. At tt, 125 C the
   carry 16 to 15 pulled ``vpre`` down by 11 mV, which was still 1 mV low 55 ns later,
   and left the ring 0.1 % fast 18 ns after the carry. Four times the follower
   current, a 1.5 ns filter and a third of the capacitance on ``vpre`` still left
   24 mUI at ss, 125 C, where an ideal ``vpre`` gave 7.6 mUI. Fix: the follower's
   feedback input is four times as wide as its other input, so ``vpre`` sits about
   0.1 V above the filtered tail (offsets of 58 and 66 mV gave 11.6 and 9.8 mUI).
   An off unit's source device then has its source on the tail side, its leak
   saturates at a few times kT/q of drain voltage and no longer follows ``vpre``, and
   the same carry kicked 7.9 mUI and settled in 6.1 ns. The leak now runs from
   ``vpre`` into the tail and slows the ring by up to 0.8 % at low codes at ss, 125 C
   (acquisition 15: 446.2 MHz against 449.6 MHz), which the tuning tables carry. The
   follower's tail runs at about 360 uA, four times its former current, with 5 pF on
   ``vpre`` instead of 15 pF and a 1.5 ns tail filter. With the offset, a quarter of
   that current would cost the carry at ss, 125 C 2.4 mUI (14.1 against 11.7 mUI).

Series switch on the tail side
   A second switch between the tail and each unit, so that an off unit leaves the
   tail altogether, made the carry 16 to 15 at tt, 125 C kick -63 mUI, and -77 mUI
   with an ideal ``vbias_acq``. Its source sits near the tail, so it turned on late
   in the rising gate edge and off early in the falling one, and the ring lost current
   at every carry. It was not kept.

Bias supply power
   The bias block drew 0.61 mW at 27 C, 450 uA of it in the acquisition diode that had
   been doubled to speed ``vbias_acq``'s recovery. With the charge dummies the line no
   longer needs that conductance, so the diode is 8 units at about 180 uA and the block
   draws 0.28 mW (0.31 mW with 9 units). The follower current that ``vpre`` needs is
   in the DCO, which draws 0.98 mW at acquisition 14, tracking 71 (500.3 MHz, tt,
   27 C) against 0.73 mW before. The follower's tail mirrors a quarter-size bias
   diode, since a diode as large as the tail source cost 0.32 mW more for the same
   carry.

Window read on its second period
   The ``dco`` bench read each window's frequency on the ring's second period after the
   start. At 125 C that period ran up to 0.09 % slow against the end of the 30 ns
   carry run that lands on the same code (tt, acquisition 15: 569.52 against
   570.01 MHz), so a carry that had
   settled read as 0.1 % off its window, ``settle_ns`` reached the end of the run and
   the offset, integrated over 30 ns, added about 15 mUI to the kick. Fix: the deck
   reads the third period, one more period a window. At ff, 125 C the third period
   still reads 0.07 % under the end of the carry runs, because every window starts
   ``vbias_acq`` from its operating point with codes full, and in oscillation at
   acquisition 15 the line creeps 0.3 mV higher over 30 ns through the 8-unit diode
   (the window read 706.25 MHz, and the same code held for 60 ns from the same start
   ended at 706.58 MHz). Integrated over the carry run, that offset accounts for about 10 mUI of the
   +18.4 mUI that the bench gives the carry 16 to 15 there. Starting each window's
   bias lines from their own oscillating level would remove it.

Tail below the PMOS threshold at ss (open)
   With codes full at ss, -40 C the tail sits near 0.30 V against the plan's floor of
   the PMOS threshold plus 0.1 V. Inputs four times as wide raised it by only 15 mV,
   and at any useful current it cannot pass about 0.45 V there, because the input
   threshold with its source on the tail is near 0.6 V at ss, -40 C and 1.14 V. The
   NMOS precharge beside each PMOS keeps the off units precharged at that tail, and
   ``vpre`` now sits about 0.1 V above the tail, which is the precharge PMOS's drive.
   The floor is not met. Three more tries, each with codes full at ss, 125 C and
   ss, -40 C (the lowest tail and the lowest top frequency), against 0.269 V and
   0.296 V with 940 and 814 MHz:

   ======================================== ================= =================
   Try                                      ss, 125 C         ss, -40 C
   ======================================== ================= =================
   Ring inputs 40u instead of 20u           0.306 V, 731 MHz  0.328 V, 591 MHz
   Inputs in an isolbox, body on the tail   0.278 V, 952 MHz  0.306 V, 821 MHz
   Inputs at L = 0.13u instead of 0.18u     0.264 V, 978 MHz  0.282 V, 834 MHz
   ======================================== ================= =================

   Wider inputs lift the tail by 30 to 40 mV and take the top frequency under the
   760 MHz budget (and under 600 MHz at ss, -40 C), the isolated well removes the body
   effect and gains only 9 mV, and shorter inputs speed the ring and lower the tail.
   At codes full the acquisition units run out of saturation, so the tail settles
   where the ring's inputs and the bank in its linear region pass the same current,
   and the inputs cannot pass that current with 0.5 V on their sources at 1.14 V.

Carry 7 to 8 under mismatch (open)
   The 8 mismatch samples at tt, 27 C take their worst carry at 7 to 8, where the step
   is 5.4 % of the frequency, and kick 20.6 to 23.4 mUI against 20, always on the step
   up (-20.6 to -23.4 mUI, against +1.9 to +5.4 mUI down). The nominal circuit gives
   -22.7 and +8.9 mUI on the same carry. With ``vpre`` and ``vbias_acq`` both ideal it
   still gave -28.0 mUI, so the ring itself takes about 0.4 cycle to pass from the old
   frequency to the new one, and the kick goes with the step over the frequency. Tries
   on the nominal carry: a second inverter with a 0.15u NMOS, so units turn off after
   the others turn on (-24.3 and +7.6 mUI), ``vpre`` 58 mV instead of 0.1 V above the
   tail (-22.5 mUI), and the 7 ns tail filter back (-21.8 and +7.6 mUI). A 3u by 3u
   MIM capacitor from each unit's dummy node to the tail, to hand the tail its change
   of charge, made the carry 15 to 16 at ss, 125 C worse (-42.6 instead of -27.9 mUI),
   since the 8 units turning on and the 7 turning off never edge at the same instant.

Tracking 127 to 128 under mismatch (open)
   The 8 mismatch samples at tt, 27 C give ``glitch_track_mui`` 1.49 to 5.24 against
   2, while every corner without mismatch gives at most 1.59. The bench judges the
   ring after the change against the bank's mean step (the span over 255), so the
   step's own error at mid-scale, integrated over the seven periods that the run
   follows, reads as a kick. A mismatch run of the bias and the DCO at acquisition 15
   (seed 2, 60 ns) stepped 127 to 128 by -254.7 kHz against a mean step of 117.4 kHz,
   -3.2 LSB, and kicked -1.34 mUI against that actual step over the same seven
   periods. The units are 0.3u/1u in weak inversion, and bit 7 against bits 0 to 6 is
   estimated at about 1.6 LSB at one sigma. Not repaired: either the bench reads the step after
   the change from a longer follow, or the tracking units grow.

Follower offset and slow start of vpre
   Started from the operating point, ``vpre`` needs over 50 ns to settle, which read
   as a false -1 MHz step in the first glitch runs. Fix: ``vpre`` and the filter node
   are in the loop bench's slow nodes, and glitch runs start from a 120 ns settled run
   and are compared with a run that keeps its codes. The follower then sat 0.2 to 8 mV
   below the tail (ss, -40 C to ff, 125 C). It now sits about 0.1 V above it by design
   and settles within a few nanoseconds (see "Off units led by a drooping vpre").

Droop of vpre after a carry
   With a 3 pF capacitor and about 22 uA in the follower, ``vpre`` fell by 21 mV when
   a segment of 8 units switched off and took over 30 ns to recover. The carry 32 to
   31 at ff, 125 C kicked 73 mUI and was still 0.13 % fast 20 ns later, against 39 mUI
   and 0.015 % with an ideal ``vpre``. Cause: an off unit's source has the tail on its
   drain and ``vpre`` on its source, and at ff, 125 C it conducts in weak inversion
   in proportion to the difference. Fix: four times the follower current and about
   9 pF on ``vpre`` (56 mUI, 0.082 %). The large capacitor made ``vpre`` slow in turn,
   and holding ``vpre`` above the tail replaced it (see "Off units led by a drooping
   vpre").

Slow recovery of vbias_acq
   A jump of 10 acquisition codes (14 to 24, tt, 27 C) was still 0.81 % slow 20 ns
   later, against the 0.1 % budget, and 0.04 % with ``vbias_acq`` held by an ideal
   source. Cause: the units that switch draw their channel charge from ``vbias_acq``,
   and the 17 pF MOS capacitor on the diode's conductance made a time constant near
   20 ns. Fix: twice the diode current on twice the diode units and about 4 pF on the
   line (-0.090 % at 20 ns), for about 0.27 mW more in the bias block.

Jump of 10 codes with the 8-unit diode (open)
   With the charge dummies and the diode back at 8 units, the jump 14 to 24 (tt, 27 C,
   70 ns deck of the bias and the DCO) lifted ``vbias_acq`` by about 10 mV for a moment
   and left it 2.2 mV high 2 ns later, and the ring was 0.28 % fast 14 ns after the
   change and 0.15 % fast 20 ns after it, against the 0.1 % budget. Sixteen units turn on and six off, and the dummies of two thirds of
   the unit's gate hand back more charge than the units take. Dummies of half the
   unit's gate (3u/1.5u) turned it into an undershoot of 0.27 % and 0.16 %, so the
   right size lies between, and the line's slower recovery on the smaller diode
   (about 8 ns) is the rest. The ``dco`` bench steps single carries only and does not
   see this.

Frequencies read on the taps
   With 55 to 70 points a period and no cap on the step, a window at 260 MHz read the
   acquisition step on taps[0] 4 % off. Cause: the tap buffers' edges are far sharper
   than the ring's own, so a step sized to the period beats with them. Fix: the
   ``dco`` bench reads every frequency on s[0] - s_b[0], with the step at most 80 ps.

Bias line missing from the saved vectors
   A ``dco`` deck whose ``.save`` left out ``vbias_acq`` read nothing after ``op``, so
   ``alterparam`` was skipped with only an error line and every window started
   2.5 mV low, 0.6 % slow. Cause: ``.save`` also limits what the operating point
   keeps. Fix: the deck saves both bias lines.

``dco`` bench over its CPU budget
   The first short-window deck took 111 s of CPU a temperature run and up to 158 s a
   mismatch sample. Cause: 35 transients, each with a new parse and a gmin-stepped
   operating point, on about 10,000 time points. Fix: 55 points a period read on the
   ring, one period a window, and a tracking follow of seven periods.

Tracking step followed too briefly
   With 10 ns after tracking 127 to 128, the run at 390 MHz (typical, -40 C) saw four
   edges after the change, too few to fit. Fix: the ring is followed for seven
   periods after the change.

Window start error at ff, 125 C
   Two runs gave ``track_over_acq`` 2.10 and 2.31 at code 31. Cause: a tail started
   4.4 mV off its mean kicks both bias lines and moves the first periods by 0.16 %.
   Fix: a window is repeated until its tail starts within 1.5 mV of its mean.

Glitch measured on a step that is not a carry
   The first deck stepped the largest acquisition step it measured, which was 0 to 1.
   Fix: the deck steps the carry with the largest measured step, in both directions.

Bus pins in xschem
   xschem netlists a bus pin as comma-joined tokens on the ``.subckt`` line. Fix: one
   pin a bit on the DCO, and the Makefile turns commas into spaces on the header.

Folded subcircuit header
   xschem folds a long ``.subckt`` line into ``*+`` continuations that stayed
   commented. Fix: the Makefile uncomments them too.

Kit taken from the environment
   ``PDK ?=`` in the Makefile kept this machine's other kit from the environment, so
   xschem read the wrong rc file. Fix: the Makefile sets ``PDK`` outright.

Logic
-----

Verilator unused bits
   Lint warned on partial products, unused LOCK_CFG bits and the integrator, which the
   bench reads by name. Fix: casts, a 14-bit LOCK_CFG and a lint waiver only around
   the integrator.

Icarus constant selects
   Icarus refused loops with constant selects inside ``always_comb``. Fix: a function
   in a continuous assignment, a generate loop and a conditional assignment.

Decode shift
   The first phase formula shifted the tap by 21 bits instead of 16. Fix: the sum of
   tap and fine position is shifted right by three, before any test ran.

Slow synthesis
   ABC took up to 205 s on a 17 by 16 signed multiply. Fix: the proportional gain is
   registered in an 18-bit Q10.8 format, and synthesis takes about 5 s.

Area of the lock check
   The first build had 10,500 cells. Fix: the window times FCW multiply became a
   running balance.

Testbench reset
   The closed-loop testbench released reset on a clk_sys edge with no earlier falling
   edge, so every register stayed unknown. Fix: reset is held for three reference
   periods.

Unsigned tracking offset
   The testbench DCO model computed ``trk - 128`` in unsigned arithmetic and sent the
   frequency to about 1 GHz. Fix: a signed cast.

GAIN wrapped at the low end of calibration
   A tracking gain of 45 kHz per LSB needs 1,111 reference frequencies per LSB, which
   Q10.6 cannot hold in 16 bits: it wrapped to 5,575 and cut the loop gain 12.8
   times. Cause: the format was sized for the design gain alone. Fix: GAIN is Q11.5,
   which holds 40 to 160 kHz per LSB (40000 to 10000), and the loop filter shifts
   its products one bit less. The loop bench refuses a gain outside that range.

FCW past 12 through its fraction
   FCW_INT 12 with FCW_FRAC 0x8000 was accepted as 625 MHz. Cause: the range check
   looked at FCW_INT alone. Fix: both registers check the whole FCW, and a write that
   would leave 8 to 12 is refused and flagged.

Lock that never dropped
   After FCW 10 to 11, in open loop with TRK_OFFSET 100 and under manual codes, the
   lock flag stayed set. Cause: the lock detector cleared only at a restart and when
   the loop was disabled, and otherwise just stopped. Fix: lock and its window clear
   whenever the loop is not tracking in closed loop, at a restart and on every
   accepted change of FCW.

Closed-loop test blind to the loop gain
   The closed-loop RTL test passed with half the loop gain, since it checked only
   lock and the last 20 errors. Fix: each case follows a real-valued model of the
   design's H(z) with the 1.5-cycle latency within 0.03 cycle, two cases start
   1.6 MHz off, and six planted gain bugs in ``tests/cases`` must make it fail.

Icarus limits in the closed-loop test
   Icarus refused ``before`` as a variable name, unpacked arrays as task arguments
   and unpacked structs. Fix: other names, and the traces are module arrays that
   the functions select by a flag.
