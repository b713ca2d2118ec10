# bagpipe-residue build and tests

BUILD    := build
RTL      := rtl/fine_sar_rule.sv rtl/sar_ctrl.sv
COSIM    := $(BUILD)/cosim/adc_cosim.so
IVERILOG := iverilog -g2012 -Wno-sensitivity-entire-vector

.PHONY: all cosim test test-rtl test-measure signoff clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the .v file and builds in the current folder
$(COSIM): $(RTL) rtl/adc_cosim.v
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) ../../rtl/adc_cosim.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	tclsh scripts/check_cosim_ports.tcl $(BUILD)/cosim/adc_cosim_obj_dir/outputs.h
	test -f $@

test: test-rtl test-measure

test-rtl: $(BUILD)/tests/fine_rule.vvp $(BUILD)/tests/ctrl.vvp
	vvp -n $(BUILD)/tests/fine_rule.vvp | tee $(BUILD)/tests/fine_rule.log
	vvp -n $(BUILD)/tests/ctrl.vvp | tee $(BUILD)/tests/ctrl.log
	tclsh scripts/test_summary.tcl $(BUILD)/tests/fine_rule.log $(BUILD)/tests/ctrl.log

$(BUILD)/tests/fine_rule.vvp: rtl/fine_sar_rule.sv tests/rtl/tb_fine_rule.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

$(BUILD)/tests/ctrl.vvp: $(RTL) tests/rtl/ideal_frontend.sv tests/rtl/tb_ctrl.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

test-measure:
	tclsh tests/measure/run.tcl

signoff: cosim
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)
