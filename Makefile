# Tusvin integrator stage
PYTHON ?= python3
JOBS ?= 4
VIEW ?=
CROSSINGS := ff_low_hot,ss_high_cold,ss_bcs,ff_wcs,ff_low_cold,ff_high_hot,ss_high_hot,tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup settle bound test unit model signoff tables layout layout-png plots rules devices mc crossings clean

all: settle

# Python packages that the layout scripts and the measurements import
setup:
	$(PYTHON) -c "import gdstk, numpy, klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk numpy klayout

# main job: the stage's step response at the typical corner, on the extracted core
# signoff sim exits 1 when a row misses its limit, and the settling rows are still open
settle: layout
	signoff sim signoff/tusvin.toml settle --corner tt --samples 0 || [ $$? -eq 1 ]

# outside CI: the settle bench with ideal regulating amplifiers (gain 30), in a patched copy on the schematic
BOUND := build/bound
bound: setup
	rm -rf $(BOUND) && mkdir -p $(BOUND)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(BOUND)
	patch -d $(BOUND) -p1 < analysis/ideal_amplifiers.patch
	cd $(BOUND) && signoff sim signoff/tusvin.toml settle --schematic --corner tt,ss_hot --samples 0 \
		-j $(JOBS) --out $(CURDIR)/build/signoff/bound || [ $$? -eq 1 ]

# After the layout is drawn, the tests, the model testbench, the layout rules and each sign-off
# configuration run side by side, each into its own log in build/logs, and the logs are printed
# whole in this order when all have ended. One after another they took 145 s before the stage's
# sign-off began (CI run on eb9ac3f, 35 minutes in all).
TEST_PARTS := unit model rules $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
test: layout
	@rm -rf build/logs && mkdir -p build/logs; \
	for part in $(TEST_PARTS); do \
		( $(MAKE) --no-print-directory -o layout $$part > build/logs/$$part.log 2>&1; \
		  echo $$? > build/logs/$$part.status ) & \
	done; \
	wait; \
	status=0; \
	for part in $(TEST_PARTS); do \
		code=$$(cat build/logs/$$part.status 2>/dev/null || echo missing); \
		echo "== $$part (exit $$code)"; \
		cat build/logs/$$part.log; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# stage model testbench in Icarus
# vvp can print a SORRY and still exit 0, so the summary line is required as well.
model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/tusvin_stage_tb.vvp model/tusvin_stage.sv model/tusvin_stage_tb.sv
	vvp -n build/model/tusvin_stage_tb.vvp > build/model/tusvin_stage_tb.log; \
	status=$$?; \
	cat build/model/tusvin_stage_tb.log; \
	[ $$status -eq 0 ] && grep -q '^tusvin_stage_tb: [0-9]* checks passed$$' build/model/tusvin_stage_tb.log

# every configuration whole, then the open items
# signoff gives each planted fault its share of the cores (cores // faults), which with five
# faults on eight cores is one each, so a fault's corners ran one or two at a time and .ci/run
# took 33 minutes. Two cores more than the machine has give each fault two.
SIGNOFF_CORES ?= $(shell echo $$(( $$(nproc) + 2 )))
# one configuration, for make test
signoff-%: layout
	signoff run -j $(SIGNOFF_CORES) signoff/$*.toml

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(SIGNOFF_CORES) $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/tgate_ron.py
	$(PYTHON) sizing/clkgen_delay.py

# drawn core, GDS in build/gds
layout: setup
	$(PYTHON) layout/core.py

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/tusvin_ota.gds doc/layout_tusvin_ota.png
	$(PYTHON) layout/plot.py build/gds/tusvin_cmfb.gds doc/layout_tusvin_cmfb.png

# datasheet plots on the extracted core, each run in its own folder
PLOTS := build/signoff/plots
PLOT_SETTLE = signoff sim signoff/tusvin.toml settle --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out $(PLOTS)/settle
PLOT_LOOP = signoff sim signoff/tusvin.toml loop --corner tt,ss_hot --samples 0 -j $(JOBS) --out $(PLOTS)/loop
PLOT_NOISE = signoff sim signoff/tusvin.toml noise --corner tt --at spectrum=1 --samples 0 -j $(JOBS) --out $(PLOTS)/noise
PLOT_STARTUP = signoff sim signoff/tusvin.toml startup --corner tt --samples 0 -j $(JOBS) --out $(PLOTS)/startup

# signoff sim exits 1 when a row misses its limit (noise always does), so status 1 goes on
# and doc/plots.py stops on any run that gave no figures
plots: layout layout-png
	$(PLOT_SETTLE) || [ $$? -eq 1 ]
	$(PLOT_LOOP) || [ $$? -eq 1 ]
	$(PLOT_NOISE) || [ $$? -eq 1 ]
	$(PLOT_STARTUP) || [ $$? -eq 1 ]
	$(PYTHON) doc/plots.py --settle '$(PLOT_SETTLE)' --loop '$(PLOT_LOOP)' \
		--noise '$(PLOT_NOISE)' --startup '$(PLOT_STARTUP)'

# the project's own LU.b and wide-metal spacing measurement on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/tusvin_ota.gds build/gds/tusvin_cmfb.gds

# device operating points and noise by device, on the schematic at every corner
devices:
	signoff sim signoff/tusvin.toml ota noise --schematic --at devices=1 \
		--corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/signoff/devices

# outside CI: the settle bench over 200 fixed seeds at tt, and each block's shortest
# bench at the crossings of the specification's ranges (signoff/extra/crossings.toml)
# VIEW=--schematic runs the seeds on the schematic, about half the time of the extracted core
# signoff sim exits 1 when a row misses, and the settling rows miss at every seed and crossing
mc: layout
	signoff sim signoff/tusvin.toml settle --corner tt --samples 200 $(VIEW) -j $(JOBS) --out build/signoff/mc \
		|| [ $$? -eq 1 ]

crossings: layout
	signoff sim signoff/extra/crossings.toml tgate clkgen ota loop probe startup settle \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings || [ $$? -eq 1 ]

clean:
	rm -rf build
