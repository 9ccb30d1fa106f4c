from dataclasses import dataclass, field

import klayout.db as db

from tisym import TisymError
from tisym.netlist import Cell
from tisym.template import Grid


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


def device_positions(place: dict, grid: Grid):
    """Contact and gate x of a placement, with its used outermost columns pulled in."""
    width = place["width_sites"]
    used = {col["column"] for row in ("n", "p") for col in place["columns"][row]}
    return grid.positions(width, 0 in used, width - 1 in used)


def diffusion(place: dict, grid: Grid):
    """Gate, diffusion, contact and li1 strip shapes of both rows.

    Returns (shapes, strips) where strips maps (row, column) to
    (net, li1 box) for every contacted column.
    """
    shapes = []
    strips = {}
    rules = grid.rules
    col_x, gate_x = device_positions(place, grid)
    half = grid.licon // 2
    end = half + grid.r["licon.5c"]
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
            x1 = gate_x[c] + grid.half_gate if left else x - end
            x2 = gate_x[c + 1] - grid.half_gate if right else x + end
            shapes.append((f"{row}diff", db.Box(x1, low, x2, high), net))
            if not col["contact"]:
                continue

            # where both sides enclose the licon by less than licon.5c, its ends take licon.5c
            licon_x1, licon_x2 = x - half, x + half
            narrow = min(licon_x1 - x1, x2 - licon_x2) < grid.r["licon.5c"]
            licons = grid.licon_rows(row, low, high, grid.r["licon.5c"] if narrow else None)
            if not licons:
                raise EmitError(f"{place['cell']}: no licon fits {row} column {c}")
            for a, b in licons:
                shapes.append((f"{row}diffc", db.Box(licon_x1, a, licon_x2, b), net))
            lo, hi = grid.strip_span(row, licons, net == SUPPLY_NETS[row])
            box = db.Box(min(grid.x(c) - grid.half_li, licon_x1), lo,
                         max(grid.x(c) + grid.half_li, licon_x2), hi)
            shapes.append(("li1", box, net))
            strips[(row, c)] = (net, box)
    return shapes, strips


def _span(row: str, w: int, grid: Grid) -> tuple[int, int]:
    if row == "n":
        return grid.n_bottom, grid.n_bottom + w
    return grid.p_top - w, grid.p_top


def poly(place: dict, grid: Grid, contacts: dict[int, int]):
    """Gate lines, the thin bars that join a run, and the contacted pads (contacts: gate -> row)."""
    shapes = []
    _, gate_x = device_positions(place, grid)
    endcap = grid.r["poly.8"]
    yc = grid.y(grid.gate_row)
    hg = grid.half_gate
    gates = {g["position"]: g for g in place["gates"]}

    # runs of joined gates and the row of each run's contact
    runs = []
    for g in sorted(gates):
        if runs and g == runs[-1][-1] + 1 and gates[g]["net"] == gates[runs[-1][-1]]["net"]:
            runs[-1].append(g)
        else:
            runs.append([g])
    run_row = {}
    for run in runs:
        rows_here = [contacts[g] for g in run if g in contacts]
        for g in run:
            run_row[g] = rows_here[0] if rows_here else grid.gate_row

    for g, gate in gates.items():
        rows = {f["row"]: f for f in place["fingers"] if f["gate_position"] == g}
        bottom = min(yc, grid.y(run_row[g])) - hg
        top = max(yc, grid.y(run_row[g])) + hg
        if g in contacts:
            top = max(top, grid.y(contacts[g]) + hg)
        if "n" in rows:
            bottom = grid.n_bottom - endcap
        if "p" in rows:
            top = grid.p_top + endcap
        x = gate_x[g]
        shapes.append(("poly", db.Box(x - hg, bottom, x + hg, top), gate["net"]))
        nxt = gates.get(g + 1)
        if nxt and nxt["net"] == gate["net"]:
            # the bar runs on its run's contact row, which keeps poly.2 to the pad
            bar = grid.y(run_row[g])
            shapes.append(("poly", db.Box(x - hg, bar - hg, gate_x[g + 1] + hg, bar + hg), gate["net"]))
        if g in contacts:
            row = contacts[g]
            lo_band, hi_band = grid.band(row)
            h = grid.licon // 2
            ex, ey = grid.r["licon.8"], grid.r["licon.8a"]
            shapes.append(("polycont", db.Box(x - h, lo_band, x + h, hi_band), gate["net"]))
            shapes.append(("poly", db.Box(x - h - ex, lo_band - ey, x + h + ex, hi_band + ey), gate["net"]))
            shapes.append(("li1", grid.li_edge((g - 1, row), (g, row)), gate["net"]))
    return shapes


