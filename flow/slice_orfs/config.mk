# rtl/slice8.v through Yosys + OpenROAD-flow-scripts (platform sky130hd) onto sky130_fd_sc_hd plus goslice_sc_lv.
# Driven by goslice/slice/orfs.py (python -m goslice slice-orfs), which sets GOSLICE_WORK (build/slice_orfs) holding:
#   slice8_scan.v   rtl/slice8.v with its 26 registers mapped onto our scan flops by Yosys (scan_map.v: the
#                   pattern mux(SE: SI, D) -> posedge flop becomes goslice_sc_lv__sdff_1; the sum flops s_q then
#                   become goslice_sc_lv__sdff_eq_1), the rest left as generic logic for ORFS's synthesis (kit cells)
#   goslice_sc_lv.{lef,gds}, cells.mk (our cells DONT_USE: only the instantiated flops), platform/sky130hd (kit GDS)
export DESIGN_NAME     = slice8
export DESIGN_NICKNAME = slice8
export PLATFORM        = sky130hd
HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOTDIR := $(abspath $(HERE)../..)
export PLATFORM_DIR    = $(GOSLICE_WORK)/platform/sky130hd
export VERILOG_FILES   = $(GOSLICE_WORK)/slice8_scan.v
export SDC_FILE        = $(HERE)constraint.sdc
export ADDITIONAL_LEFS = $(GOSLICE_WORK)/goslice_sc_lv.lef
export ADDITIONAL_LIBS = $(ROOTDIR)/views/goslice_sc_lv__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(GOSLICE_WORK)/goslice_sc_lv.gds
include $(GOSLICE_WORK)/cells.mk
# the project's tap pitch (tech/sky130A_rules.toml tap.pitch), shared with the test block
export TAPCELL_TCL     = $(ROOTDIR)/flow/block/tapcell.tcl
# as the kit baseline (../shared/baseline/kit-slice.md): ORFS defaults, core utilization 40 %
export CORE_UTILIZATION = 40
export PLACE_DENSITY   = 0.60
# a count, not a time, bounds the detailed router: ORFS's default (scripts/variables.yaml, kept by sky130hd), stated
# (this slice reaches 0 violations in its 4th iteration, 5_2_route.log)
export DETAILED_ROUTE_END_ITERATION = 64
export ADDER_MAP_FILE :=
# no port buffers: the ports are driven and loaded by the bench directly, as on the custom slice
export DONT_BUFFER_PORTS = 1
# keep the instantiated SO buffer (slice8_scan.v: SO and CO are one net in the RTL; the floorplan's remove_buffers
# and timing-driven global placement would remove it and merge the two ports again)
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
