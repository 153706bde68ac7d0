* lpf2_core
