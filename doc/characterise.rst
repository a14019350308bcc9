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

Each pin goes through these steps in its process.

1. The first run finds the time scale. Both edges are run with a 5 fF load in windows of 100 ns, 800 ns and so on (eight times longer each try, eight tries at most) until the output settles within 2% of its rail.
2. The pin capacitance is measured as charge over swing on a ramp of at least 10 us and at least 50 times the first run's delay plus slew. The DC current that the pin draws over the same ramp, taken from a DC sweep, is subtracted first, because a DT input draws forward junction current while it is low.
3. A FO1 and a FO8 run drive one and eight times that capacitance from a ramp whose slew is set twice to the output's own slew, as in a chain of the same cell.
4. The slew index runs from half the FO1 output slew to 1.5 times the FO8 one, and the load index from half the FO1 load to 1.5 times the FO8 load, each in five geometric steps rounded to four digits.
5. Every grid point of every arc is run from its DC point. Its window is the input ramp plus 12 times the delay plus slew that a straight line through the FO1 and FO8 runs gives at that load, and it is doubled (at most twice) if the output has not settled within 2% of its rail by the end. The maximum time step is the smaller of 1/2000 of the window and 1/200 of that expected delay plus slew. The ramp needs no bound of its own, because its three corners are breakpoints.

A run fails, and nothing is written, when ngspice reports an error, a measurement is missing or not a number, the output does not start within 10% of its rail, or it has not settled after the last try. A kit cell that does not switch within the longest window is recorded with the window, the level reached and its leakage, for its datasheet. Kit cells are run on the slew and load index of the library cell that their datasheet compares them with (``--kit-grid``), so that both are read inside their own tables. Each library cell has its kit counterpart (sky130_fd_sc_hd__inv_1 for the inverters, sky130_fd_sc_hd__buf_2 for buf_scdtp_2), and a kit cell run on a library cell's grid is written as ``KIT_on_CELL.json``. A kit cell whose run fails at one corner is recorded with the error for its datasheet, and the characteriser fails only when every corner fails.

Energy and leakage
------------------

The internal energy of an edge is the energy that the supply delivers in the whole window, less the leakage power of the start state up to the input's 50% crossing and that of the end state after it, less C\ :sub:`load` VDD times the swing that the output made where it rises. Taking the real swing matters because an output that has settled only to 2% of its rail would otherwise leave 2% of C\ :sub:`load` VDD\ :sup:`2` in the internal energy, which at the largest loads is more than the internal energy itself. It goes into the Liberty's ``rise_power`` or ``fall_power`` by the output's edge, in fJ (the library's voltage unit times its capacitance unit). In a DT cell the falling-output energy is often negative, because the rising well pushes charge through the PMOS junction capacitance back into VPWR, and the rising-output edge takes it back. Only their sum has a meaning of its own, and that is what signoff compares.

Leakage is the power that every source delivers at the DC point of each input state, the input sources included, so the junction current that a DT input draws while it is low is counted. ``cell_leakage_power`` is the mean over the states.

Liberty and Verilog
-------------------

The library is ``zuni_wells__CORNER`` in ``lib/``, with time in ns, capacitance in fF, leakage in pW and energy in fJ. Each table gives its own index, so every pin of every cell can keep the ranges that its runs chose. The output's ``max_capacitance`` is the largest load index, and ``max_fanout`` of a cell with a DT input comes from the DT load bench (``doc/fanout.rst``). The Verilog model of each cell is written from the TT Liberty: the function as a continuous assignment, and a specify path for each arc whose delays are the cell_rise and cell_fall entries at the middle slew and load.

Checks
------

``tests/test_characterise.py`` runs the whole characteriser on a switch inverter (``tests/cases/characterise/switch_inverter.spice``) with a 10 MOhm pull-up, a 4 MOhm pull-down, 10 fF on its output and 2 fF on its input, whose figures are known in closed form: each delay is ln 2 R (C\ :sub:`out` + C\ :sub:`load`) within 2% on its own edge, each output slew ln 4 R C within 2%, the rising-output energy C\ :sub:`out` VDD\ :sup:`2` within 5% with the falling one near zero, the pin capacitance 2 fF within 1% and the leakage VDD\ :sup:`2` / R\ :sub:`off`. The unequal resistances catch an exchanged edge. The same file lowers gmin tenfold on inv_dtp_1 at SS -40 C and requires every leakage state to move by less than 5%. At 1e-15 S it did not. The characteriser's leakage step, run on the extracted netlist of the 11-site inv_dtp_1 that came before the half-column grid, at SS -40 C with each gmin in turn, gave 201 aW with A high at 1e-15 S, 58 aW at 1e-16 S and 41 aW at 1e-17 S, because gmin across the reverse-biased drain junction carried most of the current. At 1e-18 S it gives 41.1 aW, and 41.2 aW at 1e-19 S, so 1e-18 S is the stated value, and every operating point and transient of the library has converged with it so far. For the kit inverter, whose figures signoff does not simulate again, the same file holds its leakage within 2% of a separate batch run and its rising-output delay and energy against a run four times as long, and tests/test_datasheet.py holds the datasheet's interpolated delays and slews of both cells within 3% of direct runs at the comparison point.
