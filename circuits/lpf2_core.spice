* lpf2_core: second-order log-domain low-pass, nMOS loops in deep n-well
*
* State-space form (states as currents, nUT = n*kT/q):
*   C*nUT*dI1/dt   = Io1*(Iin - Iout)     lossless, state node x1
*   C*nUT*dIout/dt = Io2*(I1 - Iout)      lossy, state node x2
* The lossless integrator is built as a lossy cell whose input diode carries
* Iin - Iout + I1, so its own loss term cancels. Each cell is the loop
* vA - vX - ... : diode(Iin) up, M2 down to X, M3 up to B, output device down,
* giving Iin*Io = I(M2)*Iout, and a sink of 2*Io at X leaves C*dVX/dt = Io*Iin/Iout - Io.
*
* Device units
*   ground unit: W=40 L=20 (W/L 2, 800 um2), IC about 0.04 at 10 nA, 0.33% sigma of current
*   shift unit : W=400 L=2 (W/L 200, 800 um2), holds VX = nUT*ln(100*Iout/Io) near 0.2 V
*                so the DAC sinks on x1 and x2 stay saturated
* The loop gain is (S_diode*S_shift)/(S_shift*S_ground) = 1 because both pairs use
* the same units. Every p-well is tied to its source; deep n-well to vdd.

.subckt lpf2_core vdd vss in out b1 b2 x1 x2 vcas pcas
.param dummy_w=800

* stage 1 (lossless), input summing node "in"
xmd1  in in vss vss  sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
* ground unit, diode for Iin - Iout + I1 (5 to 15 nA)
xm21  d21 in x1 x1   sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit, carries Io1*Ie/I1, shares the x1 well with xm31
xm31  b1 b1 x1 x1    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit, diode for Io1; gate and source move together, so its gate is not a load on b1
* Its drain stripes are contacted 0.29 um stripes, whose junction takes about 12 pA at 70 C
* from b1 into the x1 well, 0.2% of Io1; the trim diode takes it out of x1 again.
xc1a  x1 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xc1b  x1 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xc1c  x1 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xc1d  x1 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
* C1 = 4 x 24.9 pF of MIM, top plate on x1

* capacitor node dummies
* Channel and body on the capacitor node, gate on the static cl, so each sees the VGS of a
* loop shift unit at every corner and carries no current. They give x1 and x2 the replica's share of gate capacitance
* for each unit of MIM, which keeps the calibration true when the MIM moves and the gates do not.
xdum1a  x1 cl x1 x1  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum1b  x1 cl x1 x1  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum1c  x1 cl x1 x1  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum1d  x1 cl x1 x1  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum2a  x2 cl x2 x2  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum2b  x2 cl x2 x2  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum2c  x2 cl x2 x2  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}
xdum2d  x2 cl x2 x2  sky130_fd_pr__nfet_01v8 w={dummy_w} l=2 as={0.145*dummy_w} ad={0.145*dummy_w} ps={dummy_w+1} pd={dummy_w+1}

* I1 fed back through a pMOS mirror
xmf1  df1 b1 vss vss  sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
* ground unit, copy of I1
xmp1  p1 fb vdd vdd  sky130_fd_pr__pfet_01v8 w=50 l=20 as=14.5 ad=14.5 ps=100.6 pd=100.6
* 1,000 um2, about 0.7% sigma for the pair; about 5 pF of gate on fb, a pole near 5.7 kHz at
* the 10 nA of I1 (gm/C at the operating point), and Q and the step overshoot hold at every corner
xpc1  fb pcas p1 vdd  sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
* cascode, W/L 100 at 10 nA, so both mirror devices sit at the same VSD of about 0.2 V
* below the bias mirror's pMOS cascode line; uncascoded, the copy ran 3 to 7% high with vdd
xmp2  p2 fb vdd vdd  sky130_fd_pr__pfet_01v8 w=50 l=20 as=14.5 ad=14.5 ps=100.6 pd=100.6
xpc2  in pcas p2 vdd  sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
* mirror output, adds I1 into the input diode

* stage 2 (lossy)
xm22  d22 b1 x2 x2   sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit, carries Io2*I1/Iout, shares the x2 well with xm32
xm32  b2 b2 x2 x2    sky130_fd_pr__nfet_01v8 w=400 l=2 as=58 ad=58 ps=401.2 pd=401.2
* shift unit, diode for Io2
xc2a  x2 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xc2b  x2 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xc2c  x2 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
xc2d  x2 vss sky130_fd_pr__cap_mim_m3_1 w=110 l=110
* C2 = C1, same units

* outputs of stage 2
xmf2  in b2 vss vss  sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
* ground unit, takes Iout back out of the input node
xmo   dout b2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
* ground unit, the filter output


* cascodes, every loop device sees about the VDS of its partner
* The kit's nfet draws 29% more at VDS = 1.6 V than at 0.19 V in weak inversion, so without
* them the loop gain is off by that much. vcas sits one ground-unit VGS plus one cascode VGS up, fed with 10 nA
* from bias_mirror at vcas (a copy of I1 here had a stable zero-current state).
xcs1  cl cl vss vss  sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
* ground unit, cl tracks the b nodes
xcs2  vcas vcas cl vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
* cascode unit as a diode
xc21  vdd vcas d21 vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
xc22  vdd vcas d22 vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
xcf1  fb vcas df1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
xco   out vcas dout vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.6 pd=40.6
* cascode units, substrate devices with the body at vss like xcs2

* leakage trim
* An n+ diffusion in the grounded p-well on each capacitor node draws out about what the
* x-well and the shift units' drains leak in at 70 C, so the net stays under 0.2% of Io1.
* Drawn 20 x 20 um. The drains of the Io diodes xm31 and xm32 leak into the same wells as
* those of xm21 and xm22, and the leakage bench of the drawn core counts both.
xtrim1 vss x1 sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
xtrim2 vss x2 sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80

.ends lpf2_core
