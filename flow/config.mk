# paths count from this folder, so the flow runs from any clone
SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = pulse_sequencer
export DESIGN_NICKNAME = pulse_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/pulse_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The cold libraries gave less slack than ss at 100 C (setup) and ff at 100 C
# (hold) on the routed block, so they stand for the slow and fast corners.
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a margin of 0.1 ns left 0.06 ns of hold slack once the final layout was extracted
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
