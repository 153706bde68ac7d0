Mismatch split
==============

The calibrated corner frequency spread by 1.53 % (σ) over the ten chain samples
at tt, where the budget allows 0.8 %. To find where that comes from, we run each
block alone at tt with 100 fixed-seed mismatch samples, turn each block figure
into an error of the calibrated fc, and compare every line with the plan's 3σ
budget. Every figure here is from the schematic.

How a block error reaches fc
----------------------------

After calibration, fc is the core's fc at the currents that the search has set.
An error therefore reaches fc along one of three paths:

* The core's own error at fixed bias (its loop devices, the I1 mirror and the
  MIM) enters fc one for one, because the replica cannot see it.
* Anything that moves the replica's half-step time t½ at a fixed Ior makes the
  search move Ior until t½ is back on target, and Io1 and Io2 follow Ior. This
  covers the replica's own loop, Ith, Ib and Ia against Ior, the replica's sink
  and the comparator's delay, which adds to t½ one for one.
* A copy error of Io1, Io2 or the core's sinks against Ior moves the core's bias
  at a fixed Ior.

The gains along these paths are measured on the testbenches by 1 % steps of
single bench currents. scripts/sensitivity_benches.py writes copies of the core
and replica testbenches, each with one current (or the replica's crossing level,
which stands for Ith) 1 % larger, and the collecting script compares them with
the unchanged testbenches. So every sensitivity in the tables is measured, and the
plan's figures (2.4 for Ith, -1.9 for Ib and -0.5 for Ia) are listed beside
them for comparison. The comparator's share is its delay spread over t½, and the
quantisation left by the search is the measured LSB at code 28 over √12, because
the search lands anywhere within one LSB of the target once mismatch moves it by
more than that. Both are calculated from measured figures.

The DAC figures come from benches/dac_ratios.sp, an operating point of dac6 and
bias_mirror at code 28 with cal_en high, with the same loads as the DAC testbench
and the same ratio names. Its ratios are turned into currents against Ior before
the sensitivities are applied (for example is2/Ior = ratio_is2 × ratio_io2 /
ratio_ior), so each sink and each source counts once. The comparator figures
come from benches/comparator_trip.sp, one comparator on the comparator
testbench's fixture with that fixture's two mirror pairs made 16 times larger,
because at their own size they moved Ith by 5.4 % over mismatch and td with it.

Results
-------

The tables between the markers below are written by scripts/mismatch_table.py
from the runs of ``make mismatch-split``, which can refresh them at any time.
The run folder is /tmp/annlogfilter-mismatch unless MISMATCH_OUT is given.

.. begin mismatch tables

Runs on commit da7ae87 plus uncommitted changes (circuits/dac6.spice, circuits/lpf2_core.spice, circuits/lpf2_core_placed.spice).

==========================================  ===========  ======  =====================  =======================
line                                        σ (% of fc)  3σ (%)  plan, 3σ (%)           runs
==========================================  ===========  ======  =====================  =======================
threshold path: Ith, Ib and Ia against Ior  0.29         0.87    1.3                    dac_ratios, sensitivity
comparator trip against Ith                 0.06         0.17    in the threshold path  comparator_trip
replica loop, t½ at fixed Ior               0.73         2.20    1.3                    replica, sensitivity
Io1 and Io2 against Ior                     0.65         1.95    0.6                    dac_ratios, sensitivity
2·Io sinks is1, is2 and isr against Ior     0.61         1.82    not given              dac_ratios, sensitivity
filter loops, fc at fixed bias              0.55         1.66    1.3                    core
quantisation left by the search             0.35         1.05    0.8 over corners       dac_ratios
root sum                                    1.36         4.07    2.3
==========================================  ===========  ======  =====================  =======================

The three DAC lines taken sample by sample give σ = 1.08 % against their root sum of 0.94 %.

