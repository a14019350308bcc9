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

How a study runs
----------------

Every study runs through one module, ``zuni/sizing.py``, with the stick edits
of the SC cells in ``zuni/sizing_layout.py``. Each cell has a short study in
``benches/sizing/`` (``inv_dtp_1.py``, ``inv_scdtp_1.py``, ``buf_scdtp_2.py``
and ``nor2_ncbdtp_1.py``) that names the cell's inputs, its output and its SC wells,
the parameters to vary and the sweeps and picks of each step. A parameter sets
fields of one device in the stick file (``w``, ``l`` or ``nf``) and the
constants of the Hdl21 source that give them, for example the NMOS finger
count ``mn nf`` and ``NMOS_FINGERS``. A device whose call has no constant of
its own, such as each capacitor of the buffer, has its ``w`` and ``l`` edited
in the call. Before a variant is drawn, the module checks that its stick file
and its source agree on every device, and after extraction it checks that
every extracted transistor sits on the nets of a source device, in that
device's finger count and size.

A variant is built as ``make extract`` builds the cell: ``zuni.generate``
draws the .mag and Magic's GDS, the plain writer ``zuni.cdl`` gives the CDL,
``signoff extract`` extracts it against a small configuration of the
variant's own, and ``zuni.extracted`` adds the island capacitors. Each variant
and each of its runs gets a folder under
``build/sizing/<cell>/<layout>/<variant>/``. At most three ngspice processes
run at a time, each with one thread.

The benches are the same for every cell. In the FO4 bench a copy of the cell
drives the cell under test on one input, and the output drives that input of
four copies. Each edge starts from the DC operating point, as the
characteriser's arcs do, and the delay is taken at 50% of VDD. A cell with
more than one input is run once per input, with every other input of the
driver, the cell under test and the loads held at its non-controlling level
(low for a NOR), and each input's rise and fall are reported. A study then
picks by the worst input (the default) or by the mean over the inputs. A
study may also name more than one layout of the same cell, such as the two
stack orders of a NOR, and every step then runs on each layout and picks on
each. The DT-load bench holds the output low through each input in turn and
reads its level at a DC operating point with four copies loading it. A
schematic netlist can stand in for a drawn layout, which is how the
schematic-level inv_dtp_1 study runs.

A study of a two-input cell in both stack orders starts like this. The second
order can be a stick file and source of its own, or, for a symmetric function,
the drawn pair with the inputs exchanged:

.. code-block:: python

   CELL = sizing.Cell("nor2_ncbdtp_1", ("A", "B"), "Y", side_level=0.0)
   drawn = sizing.Layout.drawn(ROOT / "cells" / CELL.name, name="a_top", arrange=ncb_switch)
   layouts = [drawn, drawn.exchanged("b_top", {"A": "B", "B": "A", "WB": "WA"})]
   run = sizing.Study(CELL, layouts, PARAMETERS, TIMING, ROOT / "build" / "sizing" / CELL.name, over="mean")

A source constant that sizes two devices (one finger width for both NMOS, say)
needs a parameter for each device, set together by the sweep, because the
stick file and the source must agree on every device. A parameter that only
changes a width or a length is drawn in place
(``zuni.sizing_layout.in_place``). A finger count moves the devices to its
right, so a cell whose finger counts are swept needs a stick editor of its
own, as the two SC cells and nor2_ncbdtp_1 have.
``tests/test_sizing_two_inputs.py`` runs a hand-written schematic NOR
(``tests/cases/sizing/``) in both stack orders through the FO4 and DT-load
benches. The input next to the output rises it
sooner, so the faster input swaps with the order.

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

The same benches serve the schematic and the extracted sizing. The cell under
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
corner's ``ajunction_mult`` or ``pjunction_mult``. The study reads all of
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
output. Each edge is a run of its own from the DC point, with the ramp 1 us in,
a 10 us window and a 2 ns maximum time step. A run fails unless the output
starts within 10% of its rail and ends within 5% of the other one. The
low-level runs are DC operating points with A held at VDD and the
four loads' inputs on Y. Every run uses the project's ``.option gmin=1e-18``
(``zuni/spice.py``), ngspice 45 in batch mode and one thread.

Extracted sizing
~~~~~~~~~~~~~~~~

Each candidate is a layout variant of the drawn cell, with the NMOS finger
width changed in the stick file and the Hdl21 source (parameter
``finger_width``, ``NMOS_FINGER_W``). The benches instantiate the extracted
subcircuit, ``Cisland_A`` included, for the driver, the cell under test and
all four loads. The PMOS stays at 0.42 um and the cell keeps its four fingers
in the lower NMOS strip at the kit's gate pitch, so only w_f moves, from
0.42 um up to the strip's 0.65 um.

The drawn layout, not the schematic estimate, now sets every diffusion. At the
kit's pitch an outer NMOS diffusion has 0.28 w_f um2 and a shared one
0.155 w_f um2, against 0.29 w_f um2 in the schematic bench, and the PMOS has
AD = AS = 0.118 um2 against 0.122 um2. ``Cisland_A`` is 2.57 fF at every
corner, because ``zuni.extracted`` applies no corner multipliers. At TT, where
the only delay runs are, the multipliers would lower it by about 1%.

All figures in this section come from
``.venv/bin/python benches/sizing/inv_dtp_1.py``, which builds the nine
variants and makes 45 ngspice runs, three at a time, in 155 s of wall time on
8 cores shared with other work. The last two columns are the wiring
capacitance that Magic extracts from A and from Y to every other net. The
earlier script ran both edges in one deck, the fall 10 us after the rise, and
gave the same figures to the last digit shown.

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
(``.venv/bin/python benches/sizing/inv_dtp_1.py``). The schematic column
comes from ``.venv/bin/python benches/sizing/inv_dtp_1.py --schematic``.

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
come from ``.venv/bin/python benches/sizing/inv_dtp_1.py --schematic``, which
writes its decks and logs to ``build/sizing/inv_dtp_1/schematic/``. It makes
75 ngspice runs, three at a time, in 196 s of wall time on 8 cores shared with
other work, and prints the island table above as well. The earlier script
that first made this table gave the same figures. W_n is the NMOS total width
nf w_f, and the SS column is the low level with four DT loads.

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

inv_scdtp_1
-----------

The cell is a switched-capacitor DTPMOS (SC-DTPMOS) inverter. Its PMOS
(``pfet_01v8``, 0.42/0.15 um) has its body on W, an n-well island of its own.
The capacitor mc is an ``nfet_01v8`` with its gate on A and its source and
drain both on W, so when A falls it pulls W below ground and strengthens the
PMOS for the rising edge. The switch ms (``nfet_01v8_lvt``, gate A) holds W at
ground while A is high. While A is low, W drifts up to the balance of its
junction leakages (about 0.19 V at TT). The PMOS is then weaker by the time A
rises again, which helps the NMOS pull Y down. The NMOS mn
(``nfet_01v8_lvt``) has its body on VGND.

