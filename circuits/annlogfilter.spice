* annlogfilter: the whole IP, analog top and calibration logic
.include annlogfilter_analog.spice

.subckt annlogfilter vdd vss iref iin iout clk rst_n done code5 code4 code3 code2 code1 code0
xanalog vdd vss iref iin iout code5 code4 code3 code2 code1 code0 cal_en step cmp annlogfilter_analog
xlogic  vdd vss clk rst_n cmp code5 code4 code3 code2 code1 code0 step cal_en done calibration
.ends annlogfilter
