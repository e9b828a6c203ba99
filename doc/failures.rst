Design failures
===============

Each note gives what failed, its cause and the fix, so that the same slip is not made
twice. A note marked open has no fix yet, and its row or budget is in
``signoff/pending``. Figures that the README's results and CPU tables hold are not
repeated here. A new note goes at the end of the file.

Closed loop
-----------

Lost preset write
   The harness's first register write (CODES) went nowhere, and the loop restarted at
   acquisition 32. Cause: the write came while the logic's reset synchroniser still
   held its registers. Fix: the harness waits two clk_sys cycles after releasing
   ``rst_n``, and now waits for the synchronised reset itself.

Two cycles a register write
   The preset took twelve reference cycles instead of six. Cause: the write task waited
   one falling edge to set up and another to clear. Fix: one write a cycle, with
   ``reg_we`` cleared once after the last.

Behavioural TDC front end
   A behavioural TDC saw a false one-tap step after the loop had settled. Cause: it
   timed the last E transition from all eight taps, so the skew between a tap buffer's
   two outputs moved it. Fix: the behavioural stage was dropped for the transistor TDC,
   whose E is the XOR of taps 0 to 3.

Simulation time of the closed loop
   The first analog top ran at 5.7 s of CPU a simulated nanosecond. Cause: the TDC held
   about 940 of the 1,490 MOSFETs, at about 12 us of CPU each a Newton iteration. Fix:
   a 40 ps maximum step and ``reltol=2e-3`` in every loop deck, fewer preset writes,
   and later the leaner TDC and counter cells.

Co-simulation at twice the time points
   The loop deck took 991 time points for 20 ns against 539 at fixed codes. Cause:
   ngspice sets ``trtol`` to 1 in any deck with an XSPICE A device and then ignores
   ``.option trtol``. Fix: the loop deck sets ``xtrtol=7``.

KLU and the first operating-point matrix
   With KLU a few decks reported a singular matrix before gmin stepping found the
   operating point. Cause: nodes whose devices are all off at zero volts. Fix: the
   bench accepts that warning before the operating point and fails a run that reports
   one during the transient.

Loop still over its time after the lean cells (open)
   The closed loop is still over its CPU and rate budgets (README, CPU time). Cause: the
   kit's MOSFET model costs the same for every device, and the TDC with its vernier
   lines is still the largest block. The ten-cycle run at fast needs trtol 3, which
   costs more a nanosecond.

Looser voltage and current tolerances gave nothing
   vntol 1e-4 or 1e-5 with a looser abstol cut the Newton iterations of 40 ns of the
   calibration deck by at most 3 % and took 6 to 18 % more CPU. Cause: the 40 ps
   maximum step sets the time points, not the truncation error. Fix: none, the defaults
   stay.

Ring fast for 60 ns after a start
   Started from the operating point, the ring ran 2.5 MHz fast 20 to 40 ns in.
   Cause: the tail rises about 50 mV as the ring starts and lifts ``vbias_acq`` through
   the sources' overlap capacitance, which then recovers over about 25 ns. Fix: every
   deck starts the bias lines and the tail from a settled run (``.ic``).

Codes at their reset values before the preset
   The codes sat at their reset values for eight cycles and then jumped, which upset the
   bias. Fix: the power-up codes are logic parameters (``RESET_ACQ``, ``RESET_TRK``), and
   the bench builds the logic with its preset as power-up codes.

Unknowns in the logic log
   A finished run failed on the unknowns in its log's first line. Cause: the harness
   logged from time zero. Fix: it logs once the logic's reset is released.

Preset near a rail
   Acquisition 17 left the preset tracking code at 237, 18 codes from the rail. Cause:
   the search took the highest code below the target. Fix: it takes the nearer of the
   two codes around the target.

Preset measured before the bias settled
   The first full transistor run let the 0.25-cycle start grow to 0.45 cycle. Cause:
   the preset was read 15 to 30 ns after a start from the operating point, while the
   ring fell by about 4 MHz over its first 100 ns. Fix: read the preset after the bias
   has settled and start the loop deck from those voltages.

No operating point at slow and fast
   The whole top found no operating point at slow or fast. Cause: at the ring's DC
   balance ``clk_dco`` stands still, and the counter's ripple nodes that reset does not
   reach have no DC path. Fix: ``.option rshunt=1e12`` in every loop deck. A reset that
   reaches every ripple bit would remove the cause.

Time step too small at fast
   The ten-cycle run at fast stopped 46 ns in. Fix: reltol 1e-3 for that run, about
   20 % more CPU.

TDC misread in the ten-cycle run at slow (open)
   At slow the decoded error twice jumped by about two taps in one cycle while the
   waveform showed no jump, and the loop pulled the tracking code the wrong way. The
   counter and sign checks passed. Cause not found. The ``tdc`` bench's decode row at
   slow is its test.

Preset off at slow after the DCO repair
   The ten-cycle run at slow ran 1.06 MHz under the calibration point. Cause: ``vpre``
   and its filter settle over about 25 ns, and a ring started from its DC balance pulls
   them down on the way. Fix: a 120 ns oscillator run at the preset codes gives the
   start values, and every settled deck starts the ring in a Johnson state.

Time step too small at fast after the DCO repair
   The ten-cycle run at fast stopped 0.7 ns after a reference edge, while the vernier
   resolved. Cause: trtol 7 let 40 ps steps cross edges of 10 to 20 ps at ff, -40 C.
   Fix: trtol 3. trtol 5 stopped later in a full run, and Gear ran the ring 1.9 MHz
   slow.

Calibration point and ten-cycle run at different numerics
   At fast the run held its preset to +0.346 MHz only. Cause: the calibration point and
   the run used different reltol and trtol, which move a ring this fast by about 0.1 %.
   Fix: at slow and fast the point takes the run's numerics.

Decoded phase near its bound at fast
   The decoded phase strayed 0.069 cycle from the waveform's in the first vernier's run
   at fast. Cause: that vernier's bins alternated widely at fast. Fix: the rebuilt
   vernier ("Vernier rebuilt from equal inverters").

Stopped transient taken for a finished run
   A stopped run failed later on too few counter samples. Cause: ngspice reports
   "Timestep too small" without the "Error" prefix that the bench looked for. Fix: the
   bench also refuses a log with that phrase or with aborted simulations.

Bracketed node names
   ``wrdata`` refused ``v(xana.xtdc.sa[1])``, since ngspice reads brackets as an index.
   Fix: bracketed probe names are quoted.

