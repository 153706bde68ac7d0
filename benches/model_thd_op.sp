lpf2_core fed by bias_mirror and dac6 at one code after calibration: device figures at rest

vsupply vdd 0 {vdd}
.include ../circuits/lpf2_core_placed.spice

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
xdac vdd 0 idac cal_en code5 code4 code3 code2 code1 code0 b1 b2 ior ia iab ith x1 x2 isr 0 io1b io2b is1b is2b dac6

* replica outputs, off after calibration, into diodes and held nodes
xload_ior ior ior 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_ia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_iab iab iab 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
vith_node ith 0 0.6
visr_node isr 0 0.15

* input: Idc from the bias mirror, and the 10 Gohm, 1 pF bench source at rest
.param c_source=1p
.csparam c_source={c_source}
rsource source 0 10g
csource source 0 {c_source}
vin_meter source in 0
vdc_meter idc in 0

* next stage held at 0.8 V
vload load 0 0.8
vout_meter out load 0

xdut vdd 0 in out b1 b2 x1 x2 vcas pcas lpf2_core_placed

.control
set num_threads=1
op

* Idc in nA
let idc = 1e9*i(vdc_meter)
echo "idc = $&idc"

* n*UT of each kind of unit, as Id/gm in V
let nut_ground = @m.xdut.xcore.xmf1.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xcore.xmf1.msky130_fd_pr__nfet_01v8[gm]
let nut_shift = @m.xdut.xcore.xm21.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xcore.xm21.msky130_fd_pr__nfet_01v8[gm]
let nut_cascode = @m.xdut.xcore.xcf1.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xcore.xcf1.msky130_fd_pr__nfet_01v8[gm]
let nut_mirror = @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[id] / @m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm]
echo "nut_ground = $&nut_ground"
echo "nut_shift = $&nut_shift"
echo "nut_cascode = $&nut_cascode"
echo "nut_mirror = $&nut_mirror"

* drain sensitivity gds/Id in 1/V; xmf2 has its drain on the input node, xm21 its source on x1
let lambda_ground = @m.xdut.xcore.xmf2.msky130_fd_pr__nfet_01v8[gds] / @m.xdut.xcore.xmf2.msky130_fd_pr__nfet_01v8[id]
let lambda_shift = @m.xdut.xcore.xm21.msky130_fd_pr__nfet_01v8[gds] / @m.xdut.xcore.xm21.msky130_fd_pr__nfet_01v8[id]
echo "lambda_ground = $&lambda_ground"
echo "lambda_shift = $&lambda_shift"

* gate capacitance in pF on the two log nodes that carry the signal
* The mirror gates have source and body on vdd. xm21 has source and body on x1, so its gate
* is counted apart from the grounded part of the input node.
let c_mirror = 1e12*(@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[cgg])
let c_input = 1e12*(@m.xdut.xcore.xmd1.msky130_fd_pr__nfet_01v8[cgg] + c_source)
let c_shift_gate = 1e12*@m.xdut.xcore.xm21.msky130_fd_pr__nfet_01v8[cgg]
echo "c_mirror = $&c_mirror"
echo "c_input = $&c_input"
echo "c_shift_gate = $&c_shift_gate"

* capacitor node levels in V, where the sinks sit on their curves
let v_x1 = v(x1)
let v_x2 = v(x2)
echo "v_x1 = $&v_x1"
echo "v_x2 = $&v_x2"
.endc
.end
