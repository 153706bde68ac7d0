* comparator delay, rest level and supply current

.param ith_low=75n ith_nom=120n ith_high=175n
.param tau_r=150u

* threshold source and replica sink
* Ir is held at 0.4*Ith, ramps to 0.8*Ith by 30 us and then rises at 0.6*Ith/tau_r,
* the replica's slope at its crossing, so the currents cross near 80 us for every Ith.
* The Ith mirror uses lvt devices to leave cascode headroom above the input at 1.62 V.
* The sink has the W/L of a replica output device.
.subckt fixture vdd ith_top ir_bottom in params: ith=120n
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdc pcg pcg pg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iset pcg 0 {ith}
xpm drain_m pg ith_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc in pcg drain_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

iramp vdd ng pwl(0 {0.4*ith} 20u {0.4*ith} 30u {0.8*ith} {30u + 4*tau_r/3} {1.6*ith})
xnd ng ng 0 0 sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
xno in ng ir_bottom 0 sky130_fd_pr__nfet_01v8 w=50 l=10 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends fixture

* Gear integration, because trapezoidal ringing shows up in the branch currents
* of this slowly moving high-impedance node.
.option method=gear

vsupply vdd 0 {vdd}

* enable, through a driver impedance
vcal cal_drive 0 pwl(0 0 10u 0 10.005u {vdd})
rcal cal_drive cal_en 1k

* flip-flop clock and reset held
rclk clk 0 1k
rrst rst_n vdd 1k

* one comparator for each Ith
vdd_low vdd vdd_low 0
vith_low vdd ith_top_low 0
vir_low ir_bottom_low 0 0
xfix_low vdd ith_top_low ir_bottom_low in_low fixture ith={ith_low}
xcmp_low vdd_low 0 in_low cal_en cmp_low cur_comparator
xff_low clk cmp_low rst_n 0 0 vdd vdd q_low sky130_fd_sc_hd__dfrtp_1

vdd_nom vdd vdd_nom 0
vith_nom vdd ith_top_nom 0
vir_nom ir_bottom_nom 0 0
xfix_nom vdd ith_top_nom ir_bottom_nom in_nom fixture ith={ith_nom}
xcmp_nom vdd_nom 0 in_nom cal_en cmp_nom cur_comparator
xff_nom clk cmp_nom rst_n 0 0 vdd vdd q_nom sky130_fd_sc_hd__dfrtp_1

vdd_high vdd vdd_high 0
vith_high vdd ith_top_high 0
vir_high ir_bottom_high 0 0
xfix_high vdd ith_top_high ir_bottom_high in_high fixture ith={ith_high}
xcmp_high vdd_high 0 in_high cal_en cmp_high cur_comparator
xff_high clk cmp_high rst_n 0 0 vdd vdd q_high sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(vdd) v(cal_en) v(in_nom) v(cmp_low) v(cmp_nom) v(cmp_high) v(xcmp_nom.o1)
+ i(vdd_nom) i(vith_low) i(vith_nom) i(vith_high) i(vir_low) i(vir_nom) i(vir_high)
tran 10n 100u 0 50n

* crossing times
foreach case low nom high
  let margin_{$case} = i(vir_{$case}) - i(vith_{$case})
  let half_{$case} = v(cmp_{$case}) - 0.5*v(vdd)
  let t_equal_{$case} = -1
  let t_cmp_{$case} = -1
  meas tran t_equal_{$case} when margin_{$case}=0 rise=1 from=30u
  meas tran t_cmp_{$case} when half_{$case}=0 rise=1 from=30u
end

* enable settling
let t_settle = -1
meas tran t_settle when half_nom=0 fall=1 from=10u

* first stage trip and rest level
let trip_sense = v(xcmp_nom.o1) - v(in_nom)
let t_trip = -1
meas tran t_trip when trip_sense=0 rise=1 from=30u
let v_rest = -1
meas tran v_rest avg v(in_nom) from=18u to=20u

* supply currents
let i_idle = 1
meas tran i_idle avg i(vdd_nom) from=5u to=9u

* figures
if t_equal_nom > 0 and t_cmp_nom > t_equal_nom
  let td_us = (t_cmp_nom - t_equal_nom)*1e6
  echo "td_us = $&td_us"
  let i_cal = -1
  meas tran i_cal avg i(vdd_nom) from=15u to=$&t_equal_nom
  if i_cal > 0
    let icmp_ua = i_cal*1e6
    echo "icmp_ua = $&icmp_ua"
  end
  let t_before = t_equal_nom - 10u
  let i_equal = -1
  let i_before = -1
  meas tran i_equal find i(vir_nom) at=$&t_equal_nom
  meas tran i_before find i(vir_nom) at=$&t_before
  if i_equal > 0 and i_before > 0
    let ith_na = i_equal*1e9
    let slope_na_us = (i_equal - i_before)*1e9/10
    echo "ith_na = $&ith_na"
    echo "slope_na_us = $&slope_na_us"
  end
end
if t_equal_low > 0 and t_cmp_low > t_equal_low
  let td_low_us = (t_cmp_low - t_equal_low)*1e6
  echo "td_low_us = $&td_low_us"
end
if t_equal_high > 0 and t_cmp_high > t_equal_high
  let td_high_us = (t_cmp_high - t_equal_high)*1e6
  echo "td_high_us = $&td_high_us"
end
if t_trip > 0 and v_rest > 0
  let v_trip = -1
  meas tran v_trip find v(in_nom) at=$&t_trip
  if v_trip > 0
    let rest_mv = (v_rest - v_trip)*1e3
    echo "rest_mv = $&rest_mv"
  end
end
if t_settle > 10u
  let settle_us = (t_settle - 10u)*1e6
  echo "settle_us = $&settle_us"
end
if i_idle < 1
  let idle_na = i_idle*1e9
  echo "idle_na = $&idle_na"
end
.endc
.end
