lpf1_replica fed by bias_mirror and dac6 at one code: half-step crossing of Ith

vsupply vdd 0 {vdd}

* reference sink, bench equipment: an ideal 20 nA into a long cascoded nMOS mirror
.param iref=20n
ireference vdd reference_diode dc {iref}
xbench_diode reference_diode reference_diode reference_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low reference_low reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref reference_diode reference_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low reference_sink reference_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bias and DAC as in the analog top, calibration on
.param code=32
vcal cal_en 0 {vdd}
vcode5 code5 0 {vdd*floor(code/32)}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
xbias vdd 0 iref idac idc vcas pcas 0 iq icas_ab bias_mirror
xdac vdd 0 idac cal_en code5 code4 code3 code2 code1 code0 io1 io2 ior ia iab ith is1 is2 xr 0 io1b io2b is1b is2b dac6

* filter outputs of the DAC into diodes and held nodes
xload_io1 io1 io1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_io2 io2 io2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
xload_idc idc idc 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
vis1_node is1 0 0.17
vis2_node is2 0 0.15

* cascode bias, a copy of the core's diode stack fed by the bias mirror
xstack_top vcas vcas stack_low 0 sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
xstack_low stack_low stack_low 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6

* step from the logic, 1 kohm and 20 ns edge
.param tstep=100u
vstep_drive step_drive 0 pwl(0 0 {tstep} 0 {tstep+20n} {vdd})
rstep step_drive step 1k
cstep step 0 20f

* comparator node held at the comparator's rest level, Ith and Ir each through a meter
.param v_node=0.63
vnode node 0 {v_node}
vout_meter node out 0
vith_meter ith node 0

xdut vdd 0 vcas ior xr ia iab step out lpf1_replica

.control
set num_threads=1
save i(vout_meter) i(vith_meter)
tran 0.5u 900u
let margin = i(vout_meter) - i(vith_meter)
meas tran ith_before avg i(vith_meter) from=50u to=100u
meas tran t_cross when margin=0 rise=1 from=100u
let t_half_us = 1e6 * (t_cross - 100u)
let ith_na = 1e9 * ith_before
print t_half_us ith_na
.endc
.end
