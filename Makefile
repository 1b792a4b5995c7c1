# gatherclock build and benches

SHELL := /bin/bash
CONFIG := signoff/gatherclock.toml
CORNER ?= tt
BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
SIM = signoff sim $(CONFIG)
EXTRA = signoff sim benches/characterisation.toml

.PHONY: all deps tools cosim test logic flow char loop loop-full model gains loop-behavioural crossings check \
        dco_tune buffer divider bias bbpd ring_noise dac_mismatch signoff pending clean

all: tools cosim

# Packages from Debian and the machine's own tools
deps:
	bash scripts/install_deps.sh

# C++ measurement and noise tools
tools: deps
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j 4

# Logic compiled for ngspice co-simulation
cosim: deps
	bash scripts/build_cosim.sh

# Unit tests of the measurement and noise code
test: tools
	bash scripts/unit_tests.sh

# Self-checking bench of the loop logic
logic: deps
	bash rtl/tb/run_logic_bench.sh
	bash rtl/tb/run_reset.sh --selftest

# The logic through the kit's OpenROAD flow
flow:
	$(SIM) flow --corner tt

# Device tables for sizing
char:
	python3 char/characterise.py

# Benches at one corner (CORNER=tt|ss|ff)
loop: tools cosim
	$(SIM) loop --corner $(CORNER)

loop-full: tools cosim
	$(EXTRA) loop_full --corner $(CORNER) --out build/signoff/loop_full_$(CORNER)

model: tools cosim
	$(SIM) model --corner $(CORNER)

# Tracking gain table from the model bench at every corner, written into the README
gains: tools cosim
	for corner in tt ss ff; do \
	  $(SIM) model --corner $$corner --out $(BUILD)/signoff/gains_$$corner || exit 1; \
	done
	python3 scripts/gain_table.py --run "make gains on commit $$(git rev-parse --short HEAD)" --jobs 2 --readme README.md \
	  --params $(foreach corner,tt ss ff,$(corner)=$(BUILD)/signoff/gains_$(corner)/spec/model/$(corner)/model_$(corner).params)

loop-behavioural: tools cosim
	$(EXTRA) loop_behavioural --corner $(CORNER)

dco_tune: tools
	$(SIM) dco_tune --corner $(CORNER)

buffer: tools
	$(SIM) buffer --corner $(CORNER)

divider: tools
	$(SIM) divider --corner $(CORNER)

bias: deps
	$(SIM) bias_startup --corner $(CORNER)

bbpd: deps
	$(SIM) bbpd_sense --corner $(CORNER)
	$(EXTRA) bbpd_meta --corner $(CORNER) --out build/signoff/bbpd_meta

ring_noise: tools
	$(EXTRA) ring_noise --corner tt
	$(EXTRA) ring_noise_check --corner tt --out build/signoff/ring_noise_check

# Fine DAC steps at the major carries over 12 mismatch samples
dac_mismatch: tools
	$(EXTRA) dac_mismatch --corner tt --samples 12 -j 2 --out build/signoff/dac_mismatch

# Each block bench once at the crossings (ss cold, ff hot at 1.71 V); failures are recorded, not fatal
CROSSING_BENCHES := bias_startup dco_tune divider bbpd_sense buffer dump_headroom
crossings: tools
	for corner in ss_cold ff_hot; do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out $(BUILD)/signoff/crossings_$${corner}_$$bench \
	      > $(BUILD)/crossings_$${corner}_$$bench.log 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	    echo "== $$bench at $$corner"; grep -E "^$$bench $$corner:" $(BUILD)/crossings_$${corner}_$$bench.log || true; \
	  done; \
	done

# Whole sign-off of every configuration
signoff: tools cosim
	bash scripts/signoff_all.sh

pending:
	@cat signoff/pending

# What CI runs
check: test logic signoff

clean:
	rm -rf $(BUILD)
