import argparse
import math
import os
import shlex
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisym.char import KIT_LIB, libread, load_settings  # noqa: E402
from tisym.char.libread import LibertyError  # noqa: E402

KIT_LIBRARY = "sky130_fd_sc_hd"
KIT_CORNERS = {name: corner["kit"] for name, corner in load_settings()["corners"].items()}
WATCHED = ("tisym", "cells", "lib", "tech")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")

# The kit's tables of one arc differ in the sixth digit of their index, so a
# lookup this close outside a table's range is taken at its edge.
CLAMP_RELATIVE = 1e-6


class CompareError(Exception):
    pass


@dataclass
class Point:
    name: str
    slew: float
    load: float


@dataclass
class Figure:
    name: str
    unit: str
    point: str
    ours: float
    kit: float

    @property
    def ratio(self) -> float | None:
        return self.ours / self.kit if self.kit else None


@dataclass
class Comparison:
    corner: str
    ours: str
    kit: str
    ours_library: str
    kit_library: str
    thresholds: tuple[float, float, float]
    points: list[Point]
    figures: list[Figure]


def kit_liberty(corner: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    name = KIT_CORNERS.get(corner, f"{KIT_LIBRARY}__{corner}")
    return Path(root) / KIT_LIB / f"{name}.lib"


def clamp(index: list[float], x: float) -> float:
    low, high = index[0], index[-1]
    if low - abs(low) * CLAMP_RELATIVE <= x < low:
        return low
    if high < x <= high + abs(high) * CLAMP_RELATIVE:
        return high
    return x


def lookup(table: libread.Table, point: Point, where: str) -> float:
    try:
        return table.at(clamp(table.index_1, point.slew), clamp(table.index_2, point.load))
    except LibertyError as err:
        raise CompareError(f"{where} at the {point.name} point: {err}") from None


def arc(cell: libread.Cell) -> tuple[str, str]:
    """The input and output pin of a cell with exactly one of each."""
    directions = {name: cell.pin(name).direction for name in cell.pins}
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise CompareError(f"cell {cell.name} has {len(inputs)} inputs and {len(outputs)} outputs, "
                           f"where the comparison needs one of each")
    return inputs[0], outputs[0]


def check_corner(ours: dict, kit: dict, path: Path, kit_path: Path):
    for key in ("nom_voltage", "nom_temperature"):
        if not math.isclose(ours[key], kit[key], rel_tol=1e-9, abs_tol=1e-9):
            raise CompareError(f"{path} has {key} {ours[key]:g} where {kit_path.name} has {kit[key]:g}")
    differ = [key for key in THRESHOLDS if not math.isclose(ours[key], kit[key], rel_tol=1e-9)]
    if differ:
        raise CompareError(f"{path} measures with other thresholds than {kit_path.name} ({', '.join(differ)})")


def compare(corner: str, path: Path, kit_path: Path, name: str, kit_name: str) -> Comparison:
    ours_header = libread.header(path)
    kit_header = libread.header(kit_path)
    check_corner(ours_header, kit_header, path, kit_path)
    ours = libread.read_cell(path, name)
    kit = libread.read_cell(kit_path, kit_name)
    ours_in, ours_out = arc(ours)
    kit_in, kit_out = arc(kit)
    ours_timing, kit_timing = ours.timing(ours_out, ours_in), kit.timing(kit_out, kit_in)
    ours_power, kit_power = ours.power(ours_out, ours_in), kit.power(kit_out, kit_in)

    grid = ours_timing.cell_rise
    middle = (len(grid.index_1) // 2, len(grid.index_2) // 2)
    points = [Point(label, grid.index_1[i], grid.index_2[j])
              for label, (i, j) in (("first", (0, 0)), ("middle", middle),
                                    ("last", (len(grid.index_1) - 1, len(grid.index_2) - 1)))]

    figures = [Figure("Area", "um2", "", ours.area, kit.area),
               Figure("Input capacitance", "fF", "", ours.pin(ours_in).capacitance * 1e3,
                      kit.pin(kit_in).capacitance * 1e3)]
    for table, label in (("cell_rise", "Rise delay"), ("cell_fall", "Fall delay"),
                         ("rise_transition", "Rise slew"), ("fall_transition", "Fall slew")):
        ours_table, kit_table = getattr(ours_timing, table), getattr(kit_timing, table)
        for point in points:
            figures.append(Figure(label, "ps", point.name, lookup(ours_table, point, f"{table} of {name}") * 1e3,
                                  lookup(kit_table, point, f"{table} of {kit_name}") * 1e3))

    def energy(power, cell):
        rise = lookup(power.rise_power, points[1], f"rise_power of {cell}")
        fall = lookup(power.fall_power, points[1], f"fall_power of {cell}")
        return (rise + fall) / 2 * 1e3

    figures.append(Figure("Energy per transition", "fJ", "middle", energy(ours_power, name),
                          energy(kit_power, kit_name)))
    figures.append(Figure("Leakage", "pW", "", ours.cell_leakage_power * 1e3, kit.cell_leakage_power * 1e3))
    thresholds = tuple(kit_header[key] for key in ("input_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                                                   "slew_upper_threshold_pct_rise"))
    return Comparison(corner, name, kit_name, ours_header["library"], kit_header["library"], thresholds,
                      points, figures)


def number(value: float) -> str:
    """Four significant digits without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def ratio(value: float | None) -> str:
    return "n/a" if value is None else f"{value:.3f}"


def table(rows: list[list[str]]) -> str:
    widths = [max(len(cell) for cell in column) for column in zip(*rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(rows[0]), rule, *(line(row) for row in rows[1:]), rule])


def paragraph(text: str) -> str:
    return textwrap.fill(text, width=79, break_long_words=False, break_on_hyphens=False)


def heading(text: str, mark: str) -> str:
    return f"{text}\n{mark * len(text)}"


def render(comparisons: list[Comparison], command: str, version: str) -> str:
    out = [f".. generated by tools/kit_compare.py with ``{command}`` at commit {version}; do not edit",
           "",
           heading("Comparison with the kit", "="),
           "",
           paragraph(f"Each cell is set against its nearest cell of {KIT_LIBRARY}, with the figures of both read "
           "from the Liberty files of one corner. Delay and slew are looked up in the NLDM tables at three "
           "points of our cell's own delay table index (the first, middle and last entry of input slew and "
           "output load) and are interpolated in the kit's tables where the kit's index differs. Energy per "
           "transition is the mean of the rise and fall internal power of the output at the middle point. "
           "Leakage is the cell leakage power, which tisym char takes at ngspice's default gmin, as sign-off's "
           "arcs check does, so that it holds the current of gmin's conductances as well. The ratio is ours "
           "over the kit's. The two libraries of a "
           "corner must agree in nominal voltage, temperature and measurement thresholds, or no document "
           "is written.")]
    pairs = []
    for comparison in comparisons:
        if (comparison.ours, comparison.kit) not in pairs:
            pairs.append((comparison.ours, comparison.kit))
    for ours, kit in pairs:
        out += ["", heading(f"{ours} and {kit}", "-")]
        for comparison in comparisons:
            if (comparison.ours, comparison.kit) != (ours, kit):
                continue
            delay, lower, upper = (f"{value:g}" for value in comparison.thresholds)
            out += ["", heading(f"Corner {comparison.corner}", "~"), "",
                    paragraph(f"The figures come from {comparison.ours_library} and {comparison.kit_library}, "
                              f"which both measure delay at {delay} % of the supply and slew from {lower} % "
                              f"to {upper} %."), "",
                    table([["Point", "Input slew (ps)", "Load (fF)"]]
                          + [[point.name, number(point.slew * 1e3), number(point.load * 1e3)]
                             for point in comparison.points]),
                    "",
                    table([["Figure", "Point", "Ours", "Kit", "Ratio"]]
                          + [[f"{figure.name} ({figure.unit})", figure.point or "", number(figure.ours),
                              number(figure.kit), ratio(figure.ratio)] for figure in comparison.figures])]
    return "\n".join(out) + "\n"


def git(root: Path, *command: str) -> str:
    run = subprocess.run(["git", *command], cwd=root, capture_output=True, text=True)
    if run.returncode:
        raise CompareError(f"git {' '.join(command)} failed: {run.stderr.strip()}")
    return run.stdout


def changes(root: Path) -> list[str]:
    """Changed tracked files under the folders that the Liberty files depend on."""
    return git(root, "status", "--porcelain", "--untracked-files=no", "--", *WATCHED).splitlines()


def pair(text: str) -> tuple[str, str]:
    ours, colon, kit = text.partition(":")
    if not colon or not ours or not kit:
        raise argparse.ArgumentTypeError(f"{text!r} is not OURS:KIT")
    return ours, kit


def corner(text: str) -> tuple[str, Path]:
    name, equals, path = text.partition("=")
    if not equals or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LIBERTY")
    return name, Path(path)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="kit_compare", description="compare our cells with the kit's in Liberty")
    parser.add_argument("--out", type=Path, help="reStructuredText file to write (default standard output)")
    parser.add_argument("--pair", type=pair, action="append", required=True, metavar="OURS:KIT",
                        help="our cell and the kit cell to set it against")
    parser.add_argument("--corner", type=corner, action="append", required=True, metavar="CORNER=LIBERTY",
                        help=f"our Liberty file of a corner ({', '.join(KIT_CORNERS)} or a kit corner name)")
    parser.add_argument("--allow-dirty", action="store_true",
                        help=f"write even with uncommitted changes under {', '.join(WATCHED)}")
    args = parser.parse_args(argv)

    try:
        version = git(ROOT, "rev-parse", "--short", "HEAD").strip()
        changed = changes(ROOT)
        if changed and not args.allow_dirty:
            raise CompareError(f"{len(changed)} tracked files have uncommitted changes under "
                               f"{', '.join(WATCHED)} ({changed[0].strip()} first); commit them or give --allow-dirty")
        if changed:
            version += f" with uncommitted changes under {', '.join(WATCHED)}"
        comparisons = [compare(name, path, kit_liberty(name), ours, kit)
                       for ours, kit in args.pair for name, path in args.corner]
    except (CompareError, LibertyError) as err:
        raise SystemExit(f"kit_compare: {err}") from None

    text = render(comparisons, shlex.join(["python", "tools/kit_compare.py", *argv]), version)
    if args.out is None:
        sys.stdout.write(text)
        return 0
    partial = args.out.with_name(args.out.name + ".partial")
    try:
        partial.write_text(text)
        partial.replace(args.out)
    except OSError as err:
        raise SystemExit(f"kit_compare: cannot write {args.out} ({err.strerror})") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
