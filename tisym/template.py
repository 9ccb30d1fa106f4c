import klayout.db as db

from tisym import TisymError


class TemplateError(TisymError):
    pass


def spare_split(sites: int) -> tuple[int, int]:
    """Spare sites on the left and on the right; the right takes the odd one."""
    return sites // 2, sites - sites // 2


def widened(place: dict, sites: int) -> dict:
    """The placement in a cell wider by sites, shifted right by the left spare sites."""
    if sites == 0:
        return place
    left, _ = spare_split(sites)
    out = dict(place, width_sites=place["width_sites"] + sites)
    out["fingers"] = [dict(f, gate_position=f["gate_position"] + left) for f in place["fingers"]]
    out["gates"] = [dict(g, position=g["position"] + left) for g in place["gates"]]
    out["columns"] = {row: [dict(c, column=c["column"] + left) for c in cols]
                      for row, cols in place["columns"].items()}
    return out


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
    def licon_rows(self, row: str, low: int, high: int, ends: int | None = None) -> list[tuple[int, int]]:
        """Licon y spans inside a diffusion from low to high, packed from the rail side.

        ends is the diffusion's least enclosure at the licon's top and bottom
        (licon.5a, or licon.5c where the sides enclose it by less).
        """
        size, pitch = self.licon, self.licon + self.r["licon.2"]
        inner = self.r["licon.5a"] if ends is None else ends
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

    def band(self, row: int | None = None) -> tuple[int, int]:
        """Poly contact licon span on a contact row (the gate row by default)."""
        yc = self.y(self.gate_row if row is None else row)
        return yc - self.licon // 2, yc + self.licon // 2

    def contact_rows(self, place: dict) -> list[int]:
        """Rows that may hold poly contacts in this placement.

        The row above the gate row serves only while every p finger leaves
        licon.9 with psdm.5a between its pdiff and the contact.
        """
        rows = [self.gate_row]
        upper = self.gate_row + 1
        floor = self.band(upper)[1] + self.r["licon.9"] + self.r["psdm.5a"]
        if all(self.p_top - self.rules.nm(f["w"]) >= floor for f in place["fingers"] if f["row"] == "p"):
            rows.append(upper)
        return rows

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

    # device positions
    def reach(self) -> int:
        """Least distance from a diffusion contact's centre to a gate's centre (licon.11)."""
        return self.licon // 2 + self.r["licon.11"] + self.half_gate

    def edge_contact(self) -> int:
        """Least distance from a cell side to the centre of a contact in the outermost column.

        Half of difftap.3 keeps abutted diffusion apart, and licon.5c is the diffusion's
        end enclosure of the contact.
        """
        return self.r["difftap.3"] // 2 + self.r["licon.5c"] + self.licon // 2

    def positions(self, width: int, left: bool, right: bool):
        """Contact and gate centres of a cell, with the outermost columns pulled inwards.

        Contacts sit on the li1 columns and gates on the site edges. A used outermost
        column is moved in until its diffusion keeps half of difftap.3 from the side, and
        the gates and contacts next to it follow, each by what licon.11 asks.
        Returns (columns, gates) as dicts of x in nm.
        """
        order = [("c", 0)]
        for k in range(1, width):
            order += [("g", k), ("c", k)]
        xs = [self.x(i) if kind == "c" else self.gx(i) for kind, i in order]
        reach, edge = self.reach(), self.edge_contact()
        if left:
            xs[0] = max(xs[0], edge)
            for i in range(1, len(xs)):
                xs[i] = max(xs[i], xs[i - 1] + reach)
        if right:
            xs[-1] = min(xs[-1], width * self.site - edge)
            for i in range(len(xs) - 2, -1, -1):
                xs[i] = min(xs[i], xs[i + 1] - reach)
        if any(b - a < reach for a, b in zip(xs, xs[1:])) or (left and xs[0] < edge):
            raise TemplateError(f"a cell of {width} sites can't hold diffusion in both outermost columns")
        columns = {i: x for (kind, i), x in zip(order, xs) if kind == "c"}
        gates = {i: x for (kind, i), x in zip(order, xs) if kind == "g"}
        return columns, gates

    def fits_both_edges(self, width: int) -> bool:
        try:
            self.positions(width, True, True)
        except TemplateError:
            return False
        return True

    def cell_width(self, last_gate: int) -> int:
        """Sites of a cell whose rightmost finger sits on gate last_gate and whose first is on gate 1."""
        if self.fits_both_edges(last_gate + 1):
            return last_gate + 1
        return last_gate + 2
