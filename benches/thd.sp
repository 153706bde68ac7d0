* thd: analog top with the code pins driven, code found by .ac search, 50 Hz at m = 0.5
.include top_setup.spice

* 50 Hz at m = 0.5 (half of Idc)
iin 0 sig dc 0 ac 1 sin(0 5n 50 0)

.include code_search.spice

.control
tran 20u 80m 0 20u
let iin_a = i(vmin)
let iout_a = i(vmout)
linearize iin_a iout_a
wrdata thd.dat iin_a iout_a
.endc
.end
