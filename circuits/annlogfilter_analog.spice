* annlogfilter_analog: analog top, code pins driven from outside
.include lpf2_core_placed.spice

* In class A (ab_en low) the first core takes iin beside Idc and sinks the output, as the
* search calibrated it. In class AB the splitter feeds both cores, the first core sinks
* Iout_p from iout and the output mirror sources the second core's Iout_n into it.
.subckt annlogfilter_analog vdd vss iref iin iout code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en
xsteer  vdd vss ab_en iin in_p split_in mode_steering
xbias   vdd vss iref idac in_p vcas pcas ab_en iq vcas_n bias_mirror
xdac    vdd vss idac cal_en code5 code4 code3 code2 code1 code0 b1 b2 ior ia iab cmpin x1 x2 xr ab_en b1_n b2_n x1_n x2_n dac6
xcore   vdd vss in_p iout b1 b2 x1 x2 vcas pcas lpf2_core_placed
xsplit  vdd vss iq split_in in_p in_n pcas current_splitter
xcore_n vdd vss in_n out_n b1_n b2_n x1_n x2_n vcas_n pcas lpf2_core_placed
xmirror vdd out_n iout pcas output_mirror
xrep    vdd vss vcas ior xr ia iab step cmpin lpf1_replica
xcmp    vdd vss cmpin cal_en cmp cur_comparator
.ends annlogfilter_analog
