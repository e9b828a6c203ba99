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
   about 940 of the loop's 1,490 MOSFETs (complementary slow lines and 16-transistor sense-amplifier
   flops with differential inputs, chosen for equal rising and falling sampling), and
   every kit MOSFET costs about 12 us of CPU each Newton iteration. Fix so far: every
   deck of the bench uses a 40 ps maximum step (50 steps a 500 MHz cycle) and
   ``reltol=2e-3``, which shift the frequency by about 0.1 % in every deck alike, and
   the preset takes six register writes instead of eight. The rate fell to 3.9 s a
   nanosecond. Leaner sampling flops, to bring the run under 40 minutes, come next.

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

Bracketed node names
   ``wrdata`` refused ``v(xana.xtdc.sa[1])``. Cause: ngspice reads brackets as a
   vector index. Fix: probe names with brackets are quoted.

DCO and bias
------------

Ring at twice the minimum length
   At L = 0.26 um the tail fell to about 0.2 V at 760 MHz and left the banks no
   headroom. Fix: L = 0.18 um, with stronger pull-ups and keepers.

Fixed source too large
   With 30 units the ring ran at 423 MHz at code zero. Fix: 12 units (260 MHz at
   27 C, 365 MHz at ff and 125 C).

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
   1.2 um a unit.

Tap duty cycle
   A 1 um shifter input against a 0.3 um latch gave a 20/80 duty cycle at ff and
   125 C. Fix: 0.4 um input and 0.4 um latch.

Acquisition bias dip
   ``vbias_acq`` dipped about 2 mV for each unit switched and took 5 to 10 ns to
   recover. Fix: a 17 pF MOS capacitor on the line.

Tuning bench read the span low
   Interleaved tracking ends with 3 ns of settling read ``track_over_acq`` as 1.02
   against 2.2 from static runs. Fix: a monotonic sweep whose settling grows with the
   units switched off. The descending half still reads the tracking-255 end up to
   3.5 MHz high, so longer settling there is still to come.

Code-change glitches over budget (open)
   A carry of the acquisition code kicks the phase by up to 108 mUI and a tracking
   step 127 to 128 by 54 mUI, against plan budgets of 20 and 2 mUI. Cause: each unit
   that switches off takes its inner node's charge from the tail into the ring through
   the precharge device. Not fixed yet.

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
