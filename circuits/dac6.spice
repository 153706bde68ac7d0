* 6-bit current DAC with cascoded fan-out

.subckt dac6 vdd vss idac cal_en b5 b4 b3 b2 b1 b0 io1 io2 ior ia iab ith is1 is2 isr ab_en io1b io2b is1b is2b

* Ior = ratio x Io1, and Ia, Ib, Ith and Isr scale with it
* The search truncates, so its target is set half an LSB (0.57%) above 250 Hz, and the codes it
* picks then lie evenly about 250 Hz. At 5.24 the trial bench reads 122.27 us at code 33 against
* the 122.07 us decision, which puts the decision point near code 33.2 (251.4 Hz).
.param ratio=5.24

* reference stack
xreference reference_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 15 units of 8/8, one LSB (0.667 nA) each at idac = 10 nA, so code 28 gives Io1 = 5.2 nA
xreference_cascode idac idac reference_source vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ puts the reference at the branches' VDS, nfet DIBL was 9% without it

* binary branches
* An off branch is steered to vdd rather than opened. Opening it let the branch nodes collapse,
* and the charge they threw onto the reference gate line took 100 us to decay after each code change.
xfixed fixed_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=416 l=8 ad=120.6 as=120.6 pd=832.58 ps=832.58 $ 52 LSB, always on
xfixed_cascode fixed_drain idac fixed_source vss sky130_fd_pr__nfet_01v8 w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
xfixed_switch sum vdd fixed_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, matches the switched branches
xbit0 bit0_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 LSB
xbit0_cascode bit0_drain idac bit0_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbit0_switch sum b0 bit0_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_dump vdd b0_off bit0_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1 bit1_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 LSB
xbit1_cascode bit1_drain idac bit1_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbit1_switch sum b1 bit1_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_dump vdd b1_off bit1_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2 bit2_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 LSB
xbit2_cascode bit2_drain idac bit2_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbit2_switch sum b2 bit2_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_dump vdd b2_off bit2_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3 bit3_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 LSB
xbit3_cascode bit3_drain idac bit3_source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbit3_switch sum b3 bit3_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_dump vdd b3_off bit3_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4 bit4_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 16 LSB
xbit4_cascode bit4_drain idac bit4_source vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbit4_switch sum b4 bit4_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit4_dump vdd b4_off bit4_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5 bit5_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=256 l=8 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 32 LSB
xbit5_cascode bit5_drain idac bit5_source vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xbit5_switch sum b5 bit5_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit5_dump vdd b5_off bit5_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump gates, bN_off = not bN and cal_en
* After calibration the off branches are opened rather than dumped. That saves up to 31 nA, and
* the one kick on the reference line when cal_en falls settles long before the filter is used.
xb0_code_n b0_off b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0_enable_n b0_off cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0_code_p b0_stack b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0_enable_p b0_off cal_off b0_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_code_n b1_off b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_enable_n b1_off cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_code_p b1_stack b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_enable_p b1_off cal_off b1_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_code_n b2_off b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_enable_n b2_off cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_code_p b2_stack b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_enable_p b2_off cal_off b2_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3_code_n b3_off b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_enable_n b3_off cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_code_p b3_stack b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3_enable_p b3_off cal_off b3_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4_code_n b4_off b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_enable_n b4_off cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_code_p b4_stack b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4_enable_p b4_off cal_off b4_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5_code_n b5_off b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5_enable_n b5_off cal_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5_code_p b5_stack b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5_enable_p b5_off cal_off b5_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum loop
* The fan line carries about 230 pF of gate, and a plain sum diode at 26 nA takes 1.5 ms to
* settle. We close the sum diode through a current-gain loop instead: the error diode at sum
* takes the difference between the sum diode and the DAC, and a gain of 3 drives the fan line
* against a fixed pull-up. The pole at sum follows the error current (pull-up / 3), so the gain
* is kept low rather than the pull-up made large. At a gain of 5 and 10 nA of pull-up the loop
* overshot 20 to 28% after one LSB.
* The error current of about 2.3 nA leaves the sum about 4 LSB below the code at every corner,
* which keeps the downward span near 37%.
xerror sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xerror_mirror error_copy sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xerror_diode error_copy error_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xerror_drive fan error_copy vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gain of 3, about 4 with its higher VDS

