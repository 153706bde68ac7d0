* cascoded pMOS bias mirror

.subckt bias_mirror vdd vss iref idac idc icas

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
xdc dc_source iref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, idc = 10 nA
xdc_cascode idc cascode dc_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcas cas_source iref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ 2 units, icas = 10 nA for the cascode bias of lpf2_core
xcas_cascode icas cascode cas_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* wiring, estimated
cwire_iref iref vss 0.2p
cwire_cascode cascode vss 0.2p
.ends bias_mirror
