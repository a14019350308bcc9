* a netlist with no .ends
.subckt garbled A VGND VPWR Y
Rone Y VPWR 1k
