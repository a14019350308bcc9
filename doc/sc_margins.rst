SC-DTPMOS margins, history and faults
=====================================

An SC-DTPMOS stage has two parts that no Liberty table shows. A MOS capacitor (an nfet_01v8 with its gate on the stage input and its source and drain on the well) kicks the PMOS well below ground as the input falls, and a switch (nfet_01v8_lvt, gate on the stage input) holds the well at VGND while the input is high. While the input is low the well floats and drifts up to the balance of its junction leakages. The margins below check that both parts do their job at each Liberty corner, and the history study checks how long the input must stay high for the next rising output to match the Liberty.

In inv_scdtp_1 the one stage has input A and well W. buf_scdtp_2 has two: stage 1 (input A, well W1) drives the inner node mid, and stage 2 (input mid, well W2) drives X. Stage 2's switch is gated by mid, so W2 floats while A is high and is reset when A falls. Every figure is therefore taken per stage against that stage's own input, and a row judges the worst stage.

Margin bench
------------

``benches/sc_margin.py`` (library code in ``zuni/margin.py``) is a signoff command bench. signoff runs it at each corner on its own extracted netlist (``$SIGNOFF_NETLIST``). The cell under test is driven by a copy of itself and loaded by four more, so its edges have its own slews. Each edge starts from the DC point with the stage input at its old level, and the input is then held for 50 expected delays.

===================  =================================================================================================
figure               how it is taken
===================  =================================================================================================
well_high_mv         highest well voltage while the stage input is high, over the last half of the hold after the
                     reset and at the DC point with the input high
reset_ratio          time from the stage input's 50% crossing until the well stays within 10 mV of ground, over the
                     cell's delay on that edge of A from the same run
min_vdd_v            lowest supply at which the output settles within 10% of each rail at the DC points with A low and
                     A high, by 7 bisection steps from 0.05 V to the corner's supply
well_low_v           lowest well voltage after the stage input falls from a long high
diode_current_a      current of the kit's ps2nw diode, added with zero capacitance between VGND and the well with the
                     island's area and perimeter, at the well's lowest voltage
junction_current_a   every junction current into the well at that moment (the PMOS source and drain to its n-well, the
                     n+ diffusions of the switch and the capacitor to the substrate, and the ps2nw diode)
switch_peak_a        with ``--switch``: peak current through each switch while it resets its well
===================  =================================================================================================

The margin mode names no device, so it still runs when a switch is missing. A well that never resets, or a cell that fails at its own supply, prints ``failed`` for that figure and the bench exits 0, so signoff fails the row on its value. The ``--switch`` mode finds each switch in the netlist by its terminals (an nfet with its gate on the stage input and its drain and source on the well and VGND, in either order), because signoff renumbers extracted devices, and puts a 0 V source in series with it. It exits non-zero with a message that names the cell, the stage and the terminals when it finds no such switch or two of them. Both modes exit non-zero on a missing or garbled netlist, an unknown stage net, a missing island report or an ngspice failure.

At SS -40 C the floating wells of the four loads stop ngspice's DC operating point even with gmin and source stepping. The bench then lets ngspice fall back to its transient operating point (10 s of settling, with steps of at most 10 ms) and notes it in the run's log. The figures move by about 0.1% with that step.

Device currents such as ``@m.xdut.x0.msky130_fd_pr__pfet_01v8[ibs]`` are kept over a transient only when they are saved by name before ``tran``. The first version of the bench read them with ``wrdata`` alone and got their value at the end of the run, 15 times too low. The hand check below found it.

Results
-------

From ``signoff sim signoff/zuni.toml margin_buf_scdtp_2 switch_buf_scdtp_2 margin_inv_scdtp_1 switch_inv_scdtp_1``. The first three rows are the specification's, the rest the project's own, with the limits that ``doc/sizing.rst`` gives.

====================  ===============  ===============  ==============  ==============  ================
figure                inv_scdtp_1 TT   inv_scdtp_1 SS   buf_scdtp_2 TT  buf_scdtp_2 SS  limit
====================  ===============  ===============  ==============  ==============  ================
well high             0.208 mV         0.021 mV         0.416 mV (W1)   0.042 mV (W1)   at most 10 mV
reset ratio           1.15             1.18             1.37 (W1)       1.47 (W1)       at most 2
lowest supply         96.5 mV          69.1 mV          126.6 mV        60.9 mV         at most 0.2 V
well low              -42.8 mV         -43.2 mV         -47.7 mV (W2)   -48.0 mV (W2)   -0.2 to -0.02 V
ps2nw current         62.5 aA          43.3 zA          101 aA          48.2 zA         at most 1 fA
junction current      155 pA           137 fA           113 pA          104 fA          at most 1 nA
switch peak           9.65 nA          51.5 pA          8.04 nA (W2)    48.9 pA (W2)    at most 20 nA
====================  ===============  ===============  ==============  ==============  ================

