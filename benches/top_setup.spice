* analog top with the code pins driven, shared by the thd, thd_ab, noise and noise_ab benches
* The including deck adds the bench source iin into node sig, and includes
* code_search.spice for the code.
.include ../circuits/annlogfilter_analog.spice

vsup vdd 0 {vdd}

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
iref_bench vdd ref_diode 20n
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code pins through a pad resistance, calibration off
vcode5 c5 0 0
vcode4 c4 0 0
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0
rcode5 c5 code5 1k
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k
rcal 0 cal_en 1k
rstep 0 step 1k
ccmp cmp 0 5f

* bench source impedance, 10 Gohm and 1 pF
rsig sig 0 10g
csig sig 0 1p
vmin sig in 0

* next stage, held at 0.8 V
* The load is noiseless because its thermal noise at the output is about as
* large as the filter's own, and it belongs to the next stage.
vload load 0 0.8
rload load outm 100k noisy=0
cload outm 0 1p
vmout outm out 0

* class A unless a deck raises vab
vab ab_drive 0 0
rab ab_drive ab_en 1k

xdut vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
