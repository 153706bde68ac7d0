lpf2_core: DC gains of the two cores fed by bias_mirror and dac6 at code 32, ab_en high

vsupply vdd 0 {vdd}
.include ../circuits/lpf2_core_placed.spice

* reference sink, bench equipment: an ideal 20 nA into a long cascoded nMOS mirror
ireference vdd reference_diode dc 20n
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* code 32, calibration over, class AB, through 1 kohm
vhigh high 0 {vdd}
rcode5 high code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rcal 0 cal_en 1k
rab high ab_en 1k

* Both cores take their sources and sinks from one DAC, as in the analog top, so the errors
* they share (reference, fan line, sink reference) drop out of their difference.
xbias vdd 0 iref idac in_p vcas pcas ab_en iq vcas_n bias_mirror
xdac vdd 0 idac cal_en code5 code4 code3 code2 code1 code0 b1 b2 ior ia iab ith x1 x2 isr ab_en b1_n b2_n x1_n x2_n dac6

* splitter's Iq diode and the replica outputs, off after calibration, into diodes and held nodes
xload_iq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload_ior ior ior 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload_ia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xload_iab iab iab 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
vith_node ith 0 0.6
visr_node isr 0 0.15

* inputs, the branch currents from 10 Gohm bench sources
iin_p 0 drive dc 10n
vdrive drive source_p 0
rsource_p source_p 0 10g
vin_p_meter source_p in_p 0
fin_n 0 source_n vdrive 1
rsource_n source_n 0 10g
vin_n_meter source_n in_n 0

* outputs, the first at the iout level and the second at the output mirror's input
vload_p load_p 0 0.8
vout_p_meter load_p out_p 0
vload_n load_n 0 0.96
vout_n_meter load_n out_n 0

xcore_p vdd 0 in_p out_p b1 b2 x1 x2 vcas pcas lpf2_core_placed
xcore_n vdd 0 in_n out_n b1_n b2_n x1_n x2_n vcas_n pcas lpf2_core_placed

* Both inputs take 5, 10 and 20 nA, the branch currents of ab_branches, and each gain is a ratio
* of second differences, so the cores' curvature counts as it does in the analog top.
.control
set num_threads=1
save vin_p_meter#branch vin_n_meter#branch vout_p_meter#branch vout_n_meter#branch
dc iin_p 5n 20n 2.5n
let input_p = i(vin_p_meter)
let input_n = i(vin_n_meter)
let output_p = i(vout_p_meter)
let output_n = i(vout_n_meter)
let gain_core_p = (output_p[6] + output_p[0] - 2*output_p[2]) / (input_p[6] + input_p[0] - 2*input_p[2])
let gain_core_n = (output_n[6] + output_n[0] - 2*output_n[2]) / (input_n[6] + input_n[0] - 2*input_n[2])
let delta_cores_pct = 200 * (gain_core_p - gain_core_n) / (gain_core_p + gain_core_n)
print gain_core_p gain_core_n delta_cores_pct
.endc
.end
