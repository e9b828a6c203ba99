EBERING design note
===================

EBERING multiplies a 50 MHz reference by an FCW of 8 to 12. A four-stage
pseudo-differential ring is starved through an acquisition bank and a tracking bank,
its eight phases give the coarse phase, a vernier measures the fine fraction, and the
logic closes a type-II loop on the wrapped phase error. This note holds the design's
own budgets, which sit inside the specification's limits and leave room for layout,
mismatch and the model. The locked rows of ``signoff/ebering.limits.toml`` are the
limits, the README's results table gives what the circuits reach, and
``signoff/pending`` lists what is not met yet. When a bench, script or document quotes
a budget, it quotes this note.

Frequency plan
--------------

An extracted ring runs well below its bare schematic, so the schematic with estimated
wire loads must cover far more than 400 to 600 MHz. The range budgets still cover it
when the extracted ring runs at 0.8 of the schematic's frequency. Each holds at the
worse of -40 and 125 C at every sign-off corner.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Budget
   * - Lowest frequency, both codes zero
     - at most 330 MHz
   * - Highest frequency, both codes full
     - at least 760 MHz
   * - Acquisition bank
     - 6 bits, decoded in the logic into 7 unary segments above 3 binary bits. The
       step is about 10 MHz at 500 MHz. The worst step error, glitch included, is at
       most 1.5 MHz at 3 sigma.
   * - Tracking bank
     - 8 bits, decoded in the logic into 7 unary segments above 5 binary bits. The
       span is about 2 acquisition steps and at least 1.2 at every acquisition code,
       under mismatch too. The LSB is about 80 kHz.
   * - Tracking step matching
     - sigma of every segment and binary carry at most 0.3 LSB, so the bank stays
       monotonic
   * - Tracking gain accepted by calibration
     - 35 to 250 kHz per LSB, which holds the gains of every corner and both
       temperature ends at 400 to 600 MHz with margin
   * - Drift at a fixed code
     - up to 0.32 % per K, 16 MHz per ms in the 10 C per ms ramp

DCO
---

A code change must look like a clean step in frequency to the loop. An acquisition
unit switches its source, and the precharge node ``vpre`` and the charge dummies are
there so that a unit switching off takes its charge from the supply rather than from the
ring. A tracking unit is long (0.8u/14u) for its matching, and its channel holds about
10 fC, too much to form and empty on every code change, so it stays on and steers its
current to the tail or, while its bit is clear, into ``vpre``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Budget
   * - Phase kick, tracking 127 to 128
     - at most 2 mUI at every corner. The locked loop dithers across this carry.
   * - Phase kick, worst acquisition carry
     - at most 20 mUI at every corner
   * - Settling after a code change
     - within 0.1 % of the final frequency 20 ns (one reference period) after any
       code change
   * - Tail with codes full
     - at least the PMOS threshold plus 0.1 V, about 0.5 V, at every corner, so the
       precharge PMOS still conducts and the bank sources stay saturated
   * - Bias noise at the tail
     - at most 20 pA per root Hz at 1 MHz, at the 500 MHz preset codes, which keeps
       the bias's share of the jitter near 4 ps. The core's gate line reaches the
       mirror PMOS devices through an RC low-pass with its pole under 20 kHz.
   * - Bias start-up
     - settled before BIAS_WAIT ends (64 reference cycles, 1.28 us, by default),
       and the step when the filter's bypass is released within 0.1 %
   * - Supply sensitivity
     - no budget in this release. The datasheet states the sensitivity and the
       decoupling that ``vdda`` needs.

Note that the banks' own gate lines stay on their diodes. A code change's charge
on a line behind the filter's 0.5 Mohm would decay over about 10 us, which the loop
would see as a slow drift.

TDC
---

E toggles at every tap transition. It is a balanced XOR of the taps, and the coarse
samplers see the taps through a replica of E's path less the first slow step, so
they see every transition a little before the first fine flop does. The vernier records E at 20 instants before the reference edge. The
first change in the fine word gives the time since the last tap transition, and the
fraction of a cycle is the last tap index plus that position, over 8.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Budget
   * - Fine step
     - about 28 ps at typical, 21 to 38 ps over the corners
   * - Vernier
     - 20 stages, spanning 396 to 724 ps over the corners, more than the longest E
       interval at 400 MHz
   * - Coarse against fine
     - the coarse samplers see every tap transition one slow step before E does,
       more than zero and less than the shortest E interval at every corner, so
       when the two disagree by parity the coarse count is one ahead, never behind
   * - Gating
     - E enters the slow lines and the taps enter the coarse lanes only while the
       reference is low, so both stand still for half of every period
   * - Interval table
     - eight widths in fine steps, unsigned Q5.3, one for each interval from E's
       transition at tap k to the next. The reset widths are all 71 (8.875 steps),
       which matches NORM's reset value of 7340. The decoder places interval k at the
       sum of the widths before it.
   * - Parity choice
     - the position is compared with half the width of the interval before the
       coarse tap, not with a fixed half tap

