Sizing
======

Every cell is sized in the same way. First we size the logic transistors so
that the cell's rising and falling delays, driving four copies of itself at
0.4 V, TT and 27 C, are equal within 10%. The PMOS width is capped by what fits
in its island. This balances the subthreshold currents of the pull-up and the
pull-down. Then we check that the cell holds its output low within 10% of VDD
at SS and -40 C while it drives its maximum fan-out of DT inputs, because every
DT input that is low draws forward junction current from its PMOS source into
the driving output. If the low level is too high, the NMOS is widened.

Once a cell is drawn, the sizing is repeated on its extracted netlist, with
every candidate drawn and extracted as a layout variant of the cell. inv_dtp_1
has been sized in this way, and its schematic-level sizing is kept below for
comparison.

inv_dtp_1
---------

The cell is a DTPMOS inverter. The PMOS (``pfet_01v8``) has its gate and its
n-well island both on A, and the NMOS (``nfet_01v8_lvt``) has its body on
VGND. Both are 0.15 um long. The layout limits give the search space:

* PMOS width W_p from 0.42 to 1.0 um, in one finger.
* NMOS in nf fingers of equal width w_f, with 1 <= nf <= 6 (two strips of up
  to three fingers) and 0.42 <= w_f <= 0.65 um.

Bench
~~~~~

The same two decks serve the schematic and the extracted sizing. The cell under
test is driven by another inv_dtp_1, which is driven by a 100 ns ramp, so its
input sees the slope and the junction current of a real DT driver. Its output
drives four inv_dtp_1 loads of the same size, with their outputs open. At
schematic level the NMOS fingers are separate parallel instances, and each
device gets the usual sky130 schematic estimate of unshared contacted diffusion
(AD = AS = 0.29 W, PD = PS = 2 (W + 0.29) um). Without it the kit's BSIM4
junction currents are not physical. In a one-off check, a 1 um PMOS with its
well 0.4 V below its source and drain drew 44 nA at SS -40 C with no diffusion
geometry, and with it the model gives the 0.15 nA (TT 27 C) and 11.5 nA (FF
85 C) of the device runs in the architecture (What the devices allow).

