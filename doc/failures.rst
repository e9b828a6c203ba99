Design failures
===============

Each note gives what failed, its cause and its fix. A note whose title ends "(open)"
has no fix yet, and its item stands in ``signoff/pending``. Figures that the README's
results and CPU tables hold are not repeated here. A new note goes at the end of its
section.

Closed loop
-----------

Lost preset write
   The harness's first write (CODES) went nowhere, and the loop restarted at
   acquisition 32. Cause: the reset synchroniser still held the registers. Fix: the
   harness waits for the synchronised reset.

Two cycles a register write
   The preset took twelve reference cycles instead of six. Cause: the write task waited
   one falling edge to set up and one to clear. Fix: one write a cycle.

Behavioural TDC front end
   A behavioural TDC saw a false one-tap step after settling. Cause: it timed the last E
   transition from all eight taps, so a tap buffer's output skew moved it. Fix: the
   transistor TDC, whose E is the XOR of taps 0 to 3.

KLU and the first operating-point matrix
   With KLU a few decks reported a singular matrix before gmin stepping. Cause: nodes
   whose devices are all off at zero volts. Fix: the bench accepts that warning before
   the operating point and fails a run that reports one in the transient.

Codes at their reset values before the preset
   The codes sat at their reset values for eight cycles and then jumped, which upset the
   bias. Fix: the preset is built in as power-up codes (``RESET_ACQ``, ``RESET_TRK``).

Unknowns in the logic log
   A finished run failed on the unknowns in its log's first line. Cause: the harness
   logged from time zero. Fix: it logs once the logic's reset is released.

Preset near a rail
   Acquisition 17 left the preset tracking code at 237, 18 codes from the rail. Cause:
   the search took the highest code below the target. Fix: the nearer of the two.

Preset measured before the bias settled
   Started from the operating point, the ring ran 2.5 MHz fast 20 to 40 ns in and fell
   by about 4 MHz over 100 ns, so a preset read 15 to 30 ns in let a 0.25-cycle start
   grow to 0.45 cycle, and after the DCO repair the run at slow ran 1.06 MHz under the
   calibration point. Cause: the starting ring lifts the tail about 50 mV and
   ``vbias_acq`` with it for about 25 ns, and pulls ``vpre`` and its filter down. Fix:
   the preset is read once the bias has settled, a 120 ns oscillator run gives the start
   values (``.ic``), and the ring starts in a Johnson state.

No operating point at slow and fast
   The whole top found no operating point at ss, 125 C or ff, -40 C, nor the ``tdc``
   deck at ss, 125 C and mostly at ff, -40 C. Cause: at the ring's DC balance
   ``clk_dco`` stands still, the ripple nodes that reset does not reach have no DC path,
   and long inverter chains sit at mid supply. Fix: ``.option rshunt=1e12`` in every
   loop deck, and no counter in the ``tdc`` bench. A vddd ramp over 20 ns after vdda
   also works (calibration deck only), and a reset of every ripple bit would remove the
   cause.

TDC misread in the ten-cycle run at slow (open)
   At slow the decoded error twice jumped by about two taps in a cycle while the
   waveform did not, and the loop pulled the tracking code the wrong way. The counter
   and sign checks passed. Not fixed: cause not found. The ``tdc`` bench's decode row at
   slow is its test.

Calibration point and ten-cycle run at different numerics
   At fast the run held its preset to +0.346 MHz only. Cause: different reltol and
   trtol, which move a ring this fast by about 0.1 %. Fix: at slow and fast the point
   takes the run's numerics.

Decoded phase near its bound at fast
   The first vernier's run at fast decoded 0.069 cycle off the waveform. Cause: its bins
   alternated widely at fast. Fix: the rebuilt vernier.

Stopped transient taken for a finished run
   A stopped run failed later on too few counter samples. Cause: ngspice reports
   "Timestep too small" without the "Error" prefix that the bench looked for. Fix: the
   bench also refuses a log with that phrase or with aborted simulations.

Bracketed node names
   ``wrdata`` refused ``v(xana.xtdc.sa[1])``, since ngspice reads brackets as an index.
   Fix: bracketed probe names are quoted.

Lock decision on a fixed window
   A sound lock, flagged since cycle 40, read 0 because the last 32 cycles of a fixed
   43-cycle run reached back before the flag and past 0.05 cycle, and the first-error
   check was true by construction. Fix: the run lasts until the flag has been held 16
   cycles, and only the cycles after it are judged, against the flag's own 1/16 cycle.

Ten-cycle run blind to the loop gain
   A loop gain off by two still corrected the start the right way. Cause: the logic's
   first move is alpha times its own error. Fix: the phase change over the first four
   cycles is judged within 20 % of the loop's equations.

