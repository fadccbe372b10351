# goslice test block on ORFS (platform sky130hd) with goslice_sc_lv as an additional library.
# Driven by goslice/block.py (python -m goslice block), which sets BLOCK_WORK (build/block) holding:
#   goslice_sc_lv.{lef,gds} (one generator run), platform/sky130hd (copy with the kit GDS, see TOOLS.md 6)
export DESIGN_NAME     = goslice_block
export DESIGN_NICKNAME = goslice_block
export PLATFORM        = sky130hd
HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOTDIR := $(abspath $(HERE)../..)
export PLATFORM_DIR    = $(BLOCK_WORK)/platform/sky130hd
export VERILOG_FILES   = $(HERE)block.v
export SDC_FILE        = $(HERE)constraint.sdc
export ADDITIONAL_LEFS = $(BLOCK_WORK)/goslice_sc_lv.lef
export ADDITIONAL_LIBS = $(ROOTDIR)/views/goslice_sc_lv__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(BLOCK_WORK)/goslice_sc_lv.gds
# our cells only where instantiated (the platform appends its own list with +=)
export DONT_USE_CELLS += goslice_sc_lv__inv_1 goslice_sc_lv__inv_2 goslice_sc_lv__inv_4 goslice_sc_lv__buf_2 \
  goslice_sc_lv__nand2_1 goslice_sc_lv__nor2_1 goslice_sc_lv__aoi21_1 goslice_sc_lv__oai21_1 \
  goslice_sc_lv__xor2_1 goslice_sc_lv__xnor2_1 goslice_sc_lv__conb_1 goslice_sc_lv__fill_1 goslice_sc_lv__fill_2
# our flops are in the Liberty too (same function and pin names as the kit's dfxtp_1): the block keeps the kit's
export DONT_USE_CELLS += goslice_sc_lv__dff_1 goslice_sc_lv__sdff_1 goslice_sc_lv__edff_1 goslice_sc_lv__sedff_1 \
  goslice_sc_lv__sedff_2 goslice_sc_lv__sdff_eq_1 goslice_sc_lv__edff_eq_1 goslice_sc_lv__sedff_eq_1
# fill: ours for the 1- and 2-site gaps, kit fill_4/fill_8 for wider ones
export FILL_CELLS      = goslice_sc_lv__fill_1 goslice_sc_lv__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
export TAPCELL_TCL     = $(HERE)tapcell.tcl
export CORE_UTILIZATION = 35
export PLACE_DENSITY   = 0.60
export ADDER_MAP_FILE :=
# keep the instantiated buf_2 (timing-driven global placement runs remove_buffers)
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 0
