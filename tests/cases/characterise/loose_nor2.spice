* NOR2 netlists that must fail. In loose_nor2 the pin B drives nothing but its own capacitor, so it never
* switches Y. nor2_without_b has no port B.
.subckt loose_nor2 A B VGND VPWR Y
SupA Y VPWR VPWR A upa
SdownA Y VGND A VGND downa
Cout Y VGND 10f
CinA A VGND 2f
CinB B VGND 3f
.model upa sw vt=0.2 vh=0 ron=6meg roff=1e15
.model downa sw vt=0.2 vh=0 ron=4meg roff=3e15
.ends loose_nor2
.subckt nor2_without_b A VGND VPWR Y
SupA Y VPWR VPWR A upa
SdownA Y VGND A VGND downa
Cout Y VGND 10f
CinA A VGND 2f
.model upa sw vt=0.2 vh=0 ron=6meg roff=1e15
.model downa sw vt=0.2 vh=0 ron=4meg roff=3e15
.ends nor2_without_b
