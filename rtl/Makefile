ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/rtl
RTL     := $(ROOT)/rtl
TESTS   := $(ROOT)/tests/cases

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(KIT)/spice/sg13g2_stdcell.spice

# Icarus rejects the ifnone paths of many kit models under -gspecify, and
# without -gspecify the delayed nets of the sequential models stay undriven.
# Only the cells that the RTL instantiates are therefore copied from the kit.
KIT_CELLS := sg13g2_and2_1 sg13g2_lgcp_1
KIT_UDPS  := ihp_latch

CORNERS := tt slow_cold slow_hot fast_hot

PORTS := VDDD VSSD CLK EN COMP WAKE MUTE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL_ERR READY
IVERILOG := iverilog -g2012 -gspecify -Wall -Wno-timescale

.PHONY: all cosim gates test clean

all: cosim gates

cosim: $(BUILD)/giro_cal.vvp $(BUILD)/giro_cal_cosim.inc

gates: $(BUILD)/giro_cal_gates.sp

$(BUILD):
	mkdir -p $@

$(BUILD)/kit_cells.v: $(KIT)/verilog/sg13g2_udp.v $(KIT)/verilog/sg13g2_stdcell.v $(RTL)/Makefile | $(BUILD)
	for udp in $(KIT_UDPS); do \
	    awk -v name=$$udp '$$1 == "primitive" && $$2 == name, /^endprimitive/' $(KIT)/verilog/sg13g2_udp.v; \
	done > $@.tmp
	for cell in $(KIT_CELLS); do \
	    echo '`timescale 1ns/10ps'; \
	    awk -v name=$$cell '$$1 == "module" && $$2 == name, /^endmodule/' $(KIT)/verilog/sg13g2_stdcell.v; \
	done >> $@.tmp
	test $$(grep -c '^endmodule' $@.tmp) -eq $(words $(KIT_CELLS))
	mv $@.tmp $@

$(BUILD)/giro_cal.vvp: $(RTL)/giro_cal_cosim.sv $(RTL)/giro_cal.sv $(BUILD)/kit_cells.v
	$(IVERILOG) -s giro_cal_cosim -o $@ $^ 2> $(BUILD)/giro_cal.vvp.log || { cat $(BUILD)/giro_cal.vvp.log; exit 1; }

# The benches include this model line, so a deck run without the build stops
# at the missing include.
$(BUILD)/giro_cal_cosim.inc: $(BUILD)/giro_cal.vvp
	printf '%s\n' '* d_cosim model of the calibration logic, written by rtl/Makefile with $(notdir $<)' \
	    '.model cal_model d_cosim simulation="ivlng" sim_args=["$$ROOT/build/rtl/giro_cal.vvp"] delay=200p' > $@

$(BUILD)/giro_cal_gates.json: $(RTL)/giro_cal.sv $(RTL)/synth.tcl $(LIBERTY) | $(BUILD)
	cd $(BUILD) && TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCE=$(RTL)/giro_cal.sv OUTPUT=$(BUILD)/giro_cal_gates \
	    yosys -q -l $(BUILD)/synth.log -c $(RTL)/synth.tcl

$(BUILD)/giro_cal_tb.vvp: $(TESTS)/giro_cal_tb.sv $(ROOT)/model/giro_cross_model.sv $(RTL)/giro_cal.sv $(BUILD)/kit_cells.v
	$(IVERILOG) -s giro_cal_tb -o $@ $^ 2> $(BUILD)/giro_cal_tb.vvp.log || { cat $(BUILD)/giro_cal_tb.vvp.log; exit 1; }

# The bench runs once with each corner's model parameters and prints the sums
# of failures and reset_unknowns. It stops with an error only when a run did
# not reach its end, and leaves judging the figures to the signoff rows.
test: $(BUILD)/giro_cal_tb.vvp
	@failures=0; unknowns=0; \
	for corner in $(CORNERS); do \
	    log=$(BUILD)/giro_cal_tb_$$corner.log; \
	    vvp -n $< +model_parameters=$(TESTS)/model_$$corner.param > $$log 2>&1; status=$$?; \
	    grep -v -e '^failures = ' -e '^reset_unknowns = ' $$log; \
	    if [ $$status -ne 0 ] || [ $$(grep -c '^failures = [0-9][0-9]*$$' $$log) -ne 1 ] \
	            || [ $$(grep -c '^reset_unknowns = [0-9][0-9]*$$' $$log) -ne 1 ]; then \
	        echo "error: the logic bench did not run to its end with model_$$corner.param" >&2; exit 1; \
	    fi; \
	    corner_failures=$$(sed -n 's/^failures = //p' $$log); \
	    corner_unknowns=$$(sed -n 's/^reset_unknowns = //p' $$log); \
	    echo "corner $$corner: $$corner_failures failures, $$corner_unknowns reset unknowns"; \
	    failures=$$((failures + corner_failures)); \
	    unknowns=$$((unknowns + corner_unknowns)); \
	done; \
	echo "failures = $$failures"; \
	echo "reset_unknowns = $$unknowns"

$(BUILD)/giro_cal_gates.sp: $(BUILD)/giro_cal_gates.json $(RTL)/gates_to_spice.py $(KIT_SPICE)
	python3 $(RTL)/gates_to_spice.py $< $(KIT_SPICE) --top giro_cal --name giro_cal_gates \
	    --ports "$(PORTS)" --output $@

clean:
	rm -rf $(BUILD)
