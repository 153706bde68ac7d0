* annlogfilter: the whole IP, analog top and calibration logic
.include annlogfilter_analog.spice

.subckt annlogfilter vdd vss iref iin iout clk rst_n ab done code5 code4 code3 code2 code1 code0
xanalog vdd vss iref iin iout code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
xlogic  vdd vss clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en calibration
.ends annlogfilter