Calibration window too narrow when hot
   At ff, 125 C the tracking gain reached 165.5 kHz per LSB at 500 MHz and about 230 at
   400 MHz, over the bench's 160. Cause: the window was half to twice the design gain.
   Fix: 35 to 250 kHz per LSB, which GAIN holds in Q11.5 (45714 to 6400).

Waveform compared at the wrong reference edge
   Two cycles of the correction read as a decode gap of up to about 0.06 cycle. Cause:
   the TDC words and then the phase error are registered on clk_sys, and the log shows
   that register a clk_sys later, so a row belongs to the edge 2.5 periods before it,
   not half a period. Fix: rows are matched to that edge, and a test holds the settling
   run's decode to its own oscillator.

Start-up
--------

Start-up run over its CPU (open)
   The start-up runs are over the 2.5 minutes of the EBERING design note (Simulation
   budgets). Cause: the run goes past the bypass's release at 1.37 us, and about 94 % of
   its CPU goes to the 440 to 870 ns that the ring needs to settle. Fix so far: a 100 ns
   ramp, a 40 ps step and two buffers for the code bits. Not fixed: a 60 ps step moved
   the settling by about 50 ns, an 80 ps step stopped as the ring started, reltol 2e-3
   saved 3 % (tt, 27 C, by hand), and a two-run form left the ring unwatched before the
   end of BIAS_WAIT, where a crossing once showed a 0.17 % excursion.

Start-up frequency tied to the time step
   At ff, 27 C the ring wandered by 0.2 %, and the 20 ns windows of a 1.46 us run moved
   by up to 0.15 %, with every bias node within 10 uV. Cause: ``reltol=2e-3``, and time
   steps cut near edges. Fix: the default reltol (1.7 times the CPU) and trtol 30, so
   every step is the 40 ps limit, which holds the windows within 0.003 %.

Ring period locked to the time step
   With every step at 40 ps, the ``startup`` bench gave no figure at tt, 27 C in a
   clean-clone CI run, the ring still -0.12 % off its held frequency after the release.
   Cause: the ring's 1.280 ns period is 32 steps, so it locked to 781.25 MHz and slipped
   now and then, and a 39 ps step pulled it at ff, -40 C by 0.5 % onto 32 steps. Fix: a
   36.2 ps step, at least 0.6 % from a whole number of steps for every final period, at
   about 10 % more CPU. All nine runs then settled.

Tracking bias probe read the ring's ripple
   A 1/4 um probe on ``vbias_trk`` followed the ring, not the bias. Cause: in weak
   inversion its current was below the ripple coupled through its gate. Fix: sixteen
   0.3/1 um units, and currents averaged over 20 ns.

Start-up margin cut by the filter
   The ring settled 322 to 807 ns after the supply, against 174 to 312 ns at typical
   before the filter. Cause: the filter's capacitor must first be brought down from vdda
   through the copy. Fix: none needed, since ``bias_wait_margin`` still held, at worst
   1.59 at ss, -40 C (``signoff sim`` at each corner).

TDC and counter
---------------

Decode far off with the first vernier
   A sweep decoded up to 13.6 fine steps off, and the step was 56.5 ps at ss. Cause: one
   stage timed between adjacent nodes, and slow two-inverter stages at ss. Fix: the lean
   TDC, and the step measured over two stages of one chain.

Single slow line against its own mid node
   Rising and falling E were sampled 40 to 50 ps apart. Cause: the pair crossed near one
   rail for one edge and the other rail for the other. Fix: a complement slow line, so
   the flop compares two nodes that cross at mid supply.

Precharge shared along the vernier
   With one precharge for all flops, they returned stale bits. Cause: a flop floated
   between the reference edge and its clock. Fix: each flop precharges on its own clock.

Twisted fast lines out of step
   Odd and even fast steps alternated by 28 ps. Cause: a twisted pair alternates any
   skew between its heads. Fix: dummy tails and a splitter, both since replaced (see
   "Vernier rebuilt from equal inverters").

Calibration deck stopped at reset release
   With the splitter inverter at 0.51 um the top stopped at 2.06 ns on ``vdda``. Cause
   not found. Fix: 0.52 um, and the splitter has since been removed.

Ripple slower than the sample window
   The counter gave 6 wrong samples in 70 at ss, 819 MHz. Cause: the window closed
   before the last bit settled. Fix: three more inverters and a weak ckr pull-up in the
   window, and 0.3 um pull-downs on the rising-edge samplers.

Counter check blind to long ripples
   A check at 16 + 1/40 periods a cycle passed a counter with a late ripple. Cause: it
   met only four count values. Fix: 16.382 periods a cycle over 70 cycles.

Partly charged b at ff and 125 C
   The counter miscounted most samples at ff, 1.26 V, 125 C. Cause: node a turned M5 off
   before b had charged, and the next bit leaked until it toggled. Fix: a weak M3.

