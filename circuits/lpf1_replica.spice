* lpf1_replica: first-order copy of the lossy cell, stepped during calibration
*
* C*nUT*dIr/dt = Ior*(Iin - Ir), Iin steps from Ia = Ior/2 to Ib = 8*Ior, and the comparator
* trips at Ith = 4.25*Ior, half way, tau_r*ln(2) after the step.
* A gain error of the replica, or of Ith against the step, moves the crossing by
* (Ib + Ia)/((Ib - Ia)*ln 2) times itself, so Ia is kept low to hold that at 1.64. The input
* node then swings further at the step, and its delay follows gate capacitance rather than
* the MIM, so the corners spread more.

.subckt lpf1_replica vdd vss vcas ior xr ia iab step out

* input diode
* eight ground units, 12 to 192 nA keeps IC near 0.05
xmdr  ia ia vss vss    sky130_fd_pr__nfet_01v8 w=160 l=10 as=23.2 ad=23.2 ps=161 pd=161

* current steering of Ib - Ia
* The dump diode holds iab near the input level, so the switch moves little charge.
xsw1  iab step ia vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xsw2  iab stepb dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xmdd  dump dump vss vss sky130_fd_pr__nfet_01v8 w=160 l=10 as=46.4 ad=46.4 ps=320.6 pd=320.6
xinvp stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xinvn stepb step vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6

* loop, one p-well on xr
* Eight shift units as four parallel by two in series, so VGS and with it the diode's VDS is
* about 30 mV more than with eight in parallel. Shared drains keep the junction leakage into
* xr down.
xm2ra1 dr ia m2ra xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2ra2 m2ra ia xr xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2rb1 dr ia m2rb xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2rb2 m2rb ia xr xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2rc1 dr ia m2rc xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2rc2 m2rc ia xr xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2rd1 dr ia m2rd xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm2rd2 m2rd ia xr xr    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3ra1 ior ior m3ra xr  sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3ra2 m3ra ior xr xr   sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3rb1 ior ior m3rb xr  sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3rb2 m3rb ior xr xr   sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3rc1 ior ior m3rc xr  sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3rc2 m3rc ior xr xr   sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3rd1 ior ior m3rd xr  sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xm3rd2 m3rd ior xr xr   sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
xc2r  vdd vcas dr vss  sky130_fd_pr__nfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.6 pd=320.6

* capacitor, same units as the filter
xcra  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcrb  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcrc  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcrd  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110

* output, pulls Ir straight out of the comparator node
xm4r  do ior vss vss   sky130_fd_pr__nfet_01v8 w=160 l=10 as=23.2 ad=23.2 ps=161 pd=161
xc4r  out vcas do vss  sky130_fd_pr__nfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.6 pd=320.6

* well diodes, estimated
* Plain diode with the kit's pw2dn junction values and cj from the corner, because the kit's own
* subcircuit stalls ngspice at nanoamps. The xr pocket takes the drawn x1 pocket's area and
* perimeter, so the replica carries the core's well junction for each unit of MIM.
.model pwell_dnw d is=1.47e-17 jsw=7.4e-18 n=1.08 cj={sw_pw_dnw_cj*1e-12} mj=0.34 vj=0.59 cjsw=3.7e-16 mjsw=0.23 vjsw=0.53 eg=1.17 xti=3 tnom=30
dwellr xr vdd pwell_dnw area=10927 pj=514
dwell0 vss vdd pwell_dnw area=6000 pj=400
xdnw  vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=25000 perim=700

* leakage trim
* An n+ diffusion in the grounded p-well draws out about what the xr well and the shift
* units' drains leak in at 70 C.
xtrimr vss xr sky130_fd_pr__diode_pw2nd_05v5 area=520 perim=120

* wire loads, estimated
* xr takes the 0.78 pF that extraction gives x1 of the drawn core, well overlap left out.
cwia  ia  vss 80f
cwb   ior vss 60f
cwx   xr  vss 780f
cwout out vss 50f
cwdr  dr  vss 40f
.ends lpf1_replica
