# Sequencer on sky130hd through the stock flow, at 100 MHz

export DESIGN_NAME = cds_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/cds_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/cds_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# A fixed die keeps at least two met4 and met5 straps of the power grid over
# the core. The block holds about a hundred cells.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Every cell gets a site of padding on each side at each legalisation, because
# conb_1 beside some cells breaks npc.2. The core has room to spare.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Corners
# The kit's slow Liberty at 1.60 V is slower at -40 C than at 100 C on this
# block's paths, so the cold one stands for the slow end of 1.62 V and -20 to
# 85 C. The fast corner is ff at 1.95 V and -40 C, the kit's highest supply.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
