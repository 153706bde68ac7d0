Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second
reading followed, then a third on the plan's mismatch, layout and model sections
and a fourth on the first closed loop. The class-AB mode got a review of its own
(rows 26 to 30). Each finding below is a case that failed,
what it would cost, what changed in the plan and the circuits, and the test or
run that now covers it with the figure it gave. "Chain bench" figures come from
the sign-off run of this revision, with the drawn core extracted and every other
block as schematic. "Block runs" are the core, replica, DAC and comparator
testbenches through benches/blocks.toml on the schematic, and the mismatch split
and crossings tables are in their own documents. A run named "pending" has not
been made yet, and the list of open items says why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix
     - test or run, figure
   * - 1
     - A comparator output device 16 times the loop device loaded the replica's
       capacitor node with 46 to 69 pF of gate, so every trial read "not passed"
       and the search ended at code 63.
     - blocks fc
     - The replica's own output pulls Ir from the comparator node, and the
       replica runs at Ia, Ib and Ith of 0.5, 8 and 4.25 Ior.
     - Replica bench with ideal bench currents: tau_ratio 1.16 to 1.22 over
       the thirteen corners of the crossings run. Chain bench: codes 20
       (cold_lowcap) to 53 (hot_highcap), fc 247.8 to 251.1 Hz at the five
       corners.
   * - 2
     - A 1,500 to 2,000 um2 gate on a node carrying Io1 put a pole at 4 to 9 fc,
       and Q rose to 0.80 to 0.87.
     - blocks q, stability
     - C of 100 pF, gates on moving non-capacitor nodes kept to about 1,000 um2,
       large gates on the capacitor nodes.
     - Core bench: Q 0.717 to 0.722 over the thirteen corners of the
       crossings run. Core alone, extracted (core_ac bench of the drawn core):
       Q 0.707 to 0.714 at the five corners. Step bench: the row stability at
       the five corners. A pole list needs a committed fit and is listed
       (core_poles).
   * - 3
     - The replica's input diode delayed the step by 20 to 47 us, a delay that
       scales with n·UT and not with the replica's time constant.
     - blocks fc
     - Every replica current is a multiple of Ior from the DAC's one fan line.
     - Crossings run (core and replica benches at thirteen corners): fc times
       t½ within -0.94% to +0.32% of tt.
   * - 4
     - The comparator delay followed the first inverter's trip point, which moves
       with VT and VDD, giving +1.7% and -2.4% of fc.
     - blocks fc
     - The input rests just below the first stage's trip point, held by a clamp
       that the stage drives.
     - Comparator bench: td 1.91 to 2.72 us over the five corners and 1.44 to
       2.89 us over the thirteen of the crossings run. With Ith following the
       corner's code, 1.63 to 3.03 us, +0.64% and -0.51% of fc against the
       ±0.4% line, listed (comparator_delay).
   * - 5
     - The threshold path (Ith, Ib and the mirror pair) with 2,000 um2 pMOS
       devices gave 5.4% of fc at 3 sigma.
     - blocks fc at 3 sigma
     - Ia, Ib and Ith from one array of identical units, the Ith and Ib groups
       at least 11,000 um2.
     - Mismatch split (100 samples a block at tt): threshold path 0.29% σ of
       fc, comparator trip 0.06%. The ten-sample chain run at tt is the row
       fc_mismatch, and the 100-sample chain run is in the mismatch document.
   * - 6
     - A one-tone reading at 250 Hz took a parasitic pole's excess phase as fc
       and Q error, and a window from the tone's onset read the start-up
       transient as distortion.
     - blocks thd, fc, q
     - fc and Q from magnitudes at four tones, each running 10 ms before its
       window; THD over the last three of four 50 Hz cycles.
     - Unit tests of the measurement code: ideal
       section within 0.1%, a pole at 10 fc, a missing lead-in that fails.
   * - 7
     - Each isolated p-well leaked 5 to 7 pA into its source node at 70 C, and
       wide drains 5 to 10 pA more, against a 3 pA line.
     - costs margin
     - Well diodes on every p-well as estimated loads, shared drains, Io1 raised,
       and a small n+ diode on each capacitor node that draws out the modelled
       well leakage.
     - Leakage bench of the drawn core (every junction of the extracted
       netlist on x1 and x2, at 70 C): -0.4 to +1.7 pA at the five corners,
       the row core_leakage of the core's configuration. About 12 pA leaves b1
       and b2 through the drains of the Io diodes, 0.2% of Io1. Replica bench:
       6.9 to 7.2 pA into xr.
   * - 8
     - A whole-chain run with the logic as kit cells takes 7 to 11 minutes.
     - costs CI time
     - The chain runs the logic through d_cosim; thd and noise find their code
       by .ac search without the logic.
     - One chain run at tt with the extracted core took 285 s of CPU
       (signoff sim, commit fa9dda7). .ci/run on a clean clone took 31.1
       minutes on 8 cores (159 minutes of CPU) on commit cc24304, 31.6
       minutes (141) on ec80c50 and 25 min 16 s (128) on 31c1e03. The idle
       bench, which ended the rows in those runs, now takes the logic's
       leakage from a short run of the kit-cell copy alone and took 313 s of
       CPU (signoff sim, commit f4b43e1). Its reference mirror is on a supply
       of its own, so it counts the IP's current only.
   * - 9
     - The replica's loop devices were 1,000 um2, so its gain error reached 4.2%
       of fc at 3 sigma.
     - blocks fc at 3 sigma
     - Replica loop devices of about 11,000 um2, capacitor-node parasitics
       matched by dummies on the filter's nodes.
     - Dummies on x1 and x2 are in. The 11,000 um2 sizing made a 42 pF pole on
       the replica's ior node and is not in (row 13). Mismatch split: replica
       loop 0.73% σ of fc, listed (replica_mismatch).
   * - 10
     - The replica's output reached the comparator through a large pMOS mirror
       whose delay follows gate capacitance, about ±4% of fc with the MIM
       corner.
     - blocks fc
     - Ith is sourced into the comparator node by the DAC and the replica's
       nMOS output pulls Ir out of it directly.
     - Comparator bench: clamp overshoot 0.48 to 0.84%. Chain bench: 251.1 Hz
       at cold_lowcap and 248.5 Hz at hot_highcap.
   * - 11
     - After done the replica's nodes discharge, and a short reset let the
       first trial be decided before the replica had started, so the MSB was
       kept and fc ended far high with done asserted.
     - blocks fc, cal_time
     - cal_en high from reset, W set from a start-up run at the corner with the
       lowest Ior and twice what it needs.
     - Startup bench (supply ramp, reset state): the replica path settles in
       1.78 to 1.99 ms over the thirteen corners of the crossings run against
       half the wait, 2.19 ms, a row of the project's own. Recal bench (a 20 us
       reset 5 ms after done): the rows fc_recalibrated at the five corners.
   * - 12
     - Test tones at 50, 200, 250 and 300 Hz mixed in second order onto each
       other, so 1% THD could move the fc reading by about 1%.
     - blocks the fc measurement
     - Tones at 50, 150, 250 and 350 Hz.
     - Unit test with 1% second-order distortion: fc and Q move less than
       0.2%.
   * - 13
     - The replica's input diode xmdr and output device xm4r are 1,600 um2, so
       their mismatch alone gives about 0.79% σ of fc. Larger gates on ia or
       ior add a delay that follows gate capacitance and not the MIM.
     - blocks fc at 3σ
     - Not repaired. A version with both devices in the 11,000 um2 class and
       their gate lines driven by followers on only while cal_en is high was
       worked on outside the tracked tree and is not adopted.
     - Mismatch split: replica loop 0.73% σ of fc, 83% of it from xmdr and
       xm4r. Listed (replica_mismatch).
   * - 14
     - The drawn wells are larger than the estimate (at least 2,644 um2 more on
       x1 and x2), so the trim diodes and the replica's well were sized for the
       wrong area.
     - costs margin
     - Well areas read from the drawing (10,927 um2 for each x pocket), trim
       diodes of 400 um2 sized for them with every drain on the wells counted,
       and the replica's xr well and wire load taken from the drawn x1 pocket
       and its extracted wiring. Magic extracts 120 aF/um2 of p-well over deep
       n-well, so the well diode carries only the rest of the junction
       capacitance.
     - Leakage bench of the drawn core at 70 C, summed over every junction on
       x1 and x2 of the extracted netlist: -0.4 to +1.7 pA at the five corners
       (row core_leakage, at most 8 pA).
   * - 15
     - Well diodes moved out of the drawn cell would leave any core-alone deck
       with the trim but without the wells.
     - can fail model_fc
     - circuits/lpf2_core_placed.spice places lpf2_core beside its wells, and
       the analog top, the core bench, the core_ac bench and the model's core
       run all use it.
     - core_ac bench on the extracted core: core_q met at the five corners.
       Model bench: model_fc 0.14 to 1.19% at the five corners.
   * - 16
     - is1, is2 and isr share one sink reference (a 4,400 um2 feed and a 1,152
       um2 diode), and a common sink error moves calibrated fc about twice
       over.
     - blocks fc at 3σ
     - Feed of 16 fan units (8,800 um2), sink diode 8,960 um2, sinks of the
       28/20 unit, isr 10,920 um2.
     - Mismatch split: all sinks together 0.61% σ of fc (1.9% of fc per % of a
       common error, measured). Chain bench, ten samples at tt: the row
       fc_mismatch.
   * - 17
     - The core's I1 mirror had no cascode and copied 3.4 to 6.9% high with the
       supply, which the replica cannot see.
     - blocks fc
     - Both devices cascoded from the bias mirror's pMOS cascode line, and grown
       to 1,000 um2.
     - Core bench at tt: 247.77, 247.93 and 248.07 Hz at 1.62, 1.8 and 1.98 V.
       Crossings run: fc times t½ within -0.94% to +0.32% of tt.
   * - 18
     - Ground units of 200 um2, an Ior fan-out of 5,363 um2 and an Ith group of
       26,813 um2 sit below the plan's sizes.
     - blocks fc at 3σ
     - Ground units grown to 800 um2. The fan-out units stay as they are,
       because their area sets the fan line's settling within the search's
       settle of 32 clocks.
     - Mismatch split: filter loops 0.55%, Io1 and Io2 against Ior 0.65%,
       threshold path 0.29% σ of fc, in the mismatch document with the plan's
       lines beside them. Listed (mismatch_budget).
   * - 19
     - The search truncates, so fc(code) lies at or below its target, and the
       ratio Ior/Io1 came from one reading.
     - costs margin
     - Ratio 4.885, from the trial bench's decision point at tt and the chain
       with the extracted core, so the target sits half an LSB above 250 Hz.
     - Trial bench at tt: decision point at code 33.15. Chain bench at tt: code
       33, 250.5 Hz.
   * - 20
     - The noise bench's 100 kOhm load added its own noise, and the idle bench
       counted its own 20 nA mirror branch.
     - costs margin
     - The load is noiseless (noisy=0), and the idle bench's reference mirror
       has its own supply.
     - Noise bench at tt: the row dynamic_range. Idle bench at tt: the row
       idle_current.
   * - 21
     - The comparator's td moved fc beyond its budget line with no row, the
       block runs came from an uncommitted configuration, and the pole fit had
       no committed script.
     - costs margin
     - td is in the crossings table and listed where it exceeds its line. The
       block runs are committed (benches/blocks.toml, make mismatch-split, make
       crossings).
     - Comparator bench: +0.64% and -0.51% of fc against ±0.4%, listed
       (comparator_delay). The pole fit is still not committed and is listed
       (core_poles).
   * - 22
     - Documents disagreed on core Q, tracking and leakage.
     - costs trust
     - The block runs' document is replaced by the mismatch and crossings
       documents, whose tables are written by scripts from named runs.
     - make mismatch-split and make crossings.
   * - 23
     - The logic test compared the testbench's own done edge with the formula,
       the post scripts had no tests of bad input, and a 5% tolerance hid a 3%
       error of the third harmonic.
     - costs trust
     - The testbench prints the done edge it observed, every post script and
       the logic bench are tested with missing and garbled input, and the
       harmonic tolerances are 0.1%.
     - tests/test_logic.py, tests/test_posts.py and tests/test_measure.py in
       make test.
   * - 24
     - The replica's loop devices are L = 4 series pairs, the filter's single
       L = 2 devices.
     - costs margin
     - Tried and not kept: eight single filter units in parallel moved fc
       times t½ by -2.8% at fast_hot and -2.4% at hot_highcap, against -0.1%
       and -0.2% with the series pairs (see the failure notes).
     - Crossings run: fc times t½ within -0.94% to +0.32% of tt with the series
       pairs.
   * - 25
     - The model's replica and core runs used ideal currents at the DAC
       testbench's node levels, where the sinks draw more than at the analog
       top's levels. The model's search landed one or two codes above the
       chain's.
     - can fail model_fc
     - The model's replica and core runs are fed by bias_mirror and dac6 at a
       code, and the core's fitted extra loss sits on the second stage (see
       the failure notes).
     - Model bench: the chain's code at four corners and one code below it at
       cold_lowcap, model_fc 0.14 to 1.19%.
   * - 26
     - The core's input diode carries Iin + I1 − Iout, not Iin, and I1 − Iout is
       τ2·dIout/dt. With Iq = 5 nA and ±15 nA peak, In dips to 1.5 nA and the
       diode's least current falls to -1.9 nA at 250 Hz, which pulls the input
       node to ground and turns the shift unit off for about 0.4 ms.
     - blocks the class-AB full scale
     - Iq = 10 nA in each branch, which leaves at least 1.5 nA in the diode at
       ±15 nA up to 350 Hz. Full scale is ±15 nA up to 250 Hz.
     - thd_ab bench at tt, 15 nA peak, in the CI run of d161b08 with the
       extracted cores: 0.25% at 50 Hz and 0.72% at 250 Hz.
   * - 27
     - The I1 mirror's pole and the input node's pole add to τ1 and scale with
       the state current. At Iq = 5 nA one code would put class AB 1.5 to 2.4%
       below class A.
     - blocks fc_ab at 3σ
     - Each core rests at the class-A state currents, because Iq is a copy of
       Idc in device and switch, so the poles and the calibration are the same
       in both modes.
     - Chain bench in the CI run of d161b08: fc_ab 247.5 to 250.4 Hz against
       fc 246.7 to 251.0 Hz at the five corners, and 244.2 to 256.4 Hz against
       243.0 to 258.6 Hz over the ten samples, from the same code in each run.
   * - 28
     - Switching the second core's sink gates onto the shared sink line would
       pull every sink to a fifth of its current for 0.1 ms, and a trial during
       that time clears a bit wrongly (fc 16 to 21% low with done asserted).
     - blocks fc whenever ab moves during calibration
     - The second core's sinks stay on the line in both modes, and only its Io1
       and Io2 are switched, at the source side. The logic holds ab_en low from
       reset until done, so the IP always calibrates in class A.
     - Logic bench: four searches with ab raised or toggled before done, every
       decision and ab_en as required (ab_cases 4, failures 0). Decisions bench
       with ab held high through the search: 0 wrong trials at the five
       corners. Chain bench: the output settles 3.5 to 4.0 ms after ab rises
       (the project's row mode_change_settle, 5 ms), both in the CI run of
       d161b08.
   * - 29
     - CI already took 25 to 32 minutes on 8 cores, with the idle bench riding
       its 12 ms calibration with the kit-cell logic, and the class-AB segment
       adds to each chain run.
     - costs CI time
     - The idle bench is a command bench that takes the logic's leakage from a
       short run of the kit-cell copy alone. The class-AB rows come from the
       chain runs, extended by 26 ms, and from short benches. The model bench
       stops its chain run at the end of the class-A window.
     - .ci/run on a clean clone: 35 min 22 s and 202 minutes of CPU on ed97a2f,
       then 29 min 31 s and 171 minutes on d161b08, where the chain, recal
       and idle decks take steps of up to 20 us.
   * - 30
     - The ten class-A samples span 4.9% of passband gain, so one core's gain σ
       is about 1.6% and the two branches' difference Δ about 7% at 3σ, which
       gives 0.58% of second harmonic at full scale in class AB.
     - costs margin
     - The budget takes Δ from the measured gain spread. The splitter's copy of
       Ip repeats the input diode and its cascode, so it sits at exactly the
       diode's drain voltage (see the failure notes), and every copy device is
       1,600 or 2,000 um2.
     - make ab-branches, 100 samples at tt on the schematic: Δ σ 1.67%, 5.00%
       at 3σ, so 0.42% of second harmonic, with the cores' DC gains 87% of the
       variance (doc/mismatch.rst). The 100-sample record of class-AB THD itself
       has not been run.
   * - 31
     - A mismatch sample calibrated at 262.5 Hz: the half-step decision
       multiplied replica gain errors 2.40 times.
     - costs margin
     - Replica step from Ior/2, factor 1.64.
     - CI run of b42b2d3: 40 chain samples, σ 1.30%, 243.1 to 255.3 Hz.
