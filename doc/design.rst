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
     - no budget in this release. The EBERING datasheet (section Supply) states the
       sensitivity and what it asks of ``vdda``.

Note that the banks' own gate lines stay on their diodes. A code change's charge
on a line behind the filter's 0.5 Mohm would decay over about 10 us, which the loop
would see as a slow drift.

Every bank unit has its own two-inverter bit driver, so every bit switches with the
same delay. The tracking units (0.8u/14u, moderate inversion) sit on their own diode,
fed from ``vbias_trk`` through a 1:4 mirror, with a charge dummy on the tail, and a
follower holds ``vpre`` about 0.1 V above the filtered tail. The bias reaches the
banks' diodes through an RC low-pass of about 0.5 Mohm of rhigh and 20 pF of MIM
(pole near 16 kHz at typical), and an 8-times copy of the core precharges the filter
while ``bypass`` is high. The logic releases ``bypass`` at the end of BIAS_WAIT.

The ``dco`` bench runs short settled windows. At -40 and 125 C at every corner it
measures both range ends and the steps and spans from acquisition codes 0, 15, 31 and
55. In 8 mismatch samples at typical it measures every acquisition carry, the steps 0
to 1, 1 to 2 and 3 to 4, and codes full. Every run follows the tracking 127 to 128
step and the worst carry in time, measures the tail current of the stopped ring at
both codes of every tracking segment step and binary carry at acquisition 14, and
runs ``.noise`` on the bias, its mirrors and the banks at acquisition 14, tracking 71
(about 500 MHz at typical), referred to a current at the tail. The ring's own cells
are left out of ``tail_noise_pa``, and ``track_step_error_lsb`` is the worst step
against the mean LSB, the span over 255.

The ``startup`` bench ramps both supplies and the enable from zero over 100 ns with
the bias, the DCO at its power-up codes and the tap buffers, holds the filter's
bypass high through a kit buffer, releases it 1.28 us (BIAS_WAIT) after the supply
and runs 90 ns past the release. Two operating points, bypass held and released, then
give the drift to the filter's own level. ``bias_wait_margin`` is the smallest of
BIAS_WAIT over the settling time, 0.1 % over the release step and 0.1 % over the
drift.

The logic decodes each code into segments and binary bits, so the drawn DCO holds no
decoder. Its ports, in the order of its subcircuit, are these.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 54

   * - Signal
     - Direction
     - Domain
     - Description
   * - ``acq_seg[6:0]``
     - in
     - vddd
     - acquisition segments of 8 units, segment i on when code[5:3] > i
   * - ``acq_bin[2:0]``
     - in
     - vddd
     - acquisition binary bits, code[2:0]
   * - ``trk_seg[6:0]``
     - in
     - vddd
     - tracking segments of 32 units, segment i on when code[7:5] > i
   * - ``trk_bin[4:0]``
     - in
     - vddd
     - tracking binary bits, code[4:0]
   * - ``vbias_acq``, ``vbias_trk``
     - in
     - vdda
     - bias lines from the ``bias`` cell
   * - ``s[0:3]``, ``s_b[0:3]``
     - out
     - vdda
     - the ring's eight phases, T/8 apart
   * - ``vdda``, ``vss``
     - supply
     -
     -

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
     - when the parities of the coarse word and ``fine[0]`` differ, the interval
       before the coarse tap, without looking at the fine position

E's eight intervals are not equal, because the XOR arcs differ. The logic learns the
table during gain calibration, while the phase sweeps either side of the chosen code,
from the spans where E changed twice in the fine word, and in lock it only rescales
NORM by the drift of the interval that it can see. The ``tdc`` bench decodes with the
table of the intervals that it measures.

The decoder turns the coarse and fine words, registered on clk_sys, into the phase
of the DCO at the reference edge (theta, in 2^-16 cycle). The coarse word is the
Johnson state of the four tap samplers, and with the parity check below it gives the
interval k that the last transition of E opened. The fine word gives n, the number of
fine steps since that transition, as the index of the first bit that differs from
``fine[0]``. Interval k starts at the sum S(k) of the widths before it, and

.. code-block:: text

   theta = (S(k) + n) / S(8) cycle