def build(cell: Cell, place: dict, route: dict, rules) -> Layout:
    grid = Grid(rules)
    width = place["width_sites"] * grid.site
    lay = Layout(cell.name, width, grid.height)

    # rails
    mw, lw = rules.nm(rules.rails["met1_width"]) // 2, rules.nm(rules.rails["li1_width"]) // 2
    for net, y in (("VGND", 0), ("VPWR", grid.height)):
        lay.add("met1", db.Box(0, y - mw, width, y + mw), net)
        lay.add("li1", db.Box(0, y - lw, width, y + lw), net)
        for c in range(place["width_sites"]):
            h = grid.licon // 2
            lay.add("mcon", db.Box(grid.x(c) - h, y - h, grid.x(c) + h, y + h), net)

    # devices
    shapes, _ = diffusion(place, grid)
    contacts = {int(g): row for g, row in route["contacts"].items()}
    wanted = {g["position"] for g in place["gates"] if g["contact"]}
    if set(contacts) != wanted:
        raise EmitError(f"{cell.name}: the route's poly contacts {sorted(contacts)} are not the "
                        f"placement's {sorted(wanted)}")
    shapes += poly(place, grid, contacts)
    for layer, box, net in shapes:
        lay.add(layer, box, net)

    # routes
    for net, r in route["nets"].items():
        for a, b in r.get("li1", []):
            lay.add("li1", grid.li_edge(tuple(a), tuple(b)), net)
        for c, j in r.get("li1_nodes", []):
            lay.add("li1", grid.node(c, j), net)
        for a, b in r.get("met1", []):
            lay.add("met1", grid.m1_edge(tuple(a), tuple(b)), net)
        for c, j in r.get("mcon", []):
            h = grid.licon // 2
            lay.add("mcon", db.Box(grid.x(c) - h, grid.y(j) - h, grid.x(c) + h, grid.y(j) + h), net)
            lay.add("met1", grid.mcon_pad(c, j), net)
            lay.add("li1", grid.node(c, j), net)

    # wells and implant stripes
    kit = rules.kit["edges"]
    over = rules.nm(kit["nwell_overhang"])
    ny = [rules.nm(v) for v in kit["nwell_y"]]
    lay.add("nwell", db.Box(-over, ny[0], width + over, ny[1]))
    nsdm = [rules.nm(v) for v in kit["nsdm_y"]]
    lay.add("pwell", db.Box(0, -lw, width, nsdm[1]))
    lay.hints["NSDM"] = db.Box(0, nsdm[0], width, nsdm[1])
    # psdm keeps licon.9 from the highest poly contact row in use
    psdm = [rules.nm(v) for v in kit["psdm_y"]]
    rows = sorted(set(contacts.values())) or [grid.gate_row]
    psdm_bottom = max(psdm[0], grid.band(rows[-1])[1] + grid.r["licon.9"])
    lay.hints["PSDM"] = db.Box(0, psdm_bottom, width, psdm[1])
    hvtp = [rules.nm(v) for v in kit["hvtp_y"]]
    lay.hints["HVTP"] = db.Box(0, hvtp[0], width, hvtp[1])
    # npc: the kit's band across the cell, and what the contacts need beyond it kept
    # npc.2 inside the sides, since kit cells draw npc to their sides above the band
    enc = grid.r["licon.15"]
    band = [rules.nm(v) for v in kit["npc_y_kit"]]
    need = (grid.band(rows[0])[0] - enc, grid.band(rows[-1])[1] + enc)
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
    h = grid.licon // 2
    first = grid.x(0)
    lay.labels.append(("VGND", "met1", db.Box(first - h, -h, first + h, h)))
    lay.labels.append(("VPWR", "met1", db.Box(first - h, grid.height - h, first + h, grid.height + h)))
    lay.labels.append(("VNB", "pwell", db.Box(first - h, -h, first + h, h)))
    lay.labels.append(("VPB", "nwell", db.Box(first - h, grid.height - h, first + h, grid.height + h)))
    for port, (c, j) in route["pins"].items():
        lay.labels.append((port, "li1", grid.node(c, j)))
    return lay
