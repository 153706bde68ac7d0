Behavioural model
=================

The behavioural model (model/annlogfilter_model.py) predicts the calibrated
corner frequency from a few figures of each block, so that questions which
would take hours of whole-chain transient runs take seconds. It follows the
calibration as the logic runs it. The search steps the replica, the comparator
decides at the fourth clock whether the replica has crossed Ith, and the core
then runs at the currents that the final code sets. Every parameter comes from
a short testbench of the transistor blocks at the corner in question, and the
specification's model row holds the model within 3 % of the whole chain at the
five corners in CI.

How the model works
-------------------

**Filter core.** With the states as currents and K = C·n·UT, the two
integrators obey

::

    K dI1/dt   = Io1 (Iin - Iout) - L1 I1,   L1 = Is1 - 2 Io1
    K dIout/dt = Io2 I1 - L2 Iout,           L2 = Is2 - Io2 + loss·Io2

so H(s) = Io1 Io2 / ((K s + L1)(K s + L2) + Io1 Io2), multiplied by a gain and
one parasitic pole for the output copy. With ideal sinks and no extra loss,
ω0 = √(Io1 Io2)/K and Q = √(Io1/Io2), which is 0.707 for the core's ratio of 1
to 2. The extra loss stands for what the sinks draw at the nodes' real levels
against the DAC testbench's. A loss on the first stage would only trade against
the gain, so the second stage carries it. K, the loss, the pole and the gain
are fitted to the complex current gain of benches/model_core.sp, the core fed
by bias_mirror and dac6 at the code that the model's own search picks, at the
chain's four tones (50, 150, 250 and 350 Hz).

**DAC.** benches/model_dac.sp runs dac6 and bias_mirror at codes 0, 16, 32, 48
and 63 with cal_en high, the sinks held at the levels of the nodes they feed.
Each of the nine outputs (Io1, Io2, Ior, Ia, Ib, Ith and the sinks is1, is2 and
isr) is fitted by an offset and a slope per LSB.

**Replica.** During a trial the replica's input steps from Ia to Ib, so its
output moves from Ior·Ia/(Isr - Ior) towards Ior·Ib/(Isr - Ior) with
τ = K_r/(Isr - Ior). Ith is crossed at

::

    t½ = K_r ln((final - start)/(final - Ith)) / (Isr - Ior) + t_fixed

after the step. benches/model_replica.sp runs lpf1_replica at codes 16 and 48
with the comparator node held at its rest level, and the two crossing times
give K_r and the fixed delay t_fixed.

**Comparator.** The comparator testbench (benches/comparator.sp) gives the
delay at Ith of 75, 120 and 175 nA, and the model takes a parabola through
the three points.

**Search.** A trial trips when t½ plus the comparator's delay is shorter than
N = 4 clocks of 30.52 µs. The six trials run from the top bit, and a trial that
trips clears its bit, so the search lands on the highest code that does not
trip. The corner frequency is then read as the chain reads it, from a
second-order fit to \|H\| at the four tones.

benches/model_bench.py runs these block testbenches at one corner and writes
the parameters as JSON. ``make model-records`` runs the same function through
benches/model_records.toml at tt, cold_lowcap and hot_highcap, with iref swept
from 12 to 30 nA. In those runs lpf2_core is extracted from its layout and the
other blocks are schematics, as in the model bench of CI. The table below
gives the parameters at 20 nA from that run. Note that cold_lowcap and
hot_highcap give the lowest and the highest calibrated code of the five
corners.

.. begin model parameters

Parameters run at 20 nA, on commit 3612d84.

