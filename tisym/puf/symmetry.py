import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tisym import TisymError
from tisym.netlist import read_cdl

# femtofarads per unit of each SPICE suffix, matched in any case
SCALE = {"": 1e15, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0, "a": 1e-3}

VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([munpfa]?)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(?:^|\s)[$;].*")
INCLUDES = (".include", ".inc", ".lib")

# Sign-off writes the cell's nets under the schematic's names, and the ports on the
# .subckt line are those same names, so a port is matched to its net by name alone.
# With parasitics = "rc" a net is split into the port's node and pieces named
# NET__*, which carry its capacitance, so those pieces count for NET too.
PIECE = "__"


class SymmetryError(TisymError):
    pass


@dataclass
class Capacitor:
    name: str
    nodes: tuple[str, str]
    femtofarads: float
    line: int


@dataclass
class PairResult:
    nets: tuple[str, str]
    totals: tuple[float, float]     # fF
    share: float                    # difference over the larger total, in percent

    def text(self) -> str:
        (a, b), (first, second) = self.nets, self.totals
        return f"pair {a} {b}: {first:.5f} fF {second:.5f} fF {self.share:.4f} %"


def netlist_path(environ) -> Path:
    value = environ.get("SIGNOFF_NETLIST", "")
    if not value.strip():
        raise SymmetryError("SIGNOFF_NETLIST is not set; sign-off names the extracted netlist there")
    return Path(value)


def declared_pairs(cdl) -> list[tuple[str, str]]:
    cell = read_cdl(cdl)
    if not cell.mirror:
        raise SymmetryError(f"{cdl}: no mirror pairs (*.MIRROR), so there is nothing to compare")

    # a schematic net named like a piece would be summed into the declared net
    declared = {net for pair in cell.mirror for net in pair}
    for net in declared:
        for other in cell.nets():
            if other.casefold().startswith(net.casefold() + PIECE):
                raise SymmetryError(f"{cdl}: net {other} would be read as a piece of {net}")
    return cell.mirror


