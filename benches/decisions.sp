* decisions: the search logic through d_cosim against a behavioural replica
.include ../logic/calibration_cosim.spice
.model calibration_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/calibration.vvp"]

.param tclk = 30.517578u
.param t_release = 100.25u
.param cycles = 345
.param tau_fast = {3.5 * tclk / ln(2)}
.param tau_slow = {4.5 * tclk / ln(2)}

vsupply vdd 0 {vdd}
vhalf half 0 {vdd / 2}

* clock and reset through a pad resistance
vclock clk_source 0 pulse(0 {vdd} 0 10n 10n {tclk / 2 - 10n} {tclk} {cycles})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 0 {t_release} 0 {t_release + 1u} {vdd})
rreset rst_source rst_n 10k

* Icarus runs one co-simulation a process, so one target a run.
* A code above the target sees the fast replica, whose
* half-step crossing falls half a clock before the Nth edge, and any other code
* the slow one, which is still below half its step at that edge.
.subckt search vdd half clk rst_n code_value params: target=32
bcode code_value 0 v = 32 * u(v(code5) - v(half)) + 16 * u(v(code4) - v(half)) + 8 * u(v(code3) - v(half))
+ + 4 * u(v(code2) - v(half)) + 2 * u(v(code1) - v(half)) + u(v(code0) - v(half))
rfast step replica_fast {tau_fast / 1n}
cfast replica_fast 0 1n
rslow step replica_slow {tau_slow / 1n}
cslow replica_slow 0 1n
bcompare cmp_source 0 v = v(half) * (1 + tanh(((v(code_value) > {target + 0.5} ? v(replica_fast) : v(replica_slow)) - v(half)) / 5m))
rcompare cmp_source cmp 10k
* ab is held high through the search, which must leave every decision as it is
rab vdd ab 10k
xlogic vdd 0 clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en calibration_cosim
cload_step step 0 20f
cload_done done 0 20f
.ends search

xsearch vdd half clk rst_n code search target=45

.control
set num_threads=1
save v(rst_n) v(code) v(xsearch.step) v(xsearch.done)
tran 1u 11m 0 1u
linearize v(rst_n) v(code) v(xsearch.step) v(xsearch.done)
wrdata decisions.dat v(rst_n) v(code) v(xsearch.step) v(xsearch.done)
.endc
.end
