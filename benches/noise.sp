* noise: analog top with the code pins driven, code found by .ac search, then .noise
.include top_setup.spice

* test input for .ac and .noise
iin 0 sig dc 0 ac 1

.include code_search.spice

.control
* m = 0.5 is half of Idc, 5 nA peak
set signal_peak = 5n
.endc

.include noise_band.spice
.end