def read_limit(path, cell: str) -> float:
    path = Path(path)
    try:
        with path.open("rb") as file:
            limits = tomllib.load(file)
    except OSError as err:
        raise SymmetryError(f"{path}: cannot read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise SymmetryError(f"{path}: {err}") from None

    name = f"symmetry_{cell}"
    rows = [row for row in limits.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if not rows:
        raise SymmetryError(f"{path}: no [[spec]] row {name}")
    if len(rows) > 1:
        raise SymmetryError(f"{path}: [[spec]] row {name} is given {len(rows)} times")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise SymmetryError(f"{path}: [[spec]] row {name} has no numeric max")
    return float(limit)


def read_capacitors(path) -> list[Capacitor]:
    path = Path(path)
    capacitors = []
    subcircuits = 0
    for number, tokens in _cards(_read_text(path), path):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise _error(path, "a second .subckt; the extracted netlist must be flat", number)
        elif keyword in INCLUDES:
            raise _error(path, f"{tokens[0]} reads another file, whose capacitors would be missed", number)
        elif keyword.startswith("c"):
            capacitors.append(_capacitor(tokens, path, number))
    if not capacitors:
        raise _error(path, "no capacitor")
    return capacitors


def net_totals(capacitors, nets) -> dict[str, float]:
    declared = _folded(nets)
    totals = dict.fromkeys(declared.values(), 0.0)
    counts = dict.fromkeys(declared.values(), 0)

    # a capacitor between two declared nets counts for both, and once for each
    for capacitor in capacitors:
        owners = {_owner(node, declared) for node in capacitor.nodes} - {None}
        for net in owners:
            totals[net] += capacitor.femtofarads
            counts[net] += 1

    missing = [net for net, count in counts.items() if not count]
    if missing:
        raise SymmetryError(f"no capacitor touches {', '.join(missing)}")
    for net, total in totals.items():
        if total <= 0:
            raise SymmetryError(f"net {net} totals {total:g} fF; a net's capacitance must be positive")
    return totals


def compare(pairs, totals) -> list[PairResult]:
    results = []
    for a, b in pairs:
        first, second = totals[a], totals[b]
        # rounded once here, so that the list over the limit agrees with the printed figure
        share = round(100 * abs(first - second) / max(first, second), 4)
        results.append(PairResult((a, b), (first, second), share))
    return results


def over_limit(results, limit: float) -> list[PairResult]:
    return [result for result in results if result.share > limit]


def worst(results) -> PairResult:
    return max(results, key=lambda result: result.share)


def measure(netlist, pairs, limit: float) -> list[str]:
    if not pairs:
        raise SymmetryError("no mirror pairs to compare")
    nets = [net for pair in pairs for net in pair]
    capacitors = read_capacitors(netlist)
    try:
        totals = net_totals(capacitors, nets)
    except SymmetryError as err:
        raise SymmetryError(f"{netlist}: {err}") from None

    results = compare(pairs, totals)
    over = " ".join(f"{a}:{b}" for a, b in (result.nets for result in over_limit(results, limit)))
    lines = [result.text() for result in results]
    lines.append(f"over the limit of {limit:g} %: {over or 'none'}")
    lines.append(f"worst_pct = {worst(results).share:.4f}")
    return lines


def main(argv=None, environ=None) -> int:
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m tisym.puf.symmetry",
        description="capacitance of each mirrored net pair in $SIGNOFF_NETLIST",
    )
    parser.add_argument("cell")
    parser.add_argument("--cdl", type=Path, help="netlist with the *.MIRROR line (default cells/CELL.cdl)")
    parser.add_argument("--limits", type=Path, default=Path("signoff/tisym.limits.toml"),
                        help="limits with the [[spec]] row symmetry_CELL (default signoff/tisym.limits.toml)")
    args = parser.parse_args(argv)

    try:
        netlist = netlist_path(environ)
        pairs = declared_pairs(args.cdl or Path("cells") / f"{args.cell}.cdl")
        limit = read_limit(args.limits, args.cell)
        lines = measure(netlist, pairs, limit)
    except TisymError as err:
        print(f"symmetry {args.cell}: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _error(path: Path, message: str, line: int | None = None) -> SymmetryError:
    return SymmetryError(f"{path}: {message}" if line is None else f"{path}:{line}: {message}")


def _read_text(path: Path) -> str:
    if not path.exists():
        raise _error(path, "no such file")
    if not path.is_file():
        raise _error(path, "not a file")
    try:
        return path.read_text(encoding="utf-8")
    except OSError as err:
        raise _error(path, f"cannot read ({err.strerror})") from None
    except UnicodeDecodeError:
        raise _error(path, "not a text file") from None


def _cards(text: str, path: Path) -> list[tuple[int, list[str]]]:
    # a + line continues the last card, even across comment lines
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise _error(path, "continuation line with no card before it", number)
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((number, line.split()))
    return cards


def _capacitor(tokens: list[str], path: Path, number: int) -> Capacitor:
    if len(tokens) != 4:
        raise _error(path, f"capacitor card is not 'name node node value': {' '.join(tokens)}", number)
    name, first, second, text = tokens
    match = VALUE.fullmatch(text)
    value = float(match[1]) * SCALE[match[2].lower()] if match else math.nan
    if not math.isfinite(value):
        raise _error(path, f"capacitor {name} has value {text}, which is no capacitance", number)
    return Capacitor(name, (first, second), value, number)


def _folded(nets) -> dict[str, str]:
    # ngspice folds the case of node names, so S and s would be one node
    declared = {}
    for net in nets:
        other = declared.setdefault(net.casefold(), net)
        if other != net:
            raise SymmetryError(f"nets {other} and {net} are one node in SPICE")
    for key, net in declared.items():
        for other_key, other in declared.items():
            if other_key.startswith(key + PIECE):
                raise SymmetryError(f"net {other} would be read as a piece of {net}")
    return declared


def _owner(node: str, declared: dict[str, str]) -> str | None:
    folded = node.casefold()
    if folded in declared:
        return declared[folded]
    start = folded.find(PIECE)
    while start >= 0:
        if folded[:start] in declared:
            return declared[folded[:start]]
        start = folded.find(PIECE, start + 1)
    return None


if __name__ == "__main__":
    sys.exit(main())