Operating point of the ripple chain
   The top found no operating point at typical. Cause: with ``clk_dco`` high under
   reset, node b of each falling-edge bit floats. Fix: MK1 and MK2 hold b low.

Long-channel window delay
   A window with L = 0.5 um gave 38 wrong samples in 70 at ss, 125 C. Cause: long
   devices slow down hot, the ripple cold. Fix: L = 0.2 um inverters and a NOR window.

Late count read at the slow corner's low end
   The logic read 26 of 71 samples one cycle late at ss, 125 C, 169 MHz. Cause: ckr came
   after clk_sys. Fix: windowed samplers, which settle before clk_sys.

Runs stopped on a timestep (open)
   Sweeps stopped on "timestep too small" at ``vdda`` at ff, the first 105 ns in, and
   once at typical, with either integration and either reltol, while runs of the same
   decks also finished. Not fixed: cause not found. A 20 ps step at fast, decoupling and
   trtol 3 cost about 36 % more CPU, besides reltol 1e-3 at fast.

Ring held at its DC balance
   Mismatch samples at ss gave no crossing in 80 ns, and a ring started with ``uic``
   stalled for 23 ns at ff. Cause: the ring was solved at its balance and nothing moved
   it off. Fix: one stage starts from a Johnson state, never ``uic``.

Words read before the last stages decided
   At typical 81 of 261 words held bits near mid rail. Cause: words were read on the
   falling reference edge, which left the last flop, clocked about 1 ns late, too little
   time. Fix: each flop is read just before its own next evaluating edge.

Two-inverter steps with dummy loads
   Dummy inverter inputs on the slow nodes gave steps of 8.7 to 47 ps and lost E pulses
   at ss within ten stages. Cause: a loaded inverter is 1.5 to 2 times slower. Fix: a
   slow step one inverter longer than the fast, and no extra load.

Vernier dead past its third stage at ss and 600 MHz
   At ss, slow steps of about 105 ps swallowed E pulses of 200 to 300 ps, and with
   single-inverter steps ``fine[3]`` and later never rose at ss, 125 C. Suspected cause,
   never probed: loaded slow stages of about 107 ps against E intervals from 184 ps.
   Fix: the rebuilt vernier, which resolves every stage at ss. Its own limit there is in
   "Short E pulses shrink in the slow line at slow".

Free-running delays read the step high
   Single edges along the free-running lines gave twice the code-density step. Cause: a
   flop loads the slow line only while its clock is high. Fix: sizing from code density.

Vernier rebuilt from equal inverters
   The first verniers gave spread and alternating steps (notes above). Fix: no twisted
   fast line, splitter, dummy tails or 2.4 um flop inputs. A slow step is three
   0.56/1.0 um inverters on each line of a twisted pair and a fast step two on one line,
   so the step is one inverter delay less the clock load and tracks the corners. Flop
   inputs are 0.6 um.

Fine step alternates and late stages misread
   Code density gave bins that alternated and stages that decided out of order. Cause:
   partly the vernier, partly the coarse sweep grid. Fix: the rebuilt vernier removed
   the alternation. The spread of the bins that remains (a wide bin 3 beside a narrow
   bin 4) is what the DNL rows judge.

Twisted slow line of three inverters alternated
   With 0.5/1.0 um inverters the bins alternated between 20 and 27 ps. Cause: a fall
   about 3 ps slower than the rise, alternated along each line. Fix: 0.56/1.0 um.

Last flops read past the end of the run
   Runs stopped one clock edge short at the last flop. Cause: its clock lags the
   reference by up to 2.1 ns at ss. Fix: each run goes on 3 ns after its last edge, and
   words are counted from the edges that every flop saw.

Whole decode sweep over a run's time
   A transistor sweep over two periods at 400 and 600 MHz took longer than the 25
   minutes that a run may, and it left phase gaps (20.7 ps on a 10 ps grid, 12.1 and
   50.2 ps at ss and ff) and, with Gear and unfiltered supplies, covered 0.04 of a
   period. Cause: 12.5 to 21.5 CPU-minutes a period, and a ring phase that wanders a few
   ps and runs slower in place. Fix: the bench times every stage and the flop's
   transition point, and forms the words of a two-period sweep from them.

Slow line and coarse replica always switching
   E switched 60 inverters of the slow lines and the coarse replica at every tap
   transition. Fix: ``tdc_gate`` passes E and the lanes only while fref is low. The
   TDC's supply current at 507.2 MHz fell from 2.04 mA to 1.14 mA (0.49 mA while fref
   is high, 1.80 mA while low; by-hand deck, schematic, typical, acquisition 14,
   tracking 128). The XOR tree and the lanes' replicas still switch at every tap.

