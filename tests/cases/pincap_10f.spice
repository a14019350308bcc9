* pin capacitance fixture: 10 fF from A to ground
.subckt cap_probe A VGND VPWR
C1 A VGND 10f
.ends cap_probe
