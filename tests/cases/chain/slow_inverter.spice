* switch inverter with 1 TOhm switches: its DC levels are right, but each edge takes tens of ms
.subckt slow_inverter A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Cout Y VGND 10f
Cin A VGND 2f
.model up sw vt=0.2 vh=0 ron=1e12 roff=1e18
.model down sw vt=0.2 vh=0 ron=1e12 roff=1e18
.ends slow_inverter
