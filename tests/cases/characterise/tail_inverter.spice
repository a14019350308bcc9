* switch inverter with a supply tail: t is held at ground while A is high and recharges from VPWR through
* Rtail when A falls, so the rising output takes (Cout + Ctail) VDD^2 and the supply current decays with
* Rtail Ctail. tail_fast settles well inside the window, tail_slow does not settle in the longest window.
.subckt tail_fast A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Cout Y VGND 10f
Cin A VGND 2f
Rtail VPWR t 10meg
Ctail t VGND 20f
Shold t VGND A VGND hold
.model up sw vt=0.2 vh=0 ron=10meg roff=1e15
.model down sw vt=0.2 vh=0 ron=4meg roff=1e15
.model hold sw vt=0.2 vh=0 ron=10k roff=1e15
.ends tail_fast
.subckt tail_slow A VGND VPWR Y
Sup Y VPWR VPWR A up
Sdown Y VGND A VGND down
Cout Y VGND 10f
Cin A VGND 2f
Rtail VPWR t 600meg
Ctail t VGND 20f
Shold t VGND A VGND hold
.model up sw vt=0.2 vh=0 ron=10meg roff=1e15
.model down sw vt=0.2 vh=0 ron=4meg roff=1e15
.model hold sw vt=0.2 vh=0 ron=10k roff=1e15
.ends tail_slow
