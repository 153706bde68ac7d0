* lpf2_core placed beside the junctions of its wells

* Extraction gives the devices and wiring of the drawn core but not its p-well to deep n-well
* and deep n-well to substrate junctions. They are kept here, with areas read from the
* drawing, so that every deck that places the core also carries the wells its trim diodes
* cancel.
.subckt lpf2_core_wells vdd vss x1 x2

* The kit's pw2dn subcircuit carries rs = 0.9 pohm scaled by 1/area, which stalls ngspice on
* a nanoamp node, so we use its junction values (fitted to the kit model at 1.8 V) in a plain
* diode, with cj from the corner. Magic already extracts 120 aF/um2 of p-well over deep n-well
* as a wire capacitor, so the diode carries only the rest of the area junction.
.model pwell_dnw d is=1.47e-17 jsw=7.4e-18 n=1.08 cj={sw_pw_dnw_cj*1e-12 - 1.2e-16} mj=0.34 vj=0.59 cjsw=3.7e-16 mjsw=0.23 vjsw=0.53 eg=1.17 xti=3 tnom=30

* p-wells of the x1 and x2 pockets, and the grounded pocket
* Areas (um2) and perimeters (um) are read from layout/lpf2_core.py, which prints them: each
* pocket is a hole of the n-well ring, and all three are drawn at the height of the x pockets.
dwell1 x1 vdd pwell_dnw area=10927 pj=514
dwell2 x2 vdd pwell_dnw area=10927 pj=514
dwell0 vss vdd pwell_dnw area=17334 pj=752

* deep n-well to substrate
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=41885 perim=1588
.ends lpf2_core_wells

.subckt lpf2_core_placed vdd vss in out b1 b2 x1 x2 vcas pcas
xcore vdd vss in out b1 b2 x1 x2 vcas pcas lpf2_core
xwells vdd vss x1 x2 lpf2_core_wells
.ends lpf2_core_placed
