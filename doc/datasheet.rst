annlogfilter datasheet
======================

annlogfilter is a second-order log-domain Butterworth low-pass filter for the
analog front end of an ECG or biopotential chip on SKY130. It takes a signal
current around an internal bias and gives out the filtered current, with its
corner at 250 Hz within 5% at each corner of process, supply and temperature.
The corner is set by bias currents rather than resistors, and a replica of the
filter's lossy integrator, stepped at power-up and timed against the clock by a
successive-approximation search, sets those currents. The whole IP draws about
0.24 µA after calibration. Device mismatch is not held inside 5% in the same
way. It can take a part outside 5%, at tt and at the corners (see Mismatch).

Every figure on this page names the run that made it and says whether it comes
from the extracted layout of the filter core, from the schematic or from the
behavioural model. "Extracted" means the whole circuit with the drawn core as
Magic extracts it and every other block as schematic with estimated junctions
and wire loads. The plots are written by scripts/datasheet_plots.py
(``make datasheet-plots``) from the runs named beside each.

Block diagram
-------------

::

   iref ──► bias_mirror ──► dac6 ──Io1, Io2───────────► lpf2_core ◄── iin (+ Idc)
    20 nA              │     ▲    └─Ior, Ia, Ib, Ith──► lpf1_replica    └──► iout
                       │     │ code[5:0]                  │ Ir
                       └─ Idc│                     cur_comparator ──cmp──┐
                             │                                           ▼
    clk (32.768 kHz), rst_n ─┴──────────────────────────────► calibration (logic)
                                            code, step, cal_en, done ◄───┘

The core (lpf2_core) holds two log-domain integrators of 100 pF of MIM each,
biased at Io1 and Io2 = 2·Io1, which sets Q = 0.707 by a current ratio. The
replica (lpf1_replica) is a first-order copy of the lossy integrator. During
calibration its input steps from Ior/2 to 8·Ior, and the comparator reports
whether its output has passed 4.25·Ior, half of the step, four clocks later. Ior,
Io1 and Io2 all come from one 6-bit DAC, so the code that puts the replica's
half-step time, plus the comparator's delay, on four clock periods also puts
the core's corner on 250 Hz.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - reference current, 20 nA sunk from the pin by the user
   * - iin
     - input
     - signal current around the internal Idc of 10 nA, up to ±5 nA
       (modulation index m = 0.5) for the distortion given below
   * - iout
     - output
     - Idc plus the filtered signal, into a next stage held at 0.4 to 1.2 V,
       valid once the spike and the settling that follow done have passed
       (see Calibration)
   * - clk
     - input
     - 32.768 kHz calibration clock, which may stop once done is asserted
       but must run until then (see Calibration)
   * - rst_n
     - input
     - asynchronous reset, active low; its release starts a calibration
   * - ab
     - input
     - class AB when high, acted on only once done is asserted; every figure
       on this page is for class A, which is the mode with ab low, and the
       class-AB figures are in the README's results until this page gains
       them
   * - done
     - output
     - asserted when the calibration has finished
   * - code[5:0]
     - output
     - the calibrated bias code, held until the next reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - note
   * - supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
     -
   * - temperature
     - 0 °C
     - 27 °C
     - 70 °C
     - calibration runs at the operating temperature
   * - reference iref
     - 19 nA
     - 20 nA
     - 27 nA
     - no corner's code at the end of the DAC, from the whole chain at both
       ends (run F, fc against iref below)
   * - clock
     -
     - 32.768 kHz
     -
     - the search's timing is counted in clock periods, so the corner scales
       with the clock frequency
   * - next stage level at iout
     - 0.4 V
     - 0.8 V
     - 1.2 V
     -

Characteristics
---------------

