# Lane logic on sky130hd through the stock OpenROAD flow; flow/run.sh sets GRULOCK_ROOT

export DESIGN_NAME = grulock_logic
export DESIGN_NICKNAME = grulock_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(GRULOCK_ROOT)/rtl/*.sv))
export SDC_FILE = $(GRULOCK_ROOT)/flow/grulock_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow would take the SDC's first period, in ns, for picoseconds, so ABC gets clk_word's here.
export ABC_CLOCK_PERIOD_IN_PS = 3600

# slow and fast corners, both repaired
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
# At 40% the detailed router met met3 pins on the die's right edge beside the power grid's via pads
# and spent up to 33 CPU-minutes on 24 spacing violations there; at 36% the grid falls elsewhere
# against that edge and the flow costs about 15 CPU-minutes
export CORE_UTILIZATION = 36
export PLACE_DENSITY = 0.60

# The kit's full and half adders take about 1 ns each at the slow corner, and the sequencer's
# transition count runs through a chain of them, so adders are left to ABC.
export ADDER_MAP_FILE :=

# timing repair may change a cell's footprint
export MATCH_CELL_FOOTPRINT = 0
