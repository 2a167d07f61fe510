# ============================================================================
# Makefile   Build, test and demo targets of donestep_adc
# ============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/donestep_seq.sv
COSIM    := benches/donestep_seq_cosim.sv
VVP      := build/rtl/donestep_seq.vvp

.PHONY: all rtl test pytest signoff pending demo clean

all: rtl

# ----------------------------------------------------------------------------
# Sequencer for the co-simulated benches
# ----------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL) $(COSIM)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s donestep_seq_cosim -o $@ $(RTL) $(COSIM)

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# One conversion bench at the typical corner
# ----------------------------------------------------------------------------
demo: rtl
	signoff sim signoff/donestep_adc.toml adc_fast --corner tt

clean:
	rm -rf build
