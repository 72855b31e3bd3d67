# lightstepdac

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/vvp/dac_stimulus.vvp
LAYOUT := build/layout/dac_array.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all vvp layout tone test pytest signoff pending clean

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
	@for config in $(CONFIGS); do \
	    echo "make: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "make: open rows in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
