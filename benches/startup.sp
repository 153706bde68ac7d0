* startup: analog top from a supply ramp with cal_en high and code 100000, settling of the replica path
.include ../circuits/annlogfilter_analog.spice

* supply, ramped, with a source resistance and local decoupling
vsup vsup 0 pwl 0 0 100u {vdd}
rsup vsup vdd 2
cdec vdd 0 100p

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
iref_bench vdd ref_diode pwl 0 0 100u 20n
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* reset state of the logic, through a pad resistance: code 100000, cal_en high, step low
rc5 vsup code5 1k
rc4 0 code4 1k
rc3 0 code3 1k
rc2 0 code2 1k
rc1 0 code1 1k
rc0 0 code0 1k
rcal vsup cal_en 1k
rstep 0 step 1k
ccmp cmp 0 5f

* no signal, from a 10 Gohm, 1 pF bench source, and the next stage at 0.8 V
rsig in 0 10g
csig in 0 1p
vload load 0 0.8
rload load out 100k
cload out 0 1p

xanalog vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
rab 0 ab_en 1k

* The replica's output current follows exp(v(xr)/(n UT)), so 0.15 mV on xr is
* about 0.5% of Ir at 0 C. The comparator node must be at rest as well.
.control
set num_threads=1
save v(xanalog.xr) v(xanalog.cmpin) v(xanalog.ia) v(cmp)
tran 5u 8m 0 5u
meas tran xr_final avg v(xanalog.xr) from=7.5m to=8m
meas tran node_final avg v(xanalog.cmpin) from=7.5m to=8m
let xr_error = abs(v(xanalog.xr) - xr_final)
let node_error = abs(v(xanalog.cmpin) - node_final)
let xr_settled = -1
let node_settled = -1
meas tran xr_settled when xr_error=0.15m cross=last
meas tran node_settled when node_error=5m cross=last
if xr_settled > 0 and node_settled > 0
  let startup_ms = max(xr_settled, node_settled)*1e3
  print startup_ms
end
.endc
.end
