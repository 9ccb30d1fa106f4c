from dataclasses import dataclass, field

import klayout.db as db

from tisym import TisymError
from tisym.netlist import Cell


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
    hints: dict[str, db.Box] = field(default_factory=dict)

    def add(self, layer: str, box: db.Box, net: str | None = None):
        self.layers.setdefault(layer, db.Region()).insert(box)
        if net is not None:
            self.nets.setdefault(net, {}).setdefault(layer, db.Region()).insert(box)

    def region(self, layer: str) -> db.Region:
        return self.layers.get(layer, db.Region()).merged()


class Grid:
    """Track and device positions of the template, in nanometres."""

    def __init__(self, rules):
        self.rules = rules
        nm = rules.nm
        t = rules.tracks
        self.x0, self.px = nm(t["x0"]), nm(t["pitch_x"])
        self.y0, self.py = nm(t["y0"]), nm(t["pitch_y"])
        self.rows = t["rows"]
        self.rail_rows = tuple(t["rail_rows"])
        self.gate_row = t["gate_row"]
        self.site = nm(rules.site_width)
        self.height = nm(rules.height)
        r = {k: nm(v) for k, v in rules.rules.items() if k not in ("li.6", "m1.6")}
        self.r = r
        self.licon = r["licon.1"]
        self.half_li = nm(rules.rule("li.1")) // 2
        self.half_m1 = r["m1.1"] // 2
        self.half_gate = nm(rules.devices["l"]) // 2
        d = rules.devices
        self.n_bottom, self.p_top = nm(d["n_bottom"]), nm(d["p_top"])

    def x(self, c: int) -> int:
        return self.x0 + self.px * c

    def y(self, j: int) -> int:
        return self.y0 + self.py * j

    def gx(self, g: int) -> int:
        return self.site * g

    def node(self, c: int, j: int) -> db.Box:
        h = self.half_li
        return db.Box(self.x(c) - h, self.y(j) - h, self.x(c) + h, self.y(j) + h)

    def li_edge(self, a, b) -> db.Box:
        return self.node(*a) + self.node(*b)

    def m1_edge(self, a, b) -> db.Box:
        h = self.half_m1
        (c1, j1), (c2, j2) = a, b
        return db.Box(min(self.x(c1), self.x(c2)) - h, min(self.y(j1), self.y(j2)) - h,
                      max(self.x(c1), self.x(c2)) + h, max(self.y(j1), self.y(j2)) + h)

    def mcon_pad(self, c: int, j: int) -> db.Box:
        """met1 over an mcon: the wide enclosure across the columns, the narrow one along them."""
        hx = self.licon // 2 + self.r["m1.5"]
        hy = self.licon // 2 + self.r["m1.4"]
        return db.Box(self.x(c) - hx, self.y(j) - hy, self.x(c) + hx, self.y(j) + hy)

    # diffusion contacts
    def licon_rows(self, row: str, low: int, high: int) -> list[tuple[int, int]]:
        """Licon y spans inside a diffusion from low to high, packed from the rail side."""
        size, pitch = self.licon, self.licon + self.r["licon.2"]
        inner = self.r["licon.5a"]
        spans = []
        if row == "n":
            y = self.rail_clear_low() + self.r["li.5"]
            while y + size <= high - inner:
                if y >= low + inner:
                    spans.append((y, y + size))
                y += pitch
        else:
            y = self.rail_clear_high() - self.r["li.5"] - size
            while y >= low + inner:
                if y + size <= high - inner:
                    spans.append((y, y + size))
                y -= pitch
            spans.reverse()
        return spans

    def rail_clear_low(self) -> int:
        """Lowest li1 edge of a signal that keeps li.3 from the ground rail's li1."""
        return self.half_li + self.r["li.3"]

    def rail_clear_high(self) -> int:
        return self.height - self.half_li - self.r["li.3"]

    def band(self) -> tuple[int, int]:
        """Poly contact licon span on the gate row."""
        yc = self.y(self.gate_row)
        return yc - self.licon // 2, yc + self.licon // 2

    def strip_span(self, row: str, licons: list[tuple[int, int]], supply: bool) -> tuple[int, int]:
        """li1 strip over a contact column, covering whole track nodes of its row."""
        enc = self.r["li.5"]
        lo = min(a for a, _ in licons) - enc
        hi = max(b for _, b in licons) + enc
        if row == "n":
            nodes = [j for j in range(self.rows) if self.y(j) < self.y(self.gate_row) and j not in self.rail_rows]
            lo = min(lo, self.rail_clear_low())
            hi = max(hi, max(self.y(j) for j in nodes) + self.half_li)
            if supply:
                lo = -self.half_li
        else:
            nodes = [j for j in range(self.rows) if self.y(j) > self.y(self.gate_row) + self.py and j not in self.rail_rows]
            lo = min(lo, min(self.y(j) for j in nodes) - self.half_li)
            hi = max(hi, self.rail_clear_high())
            if supply:
                hi = self.height + self.half_li
        return lo, hi

    def nodes_near(self, box: db.Box, width: int) -> list[tuple[int, int]]:
        """Track nodes that another net may not take beside a li1 shape (li.3)."""
        space = self.r["li.3"]
        out = []
        for c in range(width):
            for j in range(self.rows):
                n = self.node(c, j)
                dx = max(0, max(n.left, box.left) - min(n.right, box.right))
                dy = max(0, max(n.bottom, box.bottom) - min(n.top, box.top))
                if dx < space and dy < space:
                    out.append((c, j))
        return out


