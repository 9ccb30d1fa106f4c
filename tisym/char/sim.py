import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from tisym import TisymError
from tisym.netlist import MODELS, SUPPLIES

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ROOT / "tech" / "char" / "sky130.toml"
RUN_KEYS = ("drive_kohm", "settle_tau", "settle_min_ns", "settled_pct", "step_min_ps", "step_max_ps",
            "capacitance_point", "max_transition_ns", "step_kohm", "gmin")
CORNER_KEYS = ("process", "vdd", "temp", "library", "kit")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I)


class CharError(TisymError):
    pass


def load_settings(path=SETTINGS) -> dict:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as err:
        raise CharError(f"{path}: cannot read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise CharError(f"{path}: {err}") from None
    for section in ("corners", "nearest", "run"):
        if not isinstance(data.get(section), dict):
            raise CharError(f"{path}: no [{section}] section")
    for name, corner in data["corners"].items():
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise CharError(f"{path}: corner {name} lacks {', '.join(missing)}")
    missing = [key for key in RUN_KEYS if key not in data["run"]]
    if missing:
        raise CharError(f"{path}: [run] lacks {', '.join(missing)}")
    return data


# extracted netlist

@dataclass
class Extracted:
    name: str
    ports: list[str]
    devices: list[tuple[str, str, str, str]]   # kind, drain, gate, source
    path: Path


def read_extracted(path, name: str) -> Extracted:
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: no extracted netlist; signoff extract writes it")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise CharError(f"{path}: cannot read ({err})") from None

    ports, devices, ended = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if ports is not None:
                raise CharError(f"{where}: a second .subckt; the extracted netlist must be flat")
            if len(tokens) < 2 or tokens[1] != name:
                raise CharError(f"{where}: subcircuit {tokens[1] if len(tokens) > 1 else '?'} where {name} was expected")
            ports = tokens[2:]
        elif ports is None or ended:
            raise CharError(f"{where}: {tokens[0]} outside the subcircuit")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            if len(tokens) < 6 or tokens[5] not in MODELS:
                raise CharError(f"{where}: a device card with no kit transistor model")
            drain, gate, source = tokens[1:4]
            devices.append((MODELS[tokens[5]], drain, gate, source))
        elif keyword.startswith("c"):
            if len(tokens) != 4:
                raise CharError(f"{where}: a capacitor card needs two nodes and a value")
        else:
            raise CharError(f"{where}: unexpected card {tokens[0]}")
    if ports is None:
        raise CharError(f"{path}: no .subckt {name}")
    if not ended:
        raise CharError(f"{path}: no .ends")
    if not devices:
        raise CharError(f"{path}: no transistor")
    return Extracted(name, ports, devices, path)


# logic

def evaluate(netlist: Extracted, levels: dict[str, int]) -> dict[str, int | None]:
    """Switch-level values of every net: a net joined through conducting devices to one rail
    takes its level, to both or neither None."""
    value = {"VPWR": 1, "VGND": 0, **levels}
    for _ in range(4 * len(netlist.devices) + 4):
        joined = {}

        def root(net):
            while joined.get(net, net) != net:
                net = joined[net]
            return net

        for kind, drain, gate, source in netlist.devices:
            on = value.get(gate) == (1 if kind == "nfet" else 0)
            if on:
                joined[root(drain)] = root(source)
        driven = {}
        for net, level in value.items():
            if net in ("VPWR", "VGND") or net in levels:
                driven.setdefault(root(net), set()).add(level)
        nets = {net for device in netlist.devices for net in device[1:]}
        changed = False
        for net in nets - set(levels) - {"VPWR", "VGND"}:
            found = driven.get(root(net), set())
            level = next(iter(found)) if len(found) == 1 else None
            if net not in value or value[net] != level:
                value[net] = level
                changed = True
        if not changed:
            return value
    raise CharError(f"{netlist.name}: the switch-level values do not settle; a cell with feedback is not characterised")


def truth_table(netlist: Extracted, inputs: list[str], outputs: list[str]) -> dict[tuple, dict[str, int]]:
    table = {}
    for state in product((0, 1), repeat=len(inputs)):
        value = evaluate(netlist, dict(zip(inputs, state)))
        for out in outputs:
            if value.get(out) is None:
                shown = " ".join(f"{pin}={level}" for pin, level in zip(inputs, state))
                raise CharError(f"{netlist.name}: {out} is driven to neither rail or to both at {shown}")
        table[state] = {out: value[out] for out in outputs}
    return table


@dataclass
class Arc:
    related: str
    output: str
    sense: str                         # positive_unate or negative_unate
    sides: list[dict[str, int]]        # levels of the other inputs that let the output follow


def arcs(table, inputs: list[str], outputs: list[str]) -> list[Arc]:
    """Each input to each output that follows it, once for each sense in which it does, as the
    kit writes a select's two timing groups."""
    found = []
    for out in outputs:
        for k, pin in enumerate(inputs):
            sides = {"positive_unate": [], "negative_unate": []}
            for state, result in table.items():
                if state[k]:
                    continue
                high = state[:k] + (1,) + state[k + 1:]
                low_out, high_out = result[out], table[high][out]
                if low_out != high_out:
                    side = {p: v for j, (p, v) in enumerate(zip(inputs, state)) if j != k}
                    sides["positive_unate" if high_out else "negative_unate"].append(side)
            for sense, states in sides.items():
                if states:
                    found.append(Arc(pin, out, sense, states))
    return found


def function(table, inputs: list[str], out: str) -> str:
    """The output as Liberty writes it: a pin or its inverse where it follows one, else the
    sum of its minterms."""
    for k, pin in enumerate(inputs):
        if all(result[out] == state[k] for state, result in table.items()):
            return f"({pin})"
        if all(result[out] != state[k] for state, result in table.items()):
            return f"(!{pin})"
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, state))
             for state, result in table.items() if result[out]]
    if not terms:
        return "0"
    if len(terms) == len(table):
        return "1"
    return " | ".join(f"({term})" for term in terms)


