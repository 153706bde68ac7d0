* 6-bit current DAC with cascoded fan-out

.subckt dac6 vdd vss idac cal_en b5 b4 b3 b2 b1 b0 io1 io2 ior ia iab ith is1 is2 isr

* reference stack
xreference reference_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 20 units of 8/8, one LSB (0.5 nA) each at idac = 10 nA
xreference_cascode idac idac reference_source vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ puts the reference at the branches' VDS, nfet DIBL was 9% without it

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

* code inverses
xb0_inverter_n b0_off b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0_inverter_p b0_off b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_inverter_n b1_off b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_inverter_p b1_off b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_inverter_n b2_off b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_inverter_p b2_off b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3_inverter_n b3_off b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_inverter_p b3_off b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4_inverter_n b4_off b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_inverter_p b4_off b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5_inverter_n b5_off b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb5_inverter_p b5_off b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sum loop
* The fan line carries about 230 pF of gate, and a plain sum diode at 26 nA takes 1.5 ms to
* settle. We close the sum diode through a current-gain loop instead: the error diode at sum
* takes the difference between the sum diode and the DAC, and a gain of 5 drives the fan line.
* The loop's standing current leaves the sum about 2 LSB below the DAC at every corner, which
* keeps the downward span near 36% rather than on the 35% line. The offset branch sets that margin.
xoffset offset_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5 LSB, leaves the sum about 2 LSB below the code
xoffset_cascode offset_drain idac offset_source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xoffset_switch sum vdd offset_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xerror sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ small, so the pole at sum stays well above the loop's bandwidth
xerror_mirror error_copy sum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xerror_diode error_copy error_copy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xerror_drive fan error_copy vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ loop gain of 5, more rings at fast_hot
xpull_bias pull_source reference_source vss vss sky130_fd_pr__nfet_01v8 w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 10 LSB
xpull_bias_cascode pull_gate idac pull_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpull_diode pull_gate pull_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpull_up fan pull_gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ 25 nA, sets the slew of the fan line when the code falls

* cascode bias
xcascode_bias cascode reference_source vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 nA
xcascode_diode cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense on purpose, leaves about 0.2 V across the units

* sum diode and fan-out, unit 125/4.4 with a 25/0.5 cascode
* The unit is 550 um2 so that the 60 units of ith hold 33,000 um2, and W/L = 28 keeps it in weak
* inversion up to 2.9 nA at code 63. Groups wider than 1,000 um are split into equal devices.
xsum1 sum_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=833.333 l=4.4 ad=241.7 as=241.7 pd=1667.25 ps=1667.25 $ 20 units
xsum2 sum_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=833.333 l=4.4 ad=241.7 as=241.7 pd=1667.25 ps=1667.25
xsum3 sum_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=833.333 l=4.4 ad=241.7 as=241.7 pd=1667.25 ps=1667.25
xsum_cascode sum cascode sum_source vdd sky130_fd_pr__pfet_01v8 w=500 l=0.5 ad=145 as=145 pd=1000.58 ps=1000.58
xio1 io1_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=4.4 ad=72.5 as=72.5 pd=500.58 ps=500.58 $ 2 units, 1,100 um2
xio1_cascode io1 cascode io1_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xio2 io2_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=4.4 ad=145 as=145 pd=1000.58 ps=1000.58 $ 4 units
xio2_cascode io2 cascode io2_source vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xior1 ior_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=750 l=4.4 ad=217.5 as=217.5 pd=1500.58 ps=1500.58 $ 12 units
xior2 ior_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=750 l=4.4 ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xior_cascode ior_on cascode ior_source vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58
xia1 ia_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58 $ 24 units
xia2 ia_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xia3 ia_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xia_cascode ia_on cascode ia_source vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 ad=174 as=174 pd=1200.58 ps=1200.58
xiab1 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58 $ 72 units
xiab2 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab3 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab4 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab5 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab6 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab7 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab8 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab9 iab_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58
xiab_cascode1 iab_on cascode iab_source vdd sky130_fd_pr__pfet_01v8 w=900 l=0.5 ad=261 as=261 pd=1800.58 ps=1800.58
xiab_cascode2 iab_on cascode iab_source vdd sky130_fd_pr__pfet_01v8 w=900 l=0.5 ad=261 as=261 pd=1800.58 ps=1800.58
xith1 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58 $ 60 units, 33,000 um2
xith2 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith3 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith4 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith5 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith6 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith7 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith8 ith_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=937.5 l=4.4 ad=271.9 as=271.9 pd=1875.58 ps=1875.58
xith_cascode1 ith_on cascode ith_source vdd sky130_fd_pr__pfet_01v8 w=750 l=0.5 ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xith_cascode2 ith_on cascode ith_source vdd sky130_fd_pr__pfet_01v8 w=750 l=0.5 ad=217.5 as=217.5 pd=1500.58 ps=1500.58
xfeed feed_source fan vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=4.4 ad=290 as=290 pd=2000.58 ps=2000.58 $ 8 units, so the sink line settles with the fan line
xfeed_cascode sink_gate cascode feed_source vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* calibration switches
xenable_n cal_off cal_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p cal_off cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xior_switch ior cal_off ior_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xia_switch ia cal_off ia_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiab_switch iab cal_off iab_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xith_switch ith cal_off ith_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks, unit 12/12
xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 8 units, matches the feed
xis1 is1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 4 units, long L because there is no room for a cascode at 0.13 V
xis2 is2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=12 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 8 units
xisr isr_on sink_gate vss vss sky130_fd_pr__nfet_01v8 w=288 l=12 ad=83.52 as=83.52 pd=576.58 ps=576.58 $ 24 units, 3,500 um2
xisr_switch isr cal_en isr_on vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring, estimated
cwire_fan fan vss 2p
cwire_sum sum vss 0.3p
cwire_error_copy error_copy vss 0.1p
cwire_pull_gate pull_gate vss 0.1p
cwire_cascode cascode vss 0.5p
cwire_sink_gate sink_gate vss 0.5p
cwire_idac idac vss 0.3p
.ends dac6
