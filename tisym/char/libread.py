import bisect
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from tisym import TisymError


class LibertyError(TisymError):
    def __init__(self, message: str, line: int | None = None, source: str | None = None):
        self.message = message
        self.line = line
        self.source = source
        if source is None:
            where = f"line {line}" if line is not None else ""
        else:
            where = source if line is None else f"{source}:{line}"
        super().__init__(f"{where}: {message}" if where else message)


TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"[^"\\\n]*(?:\\.[^"\\\n]*)*")
  | (?P<open_string>")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokens(text: str, source: str | None = None, line: int = 1) -> list[Token]:
    found = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind in ("newline", "continuation"):
            line += 1
        elif kind == "comment":
            line += value.count("\n")
        elif kind == "open_comment":
            raise LibertyError("comment is not closed", line, source)
        elif kind == "open_string":
            raise LibertyError("string is not closed on its line", line, source)
        elif kind == "other":
            raise LibertyError(f"unexpected character {value!r}", line, source)
        elif kind == "string":
            inner = value[1:-1]
            breaks = inner.count("\n")
            inner = re.sub(r"\\[ \t\r]*\n", "", inner).replace('\\"', '"')
            found.append(Token("string", inner, line))
            line += breaks
        elif kind != "space":
            found.append(Token(value if kind == "punctuation" else "word", value, line))
    return found


@dataclass
class Group:
    kind: str
    args: list[str] = field(default_factory=list)
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0
    source: str | None = None

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def label(self) -> str:
        return f"{self.kind} ({', '.join(self.args)})"

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind: str, name: str | None = None) -> "Group":
        """The one child group of that kind, and with that first argument when a name is given."""
        matches = [group for group in self.all(kind) if name is None or name in group.args]
        if len(matches) != 1:
            wanted = f"{kind} ({name})" if name is not None else kind
            count = "no" if not matches else f"{len(matches)} groups"
            raise LibertyError(f"{self.label()} has {count} {wanted}", self.line, self.source)
        return matches[0]

    def attribute(self, key: str) -> str:
        if key not in self.attributes:
            raise LibertyError(f"{self.label()} has no attribute {key}", self.line, self.source)
        return self.attributes[key]

    def number(self, key: str) -> float:
        return _number(self.attribute(key), f"{key} of {self.label()}", self.line, self.source)


def _number(text: str, what: str, line: int | None, source: str | None) -> float:
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{what} is not a number ({text!r})", line, source) from None


class _Parser:
    def __init__(self, text: str, source: str | None, line: int):
        self.source = source
        self.tokens = tokens(text, source, line)
        self.position = 0
        self.last_line = text.count("\n") + line

    def fail(self, message: str, line: int | None):
        raise LibertyError(message, line, self.source)

    def next(self) -> Token | None:
        if self.position == len(self.tokens):
            return None
        token = self.tokens[self.position]
        self.position += 1
        return token

    def body(self, group: Group | None):
        """Statements up to the closing brace of group, or to the end of text at the top."""
        statements = []
        while True:
            token = self.next()
            if token is None:
                if group is not None:
                    self.fail(f"end of text inside {group.label()} opened on line {group.line}", self.last_line)
                return statements
            if token.kind == "}":
                if group is None:
                    self.fail("'}' closes no group", token.line)
                return statements
            if token.kind != "word":
                self.fail(f"expected a name, found {token.text!r}", token.line)
            statements.append(self.statement(token))

    def statement(self, name: Token):
        token = self.next()
        if token is None:
            self.fail(f"end of text after {name.text}", self.last_line)
        if token.kind == ":":
            value = self.next()
            if value is None or value.kind not in ("word", "string"):
                self.fail(f"attribute {name.text} has no value", value.line if value else self.last_line)
            end = self.next()
            if end is None or end.kind != ";":
                self.fail(f"missing ';' after attribute {name.text}", value.line)
            return ("simple", name.text, value.text)
        if token.kind != "(":
            self.fail(f"expected ':' or '(' after {name.text}, found {token.text!r}", token.line)

        args = []
        while True:
            token = self.next()
            if token is None:
                self.fail(f"end of text inside the arguments of {name.text}", self.last_line)
            if token.kind == ")" and not args:
                break
            if token.kind not in ("word", "string"):
                self.fail(f"expected an argument of {name.text}, found {token.text!r}", token.line)
            args.append(token.text)
            token = self.next()
            if token is None:
                self.fail(f"end of text inside the arguments of {name.text}", self.last_line)
            if token.kind == ")":
                break
            if token.kind != ",":
                self.fail(f"expected ',' or ')' in the arguments of {name.text}, found {token.text!r}",
                          token.line)

        close = token
        token = self.next()
        if token is not None and token.kind == "{":
            group = Group(name.text, args, line=name.line, source=self.source)
            for statement in self.body(group):
                if statement[0] == "simple":
                    group.attributes[statement[1]] = statement[2]
                elif statement[0] == "complex":
                    group.complex.setdefault(statement[1], []).append(statement[2])
                else:
                    group.groups.append(statement[1])
            return ("group", group)
        if token is None or token.kind != ";":
            self.fail(f"missing ';' after {name.text} (...)", close.line)
        return ("complex", name.text, args)


def parse(text: str, source: str | None = None, line: int = 1) -> Group:
    """The one group of a Liberty text; source and line place error messages in a larger file."""
    parser = _Parser(text, source, line)
    statements = parser.body(None)
    if len(statements) != 1 or statements[0][0] != "group":
        raise LibertyError(f"expected exactly one group at the top, found {len(statements)} statements",
                           line, source)
    return statements[0][1]


# tables

def locate(index, x: float) -> tuple[int, int]:
    """(i, i + 1) with index[i] < x < index[i + 1], or (i, i) when x equals index[i]."""
    if not index or not index[0] <= x <= index[-1]:
        span = f"{index[0]:g} to {index[-1]:g}" if index else "empty"
        raise LibertyError(f"{x:g} is outside the index ({span})")
    upper = bisect.bisect_left(index, x)
    if index[upper] == x:
        return upper, upper
    return upper - 1, upper


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def __post_init__(self):
        for name in ("index_1", "index_2"):
            index = getattr(self, name)
            if not index:
                raise LibertyError(f"{name} is empty")
            for lower, upper in zip(index, index[1:]):
                if not lower < upper:
                    raise LibertyError(f"{name} is not strictly increasing at {lower:g}, {upper:g}")
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            shape = "x".join(str(len(row)) for row in self.values)
            raise LibertyError(f"values ({len(self.values)} rows of {shape}) do not match "
                               f"the index ({len(self.index_1)}x{len(self.index_2)})")

    def at(self, x: float, y: float) -> float:
        """The value at index_1 x and index_2 y, bilinear between grid points."""
        try:
            i0, i1 = locate(self.index_1, x)
            j0, j1 = locate(self.index_2, y)
        except LibertyError as err:
            raise LibertyError(f"table lookup at ({x:g}, {y:g}): {err}") from None
        s = 0.0 if i0 == i1 else (x - self.index_1[i0]) / (self.index_1[i1] - self.index_1[i0])
        t = 0.0 if j0 == j1 else (y - self.index_2[j0]) / (self.index_2[j1] - self.index_2[j0])
        v = self.values
        low = v[i0][j0] if j0 == j1 else v[i0][j0] + t * (v[i0][j1] - v[i0][j0])
        if i0 == i1:
            return low
        high = v[i1][j0] if j0 == j1 else v[i1][j0] + t * (v[i1][j1] - v[i1][j0])
        return low + s * (high - low)

    def scaled(self, index_1: float, index_2: float, values: float) -> "Table":
        if index_1 == index_2 == values == 1.0:
            return self
        return Table([x * index_1 for x in self.index_1], [y * index_2 for y in self.index_2],
                     [[value * values for value in row] for row in self.values])


def _numbers(text: str, what: str, group: Group) -> list[float]:
    return [_number(part.strip(), what, group.line, group.source) for part in text.split(",") if part.strip()]


# units

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
POWER_UNITS = {"pw": 1e-3, "nw": 1.0, "uw": 1e3, "mw": 1e6, "w": 1e9}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0}
TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


