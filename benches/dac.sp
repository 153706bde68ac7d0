dac6 and bias_mirror at codes 0, 28 and 63, and code steps

* supplies, one ammeter for each block
vsupply vdd 0 dc {vdd} pwl(0 {vdd})
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0

* reference sink, bench equipment: an ideal 20 nA into a long cascoded nMOS mirror
ireference vdd reference_diode dc 20n pwl(0 20n)
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20

xbias vdd_bias 0 iref idac idc icas pcas 0 iq icas_ab bias_mirror
xcas_load icas icas 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2
xdac vdd_dac 0 idac cal_en b5 b4 b3 b2 b1 b0 io1 io2 ior ia iab ith is1 is2 isr 0 io1b io2b is1b is2b dac6

* code and cal_en drivers, 1 kohm and 20 ns edges
.param edge=20n
vcal_drive cal_drive 0 dc {vdd} pwl(0 {vdd})
rcal cal_drive cal_en 1k
ccal cal_en 0 20f
* code sequence for the transient: one-LSB steps at the typical code, then 16-code steps
vb5_drive b5_drive 0 dc 0 pwl(0 0 2200u 0 {2200u+edge} {vdd} 3200u {vdd} {3200u+edge} 0 5200u 0 {5200u+edge} {vdd} 6200u {vdd} {6200u+edge} 0)
vb4_drive b4_drive 0 dc 0 pwl(0 {vdd} 2200u {vdd} {2200u+edge} 0 3200u 0 {3200u+edge} {vdd} 5200u {vdd} {5200u+edge} 0 6200u 0 {6200u+edge} {vdd})
vb3_drive b3_drive 0 dc 0 pwl(0 {vdd} 1200u {vdd} {1200u+edge} 0 4200u 0 {4200u+edge} {vdd})
vb2_drive b2_drive 0 dc 0 pwl(0 {vdd})
vb1_drive b1_drive 0 dc 0 pwl(0 0 4200u 0 {4200u+edge} {vdd})
vb0_drive b0_drive 0 dc 0 pwl(0 0 400u 0 {400u+edge} {vdd} 800u {vdd} {800u+edge} 0 4200u 0 {4200u+edge} {vdd})
rb5 b5_drive b5 1k
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k
cb5 b5 0 20f
cb4 b4 0 20f
cb3 b3 0 20f
cb2 b2 0 20f
cb1 b1 0 20f
cb0 b0 0 20f

* loads: filter and replica diodes, comparator node, sink nodes
* The comparator input rests near 0.6 V, and the compliance step below takes ith from 0.2 to 1.1 V.
xload_idc idc idc idc_meter 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_io1 io1 io1 io1_meter 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_io2 io2 io2 io2_meter 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_ior ior ior ior_meter 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_ia ia ia ia_meter 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_iab iab iab iab_meter 0 sky130_fd_pr__nfet_01v8 w=10 l=2
vidc_meter idc_meter 0 0
vio1_meter io1_meter 0 0
vio2_meter io2_meter 0 0
vior_meter ior_meter 0 0
via_meter ia_meter 0 0
viab_meter iab_meter 0 0
vith_node ith 0 dc 0.6 pwl(0 0.6)
vis1_node is1 0 dc 0.2 pwl(0 0.2)
vis2_node is2 0 dc 0.2 pwl(0 0.2)
visr_node isr 0 dc 0.2 pwl(0 0.2)

.control
set num_threads=1

* code 0
op
let high = v(vdd)
set high = $&high
let io1_0 = i(vio1_meter)
set io1_0 = $&io1_0

* code 63
alter vb5_drive dc = $high
alter vb4_drive dc = $high
alter vb3_drive dc = $high
alter vb2_drive dc = $high
alter vb1_drive dc = $high
alter vb0_drive dc = $high
op
let io1_63 = i(vio1_meter)
set io1_63 = $&io1_63

* code 28, calibration outputs on
alter vb5_drive dc = 0
alter vb1_drive dc = 0
alter vb0_drive dc = 0
op
let io1_28 = i(vio1_meter)
set io1_28 = $&io1_28
let span_down_pct = 100 * (1 - $io1_0 / io1_28)
let span_up_pct = 100 * ($io1_63 / io1_28 - 1)
let io1_na = io1_28 * 1e9
let idc_na = i(vidc_meter) * 1e9
let ratio_io2 = i(vio2_meter) / io1_28
let ratio_ior = i(vior_meter) / io1_28
let ratio_ia = i(via_meter) / i(vior_meter)
let ratio_ib = (i(via_meter) + i(viab_meter)) / i(vior_meter)
let ratio_ith = i(vith_node) / i(vior_meter)
let ratio_is1 = -i(vis1_node) / io1_28
let ratio_is2 = -i(vis2_node) / i(vio2_meter)
let ratio_isr = -i(visr_node) / i(vior_meter)
print span_down_pct span_up_pct io1_na idc_na
print ratio_io2 ratio_ior ratio_ia ratio_ib ratio_ith ratio_is1 ratio_is2 ratio_isr

