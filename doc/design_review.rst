Design review
=============

Before design work the architecture was reviewed by reviewers who had no part in
it. They worked concrete cases through it and reported the faults below, each with its
failing case. The architecture was changed as stated, and no requirement was eased.
The last column says which test or run covers each fix and whether it has run yet. The
figures of those runs stand in the README's results and CPU tables, and the table
points to them.

A second reading of the architecture found five more cases (R1 to R5), listed after
the first thirteen. The first loop on transistors was then reviewed by rerunning its
benches and reading its netlists (findings 14 to 30). After the third landing the
netlists and runs at the corners were read in the same way (31 to 41), and a reading
of the revision that followed gave 42 to 47. The budgets that the fixes name are those
of the EBERING design note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - E passes two XOR levels that the coarse samplers do not see, so coarse and
       fine disagree by one to two taps (up to 1.7 taps at slow, 600 MHz). Parity
       corrects only one, so the phase can read 0.25 cycle off.
     - high
     - The coarse samplers see taps 0 to 3 through a replica of E's path, and E is a
       balanced XOR from both tap polarities. Row ``tdc_decode``.
     - The replica is in the ``tdc`` schematic and in the closed loop. The ``tdc``
       bench decodes a sweep over two periods at 400 and 600 MHz, formed from the
       timed stages, with the RTL decoder, and ``tdc_decode`` is met at every corner.
       The loop's ten-cycle runs decode within their bound of the waveform at every
       corner (README).
   * - 2
     - E's eight intervals are unequal, and an integer-FCW lock only ever sees one,
       so a running normalisation gives a TDC gain of 0.7 to 1.9.
     - high
     - Balanced XOR. The logic learns each interval by code density during band
       search and calibration, and rescales in lock.
     - The logic learns each interval's width from the spans where E changed twice in the
       fine word, during a 96-cycle sweep either side of the chosen code, and in lock
       follows the drift of the interval before the last tap. The ``logic`` bench's
       ``unequal_intervals`` case (unequal widths, a 0.3-tap coarse lead) passes in
       CI. The ``model`` bench's bandwidth at each lock tap comes next.
   * - 3
     - At ff, 1.26 V, -40 C a 16-stage vernier spans 313 ps against 312.5 ps.
     - high
     - 20 vernier stages of about 28 ps.
     - Built with 20 stages. The first vernier failed at the corners (failure notes,
       TDC and counter). The rebuilt vernier of equal inverters resolves every stage,
       and the ``tdc`` bench in the clean-clone CI run meets ``tdc_step`` and
       ``tdc_span`` at every corner (README).
   * - 4
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so 700 MHz at slow
       gives 560 MHz after extraction.
     - high
     - At most 330 MHz with codes zero and at least 760 MHz with codes full, at the
       worst temperature of every corner, on the schematic with wire loads.
     - ``dco`` bench, rows ``range_low`` and ``range_high`` at -40 and 125 C at every
       corner: met, and the design budgets of the schematic hold too (README). The
       extracted rerun comes with the layout.
   * - 5
     - The constant-gm bias moves the ring by at least 0.32 %/K, and the named
       corners are not its extremes.
     - high
     - Range rows at -40 and 125 C at every corner; the model's code tables at
       three temperatures.
     - ``dco`` and ``startup`` benches at -40 and 125 C at every corner, run through
       ``signoff sim``. The crossings ran once on the DCO before its charge dummies
       (``doc/crossings.rst``) and have not run on the present circuits.
   * - 6
     - Gains set once at calibration drift out of the bandwidth row with
       temperature (1.19 to 2.72 MHz).
     - high
     - Continuous rescaling of alpha and beta from the equivalent total code.
     - Built: GAIN follows the equivalent total code in acquire and tracking. The
       ``logic`` bench's ``ramp`` case (the whole -40 to 125 C ramp) passes in CI;
       the ``model`` bench's bandwidth at the ends of the ramp comes next.
   * - 7
     - The code reaches the DCO 1.5 reference cycles after the sampling edge, not
       half a cycle, which would give 2.66 MHz.
     - high
     - Latency fixed at 1.5 cycles, every path a full period, gains of 0.15 and
       0.003.
     - Built. An RTL test counts clk_sys edges from a TDC step to the code change
       (``make test-rtl``); the closed loop runs with it.
   * - 8
     - The 0.5 % tracking step peaks at 0.29 cycle, above a 1/4-cycle loss-of-lock
       threshold.
     - medium
     - Loss of lock at 3/8 cycle for 8 cycles; harmonic false lock caught by the
       count check.
     - Built: loss of lock at 3/8 cycle. The ``logic`` bench's ``tracking_step``
       case (0.5 % steps at FCW 8, 10 and 12 in lock, no loss of lock) passes in CI.
   * - 9
     - At a rail the fail threshold exceeds the tracking reach, the preload
       overflows and recentring can wrap the acquisition code.
     - high
     - Fail at a rail above 3/8 of the tracking span; codes saturate with a status
       bit and never wrap.
     - Built: calibration fails at a rail beyond 3/8 of the span, and codes saturate
       with a status bit. The ``logic`` bench's ``rails`` case (0.5 to 1.6 steps
       beyond each rail) passes in CI.
   * - 10
     - A binary carry in the acquisition bank gives a 3.8 MHz step error at 3 sigma.
     - medium
     - Upper three acquisition bits as seven unary segments; units sized for the
       step error; ratio re-measured after each recentring.
     - Segments built in the ``dco`` schematic, and row ``track_span_mismatch`` is
       met (README). Calibration also measures the step at every segment carry, and
       each recentring re-measures its ratio. The ``logic`` bench's ``carry_ramp``
       case (carry steps 50 % short, the whole ramp) passes in CI.
   * - 11
     - Recentring ping-pongs when the span is under 1.33 steps.
     - medium
     - Recentre at mid-scale plus or minus (R/2 + 16).
     - Built: recentring at mid-scale plus or minus (R/2 + 16). The ``logic`` bench's
       ``short_span`` case (a span of 1.2 steps crossed up and down) passes in CI.
   * - 12
     - A loop bench that refits the model and runs 200 cycles of 1,600 MOSFETs takes
       over two hours a corner.
     - high
     - Separate ``loop`` and ``step`` benches started near their point, lean custom
       sampling flops, a phase-domain model.
     - Built for ``loop``: preset codes and integrator, a separate bench, lean TDC
       flops and a ripple counter. The typical lock takes longer than the 20 minutes
       that the design note gives a ``loop`` run (README's CPU table), so the rate work
       goes on.
   * - 13
     - Tracking quantisation was under-budgeted (1.45 ps, not 0.3 ps).
     - low
     - Budget corrected.
     - Not built yet (noise budget).
   * - R1
     - With the 1.5-cycle latency, a 1 MHz step peaks at 0.119 cycle, so a 2 MHz
       recentring residue gives 0.237 cycle, over the 0.2-cycle row. A model with
       smooth code tables cannot show it.
     - high
     - Size the acquisition units for a residue of at most 1.5 MHz at 3 sigma, glitch
       included. The model's ramp applies that worst step error at recentrings whose
       ratio has not been measured yet.
     - Not met yet: the Pelgrom estimate beside the acquisition units in the ``dco``
       schematic meets the budget before the glitch, and the carry glitch is over its
       budget in the mismatch samples (README). The model's ramp case is on the pending
       list (``model-ramp-step-error``).
   * - R2
     - No transistor run starts the bias or the ring from a dead supply, so a slow
       start or a latched bias would go unseen by every row.
     - high
     - A transistor bench ramps supply and enable from zero at every corner and
       measures the time until the DCO settles; the model's cold start uses it.
     - Built: the ``startup`` bench ramps both supplies and the enable from zero at
       -40, 27 and 125 C at every corner, and row ``startup_settling`` holds BIAS_WAIT's
       default against the settling time (README). The model's cold start comes with
       the model.
   * - R3
     - After an FCW change the integer error stays zero, so the DCO stays at the old
       frequency, and loss of lock has no exit.
     - high
     - An accepted FCW change, or a loss of lock by count, clears lock and re-enters
       band search.
     - Not built yet: the sequencer's FCW 8 to 12 and neighbouring-harmonic cases
       are on the pending list (``logic-fcw-change``).
   * - R4
     - A zero-phase restart starts every preset run with zero error, so the lock rows
       pass without the loop having corrected anything.
     - high
     - A programmable offset (register PHASE_OFFSET) is added to the loaded phase,
       and ``loop.locked`` also requires a first tracking error of at least 0.2
       cycle.
     - Built: the ``loop`` bench starts at 0.25 cycle and checks the first error,
       and also measures the correction on the waveforms.
   * - R5
     - In integer lock the phase wanders across a whole TDC bin, so quantisation is
       not white: about bin/sqrt(12), 17 ps in a 61 ps bin at slow.
     - high
     - Also integrate the DCO phase from a seeded-noise RTL loop locked in the
       widest permitted bin, and judge the larger figure.
     - Not built yet: on the pending list (``noise-integer-lock``).
   * - 14
     - A tracking step 127 to 128 kicks the ring's phase by about 70 mUI (tt, 27 C,
       acquisition 17) against a 2 mUI budget, and an acquisition carry by about
       108 mUI against 20. In lock the tracking code dithers across that carry.
     - high
     - Precharge sources and wells on ``vpre``, held at the tail's average by a
       buffer on vdda from a filtered copy of the tail; ``vbias_trk`` decoupled;
       equal bit-driver delays.
     - Built: ``vpre`` from a follower, held about 0.1 V above the filtered tail, an
       NMOS precharge beside each PMOS, a charge dummy beside every acquisition unit,
       ``vbias_trk`` decoupled, equal bit drivers. The ``dco`` bench prints both
       glitches. Both are within budget at every corner and over it in the 8 mismatch
       samples (README, pending). The ``step`` bench comes with the model.
   * - 15
     - The ring settles over 60 to 100 ns after a start or a large code change
       (about 2 MHz at acquisition 17), while the first preset search measured over
       15 to 30 ns.
     - medium
     - Presets measured on a settled ring. The DCO model carries the measured step
       response. The DCO settles within 0.1 % 20 ns after any code change.
     - Built in the ``loop`` bench: every deck starts the bias lines and the tail
       from the last settled run, and the preset is measured in place on the whole
       top, after a 120 ns oscillator run at the preset codes. With the charge dummies
       and the raised ``vpre`` the worst carry settles within 0.1 % inside 20 ns at every
       corner and both temperatures (README), but a 10-code jump measured by hand does
       not (``dco-settling`` in ``signoff/pending``). The model's step response is not
       built yet.
   * - 16
     - Tail headroom caps the top frequency at ss: 645.3 MHz at -40 C with codes
       full against the 760 MHz budget. At ff, 125 C, codes zero give 365.4 MHz
       against 330 MHz.
     - high
     - Wider ring inputs, acquisition units with a lower saturation voltage, more
       units at the top and fewer in the fixed source.
     - Built: wider ring and units, more units at the top. Both budgets hold at every
       corner (see finding 4).
   * - 17
     - The first transistor loop sat at its reset codes for eight cycles, jumped to
       the preset, started about 4 MHz off and ended unlocked at 0.27 cycle after
       1,040 ns.
     - high
     - Codes at their preset from the first instant, the preset frequency measured
       in place on a settled ring, the restart after settling, and the integrator
       preload corrected from measured phase advance.
     - Built in the ``loop`` bench (preset codes from the first instant, restart after
       the ring has settled) and in the sequencer's acquire state. ``loop.locked`` is
       1 at every corner in CI. The ``logic`` bench's ``start_error`` case (5 MHz off,
       no slip) passes in CI.
   * - 18
     - GAIN in Q10.6 wraps at the low end of calibration's range, and FCW 12 with a
       fraction is accepted.
     - medium
     - GAIN holds 40 to 160 kHz per LSB, and the FCW check includes the fraction.
     - Built: GAIN is Q11.5, and the ``loop`` bench refuses a gain outside 35 to
       250 kHz per LSB. The ``logic`` bench's ``gain_range`` case (both ends of the
       window, FCW 8 at 230 kHz per LSB, FCW 12 plus a fraction refused) passes in
       CI.
   * - 19
     - With unequal intervals the parity choice against a fixed half tap picks the
       wrong tap for some phases, an error of 0.26 cycle.
     - high
     - The coarse samplers lead E by one slow step, more than zero and less than the
       shortest interval, so a parity mismatch always means coarse is one tap ahead
       and the decoder moves it back by one without comparing the position. The
       learnt widths place every interval.
     - ``tb_tdc_decode`` (unequal widths at both ends of every interval, a 6-step
       interval read 3 steps in, full-cycle sweeps with coarse leads of 1 to 5.5
       steps) in ``make test``, and ``tdc_decode`` at every corner (README).
   * - 20
     - The ``dco`` bench took 22 minutes a run and the co-simulated loop 3.7 s of
       CPU a simulated nanosecond, so CI spent about 250 CPU-minutes.
     - high
     - A ``dco`` bench that measures the carries, lean TDC flops, KLU, and the cause
       of the co-simulation's factor of two removed.
     - Partly built: KLU, ``xtrtol`` (the factor of two), lean TDC flops and a
       ripple counter. Run times and the loop's rate are in the README's CPU table,
       and the rate is over its budget (``loop-cpu`` in ``signoff/pending``).
   * - 21
     - The ``dco`` post script reads the working folder, so under ``signoff`` it
       never finds its waveforms.
     - high
     - Read ``$SIGNOFF_DIR``.
     - Built: the post script reads ``$SIGNOFF_DIR`` and runs under ``signoff``.
   * - 22
     - The logic log's first line holds unknowns, so the bench's reader fails a
       finished run.
     - high
     - Log only after reset is released.
     - Built; the ``loop`` bench's reader refuses unknowns in a test
       (``tests/test_loop.py``) and the typical run reads its whole log.
   * - 23
     - Lock never drops after an FCW change, in open loop or under manual codes.
     - medium
     - Lock clears whenever tracking stops, and loss of lock is detected in the lock
       detector.
     - Built: lock clears when tracking stops, and loss of lock by error and by count
       re-enters band search (RTL cases in ``make test-rtl``, and the ``logic``
       bench's ``pull_in`` and ``cold_start`` cases in CI).
   * - 24
     - ``make loop`` printed nothing for its whole run.
     - low
     - Stream the bench's progress.
     - Built: ``make loop`` prints each simulation and the closed loop's progress.
   * - 25
     - The closed-loop RTL test passes at half the loop gain.
     - medium
     - Measure something that catches a factor of two (settling or bandwidth).
     - Built: the closed-loop test follows a real-valued model of H(z) with the
       1.5-cycle latency within 0.03 cycle, and ``make test-rtl`` applies six planted
       patches (alpha, beta and GAIN halved and doubled) to a copy of the logic; the
       test fails on each. Halving beta is caught only by the two frequency-step
       cases.
   * - 26
     - A missing ``PDK_ROOT`` stopped ``make`` with no reason, and a stray empty file
       sat at the root.
     - low
     - Say what is missing; remove the file.
     - Built: ``make`` names the missing or wrong ``PDK_ROOT``.
   * - 27
     - The per-run budgets already made 241 CPU-minutes before faults, and the loop
       alone 62 minutes a corner at 3.7 s a nanosecond.
     - high
     - Budgets as runs times minutes, with faults, and rate targets for the top and
       the co-simulated loop. Finding 45 recounted the total.
     - Not met: the CPU table in the README is from the CI log. Runs times minutes,
       the ``tdc`` run time and the loop's rate are over the design note's budgets
       (``cpu-budget``, ``tdc-cpu`` and ``loop-cpu`` in ``signoff/pending``).
   * - 28
     - A short ``dco`` bench reads unsettled windows 16 to 20 % of a step high, and a
       carries-only mismatch run misses the worst step in most sample sets.
     - high
     - Settling within 0.1 % 20 ns after a code change; temperature runs measure the
       range ends and a few codes; mismatch runs the carries and the steps 0 to 1,
       1 to 2 and 3 to 4.
     - Built: temperature runs read the range ends and the steps from four codes,
       mismatch runs every carry and the steps 0 to 1, 1 to 2 and 3 to 4, on windows
       started from the tail's settled mean, each read on its third period. Settling
       after the worst carry is within 20 ns at every corner.
   * - 29
     - At ss with codes full the tail is 0.26 V, below the precharge PMOS's
       threshold, so ``vpre`` alone does not remove the glitch there.
     - high
     - A tail floor of about 0.5 V at every corner with codes full, from wider ring
       inputs.
     - Not met: the ``dco`` bench prints the tail with codes full, under the floor at
       every corner (README). Wider inputs, an isolated well and shorter inputs did not
       reach it (failure notes, DCO and bias), so an NMOS precharge beside each PMOS
       carries the precharge where the PMOS cannot, and ``vpre`` sits 0.1 V above the
       tail (``dco-tail-floor`` in ``signoff/pending``).
   * - 30
     - A short ``step`` run sees only the start transient.
     - high
     - The bench starts from its own settled oscillator run, takes spur and power
       over at least 16 locked cycles and follows the step for at least 30.
     - Not built yet (comes with the model).
   * - 31
     - tt, 27 C, acquisition 14, 500 MHz: ``.noise`` of the bias driving 20
       acquisition units gives 117 pA per root Hz at 1 MHz on the tail, almost all
       from the constant-gm core. The bias alone would then give about 25 ps of
       integrated jitter against the 15 ps row.
     - high
     - An RC low-pass with its pole under 20 kHz between the core's gate line ``pg``
       and the PMOS devices that feed the banks' diodes, while the banks' gate lines
       stay on their diodes. A start-up bypass keeps the bias settling inside
       BIAS_WAIT, and the jitter budget comes from ``.noise`` of ring, bias and
       mirrors.
     - The ``dco`` bench prints ``tail_noise_pa`` at 1 MHz against the design note's
       budget, ``startup_settling`` holds with the filter, and the ``model`` bench's
       jitter carries the bias term. The first two have run (README); the filter is
       0.5 Mohm with 20 pF, because the mirrors' gate leakage through 1 Mohm moved the
       bank currents by up to 0.57 %. Over budget at fast, 125 C (``bias-noise-fast``
       in ``signoff/pending``). The ``model`` bench is not built yet.
   * - 32
     - A 0.3/1 um tracking unit at 150 nA sits in weak inversion, so the 127 to 128
       step (bit 7 against bits 0 to 6) has a sigma of about 2.5 LSB and is
       non-monotonic in about a third of parts.
     - high
     - The upper 3 tracking bits as 7 unary segments above 5 binary bits, with units
       out of weak inversion and enough area for a step-error sigma of at most 0.3
       LSB. New locked row ``track_step_mismatch``.
     - The ``dco`` bench's mismatch samples print ``track_step_error_lsb`` over every
       segment and binary carry (row ``track_step_mismatch``, met in the runs of the
       README). The first bank of this kind switched its units' sources and kicked
       the ring by 28 mUI on the loop's first 18-code move; its units now steer their
       current instead (failure notes, Tracking bank), and the ``loop`` bench's move
       check covers that move at every corner.
   * - 33
     - ff, 1.26 V, 125 C, FCW 8: 400 MHz needs a tracking gain of about 230 kHz per
       LSB, over the 160 kHz that calibration accepts, so a working DCO would be
       refused. The low end is about 57 kHz (ss, -40 C, 600 MHz).
     - high
     - The calibration window is 35 to 250 kHz per LSB, which GAIN in Q11.5 holds.
     - The ``loop`` bench's gain check and the sequencer use the 35 to 250 kHz per
       LSB window. The ``logic`` bench's ``gain_range`` and ``cold_start`` cases at
       FCW 8 and 12 pass in CI.
   * - 34
     - tt, 27 C, 500.6 MHz: 50 mV more on vdda moves the ring by 166 MHz per volt
       within 5 ns and 228 MHz per volt settled (242 and 320 at ss, -40 C). A fast
       step of about 15 mV takes the loop past 3/8 cycle.
     - medium
     - No circuit in this release, since no row covers supply noise. The datasheet
       states the sensitivity and what it asks of ``vdda``.
     - The EBERING datasheet, section Supply, from the runs by hand in the failing
       case. No decoupling value has been simulated.
   * - 35
     - FCW 10, locked, then a 6 MHz DCO step: the loop slips 500 times in 4,000
       cycles and ``lock`` stays 1.
     - high
     - Loss of lock in the lock detector (3/8 cycle for 8 cycles, or a count
       mismatch over 16 cycles), sticky in STATUS, clearing ``lock`` and re-entering
       band search.
     - Built. The ``logic`` bench's ``pull_in`` case (a 6 MHz DCO step in lock) drops
       lock, sets the status bit and relocks, in CI.
   * - 36
     - The same nominal TDC reads a 25.7 ps step with stages of 20.3 to 29.8 ps at a
       40 ps maximum step, and 24.0 ps with 23.7 to 24.3 ps at 4 ps, so the DNL
       that the bench reads is mostly its numerics. The sweep costs 12 to 21
       CPU-minutes a run, E toggles the slow line and the coarse replica all the
       time, and at slow the decoder's equal intervals give 1.93 LSB.
     - high
     - E gated into the slow line and the replica while the reference is low. The
       ``tdc`` bench times stages on a 4 ps step where the flops sample, finds each
       flop's transition on copies swept at once, measures E's intervals on a short
       ring run and decodes through the RTL decoder with its interval table, in about
       4 CPU-minutes a run. The coarse samplers sit half a tap early.
     - ``tdc_step``, ``tdc_span``, ``tdc_dnl`` and ``tdc_decode`` at every corner,
       the TDC's supply current before and after the gating in the failure notes,
       and the bench's CPU in the README. All have run (README). The coarse lead is one slow
       step, 0.23 to 0.51 tap, rather than half a tap, because half a tap at fast
       grows to two taps' worth at slow.
   * - 37
     - From FCW 10.9 to 11.1 with the integer written first, the FCW passes through
       11.9, and each write gives its own change. From lock at 10.0, FCW_FRAC
       0x2000 gives 75 cycle slips in 600 cycles and never relocks.
     - high
     - FCW_INT is a shadow committed with FCW_FRAC as one checked change, and a
       change goes through acquire (up to 2 MHz) or band search.
     - Built. The ``logic`` bench's ``fcw_change`` case (both write orders, a
       fraction step in lock) passes in CI.
   * - 38
     - Slow Liberty, 1.08 V, 125 C, 5 % derate: the path from the fine word through
       the decode, the gain products and the clamp to the tracking code misses
       20 ns by about 1.4 ns.
     - high
     - Register the raw words, keep the per-cycle path short and truncate the phase
       at the multipliers to the TDC's resolution (about 11 bits).
     - ``make sta`` (Yosys and OpenSTA at the slow Liberty, 5 % derate) gives +3.4 ns
       of setup slack on the logic as built (failure notes). The ``flow`` bench comes
       with the layout.
   * - 39
     - NORM's reset value fits FCW 10 only, so at FCW 8 the detector gain is 1.25,
       and the integrator resets to 128 whatever the power-up code.
     - medium
     - NORM follows from the learnt interval table and FCW, and the integrator resets
       to the power-up code.
     - NORM follows from the learnt table and FCW, and the integrator resets to the
       power-up code. The ``logic`` bench's ``reset_norm`` case at FCW 8 and 12
       passes in CI.
   * - 40
     - The first-error check is always true after the restart, the waveform's figures
       are printed but not judged, and a run that stops 5 cycles after the flag reads
       a sound but slower lock as 0. At slow the ten-cycle agreement passed by
       0.0001 cycle.
     - medium
     - Judge the waveform after the flag, run until the flag has been held for 16
       cycles, and judge the size of the first move in the ten-cycle run.
     - The ``loop`` bench's printed figures beside ``locked`` at every corner
       (README). The held-out cases have not been run.
   * - 41
     - ``ngspice -b benches/dco.sp`` stops on an unknown subcircuit, the README,
       decks and scripts cite budgets that the project does not hold, and several
       documents repeat older figures than the README's.
     - medium
     - One make target writes every bench for a chosen corner, the EBERING design
       note holds the budgets, and each figure stands in one place with its run.
     - ``make deck`` (README, Running a bench by hand). By hand, the ``dco`` deck at
       slow, 125 C ran through and gave the figures of the ``signoff sim`` run. The
       ``startup`` deck at fast, the ``tdc`` script at fast and the ``loop`` script
       at slow were started and stopped once their first transient had begun. The README's
       two commands have not been run in a clean clone yet.
   * - 42
     - The ``bias`` cell alone, supplies ramped over 100 ns, 10 pF on the core's
       gate line with its resistor shorted: the core takes 2.4 to 2.6 us to settle
       to 0.1 % and is 4.7 to 8.0 % low at 1.28 us.
     - high
     - Precharge the filter capacitor from a separate low-impedance copy of the
       core, and release the bypass from the logic at the end of BIAS_WAIT. The
       ``startup`` bench runs past the release.
     - ``startup_settling``, with the step at release and the drift to the filter's
       own level judged against 0.1 %, at every corner and temperature (README).
   * - 43
     - A path from the reference's rising edge to clk_sys has only the reference's
       high time, 8 ns at 40 % duty, while the decoder alone takes 7.9 ns at the slow
       Liberty corner with the derate.
     - high
     - No path starts at the reference's rising edge. The per-interval products are
       recomputed at the slow rate, and the per-cycle path has a full period.
     - No path starts at the reference's rising edge. ``make sta`` gives +3.4 ns of
       setup slack at the slow Liberty with the 5 % derate (failure notes); the
       ``flow`` bench comes with the layout.
   * - 44
     - Phase-domain loop, FCW 10, start +0.25 cycle, preset 0.30 MHz low: the flag
       sets at cycle 38, and a window of the last 32 cycles ending 16 after it
       reaches back to 0.0575 cycle, so ``locked`` reads 0. Over a set of sound starts
       270 of 2,565 loops fail.
     - medium
     - Judge only the cycles after the flag against the flag's own bound, and compare
       the decoded phase with its mean offset removed.
     - The ``loop`` bench's printed figures at every corner (README). The held-out
       starts have not been run.
   * - 45
     - The CPU budget left out the ``startup`` bench, took the ``dco`` bench at less
       than its measured time, and did not count a run held until the flag has
       stood 16 cycles or the faults. The recount is about 358 CPU-minutes.
     - high
     - The budget is written from measured CPU with every bench (design note,
       Simulation budgets), no run over 25 minutes, and the whole lock at typical in
       CI only while it fits.
     - The README's CPU table from the clean-clone CI run, with its total (about
       178 CPU-minutes for the four benches built, on a loaded machine). The
       ``startup`` runs and the fast ``loop`` bench are over the budget
       (``cpu-budget``, ``loop-cpu``). The ten transistor cycles now end 252 ns in.
   * - 46
     - With the DCO's gain at 0.5 to 3 times nominal, a phase-domain loop still ends
       ten cycles under half its 0.25-cycle start, and the logic's first move is alpha
       times its own error by construction, so the ten-cycle run cannot catch a loop
       gain off by two.
     - medium
     - Judge the waveform's phase change over the first four cycles after the
       restart within 20 % of what the loop's equations give from the measured DCO
       gain and TDC step.
     - The ``loop`` bench at every corner (README). By hand at typical, alpha doubled
       read a move ratio of 1.86 and alpha halved 0.53, and both gave ``locked = 0``.
   * - 47
     - A whole ``signoff run`` of the landed tree on a shared machine timed out the
       ``dco`` mismatch samples and the fast ``tdc`` run, which had limits only 15 to
       25 % above their measured times, and ended SIGNOFF FAIL.
     - high
     - Every bench's ``minutes`` at least twice its measured time, and less CPU
       (finding 45).
     - The README's CPU table beside each bench's ``minutes``.
