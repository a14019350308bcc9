* pin capacitance fixture with the capacitor's value lost
.subckt cap_probe A VGND VPWR
C1 A VGND
.ends cap_probe
