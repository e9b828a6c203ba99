Crossing corners
================

The sign-off corners pair slow transistors with low supply, 125 C and ``wcs``
passives, and fast transistors with high supply, -40 C and ``bcs`` passives. The
specification's ranges also allow the crossings below, and each block's shortest bench
is run once at each of them, outside CI. ``make crossings`` runs them from
``benches/crossings.toml``, which includes ``signoff/ebering.toml`` and adds four
corners, so the decks, cells and models are those of the sign-off. CI runs only
``signoff/ebering.toml`` and never reads this configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Passives
     - Temperature
   * - ``slow_cold``
     - ss
     - 1.14 V
     - ``wcs``
     - -40 C
   * - ``fast_hot_low``
     - ff
     - 1.14 V
     - ``bcs``
     - 125 C
   * - ``slow_bcs``
     - ss
     - 1.2 V
     - ``bcs``
     - 125 C for ``dco``, -40 C for ``startup`` and ``loop``
   * - ``fast_wcs``
     - ff
     - 1.2 V
     - ``wcs``
     - -40 C for ``dco`` and ``startup``, 125 C for ``loop``

The bipolar corner follows the transistors, and the design holds no HBT. The bias,
DCO and tap buffers are run by the ``dco`` and ``startup`` benches, and the reference
buffer, TDC and counter by the ``loop`` bench, which away from the typical corner makes
its settling run and ten reference cycles on transistors. You can run one bench at one
crossing as follows::

   signoff sim benches/crossings.toml dco -j 1 --samples 0 --corner slow_bcs --at temp=125

``--at`` narrows the temperature list of the ``dco`` and ``startup`` rows to the
crossing's own. ``--samples 0`` leaves out the mismatch rows, which belong to the
typical corner.

Temperature of the passive crossings
------------------------------------

The bias is a constant-gm reference whose current goes as the inverse square of its
rppd resistor, and the ring's frequency follows that current over the tap and wire
capacitance. The rppd sheet resistance is 234 ohm at ``bcs`` and 286 ohm at ``wcs``,
so the passives alone move the bias current by a factor of about 1.5. Each bench runs
at the temperature where its blocks come nearest their limits:

- ``dco`` at ``slow_bcs``, 125 C. The ``bcs`` passives raise the bottom of the range
  toward 400 MHz, and ``f_min_mhz`` is highest at 125 C at every sign-off corner. The
  tail, the carry kick and its settling are also worst hot.
- ``dco`` at ``fast_wcs``, -40 C. The ``wcs`` passives lower the top of the range
  toward 600 MHz, and ``f_max_mhz`` is lowest at -40 C at every sign-off corner.
- ``startup`` at -40 C in both. The bias current is smallest cold, so the bias lines
  charge slowest, and the start-up devices have the least headroom there.
- ``loop`` at ``slow_bcs``, -40 C. The counter's ripple and the TDC's flops are
  slowest cold in slow devices.
- ``loop`` at ``fast_wcs``, 125 C. The dynamic nodes of the counter and of the TDC's
  sense-amplifier flops leak most hot in fast devices.

Results
-------

Every figure comes from the schematics (xschem netlists with junction areas and
estimated wire loads), from one ``signoff sim`` run of the bench at the corner and
temperature of its column. The runs were made on commit 00e7e38, whose circuits and
benches are those of 84ffc4d, and ``make crossings`` on 8242ead and 29525c7 gave the
same figures. The CPU is that of the whole ``signoff sim`` command on one thread. The
whole target took 48 CPU-minutes and 38 minutes of wall time, two simulations at a
time on a loaded machine. A limit is the specification's row where one is named, and
otherwise a budget of the EBERING design note or the bench's own check.

These runs predate the DCO's charge dummies and raised ``vpre`` and the rebuilt
vernier, and the ``tdc`` bench did not exist yet, so the crossings have not been run on
the present circuits. Run ``make crossings`` again for figures of the present design.

At ``slow_cold`` the ``dco`` and ``startup`` benches repeat runs that CI already
makes, since their rows sweep -40 C at the slow corner. Their range ends (126.64 and
813.49 MHz) agree with CI's slow figures at -40 C in the README, which shows that the
crossing configuration gives the sign-off's models and parameters.

