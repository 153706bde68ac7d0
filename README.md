# annlogfilter

annlogfilter is a second-order log-domain Butterworth low-pass filter for the
front end of an ECG and biopotential chip on SKY130. Its corner is set by a bias
current rather than a resistor, and a replica cell with a successive-approximation
search sets that current at power-up, so the corner holds at 250 Hz within 5% over
process, supply and temperature on well under a microamp.

The filter follows the dynamic translinear principle (An overview of dynamic
translinear circuits, sections II and V): each capacitor current is a product of
currents in a loop of nMOS transistors in weak inversion, each in its own p-well
tied to its source inside deep n-well. Both integrators share one unit capacitor
C of 100 pF of MIM, and their bias currents are in the ratio 1 to 2, which sets
Q = 0.707 from a device ratio.

```
 iref ──► bias_mirror ──► dac6 ──Io1, Io2───────────► lpf2_core ◄── iin (+ Idc)
  20 nA              │     ▲    └─Ior, Ia, Ib, Ith──► lpf1_replica    └──► iout
                     │     │ code[5:0]                  │ Ir
                     └─ Idc│                     cur_comparator ──cmp──┐
                           │                                           ▼
  clk (32.768 kHz), rst_n ─┴──────────────────────────────► calibration (RTL)
                                          code, step, cal_en, done ◄───┘
```

## Blocks

| block | file | what it does |
|---|---|---|
| lpf2_core | circuits/lpf2_core.spice | the filter, two integrators with C = 100 pF each |
| lpf1_replica | circuits/lpf1_replica.spice | first-order copy of the lossy integrator, stepped from 2 Ior to 8 Ior during calibration |
| cur_comparator | circuits/cur_comparator.spice | compares the replica's output with Ith = 5 Ior at a clamped node |
| dac6 | circuits/dac6.spice | 6-bit binary-weighted current DAC and its cascoded pMOS fan-out |
| bias_mirror | circuits/bias_mirror.spice | cascoded pMOS mirror of iref for the DAC, Idc and the core's cascode bias |
| calibration | rtl/calibration.sv | the search, synthesised to sky130_fd_sc_hd by logic/synth.tcl |
| analog top | circuits/annlogfilter_analog.spice | the five blocks wired, code pins exposed |
| whole IP | circuits/annlogfilter.spice | analog top and the logic netlist |

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 20 nA sunk by the user from the internal pMOS diode |
| iin | in | signal current, up to ±5 nA (m = 0.5) around the internal Idc of 10 nA |
| iout | out | Idc plus the filtered signal, into a next stage held at 0.4 to 1.2 V |
| clk, rst_n | in | 32.768 kHz clock and asynchronous reset; the clock may stop after done |
| done, code[5:0] | out | calibration finished, and the code it chose |

Calibration starts when rst_n is released and takes W + 6·N + 5·S + 2 clocks.
A reset after done starts a fresh calibration.

## Results

RESULTS_TABLE

## Using it

Two commands set up and run everything from a clone:

    make sim     # the whole chain at typical, through signoff
    make test    # unit tests of the logic, the converter and the measurements

`make check` runs what CI runs: the logic build, the unit tests, the whole
sign-off and the list of open items. The project needs these tools on the path:
`signoff` (the project's sign-off; only a last line of SIGNOFF PASS is signed
off, and SIGNOFF OPEN means that every failure is on the pending list), ngspice
with d_cosim and Icarus's ivlng, Yosys with read_slang, Icarus Verilog, and the
sky130A kit under $PDK_ROOT. Python 3 needs numpy, scipy and pytest
(requirements.txt).

Open items, with their reasons, are in signoff/pending. Design failures met so
far are in doc/failures.rst, and the findings of the plan's review with the run
that covers each are in doc/design_review.rst.