Start-up
--------

Start-up run over its CPU
   The first start-up deck took 502 s of CPU at typical. Cause: a 25 ps step over
   1.5 us, and a kit buffer for every code bit. Fix: a 100 ns ramp, a 40 ps step, one
   buffer for the set bits and one for the clear bits, and a stop at 600 ns.

Start-up run still over its CPU (open)
   With the run past the bypass's release at 1.37 us, a run takes 4.3 to 5.6 minutes of
   CPU against 2.5 in the EBERING design note (Simulation budgets). About 94 % of it is
   spent while the ring runs, at about 0.2 s a simulated nanosecond. A 60 ps step moved
   the settling instant by about 50 ns, an 80 ps step stopped as the ring started, and
   reltol 2e-3 saved 3 % (tt, 27 C, by hand). A two-run form, a short release run from
   the held operating point and a ramp run that stopped once the ring had held half the
   band for 200 ns, took 3.4 to 4.4 minutes a run and agreed within 1.2 ns at typical,
   -40 and 125 C, but it no longer watched the ring between that stop and the end of
   BIAS_WAIT, where a crossing once showed a 0.17 % excursion, so it is not used. The
   ring itself needs 440 to 870 ns to settle from power-up, which alone costs about 2.6
   minutes at slow, -40 C. Fix: none yet; a faster start of the tracking gate line
   would shorten it.

Ring period locked to the time step
   In a clean-clone CI run the ``startup`` bench gave no figure at tt, 27 C: the ring
   was still -0.12 % off its held frequency after the release. Cause: trtol 30 holds
   every step at the maximum, and the ring's period there is 1.280 ns, 32 steps of
   40 ps. The discrete ring locked to 781.25 MHz and slipped out of lock now and then.
   A 39 ps step pulled the ring at ff, -40 C by 0.5 % onto 32 steps, with the same
   result. Fix: a 36.2 ps step, at which the final period of every corner and
   temperature sits at least 0.6 % from a whole number of steps; all nine runs settled
   (``signoff sim`` at each corner), at about 10 % more CPU.

Frequency wander read as settling
   At ff, 27 C the ring wandered by 0.2 % for hundreds of nanoseconds with every bias
   node still. Cause: ``reltol=2e-3``. Fix: the default reltol, at 1.7 times the CPU.

Tracking bias probe read the ring's ripple
   A 1/4 um probe on ``vbias_trk`` followed the ring, not the bias. Cause: in weak
   inversion its current was below what the line's ripple couples through its gate.
   Fix: sixteen 0.3/1 um units, and currents averaged over 20 ns.

Analog top without an operating point at slow and fast
   The top at fixed codes found no operating point at ss, 125 C or ff, -40 C. Cause:
   the ring's balance leaves ``clk_dco`` high, and the ripple bits' dynamic nodes are
   then set by leakage alone. Fix, shown on the calibration deck and not yet in the loop
   bench: vddd starts at zero and ramps over 20 ns while the ring already runs on vdda,
   so the digital blocks start with their clock running.

TDC and counter
---------------

Decode far off with the first vernier
   A sweep decoded up to 13.6 fine steps off, and the step was 56.5 ps at ss. Cause: the
   bench timed one stage between adjacent nodes, and the two-inverter stages were slow
   at ss. Fix: the lean TDC, and the step measured over two stages of one chain.

Single slow line against its own mid node
   Rising and falling E were sampled 40 to 50 ps apart. Cause: the pair crossed near one
   rail for one edge and the other rail for the other. Fix: a complement slow line, so
   the flop compares two nodes that cross at mid supply.

Precharge shared along the vernier
   With one precharge for all flops, they returned stale bits. Cause: a flop floated
   between the reference edge and its own clock. Fix: each flop precharges on its own
   clock and keeps its set-reset output.

Twisted fast lines out of step
   Odd and even fast steps alternated by 28 ps. Cause: a twisted pair alternates any
   skew between its heads. Fix at the time: dummy tails and a splitter
   (``tdc_split``). Both were later replaced ("Vernier rebuilt from equal inverters").

