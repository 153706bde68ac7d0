* recal: whole annlogfilter calibrated, idle, reset briefly and calibrated again, then four tones
.include chain_setup.spice
.model calibration_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calibration.vvp"]

* Each calibration gets a burst of clock cycles long enough for a whole search.
* The second starts 5 ms after the first burst ends, from a 20 us reset, so the
* replica and the comparator start again from nodes left idle. The tones start
* when the second burst ends; the configuration gives chain_post.py the same time.
.param tclk = 30.517578u
.param cycles = 345
.param t_second = 15.8m
.param t_tone = 26.4m

vclk_first clk_first 0 pulse(0 {vdd} 0.2m 20n 20n {tclk/2 - 20n} {tclk} {cycles})
vclk_second clk_source clk_first pulse(0 {vdd} {t_second} 20n 20n {tclk/2 - 20n} {tclk} {cycles})
vrst rst_source 0 pwl 0 0 0.4m 0 0.40002m {vdd} {t_second} {vdd} {t_second + 20n} 0 {t_second + 20u} 0 {t_second + 20.02u} {vdd}

* class A throughout, the next stage at 0.8 V
vab ab_source 0 0
.param t_level=1

.control
set num_threads=1
save v(rst_n) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vmin) i(vmout)
tran 5u 56.5m 0 20u
meas tran t_release when v(rst_n)=0.9 rise=2
meas tran t_done when v(done)=0.9 rise=2
let cal_time_ms = (t_done - t_release)*1e3
print cal_time_ms
meas tran c5 find v(code5) at=26.3m
meas tran c4 find v(code4) at=26.3m
meas tran c3 find v(code3) at=26.3m
meas tran c2 find v(code2) at=26.3m
meas tran c1 find v(code1) at=26.3m
meas tran c0 find v(code0) at=26.3m
let code = (c5 gt 0.9)*32+(c4 gt 0.9)*16+(c3 gt 0.9)*8+(c2 gt 0.9)*4+(c1 gt 0.9)*2+(c0 gt 0.9)
print code
let iin_a = i(vmin)
let iout_a = i(vmout)
linearize iin_a iout_a
wrdata recal.dat iin_a iout_a
.endc
.end
