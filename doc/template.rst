Cell template
=============

Every zuni-wells cell is double height. It is 5.44 um tall and sits across two sky130_fd_sc_hd rows, always with its bottom on a VGND rail, so its lower half matches an unflipped hd row and its upper half a mirrored one. The library's own site, ``zuni_dh`` in ``tech/zuni_site.lef``, is 0.46 by 5.44 um with CLASS CORE and SYMMETRY X Y. A block adds it with ``initialize_floorplan -site unithd -additional_sites zuni_dh``.

All the numbers below are in ``tech/sky130_rules.py``, which the stick generator reads. Rule names are the kit's.

Frame
-----

================  ==============================================================
feature           rule
================  ==============================================================
width             a multiple of 0.46 um, at most 13.3 um (the free space between the block's checkerboard taps)
VGND              met1 rails 0.48 um wide on y = 0 and y = 5.44 um, with an li1 rail 0.17 um wide under each and an mcon in every column
VPWR              met1 rail 0.48 um wide on y = 2.72 um, with no li1 under it, so li1 may cross there
signal pins       li1, centred on hd track crossings (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k)
boundary          areaid.standardc (81/4) covers the cell exactly
devices           pfet_01v8 and nfet_01v8_lvt, all 0.15 um long
================  ==============================================================

We rely on 0.42 um as the smallest nfet_01v8_lvt finger. The kit allows 0.36 um under the standard-cell marker, but the lvt model has no bin below 0.42 um, so the generator refuses anything narrower.

Strips
------

The cell is laid out in four strips. NMOS strips run along both VGND rails. Their diffusion starts 0.235 um from the rail and is at most 0.65 um tall, because its top must stay licon.14 (0.19 um) from the poly contacts of the NPC band. That also keeps it more than difftap.9 (0.34 um) from any n-well, whose lowest edge is the kit's 1.305 um. The middle strip, y = 1.305 to 4.135 um, is the PMOS region around VPWR, where the kit's cells put their n-well. A PMOS diffusion starts 1.485 um from the VGND rail of its half.

The poly contacts of each half sit in its NPC band, at y = 1.075 to 1.245 um in the lower half. A contact stack in an NMOS strip keeps its li1 li.3 away from the li1 rail, so a 0.58 um finger holds one contact. This costs nothing in resistance at the currents of a 0.4 V cell.

Implants and markers
--------------------

Magic makes the implant layers only from device types and MASKHINTS properties, so the generator writes the bands of the kit's row layout as MASKHINTS. They run the full cell width, so cells abut each other and the kit's cells without notches.

=============  ==================================  ==================================
layer          lower half (y, um)                  upper half (y, um)
=============  ==================================  ==================================
NSDM           -0.19 to 1.015                      4.425 to 5.63
NPC            0.975 to 1.345                      4.095 to 4.465
PSDM           1.355 to 4.085 (one band)           the same band
LVTN           0 to 1.065, where lvt gates are     none
areaid.sc      the whole cell                      the whole cell
=============  ==================================  ==================================

LVTN has a fixed height and runs the full cell width in the lower half of every cell that holds an lvt device, and nowhere in the upper half. 1.065 um is the top of the tallest NMOS strip plus lvtn.4b (0.18 um). We first drew it only 0.18 um past the gates, in both halves. Abutment then failed lvtn.1a where the bands of two stacked cells met at a VGND rail with their side edges 0.05 um apart, and a band cut at a site boundary would still meet another cell's band corner to corner. With every lvt device along the lower rail, the band faces only upper halves and the kit's single rows across the rail, and neither has LVTN. The generator therefore refuses an nfet_01v8_lvt outside the strip n_low. An nfet_01v8, such as an SC cell's MOS capacitor, sits in the upper strip, where there is no LVTN, or in the lower strip with the band cut round it from site boundary to site boundary, at least lvtn.3b (0.235 um) from its gate. An lvt gate must stay lvtn.4b inside what is left.

Two patches break the other bands. A p-tap column in an NMOS strip carries PSDM from 0.19 to 0.975 um (mirrored above) and no NSDM, as the kit's tap cell does. An island's n-tap carries NSDM 0.125 um (nsd.5a) round it, cut out of the PSDM band.

Wells
-----

A body-biased PMOS sits in an n-well island of its own, whose net is a signal. The island is drawn round its devices and its tap with difftap.8 and difftap.10 (0.18 um), and we keep it at least 1.46 um from both side edges. A kit cell's n-well reaches 0.19 um past its own boundary, so 1.46 um is nwell.2a (1.27 um) from any neighbour, kit cell or our own, and no neighbour can merge with it. Two islands in one cell keep nwell.2a from each other. A PMOS with its body on VPWR would sit in the middle VPWR well instead, which may run to the side edges and merge with the neighbours' wells. No cell draws one yet.

Every cell taps itself. signoff's DRC gives a lone cell no kit tap, and Magic flags an n-well with no N+ tap (nwell.4). Each island has an n-tap to its own net, placed 0.27 um (difftap.3) past the PMOS diffusion on the side away from the NMOS, and each NMOS strip that holds a device has a p-tap to VGND. A tap holding one contact is 0.42 um long, since a 0.41 um tap is under the tap area rule (nsd.10b and psd.10b, 0.07011 um2). The block still uses the kit's tap cells in its single rows.

Extraction
----------

Magic's sky130A extraction gives an n-well only an area capacitance to the substrate (0.12 fF/um2) and no sidewall. The kit's ps2nw junction adds 0.58 fF per um of perimeter, which is most of an island's capacitance, so every DT input would see too small a load. We therefore characterise and sign off on our own netlist, ``build/zuni_extracted/NAME.spice``. It is the netlist that ``signoff extract`` writes, plus one capacitor from each island's net to VGND, ``Cisland_NET``, of

    C = cj A / (1 + V/pb)^mj + cjsw P / (1 + V/php)^mjsw

with the ps2nw parameters at zero bias (cj = 0.09155 fF/um2, mj = 0.4509, cjsw = 0.5822 fF/um, mjsw = 0.2433, pb = php = 0.5348 V), V = 0.2 V (the middle of a 0 to 0.4 V swing), and the area A and perimeter P that the stick generator reports. An island whose net is inner to the cell, such as the well W of an SC cell, gets its capacitor too. signoff's extraction spells such a net in lower case (w), and the capacitor is put on that spelling. ``zuni/extracted.py`` writes it, and ``signoff/zuni.toml`` names it in its ``extracted`` key. To keep the extraction itself Magic's, ``make extract`` runs ``signoff extract`` with that key emptied.

The junction goes in as a capacitor and not as the kit's diode, because signoff's match refuses a device that the schematic does not have. We tried it on inv_dtp_1 with ``signoff run signoff/zuni.toml --only pex`` and a ``sky130_fd_pr__model__parasitic__diode_ps2nw`` element in place of the capacitor, and it answered "model__parasitic__diode_ps2nw: 1 in the layout, 0 in the schematic". The capacitor passes. The junction's conduction current is negligible at these voltages (js = 4.21e-18 A/m2, jsw = 4.94e-18 A/m), so nothing but its capacitance is lost. Note that Magic's own area term on the island stays in the netlist, in the wiring capacitance from the net to VGND. For inv_dtp_1 it is 0.22 fF, beside 0.15 fF for the area part of the junction, so the area part is counted about twice over. It is under 5% of the island's capacitance, and we leave it in rather than edit Magic's netlist.

inv_dtp_1
---------

The first cell of the library is the DTPMOS inverter: a 0.42 um pfet_01v8 with its gate and its island on A, and four 0.58 um nfet_01v8_lvt fingers along the lower VGND rail at the kit's 0.46 um gate pitch. The sizes come from ``doc/sizing.rst``. These figures come from ``make`` (the stick generator's island report, ``zuni.extracted``, signoff's area figure and the characteriser's pin capacitance), from ``python -m zuni.pincap build/zuni_extracted/inv_dtp_1.spice inv_dtp_1 A --islands build/cells/inv_dtp_1/inv_dtp_1.islands.json`` for the sum of the pin's terms, and from the extracted sizing study (``benches/sizing/inv_dtp_1.py``, see ``doc/sizing.rst``) for the delays of an FO4 stage driven by a single copy of the cell. The FO4 chain in the datasheet, where the input has the slew of an FO4 stage too, gives longer delays.

