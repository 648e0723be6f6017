Design review
=============

Three reviewers worked through the plan of the converter before any block
was built. We keep one row here for each finding, with the case that fails,
what the design now does about it and the test or run that covers it. A row
whose block is not built yet says so, and its part stays on the pending list
of each sign-off configuration until it is.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 24 18

   * - #
     - Finding
     - Severity
     - Failing case and fix
     - Covered by
     - State
   * - 1
     - Statics search window equals the DNL and INL limits
     - high
     - A bisection over plus or minus 0.5 LSB cannot report an error above
       0.484 LSB, so a threshold 0.8 LSB off passes both rows. The search
       window becomes plus or minus 1 LSB at 1/16 LSB, widens outward in 1 LSB
       steps up to 4 LSB, and a comparator that never changes voids the run.
     - DNL and INL analysis tests with a 2 LSB offset and a stuck comparator,
       and the narrowed_preamp_input fault at every corner.
     - Not built yet. The statics bench and its analysis are pending.
   * - 2
     - CI time budget does not close
     - high
     - 33 statics runs of 160 cycles, with the other benches, need about 250
       CPU-minutes on schematic comparators, and the extracted front end costs
       more. The first statics issue measures the cost per cycle on the
       extracted front end and writes a budget for every CI step with 25%
       margin.
     - The CI budget table in the README, and the CPU times in each closing
       note.
     - Partly built. The README gives the measured time of the steps that
       exist now (characterisation, sizing, layout, sign-off of the
       comparator). The statics cost is not measured yet.
   * - 3
     - All 31 latches kick the ladder at once
     - high
     - The kick at a mid-ladder tap sums over every tap through up to 128
       segments, so an ideal ladder peaks at about 1 LSB where a single-tap
       model gives 0.1 LSB. The ladder is sized from Q_kick, then C_tap with
       decoupling, then the segment resistance, with the kick modelled through
       the whole ladder.
     - The kickback bench, and a prediction test of the kickback peak against
       it.
     - Not built yet. The comparator keeps a second gain stage between the
       latch and the input pairs, which keeps the latch swing off the preamp
       outputs, but Q_kick is not measured yet.
   * - 4
     - Thermometer latch closes on the reset edge
     - high
     - An equalised latch sits at the D-latch's switching point at the rising
       edge, so bits are captured at mid-level and a bubble turns code 15 or 16
       into 31. The latch precharges both outputs to avdd while clk is high, a
       NAND set-reset latch holds each decision through reset, and the
       thermometer D-latches close on the falling edge.
     - The rom bench's bubble cases and the dynamic bench at every corner.
     - Comparator side built: comparator_sky130 precharges to avdd and holds
       q and qb in its set-reset latch. The D-latches and the benches are not
       built yet.
   * - 5
     - One preamp stage gives a gain of about 3 at the slow corners
     - high
     - Each output node carries two input currents, so the gain is about
       (gm/ID) dV / 2, and a latch of 1 by 0.15 um then adds 0.16 LSB of
       offset. The tool adds a second gain stage, gives the latch its own
       offset and power shares, and checks gain and saturation at ss_cold,
       ss_hot and minimum supply.
     - The sizing record's checks at tt, ss_hot, ff_cold, ss_cold and tt_min,
       and tests/test_sizing.py. In tests/test_predictions.py the predicted
       A1 and A1 * A2 are held within 30% of a DC run of the extracted
       comparator at tt and ss_hot, the predicted offset sigma within 35% of
       200 extracted comparators with mismatch, each threshold found by
       bisection inside one transient, and the clock-to-split time at 0.5 LSB
       within 30% of a transient. All of them fail under the
       inverted_gmid_interpolation fault.
     - Built for SKY130: resistor loads, two stages of 4.6 and 3.0 V/V at tt,
       and the latch share set by the smallest latch that closes. The
       predicted gain is 1.07 times the extracted one at tt and 1.12 times at
       ss_hot.
   * - 6
     - Preamp gain, settling and offset need about 4.4 mW on SKY130
     - medium
     - At 2.2 mW each input device gets 9.9 uA, and tau of 1 ns caps the gain
       below what offset needs. The preamp current follows from
       gm tau >= A C_out with the input drains, loads and next-stage input
       counted, and the split is shown closed at ss_hot and ff_cold before any
       layout.
     - The sizing record's power split at ss_hot and ff_cold, checked against
       a hand calculation in tests/test_sizing.py. The gain that sets the
       current is held against the extracted comparator by the gain
       prediction test of finding 5. The latch's switched capacitance is not
       held against an extracted run yet, and the power row of the dynamic
       bench is not built yet.
     - Built for SKY130. The split closes at 3.58 mW at ss_hot and 4.70 mW at
       ff_cold (``python -m mearung.sizing sky130``, shown in the sizing
       report), with ladder, clock and digital at their allocations. The
       review of the built comparator below finds that this split leaves out
       the clock inverter and the drawn wiring.
   * - 7
     - A slightly negative SNDR loss fails a lone max
     - medium
     - Ripple can move a code in the favourable direction, so the loss reads
       -0.017 dB on a good design. The dynamic bench lists sndr_loss_db in
       as_printed, and the FFT tests keep a case whose loss must be positive.
     - The FFT analysis tests.
     - Not built yet.
   * - 8
     - KLayout LVS on SG13G2 was parked in pending for good
     - medium
     - signoff runs neither KLayout LVS nor Magic DRC on SG13G2. A make
       target runs both on every SG13G2 layout in CI and fails on any error,
       mismatch, missing report or crash.
     - CI, and a test that a garbled or missing report fails.
     - Not built yet. Both stay as rows of the pending list.
   * - 9
     - The off-design ROM edge ratio is 3, not 2
     - low
     - Halving the pull-up leaves the fall driven by 1.5 I_p and the rise by
       0.5 I_p. The expected ratio comes from the tool's own edge equation.
     - The ROM edge prediction test at both points.
     - Not built yet.

