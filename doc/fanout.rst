DT fan-out and input current
============================

A DT input that is low draws forward junction current. The PMOS source on VPWR and its drain on the high output both sit about 0.4 V above the well, which is the input net itself, so current flows out of the input pin into the output that drives it. That output's NMOS must sink the current of every DT input on the net. The current grows about 75 times from 27 C to 85 C, so each DT output's ``max_fanout`` in the Liberty is the largest number of the cell's own inputs that it can drive at 85 C while it holds its low level within 10% of VDD (40 mV at 0.4 V).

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

``max_fanout`` is the largest N for which N loads and every smaller count hold the limit. If the driver still holds it at the cap, ``max_fanout`` is the cap and the printout says so. A cell with more inputs takes ``--hold NAME=VOLTS`` for each of the others, and the same level is applied to the driver and to every load. The two processes run side by side, each with one ngspice thread, in ``build/fanout/CELL/PROCESS/``.

An SC cell has no DT input, since its A drives gates only, but its output drives DT inputs in a block. ``--load inv_dtp_1:A`` makes the loads copies of another cell's DT input, from that cell's extracted netlist, and ``make characterise`` runs it so for inv_scdtp_1 (Y) and buf_scdtp_2 (X). The driver's input is set from the cell's function so that its output is low, which holds A low for the buffer. With ``--load`` the JSON gives the load's current (``load_current``) and no ``input_current``, because the driver has no DT input of its own. ``benches/dt_fanout.py`` takes the same option, so the spec rows inv_scdtp_1_dt_fanout_low and buf_scdtp_2_dt_fanout_low judge the SC outputs in signoff.

The result is written to ``build/fanout/CELL.json``, and the Liberty writer (``zuni/liberty.py``) takes ``corners.CORNER.max_fanout`` from it for the output pin. No file is written when a run fails.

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
=============================  ====================================================================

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

Sign-off bench
--------------

``benches/dt_fanout.py`` is a signoff command bench. signoff runs it at each corner with the temperature at 85 C. It reads ``max_fanout`` of the output pin from ``build/lib/zuni_wells__CORNER.lib``, the Liberty that signoff judges, builds a deck from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` with the driver and that many separate loads, and prints the low level as ``low_pct`` (for example ``low_pct = 9.88``). It exits non-zero, and prints no figure, when the Liberty, the cell, the pin or its ``max_fanout`` is missing or when ngspice fails. Until the Liberty exists, ``--loads N`` or ``--fanout-json build/fanout/CELL.json`` gives the count instead.
