output_mirror: gain out/in for the second core's output at 5, 10 and 20 nA

vsupply vdd 0 {vdd}

* pMOS cascode line, a copy of the bias mirror's dense diode at 2.5 nA
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
ipcas pcas 0 2.5n

* the second core's output, a 10 Gohm bench sink at Gn*In
isink sink 0 dc 10n
rsink sink 0 10g
vin_meter in sink 0

* next stage held at 0.8 V
vload load 0 0.8
vout_meter out load 0

xdut vdd in out pcas output_mirror

* The gain is a ratio of second differences at 5, 10 and 20 nA, the levels of the second core's
* output in ab_branches.
.control
set num_threads=1
save vin_meter#branch vout_meter#branch in
dc isink 5n 20n 2.5n
let copy = i(vout_meter)
let input = i(vin_meter)
let gain_mirror = (copy[6] + copy[0] - 2*copy[2]) / (input[6] + input[0] - 2*input[2])
let ratio_rest = copy[2] / input[2]
let level = v(in)
let in_rest_v = level[2]
print gain_mirror ratio_rest in_rest_v
.endc
.end