* output compliance at code 28
let ith_mid = i(vith_node)
set ith_mid = $&ith_mid
let is1_mid = i(vis1_node)
set is1_mid = $&is1_mid
alter vith_node dc = 0.2
alter vis1_node dc = 0.13
op
let ith_low = i(vith_node)
set ith_low = $&ith_low
let is1_low = i(vis1_node)
set is1_low = $&is1_low
alter vith_node dc = 1.1
alter vis1_node dc = 0.6
op
let ith_low_pct = 100 * ($ith_low / $ith_mid - 1)
let ith_high_pct = 100 * (i(vith_node) / $ith_mid - 1)
let is1_low_pct = 100 * ($is1_low / $is1_mid - 1)
let is1_high_pct = 100 * (i(vis1_node) / $is1_mid - 1)
print ith_low_pct ith_high_pct is1_low_pct is1_high_pct
alter vith_node dc = 0.6
alter vis1_node dc = 0.2

* code 28, calibration off
alter vcal_drive dc = 0
op
let idle_shift_pct = 100 * (i(vio1_meter) / $io1_28 - 1)
let idd_bias_na = i(vbias_supply) * 1e9
let idd_dac_na = i(vdac_supply) * 1e9
let idd_na = idd_bias_na + idd_dac_na
print idd_na idd_bias_na idd_dac_na idle_shift_pct

* code steps, calibration on
* Gear integration, because trapezoidal steps ring on the diode loads and show up as a false
* overshoot. Overshoot is read from 2 us after each edge, which leaves out the edge's own
* feedthrough spike of a few ns.
alter vcal_drive dc = $high
option method=gear
tran 1u 7.2m
let io1 = i(vio1_meter)
let sink = -i(vis1_node)

* one-LSB steps, 28 to 29 and back
let lsb_low = -1
let lsb_high = -1
let lsb_end = -1
let lsb_peak = -1
let lsb_dip = -1
meas tran lsb_low avg io1 from=350u to=400u
meas tran lsb_high avg io1 from=750u to=800u
meas tran lsb_end avg io1 from=1150u to=1200u
meas tran lsb_peak max io1 from=402u to=800u
meas tran lsb_dip min io1 from=802u to=1200u
if lsb_low > 0 & lsb_high > 0 & lsb_end > 0 & lsb_peak > 0 & lsb_dip > 0
  let overshoot_up = 100 * (lsb_peak - lsb_high) / (lsb_high - lsb_low)
  let overshoot_down = 100 * (lsb_end - lsb_dip) / (lsb_high - lsb_end)
  let overshoot_pct = max(overshoot_up, overshoot_down)
  print overshoot_up overshoot_down overshoot_pct
end

* 16-code steps: 20 to 36 and back, then 31 to 47 and back
let settle16_us = 0
let sink16_us = 0
let settle_count = 0
let sink_count = 0
foreach start 2.2e-3 3.2e-3 5.2e-3 6.2e-3
  let window_end = $start + 1e-3
  let final_from = window_end - 50e-6
  set window_end = $&window_end
  set final_from = $&final_from
  let io1_final = -1
  let sink_final = -1
  meas tran io1_final avg io1 from=$final_from to=$window_end
  meas tran sink_final avg sink from=$final_from to=$window_end
  let io1_done = -1
  let sink_done = -1
  if io1_final > 0
    let io1_error = abs(io1 / io1_final - 1)
    meas tran io1_done when io1_error=0.001 cross=last from=$start to=$window_end
  end
  if sink_final > 0
    let sink_error = abs(sink / sink_final - 1)
    meas tran sink_done when sink_error=0.001 cross=last from=$start to=$window_end
  end
  if io1_done > 0
    let settle16_us = max(settle16_us, (io1_done - $start) * 1e6)
    let settle_count = settle_count + 1
  end
  if sink_done > 0
    let sink16_us = max(sink16_us, (sink_done - $start) * 1e6)
    let sink_count = sink_count + 1
  end
end
if settle_count = 4
  print settle16_us
end
if sink_count = 4
  print sink16_us
end

* power-up from a supply ramp
* Supply, reference, cal_en, b5 and the held output nodes all ramp from zero in 100 us, the
* other bits stay low. Every output must then settle within 0.5% of its value at the end of the run.
alter @vsupply[pwl] = [ 0 0 100u $high ]
alter @ireference[pwl] = [ 0 0 100u 20n ]
alter @vcal_drive[pwl] = [ 0 0 100u $high ]
alter @vb5_drive[pwl] = [ 0 0 100u $high ]
alter @vb4_drive[pwl] = [ 0 0 ]
alter @vb3_drive[pwl] = [ 0 0 ]
alter @vb2_drive[pwl] = [ 0 0 ]
alter @vb1_drive[pwl] = [ 0 0 ]
alter @vb0_drive[pwl] = [ 0 0 ]
alter @vith_node[pwl] = [ 0 0 100u 0.6 ]
alter @vis1_node[pwl] = [ 0 0 100u 0.2 ]
alter @vis2_node[pwl] = [ 0 0 100u 0.2 ]
alter @visr_node[pwl] = [ 0 0 100u 0.2 ]
tran 2u 4m
let io1 = i(vio1_meter)
let ior = i(vior_meter)
let ia = i(via_meter)
let ith = i(vith_node)
let sink = -i(vis1_node)
let startup_us = 0
let startup_count = 0
foreach output io1 ior ia ith sink
  let final = -1
  meas tran final avg $output from=3.9m to=4m
  let done = -1
  if final > 0
    let error = abs($output / final - 1)
    meas tran done when error=0.005 cross=last from=0 to=4m
  end
  if done > 0
    let startup_us = max(startup_us, done * 1e6)
    let startup_count = startup_count + 1
  end
end
if startup_count = 5
  print startup_us
end
.endc
.end
