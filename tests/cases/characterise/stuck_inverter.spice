* an inverter whose output never leaves VPWR
.subckt stuck_inverter A VGND VPWR Y
Rstuck Y VPWR 1k
Cin A VGND 2f
.ends stuck_inverter
