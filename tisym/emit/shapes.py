from dataclasses import dataclass, field

import klayout.db as db

from tisym import TisymError
from tisym.netlist import Cell
from tisym.template import Grid, Tracks


class EmitError(TisymError):
    pass


@dataclass
class Layout:
    """Drawn geometry of one cell in nanometres, one region per drawn layer."""

    name: str
    width: int
    height: int
    layers: dict[str, db.Region] = field(default_factory=dict)
    nets: dict[str, dict[str, db.Region]] = field(default_factory=dict)
    labels: list[tuple[str, str, db.Box]] = field(default_factory=list)
    hints: dict[str, db.Box | list[db.Box]] = field(default_factory=dict)

    def add(self, layer: str, box: db.Box, net: str | None = None):
        self.layers.setdefault(layer, db.Region()).insert(box)
        if net is not None:
            self.nets.setdefault(net, {}).setdefault(layer, db.Region()).insert(box)

    def region(self, layer: str) -> db.Region:
        return self.layers.get(layer, db.Region()).merged()


SUPPLY_NETS = {"n": "VGND", "p": "VPWR"}


@dataclass
class Contact:
    """A diffusion contact: its licons and the li1 over them."""

    row: str
    column: int
    net: str
    x: int
    low: int
    high: int
    outer: bool
    supply: bool
    licons: list[tuple[int, int]]
    li1: db.Box


def _span(row: str, w: int, grid: Grid) -> tuple[int, int]:
    if row == "n":
        return grid.n_bottom, grid.n_bottom + w
    return grid.p_top - w, grid.p_top


def diffusion(place: dict, grid: Grid, short=()):
    """Gate, diffusion and contact shapes of both rows.

    Returns (shapes, contacts): shapes as (layer, box, net) without the contacts' licons and
    li1, and contacts keyed by (row, column) with the stack that the router plans with. The
    contacts in short (keys, or True for all) keep the li1 limits beside an upright pad.
    """
    shapes = []
    contacts = {}
    rules = grid.rules
    col_x, gate_x = grid.device_x(place)
    for row in ("n", "p"):
        fingers = {f["gate_position"]: f for f in place["fingers"] if f["row"] == row}
        for g, f in fingers.items():
            low, high = _span(row, rules.nm(f["w"]), grid)
            x = gate_x[g]
            shapes.append((f"{row}gate", db.Box(x - grid.half_gate, low, x + grid.half_gate, high), None))
        seen = set()
        for col in place["columns"][row]:
            c, net = col["column"], col["net"]
            if c in seen:
                raise EmitError(f"{place['cell']}: {row} column {c} holds two diffusion nets")
            seen.add(c)
            left, right = fingers.get(c), fingers.get(c + 1)
            if left is None and right is None:
                raise EmitError(f"{place['cell']}: {row} column {c} has diffusion but no finger")
            if left and right and left["w"] != right["w"]:
                raise EmitError(f"{place['cell']}: {row} column {c} joins fingers of unequal width "
                                f"({left['w']} and {right['w']} um)")
            low, high = _span(row, rules.nm((left or right)["w"]), grid)
            x = col_x[c]
            x1 = gate_x[c] + grid.half_gate if left else x - grid.diff_end
            x2 = gate_x[c + 1] - grid.half_gate if right else x + grid.diff_end
            shapes.append((f"{row}diff", db.Box(x1, low, x2, high), net))
            if not col["contact"]:
                continue
            outer = not (left and right)
            supply = net == SUPPLY_NETS[row]
            cut = short is True or (row, c) in short
            licons = grid.licon_spans(row, low, high, outer, supply, short=cut)
            if cut and not licons and short is True:
                # no short form of this contact: it stays whole
                cut = False
                licons = grid.licon_spans(row, low, high, outer, supply)
            if not licons:
                raise EmitError(f"{place['cell']}: no licon fits {row} column {c}")
            lo, hi = grid.strip_y(row, licons, supply, short=cut)
            box = db.Box(x - grid.half_li, lo, x + grid.half_li, hi)
            contacts[(row, c)] = Contact(row, c, net, x, low, high, outer, supply, licons, box)
    return shapes, contacts


