import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tisym import TisymError

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

KIT_PREFIX = "sky130_fd_pr__"
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
}
DIRECTIONS = ("I", "O", "B", "P", "G")
SIZE_LIMITS = (0.01, 1000.0)

# metres per unit of each accepted suffix
SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "um": 1e-6, "n": 1e-9}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
INLINE_COMMENT = re.compile(r"(?:^|\s)\$.*")


class NetlistError(TisymError):
    pass


@dataclass
class Device:
    name: str          # instance name as written, e.g. "MN1" or "X0"
    kind: str          # "nfet" or "pfet"
    model: str         # full kit name, e.g. "sky130_fd_pr__nfet_01v8"
    drain: str
    gate: str
    source: str
    body: str
    w: float           # total width in um (per-finger width times nf times mult)
    l: float           # um
    line: int          # line number of the device card


@dataclass
class Cell:
    name: str
    ports: list[str]                    # in subcircuit order
    directions: dict[str, str]          # port -> "I", "O", "B", "P" or "G" from *.PININFO
    devices: list[Device]
    mirror: list[tuple[str, str]] = field(default_factory=list)
    path: Path | None = None

    @property
    def signal_ports(self) -> list[str]:
        return [p for p in self.ports if p not in SUPPLIES]

    def nets(self) -> list[str]:
        seen = []
        for d in self.devices:
            for n in (d.drain, d.gate, d.source, d.body):
                if n not in seen:
                    seen.append(n)
        return seen



@dataclass
class _Subckt:
    name: str
    ports: list[str]
    line: int
    cards: list[tuple[int, list[str]]]


class _Source:
    def __init__(self, path: Path):
        self.path = path

    def error(self, message: str, line: int | None = None) -> NetlistError:
        if line is None:
            return NetlistError(f"{self.path}: {message}")
        return NetlistError(f"{self.path}:{line}: {message}")


def read_cdl(path, subckt: str | None = None, mirror: str | None = None) -> Cell:
    path = Path(path)
    source = _Source(path)
    text = _read_text(path, source)
    blocks = _subcircuits(_logical_lines(text, source), source)
    block = _select(blocks, subckt, path, source)

    ports = _ports(block, source)
    devices = []
    directions = {}
    file_pairs = []
    mirror_line = None
    for number, tokens in block.cards:
        keyword = tokens[0].upper()
        if keyword == "*.PININFO":
            _pininfo(tokens[1:], ports, directions, number, source)
        elif keyword == "*.MIRROR":
            file_pairs += [(pair, number) for pair in _pairs(tokens[1:], source, number)]
            mirror_line = mirror_line or number
        elif keyword[0] in "MX":
            devices.append(_device(tokens, number, source))
        elif keyword.startswith("*"):
            continue
        elif keyword.startswith("."):
            raise source.error(f"unsupported card {tokens[0]}", number)
        else:
            raise source.error(f"unknown device {tokens[0]}", number)

    _check_connections(block, ports, devices, source)
    pairs = _mirror(file_pairs, mirror_line, mirror, devices, source)
    return Cell(
        name=block.name,
        ports=ports,
        directions=directions,
        devices=devices,
        mirror=pairs,
        path=path,
    )


