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
   integrator turned it, and the loop had not locked when the 52-cycle run ended.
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
