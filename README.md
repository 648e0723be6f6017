# Mearung

Mearung sizes and lays out flash converters on the open SKY130 and SG13G2 kits.
One specification file (specs/flash5.toml) describes a 5-bit fully differential
flash ADC at 100 MS/s. The tool characterises the kit's own devices in ngspice,
sizes every device by written equations, records the reason for each size, and
writes the SPICE netlist from jinja2 templates and the layout from a Magic Tcl
script of its own.

Two cells of the SKY130 converter are built so far, each with characterisation,
sizing, netlist and layout, and DRC, LVS and extraction in sign-off: the
comparator and the bias generator that feeds its tails (doc/bias_generator.md),
whose start-up is a row of its own in sign-off. Every part that is not built
yet is a row of signoff/pending.

## Setting up

On a fresh machine, two commands do everything:

```
make          # virtual environment, characterisation, sizing, netlists and layouts
make check    # pytest, then signoff run on each sign-off configuration
```

`make` installs the Python packages of pyproject.toml into `.venv` and writes
everything else under `build/`. `make check` fails when a test fails or when
`signoff run` ends in SIGNOFF FAIL.

The project needs these tools on PATH, as the `chip` machines have them:

| Tool | Used for |
|---|---|
| python3 (3.11 or newer, with venv) | the tool itself and its tests |
| ngspice | characterisation and benches, in batch, one thread a run |
| magic | layout from the generated Tcl scripts |
| netgen, klayout | called by sign-off |
| signoff | the sign-off command (`signoff help`) |

The kits are read from `$PDK_ROOT` (`/opt/pdk` by default), sky130A for SKY130.
A missing model file or Magic technology file stops the flow with an error
that names the file.

## Sign-off

Sign-off is the machine's `signoff` command, configured by
signoff/flash5_sky130.toml, which includes the locked specification
signoff/flash5_sky130.limits.toml. Only a run whose last line is SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which .ci/run prints at its end.

## Flow

| Step | Command | Output |
|---|---|---|
| characterisation | `python -m mearung.characterise sky130` | gm/ID tables at tt, ss_hot, ff_cold, ss_cold and ff_hot, Pelgrom fits, in build/char/sky130 |
| bias generator units | `python -m mearung.bias characterise sky130` | build/char/sky130/bias_units.npz, drain current of each unit of the bias generator against VGS, VDS and VSB at six points |
| sizing | `python -m mearung.sizing sky130` | build/sky130/comparator_sky130.sizing.json, every size with its equation, inputs and reason |
| netlist | `python -m mearung.netlist RECORD` | build/sky130/netlist/comparator_sky130.spice |
| layout | `python -m mearung.layout RECORD` | build/sky130/gds/comparator_sky130.gds, with the Tcl script in build/sky130/magic |
| sizing report | `python -m mearung.report RECORD OUT [--bias BIAS_RECORD]` | build/sky130/sizing-sky130.md, copied to doc/ by `make views`; with `--bias`, a section on the bias generator sized for RECORD |
| extraction | `make extract` (`signoff extract`) | build/extracted/comparator_sky130.spice, which the benches simulate |
| double-tail candidate | `python -m mearung.double_tail sky130 --out build/dt` | its sizing record and schematic netlist, for the topology study |
| single-stage candidate | `python -m mearung.single_stage sky130 --out build/single` | its sizing record and schematic netlist, for the topology study |
| bias generator | `python -m mearung.bias size RECORD [--out FOLDER]` | build/KIT/bias_KIT.sizing.json and its netlist, sized for a comparator record; make sizes bias_sky130 for the single-stage record, lays it out with `python -m mearung.layout`, and writes the single-stage report with its section (doc/sizing-single-stage-sky130.md) |
| start-up deck | `python -m mearung.benches.bias_startup RECORD OUT` | build/benches/sky130/bias_startup.sp, the deck of signoff's bias_startup row |
| bias generator figures | `python studies/bias_points.py [--schematic]` | predicted against simulated output, tail and supply currents and gm R of a first stage at six points, and the sigmas of 30 mismatch samples |
| bank on the bias generator | `python studies/bank_on_bias.py --record R --netlist N --nodes M --bias B` | power of a candidate's 31 comparators on one bias generator at ff_cold, ss_hot and tt, on the schematic plus the wiring estimate |
| topology study | `python studies/comparator_sine.py CORNERS [--study ...] [--read-delay S] [--read-only]`, `python studies/candidate_figures.py [...]` | SNDR and SFDR of 31 comparators on an ideal ladder, from the count of high outputs and through the and2 encoder, with the unsettled readings and bubbles of each record; offset, power, kick and clock to q of a candidate (doc/comparator_topology.md) |

