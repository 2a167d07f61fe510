# ============================================================================
# config.mk   OpenROAD flow settings for the sequencer on ihp-sg13g2
# ============================================================================

export DESIGN_NAME     = donestep_seq
export DESIGN_NICKNAME = donestep_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(DESIGN_HOME)/rtl/donestep_seq.sv
export SDC_FILE            = $(DESIGN_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# the power ring wants a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140

# both Liberty corners are repaired, not only the typical one
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
