* idle, whole IP: calibration from reset with the logic in Icarus, clock stopped, then its supply current
.include ../circuits/annlogfilter_analog.spice
.include ../logic/calibration_cosim.spice
.model calibration_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calibration.vvp"]

* idle_bench.py sets t_stop to the end of its last window, and t_ab to when ab rises
* for the class-AB window, with the clock stopped.
.param tclk = 30.517578u
.param cycles = 345
.param t_stop=17m
.param t_ab=12.1m
.csparam t_stop = {t_stop}

* supply, ramped, with a source resistance and local decoupling
vsup vsup 0 pwl 0 0 100u {vdd}
rsup vsup vdd 2
cdec vdd 0 100p

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
* The mirror's own branch is fed from a supply of its own, so vsup carries only
* the IP's current, the 20 nA taken at the iref pin included.
vbench bench_vdd 0 pwl 0 0 100u {vdd}
iref_bench bench_vdd ref_diode pwl 0 0 100u 20n
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* clock and reset through the source resistance of a pad driver, 20 ns edges
vclk clks 0 pulse(0 {vdd} 0.2m 20n 20n {tclk/2 - 20n} {tclk} {cycles})
rclk clks clk 1k
cclk clk 0 1p
vrst rsts 0 pwl 0 0 0.4m 0 0.40002m {vdd}
rrst rsts rst_n 1k
crst rst_n 0 1p
vab abs 0 pwl 0 0 {t_ab} 0 {t_ab + 20n} {vdd}
rab abs ab 1k
cab ab 0 1p

* no signal, from a 10 Gohm, 1 pF bench source
rsig in 0 10g
csig in 0 1p

* next stage, held at 0.8 V
vload load 0 0.8
rload load out 100k
cload out 0 1p

xanalog vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
xlogic vdd 0 clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en calibration_cosim

.control
set num_threads=1
save v(rst_n) v(done) i(vsup)
tran 5u $&t_stop 0 20u
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_time_ms = (t_done - t_release)*1e3
print cal_time_ms
let supply = i(vsup)
linearize supply
wrdata idle_ip.dat supply
.endc
.end
