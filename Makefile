# Coclite receiver front end

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff eye model sim rate-toggle startup stimulus plots clean layout layout-plot crossings results

# the project's test command: unit tests, then sign-off of every configuration
test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: | build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff.$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# every bench at the three crossings that the locked corners leave out, outside CI
CROSSINGS := ss_cold_fast,ff_cold_slow,ss_hot_high
JOBS ?=
BENCHES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/coclite.toml', 'rb'))['bench']))")

crossings: layout | build
	signoff sim crossings/coclite.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 $(JOBS) \
	  --out build/signoff/crossings | tee build/signoff.crossings.log

# rate toggled 0 to 1 and back, bit errors 20 us after each with 500 Mb/s data around them
rate-toggle: layout | build
	signoff sim crossings/rate_toggle.toml rate_toggle --corner tt,ss_hot --samples 0 --at iavg=25u \
	  --out build/signoff/rate_toggle | tee build/signoff.rate_toggle.log

# whole chain from a supply ramp at ss_cold (1.08 V, -40 C), outside CI
startup: layout | build
	signoff sim signoff/coclite.toml startup --corner ss_cold --samples 0 --at iavg=5u,25u,55u -j 3 \
	  --out build/signoff/startup | tee build/signoff.startup.log

# results tables of the README and the datasheet from the last signoff run
results:
	$(PYTHON) -m coclite.results

# typical eye of the whole chain at 5 uA and rate 0, on the extracted pair
eye: layout
	signoff sim signoff/coclite.toml eye --corner tt --samples 0 --at iavg=5u --at rate=0

# the model of noise and errors at one corner
CORNER ?= tt

model: layout
	signoff sim signoff/coclite.toml model --corner $(CORNER)

# one bench at one corner while designing, e.g. make sim BENCH=ac CORNER=ss_hot VIEW=schematic
BENCH ?= ac
VIEW ?= layout

sim: layout
	signoff sim signoff/coclite.toml $(BENCH) --corner $(CORNER) --samples 0 $(if $(filter schematic,$(VIEW)),--schematic)

stimulus:
	$(PYTHON) -m coclite.prbs 0 > benches/prbs7_photocurrent.spice
	$(PYTHON) -m coclite.prbs 1 > benches/prbs7_photocurrent_rate1.spice

# datasheet curves from the run folders of the last signoff run
SPEC_RUN ?= build/signoff/coclite/spec

SUPPLY_RUN := build/signoff/supply

plots:
	signoff sim signoff/coclite.toml supply --corner tt -j 2 --samples 0 --at iavg=25u --out $(SUPPLY_RUN)
	$(PYTHON) -m coclite.plots --run $(SPEC_RUN) --supply $(SUPPLY_RUN)/spec --out doc

clean:
	rm -rf build

build:
	mkdir -p build

# layout of the TIA pair
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/tia_pair.gds

build/layout/tia_pair.gds: layout/tia_pair.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f build/layout/tia_pair_magic.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/tia_pair.tcl build/layout/tia_pair_magic.gds > build/layout/magic.log 2>&1 < /dev/null; \
	  test -s build/layout/tia_pair_magic.gds || (grep -E 'CONFLICT|ERROR|rror' build/layout/magic.log | head -n 20; exit 1)
	$(PYTHON_EXE) layout/extblock.py build/layout/tia_pair_magic.gds $@

# picture of the layout for the documents
layout-plot: build/layout/tia_pair.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/tia_pair.gds doc/tia_pair_layout.png