===============  =========================  ======  =======  =====
bench            figure                     mean    σ        σ (%)
===============  =========================  ======  =======  =====
replica          t½ (µs)                    121.1   0.867    0.716
core             fc (Hz)                    246.3   1.36     0.554
core             Q                          0.7214  0.0025   0.347
dac_ratios       Io1/Ior                    0.2044  0.00108  0.529
dac_ratios       Io2/Ior                    0.4075  0.00154  0.378
dac_ratios       Ith/Ior                    4.999   0.0104   0.208
dac_ratios       Ib/Ior                     7.997   0.0174   0.217
dac_ratios       Ia/Ior                     1.999   0.00519  0.260
dac_ratios       is1/Io1                    2       0.0111   0.554
dac_ratios       is2/Io2                    2.008   0.00779  0.388
dac_ratios       isr/Ior                    2.012   0.00557  0.277
dac_ratios       LSB at code 28 (% of Io1)  1.3     0.0142   1.092
comparator_trip  td (µs)                    2.47    0.0676   2.736
comparator_trip  trip above Ith (% of Ith)  0.9952  0.0334   3.358
===============  =========================  ======  =======  =====

==============================  ===========  ======  ==========  ====
1 % step of                     bench        figure  change (%)  plan
==============================  ===========  ======  ==========  ====
Io1, Io2 and their sinks        core_scale   fc      +0.931
Io1, sink held                  core_io1     fc      -0.079
Io2, sink held                  core_io2     fc      +1.724
sink on x1, Io1 held            core_is1     fc      +0.984
sink on x2, Io2 held            core_is2     fc      -1.720
sink on xr alone                replica_isr  t½      +2.584
Ith (crossing level)            replica_ith  t½      +2.377      2.4
Ib, Ia held                     replica_ib   t½      -1.740      -1.9
Ia, Ib held                     replica_ia   t½      -0.472      -0.5
Ior with every replica current  replica_ior  t½      -0.909
==============================  ===========  ======  ==========  ====

An error in t½ at fixed Ior reaches the calibrated fc 1.023 times over.

Samples: replica 100, core 100, dac_ratios 100, comparator_trip 100. The runs, with OUT the folder of make mismatch-split:

::

    signoff sim benches/blocks.toml replica --corner tt --samples 100 -j 2 --out OUT/replica
    signoff sim benches/blocks.toml core --corner tt --samples 100 -j 2 --out OUT/core
    signoff sim benches/blocks.toml dac_ratios --corner tt --samples 100 -j 2 --out OUT/dac_ratios
    signoff sim benches/blocks.toml comparator_trip --corner tt --samples 100 -j 2 --out OUT/comparator_trip
    signoff sim OUT/perturbed/blocks.toml core replica core_scale core_io1 core_io2 core_is1 core_is2 replica_ior replica_isr replica_ith replica_ia replica_ib --corner tt -j 2 --out OUT/sensitivity

.. end mismatch tables

Largest lines
-------------

The figures in this section are from the runs recorded above. The root sum of
1.36 % (4.1 % at 3σ) is near the 1.53 % of the ten chain samples, and almost
twice the plan's 2.3 % at 3σ. Four lines are each over 0.5 %. We size their
devices below by Pelgrom's rule with the kit's VT mismatch (nfet 3.36 mV·µm,
pfet 5.86 mV·µm) and a current spread of σVT/(n·UT) with n·UT = 36 mV, weighted
by each device's measured gain. Each device's gain in the replica, the core and
the DAC comes from a one-off run with that device 1 % wider (in weak inversion
that is 1 % more current at the same VGS), outside the make target. The Pelgrom
sums come out 10 to 30 % above the measured σ, so the sizes below keep Pelgrom's
shares and scale them to the measured total.

Replica loop, 0.73 % (2.2 % at 3σ against 1.3 %). The input diode xmdr and the
output device xm4r, 1,600 µm² each, hold 83 % of the variance, because each
moves t½ by 2.1 to 2.4 % per % of current. The shift groups (eight 800 µm²
units each) hold the rest. xmdr and xm4r at about 7,500 µm² each (12,000 µm² by
Pelgrom alone) bring the line to 1.3 %. That is the plan's 11,000 µm² class,
with its followers on the gate lines.

