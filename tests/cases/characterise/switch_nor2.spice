* switch NOR2 with known figures. Y rises through both pull-ups in series, so each rise delay is
* ln2 (RupA + RupB) (Cout + Cload); Y falls through its own input's pull-down, ln2 RdownA or RdownB times
* (Cout + Cload). The rise takes Cout VDD^2 and the fall none. Pin capacitances are CinA and CinB. Every
* switch has its own off resistance, so each input state leaks VDD^2 over its own series and parallel sum.
.subckt switch_nor2 A B VGND VPWR Y
SupA mid VPWR VPWR A upa
SupB Y mid VPWR B upb
SdownA Y VGND A VGND downa
SdownB Y VGND B VGND downb
Cout Y VGND 10f
CinA A VGND 2f
CinB B VGND 3f
.model upa sw vt=0.2 vh=0 ron=6meg roff=1e15
.model upb sw vt=0.2 vh=0 ron=9meg roff=2e15
.model downa sw vt=0.2 vh=0 ron=4meg roff=3e15
.model downb sw vt=0.2 vh=0 ron=7meg roff=4e15
.ends switch_nor2
