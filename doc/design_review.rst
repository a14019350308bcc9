Design review findings
======================

This is the project's record of the faults found in the architecture before any cell was drawn, and of how each one is fixed and covered. The first table follows the design review of the architecture, the second follows the second review of the architecture (issue 6), the third the review of the half-column grid and the locked margin rows, the fourth the review of the block plan after the probe run, and the fifth the review of LVTN held back from the rails.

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
     - Built, in a stricter form than planned. LVTN runs the full width of the lower half only, at one height in every cell, and every nfet_01v8_lvt sits in the lower strip. The SC capacitors sit in the upper strip, where there is no LVTN. An nfet_01v8 in the lower strip gets the band cut round it at site boundaries, lvtn.3b (0.235 um) from its gate. Bands drawn only round the gates failed lvtn.1a in abutment where two stacked cells' bands met at a rail (doc/template.rst).
     - signoff's lvs and abutment pass on inv_scdtp_1 and buf_scdtp_2 in every CI run. tests/test_stick.py refuses an lvt device that shares diffusion with an nfet_01v8 and an lvt device in the upper strip, checks the cut's position, and holds lvtn.3a, lvtn.3b and lvtn.1a each at and just past its limit. The rule check works on rectangles, because on the stick grid difftap.3 between two diffusions always binds before lvtn.3a does.
   * - B1
     - While A is low the SC well drifts up to its leakage balance. After A rises a minimum switch needs over 100 us at SS -40 C to pull it back to ground, so a rise arc that follows a short high pulse is much slower than the Liberty, which starts from the DC point.
     - high
     - Built. The switch is sized on layouts for reset within two fall delays at SS -40 C and TT (doc/sizing.rst), the locked row inv_scdtp_1_reset (and buf_scdtp_2_reset) holds it at both corners, and the datasheet states the shortest A-high pulse for which the rise arc holds within 5%.
     - The history study (benches/sc_history.py, zuni/history.py) on the extracted inv_scdtp_1 at TT and SS -40 C, with tests/test_history.py holding its 50-fall-delay point against the characteriser's own edge. The margin bench in signoff at both corners.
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
     - Built. benches/sc_margin.py runs in two modes. The margin mode needs no device name, so the switch-deleted fault still gets a figure for the well-high row. The ``--switch`` mode finds each switch by its terminals, puts a zero-volt source in series with it and fails with a message when it finds none or two.
     - The [[fault]] sc_switch_deleted, which must fail inv_scdtp_1_well_high. tests/test_sc_margin.py holds the peak current against the well capacitance (a 1 GHz AC run) times the well's slope just after the ramp, and the bench's failures on no switch, two switches and a garbled netlist.
   * - C1
     - The finding was that a forward PMOS junction at 0.4 V leaks 22 nA per um at SS -40 C, which would leave the SC well at about 0.2 V and a DT chain's low level at 0.24 V.
     - refuted
     - None. The DC runs behind the architecture give 0.9 pA per um at SS -40 C, an SC well at 1.3 mV with a 0.42 um switch and a DT chain low level of 0.7 mV. The finding's point on finger height did hold. NMOS fingers beside a well are about 0.66 um tall because of difftap.9, which is in the rules table.
     - The SC well at SS -40 C is covered by the margin bench, whose well_high_mv includes the DC point with A high (doc/sizing.rst gives the figures). The DC bench of the DT chain is not built yet.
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
     - tests/test_pincap.py, as A1. tests/test_sc_margin.py holds the bench's ps2nw current against the model's area and perimeter terms.
   * - C5
     - On a 2-core CI machine the architecture's stage estimates add up to 83 to 125 minutes against the 60 allowed, and each ngspice process spends about 10 s loading models.
     - medium
     - .ci/run prints each stage's time. The total under ``taskset -c 0,1`` must stay under 55 minutes, and the characterisation grid and the study's sweep are trimmed before the corners are. The characteriser loads the models once per cell, corner and pin and drives that ngspice process through a pipe (doc/characterise.rst).
     - CI prints the stage times on each run. The times of the first issue on 8 cores and under ``taskset -c 0,1`` are recorded in that issue's closing note.

Second review of the architecture (issue 6)
-------------------------------------------

These cases were found by reading the architecture and were not simulated in that review. Case 1 has since been built and run.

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
     - built (issue 14)
     - The NCB switch is sized for the well's recovery, as an SC switch is sized for reset (doc/sizing.rst). A minimum switch left the arc about 30% slow after every gap up to 50 fall delays at both corners, because the well hardly recovers while A is high, and the study picks eight 0.65 um fingers, the least switch that holds within 4% at the FO4 point at both corners. The NCB gate stays on the source node.
     - benches/ncb_history.py writes cells/nor2_ncbdtp_1/nor2_ncbdtp_1.history for the datasheet, and the signoff command bench ncb_nor2_ncbdtp_1 holds the shortest holding gap at 2 fall delays or less at both corners (spec row nor2_ncbdtp_1_ncb_recovery). tests/test_ncb_history.py compares the well's discharge with C dV / I once.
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

