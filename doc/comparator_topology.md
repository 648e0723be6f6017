# Comparator topology on SKY130

We choose candidate (c), one continuous-time preamp stage driving the
StrongARM latch directly, with the NAND set-reset latch behind it. No
candidate meets all four bars of the study, so the choice is made on SNDR and
power first. On the same footing (schematic plus the wiring estimate), (c)
is the only candidate that holds SNDR above 30 dB at 61 cycles at tt, ss_hot
and ff_cold, and it draws the least power of the three. It meets the offset
bar. It is short on power by 3.7 mW, its kick needs about 1.4 pF on each tap
(against 0.62 pF for the present comparator), and at ss_hot it takes 2.8 ns
to decide at -1/16 LSB, past the 2 ns regeneration budget. These three go
with it into the next issue, which draws it.

## Bars

| Bar | Limit |
|---|---|
| SNDR at 61 cycles in 128 samples, ideal ladder, tt, ss_hot and ff_cold | at least 30 dB |
| Offset sigma of one comparator | at most 0.06 LSB (1.875 mV) |
| Power of 31 comparators at ff_cold, bias at 1.15 times design | at most 2.5 mW |
| Tap decoupling that holds the kick within 0.125 LSB | least wins |

## Candidates

- (a) The present comparator, sized by `python -m mearung.sizing sky130`.
  Two NMOS input pairs with cross-coupled drains and resistor loads, a second
  gain stage, a StrongARM latch and a NAND set-reset latch.
- (b) A clocked double-tail comparator, sized by
  `python -m mearung.double_tail sky130`. Its first stage integrates with the
  same two input pairs from drains precharged to avdd. It has dummy devices
  for kickback neutralisation at its inputs, no static current, and the same
  set-reset latch.
- (c) One continuous-time stage ahead of a clocked stage, sized by
  `python -m mearung.single_stage sky130`. The present first stage (the same
  two input pairs, resistor loads and tails from vbn) drives the StrongARM
  latch, whose offset is now referred through the first-stage gain alone, so
  the tool picks a larger latch (input pair 8/0.5 um, cross pairs 4/0.5 um).

Each candidate was simulated on its schematic netlist plus the wiring
estimate of `mearung.parasitics`. The estimate was fitted once on the present
comparator, where it matches the extracted netlist within 5% on clock to
split and on avdd charge at tt, ss_hot and ff_cold, with a factor of 1.32. It
does not reproduce the extracted kick, so the kick of (a) below is from the
extracted netlist. The extracted figures of (a) are given as well.

## Figures

| Figure | (a) schematic + estimate | (a) extracted | (b) schematic + estimate | (c) schematic + estimate |
|---|---|---|---|---|
| SNDR / SFDR at 61 cycles, tt | 29.74 / 35.77 dB | 30.39 / 36.83 dB | void, 628 readings unsettled (4.63 / 5.96 dB from the count with them) | 30.72 / 39.84 dB |
| SNDR / SFDR at 61 cycles, ss_hot | 29.94 / 37.10 dB | 28.87 / 33.11 dB | not analysed, fundamental 134.5 degrees late | void at 2.5 ns, 6 unsettled; 31.50 / 41.75 dB at 4.5 ns |
| SNDR / SFDR at 61 cycles, ff_cold | 30.29 / 36.37 dB | 29.60 / 34.62 dB | void, 129 unsettled (29.68 / 39.78 dB with them) | 30.98 / 39.84 dB |
| SNDR / SFDR at 3 cycles, tt | 32.18 / 41.36 dB | 32.18 / 41.36 dB | 32.17 / 40.60 dB | void at 2.5 ns, 1 unsettled; 32.17 / 40.60 dB at 4.5 ns |
| SNDR / SFDR at 3 cycles, ss_hot | 32.18 / 42.12 dB | 32.12 / 41.82 dB | 32.04 / 41.05 dB | void at 2.5 ns, 2 unsettled; 32.17 / 40.60 dB at 4.5 ns |
| SNDR / SFDR at 3 cycles, ff_cold | 32.18 / 41.36 dB | 32.18 / 41.36 dB | void, 91 unsettled (31.31 / 40.49 dB with them) | 32.17 / 40.60 dB |
| Records with a bubble, of the 6 above | not read | none | not read | none, at either read |
| Offset sigma, 60 samples, tt | 1.592 mV | | 2.300 mV | 1.576 mV |
| Offset sigma, 60 samples, ss_hot | 1.631 mV | | 11.56 mV, hysteresis up to 120 mV | 1.533 mV |
| Offset sigma, 60 samples, ff_cold | 1.577 mV | | bench did not finish its bisection | 1.706 mV |
| Power of 31 comparators at ff_cold, 1.15 x bias | 6.74 mW | 6.52 mW | 7.15 mW | 6.21 mW |
| Kick per clock edge into vtop, falling / rising, tt; ss_hot; ff_cold | not estimated | 0.72 / -1.04; 0.64 / -0.84; 0.79 / -1.21 fC | -45.0 / 45.1; -23.5 / 23.6; -65.4 / 65.5 fC | -1.74 / 2.04; -1.30 / 1.46; -2.34 / 2.69 fC |
| Kick per clock edge into vinp, falling / rising, tt; ss_hot; ff_cold | not estimated | 0.69 / -1.04; 0.63 / -0.84; 0.76 / -1.22 fC | -45.0 / 45.1; -23.7 / 23.7; -65.4 / 65.5 fC | -1.75 / 2.04; -1.31 / 1.46; -2.34 / 2.69 fC |
| Tap capacitance for 0.125 LSB | | 0.62 pF | 34 pF | 1.38 pF |
| Clock to q at 1/16 LSB, ss_hot | 1.04 ns high, 1.39 ns low | | no decision within the low phase | 1.70 ns high, 2.80 ns low |

