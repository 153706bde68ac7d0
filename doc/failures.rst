Design failures
===============

Each entry gives what failed, why, and what was changed. Figures come from the
schematic unless an entry says otherwise.

Calibration logic as kit cells in ngspice
-----------------------------------------

The synthesised search, run as the kit's standard cells at transistor level
against a behavioural replica, left reset and raised step at 1.07 ms, dropped it
four clocks later, and then never changed a code bit, so done never rose by
7.57 ms. ngspice crossed each clock edge in steps of about 2 ns, flop outputs
moved before the buffered clock had risen and a toggle flop toggled twice. The
kit cells carry no junction areas or wire loads. Tighter tolerances, gear
integration and 2 fF on every net did not cure it, and breakpoints through every
edge fixed the timing but still ended at code 13 against a target of 45.

Fix: the whole-chain and idle benches run the same gate netlist in Icarus through
ngspice's d_cosim, with a kit buffer at transistor level on the analog side of
every bridge. The decisions bench shows that this reaches the target of the
gate-level testbench trial by trial. The idle bench adds the leakage of a
kit-cell copy of the netlist, held in reset in a short run of its own.

Replica output level at 70 C
----------------------------

Before its step the replica sat at 2.12 Ior at 70 C instead of 2.00 Ior. About
380 pA of junction leakage flowed into its capacitor node, and the diode of its
loop ran at a VDS of only 78 mV. The shift devices became series pairs with
shared drains, and a small n+ diode on the capacitor node draws out about what
the wells leak in. The level is now 2.024 Ior at tt and 2.035 Ior at 70 C
(replica bench, ideal bench currents).

Replica carrying more parasitic capacitance than the filter
-----------------------------------------------------------

The replica had eight filter units of loop device on the same four MIM units as
each filter capacitor, so its time constant was 18% above C·n·UT/Ior and moved
differently from the filter's over the MIM corner. Predicted calibration errors
ran from -6.7% (hot_highcap) to +4.6% (cold_lowcap). Dummy shift-unit gates on
the filter's capacitor nodes, with the gate on the static cl node, now give both
the same share of gate capacitance. The spread of core fc times replica
half-step time is now -2.2% to +1.5% against tt (core and replica benches).

Dummies with the gate on the capacitor node
-------------------------------------------

A first set of dummies had the gate on the capacitor node and the body at vss.
They matched the loop devices' VGS only at tt, and fast_hot read 6.8% off. The
dummies now have channel and body on the capacitor node and the gate on cl.

Replica loop devices of 11,000 um2
----------------------------------

Sizing the replica's output device for matching put 42 pF of gate on its ior
node, a pole at 68 us beside a 150 us time constant, and the replica's time
constant grew 2.4 to 2.9 times. The replica keeps 1,600 um2 and 6,400 um2
devices for now, and its mismatch budget is open.

Comparator clamp depends on the input node's capacitance
--------------------------------------------------------

The clamp loop's dominant pole is the capacitance on the comparator input. With
the replica's 160 um output cascode on the node the clamp step overshoots under
1%, with a 40 um cascode 8.4% and with 16 um 17%. The replica's cascode stays at
160 um, and the comparator bench carries the same device on its sink.

DAC off for 2 ms after the supply ramp
--------------------------------------

In the first whole-chain run the DAC's fan line stayed near vdd until about
0.8 ms, reached its operating level only at 2 ms, overshot by 0.1 V and then
recovered at the 43 mV/ms that its 10 nA pull-up allows. The first trials were
decided with the replica and the threshold still off, and the search ended at
code 9 (176 Hz at tt). Three causes were found. The 2.7 nA cascode bias held the
cascodes off for about 2 ms, so the sum diode never closed the loop. The
reference line was slewed by 10 nA into about 25 pF. The fan line was slewed by
about 200 nA of error drive.

