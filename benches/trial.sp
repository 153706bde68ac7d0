* trial: one search trial at a forced code, replica step to comparator decision
.include ../circuits/annlogfilter_analog.spice

.param code=31
.param t_step=3m

* supply, ramped, with a source resistance and local decoupling
vsup vsup 0 pwl 0 0 100u {vdd}
rsup vsup vdd 2
cdec vdd 0 100p

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
iref_bench vdd ref_diode pwl 0 0 100u 20n
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code pins, cal_en and step through a pad resistance
vcode5 drive5 0 {vdd*floor(code/32)}
vcode4 drive4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 drive3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 drive2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 drive1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 drive0 0 {vdd*(code - 2*floor(code/2))}
rc5 drive5 code5 1k
rc4 drive4 code4 1k
rc3 drive3 code3 1k
rc2 drive2 code2 1k
rc1 drive1 code1 1k
rc0 drive0 code0 1k
rcal vsup cal_en 1k
* a previous trial and the search's settle of 32 clocks come first, so the replica starts
* from the same residue of its last step as in the search
.param t_clock=30.517578u
.param t_previous={t_step - 36*t_clock}
vstep step_drive 0 pwl(0 0 {t_previous} 0 {t_previous+2n} {vdd} {t_previous+4*t_clock} {vdd} {t_previous+4*t_clock+2n} 0 {t_step} 0 {t_step+2n} {vdd})
rstep step_drive step 1k
ccmp cmp 0 5f

* no signal, from a 10 Gohm, 1 pF bench source, and the next stage at 0.8 V
rsig in 0 10g
csig in 0 1p
vload load 0 0.8
rload load out 100k
cload out 0 1p

xanalog vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
rab 0 ab_en 1k

* readout drivers, open through the transient
* After the trial the core's fc at the forced code comes from .ac with calibration
* off. The ramped supply and reference are at zero in a DC operating point, so the
* readout takes them from sources of its own.
rcal_off 0 cal_en 1e12
vhold_supply hold_supply 0 {vdd}
rhold_supply hold_supply vdd 1e12
iref_hold vdd ref_diode 0
iac 0 in dc 0 ac 1

* The search keeps a bit when the comparator is still low four clocks
* (122.07 us) after step rises, so trial_us against 122.07 is the decision.
.control
set num_threads=1
save v(step) v(cmp) v(out)
tran 0.2u 3.3m 2.95m 0.2u
meas tran step_rise when v(step)=0.8 rise=1
meas tran cmp_rise when v(cmp)=0.8 rise=1 from=3m
let trial_us = (cmp_rise - step_rise)*1e6
print trial_us
set trial_value = $&trial_us

* The search moves Io until the trial reads 122.07 us, and fc follows Io, so fc at
* this code times trial_us over 122.07 us estimates the calibrated fc without the
* search's quantisation.
alter rcal = 1e12
alter rcal_off = 1
alter rsup = 1e12
alter rhold_supply = 2
alter iref_hold dc = 20n
ac dec 2000 2 400
let gain = mag(v(out))/mag(v(out)[0])
meas ac fc_at_code_hz when gain=0.70711 fall=1
let fc_estimate_hz = fc_at_code_hz*$trial_value/122.07
print fc_estimate_hz
.endc
.end
