Characterisation
================

The Liberty files are written from our own ngspice runs on the project's extracted netlist of each cell (``build/zuni_extracted/CELL.spice``, see ``doc/template.rst``), which is the netlist that signoff simulates again. ``make`` runs the characteriser (``zuni/characterise.py``), then the Liberty writer (``zuni/liberty.py``) and the Verilog writer (``zuni/verilog.py``), and signoff compares all three with fresh simulations in its logic, liberty and arcs checks.

Runs
----

One ngspice process runs for each cell, corner and input pin. It loads the kit's models (``libs.tech/combined/sky130.lib.spice``) once, in about 12 s, and is then driven one command at a time through a pipe (``zuni/spice.py``), so that each step can use what the one before it measured. Each process has one thread and its own folder, ``build/char/CORNER/CELL/PIN/``, where ``deck.sp`` and ``transcript.txt`` hold every command and its output. The processes run in a pool no larger than the core count.

============  ==============================================================
item          choice
============  ==============================================================
corners       every ``[[corner]]`` of the locked limits file: TT 27 C and SS -40 C, both at 0.4 V
gmin          1e-18 S, as in signoff's ``[spice]`` options (``zuni/spice.py``)
driver        a straight ramp, with an extra corner at its midpoint so that a time point falls on the 50% crossing
start         the DC operating point with the inputs at their start values, for every arc
delay         50% of the input to 50% of the output
slew          20% to 80% of the output; the slew index is the 20% to 80% time of the input ramp
side inputs   every state that lets the pin switch the output, the slowest kept at each grid point
============  ==============================================================

Every input other than the pin under test is held by a DC source of its own (``vside_NAME``). Its name is written in lower case, because ngspice stores device names that way, and an expression such as ``@vside_B[dc]`` in a ``let`` fails with "no such device or model name" although ``alter`` accepts it. For each pin the logic function gives the states of the other inputs in which the pin switches the output, grouped by timing sense. In a NOR2, A switches Y only with B low, so the arc from A is negative unate with the single side state ``!B`` and needs no ``when``. An input that switches the output with both senses (A in an XOR) gets one arc for each sense, and each arc's ``when`` lists its states. Where several states belong to one arc (A0 of a mux, with A1 high or low), every state is run and the slowest is kept at each grid point. The first run, the pin capacitance and the FO1 and FO8 runs are made in the first side state of the first arc.

Each pin goes through these steps in its process.

1. The first run finds the time scale. Both edges are run with a 5 fF load in windows of 100 ns, 800 ns and so on (eight times longer each try, eight tries at most) until the output settles within 2% of its rail.
2. The pin capacitance is measured as charge over swing on a ramp of at least 10 us and at least 50 times the first run's delay plus slew. The DC current that the pin draws over the same ramp, taken from a DC sweep, is subtracted first, because a DT input draws forward junction current while it is low. A kit cell's rising and falling ramps are taken together instead, which cancels that current without a DC sweep (its DC points at SS -40 C come from the transient op, below), so its two figures are equal.
3. A FO1 and a FO8 run drive one and eight times that capacitance from a ramp whose slew is set twice to the output's own slew, as in a chain of the same cell.
4. The slew index runs from half the FO1 output slew to 1.5 times the FO8 one, and the load index from half the FO1 load to 1.5 times the FO8 load, each in five geometric steps rounded to four digits.
5. Every grid point of every arc is run from its DC point. Its window is the input ramp plus 12 times the delay plus slew that a straight line through the FO1 and FO8 runs gives at that load. The window is doubled (at most twice) if the output has not settled within 2% of its rail by the end, or if the supply is still delivering energy there (see below). An edge whose delay plus slew comes out under half of the expected one is run once more with its own, because the expected span also sets the time step. No library cell's edge has needed that so far, but a kit cell on a library cell's grid does, because its FO1 and FO8 runs take one input slew for both edges. At SS -40 C inv_1 falls about 750 times faster than it rises. In runs of the characteriser's kit step on both inverters' grids without and with the second run, its falling slews came out up to 12% long from the rising edge's step, and the three library cells' tables did not change. The maximum time step is the smaller of 1/2000 of the window and 1/200 of that expected delay plus slew. The ramp needs no bound of its own, because its three corners are breakpoints.
6. A kit cell is then held in each input state for the longest window of its grid, so that its supply current in a transient can be compared with the one at the DC point (see Kit cells at SS -40 C).