* sum clamp
* When the code falls, the sum diode carries more than the DAC and the error diode turns off. The
* sum node then rose 0.5 V and took 250 us to come back, so the fan line overshot 40% on a 16-code
* step. The clamp catches sum about 80 mV above its resting level, set by a diode at a tenth of
* the error diode's density, and leaks 20 pA at rest.
xclamp_bias clamp_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 LSB
xclamp_bias_cascode clamp_gate idac clamp_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_level clamp_level clamp_level vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xclamp_shift clamp_gate clamp_gate clamp_level vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp vss clamp_gate sum vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pull-up
xpull_bias pull_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 LSB
xpull_bias_cascode pull_gate idac pull_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpull_diode pull_gate pull_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpull_up fan pull_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 10 nA, sets the slew of the fan line when the code falls

* cascode bias
xcascode_bias cascode reference_source vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 nA
xcascode_diode cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense on purpose, leaves about 0.2 V across the units

* sum diode and fan-out, unit 125/4.4 with a 25/0.5 cascode
* The unit is 550 um2, and W/L = 28 keeps it in weak inversion up to 2.9 nA at code 63. Groups
* wider than 1,000 um are split into equal devices.
xsum1 sum_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=833.333 l=4.4 ad=241.7 as=241.7 pd=1667.25 ps=1667.25 $ 20 units
xsum2 sum_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=833.333 l=4.4 ad=241.7 as=241.7 pd=1667.25 ps=1667.25
xsum3 sum_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=833.333 l=4.4 ad=241.7 as=241.7 pd=1667.25 ps=1667.25
xsum_cascode sum cascode sum_source vdd sky130_fd_pr__pfet_01v8 w=500 l=0.5 ad=145 as=145 pd=1000.58 ps=1000.58
xio1 io1_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=4.4 ad=72.5 as=72.5 pd=500.58 ps=500.58 $ 2 units, 1,100 um2
xio1_cascode io1 cascode io1_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xio2 io2_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=4.4 ad=145 as=145 pd=1000.58 ps=1000.58 $ 4 units
xio2_cascode io2 cascode io2_source vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* second core's Io1 and Io2, switched at the source side
* Switching the drains would leave the cascodes' sources to drift and kick the fan line at
* each change of mode, so the switch sits between vdd and the unit's source instead.
xio1b io1b_source fan io1b_switched vdd sky130_fd_pr__pfet_01v8 w=250 l=4.4 ad=72.5 as=72.5 pd=500.58 ps=500.58 $ as xio1
xio1b_cascode io1b cascode io1b_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xio1b_switch io1b_switched ab_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops under 0.1 mV at 5 nA
xio2b io2b_source fan io2b_switched vdd sky130_fd_pr__pfet_01v8 w=500 l=4.4 ad=145 as=145 pd=1000.58 ps=1000.58 $ as xio2
xio2b_cascode io2b cascode io2b_source vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xio2b_switch io2b_switched ab_off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xior1 ior_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={125*ratio} l=4.4 ad={36.25*ratio} as={36.25*ratio} pd={250*ratio+0.58} ps={250*ratio+0.58} $ 2 units for each unit of ratio
xior2 ior_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={125*ratio} l=4.4 ad={36.25*ratio} as={36.25*ratio} pd={250*ratio+0.58} ps={250*ratio+0.58}
xior_cascode ior_on cascode ior_source vdd sky130_fd_pr__pfet_01v8 w={50*ratio} l=0.5 ad={14.5*ratio} as={14.5*ratio} pd={100*ratio+0.58} ps={100*ratio+0.58}
xia1 ia_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={62.5*ratio} l=4.4 ad={18.125*ratio} as={18.125*ratio} pd={125*ratio+0.58} ps={125*ratio+0.58} $ Ia = Ior/2, 1 unit for each unit of ratio
xia2 ia_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={62.5*ratio} l=4.4 ad={18.125*ratio} as={18.125*ratio} pd={125*ratio+0.58} ps={125*ratio+0.58}
xia_cascode ia_on cascode ia_source vdd sky130_fd_pr__pfet_01v8 w={25*ratio} l=0.5 ad={7.25*ratio} as={7.25*ratio} pd={50*ratio+0.58} ps={50*ratio+0.58}
xiab1 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58} $ Ib - Ia = 7.5 Ior, 15 units for each unit of ratio
xiab2 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab3 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab4 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab5 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab6 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab7 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab8 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab9 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab10 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=4.4 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab_cascode1 iab_on cascode iab_source vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=0.5 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xiab_cascode2 iab_on cascode iab_source vdd sky130_fd_pr__pfet_01v8 w={187.5*ratio} l=0.5 ad={54.375*ratio} as={54.375*ratio} pd={375*ratio+0.58} ps={375*ratio+0.58}
xith1 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={1062.5*ratio/6} l=4.4 ad={308.125*ratio/6} as={308.125*ratio/6} pd={2125*ratio/6+0.58} ps={2125*ratio/6+0.58} $ Ith = 4.25 Ior, half way up the step, 8.5 units for each unit of ratio
xith2 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={1062.5*ratio/6} l=4.4 ad={308.125*ratio/6} as={308.125*ratio/6} pd={2125*ratio/6+0.58} ps={2125*ratio/6+0.58}
xith3 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={1062.5*ratio/6} l=4.4 ad={308.125*ratio/6} as={308.125*ratio/6} pd={2125*ratio/6+0.58} ps={2125*ratio/6+0.58}
xith4 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={1062.5*ratio/6} l=4.4 ad={308.125*ratio/6} as={308.125*ratio/6} pd={2125*ratio/6+0.58} ps={2125*ratio/6+0.58}
xith5 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={1062.5*ratio/6} l=4.4 ad={308.125*ratio/6} as={308.125*ratio/6} pd={2125*ratio/6+0.58} ps={2125*ratio/6+0.58}
xith6 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w={1062.5*ratio/6} l=4.4 ad={308.125*ratio/6} as={308.125*ratio/6} pd={2125*ratio/6+0.58} ps={2125*ratio/6+0.58}
xith_cascode1 ith_on cascode ith_source vdd sky130_fd_pr__pfet_01v8 w={106.25*ratio} l=0.5 ad={30.8125*ratio} as={30.8125*ratio} pd={212.5*ratio+0.58} ps={212.5*ratio+0.58}
xith_cascode2 ith_on cascode ith_source vdd sky130_fd_pr__pfet_01v8 w={106.25*ratio} l=0.5 ad={30.8125*ratio} as={30.8125*ratio} pd={212.5*ratio+0.58} ps={212.5*ratio+0.58}
* The sinks' reference error is common to is1, is2 and isr and moves calibrated fc about twice
* over, so the feed and the sink diode are the largest devices of the sink path.
xfeed1 feed_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58 $ 16 units, 8,800 um2 for 0.18% sigma
xfeed2 feed_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xfeed_cascode sink_gate cascode feed_source vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ twice the width, as the feed carries twice the current
xsink_bias_feed sink_bias_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=4.4 ad=36.25 as=36.25 pd=250.58 ps=250.58 $ 1 unit
xsink_bias_feed_cascode sink_bias cascode sink_bias_source vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* calibration switches
xenable_n cal_off cal_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p cal_off cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mode
xab_inverter_n ab_off ab_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xab_inverter_p ab_off ab_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xior_switch ior cal_off ior_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xia_switch ia cal_off ia_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiab_switch iab cal_off iab_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xith_switch ith cal_off ith_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks, unit 28/20 below a 56/1 top device on the same gate, one fan unit of current each
* The x nodes sit at 0.13 to 0.2 V, with no room for a cascode, and a single 28/20 device there
* gains 18 to 23% per volt of VDS. That made the integrators' loss follow the log of their state,
* the largest single part of the core's second harmonic. The top device, at 40 times the W/L of
* the bottom one, holds the bottom drain near 70 mV, so the unit gains only 4 to 7% per volt at
* 0.15 to 0.17 V, and down to 0.1 V it is no worse than the single device. The top carries about
* 2% of the unit's mismatch. A 112/2 top gave a little less, but its gate made the sink line 40%
* heavier and the start-up testbench too slow at hot_highcap.
* The sink reference is cascoded so that its drain sits at 0.17 to 0.2 V, near the sinks' own
* drains, rather than at its VGS. As a plain diode at 0.45 V it read 1.93 to 1.97 times its
* reference, because these devices gain about 10% per volt of VDS in weak inversion at any length.
* The cascode bias is a narrow diode at 1000 times the cascode's current density.
xsink_bias sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_cascode sink_gate sink_bias sink_reference vss sky130_fd_pr__nfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
xsink_top sink_reference sink_gate sink_low vss sky130_fd_pr__nfet_01v8 w=896 l=1 ad=259.84 as=259.84 pd=1792.58 ps=1792.58 $ 16 units
xsink_diode sink_low sink_gate vss vss sky130_fd_pr__nfet_01v8 w=448 l=20 ad=129.92 as=129.92 pd=896.58 ps=896.58 $ 16 units, matches the feed, 8,960 um2
xis1_top is1 sink_gate is1_low vss sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 4 units
xis1 is1_low sink_gate vss vss sky130_fd_pr__nfet_01v8 w=112 l=20 ad=32.48 as=32.48 pd=224.58 ps=224.58
xis2_top is2 sink_gate is2_low vss sky130_fd_pr__nfet_01v8 w=448 l=1 ad=129.92 as=129.92 pd=896.58 ps=896.58 $ 8 units
xis2 is2_low sink_gate vss vss sky130_fd_pr__nfet_01v8 w=224 l=20 ad=64.96 as=64.96 pd=448.58 ps=448.58
xisr_top1 isr_on sink_gate isr_low vss sky130_fd_pr__nfet_01v8 w={112*ratio} l=1 ad={32.48*ratio} as={32.48*ratio} pd={224*ratio+0.58} ps={224*ratio+0.58} $ 4 units for each unit of ratio
xisr_top2 isr_on sink_gate isr_low vss sky130_fd_pr__nfet_01v8 w={112*ratio} l=1 ad={32.48*ratio} as={32.48*ratio} pd={224*ratio+0.58} ps={224*ratio+0.58}
xisr isr_low sink_gate vss vss sky130_fd_pr__nfet_01v8 w={112*ratio} l=20 ad={32.48*ratio} as={32.48*ratio} pd={224*ratio+0.58} ps={224*ratio+0.58}
xis1b_top is1b sink_gate is1b_low vss sky130_fd_pr__nfet_01v8 w=224 l=1 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ second core, as xis1
xis1b is1b_low sink_gate vss vss sky130_fd_pr__nfet_01v8 w=112 l=20 ad=32.48 as=32.48 pd=224.58 ps=224.58
xis2b_top is2b sink_gate is2b_low vss sky130_fd_pr__nfet_01v8 w=448 l=1 ad=129.92 as=129.92 pd=896.58 ps=896.58 $ second core, as xis2
xis2b is2b_low sink_gate vss vss sky130_fd_pr__nfet_01v8 w=224 l=20 ad=64.96 as=64.96 pd=448.58 ps=448.58
xisr_switch isr cal_en isr_on vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* After a supply ramp the fan line sits near vdd while the reference line comes up, and the
* cascode line, pulled down by its 2.7 nA bias alone, stayed high for 2 ms. With the cascodes off
* the sum diode never reached the loop, so the fan line overshot far below its final level and came
* back only at the pull-up's slew. We compare one unit on the fan line with one LSB. While the unit
* carries less (fan line more than about 40 mV above its final level), start is high: the cascode
* line is pulled to ground, the error drive gets 9 times more gain, and the sink lines are pulled
* up. At rest the comparison costs one LSB and the pull-ups leak pA.
xstart_sense start_sense fan vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.88 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ a unit's W/L, short to keep start_sense light
xstart_reference start_sense reference_source vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 LSB
xstart_n start start_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_p start start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_cascode cascode start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_drive fan error_copy start_drive vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xstart_drive_switch start_drive start vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_sink_bias sink_bias start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_sink sink_gate start_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring, estimated
cwire_fan fan vss 2p
cwire_sum sum vss 0.3p
cwire_error_copy error_copy vss 0.1p
cwire_pull_gate pull_gate vss 0.1p
cwire_clamp_gate clamp_gate vss 0.1p
cwire_cascode cascode vss 0.5p
cwire_sink_gate sink_gate vss 0.5p
cwire_sink_bias sink_bias vss 0.1p
cwire_idac idac vss 0.3p
cwire_ab_off ab_off vss 0.01p
.ends dac6