.. list-table:: ``dco`` bench
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Figure
     - Limit
     - ``slow_cold``, -40 C
     - ``fast_hot_low``, 125 C
     - ``slow_bcs``, 125 C
     - ``fast_wcs``, -40 C
   * - ``f_min_mhz``
     - at most 400 MHz (``range_low``), budget 330
     - 126.64
     - 270.83
     - 215.67
     - 159.29
   * - ``f_max_mhz``
     - at least 600 MHz (``range_high``), budget 760
     - 813.49
     - 1277.7
     - 1067.3
     - 969.96
   * - ``track_over_acq`` (worst code)
     - at least 1.2 (``track_span``)
     - 1.504 (55)
     - 1.886 (31)
     - 1.763 (15)
     - 1.731 (31)
   * - ``glitch_track_mui``
     - budget 2 mUI
     - 0.684
     - 0.593
     - 0.031
     - 1.115
   * - ``glitch_acq_mui`` (carry 15 to 16)
     - budget 20 mUI
     - 32.0, over
     - 58.2, over
     - 63.2, over
     - 29.9, over
   * - ``tail_v``
     - budget about 0.5 V
     - 0.296, under
     - 0.321, under
     - 0.283, under
     - 0.439, under
   * - ``settle_ns``
     - budget 20 ns
     - 14.0
     - 28.4, over
     - 28.3, over
     - 14.3
   * - CPU
     - 5 minutes (bench)
     - 2.0 min
     - 1.8 min
     - 1.4 min
     - 2.3 min

.. list-table:: ``startup`` bench
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Figure
     - Limit
     - ``slow_cold``, -40 C
     - ``fast_hot_low``, 125 C
     - ``slow_bcs``, -40 C
     - ``fast_wcs``, -40 C
   * - ``settle_ns``
     - under BIAS_WAIT, 1,280 ns
     - 355.9
     - 231.7
     - not measured (420.6)
     - 318.6
   * - ``bias_ns``
     - none
     - 202.2
     - 160.7
     - (171.4)
     - 146.3
   * - ``bias_acq_ns``
     - none
     - 107.1
     - 133.9
     - (112.8)
     - 111.4
   * - ``bias_trk_ns``
     - none
     - 202.2
     - 160.7
     - (171.4)
     - 146.3
   * - ``f_final_mhz``
     - none
     - 530.8
     - 920.3
     - (674.8)
     - 638.5
   * - ``bias_wait_margin``
     - at least 1 (``startup_settling``)
     - 3.60
     - 5.52
     - not measured (3.04)
     - 4.02
   * - ``supply_90_ns``
     - none
     - 89.9
     - 89.9
     - (89.9)
     - 89.9
   * - ``cpu_s`` (ngspice)
     - none
     - 154.5
     - 198.2
     - not measured
     - 212.0
   * - CPU
     - 10 minutes (bench)
     - 2.6 min
     - 3.3 min
     - 2.5 min (4.8 min for 1,000 ns)
     - 3.5 min

The bracketed figures at ``slow_bcs`` come from the same deck run by hand to 1,000 ns
and read by the bench's own script. They are described under the failures below.

