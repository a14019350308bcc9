"""The kit counterpart of each library cell and the kit cell's function, read from one table for make."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from zuni.logic import Function, LogicError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tech" / "kit_counterparts.txt"

NAME = re.compile(r"[A-Za-z_]\w*")

# Make passes the function to the shell in single quotes, so a quote would end it early.
FUNCTION_CHARACTERS = re.compile(r"[\w!~&*|+^()]+")


class CounterpartError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Counterpart:
    cell: str
    kit: str
    output: str
    function: str

    @property
    def kit_function(self):
        return f"{self.output}={self.function}"


def read_table(path=TABLE):
    """Every row of the table as {cell: Counterpart}; a garbled row fails with its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CounterpartError(f"{path}: {error}") from None
    rows = {}
    functions = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 3:
            raise CounterpartError(f"{where}: {len(words)} columns, not cell, kit cell and OUTPUT=FUNCTION")
        cell, kit, kit_function = words
        for name in (cell, kit):
            if not NAME.fullmatch(name):
                raise CounterpartError(f"{where}: {name!r} is no cell name")
        output, equals, function = kit_function.partition("=")
        if not equals or not NAME.fullmatch(output) or not FUNCTION_CHARACTERS.fullmatch(function):
            raise CounterpartError(f"{where}: {kit_function!r} is no OUTPUT=FUNCTION")
        try:
            Function(function)
        except LogicError as error:
            raise CounterpartError(f"{where}: {error}") from None
        if cell in rows:
            raise CounterpartError(f"{where}: {cell} has a row already")
        if functions.setdefault(kit, kit_function) != kit_function:
            raise CounterpartError(f"{where}: {kit} is {kit_function} here and {functions[kit]} above")
        rows[cell] = Counterpart(cell, kit, output, function)
    return rows


def counterparts(cells, path=TABLE):
    """The rows of these cells, in their order; a cell without a row fails."""
    rows = read_table(path)
    missing = [cell for cell in cells if cell not in rows]
    if missing:
        raise CounterpartError(f"no kit counterpart for {' '.join(missing)} in {path}")
    return [rows[cell] for cell in cells]


def kit_cells(rows):
    return list(dict.fromkeys(row.kit for row in rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zuni.counterparts")
    parser.add_argument("--table", type=Path, default=TABLE)
    queries = parser.add_subparsers(dest="query", required=True)
    queries.add_parser("kits", help="the kit cells of these cells").add_argument("cells", nargs="*")
    for query, about in (("function", "the kit cell's OUTPUT=FUNCTION"), ("cells", "the cells compared with it")):
        sub = queries.add_parser(query, help=about)
        sub.add_argument("kit")
        sub.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        rows = counterparts(args.cells, args.table)
        if args.query == "kits":
            print(" ".join(kit_cells(rows)))
            return 0
        chosen = [row for row in rows if row.kit == args.kit]
        if not chosen:
            raise CounterpartError(f"{args.kit} is the kit counterpart of none of {' '.join(args.cells) or 'no cell'}")
        print(chosen[0].kit_function if args.query == "function" else " ".join(row.cell for row in chosen))
    except CounterpartError as error:
        print(f"counterparts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
