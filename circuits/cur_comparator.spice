* cur_comparator: current comparator for the calibration replica

.subckt cur_comparator vdd vss in cal_en cmp

* enable inverse
* L = 0.5 and an hvt pMOS keep the leakage low while idle
xpen cal_b cal_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnen cal_b cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* idle pull-down
* Minimum width keeps its drain small on the input, L = 1 keeps its off leakage low
xnpd in cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage
* The input is a small nMOS so that its gate and Miller charge on the input stay low.
* The load is two long pMOS in series, switched by cal_b, which sets about 0.2 to 0.4 uA
* from geometry alone and cuts it to zero while idle.
xn1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 o1 cal_b load1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1t load1 cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds o1 high while idle, because the load is off then
xpu1 o1 cal_en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp
* The first stage drives the clamp gate, so the input rests within a few mV of the
* stage's own trip point and the clamp turns off sharply as Ir reaches Ith.
* An lvt device of minimum size passes 0.6*Ith with o1 inside the stage's range at
* slow_cold and still blocks at o1 near the next trip point at 70 C.
* The capacitance on in sets the loop's dominant pole, and most of it is the drain of the
* replica's 160 um output cascode. With less than half of that drain the step response
* overshoots by more than 10%, so a smaller replica output needs the difference added on in.
xpc vss o1 in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second inverter
* Weak long nMOS and strong pMOS put the trip point above the level of o1 at rest,
* and the long nMOS limits the current it draws from that level.
xp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR
* cal_b forces cmp low while idle. Sizes are near minimum for the single flip-flop load.
xp3a nor_mid cal_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3b cmp o2 nor_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3a cmp o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3b cmp cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (estimates)
cw_in in vss 5f
cw_o1 o1 vss 2f
cw_o2 o2 vss 2f
cw_cmp cmp vss 3f
cw_cal cal_b vss 2f

.ends cur_comparator
