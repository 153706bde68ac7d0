lpf2_core: Q and corner frequency of the core alone from .ac, bias from bench mirrors

vsupply vdd 0 {vdd}
.include ../circuits/lpf2_core_placed.spice

* bias at the DAC's typical code
* Every current reaches the core from the drain of a bench mirror, so each node sees a
* transistor's output impedance and capacitance rather than an ideal source.
.param io1=5.2n idc=10n

* nMOS units: the 2*Io sinks on x1 and x2, and the feed of the pMOS reference
* The kit's nfet in weak inversion follows its VDS, so the reference unit and the feed sit under
* wide cascodes whose gate line puts their drains near the 0.15 V of x1 and x2; a plain diode
* reference left the sinks 3% short and read Q near 0.86.
iio vdd gate_n {io1}
ibias_n vdd cascode_n {io1}
xcascode_bias cascode_n cascode_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
xref_cascode gate_n cascode_n ref_drain 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xref_n ref_drain gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink1a x1 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink1b x1 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2a x2 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2b x2 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2c x2 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2d x2 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfeed feed_drain gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfeed_cascode gate_p_cascode cascode_n feed_drain 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* pMOS units: Io1 into b1 and Io2 = 2 Io1 into b2, cascoded so that every lower unit sees the
* reference's VSD; lvt for the headroom of the two stacked diodes at 1.62 V
xref_p gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xref_p_cascode gate_p_cascode gate_p_cascode gate_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xio1 io1_drain gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xio1_cascode b1 gate_p_cascode io1_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xio2a io2_drain gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xio2b io2_drain gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xio2_cascode_a b2 gate_p_cascode io2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xio2_cascode_b b2 gate_p_cascode io2_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Idc into the input and 10 nA into vcas
iref_dc ref_dc 0 {idc}
xref_dc ref_dc ref_dc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xidc in ref_dc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xicas vcas ref_dc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pMOS cascode line, a copy of the bias mirror's dense diode at 2.5 nA
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
ipcas pcas 0 2.5n

* signal from a 10 Gohm, 1 pF bench source
iin 0 source dc 0 ac 1
rsource source 0 10g
csource source 0 1p
vin_meter source in 0

* next stage held at 0.8 V
vload load 0 0.8
vout_meter out load 0

xdut vdd 0 in out b1 b2 x1 x2 vcas pcas lpf2_core_placed

.control
set num_threads=1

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
.endc
.end