As drawn for this study, the cell is 14 sites wide. Every lvt NMOS sits in the
lower strip: mn in eight 0.58 um fingers, then ms in two 0.58 um fingers that
share mn's last VGND contact. mc sits in the upper strip right above the
switch drain, so one li1 wire joins the switch drain, the capacitor and the
island tap.

The SC cell follows the architecture's own five sizing steps rather than the
DT procedure above. Like the architecture, we start from the 180 nm sizes of
the SC-DTPMOS paper (Mn 1 um, Mp 2 um, Ms 1 um and C 1.5 fF), and we run every
step on extracted layout variants.

Bench
~~~~~

The delay bench is a FO4 stage. The cell under test is driven by a copy of
itself and drives four copies, and every copy is the extracted netlist with
its ``Cisland_W``. Each edge starts from the DC operating point, as the
characteriser's arcs do, so a falling output begins with W at its leakage
balance and a rising output with W at ground. Delays are taken at 50% of VDD
from the cell's input to its output. The time scale comes from the expected
fall delay of each corner (0.25 us at TT 27 C and 35 us at SS -40 C). The
driver's input ramp is 0.2 of it, the window is 20 of it, and the time step is
held to 1/200 of it. A run fails unless Y starts within 10% of its rail and
ends within 5% of the other one. A 0 V source is placed in series with the
switch on its VGND side, so its current is the switch current. In a one-off
check at a quarter of that time step, the delays and the well's reset time of
the drawn cell moved by under 0.05% and the switch's peak current by 0.4%.

The capacitor's effective capacitance is its charge over swing. We take its
extracted fingers alone, with the gate on a source and the source, drain and
body at ground, and run the characteriser's pin-capacitance routine over a
10 us ramp from 0 to 0.4 V and back at TT 27 C. The figure is the mean of the
two ramps. Over this swing the channel of the ``nfet_01v8`` stays in
depletion or weak inversion, so the figure is well below the oxide
capacitance of the gate.

Every run uses the kit's combined models at 0.4 V, the project's
``.option gmin=1e-18``, ngspice 45 in batch mode and one thread.

Layout variants
~~~~~~~~~~~~~~~

Every candidate is a layout variant of the drawn cell. The study copies the
stick file and the Hdl21 source into
``build/sizing/inv_scdtp_1/inv_scdtp_1/<variant>/``, edits the copies, and
builds the variant as described under How a study runs. The cell's own files
are never edited. Its parameters are ``nmos`` (``mn nf``), ``cap`` (``mc w l
nf``) and ``switch`` (``ms nf w``), and ``zuni.sizing_layout.sc_inverter``
moves the columns that follow them.

The edits keep the drawn arrangement and move everything to the right of the
part that changed:

* More NMOS fingers move the switch, the capacitor and A's poly contact
  column to the right. With an odd count the last NMOS contact is a drain, so
  the switch cannot share it and starts its own diffusion 1.5 columns further
  on (difftap.3). The same happens when the switch is narrower than the NMOS,
  because a shared contact needs equal widths.
* A third switch finger puts a second W contact in the lower strip, which is
  joined to the first along track 3, and A's contact column moves two columns
  right to keep li.3.
* A capacitor longer than 0.18 um has its contacts further from its gate, as
  the stick format's contact rule sets, so the cell grows to the right.

The site count follows the rightmost column. The generator drew every variant
of this study, so none had to be replaced by another.

All figures in this section come from
``.venv/bin/python benches/sizing/inv_scdtp_1.py``. It built 18 variants and
made 56 ngspice runs, three at a time, in 229 s of wall time on 8 cores shared
with other work. It prints every table below and leaves its decks, logs and
waveforms in ``build/sizing/inv_scdtp_1/``. The earlier script gave the same
figures in every table. The five extra runs are step 4's falling edges of A
at SS -40 C, which the level rule below needs.

Step 1, NMOS fingers
~~~~~~~~~~~~~~~~~~~~

The PMOS is capped at the 0.42 um minimum by its island, so the NMOS alone sets
the balance. We sweep the number of 0.58 um fingers with the drawn capacitor
and switch.

==  =========  =====  ===========  ===========  =========
nf  W_n (um)   sites  t_rise (ns)  t_fall (ns)  fall/rise
==  =========  =====  ===========  ===========  =========
6   3.48       12     207.7        246.1        1.185
7   4.06       15     231.5        251.2        1.085
8   4.64       14     236.9        243.0        1.026
9   5.22       17     261.9        251.6        0.961
10  5.80       16     268.2        247.3        0.922
==  =========  =====  ===========  ===========  =========

The fall delay hardly moves, because every extra finger adds as much gate load
to the four loads as it adds current. The rise slows as the loads grow. Seven
fingers balance within 10% as well, but with an odd count the switch needs its
own diffusion and the cell grows to 15 sites. The study takes the narrowest
balanced cell and then the fewest fingers, which gives eight fingers, the
drawn size, with the fall 2.6% slower than the rise.

Step 2, island
~~~~~~~~~~~~~~

The island W holds the one PMOS and its tap. The generator reports an area of
1.305 um2 and a perimeter of 4.58 um, and ``zuni.extracted`` adds
``Cisland_W`` = 2.57 fF to VGND, taken at 0.2 V reverse bias. In operation W
moves between about -0.06 and +0.23 V, so this is a mid-range figure. The
island is the same in every variant of this study.

Step 3, capacitor
~~~~~~~~~~~~~~~~~

With eight NMOS fingers and the drawn switch, we sweep the gate of mc from the
kit's minimum to 1.3 um2. C_eff is the capacitor's charge over swing from 0 to
0.4 V, the mean delay is the mean of t_rise and t_fall, and W min is the
well's lowest voltage after A falls.

=====  =====  ==  =========  =====  =========  ===========  ===========  =========  ==========
w      l      nf  area       sites  C_eff      t_rise (ns)  t_fall (ns)  mean (ns)  W min (mV)
(um)   (um)       (um2)             (fF)
=====  =====  ==  =========  =====  =========  ===========  ===========  =========  ==========
0.42   0.15   1   0.063      14     0.364      236.9        243.0        239.9      -55.1
0.65   0.15   1   0.098      14     0.565      237.1        245.4        241.3      -57.8
0.42   0.15   2   0.126      15     0.727      238.6        249.5        244.1      -61.2
0.42   0.50   1   0.210      15     0.736      235.0        249.8        242.4      -64.0
0.65   0.50   1   0.325      15     1.059      237.0        254.7        245.8      -67.2
0.42   1.00   1   0.420      16     1.355      232.9        262.0        247.5      -78.2
0.65   1.00   1   0.650      16     1.902      238.7        271.7        255.2      -82.0
0.42   2.00   1   0.840      18     2.679      231.0        288.6        259.8      -104.6
0.65   2.00   1   1.300      18     3.911      236.1        309.7        272.9      -116.5
0.65   1.00   2   1.300      19     3.804      255.7        313.8        284.7      -101.9
=====  =====  ==  =========  =====  =========  ===========  ===========  =========  ==========