def _wide_licons(contact: Contact, grid: Grid) -> list[tuple[int, int]]:
    """Licons under li1 li.5 wider than the licon on both sides, as the kit draws its
    contacts: no li1 is needed above or below them, so they pack between the diffusion's
    ends and the li1 limits of the rail and the pad row (R16)."""
    size, pitch = grid.licon, grid.licon + grid.r["licon.2"]
    ends = grid.r["licon.5c"] if contact.outer else grid.r["licon.5a"]
    if contact.row == "n":
        low, high = max(contact.low + ends, grid.rail_li_low), min(contact.high - ends, grid.n_li1_top)
    else:
        low, high = max(contact.low + ends, grid.p_li1_bottom), min(contact.high - ends, grid.rail_li_high)
    spans = []
    y = high
    while y - size >= low:
        spans.append((y - size, y))
        y -= pitch
    return sorted(spans)


def better_stacks(contacts: dict, li1: db.Region, grid: Grid) -> dict:
    """More licons where the li1 that carries them keeps li.3 from all other li1 (R16).

    Tries each signal contact, left to right, with wide li1 and then with its licons packed
    past the pad row's li1 limit, and keeps the first that adds licons and leaves the li1,
    whatever its nets, free of spacing and notch errors near it. li1 is the drawn li1 of the
    cell, and grows by each stack taken.
    """
    space = grid.r["li.3"]
    out = {}
    for key in sorted(contacts, key=lambda k: (contacts[k].x, k[0])):
        contact = contacts[key]
        out[key] = contact
        if contact.supply:
            continue
        options = []
        wide = _wide_licons(contact, grid)
        if wide:
            half = grid.pad_li_w // 2
            box = db.Box(contact.x - half, min(contact.li1.bottom, wide[0][0]),
                         contact.x + half, max(contact.li1.top, wide[-1][1]))
            options.append((wide, box))
        full = grid.licon_spans(contact.row, contact.low, contact.high, contact.outer, False, full=True)
        lo, hi = grid.strip_y(contact.row, full, False)
        options.append((full, db.Box(contact.li1.left, lo, contact.li1.right, hi)))
        for licons, box in options:
            if len(licons) <= len(contact.licons):
                continue
            trial = (li1 + db.Region(box)).merged()
            near = db.Region(box.enlarged(space, space))
            if not any(near.interacting(db.Region(pair.bbox())).count() for pair in trial.space_check(space).each()):
                out[key] = Contact(**{**contact.__dict__, "licons": licons, "li1": box})
                li1 = trial
                break
    return out


def spacing_guard(lay: Layout, grid: Grid):
    """li.3, m1.2 and poly.2 over the drawn cell, whatever the nets, notches included."""
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2"), ("poly", "poly.2")):
        pairs = lay.region(layer).space_check(grid.r[rule])
        if not pairs.is_empty():
            box = next(pairs.each()).bbox()
            raise EmitError(f"{lay.name}: {layer} comes within {rule} ({grid.r[rule] / 1000:g} um) at "
                            f"x = {box.center().x / 1000:g}, y = {box.center().y / 1000:g} um")


def poly(place: dict, grid: Grid, pads: dict[int, int], upright=()):
    """Gate lines, the bars that join a run, and the pads (pads: gate -> pad centre x; the
    gates in upright take upright pad li1)."""
    shapes = []
    _, gate_x = grid.device_x(place)
    endcap = grid.r["poly.8"]
    hg = grid.half_gate
    yc = grid.pad_y
    gates = {g["position"]: g for g in place["gates"]}
    for g, gate in gates.items():
        rows = {f["row"] for f in place["fingers"] if f["gate_position"] == g}
        # every gate line crosses the pad row, as the placer's pad rule assumes
        bottom = grid.n_bottom - endcap if "n" in rows else yc - hg
        top = grid.p_top + endcap if "p" in rows else yc + hg
        x = gate_x[g]
        shapes.append(("poly", db.Box(x - hg, bottom, x + hg, top), gate["net"]))
        nxt = gates.get(g + 1)
        if nxt and nxt["net"] == gate["net"]:
            shapes.append(("poly", db.Box(x - hg, yc - hg, gate_x[g + 1] + hg, yc + hg), gate["net"]))
        if g in pads:
            pc = pads[g]
            shapes.append(("polycont", grid.pad_licon(pc), gate["net"]))
            shapes.append(("poly", grid.pad_poly(pc), gate["net"]))
            shapes.append(("poly", db.Box(min(pc, x) - hg, yc - hg, max(pc, x) + hg, yc + hg), gate["net"]))
            shapes.append(("li1", grid.pad_li1(pc, g in upright), gate["net"]))

    # a pad closer than poly.2 to a gate line of its own net, but apart from it, would leave a
    # notch above and below the bar; the gap is filled at the pad's height
    space = grid.r["poly.2"]
    for g, pc in pads.items():
        pad = grid.pad_poly(pc)
        for h, gate in gates.items():
            if gate["net"] != gates[g]["net"]:
                continue
            line = db.Box(gate_x[h] - hg, pad.bottom, gate_x[h] + hg, pad.top)
            apart = max(line.left, pad.left) - min(line.right, pad.right)
            if 0 < apart < space:
                shapes.append(("poly", pad + line, gates[g]["net"]))
    return shapes