Slow single inverters swallowed E pulses
   At ss, slow steps of about 105 ps swallowed E pulses of 200 to 300 ps. Fix:
   single-inverter steps on both lines, which still lost E at ss ("Vernier dead past
   its third stage").

Calibration deck stopped at reset release
   With the splitter inverter at 0.51 um the top stopped at 2.06 ns on ``vdda``. Cause
   not found. Fix: 0.52 um, and the splitter has since been removed.

Ripple slower than the sample window
   The ripple counter gave 6 wrong samples in 70 at ss, 819 MHz. Cause: the window
   closed before the last bit settled. Fix: three more inverters and a weak ckr pull-up
   in the window, and 0.3 um pull-downs on the rising-edge samplers.

Counter check blind to long ripples
   A check at 16 + 1/40 periods a cycle passed a counter with a late ripple. Cause: the
   sample met only four count values. Fix: 16.382 periods a cycle over 70 cycles.

Partly charged b at ff and 125 C
   The counter miscounted most samples at ff, 1.26 V, 125 C. Cause: node a turned M5
   off before b had charged, and the next bit leaked until it toggled. Fix: a weak M3
   (0.15/0.26 um).

Operating point of the ripple chain
   The top found no operating point at typical. Cause: with ``clk_dco`` high under
   reset, node b of each falling-edge bit floats. Fix: MK1 in series with MK2 hold b
   low while x is high.

Long-channel window delay
   A window with L = 0.5 um gave 38 wrong samples in 70 at ss, 125 C. Cause: long
   devices slow down hot, while the ripple is slowest cold. Fix: L = 0.2 um delay
   inverters and a NOR window.

Late count read at the slow corner's low end
   The logic read 26 of 71 samples one cycle late at ss, 125 C, 169 MHz. Cause: ckr came
   after clk_sys. Fix: the windowed samplers of the ripple counter, which settle before
   clk_sys.

Fine step alternates and late stages misread (open)
   Code density gave bins that alternated between neighbours and stages that decided
   out of order. The rebuilt vernier removed the alternation, but one period still
   spreads the bins (a wide bin 3 beside a narrow bin 4 in two runs). Cause: partly the
   vernier, partly the coarse sweep grid crossed by eight E transitions a period.

Top without an operating point at ss and ff
   The ``tdc`` deck found no operating point at ss, 125 C and mostly none at ff, -40 C.
   Cause: at the ring's balance the long inverter chains sit at mid supply. Fix: the
   bench leaves out the counter, and its decks then solve with a plain start.

Runs stopped on a timestep (open)
   Sweeps stopped on "timestep too small" at ``vdda`` at ff and once at typical, with
   either integration and either reltol, while runs of the same decks also finished.
   Fix so far: a 20 ps maximum step at fast, decoupling, and trtol 3 in every sweep,
   about 36 % more CPU. Cause not found.

Phase gap on the 10 ps grid
   A run refused its own sweep with a 20.7 ps gap. Cause: the ring's phase wanders a few
   ps about its planned advance at each edge. Fix: an 8 ps grid.

Sweep stalled with Gear and direct feeds
   With Gear and unfiltered supplies, the ring ran 2.8 MHz slower than its oscillator
   run, so the sweep covered 0.04 of a period. Fix: the sweep keeps the oscillator run's
   integration and supply feeds.

Ring stalled after a start from zero
   Started with ``uic`` from settled bias lines, the ring stalled for 23 ns at ff. Fix:
   the bench never starts that way.

Sweep short of a whole period
   The first runs at ss and ff left gaps of 12.1 and 50.2 ps. Cause: in place the ring
   ran slower or drifted against its oscillator run. Fix: an 8 ps grid and enough edges
   for a 1 ps slower advance, and only gaps over 20 ps are refused.

Words read before the last stages decided
   At typical 81 of 261 words held bits near mid rail. Cause: the words were read on the
   falling reference edge, and the reference reached the last flop about 1 ns after its
   rising edge, which left that flop too little time. Fix: each flop is read just before
   its own next evaluating edge.

Vernier dead past its third stage at ss and 600 MHz (open)
   At ss, 125 C, ``fine[3]`` and later never rose. Suspected cause: loaded
   single-inverter slow stages of about 107 ps against E intervals from 184 ps, never
   probed. The rebuilt vernier resolves
   every stage at ss, but an E interval of 164 ps is close to the shortest pulse that the
   slow line carries through 20 stages there.

Two-inverter steps with dummy loads
   Dummy inverter inputs on the slow nodes gave steps of 8.7 to 47 ps and shrank E
   pulses at ss to nothing within ten stages. Cause: a loaded inverter is 1.5 to 2 times
   slower than an unloaded one. Fix: the slow step is one inverter longer than the fast
   step, and no inverter carries extra load.

Free-running delays read the step high
   Single edges along the free-running lines gave twice the code-density step. Cause: a
   flop input loads the slow line only while its clock is high. Fix: the vernier is sized
   from code density.

Vernier rebuilt from equal inverters
   The twisted fast line, splitter, dummy tails and 2.4 um flop inputs are gone. A slow
   step is three 0.56/1.0 um inverters on each line of a twisted pair and a fast step two
   of them on one line, so the step is one inverter delay less the clock load and tracks
   the corners. The flop inputs are 0.6 um and its tail 0.5 um.

Twisted slow line of three inverters alternated
   With 0.5/1.0 um inverters the bins alternated between 20 and 27 ps. Cause: the fall
   was about 3 ps slower than the rise, and each line of the twist alternates two falls
   and two rises. Fix: 0.56/1.0 um.

Last flops read past the end of the run
   Runs stopped one clock edge short at the last flop. Cause: the run ended before the
   last flop's clock, which lags the reference by up to 2.1 ns at ss. Fix: each run goes
   on 3 ns after its last edge, and words are counted from the edges that every flop saw.

Ring held at its DC balance
   Mismatch samples at ss gave no crossing in 80 ns. Cause: the ring was solved at its
   balance and nothing moved it off. Fix: one stage starts from a Johnson state
   (``.ic``).

Sweep at ff stopped on a time step
   The first sweep at ff stopped 105 ns in. Fix: reltol 1e-3 at the fast corner.

Whole decode sweep over a run's time
   Two periods at 400 and 600 MHz took longer than the 25 minutes that a run may
   (README, Benches), and one period took 12.5 to 21.5 CPU-minutes. Fix: the bench no
   longer sweeps the reference on transistors. It times every stage and finds the flop's
   transition point, and forms the words of a two-period sweep from them, in about
   3 CPU-minutes a run.

Slow line and coarse replica always switching
   E switched 60 inverters of the slow lines and the coarse replica at every tap
   transition, whether or not a reference edge was near. Fix: ``tdc_gate`` passes E and
   the lanes only while fref is low. The TDC's supply current, averaged over one 50 MHz
   reference period at typical, acquisition 14, tracking 128 (507.2 MHz), fell from
   2.04 mA to 1.14 mA (0.49 mA while fref is high and 1.80 mA while it is low; by-hand
   deck of the ring, tap buffers, reference buffer and TDC, schematic). The XOR tree
   and the lanes' XOR replicas still switch at every tap.
   The gating did not speed the co-simulated loop: the ten transistor cycles ran at
   1.38, 1.43 and 2.05 s a simulated nanosecond at typical, slow and fast in the
   clean-clone CI run, against 1.52, 1.54 and 2.32 in ``signoff sim`` runs before the
   gate, the bias filter and the power-up table. The gate itself is not expected to
   lower the rate, because ngspice evaluates every device at every time point whether
   it switches or not; what lowered it by 6 to 12 % was not measured apart.

Vernier span short of a tap at fast
   On a 4 ps step the vernier's step was 16.3 ps at ff, 1.26 V, -40 C, a span of 309 ps
   against the 312.5 ps row, where the 40 ps sweeps had read 17.3 ps and 329 ps. Cause:
   the flop clocks and the wires load the fast line alone, and with inverters equal to
   the slow line's they take most of an inverter delay off the step. Fix: fast-line
   inverters of 0.6/1.08 um, and the coarse clock replica with them, which give 17.2 ps
   and 326 ps at fast and 24.1 ps at typical.

Coarse lead of half a tap at fast too long at slow
   A lead of half a tap at fast and 600 MHz (about 104 ps) grows with the gate delays to
   about 0.8 of a tap at ss, 1.14 V, 125 C, where E's shortest interval at 600 MHz is
   164 to 170 ps (0.79 of a tap), so the coarse samplers would be two ahead there. Fix:
   the lanes leave out the first slow step. The coarse lead is 0.36 of a tap at fast and
   600 MHz (0.23 at 400 MHz), 0.49 at typical and 0.51 at slow, and the coarse samplers
   see each transition at least 0.17 of a tap after E's transition before it (slow,
   600 MHz). Figures from the ``tdc`` bench in ``signoff sim`` at each corner,
   schematic.