Io1 and Io2 against Ior, 0.65 % (1.9 % against 0.6 %). Io2's source alone moves
fc by 1.7 % per %. Against a sink that does not follow it, Io2 sets the damping
of the lossy integrator, and the -3 dB corner moves about one for one with Q.
Io2 together with its sink moves fc by under 0.01 % per %. The plan's line
assumed 0.5 for each of Io1 and Io2. Io2's four pMOS units (2,200 µm²) hold
73 % of the variance and Ior's two units (5,405 µm²) the rest. No single device
fixes it, and both would need about 30,000 µm² of pMOS. A sink for x2 that
follows Io2's own units would take most of this line away instead.

2·Io sinks, 0.61 % (1.8 %, no line in the plan). The core's two sinks and the
replica's share the feed (xfeed1 and xfeed2, 8,800 µm² of pMOS) and the sink
diode (8,960 µm² of nfet). Together they move calibrated fc by 1.9 % per % (0.98
on x1, -1.72 on x2 and 2.6 on xr), so that common reference gives about 0.38 %
of fc. The single sinks xis1, xis2 and xisr give about 0.2 % each.

Filter loops, 0.55 % (1.7 % against 1.3 %). The three stage-2 devices xm22, xm32
and xmf2 (800 µm² each) move fc by 0.9 to 1.0 % per % and hold about 54 % of the
variance. The I1 mirror xmp1 and xmp2 (1,000 µm² of pMOS each, about 0.5 % per
%) holds 27 %, and the stage-1 loop the rest. Stage 2's devices at about 3,200
µm² each bring the line to 1.3 %, but their gates sit on b1 and b2, where the
node rule allows about 1,000 µm² at Io1. The I1 mirror is then the next lever,
although with stage 2 at 1,000 µm² even a mirror pair ten times larger leaves
about 1.34 %.

Ior's own devices do not show as one line, because every DAC ratio is taken
against Ior. A 1 % error in xior1 and xior2 moves calibrated fc by 3.7 %, in the
copies, the sinks and, slightly, the threshold path. Its 0.22 % spread is then
0.82 % of fc, the largest single device in the split. This is also why the three
DAC lines taken sample by sample exceed their root sum. The quantisation line
(0.35 %) is not mismatch, but it adds to the spread of every sample at a fixed
corner, and only a finer LSB reduces it.

Whole chain
-----------

The whole chain (chain testbench, extracted core, the logic in Icarus) runs
100 fixed-seed mismatch samples at tt through ``make mismatch``, which writes
the table below. The run recorded here was made on commit 50238aa, before the
class-AB mode and the self-cascoded sinks, and it has not been run again since.

