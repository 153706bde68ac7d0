* whole annlogfilter with its bench equipment, shared by the chain and recal benches
* The including deck defines vdd, t_tone, t_level and the clk, rst_n and ab drivers.
.include ../circuits/annlogfilter_analog.spice
.include ../logic/calibration_cosim.spice

* supply, ramped, with a source resistance and local decoupling
vsup vsup 0 pwl 0 0 100u {vdd}
rsup vsup vdd 2
cdec vdd 0 100p

* reference, sunk from the iref pin through a cascoded nMOS mirror of the bench
.param iref = 20n
iref_bench vdd ref_diode pwl 0 0 100u {iref}
xbench_diode ref_diode ref_diode ref_low 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_diode_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink iref ref_diode ref_sink 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbench_sink_low ref_sink ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* clock and reset pins through the source resistance of a pad driver
rclk clk_source clk 1k
cclk clk 0 1p
rrst rst_source rst_n 1k
crst rst_n 0 1p
rab ab_source ab 1k
cab ab 0 1p

* signal: four tones at odd multiples of 50 Hz, each an eighth of Idc, from a
* bench source with 10 Gohm and 1 pF of output impedance
* The meter sits before the source's capacitance. Behind it, trapezoidal integration
* rang between that capacitance and the pin's own after the change of mode, and the
* ringing of a few uA filled the input record.
iin1 0 sig sin(0 1.25n 50 {t_tone})
iin2 0 sig sin(0 1.25n 150 {t_tone})
iin3 0 sig sin(0 1.25n 250 {t_tone})
iin4 0 sig sin(0 1.25n 350 {t_tone})
rsig sig 0 10g
vmin sig in 0
csig in 0 1p

* next stage, held at 0.8 V, and at 0.4 V for 28 ms from t_level, its meter before
* its capacitance as at the input
vload load 0 pwl 0 0.8 {t_level} 0.8 {t_level + 10u} 0.4 {t_level + 28.1m} 0.4 {t_level + 28.11m} 0.8
rload load outm 100k
vmout outm out 0
cload out 0 1p

* code pins loaded by a probe
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cdone done 0 10f

xanalog vdd 0 iref in out code5 code4 code3 code2 code1 code0 cal_en step cmp ab_en annlogfilter_analog
xlogic vdd 0 clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en calibration_cosim
