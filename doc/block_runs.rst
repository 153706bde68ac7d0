Replica and filter core runs
============================

The replica (lpf1_replica) is a first-order copy of the core's lossy cell, so
its half-step time t½ should follow the core's corner frequency at every corner.
We check that here with the two blocks on their own, fed by ideal bench currents
at the DAC's typical code: Io1 = 5.2 nA and Io2 = 10.4 nA for lpf2_core, and
Ior = 26 nA (Ia, Ib and Ith at 2, 8 and 5 times Ior) for the replica. Every
figure below comes from the schematic with those bench currents, with no DAC,
comparator or logic in the loop. The replica figures are printed by the replica
testbench and the core figures by the core testbench, both through the dev_replica
configuration.

Replica mismatch
----------------

Thirty mismatch samples at tt, with the fixed seeds of the sign-off tool.

======================  =========  ==========
figure                  corner     value
======================  =========  ==========
t½, mean                tt         121.2 µs
t½, sigma               tt         0.98 µs
t½, 3 sigma / mean      tt         2.43 %
======================  =========  ==========

This misses the replica-loop line of the budget (±1.3 % at 3 sigma). A gain
error in the replica loop enters t½ 2.4 times over, so the loop gain needs a
sigma near 0.18 %. Scaling the variance with 1/area over the four loop devices
puts about 80 % of it in the input diode (1,600 µm²) and the output device
(1,600 µm²), and the output device alone gives about 1.5 % at 3 sigma.

Larger loop devices were tried and not kept:

* Input diode and both shift groups at 14,400 µm² as three-high stacks of
  filter units, output device unchanged: 3 sigma fell to 1.58 %, but t½ rose from
  121 to 187 µs and the output levels fell from 2.02 and 7.94 to 1.80 and 7.02
  times Ior, because a three-high stack is not the long device the loop ratio
  assumes.
* Input diode and output device at 6,400 µm² as two-high stacks, levels kept:
  t½ rose to 183 µs. The output device's gate sits on ior, which carries only
  Ior, so its gate capacitance makes the same kind of pole that a 42 pF gate
  made before.

The output device cannot grow while its gate hangs on a node fed by Ior alone,
so the replica-loop line stays unmet until the cell is rearranged.

Tracking over corners
---------------------

The product fc × t½ should be the same at every corner. The table gives its
change from tt.

============  =========  =========  =======  ============
corner        t½ (µs)    fc (Hz)    Q        fc × t½
============  =========  =========  =======  ============
tt            120.90     247.66     0.698    0
slow_cold     119.89     252.42     0.700    +1.07 %
fast_hot      126.18     232.68     0.692    -1.95 %
cold_lowcap   100.81     301.11     0.696    +1.38 %
hot_highcap   150.48     197.64     0.697    -0.67 %
============  =========  =========  =======  ============

The spread of -1.95 % to +1.38 % is outside the ±1 % goal. It follows
temperature more than the capacitor corner, and fast_hot at 1.98 V is the
worst case.

Replica against the ideal time constant
---------------------------------------

The replica at tt process with its currents forced, at three temperatures. The
ratio is t½ over C·n·UT·ln 2/Ior, with C from one MIM unit times four and n·UT
from two ground units at the output device's current density.

======  =========  =========  ==========  ==========  ============
temp    t½ (µs)    n·UT (mV)  tau ratio   core fc     fc × t½
======  =========  =========  ==========  ==========  ============
0 C     109.91     36.2       1.172       272.49 Hz   +0.02 %
27 C    120.90     39.6       1.180       247.66 Hz   0
70 C    138.30     45.0       1.187       214.92 Hz   -0.73 %
======  =========  =========  ==========  ==========  ============

The ratio sits 17 to 19 % above one because the ideal time constant leaves out
the parasitic capacitance on the replica's capacitor node and the pole on ior.
It moves by 1.3 % from 0 C to 70 C.

Poles of the filter core
------------------------

ngspice's pole-zero analysis stopped at its iteration limit, so the poles come
from a rational fit (seven poles, six zeros) of the core's .ac response from
1 Hz to 100 kHz, which matched the response within 2 % everywhere. The fit was
run once, outside the testbenches. Every pole below 40 fc is listed.

============  ==================  ============  ==================
corner        main pair           pole 3        pole 4
============  ==================  ============  ==================
tt            250.5 Hz, Q 0.702   3.16 kHz      8.96 kHz
fast_hot      238.0 Hz, Q 0.694   3.05 kHz      7.74 kHz
cold_lowcap   305.3 Hz, Q 0.700   3.70 kHz      9.61 kHz
============  ==================  ============  ==================

Poles 3 and 4 sit at 12 to 13 fc and 32 to 36 fc, below the 40 fc that the node
sizing rule aims for. Each has a complex pair of left-half-plane zeros close to
it (3.3 to 4.1 kHz and 7.7 to 10.7 kHz), so they mostly cancel in the response.
The excess phase at fc is only about 1 degree and Q stays within 0.691 to
0.700 at the five corners. The next pole is at 25 to 34 kHz.

Leakage into the loop nodes
---------------------------

The core testbench reads the junction current into each loop node at 70 C. The
limit is 0.2 % of Io1, which is 10 pA at 5.2 nA.

=============  ==========  ==========  ==========  ==========  ==========
corner         b1 (pA)     b2 (pA)     x1 (pA)     x2 (pA)     in (pA)
=============  ==========  ==========  ==========  ==========  ==========
fast_hot       -8.28       -8.64       0.87        1.14        -1.56
hot_highcap    -8.28       -8.64       0.51        0.79        -1.92
=============  ==========  ==========  ==========  ==========  ==========

b1 and b2 read -11.4 and -11.9 pA with a contacted drain stripe on the Io1 and
Io2 diodes. Nearly all of that current is the drain's area term, so the inner
drain stripe of those two diodes is now drawn uncontacted at the minimum poly
spacing (0.21 µm) and contacted at its ends, which cuts the drain area from 58
to 42 µm². No trim diode was added for it. The layout must draw those two
stripes this way for the figures to hold. The replica's leakage into xr reads
4.4 to 4.8 pA at 70 C.
