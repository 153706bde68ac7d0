* chain: whole annlogfilter from a supply ramp, calibration, clock stop, idle current, tones
.include ../circuits/annlogfilter.spice

* supply, ramped, with a source resistance and local decoupling
vsup vsup 0 pwl 0 0 100u {vdd}
rsup vsup vdd 2
cdec vdd 0 100p

* reference, sunk from the iref pin by a bench source that ramps with the supply
iref iref 0 pwl 0 0 100u 20n
rref iref 0 10g

* clock and reset through the source resistance of a pad driver, 20 ns edges.
* 256 clock cycles from 0.2 ms, so the clock stops at 8 ms, after a normal search is done.
vclk clks 0 pulse(0 {vdd} 0.2m 20n 20n 15.24u 30.518u 256)
rclk clks clk 1k
vrst rsts 0 pwl 0 0 0.4m 0 0.40002m {vdd}
rrst rsts rst_n 1k

* signal: four tones at odd multiples of 50 Hz, each 0.125 of Idc, from 7.5 ms,
* from a bench source with 10 Gohm and 1 pF of output impedance
iin 0 sig sin(0 1.25n 50 7.5m) 
iin2 0 sig sin(0 1.25n 150 7.5m)
iin3 0 sig sin(0 1.25n 250 7.5m)
iin4 0 sig sin(0 1.25n 350 7.5m)
rsig sig 0 10g
csig sig 0 1p
vmin sig in 0

* next stage, held at 0.8 V
vload load 0 0.8
rload load outm 100k
cload outm 0 1p
vmout outm out 0

* code pins loaded by a probe
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

xdut vdd 0 iref in out clk rst_n done code5 code4 code3 code2 code1 code0 annlogfilter

.control
set num_threads=1
tran 2u 37.5m
meas tran t_rst when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
meas tran idd_avg avg i(vsup) from=8.5m to=9m
let cal_time_ms = (t_done - t_rst)*1e3
let idd_ua = -idd_avg*1e6
print cal_time_ms idd_ua
meas tran c5 find v(code5) at=9m
meas tran c4 find v(code4) at=9m
meas tran c3 find v(code3) at=9m
meas tran c2 find v(code2) at=9m
meas tran c1 find v(code1) at=9m
meas tran c0 find v(code0) at=9m
let code = (c5>0.9)*32+(c4>0.9)*16+(c3>0.9)*8+(c2>0.9)*4+(c1>0.9)*2+(c0>0.9)
print code
let iin_a = i(vmin)
let iout_a = i(vmout)
linearize iin_a iout_a
wrdata chain.dat iin_a iout_a
.endc
.end