Vernier span short of a tap at fast
   On a 4 ps step the step was 16.3 ps at ff, 1.26 V, -40 C, a span of 309 ps against
   312.5 ps, where the 40 ps sweeps had read 17.3 ps and 329 ps. Cause: the flop clocks
   and the wires load the fast line alone. Fix: fast-line inverters of 0.6/1.08 um, and
   the coarse clock replica with them, which give 326 ps at fast.

Coarse lead of half a tap at fast too long at slow
   Half a tap at fast and 600 MHz (about 104 ps) grows to about 0.8 of a tap at ss,
   1.14 V, 125 C, where E's shortest interval is 164 to 170 ps (0.79 of a tap), so the
   coarse samplers would be two ahead. Fix: the lanes leave out the first slow step,
   which leaves each transition at least 0.17 of a tap after E's before it (slow,
   600 MHz).

Fault run with no step at slow
   With the flop tail widened the ``tdc`` bench gave no step at slow, so the fault went
   uncaught. Cause: the last fast stage had not risen 2.5 ns after the reference, and
   later no edge crossing the whole slow line at 400 MHz matched one of E's transitions.
   Fix: the first ring run goes on 3.5 ns, and an unmatched transition keeps unknown
   delays, so the bench prints the step and span with ``unmatched_400``. The patched
   copy then read -2.76, -1.06 and -1.97 ps at typical, slow and fast.

Flop copies that did not resolve
   With data falling after a rising test, copies whose data crossed 60 to 77 ps after
   the clock read as caught. Cause: an unresolved copy kept the test before. Fix: a
   first clock edge sets every copy to its miss value.

Line delays averaged over unlike edges
   At slow and 600 MHz the formed words disagreed with the TDC's own in 3 bits. Cause:
   the edges of each 164 ps E pulse lose and regain about 90 ps around stages 10 to 12,
   unlike the others. Fix: each E transition takes the delays of its own edge in another
   period.

Short E pulses shrink in the slow line at slow (open)
   At ss, 1.14 V, 125 C and 600 MHz E's shortest intervals are 147 to 170 ps, and such a
   pulse loses 80 to 90 ps of width at one stage of the slow line (5, 7 or 10 to 12 from
   run to run). Those bins differ by 2.4 to 6.8 LSB, the DNL read 0.29 to 0.76 LSB in
   three runs, the formed words differed from the TDC's own in 3 to 5 bits and the
   decode error was 1.07 to 1.08 LSB. The corner DNL row, judged with nominal devices,
   would fail a slow run of 0.76 LSB. Not fixed: a more even XOR tree would lift the
   shortest interval, or a faster slow line would carry shorter pulses.

DCO and bias
------------

Ring at twice the minimum length
   At L = 0.26 um the tail fell to about 0.2 V at 760 MHz. Fix: L = 0.18 um with
   stronger pull-ups and keepers.

Fixed source too large
   The ring ran at 365.4 MHz with codes zero at ff, 125 C against the 330 MHz budget.
   Fix: 6 units of the wider acquisition unit.

Top frequency capped at ss
   Codes full gave 645.3 MHz at ss, -40 C. Cause: acquisition units out of saturation on
   a 0.26 V tail. Fix: 20u/0.18u ring inputs, 12u pull-ups, 10u keepers, 3u/3u units.

Precharge body on vdda
   Off units kept conducting for 10 to 30 ns. Fix: the precharge body on the tail side
   (now ``vpre``) and 1.2 um a unit.

Tap duty cycle
   A 1 um shifter input against a 0.3 um latch gave a 20/80 duty cycle at ff, 125 C.
   Fix: 0.4 um input and 0.4 um latch.

Code inputs loaded by weight
   Bit 7 switched late. Cause: it loaded its code input with sixteen driver inputs and
   bit 0 with one. Fix: dummy driver inputs to equal loads.

Tuning bench read the span low
   Interleaved tracking ends read ``track_over_acq`` at half its static value. Cause:
   3 ns of settling. Fix: a monotonic sweep whose settling grows with the units switched
   off.

Code-change glitches over budget
   The first cut kicked up to 108 mUI on an acquisition carry and 54 mUI on tracking 127
   to 128. Cause: each unit switching off took its inner node's charge from the tail.
   Fix: precharge on ``vpre`` from a follower, NMOS beside each PMOS precharge, equal
   bit-driver delays, and the charge dummies and raised ``vpre`` below.

Gate charge on vbias_acq
   ``vbias_acq`` dipped about 2 mV a unit switched, and one unit turning off lifted it
   2.9 mV and kicked the ring 36 mUI. Cause: the unit's channel charge goes onto the
   line. A 17 pF capacitor left a 10-code jump 0.81 % slow 20 ns later, and twice the
   diode raised the bias to 0.61 mW. Fix: a 3u/2u NMOS charge dummy on ``vbias_acq``
   beside every unit, driven from the complement, and the diode back at 8 units. The
   follower's tail mirrors a quarter-size diode, since a full-size one cost 0.32 mW
   more.