=======================================  =======  ===========  ===========
figure                                   tt       cold_lowcap  hot_highcap
=======================================  =======  ===========  ===========
calibrated code                          33       19           53
fc (Hz)                                  251.0    248.1        248.8
Q                                        0.719    0.726        0.709
Io1 at the code (nA)                     5.42     4.46         6.76
Io1 step per LSB (% of Io1 at the code)  1.24     1.51         1.00
core C·nUT (pF·V)                        4.928    4.143        6.094
core extra stage-2 loss (of Io2)         -0.0235  -0.0368      +0.0003
core output pole (kHz)                   7.02     6.42         7.74
core gain                                0.9740   0.9792       0.9575
replica C·nUT (pF·V)                     4.256    3.546        5.161
replica fixed delay (µs)                 6.41     5.16         12.35
t½ at the code (µs)                      120.0    121.2        121.2
comparator delay at Ith (µs)             2.15     2.60         1.67
=======================================  =======  ===========  ===========

.. end model parameters

The records below are written by scripts/model_records.py from the run folder
of ``make model-records`` (RECORDS_OUT, /tmp/annlogfilter-records unless
given), which can refresh them at any time. On two cores the whole target took
17 minutes of wall time and 32 minutes of CPU time. The run folder also holds
the files for the datasheet's plots.

Mismatch draws
--------------

The whole chain's mismatch run (the chain testbench with the extracted core,
recorded in the Mismatch split document) has only 100 samples, which says
little about the tails. The model can take far more. We perturb the tt parameters with each
line of the mismatch split, at the σ that the split's 100-sample block runs
(schematic) give, and calibrate each of 10,000 fixed-seed draws:

* The replica's K_r moves t½ at fixed Ior by the replica testbench's spread.
* The core's K moves the core's fc at fixed bias by the core testbench's spread.
* The comparator's delay is shifted by the spread of td on the comparator_trip
  testbench.
* The DAC's outputs are scaled against Ior by the eight ratios of the
  dac_ratios testbench, drawn jointly with the covariance of its 100 samples,
  so that the correlation through Ior is kept. Each sink of the core follows
  its source's draw as well as its own.

Each line is also drawn alone, with the same random numbers, which gives the
model's own split. Its first column uses the real-valued code at which the
comparator would trip exactly at the fourth clock, so it leaves out the
search's quantisation, as the split's lines do.

.. begin model mismatch

Model parameters from the parameters run at tt and 20 nA, on commit 3612d84.

====================================  =====================  ========================
figure                                model, mismatch draws  transistors, whole chain
====================================  =====================  ========================
samples                               10000                  100
mean fc (Hz)                          249.68                 249.83
σ of fc (% of mean)                   1.51                   1.69
0.1 percentile (Hz)                   238.41                 too few samples
99.9 percentile (Hz)                  260.78                 too few samples
min (Hz)                              235.46                 240.21
max (Hz)                              264.99                 261.89
outside 237.5 to 262.5 Hz (%, count)  0.06 (6)               0.00 (0)
codes                                 29 to 36               28 to 37
====================================  =====================  ========================

With 100 samples, the whole chain's σ of 1.69 % has a 95 % interval of 1.48 to 1.96 %.

==========================================  ==================  =======================  ================
line                                        model, target code  model, after the search  split, schematic
==========================================  ==================  =======================  ================
threshold path: Ith, Ib and Ia against Ior  0.29                0.61                     0.29
comparator delay                            0.06                0.32                     0.06
replica loop, t½ at fixed Ior               0.75                0.84                     0.73
Io1 and Io2 against Ior                     0.75                0.75                     0.65
2·Io sinks is1, is2 and isr against Ior     0.59                0.70                     0.61
filter loops, fc at fixed bias              0.55                0.55                     0.55
root sum of the lines above                 1.36
three DAC lines drawn together              1.13                1.19                     1.08
every line drawn together                   1.46                1.51
quantisation left by the search                                 0.40                     0.35
==========================================  ==================  =======================  ================

σ in % of fc. The target code is the real code at which the comparator trips exactly at the fourth clock, so the first model column leaves out the search's quantisation.

==============================  ======  =========  ====================
1 % step of                     figure  model (%)  split, schematic (%)
==============================  ======  =========  ====================
Io1, Io2 and their sinks        fc      +0.999     +0.931
Io1, sink held                  fc      +0.030     -0.079
Io2, sink held                  fc      +1.982     +1.724
sink on x1, Io1 held            fc      +0.941     +0.984
sink on x2, Io2 held            fc      -1.971     -1.720
sink on xr alone                t½      +2.685     +2.584
Ith                             t½      +2.303     +2.377
Ib, Ia held                     t½      -1.803     -1.740
Ia, Ib held                     t½      -0.444     -0.472
Ior with every replica current  t½      -0.937     -0.909
==============================  ======  =========  ====================