# deck

@dataclass
class Point:
    arc: int
    side: int
    slew: int
    load: int
    ramp: float       # ns, 0 to 100 %
    settle: float     # ns after the ramp
    step: float       # ns

    @property
    def tag(self) -> str:
        return f"p{self.arc}_{self.side}_{self.slew}_{self.load}"

    @property
    def start(self) -> float:
        return 0.1

    @property
    def second(self) -> float:
        return self.start + self.ramp + self.settle

    @property
    def stop(self) -> float:
        return self.second + self.ramp + self.settle


def plan(arc_list, index_1, index_2, run) -> list[Point]:
    points = []
    for a, arc in enumerate(arc_list):
        for s in range(len(arc.sides)):
            for i, slew in enumerate(index_1):
                ramp = slew / 0.6
                for j, load in enumerate(index_2):
                    # a tenth of the faster of the input ramp and a strong drive into the load
                    fastest = min(ramp, run["step_kohm"] * load)
                    step = min(max(fastest * 1000 / 10, run["step_min_ps"]), run["step_max_ps"]) / 1000
                    settle = max(run["settle_min_ns"], run["settle_tau"] * run["drive_kohm"] * load)
                    points.append(Point(a, s, i, j, ramp, settle, step))
    return points


def _node(pin: str) -> str:
    return pin.lower()


def _num(value: float) -> str:
    return f"{value:.6g}"


