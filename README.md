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

The IP has two modes, chosen by the pin ab once calibration is done. In class A
the first core takes iin on top of an internal Idc of 10 nA, and its output sinks
Idc plus the filtered signal. In class AB a current splitter divides iin into two
positive currents Ip and In, with Ip − In = iin and Ip·In = Iq², after the class-AB
circuit of the same overview (section IV). Each core filters one of them, and
iout carries the difference, so the signal can swing to ±15 nA, three times the
class-A full scale, while each core rests at Iq = 10 nA. Both cores rest at the
same state currents in both modes, so the one calibration, always made in class
A, serves both.

```
 iref ─► bias_mirror ─idac─► dac6 ─Io1, Io2─────────────► lpf2_core (p) ────────────────┬─► iout
 20 nA    │  │                ▲  ├─Io1, Io2 (class AB)──► lpf2_core (n) ─► output_mirror ┘
          │  │                │  └─Ior, Ia, Ib, Ith─────► lpf1_replica ─Ir─► cur_comparator ─┐
          │  └─ Idc (class A) ─────────────────────────► core (p) input                     │
          └──── Iq (class AB) ─► current_splitter ─Ip──► core (p) input                     │
                                   ▲              └In──► core (n) input                     │
 iin ─► mode_steering ─class AB────┘, class A ─────────► core (p) input                     │
                                      │ code[5:0]                                   cmp     │
 clk (32.768 kHz), rst_n, ab ─────────┴────────────► calibration (RTL) ◄──────────────────┘
                                       code, step, cal_en, done, ab_en
```

## Blocks

| block | file | what it does |
|---|---|---|
| lpf2_core | circuits/lpf2_core.spice, layout/lpf2_core.py | the filter, two integrators with C = 100 pF each, drawn by a klayout.db script; circuits/lpf2_core_placed.spice places it beside the junctions of its wells |
| lpf1_replica | circuits/lpf1_replica.spice | first-order copy of the lossy integrator, stepped from Ior/2 to 8 Ior during calibration |
| cur_comparator | circuits/cur_comparator.spice | compares the replica's output with Ith = 4.25 Ior at a clamped node |
| dac6 | circuits/dac6.spice | 6-bit binary-weighted current DAC, its sum loop and cascoded pMOS fan-out, with a start detector that speeds the fan line up after power-up; the second core's Io1 and Io2 are switched on with ab_en at the source side, and its self-cascoded 2·Io sinks stay on the shared sink line in both modes |
| bias_mirror | circuits/bias_mirror.spice | cascoded pMOS mirror of iref for the DAC, Idc (off in class AB), Iq and the second core's cascode bias (on in class AB), the first core's cascode bias and the pMOS cascode line of the cores' I1 mirrors, with a boost of the DAC reference until it is near its final level |
| current_splitter | circuits/current_splitter.spice | class AB: a weak-inversion translinear loop of the core's units that splits iin into Ip and In, and two cascoded pMOS mirrors that source them into the cores' input nodes |
| output_mirror | circuits/output_mirror.spice | class AB: cascoded pMOS mirror that sources the second core's output into iout |
| mode_steering | circuits/mode_steering.spice | steers iin to the first core in class A and to the splitter in class AB |
| calibration | rtl/calibration.sv | the search, synthesised to sky130_fd_sc_hd by logic/synth.tcl; passes ab on as ab_en once done is high |
| analog top | circuits/annlogfilter_analog.spice | the blocks wired, two instances of the placed core, code pins and ab_en exposed |
| whole IP | circuits/annlogfilter.spice | analog top and the logic netlist |

