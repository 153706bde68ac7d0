* code search for the decks on top_setup.spice: the binary search of the calibration,
* each trial read from an .ac sweep, leaving the code pins at the code found
.control
set num_threads=1
op
let high = v(vdd)
set high = $&high
set search_plot = $curplot

* binary search of the code for a 250 Hz corner, as the calibration does it
let code = 0
let trial_bit = 32
while trial_bit >= 1
  let trial = code + trial_bit
  let rest = trial
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(rest/weight)
    let rest = rest - weight*level
    let volts = level*$high
    alter vcode$bit dc = $&volts
  end
  ac dec 40 20 2k
  let gain = mag(i(vmout))/mag(i(vmout)[0])
  meas ac f3db when gain=0.70711 fall=1
  set f3db = $&f3db
  setplot $search_plot
  if $f3db < 250
    let code = trial
  end
  let trial_bit = trial_bit/2
end
set final_code = $&code
echo "code = $final_code"
let rest = code
foreach bit 5 4 3 2 1 0
  let weight = 2^$bit
  let level = floor(rest/weight)
  let rest = rest - weight*level
  let volts = level*$high
  alter vcode$bit dc = $&volts
end
ac dec 40 20 2k
let gain = mag(i(vmout))/mag(i(vmout)[0])
meas ac fc_hz when gain=0.70711 fall=1
.endc