Every sample lands inside the specification's 237.5 to 262.5 Hz, but σ of fc
is 1.69%, about twice the 0.8% we aim at, and mean ± 3σ (237.2 to 262.5 Hz)
just reaches the limits. The split's root sum predicts 1.36%. The rest is the
correlation through Ior that the split's note above describes, and the sampling
error of 100 samples (about ±7% of σ). Three repairs were made and recorded in
the failure notes (the core's I1 mirror and ground units, the sink reference,
the search's centring), and a replica with followers was built but not adopted.
The largest lines left are the replica's input and output devices and the DAC's
pMOS fan-out units, whose area is held by the fan line's settling within the
search's settle of 32 clocks.

.. begin chain table

Generated by scripts/chain_mismatch.py from the 100 samples in /tmp/annlogfilter-mismatch/whole/spec.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - σ
     - min
     - max
   * - fc (Hz)
     - 249.83
     - 4.22
     - 240.21
     - 261.89
   * - Q
     - 0.7180
     - 0.0053
     - 0.7063
     - 0.7317
   * - passband gain (dB)
     - -0.214
     - 0.116
     - -0.495
     - 0.035
   * - code
     - 33.0
     - 1.9
     - 28.0
     - 37.0

σ of fc is 1.69% of its mean. Samples outside 237.5 to 262.5 Hz: 0.

.. end chain table

Replica step
------------

The half-step decision multiplies every gain error of the replica, and every
error of Ith against the step, by (Ib + Ia)/((Ib - Ia)·ln 2). The split above
was made with a step from Ia = 2·Ior to Ib = 8·Ior, where that factor is 2.40,
and there Ior's own devices moved calibrated fc 3.7 times their error, because
Ior counts twice in the replica's gain through the loss current isr - Ior. The
replica now steps from Ior/2 to 8·Ior with Ith = 4.25·Ior, half way up the step,
so the factor is 1.64. The lines above that pass through the replica (the
threshold path, the replica loop, isr and Ior's own error) shrink by up to that
ratio, and those of the core's own bias (Io1 and Io2 against their sinks, and
the filter loops) do not. The split has not been run again with the new step.

The steps that were compared on the trial testbench's estimate of calibrated
fc, and the wider spread over the corners that the adopted step costs, are in
the failure notes. The whole chain with the extracted core and the ratio at 5.24
lands at 244.4 Hz (hot_highcap) to 251.5 Hz (fast_hot) at the five corners.

With the new step the whole chain, extracted core and logic in Icarus, gave σ =
1.30 % of fc over 40 fixed-seed samples at tt with the next stage at 0.8 V, from
243.1 to 255.2 Hz at codes 28 to 35, with mean ± 3σ at 239.6 to 259.1 Hz
(``signoff sim signoff/annlogfilter.toml chain`` on commit 8377b26). The
estimate above meets the plan's target of 1.2 %, but the whole chain does not,
because the search's quantisation (about 0.35 %) adds to it. The CI rows
fc_mismatch_wide and fc_mismatch_wide_low_level hold the same 40 samples at
0.8 V and at 0.4 V. In the CI run of commit b42b2d3 they gave the same figures
at 0.8 V, and 0.04 Hz more in every sample at 0.4 V (243.1 to 255.3 Hz).

Class-AB branch gain difference
-------------------------------

In class AB the output is H·[ḡ·Iin + (Δ/2)·(Ip + In)], where ḡ is the mean gain
of the two branches and Δ their difference. Ip + In is even in Iin, so Δ gives a
second harmonic of about 0.083·Δ at the full scale of 15 nA peak. The class-AB
THD budget (annlogfilter architecture, Class-AB mode) takes Δ at about 7 % at
3σ, which is 0.58 % of second harmonic. Δ has three parts: the splitter's copies
of Ip and In with their pMOS mirrors, the output mirror that turns the second
core's output, and the two cores' DC gains, which follow their sinks against
2·Io1 and 2·Io2.

The ab_branches testbench runs the analog top in class AB at code 32 and takes
Δ from the second difference of its DC transfer at -15, 0 and +15 nA, where each
branch carries 5, 10 and 20 nA. Three short testbenches isolate the parts, and
each takes the same second difference at the currents its part sees there:

===========  ==============================================================  =========================================
testbench    circuit                                                         figures
===========  ==============================================================  =========================================
ab_splitter  current_splitter alone, Iq of 10 nA from a bench source, each   gain_p (copy of Ip over Ip), gain_n,
             copy into a ground-unit diode at the core's input level         delta_copies_pct
             (0.34 to 0.40 V)
ab_mirror    output_mirror alone, fed by a bench sink, output held at 0.8 V  gain_mirror
ab_cores     both cores with bias_mirror and dac6 at code 32 and ab_en       gain_core_p, gain_core_n, delta_cores_pct
             high, inputs from bench sources
===========  ==============================================================  =========================================

In is read at the splitter's shift unit xfn, and Ip follows from the current law
at the input node. Both cores sit in one testbench because in the analog top
they share the DAC's reference, fan line and sink reference, whose errors must
drop out of their difference. Second differences rather than chords matter for
the means, because the core is curved: its second-difference gain is about 0.94
against 0.98 for a chord about 10 nA. Note that ab_branches divides its second
difference by the nominal 5 nA step of Ip + In and by the chord gain of the
whole top, while each part is divided by its own input's second difference, so
the two scales differ by a few percent of Δ.

The tables between the markers are written by scripts/ab_branches_table.py from
the runs of ``make ab-branches`` (folder /tmp/annlogfilter-ab-branches unless
AB_OUT is given). Each part is given as it enters Δ, in % of the branch gain, so
the output mirror's line is 1 - gain_mirror.

.. begin ab branches table

Runs on commit 4f907ae, at tt, with mismatch samples ab_branches 100, ab_splitter 100, ab_mirror 100, ab_cores 100. lpf2_core is schematic in ab_branches and ab_cores, and every other block is schematic.

===================================================  ===========  ========  =====  ======
part of Δ                                            bench        mean (%)  σ (%)  3σ (%)
===================================================  ===========  ========  =====  ======
copies of Ip and In (splitter and its pMOS mirrors)  ab_splitter  +0.472    0.553  1.66
output mirror                                        ab_mirror    +0.001    0.287  0.86
the two cores' DC gains                              ab_cores     +0.066    1.615  4.84
root sum of the parts                                             +0.539    1.731  5.19
Δ of the analog top                                  ab_branches  +0.832    1.668  5.00
===================================================  ===========  ========  =====  ======

The mean of the root-sum line is the sum of the parts' means.

Δ at 3σ is 5.00 % against the 7 % that the THD budget takes, so the second harmonic at full scale is 0.42 % at 3σ against 0.58 %, and 0.48 % with the mean added. The output at rest is -0.002 nA with σ = 0.203 nA. The first core's gain alone has σ = 1.27 %, and √2 times that is 1.79 %.

===========  ===========  ======  ======  =====
bench        gain         mean    σ       σ (%)
===========  ===========  ======  ======  =====
ab_branches  gain         0.9718  0.0083  0.852
ab_splitter  gain_p       1.0050  0.0046  0.457
ab_splitter  gain_n       1.0002  0.0028  0.284
ab_mirror    gain_mirror  1.0000  0.0029  0.287
ab_cores     gain_core_p  0.9373  0.0119  1.267
ab_cores     gain_core_n  0.9367  0.0100  1.065
===========  ===========  ======  ======  =====

The runs, with OUT the folder of make ab-branches:

::

    signoff sim benches/blocks.toml ab_branches --corner tt --samples 100 -j 2 --out OUT/ab_branches
    signoff sim benches/blocks.toml ab_splitter --corner tt --samples 100 -j 2 --out OUT/ab_splitter
    signoff sim benches/blocks.toml ab_mirror --corner tt --samples 100 -j 2 --out OUT/ab_mirror
    signoff sim benches/blocks.toml ab_cores --corner tt --samples 100 -j 2 --out OUT/ab_cores

.. end ab branches table

The figures below are from the runs recorded above (schematic, tt, 100 samples
each). Δ has σ = 1.67 %, so 5.0 % at 3σ, inside the 7 % of the budget. The
second harmonic it implies at full scale is 0.42 % at 3σ against 0.58 %, or
0.48 % with the mean of +0.83 % added. The root sum of the parts, 1.73 %, agrees
with the measured σ within the sampling error of 100 samples (about ±7 % of σ).

The two cores hold 87 % of the variance. Their own gains spread by 1.27 % and
1.07 % and are hardly correlated, so the errors they share (reference, fan line
and sink reference) are small beside their own. By the plan's rule that an error
ε of is1 against 2·Io1 moves the gain by -2ε, the is1/Io1 spread of 0.55 % in
the split above alone gives about 1.1 % per core, so most of it comes from
dac6's Io1 sources (xio1 and xio1b, 1,100 µm² of pMOS each) and their sinks
rather than from the drawn core. That is an estimate and was not run. The copies
give 0.55 % and the output mirror 0.29 %. Removing the copies altogether would
bring the root sum from 1.73 to 1.64 %, and doubling the area of every device in
them to 1.69 %, so no size change in the splitter or the output mirror is worth
their larger gates, which would also lower the copy poles near 5 kHz.

The parts' means add up to +0.54 % against the +0.83 % of the analog top. The
copy of Ip accounts for +0.47 %, because its transfer is slightly curved and the
second difference picks that up. The remaining 0.3 % is not reproduced by the
testbenches of the parts, and it gives only about 0.02 % of second harmonic.
