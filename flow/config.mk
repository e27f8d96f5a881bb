FARIN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM     = asap7
export DESIGN_NAME = farin_logic
export DESIGN_NICKNAME = farin

export VERILOG_FILES = $(sort $(wildcard $(FARIN_ROOT)/rtl/*.sv))
export SDC_FILE      = $(FARIN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair at both
export CORNER    = WC
export CORNERS   = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.40

# the platform sets its list after this file, so it is given whole here;
# these cells put three or more input pins on neighbouring M1 tracks, whose
# vias break the M2 end-of-line keepout on the router's first pass
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
    AND4x1_ASAP7_75t_R AO32x1_ASAP7_75t_R AO221x1_ASAP7_75t_R \
    OA211x2_ASAP7_75t_R OA22x2_ASAP7_75t_R OA33x2_ASAP7_75t_R \
    OAI22x1_ASAP7_75t_R OR4x1_ASAP7_75t_R

# the flow's own reports are not read; the timing script makes the figures
export SKIP_REPORT_METRICS = 1

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP = 1

# the tree moves the port budgets, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FARIN_ROOT)/flow/post_cts.tcl
export FARIN_SDC = $(SDC_FILE)
