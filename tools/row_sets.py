"""Route netlists with each of several row sets of the track grid and print the counts.

    python tools/row_sets.py --rows 0.48,0.82,1.16,1.5,1.84 --rows 0.48,0.82,1.16,1.5,1.84,2.18 \
        tests/fixtures/kit/ks_inv_1.cdl ...

Each netlist is placed once with the rule table and routed once per row set, with the rule
table's solver settings. The table gives, for each netlist and row set, the placed and routed
width in sites, the rlimit count that the whole route used, the mcons and met1 edges of the
route, and the wall-clock seconds. A netlist with no route shows the first words of the error.
"""
import argparse
import dataclasses
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisym import TisymError, rules as rule_table  # noqa: E402
from tisym.netlist import read_cdl  # noqa: E402
from tisym.place import place  # noqa: E402
from tisym.route import route  # noqa: E402
from tisym.template import Grid  # noqa: E402


def row_set(text: str) -> list[float]:
    try:
        rows = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of lengths in um") from None
    if not rows:
        raise argparse.ArgumentTypeError("a row set needs at least one row")
    return rows


def measure(netlists: list[Path], sets: list[list[float]], template: str = "hd272") -> list[dict]:
    base = rule_table.load(template)
    tables = []
    for rows in sets:
        table = dataclasses.replace(base, tracks={**base.tracks, "rows_y": rows})
        Grid(table)  # refuses a row set that breaks li.3 or leaves out the pad row
        tables.append(table)
    out = []
    for netlist in netlists:
        cell = read_cdl(netlist)
        placed = place(cell, base)
        for rows, table in zip(sets, tables):
            start = time.monotonic()
            entry = {"cell": cell.name, "rows": rows, "placed": placed["width_sites"]}
            try:
                result = route(cell, placed, table)
            except TisymError as err:
                entry.update(routed=None, rlimit=None, mcons=None, met1=None, message=str(err)[:60])
            else:
                last = result["solver"]["attempts"][-1]
                entry.update(routed=result["width_sites"], rlimit=result["solver"]["rlimit_used"],
                             mcons=last["mcons"], met1=last["met1_edges"], message="")
            entry["seconds"] = round(time.monotonic() - start, 1)
            out.append(entry)
    return out


def table(entries: list[dict]) -> str:
    head = ["cell", "rows", "placed", "routed", "rlimit", "mcons", "met1", "seconds", "message"]
    lines = [head]
    for e in entries:
        lines.append([e["cell"], " ".join(f"{y:g}" for y in e["rows"]), str(e["placed"]),
                      *("." if e[k] is None else str(e[k]) for k in ("routed", "rlimit", "mcons", "met1")),
                      str(e["seconds"]), e["message"]])
    widths = [max(len(row[i]) for row in lines) for i in range(len(head))]
    return "\n".join("  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rows", type=row_set, action="append", required=True,
                        help="y of the rows in um, comma-separated; give one --rows for each set")
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)
    for netlist in args.netlists:
        if not netlist.is_file():
            parser.error(f"{netlist} does not exist")
    try:
        entries = measure(args.netlists, args.rows)
    except TisymError as err:
        print(f"row_sets: {err}", file=sys.stderr)
        return 1
    print(table(entries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
