* annlogfilter_analog: analog top, code pins driven from outside
.include lpf2_core_placed.spice

.subckt annlogfilter_analog vdd vss iref iin iout code5 code4 code3 code2 code1 code0 cal_en step cmp
xbias  vdd vss iref idac iin vcas pcas bias_mirror
xdac   vdd vss idac cal_en code5 code4 code3 code2 code1 code0 b1 b2 ior ia iab cmpin x1 x2 xr dac6
xcore  vdd vss iin iout b1 b2 x1 x2 vcas pcas lpf2_core_placed
xrep   vdd vss vcas ior xr ia iab step cmpin lpf1_replica
xcmp   vdd vss cmpin cal_en cmp cur_comparator
.ends annlogfilter_analog