Every copy of the cell, including the driver and the loads, carries its
island's junction to the substrate as a capacitor from A to VGND. At schematic
level the value comes from the kit's ps2nw diode, evaluated at 0.2 V reverse
bias (the middle of the island's 0 to 0.4 V swing):

.. math::

   C_{island} = \frac{c_j A}{(1 + 0.2/p_b)^{m_j}}
              + \frac{c_{jsw} P}{(1 + 0.2/p_{hp})^{m_{jsw}}}

with c_j = 9.155e-5 F/m2, m_j = 0.4509, p_b = 0.5348 V, c_jsw = 5.822e-10 F/m,
m_jsw = 0.2433 and p_hp = 0.5348 V, each junction term multiplied by the
corner's ``ajunction_mult`` or ``pjunction_mult``. The script reads all of
these from ``libs.tech/ngspice`` (the model file and
``corners/<corner>/nonfet.spice``), because the combined model set has no ps2nw
diode. The island is 1.53 um wide and W_p + 1.04 um tall, which holds the PMOS,
its tap and the n-well enclosures, so A = 1.53 (W_p + 1.04) um2 and
P = 2 (1.53 + W_p + 1.04) um. The temperature coefficient of c_j is left out
(it is -0.5% at 27 C).

=========  ========  ========  =============  =========  =========
W_p (um)   A (um2)   P (um)    TT (fF)        SS (fF)    FF (fF)
=========  ========  ========  =============  =========  =========
0.42       2.234     5.98      3.363          3.550      3.176
0.60       2.509     6.34      3.576          3.776      3.377
0.80       2.815     6.74      3.814          4.027      3.600
1.00       3.121     7.14      4.051          4.279      3.823
=========  ========  ========  =============  =========  =========

The multipliers are 0.983 and 0.990 at TT, 1.118 and 1.040 at SS and 0.848 and
0.939 at FF. Only the TT value enters a delay, since the SS and hot benches
are DC.

The delay runs use the kit's combined ``sky130.lib.spice tt`` at 27 C and
0.4 V. Delays are taken from 50% of VDD on the cell's input to 50% on its
output, with a 10 us window per edge and a 2 ns maximum time step. A run fails
if the output has not reached 95% (rise) or 5% (fall) of VDD by the end of its
window. The low-level runs are DC operating points with A held at VDD and the
four loads' inputs on Y. Every run uses the project's ``.option gmin=1e-18``
(``zuni/spice.py``), ngspice 45 in batch mode and one thread.

Extracted sizing
~~~~~~~~~~~~~~~~

Each candidate is a layout variant of the drawn cell. We copy the stick file
and the Hdl21 source into ``build/sizing_extracted/wfNNN/`` with the NMOS
finger width changed, and build the variant exactly as ``make extract`` builds
the cell: ``zuni.generate`` draws the .mag and Magic's GDS, the plain writer
``zuni.cdl`` gives the CDL, ``signoff extract`` extracts it against a small
configuration of the variant's own, and ``zuni.extracted`` adds ``Cisland_A``.
The benches then instantiate the extracted subcircuit for the driver, the cell
under test and all four loads, through a wrapper that maps Magic's port order
onto the decks'. The PMOS stays at 0.42 um and the cell keeps its four fingers
in the lower NMOS strip at the kit's gate pitch, so only w_f moves, from
0.42 um up to the strip's 0.65 um.

The drawn layout, not the schematic estimate, now sets every diffusion. At the
kit's pitch an outer NMOS diffusion has 0.28 w_f um2 and a shared one
0.155 w_f um2, against 0.29 w_f um2 in the schematic bench, and the PMOS has
AD = AS = 0.118 um2 against 0.122 um2. ``Cisland_A`` is 2.57 fF at every
corner, because ``zuni.extracted`` applies no corner multipliers. At TT, where
the only delay runs are, the multipliers would lower it by about 1%.

All figures in this section come from
``.venv/bin/python benches/sizing/inv_dtp_1_extracted_sizing.py``, which
extracts the nine variants in about 10 s and then runs 36 ngspice jobs, one
thread each and eight at a time, each worker in its own folder under
``build/sizing_extracted/runs/``. The whole run took 84 s for the figures
below, on 8 cores shared with a signoff run. The last two columns are the
wiring capacitance that Magic extracts from A and from Y to every other net.

=====  =====  ===========  ===========  =========  =============  =========  =========
w_f    W_n    t_rise (ns)  t_fall (ns)  rise/fall  SS V_low (mV)  Cw A (fF)  Cw Y (fF)
=====  =====  ===========  ===========  =========  =============  =========  =========
0.42   1.68   306.5        406.8        0.753      0.173          1.073      0.465
0.45   1.80   303.7        385.5        0.788      0.147          1.064      0.462
0.50   2.00   301.0        357.9        0.841      0.115          1.048      0.456
0.52   2.08   300.5        348.8        0.861      0.106          1.042      0.455
0.55   2.20   300.2        336.9        0.891      0.094          1.033      0.452
0.58   2.32   300.3        326.7        0.919      0.084          1.024      0.449
0.60   2.40   300.6        320.6        0.937      0.079          1.017      0.447
0.62   2.48   301.0        315.1        0.955      0.074          1.011      0.445
0.65   2.60   301.9        307.6        0.981      0.067          1.002      0.442
=====  =====  ===========  ===========  =========  =============  =========  =========

The smallest width that balances within 10% is again w_f = 0.58 um, so the
drawn size holds and the cell is not redrawn:

* W_p = 0.42 um, one finger
* NMOS nf = 4, w_f = 0.58 um (W_n = 2.32 um)
* t_rise = 300.3 ns, t_fall = 326.7 ns, rise/fall = 0.919 (the fall is 8.8%
  slower)
* SS -40 C low level with four DT loads 0.084 mV, 0.021% of VDD

The 0.58 um variant is the drawn cell. Its .mag, its CDL and its extracted
netlist differ from the committed views and from ``make extract``'s netlist
only in their header lines.

At the chosen size the extracted delays are 4% (rise) and 4% (fall) longer than
at schematic level, 300.3 against 289.8 ns and 326.7 against 315.1 ns. The
ratio is within 0.002 of the schematic run at every width that both runs
share, so the balance, and with it the choice, is the same. The extracted cell
carries 1.02 fF of wiring capacitance on A and 0.45 fF on Y, while its island
capacitor is 0.79 fF under the schematic bench's and its shared NMOS diffusions
are half the schematic estimate. The margin to the 10% limit stays small, and
the 0.65 um fingers (2% apart, at no cost in footprint) remain the fallback.

The 11-site layout that came before the half-column grid gave 364.1 and
395.5 ns at the same size (rise/fall 0.921) and 0.124 mV at SS -40 C. Its
larger island (3.11 fF) and its wider contact pitch account for the 17%.

Low level with DT loads
~~~~~~~~~~~~~~~~~~~~~~~

The sizing runs use four DT loads. The 85 C load bench (``doc/fanout.rst``)
has since set max_fanout to 20 in the TT Liberty and 4 in the SS Liberty. No
run at SS -40 C with 20 loads has been made. Scaling the four-load figure below
in proportion gives about 0.4 mV, a hundredth of the limit. With its input high and four DT inputs on
its output, the chosen size holds these low levels on the extracted netlist
(``.venv/bin/python benches/sizing/inv_dtp_1_extracted_sizing.py``). The
schematic column comes from ``python3 benches/sizing/inv_dtp_1_sizing.py``.

==========  ================  ==========  ===================
corner      V_low (mV)        % of VDD    schematic (mV)
==========  ================  ==========  ===================
SS -40 C    0.084             0.021       0.086
FF 85 C     3.51              0.88        3.57
TT 85 C     11.7              2.92        11.9
==========  ================  ==========  ===================

The SS -40 C level is far inside the 10% limit (40 mV), so the NMOS is not
widened. The 85 C rows are for information. The junction current is highest
hot, and TT is worse than FF there because its NMOS is weaker against a
similar junction current.

Hand check of the bench
~~~~~~~~~~~~~~~~~~~~~~~

The FO4 fall delay of the bench is held once against a hand figure, the charge
that the four loads take from VDD down to VDD/2 over the NMOS on-current. It
runs on the schematic cell with a single 0.65 um NMOS finger, whose fall is
about twice as slow as its rise, so a swapped edge fails the check as surely as
a factor of 2. The charge comes from a second run in which an ideal source
ramps Y over 400 ns, the same order as the real fall, and the current from a DC
run of the finger at VGS = 0.4 V and VDS = 0.3 V, the middle of the half swing.

=====================  ==========
figure                 value
=====================  ==========
load charge            3.67 fC
NMOS on-current        6.34 nA
hand figure            578 ns
bench t_fall           699.3 ns
bench t_rise           350.3 ns
=====================  ==========

The test (``tests/test_sizing_hand_check.py``) accepts a ratio of bench to hand
figure from 0.9 to 1.6. The hand figure leaves out the input slope, the cell's
own drain and Miller charge and the PMOS that is still turning off, each of
which lengthens the delay, so the ratio sits above 1 (1.21 here). A factor of
2 either way gives 2.4 or 0.6, and the rise taken for the fall gives 0.61.
The low levels have no such check yet.

Schematic sizing
~~~~~~~~~~~~~~~~

The first sizing ran on the schematic, before the cell was drawn. Its figures
come from ``python3 benches/sizing/inv_dtp_1_sizing.py``, which writes its
decks and logs to ``build/sizing/inv_dtp_1/``. It runs 60 ngspice jobs, 8 at a
time, in 72 s of wall time on 8 idle cores. The SS column was run again with
gmin at 1e-18 S, which moved it by at most 0.004 mV and left the delays as
they were. W_n is the NMOS total width nf w_f, and
the SS column is the low level with four DT loads.

=====  ==  =====  =====  ===========  ===========  =========  ===============
W_p    nf  w_f    W_n    t_rise (ns)  t_fall (ns)  rise/fall  SS V_low (mV)
=====  ==  =====  =====  ===========  ===========  =========  ===============
0.42   1   0.65   0.65   350.3        699.3        0.501      0.273
0.42   2   0.65   1.30   292.7        419.3        0.698      0.137
0.42   3   0.65   1.95   286.5        335.9        0.853      0.091
0.42   4   0.42   1.68   289.5        384.5        0.753      0.177
0.42   4   0.50   2.00   287.6        341.9        0.841      0.118
0.42   4   0.55   2.20   288.6        323.8        0.891      0.096
0.42   4   0.58   2.32   289.8        315.1        0.920      0.086
0.42   4   0.65   2.60   293.6        299.0        0.982      0.069
0.42   5   0.50   2.50   292.5        311.4        0.939      0.094
0.42   6   0.42   2.52   293.5        318.9        0.920      0.118
0.42   6   0.65   3.90   321.3        271.1        1.185      0.046
0.60   6   0.65   3.90   225.7        251.2        0.898      0.054
0.80   6   0.65   3.90   198.3        253.9        0.781      0.063
1.00   4   0.65   2.60   195.7        319.8        0.612      0.108
1.00   6   0.65   3.90   189.1        261.6        0.723      0.072
=====  ==  =====  =====  ===========  ===========  =========  ===============

All widths are in um. The forward-biased DTPMOS is far stronger than the LVT
NMOS, so the PMOS stays at its minimum. A wider PMOS speeds up the rise, but
its island loads every input, and even with six 0.65 um NMOS fingers no PMOS
wider than about 0.6 um balances. The rise delay hardly depends on the NMOS,
because a wider NMOS pulls the input down faster but also adds gate load. The
smallest total width that balanced was nf = 4 and w_f = 0.58 um, which is the
size that was drawn. The drawn island came out smaller than this bench assumed
(1.07 by 1.22 um, 2.57 fF), because the tap sits 0.27 um past the PMOS
diffusion and is only one contact tall, and the PMOS contacts sit at the kit's
pitch.