Cases from the second review
----------------------------

These cases were found by reading the plan. Cases 1 and 2 were checked with
the shortest ngspice run that shows each at block level, named in the table.
Case 3 needs benches of the whole converter, which are not built yet, so it
was checked by reading the plan only.

.. list-table::
   :header-rows: 1
   :widths: 4 18 34 24 20

   * - #
     - Case
     - What we found
     - Rule now in the design
     - State
   * - 1
     - SNDR is only tested with a 2.3 MHz input
     - Holds for the plan. With no sample-and-hold, the preamp poles delay the
       input, and only the part of the delay that differs from one comparator
       to the next is an error. ``python studies/comparator_ramp_delay.py``
       drives comparator_sky130 at tt with differential ramps through its
       threshold. The decision follows the crossing by 1.40 to 1.44 ns at
       0.235 LSB/ns (a 2.34 MHz full-scale sine) and by 1.48 to 1.52 ns at
       4.8 LSB/ns (47.7 MHz) coming out of saturation. The 0.04 to 0.12 ns
       difference is 0.2 to 0.6 LSB at the fast slope, against about 0.45 LSB
       rms that the SNDR row allows, and a slow record never shows it.
     - The dynamic bench adds a full-scale record of 61 cycles in 128 samples
       at every corner, and sndr_db is the lower of the two records.
     - Not built yet. Listed in the pending list under the dynamic bench.
   * - 2
     - The preamp tail current has no bias source
     - Holds. ``python studies/tail_bias_spread.py`` feeds a diode-connected
       copy of the first stage tail from a res_high_po_0p35 resistor sized
       for the design current at ss_hot. ngspice gives 1.35 times that
       current at tt and 1.81 times at ff_cold, resistor spread included,
       which would put the preamps far over the power row.
     - The comparator has a vbn port. The sizing requires the bias generator
       to hold the tail current within plus or minus 15% over the corners,
       uses +15% in the power split at ff_cold and -15% in the gain,
       saturation and regeneration checks away from tt.
     - Still open. The bias generator cell is not built, and is listed in the
       pending list under the top cell.
   * - 3
     - The corner crossing run of the whole converter cannot see wrong codes
     - Holds for the plan. The kickback bench prints only the tap deviation,
       so a thermometer latch that closes late at fast and hot passes it.
     - At each corner crossing the whole converter runs the dynamic bench,
       with SNDR and power held to their rows.
     - Not built yet. Listed in the pending list under the corner crossing
       study.

Corner crossings of the comparator
----------------------------------

