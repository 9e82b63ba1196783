# gusset build and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CONFIGS := signoff/primitives.toml signoff/correlator.toml

.PHONY: all layouts netlists signoff test pytest ring-check rate review-runs sizing crossings decks monopulse update-netlists clean

all: layouts netlists signoff

layouts:
	$(KLAYOUT) -zz -r scripts/build_layouts.py

netlists:
	$(PYTHON) scripts/write_netlists.py

# every configuration runs whole; FAIL and ERROR end make with an error
signoff: layouts netlists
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

test: pytest ring-check signoff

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
CROSSINGS := slow_cold lowest_gain
CROSSING_BENCHES := gain iso two_tone pulse hold carry current stress psrr

crossings: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		echo "== signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner --schematic"; \
		signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner --schematic --samples 0 \
			--out build/signoff/crossings.$$corner | tee build/crossings/$$corner.txt || exit 1; \
	done

update-netlists: netlists
	cp build/netlists/*.spice netlists/

clean:
	rm -rf build