The table gives each figure's lowest, typical (tt) and highest value over the
five corners (tt, slow_cold, fast_hot, cold_lowcap and hot_highcap, which span
1.62 to 1.98 V, 0 to 70 °C and the kit's slow, fast and typical process with
its high and low resistor and capacitor corners), or over the mismatch run
where the row says so. The runs are named below the table.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 32

   * - parameter
     - limit
     - min
     - typ
     - max
     - source
   * - corner frequency after calibration
     - 237.5 to 262.5 Hz
     - 244.4 Hz
     - 250.3 Hz
     - 251.5 Hz
     - extracted, chain (I)
   * - corner frequency, ten mismatch samples at tt
     - 237.5 to 262.5 Hz
     - 243.9 Hz
     -
     - 255.2 Hz
     - extracted, chain (I)
   * - corner frequency, 40 mismatch samples at tt, next stage at 0.8 V
       and at 0.4 V
     - 237.5 to 262.5 Hz
     - 243.1 Hz
     - σ 1.30%
     - 255.3 Hz
     - extracted, chain (I); mean ± 3σ 239.6 to 259.1 Hz, and the two levels
       differ by 0.04 Hz in every sample
   * - corner frequency, 100 mismatch samples at tt
     - 237.5 to 262.5 Hz
     - 240.2 Hz
     - σ 1.69%
     - 261.9 Hz
     - extracted, chain (C)
   * - corner frequency, 10,000 mismatch draws at tt
     - 237.5 to 262.5 Hz
     - 238.4 Hz (0.1%)
     - σ 1.51%
     - 260.8 Hz (99.9%)
     - model (D); 6 draws in 10,000 fall outside the limits
   * - corner frequency after a second calibration
     - 237.5 to 262.5 Hz
     - 245.8 Hz
     - 250.3 Hz
     - 251.7 Hz
     - extracted, recal (I); the same code as the first search at every corner
   * - Q
     - 0.636 to 0.778
     - 0.713
     - 0.725
     - 0.730
     - extracted, chain (I)
   * - passband current gain
     - -1 to +1 dB
     - -0.16 dB
     - -0.10 dB
     - -0.09 dB
     - extracted, chain (I)
   * - attenuation at 1 kHz
     -
     - 25.1 dB
     - 25.3 dB
     - 25.5 dB
     - extracted, response (A)
   * - attenuation at 10 kHz
     -
     - 48.2 dB
     - 49.2 dB
     - 49.9 dB
     - extracted, response (A)
   * - calibration time from reset release
     - 12 ms
     -
     - 10.05 ms
     -
     - extracted, chain (I), the same at every corner
   * - THD, 50 Hz, m = 0.5
     - 1%
     -
     - 0.65%
     -
     - extracted, thd (B), tt only; the model gives 0.69% (E)
   * - dynamic range, 0.5 to 250 Hz, m = 0.5
     - 48 dB
     -
     - 54.9 dB
     -
     - extracted, noise (B), tt only, an estimate from .noise; the model gives
       55.0 dB (D)
   * - supply current after calibration, 1.8 V, 27 °C
     - 1 µA
     -
     - 0.236 µA
     -
     - extracted, idle (B), clock stopped, logic leakage from a kit-cell copy
   * - overshoot of the step response
     - 10%
     - 4.49%
     -
     - 4.87%
     - extracted, step (B)
   * - replica start-up after the supply ramp
     - 2.19 ms
     - 1.71 ms
     - 1.80 ms
     - 1.86 ms
     - schematic blocks, startup (I)
   * - DAC span below and above the nominal code
     - 35% each
     - 37.1% and 46.4%
     -
     -
     - schematic, dac (B)
   * - leakage into the capacitor nodes at 70 °C
     - 8 pA
     - 0.8 pA
     -
     - 1.7 pA
     - extracted, core_leakage (B)
   * - model against the whole chain, calibrated fc
     - 3%
     - 0.33%
     - 0.33%
     - 1.69%
     - model bench (I)
   * - logic: worst setup and hold slack, routing violations
     - 0 ns, 0 ns, 0
     - 4.30 ns, 0.15 ns, 0
     -
     -
     - flow (B), slow and fast Liberty with a 5% derate

Runs:

* (A) ``make datasheet-runs`` at commit f461d3a: the chain and the response
  testbenches at the five corners, with the drawn core extracted.
* (B) The CI run of commit ec80c50, on a clean clone.
* (C) ``make mismatch`` at commit 50238aa, recorded in the Mismatch split
  document. That run predates the class-AB mode, the self-cascoded sinks and
  the replica's present step, and it has not been run again since.
* (D) ``make model-records`` at commit 3612d84, recorded in the Behavioural
  model document.
* (E) ``make model-thd`` at commit 3612d84, the large-signal model beside the
  schematic core.