The layout runs confirm that the smallest capacitor gives the least mean
delay. A larger capacitor does kick W deeper, but the rise is never more than
2.5% faster for it. Every input carries its own capacitor, so the output also has to
charge and discharge the capacitors of its four loads, and the fall slows by
up to 29%. We keep the drawn 0.42/0.15 um capacitor. At this size W falls to
-55.1 mV after A falls at TT, and the capacitor's effective capacitance from 0
to 0.4 V is 0.364 fF.

Step 4, switch
~~~~~~~~~~~~~~

The switch must bring W back to ground after A rises. Each run starts from
the DC point with A low, where W sits at its leakage balance, and then raises
A through the driver. The rule is that W is within 10 mV of ground within two
of the cell's fall delays and stays there while A is high. We apply it at both
corners, each against its own fall delay from the same run. At SS -40 C this
is the rule as stated, and at TT it is the stricter reading (two TT fall
delays rather than two SS ones). The reset time is taken from A's 50% crossing
to the moment from which W stays within 10 mV until the end of the window.
W before is the well at the DC point with A low, and W after is the well at
the end of the window (5.1 us at TT, 714 us at SS), with A still high. The
ratio is the reset time over two fall delays, so it must not exceed 1. As for
the buffer below, a switch must also hold W within 10 mV while A is high (the
higher of the second half of the window and the DC point with A high, from a
run of A falling at the same corner) and keep its peak current under 20 nA.
Those two rules were added when the studies were joined, and no switch here
comes near them. The highest level is 0.088 mV (1 x 0.42 um at SS -40 C) and
the highest peak 11.5 nA. The DC points with A high at SS -40 C come from
ngspice's transient op, as in the buffer's runs, because Newton finds no DC
point with the loads' wells floating.

==========  =====  ========  ========  ==========  ==========  =====  ========  ========
switch      sites  corner    W before  t_fall      reset       ratio  peak      W after
(nf x w)                     (mV)                                     (nA)      (mV)
==========  =====  ========  ========  ==========  ==========  =====  ========  ========
1 x 0.58    14     TT 27 C   209.7     231.5 ns    499.1 ns    1.08   4.472     0.416
1 x 0.58    14     SS -40 C  189.9     31.98 us    79.16 us    1.24   0.026     0.042
2 x 0.58    14     TT 27 C   187.0     243.0 ns    294.8 ns    0.61   8.212     0.209
2 x 0.58    14     SS -40 C  175.8     33.46 us    44.66 us    0.67   0.049     0.021
3 x 0.58    16     TT 27 C   173.6     262.8 ns    241.0 ns    0.46   11.517    0.139
3 x 0.58    16     SS -40 C  163.5     36.27 us    35.06 us    0.48   0.070     0.014
1 x 0.42    16     TT 27 C   218.6     233.7 ns    686.9 ns    1.47   3.172     0.586
1 x 0.42    16     SS -40 C  209.4     32.35 us    162.92 us   2.52   0.013     0.087
2 x 0.42    16     TT 27 C   195.9     242.0 ns    380.5 ns    0.79   5.897     0.295
2 x 0.42    16     SS -40 C  191.5     33.42 us    83.33 us    1.25   0.025     0.043
==========  =====  ========  ========  ==========  ==========  =====  ========  ========

W starts near 0.2 V at both corners, and a stronger switch lowers that start
as well, because its own leakage pulls W down. In this run SS -40 C is the
harder corner for every switch. One 0.58 um finger misses at both corners, and
two 0.42 um fingers pass at TT but miss at SS. The 0.42 um switches also need
their own diffusion, so they cost two sites. The study takes the narrowest
cell that passes and then the least switch width, which gives the drawn two
fingers of 0.58 um. They reset W in 0.61 (TT) and 0.67 (SS) of the allowed
time and leave it within 0.21 mV of ground while A is high.

At this size the switch's peak current is 8.2 nA at TT and 0.049 nA at
SS -40 C, as it empties the well after A rises. When A falls at TT, the
switch conducts the other way while W is below ground, with a peak of 3.3 nA.

Step 5, fan-out
~~~~~~~~~~~~~~~

The SC inputs are gates only. A drives the gates of mp, mn, ms and mc and no
well, so unlike a DT input it draws no junction current from its driver. The
output's max_fanout of DT loads comes from the DT load bench (``doc/fanout.rst``)
with inv_dtp_1's input A as the load, ``python -m zuni.fanout inv_scdtp_1 A Y
--load inv_dtp_1:A`` in ``make characterise``. Y holds its low level within 10%
of VDD at 85 C with 40 such loads with the TT process and 9 with the SS
process, about twice what inv_dtp_1 holds, because eight NMOS fingers sink the
loads' junction current. The spec row inv_scdtp_1_dt_fanout_low holds that
figure in signoff.

Result
~~~~~~

The drawn cell holds at every step, so it is not redrawn. The sizes compare
with the paper's as follows:

======  ==============  =====================================================
device  paper (180 nm)  SKY130
======  ==============  =====================================================
Mn      1 um            8 x 0.58 um ``nfet_01v8_lvt`` (4.64 um)
Mp      2 um            0.42 um ``pfet_01v8``, one finger
Ms      1 um            2 x 0.58 um ``nfet_01v8_lvt`` (1.16 um)
C       1.5 fF          0.42/0.15 um ``nfet_01v8``, 0.364 fF from 0 to 0.4 V
======  ==============  =====================================================

The PMOS is held at its island's minimum. At 0.4 V the body-biased PMOS is far
stronger per um than the LVT NMOS, as in inv_dtp_1, so the NMOS grows to
4.64 um to balance it. The NMOS is 11 times as wide as the PMOS here, where
the paper has it at half the PMOS width. The switch lands close to the
paper's, because the well reset at SS -40 C needs about 1.2 um of LVT width.
The capacitor lands at the kit's smallest device, about a quarter of the
paper's 1.5 fF. A capacitor near 1.5 fF (0.42/1.0 um, 1.36 fF) would slow the
FO4 mean delay by 3% for a 23 mV deeper kick.

Margin limits
~~~~~~~~~~~~~

The locked rows hold every SC well within 10 mV of ground while its input is
high, its reset within two of the cell's delays on that edge, and the output's
swing down to a 0.2 V supply. The margin bench (``benches/sc_margin.py``) also
reports four figures that get rows of the project's own in
``signoff/zuni.toml``. Their limits come from what each figure protects, not
from the value it happens to take.

=====================  ===================  =================================================================
figure                 limit                reason
=====================  ===================  =================================================================
well_low_v             -0.2 to -0.02 V      The falling input must still kick the well below ground, and the
                                            kick must stay well short of forward conduction of the n+
                                            diffusions on the well. Most of the kick comes through the PMOS's
                                            own gate-to-well capacitance, so this row does not catch a cut
                                            capacitor link (see ``doc/sc_margins.rst``).
diode_current_a        at most 1 fA         The ps2nw junction carries well under a femtoamp at the kick, far
                                            under any current in the cell, so the capacitor-only island model
                                            holds.
junction_current_a     at most 1 nA         The junctions that the kick forward-biases (mostly the PMOS source,
                                            0.44 V forward at the lowest point) carry current from VPWR into
                                            the well while Y rises. At 1 nA that is under 3% of the
                                            pull-up's own current (about 41 nA for 0.42 um of PMOS with its
                                            body at ground, from the architecture's 98 nA per um in its
                                            device figures), so it takes no noticeable share of the edge.
