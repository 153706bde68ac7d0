* input steering between class A and class AB

* In class A the signal pin feeds the first core's input node beside Idc, and in class AB
* it feeds the splitter. Both nodes sit one ground-unit VGS above vss, about 0.4 V, where
* an nMOS switch is on with a gate at vdd and off with the gate at vss.
.subckt mode_steering vdd vss ab_en iin core_in split_in
xinverter_n ab_off ab_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter_p ab_off ab_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclass_a  iin ab_off core_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, so its junctions leak well under 1 pA into the nanoamp nodes at 70 C
xclass_ab iin ab_en split_in vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring, estimated
cwire_ab_off ab_off vss 0.01p
cwire_iin iin vss 0.1p
.ends mode_steering
