Cells
=====

The first release holds eleven row cells and a filler. Three more inverters are drawn only for the topology comparison and are never placed in a block. Drive names follow the kit, so the _1, _2 and _4 suffixes give relative drive. Widths are estimates from the island rule until a cell is drawn.

==============  ==================  ==========================================================================  ========  ====================
cell            function            circuit                                                                     islands   state
==============  ==================  ==========================================================================  ========  ====================
inv_dtp_1       Y = !A              PMOS well tied to A                                                         1         drawn and characterised, 9 sites 
inv_scdtp_1     Y = !A              SC-DTPMOS: MOS capacitor from A to the well W, nfet switch (gate A) W to    1         drawn and characterised, 14 sites
                                    VGND
buf_scdtp_2     X = A               two SC-DTPMOS inverters, the second at drive 2                              2         drawn and characterised, 20 sites
nor2_ncbdtp_1   Y = !(A + B)        series PMOS, the one at VPWR DTPMOS, the one at Y with NCB                  2         drawn and characterised, 19 sites
mux2_gdi_1      X = S ? A1 : A0     restored GDI mux                                                            2         not built yet
nor2_gbb_1      Y = !(A + B)        both PMOS in one island tied to Y                                           1         not built yet
and2_gdi_1      X = A & B           restored GDI AND, stated swing                                              1 or 2    not built yet
or2_gdi_1       X = A + B           restored GDI OR, stated swing                                               1 or 2    not built yet
xor2_pt_1       X = A ^ B           pass-transistor XOR and a restoring inverter                                0 or 1    not built yet
inv_scdtp_4     Y = !A              SC-DTPMOS at drive 4                                                        1         not built yet
conb_dh_1       HI = 1, LO = 0      tie cell                                                                    0         not built yet
fill_dh_1       none                filler with the VPWR n-well                                                 0         not built yet
inv_conv_1      Y = !A              study only: PMOS body on VPWR                                               0         not built yet
inv_ncbdtp_1    Y = !A              study only: NCB on the lone PMOS                                            1         not built yet
inv_gbb_1       Y = !A              study only: PMOS well tied to Y                                             1         not built yet
==============  ==================  ==========================================================================  ========  ====================

Rules for cells not drawn yet
-----------------------------

These come from the second review of the architecture (issue 6) and bind the cells when they are drawn.

fill_dh_1
    A filler with rails only would leave 0.08, 0.54 or 1.00 um between the VPWR wells of its neighbours when one, two or three of them fill a gap, all short of nwell.2a. The filler is therefore drawn with the middle VPWR n-well running to both side edges (y = 1.305 to 4.135 um, 0.19 um past each edge) and an n-tap to VPWR. Beside an island cell it stays legal, because every island keeps 1.46 um from the cell's side edges.
