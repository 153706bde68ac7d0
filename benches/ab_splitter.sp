current_splitter: branch gains of the copies of Ip and In at -15, 0 and +15 nA

vsupply vdd 0 {vdd}

* Iq from a bench source, the bias mirror's 10 nA
iq_bench vdd iq 10n

* pMOS cascode line, a copy of the bias mirror's dense diode at 2.5 nA
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
ipcas pcas 0 2.5n

* input from a 10 Gohm bench source
iin 0 source dc 0
rsource source 0 10g
vin_meter source in 0

* Each copy drives a ground-unit diode, as the core's input diode xmd1, so outp and outn
* sit at the core's input level and move with the branch current as they do in the top.
xload_p outp outp load_p 0 sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
xload_n outn outn load_n 0 sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.6 pd=80.6
voutp_meter load_p 0 0
voutn_meter load_n 0 0

xdut vdd 0 iq in outp outn pcas current_splitter

* In is read at the shift unit xfn, and Ip = iin + In by the current law at the input node.
* Each gain is a ratio of second differences over -15, 0 and +15 nA, as ab_branches takes
* them, so the copies' curvature counts as it does in the analog top.
.control
set num_threads=1
save @m.xdut.xfn.msky130_fd_pr__nfet_01v8[id] vin_meter#branch voutp_meter#branch voutn_meter#branch outp
dc iin -15n 15n 15n
let in_branch = @m.xdut.xfn.msky130_fd_pr__nfet_01v8[id]
let ip_branch = i(vin_meter) + in_branch
let copy_p = i(voutp_meter)
let copy_n = i(voutn_meter)
let gain_p = (copy_p[2] + copy_p[0] - 2*copy_p[1]) / (ip_branch[2] + ip_branch[0] - 2*ip_branch[1])
let gain_n = (copy_n[2] + copy_n[0] - 2*copy_n[1]) / (in_branch[2] + in_branch[0] - 2*in_branch[1])
let delta_copies_pct = 200 * (gain_p - gain_n) / (gain_p + gain_n)
let iq_product_na = 1e9 * sqrt(ip_branch[1] * in_branch[1])
let level = v(outp)
let outp_low_v = level[0]
let outp_high_v = level[2]
print gain_p gain_n delta_copies_pct iq_product_na outp_low_v outp_high_v
.endc
.end
