* logic_spice: calibration logic as kit cells, searching against a behavioural replica
.include $ROOT/build/logic/calibration.spice

.param tclk = 30.517578u
.param t_release = 100.25u
.param t_clock_stop = 10.4m
.param target = 45
.param t_ab_on = 2m
.param t_ab_off = 6m
.param t_ab_after = 10.45m
.param tau_fast = {3.5 * tclk / ln(2)}
.param tau_slow = {4.5 * tclk / ln(2)}

* supply
vsupply vdd 0 {vdd}
vhalf half 0 {vdd / 2}

* clock, stopped after done, and reset
vclock clk_source 0 pulse(0 {vdd} 0 10n 10n {tclk / 2 - 10n} {tclk})
bclock_gate clk_gated 0 v = v(clk_source) * (time < {t_clock_stop} ? 1 : 0)
rclock clk_gated clk 1k
vreset rst_source 0 pwl(0 0 {t_release} 0 {t_release + 1u} {vdd})
rreset rst_source rst_n 10k

* class-AB request, raised during the search and again once the clock has stopped
vab ab_source 0 pwl(0 0 {t_ab_on} 0 {t_ab_on + 1u} {vdd} {t_ab_off} {vdd} {t_ab_off + 1u} 0
+ {t_ab_after} 0 {t_ab_after + 1u} {vdd})
rab ab_source ab 10k

* replica and comparator model
* A code above the target gets the fast time constant, whose half-step
* crossing falls half a clock before the Nth edge. Any other code gets the
* slow one, which stays below half of its step for the N clocks.
bcode code_value 0 v = 32 * u(v(code5) - v(half)) + 16 * u(v(code4) - v(half)) + 8 * u(v(code3) - v(half))
+ + 4 * u(v(code2) - v(half)) + 2 * u(v(code1) - v(half)) + u(v(code0) - v(half))
rfast step replica_fast {tau_fast / 1n}
cfast replica_fast 0 1n
rslow step replica_slow {tau_slow / 1n}
cslow replica_slow 0 1n
bcompare cmp_source 0 v = v(half) * (1 + tanh(((v(code_value) > {target + 0.5} ? v(replica_fast) : v(replica_slow)) - v(half)) / 5m))
rcompare cmp_source cmp 10k

xlogic vdd 0 clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en calibration

* next-stage loads (estimates)
cload5 code5 0 10f
cload4 code4 0 10f
cload3 code3 0 10f
cload2 code2 0 10f
cload1 code1 0 10f
cload0 code0 0 10f
cload_step step 0 20f
cload_cal_en cal_en 0 30f
cload_done done 0 50f
cload_ab_en ab_en 0 30f

.control
set num_threads=1
save clk rst_n cmp ab step cal_en done ab_en half code_value i(vsupply)
tran 0.5u 11m

let release_time = -1
let done_time = -1
let cal_en_time = -1
meas tran release_time when v(rst_n) = v(half) rise = 1
meas tran done_time when v(done) = v(half) rise = 1
meas tran cal_en_time when v(cal_en) = v(half) fall = 1
if release_time > 0 and done_time > release_time
  let done_ms = (done_time - release_time) * 1e3
  let done_clocks = (done_time - release_time) * 32768
  echo "done_ms = $&done_ms"
  echo "done_clocks = $&done_clocks"
end
if done_time > 0 and cal_en_time > 0
  let cal_en_lag_ns = (cal_en_time - done_time) * 1e9
  echo "cal_en_lag_ns = $&cal_en_lag_ns"
end

* ab_en held low through the search, then following ab without a clock
* A run whose done never rises is searched to its end for ab_en.
let search_end = 11e-3
if done_time > 0
  let search_end = done_time
end
let ab_en_search = -1
let ab_time = -1
let ab_en_time = -1
meas tran ab_en_search max v(ab_en) from = 0 to = $&search_end
meas tran ab_time when v(ab) = v(half) rise = 2
meas tran ab_en_time when v(ab_en) = v(half) rise = 1
if ab_en_search >= 0
  echo "ab_en_search_max_v = $&ab_en_search"
end
if ab_time > 0 and ab_en_time >= ab_time
  let ab_en_lag_ns = (ab_en_time - ab_time) * 1e9
  echo "ab_en_lag_ns = $&ab_en_lag_ns"
end

* code and idle current after the clock has stopped at 10.4 ms
let final_code = -1
let idle = 1
meas tran final_code find v(code_value) at = 10.99m
meas tran idle avg i(vsupply) from = 10.7m to = 11m
if final_code >= 0
  echo "final_code = $&final_code"
end
if idle < 1
  let idle_na = -idle * 1e9
  echo "idle_na = $&idle_na"
end
.endc

.end