Review of the half-column grid and the locked margin rows
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In buf_scdtp_2 the output stage's switch is gated by the inner node, so its well floats while A is high and resets on A's falling edge. Rows written for A would fail a correct buffer or leave that stage unjudged.
     - high
     - Built. Every margin row is judged on each SC stage against its own input, worst over the stages, and each switch is sized on its own input's rising edge. The output stage's switch of buf_scdtp_2 has two fingers, because one finger reset its well in 2.05 of the buffer's delays at SS -40 C.
     - The margin bench of buf_scdtp_2 at both corners, which prints every well.
   * - D2
     - A correct well sits between microvolts and 0.6 mV while its input is high, which signoff would take for a figure missing its unit prefix.
     - medium
     - Built. The bench lists well_high_mv in as_printed and measures only after the reset.
     - tests/test_sc_margin.py prints a value inside that band, and the sc_switch_deleted fault.
   * - D3
     - With contacts one half column from a gate, licon.11 holds only up to L = 0.18 um, and the SC capacitor's gate is longer.
     - medium
     - Built (issue 8). Contacts sit ceil((L/2 + 0.14 um) / 0.23 um) half columns from a gate. The sizing study's long capacitors used it.
     - tests/test_stick.py at L = 0.19 um, and lvs on every SC cell.
   * - D4
     - The well reaches only about -0.1 V and the ps2nw current there is femtoamps, so locked rows at -0.2 V and 10 pA could never fail.
     - medium
     - Built. Those rows left the lock. The project reports the lowest well voltage, the ps2nw current and the total junction current into the well in rows of its own, with the limits of doc/sizing.rst.
     - The hand checks in tests/test_sc_margin.py, and tests/test_sc_junction.py, which holds the total junction current within 0.1% of the BSIM4 diode equation summed over every junction on the well. That check found the bench reading its device currents at the end of the run, 15 times too low, before the rows landed.
   * - D5
     - With the well at 25 mV when A falls, the rise delay grows past the 5% that arcs allows.
     - low
     - Built. Well high and reset use 10 mV, and reset is allowed two of the cell's delays on that edge.
     - The history study's rise delays against the Liberty.

Review of the block plan after the probe run
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The path comparison simulated Magic's extraction of the routed GDS, which gives an island no sidewall capacitance, so an inv_dtp_1 driving two DT inputs would come out about 13% fast on both edges.
     - high
     - Each cell on the path is the project's own extracted netlist, island capacitors included, and only the routed wires come from the block's extraction.
     - Not built yet: comes with the STA to ngspice comparison. A test holds one DT net's total capacitance in the deck to the Liberty pin capacitances plus the wire within 5%.
   * - E2
     - In the restored GDI mux the minimum restorer and the DT pass PMOS balance with the node at 70% of VDD, so the output never switches, while a DC run of every state passes by finding whichever stable state its first guess reaches.
     - high
     - The restorer is sized by a transient write bench from the opposite state at TT, SS -40 C and FF 85 C, with data inputs at their worst allowed levels, and the DC bench runs from both node states.
     - Not built yet: comes with mux2_gdi_1.
   * - E3
     - Four mux select pins on one inv_dtp_1 output at SS pass a max_fanout of 4, but each draws 1.6 times inv_dtp_1 A's current at 85 C, so together they draw as much as 6.4 loads and pull the low level past 10% of VDD. Every fan-out bench loads with inv_dtp_1's A, while the Liberty gave every pin a fanout_load of 1.
     - medium
     - Built for the library. Every input pin carries a fanout_load in both Liberty corners, equal to its current at 85 C at that corner's process over inv_dtp_1 A's, rounded up, or 1 where it draws under 1% of it. Each fan-out run measures every input of its driver in every state of the other inputs and keeps the largest, and an NCB input's current is taken through its switch to the well. max_fanout still counts inv_dtp_1 A inputs. The mapping constraint and the routed test that sum fanout_load come with the block.
     - tests/test_fanout_load.py: a ratio just past an integer, a pin that draws none, missing and garbled currents, the worst state in both orders, each input against the diode equation at TT 85 C, and the Liberty's fanout_load against the fan-out results. Not built yet: the sum over every net of the routed netlist, with the block.
   * - E4
     - Scaled from 3 cells to 11, the 2-core CI total came to 50 to 70 minutes against 55, with pytest alone at 400 s run serially.
     - medium
     - Built. pytest runs across the cores with a run folder for each worker, tests read simulated figures from the build where they are not themselves the second simulation, and CI prints each stage's time.
     - The stage times of each issue's closing note, on 8 cores and under ``taskset -c 0,1``.
   * - E5
     - fill_dh_1 is placed at the fill step, so it never appears in the synthesised netlist, and a master count that requires every row cell there would fail once it exists.
     - low
     - fill_dh_1 is required in the routed count only.
     - Not built yet: comes with the block's master count.

Review of LVTN held back from the rails
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With its input high, an SC well sits where the forward-biased PMOS source junction and the switch balance. At the SS process and 85 C it sits above 10 mV in inv_scdtp_1 and buf_scdtp_2, and the locked row is judged only at 27 C and -40 C.
     - low
     - A project row for each SC well's high level at 85 C with each Liberty process, and switches sized for it where the area allows, or the hot level stated with its cost to the next rising edge.
     - Not built yet: comes with the LVTN redraw.
   * - F2
     - Holding LVTN back from the rails breaks the cases that hold the old limits and both fault patches, and in the redrawn inv_scdtp_1 a link cut that deletes the capacitor's wire also cuts the switch.
     - low
     - One change lands the template, the redraws, the cases and the patches, and the link cut stops the capacitor's wire short of the switch.
     - Not built yet: comes with the LVTN redraw.
   * - F3
     - The LVTN paragraph stood under Sizing while the Template section pointed to it.
     - low
     - Moved in the architecture. Nothing in the project depends on it.
     - Nothing to run.

Review of the supply and process scope
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Documents gave max_fanout's 10% low level without its 0.4 V supply; at 85 C and 0.2 V every cell exceeds it. None said the cells fail at skewed process corners.
     - low
     - Stated in the datasheets, doc/fanout.rst and the README.
     - No test.