Fix: a start detector (a short pMOS with a fan unit's W/L against one LSB)
pulls the cascode line to ground, adds nine times the error drive and pulls the
sink lines up while the fan line is more than about 40 mV above its final
level, and a boost in bias_mirror adds about 50 nA to idac until the reference
line is within about 60 mV of its final level. The DAC bench's start-up run now
settles within 0.5% in 1,110 to 1,155 us at the five corners. The start
detector's node floats for a few hundred microseconds before the reference is
up, which lets is1 peak at 0.54 uA during start-up at tt.

DAC sum loop ringing and slow recovery
--------------------------------------

The first cut's sum loop rang at 65% after one LSB, because the error current
was mirrored into the pull-up bias as well. With that path removed, a loop gain
of 5 over 10 nA of pull-up still overshot 20 to 28%, because the pole at the sum
node follows the error current. A 16-code step down overshot about 40%, because
the error diode turned off and the sum node flew up by 0.5 V.

Fix: a loop gain of 3, and a pMOS clamp that catches the sum node about 80 mV
above rest. One-LSB overshoot is now under 1% and a 16-code step settles within
0.1% in 236 to 258 us (DAC bench, five corners).

Sinks at 1.93 to 1.97 times their reference
-------------------------------------------

The sink reference diode ran at a VDS of 0.45 V and the sinks at 0.2 V, and
these weak-inversion nMOS gain about 10% per volt of VDS at any length. A
cascode on the reference, biased by a narrow diode, brought the ratios to 1.98
to 2.02.

Search settled on the replica's residue
---------------------------------------

With a settle of 16 clocks (488 us) after each trial, the replica returned to
only about 2.16 Ior before the next step, because its time constant is about
170 us. Each crossing came about 4% early and the chain calibrated to 235 Hz at
tt. The settle S is 32 clocks (977 us, about 5.7 time constants), set by the
replica's return and not by the DAC, which settles in a quarter of that.

Icarus behind ngspice after a rejected step
-------------------------------------------

In the first full sign-off run, five of the ten mismatch samples of the chain
and one corner of each of the chain, recalibration and decisions benches were
voided by "time reversal in Icarus Shim VPI" messages. ngspice rejected an
analog step after the Icarus side had already advanced, by 40 ps to 1.9 ns, and
the shim reports any step back longer than one Icarus tick, which the kit's
cell models set to 1 ps. The co-simulation image is now compiled with every
module, the kit's cells included, at 10 ns resolution, so such a step back
stays within one tick. The logic's own delays are then 10 ns a cell, which
moves the replica's crossing against the sampling edge by about 0.02% of its
half-step time.

Core's I1 mirror without a cascode
----------------------------------

The lossless stage adds I1 back into its input diode through a pMOS mirror
(xmp1, xmp2). Its diode side sat at a VSD of 0.90 V and its output side at 1.25
to 1.61 V, so the copy ran 3.4 to 6.9% high and the core's fc moved from 249.6 to
245.7 Hz between 1.62 and 1.98 V. The replica has no such mirror and could not
follow it, which was most of the replica-to-core tracking error over the corners.

Fix: both mirror devices have a cascode (xpc1, xpc2) whose gate is the bias
mirror's own pMOS cascode line, so both sit at the same VSD of about 0.2 V, and
the devices grew from 500 to 1,000 um2. The core bench at tt now gives 247.77,
247.93 and 248.07 Hz at 1.62, 1.8 and 1.98 V, and fc times t½ stays within
-0.94 to +0.32% of tt over the thirteen corners of the crossings run.

One reference for every sink
----------------------------

The 2·Io sinks of the core and the replica are nMOS copies of one pMOS feed, so an
error of the feed or of the sink diode moves all of them together. A larger sink
on the replica lengthens t½ (2.6% per %), and the search answers with more Io,
so calibrated fc moved about twice the common error. With a 4,400 um2 feed and a
1,152 um2 sink diode that was most of the 1.53% σ seen over ten chain samples.

Fix: the feed is 16 fan units (8,800 um2), the sink diode 8,960 um2 and each sink
uses the 28/20 unit. The mismatch split now puts all sinks together at 0.61% σ of
fc, and the ten chain samples at tt give σ = 0.69%.

Search truncating below its target
----------------------------------

The search keeps the largest code whose trial has not passed, so fc(code) lies
up to one LSB (about 1.3%) below the point where the trial is decided, and the
ratio Ior/Io1 had been set from a single chain reading. The error was one-sided.

Fix: the trial bench (one decision at a forced code, after a previous trial and
the search's settle) put that point at code 32.72 at tt with the ratio at 4.875,
and the chain chose code 32 at 251.3 Hz. The ratio is now 4.914, which moves the
point to 250 Hz plus half an LSB, and the trial bench reads code 32.15 for it.

Replica shift units as single filter units
------------------------------------------

We rebuilt the replica's shift devices from eight single L = 2 filter units in
parallel, in place of the L = 4 series pairs, so that both blocks share one unit
geometry. With the repaired core, fc times t½ then moved -2.8% at fast_hot and
-2.4% at hot_highcap against tt, where the series pairs give -0.1% and -0.2%.
With five units and three dummies it was -1.5% and -1.2%. We did not trace which
term moves the single units at 70 C. The series pairs had been chosen for the
diode's VDS at 70 C, as the replica output level entry above says.

Fix: none kept. The series pairs stay, and the tracking they give is in the
crossings table.

Replica input and output devices behind followers
-------------------------------------------------

The replica's input diode xmdr and output device xm4r (1,600 um2 each) hold
about 83% of its mismatch, and their gates sit on ia and ior, which only Ia and
Ior charge. We built a version, outside the tracked circuits, in which both are
8,000 um2 (two rows of twenty 400/10 units, W/L 20, because the kit's nfet has
no model above L = 20 um) and each gate line is driven by a low-VT source
follower on only while cal_en is high, biased at 1.8 to 3.1 µA from a new
10 nA output of the bias mirror. The diode drains of xmdr and xm3r got cascodes
from vcas, because the follower's drop otherwise cost 9% of loop gain, and
dummy gates (300/10 on ia, 90/10 on ior) set each local loop's crossover.

On the replica bench it gave σ(t½) of 0.44% over 100 samples at tt against
0.77% for the tracked replica, fc times t½ within -0.50% to +0.08% of tt at the
five corners, and 0.10 nA with cal_en low. It was not adopted, for three
reasons: the start-up bench rose to 1.89 to 2.14 ms against the 2.19 ms row,
the ia gate line overshoots 10.7 to 11.4% on a 5% current step at Ib, for which
no stability row exists yet, and the whole chain was not run with it. Its
0.44% sits at the plan's replica-loop line (1.3% at 3σ), and the shift units
alone leave about 0.30% of it.

Trim diodes sized on part of the leakage
----------------------------------------

The trim diodes were first sized from the core bench's leakage line, which added
the well diode and the drain junctions of xm21 and xm22 but not those of the Io
diodes xm31 and xm32, whose drains sit in the same wells. The drawn core, with
15 x 20 um trims, then leaked 13.7 and 14.6 pA into x1 and x2 at 70 C (tt),
against the 8 pA line, while the schematic line read under 1 pA.

Fix: the leakage bench of the drawn core sums every junction that touches x1
and x2 in the extracted netlist, whatever its device names, and the core
bench's line counts the Io diodes' drains too. The trims are 20 x 20 um, and the
drawn core now reads -0.4 to +1.7 pA at the five corners.

Well capacitance counted twice on the extracted core
----------------------------------------------------

With the drawn core in the chain, calibrated fc at tt fell from 250.9 to 246.3 Hz
at the same code. Magic extracts 120 aF/um2 of p-well over deep n-well as a wire
capacitor, 1.3 pF on each capacitor node, and the well diodes beside the core
carried the same junction again. The rest of the drop was real wiring (0.5 pF
from the dummies' gate line and about 0.3 pF more), which the schematic replica
did not have.

Fix: the well diode of the placed core keeps only the junction capacitance
above Magic's 120 aF/um2, the replica's xr takes the drawn x1 pocket's well and
its 0.78 pF of extracted wiring, and the search was centred again on the
extracted core (ratio 4.885). The chain bench with the extracted core gives
247.8 to 251.1 Hz at the five corners.

Model's replica run on ideal currents
-------------------------------------

The model's first replica run fed the replica from ideal sources at the DAC's
currents, which the DAC testbench reads with the sink nodes held at 0.2 V and
Ith at 0.6 V. In the analog top, xr sits at 0.11 to 0.15 V and the comparator
node at 0.56 to 0.67 V, and isr draws less there. The model's decision time was
then 0.5 to 1.6 µs longer than the trial bench's at the same code, and the
model's search landed one or two codes above the chain's (34 against 32 at
slow_cold). The core run at fixed ideal bias had the same fault in the core's
sinks, and its fitted C·n·UT moved 1% between 5.2 nA and the code's own bias.

Fix: the replica and core runs of the model are fed by bias_mirror and dac6 at
a code, as in the analog top. The DAC's fitted lines still give the currents
that the model's equations use, and the fitted replica time constant and delay,
and the core's extra loss, take up what the real node levels change.

Model's core fit with one loss term
-----------------------------------

The core's response at the chain's tones was first fitted with C·n·UT, a loss
on the first stage, an output pole and a gain. At 0 C the fit left 1% of
residual and put fc 1.1 to 1.4% below the core's own response, because the
sink on x2 at its real level changes the second stage's damping, which that set
cannot reach. A loss on the first stage only trades against the gain, so the
fit did not settle on it either.

Fix: the extra loss is carried by the second stage. The residual is 0.2% at the
five corners and the model's fc at the calibrated code lands within 0.2% of the
core's own response.

Noise band cut short at 223 Hz
------------------------------

The noise testbench integrated .noise over a sweep of 20 points a decade from
0.5 to 250 Hz. ngspice ends such a sweep at its last grid point at or below the
stop frequency, which is 223 Hz, so the printed dynamic range of 55.4 dB left
out the top of the band. The model's noise record showed it, because it
integrates the same spectrum to 250 Hz.

Fix: the testbench adds a linear sweep from the decade sweep's last point to
250 Hz, and the two totals add in power. It now gives 54.9 dB at tt.

Large-signal model with its node lags to first order
----------------------------------------------------

The first large-signal model of the core took the lags of the I1 mirror's gate
and of the input node to first order in their time constants. It matched the
transistors at m = 0.1 and 0.5 but broke down at m = 0.9: near the trough of the
tone, the node's charging current exceeded the diode current that the first-
order term assumes small, and the model's THD ran away from the transistors'
1.75%.

Fix: each lag is an exact state of its own (C·n·UT dI/dt = I·(Iin - I)), with a
twin held at its rest time constant so that only the change from rest is added
to the fitted linear model. The model now gives 1.76% at m = 0.9.

Splitter copy of Ip at the wrong drain voltage
----------------------------------------------

The splitter's first copy of Ip had its cascode's gate on the loop's top node,
so the copy's drain sat nUT·ln(Ip/In) below the input diode's. That difference is
odd in the input, and through the kit's drain conductance it made the p branch's
gain follow the signal. The ab_branches testbench at tt, on the analog top in
class AB at code 32, read a branch gain difference of -1.48% from the DC transfer
at -15, 0 and +15 nA, and the thd_ab bench read 0.30% at 50 Hz with 0.13% of
second harmonic. The input diode now has a cascode of its own, a shift unit with
its gate on the loop's lower node, and the copy repeats the diode and its cascode,
so both drains sit exactly one shift-unit VGS below that node, about 0.15 V. The
same testbench then read +0.76%, and thd_ab 0.27% at 50 Hz.

Trapezoidal ringing in the chain bench's meters after the change of mode
------------------------------------------------------------------------

The first chain run with the class-AB segment read garbage at the input pin after
ab rose. The input record alternated by ±3.4 µA from one 5 µs sample to the next,
and the output record by ±0.19 nA, while the filter's own output tones matched
class A's within 1%. The meters are zero-volt sources, and each had the bench's
1 pF on one side and the pin's own capacitance on the other. The fast step of the
input node at the change of mode started a ringing of that capacitor pair, which
trapezoidal integration does not damp. Both meters now sit before the bench's
capacitance, so no capacitor pair is joined through them.

Second harmonic of the class-A filter
-------------------------------------

The thd testbench gave 0.647% at tt on commit 31c1e03 with the extracted core
(code 32), and nearly all of it was second harmonic (h2 0.638%, h3 0.105%). In
class AB a core's second harmonic becomes third, so we traced it. Copies of the
deck at code 32 held the drain of one device at a time at its operating point
with a bench source and copied its current into its own node with a
current-controlled source. That keeps the operating point and takes out only
that device's dependence on its drain voltage. On the schematic core, whose h2
was 0.626% at code 32, the second harmonic fell by these amounts:

==============================================  ====================
drain held                                      h2 drop, 50 Hz (%)
==============================================  ====================
is1 and is2 of dac6                             0.131
xm21 (shift unit, source on x1)                 0.103
xmf2 (drain on the input node)                  0.063
xmd1 (input diode)                              0.043
xmf1                                            0.042
xmo                                             0.036
xmp2 alone, xmp1 alone                          0.056, -0.054
xm22                                            -0.014
xm31, xm32                                      0.000
all of the above                                0.240
==============================================  ====================

The mirror pair xmp1 and xmp2 sits at matched drain voltages, so it costs
nothing as a pair. At 10 Hz the schematic core's second harmonic was 0.476%,
and 0.072% with every drain held, so the drain voltages are most of the static
part, and the lags of the mirror gate and the input node add the rest at 50 Hz.
The sinks were the largest single part. They sit at 0.15 to 0.17 V on x1 and
x2, where a single 28/20 device gains 18 to 23% per volt of VDS, and the loss
term then follows the logarithm of the state. With both sinks held in the same
way, the extracted core gave 0.516% THD (h2 0.507%).

Fix: every sink unit, the sink reference and the replica's isr included, is a
self-cascode, with a 56/1 device above the 28/20 unit on the same gate. The
bottom drain rests near 70 mV and the pair gains 4 to 7% per volt at 0.15 to
0.17 V. The DAC testbench now reads is1 0.36% lower at 0.13 V than at 0.2 V,
against 1.37% before. On commit b451ebf, with the extracted core, the thd
testbench gives 0.534% at tt, still at code 32 (h2 0.524%, h3 0.102%).

A first version had 112/2 top devices. It gave 0.551% (at code 33), but its
gate made the sink line about 40% heavier, the line overshot after start-up and
settled slowly, and the start-up testbench reached 2.30 ms at hot_highcap
against its row of 2.19 ms. With the 56/1 tops it gives 1.80 to 2.02 ms at the
five corners, against 1.87 ms (tt) to 1.99 ms (hot_highcap) before.

The sinks' conductance had also damped both integrators, so Q rose slightly,
and the step testbench's overshoot went from 4.5 to 4.9% to 4.81 to 5.09%. The
replica lost the same damping on its isr and its half-step time grew, so the
search chose a higher code. At a ratio of 4.945 the whole chain at tt chose
code 32 at 247.8 Hz. The ratio is now 4.93, which puts the decision point near
code 33.2, and the chain at tt chose code 33 at 250.6 Hz (Q 0.723, gain
-0.10 dB).

The rest lies inside the drawn core, chiefly the input node's ground units
against their cascoded partners and the drain of xm21.

Mismatch samples calibrating at the edge of the window
------------------------------------------------------

A ten-sample mismatch run of the chain at tt on seeds that CI does not use,
reported on the revision before this repair and not kept here, put one sample
at code 37 and 262.50 Hz with the next stage at 0.8 V, and at 262.54 Hz with it
at 0.4 V. The chain's own rows read only ten samples, at 0.8 V. The search
trims the replica, not the core, so every error between the replica path and
the core's bias reaches fc, and the half-step decision multiplies a gain error
of the replica, or of Ith against its step, by (Ib + Ia)/((Ib - Ia)·ln 2). With
Ia = 2·Ior and Ib = 8·Ior that is 2.40. Ior's own error counts twice over in the
replica's gain, through the loss current isr - Ior, so it moved calibrated fc
3.7 times itself.

Three changes were measured against the unchanged circuit on the trial
testbench, whose estimate of each sample's calibrated fc is the core's fc at
code 33 times trial_us over the 122.07 µs decision (40 fixed-seed samples at
tt, schematic core, no quantisation), and at the five corners at each corner's
chain code, all with the ratio at 4.93:

=========================================  =========  ====================
change                                     σ of fc    corners against tt
=========================================  =========  ====================
none                                       1.48%      -0.89 to +0.65%
Ior as four series pairs of fan units      see below
Ia = Ior, Ith = 4.5·Ior                     1.33%      -1.52 to +1.13%
Ia = Ior/2, Ith = 4.25·Ior                  1.08%      -1.81 to +1.57%
=========================================  =========  ====================

Ior built from four series pairs of its fan units has four times the area at
the same W/L, and the DAC's three lines taken sample by sample (dac_ratios, 100
samples) fell from 1.06% to 0.82% of fc. But a series pair of units does not
carry half of one unit: the group carried 7.8% more than two single units at tt
and 7.4 to 9.3% more over the corners, so Ith against Ior would have moved 1.9%
between corners, about 4.5% of fc. It was not kept. Any larger pMOS copy on the
fan line must be whole units, and so more current and more gate on the line.

Fix: the replica steps from Ior/2 to 8·Ior and Ith is 4.25·Ior, half way up
the step, which brings the factor to 1.64. Ia loses 3 units for each unit of
ratio, Iab gains 3 and Ith gives up 1.5. The input node now swings n·UT·ln 16
at the step against n·UT·ln 4 before, and its delay follows the gate
capacitance of the input diode and the shift units rather than the MIM. The
half-step time grew 5.7% at a fixed Ior, so the ratio went from 4.93 to 5.24,
which leaves the fan line's calibration gate as it was, and the corners spread
wider, as the table shows. In the CI run of commit b42b2d3 the whole chain
calibrates to 244.4 to 251.5 Hz at the five corners, against 246.7 to 251.0 Hz
before, 40 samples at tt spread by σ = 1.30% (243.1 to 255.3 Hz at both
next-stage levels), and the replica start-up testbench gives 1.71 to 1.86 ms,
against 1.75 to 2.00 ms before.

Window at the lower next-stage level read after class AB
--------------------------------------------------------

The chain testbench first read fc with the next stage at 0.4 V in a class-A
window that began 8 ms after ab fell again, at the end of the run. At tt it gave
247.79 Hz and Q 0.713 against 250.30 Hz and 0.725 in the first class-A window,
while .ac at the same code read 250.65 and 250.69 Hz at the two levels. The
output was still settling after the change of mode back to class A.

Fix: the lower level is read before class AB. The next stage moves to 0.4 V
when the first class-A window ends, the second class-A window starts 8 ms
later, and the level returns to 0.8 V 6 ms before ab rises. At tt the two
windows now read 250.30 and 250.34 Hz.
