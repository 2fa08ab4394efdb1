# REAXT shuttle core on the ORFS ihp-sg13g2 platform
export DESIGN_NAME = reaxt_shuttle_core
export DESIGN_NICKNAME = reaxt_shuttle_core
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(REAXT_ROOT)/block/rtl/*.v))
export SDC_FILE = $(REAXT_ROOT)/block/constraint.sdc

# REAXT views: committed LEF and Liberty, GDS as now drawn
export ADDITIONAL_LEFS = $(sort $(wildcard $(REAXT_ROOT)/lef/*.lef))
export ADDITIONAL_TYP_LIBS = $(sort $(wildcard $(REAXT_ROOT)/lib/tt/*.lib))
export ADDITIONAL_GDS = $(sort $(wildcard $(REAXT_ROOT)/build/gds/*.gds))
export DONT_USE_CELLS += reaxt_*

# flattened names keep the slot or ring as a prefix
export SYNTH_HIER_SEPARATOR = _

# floorplan, domains, taps and grids
export REAXT_ROOT
export REAXT_BUILD
include $(REAXT_BUILD)/floorplan.mk
export REAXT_FLOORPLAN = $(REAXT_BUILD)/floorplan.tcl
export PRE_FLOORPLAN_TCL = $(REAXT_ROOT)/block/prepare.tcl
export POST_FLOORPLAN_TCL = $(REAXT_ROOT)/block/domains.tcl
export TAPCELL_TCL = $(REAXT_ROOT)/block/tapcell.tcl
export PDN_TCL = $(REAXT_ROOT)/block/pdn.tcl
export POST_PDN_TCL = $(REAXT_ROOT)/block/join_vss.tcl
# Global placement counts the kitfa ring at 64 % of its domain, so it needs a higher density.
# With the present cells it diverges (GPL-0305) at 0.6, 0.68, 0.7 and 0.72, and at 0.7 with seeds 2 and 3.
export PLACE_DENSITY = 0.8

# The slot flip-flops stay as written: the clock tree opens them only while it connects their clocks.
export PRE_CTS_TCL = $(REAXT_ROOT)/block/cts_open.tcl
export POST_CTS_TCL = $(REAXT_ROOT)/block/cts_close.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export FILL_CELLS = reaxt_fill_8 reaxt_fill_4 reaxt_fill_2 reaxt_fill_1
export PRE_FINAL_REPORT_TCL = $(REAXT_ROOT)/block/fill.tcl

# fixed seeds
export OR_SEED = 1