def _unit(text: str, scale: dict[str, float], key: str, group: Group) -> float:
    match = re.fullmatch(r"\s*(1|10|100)\s*([a-zA-Z]+)\s*", text)
    if not match or match.group(2).lower() not in scale:
        raise LibertyError(f"{key} {text!r} is not a known unit", group.line, group.source)
    return int(match.group(1)) * scale[match.group(2).lower()]


@dataclass
class Units:
    """Factors from the library's units to ns, pF, nW, V and pJ."""
    time: float
    capacitance: float
    leakage: float
    voltage: float

    @property
    def energy(self) -> float:
        return self.voltage ** 2 * self.capacitance


def units(library: Group) -> Units:
    load = library.complex.get("capacitive_load_unit")
    if not load or len(load[0]) != 2:
        raise LibertyError(f"{library.label()} has no capacitive_load_unit (value, unit)",
                           library.line, library.source)
    value, unit = load[0]
    if unit.lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"capacitive_load_unit {unit!r} is not pf or ff", library.line, library.source)
    return Units(
        time=_unit(library.attribute("time_unit"), TIME_UNITS, "time_unit", library),
        capacitance=_number(value, "capacitive_load_unit", library.line, library.source)
        * CAPACITANCE_UNITS[unit.lower()],
        leakage=_unit(library.attribute("leakage_power_unit"), POWER_UNITS, "leakage_power_unit", library),
        voltage=_unit(library.attribute("voltage_unit"), VOLTAGE_UNITS, "voltage_unit", library),
    )


