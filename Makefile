# gusset build and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CONFIGS := signoff/primitives.toml signoff/correlator.toml

.PHONY: all layouts netlists signoff test pytest rate review-runs update-netlists clean

all: layouts netlists signoff

layouts:
	$(KLAYOUT) -zz -r scripts/build_layouts.py

netlists:
	$(PYTHON) scripts/write_netlists.py

# every configuration runs whole; FAIL and ERROR end make with an error
signoff: layouts netlists
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q

test: pytest signoff

rate: layouts
	signoff extract signoff/correlator.toml multiplier_core
	$(PYTHON) scripts/simulation_rate.py

review-runs:
	$(PYTHON) designs/correlator/study/review_runs.py

update-netlists: netlists
	cp build/netlists/*.spice netlists/

clean:
	rm -rf build
