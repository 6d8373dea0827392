ROOT := $(abspath ..)
BUILD := $(ROOT)/build/rtl
IVERILOG := iverilog -g2012 -Wall

all: $(BUILD)/sequencer_cosim.vvp

$(BUILD)/sequencer_cosim.vvp: sequencer_cosim.sv pulse_sequencer.sv | $(BUILD)
	$(IVERILOG) -s sequencer_cosim -o $@ $^

$(BUILD)/pulse_sequencer_tb.vvp: pulse_sequencer_tb.sv pulse_sequencer.sv | $(BUILD)
	$(IVERILOG) -s pulse_sequencer_tb -o $@ $^

bench: $(BUILD)/pulse_sequencer_tb.vvp
	vvp -n $<

synth: | $(BUILD)
	yosys -q -p "read_slang pulse_sequencer.sv; synth -top pulse_sequencer; check -assert" \
		-l $(BUILD)/synth.log

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer_cosim.vvp $(BUILD)/pulse_sequencer_tb.vvp $(BUILD)/synth.log

.PHONY: all bench synth clean
