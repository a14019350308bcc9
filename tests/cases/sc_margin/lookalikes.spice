* margin bench case: transistors on the well w that are not its SC switch
.subckt lookalikes A VGND VPWR Y
X0 Y A VPWR w sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 w A Y VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X2 w A VGND w sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X3 w Y VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
X4 w A w VGND sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.4864 ps=5.76 w=0.42 l=0.15
X5 Y A w VPWR sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X6 VGND A VGND w sky130_fd_pr__nfet_01v8_lvt ad=0.0899 pd=0.89 as=0.0899 ps=0.89 w=0.58 l=0.15
Cw0 A w 1e-16
.ends lookalikes