switch_peak_a          at most 20 nA        The switch resets the well without drawing more than half the
                                            pull-down's own current (about 47 nA for 4.64 um of LVT NMOS
                                            at 0.4 V, from the architecture's 4.3 nA per 0.42 um), so it adds
                                            little to the cell's switching current.
=====================  ===================  =================================================================

buf_scdtp_2
-----------

The buffer is two SC-DTPMOS stages. Stage 1 (A to the inner node mid, well
W1) has a 0.42 um PMOS, four 0.58 um NMOS fingers, one switch finger and the
0.42/0.15 um capacitor. Stage 2 (mid to X, well W2) is at drive 2, with two
0.42 um PMOS fingers, eight NMOS fingers, two switch fingers and the same
capacitor. Every lvt device sits along the lower rail and both capacitors in
the upper strip, so the cell is 20 sites wide. The two islands are 1.69 um
apart, past nwell.2a.

A buffer's rising output follows a falling mid, and its falling output a
rising mid, so each edge of X uses one pull-up and one pull-down. The stages
therefore need not be balanced on their own, and each keeps a ratio of one
PMOS finger to four NMOS fingers, half of inv_scdtp_1's. At the datasheet's TT
point (136 ns input slew, 21.5 fF, from ``make characterise``) X rises in
369 ns and falls in 352 ns, within 5% of each other. The sizes have since
been swept on layout variants as inv_scdtp_1's were, as described below.

Stage 2's switch is gated by mid, so its well floats while A is high and is
reset when A falls. With one finger the margin bench found the reset at SS
-40 C took 2.05 of the buffer's delays on A's falling edge, past the locked 2,
so stage 2 got a second finger. The capacitors stay at the smallest size for
the same reason as in inv_scdtp_1. The figures of both stages are in the
margin bench's output, which signoff prints per well.

Layout variants
~~~~~~~~~~~~~~~

The buffer is swept on extracted layout variants in the same way as
inv_scdtp_1, in ``build/sizing/buf_scdtp_2/buf_scdtp_2/<variant>/``. Its
parameters are the finger counts of mn1, mn2, ms1 and ms2 and the ``w`` and
``l`` of mc1 and mc2, and ``zuni.sizing_layout.sc_buffer`` moves the columns
that follow them. Stage 1 stays where it is drawn. Stage 2 keeps its
distance from the last contact of stage 1 and moves right by whole columns,
so the X pin stays on a track. Each switch shares the last NMOS contact of
its stage, as drawn, except after an odd finger count, where it starts its
own diffusion 1.5 columns on, as in inv_scdtp_1. A switch takes at most two
fingers here, because a third would put a second well contact in the strip
and the buffer has no free track to join the two.

Where the generator refuses a variant as drawn, the study tries the nearest
legal arrangement, and it moves a capacitor before it widens the cell. Two
refusals came up in this study:

* With 3 + 6 NMOS fingers the cell would shrink to 19 sites, which leaves
  island W2 1.450 um from the right edge, under the 1.46 um the generator
  keeps. These variants get one more site, so they are 20 sites wide like
  the drawn cell.
* An mc1 longer than 0.15 um comes too close to the p-tap at column 4 of the
  upper strip. It then sits above the ms1 drain, as mc does in inv_scdtp_1,
  and A's upper poly runs out to its gate.

A longer mc2 grows to the right from the ms2 drain, and at 1.0 um it widens
the cell to 21 sites. The generator accepts it as it is.

All figures in the subsections below come from
``.venv/bin/python benches/sizing/buf_scdtp_2.py``. It built 18 variants and
made 46 ngspice runs, three at a time, in 218 s of wall time on 8 cores shared
with other work. It prints every table below and leaves its decks, logs and
waveforms in ``build/sizing/buf_scdtp_2/``. The earlier script gave the same
figures in every table.

Bench
~~~~~

The bench is the inv_scdtp_1 FO4 stage with the buffer in place of the
inverter. A copy of the buffer drives the buffer under test, which drives
four copies, and every copy is the variant's extracted netlist with
``Cisland_W1`` and ``Cisland_W2``. Delays run from A to X at 50% of VDD.
The time scale is the drawn buffer's FO4 delay, 0.32 us at TT 27 C and
45 us at SS -40 C, and the ramp, window and time step are the same
fractions of it as for inv_scdtp_1. A 0 V source is placed on the ground
side of each switch, so its current is the switch current.

At SS -40 C Newton's method finds no DC point, because W1 (A low) or W2
(A high) floats in every copy. Those runs start from ngspice's transient op
over 10 s, in steps of at most 10 ms, as the margin bench's runs do. In
one-off checks on the drawn cell, a 100 s transient op moved the wells'
starting points by under 1 uV, and a quarter of the time step moved the
delays, reset times and switch peaks by under 0.1%.

Step 1, NMOS fingers
~~~~~~~~~~~~~~~~~~~~

Stage 2 keeps twice the NMOS fingers of stage 1, and the PMOS, switches and
capacitors stay as drawn.

===  ===  =====  ===========  ===========  =========  ========
nf1  nf2  sites  t_rise (ns)  t_fall (ns)  fall/rise  balanced
===  ===  =====  ===========  ===========  =========  ========
3    6    20     333.5        308.6        0.925      yes
4    8    20     318.8        310.8        0.975      yes
5    10   25     327.2        335.6        1.026      yes
===  ===  =====  ===========  ===========  =========  ========

All three balance within 10%. With fewer stage 1 fingers mid falls more
slowly, so X rises later. With more fingers every input is larger, which
loads X, and stage 2 is larger, which loads mid, so both edges slow down at
5 + 10.

The study keeps the rule of inv_scdtp_1, the narrowest balanced cell and
then the fewest fingers, and so it picks 3 + 6 at the drawn 20 sites. That
saves a quarter of the NMOS width in each stage and of the NMOS gate on A.
On the other hand X rises 4.6% later, the mean delay is 2.0% longer, and
the rise is 8.1% slower than the fall, against 2.6% in the drawn 4 + 8. The
cell has not been redrawn. Steps 3 and 4 run on 3 + 6, and step 4 also
shows the drawn cell for reference.

Step 3, capacitors
~~~~~~~~~~~~~~~~~~

With 3 + 6 fingers and the drawn switches, each capacitor is swept on its
own from the kit's minimum to 0.65 um2, and both are swept together. The
area is the sum of both gates. W1 min is the lowest W1 after A falls, and W2
min the lowest W2 after A rises (and mid falls).

