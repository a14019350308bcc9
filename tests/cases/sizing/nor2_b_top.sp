* two-input DTPMOS NOR at schematic level, B at the top of the PMOS stack; NMOS finger width WN um
.subckt nor2 A B Y VPWR VGND
Xpa Y A mid A sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpb mid B VPWR B sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xna Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=WN l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Xnb Y B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=WN l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
Cisland_A A VGND 2.6e-15
Cisland_B B VGND 2.6e-15
.ends nor2
