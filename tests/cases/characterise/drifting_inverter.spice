* switch inverter whose supply also charges 1 pF through 100 TOhm, a 100 s tail that no leakage hold outlasts
.subckt drifting_inverter A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Cout Y VGND 10f
Cin A VGND 2f
Rdrift VPWR t 1e14
Cdrift t VGND 1p
.model up sw vt=0.2 vh=0 ron=10meg roff=1e15
.model down sw vt=0.2 vh=0 ron=4meg roff=1e15
.ends drifting_inverter