E's eight intervals are not equal, because the XOR arcs differ. The logic learns the
table during gain calibration, while the phase sweeps either side of the chosen code,
from the spans where E changed twice in the fine word, and in lock it only rescales
NORM by the drift of the interval that it can see. The ``tdc`` bench decodes with the
table of the intervals that it measures.

You must measure the vernier on a fine time step. A 40 ps maximum step biases the
fine step by about 7 % and scatters its edges by several picoseconds, which read as
DNL, so the ``tdc`` bench times every stage on a maximum step of 4 ps where the flops
sample.

Loop
----

The logic registers the TDC words and the counter sample on clk_sys, the falling
edge of the reference, and registers the new codes one clk_sys period later. A code
therefore reaches the DCO 1.5 reference cycles after the edge that measured it, and
every path in the logic has a full 20 ns period. No path starts at the reference's
rising edge, because clk_sys's high time can be 8 ns at 40/60 duty.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Budget
   * - Latency
     - 1.5 reference cycles, carried by the model
   * - Loop filter
     - H(z) = alpha + beta/(z-1), alpha 0.15 and beta 0.003 in reference
       frequencies per cycle of error (ALPHA 9830 and BETA 197 in Q0.16)
   * - Bandwidth and peaking
     - 2.0 MHz and 1.0 dB with the 1.5-cycle latency. Gain calibration must be
       within 5 %, and the gains are rescaled continuously from the equivalent total
       code.
   * - Raised gain during acquire
     - alpha at most 0.4. The proportional loop with this latency keeps only 23
       degrees of margin at 0.6 and is unstable at 0.83.
   * - Start error
     - a start up to 5 MHz off locks without a cycle slip, since acquire corrects
       the integrator preload from 8 cycles of phase advance before its restart
   * - Response to a frequency step
     - peaks at 0.119 cycle per MHz
   * - First correction on transistors
     - the phase of ``clk_out`` moves, over the four cycles after the restart,
       within 20 % of what the loop's equations give from the measured DCO gain and
       TDC step (about 0.094 cycle for a 0.25-cycle start at typical), so a loop
       gain off by a factor of two fails

Lock
----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Rule
   * - Lock
     - phase error within 1/16 cycle for 32 cycles, and the count over that window
       equal to 32 times FCW within one
   * - Loss of lock
     - phase error above 3/8 cycle for 8 cycles, in a row or within a window of
       32, or a count more than two edges off over 16 cycles. Loss of lock clears
       the flag, sets a sticky status bit and re-enters band search.
   * - Cleared lock
     - whenever the loop stops tracking, at every restart and at every accepted
       change of FCW

The 3/8-cycle bound lets the 0.5 % tracking step of the step bench pass without a
loss of lock. The count check catches a false lock at a neighbouring harmonic.

The sequence from enable to lock takes a fixed number of reference cycles, set by
the logic rather than by the corner: 10.9 us against the specification's 15 us
(``lock_time_us`` of the ``logic`` bench, RTL around the model).

.. list-table::
   :header-rows: 1

   * - Bias
     - Band search
     - Gain calibration
     - Acquire
     - Lock window
     - Total
   * - 64 cycles, 1.3 us
     - 61 cycles, 1.2 us
     - 367 cycles, 7.3 us
     - 18 cycles, 0.4 us
     - 33 cycles, 0.7 us
     - 543 cycles, 10.9 us

Gain calibration is mostly the 96-cycle sweep that learns the interval table and the
measurement of the seven segment carries (about 150 cycles). The table is worked out
while the tracking gain is measured.

Through the temperature ramp, each recentring leaves at most 1.5 MHz of error with
its glitch at 3 sigma. At 0.119 cycle per MHz that is 0.18 cycle, inside the 0.2-cycle
row.

Real-number model
-----------------

The models in ``model/`` close the loop around the RTL in the phase domain. Each one
reads a corner's parameter file (``tests/cases/model_typ.txt`` for the typical corner)
at time zero, and the file's own header lines describe its format. ``make
model-params`` writes it from three tuning sweeps (``make dco-sweep DCO_TEMP=-40``,
``27`` and ``125`` at typical) and a ``tdc`` bench log.

The DCO model holds its phase in cycles and, between events, moves it exactly:

.. code-block:: text

   f(A, T, W)   = f0(A, T) + (f255(A, T) - f0(A, T)) * W / 255
   phase(t + dt) = phase(t) + f * dt + s * tau * (1 - exp(-dt / tau))
   s(t + dt)     = s(t) * exp(-dt / tau)