=====================  ======================================
figure                 value
=====================  ======================================
width                  9 sites, 4.14 um
area                   22.52 um2
island A               1.07 by 1.22 um, 1.305 um2, perimeter 4.58 um
island capacitance     2.57 fF (``Cisland_A``)
pin A, TT              7.27 fF, against 7.14 fF from its terms
FO4 stage rise / fall  300.3 / 326.7 ns (TT, sizing bench)
=====================  ======================================

The island sets the width. With its contacts on the half columns beside the gate, the PMOS diffusion is 0.71 um wide and the island 1.07 um. A 9-site cell leaves 1.22 um between the two 1.46 um margins, and the island sits centred on column 4 with 1.535 um to each edge. Eight sites would leave 0.76 um, under the island. The NMOS takes all four fingers in the lower strip, so A and Y never have to cross to the upper half, and the upper half holds only its p-tap. For scale, the kit's sky130_fd_sc_hd__inv_1 is 3.75 um2, but it barely switches at 0.4 V.

Before the half-column grid the same inverter took 11 sites (5.06 um, 27.53 um2), because a gate and a contact each took a whole column and the island came out 1.53 by 1.22 um (perimeter 5.50 um, 3.11 fF). Its pin A was 8.63 fF and its FO4 stage delays on the sizing bench 364.1 / 395.5 ns.