def upright_gaps(lay: Layout, grid: Grid, pads: dict[int, int], upright,
                 nets: dict[int, str]) -> list[tuple[str, db.Box]]:
    """li1 that fills the gap between an upright pad and li1 of its own net beside it, closer
    than li.3, at the pad's height, where a notch would be left above and below their join."""
    space = grid.r["li.3"]
    fills = []
    for g in sorted(upright):
        pad = grid.pad_li1(pads[g], True)
        for shape in lay.nets.get(nets[g], {}).get("li1", db.Region()).each():
            wire = shape.bbox()
            if wire.bottom >= pad.top or wire.top <= pad.bottom:
                continue
            if 0 < wire.left - pad.right < space:
                fills.append((nets[g], db.Box(pad.right, pad.bottom, wire.left, pad.top)))
            elif 0 < pad.left - wire.right < space:
                fills.append((nets[g], db.Box(wire.right, pad.bottom, pad.left, pad.top)))
    return fills


def pad_guard(name: str, shapes, pads: dict[int, int], nets: dict[int, str], grid: Grid):
    """poly.2 between a pad and every other net's poly: pads, bars and gate lines."""
    space = grid.r["poly.2"]
    by_net = {}
    for layer, box, net in shapes:
        if layer == "poly":
            by_net.setdefault(net, db.Region()).insert(box)
    for g, pc in sorted(pads.items()):
        pad = grid.pad_poly(pc)
        reach = db.Region(pad.enlarged(space - 1, space - 1))
        for net, region in sorted(by_net.items()):
            if net != nets[g] and not region.interacting(reach).is_empty():
                raise EmitError(f"{name}: the pad of {nets[g]} at x = {pc / 1000:g} um is within poly.2 "
                                f"({space / 1000:g} um) of {net}'s poly")


