* step: analog top at code 28, fast input step, overshoot of the output in class A and in class AB
.include ../circuits/annlogfilter_analog.spice

vsup vsup 0 pwl 0 0 100u {vdd}
rsup vsup vdd 2
cdec vdd 0 100p
iref iref 0 pwl 0 0 100u 20n
rref iref 0 10g

* code 28 and calibration off, through pad resistance
vhi hi 0 pwl 0 0 100u {vdd}
rc5 0 code5 1k
rc4 hi code4 1k
rc3 hi code3 1k
rc2 hi code2 1k
rc1 0 code1 1k
rc0 0 code0 1k
rcal 0 cal_en 1k
rstep 0 step 1k

* input step of a quarter of Idc with a 1 us edge, from a 10 Gohm, 1 pF bench source
iin 0 sig pwl 0 0 8m 0 8.001m 2.5n
rsig sig 0 10g
csig sig 0 1p
vmin sig in 0

vload load 0 0.8
rload load outm 100k
cload outm 0 1p
vmout outm out 0

xdut vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
* ab_en follows the ramped supply in the class-AB run
.param ab_level=0
bab ab_drive 0 v = {ab_level}*v(hi)
rab ab_drive ab_en 1k
ccmp cmp 0 5f

.control
set num_threads=1
tran 2u 16m
let iout_a = i(vmout)
linearize iout_a
wrdata step.dat iout_a
alterparam ab_level=1
reset
tran 2u 16m
let iout_a = i(vmout)
linearize iout_a
wrdata step_ab.dat iout_a
.endc
.end
