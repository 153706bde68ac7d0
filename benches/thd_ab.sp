* thd_ab: analog top in class AB, code found by .ac search in class A, 15 nA peak at 50 and 250 Hz
.include top_setup.spice

* full scale, 15 nA peak
iin 0 sig dc 0 ac 1 sin(0 15n 50 0)

.include code_search.spice

.control
* class AB from the operating point on, so both cores start at rest
alter vab dc = $high
tran 20u 80m 0 20u
let iin_a = i(vmin)
let iout_a = i(vmout)
linearize iin_a iout_a
wrdata thd_ab_50.dat iin_a iout_a

* The input diode of the second core carries the least current when In dips fast,
* so the same amplitude at the corner frequency is the harder case.
alter @iin[sin] = [ 0 15n 250 0 ]
tran 20u 80m 0 20u
let iin_a = i(vmin)
let iout_a = i(vmout)
linearize iin_a iout_a
wrdata thd_ab_250.dat iin_a iout_a
.endc
.end
