# Mearung: sizing, netlists and layouts of the flash converters

PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

.PHONY: all venv sky130 extract views check test signoff clean

all: sky130

# ENVIRONMENT
$(VENV)/ready: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PY) -c "import tomllib; print('\n'.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))" > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

venv: $(VENV)/ready

# SKY130
CHAR_SKY130 := $(BUILD)/char/sky130/pelgrom.json
RESISTOR_SKY130 := $(BUILD)/char/sky130/resistor.json
SIZING_SKY130 := $(BUILD)/sky130/comparator_sky130.sizing.json
NETLIST_SKY130 := $(BUILD)/sky130/netlist/comparator_sky130.spice
GDS_SKY130 := $(BUILD)/sky130/gds/comparator_sky130.gds
REPORT_SKY130 := $(BUILD)/sky130/sizing-sky130.md
REPORT_SINGLE_SKY130 := $(BUILD)/single/sizing-single-stage-sky130.md
EXTRACTED_SKY130 := $(BUILD)/extracted/comparator_sky130.spice
UNITS_SKY130 := $(BUILD)/char/sky130/bias_units.npz
SINGLE_SKY130 := $(BUILD)/single/single_stage_sky130.sizing.json
BIAS_SKY130 := $(BUILD)/sky130/bias_sky130.sizing.json
BIAS_NETLIST_SKY130 := $(BUILD)/sky130/netlist/bias_sky130.spice
BIAS_GDS_SKY130 := $(BUILD)/sky130/gds/bias_sky130.gds
BIAS_EXTRACTED_SKY130 := $(BUILD)/extracted/bias_sky130.spice

# Modules the sizing imports, the device check's deck and the kit's wiring among them
SIZING_SOURCES := $(addprefix mearung/,__init__.py sizing.py predict.py latch_timing.py devicecheck.py pelgrom.py \
	gmid.py resistor.py spec.py kits.py netlist.py ngspice.py characterise.py bias.py single_stage.py) \
	mearung/kits/sky130.toml templates/spice/char_point.sp.j2

$(CHAR_SKY130): $(VENV)/ready mearung/ngspice.py mearung/characterise.py mearung/layout/bins.py mearung/gmid.py mearung/pelgrom.py mearung/kits/sky130.toml $(wildcard templates/spice/char_*.j2)
	$(PY) -m mearung.characterise sky130

$(RESISTOR_SKY130): $(VENV)/ready mearung/ngspice.py mearung/resistor.py mearung/kits/sky130.toml templates/spice/char_resistor.sp.j2
	$(PY) -m mearung.resistor sky130

$(SIZING_SKY130): $(CHAR_SKY130) $(RESISTOR_SKY130) $(UNITS_SKY130) specs/flash5.toml $(SIZING_SOURCES)
	$(PY) -m mearung.sizing sky130

$(NETLIST_SKY130): $(SIZING_SKY130) templates/spice/comparator.sp.j2 mearung/netlist.py
	$(PY) -m mearung.netlist $(SIZING_SKY130)

$(GDS_SKY130): $(NETLIST_SKY130) mearung/kits/sky130.toml $(wildcard mearung/layout/*.py templates/magic/*)
	$(PY) -m mearung.layout $(SIZING_SKY130)

$(REPORT_SKY130): $(SIZING_SKY130) mearung/report.py
	$(PY) -m mearung.report $(SIZING_SKY130) $@

# The benches of the prediction tests simulate the netlist that signoff extracts
$(EXTRACTED_SKY130): $(GDS_SKY130) $(NETLIST_SKY130)
	signoff extract signoff/flash5_sky130.toml comparator_sky130

# BIAS GENERATOR
# Sized for the single-stage comparator, whose load unit and tail it serves
$(UNITS_SKY130): $(VENV)/ready mearung/bias.py mearung/ngspice.py mearung/kits/sky130.toml templates/spice/char_bias_units.sp.j2
	$(PY) -m mearung.bias characterise sky130

$(SINGLE_SKY130): $(CHAR_SKY130) $(RESISTOR_SKY130) $(UNITS_SKY130) specs/flash5.toml $(SIZING_SOURCES)
	$(PY) -m mearung.single_stage sky130 --out $(BUILD)/single

$(BIAS_SKY130) $(BIAS_NETLIST_SKY130) &: $(SINGLE_SKY130) $(UNITS_SKY130) mearung/bias.py templates/spice/bias.sp.j2
	$(PY) -m mearung.bias size $(SINGLE_SKY130) --out $(BUILD)/sky130

# The single-stage comparator's report carries the bias generator sized for it
$(REPORT_SINGLE_SKY130): $(SINGLE_SKY130) $(BIAS_SKY130) mearung/report.py
	$(PY) -m mearung.report $(SINGLE_SKY130) $@ --bias $(BIAS_SKY130)

$(BIAS_GDS_SKY130): $(BIAS_SKY130) mearung/kits/sky130.toml $(wildcard mearung/layout/*.py templates/magic/*)
	$(PY) -m mearung.layout $(BIAS_SKY130)

$(BIAS_EXTRACTED_SKY130): $(BIAS_GDS_SKY130) $(BIAS_NETLIST_SKY130)
	signoff extract signoff/flash5_sky130.toml bias_sky130

BIAS_STARTUP_SKY130 := $(BUILD)/benches/sky130/bias_startup.sp

$(BIAS_STARTUP_SKY130): $(BIAS_SKY130) templates/spice/bench_bias_startup.sp.j2 mearung/benches/bias_startup.py \
		mearung/kits/sky130.toml
	$(PY) -m mearung.benches.bias_startup $(BIAS_SKY130) $@

.PHONY: bias
bias: $(BIAS_NETLIST_SKY130) $(BIAS_GDS_SKY130) $(BIAS_STARTUP_SKY130) \
	$(REPORT_SINGLE_SKY130)

sky130: $(NETLIST_SKY130) $(GDS_SKY130) $(REPORT_SKY130) $(BIAS_NETLIST_SKY130) $(BIAS_GDS_SKY130) $(BIAS_STARTUP_SKY130) \
	$(REPORT_SINGLE_SKY130)

extract: $(EXTRACTED_SKY130) $(BIAS_EXTRACTED_SKY130)

# Committed views are copied from the build after a change; signoff compares them
views: sky130
	cp $(REPORT_SKY130) doc/sizing-sky130.md
	cp $(REPORT_SINGLE_SKY130) doc/sizing-single-stage-sky130.md

# CHECKS
test: all extract
	$(PY) -m pytest -q

signoff: all
	signoff run signoff/flash5_sky130.toml

check: test signoff

clean:
	rm -rf $(BUILD)