## Ports

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 20 nA sunk by the user from the internal pMOS diode |
| iin | in | signal current, up to ±5 nA (m = 0.5) around the internal Idc of 10 nA in class A, up to ±15 nA in class AB |
| iout | out | class A: Idc plus the filtered signal sunk from the next stage; class AB: the filtered signal alone, sunk or sourced; the next stage is held at 0.4 to 1.2 V |
| ab | in | 0 for class A, 1 for class AB; acts only while done is high, also with the clock stopped, and the output settles within 5 ms of a change |
| clk, rst_n | in | 32.768 kHz clock and asynchronous reset; the clock may stop after done, not before |
| done, code[5:0] | out | calibration finished (iout is valid once the spike and the settling that follow done have passed, see the datasheet's Calibration section), and the code it chose |

Calibration starts when rst_n is released and takes W + 6·N + 5·S + 2 = 330
clocks (10.07 ms), with a wait W of 144 clocks for the replica path to start, a
step of N = 4 clocks and a settle S of 32 clocks for the replica to return to Ia.
A reset after done starts a fresh calibration.

## Results

Every figure in this table comes from one CI run of `.ci/run` on a clean clone
of commit b42b2d3, with an empty home folder on 8 cores. The chain and every bench
that includes the core simulate both instances of the drawn core as Magic
extracts it (signoff/annlogfilter.toml gives lpf2_core its layout), and every
other block as schematic. The five corners are tt, slow_cold, fast_hot,
cold_lowcap and hot_highcap, and the mismatch rows are ten or 40 fixed-seed
samples at tt. The class-A and class-AB figures of a corner come from the same
chain run, which calibrates in class A, measures four tones with the next stage
at 0.8 V and then at 0.4 V, raises ab and measures them again. A schematic-only
sign-off of this revision was not run. Six benches were run at tt with
`--schematic` on d161b08, before the replica's present step, and not again. The chain gave 255.2 Hz in class A and 255.0 Hz
in class AB at code 33 (Q 0.724 and 0.725, gain -0.10 and -0.11 dB, settling
3.5 ms), because the search's target was set on the extracted core and extraction
adds about 2 pF of wiring and well overlap to each capacitor node. thd gave 0.53%,
thd_ab 0.25% at 50 Hz and 0.72% at 250 Hz, noise 54.9 dB, noise_ab 62.7 dB, and
step 5.1% and 5.0%.

| row | limit | class A | class AB | bench, corners |
|---|---|---|---|---|
| corner frequency after calibration | 237.5 to 262.5 Hz | 244.4 to 251.5 Hz (tt 250.3 Hz, codes 20 to 52) | 245.1 to 251.1 Hz (tt 249.5 Hz) | chain, five corners |
| corner frequency, mismatch | 237.5 to 262.5 Hz | 243.9 to 255.2 Hz (codes 30 to 35) | 244.3 to 254.6 Hz | chain, ten samples at tt |
| corner frequency, wider mismatch run (the project's rows) | 237.5 to 262.5 Hz, every sample at both levels | 243.1 to 255.2 Hz at 0.8 V and 243.1 to 255.3 Hz at 0.4 V, σ 1.30%, mean ± 3σ 239.6 to 259.1 Hz (codes 28 to 35) | 243.6 to 254.6 Hz, σ 1.13% | chain, 40 samples at tt |
| corner frequency after a recalibration | 237.5 to 262.5 Hz | 245.8 to 251.7 Hz, the same code as the first search at every corner | | recal, five corners |
| Q | 0.6364 to 0.7778 | 0.713 to 0.730 | 0.713 to 0.729 | chain, five corners |
| passband gain | -1 to +1 dB | -0.16 to -0.09 dB | -0.21 to -0.09 dB | chain, five corners |
| calibration time | 12 ms | 10.05 ms, always in class A | | chain, five corners |
| THD at 50 Hz, m = 0.5 in class A, 15 nA peak in class AB | 1% | 0.54% (h2 0.53%, h3 0.11%) | 0.25% (h2 0.06%, h3 0.24%) | thd and thd_ab, tt |
| THD at 250 Hz, 15 nA peak | none | | 0.72% (h2 0.63%, h3 0.34%) | thd_ab, tt |
| dynamic range, noise from .noise, 0.5 to 250 Hz | 48 dB (class AB: 60 dB, stretch) | 54.9 dB (6.26 pA rms) | 62.8 dB (7.64 pA rms at rest) | noise and noise_ab, tt |
| supply current after calibration, clock stopped | 1 uA | 0.237 uA (logic leakage 1.3 nA from the kit-cell copy held in reset) | 0.364 uA | idle, tt |
| step overshoot | 10% | 3.4 to 5.1% | 4.8 to 5.0% (the project's row stability_ab) | step, five corners |
| output settling after ab rises, within 0.15 nA | 5 ms (the project's own row) | | 3.7 to 4.3 ms | chain, five corners |
| DAC span below and above code 28 | 35% each | 37.1% and 46.4% at least | | dac, five corners |
| DAC one-LSB overshoot | 10% | 0.01 to 0.31% | | dac, five corners |
| comparator clamp overshoot | 10% | 0.48 to 0.84% | | comparator, five corners |
| logic testbench | 0 failures, 64 cases, 0 unknowns after reset | 0, 64, 0, with 4 searches in which ab rises or toggles before done | | logic (Icarus, RTL and gate netlist) |
| search decisions in ngspice, ab held high | 0 wrong trials | 0 | | decisions, five corners |
| replica start-up | 2.19 ms (half the wait) | 1.71 to 1.86 ms | | startup, five corners |
| core Q, drawn core alone | 0.6364 to 0.7778 | 0.707 to 0.714 | | core_ac in signoff/lpf2_core.toml, five corners |
| leakage into x1 and x2 at 70 C, drawn core | 8 pA (the project's own row) | 0.8 to 1.7 pA | | core_leakage in signoff/lpf2_core.toml, five corners |
| model against transistors | 3% | 0.33 to 1.69% (model 246.5 to 255.2 Hz, against the chain's 244.4 to 251.5 Hz) | | model, five corners |
| logic flow: worst setup and hold slack, routing violations | 0 ns, 0 ns, 0 | 4.30 ns (slow), 0.14 ns (fast), 0 | | flow (the kit's OpenROAD flow, slow and fast Liberty, 5% derate) |

The drawn core passes the kit's KLayout DRC and Magic's rules with no error and
matches its schematic in LVS (signoff/lpf2_core.toml, SIGNOFF PASS in the same CI
run). It measures 927 by 198 um, and the class-AB mode places it twice.

The search trims the replica, not the core, and its half-step decision
multiplies every gain error of the replica, and every error of Ith against the
step, by (Ib + Ia)/((Ib - Ia)·ln 2). The replica therefore steps from Ior/2 to
8·Ior, where that factor is 1.64, rather than from 2·Ior, where it was 2.40. In
the CI run above the 40 chain samples at tt spread by σ = 1.30% of fc, against
1.69% in the 100-sample run of an earlier revision, made before the class-AB
mode, the self-cascoded sinks and the present step and not run again. The price
is a wider spread over the corners, because the replica's input node swings
further at the step and its delay follows gate capacitance rather than the MIM:
hot_highcap now calibrates to 244.4 Hz, where it gave 246.7 Hz before, and the
model's agreement at cold_lowcap went from under 0.9% to 1.69%. doc/mismatch.rst
gives these runs, the split of the σ by block (made with the earlier step), and
the 100-sample record of the class-AB branch gain difference.

Class A's distortion is almost all second harmonic. On commit 31c1e03 the thd
bench gave 0.647% at tt (h2 0.638%, h3 0.105%). The largest single part was the
2·Io sinks at their VDS of 0.13 to 0.2 V on x1 and x2, which made the integrators'
loss follow the logarithm of the state, so every sink is now a self-cascode. The
CI run above gives 0.544% (h2 0.534%, h3 0.105%). Most of what is left comes from devices
inside the drawn core (doc/failures.rst). In class AB a core's second harmonic
becomes third, and the thd_ab bench gives 0.250% at 50 Hz (h2 0.057%, h3 0.243%) and 0.720% at 250 Hz (h2 0.633%, h3 0.340%), at 15 nA peak.

The calibration logic runs in the chain, recal, idle and decisions benches as
the synthesised gate netlist in Icarus through ngspice's d_cosim, with a kit
buffer at transistor level on the analog side of every bridge, because the
kit's cells at transistor level did not reproduce the gate-level decisions in
ngspice. Icarus draws no supply current, so the idle bench (benches/idle_bench.py)
runs two decks. The first is the whole IP calibrating from reset with the logic
in Icarus, then idle with the clock stopped. The second is a kit-cell copy of the
logic alone, held in reset for 0.3 ms, whose leakage stands in for the logic's
after calibration. The bench prints both currents and their sum.

`.ci/run` on a clean clone, on 8 cores with an empty home folder, took 1 h 3 min 40 s
and 414 minutes of CPU on commit b42b2d3, because the 40-sample rows add 30 chain
runs and each chain run now lasts 101 ms with its window at 0.4 V. It took 29 min 31 s
and 171 minutes of CPU on commit d161b08, 29 min 36 s and 166 minutes on f5cc19e,
and 31 min 4 s and 169 minutes on 6906f0a, whose benches give the same figures,
against the 30 minutes we aim at. The last 4 to 6.5 minutes are the planted
faults, of which replica_unit_short runs a whole chain at tt. A 50 us step limit
in the chain took 328 s of CPU against 294 s at 20 us and moved the settling
figure from 3.46 to 4.65 ms, so the limit stays at 20 us. The first run with the class-AB mode,
on ed97a2f with the chain stepping at 5 us at most, took 35 min 22 s and 202
minutes of CPU. Runs before the class-AB mode took 31.1 minutes and 159 minutes
of CPU on cc24304, 31.6 minutes and 141 minutes on ec80c50, and 25 min 16 s and
128 minutes on 31c1e03, when the idle bench still carried the kit-cell logic
through the whole calibration. One chain run at tt, class AB included, took
294 s of CPU and 4.9 minutes (`/usr/bin/time signoff sim ... chain --corner tt
--samples 0`, with the deck of d161b08, on a machine shared with other jobs). signoff
starts the fifteen chain runs first, the model bench adds a class-A chain run
at each corner, and the faults run after the rows.

![drawn core](doc/lpf2_core_layout.png)

## Model and logic flow

The behavioural model (model/annlogfilter_model.py) follows the calibration as
equations: the DAC's outputs against code, the replica's half-step time, the
comparator's delay, the six-trial search and the core's state-space response.
Its parameters come from short block runs at each corner, and the model bench
runs them and the whole chain at the same corner, so the row model_fc holds the
model within 3% of the transistors. doc/model.rst explains it and keeps its long
records, and model/large_signal.py adds the core's distortion. The model covers
class A only, and its chain run stops at the end of the class-A window. Its
class-AB path, and the records of class-AB distortion over mismatch and
amplitude, are not built yet.

The flow bench (benches/flow_bench.py) takes rtl/calibration.sv through the
kit's stock OpenROAD flow with the configuration in logic/flow/, and times the
routed block at the slow and fast Liberty corners, one session each, with a 5%
derate. The routed netlist is ORFS's own synthesis of the RTL, with its clock
tree and port buffers, so it does not match the Yosys netlist of logic/synth.tcl
cell for cell, and the SPICE view of the logic still comes from
scripts/verilog_to_spice.py.

Five planted faults are [[fault]] entries of the configurations, each a patch
in tests/faults/ that CI applies to a copy:

| fault | slip | caught by |
|---|---|---|
| io2_as_io1 | the DAC gives Io2 and its sink the units of Io1, so Q is near 1 | stability (step overshoot) |
| replica_unit_short | one MIM unit left out of the replica, which moves the model's fc as well | function_typical (chain at tt) |
| c2_unit_open | one C2 top plate left off x2 in the layout | LVS of the drawn core |
| cmp_sense_inverted | the comparator's sense inverted in the search | logic_failures (logic testbench) |
| output_mirror_double | the output mirror's copy drawn at twice the width of its diode, so class AB's output is no longer Iout_p − Iout_n | thd_ab (class AB at full scale, tt) |

## Using it

Two commands set up and run everything from a clone:

    make sim     # the whole chain at typical, through signoff
    make test    # unit tests of the logic, the converter and the measurements

`make sim` runs one chain at tt, class A and then class AB, which took 4.9
minutes and 294 s of CPU with the deck of commit d161b08. `make sim-mismatch` runs the
chain's ten mismatch samples at tt, the rows fc_mismatch and fc_ab_mismatch, and
signoff runs the chain at tt beside them. Before the class-AB mode and with the
chain stepping at 5 us at most, those eleven runs took 26 minutes and 48 minutes
of CPU with -j 2 on a machine shared with other jobs (commit fa9dda7). They
have not been timed alone since.

`make check` runs what CI runs: the logic and layout build, the unit tests, the
whole sign-off of both configurations (signoff/lpf2_core.toml for the drawn
core, signoff/annlogfilter.toml for the IP) and the list of open items. Longer
runs stay outside CI, and their tables are written into doc/ by scripts:

| target | what it runs | document |
|---|---|---|
| make sim-mismatch | the whole chain, the ten fixed-seed samples of the row fc_mismatch at tt | signoff's table |
| make mismatch | the whole chain, 100 fixed-seed samples at tt | doc/mismatch.rst |
| make mismatch-split | 100 samples of each block alone at tt, and 1% sensitivities | doc/mismatch.rst |
| make ab-branches | the class-AB branch gain difference of the analog top and of its parts (splitter copies, output mirror, the two cores), 100 fixed-seed samples each at tt | doc/mismatch.rst |
| make crossings | each block's shortest testbench at the five corners and eight sf and fs crossings | doc/crossings.rst |
| make layout-png | the picture of the drawn core | doc/lpf2_core_layout.png |
| make model-records | the model's 10,000 mismatch draws, calibrated fc against iref, and output noise | doc/model.rst |
| make model-thd | THD against modulation index, large-signal model beside the schematic core | doc/model.rst, doc/datasheet.rst |
| make datasheet-runs, make datasheet-plots | the chain and the calibrated response at the five corners, then the datasheet's plots from every record | doc/datasheet.rst and its PNG plots |

The project needs these tools on the path: `signoff` (the project's sign-off;
only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that
every failure is on the pending list), ngspice with d_cosim and Icarus's ivlng,
Yosys with read_slang, Icarus Verilog, OpenROAD with the OpenROAD flow scripts
under $FLOW_HOME (platform sky130hd), KLayout, and the sky130A kit under
$PDK_ROOT. Python 3 needs numpy, scipy, pytest, klayout and matplotlib
(requirements.txt); the layout scripts run under $PYTHON_EXE where it is set.

Open items, with their reasons, are in signoff/pending, which CI prints. The
notes on design failures met so far, the table of the plan's reviews with the
run that covers each finding, the mismatch budget and the crossings table are
in doc/.
