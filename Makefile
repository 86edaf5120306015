# verapulse: tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff pending typical clean layout crossings linearity

all: test

# main job: whole modulator at the typical corner, 1 uA
typical: layout
	$(SIGNOFF) sim signoff/verapulse.toml density --corner tt --at iin=1e-6 --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each is its verdict
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# DAC core GDS under build/gds and its picture in doc/
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dac_core.py

# each block's shortest testbench at the crossings of the specification's
# ranges, outside CI. Every testbench runs at every crossing in a signoff sim
# of its own, because signoff leaves a row out of values.csv when any of its
# runs fails. The density runs are queued first because they are the long ones.
CROSSING_BENCHES := powerup bias_loop dump_loop dac noise stability polarity dac_charge dac_charge_held reset leakage model density overload powerdown wake alc alc_noise
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high tt_rc_bcs tt_rc_wcs slow_rc_bcs fast_rc_wcs
CROSSING_JOBS ?= 3

crossings: layout
	@rm -rf build/crossings
	@for bench in density $(filter-out density,$(CROSSING_BENCHES)); do \
	  for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; \
	done | xargs -P $(CROSSING_JOBS) -L 1 sh -c '\
	  case $$0 in density) extra=" --at iin=1e-6";; *) extra="";; esac; \
	  mkdir -p build/crossings/$$0; \
	  log=build/crossings/$$0/$$1.log; \
	  command="$(SIGNOFF) sim crossings/verapulse.toml $$0 --corner $$1$$extra --samples 0 -j 1 --out build/crossings/$$0/$$1"; \
	  echo "$$ $$command" > $$log; \
	  $$command >> $$log 2>&1; \
	  echo "exit status $$?" >> $$log; \
	  grep "^row " $$log | sed "s/^/$$0 $$1: /"; \
	  true'
	$(PYTHON) crossings/table.py build/crossings $(CROSSING_BENCHES)

# model linearity at tt, slow and fast and its record in doc/, outside CI
LINEARITY_CORNERS := tt slow fast

linearity: layout
	@rm -rf build/linearity
	@for corner in $(LINEARITY_CORNERS); do \
	  $(SIGNOFF) sim model/linearity.toml linearity --corner $$corner --samples 0 -j 1 --out build/linearity/$$corner || exit 1; \
	done
	$(PYTHON) -m model.linearity_record

clean:
	rm -rf build
