Crossings
=========

The five locked corners put slow and fast devices against low and high supply,
temperature and passives. The DAC mirrors pMOS units into nMOS sinks and the
filter's loops mix both types, so we also run the crossings that the
specification's ranges allow with the device types split: sf and fs, each at
1.62 and 1.98 V and at 0 and 70 C. Each block's shortest testbench runs once at
all thirteen corners with ``make crossings``, outside CI, through
benches/crossings.toml. The core and replica testbenches feed their blocks
with bench currents at the typical code, so their product fc × t½ shows the
tracking that calibration relies on, and its change from tt is what calibration
cannot remove. Every figure is from the schematic, the core included, because
the core testbench reads its leakage from device currents.

The limits held are the specification's rows where a block has one (core Q,
DAC span and LSB overshoot, comparator clamp overshoot), the project's own
start-up row (half the search's wait, 2.19 ms), the 8 pA leakage line of the
capacitor nodes at 70 C, and the search's settle of 32 clocks (977 µs) for the
sink line after a 16-code step. The leakage column is read at 70 C at every
corner.

.. begin crossings table
.. end crossings table
