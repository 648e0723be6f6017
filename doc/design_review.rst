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
     - The comparator has a vbn port, fed by the constant-gm bias generator
       bias_sky130. The sizing takes each tail's current at each check corner
       from the generator's prediction, at minus three tail sigmas for gain,
       offset and regeneration, plus three for saturation, and plus three
       sigmas of the shared reference for power.
     - Built as its own cell and signed off (drc, lvs, pex, the bias_startup
       row). Its place in the converter is listed in the pending list under
       the top cell.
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
which is now drawn mirror-symmetric (below).

The same study on the mirror-symmetric layout (the cell that ``make extract``
builds from main at the commit adding this paragraph; 48 s CPU) gives every
decision right:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Corner, tail current
     - +0.5 LSB
     - -0.5 LSB
     - +1/16 LSB
     - -1/16 LSB
   * - ss_cold, 1.0
     - right, 0.58 ns
     - right, 0.58 ns
     - right, 0.85 ns
     - right, 0.85 ns
   * - ss_cold, 0.85
     - right, 0.58 ns
     - right, 0.58 ns
     - right, 0.93 ns
     - right, 0.93 ns
   * - ff_hot_min, 1.0
     - right, 0.48 ns
     - right, 0.48 ns
     - right, 0.81 ns
     - right, 0.81 ns
   * - ff_hot_min, 0.85
     - right, 0.50 ns
     - right, 0.50 ns
     - right, 0.85 ns
     - right, 0.86 ns

The three comparators split within 3 ps of each other in every case, and
each split comes within the 2 ns budget. The rising and falling cases now
take the same time, as a centred threshold should give. The other blocks and
the dynamic bench of the whole converter have not been run at the corner
crossings, so that part stays on the pending list.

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


Review of the comparator's sizing
---------------------------------