Dummies on the switch driver
   Dummies on the switch gate slowed its edge, and a carry kicked -64 mUI. Fix: each
   dummy has its own inverter, and the second inverters are twice as wide.

Off units led by a drooping vpre
   A segment switching off pulled ``vpre`` down 21 mV for over 30 ns, and a carry 11 mV
   for over 55 ns. Cause: an off unit's source device leaks with the tail minus
   ``vpre``. Fix: a follower feedback input four times as wide, so ``vpre`` sits about
   0.1 V above the tail and the leak saturates, at up to 0.8 % of frequency at low
   codes.

Series switch on the tail side
   A second switch between the tail and each unit made a carry kick -63 mUI. Cause: its
   source near the tail turned it on late and off early. Not kept.

Windows started off their settled bias
   Windows started 2.5 mV low, ``vpre`` read as a false -1 MHz step for over 50 ns, and
   at ff, 125 C ``track_over_acq`` read 2.10 and 2.31 from a tail 4.4 mV off. Cause:
   ``.save`` without ``vbias_acq`` dropped it from the operating point, and the bias
   starts off its running level. Fix: both bias lines saved, ``vpre`` and its filter
   started settled, glitch runs compared with a run that keeps its codes, and a window
   repeated until its tail starts within 1.5 mV of its mean. The third period is read,
   since the second read up to 0.09 % slow at 125 C, and it still reads 0.07 % low at
   ff, 125 C.

Tail below the PMOS threshold at ss (open)
   With codes full the tail sits under the 0.5 V floor of the design budget (README).
   Cause: at 1.14 V the inputs cannot pass the ring's current with 0.5 V on their
   sources. Not fixed: 40u inputs, an isolated well and L = 0.13u gained at most 40 mV
   or cost the top frequency. The NMOS precharge covers the low tail.

Carry 7 to 8 under mismatch (open)
   The mismatch samples kick over budget on the step up at carry 7 to 8 (README). Cause:
   with ideal ``vpre`` and ``vbias_acq`` it still kicked -28.0 mUI, so the ring itself
   takes about 0.4 cycle to change frequency. Not fixed: a staggered turn-off, a lower
   ``vpre`` offset, a slower tail filter and MIM charge capacitors did not help.

Jump of 10 codes with the 8-unit diode (open)
   Acquisition 14 to 24 is still 0.15 % fast 20 ns after the change. Cause: sixteen
   units turn on and six off, the dummies hand back more charge than the units take, and
   the diode recovers over about 8 ns. Not fixed: half-size dummies undershot as much.

Frequencies read on the taps
   The acquisition step read on ``taps[0]`` was 4 % off. Cause: sharp tap edges beat
   with a step sized to the period. Fix: reading ``s[0] - s_b[0]``, steps at most 80 ps.

``dco`` bench over its CPU budget
   The first short-window deck took up to 158 s a sample, and a 10 ns follow of a
   tracking step held only four edges at 390 MHz. Cause: 35 transients, each with its
   own parse and operating point. Fix: 55 points a period, one period a window, a follow
   of seven periods.

Glitch measured on a step that is not a carry
   The deck stepped the largest step it measured, 0 to 1. Fix: the carry with the
   largest step, in both directions.

Bias noise on the bank mirrors
   The bias gave 89.9 pA per root Hz at the tail at 1 MHz against 20 (the ``dco`` deck's
   noise section, tt, 27 C, acquisition 14, tracking 71). Cause: the core's gate line
   drove the bank diodes' mirrors directly. Fix: 0.5 Mohm and 20 pF between ``pg`` and
   the gates of MPA and MPT, a pole near 16 kHz, precharged from a copy of the core
   until the bypass is released. The deck then read 17.5 pA, and ``signoff sim`` 16.7 pA
   at typical.

Bias noise over budget at fast (open)
   With the filter the tail noise is still over 20 pA at ff, 125 C and in some mismatch
   samples (README). Cause: MPA's own noise is the largest part, and at ff the codes of
   the noise run put the ring well above 500 MHz. Not fixed.

Core kicked at the bypass release
   Cutting the copy's drain current at the release kicked ``pg`` by 90 mV, which the
   filter turned into a step of about 0.1 % (the bias alone, tt, 27 C, by hand). Cause:
   the copy's gate sits on ``n1``. Fix: the copy is stopped at its gate, by a switch
   that opens before a weak pull-down acts.

Gate leakage through the filter resistor
   Tens of microseconds after the release the bank currents fell by 0.19 to 0.25 % at
   typical and 0.57 % at ff, 125 C, against the 0.1 % band. Cause: mirror gate leakage
   (0.7 nA at 27 C, about 4 nA at ff, 125 C) through 1 Mohm, and a leaking pull-up. Fix:
   1u/1u mirror units, 0.5 Mohm with 20 pF and a 0.15u/4u pull-up, after which the
   operating points moved by 0.013 to 0.06 %.