In buf_scdtp_2 the well that sets each row is named. Stage 2's well W2 resets in 1.00 (TT) and 1.09 (SS) of the buffer's delay on A's falling edge with its two switch fingers, and stage 1's single finger sets the buffer's reset ratio. Stage 1's well W1 falls only to -31.7 mV (TT), against -42.8 mV in inv_scdtp_1, which has the same stage; we have not looked into the difference.

The junction current is almost all the PMOS source junction, which the kick forward-biases by 0.44 V. The n+ diffusions on the well carry about 1e-5 of it and the ps2nw diode less.

Hand checks
-----------

``tests/test_sc_margin.py`` and ``tests/test_sc_junction.py`` hold each figure kind once against a hand calculation or a second simulation at TT, on the committed case netlist ``tests/cases/sc_margin/inv_scdtp_1.spice``.

=================  ==================================================================================  ==========
figure             second figure                                                                        agreement
=================  ==================================================================================  ==========
ps2nw current      (js A + jsw P)(exp(V / n Vt) - 1) with the model's parameters                        1e-3
junction current   sum of the BSIM4 diode equation over every junction on the well, with each           0.08%
                   device's parameters (read through showmod) and its AS, AD, PS and PD
switch peak        well capacitance from a 1 GHz AC run times the well's slope just after the ramp     0.95
well low           small-signal charge sharing between the coupling and the well's capacitance         0.67
reset time         a subthreshold-switch hand calculation                                               1.03
lowest supply      a DC sweep of the supply                                                             95 against 96.5 mV
delay              the TT Liberty's cell_fall                                                           within 10%
=================  ==================================================================================  ==========

The charge-sharing estimate overstates the kick, because the capacitor's gate charge falls off as A leaves the top of its swing, so that check allows 0.5 to 1.0. The tests also hold the bench's failures on no switch, two switches and a garbled netlist, the pick of the worst stage with unequal values in both orders, and a well-high value inside signoff's missing-prefix band printed in mV. ``tests/test_sc_well_dc.py`` holds inv_scdtp_1's well at its SS -40 C DC point with A high under 1 mV (21 uV), against the 0.2 V that a finding of the design review had claimed (C1).

History study
-------------

``benches/sc_history.py`` (``zuni/history.py``) runs on the extracted inv_scdtp_1 at both corners. Each run starts from the DC point with A low, where W sits at its leakage balance (187 mV at TT, 174 mV at SS -40 C), holds A high for a pulse, and measures the rise delay that follows at the middle slew and load of the Liberty's cell_rise table. The pulse is swept from one to fifty of the Liberty's fall delays at the same point. ``make characterise`` runs it and writes ``build/cells/inv_scdtp_1/inv_scdtp_1.history``, which the datasheet quotes and which is committed beside the cell.

Every pulse from one fall delay up holds the rise arc within 5% at both corners, so the datasheet states one fall delay (268 ns at TT, 43.0 us at SS -40 C) as the shortest pulse. By the end of a one-fall-delay pulse W is within 0.4 mV of ground. Below one fall delay the arc leaves 5% on the fast side (at about 0.8 of a fall delay at TT and 0.9 at SS), because Y has not finished falling when A falls again. That is a pulse-width limit of any inverter rather than the well's history. ``tests/test_history.py`` holds the 50-fall-delay point within 1% of the characteriser's own edge and of the Liberty.

Faults
------

====================  ===========================================================  ======================================
fault                 patch                                                        caught by
====================  ===========================================================  ======================================
sc_link_cut           ``tests/faults/sc_link_cut.patch``: the li1 from the island    lvs
                      tap up to the capacitor is left out of inv_scdtp_1.stick
sc_switch_deleted     ``tests/faults/sc_switch_deleted.patch``: the switch leaves    spec row inv_scdtp_1_well_high
                      the stick file and the source together
====================  ===========================================================  ======================================

The link cut does not move the delays enough to be caught by them. ``benches/sc_link_cut.py`` puts the capacitor's source and drain on a net of their own in the extracted netlist and measures both arcs at the Liberty's middle point. The rise arc moves +1.34% at TT and +0.41% at SS -40 C, and the fall arc -0.10% and -0.12%, all inside the 5% that arcs allows. signoff's arcs could not run on the fault anyway, because ``signoff extract`` writes no netlist for a layout that fails its match. The well's kick hardly shows it either. The margin bench, run outside signoff on that cut netlist at TT (``benches/sc_margin.py inv_scdtp_1 --output Y --stage A:W`` with the SIGNOFF_* variables set to the cut netlist and signoff's TT header) gives a lowest well voltage of -38.8 mV against -42.8 mV, because most of the kick comes through the PMOS's own gate-to-well capacitance, and every locked row still passes. The delay half is a listed miss in ``signoff/pending`` (release:fault:sc_link_cut_delay), and the capacitor stays at the size that the sizing study chose.