.. list-table:: ``loop`` bench
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Figure
     - Limit
     - ``slow_cold``, -40 C
     - ``fast_hot_low``, 125 C
     - ``slow_bcs``, -40 C
     - ``fast_wcs``, 125 C
   * - Preset codes, acquisition and tracking
     - tracking within 16 to 239
     - 29, 131
     - 8, 131
     - 19, 93
     - 8, 177
   * - ``vernier_step_ps``
     - 15 to 45 ps
     - 29.94
     - 18.64
     - 27.73
     - 17.81
   * - ``tracking_gain_khz``
     - 40 to 160 kHz per LSB (GAIN)
     - 62.73
     - 165.46, over, bench stops
     - 89.50
     - 163.72, over, bench stops
   * - ``settle_locked``
     - 1
     - 1
     - (1)
     - 1
     - (1)
   * - ``settle_lock_cycle``
     - none
     - 39
     - (39)
     - 39
     - (39)
   * - ``settle_settled_error_cycles``
     - at most 0.05 cycle
     - 0.0352
     - (0.0224)
     - 0.0277
     - (0.0270)
   * - ``preset_error_mhz``
     - within about 0.35 MHz
     - -0.208
     - (-0.066)
     - 0.020
     - (0.059)
   * - ``first_error_cycles``
     - the 0.25-cycle start
     - 0.25
     - (0.25)
     - 0.25
     - (0.25)
   * - ``short_end_error_cycles``
     - under half the first error
     - 0.0651
     - (0.0466)
     - 0.0418
     - (0.0181)
   * - ``short_tracking_move``
     - positive
     - 31
     - (11)
     - 21
     - (11)
   * - ``analog_start_error_cycles``
     - negative, against the logic's positive error
     - -0.187
     - (-0.189)
     - -0.201
     - (-0.201)
   * - ``short_count_min``, ``short_count_max``
     - FCW within one, 9 to 11
     - 10, 10
     - (10, 10)
     - 10, 10
     - (10, 10)
   * - ``short_count_ok``
     - 1
     - 1
     - (1)
     - 1
     - (1)
   * - ``short_sign_ok``
     - 1
     - 1
     - (1)
     - 1
     - (1)
   * - ``short_decode_gap_cycles``
     - at most 1/16 cycle
     - 0.0623
     - (0.0476)
     - 0.0594
     - (0.0535)
   * - ``short_agree_ok``
     - 1
     - 1
     - (1)
     - 1
     - (1)
   * - ``locked``
     - 1 (``lock_corners``)
     - 1
     - not measured
     - 1
     - not measured
   * - ``loop_cpu_minutes``, ten cycles
     - none
     - 9.51
     - (10.30)
     - 9.18
     - (10.23)
   * - ``loop_cpu_s_per_ns``
     - budget 1.0 s
     - 1.50, over
     - (1.63, over)
     - 1.45, over
     - (1.61, over)
   * - ``bench_minutes``, wall
     - none
     - 12.7
     - (12.8)
     - 11.9
     - (12.9)
   * - CPU
     - 40 minutes (bench)
     - 12.3 min
     - 2.3 min, stopped
     - 11.5 min
     - 2.1 min, stopped

The bracketed figures at ``fast_hot_low`` and ``fast_wcs`` come from a second run of
the same bench in a scratch copy whose GAIN check was widened to 170 kHz per LSB
(12.5 CPU-minutes each). That copy is not part of ``make crossings``.

Failures
--------

Tracking gain over the GAIN range at ff, 125 C
   At ``fast_hot_low`` and at ``fast_wcs`` with 125 C, the ring reaches 500 MHz at
   acquisition code 8, where one tracking LSB is worth 165.5 and 163.7 kHz. GAIN holds
   40 to 160 kHz per LSB, half to twice the design gain, and calibration is designed
   to fail outside that range, so the ``loop`` bench refuses the preset after its
   calibration point. With the check widened in a scratch copy, both corners passed
   the settling run and the ten transistor cycles, so the reference buffer, TDC and
   counter work there. The sign-off's ``loop`` bench runs the fast corner at -40 C
   only and has not met this case.

Start-up run too short at ss with ``bcs`` passives, -40 C
   The ``startup`` bench gave no figures, because the ring was still 0.11 % off its
   final frequency at 511 ns, inside the last 100 ns that the bench takes as final.
   The same deck run to 1,000 ns stayed within 0.1 % of 674.85 MHz from 420.6 ns
   after the supply, a margin of 3.04 over BIAS_WAIT. Before that, the frequency rose
   to 0.17 % above its final value near 490 ns and came back by 510 ns, while the bias
   lines, the tail, ``vpre`` and its filter node each moved by less than 0.2 mV
   (20 ns averages). The cause of that excursion was not found. The block starts, but
   the bench's 600 ns stop is too short to judge it at this crossing.

Design budgets missed as at the sign-off corners
   The carry kick (29.9 to 63.2 mUI against 20), the tail with codes full (0.28 to
   0.44 V against about 0.5 V) and the settling after the carry at 125 C (28.3 and
   28.4 ns against 20) miss the budgets of the EBERING design note (DCO), as the same
   circuits did at the sign-off corners. The kicks of 58.2 mUI at ``fast_hot_low`` and
   63.2 mUI at ``slow_bcs`` are above the 53 mUI that the same circuits gave at the
   sign-off corners. The co-simulated loop ran at 1.45 to 1.63 s of CPU a simulated
   nanosecond against the note's 1.0 s (Simulation budgets).

Decode agreement at ``slow_cold``
   The ten-cycle run passed with a largest gap of 0.0623 cycle between the decoded
   and the waveform's phase changes, against the bound of 0.0625 cycle, so it has
   almost no margin there.
