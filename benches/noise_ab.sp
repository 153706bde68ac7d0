* noise_ab: analog top in class AB, code found by .ac search in class A, then .noise at rest
.include top_setup.spice

* test input for .ac and .noise
iin 0 sig dc 0 ac 1

.include code_search.spice

.control
* class AB from here on, at rest, against its full scale of 15 nA peak
alter vab dc = $high
op
set signal_peak = 15n
.endc

.include noise_band.spice
.end