* (F) ``signoff sim signoff/annlogfilter.toml chain --corner C --at iref=I``
  at commit fa9dda7, with the drawn core extracted: hot_highcap at 18 and
  19 nA, cold_lowcap at 27, 28 and 29 nA.
* (G) ``signoff sim signoff/annlogfilter.toml chain --corner tt`` at commit
  fa9dda7, with the drawn core extracted.
* (H) The idle testbench at commit f4b43e1, at tt with the drawn core
  extracted, its whole-IP deck run once more with the clock cut to 150 cycles
  and read over 5.5 to 6.0 ms (0.916 µA), plus the leakage of its kit-cell
  logic (0.001 µA).
* (I) The CI run of commit b42b2d3, on a clean clone, with the drawn core
  extracted.

Where the table says extracted, the whole circuit runs with the drawn core as
Magic extracts it and every other block as schematic, with junction areas and
estimated wire loads.

Calibration
-----------

A calibration starts when rst_n is released and runs with the logic's default
counts W = 144, N = 4 and S = 32:

.. list-table::
   :header-rows: 1

   * - phase
     - clocks
     - time
     - what happens
   * - reset synchroniser and wait
     - W = 144
     - 4.39 ms
     - the bias, DAC and replica paths settle with the code at 100000
   * - each of six trials
     - N = 4
     - 122 µs
     - step asserted, the replica steps from Ia to Ib, and the comparator is
       sampled at the fourth clock edge
   * - settle after each of the first five trials
     - S = 32
     - 977 µs
     - the decision is applied two clocks in, the next bit is set, and the
       replica returns to Ia
   * - done
     - 330 in all
     - 10.07 ms
     - done asserted, cal_en low, the replica path is switched off and the code
       held

A trial that finds the replica already past half its step clears its bit,
because Io is then too large. A reset after done starts a fresh calibration, and
the second search finds the same code at every corner (recal testbench in the
CI run).

iout is valid once the spike and the settling that follow done have passed.
During the wait it rises from zero to Idc
as the bias paths and the core start, and during the trials the replica's steps
disturb the currents that the core shares with it through the DAC. In the chain
at tt (run G), read on its 5 µs grid from the release of rst_n to done, iout
(10.05 nA at rest) spans -84 to +69 nA, and the current at iin, into the
bench's 1 pF source, spans -48 to +29 nA. These are spikes one or two
samples wide at the rising and falling edges of step in the last three trials,
so narrower peaks may be higher than the grid shows. done itself brings a spike
on iout and at iin that is also narrower than the grid, so its height is not
given here. Over the next 0.33 ms, until the chain's tones start, iout moves
between 8.5 and 10.7 nA, and it is still settling when the tones start. A next
stage must therefore ignore iout until the spike and the settling that follow
done have passed, and the signal source at iin must tolerate those currents
during calibration.

The clock must run until done. If it stops earlier, the logic holds its state,
so cal_en stays high, the replica path and the comparator stay on, and the code
is left where the search was. With the clock stopped after 150 cycles, still in
the wait with the code at 100000, the whole IP drew 0.917 µA at tt (run H),
against 0.236 µA after done. A reset followed by a clock that runs on to done
recovers the calibration.

.. image:: datasheet_calibration.png

The code during calibration at tt, from the whole chain with the extracted core
(``make datasheet-runs`` at commit f461d3a). The search visits 32, 48, 40, 36,
34 and lands on 33, and done is asserted 10.05 ms after rst_n is released.

Frequency response
------------------

.. image:: datasheet_response.png

The calibrated response at the five corners, from the analog top with the code
pins held at each corner's calibrated code and the drawn core extracted
(``make datasheet-runs`` at commit f461d3a, the codes from the chain runs of the
same target). The -3 dB corner of the small-signal response is 247.9 to 251.4
Hz. The attenuation is 25 dB at 1 kHz and reaches 54 to 57 dB near 4 kHz,
where the core's response has a pair of zeros. Above them it comes back to 48
to 50 dB at 10 kHz, so a signal source with content far above the band needs
its own band limit.

Noise
-----

.. image:: datasheet_noise.png