=========  =========  =====  =====  ===========  ===========  =========  ==========  ==========
mc1        mc2        area   sites  t_rise (ns)  t_fall (ns)  mean (ns)  W1 min      W2 min
(um)       (um)       (um2)                                              (mV)        (mV)
=========  =========  =====  =====  ===========  ===========  =========  ==========  ==========
0.42/0.15  0.42/0.15  0.126  20     333.5        308.6        321.0      -38.2       -45.4
0.65/0.15  0.42/0.15  0.161  20     336.1        309.6        322.9      -42.1       -45.6
0.42/0.15  0.65/0.15  0.161  20     335.7        310.9        323.3      -38.3       -47.3
0.65/0.15  0.65/0.15  0.195  20     338.4        311.9        325.1      -42.1       -47.5
0.42/0.5   0.42/0.15  0.273  20     344.6        325.5        335.0      -48.8       -46.5
0.42/0.15  0.42/0.5   0.273  20     340.0        313.1        326.5      -38.3       -50.9
0.42/0.5   0.42/0.5   0.420  20     351.0        329.9        340.5      -48.9       -52.0
0.42/1.0   0.42/0.15  0.483  20     353.5        336.9        345.2      -65.2       -47.1
0.42/0.15  0.42/1.0   0.483  21     351.6        321.2        336.4      -38.3       -60.2
0.42/1.0   0.42/1.0   0.840  21     371.3        348.3        359.8      -65.3       -62.3
0.65/1.0   0.42/0.15  0.713  20     359.8        347.8        353.8      -69.8       -47.6
0.42/0.15  0.65/1.0   0.713  21     360.8        326.8        343.8      -38.4       -62.7
0.65/1.0   0.65/1.0   1.300  21     387.0        363.7        375.3      -70.2       -65.3
=========  =========  =====  =====  ===========  ===========  =========  ==========  ==========

Every larger capacitor slows both edges of X, so the smallest pair gives the
least mean delay and is kept. A larger mc1 adds to every input, which loads
X through the four loads as well as the driver. A larger mc2 kicks W2
deeper, down to -62.7 mV at 0.65/1.0 um against -45.4 mV, but it loads mid,
and X still rises 8% later. Each capacitor is the same device as mc in
inv_scdtp_1, so its effective capacitance is in that study's step 3 table.

Step 4, switches
~~~~~~~~~~~~~~~~

Each switch is held to the locked reset rule. W1 is reset when A rises, and
W2 when A falls, because mid then rises. Each run starts from the DC point
before its edge, where the stage's input is low and its well sits at its
leakage balance (W before). The reset time runs from the 50% crossing of
the stage's own input (A or mid), as in the margin bench, to the moment from
which the well stays within 10 mV of ground. It must not exceed two of the
buffer's delays from A to X on that edge at the same corner, so the ratio
(reset over two delays) must not exceed 1. The level is the highest well
voltage while the input is high, taken over the second half of the window
and at the DC point of the other edge, and it must stay under 10 mV. The
peak is the switch current as it empties its well, which the project's own
row holds to 20 nA. The last four rows are the drawn cell, which is not a
candidate.

=====  ========  =====  ====  ========  ========  ==========  ==========  =====  =====  ======  ====
NMOS   switches  sites  well  corner    W before  delay       reset       ratio  level  peak    pass
       (ms1 +                           (mV)                                     (mV)   (nA)
       ms2)
=====  ========  =====  ====  ========  ========  ==========  ==========  =====  =====  ======  ====
3 + 6  1 + 1     20     W1    TT 27 C   209.5     323.12 ns   457.99 ns   0.71   0.417  4.684   yes
3 + 6  1 + 1     20     W2    TT 27 C   218.7     300.36 ns   585.10 ns   0.97   0.265  4.605   yes
3 + 6  1 + 1     20     W1    SS -40 C  192.8     51.26 us    78.49 us    0.77   0.042  0.025   yes
3 + 6  1 + 1     20     W2    SS -40 C  198.9     42.27 us    95.69 us    1.13   0.027  0.026   no
3 + 6  1 + 2     20     W1    TT 27 C   209.5     333.45 ns   458.51 ns   0.69   0.417  4.690   yes
3 + 6  1 + 2     20     W2    TT 27 C   196.0     308.57 ns   329.74 ns   0.53   0.133  8.404   yes
3 + 6  1 + 2     20     W1    SS -40 C  192.8     52.97 us    78.48 us    0.74   0.042  0.025   yes
3 + 6  1 + 2     20     W2    SS -40 C  180.6     42.78 us    51.33 us    0.60   0.013  0.050   yes
3 + 6  2 + 1     21     W1    TT 27 C   186.9     334.02 ns   257.36 ns   0.39   0.209  8.750   yes
3 + 6  2 + 1     21     W2    TT 27 C   218.7     313.78 ns   580.33 ns   0.92   0.265  4.661   yes
3 + 6  2 + 1     21     W1    SS -40 C  174.6     52.37 us    43.54 us    0.42   0.021  0.048   yes
3 + 6  2 + 1     21     W2    SS -40 C  194.5     44.73 us    93.72 us    1.05   0.027  0.026   no
3 + 6  2 + 2     21     W1    TT 27 C   186.9     344.50 ns   258.76 ns   0.38   0.209  8.738   yes
3 + 6  2 + 2     21     W2    TT 27 C   196.0     321.85 ns   327.43 ns   0.51   0.133  8.527   yes
3 + 6  2 + 2     21     W1    SS -40 C  174.6     54.12 us    43.74 us    0.40   0.021  0.048   yes
3 + 6  2 + 2     21     W2    SS -40 C  182.5     45.21 us    51.47 us    0.57   0.013  0.051   yes
4 + 8  1 + 2     20     W1    TT 27 C   209.6     318.80 ns   456.85 ns   0.72   0.417  4.667   yes
4 + 8  1 + 2     20     W2    TT 27 C   196.1     310.84 ns   346.02 ns   0.56   0.133  8.070   yes
4 + 8  1 + 2     20     W1    SS -40 C  193.6     49.46 us    78.29 us    0.79   0.042  0.025   yes
4 + 8  1 + 2     20     W2    SS -40 C  180.6     40.97 us    52.61 us    0.64   0.013  0.049   yes
=====  ========  =====  ====  ========  ========  ==========  ==========  =====  =====  ======  ====

One ms2 finger misses at SS -40 C, where W2 takes 95.7 us against the 84.5 us
allowed, which agrees with the margin bench's finding above, so stage 2
keeps two fingers. One ms1 finger resets W1 in 0.74 of the allowed time at
SS -40 C. A second finger nearly halves that, but it costs a site. The study
takes the narrowest cell that passes and then the fewest switch fingers,
which gives the drawn 1 + 2. Every level stays under 0.5 mV and every peak
under 9 nA. The drawn 4 + 8 cell passes as well, with its worst reset at
0.79 of the allowed time (W1 at SS -40 C).

Result
~~~~~~

========  =============================  =============================
device    drawn                          sweep
========  =============================  =============================
mn1, mn2  4 and 8 x 0.58 um              3 and 6 x 0.58 um
ms1, ms2  1 and 2 x 0.58 um              1 and 2 x 0.58 um
mc1, mc2  0.42/0.15 um each              0.42/0.15 um each
========  =============================  =============================

