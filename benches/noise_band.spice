* dynamic range for the noise decks: the deck sets signal_peak, the input's peak current
.control
* signal, seen through the 100 kohm of the next stage
ac lin 1 50 50
let signal_rms = $signal_peak/sqrt(2)*mag(v(outm))
set signal_rms = $&signal_rms
* A decade sweep ends on its last grid point below 250 Hz, so a linear sweep
* covers the rest of the band and the two totals add in power.
noise v(outm) iin dec 20 0.5 250 1
let band_low = onoise_total
set band_low = $&band_low
setplot previous
let top = frequency[length(frequency) - 1]
set top = $&top
noise v(outm) iin lin 10 $top 250 1
let noise_rms = sqrt($band_low^2 + onoise_total^2)
let dr_db = 20*log10($signal_rms/noise_rms)
echo "noise top of the decade sweep $top Hz"
print noise_rms dr_db
.endc
