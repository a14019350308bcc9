import subprocess
from pathlib import Path

import pytest

from zuni import counterparts
from zuni.counterparts import CounterpartError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY_CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())


def table(tmp_path, *rows):
    path = tmp_path / "counterparts.txt"
    path.write_text("# cell  kit  function\n" + "".join(row + "\n" for row in rows))
    return path


def test_every_library_cell_has_a_row():
    rows = counterparts.counterparts(LIBRARY_CELLS)
    assert [row.cell for row in rows] == LIBRARY_CELLS
    for row in rows:
        assert row.kit.startswith("sky130_fd_sc_hd__")


def test_committed_rows():
    rows = counterparts.read_table()
    assert rows["inv_dtp_1"].kit == rows["inv_scdtp_1"].kit == "sky130_fd_sc_hd__inv_1"
    assert rows["buf_scdtp_2"].kit_function == "X=A"
    assert rows["nor2_ncbdtp_1"].kit == "sky130_fd_sc_hd__nor2_1"
    assert rows["nor2_ncbdtp_1"].kit_function == "Y=!(A+B)"


def test_queries_for_make(tmp_path, capsys):
    path = table(tmp_path, "inv_a  kit__inv_1  Y=!A", "nor_a  kit__nor2_1  Y=!(A+B)  # two inputs",
                 "inv_b  kit__inv_1  Y=!A", "buf_a  kit__buf_2  X=A")
    cells = ["nor_a", "inv_b", "inv_a"]
    assert counterparts.main(["--table", str(path), "kits", *cells]) == 0
    assert capsys.readouterr().out == "kit__nor2_1 kit__inv_1\n"
    assert counterparts.main(["--table", str(path), "function", "kit__nor2_1", *cells]) == 0
    assert capsys.readouterr().out == "Y=!(A+B)\n"
    assert counterparts.main(["--table", str(path), "cells", "kit__inv_1", *cells]) == 0
    assert capsys.readouterr().out == "inv_b inv_a\n"
    assert counterparts.main(["--table", str(path), "cells", "kit__buf_2", *cells]) == 1
    assert "kit__buf_2 is the kit counterpart of none of nor_a inv_b inv_a" in capsys.readouterr().err


def test_cell_without_a_row_fails(tmp_path, capsys):
    path = table(tmp_path, "inv_a  kit__inv_1  Y=!A")
    with pytest.raises(CounterpartError, match="no kit counterpart for mux_a nor_a in"):
        counterparts.counterparts(["inv_a", "mux_a", "nor_a"], path)
    for query in (["kits"], ["function", "kit__inv_1"], ["cells", "kit__inv_1"]):
        assert counterparts.main(["--table", str(path), *query, "inv_a", "mux_a"]) == 1
        assert "no kit counterpart for mux_a" in capsys.readouterr().err


@pytest.mark.parametrize("rows,message", [
    (["inv_a  kit__inv_1"], ":2: 2 columns, not cell, kit cell and OUTPUT=FUNCTION"),
    (["inv_a  kit__inv_1  Y=!A  spare"], ":2: 4 columns"),
    (["inv_a  kit__inv_1  Y=!A", "nor_a  kit__nor2_1  Y=!(A+B"], ":3: .* unbalanced parenthesis|:3: .* ends too early"),
    (["inv_a  kit__inv_1  !A"], "'!A' is no OUTPUT=FUNCTION"),
    (["inv_a  kit__inv_1  Y="], "'Y=' is no OUTPUT=FUNCTION"),
    (["inv_a  kit__inv_1  Y=A'"], "is no OUTPUT=FUNCTION"),
    (["inv_a  kit-inv-1  Y=!A"], "'kit-inv-1' is no cell name"),
    (["inv_a  kit__inv_1  Y=!A", "inv_a  kit__inv_2  Y=!A"], ":3: inv_a has a row already"),
    (["inv_a  kit__inv_1  Y=!A", "inv_b  kit__inv_1  Z=!A"], ":3: kit__inv_1 is Z=!A here and Y=!A above"),
])
def test_garbled_row_fails(tmp_path, rows, message):
    with pytest.raises(CounterpartError, match=message):
        counterparts.read_table(table(tmp_path, *rows))


def test_missing_table_fails(tmp_path):
    with pytest.raises(CounterpartError, match="none.txt"):
        counterparts.read_table(tmp_path / "none.txt")


def make_dry_run(*arguments):
    """make -n with the venvs taken as built, so that only the recipes are printed."""
    return subprocess.run(["make", "-n", "-o", ".venv/.done", "-o", ".venv-hdl21/.done", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_every_make_stage_takes_the_kit_cells_from_the_table():
    done = make_dry_run("characterise", "CELLS=inv_dtp_1 nor2_ncbdtp_1")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    extract = next(line for line in lines if "zuni.extracted" in line)
    assert extract.endswith("--kit sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_1")
    assert ("-m zuni.characterise --build build --kit sky130_fd_sc_hd__nor2_1 'Y=!(A+B)' --kit-grid nor2_ncbdtp_1"
            in done.stdout)
    chain = next(line for line in lines if "zuni.chain" in line)
    assert chain.endswith("--kit sky130_fd_sc_hd__inv_1 'Y=!A' --kit sky130_fd_sc_hd__nor2_1 'Y=!(A+B)'")
    assert "--out build/cells nor2_ncbdtp_1 --kit sky130_fd_sc_hd__nor2_1" in done.stdout
    assert "--out build/cells inv_dtp_1 --kit sky130_fd_sc_hd__inv_1" in done.stdout


def test_make_stops_on_a_cell_without_a_row():
    done = make_dry_run("characterise", "CELLS=inv_dtp_1 nokit_cell")
    assert done.returncode != 0
    assert "no kit counterpart for nokit_cell" in done.stderr
    assert "gives no kit counterparts for these cells.  Stop." in done.stderr