The capacitors and the switches hold as drawn. The one change the sweep
suggests is 3 + 6 NMOS fingers, which wins only on the tie-break of the step
1 rule at the same 20 sites. It draws less switching charge at its input,
while the drawn 4 + 8 is 2.0% faster on the mean and better balanced (fall
2.6% faster than rise, against 8.1%). Both meet step 1. We keep the drawn
4 + 8, because the buffer exists to drive loads and its own edges count for
more than its input's charge, and a redraw would buy no area. The run leaves
the other variant, with its own stick file, source and extracted netlist, in
``build/sizing/buf_scdtp_2/buf_scdtp_2/nmos1-3_nmos2-6_cap1-042x015_cap2-042x015_switch1-1_switch2-2/``.

NCB-DTPMOS well recovery
------------------------

nor2_ncbdtp_1 has two PMOS in series. The upper one (mpa, gate A) has its
source on VPWR and its n-well island on A, as in every DTPMOS cell. The lower
one (mpb, gate B) sits between the middle node mid and Y, and its island WB is
tied to B through an ``nfet_01v8_lvt`` switch (mk) whose gate is mid. While
mid is high the stack can conduct and WB follows B, so mpb gets the DTPMOS
body bias. While mid is low the switch is open and B does not have to drive
WB.

The switch has a race to win. A long hold with A low and B high charges WB up
to about VDD (397 mV at TT in the schematic run below), because mid is high
and the switch is on. When A rises, mid is left floating high. When B then
falls, mpb turns on and mid falls towards Y, which is held low by A. If mid
falls faster than WB, the switch turns off with WB still high. When A finally
falls, mpb starts its pull-up with its well near VDD instead of near ground,
so the rise is slower than the Liberty, which is characterised from the DC
point (A high and B low, where WB sits within a millivolt of ground).

Bench
~~~~~

``benches/ncb_history.py`` runs this sequence on the project's netlist at both
Liberty corners. Each run starts from the DC point with the top input (the one
at VPWR) low and the bottom input high, which stands for the long hold. The
top input rises, the bottom input falls one delay later, and after a gap the
top input falls. The gap runs from the end of the bottom input's ramp to the
start of the top input's, and takes the values 1, 1.5, 2, 3, 4, 5, 7, 10, 15,
20, 30 and 50 delays. Every ramp has the slew of the Liberty's middle grid
point, and the output carries its middle load. The delay used as the unit is
the Liberty's cell_fall of the top input (top input rising, Y falling) at that
same point. It comes from the same timing group as the cell_rise it is
compared with, so no table is interpolated.

Each rise delay of Y after the top input's fall is compared with the
Liberty's cell_rise of the top input at that point. The result is the
shortest gap from which this delay, and the delay after every longer gap, is
within 5% of the Liberty. A delay that is more than 5% short fails as well.
If even the 50-delay gap misses, the history file says ``none``. Each corner
also has a control run, which starts from the DC point of the arc's own start
state as the characteriser does. It must give the Liberty's cell_rise within
1%, otherwise the Liberty is not of this netlist and the bench stops.

The bench finds the stack by the terminals of its devices, so it does not
depend on names or on which input is at VPWR. The switch is an NMOS on ground
whose gate is the drain of a DTPMOS on VPWR, with one diffusion on an input
and the other on the well of a PMOS gated by that input and placed between the
middle node and the output. ``benches/ncb_margin.py`` is the same sweep as a
signoff command bench, which reads the cell from $SIGNOFF_NETLIST and the
corner's Liberty from ``build/lib``.

Limit
~~~~~

The shortest holding gap must be at most 2 of the top input's fall delays at
both Liberty corners (figure ``shortest_fall_delays``). This is the allowance
that the SC switches get for their reset (step 4 of the architecture's sizing
method), so the library has one rule for every well that an input event
disturbs: two of the cell's own delays after the event, the next arc holds its
Liberty within 5%. Static timing cannot see in which order B and A arrived,
so the gap is stated in the datasheet, and holding it to the same two delays
keeps the check a designer makes the same for every cell.

Schematic figures
~~~~~~~~~~~~~~~~~

Before nor2_ncbdtp_1 was drawn, the bench ran on a schematic stand-in written
by ``zuni.standin``. The stand-in takes the cell's CDL one finger to an
instance, gives every diffusion the schematic estimate above, and adds each
island's capacitor as ``zuni.extracted`` does. Both islands are taken as the
drawn island of buf_scdtp_2's W2, which holds the same two 0.42 um PMOS
fingers (1.9703 um2, 5.67 um, 3.21 fF). Its Liberty holds only the middle
point of A's tables, found by the characteriser's own FO1 and FO8 runs with B
low. The sizes are those of the cell source at the time of the run (mpa and mpb
2 x 0.42 um, mk 0.42 um, mna and mnb 2 x 0.58 um).

==================  ==============  ==============
figure              TT 27 C         SS -40 C
==================  ==============  ==============
slew, load          526 ns, 16 fF   92.1 us, 15 fF
cell_rise of A      447 ns          74.0 us
cell_fall of A      726 ns          131 us
WB at the hold      397 mV          347 mV
WB at the DC point  0.16 mV         0.06 mV
WB when A falls     330 to 306 mV   289 to 267 mV
rise, 1 delay gap   +25.9%          +30.1%
rise, worst gap     +26.5% (10)     +30.2% (4)
rise, 50 delay gap  +25.8%          +29.9%
control             +0.001%         +0.001%
==================  ==============  ==============

No gap up to 50 delays holds at either corner, so a minimum switch misses the
limit.
The well never recovers while A is high, because mid sits between 73 and
158 mV at TT and holds the switch nearly off. What recovery there is happens
during A's own fall, when mid rises and closes the switch again.

A wider switch wins that second race. We repeated the study with mk in 4, 8,
12 and 16 parallel 0.42 um fingers, each variant against a stand-in Liberty
of its own, because the switch's gate loads mid and slows the arc from the DC
point as well.

======  ==============  ==============  ==============  ==============
mk      cell_rise, TT   worst, TT       cell_rise, SS   worst, SS
======  ==============  ==============  ==============  ==============
1x      447 ns          +26.5%          74.0 us         +30.2%
4x      462 ns          +10.5%          75.8 us         +13.3%
8x      484 ns          +5.4%           78.4 us         +7.1%
12x     506 ns          +3.7%           80.9 us         +3.8%
16x     528 ns          +2.6%           83.3 us         +2.7%
======  ==============  ==============  ==============  ==============

The 4x, 8x and 16x runs swept gaps of 1, 2, 10 and 50 delays and the 12x run
the full list. With 12 fingers (5.04 um) every gap holds from one delay at both
corners, and the slowest rise after the hold is 525 ns at TT and 84.0 us at
SS -40 C, against 566 ns and 96.4 us with one finger. The switch is therefore
to be sized for recovery, as the SC switches are sized for reset, by the
least width that holds 5% at both corners on the extracted cell.

Hand check
~~~~~~~~~~

``tests/test_ncb_history.py`` checks the well's discharge on the stand-in at
TT against C dV / I. B falls with A low, so mid stays near VPWR and the
switch is fully on, and the time for WB to fall from 0.30 to 0.15 V is taken
from the run. The well's capacitance (4.89 fF, 1.5 times the island
capacitor) and its coupling from Y (0.58 fF) come from an AC run at 1 GHz with
WB held at 0.225 V, and the switch's current (2.62 nA) from a bare copy of mk
at that drain voltage and at mid's mean level over the discharge (0.389 V).
The run takes 352 ns and the hand calculation gives 335 ns, including the
charge that the rising Y pushes in through mpb. The test holds the ratio
between 0.8 and 1.25, which an island capacitor left out or counted twice
falls outside.