def build(cell: Cell, place: dict, route: dict, rules) -> Layout:
    grid = Grid(rules)
    width = place["width_sites"] * grid.site
    lay = Layout(cell.name, width, grid.height)
    tracks = Tracks(grid, route["tracks_x"])
    if tracks.ys != route["rows_y"]:
        raise EmitError(f"{cell.name}: route.json's rows are not the rule table's")

    # rails, with mcons at the site centres as in the kit's cells
    lw = rules.nm(rules.rails["li1_width"]) // 2
    h = grid.licon // 2
    for net, y, rail in zip(("VGND", "VPWR"), (0, grid.height), grid.rails_met1(width)):
        lay.add("met1", rail, net)
        lay.add("li1", db.Box(0, y - lw, width, y + lw), net)
        for c in range(place["width_sites"]):
            x = grid.site * c + grid.site // 2
            lay.add("mcon", db.Box(x - h, y - h, x + h, y + h), net)

    # devices and poly
    short = {(row, c) for row, c in route.get("short_contacts", [])}
    shapes, contacts = diffusion(place, grid, short)
    pads = {int(g): x for g, x in route["pads"].items()}
    upright = {int(g) for g in route.get("upright_pads", [])}
    gate_net = {g["position"]: g["net"] for g in place["gates"]}
    wanted = {g["position"] for g in place["gates"] if g["contact"]}
    if set(pads) != wanted:
        raise EmitError(f"{cell.name}: the route's poly pads {sorted(pads)} are not the "
                        f"placement's contacts {sorted(wanted)}")
    drawn = poly(place, grid, pads, upright)
    pad_guard(cell.name, drawn, pads, gate_net, grid)
    shapes += drawn
    for layer, box, net in shapes:
        lay.add(layer, box, net)

    # routes
    for net, r in route["nets"].items():
        for a, b in r.get("li1", []):
            lay.add("li1", tracks.li_edge(tuple(a), tuple(b)), net)
        for c, j in r.get("li1_nodes", []):
            lay.add("li1", tracks.node(c, j), net)
        for a, b in r.get("met1", []):
            lay.add("met1", tracks.m1_edge(tuple(a), tuple(b)), net)
        for c, j in r.get("mcon", []):
            lay.add("mcon", tracks.mcon(c, j), net)
            lay.add("met1", tracks.mcon_pad(c, j), net)
            lay.add("li1", tracks.node(c, j), net)
        for box in tracks.mcon_fills(r.get("mcon", []), r.get("met1", [])):
            lay.add("met1", box, net)

    for net, box in upright_gaps(lay, grid, pads, upright, gate_net):
        lay.add("li1", box, net)

    # diffusion contacts, with more licons where their li1 has room
    li1 = lay.region("li1")
    for contact in contacts.values():
        li1.insert(contact.li1)
    for contact in better_stacks(contacts, li1.merged(), grid).values():
        layer = f"{contact.row}diffc"
        for a, b in contact.licons:
            lay.add(layer, db.Box(contact.x - h, a, contact.x + h, b), contact.net)
        lay.add("li1", contact.li1, contact.net)

    spacing_guard(lay, grid)

    # wells and implant stripes
    kit = rules.kit["edges"]
    over = rules.nm(kit["nwell_overhang"])
    ny = [rules.nm(v) for v in kit["nwell_y"]]
    lay.add("nwell", db.Box(-over, ny[0], width + over, ny[1]))
    nsdm = [rules.nm(v) for v in kit["nsdm_y"]]
    lay.add("pwell", db.Box(0, -lw, width, nsdm[1]))
    lay.hints["NSDM"] = db.Box(0, nsdm[0], width, nsdm[1])
    # psdm keeps licon.9 from the pads
    psdm = [rules.nm(v) for v in kit["psdm_y"]]
    psdm_bottom = max(psdm[0], grid.pad_y + h + grid.r["licon.9"])
    lay.hints["PSDM"] = db.Box(0, psdm_bottom, width, psdm[1])
    hvtp = [rules.nm(v) for v in kit["hvtp_y"]]
    lay.hints["HVTP"] = db.Box(0, hvtp[0], width, hvtp[1])
    # npc: the kit's band across the cell, and what the contacts need beyond it kept
    # npc.2 inside the sides, since kit cells draw npc to their sides above the band
    enc = grid.r["licon.15"]
    band = [rules.nm(v) for v in kit["npc_y_kit"]]
    need = (grid.pad_y - h - enc, grid.pad_y + h + enc)
    inset = grid.r["npc.2"]
    lay.hints["NPC"] = [db.Box(0, band[0], width, band[1])]
    if need[0] < band[0] or need[1] > band[1]:
        lay.hints["NPC"].append(db.Box(inset, min(need[0], band[0]), width - inset, max(need[1], band[1])))

    # implant stripes against the poly contacts they serve
    pc = lay.region("polycont")
    npc = db.Region()
    for box in lay.hints["NPC"]:
        npc.insert(box)
    if not (pc.sized(enc) - npc).is_empty():
        raise EmitError(f"{cell.name}: npc does not enclose every poly contact by licon.15")
    if not pc.sized(grid.r["licon.9"] - 1).interacting(db.Region(lay.hints["PSDM"])).is_empty():
        raise EmitError(f"{cell.name}: psdm comes within licon.9 of a poly contact")

    # labels
    first = grid.site // 2
    lay.labels.append(("VGND", "met1", db.Box(first - h, -h, first + h, h)))
    lay.labels.append(("VPWR", "met1", db.Box(first - h, grid.height - h, first + h, grid.height + h)))
    lay.labels.append(("VNB", "pwell", db.Box(first - h, -h, first + h, h)))
    lay.labels.append(("VPB", "nwell", db.Box(first - h, grid.height - h, first + h, grid.height + h)))
    for port, (c, j) in route["pins"].items():
        lay.labels.append((port, "li1", tracks.node(c, j)))
    return lay
