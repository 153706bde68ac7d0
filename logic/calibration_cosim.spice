* calibration logic for long transient runs: gate netlist in Icarus through d_cosim
*
* The kit cells at transistor level did not reproduce the gate-level decisions in
* ngspice, so the synthesised netlist runs in Icarus instead. Every bridge has a kit
* buffer at transistor level on its analog side, so the analog pins see real
* drivers and loads. The deck must define the model calibration_gates, for example
*   .model calibration_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calibration.vvp"]
* The logic draws no supply current here, so idle current needs the kit-cell view.

.subckt calibration_cosim vdd vss clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en

* input buffers
xclk_in   clk   vss vss vdd vdd clk_buffered   sky130_fd_sc_hd__buf_2
xrst_in   rst_n vss vss vdd vdd rst_n_buffered sky130_fd_sc_hd__buf_2
xcmp_in   cmp   vss vss vdd vdd cmp_buffered   sky130_fd_sc_hd__buf_2
xab_in    ab    vss vss vdd vdd ab_buffered    sky130_fd_sc_hd__buf_2

* Both bridges and the d_cosim vectors follow the order of the gate netlist's
* input and output ports.
aadc [clk_buffered rst_n_buffered cmp_buffered ab_buffered] [clk_digital rst_n_digital cmp_digital ab_digital] to_digital
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)

alogic [clk_digital rst_n_digital cmp_digital ab_digital]
+ [code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital step_digital cal_en_digital done_digital ab_en_digital]
+ calibration_gates

adac [code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital step_digital cal_en_digital done_digital ab_en_digital]
+ [code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge step_bridge cal_en_bridge done_bridge ab_en_bridge] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n)

* output buffers
xcode5_out  code5_bridge  vss vss vdd vdd code5  sky130_fd_sc_hd__buf_2
xcode4_out  code4_bridge  vss vss vdd vdd code4  sky130_fd_sc_hd__buf_2
xcode3_out  code3_bridge  vss vss vdd vdd code3  sky130_fd_sc_hd__buf_2
xcode2_out  code2_bridge  vss vss vdd vdd code2  sky130_fd_sc_hd__buf_2
xcode1_out  code1_bridge  vss vss vdd vdd code1  sky130_fd_sc_hd__buf_2
xcode0_out  code0_bridge  vss vss vdd vdd code0  sky130_fd_sc_hd__buf_2
xstep_out   step_bridge   vss vss vdd vdd step   sky130_fd_sc_hd__buf_2
xcal_en_out cal_en_bridge vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2
xdone_out   done_bridge   vss vss vdd vdd done   sky130_fd_sc_hd__buf_2
xab_en_out  ab_en_bridge  vss vss vdd vdd ab_en  sky130_fd_sc_hd__buf_2

* wire loads, estimated
cwire_clk    clk_buffered   vss 2f
cwire_rst    rst_n_buffered vss 2f
cwire_cmp    cmp_buffered   vss 2f
cwire_ab     ab_buffered    vss 2f
.ends calibration_cosim