A run fails, and nothing is written, when ngspice reports an error, a measurement is missing or not a number, the output does not start within 10% of its rail, or the output or the supply has not settled after the last try. A kit cell keeps doubling its window where a library cell's run would stop: six more times after the eighth window of the first run (up to 13.4 s) and six more times after the third try at a grid point. A kit cell that has still not finished is recorded with the last window, the load on its output and the level reached, and its datasheet says that it has not finished within that window at that load, never that it does not switch. Kit cells are run on the slew and load index of the library cell that their datasheet compares them with (``--kit-grid``), pin by pin, so that both are read inside their own tables. A kit pin takes the index of the library pin of the same name, and a kit cell with a pin that the library cell's results do not index fails. A kit cell run on a library cell's grid is written as ``KIT_on_CELL.json``. A kit cell whose run fails at one corner is recorded with the error for its datasheet, and the characteriser fails only when every corner fails.

Energy and leakage
------------------

The internal energy of an edge is the energy that the supply delivers in the whole window, less VDD times the supply's DC current of the start state up to the input's 50% crossing and that of the end state after it, less C\ :sub:`load` VDD times the swing that the output made where it rises. The start state's current is the first point of the transient, which starts from its DC point, and the end state's comes from an ``op`` with the input at its final level, run just before the transient. Taking the real swing matters because an output that has settled only to 2% of its rail would otherwise leave 2% of C\ :sub:`load` VDD\ :sup:`2` in the internal energy, which at the largest loads is more than the internal energy itself. It goes into the Liberty's ``rise_power`` or ``fall_power`` by the output's edge, in fJ (the library's voltage unit times its capacitance unit). In a DT cell the falling-output energy is often negative, because the rising well pushes charge through the PMOS junction capacitance back into VPWR, and the rising-output edge takes it back. Only their sum has a meaning of its own, and that is what signoff compares.

We don't read the end state's current off the last time point of the transient. Once a cell has settled, trapezoidal integration leaves i(vdd) ringing from one step to the next, and over the whole window a single sample of it is a poor measure of the leakage. For sky130_fd_sc_hd__inv_1 at TT it alternated between -39.8 fA and +35.6 fA around the -2.11 fA of its DC point. In runs of the edge step alone on inv_1 at inv_scdtp_1's grid point of slew 215 ns and load 48.9 fF, the falling-output energy taken with the last sample came out at 16.7, 10.3, 5.6, -1.9 and -9.5 aJ in windows of 6, 12, 24, 48 and 96 spans, and with the DC point it is 15.1 aJ at 6 spans and 15.8 aJ in all the others. The mean over many steps is not affected, because the trapezoidal rule pairs each step with the next.

The window must also be long enough for the supply to finish delivering the edge's energy. We take the mean supply current over the last eighth of the window, and its excess over the end state's DC current, held for one more window, must be under 10% of the edge's energy plus C\ :sub:`load` VDD\ :sup:`2`. Otherwise the window is doubled as for an output that has not settled, and the run fails after the last try.

An SC cell passes this rule although its rising-output energy still grows with the window. Once A falls, the well is below ground and the supply recharges it through the forward-biased junctions of the PMOS, and that current decays slowly, so each doubling of the window adds about the same energy. These are runs of the edge step alone on inv_scdtp_1's extracted netlist at the middle of its grid, the rising output with slew 215 ns and load 22.1 fF at TT, and with slew 30.4 us and load 20.8 fF at SS -40 C.

===========  ===========  ===========================  ===========  ===========================
window       energy, TT   supply current at the end,   energy, SS   supply current at the end,
(spans)                   TT, over its DC value                     SS, over its DC value
===========  ===========  ===========================  ===========  ===========================
6            0.964 fJ     18.7                         0.863 fJ     165
12           1.008 fJ     11.5                         0.875 fJ     140
24           1.057 fJ     6.7                          0.893 fJ     108
48           1.108 fJ     4.0                          0.919 fJ     74
96           1.161 fJ     2.5                          0.953 fJ     45
192          1.212 fJ     1.7                          0.991 fJ     26
768          1.301 fJ     1.1                          1.076 fJ     7.8
===========  ===========  ===========================  ===========  ===========================

buf_scdtp_2 behaves the same way on both edges (each edge has a stage whose input falls). Its rising-output energy at TT went from 1.191 fJ at 12 spans to 1.542 fJ at 768. In a full run of the characteriser that logged every edge, the excess held for one more window came to at most 3% of the edge's energy plus C\ :sub:`load` VDD\ :sup:`2` in inv_scdtp_1 and 5% in buf_scdtp_2, so the Liberty gives the energy drawn within the grid's window. How much of the well's recharge belongs in the internal energy is still open.

Leakage is the power that every source delivers in each input state, the input sources included, so the junction current that a DT input draws while it is low is counted. Every combination of the inputs is a state (four for a NOR2), and all are run in the process of the first pin. ``cell_leakage_power`` is the mean over the states. A library cell is held in each state for 200 s from a cold start at reltol 1e-6 and abstol 1e-18, and its leakage is the mean power over the second half, which must agree with the mean over the last tenth within 1%. The DC point is kept beside it in the JSON. The hold is there for nodes that float. With A and B high, nor2_ncbdtp_1's mid node and NCB well are held only by attoamp currents at SS -40 C, and at ngspice's default tolerances (reltol 1e-3, abstol 1 pA) its DC point put the well above VDD and gave 45.5 aW, against 59.0 aW held. ngspice does not resolve this figure. Holds of the final cell for 400 s at reltol 1e-5 and 1e-6 gave 51 aW with a maximum step of 1 s and 64 aW with 0.5 s, and the second hold of tests/test_floating_leakage.py (reltol 1e-5, 0.5 s, mean over the last quarter) 77 aW. signoff's own operating point, which starts from the state that its transient left, gave 44.0 aW in the last build, 0.75 times the Liberty's, against the factor of 1.35 that its arcs check allows. The Liberty gives the characteriser's hold, the miss is listed in signoff/pending, and the state is under 0.1% of the cell's mean leakage at SS -40 C. Every other state of the library agrees with its DC point within 0.5%, except inv_dtp_1 with A high at SS -40 C (41.2 aW at the DC point, 39.1 aW held). A kit cell keeps its DC point, with the steady supply check below.

Kit cells at SS -40 C
---------------------

Both kit cells switch at SS -40 C, slowly. These figures come from the kit runs of ``make characterise`` (``build/char/ss_n40C_0v40/``). sky130_fd_sc_hd__inv_1's rising output is the slower edge: with 5 fF on Y its output was still at 271 mV after the first run's eighth window (210 ms), and it settles in the next, 419 ms. On inv_dtp_1's grid its rise delays run from 0.12 s to 1.8 s at the middle slew. sky130_fd_sc_hd__buf_2 has delays from 67 ms to 686 ms on buf_scdtp_2's grid. Two things need care there.

First, Newton's method does not find the first point of a DC sweep of its input, and gmin and source stepping fail as well. ngspice then falls back on its default transient op, which runs for only 10 us. At this corner that left -1.2 pA on the input, where the gate draws next to nothing in DC, so the standing charge that a DC sweep subtracts came to over 100 times the pin's own charge. A kit cell's session therefore starts with the margin bench's transient op (``optran 1 0 0 10m 10 0``, 10 s in steps of at most 10 ms, with no gmin or source stepping), and its pin capacitance comes from the rising and falling ramps together, with no DC sweep. Every step in which ngspice used the transient op is listed as ``transient_op`` in the cell's JSON, printed by the characteriser and stated in the datasheet. buf_2 now needs it in no step, and its paired figure (1.4828 fF) agrees within 1% with a DC sweep through a 40 s transient op (tests/test_characterise.py). A library cell never gets this fallback, and a library cell whose run uses a transient op fails.

Second, buf_2's supply current at SS is 1.73 aA with A low and 17.3 aA with A high at the DC point. That is only a few steps of the resolution with which ngspice gives it there (the DC values are multiples of 2\ :sup:`-59` A, 1.73 aA). So every kit cell is held in each input state for the longest window of its grid, and the transient's mean supply current is compared with the DC point's. Where they differ by more than 5% the JSON says ``supply_resolved: false``, and the datasheet gives timing and pin capacitance but no leakage or energy for that corner. In a ``make characterise`` run with this characteriser, both kit cells agreed within 0.3% at TT. buf_2 at SS drew a mean of 10.4 aA against 1.73 aA with A low, and 36.4 aA against 17.3 aA with A high, over 27.2 s. Its energy at the datasheet's comparison point came to 1.22 fJ from its tables and 0.99 fJ from a direct run, so it is not given.

Kit counterparts
----------------

Each library cell is compared with one kit cell, and ``tech/kit_counterparts.txt`` holds the pairs, a row for each library cell with its kit cell and the kit cell's function.

=============  =======================  ============
library cell   kit cell                 kit function
=============  =======================  ============
inv_dtp_1      sky130_fd_sc_hd__inv_1   Y=!A
inv_scdtp_1    sky130_fd_sc_hd__inv_1   Y=!A
buf_scdtp_2    sky130_fd_sc_hd__buf_2   X=A
nor2_ncbdtp_1  sky130_fd_sc_hd__nor2_1  Y=!(A+B)
=============  =======================  ============

Every stage of the Makefile that names kit cells takes them from this table through ``python -m zuni.counterparts``: the kit cells that ``make extract`` passes to ``signoff extract``, one characteriser run for each kit cell on the grids of its library cells, the kit cells of the FO4 chains and one datasheet run for each kit cell. A new cell therefore needs only its row (for example ``mux2_gdi_1  sky130_fd_sc_hd__mux2_1  X=(A0&!S)|(A1&S)``). A cell in ``cells/`` without a row stops ``make`` at the first of these stages with the reader's message, and so does a garbled row (a missing column, a function that does not parse, a cell listed twice, or a kit cell given two functions). A function may not hold a quote, because Make passes it to the shell in single quotes. Rows for cells that are not in ``cells/`` yet are read but not used.

sky130_fd_sc_hd__nor2_1 is the first two-input kit cell. These figures come from runs of ``python -m zuni.characterise --jobs 2 --kit sky130_fd_sc_hd__nor2_1 'Y=!(A+B)'`` on its own grid, at the middle slew and load of each pin.

============  ====  ========  ==========  ==========  ==========  ============
corner        pin   pin cap   rise delay  fall delay  rise power  run, per pin
============  ====  ========  ==========  ==========  ==========  ============
tt_027C_0v40  A     1.78 fF   54.9 us     23.4 us     0.356 fJ    20 s
tt_027C_0v40  B     1.84 fF   51.0 us     23.6 us     0.327 fJ    20 s
ss_n40C_0v40  A     see text  715 ms      71.4 ms     see text    29 s
ss_n40C_0v40  B     1.83 fF   685 ms      71.2 ms     see text    76 s
============  ====  ========  ==========  ==========  ==========  ============

At SS -40 C the cell switches, and three things go wrong there. First, the supply current is not resolved (the DC point gives 19.7 aA with both inputs high, and a held transient 4.9 aA). In B's FO1 run the rising output settled in about 0.1 s, but the supply delivered 21.8 aA at the end of every window against 10.2 aA at the DC point, up to a window of 2750 s, so the supply rule could never be met. A kit cell's edge whose output has settled is therefore kept after its last window, with its step listed as ``supply_unsettled`` and the corner marked ``supply_resolved: false``, so that its datasheet gives timing but no energy or leakage there. A library cell's run still fails. Second, the DC sweep of A's pin capacitance step needed the transient op at most of its points and gave -12.7 fF rising and 16.2 fF falling, whose mean (1.77 fF) is close to the TT figure. The characteriser fails a pin whose rising or falling capacitance is not positive, and a kit cell's pin capacitance therefore comes from its rising and falling ramps together, with no DC sweep. Third, the falling delay is negative at the slowest input slews (down to -0.14 s), because the cell's output switches long before the input reaches 50% of VDD. That is a property of the cell, not of the run.

Liberty and Verilog
-------------------

The library is ``zuni_wells__CORNER`` in ``lib/``, with time in ns, capacitance in fF, leakage in pW and energy in fJ. Each table gives its own index, so every pin of every cell can keep the ranges that its runs chose. Each input is a pin group with its own capacitance. The output holds a timing and an internal power group for each arc, each with the related pin's own index, and the cell holds a ``leakage_power`` group with its ``when`` for every input state. The writer refuses results in which an input of the function has no arc, an arc names a pin that has no index, or an input state falls under no leakage ``when`` or under more than one. The output's ``max_capacitance`` is the largest load index, and ``max_fanout`` of a cell with a DT input comes from the DT load bench (``doc/fanout.rst``). The Verilog model of each cell is written from the TT Liberty: the function as a continuous assignment, and a specify path for each arc whose delays are the cell_rise and cell_fall entries at the middle slew and load. An arc with a ``when`` becomes a state-dependent path (``if (~B) (A +=> Y)`` in an XOR).

FO4 chain
---------

The datasheet's comparison point loads the kit cell with four times the library cell's input, which is 14 to 21 times the kit cell's own, so it flatters the library cell. Every datasheet therefore also puts both cells on FO4 chains of their own kind, from ``python -m zuni.chain`` (``zuni/chain.py``), which ``make`` runs after the Liberty is written. The chain is five copies of the cell on its characterised netlist, and every stage drives the next one and three more copies with open outputs, so each stage sees four of its own inputs. The third stage is measured. The two before it shape its input, and the two after it switch its loads as a longer chain would. Its supply is a source of its own, so the energy per cycle is what that source delivers over one whole cycle: the charge of the stage's loads, its internal energy and its leakage over the period.

A first run finds the time scale. One cycle is run with half periods of 100 ns, 400 ns and so on (fourfold each try, fourteen tries at most) until every stage of the chain has settled within 2% of its rail before each input edge. The half period is then set to ten times the slower of the measured stage's delay plus slew, rounded up to 1, 2 or 5 in its decade, and the chain runs two cycles from its DC point, of which the second is measured. Each cell therefore has its own period, which the datasheet states beside the energy. The time step is at most 1/200 of the half period and 1/50 of the faster edge's delay plus slew. A cell that has not settled after three doublings of that period fails the run. A kit cell that has not settled within the first run's last half period (about 6.7 s) is recorded as unfinished, and a library cell fails there too. ngspice's transient op, with the characteriser's setting for kit cells, is allowed in every chain, because Newton's method finds no DC point for a chain of inv_scdtp_1 at SS -40 C, and the measured cycle is the second one. The chain's deck allows 1000 Newton iterations, as the characteriser's does, because the transient op's own points need them: on the chain of nor2_ncbdtp_1 through B at SS -40 C the op ran for over 10 minutes with ngspice's default 100 and took 17 s with 1000, in one-off batch runs of the chain's deck.

A cell with more than one input gets a chain through each of its inputs, because the inner and the outer input of a stack have different delays. In the chain through A, input A of every stage is driven, and every other input of every stage, the loads' included, is tied to a source of its own at a level where A switches the output. That is the first such state of the other inputs in binary order, so it is low for a NOR and high for a NAND. The side sources are not part of the measured supply, so the energy per cycle is still what the third stage's own supply delivers. A one-input cell's record is ``build/chain/CORNER/CELL.json`` as before, and a cell with more inputs has one record for each, ``build/chain/CORNER/CELL_through_A.json`` and so on, each with its input in ``pin`` and the held state in ``side``. The kit cell gets the same chains, and the datasheet sets the kit's chain through each input beside the library cell's chain through the same input.

sky130_fd_sc_hd__nor2_1 has input A on the PMOS at VPWR and B on the one at Y. These are its chains from ``python -m zuni.chain --kit sky130_fd_sc_hd__nor2_1 'Y=!(A+B)'`` on its extracted netlist, with the other input held low.

============  =====  ==========  ==========  ================  ======  ========
corner        input  rise delay  fall delay  energy per cycle  period  run time
============  =====  ==========  ==========  ================  ======  ========
tt_027C_0v40  A      46.4 us     35.3 us     1.58 fJ           2 ms    11 s
tt_027C_0v40  B      43.6 us     37.3 us     1.54 fJ           2 ms    11 s
ss_n40C_0v40  A      610 ms      99.9 ms     1.77 fJ           40 s    30 s
ss_n40C_0v40  B      628 ms      86.9 ms     1.83 fJ           40 s    22 s
============  =====  ==========  ==========  ================  ======  ========

At SS -40 C the chain through A took its DC point from the transient op.

The datasheet of a two-input cell follows the same pattern. Its pins table gives both inputs' capacitances with the kit's beside them. At the comparison point each input has its own point, the middle of its own slew index and four times its own capacitance, and every arc is read there and set beside the kit's arc with the same related pin, sense and ``when``. Leakage is given in every input state (four for a two-input cell) beside the kit's figure in the same state, matched by state and not by how the kit's run spells it (``!B&A`` is ``A&!B``). The chain table has a group of rows through each input. A kit record that lacks an arc, a state, an input or a chain of the library cell stops the datasheet, and so does a library cell that lacks a leakage state.

The chain's delays are mostly longer than the Liberty's at the chain's own input slew and load, by up to 37%. These figures come from ``.venv/bin/python benches/chain_against_liberty.py inv_dtp_1 inv_scdtp_1 buf_scdtp_2 nor2_ncbdtp_1`` on the build of ``make characterise``, with the tables read by bilinear interpolation at the chain's input slew on that edge and four times the pin capacitance of the chain's input. The falls of nor2_ncbdtp_1 through B are the exception, 30% and 31% faster than the table. B's capacitance comes from a slow ramp and includes the NCB well that B charges through the switch, and a fast edge does not see all of it: in one-off runs of the stage alone at TT from a straight ramp of the chain's slew, the fall through B took 1.08 us into four copies of the cell and 1.48 us into the table's 48.3 fF, while the rise took 1.45 us and 1.50 us.

===============  ============  ====  =======  =======  ===========  ==========
cell and input   corner        edge  chain    table    delay, diff  slew, diff
===============  ============  ====  =======  =======  ===========  ==========
inv_dtp_1        tt_027C_0v40  rise  557 ns   494 ns   +12.6%       +2.4%
inv_dtp_1        tt_027C_0v40  fall  530 ns   501 ns   +6.0%        +4.3%
inv_dtp_1        ss_n40C_0v40  rise  90.7 us  68.9 us  +31.6%       +15.8%
inv_dtp_1        ss_n40C_0v40  fall  72.0 us  75.0 us  -4.0%        -4.4%
inv_scdtp_1      tt_027C_0v40  rise  391 ns   394 ns   -0.6%        -9.1%
inv_scdtp_1      tt_027C_0v40  fall  461 ns   378 ns   +21.9%       +9.7%
inv_scdtp_1      ss_n40C_0v40  rise  54.7 us  46.6 us  +17.2%       +3.8%
inv_scdtp_1      ss_n40C_0v40  fall  51.5 us  50.9 us  +1.1%        -0.2%
buf_scdtp_2      tt_027C_0v40  rise  366 ns   352 ns   +4.1%        -7.9%
buf_scdtp_2      tt_027C_0v40  fall  382 ns   365 ns   +4.8%        -12.3%
buf_scdtp_2      ss_n40C_0v40  rise  53.0 us  52.4 us  +1.1%        -3.9%
buf_scdtp_2      ss_n40C_0v40  fall  55.5 us  51.3 us  +8.2%        -11.9%
nor2_ncbdtp_1 A  tt_027C_0v40  rise  903 ns   820 ns   +10.1%       +15.2%
nor2_ncbdtp_1 A  tt_027C_0v40  fall  885 ns   898 ns   -1.5%        +2.1%
nor2_ncbdtp_1 B  tt_027C_0v40  rise  1.80 us  1.50 us  +20.1%       +29.7%
nor2_ncbdtp_1 B  tt_027C_0v40  fall  1.02 us  1.48 us  -31.0%       +26.6%
nor2_ncbdtp_1 A  ss_n40C_0v40  rise  134 us   116 us   +15.4%       +46.2%
nor2_ncbdtp_1 A  ss_n40C_0v40  fall  127 us   139 us   -9.0%        +3.4%
nor2_ncbdtp_1 B  ss_n40C_0v40  rise  234 us   171 us   +36.6%       +146.4%
nor2_ncbdtp_1 B  ss_n40C_0v40  fall  154 us   221 us   -30.4%       -11.4%
===============  ============  ====  =======  =======  ===========  ==========

``--probe CORNER:EDGE`` runs the measured stage alone, from a straight ramp with the chain's 20% to 80% input slew, into the table's capacitor and into four copies of the cell, and the chain for one, two and three cycles at its own period.

=======================  ==============================  ================================
run                      inv_dtp_1, rise, ss_n40C_0v40   inv_scdtp_1, fall, tt_027C_0v40
=======================  ==============================  ================================
ramp into the capacitor  68.9 us                         378 ns
ramp into four copies    65.5 us                         350 ns
chain, one cycle         90.7 us                         470 ns
chain, two cycles        90.7 us                         461 ns
chain, three cycles      90.7 us                         461 ns
=======================  ==============================  ================================

The ramp into the capacitor gives the table's value, and real loads are faster than it, while the chain's history moves the SC cell by 2% and the DT cell not at all. So the difference comes from the shape of the input edge. A real stage's output approaches its rail with a long tail, and a DT stage, whose PMOS is fully forward biased only with its input at ground and fully off only with its input at VDD, reaches its full strength only at the end of that tail, where a straight ramp has long arrived. The Liberty, whose driver is the straight ramp that signoff's arcs also simulate, is therefore optimistic for DT cells in a chain. This is listed in ``signoff/pending`` as ``release:char:driver_waveform``.

Checks
------

``tests/test_characterise.py`` runs the whole characteriser on a switch inverter (``tests/cases/characterise/switch_inverter.spice``) with a 10 MOhm pull-up, a 4 MOhm pull-down, 10 fF on its output and 2 fF on its input, whose figures are known in closed form: each delay is ln 2 R (C\ :sub:`out` + C\ :sub:`load`) within 2% on its own edge, each output slew ln 4 R C within 2%, the rising-output energy C\ :sub:`out` VDD\ :sup:`2` within 5% with the falling one near zero, the pin capacitance 2 fF within 1% and the leakage VDD\ :sup:`2` / R\ :sub:`off`. The unequal resistances catch an exchanged edge. The same file lowers gmin tenfold on inv_dtp_1 at SS -40 C and requires every leakage state to move by less than 5%. At 1e-15 S it did not. The characteriser's leakage step, run on the extracted netlist of the 11-site inv_dtp_1 that came before the half-column grid, at SS -40 C with each gmin in turn, gave 201 aW with A high at 1e-15 S, 58 aW at 1e-16 S and 41 aW at 1e-17 S, because gmin across the reverse-biased drain junction carried most of the current. At 1e-18 S it gives 41.1 aW, and 41.2 aW at 1e-19 S, so 1e-18 S is the stated value, and every operating point and transient of the library has converged with it so far. The same file runs two tail inverters (``tests/cases/characterise/tail_inverter.spice``). Each has a node t that is held at ground while A is high and recharges from VPWR through R\ :sub:`tail` into C\ :sub:`tail` (20 fF) when A falls. With R\ :sub:`tail` C\ :sub:`tail` at 200 ns, about half a span, the rising-output energy must be (C\ :sub:`out` + C\ :sub:`tail`) VDD\ :sup:`2` within 2%. With 12 us, as long as the second window and more than half the third (20 us), the edge must fail.

Two-input cells are checked on a switch NOR2 (``tests/cases/characterise/switch_nor2.spice``). Its pull-ups are 6 MOhm for A and 9 MOhm for B in series, its pull-downs 4 MOhm for A and 7 MOhm for B, its pin capacitances 2 fF and 3 fF, and each of its four switches has an off resistance of its own (1, 2, 3 and 4 POhm). Each rise delay is then ln 2 (R\ :sub:`up,A` + R\ :sub:`up,B`) (C\ :sub:`out` + C\ :sub:`load`) and each fall delay ln 2 R\ :sub:`down` (C\ :sub:`out` + C\ :sub:`load`) with the switching input's own pull-down, both within 2% at every grid point of each input's own index. The energies are held as for the inverter, each pin capacitance within 1%, and the leakage of each of the four input states within 1% of VDD\ :sup:`2` over the sum of the series pull-up and the parallel pull-down. The two states with one input high differ twofold, so an exchanged input shows in the leakage as well as in the fall delays, the pin capacitances and the load index. Each arc must be negative unate, with the other input low as its only side state and no ``when``, and the result must go through the Liberty and Verilog writers. A NOR2 whose B drives nothing must fail with its output stuck, and a function that names a pin that the netlist lacks must fail. The same cell, run as a kit cell on a grid file, must take each pin's own index, and a grid file without an index for B must fail.

For the kit cells, whose figures signoff does not simulate again, the same file holds inv_1's leakage within 2% of a separate batch run. At TT it holds the rising-output delay of inv_1 and buf_2 within 2%, and their rising and rise plus fall energy within 5%, of a run four times as long. It holds buf_2's pin capacitance at SS within 1% of a run with a 40 s transient op, and requires its supply current there to be flagged as not resolved while the TT one is not. tests/test_datasheet.py holds the datasheet's interpolated delays and slews of every cell within 3%, and its energies within 5%, of direct runs at the comparison point, except the energy of a kit corner that is not resolved, which the built datasheet of buf_scdtp_2 must mark as such. Its two-input tests build a page of a NOR whose kit counterpart gives its arcs in the other order and names its states with B first, and require each kit figure in the row of its own arc and state. They also require the page to stop on a kit record without a state, with a state twice, without an arc or without input B, and on a chain record of the wrong input.

``tests/test_chain.py`` runs the chain on the same switch inverter, where with four 2 fF loads each delay is ln 2 R (C\ :sub:`out` + 4 C\ :sub:`in`) within 2%, each slew ln 4 R C, the energy per cycle (C\ :sub:`out` + 4 C\ :sub:`in`) VDD\ :sup:`2` within 2% and the half period 5 us. It also runs the command line on a switch NOR (``tests/cases/chain/switch_nor.spice``) with 6 MOhm on A's pull-up at VPWR, 4 MOhm on B's at Y and no capacitance between them, pull-downs of 4 MOhm on A and 8 MOhm on B, and 2 fF on A and 3 fF on B. It must write one record through each input. Each rise delay must be ln 2 (R\ :sub:`up,A` + R\ :sub:`up,B`) (C\ :sub:`out` + 4 C\ :sub:`in`) within 2% with that input's C\ :sub:`in`, each fall delay ln 2 R\ :sub:`down` (C\ :sub:`out` + 4 C\ :sub:`in`) with that input's resistance and capacitance, and the energy (C\ :sub:`out` + 4 C\ :sub:`in`) VDD\ :sup:`2`. The two chains' rise delays are 22% apart and their fall delays 2.4 times, so an exchanged input fails. It holds the built chain of inv_dtp_1 at SS -40 C, whose rise is 26% slower than its fall, within 3% of a second simulation: one cycle of a chain written in the test, with crossings and the energy integral taken from its waveforms in Python. The two agreed within 0.5% in delay and 0.1% in energy.
