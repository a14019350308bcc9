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

The figures below are schematic-level results. The sizing will be repeated on
the extracted netlists once layout exists, and the numbers will move.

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

The cell under test is driven by another inv_dtp_1, which is driven by a
100 ns ramp, so its input sees the slope and the junction current of a real DT
driver. Its output drives four inv_dtp_1 loads of the same size, with their
outputs open. The NMOS fingers are separate parallel instances. Each device
gets the usual sky130 schematic estimate of unshared contacted diffusion
(AD = AS = 0.29 W, PD = PS = 2 (W + 0.29) um). Without it the kit's BSIM4
junction currents are not physical. In a one-off check, a 1 um PMOS with its
well 0.4 V below its source and drain drew 44 nA at SS -40 C with no diffusion
geometry, and with it the model gives the 0.15 nA (TT 27 C) and 11.5 nA
(FF 85 C) of the device runs in the architecture (What the devices allow).

Every copy of the cell, including the driver and the loads, carries its
island's junction to the substrate as a capacitor from A to VGND. The value
comes from the kit's ps2nw diode, evaluated at 0.2 V reverse bias (the middle
of the island's 0 to 0.4 V swing):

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

The delay runs use ``sky130.lib.spice tt`` at 27 C and 0.4 V. Delays are taken
from 50% of VDD on the cell's input to 50% on its output, with a 10 us window
per edge and a 2 ns maximum time step. A run fails if the output has not
reached 95% (rise) or 5% (fall) of VDD by the end of its window. The low-level
runs are DC operating points with A held at VDD and the four loads' inputs on
Y. Every run uses ``.option gmin=1e-15``, ngspice 45 in batch mode and one
thread.

Candidates
~~~~~~~~~~

All figures in this section come from
``python3 benches/sizing/inv_dtp_1_sizing.py``, which writes its decks and
logs to ``build/sizing/inv_dtp_1/``. It ran 60 ngspice jobs, 8 at a time, in
72 s of wall time on 8 cores. W_n is the NMOS total width nf w_f.

=====  ==  =====  =====  ===========  ===========  =========  ===============
W_p    nf  w_f    W_n    t_rise (ns)  t_fall (ns)  rise/fall  SS V_low (mV)
=====  ==  =====  =====  ===========  ===========  =========  ===============
0.42   1   0.65   0.65   350.3        699.3        0.501      0.277
0.42   2   0.65   1.30   292.7        419.3        0.698      0.139
0.42   3   0.65   1.95   286.5        335.9        0.853      0.093
0.42   4   0.42   1.68   289.5        384.5        0.753      0.179
0.42   4   0.50   2.00   287.6        341.9        0.841      0.120
0.42   4   0.55   2.20   288.6        323.8        0.891      0.097
0.42   4   0.58   2.32   289.8        315.1        0.920      0.087
0.42   4   0.65   2.60   293.6        299.0        0.982      0.070
0.42   5   0.50   2.50   292.5        311.4        0.939      0.096
0.42   6   0.42   2.52   293.5        318.9        0.920      0.120
0.42   6   0.65   3.90   321.3        271.1        1.185      0.046
0.60   6   0.65   3.90   225.7        251.2        0.898      0.055
0.80   6   0.65   3.90   198.3        253.9        0.781      0.064
1.00   4   0.65   2.60   195.7        319.8        0.612      0.110
1.00   6   0.65   3.90   189.1        261.6        0.723      0.073
=====  ==  =====  =====  ===========  ===========  =========  ===============

All widths are in um. The forward-biased DTPMOS is far stronger than the LVT
NMOS, so the PMOS stays at its minimum. A wider PMOS speeds up the rise, but
its island loads every input, and even with six 0.65 um NMOS fingers no PMOS
wider than about 0.6 um balances. At W_p = 0.42 um the balance needs about
2.3 um of NMOS. The rise delay hardly depends on the NMOS, because a wider NMOS
pulls the input down faster but also adds gate load.

Chosen size
~~~~~~~~~~~

The smallest total width that balances within 10% is:

* W_p = 0.42 um, one finger
* NMOS nf = 4, w_f = 0.58 um (W_n = 2.32 um, two strips of two fingers)
* t_rise = 289.8 ns, t_fall = 315.1 ns, rise/fall = 0.920 (the fall is 8.7%
  slower)
* island capacitance 3.363 fF at TT (A = 2.234 um2, P = 5.98 um)

The drawn island came out smaller than the bench assumed, because the tap sits
0.27 um past the PMOS diffusion and is only one contact tall. It is 1.53 by
1.22 um (A = 1.867 um2, P = 5.50 um, 3.11 fF at zero-bias multipliers), so the
extracted cell will see somewhat less input load than the bench.

The margin to the 10% limit is small, and the extracted netlist will move it.
With the same four fingers at 0.65 um the delays agree within 2%
(293.6 ns and 299.0 ns) for 0.28 um more NMOS width. The strip height is set
by the template, so both sizes take the same cell footprint, and the taller
fingers are the fallback if the extracted run misses the balance.

Low level with DT loads
~~~~~~~~~~~~~~~~~~~~~~~

We take the maximum fan-out of DT inputs as 4 for now. It will be set from the
85 C load bench later. With its input high and four DT inputs on its output,
the chosen size holds these low levels
(``python3 benches/sizing/inv_dtp_1_sizing.py``):

==========  ===============  ==========
corner      V_low (mV)       % of VDD
==========  ===============  ==========
SS -40 C    0.087            0.022
FF 85 C     3.57             0.89
TT 85 C     11.9             2.97
==========  ===============  ==========

The SS -40 C level is far inside the 10% limit (40 mV), so the NMOS is not
widened. The 85 C rows are for information. The junction current is highest
hot, and TT is worse than FF there because its NMOS is weaker against a
similar junction current.
