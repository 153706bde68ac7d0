lpf2_core fed by bias_mirror and dac6 at one code after calibration: a 50 Hz tone of m*Idc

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

* input: Idc from the bias mirror, and the tone from a 10 Gohm, 1 pF bench source
.param m=0.5 tone=50 stop=80m step=20u
.csparam m={m} tone={tone} stop={stop} step={step}
iin 0 source dc 0 sin(0 1n {tone} 0)
rsource source 0 10g
csource source 0 1p
vin_meter source in 0
vdc_meter idc in 0

* next stage held at 0.8 V
vload load 0 0.8
vout_meter out load 0

xdut vdd 0 in out b1 b2 x1 x2 vcas pcas lpf2_core_placed

.control
set num_threads=1

* the tone's peak is m times the Idc of the operating point, Idc printed in nA
op
let idc = i(vdc_meter)
let peak = m * idc
let idc_na = 1e9 * idc
echo "idc = $&idc_na"
alter @iin[sin] = [ 0 $&peak $&tone 0 ]

tran $&step $&stop 0 $&step
let iin_a = i(vin_meter)
let iout_a = -i(vout_meter)
linearize iin_a iout_a
wrdata thd.dat iin_a iout_a
.endc
.end