where S(8) is the sum of all eight widths. NORM (the fine step over the mean tap
interval) is 2^22 over S(8) in Q5.3 units when the table is learnt or written, and
follows FCW and the drift in lock after that. When the two disagree, NORM sets the
size of every distance in fine steps, since the loop gains are set against it, and
S(8) only sets the mean interval. The starts then still average k/8 cycle and close
the cycle at exactly one. With equal widths the decoder gives k/8 + n NORM/2^19
cycle.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Case
     - Coarse word and ``fine[0]``
     - Interval k
   * - normal
     - parities agree
     - the coarse tap
   * - coarse ahead
     - parities differ
     - the coarse tap less one
   * - bubble
     - coarse word not a Johnson state
     - as above, from the tap between its two legal neighbours (STATUS bit 8)
   * - saturated
     - no change in the 20 fine bits
     - as above, with n = 20 (STATUS bit 8)

The coarse samplers see every tap transition one slow vernier step before E does,
so they are never behind. When the parities differ they have seen one transition
that E has not, and the decoder takes the interval before without looking at n. This
holds while the coarse lead is more than zero and less than the shortest interval. A
test of n against half an interval would be wrong here. With a 6-step interval and a
lead of 4.4 steps, a reference edge 1.6 to 6 steps into the interval shows differing
parities, and below 3 steps such a test would pick the tap two intervals away.

The per-cycle path is the first change, a look-up of the start and an add. The eight
starts are recomputed from the table and NORM one a clk_sys cycle by a single
multiplier, so a new table or NORM is in use within eight cycles.

The ``tdc`` bench first finds the sampling flop's transition point for each data edge
on copies of the flop, and searches acquisition codes near 600 and 400 MHz. At each
frequency one run of the bias, the DCO at fixed codes, the tap buffers, the reference
buffer and the TDC (the counter replaced by its input load) times every E edge through
every slow stage while the flops precharge, the reference edge through every fast
stage, and the lanes and E over two DCO periods. Bins, step, span and DNL follow from
those delays and the transition point. The words of a reference swept over two
periods in 1 ps steps are formed from them, checked against the TDC's own at the real
edge, and decoded by the RTL decoder in Icarus with the measured interval table. A
mismatch sample runs 600 MHz only.

The ``tdc`` bench decodes its words through ``benches/tdc_decode_tb.sv``, which takes
the table as ``+widths=`` and 16 hex digits (interval 7 first, the register's Q5.3
widths) and uses the reset table when you leave it out.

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

Sequencer
---------

Band search measures the frequency error at each trial code over four reference
cycles, once the code has reached the DCO and settled. The meter sums each cycle's
phase advance less FCW, wrapped to a fraction of a cycle, and takes the whole cycles
from the edge count. A steady frequency gives advances that stay together, so the
count settles their whole number even where its sample is one edge off.

Gain calibration measures the two codes around the target and keeps the nearer,
sweeps the phase for 96 cycles one acquisition step above and below it, measures the
tracking gain between tracking codes 64 and 192 over 8 cycles each, and measures the
acquisition step from the two codes around the target and at every segment carry (7
to 8, 15 to 16 and so on, 4 cycles each side). GAIN is 2^31 over the phase advance
between the two tracking codes. A transition whose step was not measured takes the
step of the two codes around the target.

The sweep learns E's interval widths. Where E changed twice within the fine word, the
distance between the two changes is the width of the interval before the last tap, a
whole number of steps that falls either side of the width as the phase sweeps, so its
mean over the sweep is the width (about 12 such spans an interval). NORM is 2^22 over
the sum of the widths, rescaled by the ratio of FCWs when FCW changes.

Acquire measures the remaining error over 8 cycles, moves the tracking code by it
through GAIN, waits for the code to reach the DCO, and restarts the phase detector
with the measured phase plus PHASE_OFFSET, with the integrator preloaded at that
code. A start 5 MHz off therefore locks without a cycle slip.

In lock the gains follow the equivalent total code Ceq, which is the zero-code
intercept plus the acquisition code times its step plus the tracking code, all in
tracking LSBs. At a fixed frequency the gain per tracking LSB goes as 1/Ceq, so
GAIN = 32 Ceq / FCW. GAIN holds its calibrated or written value, and acquire and
tracking add 32 / FCW for every tracking LSB by which Ceq has moved since then.

When the integrator passes 128 plus half the ratio R of the next transition plus 16,
the acquisition code rises by one and the tracking code and integrator fall by R, and
the mirror image downward. The move lands 32 LSB inside the other threshold, so a
tracking span down to 1.2 acquisition steps does not recentre back and forth. 128
cycles later the transition's step is read from the integrator's change and stored.