SUPPLY_NETS = {"n": "VGND", "p": "VPWR"}


def diffusion(place: dict, grid: Grid):
    """Gate, diffusion, contact and li1 strip shapes of both rows.

    Returns (shapes, strips) where strips maps (row, column) to
    (net, li1 box) for every contacted column.
    """
    shapes = []
    strips = {}
    rules = grid.rules
    for row in ("n", "p"):
        fingers = {f["gate_position"]: f for f in place["fingers"] if f["row"] == row}
        for g, f in fingers.items():
            w = rules.nm(f["w"])
            low, high = _span(row, w, grid)
            x = grid.gx(g)
            shapes.append((f"{row}gate", db.Box(x - grid.half_gate, low, x + grid.half_gate, high), None))
        for col in place["columns"][row]:
            c, net = col["column"], col["net"]
            left, right = fingers.get(c), fingers.get(c + 1)
            if left is None and right is None:
                raise EmitError(f"{place['cell']}: {row} column {c} has diffusion but no finger")
            if left and right and left["w"] != right["w"]:
                raise EmitError(f"{place['cell']}: {row} column {c} joins fingers of unequal width "
                                f"({left['w']} and {right['w']} um)")
            w = rules.nm((left or right)["w"])
            low, high = _span(row, w, grid)
            end = grid.licon // 2 + grid.r["licon.5c"]
            x1 = grid.gx(c) + grid.half_gate if left else grid.x(c) - end
            x2 = grid.gx(c + 1) - grid.half_gate if right else grid.x(c) + end
            shapes.append((f"{row}diff", db.Box(x1, low, x2, high), net))
            if not col["contact"]:
                continue
            licons = grid.licon_rows(row, low, high)
            if not licons:
                raise EmitError(f"{place['cell']}: no licon fits {row} column {c} ({w} nm)")
            h = grid.licon // 2
            for a, b in licons:
                shapes.append((f"{row}diffc", db.Box(grid.x(c) - h, a, grid.x(c) + h, b), net))
            lo, hi = grid.strip_span(row, licons, net == SUPPLY_NETS[row])
            box = db.Box(grid.x(c) - grid.half_li, lo, grid.x(c) + grid.half_li, hi)
            shapes.append(("li1", box, net))
            strips[(row, c)] = (net, box)
    return shapes, strips


def _span(row: str, w: int, grid: Grid) -> tuple[int, int]:
    if row == "n":
        return grid.n_bottom, grid.n_bottom + w
    return grid.p_top - w, grid.p_top


def poly(place: dict, grid: Grid, contacts: set[int]):
    """Gate lines, the thin bars that join a run, and the contacted pads."""
    shapes = []
    rules = grid.rules
    endcap = grid.r["poly.8"]
    lo_band, hi_band = grid.band()
    yc = grid.y(grid.gate_row)
    hg = grid.half_gate
    gates = {g["position"]: g for g in place["gates"]}
    for g, gate in gates.items():
        rows = {f["row"]: f for f in place["fingers"] if f["gate_position"] == g}
        bottom = yc - hg
        top = yc + hg
        if "n" in rows:
            bottom = grid.n_bottom - endcap
        if "p" in rows:
            top = grid.p_top + endcap
        x = grid.gx(g)
        shapes.append(("poly", db.Box(x - hg, bottom, x + hg, top), gate["net"]))
        nxt = gates.get(g + 1)
        if nxt and nxt["net"] == gate["net"]:
            shapes.append(("poly", db.Box(x - hg, yc - hg, grid.gx(g + 1) + hg, yc + hg), gate["net"]))
        if g in contacts:
            h = grid.licon // 2
            ex, ey = grid.r["licon.8"], grid.r["licon.8a"]
            shapes.append(("polycont", db.Box(x - h, lo_band, x + h, hi_band), gate["net"]))
            shapes.append(("poly", db.Box(x - h - ex, lo_band - ey, x + h + ex, hi_band + ey), gate["net"]))
            shapes.append(("li1", grid.li_edge((g - 1, grid.gate_row), (g, grid.gate_row)), gate["net"]))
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
    contacts = {g["position"] for g in place["gates"] if g["contact"]}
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
    psdm = [rules.nm(v) for v in kit["psdm_y"]]
    lay.hints["PSDM"] = db.Box(0, psdm[0], width, psdm[1])
    hvtp = [rules.nm(v) for v in kit["hvtp_y"]]
    lay.hints["HVTP"] = db.Box(0, hvtp[0], width, hvtp[1])
    lo, hi = grid.band()
    enc = grid.r["licon.15"]
    lay.hints["NPC"] = db.Box(0, lo - enc, width, hi + enc)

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