f0 and f255 are the table's frequencies at tracking 0 and 255 for acquisition code A,
linear in temperature T between -40 C, the corner's temperature and 125 C, and W is
the tracking bank's weight summed from its segment and binary weights (32 and 1, 2,
4, 8, 16 unless a bench changes them). At every code change the slow part s falls by
``slow_fraction`` times the frequency step, and the phase is kicked by
``kick_track_cycles`` when tracking segments change and by ``kick_acq_cycles`` when
acquisition segments change, each signed with its own bank's frequency step. At every
rising reference edge the model adds white period noise, sigma times the square root
of the DCO periods since the last edge, drawn from its own xorshift generator through
Box-Muller, so Icarus and Verilator draw the same numbers. The frequency is evaluated
again on every change of a code, the temperature, the scale and offset a bench may
apply, a kick or slow-part parameter, or ``table_version``, which a bench bumps after
it edits the tables or weights.

The TDC model samples at the rising reference edge. E's transitions sit at the
cumulative interval widths, ``fine[j]`` is E's level j fine steps before the edge,
and the coarse word is the Johnson state a coarse lead (in mean taps) after the edge.
The counter model gives floor(phase - 0.5) + 2 modulo 64, which is the count of DCO
edges before the reference retimed by two flops on falling DCO edges, so its sample
is off by one where the hardware's is.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter at typical
     - Source
   * - Tables
     - tuning sweeps at tt, 1.2 V and -40, 27 and 125 C
   * - Fine step, intervals, coarse lead
     - ``tdc`` bench at typical: 24.10 ps (mean of 600 and 400 MHz), E's eight
       intervals at 600 MHz, coarse lead 0.485 tap
   * - Kicks
     - 1.97 and 20.3 mUI, the ``dco`` bench's worst at typical (README results)
   * - Slow part
     - a quarter of each step, assumed, with 5.55 ns, which puts it within 0.1 % of
       the frequency 11.6 ns after the 15 to 16 carry (the ``dco`` bench's settling)
   * - Period noise
     - 0.50 ps, the ring's budget of -105 dBc/Hz at 1 MHz, not a measurement

The model leaves out the supply, the bias's own settling after release, mismatch
beyond what a bench writes into the tables, the decay of a kick over the cycle, and
any dependence of the TDC step and intervals on frequency or temperature. Its noise
is white period noise only, with no flicker.

Logic bench
-----------

``make logic`` compiles the RTL, the models and ``benches/logic_tb.sv`` once with
Verilator, runs each case as its own process at the typical table, and runs the reset
test (``benches/logic_reset_tb.sv``) in Icarus. It prints ``failures`` (failed checks
over every case, a broken case counting one), ``cases_passed`` and ``reset_unknowns``.
A case ends at its own cycle limit and then counts as failed. The whole -40 to 125 C
ramp at 10 C/ms (825,000 reference cycles) takes 1 to 3 s of CPU, and the bench
about 35 s, most of it the compile.

A case judges the phase error as the DCO's phase gained over FCW since a point in
lock, anchored at its mean over the 32 cycles after that point, and reads the
decoded phase from PHASE_ERROR with the register port parked on it. To follow a case
cycle by cycle, run the compiled testbench (``build/logic/obj_dir/logic_tb`` after a
direct ``python3 benches/logic.py``) with ``+case=NAME``, ``+model_parameters=FILE``
and ``+trace``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - ``latency``
     - a 0.1-cycle phase step changes the tracking code 1.5 reference cycles after the
       edge that sampled it, against a run without the step, and in the right
       direction
   * - ``tracking_step``
     - TRK_OFFSET of 0.5 % of the frequency up, back, down and back at FCW 8, 10
       and 12: no loss of lock, peak under 3/8 cycle
   * - ``rails``
     - a straight table whose end codes sit 0.5, 1.0, 1.25 and 1.6 steps short of the
       target, at each rail: lock or calibration failure within 15 us, failure
       beyond the reach of half the span, lock within 3/8 of it, no wrapped code
   * - ``carry_ramp``
     - the typical table with every segment carry 50 % short, through the whole
       ramp: error under 0.2 cycle, no loss of lock, at least one recentring
   * - ``short_span``
     - a tracking span of 1.2 steps, the DCO ramped one step down and back: exactly
       one recentring each way, no loss of lock
   * - ``no_edges``
     - a stopped DCO: calibration fails (state 6, STATUS[7]) and nothing locks
   * - ``cold_start``
     - lock from enable at FCW 8, 10 and 12 at the right frequency; a restart at
       (FCW + 1) times fref raises loss of lock and relocks at FCW
   * - ``pull_in``
     - a 6 MHz DCO step in lock drops lock, sets STATUS[4] and relocks
   * - ``fcw_change``
     - 10.9 to 11.1 with the integer first (one change, lock held until the fraction
       commits) and with the fraction first (one change, to 10.1); FCW_FRAC 0x2000
       in lock relocks at 506.25 MHz and stays within 3/8 cycle
   * - ``start_error``
     - band search ends 5 MHz from the target, and the loop locks with the phase
       moving less than half a cycle
   * - ``gain_range``
     - GAIN 45714 and 6400 read back; tables of 36, 245 and (FCW 8) 230 kHz/LSB lock
       with GAIN within 5 %; 30 and 290 kHz/LSB fail calibration; FCW 12 plus a
       fraction is refused without dropping lock
   * - ``reset_norm``
     - with the power-up table, the decoded phase follows the DCO within a fine step
       over a whole cycle in open loop at FCW 8 and 12, and the loop locks
   * - ``unequal_intervals``
     - intervals 0.8 to 1.2 times the measured ones and a 0.3-tap coarse lead: after
       calibration the decode is within a fine step over a whole cycle, and the
       loop locks
   * - ``lock_time``
     - lock within 15 us of enable, band search included
   * - ``ramp``
     - the typical table through the whole ramp: error under 0.2 cycle, no loss of
       lock, at least one recentring

The reset test holds every input at a known value, asserts ``rst_n`` between clock
edges and releases it, and steps the read address through the map. It counts every
output bit, and every bit of ``reg_rdata`` at each address, that is ever x or z from
the first clk_sys edge after reset is asserted.

A carry 50 % long cannot be recentred at the typical span: the ratio would be about
240 LSB, and its threshold of 128 + R/2 + 16 lies beyond 255, so ``carry_ramp`` makes
the carries short.

Noise, spur and power
---------------------

Random jitter and phase noise are estimates from ``.noise`` and the impulse
sensitivity function, because ngspice has no periodic noise analysis and its devices
are silent in transient. Every DCO term comes from ``.noise`` of the ring with its
bias and mirrors.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Jitter source, 10 kHz to 25 MHz at 500 MHz
     - Budget
   * - TDC quantisation (28 ps step)
     - 3 ps
   * - Ring (-105 dBc/Hz at 1 MHz)
     - 2.5 ps
   * - Bias and mirrors, through the filter
     - 4 ps
   * - Tracking quantisation
     - 1.5 ps
   * - Sum
     - about 5.8 ps

The reference spur is held by a periodic phase disturbance at the reference rate of
at most 2 mUI peak, about -44 dBc.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Power at 500 MHz, typical
     - Budget
   * - DCO
     - 2 mW
   * - Tap buffers
     - 1 mW
   * - TDC and counter
     - 0.8 mW
   * - Bias
     - 0.3 mW
   * - Reference buffer
     - 0.1 mW
   * - Logic
     - 1 mW
   * - Sum
     - about 5 mW

Simulation budgets
------------------

CI runs ``signoff run`` whole and aims at 30 minutes of wall time. Every run is one
ngspice thread. The budget counts each bench as its runs times its CPU minutes,
which is how ``signoff`` runs them, and no single run may take over 25 minutes. Every
bench's ``minutes`` in ``signoff/ebering.toml`` must be at least twice its measured
time, because a CI machine a little slower than yours would otherwise refuse the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes a run
     - Total
   * - ``dco``
     - 14
     - 4
     - 56
   * - ``startup``
     - 9
     - 2.5
     - 22.5
   * - ``tdc``
     - 11
     - 4
     - 44
   * - ``loop``
     - 3
     - 20
     - 60
   * - ``model``
     - 3
     - 8
     - 24
   * - ``step``
     - 3
     - 15
     - 45
   * - ``logic``
     - 1
     - 2
     - 2
   * - ``flow``
     - 1
     - 10
     - 10
   * - faults
     -
     -
     - about 47
   * - Sum
     -
     -
     - about 310, about 40 minutes on 8 cores

The ``dco`` runs are 6 temperature runs and 8 mismatch samples, the ``startup`` runs
three temperatures at each corner, and the ``tdc`` runs one a corner and 8 samples. The
faults rerun their rows at every corner: the ``tdc`` fault 3 times 4, a DCO fault that
moves a model row 3 times 8, the logic fault 2 and the layout fault 9. The whole lock
at typical stays in CI only while it fits 25 minutes. Otherwise the settling run and
the ten transistor cycles serve at typical too, and ``make loop`` keeps the whole lock.
On a 2-core machine CI would not land at this total, and the long sweeps would move to
make targets with recorded results.

The loop and step runs fit only at these simulation rates, in CPU seconds for each
simulated nanosecond:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Deck
     - Budget
   * - Whole analog top at fixed codes
     - 0.8 s
   * - Analog top with the logic through ``d_cosim``
     - 1.0 s
