# ----------------------------------------------------------------------------
# config.mk   ORFS settings of kusari_logic on sky130hd
# ----------------------------------------------------------------------------

# ---- design ----------------------------------------------------------------

LOGIC_MODULES = tdc_decode phase_unwrap loop_filter div_count lock_det monitor regs seq \
                band_search kdco_cal kusari_logic

export DESIGN_NAME        = kusari_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(foreach m,$(LOGIC_MODULES),$(PROJECT_ROOT)/rtl/$(m).sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/kusari_logic.sdc
export LOGIC_SDC          = $(SDC_FILE)

# ---- libraries -------------------------------------------------------------

HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow library. The platform sets LIB_FILES to typical after this
# file is read, so only an override holds.
override export LIB_FILES = $(SLOW_LIB_FILES)

# ---- synthesis -------------------------------------------------------------

# The platform's adder map builds ripple chains of fa_1 that miss setup at the slow corner.
export ADDER_MAP_FILE :=

# The flow would take the SDC's 10.0 as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 9000

# ABC's delay model reads the three-input majority and parity cells about 25% faster than STA
# does at ss and builds slow ripple carries from them.
export DONT_USE_CELLS += $(foreach c,maj3 xor3 xnor3,$(foreach d,1 2 4,sky130_fd_sc_hd__$(c)_$(d)))

# ---- floorplan and placement -----------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.48

# ---- timing repair ---------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export SKIP_LAST_GASP     = 1

# Repair after the tree runs in the hook, with the SDC read again and clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# ---- routing ---------------------------------------------------------------

export OR_SEED   = 1
# Half of met1 held back from the global route (flow/fastroute.tcl gives the runs).
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