def deck(netlist: Extracted, corner: dict, pdk_root: str, inputs, outputs, states, arc_list, points,
         index_2, gmin: float) -> tuple[str, list[str]]:
    """The whole deck of one cell at one corner, and the names of the values that it prints."""
    vdd = corner["vdd"]
    names = []
    lines = [f"* tisym char {netlist.name} at {corner['process']}, {vdd} V, {corner['temp']} C",
             f".lib \"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice\" {corner['process']}",
             f".include \"{netlist.path.resolve()}\"",
             f".temp {corner['temp']}",
             f".option gmin={_num(gmin)}",
             f"vvpwr vpwr 0 {vdd}", f"vvpb vpb 0 {vdd}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    for pin in inputs:
        lines.append(f"vin_{_node(pin)} {_node(pin)} 0 pulse(0 0 0 1p 1p 1n 2n)")
    for pin in outputs:
        lines.append(f"cl_{_node(pin)} {_node(pin)} 0 1f")
    lines.append(f"xdut {' '.join(_node(p) for p in netlist.ports)} {netlist.name}")
    lines.append(".control")

    def hold(pin, level):
        v = vdd if level else 0
        lines.append(f"alter @vin_{_node(pin)}[pulse] = [ {v} {v} 0 1p 1p 1n 2n ]")

    # every input state, for leakage and the levels
    for k, state in enumerate(states):
        for pin, level in zip(inputs, state):
            hold(pin, level)
        lines.append("op")
        for supply in ("vpwr", "vpb"):
            lines.append(f"let s{k}_{supply} = i(v{supply})")
            lines.append(f"print s{k}_{supply}")
            names.append(f"s{k}_{supply}")
        for pin in outputs:
            lines.append(f"let s{k}_{_node(pin)} = v({_node(pin)})")
            lines.append(f"print s{k}_{_node(pin)}")
            names.append(f"s{k}_{_node(pin)}")

    # every arc, side state and table point: the input rises, then falls
    half = vdd / 2
    for point in points:
        arc = arc_list[point.arc]
        side = arc.sides[point.side]
        for pin, level in side.items():
            hold(pin, level)
        inp, out = _node(arc.related), _node(arc.output)
        for pin in outputs:
            load = index_2[point.load] if pin == arc.output else index_2[0]
            lines.append(f"alter cl_{_node(pin)} = {_num(load * 1e-12)}")
        lines.append(f"alter @vin_{inp}[pulse] = [ 0 {vdd} {_num(point.start * 1e-9)} {_num(point.ramp * 1e-9)} "
                     f"{_num(point.ramp * 1e-9)} {_num(point.settle * 1e-9)} {_num(4 * point.stop * 1e-9)} ]")
        lines.append(f"tran {_num(point.step * 1e-9)} {_num(point.stop * 1e-9)} 0 {_num(point.step * 1e-9)}")
        first = "rise" if arc.sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        t = point.tag
        lo, hi = 0.2 * vdd, 0.8 * vdd
        for n, (edge_in, edge_out) in enumerate((("rise", first), ("fall", second)), 1):
            begin = point.start if n == 1 else point.second
            end = point.second if n == 1 else point.stop
            a, b = (lo, hi) if edge_out == "rise" else (hi, lo)
            measures = [
                f"d{n} trig v({inp}) val={_num(half)} {edge_in}=1 targ v({out}) val={_num(half)} {edge_out}=1",
                f"t{n} trig v({out}) val={_num(a)} {edge_out}=1 targ v({out}) val={_num(b)} {edge_out}=1",
                f"e{n} integ i(vvpwr) from={_num(begin * 1e-9)} to={_num(end * 1e-9)}",
                f"b{n} integ i(vvpb) from={_num(begin * 1e-9)} to={_num(end * 1e-9)}",
                f"q{n} integ i(vin_{inp}) from={_num(begin * 1e-9)} to={_num(end * 1e-9)}",
            ]
            measures += [f"v{n}_{_node(pin)} find v({_node(pin)}) at={_num((end - point.step) * 1e-9)}"
                         for pin in outputs]
            for measure in measures:
                lines.append(f"meas tran {t}_{measure}")
                names.append(f"{t}_{measure.split()[0]}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def run_ngspice(text: str, folder: Path, names: list[str], timeout: float) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "char.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "char.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice ran past {timeout:g} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode:
        raise CharError(f"ngspice exited with {done.returncode} in {folder}: {_tail(log)}")
    if re.search(r"simulation\(s\) aborted|timestep too small", log, re.I):
        raise CharError(f"ngspice aborted a simulation in {folder}: {_tail(log)}")
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise CharError(f"ngspice gave no value for {', '.join(missing[:4])}"
                        f"{' and more' if len(missing) > 4 else ''} in {folder}: {_tail(log)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise CharError(f"ngspice gave a value that is not finite for {', '.join(bad[:4])} in {folder}")
    return values


def _tail(log: str) -> str:
    lines = [line for line in log.splitlines() if re.search(r"error|fail|warning|abort|too small", line, re.I)]
    return " / ".join(lines[-3:]) or "no error line"


# figures

def figures(values, corner, run, inputs, outputs, states, table, arc_list, points, index_1, index_2) -> dict:
    vdd = corner["vdd"]
    result = {"leakage": [], "pins": {}, "arcs": []}

    leak = {}
    for k, state in enumerate(states):
        watts = -vdd * (values[f"s{k}_vpwr"] + values[f"s{k}_vpb"])
        leak[state] = watts
        for pin in outputs:
            level = values[f"s{k}_{_node(pin)}"]
            want = table[state][pin]
            if abs(level - want * vdd) > 0.1 * vdd:
                shown = " ".join(f"{p}={v}" for p, v in zip(inputs, state))
                raise CharError(f"{pin} is at {level:.3f} V at {shown}, where the switch-level function gives {want}")
        result["leakage"].append({"state": dict(zip(inputs, state)), "nw": watts * 1e9})
    mean_leak = sum(leak.values()) / len(leak)

    shape = (len(index_1), len(index_2))
    for a, arc in enumerate(arc_list):
        tables = {name: [[None] * shape[1] for _ in range(shape[0])]
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                               "rise_power", "fall_power")}
        for point in (p for p in points if p.arc == a):
            t = point.tag
            load = index_2[point.load] * 1e-12
            rises_first = arc.sense == "positive_unate"
            side = arc.sides[point.side]
            for n, window in ((1, point.second - point.start), (2, point.stop - point.second)):
                rising = rises_first if n == 1 else not rises_first
                state = tuple(side[pin] if pin != arc.related else int(n == 1) for pin in inputs)
                for pin in outputs:
                    final = values[f"{t}_v{n}_{_node(pin)}"]
                    target = vdd * table[state][pin]
                    if abs(final - target) > run["settled_pct"] / 100 * vdd:
                        raise CharError(f"{pin} ends at {final:.3f} V, short of {target:g} V, after "
                                        f"{point.settle:g} ns at slew {index_1[point.slew]:g} ns and load "
                                        f"{index_2[point.load]:g} pF on {arc.related} to {arc.output}; "
                                        f"raise drive_kohm or settle_tau")
                delay = values[f"{t}_d{n}"] * 1e9
                slew = values[f"{t}_t{n}"] * 1e9
                joules = -vdd * (values[f"{t}_e{n}"] + values[f"{t}_b{n}"]) - mean_leak * window * 1e-9
                if rising:
                    joules -= load * vdd * vdd
                kind = "rise" if rising else "fall"
                cells = (f"cell_{kind}", f"{kind}_transition", f"{kind}_power")
                # the slowest side state stands for the arc
                for name, value in zip(cells, (delay, slew, joules * 1e12)):
                    old = tables[name][point.slew][point.load]
                    tables[name][point.slew][point.load] = value if old is None else max(old, value)
                # a delay may be negative where a slow ramp crosses the switching point before 50 %
                if slew <= 0:
                    raise CharError(f"{arc.related} to {arc.output}: a {kind} slew of {slew:g} ns at slew "
                                    f"{index_1[point.slew]:g} ns, load {index_2[point.load]:g} pF")
            i, j = (min(k, len(index) - 1) for k, index in zip(run["capacitance_point"], (index_1, index_2)))
            if point.side == 0 and point.slew == i and point.load == j:
                rise = -values[f"{t}_q1"] / vdd * 1e12
                fall = values[f"{t}_q2"] / vdd * 1e12
                result["pins"].setdefault(arc.related, {"rise_capacitance": rise, "fall_capacitance": fall})
        result["arcs"].append({"related": arc.related, "output": arc.output, "sense": arc.sense,
                               "sides": arc.sides, **tables})
    missing = [pin for pin in inputs if pin not in result["pins"]]
    if missing:
        raise CharError(f"no arc starts at {', '.join(missing)}, so its capacitance is not measured")
    return result
