* pin capacitance fixture: 5 fF from A to ground
.subckt cap_probe A VGND VPWR
C1 A VGND 5f
.ends cap_probe