Fault run with no step at slow
   With the wide flop tail of ``tests/cases/tdc_wide_flop_tail.patch`` the last fast
   stage had not risen 2.5 ns after the reference at slow, so the bench stopped without
   a step and the fault was not caught there. Fix: the first ring run goes on 3.5 ns
   after the reference edge.

Flop copies that did not resolve
   With every copy's data falling after a rising test, copies whose data crossed 60 to
   77 ps after the clock at typical read as caught. Cause: they did not resolve within
   the read and kept the value of the test before. Fix: a first clock edge sets every
   copy to the value that it keeps on a miss, so an unresolved copy reads as a miss.

Line delays averaged over unlike edges
   At slow and 600 MHz the two edges of each 164 ps E pulse lose and regain about 90 ps
   of width around stages 10 to 12, while the other edges cross at 134 ps a stage.
   Averaged over all edges, those stages read as too slow or too fast for every edge,
   and the formed words disagreed with the TDC's own in 3 bits. Fix: each E transition
   of the period takes the delays of its own edge in another period.

Short E pulses shrink in the slow line at slow (open)
   At ss, 1.14 V, 125 C and 600 MHz E's shortest intervals are 147 to 170 ps, and the
   two edges of such a pulse lose 80 to 90 ps of width at one stage of the slow line,
   stage 5, 7 or 10 to 12 from run to run. The bins of those transitions then differ by
   2.4 to 6.8 LSB, their mean gave a DNL of 0.29 to 0.76 LSB in three runs, and the
   words formed from the measured delays differed from the TDC's own in 3 to 5 bits at
   the real edge. The decode error there was 1.07 to 1.08 LSB. The mismatch DNL row is
   judged in the typical samples, where it reads 0.14 to 0.29 LSB, and the corner DNL row
   at each corner with nominal devices, so a slow run of 0.76 LSB fails it. Not fixed: a
   more even XOR tree would lift the shortest interval, or a faster slow line would
   carry shorter pulses.

DCO and bias
------------

Ring at twice the minimum length
   At L = 0.26 um the tail fell to about 0.2 V at 760 MHz. Fix: L = 0.18 um with
   stronger pull-ups and keepers.

Fixed source too large
   The ring ran at 365.4 MHz with codes zero at ff, 125 C against the 330 MHz budget.
   Fix: 6 units of the wider acquisition unit.

Top frequency capped at ss
   Codes full gave 645.3 MHz at ss, -40 C. Cause: acquisition units out of saturation
   on a 0.26 V tail. Fix: 20u/0.18u ring inputs, 12u pull-ups, 10u keepers and 3u/3u
   acquisition units with 1.2u switches.

Slow tracking bias line
   ``vbias_trk`` recovered over about 140 ns. Cause: 0.15/10 um units on a 1.6 uA
   diode. Fix: 0.3/1 um units and a 256-unit diode.

Tracking switches scaled with weight
   Wide switches on the high bits dipped the ring by 60 MHz on a tracking step, and one
   small switch on bit 7 stepped 127 to 128 down by 2 MHz. Fix: one switch finger for
   every eight units.

Precharge body on vdda
   Off units kept conducting for 10 to 30 ns. Fix: the precharge body on the tail side
   (now ``vpre``) and 1.2 um a unit.

Tap duty cycle
   A 1 um shifter input against a 0.3 um latch gave a 20/80 duty cycle at ff, 125 C.
   Fix: 0.4 um input and 0.4 um latch.