Slow precharge of the filter
   A copy of 4 x the core current brought the 20 pF within 0.01 % only 1.2 us after the
   supply (tt, 27 C). Fix: 8 x, with tee switches of twice the width.

Tracking bank
-------------

Slow tracking bias line
   ``vbias_trk`` recovered over about 140 ns. Cause: 0.15/10 um units on a 1.6 uA diode.
   Fix: 0.3/1 um units and a 256-unit diode.

Tracking switches scaled with weight
   Wide switches on the high bits dipped the ring by 60 MHz on a tracking step, and one
   small switch on bit 7 stepped down by 2 MHz. Fix: one switch finger for every eight
   units.

Tracking mid-scale step unmatched
   The 127 to 128 step had a sigma of about 2.5 LSB, non-monotonic in about a third of
   parts. Cause: 0.3u/1u units in weak inversion (gm/Id near 22), and bit 7 against
   bits 0 to 6. Fix: 7 segments of 32 units above 5 binary bits, 0.8u/14u units at gm/Id
   about 14.5 on their own diode, for a segment sigma of 0.14 LSB (0.23 LSB as the kit
   draws the width term).

Tracking span falling with temperature
   With a 0.4u/7u diode the span fell from 1.68 acquisition steps at tt, -40 C to 1.40
   at 125 C and 1.26 at ff, 125 C. Cause: the narrow diode's threshold gave a unit 1.21
   times a diode finger's current at -40 C and 1.10 at 125 C. Fix: a diode of 300 units
   of the units' own geometry, whose ratio stays within 1.3 % from -40 to 125 C.

Start-up behind the tracking gate line
   With the tracking units on their own diode the ring settled from power-up at 402 to
   464 ns at tt (margin 2.76 to 3.19), against 174 to 312 ns before, and at -40 C it was
   still 0.10 % off at what was then the 600 ns stop of the ``startup`` bench. Cause:
   tens of pF of unit and diode gates on the line, charged by 36 uA. Fix: none in the
   circuit, and the bench now runs past the bypass's release. A faster start of the
   line, for example a kick that ends near its level, is not built.

Tracking LSB above its 80 kHz budget (open)
   The tracking LSB at 500 MHz is 103 to 105 kHz at tt, 27 C (acquisition 13 and 14),
   74 kHz at slow and 119 to 121 kHz at fast (``make dco-sweep``). Cause: the span must
   stay at least 1.2 acquisition steps of near 18 MHz, and 80 kHz would leave 1.06 steps
   at ss, 125 C. Not fixed: the design note's span of about 2 steps and its 80 kHz LSB
   cannot both hold with this acquisition step.

Tracking steps read from settled windows
   Settled windows read the segment steps of a nominal bank up to 0.42 LSB off at tt,
   27 C. Cause: a step is 0.02 % of the frequency, and each code takes its own time
   steps. Fix: the step errors come from the tail current of a stopped ring at each
   code. That ring landed on a balanced or a latched state (tail near 0.3 or 0.6 V), so
   a sample's tail current jumped 30 uA between neighbouring codes, and 100 ohm pins now
   hold s[0] 0.3 V below s_b[0], with 40 ns a code from the settled start.

Tracking 127 to 128 under mismatch (open)
   The mismatch samples still kick 2.1 to 4.5 mUI on tracking 127 to 128 against 2 mUI,
   and ss, -40 C kicks 2.6 mUI. Cause: partly the sample's own step, up to 0.47 LSB off
   the mean LSB that the kick is judged against. Not fixed: the rest is not found.

Kick of a multi-code step with switched sources
   A bank whose units switched their sources to ground lagged the ring by 28 mUI on the
   loop's first move, 80 to 98 across a segment boundary, and the ``loop`` bench's move
   check read 0.62 against 0.8 to 1.2 at typical. Cause: about 10 fC a unit, so a step
   that turns on 18 units more than it turns off put up to 0.2 pC on the tail, and the
   ring ran 15 MHz slow for 2 ns (by hand, tt, 27 C). Fix: the units stay on and steer
   their current to the tail or to ``vpre``. The step then lagged 5.8 mUI by hand, and
   the move check read 0.87.

Inner node of a steered unit
   Tracking 127 to 128 lagged 10.5 mUI (by hand, tt, 27 C). Cause: with clear bits
   steered to ``vdda``, the inner node sat about 0.2 V above the tail. Fix: steering to
   ``vpre``, 0.1 V above the tail (6.7 mUI), and a 0.15u tail switch (3.2 mUI). A
   follower at the tail's own level (4.1 mUI with an ideal source) is not built.

