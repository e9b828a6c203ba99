EBERING datasheet
=================

EBERING is an all-digital PLL for IHP SG13G2 that multiplies a 50 MHz reference by
an FCW of 8 to 12, giving 400 to 600 MHz. It starts itself from one register write:
the logic settles the bias, searches the DCO's band, calibrates the tracking gain and
the TDC, acquires and tracks. The figures it reaches are in the README's results
table, and the design's budgets in the EBERING design note.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 56

   * - Signal
     - Direction
     - Domain
     - Description
   * - ``ref_in``
     - in
     - vddd
     - 50 MHz reference clock
   * - ``rst_n``
     - in
     - clk_sys
     - reset, asserted asynchronously, released on clk_sys
   * - ``reg_addr[3:0]``, ``reg_wdata[15:0]``, ``reg_we``
     - in
     - clk_sys
     - register write port
   * - ``reg_rdata[15:0]``
     - out
     - clk_sys
     - register read data
   * - ``clk_out``
     - out
     - vddd
     - output clock, FCW times the reference
   * - ``lock``
     - out
     - clk_sys
     - lock flag
   * - ``vdda``
     - supply
     -
     - DCO core, bias and tap buffers, 1.2 V
   * - ``vddd``
     - supply
     -
     - reference buffer, TDC, counter and logic, 1.2 V
   * - ``vss``
     - supply
     -
     - ground

The logic runs on clk_sys, the inverted reference. It registers the TDC words and
the counter sample on clk_sys and registers new codes one clk_sys period later, so a
code reaches the DCO 1.5 reference cycles after the reference edge that measured it.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 6 14 9 71

   * - Addr
     - Name
     - Reset
     - Contents
   * - 0
     - CTRL
     - 0x0000
     - bit 0 enable, bit 1 manual codes, bit 2 open loop, bit 3 restart, bit 4
       recalibrate (bits 3 and 4 self-clearing)
   * - 1
     - FCW_INT
     - 10
     - integer FCW, bits [3:0], held in a shadow until the next FCW_FRAC write
   * - 2
     - FCW_FRAC
     - 0
     - FCW fraction, LSB 2^-16; a write commits the shadow integer and the fraction
       as one change
   * - 3
     - ALPHA
     - 9830
     - proportional gain in reference frequencies per cycle of error, Q0.16 (0.15)
   * - 4
     - BETA
     - 197
     - integral gain, Q0.16 (0.003)
   * - 5
     - BIAS_WAIT
     - 64
     - bias settling, reference cycles
   * - 6
     - LOCK_CFG
     - 0x1420
     - [7:0] lock window in cycles, [11:8] threshold in 1/64 cycle, [13:12] count
       tolerance in edges
   * - 7
     - CODES
     - 0x2080
     - [13:8] acquisition and [7:0] tracking code for manual mode and a restart; a
       read gives the live codes
   * - 8
     - TRK_OFFSET
     - 0
     - signed offset added to the tracking code
   * - 9
     - STATUS
     - 0
     - [2:0] state, [3] lock, [4] loss of lock, [5] FCW refused, [6] at rail, [7]
       calibration failed, [8] TDC bubble or saturation, [15:9] recentrings; bits 4
       to 8 are sticky and clear on a written one, and a one in bit 9 clears the
       count
   * - 10
     - GAIN
     - 20000
     - reference frequency over the tracking gain, in tracking LSBs, Q11.5; set by
       calibration and rescaled in lock
   * - 11
     - CAL_INDEX
     - 0
     - entry that CAL_DATA reads and writes
   * - 12
     - CAL_DATA
     -
     - calibration entry CAL_INDEX (table below)
   * - 13
     - PHASE_ERROR
     - 0
     - last phase error, signed, LSB 2^-16 cycle
   * - 14
     - PHASE_OFFSET
     - 0
     - phase added at a restart, signed, LSB 2^-16 cycle

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - CAL_INDEX
     - Entry
   * - 0 to 7
     - width of E's interval, in fine steps, unsigned Q5.3 (power-up 71)
   * - 8 to 14
     - acquisition step at the carries 7 to 8, 15 to 16 and so on up to 55 to 56,
       in tracking LSBs
   * - 15
     - acquisition step of every other transition, in tracking LSBs
   * - 16
     - NORM, the fine step over the mean tap interval, Q0.16 (read only)
   * - 17
     - zero-code intercept in tracking LSBs, from GAIN and the codes (read only)
   * - 18
     - equivalent total code Ceq in tracking LSBs, GAIN times FCW over 32 (read
       only)

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - State
     - Name
     - What happens
   * - 0
     - idle
     - codes from CODES, no tracking
   * - 1
     - bias wait
     - ``bias_bypass`` high for BIAS_WAIT cycles
   * - 2
     - band search
     - binary search of the acquisition code at tracking 128
   * - 3
     - gain calibration
     - tracking gain, acquisition steps, interval table
   * - 4
     - acquire
     - remaining error measured, preload corrected, zero-phase restart
   * - 5
     - track
     - closed loop, lock, recentring
   * - 6
     - calibration failed
     - codes held, no lock, STATUS bit 7

