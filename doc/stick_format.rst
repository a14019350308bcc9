Stick diagrams
==============

A stick file is the source of a cell's layout. It places devices, wells, taps, contacts, routes and pins on the cell's own grid, and ``python3 -m zuni.generate cells/NAME/NAME.stick`` turns it into ``build/mag/NAME.mag`` and, through Magic, into ``build/gds/NAME.gds`` and ``build/lef/NAME.lef``. Every dimension comes from the one rules table, ``tech/sky130_rules.py``, whose entries carry the kit's rule names. Nothing is placed by search, so one stick file gives exactly one layout.

The grid
--------

Columns are 0.46 um apart, one a site, and column ``c`` is centred on x = 0.23 + 0.46 c, which is a vertical track of the hd routing grid. Gates, diffusion contacts, taps, poly contacts and route points may also sit on half columns (``5.5`` is x = 2.76 um, a site boundary), so every x on the grid is a multiple of 0.23 um. Signal pins stay on whole columns, where the router's tracks are. Tracks are numbered from 0 to 15 at y = 0.17 + 0.34 k, the horizontal tracks of both hd rows.

The four strips of the template are the rows of the stick grid.

==========  =====================================================  =========================
strip       what it holds                                           diffusion grows from
==========  =====================================================  =========================
``n_low``   NMOS along the lower VGND rail                          y = 0.235 um, upward
``p_low``   PMOS below the VPWR rail                                y = 1.485 um, upward
``p_high``  PMOS above the VPWR rail (mirror of ``p_low``)          y = 3.955 um, downward
``n_high``  NMOS along the upper VGND rail (mirror of ``n_low``)    y = 5.205 um, downward
==========  =====================================================  =========================

Statements
----------

One statement a line, ``#`` starts a comment, and the first statement is ``cell``.

``cell NAME sites N``
    The cell and its width in sites.

``device NAME TYPE w=W l=L [nf=F] [pitch=P] strip=S col=C [well=NET]``
    A transistor of the kit (``pfet_01v8``, ``nfet_01v8_lvt`` or ``nfet_01v8``). ``w`` is the width of one finger in um. The first gate sits at column C and every finger has a diffusion contact on each side, so two devices of one strip share diffusion where a contact column is common to both. A PMOS names the net of its well. An ``nfet_01v8_lvt`` belongs in ``n_low`` only, because that is the one strip with LVTN (see ``doc/template.rst``). An ``nfet_01v8`` is the SC cells' MOS capacitor. It may sit in ``n_high``, or in ``n_low`` with the LVTN band cut round it at site boundaries.

    Each contact sits ceil((L/2 + 0.14 um) / 0.23 um) half columns from its gate's centre, where 0.14 um is half a contact plus licon.11. For the usual 0.15 um gate that is one half column, so the gates are 0.46 um apart with a contact between each pair, the pitch of the kit's hd cells. Gates up to 0.18 um long keep that pitch. A 0.19 um gate puts its contacts two half columns (0.46 um) out and its fingers two columns apart. ``pitch`` sets the gate-to-gate distance in whole columns instead, with the contacts half way between, and the generator refuses a pitch that breaks licon.11.

``island NET cols A-B tap=C``
    The n-well island of a body-biased PMOS. Its net may be a pin (A in a DTPMOS cell) or a net inner to the cell (W in an SC cell). Its devices' contacts must lie within columns A to B, and its n-tap sits at column C, 0.27 um (difftap.3) past the diffusion on the side away from the NMOS. The island is drawn round the devices and the tap with the kit's enclosures, and must keep 1.46 um from both side edges and nwell.2a from every other island. ``well VPWR cols A-B tap=C`` is reserved for the middle VPWR well, which no cell draws yet.

``ptap strip=n_low|n_high col=C``
    A P+ tap to VGND in an NMOS strip. Its column carries PSDM from 0.19 to 0.975 um, as the kit's tap cell does, so the nearest NMOS diffusion must keep nsd.5a from that column. Every NMOS strip that holds a device, the nfet_01v8 capacitor included, needs a p-tap of its own, and a strip with no device needs none.

``polycont col=C band=low|high``
    A poly contact in the NPC band between the NMOS and PMOS strips of one half. A gate that has a partner gate across the band, a poly contact in its column, or a poly route along the band that passes its column runs on to the band.