Simulation time
---------------

Closed loop over its CPU (open)
   The first analog top ran at 5.7 s of CPU a simulated nanosecond, and the fast
   ``loop`` bench is still over the 12.5 minutes that would let its limit be twice its
   time within 25. Cause: the TDC's 940 of 1,490 MOSFETs, at about 12 us each a Newton
   iteration. Fix so far: a 40 ps maximum step, ``reltol=2e-3``, leaner TDC and counter
   cells, and power-up values that end the run 252 ns in (59,121 Newton iterations
   against 103,136). Not fixed beyond that.

Co-simulation at twice the time points
   The loop deck took 991 time points for 20 ns against 539 at fixed codes. Cause:
   ngspice sets ``trtol`` to 1 with an XSPICE A device and ignores ``.option trtol``.
   Fix: ``xtrtol=7``.

Time step too small
   The ten-cycle run at fast stopped 46 ns in, and after the DCO repair 0.7 ns after a
   reference edge, and with the bias filter the ``dco`` bench stopped at ss and tt,
   -40 C. Cause of the second: trtol 7 let 40 ps steps cross 10 to 20 ps edges at ff,
   -40 C. For the ``dco`` bench, not found. Fix: reltol 1e-3 and trtol 3 at fast, and in
   the ``dco`` deck the filter's bottom plate on vdda and a 1 Tohm shunt on every node.

Looser tolerances in the loop decks
   vntol 1e-4 or 1e-5 took 6 to 18 % more CPU, because the 40 ps maximum step sets the
   time points. At fast, reltol 2e-3 read the ring 0.43 MHz slow and stopped the
   ten-cycle run, and trtol 4, which cut the run's CPU at slow by 16 % (345 against
   411 s), read the vernier step 6 % long (24.1 against 22.7 ps) and stopped it 1.0 ns
   after an edge. Not kept: the defaults stay, fast at reltol 1e-3, slow and fast at
   trtol 3.

Logic
-----

Verilator unused bits
   Lint warned on partial products, unused LOCK_CFG bits and the integrator. Fix: casts,
   a 14-bit LOCK_CFG and a waiver around the integrator only.

Icarus limits
   Icarus refused constant selects in loops inside ``always_comb``, ``before`` as a
   name, unpacked array arguments and structs, stopped with ``%cmp/u operand width
   mismatch`` on a ``case`` over a string, and compared a byte with a one-character
   string wrongly. Fix: functions and generate loops, other names, module arrays, ``if``
   chains, blanks compared as numbers.

Decode shift
   The phase formula shifted by 21 bits instead of 16. Fix: the sum of tap and fine
   position is shifted right by three.

Slow synthesis
   ABC took up to 205 s on a 17 by 16 signed multiply. Fix: the proportional gain is
   registered in Q10.8.

Area of the lock check
   The first build had 10,500 cells. Fix: a running balance instead of the window times
   FCW multiply.

Testbench reset
   Every register stayed unknown. Cause: reset was released on a clk_sys edge with no
   earlier falling edge. Fix: reset held for three reference periods.

Unsigned tracking offset
   The testbench DCO went to about 1 GHz. Cause: ``trk - 128`` in unsigned arithmetic.
   Fix: a signed cast.

GAIN wrapped at the low end of calibration
   45 kHz per LSB wrapped in Q10.6 and cut the loop gain 12.8 times. Cause: a format
   sized for the design gain. Fix: Q11.5, and the loop bench refuses a gain that does
   not fit.

FCW past 12 through its fraction
   FCW_INT 12 with FCW_FRAC 0x8000 was accepted. Cause: the check read FCW_INT alone.
   Fix: both registers check the whole FCW.

Lock that never dropped
   The flag stayed set after an FCW change, in open loop and under manual codes. Fix:
   lock clears whenever the loop is not tracking, at a restart and on an FCW change.

Closed-loop test blind to the loop gain
   The test passed at half the loop gain. Fix: each case follows a real-valued model of
   H(z) with the latency within 0.03 cycle, and six planted gain bugs must fail it.

Interval widths learnt at the wrong frequency
   The first table, learnt at every band-search and calibration point, read 55 to 64
   against 71 (Q5.3) for equal intervals of 8.9 steps (RTL around a behavioural DCO,
   FCW 10), and a 64-cycle sweep left 8 to 13 samples in some intervals, under the 12
   asked for. Cause: E's intervals in fine steps follow the DCO period, and a reference
   cycle gives one sample. Fix: learning only in a 160-cycle sweep one acquisition step
   either side of the chosen code and at the two gain points, floor 8 samples, which
   gave NORM within 2 % at FCW 8, 10 and 12.

