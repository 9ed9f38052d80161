# Tusvin integrator stage
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all settle test unit signoff tables layout layout-png clean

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

# drawn core, GDS in build/gds
layout:
	$(PYTHON) layout/core.py

layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/tusvin_ota.gds doc/layout_tusvin_ota.png
	$${PYTHON_EXE:-python3} layout/plot.py build/gds/tusvin_cmfb.gds doc/layout_tusvin_cmfb.png

clean:
	rm -rf build
