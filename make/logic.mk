LOGIC_RTL := rtl/durtrim_decoders.sv rtl/durtrim_logic.sv
LOGIC_BUILD := build/logic
LOGIC_NETLIST := $(LOGIC_BUILD)/durtrim_logic.v
LOGIC_SPICE := $(LOGIC_BUILD)/durtrim_logic.spice
LOGIC_CELL_PORTS := $(LOGIC_BUILD)/cell_ports.v
LOGIC_COSIM := $(LOGIC_BUILD)/logic_cosim.vvp
LOGIC_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_CHANNEL_MODEL := model/durtrim_model.sv
LOGIC_BENCH_DIR = $(or $(SIGNOFF_DIR),build/logic-bench)

.PHONY: logic logic-test logic-rtl-sim logic-gate-sim logic-spice-sim logic-bench

logic: $(LOGIC_SPICE) $(LOGIC_COSIM)

# ABC writes its scratch files under TMPDIR.
$(LOGIC_NETLIST): $(LOGIC_RTL) scripts/logic_synth.tcl $(LOGIC_LIBERTY)
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/yosys.log -c scripts/logic_synth.tcl -- $@ $(LOGIC_RTL)

# the kit's cells as blackboxes with the pins in the order of its SPICE
$(LOGIC_CELL_PORTS): $(LOGIC_CELLS) scripts/cell_ports.tcl
	@mkdir -p $(LOGIC_BUILD)
	tclsh scripts/cell_ports.tcl $(LOGIC_CELLS) $@

$(LOGIC_SPICE): $(LOGIC_NETLIST) $(LOGIC_CELL_PORTS) scripts/logic_spice.tcl
	yosys -q -l $(LOGIC_BUILD)/spice.log -c scripts/logic_spice.tcl -- $(LOGIC_CELL_PORTS) $(LOGIC_NETLIST) $@

# the gate netlist for ngspice's d_cosim, which benches top and response hold
$(LOGIC_COSIM): $(LOGIC_NETLIST) benches/logic_cosim.sv
	iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.3 -s durtrim_logic_cosim -o $@ \
		benches/logic_cosim.sv $(LOGIC_NETLIST) $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v

# tests of the cell ports and of the SPICE writer
logic-test:
	tclsh tests/logic_spice.test

# Icarus bench on the RTL
logic-rtl-sim:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/logic_rtl_tb.vvp tests/logic_rtl_tb.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_BUILD)/logic_rtl_tb.vvp

# the same bench on the gate netlist with the kit's unit-delay models
logic-gate-sim: $(LOGIC_NETLIST)
	iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_BUILD)/logic_gate_tb.vvp \
		tests/logic_rtl_tb.sv $(LOGIC_NETLIST) $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v
	vvp -n $(LOGIC_BUILD)/logic_gate_tb.vvp

# ngspice bench on the transistor netlist, one thread, about five minutes
logic-spice-sim: $(LOGIC_SPICE) $(BENCH_CLOCK)
	ngspice -b -o $(LOGIC_BUILD)/logic_spice.log tests/logic_spice.sp; \
		status=$$?; grep -E '^(check|result)' $(LOGIC_BUILD)/logic_spice.log; exit $$status

# Sign-off bench on the channel model. Standard output holds its two figures alone,
# so the compiler's messages go to a log that is shown only when it fails.
logic-bench:
	@mkdir -p $(LOGIC_BENCH_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BENCH_DIR)/logic_bench.vvp \
		tests/logic_bench.sv $(LOGIC_CHANNEL_MODEL) $(LOGIC_RTL) 2> $(LOGIC_BENCH_DIR)/iverilog.log \
		|| { cat $(LOGIC_BENCH_DIR)/iverilog.log >&2; exit 1; }
	@vvp -n $(LOGIC_BENCH_DIR)/logic_bench.vvp