Each check corner takes the tail current from the bias generator that the sizing sizes for the
record as it stands. The record's bias section holds the predicted current of one tail at every
point, both ends at three tail sigmas and the sigmas. Gain, offset, clock to split and tau take
the low end, the saturation margins, common mode and drop the high end, and power at every check
corner the mean of the bank's tails at three sigmas of the shared reference. The sizing reads the
generator's unit sweep, build/char/KIT/bias_units.npz (`python -m mearung.bias characterise KIT`).

When sizing meets every check but power, it still writes the record, with the failed power checks
under `open` and printed as `open:` lines, so that the cell and its benches can run; the miss stands in
signoff/pending. Any other failed check stops sizing with an error that lists it.

The sizing record also holds the tool's predictions of the comparator's preamp gain,
offset sigma and clock-to-split time. tests/test_predictions.py holds each one against
an ngspice run of the extracted comparator:

| Prediction | Bench | Tolerance |
|---|---|---|
| preamp gain at tt and ss_hot | mearung/benches/gain.py, operating points at plus and minus 1 mV | 30% |
| clock to a half-supply split at 0.5 LSB | mearung/benches/decision.py, one transient | 30% |
| offset sigma | mearung/benches/offset.py, 200 comparators with mismatch in four runs of 50 side by side, thresholds by bisection inside each transient | 35% |

The bias generator's record holds its predictions at tt, ss_hot, ff_cold, ss_cold, ff_hot and
tt_min. tests/test_predictions_bias.py holds them against mearung/benches/bias.py on the
extracted bias_sky130, which feeds one first stage of the single-stage comparator and, in a
second run, 30 copies with mismatch, each with one tail:

| Prediction | Tolerance |
|---|---|
| output current, one tail's current at its drain level, and the generator's avdd current, at each point | 15% |
| gm R of a first stage at ss_hot over that at ff_cold | 5 points |
| sigma over mean of the output current and of one tail's current at tt | 40% |

ngspice runs use one thread each and a fixed seed. They run side by side on
every core, or on as many as `MEARUNG_JOBS` gives.

## CI

CI runs `.ci/run`, which checks the tools, runs `make check` and prints
signoff/pending. CI has 120 minutes a run on a machine that may have only
2 cores, so all of CI is kept within about 200 CPU-minutes.

| Step | Wall time | CPU time |
|---|---|---|
| pytest (1031 tests and 10 listed misses), the offset prediction test of 200 comparators in four runs of 50 and the two comparator sizings the longest | 13 min 54 s | not timed apart |
| signoff run, of which the three faults | 220 s for the faults | not timed apart |
| whole .ci/run on a clean clone | 25 min 33 s | 52 min 18 s user, 1 min 29 s system |

The figures come from one `.ci/run` on a clean clone of main at 57b3b0f on an 8-core
machine. That run failed only on the two rebuilt sizing reports, which named the
specification file by its absolute path, mended in b97f281. The gm/ID interpolation fault
runs the prediction tests once on a clean copy and once on the patched one, so the offset
bench runs twice in CI, and the start-up fault runs the bias_startup deck at three corners
twice (about 45 s of CPU each on the extracted cell). In runs of their own, the sizing of
the two-stage comparator took 191 s of CPU, the single-stage one 93 s, the bias generator's
unit sweep 17 s and its bench of six points and 30 mismatch samples (`studies/bias_points.py`)
14 s. Characterisation and layout were not timed apart in CI. The statics, dynamic, kickback
and rom benches of the converter are not built yet. The topology study found a clock cycle of
31 extracted comparators to cost 4.3 to 5.5 s of CPU, and of 31 schematic comparators with the
wiring estimate 1.6 to 3.1 s, which those benches' CI budget has to allow for.

## Repository

| Folder | Contents |
|---|---|
| specs/ | the specification file |
| mearung/ | the Python package: kits, characterisation, sizing, netlists, layout |
| templates/ | jinja2 templates of SPICE cells, characterisation decks and Magic Tcl |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, tests/cases (inputs written here), tests/fixtures (files from elsewhere), tests/faults (patches) |
| doc/ | design review table, sizing reports |
| build/ | everything generated, ignored by git |
