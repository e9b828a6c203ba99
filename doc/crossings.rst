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
temperature of its column, made by ``make crossings`` on commit 04a9e01 (steered
tracking units with the 0.15u tail switch). The whole target took about an hour of
wall time, two simulations at a time on a loaded machine. The ``loop`` bench then
still wrote its registers before the restart and ran 440 ns on transistors. A limit is the specification's row where one is named,
and otherwise a budget of the EBERING design note or the bench's own check.

At ``slow_cold`` the ``dco`` and ``startup`` benches repeat runs that CI already
makes, since their rows sweep -40 C at the slow corner. Their figures agree with the
slow figures at -40 C in the README, which shows that the crossing configuration gives
the sign-off's models and parameters.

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
     - 126.29
     - 273.94
     - 216.96
     - 160.12
   * - ``f_max_mhz``
     - at least 600 MHz (``range_high``), budget 760
     - 811.44
     - 1282.4
     - 1068.2
     - 974.48
   * - ``track_over_acq`` (worst code)
     - at least 1.2 (``track_span``)
     - 1.494 (0)
     - 1.449 (31)
     - 1.339 (31)
     - 1.759 (0)
   * - ``glitch_track_mui``
     - budget 2 mUI
     - 3.52, over
     - 1.87
     - 2.31, over
     - 0.25
   * - ``glitch_acq_mui`` (carry 15 to 16)
     - budget 20 mUI
     - 13.0
     - 23.4, over
     - 20.8, over
     - 8.8
   * - ``tail_v``
     - budget about 0.5 V
     - 0.297, under
     - 0.319, under
     - 0.283, under
     - 0.438, under
   * - ``settle_ns``
     - budget 20 ns
     - 17.4
     - 6.0
     - 7.3
     - 11.8
   * - ``tail_noise_pa``
     - budget 20 pA
     - 9.6
     - 18.5
     - 13.3
     - 16.7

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
     - 868.6
     - 453.7
     - 632.7
     - 618.9
   * - ``bias_ns``
     - none
     - 519.8
     - 206.7
     - 349.5
     - 320.2
   * - ``f_final_mhz``
     - none
     - 528.0
     - 914.5
     - 673.1
     - 641.0
   * - ``bias_wait_margin``
     - at least 1 (``startup_settling``)
     - 1.47
     - 2.82
     - 2.02
     - 2.07
   * - ``release_step_pct``
     - 0.1 %
     - -0.022
     - +0.012
     - -0.028
     - -0.018
   * - ``release_drift_pct``
     - 0.1 %
     - -0.006
     - -0.033
     - -0.000
     - -0.048
   * - ``cpu_s`` (ngspice)
     - none
     - 257
     - 293
     - 332
     - 365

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
     - 29, 160
     - 8, 136
     - 19, 118
     - 8, 191
   * - ``vernier_step_ps``
     - 15 to 45 ps
     - 38.01
     - not read
     - 33.35
     - 26.47
   * - ``tracking_gain_khz``
     - 35 to 250 kHz per LSB (calibration window)
     - 62.45
     - 129.6
     - 84.10
     - 139.57
   * - ``settle_locked`` (lock cycle)
     - 1
     - 1 (40)
     - 1 (39)
     - 1 (39)
     - 1 (39)
   * - ``short_move_ratio``
     - 0.8 to 1.2
     - 0.955
     - stopped
     - 0.918
     - 0.913
   * - ``locked``
     - 1 (``lock_corners``)
     - 1
     - stopped
     - 1
     - 1
   * - ``loop_cpu_minutes``, ten cycles
     - none
     - 11.4
     - stopped
     - 12.5
     - 13.0

Failures
--------

Ten-cycle run stopped at ``fast_hot_low``
   The transistor run stopped on a time step too small 6.27 ns in, with singular-matrix
   warnings at the slow line's node ``sb[12]`` and a fast-line stage of the TDC, before
   the restart. The calibration point and the settling run had passed. The sign-off's
   fast corner runs this deck with reltol 1e-3 and trtol 3 after the same stop at
   -40 C; at 1.14 V and 125 C those numerics do not carry it, and no other setting has
   been tried there. Until then the loop at this crossing is not shown on transistors.

Start-up at ``slow_cold``
   The ring settled 868.6 ns after the supply, a margin of 1.47 over BIAS_WAIT, the
   least of every corner and crossing. The tracking units' gate line, about 50 pF
   charged by a 36 uA mirror, sets it (failure notes, Start-up behind the tracking gate
   line).

Design budgets missed as at the sign-off corners
   The acquisition carry's kick (20.8 and 23.4 mUI against 20), the tracking
   segment step's kick (2.31 and 3.52 mUI against 2) and the tail with codes full
   (0.28 to 0.44 V against about 0.5 V) miss the budgets of the EBERING design note
   (DCO), as the same circuits do at the sign-off corners.