``python studies/comparator_corner_crossings.py`` runs the decision bench of
the extracted comparator_sky130 once at ss_cold (ss, 1.62 V, -40 C) and at
ff_hot_min (ff, 1.62 V, 125 C), with the tails at the design current and at
0.85 of it. Comparators 1, 16 and 31 each take inputs of plus and minus
0.5 LSB and 1/16 LSB about their thresholds. All three comparators give the
same decisions, so the table groups them.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Corner, tail current
     - +0.5 LSB
     - -0.5 LSB
     - +1/16 LSB
     - -1/16 LSB
   * - ss_cold, 1.0
     - right, 0.47 ns
     - right, 0.38 ns
     - wrong, 0.62 ns
     - right, 0.48 ns
   * - ss_cold, 0.85
     - right, 0.51 ns
     - right, 0.38 ns
     - wrong, 0.59 ns
     - right, 0.49 ns
   * - ff_hot_min, 1.0
     - right, 0.59 to 0.60 ns
     - right, 0.35 ns
     - wrong, 0.45 ns
     - right, 0.44 ns
   * - ff_hot_min, 0.85
     - wrong, 0.79 to 0.81 ns
     - right, 0.36 ns
     - wrong, 0.44 ns
     - right, 0.44 ns

Every split comes within the 2 ns budget. The wrong decisions all go low,
because the extracted comparator's threshold sits about 0.24 LSB above zero
(7.6 mV at tt over 200 samples). The clock inverter couples more into lon than
into lop, and the set-reset latch loads the two outputs unequally, which also
gives a hysteresis of about 2 mV. At ff_hot_min with the tails at 0.85 the
shift passes 0.5 LSB. The cause was the layout of the latch and its clock,
which is now drawn mirror-symmetric (below). The corner crossings have not
been run again on the new layout, so the case stays on the pending list under
the corner crossing study.

Layout symmetry
---------------

The comparator layout is mirror-symmetric about the cell's vertical axis. Each
device of the core row faces its mate across the axis, with the PMOS devices
in the middle under one n-well. The clock inverter, the clocked foot and the
second stage tail sit on the axis, each split into two halves, one on either
side. The input row runs pin_p, pref_p, pref_n, pin_n and back, so that each
pair keeps a common centroid. The loads stay ABBA.

A net and its mate share one track, each on its own side of the axis. Where a
pair has connections on both sides of the axis (lop and lon above the core
row, q and qb below it, o1p and o1n in the input row and the loads), the two
nets take two adjacent tracks and swap them at the axis, so that both run
equally long beside the same neighbours. Columns of mates are placed as mirror
images, and each net of its own mate (avss, avdd, clkb) has two.

``tests/test_symmetry.py`` holds the extracted comparator to these figures at
tt, without mismatch. The kick is the largest excursion of the charge that the
comparator pushes into a tap source after each clock edge, averaged over a
high and a low decision of comparator 16.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - Now
     - Limit
   * - Rising threshold, after a low decision
     - 0.287 LSB
     - 0.033 LSB
     - 0.05 LSB
   * - Falling threshold, after a high decision
     - 0.213 LSB
     - -0.033 LSB
     - 0.05 LSB
   * - Kick into vtop, falling and rising clock edge
     - -0.41 and 0.37 fC
     - 0.66 and -0.73 fC
     -
   * - Kick into vbot, falling and rising clock edge
     - -0.82 and 0.76 fC
     - 0.66 and -0.73 fC
     -
   * - Larger over smaller tap kick, worse edge
     - 2.04
     - 1.002
     - 1.25
   * - clkb to lon and to lop
     - 3.19 and 0.61 fF
     - 1.60 and 1.60 fF
     -
   * - lop to qb and lon to q
     - 1.90 and 0.35 fF
     - 1.17 and 1.16 fF
     -
   * - o1n to o2p and o1p to o2n
     - 2.28 and 1.05 fF
     - 0.29 and 0.29 fF
     -

The cell grows from 37.6 by 46.7 um to 43.2 by 44.0 um (1758 to 1900 um2).
The o1 nets still differ by 0.75 fF to avdd, because the loads are ABBA and
o1n takes the outer strips, but with every capacitance set to its mirror's
mean the nominal thresholds do not move.