# file scan

SCAN = re.compile(r'[{}]|"[^"\\\n]*(?:\\.[^"\\\n]*)*"|/\*.*?\*/|"|/\*', re.DOTALL)
GROUP_HEAD = re.compile(r'(\w+)\s*\(\s*"?([^"()]*?)"?\s*\)\s*\Z')


@dataclass
class _Index:
    text: str
    header_end: int
    cells: dict[str, tuple[int, int]]


# the kit's corner files are 13 MB each, so only the last few are kept
_INDEX_CACHE: dict[tuple[str, int, int], _Index] = {}
CACHED_FILES = 4


def _index(path: Path) -> _Index:
    """Where the header ends and where each cell group lies, from one pass of brace counting."""
    try:
        status = os.stat(path)
        key = (str(Path(path).resolve()), status.st_mtime_ns, status.st_size)
        if key in _INDEX_CACHE:
            return _INDEX_CACHE[key]
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise LibertyError(f"cannot read the Liberty file ({err.strerror or err})", source=str(path)) from None

    def line_of(offset):
        return text.count("\n", 0, offset) + 1

    depth = 0
    header_end = None
    cells = {}
    opened = None
    for match in SCAN.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
            if depth == 2:
                head = GROUP_HEAD.search(text, max(0, match.start() - 400), match.start())
                opened = (head.group(1), head.group(2).strip(), head.start()) if head else None
                if opened and opened[0] == "cell" and header_end is None:
                    header_end = opened[2]
        elif token == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError("'}' closes no group", line_of(match.start()), str(path))
            if depth == 1 and opened and opened[0] == "cell":
                if opened[1] in cells:
                    raise LibertyError(f"cell {opened[1]} is defined twice", line_of(opened[2]), str(path))
                cells[opened[1]] = (opened[2], match.end())
                opened = None
        elif token == '"':
            raise LibertyError("string is not closed on its line", line_of(match.start()), str(path))
        elif token == "/*":
            raise LibertyError("comment is not closed", line_of(match.start()), str(path))
    if depth:
        raise LibertyError(f"end of text inside {depth} open groups", line_of(len(text)), str(path))

    index = _Index(text, len(text) if header_end is None else header_end, cells)
    while len(_INDEX_CACHE) >= CACHED_FILES:
        del _INDEX_CACHE[next(iter(_INDEX_CACHE))]
    _INDEX_CACHE[key] = index
    return index


