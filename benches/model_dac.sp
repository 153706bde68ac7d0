dac6 and bias_mirror: every output at five codes with cal_en high, for the model

vsupply vdd 0 dc {vdd}

* reference sink, bench equipment: an ideal iref into a long cascoded nMOS mirror
.param iref=20n
ireference vdd reference_diode dc {iref}
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20

xbias vdd 0 iref idac idc icas pcas 0 iq icas_ab bias_mirror
xcas_load icas icas 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2
xdac vdd 0 idac cal_en b5 b4 b3 b2 b1 b0 io1 io2 ior ia iab ith is1 is2 isr 0 io1b io2b is1b is2b dac6

* code and cal_en, through 1 kohm
vcal_drive cal_drive 0 dc {vdd}
vb5_drive b5_drive 0 dc 0
vb4_drive b4_drive 0 dc 0
vb3_drive b3_drive 0 dc 0
vb2_drive b2_drive 0 dc 0
vb1_drive b1_drive 0 dc 0
vb0_drive b0_drive 0 dc 0
rcal cal_drive cal_en 1k
rb5 b5_drive b5 1k
rb4 b4_drive b4 1k
rb3 b3_drive b3 1k
rb2 b2_drive b2 1k
rb1 b1_drive b1 1k
rb0 b0_drive b0 1k

* loads: diodes for the sources, and Ith and the sinks held at the levels of the nodes they feed
.param v_ith=0.6 v_is1=0.2 v_is2=0.2 v_isr=0.2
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
vith_node ith 0 dc {v_ith}
vis1_node is1 0 dc {v_is1}
vis2_node is2 0 dc {v_is2}
visr_node isr 0 dc {v_isr}

.control
set num_threads=1
op
let high = v(vdd)
set high = $&high

* outputs in nA, sinks as positive currents
foreach code 0 16 32 48 63
  let value = $code
  let bit5 = floor(value/32)
  let bit4 = floor(value/16) - 2*floor(value/32)
  let bit3 = floor(value/8) - 2*floor(value/16)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit0 = value - 2*floor(value/2)
  alter vb5_drive dc = $&bit5 * $high
  alter vb4_drive dc = $&bit4 * $high
  alter vb3_drive dc = $&bit3 * $high
  alter vb2_drive dc = $&bit2 * $high
  alter vb1_drive dc = $&bit1 * $high
  alter vb0_drive dc = $&bit0 * $high
  op
  let io1 = 1e9*i(vio1_meter)
  let io2 = 1e9*i(vio2_meter)
  let ior = 1e9*i(vior_meter)
  let ia = 1e9*i(via_meter)
  let ib = 1e9*(i(via_meter) + i(viab_meter))
  let ith = 1e9*i(vith_node)
  let is1 = -1e9*i(vis1_node)
  let is2 = -1e9*i(vis2_node)
  let isr = -1e9*i(visr_node)
  let idc = 1e9*i(vidc_meter)
  echo "io1_$code = $&io1"
  echo "io2_$code = $&io2"
  echo "ior_$code = $&ior"
  echo "ia_$code = $&ia"
  echo "ib_$code = $&ib"
  echo "ith_$code = $&ith"
  echo "is1_$code = $&is1"
  echo "is2_$code = $&is2"
  echo "isr_$code = $&isr"
  echo "idc_$code = $&idc"
end
.endc
.end
