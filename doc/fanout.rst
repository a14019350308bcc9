DT fan-out and input current
============================

A DT input that is low draws forward junction current. The PMOS source on VPWR and its drain on the high output both sit about 0.4 V above the well, which is the input net itself, so current flows out of the input pin into the output that drives it. That output's NMOS must sink the current of every DT input on the net. The current grows about 75 times from 27 C to 85 C, so each DT output's ``max_fanout`` in the Liberty is the largest number of the cell's own inputs that it can drive at 85 C while it holds its low level within 10% of VDD (40 mV at 0.4 V). At 85 C and 0.2 V the same count leaves the low level above 10% of VDD, and at 0.3 and 0.5 V it can.

Fan-out search
--------------

``python -m zuni.fanout inv_dtp_1 A Y`` runs the search on ``build/zuni_extracted/inv_dtp_1.spice``. The driver has its input at VDD and its output on N copies of the cell, which take it on their DT input and leave their own outputs open. The low level is a DC operating point at 85 C with the project's gmin of 1e-18 S. Each Liberty corner is run with its own process:

================  =======  ===================  ==============================
Liberty corner    process  fan-out bench        input current
================  =======  ===================  ==============================
tt_027C_0v40      tt       85 C                 27 C and 85 C
ss_n40C_0v40      ss       85 C                 -40 C and 85 C
================  =======  ===================  ==============================

Each process is one ngspice run, so the kit's models are loaded once (about 12 s). The deck holds the cap plus one loads from the start (65 for the default cap of 64). A load that is not counted yet has its input parked on VPWR through 1 mOhm and linked to the driver's output through 1e15 Ohm, and every step swaps the two resistors of one more load with ``alter`` and runs the operating point again. All 65 open links together pass under 30 fA, against 7 nA for one DT input at 85 C. We do not use an ``m`` multiplier on the load's X line, because ngspice 45 ignores it there. On the 11-site layout of inv_dtp_1 at TT 85 C, a load with ``m=4`` gave the same low level as ``m=1`` (4.78 mV), against 16.04 mV for four separate instances. The stepped loads agree with separate instances, and ``tests/test_fanout.py`` compares the two at five loads.

``max_fanout`` is the largest N for which N loads and every smaller count hold the limit. If the driver still holds it at the cap, ``max_fanout`` is the cap and the printout says so. In a cell with more inputs, each other input is held at the one level that lets the named input switch the output, which is the non-controlling level (B at 0 V for a NOR2, at VDD for a NAND2). The driver then pulls its output low through one NMOS, its weakest pull-down. A cell in which more than one state of the other inputs does so (a mux select, an XOR) needs ``--hold NAME=VOLTS`` for each of them, and an input that is held is applied at the same level to the driver and to every load of its own. ``--source`` gives the cell's Hdl21 source when it is not yet in ``cells/``. The two processes run side by side, each with one ngspice thread, in ``build/fanout/CELL/PROCESS/``.

An SC cell has no DT input, since its A drives gates only, but its output drives DT inputs in a block. ``--load inv_dtp_1:A`` makes the loads copies of another cell's DT input, from that cell's extracted netlist, and ``make characterise`` runs it so for inv_scdtp_1 (Y) and buf_scdtp_2 (X). The driver's input is set from the cell's function so that its output is low, which holds A low for the buffer. With ``--load`` the JSON gives the load's current (``load_current``) and no ``input_current``, because the driver has no DT input of its own. ``benches/dt_fanout.py`` takes the same option, so the spec rows inv_scdtp_1_dt_fanout_low and buf_scdtp_2_dt_fanout_low judge the SC outputs in signoff.

The result is written to ``build/fanout/CELL.json``. The Liberty writer (``zuni/liberty.py``) takes ``corners.CORNER.max_fanout`` from it for the output pin and computes each input pin's ``fanout_load`` from ``corners.CORNER.pins``. No file is written when a run fails.

