# ============================================================================
# Makefile   Build, test and demo targets of donestep_adc
# ============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWINGS := $(sort $(wildcard layout/draw_*.py))
RTL      := rtl/donestep_seq.sv
COSIM    := benches/donestep_seq_cosim.sv
VVP      := build/rtl/donestep_seq.vvp

.PHONY: all rtl layout test pytest signoff pending demo crossings records model_corners skew clean

all: rtl layout

# ----------------------------------------------------------------------------
# Sequencer for the co-simulated benches
# ----------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL) $(COSIM)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s donestep_seq_cosim -o $@ $(RTL) $(COSIM)

# ----------------------------------------------------------------------------
# Drawn analog cells, built here and never committed
# ----------------------------------------------------------------------------
layout:
	@set -e; for script in $(DRAWINGS); do \
	    echo "== $$script"; \
	    $(PYTHON) $$script --out build/layout; \
	done

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
test: rtl layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn cells' own configurations run one after another on two cores,
# beside the converter's on six, and their logs are printed when all end.
# Eight converter runs beside the cells made every run slower and took the
# CPU time from 388 to 580 minutes.
MAIN_CONFIG := signoff/donestep_adc.toml
CELL_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: rtl layout
	@mkdir -p build/logs; rm -f build/logs/*.log build/logs/*.status
	@( for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j 2 $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; \
	done ) & cells=$$!; \
	status=0; echo "== signoff run $(MAIN_CONFIG)"; \
	signoff run -j 6 $(MAIN_CONFIG) || status=1; \
	wait $$cells; \
	for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# One conversion bench at the typical corner
# ----------------------------------------------------------------------------
demo: rtl layout
	signoff sim signoff/donestep_adc.toml adc_fast --corner tt --samples 0

# ----------------------------------------------------------------------------
# Shortest block benches at the crossings of the specification's ranges
# ----------------------------------------------------------------------------
CROSS_CORNERS := sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs,ff_hot_high
CROSS_BENCHES := switch_soa x_hold dac_step comp_noise comp_speed amp_loop

crossings: rtl layout
	@mkdir -p build/crossings
	@status=0; signoff sim crossings/crossings.toml $(CROSS_BENCHES) \
	    --corner $(CROSS_CORNERS) -j 4 --out build/crossings/run \
	    > build/crossings/crossings.log 2>&1 || status=$$?; \
	    cat build/crossings/crossings.log; exit $$status

# ----------------------------------------------------------------------------
# Model records at the typical corner: DNL, INL and SNDR against frequency
# ----------------------------------------------------------------------------
records: rtl layout
	@mkdir -p build/records
	@status=0; signoff sim records/records.toml model_records --corner tt \
	    --out build/records/run > build/records/records.log 2>&1 || status=$$?; \
	    cat build/records/records.log; exit $$status

# ----------------------------------------------------------------------------
# Model mismatch at every corner, and the converter with skewed phase lines
# ----------------------------------------------------------------------------
MODEL_CORNERS := tt,ss_hot,ff_cold,ss_cold,ff_hot

model_corners: rtl layout
	@mkdir -p build/model_corners
	@status=0; signoff sim signoff/donestep_adc.toml model --corner $(MODEL_CORNERS) \
	    --samples 8 -j 4 --out build/model_corners/run \
	    > build/model_corners/model_corners.log 2>&1 || status=$$?; \
	    cat build/model_corners/model_corners.log; exit $$status

skew: rtl layout
	@mkdir -p build/skew
	@status=0; signoff sim records/skew.toml adc_skew --corner tt --samples 0 \
	    --at skew_line=0,1,2,3,4,5,6 -j 4 --out build/skew/run \
	    > build/skew/skew.log 2>&1 || status=$$?; \
	    cat build/skew/skew.log; exit $$status

clean:
	rm -rf build
