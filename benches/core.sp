lpf2_core: response, leakage and distortion with bench bias currents

vsupply vdd 0 {vdd}
.include ../circuits/lpf2_core_placed.spice

* bias currents, DAC at its typical code
.param io1=5.2n io2=10.4n idc=10n
ib1 vdd b1 {io1}
ib2 vdd b2 {io2}
ix1 x1 0 {2*io1}
ix2 x2 0 {2*io2}
icas vdd vcas 10n

* pMOS cascode line, a copy of the bias mirror's dense diode at 2.5 nA
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
ipcas pcas 0 2.5n

* input, Idc plus signal from a 10 Gohm, 1 pF bench source
iin 0 source dc {idc} ac 1 sin({idc} {0.5*idc} 50 0)
rsource source 0 10g
csource source 0 1p
vin_meter source in 0

* next stage held at 0.8 V
vload load 0 0.8
vout_meter out load 0

xdut vdd 0 in out b1 b2 x1 x2 vcas pcas lpf2_core_placed

.control
set num_threads=1

* response
ac dec 40 1 100k
let h = mag(i(vout_meter) / i(vin_meter))
let h_zero = h[0]
let gain_db = 20 * log10(h_zero)
let hn = h / h_zero
meas ac fc_hz when hn=0.70711 fall=1
meas ac h50 find hn at=50
meas ac h150 find hn at=150
meas ac h250 find hn at=250
meas ac h350 find hn at=350

* Q from a magnitude fit at the chain's tones, 1/|H|^2 - 1 = a*u + b*u^2 with u = (f/100 Hz)^2
let u = vector(4)
let y = vector(4)
let u[0] = 0.25
let u[1] = 2.25
let u[2] = 6.25
let u[3] = 12.25
let y[0] = 1 / h50^2 - 1
let y[1] = 1 / h150^2 - 1
let y[2] = 1 / h250^2 - 1
let y[3] = 1 / h350^2 - 1
let s2 = 4 * mean(u^2)
let s3 = 4 * mean(u^3)
let s4 = 4 * mean(u^4)
let t1 = 4 * mean(u*y)
let t2 = 4 * mean(u^2*y)
let det = s2*s4 - s3^2
let a = (s4*t1 - s3*t2) / det
let b = (s2*t2 - s3*t1) / det
let f0_hz = 100 * b^(-0.25)
let q = 1 / sqrt(a * (f0_hz/100)^2 + 2)
print gain_db fc_hz f0_hz q

* excess phase at fc, read as one pole above it
let phase = cph(-i(vout_meter) / i(vin_meter))
meas ac phase_fc find phase at=fc_hz
let x = fc_hz / f0_hz
let ideal_phase = -pi/2 - atan((x^2 - 1) * q / x)
let excess_phase_deg = (ideal_phase - phase_fc) * 180 / pi
print excess_phase_deg

* distortion, 50 Hz at m = 0.5, last three of four cycles
tran 20u 80m
linearize i(vout_meter)
let iout = i(vout_meter)
let window = time ge 20m
let weight = window / mean(window)
let c1 = 2*mean(weight*iout*cos(2*pi*50*time))
let s1 = 2*mean(weight*iout*sin(2*pi*50*time))
let c2 = 2*mean(weight*iout*cos(2*pi*100*time))
let s2 = 2*mean(weight*iout*sin(2*pi*100*time))
let c3 = 2*mean(weight*iout*cos(2*pi*150*time))
let s3 = 2*mean(weight*iout*sin(2*pi*150*time))
let c4 = 2*mean(weight*iout*cos(2*pi*200*time))
let s4 = 2*mean(weight*iout*sin(2*pi*200*time))
let c5 = 2*mean(weight*iout*cos(2*pi*250*time))
let s5 = 2*mean(weight*iout*sin(2*pi*250*time))
let h2_pct = 100*sqrt(c2^2 + s2^2) / sqrt(c1^2 + s1^2)
let thd_pct = 100*sqrt(c2^2 + s2^2 + c3^2 + s3^2 + c4^2 + s4^2 + c5^2 + s5^2) / sqrt(c1^2 + s1^2)
print thd_pct h2_pct

* junction leakage into the capacitor nodes at 70 C
option temp=70
op
let leak_x1_pa = -1e12*(@d.xdut.xwells.dwell1[id] + @m.xdut.xcore.xm21.msky130_fd_pr__nfet_01v8[ibd] + @m.xdut.xcore.xm31.msky130_fd_pr__nfet_01v8[ibd] - @d.xdut.xcore.xtrim1.dsky130_fd_pr__diode_pw2nd_05v5[id])
let leak_x2_pa = -1e12*(@d.xdut.xwells.dwell2[id] + @m.xdut.xcore.xm22.msky130_fd_pr__nfet_01v8[ibd] + @m.xdut.xcore.xm32.msky130_fd_pr__nfet_01v8[ibd] - @d.xdut.xcore.xtrim2.dsky130_fd_pr__diode_pw2nd_05v5[id])
let leak_x_worst_pa = max(abs(leak_x1_pa), abs(leak_x2_pa))
print leak_x_worst_pa leak_x1_pa leak_x2_pa
.endc
.end
