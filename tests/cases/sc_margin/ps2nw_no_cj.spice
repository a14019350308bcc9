* margin bench case: a ps2nw diode model with no junction capacitance parameters
.model sky130_fd_pr__model__parasitic__diode_ps2nw d
+ level = 3.0
+ js = 4.21e-018
+ jsw = 4.94e-018
+ n = 1.0791
