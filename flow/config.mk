# Planq logic through the stock OpenROAD flow on sky130hd
# run by `make flow`, which passes PLANQ_ROOT, the project's root, and works in build/flow
export DESIGN_NAME     = planq_logic
export DESIGN_NICKNAME = planq_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PLANQ_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PLANQ_ROOT)/flow/planq_logic.sdc
export SYNTH_HDL_FRONTEND = slang
# The kit's full adders map the MASH's accumulators to ripple chains: keep the flow's
# Kogge-Stone carry and leave out yosys's generic ABC pass
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -noabc

# Both Liberty corners in one run: slow at 100 C and 1.60 V, fast at -40 C and 1.95 V,
# the kit's nearest to 1.71 and 1.89 V over -40 to 125 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A small block: a loose core and one fixed seed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export OR_SEED          = 1

# The detailed router reuses the global router's pin access, which it would otherwise compute again
# for about three minutes; the final DEF came out the same with and without it
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