def _library(path: Path, index: _Index) -> Group:
    head = index.text[:index.header_end]
    if index.header_end < len(index.text):
        head += "}"
    return parse(head, str(path))


def header(path) -> dict:
    """The library's name, units, nominal corner and measurement thresholds."""
    path = Path(path)
    library = _library(path, _index(path))
    if library.kind != "library":
        raise LibertyError(f"the top group is {library.kind}, not library", library.line, str(path))
    factors = units(library)
    result = {
        "library": library.name,
        "time_unit": library.attribute("time_unit"),
        "capacitive_load_unit": factors.capacitance,
        "leakage_power_unit": library.attribute("leakage_power_unit"),
        "voltage_unit": library.attribute("voltage_unit"),
        "nom_voltage": library.number("nom_voltage"),
        "nom_temperature": library.number("nom_temperature"),
    }
    conditions = library.attributes.get("default_operating_conditions")
    if conditions is None:
        groups = library.all("operating_conditions")
        if len(groups) != 1:
            raise LibertyError("no default_operating_conditions and not exactly one operating_conditions group",
                               library.line, str(path))
        conditions = groups[0].name
    result["operating_conditions"] = conditions
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        result[key] = library.number(key)
    return result


# cells

class Pin:
    def __init__(self, group: Group, cell: "Cell"):
        self.group = group
        self.cell = cell
        self.name = group.name

    def _value(self, key: str, scale: float) -> float:
        return self.group.number(key) * scale

    @property
    def direction(self) -> str:
        return self.group.attribute("direction")

    @property
    def function(self) -> str:
        return self.group.attribute("function")

    @property
    def capacitance(self) -> float:
        return self._value("capacitance", self.cell.units.capacitance)

    @property
    def rise_capacitance(self) -> float:
        return self._value("rise_capacitance", self.cell.units.capacitance)

    @property
    def fall_capacitance(self) -> float:
        return self._value("fall_capacitance", self.cell.units.capacitance)

    @property
    def max_transition(self) -> float:
        return self._value("max_transition", self.cell.units.time)

    @property
    def max_capacitance(self) -> float:
        return self._value("max_capacitance", self.cell.units.capacitance)


class _Arc:
    """Tables of one timing or internal_power group, read on first use."""

    def __init__(self, group: Group, cell: "Cell", value_scale: float):
        self.group = group
        self.cell = cell
        self.value_scale = value_scale

    def table(self, kind: str) -> Table:
        group = self.group.find(kind)
        factors = self.cell.units
        index_1 = group.complex.get("index_1")
        index_2 = group.complex.get("index_2")
        template = self.cell.template(group.name) if group.name and group.name != "scalar" else None
        if template is not None:
            variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
            if variables[0] not in TRANSITION_VARIABLES or variables[1] != LOAD_VARIABLE:
                raise LibertyError(f"template {template.name} has variables {variables[0]}, {variables[1]}, "
                                   f"not input transition and output load", template.line, template.source)
            index_1 = index_1 or template.complex.get("index_1")
            index_2 = index_2 or template.complex.get("index_2")
        values = group.complex.get("values")
        if not index_1 or not index_2 or not values:
            raise LibertyError(f"{group.label()} lacks index_1, index_2 or values", group.line, group.source)
        try:
            table = Table(_numbers(",".join(index_1[-1]), "index_1", group),
                          _numbers(",".join(index_2[-1]), "index_2", group),
                          [_numbers(row, "values", group) for row in values[-1]])
        except LibertyError as err:
            if err.line is not None:
                raise
            raise LibertyError(f"{group.label()}: {err.message}", group.line, group.source) from None
        return table.scaled(factors.time, factors.capacitance, self.value_scale)


