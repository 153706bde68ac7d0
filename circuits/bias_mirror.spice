* cascoded pMOS bias mirror

.subckt bias_mirror vdd vss iref idac idc icas cascode ab_en iq icas_ab

* reference, unit 50/2 (5 nA, about 0.1 nA per square)
xreference reference_source iref vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ 4 units for iref = 20 nA
xreference_cascode iref cascode reference_source vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ wide and short, sits well below the units' density

* cascode bias branch
xbias bias_drain iref vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ half a unit, 2.5 nA
xbias_diode bias_drain bias_drain vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbias_sink cascode bias_drain vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascode_diode cascode cascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense on purpose, leaves about 0.2 V across the units

* outputs
xdac dac_source iref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, idac = 10 nA
xdac_cascode idac cascode dac_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdc dc_source iref dc_switched vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, idc = 10 nA
xdc_cascode idc cascode dc_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xdc_switch dc_switched ab_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in class AB, drops under 0.1 mV at 10 nA
xcas cas_source iref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, icas = 10 nA for the cascode bias of lpf2_core
xcas_cascode icas cascode cas_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* class-AB outputs, on only while ab_en is high
* Iq is a copy of idc in device and switch, so each core rests at the same state currents
* in both modes. The second core gets a cascode bias of its own, so class A keeps its
* operating point exactly.
xab_inverter_n ab_off ab_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xab_inverter_p ab_off ab_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiq iq_source iref iq_switched vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, iq = 10 nA
xiq_cascode iq cascode iq_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xiq_switch iq_switched ab_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_ab cas_ab_source iref cas_ab_switched vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, 10 nA for the second core's cascode bias
xcas_ab_cascode icas_ab cascode cas_ab_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcas_ab_switch cas_ab_switched ab_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference line boost
* The DAC's reference line carries about 25 pF of gate, and idac alone took 0.9 ms to slew it up
* after a supply ramp. A replica of the DAC's reference stack at a third of its density sets a
* threshold about 60 mV below the final idac level. Below it, about 50 nA more is switched into
* idac. Above it, the switch is off and only the replica's 0.7 nA stays on. The boost raises the
* reference cascode's VGS, so near the threshold the switch chatters and the last 40 mV or so are
* slewed by idac alone.
xboost_feed boost_enable iref vdd vdd sky130_fd_pr__pfet_01v8 w=3.33 l=2 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ a fifteenth of a unit, 0.7 nA because it is narrow
xboost_sense boost_enable idac boost_mid vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three DAC cascode units
xboost_sense_low boost_mid boost_mid vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three DAC reference units
xboost boost_drain iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 50 nA, short to keep the gate line light
xboost_switch boost_drain boost_enable idac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_kick vdd boost_enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, lifts boost_enable with the supply ramp

* wiring, estimated
cwire_iref iref vss 0.2p
cwire_cascode cascode vss 0.2p
cwire_boost_enable boost_enable vss 0.01p
cwire_ab_off ab_off vss 0.01p
.ends bias_mirror
