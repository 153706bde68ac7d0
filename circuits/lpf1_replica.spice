* lpf1_replica: first-order copy of the lossy cell, stepped during calibration
*
* Eight filter units in parallel on every loop device, so the replica runs at Ior = 6*Io1
* with the current density, node voltages and VDS of the filter's lossy cell.
* C*nUT*dIr/dt = Ior*(Iin - Ir), Iin steps from Ia = 2*Ior to Ib = 8*Ior, and the comparator
* trips at Ith = 5*Ior, half way, tau_r*ln(2) after the step.

.subckt lpf1_replica vdd vss vcas ior xr ia iab step out

* input diode, Ia always, iab steered in by step
xmdr  ia ia vss vss    sky130_fd_pr__nfet_01v8 w=160 l=10 as=46.4 ad=46.4 ps=320.6 pd=320.6
* eight ground units, 48 to 192 nA keeps IC near 0.05

* current steering of Ib - Ia; the dump diode holds iab near the input level, so the
* switch moves little charge when it changes over
xsw1  iab step ia vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xsw2  iab stepb dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xmdd  dump dump vss vss sky130_fd_pr__nfet_01v8 w=160 l=10 as=46.4 ad=46.4 ps=320.6 pd=320.6
* copy of the input diode
xinvp stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xinvn stepb step vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6

* loop: shift units in four instances of two units, sharing the xr well
xm2ra dr ia xr xr      sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm2rb dr ia xr xr      sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm2rc dr ia xr xr      sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm2rd dr ia xr xr      sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm3ra ior ior xr xr    sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm3rb ior ior xr xr    sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm3rc ior ior xr xr    sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xm3rd ior ior xr xr    sky130_fd_pr__nfet_01v8 w=800 l=2 as=232 ad=232 ps=1600.6 pd=1600.6
xc2r  vdd vcas dr vss  sky130_fd_pr__nfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.6 pd=320.6
* eight cascode units, holds the shift units' VDS near that of xm3r

* capacitor, same units as the filter
xcra  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcrb  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcrc  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xcrd  xr vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110


* output, pulls Ir straight out of the comparator node
xm4r  do ior vss vss   sky130_fd_pr__nfet_01v8 w=160 l=10 as=46.4 ad=46.4 ps=320.6 pd=320.6
xc4r  out vcas do vss  sky130_fd_pr__nfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.6 pd=320.6

* well diodes, estimated
.model pwell_dnw d is=1.47e-17 jsw=7.4e-18 n=1.08 cj=3.8e-16 mj=0.34 vj=0.59 cjsw=3.7e-16 mjsw=0.23 vjsw=0.53 eg=1.17 xti=3 tnom=30
dwellr xr vdd pwell_dnw area=16000 pj=700
dwell0 vss vdd pwell_dnw area=4000 pj=300
xdnw  vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=25000 perim=700

* wire loads, estimated
cwia  ia  vss 80f
cwb   ior vss 60f
cwx   xr  vss 200f
cwout out vss 50f
cwdr  dr  vss 40f
.ends lpf1_replica
