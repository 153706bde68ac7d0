* comparator delay, clamp step, rest level and supply current

.param ith_low=75n ith_nom=120n ith_high=175n
.param tau_r=150u
.param t_step=50u edge=10n
.csparam t_step={t_step}

* threshold source and replica sink
* The Ith mirror uses lvt devices to leave cascode headroom above the input at 1.62 V.
* The sink's cascode is the replica's output cascode, so the node carries its drain.
* Its mirror is small and short so that a reference step reaches the node within about
* 0.1 us. The cascode gate comes from a long diode, and the reference branch has its own
* cascode so that both lower devices see the same VDS.
.subckt fixture vdd ith_top ir_bottom in ir_ref params: ith=120n
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdc pcg pcg pg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iset pcg 0 {ith}
xpm drain_m pg ith_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc in pcg drain_m vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xndc ir_ref ncg ref_mid 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnd ref_mid ir_ref 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
icas vdd ncg {0.5*ith}
xncd ncg ncg 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno sink_mid ir_ref ir_bottom 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnoc in ncg sink_mid 0 sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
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

* comparators for the delay, one for each Ith
* Ir is held at 0.4*Ith, ramps to 0.8*Ith by 40 us and then rises at 0.6*Ith/tau_r,
* the replica's slope at its crossing, so the currents cross near 90 us for every Ith.
vdd_low vdd vdd_low 0
vith_low vdd ith_top_low 0
vir_low ir_bottom_low 0 0
iramp_low vdd ref_low pwl(0 {0.4*ith_low} 30u {0.4*ith_low} 40u {0.8*ith_low} {40u + 4*tau_r/3} {1.6*ith_low})
xfix_low vdd ith_top_low ir_bottom_low in_low ref_low fixture ith={ith_low}
xcmp_low vdd_low 0 in_low cal_en cmp_low cur_comparator
xff_low clk cmp_low rst_n 0 0 vdd vdd q_low sky130_fd_sc_hd__dfrtp_1

vdd_nom vdd vdd_nom 0
vith_nom vdd ith_top_nom 0
vir_nom ir_bottom_nom 0 0
iramp_nom vdd ref_nom pwl(0 {0.4*ith_nom} 30u {0.4*ith_nom} 40u {0.8*ith_nom} {40u + 4*tau_r/3} {1.6*ith_nom})
xfix_nom vdd ith_top_nom ir_bottom_nom in_nom ref_nom fixture ith={ith_nom}
xcmp_nom vdd_nom 0 in_nom cal_en cmp_nom cur_comparator
xff_nom clk cmp_nom rst_n 0 0 vdd vdd q_nom sky130_fd_sc_hd__dfrtp_1

vdd_high vdd vdd_high 0
vith_high vdd ith_top_high 0
vir_high ir_bottom_high 0 0
iramp_high vdd ref_high pwl(0 {0.4*ith_high} 30u {0.4*ith_high} 40u {0.8*ith_high} {40u + 4*tau_r/3} {1.6*ith_high})
xfix_high vdd ith_top_high ir_bottom_high in_high ref_high fixture ith={ith_high}
xcmp_high vdd_high 0 in_high cal_en cmp_high cur_comparator
xff_high clk cmp_high rst_n 0 0 vdd vdd q_high sky130_fd_sc_hd__dfrtp_1

* comparators for the clamp step, one for each Ith
* Ir steps from 0.4*Ith to 0.6*Ith at t_step and then stays below Ith, so the clamp holds.
vis_low ir_bottom_slow 0 0
istep_low vdd sref_low pwl(0 {0.4*ith_low} {t_step} {0.4*ith_low} {t_step + edge} {0.6*ith_low})
xsfix_low vdd vdd ir_bottom_slow sin_low sref_low fixture ith={ith_low}
xscmp_low vdd 0 sin_low cal_en scmp_low cur_comparator
xsff_low clk scmp_low rst_n 0 0 vdd vdd sq_low sky130_fd_sc_hd__dfrtp_1