Starting the loop
-----------------

Write CTRL with enable set. The logic holds the bias filter's bypass for BIAS_WAIT
cycles, searches the acquisition code, calibrates, acquires and tracks, and ``lock``
rises once the phase error has stayed within the LOCK_CFG threshold for its window
with the right count. The whole sequence takes 10.9 us from enable to lock
(``lock_time_us`` of the ``logic`` bench, RTL around the model), against the
specification's 15 us. The EBERING design note (section Sequencer) describes each
step.

Calibration fails when the first search point counts no DCO edges, when the tracking
gain lies outside 35 to 250 kHz per LSB, or when the chosen code is 0 or 63 and its
error is more than 3/8 of the measured tracking span. STATUS bit 7 is then set and
the codes are held. A new enable or a recalibrate starts again.

To start from preset codes instead, write CODES, GAIN, the interval widths through
CAL_INDEX and CAL_DATA and PHASE_OFFSET, each unless its power-up value is the one
you need, then write CTRL with enable and restart set. Tracking starts in that cycle
with no search or calibration, and the bias filter's bypass is released, since a
restart says that the bias has settled. Write the interval table while the loop does
not track, because the decoder takes up to eight cycles to use a new table.

In lock
-------

The gains follow the DCO's frequency: GAIN is rescaled for every tracking LSB that
the total code moves, through the tracking code and every recentring, and a restart
takes the codes of the moment as the new origin. When the integrator nears either
end of the tracking range, the acquisition code steps by one and the tracking code
and integrator move back by the step that calibration measured, so the loop follows
the whole -40 to 125 C ramp. STATUS bits 15 to 9 count the recentrings. At
acquisition code 0 or 63 a move is refused and STATUS bit 6 is set. No code ever
wraps.

Loss of lock is a phase error above 3/8 cycle for 8 cycles in a row or for 8 cycles of
a window of 32, or a count over 16 cycles more than two edges from 16 times FCW. It
clears ``lock``, sets STATUS bit 4 and searches again. A loop that has not locked
1024 cycles after its restart searches again too, and four attempts without a lock
end in calibration failed.

FCW
---

FCW_INT fills a shadow register and FCW_FRAC commits both halves as one change, so
10.9 to 11.1 passes through no other value whichever half you write first. The pair
must lie within 8 to 12 with the fraction included (12 plus any fraction is
refused). A refused write leaves FCW as it was and sets STATUS bit 5. The shadow
keeps only bits [3:0] of FCW_INT, so a value above 15 sets STATUS bit 5 when it is
written, and the next FCW_FRAC write commits its low four bits if they lie within 8
to 12 (24 commits 8). An accepted change clears lock. While the loop tracks, a change
of up to 2 MHz goes through acquire and a larger one through band search.

Power-up values
---------------

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - Parameter of ``ebering_ctrl``
     - Default
     - Sets
   * - ``RESET_ACQ``, ``RESET_TRK``
     - 32, 128
     - the codes in reset and the reset value of CODES; the integrator resets to
       ``RESET_TRK``
   * - ``RESET_WIDTHS``
     - eight entries of 71
     - the power-up interval table, entry 0 in the lowest byte, from which NORM
       follows
   * - ``RESET_GAIN``
     - 20000
     - the power-up GAIN
   * - ``RESET_PHASE_OFFSET``
     - 0
     - the power-up PHASE_OFFSET

Choose the power-up codes so that the DCO starts in the band that you need. Writing
CODES with the same value then makes no jump.

Supply
------

The ring runs from ``vdda`` with no regulator. At the 500 MHz preset codes 50 mV more
on ``vdda`` moves the ring by 166 MHz per volt within 5 ns and 228 MHz per volt once
settled at typical, 27 C, and by 242 and 320 MHz per volt at ss, -40 C (runs by hand
on the schematic). A fast step of about 15 mV takes the locked loop past 3/8 cycle and
so drops lock. No decoupling value has been simulated in this release, so the
``vdda`` network that you provide must hold fast steps well under 15 mV.
