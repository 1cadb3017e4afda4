# Pregap controller synthesis

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/ctrl
file mkdir $out_dir

# Read the controller
puts "synth_ctrl: reading rtl/pregap_ctrl.sv"
yosys read_slang rtl/pregap_ctrl.sv --top pregap_ctrl
yosys hierarchy -check -top pregap_ctrl

# Synthesise generic logic
yosys synth -top pregap_ctrl -flatten

# Keep the power-gating and zero-drive cells out, since they have no place on a plain rail
set avoid {-dont_use *lpflow* -dont_use *_0 -dont_use *probe*}

# Map flip-flops and gates to the typical library
puts "synth_ctrl: mapping to sky130_fd_sc_hd"
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid

# Buffer the clock, because the tester's 5 ns TCK edges are slower than the flip-flops accept
yosys read_liberty -lib $liberty
yosys setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# Tie constants to cells and split buses
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge

# Report and write the gate netlist
puts "synth_ctrl: writing $out_dir/pregap_ctrl_gates.v"
yosys tee -o $out_dir/pregap_ctrl_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out_dir/pregap_ctrl_gates.v