================  =========================  ==============================  ========================
parameter         σ drawn                    applied                         from
================  =========================  ==============================  ========================
replica C·nUT     t½ at fixed Ior, 0.716 %   t½ moves 0.947 % per %          100 samples of the split
core C·nUT        fc at fixed bias, 0.554 %  fc moves -0.999 % per %         100 samples of the split
comparator delay  td, 67.6 ns                added at every Ith              100 samples of the split
DAC outputs       eight ratios against Ior   jointly, with their covariance  100 samples of the split
================  =========================  ==============================  ========================

10000 draws with seed 250. The split folder is /tmp/annlogfilter-mismatch, and the transistor columns are its block runs and its whole-chain run of 100 samples. The model's own calibration at tt is code 33 and 251.01 Hz.

.. end model mismatch

The model gives σ = 1.51 % against the whole chain's 1.69 %. With only 100
transistor samples, the chain's σ is known to within 1.48 to 1.96 % (95 %), so
the two agree, with the model near the low end. Each line of the model's split
agrees with the split's table within 0.02 % of fc, except Io1 and Io2 against
Ior (0.75 % against 0.65 %). The 1 % steps show why. In the model, Io2
with its sink held moves fc by +1.98 % per %, and the sink on x2 by -1.97 %,
while the schematic core gives +1.72 and -1.72. The model writes the second
stage's loss as Is2 - Io2 plus a fixed fraction of Io2, so Io2 and its sink act
one for one on the loss, and the transistors act about 13 % more weakly. The
replica line is slightly larger for a similar reason. A common step of the
core's currents moves the model's fc by 1.00 % per %, against 0.93 % on the
schematic core, so an error in t½ reaches fc 1.07 times over in the model and
1.02 times over on the transistors. Nothing was tuned to bring the two closer.

The mean lies 1.3 Hz below the model's nominal 251.0 Hz. The search always
lands on the code at or below its target, and the nominal tt target sits near
the top of its LSB, while a draw lands half an LSB (0.6 % of fc) below its
target on average.

The draws put 6 of 10,000 parts (0.06 %) outside 237.5 to 262.5 Hz at tt, from
mismatch alone, with the extremes at 235.5 and 265.0 Hz. A count this small
moves by about √6 from one set of draws to the next. The chain's 100 samples
cannot show a loss this rare, and a normal spread with the chain's mean and σ
would put about 0.3 % outside. Either way, mismatch alone costs a yield of a few
parts in ten thousand or more at tt, which the mismatch row of the
specification (10 samples) does not see. The draws are Gaussian by
construction, so the tails are only as good as that assumption.

Calibrated fc against iref
--------------------------

