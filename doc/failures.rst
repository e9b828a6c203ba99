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
