* class-AB current splitter: Ip - In = iin and Ip*In = Iq^2

* The loop xq1, xq2 against xdp, xfn sets Ip*In = Iq^2 (the same ground and shift units
* as the filter core, every body at its own source in a p-well of the deep n-well). The
* current law at in gives Ip - In = iin whatever the loop's mismatch, so the loop's own
* errors move only the common mode Ip + In. Each branch is then turned by a cascoded pMOS
* mirror that sources it into its core's input node.
.subckt current_splitter vdd vss iq in outp outn pcas

* translinear loop
xq1  q1 q1 vss vss  sky130_fd_pr__nfet_01v8 w=80 l=20 as=23.2 ad=23.2 ps=160.6 pd=160.6
* ground unit, 1,600 um2, Iq from the bias mirror
xq2  iq iq q1 q1    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit, its well on q1, lifts iq to two VGS so xfn has room below the pMOS mirror
xdp  dcd in vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 as=23.2 ad=23.2 ps=160.6 pd=160.6
* ground unit as the input diode, carries Ip; matched to xq1 and xcp
xcd  in q1 dcd dcd  sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit as the diode's cascode, holds dcd one shift-unit VGS below q1, about 0.15 V
xfn  dn iq in in    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit, carries In = Ip - iin straight into its pMOS mirror, its well on in

* copy of Ip
* The copy and its cascode repeat the diode and its cascode, so xcp sits at exactly the VDS
* of xdp. With the cascode's gate on iq instead, xcp sat nUT*ln(Ip/In) below xdp, and the
* branch gains differed by 1.5% at full scale.
xcp  dcp in vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 as=23.2 ad=23.2 ps=160.6 pd=160.6
* ground unit, 1,600 um2 so the pair xdp, xcp adds about 0.3% sigma to the branch gain
xcc  dp q1 dcp dcp  sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2

* pMOS mirrors, the same in both branches
xpd_p  spd_p dp vdd vdd    sky130_fd_pr__pfet_01v8 w=100 l=20 as=29 ad=29 ps=200.6 pd=200.6
* 2,000 um2 each, about 0.5% sigma for a pair; about 10 pF of gate puts the mirror's pole
* near 5 kHz at 10 nA, which keeps its share of THD small
xpdc_p dp pcas spd_p vdd   sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
* cascode on the core's pMOS cascode line, as in the core's I1 mirror
xpo_p  spo_p dp vdd vdd    sky130_fd_pr__pfet_01v8 w=100 l=20 as=29 ad=29 ps=200.6 pd=200.6
xpoc_p outp pcas spo_p vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
xpd_n  spd_n dn vdd vdd    sky130_fd_pr__pfet_01v8 w=100 l=20 as=29 ad=29 ps=200.6 pd=200.6
xpdc_n dn pcas spd_n vdd   sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
xpo_n  spo_n dn vdd vdd    sky130_fd_pr__pfet_01v8 w=100 l=20 as=29 ad=29 ps=200.6 pd=200.6
xpoc_n outn pcas spo_n vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6

* wells, estimated
* Each shift unit sits in a p-well pocket of about 420 by 5 um with its taps, in a deep
* n-well on vdd, as in the core.
dwell_q1 q1 vdd splitter_pwell area=2100 pj=850
dwell_in in vdd splitter_pwell area=2100 pj=850
dwell_dcd dcd vdd splitter_pwell area=2100 pj=850
dwell_dcp dcp vdd splitter_pwell area=2100 pj=850
.model splitter_pwell d is=1.47e-17 jsw=7.4e-18 n=1.08 cj={sw_pw_dnw_cj*1e-12} mj=0.34 vj=0.59 cjsw=3.7e-16 mjsw=0.23 vjsw=0.53 eg=1.17 xti=3 tnom=30

* wiring, estimated
cwire_in in vss 0.1p
cwire_iq iq vss 0.1p
cwire_q1 q1 vss 0.1p
cwire_dp dp vss 0.1p
cwire_dn dn vss 0.1p
cwire_outp outp vss 0.2p
cwire_outn outn vss 0.2p
.ends current_splitter