A review of the SKY130 comparator's sizing read the tool's equations and ran
the extracted comparator_sky130 as drawn at commit 79b2bcd. The cell passed
DRC, LVS and extraction but did not close its own budgets. Each case was
mended at its cause in the tool. "Before" figures are of the record and
netlist of 79b2bcd; "now" figures are of the sizing run of ``make`` on the
commit that adds this section, unless a row names another run. The operating
figures come from the operating bench (``mearung.benches.operating``) at
ss_hot with the tails at 1.15 times their design current, comparators 1, 16
and 31 at their thresholds.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 30 20

   * - #
     - Case
     - What failed
     - What the tool now does
     - Test
   * - 1
     - Swing
     - Every headroom equation saw plus or minus 125 mV, while the taps of
       comparators 1 and 31 lie 234 mV from the common mode and the inputs
       reach 250 mV. The operating bench on the 79b2bcd netlist gives the
       first-stage tail of the pair on the lowest tap 0.017 V above its VDSAT
       and the second-stage tail 0.095 V into triode at ss_hot.
     - The ladder span is full scale over two, taps 1 and 31 lie 15/32 of it
       either side of the common mode, each input reaches a quarter of full
       scale. Saturation margins are checked at the thresholds of comparators
       1, 16 and 31 and at both ends of full scale, at every check corner.
       The common mode rises from 1.14 to 1.27 V; the least margin of
       comparators 1 and 31 at ss_hot is now 0.096 V (first-stage tail) and
       0.110 V (second-stage tail).
     - ``test_sizing.py``: lowest tap, checks of comparators 1, 16 and 31;
       ``test_operating.py``: taps and every margin of the built netlist.
   * - 2
     - Bias spread
     - Saturation was checked at 0.85 times the tail current.
     - Saturation, headroom and power at 1 + spread; gain, offset and
       regeneration at 1 - spread.
     - ``test_sizing.py``: every saturation check names 1 + spread.
   * - 3
     - Offset at every corner
     - The offset total used gm times R at tt only, and left out the PMOS
       cross pair. With the new equations the 79b2bcd record predicts 2.04,
       2.13, 2.07, 1.72 and 1.93 mV at tt, ss_hot, ff_cold, ss_cold and
       minimum supply, against 1.875 mV.
     - Offset sigma is predicted at each check corner with that corner's
       gds-loaded gains and the tails at 1 - spread. The latch input pair
       counts whole; both cross pairs count divided by the latch's
       integration gain, read from the timing model at 1/16 LSB. The input,
       load and latch allowances shrink together until the worst corner
       closes: now 1.757, 1.841, 1.727, 1.643 and 1.753 mV.
     - ``test_sizing.py``: offset at every check corner.
   * - 4
     - Loads
     - The first-stage output capacitance counted one strip of the load;
       the second-stage drop was taken at the whole tail, so the latch input
       sat near 1.5 V instead of the stated level.
     - Load capacitance comes from the strips as drawn, their count chosen
       inside the settling loop; each second-stage load carries half its
       tail. The record states the latch input common mode, and a check
       holds it 0.2 V above the latch pair's threshold at 1 + spread. At
       ss_hot the operating bench now reads 1.14 V at the latch input (1.37 V
       before).
     - ``test_sizing.py``: latch input check at every corner;
       ``test_operating.py``: o1 and o2 within 30 mV of the prediction.
   * - 5
     - Power and the local clock
     - The latch estimate left out the clock inverter and most of the drawn
       wiring.
     - Latch charge takes the clock inverter, the set-reset latch and the
       kit's wiring of the drawn cell; the preamp counts at 1 + spread.
       The power does not close: 31 comparators at ff_cold estimate
       4.45 mW of preamp and 1.83 mW of latch, 7.19 mW with the allocations,
       against 5 mW. Three attempts are recorded in the pending list; the
       topology study takes the change of design. A fourth, a slower preamp
       (the settling budget raised from a third to 0.55 and 0.6 of the half
       period), closes the estimate but drops the extracted SNDR at 61
       cycles at ss_hot to 26.83 and 26.08 dB against 28 dB (from the count
       of high outputs, not run again through the encoder), and leaves up
       to 10.5 mV of hysteresis (Comparator topology on SKY130, "A slower
       preamp"). A clock buffer shared along a bank row would take away
       only the local inverter's own drains, 1.4 fF of the 48.2 fF on clkb
       at ff_cold (the foot 15.5 fF, the precharge gates 4.6 fF, the drawn
       wiring 26.8 fF), under 0.02 mW for 31 comparators, so it was not
       drawn. Less wiring alone would need under a fifth of the drawn
       wiring: with the kit's wiring scaled by 0.5 and 0.25 the estimate is
       5.89 and 5.16 mW (``studies/power_levers.py``). The estimate of 31
       comparators at ff_cold is 0.972 of the extracted
       cell's avdd charge at 1.15 times the tail (6.29 against 6.47 mW).
     - ``test_sizing.py``: preamp against a hand calculation; the power
       check stays as a listed miss. ``test_predictions.py``: the power
       split against the extracted comparator.
   * - 6
     - Layout symmetry
     - See the section above.
     - See the section above.
     - ``test_symmetry.py``.
   * - 7
     - Tables
     - Interpolating in log W across a model bin was up to 10% off, and
       pfet rows at L = 0.15 um ran into leakage.
     - Tables are kept inside model bins and inside each curve's physical
       range; a lookup outside it names the table. Each sized preamp device
       is checked by a direct ngspice operating point at its drawn W, L and
       fingers; the worst of the sizing run is 0.84% against 5%. Below a
       table's range the latch timing takes weak inversion for 30 mV, then
       off.
     - ``test_gmid.py``, ``test_devicecheck.py``.
   * - 8
     - Resistor matching
     - One area law took the end resistance as body and came out about 17%
       high.
     - The fit is sigma^2 = (A_R R_body)^2 / (W L) + B_R^2 for one strip,
       body and heads apart: A_R = 2.96 % um, B_R = 114 ohm, from the
       mismatch run of ``make``. The strip count of each load follows from
       it (three strips of 44.6 um for the first stage now).
     - ``test_pelgrom.py``; ``test_sizing.py``: the load area solves the law.
   * - 9
     - Tests that cannot fail
     - The power hand calculation was the tool's own expression, and two
       tests could not fail because sizing raised first.
     - The hand values are literals. A power miss leaves the record open
       rather than raising, so the tests run. The operating bench of the
       built netlist checks o1 and o2, the avdd current and every saturation
       margin at 1 + spread. It found the second-stage tail carrying 7 to
       13% less than its design current, because it sat at a lower VDS than
       the bias reference; the tails are now sized for their own VDS and the
       prediction mirrors them from the reference.
     - ``test_sizing.py``, ``test_operating.py``.
   * - 10
     - Stale pending row
     - The pending row of the SKY130 cut_spacing fault said the entry was
       not added.
     - The row is dropped.
     - ``signoff run``, lock group.


Review of the topology study's benches and tests
------------------------------------------------

A review read the sine bench, the coherent FFT analysis and the tests that
came with the topology study, and ran the short ones, before the bias
generator and the chosen comparator are built on them. Each case was mended
at its cause. The test named in each row failed on the code before the mend,
or, where the weakness was in a test itself, failed on a scratch copy of the
product with the small error the old test let through (the copy was not
committed).

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 30 20

   * - #
     - Case
     - What failed
     - What the tool or test now does
     - Test
   * - 1
     - Listed misses that pass on a crash
     - Seven strict xfails (power, offset, decision time and saturation of
       the candidates, power of the present comparator) named no exception,
       so a KeyError or MearungError inside the test body was reported as
       the expected miss.
     - Each names ``raises=AssertionError``, as each compares a figure.
     - ``test_listed_misses.py`` reads every test file and fails on an xfail
       that is not strict or names no exception, with cases of each kind in
       tests/cases/listed_misses.
   * - 2
     - Unsettled readings became codes
     - A q reading between 10% and 90% of the supply was counted as
       unsettled and still became a code. A record with one q at 0.19 V gave
       43.22 dB.
     - A record with an unsettled reading gives no SNDR. The error gives the
       count and names the deck, and the study prints ``void`` and goes on.
     - ``test_bench_sine.py``: one unsettled reading at either rail, the
       just-settled levels, the count of two.
   * - 3
     - A record without bias current turned the tails off
     - A record without ``bias.tail_current_a`` was read as a cell without
       bias, so every bench tied vbn to avss and simulated the comparator
       with its tails off.
     - The key is required. A stated zero is accepted only when no tail
       (ptail_p, ptail_n, stail) is fed from vbn, and the double-tail record
       states its zero.
     - ``test_bench_supplies.py``: absent key, stated zero with and without
       a tail on vbn, the smallest positive current, garbled values;
       ``test_double_tail.py``, ``test_operating.py``.
   * - 4
     - A short record analysed as coherent
     - The analysis took the sample count from the number of codes, so 127
       codes of a 128-sample deck gave 26.38 dB.
     - The deck's sample count goes to the analysis, which refuses 127 or
       129 codes.
     - ``test_bench_sine.py``: record of another length than its deck.
   * - 5
     - Bubbles were hidden
     - The code was the count of high outputs, so a bubble never showed,
       while the two-input AND encoder turns one into a large code error.
     - Each record keeps its thermometer decisions and reports its bubble
       count (samples in which some t(j) = 0 lies below a t(j') = 1) and the
       SNDR both from the count and through the and2 rule (the highest j
       whose h(j) is high). The NOR ROM's OR of several high rows is left to
       the rom bench.
     - ``test_bench_sine.py``: codes and bubbles by hand, the top transition
       taken whether the bubble lies above or below it, t(j) read from
       comparator 32 - j, garbled decisions.
   * - 6
     - Offset centring in the wrong unit
     - The centring test took the LSB as twice its search window, 62.5 mV,
       so its 0.05 LSB bound was 3.1 mV instead of 1.56 mV.
     - The bound is ``CENTRING_LSB`` beside ``worst_threshold_lsb``, used by
       the symmetry test and the bench test, and the LSB comes from the
       specification.
     - ``test_bench_offset.py``: thresholds of 1.50 mV and 1.62 mV, either
       side of 1.5625 mV, fail with the old LSB.
   * - 7
     - Assertions that could not fail
     - The extracted threshold and hysteresis bounds repeated the bench's
       own window check, ``assert job.deck`` was always true, and the device
       check test compared the record's fields with themselves and its
       tolerance after the check had raised.
     - The extracted threshold is held within three predicted sigmas (0.91
       sigma in the recorded run) and its hysteresis to the recorded
       1.587 mV within 0.25 mV, above the 0.03 LSB bar, which the present
       comparator does not meet. The read delay is held by its first read
       time, and each device's ID and gm/ID error to its recorded value
       within 2e-5.
     - ``test_bench_offset.py``, ``test_devicecheck.py``. A threshold moved
       by 4 mV, a gain error on the difference source, and the device check
       reading the table's current as ngspice's each pass the old tests and
       fail the new ones.
   * - 8
     - The built comparator's sine test was weak
     - Eight samples, 1 LSB of slack against an ideal quantiser shifted by a
       lag taken from the same record, and no SNDR.
     - 128 samples at 3 cycles, no unsettled reading, no bubble, and the
       SNDR from the count and through and2 within 0.04 dB of 32.20 dB
       (32.169 dB). One code 1 LSB off costs the ideal record 0.012 to
       0.81 dB, 0.43 dB at the median.
     - ``test_bench_sine.py``. A tap moved by half an LSB passes the old
       test and gives 31.585 dB in the new one.
   * - 9
     - FFT tests too loose
     - The ideal record was held within 0.5 dB of the sine fit and 1 dB of
       31.66 dB, so a 0.40 dB error in the noise power passed all 45 tests.
     - The ideal record is held at 32.199 dB SNDR and 40.889 dB SFDR, and
       each lossy record (one code off, 2 LSB every 8th sample, a -30 dBc
       tone, the spur cases) at its literal figures, within 0.01 dB. A
       direct DFT sum gives the same figures for the ideal record and the
       three lossy kinds.
     - ``test_spectrum.py``. The 0.40 dB noise error fails 14 of its tests.
   * - 10
     - Self-referential sizing tests
     - The single-stage tests recomputed steps and the power split from the
       record's own inputs with the code's own equations, and let the o2p
       drain capacitance lie anywhere from 1 to 40 fF.
     - Each figure is held to a literal with its arithmetic in the test:
       hand estimates (C_out1, R_load1, I_tail1, A1, the offset terms, the
       drain on o2p at 21.9 fF from the kit's junction and overlap
       capacitance) within 30%, exact arithmetic on recorded currents and
       charges within 0.1%.
     - ``test_single_stage.py``. A factor of two in the drain term, the latch
       charge, the load's offset term or the latch input each passes the old
       tests and fails the new ones.

The sine bench can now read q later in the low phase (``--read-delay`` of
``studies/comparator_sine.py``), as the offset bench already did for the
candidates, and the study's extracted runs go to their own folder instead of
the folder of the present comparator's schematic study.

Findings of the review of the revised plan
------------------------------------------

The review of the plan after the topology decision raised findings 13 to 17.
Rows 13 and 17 concern the bias generator and are answered here. Findings 14,
15 and 16 are answered with the drawn single-stage comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 30 24 18

   * - #
     - Finding
     - Severity
     - Failing case and fix
     - Covered by
     - State
   * - 13
     - The comparator's 3.6 mW and the latch's 2 ns decision have no
       measured solution together
     - high
     - With tails at a fixed current 15% above design, the single-stage
       comparator's 31 first stages took 3.35 mW at ff_cold, which left the
       latch too little of the 3.6 mW. The tails now mirror a constant-gm
       reference built on the first-stage load's own resistor, whose
       current falls at ff_cold where mobility is high. The sizing takes the
       tail current at each corner from the generator's prediction, and
       gives the power split at every check corner. The latch keeps its
       150 fC and 2 ns budgets.
     - ``test_predictions_bias.py`` holds the predicted output, tail and
       supply currents within 15% of the extracted cell at six points, the
       first stage's gm R between ss_hot and ff_cold within 5 points, and
       both mismatch sigmas within 40%. ``test_sizing.py`` and
       ``test_single_stage.py`` hold the power split at every corner and the
       ends each check takes.
     - First stage built. 31 first stages of the single-stage comparator
       take 2.62 mW at ff_cold in the sizing, against 3.35 mW before; the
       latch still takes 2.13 mW, so the comparators' 3.6 mW stays open in
       the pending list until the latch is drawn for least charge.
   * - 17
     - The bias generator's start-up is required but never checked
     - medium
     - A bench that starts from the operating point can settle on the
       zero-current state or on the running one without ever ramping the
       supply. signoff runs the bias_startup row on the extracted cell at
       every corner: avdd ramps from 0 over 1 us and over 1 ms, the
       transient starts from zero (uic), and a comparator tail on vbn must
       lie within 5% of its operating-point current 2 us after each ramp.
       An operating point below half the design current counts as a miss.
     - The bias_startup row, the bias_startup_disconnected fault (start_kick
       left off vp in netlist and layout, which fails the row), and
       ``test_bench_bias_startup.py``, which runs the deck on the schematic
       with and without the start-up.
     - Built. The converter's benches starting with the core off come with
       the bank and stay in the pending list under the top cell.