Drift estimate biased at a fixed lock phase
   In lock with no drift the span before the last tap gave a NORM 12.5 % low (RTL around
   a behavioural DCO, FCW 10). Cause: at a fixed phase every span reads the same whole
   number of steps. Fix: NORM follows only the change from each lock's first estimate,
   beyond 3/16.

Divider read its divisor while dividing
   The first drift estimate saturated NORM at 65535 and the loop slipped while ``lock``
   stayed set, and eight widths summing to 512, written at full rate, left NORM at 7624
   against 8192. Cause: the divider read its divisor live, and later writes started no
   new division. Fix: the divisor is held, and every write asks for a new sum.

Timing at the slow corner
   The first RTL missed 20 ns by 1.43 ns in ``make sta`` (Yosys onto ``sg13g2_stdcell``,
   OpenSTA on the slow Liberty at 1.08 V and 125 C, 5 % derate, no wires). With the
   sequencer the setup slack is +3.37 ns and the hold slack +0.28 ns, worst path
   ``fine_q`` to the integrator, at 31,029 cells and 357,000 um2. The reset net drives
   1,737 pins unbuffered, which gives the negative recovery figure and the slew
   violations, and which the flow must buffer.

GAIN moves away from its written value
   With the loop idle, GAIN written with 12345 at FCW 8 read 9876. Cause: the continuous
   rescaling used a 1/FCW that only calibration and acquire refreshed. Fix: GAIN holds
   its written or calibrated value, acquire and tracking add 32 / FCW for each tracking
   LSB of change since, and 1/FCW follows every FCW change.

Ratio re-measured after a restart
   A restart within 128 cycles of a recentring kept the re-measure pending, and the
   binary ratio read 68 instead of the 100 written. Cause: a restart kept the re-measure
   count. Fix: a restart, an FCW change and a loss of lock drop a pending re-measure.

Calibration entry 17 held the equivalent code
   After a cold start at FCW 12, entry 17 read 5431, the equivalent code at 600 MHz, not
   the model DCO's 1108 LSB intercept. Fix: entry 17 is the intercept (the equivalent
   code less the acquisition and tracking codes' share), entry 18 the equivalent code.

Planted bugs counted against listed failures
   With a case that fails on the real RTL, every planted bug made its bench fail. Fix:
   ``tests/rtl/run.sh`` counts only the cases that pass on the real RTL and fail with
   the bug.

Nine-minute compile of the logic bench
   Verilator took 9 minutes of CPU on the first logic testbench, a 205,000-line
   coroutine. Cause: every model task was inlined at each call site inside unrolled
   loops over the 64 codes. Fix: each model re-reads and re-evaluates in its own
   process, woken by a counter, and ``--unroll-count 4``.

Extra values on a parameter line
   A line with a value too many passed the reader. Cause: ``$sscanf`` stops at its last
   conversion, and Verilator returns -1 when the line ends before a trailing ``%s``.
   Fix: the reader counts the words of each line.

A start error made by hand in acquire
   A 5 MHz DCO move when STATUS first showed acquire missed part of its 8-cycle
   measurement, since STATUS is read a cycle late, and one during gain calibration was
   calibrated out. Fix: the ``start_error`` case uses a table whose nearest code at mid
   tracking is 5 MHz off, so band search itself leaves the error.

Loss of lock blind to a steady slip
   After a 6 MHz DCO step at FCW 10 the logic slipped a cycle every 8 reference cycles
   and kept ``lock``. Cause: the error was above 3/8 cycle for only two cycles in a row,
   and the 16-cycle count was off by two edges, which the rule of more than two edges
   let through. Fix: 8 cycles above 3/8 within 32 also drop lock, and the ``pull_in``
   case then drops lock 24 cycles after the step and relocks.

Carries 50 % long cannot be recentred
   At the typical table's span (about 160 LSB an acquisition step) a carry 50 % long
   needs a ratio near 240 LSB, so the threshold 128 + R/2 + 16 = 264 lies past the
   tracking code's top, and its span of 1.06 steps is under ``track_span``'s 1.2. Fix:
   the ``carry_ramp`` case makes the carries 50 % short.

Interval widths from the mean position
   Widths from each interval's mean position were 1.5 steps off after a 128-cycle sweep,
   with NORM 8 % low at FCW 10 (RTL around a behavioural DCO). Cause: about 16 uniform
   samples leave the mean about a step off. Fix: widths from the spans where E changed
   twice in the fine word, within 0.4 step and NORM within 1.5 % at FCW 8, 10 and 12
   from a 96-cycle sweep.

Netlists
--------

xschem netlist format
   xschem netlists a bus pin as comma-joined tokens and folds a long ``.subckt`` line
   into commented ``*+`` lines. Fix: one pin a bit, and the Makefile undoes both.

Kit taken from the environment
   ``PDK ?=`` kept another kit from the environment. Fix: the Makefile sets ``PDK``
   outright.
