* switch NOR2 with known figures: A is the outer pull-up (at VPWR) and B the inner one (at Y), with no capacitance
* between them, so both chains rise through Rup_a + Rup_b. The pull-downs and input capacitances differ by input.
.subckt switch_nor A B VGND VPWR Y
Supa mid VPWR VPWR A upa
Supb Y mid VPWR B upb
Sdowna Y VGND A VGND downa
Sdownb Y VGND B VGND downb
Cout Y VGND 10f
Cina A VGND 2f
Cinb B VGND 3f
.model upa sw vt=0.2 vh=0 ron=6meg roff=1e15
.model upb sw vt=0.2 vh=0 ron=4meg roff=1e15
.model downa sw vt=0.2 vh=0 ron=4meg roff=1e15
.model downb sw vt=0.2 vh=0 ron=8meg roff=1e15
.ends switch_nor
