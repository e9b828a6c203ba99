Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan and reported the faults below, each with its
failing case. The plan was fixed as stated, and no requirement was eased. The last
column says which test or run covers each fix and whether it has run yet.

A second reading of the plan found five more cases (R1 to R5). They are listed after
the first thirteen. The first loop on transistors was then reviewed by rerunning its
benches and reading its netlists, which gave findings 14 to 30 at the end of the table.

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
       bench decodes its sweep with the RTL decoder, but in CI it sweeps one period at
       600 MHz (1.40, 1.93 and 0.81 LSB at typical, slow and fast), since the
       two-period sweep at both frequencies takes about 36 CPU-minutes;
       ``tdc_decode`` is open. With the rebuilt vernier the loop's
       ten-cycle run at slow decodes within 0.0624 cycle of the waveform.
   * - 2
     - E's eight intervals are unequal, and an integer-FCW lock only ever sees one,
       so a running normalisation gives a TDC gain of 0.7 to 1.9.
     - high
     - Balanced XOR. The logic learns each interval by code density during band
       search and calibration, and rescales in lock.
     - Not built yet: the first loop uses one normalisation preset from register
       NORM. The ``tdc`` bench (interval widths) and the ``model`` bench (bandwidth
       at each lock tap) come next.
   * - 3
     - At ff, 1.26 V, -40 C a 16-stage vernier spans 313 ps against 312.5 ps.
     - high
     - 20 vernier stages of about 28 ps.
     - Built with 20 stages. The first vernier was faulty at the corners (at ff the
       bins alternated 2.5 to 33 ps and spanned 248 ps, at ss only three stages
       resolved). The rebuilt vernier of equal inverters resolves every stage, and
       the ``tdc`` bench in the clean-clone CI run meets ``tdc_step`` and ``tdc_span``
       at every corner: 26.3, 32.9 and 17.3 ps, spanning 499, 625 and 329 ps at
       typical, slow and fast (600 MHz).
   * - 4
     - An extracted ring runs at 0.45 to 0.8 of its schematic, so 700 MHz at slow
       gives 560 MHz after extraction.
     - high
     - At most 330 MHz with codes zero and at least 760 MHz with codes full, at the
       worst temperature of every corner, on the schematic with wire loads.
     - ``dco`` bench, rows ``range_low`` and ``range_high`` at -40 and 125 C at every
       corner: met, and the schematic budgets hold too (126.7 to 308.5 MHz with codes
       zero, 813.1 to 1457.2 MHz with codes full, ``signoff sim`` at each corner). The
       extracted rerun comes with the layout.
   * - 5
     - The constant-gm bias moves the ring by at least 0.32 %/K, and the named
       corners are not its extremes.
     - high
     - Range rows at -40 and 125 C at every corner; the model's code tables at
       three temperatures.
     - ``dco`` and ``startup`` benches at -40 and 125 C at every corner, run through
       ``signoff sim``. Crossings are not run yet.
   * - 6
     - Gains set once at calibration drift out of the bandwidth row with
       temperature (1.19 to 2.72 MHz).
     - high
     - Continuous rescaling of alpha and beta from the equivalent total code.
     - Not built yet (logic and ``model`` bench come next).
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
     - Not built yet (loss of lock comes with the sequencer).
   * - 9
     - At a rail the fail threshold exceeds the tracking reach, the preload
       overflows and recentring can wrap the acquisition code.
     - high
     - Fail at a rail above 3/8 of the tracking span; codes saturate with a status
       bit and never wrap.
     - Saturation without wrap is built and tested in ``make test-rtl``. The rail
       cases of calibration come with the sequencer.
   * - 10
     - A binary carry in the acquisition bank gives a 3.8 MHz step error at 3 sigma.
     - medium
     - Upper three acquisition bits as seven unary segments; units sized for the
       step error; ratio re-measured after each recentring.
     - Segments built in the ``dco`` schematic. Row ``track_span_mismatch`` is met
       (worst of 8 samples 1.54); the ramp case comes with the logic bench.
   * - 11
     - Recentring ping-pongs when the span is under 1.33 steps.
     - medium
     - Recentre at mid-scale plus or minus (R/2 + 16).
     - Not built yet (recentring).
   * - 12
     - A loop bench that refits the model and runs 200 cycles of 1,600 MOSFETs takes
       over two hours a corner.
     - high
     - Separate ``loop`` and ``step`` benches started near their point, lean custom
       sampling flops, a phase-domain model.
     - Built for ``loop``: preset codes and integrator, a separate bench, lean TDC
       flops and a ripple counter. The typical lock takes 28.4 minutes of CPU (README),
       over the 15 minutes now planned, so the rate work goes on.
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
       schematic gives 1.5 MHz at 3 sigma before the glitch, and the ``dco`` bench
       measures a carry glitch of 32 to 53 mUI. The model's ramp case is on the pending list
       (``model-ramp-step-error``).
   * - R2
     - No transistor run starts the bias or the ring from a dead supply, so a slow
       start or a latched bias would go unseen by every row.
     - high
     - A transistor bench ramps supply and enable from zero at every corner and
       measures the time until the DCO settles; the model's cold start uses it.
     - Built: the ``startup`` bench ramps both supplies and the enable from zero at
       -40, 27 and 125 C at every corner, and row ``startup_settling`` holds BIAS_WAIT's
       default against the settling time (margin 3.8 to 5.0 at typical). The model's
       cold start comes with the model.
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
       glitches at every corner: tracking 0.0 to 1.6 mUI and the worst carry 7.9 to
       18.4 mUI, both within budget, but 1.5 to 5.2 and 20.6 to 23.4 mUI in the 8
       mismatch samples (pending). The ``step`` bench comes with the model.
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
       and the raised ``vpre`` the worst carry settles within 0.1 % in 3.9 to 14.4 ns
       (``dco`` bench, every corner and both temperatures), but a 10-code jump measured
       by hand is still 0.15 % off after 20 ns (pending). The model's step response is
       not built yet.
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
     - Built in the ``loop`` bench and the logic's power-up codes. The in-place
       correction is made by the bench's calibration point, after a 120 ns oscillator
       run at the preset codes, until the sequencer's acquire state comes.
       ``loop.locked`` is 1 at typical (whole lock) and at slow and fast (two runs) in
       the clean-clone CI run, so ``lock_typical`` and ``lock_corners`` are met. The
       logic-bench case that starts 5 MHz off comes with the sequencer.
   * - 18
     - GAIN in Q10.6 wraps at the low end of calibration's range, and FCW 12 with a
       fraction is accepted.
     - medium
     - GAIN holds 40 to 160 kHz per LSB, and the FCW check includes the fraction.
     - Built: GAIN is Q11.5, and the ``loop`` bench refuses a gain outside 40 to
       160 kHz per LSB. RTL cases at both ends of the range and for FCW 12 plus a
       fraction pass in ``make test-rtl``. The logic bench's cases come with the
       sequencer.
   * - 19
     - With unequal intervals the parity choice against a fixed half tap picks the
       wrong tap for some phases, an error of 0.26 cycle.
     - high
     - Compare with half the learnt width of the interval before the coarse tap.
     - Not built yet (comes with the interval table).
   * - 20
     - The ``dco`` bench took 22 minutes a run and the co-simulated loop 3.7 s of
       CPU a simulated nanosecond, so CI spent about 250 CPU-minutes.
     - high
     - A ``dco`` bench that measures the carries, lean TDC flops, KLU, and the cause
       of the co-simulation's factor of two removed.
     - Partly built: KLU, ``xtrtol`` (the factor of two), lean TDC flops and a
       ripple counter; the rates are in ``doc/failures.rst`` and the CPU table in
       the README. The ``dco`` bench takes 1.4 to 4.2 minutes a run. The co-simulated
       loop runs at about 2.0 s a nanosecond with the rebuilt vernier (pending).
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
     - Lock clears whenever tracking stops; loss of lock comes with the sequencer.
     - Built: lock clears when the loop is disabled, under manual codes, in open
       loop, at reset, at a restart and on an accepted FCW change, each an RTL case
       in ``make test-rtl``. Loss of lock by error and by count is not built yet.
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
     - Budgets as runs times minutes (about 245 CPU-minutes with faults), and rate
       targets of 0.8 s a nanosecond for the top and 1.0 s for the co-simulated loop.
     - Not met: the CPU table in the README is from the CI log. Runs times minutes
       come to 628 CPU-minutes, the ``tdc`` bench takes 12.5 to 21.5 minutes a run
       against 4, and the co-simulated loop runs at about 2.0 s a nanosecond
       (pending).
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
     - Not met: the ``dco`` bench prints the tail with codes full at every corner,
       0.268 V at ss, 125 C, to 0.444 V at ff, -40 C. Wider inputs, an isolated well and
       shorter inputs gained at most 40 mV or cost the top frequency, so an NMOS
       precharge beside each PMOS carries the precharge where the PMOS cannot, and
       ``vpre`` sits 0.1 V above the tail (pending).
   * - 30
     - A short ``step`` run sees only the start transient.
     - high
     - The bench starts from its own settled oscillator run, takes spur and power
       over at least 16 locked cycles and follows the step for at least 30.
     - Not built yet (comes with the model).
