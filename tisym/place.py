import json
from dataclasses import dataclass
from pathlib import Path

import ortools
from ortools.sat.python import cp_model

from tisym import TisymError, digest
from tisym.template import ALTERNATIVE_KEYS, Grid

ROWS = ("n", "p")
ROW_OF_KIND = {"nfet": "n", "pfet": "p"}
ROW_LIMIT = {"n": "n_max", "p": "p_max"}
SUPPLY_ROW = {"n": "VGND", "p": "VPWR"}
FIRST_GATE = 1
# a mirrored cell is solved for this many spans of gate positions from the least that holds its fingers
MIRROR_SPANS = 4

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


# a matching of devices to their mirror partners is searched for at most this many steps
MATCH_STEPS = 100_000


def _matching(cell) -> tuple[dict[str, tuple[object, bool]], dict[str, str]]:
    """Each device's mirror partner with whether the partner's source is the image of its
    source, and the image of every net.

    Pairs and ports are fixed (a port that no pair names is its own image), and every other
    net takes the image that a consistent matching of all devices gives it; the search
    backtracks. A device may be its own partner, with every net its own image (self-mirrored)
    or with drain and source exchanged."""
    image = {}
    for a, b in cell.mirror:
        image[a], image[b] = b, a
    for net in cell.ports:
        image.setdefault(net, net)
    devices = list(cell.devices)
    steps = [0]

    def bind(known, a, b):
        if a in known or b in known:
            return known.get(a) == b and known.get(b) == a
        known[a], known[b] = b, a
        return True

    def options(device, other, known):
        """The images that pairing device with other gives, one per orientation that fits."""
        if other.kind != device.kind or _pico(other.w) != _pico(device.w):
            return
        for drain, source in ((other.drain, other.source), (other.source, other.drain)):
            trial = dict(known)
            if all(bind(trial, a, b) for a, b in ((device.gate, other.gate), (device.drain, drain),
                                                   (device.source, source))):
                yield trial

    def search(partner, known):
        steps[0] += 1
        if steps[0] > MATCH_STEPS:
            raise PlaceError(f"{cell.name}: no mirror matching of the devices within {MATCH_STEPS} steps")
        open_devices = [d for d in devices if d.name not in partner]
        if not open_devices:
            return partner, known
        device = open_devices[0]
        # another device first, the device itself last
        for other in open_devices[1:] + [device]:
            for trial in options(device, other, known):
                found = search({**partner, device.name: other, other.name: device}, trial)
                if found:
                    return found
        return None

    found = search({}, image)
    if not found:
        raise PlaceError(f"{cell.name}: the devices have no mirror image under the pairs "
                         + " ".join(f"{a}:{b}" for a, b in cell.mirror))
    partner, image = found
    by_name = {d.name: d for d in devices}
    return {name: (other, other.source == image[by_name[name].source]) for name, other in partner.items()}, image


def _self_mirrored(device, partner) -> bool:
    """A device that is its own image with every net its own: its fingers pair about the axis."""
    other, crossed = partner[device.name]
    return other is device and crossed


