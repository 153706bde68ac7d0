* cascoded pMOS mirror, sources the second core's output into iout

.subckt output_mirror vdd in out pcas
xdiode         diode_source in vdd vdd  sky130_fd_pr__pfet_01v8 w=100 l=20 as=29 ad=29 ps=200.6 pd=200.6
* 2,000 um2 as in the splitter's mirrors, so both branches see the same pole and sigma
xdiode_cascode in pcas diode_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
xcopy          copy_source in vdd vdd   sky130_fd_pr__pfet_01v8 w=100 l=20 as=29 ad=29 ps=200.6 pd=200.6
xcopy_cascode  out pcas copy_source vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 as=14.5 ad=14.5 ps=100.6 pd=100.6
* both cascodes on the core's pMOS cascode line, so diode and copy share one VSD

* wiring, estimated
cwire_in in 0 0.2p
cwire_out out 0 0.3p
.ends output_mirror
