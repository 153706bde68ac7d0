# Synthesis of the calibration logic to sky130_fd_sc_hd
# Run from the project root as TMPDIR=/tmp yosys -c logic/synth.tcl. Keep TMPDIR
# short, because abc hangs on a long one.
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output_dir $root/build/logic
file mkdir $output_dir

# The cell views let check see which pins drive.
read_liberty -lib $liberty
read_slang $root/rtl/calibration.sv
# Tcl has its own rename, so this one goes through the yosys command.
yosys rename calibration calibration_core

# clock root
# The bench clock can arrive with slow edges. Flops with different trip points
# then sample at different moments, and the shift registers of the two
# synchronisers lose their hold margin. A clock buffer at the input gives every
# flop a sharp edge, so the search is wrapped in a top level that adds one.
# Its port order becomes the pin order of the SPICE view and of the d_cosim
# bridges, so the co-simulation subcircuit must follow any change to it.
set wrapper $output_dir/calibration_clock_root.v
set handle [open $wrapper w]
puts $handle {module calibration (
    input  clk, rst_n, cmp, ab,
    output [5:0] code,
    output step, cal_en, done, ab_en
);
    wire clock_buffered;
    sky130_fd_sc_hd__clkbuf_4 clock_root (.A(clk), .X(clock_buffered));
    calibration_core core (.clk(clock_buffered), .rst_n(rst_n), .cmp(cmp), .ab(ab),
                           .code(code), .step(step), .cal_en(cal_en), .done(done),
                           .ab_en(ab_en));
endmodule}
close $handle
read_verilog $wrapper

synth -top calibration -flatten
delete {t:$scopeinfo}

# The low-power isolation and bleeder cells are kept out of ordinary logic.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean

# tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean

check -assert
tee -o $output_dir/calibration_stat.txt stat -liberty $liberty
write_verilog -noattr $output_dir/calibration.v
