import argparse
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import kit_sweep  # noqa: E402
from tisym.char import KIT_LIB, characterise, code_digest, kit_index, libread, load_settings, pdk_root  # noqa: E402
from tisym.char.libread import LibertyError  # noqa: E402
from tisym.char.liberty import library  # noqa: E402
from tisym.char.sim import CharError  # noqa: E402

KIT_LIBRARY = "sky130_fd_sc_hd"
SETTINGS = load_settings()
KIT_CORNERS = {name: corner["kit"] for name, corner in SETTINGS["corners"].items()}
WATCHED = ("tisym", "cells", "lib", "tech")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
GMIN = re.compile(r"^\.option\s+gmin\s*=\s*(\S+)\s*$", re.I | re.M)
RECORD = re.compile(r"^/\* tisym char (\{.*\}) \*/$")
RECORD_KEYS = ("extracted_sha256", "code_sha256", "run", "deck_gmin", "liberty_sha256")

# The kit's tables of one arc differ in the sixth digit of their index, so a
# lookup this close outside a table's range is taken at its edge.
CLAMP_RELATIVE = 1e-6

# A rise and fall energy sum that holds the load's CV2 grows by V2 per unit
# load, one that holds half of it by half of that; a sum that grows by more
# than this share of V2 across the middle row does not compare with the others.
LOAD_SHARE_LIMIT = 0.1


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
    kit: float | None
    liberty: float

    @property
    def ratio(self) -> float | None:
        """Ours over the kit cell by tisym char, or over the kit's Liberty where nothing was simulated."""
        base = self.liberty if self.kit is None else self.kit
        return self.ours / base if base else None


@dataclass
class Shares:
    total: float
    difference: float


@dataclass
class KitChar:
    cell: libread.Cell
    header: dict
    gmin: float
    path: Path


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
    gmin: float
    kit_gmin: float | None
    shares: dict[str, Shares]


