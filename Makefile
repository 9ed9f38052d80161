# Tusvin integrator stage
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all settle test unit signoff tables rules clean

all: settle

# main job: the stage's step response at the typical corner
settle:
	signoff sim signoff/tusvin.toml settle --corner tt --samples 0

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration whole, then the open items
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/tgate_ron.py
	$(PYTHON) sizing/clkgen_delay.py

# the project's own LU.b and wide-metal spacing measurement on the drawn core
rules:
	$(PYTHON) layout/rules.py build/gds/tusvin_ota.gds build/gds/tusvin_cmfb.gds

clean:
	rm -rf build
