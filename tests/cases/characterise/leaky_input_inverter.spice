* switch inverter whose input also draws 4 nA at 0.4 V through 100 MOhm to VGND, a standing current many times
* the charge of its 2 fF over a slow ramp
.subckt leaky_input_inverter A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Cout Y VGND 10f
Cin A VGND 2f
Rin A VGND 100meg
.model up sw vt=0.2 vh=0 ron=10meg roff=1e15
.model down sw vt=0.2 vh=0 ron=4meg roff=1e15
.ends leaky_input_inverter