class Timing(_Arc):
    @property
    def timing_sense(self) -> str:
        return self.group.attribute("timing_sense")

    @property
    def timing_type(self) -> str:
        return self.group.attribute("timing_type")

    @property
    def cell_rise(self) -> Table:
        return self.table("cell_rise")

    @property
    def cell_fall(self) -> Table:
        return self.table("cell_fall")

    @property
    def rise_transition(self) -> Table:
        return self.table("rise_transition")

    @property
    def fall_transition(self) -> Table:
        return self.table("fall_transition")


class Power(_Arc):
    @property
    def rise_power(self) -> Table:
        return self.table("rise_power")

    @property
    def fall_power(self) -> Table:
        return self.table("fall_power")


class Cell:
    """One cell group with its library's templates, every figure in ns, pF, nW and pJ."""

    def __init__(self, group: Group, library: Group):
        self.group = group
        self.name = group.name
        self.library = library
        self.units = units(library)

    def template(self, name: str) -> Group:
        for kind in ("lu_table_template", "power_lut_template"):
            for group in self.library.all(kind):
                if group.name == name:
                    return group
        raise LibertyError(f"template {name} is not defined in library {self.library.name}",
                           self.library.line, self.library.source)

    @property
    def area(self) -> float:
        return self.group.number("area")

    @property
    def cell_leakage_power(self) -> float:
        return self.group.number("cell_leakage_power") * self.units.leakage

    @property
    def leakage(self) -> list[tuple[str, float]]:
        groups = self.group.all("leakage_power")
        if not groups:
            raise LibertyError(f"cell {self.name} has no leakage_power group", self.group.line, self.group.source)
        return [(group.attributes.get("when", ""), group.number("value") * self.units.leakage) for group in groups]

    @property
    def pins(self) -> list[str]:
        return [name for group in self.group.all("pin") for name in group.args]

    def pin(self, name: str) -> Pin:
        return Pin(self.group.find("pin", name), self)

    def _related(self, output: str, kind: str, related: str) -> Group:
        pin = self.group.find("pin", output)
        matches = [group for group in pin.all(kind) if related in group.attributes.get("related_pin", "").split()]
        if len(matches) != 1:
            count = "no" if not matches else f"{len(matches)}"
            raise LibertyError(f"pin {output} of cell {self.name} has {count} {kind} groups related to {related}",
                               pin.line, pin.source)
        return matches[0]

    def timing(self, output: str, related: str) -> Timing:
        return Timing(self._related(output, "timing", related), self, self.units.time)

    def power(self, output: str, related: str) -> Power:
        return Power(self._related(output, "internal_power", related), self, self.units.energy)

    def first_timing(self) -> Timing:
        """The first timing group of the first output pin that has one."""
        for group in self.group.all("pin"):
            if group.attributes.get("direction") == "output" and group.all("timing"):
                return Timing(group.all("timing")[0], self, self.units.time)
        raise LibertyError(f"cell {self.name} has no output pin with a timing group", self.group.line,
                           self.group.source)


def read_cell(path, cell: str) -> Cell:
    """One cell of a Liberty file, parsed alone with the library header."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"cannot read cell {cell}, the file is missing", source=str(path))
    index = _index(path)
    if cell not in index.cells:
        raise LibertyError(f"no cell {cell}", source=str(path))
    start, end = index.cells[cell]
    group = parse(index.text[start:end], str(path), index.text.count("\n", 0, start) + 1)
    if group.kind != "cell" or group.name != cell:
        raise LibertyError(f"expected cell {cell}, found {group.label()}", group.line, str(path))
    return Cell(group, _library(path, index))
