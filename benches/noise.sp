* noise: analog top with the code pins driven, code found by .ac search, then .noise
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

* test input for .ac and .noise, from a 10 Gohm, 1 pF bench source
iin 0 sig dc 0 ac 1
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

xdut vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
rab 0 ab_en 1k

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

* signal: m = 0.5 is half of Idc, 5 nA peak at the input, seen through the
* 100 kohm of the next stage
ac lin 1 50 50
let signal_rms = 5n/sqrt(2)*mag(v(outm))
set signal_rms = $&signal_rms
* A decade sweep ends on its last grid point below 250 Hz, so a linear sweep
* covers the rest of the band and the two totals add in power.
noise v(outm) iin dec 20 0.5 250 1
let band_low = onoise_total
set band_low = $&band_low
setplot previous
let top = frequency[length(frequency) - 1]
set top = $&top
noise v(outm) iin lin 10 $top 250 1
let noise_rms = sqrt($band_low^2 + onoise_total^2)
let dr_db = 20*log10($signal_rms/noise_rms)
echo "noise top of the decade sweep $top Hz"
print noise_rms dr_db
.endc
.end
