# zuni-wells

zuni-wells is a SKY130 standard-cell library for always-on sensor-hub logic that runs from 0.2 to 0.5 V. Its cells strengthen the PMOS pull-up by moving the PMOS well with the signal (DTPMOS, NCB-DTPMOS, gate-level body bias and the switched-capacitor SC-DTPMOS), with GDI and pass-transistor cells beside them. Every cell is double height (5.44 um, site `zuni_dh`) and sits across two sky130_fd_sc_hd rows, and the library is characterised at 0.4 V. The cells are sized at the TT and SS corners. With the kit's skewed models they fail at the bottom of the domain. At fs an output that should be low stays high at 0.2 V, and in most cells at 0.3 V. At sf and -40 C an output that should be high stays low at 0.2 V.

Each cell is drawn from source in `cells/NAME/`: an Hdl21 module (`NAME.py`) gives the LVS schematic (`NAME.cdl`) and the logic function, and a stick diagram (`NAME.stick`) gives the layout (`NAME.mag`) and, through Magic, the GDS and the LEF (`NAME.lef`). The characteriser runs ngspice on each extracted cell and writes the two Liberty files in `lib/` (TT 27 C and SS -40 C, both at 0.4 V), the Verilog model (`NAME.v`) and the datasheet (`NAME.rst`), which compares the cell with its kit counterpart at one point of both tables and on FO4 chains of each cell's own kind. Each cell's kit counterpart is a row of `tech/kit_counterparts.txt`, and every cell's sizing study is a short description in `benches/sizing/` that runs through one module, `zuni/sizing.py`. The template, the stick format, the extraction, the characterisation, the DT fan-out bench, the sizing studies and the SC-DTPMOS margins are described in `doc/`.

## Building

    make          # builds every view from source, extracts and runs signoff run
    make test     # the same, then pytest

pytest runs one worker per core (pytest-xdist). A test that needs a figure that the build has just simulated reads it from `build/` and fails when it is missing or older than its netlist, so a lone pytest needs a build made first.

Both targets create the virtual environments they need: `.venv` for the project's Python and `.venv-hdl21` for Hdl21 and sky130-hdl21, which pin their own pydantic. `make update-views` copies the views just built (CDL, layout, LEF, Liberty, Verilog and datasheet) over the committed ones after a change to a source.

The build needs Magic, Netgen, KLayout (with its Python module at `$PYTHON_EXE`), ngspice and the sky130A PDK under `$PDK_ROOT`. CI runs `.ci/run`, which installs what is missing, calls `make test` with an empty HOME and prints the time of each stage and `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command, `signoff`, and is judged by it alone. `make` runs `signoff run signoff/zuni.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing check is listed, with its reason, in `signoff/pending`, which also holds (under the key `release`) every cell, study figure and fault of the specification that is not built yet. No release is cut while that list holds a row.

## Netlists

The CDL is written by Hdl21 (`zuni.netlist`). A plain-Python writer (`zuni.cdl`) reads the same sources without Hdl21 and gives the same text, and a test compares the two on every cell. The committed CDL files were written by Hdl21; the plain writer has not been needed.