Runs
~~~~

The figures above come from these commands, run on 2 cores::

   .venv-hdl21/bin/python -m zuni.netlist build/ncb/nor2_ncbdtp_1.py -o build/ncb/nor2_ncbdtp_1.cdl
   .venv/bin/python -m zuni.standin build/ncb/nor2_ncbdtp_1.cdl --source build/ncb/nor2_ncbdtp_1.py \
       --island A:1.9703:5.67 --island WB:1.9703:5.67 --pin A --build build/ncb
   .venv/bin/python benches/ncb_history.py nor2_ncbdtp_1 Y --build build/ncb \
       --source build/ncb/nor2_ncbdtp_1.py --out build/ncb/cells/nor2_ncbdtp_1/nor2_ncbdtp_1.history

On the drawn cell, with the switch of the next section, ``make`` runs
``.venv/bin/python benches/ncb_history.py nor2_ncbdtp_1 Y --out
build/cells/nor2_ncbdtp_1/nor2_ncbdtp_1.history``, and the committed copy in
``cells/nor2_ncbdtp_1/`` is compared with it. At the Liberty's middle slew and
load the worst excess over cell_rise is +1.76% at TT and +0.54% at SS -40 C,
and every gap holds from the first, one fall delay, at both corners. Each
corner takes about 10 s.

nor2_ncbdtp_1
-------------

The cell is the NCB-DTPMOS NOR2 of the section above, drawn at 21 sites. The
upper PMOS mpa (``pfet_01v8``, 0.55 um, gate A) has its source on VPWR and its
island on A. The lower PMOS mpb (0.55 um, gate B) sits between mid and Y in
the island WB. The switch mk (``nfet_01v8_lvt``, eight 0.65 um fingers, gate
mid) joins B to WB, and each input has two 0.58 um lvt NMOS fingers to VGND.
The first drawing, at 19 sites with six 0.58 um switch fingers, took its sizes
from scratch runs. The study below made the picks again through the sizing
module, on extracted layout variants, and the cell was redrawn with its
switch.

Method
~~~~~~

We follow the sizing method of the architecture, adapted to a cell with two
inputs and an NCB well, in this order:

1. Stack order. Every step runs on both orders of the stack: the drawn one (A
   at VPWR, B at Y with the NCB well) and the other (B at VPWR, A at Y).
2. NCB switch. With the drawn PMOS, the switch gets the least width whose well
   recovers at both Liberty corners (below).
3. Logic transistors. With that switch, both PMOS are swept together at one
   width. The figure is the mean of the FO4 rise delays through A and B
   against the mean of the fall delays, which must agree within 10%. Rise and
   fall cannot balance through each input on its own, because A carries the
   island and falls slowly while B's rise goes through the whole stack. The
   pick is the least PMOS width that balances. The NMOS keep their two 0.58 um
   fingers.
4. Low level. At the pick, the output must hold its low level within 10% of
   VDD at SS -40 C with the cell's maximum fan-out of DT loads on it. The NMOS
   would be widened only if it did not.

The switch comes first because its gate loads mid and its diffusions load B
and WB, so it changes the rise through B and the load on B. The PMOS is then
balanced with the switch that it will be drawn with.

Both orders are the same circuit with the inputs renamed. The other order is
made from the drawn stick file and source by exchanging A and B and renaming
WB to WA (``sizing.Layout.exchanged``). Both files of the pair begin with a
line that names their generator, and the study builds and extracts them like
any other variant.

Switch variants
~~~~~~~~~~~~~~~

The switch's finger width is drawn in place. A finger count moves the cell's
right edge, so ``zuni.sizing_layout.ncb_switch`` redraws the switch and its
wiring from the drawn pattern. mk's first gate stays at column 12 and its
contacts sit at 11.5 + k for k = 0 to nf. B takes the even contacts and WB
the odd ones. Each B contact climbs on li1 to npc_low, and met1 segments along
npc_low join them, starting from B's poly contact at 7.5. Each WB contact
climbs on li1 to the itap track and is joined along it back to the island tap
at 10. The poly of mid runs from its poly contact at 10.5 to the last gate.
The cell is the fewest sites that keep the last contact's diffusion 0.135 um
from the side edge, so each finger adds one site (four fingers give 17 sites,
ten give 23). At six fingers the editor gives back the 19-site stick file of
the first drawing exactly (``tests/cases/nor2_sizing``), and at four the
17-site file that came before it.

Recovery figure
~~~~~~~~~~~~~~~

The history sequence of the section above runs on each variant at TT 27 C
and SS -40 C, with ``zuni.ncb_history``'s ``find_stack`` and ``sweep`` and
gaps of 1, 2, 10 and 50 delays. The variant has no Liberty of its own, so the
point is taken from its own FO4 runs through the top input at that corner.

* The slew is the top input's 20% to 80% time as it falls in the FO4 stage.
* The load is four times the top input's pin capacitance at TT 27 C, with
  the other input low, as the datasheet takes its point. It serves both
  corners.
* The unit of the gaps is the FO4 delay of Y falling through the top input.
* The run's window follows the FO4 delay and transition of Y rising through
  the top input.

The figure is the largest excess of the rise delay after any gap over the
control run, which starts from the DC point with the top input high. The
history row allows 5% against the Liberty and the control run may itself
stray 1% from the Liberty, so a switch passes when its worst excess is at
most 4% at both corners. The pick is the least total switch width that
passes, then the fewer fingers. If no switch of the sweep (4 to 7 fingers of
0.58 and 0.65 um) passes, the study goes on to 8, 9 and 10 fingers.

Stack order
~~~~~~~~~~~

The two orders gave the same figures in every table to the last digit shown,
with the inputs' columns exchanged, so the tables below are of the drawn
order. The study run prints both. At the picks the two orders compare as
follows. Delays are in ns, and V_low is the higher low level of the two
inputs at SS -40 C.

=====  ========  ====  =====  ======  ======  ======  ======  ======  ======  ==========
order  mk        W_p   sites  rise A  fall A  rise B  fall B  t_rise  t_fall  V_low (mV)
=====  ========  ====  =====  ======  ======  ======  ======  ======  ======  ==========
A top  8 x 0.65  0.55  21     528.4   674.6   927.7   678.6   728.1   676.6   0.472
B top  8 x 0.65  0.55  21     927.7   678.6   528.4   674.6   728.1   676.6   0.472
=====  ========  ====  =====  ======  ======  ======  ======  ======  ======  ==========

This is what renaming the inputs must give, and it also shows that the
exchanged pair is built, extracted and matched to its source like the drawn
cell. Neither order is faster, smaller or more robust, so we keep the drawn
order, with A at VPWR and B at Y. It is the order of the kit's
``sky130_fd_sc_hd__nor2_1``, so a design that swaps the kit cell for this one
finds each input in the same place in the stack. It is also the order in
which the design review writes the NCB history case, with B at the bottom of
the stack.

