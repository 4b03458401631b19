if {$argc < 2} {
    puts stderr "usage: yosys -c scripts/logic_synth.tcl -- NETLIST RTL..."
    exit 1
}
set rtl [lassign $argv netlist]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "logic_synth: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The low-power cells have extra supply pins and the probe and delay cells are
# not logic, so keep the mapper away from them.
set dont_use {}
foreach pattern {*lpflow* *probe* *dlygate* *dlymetal* *clkdlybuf*} {
    lappend dont_use -dont_use $pattern
}

# elaborate
yosys read_liberty -lib $liberty
yosys read_slang {*}$rtl --top durtrim_logic --keep-hierarchy

# The DAC, trim and stability benches hold the decoders alone, so they stay a
# module of their own. read_slang names a kept module after its instance, so
# give it back its own name.
set instance_module {durtrim_decoders$durtrim_logic.decoders}
yosys rename $instance_module durtrim_decoders
yosys chtype -set durtrim_decoders t:$instance_module
yosys setattr -mod -set keep_hierarchy 1 durtrim_decoders
yosys hierarchy -check -top durtrim_logic

# generic synthesis
yosys synth -top durtrim_logic -flatten

# map to the kit
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# The clk input may have edges of several nanoseconds. Straight at the flops such
# an edge lets a counter bit take its neighbour's new value, a hold failure, so
# the flops get their clock through one buffer with a sharp edge.
yosys setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__*/w:CLK
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A
yosys opt_clean -purge

# A SPICE subcircuit cannot give one node two port names, so buffer every output
# that would be wired straight to an input. Constants stay in the netlist and
# become vdd or vss in the SPICE netlist.
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# report and write
yosys check -assert
yosys tee -o [file rootname $netlist].stat stat -top durtrim_logic -liberty $liberty
yosys write_verilog -noattr -noexpr -nodec $netlist
