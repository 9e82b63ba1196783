# gusset build and sign-off

VENV := .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(CURDIR)/$(VENV)/bin/python,python3)
KLAYOUT ?= klayout

# Put the venv first on PATH where there is one, because signoff runs the bench post scripts
# as python3 and they need its numpy.
ifneq ($(wildcard $(VENV)/bin/python),)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CONFIGS := signoff/primitives.toml signoff/correlator.toml

.PHONY: all layouts netlists annotated signoff schematic-benches test pytest ring-check rate review-runs sizing crossings decks monopulse update-netlists clean

all: layouts netlists signoff

layouts:
	$(KLAYOUT) -zz -r scripts/build_layouts.py

netlists:
	$(PYTHON) scripts/write_netlists.py

# Magic extracts no wire resistance on the HBT nets, so these cells are signed off on Magic's
# netlist with the wiring resistance of gusset.wiring added (build/annotated)
HBT_CELLS := hbt_quad hbt_quad_x4 hbt_pair hbt_pair_x2 hbt_pair_x8

# Magic's resistance on the supplies and on the DC bias nets of the correlator is left out of its
# netlist: it holds hundreds of nodes on the mirror gates and rings, costs more than twice the
# simulation time, and carries no signal (make full-r keeps it)
IDEAL_NETS := VDD VSS PGATE NGATE CMG VB2 VB2D BIAST BIASR BIASD BIASF FOLLOWC IBIAS RAIL INTC CMTA CMTB
annotated: layouts netlists
	signoff extract signoff/magic_extract.toml $(HBT_CELLS) multiplier_core correlator
	$(PYTHON) scripts/annotate.py $(HBT_CELLS) multiplier_core
	$(PYTHON) scripts/annotate.py correlator --ideal $(IDEAL_NETS)

# every configuration runs whole; FAIL and ERROR end make with an error
signoff: layouts netlists annotated
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "== signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

pytest:
	$(PYTHON) -m pytest -q -rx

# guard-ring continuity of every drawn cell; any gap fails
ring-check: layouts
	$(PYTHON) scripts/ring_check.py build/gds/*.gds

# the gain and pulse benches at tt on the schematic, which the sizing tests hold the relations against
schematic-benches: netlists
	signoff sim signoff/correlator.toml gain pulse --corner tt --schematic --samples 0 -j 2 \
		--out build/signoff/correlator_schematic

# pytest last, because the sizing tests read the figures of the signoff runs; each stage prints its time
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory ring-check || exit 1; \
		echo "== ring-check: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory signoff
	@start=$$(date +%s); $(MAKE) --no-print-directory schematic-benches || exit 1; \
		echo "== schematic-benches: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory pytest || exit 1; \
		echo "== pytest: $$(( $$(date +%s) - start )) s"

rate: layouts netlists
	signoff extract signoff/correlator.toml multiplier_core
	$(PYTHON) scripts/simulation_rate.py multiplier_core
	$(PYTHON) scripts/simulation_rate.py correlator

review-runs:
	$(PYTHON) designs/correlator/study/review_runs.py

sizing:
	$(PYTHON) designs/correlator/sizing.py

# generated inputs: the reading benches and the monopulse files, both committed
decks:
	$(PYTHON) designs/correlator/benches/decks.py

monopulse:
	$(PYTHON) designs/correlator/monopulse.py

# outside CI: every bench at the crossings of signoff/crossings.toml, one folder each
CROSSINGS := slow_cold fast_hot_low lowest_gain passives_slow_mos_fast passives_fast_mos_slow
CROSSING_BENCHES := gain iso two_tone pulse mismatch hold carry current stress psrr

# Every corner runs even after one fails, so that a failure at one crossing hides none of
# the others. tee hides the exit code of signoff from sh, so it is kept in a file.
crossings: netlists
	@mkdir -p build/crossings
	@failed=""; \
	for corner in $(CROSSINGS); do \
		command="signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner --schematic --samples 0 -j 1 --out build/signoff/crossings.$$corner"; \
		echo "== $$command"; \
		start=$$(date +%s); \
		{ $$command; echo $$? > build/crossings/$$corner.rc; } | tee build/crossings/$$corner.txt; \
		[ "$$(cat build/crossings/$$corner.rc)" = 0 ] || failed="$$failed $$corner"; \
		echo "== $$corner: $$(( $$(date +%s) - start )) s"; \
	done; \
	if [ -n "$$failed" ]; then echo "== crossings failed:$$failed"; exit 1; fi

# outside CI: the pulse bench with the pin load 10 fF lighter and heavier, over 30 mismatch samples
.PHONY: load-study
load-study: netlists
	signoff sim signoff/load_study.toml pulse_load --corner tt --schematic --samples 30 --out build/signoff/load_study

# outside CI: every transient figure at a 0.5 ps and a 1 ps maximum step, into build/step_check
.PHONY: step-check
step-check:
	$(PYTHON) scripts/step_check.py -j 2

# outside CI: the psrr ripple current of each device group under mismatch, into build/psrr_attribution
.PHONY: psrr-attribution
psrr-attribution:
	$(PYTHON) designs/correlator/study/psrr_attribution.py -j 2

# outside CI: gain, current, hold and psrr at tt with Magic's supply resistance kept
.PHONY: full-r
full-r: annotated
	$(PYTHON) scripts/annotate.py correlator --out build/annotated/full_r
	signoff sim signoff/full_r.toml gain current hold psrr --corner tt --samples 0 -j 2 --out build/signoff/full_r

update-netlists: netlists
	cp build/netlists/*.spice netlists/

clean:
	rm -rf build
