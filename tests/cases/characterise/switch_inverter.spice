* switch inverter with known figures: rise delay ln2 Rup (Cout + Cload), fall delay ln2 Rdown (Cout + Cload),
* rise energy Cout VDD^2, fall energy zero, pin capacitance Cin, leakage VDD^2 / Roff
.subckt switch_inverter A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Cout Y VGND 10f
Cin A VGND 2f
.model up sw vt=0.2 vh=0 ron=10meg roff=1e15
.model down sw vt=0.2 vh=0 ron=4meg roff=1e15
.ends switch_inverter