The output noise density at tt from .noise on the core fed by its DAC at the
calibrated code, and the model's density, the input-referred density shaped by
the model's \|H\| (run D). The two part above about 500 Hz, where the model
leaves out the zeros of the core's response. Over 0.5 to 250 Hz the output
noise is 6.18 pA rms,
so a 50 Hz tone at m = 0.5 (3.47 nA rms) sees 55.0 dB of dynamic range. ngspice
has no periodic noise analysis, so these figures are estimates at the quiescent
point. A log-domain filter compands, and with a large tone present its noise
can be higher than at rest.

Distortion
----------

.. image:: datasheet_thd.png

THD of a 50 Hz tone against the modulation index m (the tone's peak over Idc) at
tt, from the large-signal model beside the schematic core fed by its DAC at the
calibrated code (``make model-thd``). The model gives 0.13% at m = 0.1, 0.69% at
m = 0.5 and 1.76% at m = 0.9, against 0.12%, 0.64% and 1.75% from the schematic.
The second harmonic dominates. About three quarters of it is static, from drain
voltages that ride on the log nodes (the DAC's sinks on x1 and x2, the shift
units' sources and the input ground units' drains), and the rest is the
signal-dependent time constant of the I1 mirror's gate and of the input node.
The thd testbench of the CI run gives 0.65% at m = 0.5 with the extracted core.

Mismatch
--------

.. image:: datasheet_mismatch.png

Calibrated fc at tt over mismatch: 100 fixed-seed samples of the whole chain
with the extracted core (run C) beside 10,000 draws of the model (run D), whose
parameters are spread by the σ of each block's own 100-sample run. Both are
centred near 249.8 Hz. The model's σ of 1.51% lies inside the 95% interval of
the chain's 1.69% (1.48 to 1.96% for 100 samples). The model puts 6 draws in
10,000 outside 237.5 to 262.5 Hz. Both rest on run C, which predates the
class-AB mode and the self-cascoded sinks. Mismatch can take a part outside
237.5 to 262.5 Hz, at tt and at the corners. With the replica's present step,
40 samples at tt (run I) spread by σ = 1.30%, so the limits lie 3.7 and 4.1 σ
from their mean of 249.4 Hz. At the other corners the calibrated mean itself
sits up to 2.2% from 250 Hz (244.4 Hz at hot_highcap, run I), so there the lower
limit is only about 2.2 σ away. The plot and the model's draws predate the
present step. The Mismatch split and Behavioural model
documents give the lines that make up this spread.

fc against iref
---------------

The calibration absorbs process, temperature and mismatch only while its code
is inside the DAC. A lower iref needs a higher code, so the low end of the iref
range is set by hot_highcap, which needs code 53 at 20 nA, and the high end by
cold_lowcap, which needs code 20. The whole chain at those two corners (run F)
gives:

.. list-table::
   :header-rows: 1

   * - iref
     - corner
     - code
     - fc
   * - 18 nA
     - hot_highcap
     - 63
     - 244.6 Hz
   * - 19 nA
     - hot_highcap
     - 59
     - 249.3 Hz
   * - 27 nA
     - cold_lowcap
     - 2
     - 251.3 Hz
   * - 28 nA
     - cold_lowcap
     - 0
     - 250.6 Hz
   * - 29 nA
     - cold_lowcap
     - 0
     - 259.3 Hz

From 19 to 27 nA (-5% to +35% around the nominal 20 nA) no corner's code is at
an end of the DAC, and that is the range the operating conditions give. Beyond
it the corner nearest the end sits at code 63 or 0, and its fc then follows
iref in proportion, uncorrected, with its mismatch no longer absorbed either.
At 18 nA hot_highcap is already 2.2% low and at 29 nA cold_lowcap 3.7% high,
before mismatch, whose σ is 1.7% of fc (run C). The model (run D) puts the ends
at the same currents.

Area
----

The filter core is drawn (layout/lpf2_core.py) and measures 927 by 198 µm
(0.184 mm²). It passes the kit's KLayout DRC and Magic's rules and matches its
schematic in LVS. The other analog blocks are not drawn yet. Their device area,
gates and MIM summed from the schematics, is about 66,600 µm² for the replica,
137,800 µm² for the DAC, 1,400 µm² for the bias mirror and under 100 µm² for the
comparator, so the whole IP will need roughly 0.5 mm² once drawn. The
calibration logic, placed and routed by the kit's OpenROAD flow, has 1,583 µm²
of cells in a block of 74 by 74 µm (flow bench).

.. image:: lpf2_core_layout.png
