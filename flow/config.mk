# tura_digital on the kit's stock flow; TURA_RUN is the run folder, which holds copies of the sources
export PLATFORM    = asap7
export DESIGN_NAME = tura_digital

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(TURA_RUN)/rtl/,tura_pkg.sv tura_prbs_gen.sv tura_prbs_check.sv \
                       tura_ser32to16.sv tura_clock_check.sv tura_zcal.sv tura_regs.sv \
                       tura_sequencer.sv tura_digital.sv)
export SDC_FILE = $(TURA_RUN)/tura_digital.sdc
export ABC_CLOCK_PERIOD_IN_PS = 640

# Synthesis at the slow Liberty, timing and repair at slow and fast together
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5

# With RVT alone the checker's error count misses the word clock by about 590 ps at the slow
# corner; LVT and SLVT cells close it
export ASAP7_USE_VT = RVT LVT SLVT

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# The SDC is sourced again once the tree is built, so repair sees the propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TURA_RUN)/post_cts.tcl
export TURA_SDC = $(TURA_RUN)/tura_digital.sdc
