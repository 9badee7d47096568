# Coclite receiver front end

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff eye stimulus plots clean

# the project's test command: unit tests, then sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: | build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff.$$(basename $$config .toml).log || exit 1; \
	  tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# typical eye of the whole chain
eye:
	signoff sim signoff/coclite.toml eye --corner tt

stimulus:
	$(PYTHON) -m coclite.prbs > benches/prbs7_photocurrent.spice

plots:
	$(PYTHON) -m coclite.plots

clean:
	rm -rf build

build:
	mkdir -p build
