lpf2_core fed by bias_mirror and dac6 at one code after calibration: .noise at the quiescent point

vsupply vdd 0 {vdd}
.include ../circuits/lpf2_core_placed.spice

* ngspice refuses .noise under KLU ("not (yet) supported"), so the deck asks for
* Sparse in case an init file makes KLU the default.
.options sparse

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

* input: Idc from the bias mirror, and the small signal from a 10 Gohm, 1 pF bench source
iin 0 source dc 0 ac 1
rsource source 0 10g
csource source 0 1p
vin_meter source in 0
vdc_meter idc in 0

* next stage held at 0.8 V through a noiseless 100 kohm, as in the noise testbench,
* because .noise needs a voltage at the output
vload load 0 0.8
rload load outm 100k noisy=0
cload outm 0 1p
vout_meter outm out 0

xdut vdd 0 in out b1 b2 x1 x2 vcas pcas lpf2_core_placed

.control
set num_threads=1
op
let idc_na = 1e9*i(vdc_meter)
echo "idc_na = $&idc_na"

* spectrum, output and input-referred, written for the records
noise v(outm) iin dec 20 0.5 2k
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* ngspice's own totals, as the noise testbench takes them. Its dec sweep stops at
* the last point below 250 Hz, which is 223 Hz at 20 points a decade.
noise v(outm) iin dec 20 0.5 250 1
let output_noise_v = onoise_total
let input_noise_a = inoise_total
echo "output_noise_v = $&output_noise_v"
echo "input_noise_a = $&input_noise_a"

* current gain at 50 Hz, for the signal
ac lin 1 50 50
let gain_50 = mag(v(outm))/100k
echo "gain_50 = $&gain_50"
.endc
.end