def _fingers(cell, rules, matching=None) -> list[Finger]:
    if not cell.devices:
        raise PlaceError(f"{cell.name}: the cell has no devices")
    if cell.mirror and matching is None:
        matching = _matching(cell)
    partner = matching[0] if cell.mirror else None
    fingers = []
    for device in cell.devices:
        if _pico(device.l) != _pico(rules.devices["l"]):
            raise PlaceError(
                f"{cell.name}: device {device.name} L={device.l:g} um, "
                f"the template draws L={rules.devices['l']:g} um"
            )

        # a self-mirrored device sits on the axis as mirrored finger pairs
        paired = partner is not None and _self_mirrored(device, partner)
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
    rows. Every run of a gate net takes its contact on its first position.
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
                legal = legal and last[row] <= target - 2
            extends = run_net == gate and target == position + 1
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
    def __init__(self, fingers: list[Finger], grid: Grid, internal: set[str], mirror=None):
        """mirror, for a mirrored cell: (images, net_image, span), where images maps a finger
        to its partner and whether the partner's source is the image of its source, and span
        is the number of gate positions, which fixes the axis."""
        self.fingers = fingers
        self.grid = grid
        self.internal = internal
        self.mirror = mirror
        self.model = model = cp_model.CpModel()
        self.first = FIRST_GATE
        self.last = FIRST_GATE + 2 * len(fingers) if mirror is None else FIRST_GATE + mirror[2] - 1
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

        # twins keep their order, except under a mirror, whose images reverse it per device
        for group in (_twins(fingers) if mirror is None else []):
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

        # These cuts keep at least one optimum. The layout starts on the first gate, two
        # gates empty in both rows close up to one (one empty gate already spaces a break),
        # a row spans its fingers plus a gate per break, and a row needs as many strips as
        # its diffusion graph has Euler trails.
        model.AddBoolOr([self.occupied[row, self.first] for row in ROWS])
        tail = {}
        # a mirrored cell keeps its span, so its gaps are not closed up
        for g in (reversed(positions) if mirror is None else ()):
            tail[g] = model.NewBoolVar(f"t_{g}")
            for row in ROWS:
                model.AddImplication(self.occupied[row, g], tail[g])
            if g + 1 in tail:
                model.AddImplication(tail[g + 1], tail[g])
            if g + 2 in tail:
                model.AddBoolOr([self.occupied[row, g + step] for row in ROWS for step in range(2)]
                                + [tail[g + 2].Not()])
        for row in ROWS:
            if self.members[row]:
                model.Add(self.width >= self.first + len(self.members[row]) - 1
                          + (self.segments[row] - 1))
                model.Add(self.segments[row] >= _trails([fingers[i] for i in self.members[row]]))
        self._geometry()
        self._spans()
        self._blocked()
        if mirror is not None:
            self._mirror(*mirror[:2])

    def image(self, g: int) -> int:
        """The gate position that mirrors g; the column c mirrors image(c) - 1."""
        return self.first + self.last - g

    def _mirror(self, images: dict[int, tuple[int, bool]], net_image: dict[str, str]):
        """Partner fingers on mirrored positions, gates and columns mirrored about the axis on
        the manufacturing grid, and pads in mirrored places."""
        model = self.model
        for i, (j, crossed) in images.items():
            for g in self.positions:
                g_image = self.image(g)
                if crossed:
                    model.Add(self.unflipped[i, g] == self.flipped[j, g_image])
                    model.Add(self.flipped[i, g] == self.unflipped[j, g_image])
                else:
                    model.Add(self.unflipped[i, g] == self.unflipped[j, g_image])
                    model.Add(self.flipped[i, g] == self.flipped[j, g_image])
        # the axis lies at half of twice_axis, which stays on the manufacturing grid
        grid = self.grid
        step = 2 * grid.rules.nm(grid.rules.template["grid"])
        top = 2 * (grid.break_pitch * (self.last + 2) + 2 * grid.edge)
        steps = model.NewIntVar(0, top // step + 1, "axis_steps")
        self.twice_axis = twice = model.NewIntVar(0, top, "twice_axis")
        model.Add(twice == step * steps)
        for g in self.positions:
            model.Add(self.X[g] + self.X[self.image(g)] == twice)
        for c in self.C:
            model.Add(self.C[c] + self.C[self.image(c) - 1] == twice)
        # every x on the manufacturing grid, which packing no longer pushes them to
        unit = grid.rules.nm(grid.rules.template["grid"])
        for name, x in list(self.X.items()) + [(f"c{c}", v) for c, v in self.C.items()]:
            count = model.NewIntVar(0, top // unit + 1, f"grid_{name}")
            model.Add(x == unit * count)
        # a pad and its image point in mirrored directions; the pad of a run of a net that is
        # its own image has its image too, or sits on the axis
        for (g, net), contact in self.contact.items():
            partner = net_image.get(net, net)
            g_image = self.image(g)
            mirrored = [contact]
            if partner == net:
                centre = self.pad[g][1]
                on_axis = model.NewBoolVar(f"axis_pad_{g}_{net}")
                model.Add(2 * centre == twice).OnlyEnforceIf(on_axis)
                model.AddBoolOr([self.contact[g_image, net], on_axis]).OnlyEnforceIf(contact)
                mirrored.append(self.contact[g_image, net])
            else:
                model.Add(contact == self.contact[g_image, partner])
            model.Add(self.jog[g]["left"] == self.jog[g_image]["right"]).OnlyEnforceIf(mirrored)
            model.Add(self.jog[g]["gate"] == self.jog[g_image]["gate"]).OnlyEnforceIf(mirrored)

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

    def _geometry(self):
        """x of every gate and column in nm, the poly pads, and the cell's right edge."""
        model, grid = self.model, self.grid
        positions = self.positions
        self.top = top = grid.break_pitch * (self.last + 2) + 2 * grid.edge
        self.X = {g: model.NewIntVar(0, top, f"x_{g}") for g in positions}
        columns = range(self.first - 1, self.last + 1)
        self.C = {c: model.NewIntVar(0, top, f"c_{c}") for c in columns}
        model.Add(self.C[self.first - 1] == grid.edge)

        def occ(row, g):
            return self.occupied.get((row, g), 0)

        # a column carries a contact unless each row there is empty or a shared internal node
        self.contacted = {}
        for c in columns:
            lit = model.NewBoolVar(f"kc_{c}")
            for row in ROWS:
                internal_right = 0
                if c in positions:
                    internal_right = sum(
                        (self.unflipped[i, c] if self.fingers[i].drain in self.internal else 0)
                        + (self.flipped[i, c] if self.fingers[i].source in self.internal else 0)
                        for i in self.members[row])
                left, right = occ(row, c), occ(row, c + 1)
                model.Add(lit >= left - internal_right)
                model.Add(lit >= left - right)
                model.Add(lit >= right - left)
            self.contacted[c] = lit

        # a contact keeps licon.11 from both gates beside it, and gates keep poly.2
        near, far = grid.gate_gate // 2, grid.contact_gate
        for g in positions:
            model.Add(self.X[g] - self.C[g - 1] >= near + (far - near) * self.contacted[g - 1])
            model.Add(self.C[g] - self.X[g] >= near + (far - near) * self.contacted[g])

        # a break in a row: the end contacts of its two strips keep difftap.3 between their diffusions
        for row in ROWS:
            for c in positions:
                if c + 2 <= self.last:
                    model.Add(self.C[c + 1] - self.C[c] >= grid.break_pitch).OnlyEnforceIf(
                        [self.occupied[row, c], self.occupied[row, c + 1].Not(), self.occupied[row, c + 2]])

        self.right = model.NewIntVar(0, top + grid.edge, "right")
        self.present = {}
        for g in positions:
            here = model.NewBoolVar(f"pr_{g}")
            model.AddBoolOr([self.occupied[row, g] for row in ROWS]).OnlyEnforceIf(here)
            for row in ROWS:
                model.AddImplication(self.occupied[row, g], here)
            self.present[g] = here
            model.Add(self.right >= self.C[g] + grid.edge).OnlyEnforceIf(here)

        # poly pads (R15): each on its gate or jogged onto a neighbouring column, keeping poly.2
        # (and li.3 between their li1) from other nets' gates and pads and from the sides
        nets = sorted({f.gate for f in self.fingers})
        self.pad = {}
        self.jog = {}
        for g in positions:
            has = model.NewBoolVar(f"kp_{g}")
            model.Add(has == sum(self.contact[g, net] for net in nets))
            centre = model.NewIntVar(0, top + grid.edge, f"pad_{g}")
            lits = {}
            for side, x in (("left", self.C[g - 1]), ("gate", self.X[g]), ("right", self.C[g])):
                lit = model.NewBoolVar(f"j_{side}_{g}")
                model.Add(centre == x).OnlyEnforceIf(lit)
                lits[side] = lit
            model.Add(sum(lits.values()) == has)
            model.Add(centre >= grid.pad_side).OnlyEnforceIf(has)
            model.Add(self.right >= centre + grid.pad_side).OnlyEnforceIf(has)
            self.pad[g] = (has, centre)
            self.jog[g] = lits
        for g in positions:
            has, centre = self.pad[g]
            for h in (g - 2, g - 1, g + 1, g + 2):
                if h not in self.X:
                    continue
                for net in nets:
                    lits = [self.contact[g, net], self.present[h], self.gate[h, net].Not()]
                    if h > g:
                        model.Add(self.X[h] - centre >= grid.pad_gate).OnlyEnforceIf(lits)
                    else:
                        model.Add(centre - self.X[h] >= grid.pad_gate).OnlyEnforceIf(lits)
            for h in (g + 1, g + 2):
                if h in self.pad:
                    model.Add(self.pad[h][1] - centre >= grid.pad_pad).OnlyEnforceIf([has, self.pad[h][0]])

    def _spans(self):
        """Each signal net's span along the row, in half pitches: a column c counts as 2c and a
        gate g as 2g - 1. Short spans let the router join a net's terminals on li1."""
        model = self.model
        fingers = self.fingers
        nets = sorted({net for f in fingers for net in (f.drain, f.source, f.gate)} - set(SUPPLY_ROW.values()))
        top = 2 * self.last + 2
        self.spans = []
        for net in nets:
            low = model.NewIntVar(0, top, f"lo_{net}")
            high = model.NewIntVar(0, top, f"hi_{net}")
            used = False
            for i, finger in enumerate(fingers):
                for g in self.positions:
                    for var, terminal, where in (
                            (self.unflipped[i, g], finger.source, 2 * (g - 1)),
                            (self.unflipped[i, g], finger.drain, 2 * g),
                            (self.flipped[i, g], finger.drain, 2 * (g - 1)),
                            (self.flipped[i, g], finger.source, 2 * g),
                            (self.unflipped[i, g], finger.gate, 2 * g - 1),
                            (self.flipped[i, g], finger.gate, 2 * g - 1)):
                        if terminal == net:
                            model.Add(low <= where).OnlyEnforceIf(var)
                            model.Add(high >= where).OnlyEnforceIf(var)
                            used = True
            if used:
                self.spans.append(high - low)
        self.span = sum(self.spans)

    def _blocked(self):
        """Pads that sit within reach of another signal net's diffusion contact, whose li1 then
        can't climb into the pad row there: a pad's li1 is li.3 plus half a track from a node
        only pad_gate or more away."""
        model, grid = self.model, self.grid
        fingers = self.fingers
        supplies = set(SUPPLY_ROW.values())
        signal = sorted({net for f in fingers for net in (f.drain, f.source)} - supplies - self.internal)
        self.blocked = []
        for row in ROWS:
            members = self.members[row]
            for c in range(self.first - 1, self.last + 1):
                for net in signal:
                    terms = []
                    for i in members:
                        f = fingers[i]
                        if c in self.positions:
                            terms += [self.unflipped[i, c]] if f.drain == net else []
                            terms += [self.flipped[i, c]] if f.source == net else []
                        if c + 1 in self.positions:
                            terms += [self.unflipped[i, c + 1]] if f.source == net else []
                            terms += [self.flipped[i, c + 1]] if f.drain == net else []
                    if not terms:
                        continue
                    here = model.NewBoolVar(f"sig_{row}_{c}_{net}")
                    for term in terms:
                        model.AddImplication(term, here)
                    for g in range(c - 1, c + 3):
                        if g not in self.pad:
                            continue
                        has, centre = self.pad[g]
                        clear = model.NewBoolVar(f"clear_{row}_{c}_{g}_{net}")
                        left = model.NewBoolVar(f"cl_{row}_{c}_{g}_{net}")
                        model.Add(centre - self.C[c] >= grid.pad_gate).OnlyEnforceIf([clear, left])
                        model.Add(self.C[c] - centre >= grid.pad_gate).OnlyEnforceIf([clear, left.Not()])
                        hit = model.NewBoolVar(f"hit_{row}_{c}_{g}_{net}")
                        own = self.contact.get((g, net), 0)
                        # a pad of another net over this net's contact, within reach
                        model.Add(hit >= has - own + here - clear - 1)
                        self.blocked.append(hit)
        self.block_count = sum(self.blocked)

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

    def form(self, solver) -> tuple:
        """The canonical form of a solution: per row, the gate net at each position and the
        diffusion net at each column, an internal net written as * (R24)."""
        out = []
        for row in ROWS:
            cells = []
            for g in self.positions:
                net = next((self.fingers[i].gate for i in self.members[row]
                            if solver.BooleanValue(self.unflipped[i, g]) or solver.BooleanValue(self.flipped[i, g])),
                           None)
                cells.append(net)
            for c in range(self.first - 1, self.last + 1):
                cells.append(self._column_net(row, c, solver))
            out.append(tuple(cells))
        return tuple(out)

    def _column_net(self, row, c, solver):
        for i in self.members[row]:
            f = self.fingers[i]
            for g, unflipped_net, flipped_net in ((c, f.drain, f.source), (c + 1, f.source, f.drain)):
                if (i, g) not in self.unflipped:
                    continue
                if solver.BooleanValue(self.unflipped[i, g]):
                    return "*" if unflipped_net in self.internal else unflipped_net
                if solver.BooleanValue(self.flipped[i, g]):
                    return "*" if flipped_net in self.internal else flipped_net
        return None

    def reflected(self, form: tuple) -> tuple:
        """The form of the same rows read from the right."""
        span = max((k + 1 for row in form for k, net in enumerate(row[:len(self.positions)]) if net), default=0)
        out = []
        for row in form:
            gates, columns = row[:len(self.positions)], row[len(self.positions):]
            new_gates = [gates[span - 1 - k] if k < span else None for k in range(len(gates))]
            # column c (index c - first + 1) mirrors column span - c
            new_columns = [columns[span - k] if k <= span else None for k in range(len(columns))]
            out.append(tuple(new_gates) + tuple(new_columns))
        return tuple(out)

    def differs(self, form: tuple):
        """A no-good: the solution's canonical form is not form."""
        model = self.model
        matches = []
        for row, cells in zip(ROWS, form):
            gates, columns = cells[:len(self.positions)], cells[len(self.positions):]
            for g, net in zip(self.positions, gates):
                if net is None:
                    matches.append(self.occupied[row, g].Not())
                    continue
                here = sum(self.unflipped[i, g] + self.flipped[i, g] for i in self.members[row]
                           if self.fingers[i].gate == net)
                lit = model.NewBoolVar(f"form_{row}_{g}_{len(matches)}")
                model.Add(here == 1).OnlyEnforceIf(lit)
                model.Add(here == 0).OnlyEnforceIf(lit.Not())
                matches.append(lit)
            for c, net in zip(range(self.first - 1, self.last + 1), columns):
                terms = []
                for i in self.members[row]:
                    f = self.fingers[i]
                    for g, unflipped_net, flipped_net in ((c, f.drain, f.source), (c + 1, f.source, f.drain)):
                        if (i, g) not in self.unflipped:
                            continue
                        for var, there in ((self.unflipped[i, g], unflipped_net), (self.flipped[i, g], flipped_net)):
                            if net is None or there == net or (net == "*" and there in self.internal):
                                terms.append(var)
                lit = model.NewBoolVar(f"form_{row}_c{c}_{len(matches)}")
                if net is None:
                    # no diffusion there: neither finger beside the column is placed
                    model.AddBoolAnd([v.Not() for v in terms]).OnlyEnforceIf(lit)
                    model.AddBoolOr(terms + [lit]) if terms else model.Add(lit == 1)
                else:
                    model.AddBoolOr(terms + [lit.Not()]) if terms else model.Add(lit == 0)
                    for v in terms:
                        model.AddImplication(v, lit)
                matches.append(lit)
        model.AddBoolOr([lit.Not() for lit in matches])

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
        for variable in list(self.X.values()) + list(self.C.values()):
            self.model.AddHint(variable, solver.Value(variable))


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


def _images(fingers, matching) -> tuple[dict[int, tuple[int, bool]], dict[str, str]]:
    """Each finger's mirror partner, and whether the partner's source is the image of its
    source; finger k of a device pairs with finger n - 1 - k of its partner."""
    partner, net_image = matching
    by_device = {}
    for i, finger in enumerate(fingers):
        by_device.setdefault(finger.device, []).append(i)
    images = {}
    for name, indices in by_device.items():
        other, crossed = partner[name]
        mates = by_device[other.name]
        for k, i in enumerate(indices):
            images[i] = (mates[len(mates) - 1 - k], crossed)
    return images, net_image


def _mirrored_start(cell, fingers, matching, grid, internal, limit, seed):
    """The mirrored model with the fewest breaks and then the least width over the spans
    tried, solved for both: (model, solver, status)."""
    found = (cp_model.OPTIMAL, cp_model.FEASIBLE)
    images, net_image = _images(fingers, matching)
    least = max(sum(1 for f in fingers if f.row == row) for row in ROWS)
    tried = []
    for span in range(least, least + MIRROR_SPANS):
        model = _Model(fingers, grid, internal, (images, net_image, span))
        solver, status = _solve(model, model.breaks, limit, seed)
        if status in found:
            tried.append((round(solver.Value(model.breaks)), span, model, solver))
    if not tried:
        raise PlaceError(f"{cell.name}: no mirrored placement within spans of {least} to "
                         f"{least + MIRROR_SPANS - 1} gate positions (max_deterministic_time {limit:g})")
    fewest = min(breaks for breaks, *_ in tried)
    best = None
    for breaks, span, model, first in tried:
        if breaks != fewest:
            continue
        model.model.Add(model.breaks <= breaks)
        model.hint_solution(first)
        solver, status = _solve(model, model.right, limit, seed)
        if status not in found:
            solver, status = first, cp_model.FEASIBLE
        if best is None or solver.Value(model.right) < best[1].Value(best[0].right):
            best = (model, solver, status)
    return best


def place(cell, rules) -> dict:
    limit, seed = _settings(rules)
    matching = _matching(cell) if cell.mirror else None
    fingers = _fingers(cell, rules, matching)
    found = (cp_model.OPTIMAL, cp_model.FEASIBLE)
    grid = Grid(rules)
    internal = _internal(cell, fingers)

    if cell.mirror:
        # fewest breaks, then the least width, over the spans that fix the axis
        model, second, second_status = _mirrored_start(cell, fingers, matching, grid, internal, limit, seed)
        first, first_status = second, second_status
        final = second
    else:
        model = _Model(fingers, grid, internal)
        placed, contacts = _greedy(fingers)
        model.hint(_canonical(fingers, placed), contacts)

        # fewest breaks first
        first, first_status = _solve(model, model.breaks, limit, seed)
        if first_status not in found:
            raise _failure(cell, "diffusion breaks", first, first_status, limit)

        # then the least width with the breaks held
        model.model.Add(model.breaks <= round(first.Value(model.breaks)))
        model.hint_solution(first)
        second, second_status = _solve(model, model.right, limit, seed)
        if second_status in found:
            final = second
        elif second_status == cp_model.UNKNOWN:
            # the limit came before any width step, and the first solution still holds
            final = first
        else:
            raise _failure(cell, "width", second, second_status, limit)

    breaks = round(final.Value(model.breaks))
    # the tie-breaks may use the slack up to the width in sites
    model.model.Add(model.right <= _result(cell, rules, model, final, {})["width_sites"] * grid.site)
    final, ties = _tie_breaks(model, final, limit, seed)
    fewest, blocks, third, fourth = (solver for solver, _ in ties)
    fewest_status, blocks_status, third_status, fourth_status = (status for _, status in ties)
    result = _result(cell, rules, model, final, {})
    alternatives, stopped, alt_solvers = _alternatives(cell, rules, model, final, result["width_sites"], breaks,
                                                       limit, seed)

    solvers = (first, second, fewest, blocks, third, fourth)
    # a mirrored placement is the best only over the spans tried
    proven = first_status == cp_model.OPTIMAL and second_status == cp_model.OPTIMAL and not cell.mirror
    result["solver"] = {
        "name": "ortools",
        "version": ortools.__version__,
        "seed": seed,
        "workers": 1,
        "max_deterministic_time": limit,
        "status": "OPTIMAL" if proven else "FEASIBLE",
        "proven_optimal": proven,
        "fewest_pads": fewest_status == cp_model.OPTIMAL,
        "fewest_blocked_pads": blocks_status == cp_model.OPTIMAL,
        "shortest_nets": third_status == cp_model.OPTIMAL,
        "packed": fourth_status == cp_model.OPTIMAL,
        "deterministic_time": [round(s.response_proto.deterministic_time, 3) for s in solvers],
        "branches": [s.NumBranches() for s in solvers],
        "conflicts": [s.NumConflicts() for s in solvers],
        "alternatives": len(alternatives),
        "alternatives_ended": stopped,
        "alternatives_deterministic_time": [round(s.response_proto.deterministic_time, 3) for s in alt_solvers],
    }
    result["alternatives"] = alternatives
    return result


def _tie_terms(model) -> list:
    """The tie-break terms in rank order: the fewest pads, the fewest pads over other nets'
    contacts and the shortest nets, which let the router join nets on li1, then every gate and
    column as far left as that allows, so that slack ends up on the right, as in the kit's
    cells."""
    packing = sum(model.X.values()) + sum(model.C.values())
    return [sum(model.contact.values()), model.block_count, model.span, packing]


def _tie_breaks(model, final, limit, seed):
    """At the model's width, each tie-break term lowered in turn and then held. Returns the
    last solution and each solve with its status."""
    found = (cp_model.OPTIMAL, cp_model.FEASIBLE)
    ties = []
    for term in _tie_terms(model):
        if final is not None:
            model.hint_solution(final)
        solver, status = _solve(model, term, limit, seed)
        ties.append((solver, status))
        if status in found:
            final = solver
            model.model.Add(term <= final.Value(term))
        elif final is None:
            break
    return final, ties


def _weights(greatest: list[int]) -> list[int]:
    """Weights of terms in rank order, given the greatest value of each: each weight is above
    the greatest weighted sum of the terms after it."""
    weights, weight = [], 1
    for most in reversed(greatest):
        weights.insert(0, weight)
        weight *= most + 1
    return weights


def _ranked(model, limit, seed):
    """One solve of the tie-break terms in their order (fewest pads, fewest blocked pads,
    shortest nets, packed), weighted so that it ranks as the chain of _tie_breaks ranks, with
    one presolve where the chain has four. Returns the solve and its status."""
    # the greatest value of each term of _tie_terms
    greatest = [len(model.contact), len(model.blocked), len(model.spans) * (2 * model.last + 2),
                model.top * (len(model.X) + len(model.C))]
    objective = sum(weight * term for weight, term in zip(_weights(greatest), _tie_terms(model)))
    return _solve(model, objective, limit, seed)


def _alternatives(cell, rules, first_model, first, width_sites, breaks, limit, seed):
    """Up to the rule table's count less one more placements of the same breaks and width,
    each ranked by one weighted solve of the tie-break terms and differing from those before it
    in canonical form (R24). Returns them, why they ended, and their solves."""
    count = rules.solvers["place"]["alternatives"]
    forms = [first_model.form(first)]
    out, solvers = [], []
    stopped = "count"
    for _ in range(count - 1):
        model = _Model(first_model.fingers, first_model.grid, first_model.internal, first_model.mirror)
        model.model.Add(model.breaks <= breaks)
        model.model.Add(model.right <= width_sites * first_model.grid.site)
        # a reflection is the same placement; for a mirrored cell it is the image with the pairs'
        # nets exchanged, whose route is the mirror image
        for form in forms:
            model.differs(form)
            model.differs(model.reflected(form))
        final, status = _ranked(model, limit, seed)
        solvers.append(final)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            stopped = "none left" if status == cp_model.INFEASIBLE else "limit"
            break
        result = _result(cell, rules, model, final, {})
        out.append({key: result[key] for key in ALTERNATIVE_KEYS})
        forms.append(model.form(final))
    return out, stopped, solvers


def _internal(cell, fingers) -> set[str]:
    """Nets that may be a shared diffusion with no contact: two terminals, no port, no gate."""
    count = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            count[net] = count.get(net, 0) + 1
    gates = {finger.gate for finger in fingers}
    return {net for net, n in count.items() if n == 2 and net not in cell.ports and net not in gates}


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
    grid = model.grid
    last = max(r["gate_position"] for r in rows)
    right = solver.Value(model.C[last]) + grid.edge

    # gates and their contacts
    pads = {}
    occupied = {}
    for r in rows:
        occupied.setdefault(r["gate_position"], (r["gate"], []))[1].append(r["row"])
    gates = []
    for g in sorted(occupied):
        net, used = occupied[g]
        contact = solver.BooleanValue(model.contact[g, net])
        gates.append({
            "position": g,
            "net": net,
            "rows": sorted(used),
            "contact": contact,
        })
        if contact:
            side = next(s for s, lit in model.jog[g].items() if solver.BooleanValue(lit))
            pads[str(g)] = side
            right = max(right, solver.Value(model.pad[g][1]) + grid.pad_side)
    width = grid.width_sites(right)

    # a mirrored array is centred in the cell, so that its axis is the cell's centre
    shift = 0
    if model.mirror is not None:
        shift = (width * grid.site - solver.Value(model.twice_axis)) // 2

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
        "gate_x": {str(g): solver.Value(model.X[g]) + shift for g in range(model.first, last + 1)},
        "column_x": {str(c): solver.Value(model.C[c]) + shift for c in range(model.first - 1, last + 1)},
        "pads": pads,
        "fingers": rows,
        "gates": gates,
        "columns": columns,
        "mirror": _pairs(cell, model),
    }


def _pairs(cell, model) -> list[list[str]]:
    """The netlist's pairs, then those that the mirrored placement found for other nets."""
    pairs = [[a, b] for a, b in cell.mirror]
    if model.mirror is None:
        return pairs
    named = {net for pair in pairs for net in pair}
    net_image = model.mirror[1]
    found = sorted({tuple(sorted((a, b))) for a, b in net_image.items() if a != b and a not in named})
    return pairs + [list(pair) for pair in found]


def dumps(result: dict) -> str:
    return json.dumps(result, sort_keys=True, indent=1) + "\n"


def write_place(cell, rules, build_dir) -> Path:
    text = dumps(place(cell, rules))
    path = Path(build_dir) / cell.name / "place.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
