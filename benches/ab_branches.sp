* ab_branches: analog top in class AB at code 32, DC transfer at -15, 0 and +15 nA
.include ../circuits/annlogfilter_analog.spice

vsup vdd 0 {vdd}

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
iref_bench vdd ref_diode 20n
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code 32, calibration off, class AB, through pad resistance
vhigh high 0 {vdd}
rcode5 high code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcal 0 cal_en 1k
rstep 0 step 1k
rab high ab_en 1k
ccmp cmp 0 5f

iin 0 sig dc 0
rsig sig 0 10g
vmin sig in 0

* next stage, held at 0.8 V
vload load 0 0.8
rload load outm 100k
vmout outm out 0

xdut vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog

* The output is gbar*iin + (delta/2)*(Ip + In) with Ip + In = sqrt(iin^2 + 4 Iq^2),
* so at -15, 0 and +15 nA the second difference over 5 nA gives the branch gain
* difference delta, which alone makes the second harmonic in class AB.
.control
set num_threads=1
dc iin -15n 15n 15n
let out = i(vmout)
let gain = (out[2] - out[0])/30n
let delta_pct = 100*(out[2] + out[0] - 2*out[1])/5n/gain
let offset_na = out[1]*1e9
print gain delta_pct offset_na
.endc
.end
