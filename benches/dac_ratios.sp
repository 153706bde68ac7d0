dac6 and bias_mirror: output ratios at code 28 with cal_en high, and one LSB above

* supplies, one ammeter for each block
vsupply vdd 0 dc {vdd}
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0

* reference sink, bench equipment: an ideal 20 nA into a long cascoded nMOS mirror
ireference vdd reference_diode dc 20n
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20

xbias vdd_bias 0 iref idac idc icas pcas 0 iq icas_ab bias_mirror
xcas_load icas icas 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2
xdac vdd_dac 0 idac cal_en b5 b4 b3 b2 b1 b0 io1 io2 ior ia iab ith is1 is2 isr 0 io1b io2b is1b is2b dac6

* code 28 and cal_en, through 1 kohm
vcal_drive cal_drive 0 dc {vdd}
vb5_drive b5_drive 0 dc 0
vb4_drive b4_drive 0 dc {vdd}
vb3_drive b3_drive 0 dc {vdd}
vb2_drive b2_drive 0 dc {vdd}
vb1_drive b1_drive 0 dc 0
vb0_drive b0_drive 0 dc 0
rcal cal_drive cal_en 1k
rb5 b5_drive b5 1k
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k

* loads: filter and replica diodes, comparator node, sink nodes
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
vith_node ith 0 dc 0.6
vis1_node is1 0 dc 0.2
vis2_node is2 0 dc 0.2
visr_node isr 0 dc 0.2

.control
set num_threads=1

* code 28
op
let high = v(vdd)
set high = $&high
let io1_28 = i(vio1_meter)
set io1_28 = $&io1_28
let io1_na = io1_28 * 1e9
let ior_na = i(vior_meter) * 1e9
let ratio_io2 = i(vio2_meter) / io1_28
let ratio_ior = i(vior_meter) / io1_28
let ratio_ia = i(via_meter) / i(vior_meter)
let ratio_ib = (i(via_meter) + i(viab_meter)) / i(vior_meter)
let ratio_ith = i(vith_node) / i(vior_meter)
let ratio_is1 = -i(vis1_node) / io1_28
let ratio_is2 = -i(vis2_node) / i(vio2_meter)
let ratio_isr = -i(visr_node) / i(vior_meter)
print io1_na ior_na
print ratio_io2 ratio_ior ratio_ia ratio_ib ratio_ith ratio_is1 ratio_is2 ratio_isr

* code 29, for the step of Io1 at the typical code
alter vb0_drive dc = $high
op
let lsb_pct = 100 * (i(vio1_meter) / $io1_28 - 1)
print lsb_pct
.endc
.end
