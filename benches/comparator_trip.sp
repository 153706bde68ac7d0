cur_comparator: trip against Ith on a ramp long enough for mismatch samples

.param ith=120n
.param tau_r=150u

* threshold source and replica sink
* The fixture of the comparator testbench, with its two mirror pairs 16 times larger at the same
* W/L. At their own size those pairs moved Ith by 5.4% (sigma) over mismatch, and td follows Ith.
.subckt fixture vdd ith_top ir_bottom in ir_ref params: ith=120n
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdc pcg pcg pg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iset pcg 0 {ith}
xpm drain_m pg ith_top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc in pcg drain_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xndc ir_ref ncg ref_mid 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnd ref_mid ir_ref 0 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
icas vdd ncg {0.5*ith}
xncd ncg ncg 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno sink_mid ir_ref ir_bottom 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xnoc in ncg sink_mid 0 sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
.ends fixture

.option method=gear

vsupply vdd 0 {vdd}

* enable, through a driver impedance
vcal cal_drive 0 pwl(0 0 10u 0 10.005u {vdd})
rcal cal_drive cal_en 1k

* flip-flop load, clock and reset held
rclk clk 0 1k
rrst rst_n vdd 1k

* Ir ramp, the replica's slope at its crossing
* The fixture's own mismatch still moves Ir against Ith, so the run goes on to 200 us, where the
* comparator testbench stops at 110 us. The crossing is taken from the measured currents, so
* that error moves only the time of the crossing.
vdd_cmp vdd vdd_cmp 0
vith vdd ith_top 0
vir ir_bottom 0 0
iramp vdd ref pwl(0 {0.4*ith} 30u {0.4*ith} 40u {0.8*ith} {40u + 4*tau_r/3} {1.6*ith})
xfix vdd ith_top ir_bottom in ref fixture ith={ith}
xcmp vdd_cmp 0 in cal_en cmp cur_comparator
xff clk cmp rst_n 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(vdd) v(cmp) i(vith) i(vir)
tran 10n 200u 0 50n

let margin = i(vir) - i(vith)
let half = v(cmp) - 0.5*v(vdd)
let t_equal = -1
let t_cmp = -1
meas tran t_equal when margin=0 rise=1 from=40u
meas tran t_cmp when half=0 rise=1 from=40u
if t_equal > 0 and t_cmp > t_equal
  let td_us = (t_cmp - t_equal)*1e6
  let t_before = t_equal - 2u
  let i_equal = -1
  let i_before = -1
  meas tran i_equal find i(vir) at=$&t_equal
  meas tran i_before find i(vir) at=$&t_before
  if i_equal > 0 and i_before > 0
    let ith_na = i_equal*1e9
    let slope_na_us = (i_equal - i_before)*1e9/2
    let trip_pct = 100*td_us*slope_na_us/ith_na
    echo "td_us = $&td_us"
    echo "ith_na = $&ith_na"
    echo "slope_na_us = $&slope_na_us"
    echo "trip_pct = $&trip_pct"
  end
end
.endc
.end