=============================  ====================================================================
key                            value
=============================  ====================================================================
cell, input, output            the cell and the two pins
netlist                        the netlist that was simulated
vdd, gmin, cap                 0.4 V, 1e-18 S and the largest count tried
limit_pct                      10
corners.CORNER.process         tt or ss
corners.CORNER.temperature     85 (C)
corners.CORNER.max_fanout      the count, an integer
corners.CORNER.at_cap          true when the count is the cap rather than a failure
corners.CORNER.low_v           low level at max_fanout (V), with low_pct in % of VDD
corners.CORNER.next_low_v      low level at max_fanout + 1 (V), with next_low_pct
corners.CORNER.limit_v         0.04 V
corners.CORNER.input_current   a list of {temperature, ngspice_a, hand_a}, one row per temperature
corners.CORNER.reference_a     the current of inv_dtp_1's A at 85 C (A) that fanout_load counts in
corners.CORNER.pins.PIN        the pin's figures at 85 C, below
held                           the level of each other input of the driver (V)
reference                      the cell and pin that fanout_load counts in, the temperature and the none fraction
=============================  ====================================================================

Each input pin of the driver has these keys under ``corners.CORNER.pins.PIN``. The datasheet can read ``fanout_load`` and ``current_a`` from there.

===========  ====================================================================================
key          value
===========  ====================================================================================
current_a    the largest current out of the pin over the states of the other inputs (A)
hand_a       the diode equation in that state (A)
levels       the other inputs in that state (V)
ratio        current_a over reference_a
draws        false when the ratio is under the none fraction
fanout_load  the ratio rounded up, or 1 when the pin draws none
states       every state, each with its levels, the cell's inner net levels, ngspice_a and hand_a
===========  ====================================================================================

Input current
-------------

The same deck holds one more copy of the cell with its input held at 0 V. The cell itself pulls its output high, so both PMOS junctions are forward biased, and the current in the input source is the DT input's current at each temperature. It is positive out of the pin.

``zuni/junction.py`` computes the same current in closed form from the BSIM4 diode equation (dioMod 1) for each diffusion of each transistor whose body is on the pin:

.. math::

   I = I_s \left(e^{V / (N_{JS} V_t)} - 1\right) + g_{min} V,
   \qquad
   I_s = J_{SS} A_S + J_{SWS} (P_S - W_{effcj}) + J_{SWGS} W_{effcj}

The kit's pfet_01v8 uses perMod 1, so PS includes the edge under the gate and BSIM4 takes W_effcj off it again. JSWGS is zero. The saturation densities are scaled from tnom to the simulation temperature T as BSIM4 does with tempMod 0:

.. math::

   J(T) = J(T_{nom}) \exp\left(\frac{E_g(T_{nom}) / V_t(T_{nom}) - E_g(T) / V_t(T) + X_{TIS} \ln(T / T_{nom})}{N_{JS}}\right),
   \qquad
   E_g(T) = 1.16 - \frac{7.02 \times 10^{-4}\, T^2}{T + 1108}

The parameters come from ``showmod`` on a bare copy of each device, in the same ngspice run. For the PMOS of inv_dtp_1 (W = 0.42 um, AS = AD = 0.1176 um2, PS = PD = 1.40 um) they are JSS = 2.1483e-5 A/m2, JSWS = 8.04e-10 A/m, NJS = 1.3632, XTIS = 5.2 and tnom = 30 C, which gives I_s = 7.90e-16 A per junction at 30 C and 5.44e-16 A at 27 C. The gmin term is 0.4 aA per junction at 1e-18 S, far below every figure here.

The hand calculation puts the output exactly at VDD. Hot, the cell's own output sits a little below VDD, so its drain junction is less forward and ngspice gives a few percent less. The test holds the TT 27 C figure within 5% of the hand calculation.

Results
-------

These come from ``python -m zuni.fanout inv_dtp_1 A Y`` on the extracted netlist, which took 21 s of wall time (timed with ``/usr/bin/time`` on 8 cores).

================  ==========  =========================  ===========================
Liberty corner    max_fanout  low level at max_fanout    low level with one more
================  ==========  =========================  ===========================
tt_027C_0v40      20          39.53 mV (9.88%)           40.80 mV (10.20%)
ss_n40C_0v40      4           34.56 mV (8.64%)           40.12 mV (10.03%)
================  ==========  =========================  ===========================

==========  =================  =================  ==========
condition   ngspice            hand calculation   difference
==========  =================  =================  ==========
TT 27 C     91.90 pA           91.99 pA           -0.09%
TT 85 C     7.039 nA           7.131 nA           -1.3%
SS -40 C    56.63 fA           56.63 fA           -0.01%
SS 85 C     6.937 nA           7.131 nA           -2.7%
==========  =================  =================  ==========

