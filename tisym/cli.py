import argparse
import json
import sys
from pathlib import Path

from tisym import TisymError, digest, rules as rule_table
from tisym.netlist import read_cdl


def _cell(args):
    return read_cdl(args.netlist, mirror=args.mirror)


def _placed_rules(cell, build):
    """The rule table of the template that the placement was made with."""
    _, result = digest.load(cell, Path(build) / cell.name / "place.json", "placement")
    return rule_table.load(str(result.get("template", "")))


def cmd_place(args):
    if args.solver != "ortools":
        raise TisymError(f"unknown solver {args.solver} (ortools only)")
    cell = _cell(args)
    rules = rule_table.load(args.template)
    # the solver's packages load only once the arguments hold, so that a refusal is quick
    from tisym.place import write_place

    path = write_place(cell, rules, args.build)
    result = json.loads(path.read_text())
    solver = result["solver"]
    print(f"{cell.name}: placed in {result['width_sites']} sites, {result['objective']['breaks']} breaks, "
          f"{solver['status'].lower()}{'' if solver['proven_optimal'] else ' (not proven optimal)'} -> {path}")


def cmd_route(args):
    if args.solver != "z3":
        raise TisymError(f"unknown solver {args.solver} (z3 only)")
    cell = _cell(args)
    rules = _placed_rules(cell, args.build)
    from tisym.route import write_route

    path = write_route(cell, rules, args.build)
    result = json.loads(path.read_text())
    last = result["solver"]["attempts"][-1]
    print(f"{cell.name}: routed, {last['wire_length_um']} um of wire, {last['mcons']} mcons, "
          f"rlimit {last['rlimit_used']} of {result['solver']['rlimit']}"
          f"{'' if result['solver']['proven_minimal'] else ' (not proven minimal)'} -> {path}")


def cmd_emit(args):
    from tisym.emit import emit

    cell = _cell(args)
    out = emit(cell, _placed_rules(cell, args.build), args.build, views=args.views)
    print(f"{cell.name}: " + ", ".join(str(p) for p in out.values()))


def _corners(text, settings):
    corners = [name for name in text.split(",") if name]
    unknown = [name for name in corners if name not in settings["corners"]]
    if not corners or unknown:
        raise TisymError(f"corners {text!r}: {', '.join(unknown) or 'none given'} "
                         f"(known: {', '.join(settings['corners'])})")
    return corners


def cmd_char(args):
    from tisym.char import characterise, load_settings

    settings = load_settings()
    for corner in _corners(args.corners, settings):
        path = characterise(args.netlist, corner, args.build, settings)
        result = json.loads(path.read_text())
        print(f"{result['cell']}: {corner}, {result['points']} points in {result['seconds']} s -> {path}")


def cmd_liberty(args):
    from tisym.char import load_settings
    from tisym.char.liberty import lef_area, library

    settings = load_settings()
    command = f"tisym liberty --corners {args.corners} " + " ".join(args.cells)
    out = args.build / "lib"
    out.mkdir(parents=True, exist_ok=True)
    for corner in _corners(args.corners, settings):
        cells = []
        for name in args.cells:
            path = args.build / "char" / name / f"{corner}.json"
            if not path.is_file():
                raise TisymError(f"{path} is missing; run tisym char on {name} first")
            cells.append((json.loads(path.read_text()), lef_area(args.build / "lef" / f"{name}.lef")))
        text = library(corner, settings["corners"][corner], cells, command, settings["run"]["max_transition_ns"])
        target = out / f"{settings['corners'][corner]['library']}.lib"
        target.write_text(text)
        print(f"{corner}: {len(cells)} cells -> {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tisym")
    sub = parser.add_subparsers(dest="command", required=True)

    def common(p):
        p.add_argument("netlist", type=Path)
        p.add_argument("--build", default="build", type=Path, help="build folder (default build)")
        p.add_argument("--mirror", help="mirror pairs A:B,C:D for a netlist without *.MIRROR")

    p = sub.add_parser("place", help="fold and place the devices")
    common(p)
    p.add_argument("--template", default="hd272")
    p.add_argument("--solver", default="ortools")
    p.set_defaults(func=cmd_place)

    p = sub.add_parser("route", help="route the nets on the track grid")
    common(p)
    p.add_argument("--solver", default="z3")
    p.set_defaults(func=cmd_route)

    p = sub.add_parser("emit", help="write .mag, LEF and GDS")
    common(p)
    p.add_argument("--views", choices=("commit", "build"), default="commit",
                   help="commit: mag/ and lef/; build: build/mag/ and build/lef/")
    p.set_defaults(func=cmd_emit)

    p = sub.add_parser("char", help="characterise the extracted netlist at each corner")
    p.add_argument("netlist", type=Path)
    p.add_argument("--build", default="build", type=Path, help="build folder (default build)")
    p.add_argument("--corners", default="tt,ss")
    p.set_defaults(func=cmd_char)

    p = sub.add_parser("liberty", help="write one Liberty library per corner from the cells' char results")
    p.add_argument("cells", nargs="+")
    p.add_argument("--build", default="build", type=Path, help="build folder (default build)")
    p.add_argument("--corners", default="tt,ss")
    p.set_defaults(func=cmd_liberty)

    args = parser.parse_args(argv)
    try:
        return args.func(args) or 0
    except TisymError as err:
        print(f"tisym {args.command}: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
