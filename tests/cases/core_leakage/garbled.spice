.subckt lpf2_core vdd vss in out b1 b2 x1 x2 vcas pcas
X3 x1 in
