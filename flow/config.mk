# tura_digital on the kit's stock flow; TURA_RUN is the run folder, which holds copies of the sources
export PLATFORM    = asap7
export DESIGN_NAME = tura_digital

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(TURA_RUN)/rtl/,tura_pkg.sv tura_prbs_gen.sv tura_prbs_check.sv \
                       tura_ser32to16.sv tura_clock_check.sv tura_zcal.sv tura_phasecal.sv \
                       tura_regs.sv tura_sequencer.sv tura_digital.sv)
export SDC_FILE = $(TURA_RUN)/tura_digital.sdc
export ABC_CLOCK_PERIOD_IN_PS = 640

# Synthesis at the slow Liberty, timing and repair at slow and fast together
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(LIB_DIR)/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(LIB_DIR)/asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5

# SLVT cells only
# RVT alone misses the checker's error count by about 590 ps at the slow corner and LVT alone by
# about 160 ps. Every step reads the Liberty of each flavour at both corners, and three flavours
# took some 25 s a step, so we keep one. The RVT buffer Liberty is read only because the SDC names
# BUFx2_ASAP7_75t_R as the input driver, and its cells stay out of the netlist. The platform sets
# DONT_USE_CELLS after this file, hence the override, which repeats the platform's list.
export ASAP7_USE_VT = SLVT
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* *_ASAP7_75t_R

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export FASTROUTE_TCL = $(TURA_RUN)/fastroute.tcl

# Global routing runs the pin access analysis and stores its access points in the database, so the
# detailed router takes them from there instead of repeating the analysis (about a minute). These
# are the flow's own default arguments plus -no_pin_access.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# The SDC is sourced again once the tree is built, so repair sees the propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TURA_RUN)/post_cts.tcl
export TURA_SDC = $(TURA_RUN)/tura_digital.sdc
