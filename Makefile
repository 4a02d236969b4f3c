PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists check-netlists venv test model nominal tables size plots layout extract lef rescheck signoff sim crossings mismatch two-temperature clean

all: netlists

# the regular netlists are typed out by their scripts
netlists:
	python3 spice/knit_npn.py
	python3 spice/knit_res.py
	python3 spice/knit_trim.py
	python3 spice/knit_slope.py

check-netlists: netlists
	git diff --exit-code -- spice/

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the verilog-a model of the macro
model: build/model/knitbandgap.osdi

build/model/knitbandgap.osdi: model/knitbandgap.va
	mkdir -p build/model
	openvaf model/knitbandgap.va -o $@

# the nominal parameters that the trim tool reads: the model bench at tt, then its parameters
nominal: venv model extract
	signoff sim signoff/knitbandgap.toml model --corner tt --samples 0 --out build/nominal
	$(PYTHON) -m knitbandgap.model --publish build/nominal/spec/model/tt/model.toml knitbandgap/nominal.toml

# gm/ID, gm/gds and fT of sg13_lv nmos and pmos at every corner, under build/tables
tables: venv
	$(PYTHON) -m knitbandgap.tables

# branch currents, gm1 and widths from the tables, with the gain, phase-margin and headroom demands
size: tables
	$(PYTHON) -m knitbandgap.size

# the drawn leaves under build/gds, each from its own script
DRAWN := knit_npn knit_res knit_pair knit_mirror knit_amp knit_trim knit_startup knit_bias knit_slope
# the leaves that hold rppd units
RESISTORS := knit_res knit_amp knit_trim knit_bias knit_slope

layout: $(DRAWN:%=build/gds/%.gds) build/gds/knitbandgap.gds

build/gds/%.gds: layout/%.py layout/layers.py layout/drawing.py .venv/bin/python
	$(PYTHON) $<

# the macro places every leaf as drawn
build/gds/knitbandgap.gds: $(DRAWN:%=build/gds/%.gds)

# the npn array and the whole macro are simulated from their own extractions, with self-heating
# off; an empty netlist variable lets signoff extract run before that netlist exists
extract: build/knit_npn/knit_npn.spice build/knitbandgap/knitbandgap.spice layout

build/knit_npn/knit_npn.spice: build/gds/knit_npn.gds layout/npn_selft.py spice/knit_npn.spice
	signoff extract signoff/knit_npn.toml knit_npn -D npn_netlist=
	$(PYTHON) layout/npn_selft.py --cell knit_npn

build/knitbandgap/knitbandgap.spice: build/gds/knitbandgap.gds layout/npn_selft.py $(wildcard spice/*.spice)
	signoff extract signoff/knitbandgap_macro.toml knitbandgap -D macro_netlist=
	$(PYTHON) layout/npn_selft.py --cell knitbandgap

# the macro's LEF abstract, from the assembled layout
lef: build/lef/knitbandgap.lef

build/lef/knitbandgap.lef: build/gds/knitbandgap.gds layout/knitbandgap_lef.py layout/layers.py spice/knitbandgap.spice .venv/bin/python
	$(PYTHON) layout/knitbandgap_lef.py build/gds/knitbandgap.gds $@

# drawn resistor sizes against the schematic; fails on any mismatched or unpaired unit
rescheck: layout
	@for cell in $(RESISTORS); do \
	  echo "rescheck $$cell"; \
	  $(PYTHON) -m knitbandgap.rescheck build/gds/$$cell.gds spice/$$cell.spice || exit 1; \
	done
	@echo "rescheck knitbandgap"
	$(PYTHON) -m knitbandgap.rescheck build/gds/knitbandgap.gds spice/knitbandgap.spice --include $(filter-out spice/knitbandgap.spice,$(wildcard spice/*.spice))

signoff: venv netlists extract lef model
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner while designing, e.g. make sim BENCH=trim CORNER=slow_cold
BENCH ?= untrimmed
CORNER ?= tt
sim: venv model extract
	signoff sim signoff/knitbandgap.toml $(BENCH) --corner $(CORNER) --samples 0

# the datasheet's curves from fresh runs of the extracted core, doc/plot_*.png
plots: venv model extract
	$(PYTHON) -m knitbandgap.plots

# recorded runs outside CI: the crossings of the ranges, and mismatch on seeds outside the CI's set
crossings: venv model extract
	-signoff sim benches/crossings.toml untrimmed trim startup pd pd_cases --corner fast_hot --at vdd=1.08 --samples 0 --out build/crossings/fast_hot_low
	-signoff sim benches/crossings.toml untrimmed trim startup pd pd_cases --corner slow_cold --at vdd=1.32 --samples 0 --out build/crossings/slow_cold_high
	-signoff sim benches/crossings.toml untrimmed trim startup loop psrr pd pd_cases --corner ss_passives_bcs,ff_passives_wcs --at vdd=1.08,1.32 --samples 0 --out build/crossings/passives

mismatch: venv extract model
	signoff sim signoff/knitbandgap.toml untrimmed --corner tt --samples 100 --seed 7 --out build/mismatch/untrimmed
	signoff sim signoff/knitbandgap.toml envelope --corner tt --samples 30 --seed 7 --out build/mismatch/envelope
	signoff sim signoff/knitbandgap.toml trimmed --corner tt --samples 100 --seed 7 --out build/mismatch/trimmed

# the two-temperature parts of the sign-off, also simulated at the room reading's code alone,
# for their envelope and box temperature coefficient before the second trim
two-temperature: venv model extract
	KNIT_BEFORE=1 signoff sim signoff/knitbandgap.toml two_temperature --corner tt --samples 10 --out build/two_temperature/tt
	KNIT_BEFORE=1 signoff sim signoff/knitbandgap.toml two_temperature --corner slow_cold,fast_hot --samples 0 --out build/two_temperature/corners
	KNIT_BEFORE=1 signoff sim signoff/knitbandgap.toml two_temperature --corner slow_cold,fast_hot --samples 3 --out build/two_temperature/corner_parts

clean:
	rm -rf build
