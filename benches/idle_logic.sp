* idle, logic alone: the kit-cell copy of the calibration netlist held in reset, for its leakage
* The whole IP runs the same netlist in Icarus, which draws no supply current.

* The logic is static here, so its supply has no decoupling, which would only
* add integration noise to the current read.
vsup vdd 0 pwl 0 0 10u {vdd}

* clock, reset, comparator and ab held low through the source resistance of a pad driver
rclk 0 clk 1k
rrst 0 rst_n 1k
rcmp 0 cmp 1k
rab 0 ab 1k

xlogic vdd 0 clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en calibration

.option klu

.control
set num_threads=1
save v(done) v(code5) i(vsup)
tran 10u 300u
meas tran done_v find v(done) at=300u
meas tran code5_v find v(code5) at=300u
let supply = i(vsup)
linearize supply
wrdata idle_logic.dat supply
.endc
.end