iref is the user's current, so the datasheet must give the range over which
the calibration still holds fc. The DAC spans at least 35 % either side of its
nominal code (the specification's DAC span rows), and a lower iref needs a
higher code to reach the same currents. We extract the model's parameters at
each iref and corner and calibrate. The corners are cold_lowcap and
hot_highcap, which need the lowest and the highest code, and tt. slow_cold and
fast_hot calibrate to codes between those two and were not run.

.. begin model iref

Model parameters from the parameters run on commit 3612d84.

=========  =================  ==========================  ==========================  ======================
iref (nA)  tt: code, fc (Hz)  cold_lowcap: code, fc (Hz)  hot_highcap: code, fc (Hz)  every corner in limits
=========  =================  ==========================  ==========================  ======================
12         63, 204.8          63, 241.4                   63, 164.4                   no
13         63, 221.3          57, 248.1                   63, 177.9                   no
14         63, 237.7          49, 247.9                   63, 191.3                   no
15         61, 250.0          43, 249.7                   63, 204.7                   no
16         54, 250.4          37, 249.7                   63, 218.1                   no
17         47, 248.5          32, 250.5                   63, 231.5                   no
18         42, 249.9          27, 248.9                   63, 244.9                   yes
19         37, 249.8          23, 249.2                   59, 249.6                   yes
20         33, 251.0          19, 248.1                   53, 248.8                   yes
21         29, 250.9          16, 249.5                   48, 249.0                   yes
22         25, 249.7          13, 249.1                   43, 247.9                   yes
23         22, 250.6          11, 252.0                   39, 248.2                   yes
24         19, 250.7          8, 250.3                    35, 247.7                   yes
25         16, 249.9          6, 251.4                    32, 249.1                   yes
26         14, 251.8          4, 252.1                    28, 246.6                   yes
27         11, 249.2          2, 251.9                    26, 249.5                   yes
28         9, 249.9           0, 251.2                    23, 248.7                   yes
29         7, 249.8           0, 259.8                    20, 247.1                   yes
30         5, 249.4           0, 268.5                    18, 248.3                   no
=========  =================  ==========================  ==========================  ======================

The model's calibrated fc stays within 237.5 to 262.5 Hz at tt, cold_lowcap and hot_highcap for iref from 18 to 29 nA, in steps of 1 nA.

.. end model iref

From 19 to 27 nA no corner is at the end of the DAC, and fc stays between
246.6 and 252.1 Hz. Below that, hot_highcap sits at code 63 and fc falls with
iref (244.9 Hz at 18 nA, 231.5 Hz at 17 nA). Above it, cold_lowcap sits at code
0 and fc rises (259.8 Hz at 29 nA, 268.5 Hz at 30 nA). The model therefore
supports iref from 18 to 29 nA, that is -10 % to +45 % around the nominal
20 nA, at 1 nA resolution. These are model figures from block testbenches at
each iref. The whole chain with the extracted core (signoff sim with --at
iref at commit fa9dda7) agrees at the ends: hot_highcap at code 59 at 19 nA
and 63 at 18 nA, cold_lowcap at code 2 at 27 nA and 0 at 28 nA. The datasheet
therefore takes 19 to 27 nA, where no corner's code is at an end of the DAC
and the calibration still absorbs mismatch.

Noise and dynamic range
-----------------------

The model has no noise sources of its own. benches/model_noise.sp runs .noise
on the core fed by bias_mirror and dac6 at the model's calibrated code, with the
output into a noiseless 100 kΩ load held at 0.8 V, as in the noise testbench.
The input-referred density from that run is shaped by the model's \|H\| and
integrated from 0.5 to 250 Hz. The signal is a 50 Hz tone at modulation index
0.5 (0.5·Idc/√2 rms at the input, Idc from the bias mirror's operating point).

This is an estimate. .noise is a small-signal analysis at the quiescent point,
and ngspice has no periodic noise analysis. A log-domain core is companding,
so its noise depends on the signal, and with the tone present it can be higher
than at rest. Note that ngspice refuses .noise under KLU, so the deck asks for
Sparse.

.. begin model noise

Runs on commit 3612d84.

====================================  =====  ===========================  ============================
figure                                model  transistors, core testbench  transistors, noise testbench
====================================  =====  ===========================  ============================
code                                  33     33                           32
signal at 50 Hz, m = 0.5 (nA rms)     3.471  3.476                        3.450
output noise, 0.5 to 250 Hz (pA rms)  6.18   6.18                         6.20
dynamic range, 0.5 to 250 Hz (dB)     55.0   55.0                         54.9
output noise, 0.5 to 223 Hz (pA rms)  5.85   5.85                         not printed
====================================  =====  ===========================  ============================

Idc is 10.07 nA at the core testbench's operating point, and the noise testbench's corner is 247.7 Hz. ngspice's own total of the core testbench's output noise, from a sweep that ends at 223 Hz, is 5.85 pA rms.

.. end model noise

The model and the core testbench give 6.18 pA rms and 55.0 dB over 0.5 to
250 Hz. They agree by construction, because the model's \|H\| is fitted to the
same core at the same code, so this checks the shaping and the integration but
not the noise itself. The noise testbench (benches/noise.sp, the analog top at
the code its .ac search finds, one below the calibrated code at tt) gives
6.20 pA and 54.9 dB over the same band, 6.1 dB above the limit of 48 dB. Its
first version stopped at 223 Hz, the last point of its decade sweep below
250 Hz, and printed 55.4 dB. It now adds a linear sweep from there to 250 Hz
(see the failure notes).

Distortion against modulation index
-----------------------------------

The linear model has no distortion, so model/large_signal.py writes the core's
state equations in the time domain, with the same fitted parameters, and adds
what the devices do beyond first order. Three mechanisms were found in short
transistor runs of the core fed by its DAC at the calibrated code, at tt:

* Drain voltages that ride on the log nodes. The DAC's sinks on x1 and x2 lose
  current as those nodes fall, the shift units xm21 and xm22 have their sources
  on them, and the input ground units have their drains on the input node while
  their partners are cascoded. A DC sweep of the input gives 0.48% of second
  harmonic at m = 0.5 from this alone, about three quarters of the 50 Hz figure.
* The signal-dependent time constants of the I1 mirror's gate node (about 5 pF)
  and of the input node (about 3.7 pF), each C·n·UT/I(t). Adding 20 pF to either
  node raised THD at m = 0.5 from 0.64% to 1.09% and 1.33%, while 10 pF on b1
  and b2 changed nothing.
* Unequal slope factors of the shift and ground units, which is small.

The model takes n·UT, gds/Id and the node capacitances from an operating point
of the core at the code (benches/model_thd_op.sp) and the sinks' curves from a
sweep of their node voltage (benches/model_thd_sinks.sp). No parameter is fitted
to a THD figure. At small m it reproduces the linear model's \|H\| within
2·10⁻⁶. The record runs on the schematic, because the model reads device
figures by their schematic names, which extraction renumbers.

``make model-thd`` at commit 3612d84, with an uncommitted change that only moved
the model files' JSON reading into one function, gives (THD of a 50 Hz tone at tt, code 33,
the last three of eight cycles; the schematic column is the core fed by its DAC
in an 80 ms transient):

===  ==============  ==================
m    THD, model (%)  THD, schematic (%)
===  ==============  ==================
0.1  0.129           0.118
0.2  0.260
0.3  0.394
0.4  0.534
0.5  0.686           0.638
0.6  0.857
0.7  1.060
0.8  1.323
0.9  1.755           1.749
===  ==============  ==================

The second harmonic dominates and grows about as m up to 0.5, and above that
the third rises steeply. The model is 8% high at m = 0.5, and about 10 to 15%
high in the part that grows with frequency (1.13% against 0.99% at 100 Hz),
because the zero close above the mirror's pole is not modelled. With the drawn
core extracted, the same transistor runs give 0.120, 0.650 and 1.805% at m =
0.1, 0.5 and 0.9 (runs of the same deck made outside the target), and the thd
testbench of CI gives 0.65% at m = 0.5. The table is typed in from the
target's output, which also leaves thd_vs_m.csv in its run folder.

Files for the datasheet
-----------------------

The run folder holds the records' numbers for the datasheet's plots.

==================  =============================================  ==========================================
file                columns                                        contents
==================  =============================================  ==========================================
mismatch_fc.csv     fc_hz                                          the calibrated fc of each of the 10,000
                                                                   draws, in draw order
iref_sweep.csv      corner, iref_na, code, fc_hz                   one row a corner and iref, by corner and
                                                                   then iref
noise_spectrum.csv  frequency_hz, input_referred_a_per_rthz,       .noise at tt from 0.5 Hz to 2 kHz, 20
                    model_a_per_rthz, transistor_a_per_rthz        points a decade, densities in A/√Hz
==================  =============================================  ==========================================

In noise_spectrum.csv, the input-referred density and the transistor output
density (the core testbench's output noise over its 100 kΩ load) are from
.noise on the transistors, and the model density is the input-referred density
times the model's \|H\|.
