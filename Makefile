# bagpipe-residue build and tests

BUILD    := build
RTL      := rtl/fine_sar_rule.sv rtl/sar_ctrl.sv
COSIM    := $(BUILD)/cosim/adc_cosim.so $(BUILD)/cosim/cal_cosim.so $(BUILD)/cosim/interp_cosim.so
IVERILOG := iverilog -g2012 -Wno-sensitivity-entire-vector

.PHONY: all cosim layout test test-rtl test-measure test-logic sine signoff crossed added-offsets clean

all: cosim layout

cosim: $(COSIM)

# vlnggen names the library after the .v file and builds in the current folder
define vlnggen
	rm -rf $(BUILD)/cosim/$(1)_obj_dir $(BUILD)/cosim/$(1).so && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(addprefix ../../,$(2)) > $(1).log 2>&1 || (cat $(1).log; exit 1)
	tclsh scripts/check_cosim_ports.tcl $(BUILD)/cosim/$(1)_obj_dir/outputs.h
	test -f $(BUILD)/cosim/$(1).so
endef

$(BUILD)/cosim/adc_cosim.so: $(RTL) rtl/adc_cosim.v
	$(call vlnggen,adc_cosim,$(RTL) rtl/adc_cosim.v)

$(BUILD)/cosim/cal_cosim.so: $(RTL) benches/logic/trip_search.sv benches/logic/cal_cosim.v
	$(call vlnggen,cal_cosim,$(RTL) benches/logic/trip_search.sv benches/logic/cal_cosim.v)

test: test-rtl test-measure test-logic
	tclsh tests/reduce/run.tcl

# the drawn fine array: Magic writes build/layout/fine_array.gds and its cells
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/fine_array.gds $(BUILD)/extracted/fine_array_sim.spice

$(BUILD)/layout/fine_array.gds: layout/fine_array.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fine_array.tcl > $(BUILD)/layout.log 2>&1 || (tail -20 $(BUILD)/layout.log; exit 1)
	test -f $@

# its extraction, and that netlist reduced for simulation
$(BUILD)/extracted/fine_array_magic.spice: $(BUILD)/layout/fine_array.gds layout/extract.tcl
	mkdir -p $(BUILD)/extracted && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/extract.log 2>&1 || (tail -20 $(BUILD)/extract.log; exit 1)
	test -f $@

# pre_layout=0 as signoff sets it on Magic's own netlist, so that both simulate the same devices
$(BUILD)/extracted/fine_array_sim.spice: $(BUILD)/extracted/fine_array_magic.spice scripts/reduce_netlist.tcl circuits/fine_array.sp
	tclsh scripts/reduce_netlist.tcl $< $@ -ports circuits/fine_array.sp -mos pre_layout=0

RTL_TESTS := fine_rule ctrl reset trip_search interp_search

$(BUILD)/cosim/interp_cosim.so: $(RTL) benches/logic/coarse_force.sv benches/logic/interp_search.sv benches/logic/interp_cosim.v
	$(call vlnggen,interp_cosim,$(RTL) benches/logic/coarse_force.sv benches/logic/interp_search.sv benches/logic/interp_cosim.v)

test-rtl: $(RTL_TESTS:%=$(BUILD)/tests/%.vvp)
	for test in $(RTL_TESTS); do vvp -n $(BUILD)/tests/$$test.vvp > $(BUILD)/tests/$$test.log; tail -n 2 $(BUILD)/tests/$$test.log; done
	tclsh scripts/test_summary.tcl $(RTL_TESTS:%=$(BUILD)/tests/%.log)

$(BUILD)/tests/fine_rule.vvp: rtl/fine_sar_rule.sv tests/rtl/tb_fine_rule.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

$(BUILD)/tests/ctrl.vvp: $(RTL) tests/rtl/ideal_frontend.sv tests/rtl/tb_ctrl.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

$(BUILD)/tests/reset.vvp: $(RTL) tests/rtl/ideal_frontend.sv tests/rtl/tb_reset.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