``route LAYER NET: (col,row) (col,row) ...``
    A wire on ``li1``, ``met1`` or ``poly``, through points joined by horizontal and vertical segments. A row is a track number or an anchor: a strip name (the diffusion contact stack in that column), ``npc_low`` or ``npc_high`` (the poly contact band), ``itap`` (the height of the tap of the route's own island, in any column), ``vgnd_low``, ``vpwr`` or ``vgnd_high`` (the rails). An li1 route that ends on ``vpwr`` gets an mcon to the met1 rail, and a met1 route gets an mcon and an li1 pad at both ends.

``pin NAME LAYER col C track K input|output``
    A signal pin, centred on a track crossing, which must lie on a route of its net. The rails and their pins are drawn by the template.

Example
-------

The DTPMOS inverter ``inv_dtp_1`` holds one PMOS in island A and a four-finger NMOS along the lower VGND rail. Its stick file is short::

    cell inv_dtp_1 sites 9

    device mp pfet_01v8 w=0.42 l=0.15 strip=p_low col=4 well=A
    device mn nfet_01v8_lvt w=0.58 l=0.15 nf=4 strip=n_low col=2

    island A cols 3.5-4.5 tap=4
    ptap strip=n_low col=0
    ptap strip=n_high col=0

    polycont col=6 band=low
    route poly A: (2,npc_low) (6,npc_low)
    route li1 A: (6,npc_low) (6,itap) (4,itap)

    route li1 VPWR: (3.5,p_low) (3.5,4) (2.5,4) (2.5,vpwr)
    route li1 VGND: (1.5,n_low) (1.5,vgnd_low)
    route li1 Y: (2.5,n_low) (2.5,3) (4.5,3)
    route li1 Y: (4.5,n_low) (4.5,p_low)

    pin A li1 col 6 track 3 input
    pin Y li1 col 3 track 3 output

The NMOS gates sit at columns 2 to 5 with contacts on the half columns between them. The PMOS gate at column 4 runs down through the NPC band to the NMOS gate below it, and the poly route along the band picks up the other three gates and the poly contact at column 6. The PMOS contacts at 3.5 and 4.5 leave no room for an li1 wire over the gate (it would be 0.06 um from each, against li.3), so A's li1 goes round the PMOS on the right, from the poly contact up to the height of the island tap and across to it. VPWR leaves the PMOS on the left along track 4 for the same reason, since a wire straight up at column 3.5 would pass 0.06 um from the tap's li1. (The committed file also routes the other VGND contacts.)

Errors
------

The generator refuses a file rather than draw a layout that breaks a rule it knows. The message names the file, line and column, and nothing is written. It refuses an unknown token or statement, a device narrower than its model's smallest bin (0.42 um) or too wide for its strip, a gate shorter than poly.1a, diffusion closer than difftap.3 to another device or 0.135 um to a side edge, a p-tap too close to an NMOS, an island too near an edge or another island, a PMOS whose well has no island (so no tap), a diffusion contact closer than licon.11 to a gate, an NMOS strip that holds a device but no p-tap (the message stands at the strip's first device), a column that is neither whole nor half, a pin on a half column, a route point off the grid or a diagonal segment, a pin off its net, li1, met1 or poly of two nets that touch (a short) or come closer than li.3, met1.2 or poly.2, a drawn li1, met1 or poly shape closer to a side edge than half of that spacing (a mirrored neighbour would meet it), an nfet_01v8_lvt outside ``n_low``, and an lvt gate within lvtn.4b of the LVTN cut round an nfet_01v8 (which is what happens when the two share diffusion). Every gate that is not lvt is checked against the LVTN left after the cuts, lvtn.3b (0.235 um) along its S/D direction and lvtn.3a (0.18 um) otherwise. Poly shapes with no net of their own (gates and poly contacts) are held to poly.2 against every poly shape they don't touch. Spacing within one net is not checked, so a notch between a poly contact's li1 and a route beside it passes the generator and fails Magic's li.3 in signoff's DRC (the case ``notch.stick`` is a listed miss). The cases are in ``tests/cases/stick`` and ``tests/test_stick.py`` runs them.

When two statements conflict, the message stands at one of them and names the other at its end, for example ``short.stick:13:1: locali shorts nets A, Y (the other statement is line 8, column 1)``. That covers a short or a spacing error between two shapes, two devices on one gate column or sharing a contact column at different widths, a contact too close to another device's gate, diffusion too close to another device, a p-tap too close to an NMOS, a device outside its island, a well whose devices sit in both halves, a second island on one net, two islands too close, and a gate too close to LVTN or to the LVTN cut round an nfet_01v8. The message stands at the later of two devices, or of two shapes that touch or come too close, and otherwise at the gate (licon.11 and LVTN), the p-tap, the island or the device outside its island. For a short we name the two shapes that touch across nets, and for a gate too close to LVTN the lvt device nearest that LVTN. The rails are drawn by the template and have no statement, so a conflict with a rail names one line only.

Output
------

The .mag text is written in Magic's internal units (5 nm), with a fixed timestamp and the rectangles of each layer sorted, so the same stick file always gives the same bytes. Each plane is cut into non-overlapping rectangles. The implant and marker bands of the template go in as MASKHINTS properties. The generator also writes ``build/cells/NAME/NAME.islands.json`` with each island's area and perimeter, and ``--gdstk`` writes ``NAME.gdstk.gds`` from the same geometry, which must XOR to nothing against Magic's GDS. When Magic is missing, gdstk writes the GDS and no LEF is made.