def _read_text(path: Path, source: _Source) -> str:
    if not path.exists():
        raise source.error("no such file")
    if not path.is_file():
        raise source.error("not a file")
    try:
        data = path.read_bytes()
    except OSError as err:
        raise source.error(f"cannot read ({err.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as err:
        line = data.count(b"\n", 0, err.start) + 1
        raise source.error(f"not a text file (byte 0x{data[err.start]:02x})", line) from None


def _logical_lines(text: str, source: _Source) -> list[tuple[int, list[str]]]:
    # a + line continues the last card, even across comment lines, as in SPICE
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise source.error("continuation line with no card before it", number)
            lines[-1][1].extend(line[1:].split())
            continue
        if line.upper().startswith("*.SCALE"):
            raise source.error("*.SCALE is not supported; sizes carry their own unit", number)
        if line.startswith("*") and not line.startswith("*."):
            continue
        lines.append((number, line.split()))
    return lines


def _subcircuits(lines, source: _Source) -> list[_Subckt]:
    blocks = []
    current = None
    for number, tokens in lines:
        keyword = tokens[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise source.error(f".SUBCKT inside .SUBCKT {current.name}", number)
            if len(tokens) < 2:
                raise source.error(".SUBCKT with no name", number)
            current = _Subckt(tokens[1], tokens[2:], number, [])
        elif keyword == ".ENDS":
            if current is None:
                raise source.error(".ENDS with no .SUBCKT", number)
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise source.error(f".ENDS {tokens[1]} closes .SUBCKT {current.name}", number)
            blocks.append(current)
            current = None
        elif keyword == ".END":
            break
        elif current is None:
            if keyword.startswith("*."):
                continue
            raise source.error(f"{tokens[0]} outside .SUBCKT", number)
        else:
            current.cards.append((number, tokens))
    if current is not None:
        raise source.error(f"unterminated .SUBCKT {current.name}: no .ENDS", current.line)
    if not blocks:
        raise source.error("no .SUBCKT")
    return blocks


def _select(blocks: list[_Subckt], subckt: str | None, path: Path, source: _Source) -> _Subckt:
    names = [b.name for b in blocks]
    listing = ", ".join(names[:8]) + (f" and {len(names) - 8} more" if len(names) > 8 else "")
    if subckt is not None:
        chosen = [b for b in blocks if b.name == subckt]
        if not chosen:
            raise source.error(f"no .SUBCKT {subckt}; the file holds {listing}")
    elif len(blocks) == 1:
        chosen = blocks
    else:
        chosen = [b for b in blocks if b.name == path.stem]
        if not chosen:
            raise source.error(f"several subcircuits ({listing}); name one")
    if len(chosen) > 1:
        raise source.error(f".SUBCKT {chosen[0].name} is defined twice", chosen[1].line)
    return chosen[0]


def _ports(block: _Subckt, source: _Source) -> list[str]:
    ports = []
    for port in block.ports:
        if "=" in port:
            raise source.error(f"subcircuit parameter {port} is not supported", block.line)
        if port in ports:
            raise source.error(f"port {port} listed twice", block.line)
        ports.append(port)
    return ports


def _pininfo(tokens, ports, directions, number, source: _Source):
    for token in tokens:
        port, _, direction = token.rpartition(":")
        direction = direction.upper()
        if not port or direction not in DIRECTIONS:
            raise source.error(f"malformed *.PININFO entry {token}", number)
        if port not in ports:
            raise source.error(f"*.PININFO names {port}, which is not a port", number)
        if port in directions:
            raise source.error(f"*.PININFO gives port {port} twice", number)
        directions[port] = direction


def _pairs(tokens, source: _Source, number: int | None = None) -> list[tuple[str, str]]:
    pairs = []
    for token in tokens:
        parts = token.split(":")
        if len(parts) != 2 or not all(parts):
            raise source.error(f"malformed mirror pair {token}", number)
        pairs.append((parts[0], parts[1]))
    return pairs


def _model(name: str) -> tuple[str, bool] | None:
    """The full model name and whether the card uses the kit's bare names."""
    full = name.lower()
    if full in MODELS:
        return full, False
    if KIT_PREFIX + full in MODELS:
        return KIT_PREFIX + full, True
    return None


def _device(tokens, number, source: _Source) -> Device:
    name = tokens[0]
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" not in token:
            if parameters:
                raise source.error(f"malformed parameter {token} on {name}", number)
            if token != "/":
                positional.append(token)
            continue
        key, _, value = token.partition("=")
        if not key or not value:
            raise source.error(f"malformed parameter {token} on {name}", number)
        if key.lower() in parameters:
            raise source.error(f"parameter {key} given twice on {name}", number)
        parameters[key.lower()] = (key, value)

    if not positional:
        raise source.error(f"unknown device {name}: no model", number)
    found = _model(positional[-1])
    if found is None:
        raise source.error(f"unknown device {positional[-1]} on {name}", number)
    model, kit_dialect = found
    nets = positional[:-1]
    if len(nets) != 4:
        raise source.error(f"{name} has {len(nets)} terminals; a MOS device has 4", number)

    for key in ("w", "l"):
        if key not in parameters:
            raise source.error(f"{name} has no {key.upper()}", number)
    width = _size(*parameters["w"], kit_dialect, name, number, source)
    length = _size(*parameters["l"], kit_dialect, name, number, source)

    # W is the total over nf fingers (BSIM4), so nf leaves it alone
    count = 1
    for key in ("m", "mult", "nf"):
        if key in parameters:
            value = _count(*parameters[key], name, number, source)
            if key != "nf":
                count *= value
    high = SIZE_LIMITS[1]
    if width * count > high:
        raise source.error(f"{name} is {width * count:.9g} um wide with its multipliers, "
                           f"over {high:g} um", number)

    drain, gate, source_net, body = nets
    return Device(
        name=name,
        kind=MODELS[model],
        model=model,
        drain=drain,
        gate=gate,
        source=source_net,
        body=body,
        w=round(width * count, 6),
        l=round(length, 6),
        line=number,
    )


def _size(key, text, kit_dialect, name, number, source: _Source) -> float:
    match = NUMBER.fullmatch(text)
    if match is None or match[2].lower() not in SI:
        raise source.error(f"malformed parameter {key}={text} on {name}", number)
    unit = match[2].lower()
    if not unit and not kit_dialect:
        raise source.error(f"size with no unit: {key}={text} on {name}; write {text}u", number)

    # The kit's own CDL writes bare numbers in um (w=0.65) and, in Magic-extracted
    # cells, 650000u for the same 0.65 um. Both hold under the kit's ngspice
    # `.option scale=1.0u`, which applies only to cards with the kit's bare model names.
    scale = 1.0 if kit_dialect else 1e6
    size = round(float(match[1]) * SI[unit] * scale, 9)

    low, high = SIZE_LIMITS
    if not low <= size <= high:
        raise source.error(
            f"{key}={text} on {name} is {size:.9g} um, outside {low:g} to {high:g} um", number
        )
    return size


def _count(key, text, name, number, source: _Source) -> int:
    try:
        value = float(text)
    except ValueError:
        value = 0.0
    if not math.isfinite(value) or value < 1 or value != int(value):
        raise source.error(f"malformed parameter {key}={text} on {name}", number)
    return int(value)


def _check_connections(block: _Subckt, ports, devices, source: _Source):
    if not devices:
        raise source.error(f".SUBCKT {block.name} has no devices", block.line)

    # device names
    seen = set()
    for device in devices:
        if device.name in seen:
            raise source.error(f"device {device.name} defined twice", device.line)
        seen.add(device.name)

    # touching devices per net
    touching = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.body):
            users = touching.setdefault(net, [])
            if device not in users:
                users.append(device)

    for port in ports:
        if port not in touching:
            raise source.error(f"port {port} touches no device", block.line)

    # a net on one device only connects nowhere, even on two of its terminals
    for net, users in touching.items():
        if net not in ports and len(users) == 1:
            raise source.error(
                f"floating net {net}: only {users[0].name} touches it", users[0].line
            )


def _mirror(file_pairs, mirror_line, option, devices, source: _Source):
    nets = {n for d in devices for n in (d.drain, d.gate, d.source, d.body)}

    for (a, b), number in file_pairs:
        for net in (a, b):
            if net not in nets:
                raise source.error(f"*.MIRROR names net {net}, which is not in the cell", number)
    pairs = [pair for pair, _ in file_pairs]
    _check_disjoint(pairs, source, mirror_line)

    if option is None:
        return pairs
    given = _pairs(option.replace(",", " ").split(), source)
    if not given:
        raise source.error("mirror option holds no pairs")
    for a, b in given:
        for net in (a, b):
            if net not in nets:
                raise source.error(f"mirror option names net {net}, which is not in the cell")
    _check_disjoint(given, source, None)

    if not pairs:
        return given
    if {frozenset(p) for p in pairs} != {frozenset(p) for p in given}:
        written = " ".join(f"{a}:{b}" for a, b in pairs)
        option_text = " ".join(f"{a}:{b}" for a, b in given)
        raise source.error(
            f"mirror pairs differ: the netlist has {written}, the mirror option {option_text}",
            mirror_line,
        )
    return pairs


def _check_disjoint(pairs, source: _Source, number):
    seen = set()
    for a, b in pairs:
        for net in {a, b}:
            if net in seen:
                raise source.error(f"net {net} is in two mirror pairs", number)
            seen.add(net)
