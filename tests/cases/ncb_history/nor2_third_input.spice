* nor2_ncbdtp_1 with a third input, from the stand-in
.subckt nor2_ncbdtp_1 A B C VGND VPWR Y
X0 mid A VPWR A sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.4200 as=0.1218 ps=1.4200 w=0.42 l=0.15
X1 mid A VPWR A sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.4200 as=0.1218 ps=1.4200 w=0.42 l=0.15
X2 Y B mid wb sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.4200 as=0.1218 ps=1.4200 w=0.42 l=0.15
X3 Y B mid wb sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.4200 as=0.1218 ps=1.4200 w=0.42 l=0.15
X4 wb mid B VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.4200 as=0.1218 ps=1.4200 w=0.42 l=0.15
X5 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1682 pd=1.7400 as=0.1682 ps=1.7400 w=0.58 l=0.15
X6 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1682 pd=1.7400 as=0.1682 ps=1.7400 w=0.58 l=0.15
X7 Y B VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1682 pd=1.7400 as=0.1682 ps=1.7400 w=0.58 l=0.15
X8 Y B VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1682 pd=1.7400 as=0.1682 ps=1.7400 w=0.58 l=0.15
Cisland_A A VGND 3.21183e-15
Cisland_WB wb VGND 3.21183e-15
X9 Y C VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.58 l=0.15
.ends nor2_ncbdtp_1
