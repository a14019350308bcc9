* margin bench case: an instance on the well that is no kit transistor
.subckt inv_scdtp_1 A VGND VPWR Y
X0 Y A VPWR w sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X2 w A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X3 w A VGND mystery_switch
.ends inv_scdtp_1
