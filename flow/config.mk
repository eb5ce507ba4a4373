export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/sequencer.sdc

# repair and report at both ends of the supply and temperature range (vccd 1.5 to 1.98 V,
# -40 to 105 C). cold is the slower end at low supply in this kit, and 1.44 V is its
# nearest library below 1.5 V; 1.95 V is its fastest.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# pins on met2 at the top and bottom edges only. met3 pins at the side edges came
# within spacing of the via stacks of a met4 strap near the edge.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# buffer_ports otherwise picks clkdlybuf4s50_1, a delay cell that spends 2 ns of the
# output budget at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