def kit_liberty(corner: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    name = KIT_CORNERS.get(corner, f"{KIT_LIBRARY}__{corner}")
    return Path(root) / KIT_LIB / f"{name}.lib"


def kit_cdl() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.ref" / KIT_LIBRARY / "cdl" / f"{KIT_LIBRARY}.cdl"


# the kit cell by tisym char

def characterise_kit(name: str, corners: list[str], build: Path, settings=None, index=None) -> list[Path]:
    """tisym char of a kit cell's netlist in BUILD/extracted, which signoff extract writes, on the kit
    cell's own index unless one is given; its ports and pin directions come from the kit's CDL."""
    settings = settings or SETTINGS
    check_corners(corners, settings)
    path = kit_cdl()
    try:
        blocks = kit_sweep.subcircuits(path)
    except (OSError, UnicodeDecodeError) as err:
        raise CompareError(f"{path}: cannot read ({err})") from None
    if name not in blocks:
        raise CompareError(f"{path} has no subcircuit {name}")
    folder = Path(build) / "cdl"
    folder.mkdir(parents=True, exist_ok=True)
    cdl = kit_sweep.extract(blocks[name], name, name, folder)
    results = []
    for corner in corners:
        points = index or kit_index(pdk_root(), settings["corners"][corner], name)
        results.append(characterise(cdl, corner, build, settings, points))
    return results


def check_corners(corners: list[str], settings: dict):
    unknown = [corner for corner in corners if corner not in settings["corners"]]
    if not corners or unknown:
        raise CompareError(f"corners {','.join(corners)!r}: {', '.join(unknown) or 'none given'} "
                           f"(known: {', '.join(settings['corners'])})")


def deck_gmin(path: Path) -> float:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CompareError(f"{path}: cannot read the deck that tisym char ran ({err})") from None
    found = GMIN.findall(text)
    if len(found) != 1:
        raise CompareError(f"{path}: {'no' if not found else 'more than one'} .option gmin line")
    try:
        return float(found[0])
    except ValueError:
        raise CompareError(f"{path}: gmin {found[0]!r} is not a number") from None


def check_settings(found: dict, path: Path, settings: dict):
    """The run settings and char code that a char result or a kit cell's Liberty records, against
    those in use."""
    for key in ("run", "code_sha256"):
        if key not in found:
            raise CompareError(f"{path} records no {key}, so the settings and code that made it are unknown; "
                               f"make kit-compare makes it again")
    run = found["run"]
    if not isinstance(run, dict):
        raise CompareError(f"{path}: run {run!r} is not a table of settings")
    differ = sorted(key for key in run.keys() | settings["run"].keys() if run.get(key) != settings["run"].get(key))
    if differ:
        raise CompareError(f"{path} was taken with other run settings than the char settings "
                           f"({', '.join(differ)})")
    if found["code_sha256"] != code_digest():
        raise CompareError(f"{path} was made by other tisym char code than tisym/char/*.py holds now; "
                           f"make kit-compare makes it again")


def read_kit_char(build: Path, name: str, corner: str, settings=None) -> tuple[dict, float]:
    """The char result of a kit cell and the gmin of the deck that made it, checked against the
    corner, the extracted netlist and the char settings and code in use."""
    settings = settings or SETTINGS
    build = Path(build)
    path = build / "char" / name / f"{corner}.json"
    if not path.is_file():
        raise CompareError(f"{path} is missing; make kit-compare characterises {name} with tisym char")
    try:
        result = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise CompareError(f"{path}: cannot read ({err})") from None
    if not isinstance(result, dict):
        raise CompareError(f"{path}: not a char result")
    expected = settings["corners"][corner]
    for key, want in (("cell", name), ("corner", corner), ("process", expected["process"]),
                      ("vdd", expected["vdd"]), ("temp", expected["temp"])):
        if result.get(key) != want:
            raise CompareError(f"{path}: {key} {result.get(key)!r} where {want!r} was expected")
    check_settings(result, path, settings)

    netlist = build / "extracted" / f"{name}.spice"
    try:
        digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    except OSError as err:
        raise CompareError(f"{netlist}: cannot read the extracted netlist ({err.strerror})") from None
    if result.get("extracted_sha256") != digest:
        raise CompareError(f"{path} was made from another netlist than {netlist}")

    gmin = deck_gmin(build / "char" / name / corner / "char.sp")
    if not math.isclose(gmin, settings["run"]["gmin"], rel_tol=1e-9):
        raise CompareError(f"{path} was taken at gmin {gmin:g} S, where the char settings give "
                           f"{settings['run']['gmin']:g} S")
    return result, gmin


def sha256(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def stamp(head: str, record: dict, body: str) -> str:
    return f"{head}\n/* tisym char {json.dumps(record, sort_keys=True)} */\n{body}"


def read_record(path: Path) -> tuple[dict, str]:
    """The tisym char record on the second line of a kit cell's Liberty, and the text below it."""
    if not path.is_file():
        raise CompareError(f"{path} is missing; make kit-compare writes it from the kit cell's char result")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CompareError(f"{path}: cannot read ({err})") from None
    lines = text.split("\n", 2)
    match = RECORD.match(lines[1]) if len(lines) == 3 else None
    if not match:
        raise CompareError(f"{path}: no tisym char record on its second line")
    try:
        record = json.loads(match.group(1))
    except json.JSONDecodeError as err:
        raise CompareError(f"{path}: garbled tisym char record ({err})") from None
    missing = [key for key in RECORD_KEYS if key not in record] if isinstance(record, dict) else list(RECORD_KEYS)
    if missing:
        raise CompareError(f"{path}: the tisym char record lacks {', '.join(missing)}")
    return record, lines[2]


def kit_char_liberty(build: Path, name: str, corner: str, command: str, settings=None) -> str:
    """The Liberty of a kit cell's char result, written by tisym liberty's own code, under a record
    of the netlist, settings and code that made it."""
    settings = settings or SETTINGS
    result, gmin = read_kit_char(build, name, corner, settings)
    path = Path(build) / "char" / name / f"{corner}.json"
    # area is not simulated; the comparison takes the kit's from its Liberty
    try:
        text = library(corner, settings["corners"][corner], [(result, 0.0)], command,
                       settings["run"]["max_transition_ns"])
    except CharError as err:
        raise CompareError(f"{path}: {err}") from None
    except (KeyError, TypeError, IndexError, ValueError) as err:
        raise CompareError(f"{path}: not a char result ({type(err).__name__} {err})") from None
    body = text.partition("\n")[2]
    record = {"extracted_sha256": result["extracted_sha256"], "code_sha256": result["code_sha256"],
              "run": result["run"], "deck_gmin": gmin, "liberty_sha256": sha256(body)}
    head = f"/* generated by {command} from the char result of {name} at {corner}; do not edit */"
    return stamp(head, record, body)


def kit_char_path(folder: Path, name: str, corner: str) -> Path:
    return Path(folder) / f"{name}__{corner}.lib"


def read_kit_liberty(folder: Path, name: str, corner: str, settings=None) -> KitChar:
    """A kit cell's Liberty as kit_compare.py liberty wrote it, whose record must name the char
    settings and code in use and the text below it."""
    settings = settings or SETTINGS
    path = kit_char_path(folder, name, corner)
    record, body = read_record(path)
    if record["liberty_sha256"] != sha256(body):
        raise CompareError(f"{path} was changed after kit_compare.py liberty wrote it")
    check_settings(record, path, settings)
    gmin = record["deck_gmin"]
    if not isinstance(gmin, float) or not math.isclose(gmin, settings["run"]["gmin"], rel_tol=1e-9):
        raise CompareError(f"{path} was taken at gmin {gmin!r} S, where the char settings give "
                           f"{settings['run']['gmin']:g} S")
    try:
        cell = libread.read_cell(path, name)
        header = libread.header(path)
    except LibertyError as err:
        raise CompareError(str(err)) from None
    return KitChar(cell, header, gmin, path)


# comparison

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


def check_index(kit_char: libread.Table, kit: libread.Table, where: str):
    for name in ("index_1", "index_2"):
        found, want = getattr(kit_char, name), getattr(kit, name)
        if len(found) != len(want) or not all(math.isclose(a, b, rel_tol=CLAMP_RELATIVE)
                                              for a, b in zip(found, want)):
            raise CompareError(f"{where} is on another {name} than the kit's Liberty, so it was not taken "
                               f"at the kit cell's own points")


def energy(power, point: Point, where: str) -> float:
    """The rise and fall energy of the arc summed, in fJ."""
    return (lookup(power.rise_power, point, f"rise_power of {where}")
            + lookup(power.fall_power, point, f"fall_power of {where}")) * 1e3


def load_shares(power, points: list[Point], vdd: float, where: str) -> Shares:
    """How the rise and fall energy change together and apart from the first load to the last of
    the power table at the middle slew, each as a share of V2 per unit load."""
    loads = power.rise_power.index_2
    low = Point("first load", points[1].slew, loads[0])
    high = Point("last load", points[1].slew, loads[-1])
    edges = {}
    for point in (low, high):
        edges[point.name] = (lookup(power.rise_power, point, f"rise_power of {where}"),
                             lookup(power.fall_power, point, f"fall_power of {where}"))
    span = (high.load - low.load) * vdd * vdd
    (rise_low, fall_low), (rise_high, fall_high) = edges[low.name], edges[high.name]
    return Shares(((rise_high + fall_high) - (rise_low + fall_low)) / span,
                  ((rise_high - fall_high) - (rise_low - fall_low)) / span)


def check_share(shares: Shares, where: str):
    if not abs(shares.total) <= LOAD_SHARE_LIMIT:
        raise CompareError(f"the rise and fall energy of {where} sum to {shares.total:.3f} of V2 per unit load "
                           f"across the middle row, beyond {LOAD_SHARE_LIMIT:g}, so the sum holds a share of the "
                           f"load's CV2 and does not compare")


def compare(corner: str, path: Path, kit_path: Path, name: str, kit_name: str,
            kit_char: KitChar | None) -> Comparison:
    """Our cell against the kit cell by tisym char and in the kit's Liberty; without kit_char, the
    kit's column by tisym char stays empty."""
    ours_header = libread.header(path)
    kit_header = libread.header(kit_path)
    check_corner(ours_header, kit_header, path, kit_path)
    if kit_char is not None:
        check_corner(kit_char.header, kit_header, kit_char.path, kit_path)
    ours = libread.read_cell(path, name)
    kit = libread.read_cell(kit_path, kit_name)
    ours_in, ours_out = arc(ours)
    kit_in, kit_out = arc(kit)
    sources = {"ours": (ours, ours_in, ours_out, name), "liberty": (kit, kit_in, kit_out, kit_name)}
    if kit_char is not None:
        if arc(kit_char.cell) != (kit_in, kit_out):
            raise CompareError(f"{kit_char.path} has the arc {' to '.join(arc(kit_char.cell))} where "
                               f"{kit_path.name} has {kit_in} to {kit_out}")
        sources["kit"] = (kit_char.cell, kit_in, kit_out, f"{kit_name} by tisym char")
    timing = {key: cell.timing(output, related) for key, (cell, related, output, _) in sources.items()}
    power = {key: cell.power(output, related) for key, (cell, related, output, _) in sources.items()}
    if kit_char is not None:
        check_index(timing["kit"].cell_rise, timing["liberty"].cell_rise, str(kit_char.path))

    grid = timing["ours"].cell_rise
    middle = (len(grid.index_1) // 2, len(grid.index_2) // 2)
    points = [Point(label, grid.index_1[i], grid.index_2[j])
              for label, (i, j) in (("first", (0, 0)), ("middle", middle),
                                    ("last", (len(grid.index_1) - 1, len(grid.index_2) - 1)))]

    def figure(label, unit, point, value):
        found = {key: value(key) for key in sources}
        return Figure(label, unit, point, found["ours"], found.get("kit"), found["liberty"])

    def capacitance(key):
        cell, related, _, _ = sources[key]
        return cell.pin(related).capacitance * 1e3

    figures = [Figure("Area", "um2", "", ours.area, None, kit.area),
               figure("Input capacitance", "fF", "", capacitance)]
    for table, label in (("cell_rise", "Rise delay"), ("cell_fall", "Fall delay"),
                         ("rise_transition", "Rise slew"), ("fall_transition", "Fall slew")):
        for point in points:
            figures.append(figure(label, "ps", point.name, lambda key: lookup(
                getattr(timing[key], table), point, f"{table} of {sources[key][3]}") * 1e3))
    figures.append(figure("Energy, rise + fall", "fJ", "middle",
                          lambda key: energy(power[key], points[1], sources[key][3])))
    figures.append(figure("Leakage", "pW", "", lambda key: sources[key][0].cell_leakage_power * 1e3))

    vdd = ours_header["nom_voltage"]
    shares = {key: load_shares(power[key], points, vdd, sources[key][3]) for key in sources}
    for key, share in shares.items():
        check_share(share, sources[key][3])
    thresholds = tuple(kit_header[key] for key in ("input_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                                                   "slew_upper_threshold_pct_rise"))
    return Comparison(corner, name, kit_name, ours_header["library"], kit_header["library"], thresholds,
                      points, figures, SETTINGS["run"]["gmin"], kit_char.gmin if kit_char else None, shares)


# document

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


COLUMNS = ["Figure", "Point", "Ours", "Kit (tisym char)", "Ratio", "Kit's Liberty"]


def render(comparisons: list[Comparison], command: str, version: str) -> str:
    gmin = f"{SETTINGS['run']['gmin']:g}"
    out = [f".. generated by tools/kit_compare.py with ``{command}`` at commit {version}; do not edit",
           "",
           heading("Comparison with the kit", "="),
           "",
           paragraph(f"Each cell is set against its nearest cell of {KIT_LIBRARY}, and the kit cell is "
                     "characterised by tisym char as ours is. ``make kit-compare`` has ``signoff extract`` "
                     "write the kit cell's netlist from its layout with sign-off's Magic settings, cuts the "
                     "cell's subcircuit out of the kit's CDL for its ports and pin directions, and runs "
                     "``python tools/kit_compare.py char``, which takes tisym char at each corner on the kit "
                     "cell's own index, with the same models, driver, thresholds and gmin as ours. Our "
                     "figures are read from our committed Liberty in ``lib/``, which tisym char made. "
                     "``python tools/kit_compare.py liberty`` writes the kit cell's char result into Liberty "
                     "by the code of tisym liberty, one file a corner in ``doc/kit/``, which is committed, "
                     "and its figures are read from there as ours are. The figures of the kit's own Liberty, "
                     "whose origin is unknown, stand in a "
                     "column of their own. The ratio is ours over the kit cell by tisym char; area, which is "
                     "not simulated, is over the kit's Liberty."),
           "",
           paragraph("Delay and slew are looked up in the NLDM tables at three points of our cell's own "
                     "delay table index (the first, middle and last entry of input slew and output load) and "
                     "are interpolated in the kit's tables where the kit's index differs. The libraries of a "
                     "corner must agree in nominal voltage, temperature and measurement thresholds. The kit "
                     "cell's char result must be of that corner, of the netlist in the extraction folder and "
                     "of the char settings and code in use, at the settings' gmin, or its Liberty is not "
                     "written. The header of that Liberty records the run settings and the digests of the "
                     "netlist, the code and the tables, and no document is written unless the Liberty is on "
                     "the kit's index, names the settings and code in use and holds the tables that its "
                     "digest names."),
           "",
           paragraph("Energy is the sum of the rise and fall internal power of the output at the middle "
                     "point. tisym char takes from what the supplies deliver over each edge the leakage over "
                     "the edge's window, and the load's CV2 from the rising edge only, so that its sum is the "
                     "energy of one cycle less the load's CV2 and the leakage, and its rise less its fall "
                     "hardly changes with the load. The kit's Liberty does not say how it splits the energy. "
                     "Its rise less its fall grows with the load by about V2 per unit load, which is what "
                     "taking half of the load's CV2 from each edge gives, and its sum hardly changes, so that "
                     "it too is the energy of one cycle less the load's CV2; whether it holds the leakage is "
                     "not stated. The second table of each corner gives both slopes across the middle row of "
                     "input slew, from the first load to the last, as shares of V2 per unit load. A sum whose "
                     f"slope is beyond {LOAD_SHARE_LIMIT:g} holds part of the load's CV2 and stops the "
                     "comparison."),
           "",
           paragraph(f"Leakage is the cell leakage power, the mean over the input states. tisym char takes "
                     f"every simulation at gmin = {gmin} S (``[run] gmin`` of ``tech/char/sky130.toml``), for "
                     f"our cell and for the kit cell, whose gmin is read from the deck that ngspice ran. At "
                     f"which gmin the kit's Liberty was taken is unknown.")]
    pairs = []
    for comparison in comparisons:
        if (comparison.ours, comparison.kit) not in pairs:
            pairs.append((comparison.ours, comparison.kit))
    for ours, kit in pairs:
        out += ["", heading(f"{ours} and {kit}", "-")]
        for comparison in comparisons:
            if (comparison.ours, comparison.kit) != (ours, kit):
                continue
            if comparison.kit_gmin is None:
                raise CompareError(f"no char result of {kit} at {comparison.corner} to write")
            delay, lower, upper = (f"{value:g}" for value in comparison.thresholds)
            rows = [[f"{figure.name} ({figure.unit})", figure.point or "", number(figure.ours),
                     "" if figure.kit is None else number(figure.kit), ratio(figure.ratio), number(figure.liberty)]
                    for figure in comparison.figures]
            rows.append(["Gmin of the leakage (S)", "", f"{comparison.gmin:g}", f"{comparison.kit_gmin:g}", "",
                         "unknown"])
            sources = (("Ours", "ours"), ("Kit (tisym char)", "kit"), ("Kit's Liberty", "liberty"))
            out += ["", heading(f"Corner {comparison.corner}", "~"), "",
                    paragraph(f"Our figures come from {comparison.ours_library}, the kit's from "
                              f"{comparison.kit_library}, which both measure delay at {delay} % of the supply "
                              f"and slew from {lower} % to {upper} %, as tisym char does."), "",
                    table([["Point", "Input slew (ps)", "Load (fF)"]]
                          + [[point.name, number(point.slew * 1e3), number(point.load * 1e3)]
                             for point in comparison.points]),
                    "",
                    table([COLUMNS] + rows),
                    "",
                    table([["Energy against load", "Rise + fall (V2)", "Rise - fall (V2)"]]
                          + [[label, f"{comparison.shares[key].total:.3f}",
                              f"{comparison.shares[key].difference:.3f}"] for label, key in sources])]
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


def replace(path: Path, text: str):
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        partial.replace(path)
    except OSError as err:
        raise SystemExit(f"kit_compare: cannot write {path} ({err.strerror})") from None


def command(argv) -> str:
    return shlex.join(["python", "tools/kit_compare.py", *argv])


def document(args, argv, version: str) -> str:
    """The comparison from our Liberty, the kit cells' Liberty from tisym char and the kit's own."""
    comparisons = [compare(name, path, kit_liberty(name), ours, kit, read_kit_liberty(args.kit_liberty, kit, name))
                   for ours, kit in args.pair for name, path in args.corner]
    return render(comparisons, command(argv), version)


def write(args, argv) -> int:
    try:
        version = git(ROOT, "rev-parse", "--short", "HEAD").strip()
        changed = changes(ROOT)
        if changed and not args.allow_dirty:
            raise CompareError(f"{len(changed)} tracked files have uncommitted changes under "
                               f"{', '.join(WATCHED)} ({changed[0].strip()} first); commit them or give --allow-dirty")
        if changed:
            version += f" with uncommitted changes under {', '.join(WATCHED)}"
        text = document(args, argv, version)
    except (CompareError, LibertyError) as err:
        raise SystemExit(f"kit_compare: {err}") from None

    if args.out is None:
        sys.stdout.write(text)
    else:
        replace(args.out, text)
    return 0


def char(args) -> int:
    corners = [name for name in args.corners.split(",") if name]
    for name in args.cells:
        try:
            results = characterise_kit(name, corners, args.build)
        except (CompareError, CharError, LibertyError) as err:
            raise SystemExit(f"kit_compare: {err}") from None
        for result in results:
            found = json.loads(result.read_text())
            print(f"{name}: {found['corner']}, {found['points']} points in {found['seconds']} s -> {result}")
    return 0


def liberty(args, argv) -> int:
    corners = [name for name in args.corners.split(",") if name]
    try:
        check_corners(corners, SETTINGS)
        texts = {kit_char_path(args.out, name, corner): kit_char_liberty(args.build, name, corner, command(argv))
                 for name in args.cells for corner in corners}
    except CompareError as err:
        raise SystemExit(f"kit_compare: {err}") from None
    args.out.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        replace(path, text)
        print(path)
    return 0


def arguments(argv):
    parser = argparse.ArgumentParser(prog="kit_compare", description="compare our cells with the kit's")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("char", help="tisym char of kit cells on their extracted netlists and own index")
    p.add_argument("cells", nargs="+", help="kit cells, whose netlists signoff extract wrote into BUILD/extracted")
    p.add_argument("--build", type=Path, required=True, help="build folder of the kit cells")
    p.add_argument("--corners", default=",".join(SETTINGS["corners"]))

    p = sub.add_parser("liberty", help="write the kit cells' char results as Liberty, one file a cell and corner")
    p.add_argument("cells", nargs="+", help="kit cells characterised by kit_compare.py char")
    p.add_argument("--build", type=Path, required=True,
                   help="build folder of the kit cells (kit_compare.py char --build)")
    p.add_argument("--out", type=Path, required=True, help="folder of the Liberty files, doc/kit for the document")
    p.add_argument("--corners", default=",".join(SETTINGS["corners"]))

    p = sub.add_parser("write", help="write the comparison")
    p.add_argument("--out", type=Path, help="reStructuredText file to write (default standard output)")
    p.add_argument("--pair", type=pair, action="append", required=True, metavar="OURS:KIT",
                   help="our cell and the kit cell to set it against")
    p.add_argument("--corner", type=corner, action="append", required=True, metavar="CORNER=LIBERTY",
                   help=f"our Liberty file of a corner ({', '.join(KIT_CORNERS)})")
    p.add_argument("--kit-liberty", type=Path, required=True,
                   help="folder of the kit cells' Liberty from tisym char (kit_compare.py liberty --out)")
    p.add_argument("--allow-dirty", action="store_true",
                   help=f"write even with uncommitted changes under {', '.join(WATCHED)}")
    args = parser.parse_args(argv)
    if args.command == "write":
        unknown = [name for name, _ in args.corner if name not in SETTINGS["corners"]]
        if unknown:
            raise SystemExit(f"kit_compare: no corner {', '.join(unknown)} in the char settings "
                             f"({', '.join(SETTINGS['corners'])})")
    return args


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    args = arguments(argv)
    if args.command == "char":
        return char(args)
    if args.command == "liberty":
        return liberty(args, argv)
    return write(args, argv)


if __name__ == "__main__":
    sys.exit(main())