The windowed loss-of-lock rule catches a loop beyond its pull-in, which slips over
and over and passes 3/8 cycle for about a quarter of each slip. Without it a 6 MHz
step slipped for ever with ``lock`` held.

In lock the decoder also watches the interval before the last tap, whose width shows
where E changed twice in the fine word. Each estimate of the fine step averages 255
such spans, and NORM follows the change from the first estimate of the lock once it
exceeds 3/16. A fixed lock phase can read every span one step short or long, so the
first estimate carries that bias and only the change is used.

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

Loop bench
----------

The ``loop`` bench first searches preset codes on the oscillator and then runs the
whole analog top at those codes for 40 ns, the calibration point. It gives the
frequency in place, the vernier step and the widths of E's eight intervals, averaged
over the DCO periods of its second half. The bench refuses a tracking gain outside 35
to 250 kHz per LSB with its figure, as gain calibration will. Every run builds the
logic with E's eight widths (from which the logic takes NORM), GAIN from the measured
tracking gain and the 0.25-cycle PHASE_OFFSET as its power-up values
(``RESET_WIDTHS``, ``RESET_GAIN``, ``RESET_PHASE_OFFSET``), and its first register
write is CTRL with enable and restart, on the first clk_sys cycle after the logic's
reset synchroniser lets go. Writing the table through CAL_INDEX and CAL_DATA instead
would cost sixteen more transistor cycles, and the RTL tests exercise those register
paths.

The reference's first rising edge comes 1 ns into the run, the restart takes its
phase from the third, 41 ns in, and the ten-cycle run ends 252 ns in, just after the
log row of its tenth cycle. The harness writes each log row 1 ps after the clk_sys
edge, so the row holds the registers' new values. It shows the phase detector's
output, the error of the reference edge half a period before the row, which the phase
error register takes on the next edge.

A lock is judged from the lock flag and the waveforms together.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Criterion
     - Bound
   * - Lock flag
     - set after the restart and held to the end, at least 16 cycles
   * - Phase of ``clk_out`` against ``ref_in``, cycles after the flag
     - within 1/16 cycle peak to peak, the flag's own bound
   * - Decoded phase against the waveform's, each less its mean over those cycles
     - within 2 fine steps
   * - Length of the run
     - until the flag has been held 16 cycles, at most 100 cycles after the restart

The 2-step limit is the 1.5 steps that the decode row allows about a fixed offset,
plus half a step because the mean offset of a short window stands in for that fixed
one. Nothing before the flag is judged against a tighter bound than the flag's. The
bench prints ``lock_cycle``, ``held_cycles``, ``wave_pp_cycles``,
``wave_frequency_ppm``, ``decode_gap_cycles`` and ``decode_limit_cycles`` beside
``locked``. The frequency figure is not judged on its own, since the phase bound holds
it within about 390 ppm over 16 cycles at FCW 10.

The whole lock takes 47 to 87 cycles, longer than a CI run may (Simulation budgets),
so in ``signoff`` two runs serve at every corner, typical included. The settling run
closes the same logic, with the same register writes, around a behavioural
oscillator, TDC and counter in Icarus. The oscillator is fitted to the frequency at
the preset codes and the tracking gain that the bench measured at the corner, and the
TDC to the vernier step and E's intervals measured in place. Its coarse samplers lead
E by half a tap, so coarse is one tap ahead where the two disagree. It is judged as
the whole lock is, with the oscillator's own phase in place of the waveform
(``settle_locked`` and the ``settle_`` figures).

The second run starts the transistors at the preset codes with the same 0.25-cycle
error and runs ten reference cycles. Every counter sample must add FCW within one edge
(``short_count_ok``). The waveform's phase change over the first four cycles after
the restart must be within 20 % of what the loop's equations give
(``short_move_ok``), which fails a loop gain off by a factor of two. The equations
take the measured DCO gain and fine step, the GAIN register, the preset's frequency
error measured on the waveform from 30 ns to one cycle after the restart's reference
edge (the first new code reaches the ring half a cycle later) and the 1.5-cycle
latency, and give about 0.094 cycle for a 0.25-cycle start at typical. The decoded
phase must follow the waveform's over the ten cycles as in the whole lock
(``short_agree_ok``). ``loop.locked`` is 1 when the settling run and the ten cycles
pass.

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
