* chain: whole annlogfilter from a supply ramp, calibration, clock stop, four tones in class A at two next-stage levels, then in class AB
.include chain_setup.spice
.model calibration_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calibration.vvp"]

* The clock runs a fixed count of cycles from 0.2 ms, enough for the search to
* finish, and the tones start when it stops. The configuration gives chain_post.py
* the same tone start.
.param tclk = 30.517578u
.param cycles = 345
.param t_tone = 10.8m

vclk clk_source 0 pulse(0 {vdd} 0.2m 20n 20n {tclk/2 - 20n} {tclk} {cycles})
vrst rst_source 0 pwl 0 0 0.4m 0 0.40002m {vdd}

* Once the class-A window has ended, at t_level, the next stage moves from 0.8 V to
* 0.4 V, and a second class-A window starts 8 ms later. The next stage returns to
* 0.8 V when that window ends, and ab rises 6 ms after, with the tones still running
* and the clock stopped. The class-AB window starts 6 ms after ab. The configuration
* gives chain_post.py the same times. The model bench sets t_stop to the end of the
* first class-A window, because it reads that window only.
* The lower level is read before class AB because after ab falls again the output
* kept settling, and a class-A window 8 ms later read fc 1% and Q 1.6% low at tt.
.param t_level=40.9m
.param t_ab=75m
.param t_stop=101.2m
.csparam t_stop={t_stop}
vab ab_source 0 pwl 0 0 {t_ab} 0 {t_ab + 20n} {vdd}

.control
set num_threads=1
save v(rst_n) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vmin) i(vmout)
* Steps of up to 20 us leave fc, Q and gain within 0.01% of those at 5 us, and the
* clock's edges hold the steps short through calibration either way.
tran 5u $&t_stop 0 20u
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_time_ms = (t_done - t_release)*1e3
print cal_time_ms
meas tran c5 find v(code5) at=10.7m
meas tran c4 find v(code4) at=10.7m
meas tran c3 find v(code3) at=10.7m
meas tran c2 find v(code2) at=10.7m
meas tran c1 find v(code1) at=10.7m
meas tran c0 find v(code0) at=10.7m
let code = (c5 gt 0.9)*32+(c4 gt 0.9)*16+(c3 gt 0.9)*8+(c2 gt 0.9)*4+(c1 gt 0.9)*2+(c0 gt 0.9)
print code
let code_now = (v(code5) gt 0.9)*32+(v(code4) gt 0.9)*16+(v(code3) gt 0.9)*8+(v(code2) gt 0.9)*4+(v(code1) gt 0.9)*2+(v(code0) gt 0.9)
let done_now = v(done) gt 0.9
wrdata calibration.dat code_now done_now
let iin_a = i(vmin)
let iout_a = i(vmout)
linearize iin_a iout_a
wrdata chain.dat iin_a iout_a
.endc
.end
