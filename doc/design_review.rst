Design review
=============

The plan was reviewed before design by reading and hand calculation, and a second
reading followed. Each finding below is a case that failed on paper, what it
would cost, what changed in the plan and the circuits, and the test or run that
now covers it with the figure it gave. Figures come from the schematic; a run
named "pending" has not been made yet, and the list of open items says why.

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
       replica runs at Ia, Ib and Ith of 2, 8 and 5 Ior.
     - Replica bench with ideal bench currents: tau_ratio 1.145 to 1.211 over
       the five corners. Chain bench: codes 18 (cold_lowcap) to 51
       (hot_highcap), fc 245.2 to 254.6 Hz at the five corners.
   * - 2
     - A 1,500 to 2,000 um2 gate on a node carrying Io1 put a pole at 4 to 9 fc,
       and Q rose to 0.80 to 0.87.
     - blocks q, stability
     - C of 100 pF, gates on moving non-capacitor nodes kept to about 1,000 um2,
       large gates on the capacitor nodes.
     - Core bench: Q 0.704 to 0.714 at the five corners. Step bench: overshoot 3.8 to
       4.1% at the five corners. Pole list, from a rational fit of the core's
       .ac response (Replica and filter core runs): two poles below 40 fc at tt, fast_hot and
       cold_lowcap (3.0 to 3.7 kHz and 7.7 to 9.6 kHz), each beside a zero
       that mostly cancels it, so the 40 fc rule is not met and is listed.
   * - 3
     - The replica's input diode delayed the step by 20 to 47 us, a delay that
       scales with n·UT and not with the replica's time constant.
     - blocks fc
     - Every replica current is a multiple of Ior from the DAC's one fan line.
     - Replica bench at the five corners, fc times half-step time against tt:
       -2.2% to +1.5%.
   * - 4
     - The comparator delay followed the first inverter's trip point, which moves
       with VT and VDD, giving +1.7% and -2.4% of fc.
     - blocks fc
     - The input rests just below the first stage's trip point, held by a clamp
       that the stage drives.
     - Comparator bench: td 1.91 to 2.72 us over the five corners, 2.08 to
       2.44 us at 1.62 and 1.98 V. With Ith following the corner, 1.63 to
       3.03 us, about +0.64% and -0.51% of fc against the ±0.4% line.
   * - 5
     - The threshold path (Ith, Ib and the mirror pair) with 2,000 um2 pMOS
       devices gave 5.4% of fc at 3 sigma.
     - blocks fc at 3 sigma
     - Ia, Ib and Ith from one array of identical units, the Ith and Ib groups
       at least 11,000 um2.
     - Mismatch run of replica, comparator and core with 100 samples: pending.
       The ten-sample chain run at tt is the row fc_mismatch.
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
     - Core bench at 70 C: net leakage into x1 and x2 under 1 pA; b1 and b2
       lose 11.5 to 12.1 pA, over the plan's line. Replica bench: 4.5 to 4.8 pA
       into xr.
   * - 8
     - A whole-chain run with the logic as kit cells takes 7 to 11 minutes.
     - costs CI time
     - The chain runs the logic through d_cosim; thd and noise find their code
       by .ac search without the logic.
     - One chain run at tt takes about 110 s of CPU; the whole
       sign-off takes about 26 minutes on 8 cores, led by the idle bench.
   * - 9
     - The replica's loop devices were 1,000 um2, so its gain error reached 4.2%
       of fc at 3 sigma.
     - blocks fc at 3 sigma
     - Replica loop devices of about 11,000 um2, capacitor-node parasitics
       matched by dummies on the filter's nodes.
     - Dummies on x1 and x2 are in. The 11,000 um2 sizing made a 42 pF pole on
       the replica's ior node and is not in yet. Mismatch run of the replica:
       pending.
   * - 10
     - The replica's output reached the comparator through a large pMOS mirror
       whose delay follows gate capacitance, about ±4% of fc with the MIM
       corner.
     - blocks fc
     - Ith is sourced into the comparator node by the DAC and the replica's
       nMOS output pulls Ir out of it directly.
     - Comparator bench: clamp overshoot 0.48 to 0.84%. Chain
       bench: 254.6 Hz at cold_lowcap and 248.2 Hz at hot_highcap.
   * - 11
     - After done the replica's nodes discharge, and a short reset let the
       first trial be decided before the replica had started, so the MSB was
       kept and fc ended far high with done asserted.
     - blocks fc, cal_time
     - cal_en high from reset, W set from a start-up run at the corner with the
       lowest Ior and twice what it needs.
     - Startup bench (supply ramp, reset state, five corners): the
       replica path settles in 1.64 to 1.89 ms against half the wait, 2.19 ms,
       a row of the project's own. Recal bench (a 20 us reset 5 ms after done):
       the second search ends on the same code as the first at every corner
       (18 to 51), 245.2 to 254.6 Hz.
   * - 12
     - Test tones at 50, 200, 250 and 300 Hz mixed in second order onto each
       other, so 1% THD could move the fc reading by about 1%.
     - blocks the fc measurement
     - Tones at 50, 150, 250 and 350 Hz.
     - Unit test with 1% second-order distortion: fc and Q move less than
       0.2%.