The junction parameters are the same in both processes, so the hot currents differ only through the output level. The SS NMOS at 85 C is much weaker than the TT one against nearly the same current, which is why the SS corner allows only four loads.

fanout_load
-----------

``max_fanout`` counts inv_dtp_1 A inputs, but other inputs draw more or less than one of them, so every input pin carries a ``fanout_load`` in both Liberty corners. It is the pin's current at 85 C, at that corner's process, over that of inv_dtp_1's A in the same run, rounded up. A pin that draws under 1% of inv_dtp_1 A's current draws none and gets 1. At that fraction even the search's cap of 64 such pins on one net would add under one load's current. A net is within its limit when the ``fanout_load`` of every input on it sums to at most the driver's ``max_fanout``. Every fan-out run measures the inputs of its driver in the same ngspice process as the search.

Each input is held at 0 V in its own copy of the cell, with its outputs open and the other inputs at every combination of 0 V and VDD, and the largest current over these states is kept. A DT input reaches its well directly. In NCB-DTPMOS a series PMOS's well is joined to its gate input through an nfet_01v8_lvt, so that input draws the well's junction current through the switch. The search follows every NMOS with one diffusion on the pin and the other on a PMOS well. The switch conducts only when its gate (the PMOS source node) is high, so the current depends on the state of the other inputs. In nor2_ncbdtp_1, B's current is largest with A low, which pulls the node between the two PMOS up to VDD. With A high it falls by four decades. The switch also leaves the well some tens of millivolts above B, which lowers the current. An SC input drives gates only (the PMOS, the switch and the SC capacitor), so it draws nothing, and the 1 comes from that measured zero, not from the cell's kind.

The same diode equation as below checks each state. The cell's ports are at their logic levels and its inner nets (the PMOS source node, an NCB well) at the levels that the operating point gives. A pin that reaches no PMOS well has a hand figure of 0 A. ``tests/test_fanout_load.py`` holds every input that draws within 5% of the hand figure at TT 85 C, and every other input at a hand figure of 0 A and under the none fraction.

================  =============  ===============  =====  ===========
Liberty corner    input          current, 85 C    ratio  fanout_load
================  =============  ===============  =====  ===========
tt_027C_0v40      inv_dtp_1 A    7.039 nA         1      1
tt_027C_0v40      inv_scdtp_1 A  0 A              0      1
tt_027C_0v40      buf_scdtp_2 A  0 A              0      1
ss_n40C_0v40      inv_dtp_1 A    6.937 nA         1      1
ss_n40C_0v40      inv_scdtp_1 A  0 A              0      1
ss_n40C_0v40      buf_scdtp_2 A  0 A              0      1
================  =============  ===============  =====  ===========

The ratio of inv_dtp_1's A is exactly 1, because in its own run the pin's figure is the load's probe itself. A second copy of the cell could differ from the probe in the last printed digit, and rounding up would then make it 2.

Cells before layout
-------------------

Before a cell has a layout, ``python -m zuni.schematic CELL.cdl -o CELL.spice`` turns its CDL into a netlist that ngspice runs. Each finger becomes its own device with unshared contacted diffusions (0.29 um), as in the sizing benches. This overstates the junctions of a shared diffusion, so its figures only show that the runs work. For example, this is the run on the schematic of nor2_ncbdtp_1, loaded with inv_dtp_1 A from its extracted netlist::

   python -m zuni.fanout nor2_ncbdtp_1 A Y --netlist nor2_ncbdtp_1.spice --source nor2_ncbdtp_1.py \
       --load inv_dtp_1:A --load-netlist build/zuni_extracted/inv_dtp_1.spice

Sign-off bench
--------------

``benches/dt_fanout.py`` is a signoff command bench. signoff runs it at each corner with the temperature at 85 C. It reads ``max_fanout`` of the output pin from ``build/lib/zuni_wells__CORNER.lib``, the Liberty that signoff judges, builds a deck from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` with the driver and that many separate loads, and prints the low level as ``low_pct`` (for example ``low_pct = 9.88``). The driver's other inputs are held as in the search. It exits non-zero, and prints no figure, when the Liberty, the cell, the pin or its ``max_fanout`` is missing or when ngspice fails. Until the Liberty exists, ``--loads N`` or ``--fanout-json build/fanout/CELL.json`` gives the count instead.
