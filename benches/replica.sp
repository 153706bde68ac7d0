lpf1_replica: half-step time against C*n*UT*ln2/Ior with bench currents

vsupply vdd 0 {vdd}

* replica currents, all from Ior
.param ior=26n
iior vdd ior {ior}
iia vdd ia {0.5*ior}
iiab vdd iab {7.5*ior}
ixr xr 0 {2*ior}

* cascode bias, a copy of the core's diode stack fed 10 nA
icas vdd vcas 10n
xstack_top vcas vcas stack_low 0 sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
xstack_low stack_low stack_low 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.6 pd=40.6

* step from the logic, 1 kohm and 20 ns edge
.param tstep=50u
vstep_drive step_drive 0 pwl(0 0 {tstep} 0 {tstep+20n} {vdd})
rstep step_drive step 1k
cstep step 0 20f

* comparator node held at 0.6 V
vnode node 0 0.6
vout_meter node out 0

xdut vdd 0 vcas ior xr ia iab step out lpf1_replica

* slope factor, two ground units at the output device's current density and 10% apart
.param unit_current={4.25*ior/8}
islope1 vdd slope1 {unit_current}
islope2 vdd slope2 {1.1*unit_current}
xslope1 slope1 slope1 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.6 pd=40.6
xslope2 slope2 slope2 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 as=5.8 ad=5.8 ps=40.6 pd=40.6

* one MIM unit for its value at this corner
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=110 l=110

.control
set num_threads=1

op
let nut_mv = 1000 * (v(slope2) - v(slope1)) / ln(1.1)
let ior_amps = @iior[dc]
set nut_value = $&nut_mv
set ior_value = $&ior_amps

ac lin 1 1k 1k
let cap_pf = 4e12 * mag(i(vmim)) / (2*pi*1k)
set cap_value = $&cap_pf

tran 0.5u 1.3m
let ir = i(vout_meter) / $ior_value
meas tran level_before avg ir from=30u to=50u
meas tran level_after avg ir from=1.25m to=1.3m
meas tran t_cross when ir=4.25 rise=1
let t_half_us = 1e6 * (t_cross - 50u)
let nut_mv = $nut_value
let cap_pf = $cap_value
let tau_ideal_us = 1e6 * cap_pf * 1e-12 * nut_mv * 1e-3 / $ior_value
let tau_ratio = t_half_us / (tau_ideal_us * ln(2))
print nut_mv cap_pf tau_ideal_us
print t_half_us tau_ratio level_before level_after

* junction leakage into xr at 70 C
option temp=70
op
let leak_xr_pa = -1e12*(@d.xdut.dwellr[id] + 4*@m.xdut.xm2ra1.msky130_fd_pr__nfet_01v8[ibd] - @d.xdut.xtrimr.dsky130_fd_pr__diode_pw2nd_05v5[id])
print leak_xr_pa
.endc
.end