inv_scdtp_1
-----------

The SC-DTPMOS inverter adds a switch and a MOS capacitor to the DTPMOS inverter, and its well W is a net of its own. Every lvt device sits along the lower rail: the eight 0.58 um NMOS fingers (gates at columns 2 to 9) and then the two switch fingers (columns 10 and 11), which share the last VGND contact of the NMOS. The PMOS sits over the NMOS at column 4 in island W, as in inv_dtp_1. The capacitor, a 0.42/0.15 um nfet_01v8, sits alone in the upper strip at column 11, right above the switch's drain, so one li1 wire at column 10.5 joins the switch drain, the island tap and the capacitor's source and drain. The upper half has no lvt device, so it has no LVTN, and the capacitor extracts as nfet_01v8 without a cut. A's poly contacts sit at column 12 in both NPC bands and are joined on li1, with the pin between them. The sizes come from ``doc/sizing.rst``, and the figures below from ``make`` (the stick generator's island report, ``zuni.extracted``, signoff's area figure and the characteriser's pin capacitance).

=====================  ======================================
figure                 value
=====================  ======================================
width                  14 sites, 6.44 um
area                   35.03 um2
island W               1.07 by 1.22 um, 1.305 um2, perimeter 4.58 um
island capacitance     2.57 fF (``Cisland_W``, on the inner net w)
pin A, TT / SS         9.03 / 8.48 fF
=====================  ======================================

A first draw put four of the NMOS fingers in the upper strip, in 10 sites, with the capacitor beside them and the LVTN band cut round it. Its LVTN met the lower band of the cell above at the rail and failed lvtn.1a in abutment, which is why lvt devices now stay in the lower strip (see Implants and markers). The width is the price of eight fingers in one strip.

buf_scdtp_2
-----------

The SC-DTPMOS buffer has two islands, W1 for stage 1 and W2 for stage 2, 1.69 um apart. The lower strip holds, from the left, stage 1's four NMOS fingers and its switch (columns 2 to 6), then, past a gap of one column for difftap.3, stage 2's eight NMOS fingers (columns 9 to 16) and two switch fingers (columns 17 and 18). Stage 2's two PMOS fingers sit over its NMOS at columns 12 and 13. Both capacitors sit in the upper strip, each above its own switch's well wire, and A's poly contacts at column 1. The inner node mid crosses from stage 1's drains to stage 2's poly contacts at column 18.5 on met1 along track 3, over the li1 of A, W1 and X.

=====================  ======================================
figure                 value
=====================  ======================================
width                  20 sites, 9.20 um
area                   50.05 um2
island W1              1.305 um2, perimeter 4.58 um, 2.57 fF
island W2              1.970 um2, perimeter 5.67 um, 3.21 fF
pin A, TT / SS         5.37 / 5.07 fF
=====================  ======================================
