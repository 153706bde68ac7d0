* a made-up extracted core for the leakage bench's tests
.subckt lpf2_core vdd vss in out b1 b2 x1 x2 vcas pcas
X0 x1 cl x1 x1 sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.29 as=1.16k ps=8.0464k w=50 l=2
X1 x1 in d21 x1 sky130_fd_pr__nfet_01v8 ad=14.5 pd=100.58 as=7.25 ps=50.29 w=50 l=2
X14 b1 b1 x1 x1 sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.29
+ as=7.25 ps=50.29 w=50 l=2
X22 x2 vcas vcas vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=2
X56 vss x1 sky130_fd_pr__diode_pw2nd_05v5 perim=70 area=300
X80 x1 vss sky130_fd_pr__cap_mim_m3_1 l=110 w=110
C0 x1 vdd 1.3p
.ends