$(BUILD)/tests/trip_search.vvp: rtl/fine_sar_rule.sv benches/logic/trip_search.sv tests/rtl/tb_trip_search.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

$(BUILD)/tests/interp_search.vvp: benches/logic/interp_search.sv tests/rtl/tb_interp_search.sv
	mkdir -p $(BUILD)/tests
	$(IVERILOG) -o $@ $^

test-measure:
	tclsh tests/measure/run.tcl

test-logic:
	tclsh tests/logic/run.tcl

# the main job: the whole ADC on transistors converting a sine record at the typical corner
SINE_RUN := $(BUILD)/signoff/adc.sim.adc_sine/spec/adc_sine/tt

sine: cosim layout
	signoff sim signoff/adc.toml adc_sine --corner tt --samples 0
	@echo "codes (sample code):"
	@cat $(SINE_RUN)/codes.txt

signoff: cosim
	signoff run signoff/adc.toml

# the controller through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	tclsh flow/run.tcl

# each block's shortest bench at the crossed corners, outside CI; a failed run stays in the table
CROSSED_CORNERS := ss_cold_high ss_hot_low ss_hot_high ff_cold_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSED_BENCHES := ra bootstrap cdac_coarse comp comp_fine_float comp_fine_memory fine_array
CROSSED_LOGS    := $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),$(BUILD)/crossed/$(b).$(c).log))

crossed: $(CROSSED_LOGS)
	tclsh scripts/run_table.tcl $(BUILD)/crossed corners/crossed_intro.md > doc/crossed_corners.md

$(BUILD)/crossed/%.log: cosim layout
	mkdir -p $(BUILD)/crossed
	-signoff sim corners/crossed.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 --out $(BUILD)/crossed/$* > $@ 2>&1

# calibration with offsets added at the RA input, outside CI; a failed run stays in the table
ADDED_OFFSETS := add050u add350u add650u add950u add12m sub12m
ADDED_LOGS    := $(foreach c,ss_cold ff_hot,$(foreach o,$(ADDED_OFFSETS),$(BUILD)/added/cal.$(c)_$(o).log))

added-offsets: $(ADDED_LOGS)
	tclsh scripts/run_table.tcl $(BUILD)/added corners/added_offsets_intro.md ra_trim_code cmp_trim_code > doc/added_offsets.md

$(BUILD)/added/%.log: cosim layout
	mkdir -p $(BUILD)/added
	-signoff sim corners/added_offsets.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 --out $(BUILD)/added/$* > $@ 2>&1

clean:
	rm -rf $(BUILD)

# the real-number model: the controller RTL around adc_analog, built by Verilator with a C++ bench
MODEL_SRC := $(RTL) model/adc_analog.sv model/adc_model_top.sv model/adc_model_main.cpp
MODEL_BIN := $(BUILD)/model/adc_model

.PHONY: model-bin
model-bin: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC)
	rm -rf $(BUILD)/model/obj && mkdir -p $(BUILD)/model
	verilator --cc --exe --build -O3 -CFLAGS -O3 --x-assign fast --x-initial fast -j 2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD \
	  --top-module adc_model_top -Mdir $(BUILD)/model/obj $(abspath $(MODEL_SRC)) > $(BUILD)/model/verilator.log 2>&1 \
	  || (tail -20 $(BUILD)/model/verilator.log; exit 1)
	cp $(BUILD)/model/obj/Vadc_model_top $@

all: model-bin

# the model's tests: its measurements, then the model with ideal and moved parameters
.PHONY: test-model model
test: test-model

test-model: $(MODEL_BIN)
	tclsh tests/model/measure.tcl
	tclsh tests/model/model.tcl

# the model bench at the typical corner: block runs, a sine and 20 ramp seeds
MODEL_RUN := $(BUILD)/signoff/adc.sim.model/spec/model/tt

model: $(MODEL_BIN) layout
	signoff sim signoff/adc.toml model --corner tt --samples 0
	@grep -E '^(sndr_db|sfdr_db|dnl_max_lsb|inl_max_lsb|missing_codes) =' $(MODEL_RUN)/command.log