Step 2, switch
~~~~~~~~~~~~~~

The point moves little across the variants. At TT the slew runs from 280 to
317 ns, the load from 25.6 to 25.4 fF and the unit from 635 to 692 ns, and at
SS -40 C from 49.5 to 54.4 us, the same load and 100 to 109 us. The last two
columns give the worst excess of the rise after a gap over the control run.

=========  ==========  =====  ===============  ===============  ====
mk         width (um)  sites  TT 27 C (%)      SS -40 C (%)     pass
=========  ==========  =====  ===============  ===============  ====
4 x 0.58   2.32        17     +8.61            +14.37           no
4 x 0.65   2.60        17     +7.40            +10.11           no
5 x 0.58   2.90        18     +6.88            +11.44           no
5 x 0.65   3.25        18     +5.86            +7.72            no
6 x 0.58   3.48        19     +5.03            +8.34            no
6 x 0.65   3.90        19     +4.21            +5.42            no
7 x 0.58   4.06        20     +4.19            +7.15            no
7 x 0.65   4.55        20     +3.44            +4.37            no
8 x 0.58   4.64        21     +3.12            +6.05            no
8 x 0.65   5.20        21     +2.58            +3.32            yes
9 x 0.58   5.22        22     +2.68            +4.52            no
9 x 0.65   5.85        22     +2.19            +2.76            yes
10 x 0.58  5.80        23     +2.05            +3.23            yes
10 x 0.65  6.50        23     +1.61            +1.64            yes
=========  ==========  =====  ===============  ===============  ====

No switch of the stated sweep passes, and SS -40 C is the harder corner for
every one of them. The first drawing's six 0.58 um fingers miss at both corners, by
+5.03% at TT and +8.34% at SS. The least width that passes is eight fingers of
0.65 um (5.20 um), which gives +2.58% and +3.32% and widens the cell to 21
sites. At SS -40 C the 0.65 um fingers do much more than their 12% of extra
width, so six of them beat seven 0.58 um fingers, and eight beat nine. At TT
the worst gap is 10 or 50 delays, and at SS -40 C it is always the first. The
well at the DC point of the arc's start state is within 0.02 mV of ground in
every variant.

These figures are higher than those of the scratch runs that set the first
drawing's size. Those ran at the point of the stand-in Liberty (526 ns and 16 fF at TT,
92 us and 15 fF at SS -40 C) and gave +3.6% and +3.1% for six 0.58 um
fingers. At the FO4 point the top input falls in about half that time and Y
carries about 60% more load. No run has separated the two, but the well
drains while A falls and mid rises, so we expect the faster fall to be the
larger part. The library's history bench runs at the middle point of the
cell's own Liberty once it is characterised, so its figures will differ from
these again. On the redrawn cell it holds from the first gap at both corners
(``cells/nor2_ncbdtp_1/nor2_ncbdtp_1.history``).

Step 3, PMOS
~~~~~~~~~~~~

With eight 0.65 um switch fingers, both PMOS are swept together. Delays are in
ns.

========  ======  ======  ======  ======  ======  ======  =========  ========
W_p (um)  rise A  fall A  rise B  fall B  t_rise  t_fall  rise/fall  balanced
========  ======  ======  ======  ======  ======  ======  =========  ========
0.42      634.2   667.8   1128.4  717.2   881.3   692.5   1.273      no
0.50      553.3   668.0   975.9   687.2   764.6   677.6   1.128      no
0.55      528.4   674.6   927.7   678.6   728.1   676.6   1.076      yes
0.65      502.9   696.0   869.9   671.6   686.4   683.8   1.004      yes
0.80      490.9   729.8   835.8   670.9   663.4   700.4   0.947      yes
========  ======  ======  ======  ======  ======  ======  =========  ========

t_rise and t_fall are the means over both inputs. The least width that
balances is 0.55 um, as drawn, with the mean rise 7.6% slower than the mean
fall. Through B alone the rise is 37% slower than the fall, because B's rise
goes through both PMOS in series, while through A the fall is 28% slower than
the rise, because A carries its island. A wider PMOS speeds up both rises
but loads A with a larger island (``Cisland_A`` is 2.67 fF at 0.42 um and
3.12 fF at 0.8 um), so the fall through A slows from 668 ns to 730 ns.

Step 4, low level
~~~~~~~~~~~~~~~~~

The fan-out search (``python -m zuni.fanout nor2_ncbdtp_1 A Y --load
inv_dtp_1:A`` on the 19-site cell) gives a max_fanout of 10 at the TT process
and 2 at the SS process, both at 85 C. The study reads the larger of the two
from ``build/fanout/nor2_ncbdtp_1.json`` and loads the output with that many
copies of the cell on the input under test, the other input low, at SS
-40 C. One copy draws more than one inv_dtp_1 A (A draws 1.14 of it), so this
is the stricter reading of the rule.

=====  ============  ========  ====
input  V_low (mV)    % of VDD  pass
=====  ============  ========  ====
A      0.4724        0.118     yes
B      0.4723        0.118     yes
=====  ============  ========  ====

Both levels are far inside the 40 mV limit, so the NMOS keep their two
0.58 um fingers. With B holding the output, ngspice's default 100 Newton
iterations fell short and its dynamic gmin stepping failed, which the run
takes as an error. The low-level deck therefore allows 1000 iterations, as the
edge deck and the NCB history bench do, and with them the same deck converges
to the level that gmin stepping had reached (0.4723 mV).

Result
~~~~~~

======  ============================  ============================
device  first drawing                 study, drawn now
======  ============================  ============================
mpa     0.55 um                       0.55 um
mpb     0.55 um                       0.55 um
mk      6 x 0.58 um (3.48 um)         8 x 0.65 um (5.20 um)
mna     2 x 0.58 um                   2 x 0.58 um
mnb     2 x 0.58 um                   2 x 0.58 um
sites   19                            21
======  ============================  ============================

The PMOS, the NMOS and the stack order held. The switch did not: at the FO4
point the first drawing's six 0.58 um fingers left the rise after a long hold
5.0% (TT) and 8.3% (SS -40 C) over the control run. The cell is redrawn with
the study's variant (its stick file and source are the variant's, which the
run leaves in ``build/sizing/nor2_ncbdtp_1/a_top/``), at two more sites.

Runs
~~~~

Every table in this section comes from one run::

   .venv/bin/python benches/sizing/nor2_ncbdtp_1.py --figures tests/cases/sizing/nor2_ncbdtp_1.figures

It built 36 variants (14 switches and 4 more PMOS widths in each order) and
made 236 ngspice runs, three at a time, in 855 s of wall time on 8 cores
shared with other work. It leaves its decks, logs and waveforms in
``build/sizing/nor2_ncbdtp_1/``. The figures file holds
each variant's worst recovery excess and each PMOS variant's four delays, and
``tests/test_sizing_ncb.py`` checks that the picks above follow from it. The
fan-out result must exist first, from the command in step 4.
