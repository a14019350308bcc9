* switch inverter whose output is also tied to VPWR through 29meg, so that its low level sits 12% of VDD off ground
.subckt weak_inverter A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Rleak Y VPWR 29meg
Cout Y VGND 10f
Cin A VGND 2f
.model up sw vt=0.2 vh=0 ron=10meg roff=1e15
.model down sw vt=0.2 vh=0 ron=4meg roff=1e15
.ends weak_inverter
