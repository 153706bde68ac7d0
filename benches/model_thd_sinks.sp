dac6 and bias_mirror at one code after calibration: the x1 and x2 sinks against the voltage on them

vsupply vdd 0 {vdd}

* reference sink, bench equipment: an ideal 20 nA into a long cascoded nMOS mirror
.param iref=20n
ireference vdd reference_diode dc {iref}
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bias and DAC as in the analog top, calibration over
.param code=32
vcal cal_en 0 0
vcode5 code5 0 {vdd*floor(code/32)}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
xbias vdd 0 iref idac idc vcas pcas 0 iq icas_ab bias_mirror
xdac vdd 0 idac cal_en code5 code4 code3 code2 code1 code0 io1 io2 ior ia iab ith is1 is2 isr 0 io1b io2b is1b is2b dac6

* outputs into diodes and held nodes, the sinks on swept sources
xload_io1 io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_io2 io2 io2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_idc idc idc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_ior ior ior 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_ia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_iab iab iab 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
vith_node ith 0 0.6
visr_node isr 0 0.15
vis1_node is1 0 0.17
vis2_node is2 0 0.15

.control
set num_threads=1

* sink currents in nA, every 10 mV from 10 to 300 mV
* Each point is an operating point of its own. A dc sweep, which starts each point from the last,
* came out up to 11 pA off near 100 mV, a kink in the curve that the model differentiates.
let millivolts = 10
while millivolts <= 300
  let volts = millivolts/1000
  alter vis1_node dc = $&volts
  alter vis2_node dc = $&volts
  op
  let is1 = -1e9*i(vis1_node)
  let is2 = -1e9*i(vis2_node)
  set label = $&millivolts
  echo "is1_$label = $&is1"
  echo "is2_$label = $&is2"
  let millivolts = millivolts + 10
end
.endc
.end
