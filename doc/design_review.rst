Design review findings
======================

This is the project's record of the faults found in the architecture before any cell was drawn, and of how each one is fixed and covered. The first table follows the design review of the architecture and the second follows the second review of the architecture (issue 6).

Where a row says "not built yet", it names the later part that will bring the fix and the test.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - A1
     - Magic's sky130A extraction gives an n-well an area capacitance of 120 aF/um2 and no sidewall term. A 2 by 2 um island comes out near 0.5 fF, while the kit's ps2nw model gives about 5 fF, so every DT and SC figure would see about half its input load.
     - high
     - Built. We characterise and sign off on our own netlist, build/zuni_extracted/NAME.spice. zuni/extracted.py takes the netlist that ``signoff extract`` writes and adds ``Cisland_NET NET VGND C`` for each island, with C = cj A + cjsw P from the ps2nw model at 0.2 V reverse bias and the area and perimeter that the stick generator reports. The ``extracted`` key of signoff/zuni.toml points at it. The junction goes in as a capacitor because signoff's match refuses a diode that the schematic does not have.
     - tests/test_pincap.py measures pin A capacitance of inv_dtp_1 on that netlist and holds it within 10% of the gate capacitance plus cj A + cjsw P and the other terms. The figure from Magic's netlist alone is reported beside it.
   * - A2
     - A GDI output without restoration is unusable at 0.4 V. In the schematic run behind the architecture a GDI mux core settles at 27% and 77% of VDD at TT and at 55% and 57% at SS -40 C.
     - high
     - Every GDI cell restores its output. The pass PMOS is DTPMOS, a PMOS level restorer gated by the output holds the internal node high, and a restoring inverter drives the pin. Each cell states its output swing.
     - Not built yet: comes with the GDI cells. signoff's logic check at both corners on each GDI cell, and a DC bench of every input state at both corners.
   * - A3
     - The sky130hd platform brings the kit's 1.8 V Liberty, conb_1 as tie and buf_4 for repair. None of them switch at 0.4 V, and repair would put them into the block.
     - high
     - Synthesis runs outside ORFS and its netlist goes in through SYNTH_NETLIST_FILES. The flow runs on a copy of the platform in build/ whose LIB_FILES is our TT Liberty, with every kit logic cell in DONT_USE_CELLS and our own tie and buffer cells.
     - Not built yet: comes with the comparator block. A test counts the masters of the synthesised and routed netlists and allows no kit cell other than taps and fill.
   * - A4
     - ABC picks cells by cost and a comparator has no constants, so a trial mapping used only 7 of the 11 row cells and the routed check would fail.
     - medium
     - Each cell that ABC would not pick is instantiated in the RTL where it does real work (output drivers, and the tie on the first stage's cascade inputs in a wrapper) and kept with dont_touch.
     - Not built yet: comes with the comparator block. The same master count on the synthesised and routed netlists.
   * - A5
     - An LVTN band across an NMOS strip also covers the SC capacitor, which then extracts as an lvt device, and LVS fails on device type in each SC cell.
     - medium
     - The generator cuts LVTN around each nfet_01v8 (lvtn.3a, lvtn.13).
     - Not built yet: comes with the SC cells. ``signoff run --only lvs`` on inv_scdtp_1, and a rules-table case just past lvtn.3a that the generator must refuse.
   * - B1
     - While A is low the SC well drifts up to its leakage balance. After A rises a minimum switch needs over 100 us at SS -40 C to pull it back to ground, so a rise arc that follows a short high pulse is much slower than the Liberty, which starts from the DC point.
     - high
     - The switch is sized so that the well resets within the cell's fall delay at SS -40 C. A margin row reports the reset time, and the datasheet states the shortest A-high pulse for which the rise arc holds within 5%.
     - Not built yet: comes with the SC cells and their margin benches. A bench on the extracted cell sweeps the high pulse from one to fifty fall delays at TT and SS -40 C and compares each rise delay with the Liberty.
   * - B2
     - At SS -40 C ngspice's default gmin (1e-12 S) is larger than any real junction conductance, so it sets leakage and DC levels there. Junction currents also peak hot, which a cold corner does not show.
     - high
     - Built. The [spice] options of signoff/zuni.toml, the characteriser, the fan-out bench and the sizing benches all use gmin = 1e-18 S from zuni/spice.py. At 1e-15 S the SS -40 C leakage of inv_dtp_1 with A high was still set by gmin (doc/characterise.rst). Each output's max_fanout comes from a DT load bench at 85 C with each Liberty corner's process (doc/fanout.rst).
     - tests/test_characterise.py lowers gmin tenfold on inv_dtp_1 at SS -40 C and holds every leakage state within 5%. tests/test_fanout.py holds the DT input's junction current at TT 27 C within 5% of the BSIM4 diode equation with the model's JSS, JSWS, JSWGS and NJS. signoff's spec row inv_dtp_1_dt_fanout_low runs the fan-out bench at 85 C at both corners. The SS and GDI levels under a tenfold gmin are not tested yet, because no cell with a stated level exists.
   * - B3
     - inv_dtp_1 has no VPWR well and the generator refuses an island that breaks the edge rule, so the island-in-VPWR-well fault would either stop the build or leave the layout clean.
     - high
     - The fault is planted in the generated .mag of mux2_gdi_1, which has both an island and a tapped VPWR well, and must fail lvs. The generator gets no switch for it.
     - Not built yet: comes with mux2_gdi_1 and its faults. signoff's faults check with that entry.
   * - B4
     - OpenROAD's filler_placement puts no fill_dh_1 into the double rows and stops at DPL-0002 when given it alone, and hilomap inserts no tie into a comparator without constants. The routed check would fail.
     - medium
     - Our Tcl fills the double-row gaps with fill_dh_1 before the kit's fill takes the single rows, and the tie drives the cascade inputs in a wrapper.
     - Not built yet: comes with the comparator block. The master count on the final database.
   * - B5
     - signoff renumbers extracted devices, so a deck cannot name the SC switch to measure its peak current. One failed measure voids the whole margin run, and with the switch deleted the same gap becomes a crash.
     - medium
     - Margin benches run as command benches that find the switch in the netlist by its terminals and put a zero-volt source in series with it. The switch-deletion fault targets the row for the well's highest voltage while A is high.
     - Not built yet: comes with the SC margin benches. ``signoff sim`` of the margin bench at TT and SS -40 C, and the peak current checked against the well capacitance times the slope of the well voltage at the start of reset.
   * - C1
     - The finding was that a forward PMOS junction at 0.4 V leaks 22 nA per um at SS -40 C, which would leave the SC well at about 0.2 V and a DT chain's low level at 0.24 V.
     - refuted
     - None. The DC runs behind the architecture give 0.9 pA per um at SS -40 C, an SC well at 1.3 mV with a 0.42 um switch and a DT chain low level of 0.7 mV. The finding's point on finger height did hold. NMOS fingers beside a well are about 0.66 um tall because of difftap.9, which is in the rules table.
     - Not built yet: the SS -40 C DC benches of the DT chain and of the SC well, kept as tests, come with the characteriser and with the SC cells.
   * - C2
     - GDI outputs never cross the 20% and 80% slew thresholds at TT and sit near mid-rail at SS -40 C, so neither the characteriser nor signoff's arcs could measure them.
     - high
     - As A2. In the architecture's schematic run the restored form holds the output within 5% of the rails at TT, SS -40 C and FF 85 C.
     - Not built yet: comes with the GDI cells, as A2.
   * - C3
     - At SS -40 C a 1 um inverter needs about 25 us at 0.4 V and 2.5 ms at 0.2 V, so fixed study periods cannot finish a transition and a row that must hold at every corner fails on a failed measure.
     - high
     - Each corner's and supply's period comes from a first run, with the half period at least ten times the delay. Points that do not switch are printed and listed in may_fail, and the SC-against-DT row is held at TT with that reason.
     - Not built yet: comes with the topology study. ``signoff sim signoff/study.toml topology --corner ss_n40C_0v40``.
   * - C4
     - As A1. The margin benches also could not add the diode themselves, because the SC well is no port and signoff drops a deck's own copy of the cell.
     - medium
     - As A1 for the capacitance. The margin benches run as command benches on our netlist and add the ps2nw diode with zero capacitance to report its current.
     - tests/test_pincap.py, as A1. Not built yet: the margin benches come with the SC cells.
   * - C5
     - On a 2-core CI machine the architecture's stage estimates add up to 83 to 125 minutes against the 60 allowed, and each ngspice process spends about 10 s loading models.
     - medium
     - .ci/run prints each stage's time. The total under ``taskset -c 0,1`` must stay under 55 minutes, and the characterisation grid and the study's sweep are trimmed before the corners are. The characteriser loads the models once per cell, corner and pin and drives that ngspice process through a pipe (doc/characterise.rst).
     - CI prints the stage times on each run. The times of the first issue on 8 cores and under ``taskset -c 0,1`` are recorded in that issue's closing note.

Second review of the architecture (issue 6)
-------------------------------------------

These cases were found by reading the architecture and were not simulated in that review. None of the parts involved is built yet, so nothing has been run against them.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 30 18

   * - Case
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - In nor2_ncbdtp_1 at TT 0.4 V, a long hold of A low and B high charges the lower PMOS's well to 0.3 V or more. Raising A and then dropping B empties the small source node within tens of ns and turns the NCB nfet off before it has drained the well. If A falls soon after, Y rises with the lower PMOS near 10.5 nA/um instead of 98 nA/um for some 0.4 us, which is slower than the Liberty arc taken from the DC point.
     - not built yet
     - nor2_ncbdtp_1 is described with a history bench that runs this sequence and holds the rise arc within 5% of the Liberty. If it fails, the NCB nfet is gated from VPWR so the well always follows B.
     - Not built yet: comes with nor2_ncbdtp_1.
   * - 2
     - fill_dh_1 drawn with rails only leaves a gap between the VPWR wells of its neighbours. Each well reaches 0.19 um past its cell, so one, two or three fillers leave 0.08, 0.54 or 1.00 um, all short of nwell.2a (1.27 um). The library would pass sign-off and then fail DRC in a user's block.
     - not built yet
     - fill_dh_1 is drawn with the full-width VPWR n-well and an n-tap to VPWR, so the wells merge across it. The 1.46 um island edge rule keeps that well legal beside island cells.
     - Not built yet: comes with fill_dh_1.
   * - 3
     - The architecture leaves the margin limits to the sizing study, but the locked limits files hold only kit, kind and corners and the project may not edit them. A limit chosen after the fact could be set to pass the result it judges, for example a 70 mV limit on a well left at 60 mV where sizing step 4 asks for 25 mV.
     - fixed in the specification
     - The locked limits now hold three rows for each SC cell, judged on every SC stage against its own input: the well at most 10 mV while the input is high, reset within two of the cell's delays on that edge, and the output within 10% of each rail down to 0.2 V. The well's lowest voltage, the diode current and the switch's peak current keep rows of the project's own, with limits from the sizing study.
     - The nine zuni:spec rows, listed as pending until the SC cells and their margin benches exist.
