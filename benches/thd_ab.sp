* thd_ab: analog top in class AB, code found by .ac search in class A, 15 nA peak at 50 and 250 Hz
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

* full scale, 15 nA peak, from a 10 Gohm, 1 pF bench source
iin 0 sig dc 0 ac 1 sin(0 15n 50 0)
rsig sig 0 10g
csig sig 0 1p
vmin sig in 0

* next stage, held at 0.8 V
vload load 0 0.8
rload load outm 100k
cload outm 0 1p
vmout outm out 0

xdut vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
vab ab_drive 0 0
rab ab_drive ab_en 1k

.control
set num_threads=1
op
let high = v(vdd)
set high = $&high
set search_plot = $curplot

* binary search of the code for a 250 Hz corner, as the calibration does it
let code = 0
let trial_bit = 32
while trial_bit >= 1
  let trial = code + trial_bit
  let rest = trial
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest/weight)
    let rest = rest - weight*level
    let volts = level*$high
    alter vcode$bit dc = $&volts
  end
  ac dec 40 20 2k
  let gain = mag(i(vmout))/mag(i(vmout)[0])
  meas ac f3db when gain=0.70711 fall=1
  set f3db = $&f3db
  setplot $search_plot
  if $f3db < 250
    let code = trial
  end
  let trial_bit = trial_bit/2
end
set final_code = $&code
echo "code = $final_code"
let rest = code
foreach bit 5 4 3 2 1 0
  let weight = 2^$bit
  let level = floor(rest/weight)
  let rest = rest - weight*level
  let volts = level*$high
  alter vcode$bit dc = $&volts
end
ac dec 40 20 2k
let gain = mag(i(vmout))/mag(i(vmout)[0])
meas ac fc_hz when gain=0.70711 fall=1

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
