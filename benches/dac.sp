dac6 and bias_mirror at codes 0, 28 and 63

* supplies, one ammeter for each block
vsupply vdd 0 {vdd}
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0

* reference sink, bench equipment: an ideal 20 nA into a long cascoded nMOS mirror
ireference vdd reference_diode 20n
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20

xbias vdd_bias 0 iref idac idc icas bias_mirror
xcas_load icas icas 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2
xdac vdd_dac 0 idac cal_en b5 b4 b3 b2 b1 b0 io1 io2 ior ia iab ith is1 is2 isr dac6

* code and cal_en drivers, 1 kohm and 20 ns edges
.param edge=20n
vcal_drive cal_drive 0 dc {vdd}
rcal cal_drive cal_en 1k
ccal cal_en 0 20f
vb5_drive b5_drive 0 dc 0 pwl(0 0 200u 0 {200u+edge} {vdd} 2.2m {vdd} {2.2m+edge} 0)
vb4_drive b4_drive 0 dc 0 pwl(0 0 200u 0 {200u+edge} {vdd} 2.2m {vdd} {2.2m+edge} 0)
vb3_drive b3_drive 0 dc 0 pwl(0 0 200u 0 {200u+edge} {vdd} 2.2m {vdd} {2.2m+edge} 0)
vb2_drive b2_drive 0 dc 0 pwl(0 0 200u 0 {200u+edge} {vdd} 2.2m {vdd} {2.2m+edge} 0)
vb1_drive b1_drive 0 dc 0 pwl(0 0 200u 0 {200u+edge} {vdd} 2.2m {vdd} {2.2m+edge} 0)
vb0_drive b0_drive 0 dc 0 pwl(0 0 200u 0 {200u+edge} {vdd} 2.2m {vdd} {2.2m+edge} 0)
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
vith_node ith 0 0.6
vis1_node is1 0 0.2
vis2_node is2 0 0.2
visr_node isr 0 0.2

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
let idd_bias_na = i(vbias_supply) * 1e9
let idd_dac_na = i(vdac_supply) * 1e9
let idd_na = idd_bias_na + idd_dac_na
print idd_na idd_bias_na idd_dac_na

* code steps 0 to 63 and back, calibration on
alter vcal_drive dc = $high
alter vb4_drive dc = 0
alter vb3_drive dc = 0
alter vb2_drive dc = 0
tran 2u 4.2m
let io1 = i(vio1_meter)
meas tran io1_high avg io1 from=2.1m to=2.2m
meas tran io1_low avg io1 from=4.1m to=4.2m
let rise_error = abs(io1 / io1_high - 1)
let fall_error = abs(io1 / io1_low - 1)
let rise_done = -1
let fall_done = -1
meas tran rise_done when rise_error=0.005 cross=last from=200u to=2.2m
meas tran fall_done when fall_error=0.005 cross=last from=2.2m to=4.2m
let sink = -i(vis1_node)
meas tran sink_high avg sink from=2.1m to=2.2m
meas tran sink_low avg sink from=4.1m to=4.2m
let sink_rise_error = abs(sink / sink_high - 1)
let sink_fall_error = abs(sink / sink_low - 1)
let sink_rise_done = -1
let sink_fall_done = -1
meas tran sink_rise_done when sink_rise_error=0.005 cross=last from=200u to=2.2m
meas tran sink_fall_done when sink_fall_error=0.005 cross=last from=2.2m to=4.2m
if rise_done > 0
  if fall_done > 0
    let rise_us = (rise_done - 200u) * 1e6
    let fall_us = (fall_done - 2.2m) * 1e6
    let settle_us = max(rise_us, fall_us)
    print rise_us fall_us settle_us
  end
end
if sink_rise_done > 0
  if sink_fall_done > 0
    let sink_settle_us = max(sink_rise_done - 200u, sink_fall_done - 2.2m) * 1e6
    print sink_settle_us
  end
end
.endc
.end
