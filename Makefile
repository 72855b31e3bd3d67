# lightstepdac

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/vvp/dac_stimulus.vvp
LAYOUT := build/layout/dac_array.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Give the core every CPU and the array two more jobs, because the array's runs end in the first
# hour and the core's long ff_cold runs come last in its queue
CORES := $(shell nproc)
ARRAY_JOBS := $(if $(filter 1 2 3,$(CORES)),1,2)
CORE_JOBS := $(CORES)

.PHONY: all vvp layout tone test pytest signoff pending clean convergence budget_mismatch crossings tone_ff_cold startup_ff_cold noise_check

all: layout tone

# Compile the bench modulator and selector for d_cosim
vvp: $(VVP)

$(VVP): benches/logic/dac_stimulus.sv rtl/element_selector.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Draw the DAC array from the kit's generators
layout: $(LAYOUT)

$(LAYOUT): layout/dac_array.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	@echo "make: drawing $@ (Magic log in build/layout/dac_array.log)"
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/dac_array.log 2>&1
	@test -s $@ || { echo "make: Magic wrote no $@"; exit 1; }

# Run the whole core at typical and print its figures
tone: $(VVP)
	signoff sim signoff/lightstepdac.toml tone --corner tt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) $(LAYOUT)
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$(CORE_JOBS); [ "$$name" = dac_array ] && jobs=$(ARRAY_JOBS); \
	    echo "make: signoff run -j $$jobs $$config, log in build/logs/$$name.log"; \
	    signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "make: open rows in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Long-run solver settings against reference runs (300-cycle tone at tt and ss_cold)
convergence: $(VVP)
	@for corner in tt ss_cold; do \
	    signoff sim signoff/lightstepdac.toml bit_probe --corner $$corner --out build/convergence/base_$$corner || exit 1; \
	    $(PYTHON) scripts/convergence.py build/convergence/base_$$corner/spec/bit_probe/$$corner \
	        build/convergence/$$corner --jobs 4 > build/convergence/$$corner.txt; status=$$?; \
	    cat build/convergence/$$corner.txt; [ $$status -eq 0 ] || exit 1; \
	done

# Test mode with unit capacitors at the budgeted 0.25% mismatch, five fixed seeds, schematic array
budget_mismatch: $(VVP)
	signoff sim signoff/lightstepdac.toml test_mode --corner tt --schematic --out build/budget_mismatch/base
	$(PYTHON) scripts/budget_mismatch.py build/budget_mismatch/base/spec/test_mode/tt build/budget_mismatch \
	    > build/budget_mismatch/result.txt; status=$$?; cat build/budget_mismatch/result.txt; exit $$status

# Each block's shortest bench at the crossings of the ranges, outside CI, written to doc/crossings.md
crossings: $(VVP)
	$(PYTHON) scripts/crossings.py

# The tone at ff_cold without CI's time-out, outside CI
tone_ff_cold: $(VVP) $(LAYOUT)
	signoff sim signoff/long/tone.toml tone_long --corner ff_cold --out build/tone_ff_cold

# Start-up at ff_cold without CI's time-out, outside CI
startup_ff_cold: $(LAYOUT)
	signoff sim signoff/long/startup.toml startup_long --corner ff_cold --out build/startup_ff_cold

# Seeded whole-core transient against the sampled-noise estimate, tt at 125 C, outside CI
NOISE_CHECK := signoff sim signoff/long/noise_check.toml
NOISE_CHECK_DIR := build/noise_check

noise_check: $(LAYOUT)
	@mkdir -p $(NOISE_CHECK_DIR)
	$(NOISE_CHECK) noise_check_held --corner tt --at temp=125 --out $(NOISE_CHECK_DIR)/held
	@$(NOISE_CHECK) noise_check --corner tt --at temp=125 --at injection=1 --out $(NOISE_CHECK_DIR)/with \
	    > $(NOISE_CHECK_DIR)/with.log 2>&1 & with=$$!; \
	$(NOISE_CHECK) noise_check --corner tt --at temp=125 --at injection=0 --out $(NOISE_CHECK_DIR)/without \
	    > $(NOISE_CHECK_DIR)/without.log 2>&1 & without=$$!; \
	echo "make: two transients of the noise check, logs in $(NOISE_CHECK_DIR)"; \
	status=0; wait $$with || status=1; wait $$without || status=1; \
	cat $(NOISE_CHECK_DIR)/with.log $(NOISE_CHECK_DIR)/without.log; exit $$status
	$(PYTHON) -m analysis.noise_check compare $(NOISE_CHECK_DIR)/held/spec/noise_check_held/tt_temp_125.0 \
	    $(NOISE_CHECK_DIR)/with/spec/noise_check/tt_injection_1.0_temp_125.0 \
	    $(NOISE_CHECK_DIR)/without/spec/noise_check/tt_injection_0.0_temp_125.0