vis_nom ir_bottom_snom 0 0
istep_nom vdd sref_nom pwl(0 {0.4*ith_nom} {t_step} {0.4*ith_nom} {t_step + edge} {0.6*ith_nom})
xsfix_nom vdd vdd ir_bottom_snom sin_nom sref_nom fixture ith={ith_nom}
xscmp_nom vdd 0 sin_nom cal_en scmp_nom cur_comparator
xsff_nom clk scmp_nom rst_n 0 0 vdd vdd sq_nom sky130_fd_sc_hd__dfrtp_1

vis_high ir_bottom_shigh 0 0
istep_high vdd sref_high pwl(0 {0.4*ith_high} {t_step} {0.4*ith_high} {t_step + edge} {0.6*ith_high})
xsfix_high vdd vdd ir_bottom_shigh sin_high sref_high fixture ith={ith_high}
xscmp_high vdd 0 sin_high cal_en scmp_high cur_comparator
xsff_high clk scmp_high rst_n 0 0 vdd vdd sq_high sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(vdd) v(cal_en) v(in_nom) v(cmp_low) v(cmp_nom) v(cmp_high) v(xcmp_nom.o1)
+ i(vdd_nom) i(vith_low) i(vith_nom) i(vith_high) i(vir_low) i(vir_nom) i(vir_high)
+ v(xscmp_low.o1) v(xscmp_nom.o1) v(xscmp_high.o1) v(scmp_low) v(scmp_nom) v(scmp_high)
+ i(vis_low) i(vis_nom) i(vis_high) v(xfix_nom.sink_mid) v(xsfix_nom.sink_mid)
tran 10n 110u 0 50n

* crossing times
foreach case low nom high
  let margin_{$case} = i(vir_{$case}) - i(vith_{$case})
  let half_{$case} = v(cmp_{$case}) - 0.5*v(vdd)
  let t_equal_{$case} = -1
  let t_cmp_{$case} = -1
  meas tran t_equal_{$case} when margin_{$case}=0 rise=1 from=40u
  meas tran t_cmp_{$case} when half_{$case}=0 rise=1 from=40u
end

* enable settling
let t_settle = -1
meas tran t_settle when half_nom=0 fall=1 from=10u

* first stage trip and rest level
let trip_sense = v(xcmp_nom.o1) - v(in_nom)
let t_trip = -1
meas tran t_trip when trip_sense=0 rise=1 from=40u
let v_rest = -1
meas tran v_rest avg v(in_nom) from=27u to=29u

* supply currents
let i_idle = 1
meas tran i_idle avg i(vdd_nom) from=5u to=9u

* clamp step
* The settled level is taken late, where o1 has stopped moving, and the peak is sought
* from the step to the end, so a slow creep reads as no overshoot.
let t_hold = t_step - 4u
let worst_overshoot = -1
let steps_measured = 0
foreach case low nom high
  let o1_before = -1
  let o1_after = -1
  let o1_peak = -1
  let scmp_max = 1
  meas tran o1_before avg v(xscmp_{$case}.o1) from=$&t_hold to=$&t_step
  meas tran o1_after avg v(xscmp_{$case}.o1) from=100u to=110u
  meas tran o1_peak max v(xscmp_{$case}.o1) from=$&t_step to=110u
  meas tran scmp_max max v(scmp_{$case}) from=40u to=110u
  let o1_change = o1_after - o1_before
  if o1_before > 0 and o1_after > 0 and o1_peak > 0
    if o1_change > 1m and scmp_max < 0.1*v(vdd)[0]
      let overshoot = (o1_peak - o1_after)/o1_change*100
      let step_mv = o1_change*1e3
      echo "clamp_overshoot_{$case}_pct = $&overshoot"
      echo "clamp_step_{$case}_mv = $&step_mv"
      let steps_measured = steps_measured + 1
      if overshoot > worst_overshoot
        let worst_overshoot = overshoot
      end
    end
  end
end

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
if steps_measured = 3
  echo "clamp_overshoot_pct = $&worst_overshoot"
end
.endc
.end
