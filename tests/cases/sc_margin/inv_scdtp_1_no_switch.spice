* inv_scdtp_1 of the 14-site layout with both switch fingers taken out
* inv_scdtp_1, extracted by Magic
.subckt inv_scdtp_1 A VGND VPWR Y
X0 Y A VPWR w sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.1624 ps=1.72 w=0.58 l=0.15
X2 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X3 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X4 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X5 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X7 w A w VGND sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.4864 ps=5.76 w=0.42 l=0.15
X9 VGND A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X10 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X11 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
Cw0 A VGND 1.48524e-15
Cw1 A VPWR 8.012e-17
Cw2 A Y 1.795e-16
Cw3 A w 2.6522e-16
Cw4 VGND VPWR 6.656e-16
Cw5 VGND Y 4.5176e-16
Cw6 VGND w 7.155e-16
Cw7 VPWR Y 9.141e-17
Cw8 VPWR w 1.7951e-16
Cw9 Y w 9.615e-17
Cisland_W w VGND 2.57169e-15
.ends inv_scdtp_1
