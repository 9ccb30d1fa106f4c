import json
from dataclasses import dataclass
from pathlib import Path

import ortools
from ortools.sat.python import cp_model

from tisym import TisymError, digest
from tisym.template import Grid

ROWS = ("n", "p")
ROW_OF_KIND = {"nfet": "n", "pfet": "p"}
ROW_LIMIT = {"n": "n_max", "p": "p_max"}
FIRST_GATE = 1

# lengths are compared in picometres, so that 0.1 + 0.2 style float noise never decides a fold
PICO = 1_000_000


class PlaceError(TisymError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    row: str
    gate: str
    drain: str
    source: str
    w: float

    def terminals(self, flip: bool) -> tuple[str, str]:
        """Left and right diffusion nets. Unflipped, the source is on the left."""
        return (self.drain, self.source) if flip else (self.source, self.drain)


def _pico(value: float) -> int:
    return round(value * PICO)


def fold(device, rules, paired: bool = False) -> tuple[int, float]:
    """The least finger count (even when paired) and the finger width in um."""
    row = ROW_OF_KIND.get(device.kind)
    if row is None:
        raise PlaceError(f"device {device.name} is a {device.kind}, neither nfet nor pfet")
    limits = rules.devices
    total = _pico(device.w)
    low = _pico(limits["w_min"])
    high = _pico(limits[ROW_LIMIT[row]])
    grid = _pico(rules.template["grid"])

    step = 2 if paired else 1
    for count in range(step, max(total // low, 0) + 1, step):
        if total % count:
            continue
        finger = total // count
        if low <= finger <= high and finger % grid == 0:
            return count, round(finger / PICO, 6)

    if paired:
        raise PlaceError(
            f"lone finger on the axis: self-mirrored device {device.name} W={device.w:g} um "
            f"has no even fold into fingers of {limits['w_min']:g} to {limits[ROW_LIMIT[row]]:g} um"
        )
    raise PlaceError(
        f"infeasible fold: device {device.name} W={device.w:g} um, "
        f"{row} row height {limits[ROW_LIMIT[row]]:g} um"
    )


def _self_mirrored(device, pairs) -> bool:
    image = {}
    for a, b in pairs:
        image[a], image[b] = b, a
    return all(image.get(net, net) == net for net in (device.drain, device.gate, device.source))


def _fingers(cell, rules) -> list[Finger]:
    if not cell.devices:
        raise PlaceError(f"{cell.name}: the cell has no devices")
    fingers = []
    for device in cell.devices:
        if _pico(device.l) != _pico(rules.devices["l"]):
            raise PlaceError(
                f"{cell.name}: device {device.name} L={device.l:g} um, "
                f"the template draws L={rules.devices['l']:g} um"
            )

        # a self-mirrored device sits on the axis as mirrored finger pairs
        paired = bool(cell.mirror) and _self_mirrored(device, cell.mirror)
        try:
            count, width = fold(device, rules)
            if paired:
                count, width = fold(device, rules, paired=True)
        except PlaceError as err:
            raise PlaceError(f"{cell.name}: {err}") from None

        row = ROW_OF_KIND[device.kind]
        for index in range(count):
            fingers.append(
                Finger(device.name, index, row, device.gate, device.drain, device.source, width)
            )

    # the model grows with the square of the finger count
    most = rules.solvers["place"]["max_fingers"]
    if len(fingers) > most:
        raise PlaceError(f"{cell.name}: {len(fingers)} fingers, more than the {most} "
                         "that one cell may hold")
    return fingers


def _greedy(fingers: list[Finger]) -> tuple[dict[int, tuple[int, str]], list[int]]:
    """A first placement as finger -> (gate position, left net), and the contacts.

    Fingers of one gate net are stacked into slots of an n and a p finger, and the
    slots are chained left to right, each time taking the slot that breaks the fewest
    rows. Every run of a gate net takes its contact on its first position, so a new
    run starts two positions or more after the last contact.
    """
    gate_nets = []
    for finger in fingers:
        if finger.gate not in gate_nets:
            gate_nets.append(finger.gate)
    slots = []
    for net in gate_nets:
        stacks = {row: [i for i, f in enumerate(fingers) if f.row == row and f.gate == net]
                  for row in ROWS}
        for depth in range(max(len(stack) for stack in stacks.values())):
            slots.append({row: stack[depth] for row, stack in stacks.items() if depth < len(stack)})

    unplaced = {row: {} for row in ROWS}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            unplaced[finger.row][net] = unplaced[finger.row].get(net, 0) + 1

    last = {row: None for row in ROWS}
    right = {row: None for row in ROWS}
    placed = {}
    contacts = []
    position = FIRST_GATE - 1
    run_net = None

    def fit(slot):
        gate = fingers[next(iter(slot.values()))].gate
        target = position + 1
        while True:
            breaks = 0
            legal = True
            for row, finger_index in slot.items():
                finger = fingers[finger_index]
                if last[row] is None:
                    continue
                if last[row] == target - 1 and right[row] in (finger.drain, finger.source):
                    continue
                breaks += 1
                legal = legal and last[row] <= target - 3
            extends = run_net == gate and target == position + 1
            if not extends and contacts and target < contacts[-1] + 2:
                legal = False
            if legal:
                return breaks, not extends, target
            target += 1

    remaining = list(range(len(slots)))
    while remaining:
        chosen = min(remaining, key=lambda index: (fit(slots[index]), index))
        remaining.remove(chosen)
        slot = slots[chosen]
        _, new_run, target = fit(slot)

        for row, finger_index in slot.items():
            finger = fingers[finger_index]
            for net in (finger.drain, finger.source):
                unplaced[row][net] -= 1
            if last[row] == target - 1:
                flip = right[row] != finger.source
            else:
                # leave the net with more unplaced terminals open to the right
                flip = unplaced[row][finger.source] > unplaced[row][finger.drain]
            left_net, right[row] = finger.terminals(flip)
            placed[finger_index] = (target, left_net)
            last[row] = target
        if new_run:
            contacts.append(target)
        position = target
        run_net = fingers[next(iter(slot.values()))].gate
    return placed, contacts


def _twins(fingers: list[Finger]) -> list[list[int]]:
    """Groups of fingers that can swap places without changing the circuit."""
    groups = {}
    for i, finger in enumerate(fingers):
        key = (finger.row, finger.gate, tuple(sorted((finger.drain, finger.source))), finger.w)
        groups.setdefault(key, []).append(i)
    return [group for group in groups.values() if len(group) > 1]


def _trails(fingers: list[Finger]) -> int:
    """The least number of diffusion strips for a row's fingers, as Euler trails."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    degree = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            degree[net] = degree.get(net, 0) + 1
        parent[root(finger.drain)] = root(finger.source)
    odd = {}
    for net, count in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values())


class _Model:
    def __init__(self, fingers: list[Finger]):
        self.fingers = fingers
        self.model = model = cp_model.CpModel()
        self.first = FIRST_GATE
        self.last = FIRST_GATE + 3 * len(fingers)
        positions = range(self.first, self.last + 1)
        self.positions = positions

        # placement literals: finger i at g, unflipped or flipped
        self.unflipped = {}
        self.flipped = {}
        self.position = []
        for i, finger in enumerate(fingers):
            for g in positions:
                self.unflipped[i, g] = model.NewBoolVar(f"u_{i}_{g}")
                self.flipped[i, g] = model.NewBoolVar(f"f_{i}_{g}")
            model.AddExactlyOne(
                [self.unflipped[i, g] for g in positions] + [self.flipped[i, g] for g in positions]
            )
            where = model.NewIntVar(self.first, self.last, f"g_{i}")
            model.Add(where == sum(g * (self.unflipped[i, g] + self.flipped[i, g])
                                   for g in positions))
            self.position.append(where)

        for group in _twins(fingers):
            for a, b in zip(group, group[1:]):
                model.Add(self.position[a] < self.position[b])

        # occupancy per row
        self.occupied = {}
        self.members = {row: [i for i, f in enumerate(fingers) if f.row == row] for row in ROWS}
        for row in ROWS:
            for g in positions:
                here = model.NewBoolVar(f"o_{row}_{g}")
                model.Add(here == sum(self.unflipped[i, g] + self.flipped[i, g]
                                      for i in self.members[row]))
                self.occupied[row, g] = here

        for row in ROWS:
            self._diffusion(row)
        self._gates()
        self._breaks()

        self.width = model.NewIntVar(self.first, self.last, "last_gate")
        for where in self.position:
            model.Add(self.width >= where)

        # These cuts keep at least one optimum. The layout starts on the first gate, three
        # gates empty in both rows close up to two, a row spans its fingers plus two gates
        # per break, and a row needs as many strips as its diffusion graph has Euler trails.
        model.AddBoolOr([self.occupied[row, self.first] for row in ROWS])
        tail = {}
        for g in reversed(positions):
            tail[g] = model.NewBoolVar(f"t_{g}")
            for row in ROWS:
                model.AddImplication(self.occupied[row, g], tail[g])
            if g + 1 in tail:
                model.AddImplication(tail[g + 1], tail[g])
            if g + 3 in tail:
                model.AddBoolOr([self.occupied[row, g + step] for row in ROWS for step in range(3)]
                                + [tail[g + 3].Not()])
        for row in ROWS:
            if self.members[row]:
                model.Add(self.width >= self.first + len(self.members[row]) - 1
                          + 2 * (self.segments[row] - 1))
                model.Add(self.segments[row] >= _trails([fingers[i] for i in self.members[row]]))

    def _occupied(self, row, g):
        return self.occupied.get((row, g), 0)

    def _diffusion(self, row):
        model = self.model
        members = self.members[row]
        nets = sorted({net for i in members
                       for net in (self.fingers[i].drain, self.fingers[i].source)})

        def right(g, net):
            return sum(
                (self.unflipped[i, g] if self.fingers[i].drain == net else 0)
                + (self.flipped[i, g] if self.fingers[i].source == net else 0)
                for i in members
            )

        def left(g, net):
            return sum(
                (self.unflipped[i, g] if self.fingers[i].source == net else 0)
                + (self.flipped[i, g] if self.fingers[i].drain == net else 0)
                for i in members
            )

        widths = sorted({self.fingers[i].w for i in members})
        if len(widths) < 2:
            widths = []

        def at_width(g, width):
            return sum(self.unflipped[i, g] + self.flipped[i, g] for i in members
                       if self.fingers[i].w == width)

        for g in self.positions:
            if g + 1 > self.last:
                continue

            # abutted fingers share one diffusion column
            for net in nets:
                model.Add(right(g, net) <= left(g + 1, net) + 1 - self.occupied[row, g + 1])
                model.Add(left(g + 1, net) <= right(g, net) + 1 - self.occupied[row, g])

            # abutted fingers share one diffusion height
            for width in widths:
                model.Add(at_width(g, width) + self.occupied[row, g + 1] - at_width(g + 1, width) <= 1)

            # one empty gate leaves two diffusion columns too close
            if g + 2 <= self.last:
                model.Add(self.occupied[row, g] + self.occupied[row, g + 2]
                          - self.occupied[row, g + 1] <= 1)

    def _gates(self):
        model = self.model
        fingers = self.fingers
        nets = sorted({f.gate for f in fingers})
        self.gate = {}
        self.contact = {}

        def driven(row, g, net):
            return sum(self.unflipped[i, g] + self.flipped[i, g]
                       for i in self.members[row] if fingers[i].gate == net)

        # n and p fingers on one gate position share a poly line
        for g in self.positions:
            for net in nets:
                n_here, p_here = driven("n", g, net), driven("p", g, net)
                model.Add(n_here <= p_here + 1 - self.occupied["p", g])
                model.Add(p_here <= n_here + 1 - self.occupied["n", g])
                gate = model.NewBoolVar(f"gate_{g}_{net}")
                model.Add(gate >= n_here)
                model.Add(gate >= p_here)
                model.Add(gate <= n_here + p_here)
                self.gate[g, net] = gate

        # one poly contact per run of a gate net
        for net in nets:
            before = 0
            for g in self.positions:
                gate = self.gate[g, net]
                contact = model.NewBoolVar(f"k_{g}_{net}")
                model.AddImplication(contact, gate)
                seen = model.NewBoolVar(f"h_{g}_{net}")
                model.Add(seen <= gate)
                model.Add(seen <= contact + before)
                model.Add(seen >= contact)
                model.Add(seen >= before + gate - 1)
                model.Add(contact + before <= 1)
                following = self.gate.get((g + 1, net), 0)
                model.Add(gate - following <= seen)
                self.contact[g, net] = contact
                before = seen

        # contact pads on neighbouring gates overlap
        for g in self.positions:
            if g + 1 <= self.last:
                model.Add(sum(self.contact[g, net] + self.contact[g + 1, net] for net in nets) <= 1)

    def _breaks(self):
        model = self.model
        starts = []
        self.segments = {}
        self.rows_used = 0
        for row in ROWS:
            if not self.members[row]:
                continue
            self.rows_used += 1
            row_starts = []
            for g in self.positions:
                here = self.occupied[row, g]
                before = self._occupied(row, g - 1)
                start = model.NewBoolVar(f"s_{row}_{g}")
                model.Add(start >= here - before)
                model.Add(start <= here)
                model.Add(start <= 1 - before)
                row_starts.append(start)
            self.segments[row] = sum(row_starts)
            starts += row_starts
        self.breaks = sum(starts) - self.rows_used

    def hint(self, placed: dict[int, tuple[int, str]], contacts: list[int]):
        model = self.model
        model.ClearHints()
        gate_at = {placed[i][0]: finger.gate for i, finger in enumerate(self.fingers)}
        for (g, net), contact in sorted(self.contact.items()):
            model.AddHint(contact, g in contacts and gate_at[g] == net)
        for i, finger in enumerate(self.fingers):
            g_hint, left_net = placed[i]
            flip = left_net != finger.source
            for g in self.positions:
                model.AddHint(self.unflipped[i, g], g == g_hint and not flip)
                model.AddHint(self.flipped[i, g], g == g_hint and flip)

    def hint_solution(self, solver):
        self.model.ClearHints()
        for variable in list(self.unflipped.values()) + list(self.flipped.values()) \
                + list(self.contact.values()):
            self.model.AddHint(variable, solver.BooleanValue(variable))


def _canonical(fingers, placed):
    """Hands the positions of twin fingers out in index order, as the model requires."""
    placed = dict(placed)
    for group in _twins(fingers):
        for i, spot in zip(group, sorted(placed[i] for i in group)):
            placed[i] = spot
    return placed


def _settings(rules) -> tuple[float, int]:
    settings = rules.solvers.get("place", {})
    try:
        limit = float(settings["max_deterministic_time"])
        seed = int(settings["seed"])
    except (KeyError, TypeError, ValueError):
        raise PlaceError(
            f"rule table {rules.path.name} needs solvers.place seed and max_deterministic_time"
        ) from None
    if not limit > 0:
        raise PlaceError(
            f"rule table {rules.path.name}: max_deterministic_time {limit:g} is not positive"
        )
    return limit, seed


def _solve(model, objective, limit, seed):
    model.model.Minimize(objective)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    return solver, solver.Solve(model.model)


def _failure(cell, label, solver, status, limit) -> PlaceError:
    if status == cp_model.INFEASIBLE:
        return PlaceError(
            f"{cell.name}: the model is infeasible while minimising {label} "
            f"(max_deterministic_time {limit:g})"
        )
    return PlaceError(
        f"{cell.name}: no solution while minimising {label} within "
        f"max_deterministic_time {limit:g} (status {solver.StatusName(status)})"
    )


def place(cell, rules) -> dict:
    limit, seed = _settings(rules)
    fingers = _fingers(cell, rules)
    found = (cp_model.OPTIMAL, cp_model.FEASIBLE)
    if cell.mirror:
        pairs = " ".join(f"{a}:{b}" for a, b in cell.mirror)
        raise PlaceError(f"{cell.name}: mirror pairs {pairs} are given, "
                         "and mirrored placement is not built yet")

    model = _Model(fingers)
    placed, contacts = _greedy(fingers)
    model.hint(_canonical(fingers, placed), contacts)

    # fewest breaks first
    first, first_status = _solve(model, model.breaks, limit, seed)
    if first_status not in found:
        raise _failure(cell, "diffusion breaks", first, first_status, limit)

    # then the least width with the breaks held
    model.model.Add(model.breaks <= round(first.Value(model.breaks)))
    model.hint_solution(first)
    second, second_status = _solve(model, model.width, limit, seed)
    if second_status in found:
        final = second
    elif second_status == cp_model.UNKNOWN:
        # the limit came before any width step, and the first solution still holds
        final = first
    else:
        raise _failure(cell, "width", second, second_status, limit)

    solvers = (first, second)
    proven = first_status == cp_model.OPTIMAL and second_status == cp_model.OPTIMAL
    return _result(cell, rules, model, final, {
        "name": "ortools",
        "version": ortools.__version__,
        "seed": seed,
        "workers": 1,
        "max_deterministic_time": limit,
        "status": "OPTIMAL" if proven else "FEASIBLE",
        "proven_optimal": proven,
        "deterministic_time": [round(s.response_proto.deterministic_time, 3) for s in solvers],
        "branches": [s.NumBranches() for s in solvers],
        "conflicts": [s.NumConflicts() for s in solvers],
    })


def _result(cell, rules, model, solver, solver_record) -> dict:
    fingers = model.fingers
    rows = []
    for i, finger in enumerate(fingers):
        g = solver.Value(model.position[i])
        flip = any(solver.BooleanValue(model.flipped[i, p]) for p in model.positions)
        left_net, right_net = finger.terminals(flip)
        rows.append({
            "device": finger.device,
            "finger": finger.index,
            "row": finger.row,
            "gate_position": g,
            "gate": finger.gate,
            "left": left_net,
            "right": right_net,
            "w": round(finger.w, 6),
            "l": round(rules.devices["l"], 6),
            "flip": flip,
        })
    rows.sort(key=lambda r: (r["row"], r["gate_position"]))
    width = Grid(rules).cell_width(max(r["gate_position"] for r in rows))

    # gates and their contacts
    occupied = {}
    for r in rows:
        occupied.setdefault(r["gate_position"], (r["gate"], []))[1].append(r["row"])
    gates = []
    for g in sorted(occupied):
        net, used = occupied[g]
        gates.append({
            "position": g,
            "net": net,
            "rows": sorted(used),
            "contact": solver.BooleanValue(model.contact[g, net]),
        })

    # diffusion columns; a series node between two abutted fingers needs no contact
    gate_nets = {d.gate for d in cell.devices}
    terminal_count = {}
    at_column = {}
    for r in rows:
        for column, net in ((r["gate_position"] - 1, r["left"]), (r["gate_position"], r["right"])):
            terminal_count[net] = terminal_count.get(net, 0) + 1
            at_column.setdefault((r["row"], column), []).append(net)
    columns = {}
    for row in ROWS:
        entries = []
        for (where, column), nets in sorted(at_column.items()):
            if where != row:
                continue
            net = nets[0]
            internal = (
                net not in cell.ports
                and net not in gate_nets
                and terminal_count[net] == 2
                and len(nets) == 2
            )
            entries.append({"column": column, "net": net, "contact": not internal})
        columns[row] = entries

    breaks = 0
    for row in ROWS:
        used = sorted(r["gate_position"] for r in rows if r["row"] == row)
        breaks += sum(1 for a, b in zip(used, used[1:]) if b - a > 1)

    return {
        "cell": cell.name,
        "template": rules.template["name"],
        "digest": digest.inputs(cell, rules, "place"),
        "solver": solver_record,
        "objective": {"breaks": breaks, "width_sites": width},
        "width_sites": width,
        "fingers": rows,
        "gates": gates,
        "columns": columns,
        "mirror": [[a, b] for a, b in cell.mirror],
    }


def dumps(result: dict) -> str:
    return json.dumps(result, sort_keys=True, indent=1) + "\n"


def write_place(cell, rules, build_dir) -> Path:
    text = dumps(place(cell, rules))
    path = Path(build_dir) / cell.name / "place.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