Acquisition bias dip
   ``vbias_acq`` dipped about 2 mV for each unit switched. Fix at the time: a 17 pF MOS
   capacitor, which later slowed the line. The charge dummies ("Gate charge on
   vbias_acq") removed the dip at its source.

Code inputs loaded by weight
   Bit 7 loaded its code input with sixteen driver inputs and bit 0 with one, so bit 7
   switched late. Fix: dummy driver inputs, so every code input of a bank carries the
   same load.

Tuning bench read the span low
   Interleaved tracking ends read ``track_over_acq`` at half its static value. Cause:
   3 ns of settling. Fix: a monotonic sweep whose settling grows with the units switched
   off.

Code-change glitches over budget
   The first cut kicked the phase by up to 108 mUI on an acquisition carry and 54 mUI
   on tracking 127 to 128. Cause: each unit switching off took its inner node's charge
   from the tail. Fix: precharge on ``vpre`` from a follower, NMOS precharge beside each
   PMOS, equal bit-driver delays, and the charge dummies and raised ``vpre`` below. The
   present kicks are in the README.

Gate charge on vbias_acq
   One unit switching off lifted ``vbias_acq`` by 2.9 mV and kicked the ring by 36 mUI.
   Cause: the unit's channel charge goes onto the line. Fix: a charge dummy beside every
   unit (3u/2u NMOS on ``vbias_acq``, driven from the complement), whose channel forms as
   the unit's vanishes.

Dummies on the switch driver
   Dummies on the switch gate slowed its edge, and a carry kicked -64 mUI. Fix: each
   dummy has its own inverter, and the acquisition bank's second inverters are twice as
   wide.

Off units led by a drooping vpre
   A carry pulled ``vpre`` down by 11 mV, which took over 55 ns to recover. Cause: an
   off unit's source device leaks in proportion to the tail minus ``vpre``. Fix: the
   follower's feedback input is four times as wide, so ``vpre`` sits about 0.1 V above
   the tail and the leak saturates. This costs up to 0.8 % of frequency at low codes.

Series switch on the tail side
   A second switch between the tail and each unit made a carry kick -63 mUI. Cause: its
   source near the tail turned it on late and off early. Not kept.

Bias supply power
   The bias block drew 0.61 mW. Cause: the acquisition diode had been doubled to speed
   the line. Fix: with the charge dummies the diode is back at 8 units. The follower's
   tail mirrors a quarter-size diode, since a full-size one cost 0.32 mW more. The
   present figures are in the README.

Window read on its second period
   The second period after a window's start read up to 0.09 % slow at 125 C, which the
   0.1 % band cannot bear. Fix: the third period is read. At ff, 125 C it still reads
   0.07 % low, because ``vbias_acq`` starts from the operating point with codes full.

Tail below the PMOS threshold at ss (open)
   With codes full at ss the tail sits under the 0.5 V floor of the design budget
   (README). Cause: at 1.14 V the inputs cannot pass the ring's current with 0.5 V on
   their sources. Ring inputs of 40u, an isolated well and L = 0.13u gained at most
   40 mV or cost the top frequency. The NMOS precharge covers the low tail meanwhile.

Carry 7 to 8 under mismatch (open)
   The mismatch samples kick over budget on the step up at carry 7 to 8 (README).
   Cause: with ideal ``vpre`` and ``vbias_acq`` it still kicked -28.0 mUI, so the ring
   itself takes about 0.4 cycle to pass between frequencies. A staggered turn-off, a
   lower ``vpre`` offset, the slower tail filter and MIM charge capacitors did not help.

Tracking 127 to 128 under mismatch (open)
   The mismatch samples still kick 2.1 to 4.5 mUI on tracking 127 to 128 against 2 mUI,
   with the bank in segments, and ss, -40 C kicks 2.6 mUI. Cause: partly the sample's
   own step, up to 0.47 LSB off the mean LSB that the bench judges the kick against;
   the rest is not found.

Tracking mid-scale step unmatched
   The 127 to 128 step had a sigma of about 2.5 LSB, non-monotonic in about a third of
   parts. Cause: 0.3u/1u units at about 150 nA sat in weak inversion (gm/Id near 22),
   and bit 7 stood against bits 0 to 6. Fix: 7 segments of 32 units above 5 binary
   bits, and 0.8u/14u units at gm/Id about 14.5 on their own diode, fed from
   ``vbias_trk`` through a 1:4 mirror so that the bias cell keeps its 0.3u/1u diode.
   The sigma of a segment step is 0.14 LSB with independent units and 0.23 LSB as the
   kit draws the width term (once for all m units of an instance).

Tracking span falling with temperature
   With a 0.4u/7u diode, the units' W/L on a quarter of their gate, the span fell from
   1.68 acquisition steps at tt, -40 C to 1.40 at 125 C, and to 1.26 at ff, 125 C.
   Cause: the narrow diode's threshold gave a unit 1.21 times a diode finger's current
   at -40 C and 1.10 at 125 C. Fix: a diode of 300 units of the units' own geometry,
   whose ratio stays within 1.3 % from -40 to 125 C.

Start-up behind the tracking gate line
   With the tracking units on their own diode the ring settled from power-up at 402 to
   464 ns at tt (margin 2.76 to 3.19 against BIAS_WAIT), against 174 to 312 ns before,
   and at -40 C it was still 0.10 % off at what was then the 600 ns stop of the
   ``startup`` bench. Cause: tens of pF of unit and diode gates on the line, charged by
   36 uA. Fix: none in the circuit. The bench now runs past the bypass's release at
   1.37 us, and with the steered units the ring settled at 531 to 637 ns at tt (margin
   2.01 to 2.41, ``signoff sim`` of the ``startup`` bench). A faster start of the line,
   for example a kick that ends when it nears its level, is not built.

Tracking LSB above its 80 kHz budget (open)
   The tracking LSB at 500 MHz is 103 to 105 kHz at tt, 27 C (acquisition 13 and 14),
   74 kHz at slow and 119 to 121 kHz at fast (``make dco-sweep``). Cause: the span must
   stay at least 1.2 acquisition steps, and the acquisition step at 500 MHz is near
   18 MHz, so 80 kHz would leave 1.06 steps at ss, 125 C. Not changed: the design
   note's span of about 2 steps and its 80 kHz LSB cannot both hold with this
   acquisition step.

Tracking steps read from settled windows
   Two settled windows a step, run alike from the same start, read the segment steps
   of a nominal bank up to 0.42 LSB off at tt, 27 C (third to fifth edge), while the
   binary carries read within 0.01 LSB. Cause: a step is 0.02 % of the frequency, and
   each code takes its own time steps once 63 units change state. Fix: the step errors
   come from the tail current of a stopped ring, the sum of the ring inputs' drain
   currents, at each code.

Stopped ring with several operating points
   The tail current of a mismatch sample jumped by 30 uA between neighbouring codes.
   Cause: the operating point of the stopped ring lands either on a balanced state
   (tail near 0.3 V) or on one with a latched stage (tail near 0.6 V). Pins to ground
   and vdd fixed the state but turned a ring input backwards, whose current then
   counted twice, and the plain operating point with pins failed at -40 C. Fix: pins of
   100 ohm hold s[0] 0.3 V below s_b[0], both above the tail, and each code runs 40 ns
   from the settled start.

Follower offset and slow start of vpre
   ``vpre`` needed over 50 ns to settle from the operating point, which read as a false
   -1 MHz step. Fix: ``vpre`` and its filter node start settled, and glitch runs are
   compared with a run that keeps its codes.

Droop of vpre after a carry
   A segment switching off pulled ``vpre`` down by 21 mV for over 30 ns. Fix at the
   time: four times the follower current and 9 pF. Holding ``vpre`` above the tail
   replaced it.

Slow recovery of vbias_acq
   A jump of 10 codes was still 0.81 % slow 20 ns later. Cause: the 17 pF capacitor on
   the diode's conductance. Fix: twice the diode and about 4 pF, later undone by the
   charge dummies.

Jump of 10 codes with the 8-unit diode (open)
   Acquisition 14 to 24 is still 0.15 % fast 20 ns after the change. Cause: sixteen
   units turn on and six off, dummies of two thirds of the unit's gate hand back more
   charge than the units take, and the smaller diode recovers over about 8 ns. Half-size
   dummies undershot by as much.

Frequencies read on the taps
   The acquisition step read on ``taps[0]`` was 4 % off. Cause: the sharp tap edges beat
   with a step sized to the period. Fix: every frequency is read on ``s[0] - s_b[0]``
   with the step at most 80 ps.

Bias line missing from the saved vectors
   Windows started 2.5 mV low. Cause: ``.save`` without ``vbias_acq`` also dropped it
   from the operating point, so ``alterparam`` was skipped. Fix: both bias lines are
   saved.

``dco`` bench over its CPU budget
   The first short-window deck took up to 158 s a sample. Cause: 35 transients, each
   with a new parse and operating point. Fix: 55 points a period, one period a window,
   and a tracking follow of seven periods.

Tracking step followed too briefly
   10 ns after tracking 127 to 128 held four edges at 390 MHz. Fix: seven periods.

Window start error at ff, 125 C
   ``track_over_acq`` read 2.10 and 2.31 on two runs. Cause: a tail started 4.4 mV off.
   Fix: a window is repeated until its tail starts within 1.5 mV of its mean.

Glitch measured on a step that is not a carry
   The deck stepped the largest step it measured, 0 to 1. Fix: the carry with the
   largest step, in both directions.

Bus pins in xschem
   xschem netlists a bus pin as comma-joined tokens. Fix: one pin a bit, and the
   Makefile turns commas into spaces.

Folded subcircuit header
   xschem folds a long ``.subckt`` line into commented ``*+`` lines. Fix: the Makefile
   uncomments them.

Kit taken from the environment
   ``PDK ?=`` kept another kit from the environment. Fix: the Makefile sets ``PDK``
   outright.

Logic
-----

Verilator unused bits
   Lint warned on partial products, unused LOCK_CFG bits and the integrator. Fix: casts,
   a 14-bit LOCK_CFG and a waiver around the integrator only.

Icarus constant selects
   Icarus refused constant selects in loops inside ``always_comb``. Fix: a function, a
   generate loop and a conditional assignment.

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
   45 kHz per LSB wrapped in Q10.6 and cut the loop gain 12.8 times. Cause: the format
   was sized for the design gain. Fix: Q11.5, and the loop bench refuses a gain that
   does not fit.

FCW past 12 through its fraction
   FCW_INT 12 with FCW_FRAC 0x8000 was accepted. Cause: the check read FCW_INT alone.
   Fix: both registers check the whole FCW.

Lock that never dropped
   The flag stayed set after an FCW change, in open loop and under manual codes. Fix:
   lock clears whenever the loop is not tracking, at a restart and on every accepted
   FCW change.

Closed-loop test blind to the loop gain
   The test passed at half the loop gain. Fix: each case follows a real-valued model of
   H(z) with the latency within 0.03 cycle, and six planted gain bugs must fail it.

Icarus limits in the closed-loop test
   Icarus refused ``before`` as a name, unpacked array arguments and unpacked structs.
   Fix: other names, and traces kept in module arrays.

Loop bench
----------

Lock decision on a fixed window
   A sound lock whose flag had been set since cycle 40 read 0, because the last 32
   cycles of a fixed 43-cycle run reached back before the flag and past 0.05 cycle.
   The first-error check was true by construction of the restart. Fix: the run lasts
   until the flag has been held 16 cycles, and only the cycles after the flag are
   judged, on the waveform against the flag's own 1/16 cycle.

Ten-cycle run blind to the loop gain
   A loop gain off by two still corrected the start the right way, since the logic's
   first move is alpha times its own error. Fix: the waveform's phase change over the
   first four cycles is judged within 20 % of the loop's equations.

Calibration window too narrow when hot
   At ff, 125 C the tracking gain reached 165.5 kHz per LSB at 500 MHz and about 230 at
   400 MHz, over the bench's 160. Cause: the window was half to twice the design gain.
   Fix: 35 to 250 kHz per LSB, which GAIN holds in Q11.5 (45714 to 6400).

Waveform compared at the wrong reference edge
   The decoded phase was compared with the waveform at the edge half a period before
   each log row. Cause: the logic registers the TDC words and then the phase error on
   clk_sys, and the log shows that register one clk_sys later, so a row belongs to the
   edge 2.5 periods before it. Two cycles of the correction then read as a decode gap
   of up to about 0.06 cycle. Fix: rows are matched to that edge, and a test holds the
   settling run's decode to its own oscillator.

Bias
----

Bias noise on the bank mirrors
   The bias gave 89.9 pA per root Hz at the tail at 1 MHz (tt, 27 C, acquisition 14,
   tracking 71, the ``dco`` deck's noise section on the previous bias, schematic),
   against 20. Cause: the core's gate line drove the mirrors of the banks' diodes
   directly. Fix: 0.5 Mohm of rhigh and 20 pF of MIM between ``pg`` and the
   gates of MPA and MPT, a pole near 16 kHz, with the capacitor precharged from a copy
   of the core until the bypass is released. The same deck then read 17.5 pA, and
   ``signoff sim signoff/ebering.toml dco --corner typ --samples 0`` 16.7 pA at -40 and
   125 C.

Core kicked at the bypass release
   Cutting the copy's drain current at the release kicked ``pg`` by 90 mV, which the
   filter turned into a step of about 0.1 % (the bias alone with 20 acquisition units,
   tt, 27 C, by hand). Cause: the copy's gate sits on ``n1``. Fix: the copy is stopped
   at its gate, through a switch that opens before a weak pull-down acts.

Gate leakage through the filter resistor
   Some tens of microseconds after the release the bank currents fell by 0.19 to 0.25 %
   at typical and 0.57 % at ff, 125 C, against the 0.1 % band (``startup`` bench at
   typical, and operating points of the bias by hand). Cause: the mirrors' gate
   leakage (0.7 nA at 27 C and about 4 nA at ff, 125 C with 2u/2u units) flows through
   the 1 Mohm resistor once the copy lets go, and a minimum pull-up on the filter node
   leaked as much again at ff, 125 C. Fix: 1u/1u units in every PMOS mirror, 0.5 Mohm
   with 20 pF, and a 0.15u/4u pull-up. The operating points then moved by 0.013 to
   0.06 % at every corner and temperature.

Slow precharge of the filter
   A copy of 4 x the core current brought the 20 pF within 0.01 % of its held value only
   1.2 us after the supply (tt, 27 C). Fix: 8 x, with tee switches of twice the width.

Time step too small in the dco bench
   With the filter, the ``dco`` bench stopped a repeated window on a time step too small
   at vdda, at ss, -40 C with the capacitor's top plate on vdda and at tt, -40 C with
   its bottom plate there. A weak pull-up that holds the idle copy's node at vdda did
   not remove it. Cause: not found. Fix: the bottom plate is on vdda, and the deck puts
   a 1 Tohm shunt on every node, as the loop bench does.

Start-up windows moved by the time step
   Over a run of 1.46 us the 20 ns windows of the ``startup`` bench moved by up to
   0.15 % while every bias node stayed within 10 uV. Cause: a fifth of the time steps
   were cut near edges, and the frequency error of trap integration follows the step
   pattern. Fix: trtol 30, so every step is the 40 ps limit. The windows then stay within
   0.003 %, and a run takes a third fewer time points. With equal steps the ring's period
   can lock to a whole number of steps. At tt, 27 C it held exactly 32 steps, so the step
   at the release reads zero there, and only the drift, taken from operating points,
   shows the bias's change.

Start-up margin cut by the filter
   The ring now settles 322 to 807 ns after the supply, against 174 to 312 ns at
   typical before the filter, because the filter's capacitor must first be brought down
   from vdda through the copy. ``bias_wait_margin`` reads 2.26, 2.55 and 2.90 at typical
   (-40, 27 and 125 C), 1.59, 1.90 and 2.14 at slow, and 3.09, 1.88 and 2.35 at fast,
   where the drift sets the last two. The step at the release is -0.033 to +0.008 %, and
   the drift to the filter's own level -0.006 to -0.053 %, the largest at ff, 27 C
   (``signoff sim signoff/ebering.toml startup`` at each corner, schematic). While the
   bypass is high the bias draws 419 uA, and 236 uA once released, as before the filter
   (tt, 27 C, operating point by hand). The row still holds, at worst 1.59 at ss,
   -40 C.

Tracking bank
-------------

Kick of a multi-code step with switched sources
   A tracking bank of 7 segments of 32 units above 5 binary bits, whose 0.8u/14u units
   switched their sources to ground, met the step matching (0.18 to 0.59 LSB in the 8
   samples at typical) but lagged the ring by 28 mUI on the loop's first move, 80 to 98
   across a segment boundary, so the ``loop`` bench's move check read 0.62 against 0.8
   to 1.2 at typical. Cause: a unit's channel holds about 10 fC, which forms from the
   tail when the unit turns on and flows back when it turns off, so a step that turns on
   18 units more than it turns off put up to 0.2 pC on the tail. The tail rose 5 mV and
   the ring ran 15 MHz slow for 2 ns (oscillator deck by hand, tt, 27 C, acquisition
   14). Fix: the units stay on and steer their current to the tail while their bit is
   set and to ``vpre`` while it is clear. The same step then lagged 5.8 mUI by hand, and
   the move check read 0.87 at typical (``loop`` bench).

Inner node of a steered unit
   With a clear bit's current steered to ``vdda``, a unit's inner node sat about 0.2 V
   above the tail, and every unit that turned on put that node's charge on the tail.
   Tracking 127 to 128 then lagged 10.5 mUI (oscillator deck by hand, tt, 27 C), and
   4.1 mUI with an ideal source at the tail's own voltage in place of ``vdda``. Fix: the
   current goes to ``vpre``, 0.1 V above the tail, which gave 6.7 mUI, and the tail
   switch went from 0.3u to the minimum 0.15u, as its dummy, which gave 3.2 mUI. A
   follower at the tail's own level is not built.

TDC fault run stopped instead of failing its row
   In the clean-clone CI run the patched copy (flop tail widened) stopped the ``tdc``
   bench at slow: at 400 MHz no edge that crossed the whole slow line matched one of E's
   transitions, so the bench gave no step and ``signoff`` counted the fault as not
   caught. Fix: such a transition keeps unknown delays, the bins come from the
   transitions that did cross, and the bench then prints the step and span with
   ``unmatched_400`` and no decode figure, so the decode row gets no value. The
   patched copy then read -2.76, -1.06 and -1.97 ps at typical, slow and fast
   (``signoff sim`` on the copy), and the clean slow run gave the CI run's figures.

Simulation time
---------------

Ten-cycle run over its time at fast (open)
   The ``loop`` bench took 17.1 CPU-minutes at fast, 14.1 of them in the ten
   transistor cycles (440 ns at 1.94 s a simulated nanosecond), against the 12.5 that
   would let its limit be twice its time within 25 (``signoff sim`` on the schematic
   before the fix). Cause: the restart's log row came 215 ns in. Two register writes,
   four idle cycles while the decoder refreshed its interval starts from the power-up
   table, log rows 2.5 periods after their reference edge and a spare cycle at the end
   took eleven reference cycles besides the ten. Fix: GAIN and PHASE_OFFSET have
   power-up parameters, reset loads the decoder's starts from the power-up table, the
   first register write restarts the loop, each log row is written 1 ps after its
   clk_sys edge and shows the phase detector's output (half a period after its
   reference edge), the reference's first edge comes at 1 ns, and the run ends 1 ns
   after its tenth row, 252 ns in. The ten cycles then took 59,121 Newton iterations
   against 103,136, with the same judged figures as the 272 ns run, but the bench still
   took 12.6 and 12.7 CPU-minutes at fast in two ``signoff sim`` runs on the shared
   machine (load near 4), where a Newton iteration cost 8 to 13 % more than in the
   run before the fix.

Looser reltol at fast stopped the ten-cycle run
   With reltol 2e-3 and trtol 3 at fast, the calibration point took 7 % less CPU and
   read the ring 0.43 MHz slower (500.03 against 500.46 MHz) and the vernier step
   1.2 % longer, but the ten-cycle run stopped on a time step too small 0.55 ns after
   the restart's reference edge. Not kept: fast stays at reltol 1e-3.

trtol 4 in the short runs
   In ``signoff sim`` on the schematic at slow, trtol 4 cut the ten-cycle run's CPU by
   16 % (345 against 411 s) and moved its move ratio from 0.863 to 0.858 and its
   vernier step from 39.3 to 39.5 ps. At fast it read the calibration point's vernier
   step 6 % longer (24.1 against 22.7 ps) and stopped the ten-cycle run on a time step
   too small 1.0 ns after the reference edge at 241 ns. Not kept: slow and fast stay
   at trtol 3.

Sequencer and calibration
-------------------------

Interval widths learnt at the wrong frequency
   The first interval table, learnt over every band-search and calibration point,
   read 55 to 64 against 71 (Q5.3) for equal intervals of 8.9 steps (RTL around a
   behavioural DCO, FCW 10). Cause: E's intervals in fine steps follow the DCO period,
   and most of those points ran the DCO far from the target. Fix: the table learns only
   during a 160-cycle sweep one acquisition step above and below the chosen code and
   during the two gain points, which lie evenly about it. The same test then read 61
   to 83 with 128 sweep cycles and NORM within 2 % at FCW 8, 10 and 12 with 160.

Samples per interval
   A 64-cycle sweep left 8 to 13 samples in some intervals, under the 12 that the
   table asks for, so the table was never replaced. Cause: each reference cycle gives
   one sample, whatever the sweep's rate. Fix: 160 sweep cycles plus the gain points,
   about 20 samples an interval, and a floor of 8.

Drift estimate biased at a fixed lock phase
   In lock with no drift at all, the span of the interval before the last tap gave a
   NORM 12.5 % low (RTL around a behavioural DCO, FCW 10). Cause: at a fixed phase
   every span reads the same whole number of steps, up to a step short or long. Fix:
   NORM follows only the change from the first estimate of each lock, beyond 3/16.

Divider read its divisor while dividing
   The first drift estimate saturated NORM at 65535 and the loop slipped while `lock`
   stayed set. Cause: the divider latched the dividend at its start but read the
   divisor live, and the span sums were cleared as the division began. Fix: the
   divisor is held from the start.

Timing at the slow corner
   ``make sta`` (Yosys onto ``sg13g2_stdcell``, OpenSTA on the slow Liberty at 1.08 V
   and 125 C, 5 % derate, no wires) gives a setup slack of +3.37 ns and a hold slack of
   +0.28 ns on the logic with the sequencer, whose worst path runs from ``fine_q`` to
   the integrator, against +3.17 and +0.28 ns before the sequencer. The first RTL
   missed 20 ns by 1.43 ns. The logic is 31,029 cells and 357,000 um2 (145,000 before
   the sequencer). The reset net drives 1,737 pins unbuffered, which gives the negative
   recovery figure and the slew violations, and which the flow must buffer.

Logic tests on the sequencer
----------------------------

GAIN moves away from its written value
   In ``tests/rtl/tb_ctrl.sv`` with the loop idle, GAIN written with 12345 at FCW 8
   read 9876, 40000 at FCW 10 read 40002, and the power-up value read 20001. Cause:
   the continuous rescaling multiplied the equivalent code taken at the write (GAIN
   times the FCW of the moment) by a 1/FCW that only calibration and acquire
   refreshed, 6554 from power-up, which is 1/10 rounded up. Fix: GAIN holds its
   written or calibrated value, and acquire and tracking add 32 / FCW for each
   tracking LSB of change in the equivalent code since then. 1/FCW is recomputed on
   every FCW change whenever the divider is free.

NORM from part of a table written at full rate
   Eight widths written one every second clk_sys edge left NORM at 7624 against 8192
   for their sum of 512. Cause: NORM was divided out from the sum at the first write,
   later writes started no new division, and the divider read its divisor on every
   cycle. Fix: every write asks for a new sum once the table is idle, and the divider
   holds its divisor.

Ratio re-measured after a restart
   A restart within 128 cycles of a recentring kept the re-measure pending, and the
   binary ratio read 68 instead of the 100 written. Cause: the restart did not clear
   the re-measure count, which also held off the next recentring. Fix: a restart, an
   FCW change and a loss of lock drop a pending re-measure.

Calibration entry 17 held the equivalent code
   After a cold start at FCW 12 on a model DCO with a zero-code intercept of 1108
   tracking LSBs, entry 17 read 5431, the equivalent code at 600 MHz. Fix: entry 17
   is the intercept, the equivalent code less the acquisition code times its step and
   the tracking code, and entry 18 is the equivalent code.

Planted bugs counted against listed failures
   With a case that fails on the real RTL, every planted bug made its bench fail, so
   the check could not miss one. Fix: ``tests/rtl/run.sh`` counts only the cases that
   pass on the real RTL and fail with the bug.

Model and logic bench
---------------------

Nine-minute compile of the logic bench
   Verilator took 9 minutes of CPU to compile the first logic testbench, whose one
   initial block became a 205,000-line coroutine (17 MB of C++). Cause: every model
   task that the bench called (reading the parameter file, editing a table, each
   re-evaluation) was inlined at each call site, and loops over the 64 codes were
   unrolled around them. Fix: each model re-reads its file, restarts and re-evaluates
   in its own process, woken by a counter that the bench bumps, and the bench is
   compiled with ``--unroll-count 4``. The compile then takes about 30 s.

Strings in Icarus
   Icarus stopped with ``%cmp/u operand width mismatch`` on a ``case`` over a string,
   and compared a byte with a one-character string literal wrongly, which read every
   parameter line as garbled. Fix: ``if`` chains on strings, and blanks compared as
   numbers.

Extra values on a parameter line
   A line with a value too many passed the reader. Cause: ``$sscanf`` stops at its
   last conversion, and Verilator returns -1 rather than a count when the line ends
   before a trailing ``%s``. Fix: the reader counts the words of each line.

A start error made by hand in acquire
   Moving the DCO by 5 MHz when STATUS first showed acquire missed part of acquire's
   8-cycle measurement, since STATUS is read a cycle late, and moving it during gain
   calibration let calibration take the error out before acquire. Fix: the
   ``start_error`` case uses a straight table whose nearest code at mid tracking is
   5 MHz from the target, so band search itself leaves the error.

Loss of lock blind to a steady slip
   A logic that applied the loss-of-lock rule as first written slipped one cycle every
   8 reference cycles after a 6 MHz DCO step at FCW 10 and kept ``lock``. Cause: the
   error sweeps the whole cycle every 8 cycles, so it is above 3/8 cycle for only two
   cycles in a row, and the count over 16 cycles is off by two edges, which the rule of
   more than two edges lets through. Fix: 8 cycles above 3/8 within a window of 32
   count as a loss of lock too. The ``pull_in`` case then drops lock 24 cycles after
   the step and relocks.

Carries 50 % long cannot be recentred
   At the typical table's span (about 160 LSB an acquisition step), a carry 50 % long
   needs a ratio near 240 LSB, and the threshold 128 + R/2 + 16 = 264 lies past the
   tracking code's top. Such a carry leaves a span of 1.06 steps, under the 1.2 steps
   that row ``track_span`` holds at every code, so the ``carry_ramp`` case makes the
   carries 50 % short.

Interval widths from the mean position
   With the widths taken from the mean position in each interval (half the width plus
   half a step), a 128-cycle sweep gave widths 1.5 steps off and NORM 8 % low at FCW 10
   (RTL around a behavioural DCO). Cause: about 16 samples an interval, each uniform
   over the whole width, leave the mean of each about a step off. Fix: the widths come
   from the spans where E changed twice in the fine word, each a whole number of steps
   either side of the width, which gave every width within 0.4 step and NORM within
   1.5 % at FCW 8, 10 and 12 from a 96-cycle sweep.