The ideal 5-bit quantiser of the same sine gives 32.20 dB at 3 and at 61
cycles. A reading is unsettled when q lies between 10% and 90% of the supply
when it is read, 2.5 ns after the falling edge unless the row says 4.5 ns,
and a record with an unsettled reading gives no SNDR (void). Every SNDR in
this note is taken from the count of high q outputs. The records of (a)
extracted and (c) were run again and read also through the two-input AND
encoder's one-hot rule, whose code is the highest j with h(j) high. None of
them holds a bubble (a t(j) at 0 below a t(j') at 1), so the encoder gives
the same figure as the count in each. The columns of (a) on schematic plus
estimate and of (b) were not run again. (c) does not settle every reading
within 2.5 ns at tt and ss_hot, so it was also read at 4.5 ns, as its offset
bench was, where every record settles. The tap decoupling is
2 Q / (0.125 LSB), because each tap feeds two comparators and the kick of
every comparator arrives at once, with Q the larger kick of the worst corner
the column gives. The kick of (c) is on schematic plus estimate, which on (a) gives only a
small part of the extracted kick, because the extracted kick comes from
clkb coupling to the tail nodes in the layout, so the figure of (c) is a
lower bound until it is drawn. The tap figure is the tap's whole capacitance,
of which the gates of its two comparators give part (about 0.5 pF for (c)).
The offset bench read (b) and (c) at 4.5 ns after the falling edge, because
neither decides every sample within the 2.5 ns that the bench allows (a), and
read (b) over a window of 4 LSB.

### Runs
- SNDR of (a) extracted: `python studies/comparator_sine.py tt`, then
  `ss_hot ff_cold`, 1196 s and 2508 s CPU, 4.3 to 5.5 s CPU per clock cycle
  of 31 comparators.
- SNDR of (a) on schematic plus estimate: `python studies/comparator_sine.py
  tt ss_hot ff_cold --study`, 13 min 46 s wall, 25 min 54 s CPU, 1.8 to 2.3 s
  CPU per clock cycle.
- SNDR of (b): `python studies/comparator_sine.py tt ss_hot ff_cold --study
  --record build/dt/double_tail_sky130.sizing.json --netlist
  build/dt/netlist/double_tail_sky130.spice --nodes
  studies/topology/double_tail_nodes.json`, 31 min CPU, and ff_cold again
  after the ss_hot record stopped the script, 12 min 48 s CPU; 2.3 to 3.1 s
  CPU per clock cycle.
- Offset, power, kick and clock to q of (a): `python
  studies/candidate_figures.py`, 726 s CPU. The extracted power comes from
  `python studies/parasitic_calibration.py`, 35 s CPU, and the extracted kick
  from the kick bench (`mearung.benches.kick.measure_kicks`) on the extracted
  netlist at each corner, about 2 s CPU a corner.
- The same of (b): `python studies/candidate_figures.py` with the record,
  netlist and node map of (b) and `--read-delay 4.5e-9 --window 4 --steps
  11`, 10 min 4 s CPU.
- SNDR of (c): `python studies/comparator_sine.py tt ss_hot ff_cold --study`
  with the record, netlist and node map (studies/topology/single_stage_nodes.json)
  of (c), 1361 s CPU, 1.6 to 1.9 s CPU per clock cycle. Its SFDR and unsettled
  counts were read again from that run's ngspice output by `read_codes`.
- The records of (a) extracted and (c) run again with the bubble count and
  the encoder's SNDR: `python studies/comparator_sine.py tt ss_hot ff_cold
  --jobs 2` (53 min 57 s CPU, 4.0 to 4.4 s CPU per clock cycle, every figure
  as in the first run), the command of (c) above with `--jobs 2` (23 min 35 s
  CPU, every count figure as before) and again with `--read-delay 4.5e-9`
  (21 min 29 s CPU, 1.5 to 1.8 s CPU per clock cycle). `--read-only` reads a
  run's records back from its logs.
- Offset, power, kick and clock to q of (c): `python
  studies/candidate_figures.py` with its record, netlist and node map and
  `--read-delay 4.5e-9`, 397 s CPU.

## What is short

(c) meets SNDR at 61 cycles at every corner, by 0.72 dB at tt, 1.50 dB at
ss_hot (read at 4.5 ns, its record at 2.5 ns being void) and 0.98 dB at
ff_cold, and the offset bar at every corner with 60
samples (about 9% statistical error). Its 31 comparators draw 6.21 mW at
ff_cold against 2.5 mW, 3.71 mW over. The tool predicts 5.48 mW, of which
3.35 mW is the first stage at 1.15 times its 23.7 uA tail and 2.13 mW the
latch (347 fC a cycle at ff_cold, clkb and the outputs about 95 fC each). The
latch alone is close to the bar, so reaching it needs both a smaller latch
and clock load and a first stage with a longer tau or less output
capacitance. Its decision at -1/16 LSB at ss_hot takes 2.80 ns against the
2 ns budget, and the tool's latch timing model predicts 0.44 of the
simulated split time for this latch, so that check passes in the sizing
only on paper. Its thresholds move by 3.2 to 6.5 mV with the previous
decision.

(a) misses SNDR at 61 cycles by 1.13 dB at ss_hot and by 0.40 dB at ff_cold
on its extracted netlist, and meets it at tt by 0.39 dB. On schematic plus
estimate it misses by 0.26 dB at tt and by 0.06 dB at ss_hot and meets it at
ff_cold, so the estimate understates the aperture error at ss_hot by about
1 dB. Its 31 comparators draw 6.74 mW at ff_cold against 2.5 mW, 4.24 mW over
(6.52 mW extracted). Its offset meets the bar at every corner. Its kick needs
about 0.62 pF on each tap.

(b) misses every bar. Its first stage, with input devices of 20.7 um by
1.0 um that the offset budget needs, integrates with a tail of 0.42 um, so
the decision at 1/16 LSB takes 2.4 to 3.6 ns and q is not settled when it is
read. At tt the 61-cycle record loses 628 of 3968 readings to this, and at
ss_hot the decisions come so late that the fundamental lags the stimulus by
more than a quarter turn, which the analysis refuses as a swapped sign.
Precharging those input drains and forming their channels every cycle costs
1165 fC a cycle, more than the present comparator's whole charge, and pushes
45 to 65 fC into each tap and input per edge. That would need about 34 pF on
each tap. Its offset is 2.30 mV at tt, and at ss_hot its thresholds depend on
the previous decision by up to 120 mV.

## A slower preamp

The power split was tried once more after the choice, with the preamp's
settling budget (`preamp_tau_fraction`, a third of the half period so far)
raised, which cuts the tail current in proportion. For the present comparator
(a) the tool closes the 5 mW total at ff_cold from 0.55 of the half period
on; for (c) from 0.5. Each point below is the tool's sizing with only that
key changed, its cell drawn, extracted and simulated by the same benches as
above. Neither closes: the simulated power of 31 comparators must stay within
4.1 mW to leave the allocations of ladder, clock and logic (0.9 mW), and only
(a) at 0.6 reaches that, where it loses SNDR, offset and settling.

| tau / half period | Cell | SNDR at 61 cycles, tt / ss_hot / ff_cold | Tool, 31 comparators / total, ff_cold | Simulated, 31 comparators, ff_cold, 1.15 x bias | Offset sigma, 60 samples, tt / ss_hot / ff_cold | Largest hysteresis, tt / ss_hot / ff_cold |
|---|---|---|---|---|---|---|
| 1/3 | (a) extracted | 30.39 / 28.87 / 29.60 dB | 6.29 / 7.19 mW | 6.74 mW | 1.488 / 1.538 / 1.476 mV | 1.44 / 1.97 / 1.32 mV |
| 0.55 | (a) extracted | 28.50 / 26.83 / 30.23 dB | 3.97 / 4.87 mW | 4.33 mW | 1.686 / 2.219 / 1.707 mV | 4.91 / 8.47 / 3.91 mV |
| 0.6 | (a) extracted | 27.47 / 26.08 / 28.46 dB | 3.72 / 4.62 mW | 4.10 mW | 1.923 / 2.338 / 1.776 mV | 7.83 / 10.49 / 3.91 mV |
| 1/3 | (c) schematic + estimate | 30.72 / void at 2.5 ns (31.50 at 4.5 ns) / 30.98 dB | 5.48 / 6.38 mW | 6.21 mW | 1.576 / 1.533 / 1.706 mV | 3.2 to 6.5 mV over the corners |
| 0.5 | (c) schematic + estimate | 30.55 / 30.11 / 30.88 dB | 4.09 / 4.99 mW | 4.81 mW | 1.688 / 1.610 / 1.833 mV | 4.90 / 4.44 / 6.46 mV |
| 0.6 | (c) schematic + estimate | 28.62 / 29.51 / 30.55 dB | 3.74 / 4.64 mW | 4.46 mW | 1.727 / 1.680 / 1.862 mV | 5.28 / 7.84 / 6.70 mV |

The SNDR of each point at a third is the figure of the table above. The SNDR
of the points at 0.55, 0.5 and 0.6 is from the count of high outputs and was
not run again, so any unsettled reading in those records was read as a code
(this note does not give their unsettled counts). The
offset, hysteresis and simulated power of every row come from
`studies/candidate_figures.py` on schematic plus the wiring estimate, whose
power includes the bias reference (15 to 30 uA). The hysteresis is the
largest difference of a sample's thresholds after a high and after a low
decision: a slower stage has not settled the latch's kick by the next sample.
At 0.55 and 0.6 the SNDR of (a) at ss_hot falls below the specification's
28 dB, and its offset at ss_hot exceeds the 1.875 mV budget. (c) keeps its
SNDR to 0.5, but its simulated power stays 0.7 mW above the 4.1 mW the
comparators may draw, and the tool's estimate of it is 15% short
of the simulation (4.09 against 4.81 mW). The tool's estimate of (a) is 3%
short of its extracted cell (6.29 against 6.47 mW at a third, held in
`tests/test_predictions.py::test_power_prediction`).

A smaller load drop, which would cut each tail in proportion, needs more
current, not less: the drop sets the first-stage gain, and the offset of the
second stage and latch then needs more gain and input area downstream. With
the drop capped at 0.3 V the tool asks 7.64 mW at ff_cold, at 0.25 V
8.92 mW, and at 0.2 V the second stage does not settle.

Less wiring does not close it either. The kit's [wiring], fitted on the
drawn cell, is most of the latch's charge and a fifth of the first stage's
output capacitance. Scaled by 0.75, 0.5, 0.25 and 0 (`python
studies/power_levers.py --wiring F`), the tool asks 6.41, 5.89, 5.16 and
4.28 mW at ff_cold, so only a layout with under a fifth of the present
wiring would close at a third of the half period.

### Runs
- Each point of (a): a checkout of main at 7f110f3 with only
  `preamp_tau_fraction` changed in specs/flash5.toml, `make sky130 extract`,
  then `python studies/comparator_sine.py tt ss_hot ff_cold --jobs 3`
  (44 min 30 s CPU a point, 3.1 to 3.7 s CPU per clock cycle) and
  `python studies/candidate_figures.py` (5 min 55 s CPU at 0.6). The point
  at a third is main's own build (9 min 44 s CPU).
- Each point of (c): `python -m mearung.single_stage sky130 --spec SPEC
  --out FOLDER` with the changed key, then the SNDR and candidate figures
  commands above with its record, netlist and node map and `--read-delay
  4.5e-9`; SNDR 19 min 5 s CPU at 0.6, candidate figures 8 min 13 s CPU at
  0.5.
- The drop caps: `python studies/power_levers.py --drop-max 0.3` (and 0.25,
  0.2), the tool's sizing with the drop capped, 1 to 2 min CPU each.
  `python studies/power_levers.py --tau 0.55` gives the tool's figures of
  (a) at 0.55 without drawing it.
