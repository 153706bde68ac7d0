* response: analog top with the code pins held at a calibrated code, small-signal current gain
.include ../circuits/annlogfilter_analog.spice

vsup vdd 0 {vdd}

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
iref_bench vdd ref_diode 20n
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code pins through a pad resistance, calibration over
.param code=33
vcode5 c5 0 {vdd*floor(code/32)}
vcode4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 c0 0 {vdd*(code - 2*floor(code/2))}
rcode5 c5 code5 1k
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k
rcal 0 cal_en 1k
rstep 0 step 1k
ccmp cmp 0 5f

* test input from a 10 Gohm, 1 pF bench source
iin 0 sig dc 0 ac 1
rsig sig 0 10g
csig sig 0 1p
vmin sig in 0

* next stage, held at 0.8 V
vload load 0 0.8
rload load outm 100k
cload outm 0 1p
vmout outm out 0

xanalog vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
rab 0 ab_en 1k

.control
set num_threads=1
op
ac dec 20 1 10k
let gain = mag(i(vmout))/mag(i(vmin))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(i(vmout)/i(vmin))
let dc_gain_db = gain_db[0]
meas ac fc_hz when gain_db=dc_gain_db-3.0103 fall=1
print dc_gain_db fc_hz
wrdata response.dat gain_db phase_deg
.endc
.end
