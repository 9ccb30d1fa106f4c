import klayout.db as db

from tisym import TisymError


class TemplateError(TisymError):
    pass


class Grid:
    """Device, pad and track positions of the template, in nanometres."""

    def __init__(self, rules):
        self.rules = rules
        nm = rules.nm
        r = {k: nm(v) for k, v in rules.rules.items() if k not in ("li.6", "m1.6")}
        self.r = r
        t = rules.tracks
        self.rows_y = [nm(y) for y in t["rows_y"]]
        self.pitch_x = nm(t["pitch_x"])
        self.side_clearance = nm(t["side_clearance"])
        self.pin_side_clearance = nm(t["pin_side_clearance"])
        self.site = nm(rules.site_width)
        self.height = nm(rules.height)
        self.licon = r["licon.1"]
        self.half_li = r["li.1"] // 2
        self.half_m1 = r["m1.1"] // 2
        self.half_gate = nm(rules.devices["l"]) // 2
        d = rules.devices
        self.n_bottom, self.p_top = nm(d["n_bottom"]), nm(d["p_top"])
        self.n_top, self.p_bottom = self.n_bottom + nm(d["n_max"]), self.p_top - nm(d["p_max"])
        p = rules.pads
        self.pad_y = nm(p["y"])
        self.pad_w, self.pad_h = nm(p["width"]), nm(p["height"])
        self.pad_li_w = nm(p["li1_width"])
        self.pad_reach = nm(p["reach"])
        self.n_li1_top, self.p_li1_bottom = nm(p["n_li1_top"]), nm(p["p_li1_bottom"])
        self.upright_h = nm(p["upright_li1_height"])
        self.n_li1_top_upright = nm(p["n_li1_top_upright"])
        self.p_li1_bottom_upright = nm(p["p_li1_bottom_upright"])

        # pitches that the rules give
        half = self.licon // 2
        self.contact_gate = half + r["licon.11"] + self.half_gate      # 0.21: contacted pitch 0.42
        self.gate_gate = r["poly.2"] + 2 * self.half_gate               # 0.36: uncontacted pitch
        self.diff_end = half + r["licon.5a"]                            # outer contact to diffusion end (R17)
        self.break_pitch = 2 * self.diff_end + r["difftap.3"]          # contact to contact across a break
        self.edge = r["difftap.3"] // 2 + self.diff_end                 # side to the outer contact
        self.pad_gate = self.pad_w // 2 + r["poly.2"] + self.half_gate  # pad centre to another net's gate
        self.pad_pad = max(self.pad_w + r["poly.2"], self.pad_li_w + r["li.3"])
        # half of poly.2 and of li.3 across the abutment, for li1 across the pad and upright
        self.pad_side, self.upright_side = (
            max(self.pad_w // 2 + (r["poly.2"] + 1) // 2, half_li1 + (r["li.3"] + 1) // 2)
            for half_li1 in (self.pad_li_w // 2, self.half_li))
        self.rail_li_low = rules.nm(rules.rails["li1_width"]) // 2 + r["li.3"]
        self.rail_li_high = self.height - self.rail_li_low
        self._check()
        self.pad_row = self.rows_y.index(self.pad_y)

    def _check(self):
        r, half = self.r, self.licon // 2
        table = self.rules.path.name
        derived = {
            "pads.width": (self.pad_w, self.licon + 2 * r["licon.8"]),
            "pads.height": (self.pad_h, self.licon + 2 * r["licon.8a"]),
            "pads.li1_width": (self.pad_li_w, self.licon + 2 * r["li.5"]),
            "pads.reach": (self.pad_reach, self.pad_w // 2 + self.half_gate),
            "pads.n_li1_top": (self.n_li1_top, self.pad_y - half - r["li.3"]),
            "pads.p_li1_bottom": (self.p_li1_bottom, self.pad_y + half + r["li.3"]),
            "pads.upright_li1_height": (self.upright_h, self.licon + 2 * r["li.5"]),
            "pads.n_li1_top_upright": (self.n_li1_top_upright, self.pad_y - self.upright_h // 2 - r["li.3"]),
            "pads.p_li1_bottom_upright": (self.p_li1_bottom_upright, self.pad_y + self.upright_h // 2 + r["li.3"]),
        }
        for name, (given, want) in derived.items():
            if given != want:
                raise TemplateError(f"{table}: {name} is {given / 1000:g} um, and its rules give {want / 1000:g} um")
        if self.upright_h * 2 * self.half_li < self.rules.rules["li.6"] * 1e6 - 1:
            raise TemplateError(f"{table}: upright pad li1 is smaller than li.6")
        if self.pad_y - half - self.n_top < r["licon.14"]:
            raise TemplateError(f"{table}: the pad row is within licon.14 of the n row")
        if self.p_bottom - (self.pad_y + half) < r["licon.9"] + r["psdm.5a"]:
            raise TemplateError(f"{table}: the pad row is within licon.9 + psdm.5a of the p row")
        rows = self.rows_y
        if self.rules.nm(self.rules.tracks["pad_row"]) != self.pad_y:
            raise TemplateError(f"{table}: tracks.pad_row is not pads.y")
        if self.pad_y not in rows:
            raise TemplateError(f"{table}: tracks.pad_row is not one of tracks.rows_y")
        if any(b - a < 2 * self.half_li + r["li.3"] for a, b in zip(rows, rows[1:])):
            raise TemplateError(f"{table}: tracks.rows_y are closer than li.1 + li.3")
        if rows[0] - self.half_li < self.rail_li_low or rows[-1] + self.half_li > self.rail_li_high:
            raise TemplateError(f"{table}: tracks.rows_y come within li.3 of a rail")

    def rails_met1(self, width: int) -> list[db.Box]:
        """The VGND and VPWR rails' met1 across a cell of width nm."""
        half = self.rules.nm(self.rules.rails["met1_width"]) // 2
        return [db.Box(0, -half, width, half), db.Box(0, self.height - half, width, self.height + half)]

    # rows
    def y(self, j: int) -> int:
        return self.rows_y[j]

    def n_rows(self) -> list[int]:
        return [j for j, y in enumerate(self.rows_y) if y < self.pad_y]

    def p_rows(self) -> list[int]:
        return [j for j, y in enumerate(self.rows_y) if y > self.pad_y]

    # device positions
    @staticmethod
    def device_x(place: dict) -> tuple[dict[int, int], dict[int, int]]:
        """Diffusion column and gate x of a placement in nm, keyed by position."""
        cols = {int(k): v for k, v in place["column_x"].items()}
        gates = {int(k): v for k, v in place["gate_x"].items()}
        return cols, gates

    def tracks(self, place: dict) -> list[int]:
        """x of every vertical track: the device columns, then pitch_x beyond them."""
        cols, gates = self.device_x(place)
        xs = set(cols.values()) | {gates[g["position"]] for g in place["gates"]}
        return self.tracks_for(sorted(xs), place["width_sites"])

    def tracks_for(self, device: list[int], width_sites: int) -> list[int]:
        width = width_sites * self.site
        low, high = self.side_clearance, width - self.side_clearance
        if not device or device[0] < low or device[-1] > high:
            raise TemplateError(f"the device columns do not fit a cell of {width_sites} sites")
        xs = set(device)
        x = device[0] - self.pitch_x
        while x >= low:
            xs.add(x)
            x -= self.pitch_x
        x = device[-1] + self.pitch_x
        while x <= high:
            xs.add(x)
            x += self.pitch_x
        return sorted(xs)

    def centred(self, device: list[int], width_sites: int) -> list[int]:
        """Device columns moved so that the array's centre is the cell's, on the manufacturing grid."""
        width = width_sites * self.site
        twice = width - (device[0] + device[-1])
        grid = self.rules.nm(self.rules.template["grid"])
        if twice % (2 * grid):
            raise TemplateError(f"an array of span {device[-1] - device[0]} nm can't be centred on the "
                                f"{grid} nm grid in {width_sites} sites")
        return [x + twice // 2 for x in device]

    def width_sites(self, right: int) -> int:
        """Sites of a cell whose drawn parts reach right (nm) from the left side."""
        return -(-right // self.site)

    # diffusion contacts
    def licon_spans(self, row: str, low: int, high: int, outer: bool, supply: bool,
                    full: bool = False, short: bool = False) -> list[tuple[int, int]]:
        """Licon y spans of a diffusion contact in a diffusion from low to high.

        The ends keep licon.5a from the diffusion, or licon.5c at an outer contact whose side
        keeps only licon.5a (R17). A signal contact's li1 keeps li.3 from its rail's li1 and,
        unless full, ends at the pad row's li1 limit (R16); its licons pack from the rail side.
        A supply contact's li1 runs into its rail, so its licons pack from the other end: from
        the pad row's li1 limit in the n row, from the diffusion's end in the p row. A short
        contact keeps the limits beside an upright pad instead (R25), and a short supply contact
        in the p row leaves the row nearest the pad row to other nets, as the kit's nand3_1 does.
        """
        size, pitch = self.licon, self.licon + self.r["licon.2"]
        ends = self.r["licon.5c"] if outer else self.r["licon.5a"]
        enc = self.r["li.5"]
        n_top = self.n_li1_top_upright if short else self.n_li1_top
        p_bottom = self.p_li1_bottom_upright if short else self.p_li1_bottom
        if short and supply and row == "p":
            p_bottom = self.p_li1_free_bottom
        spans = []
        if row == "n":
            top = min(high - ends, n_top - enc) if not full else high - ends
            if supply:
                y = top - size
                while y >= low + ends:
                    spans.append((y, y + size))
                    y -= pitch
                return sorted(spans)
            y = max(low + ends, self.rail_li_low + enc)
            while y + size <= top:
                spans.append((y, y + size))
                y += pitch
            return spans
        bottom = max(low + ends, p_bottom + enc)
        y = high - ends if supply else min(high - ends, self.rail_li_high - enc)
        while y - size >= bottom:
            spans.append((y - size, y))
            y -= pitch
        return sorted(spans)

    @property
    def p_li1_free_bottom(self) -> int:
        """Where a short supply contact's li1 starts in the p row: li.3 above the row nearest
        the pad row, which it leaves to other nets."""
        return self.y(self.p_rows()[0]) + self.half_li + self.r["li.3"]

    def contact_rows(self, row: str, short: bool = False, supply: bool = False) -> list[int]:
        """Rows whose track nodes a contact's li1 covers; a short contact leaves out those that
        come within li.3 of an upright pad's li1, and a short supply contact in the p row the
        row nearest the pad row."""
        if row == "n":
            return [j for j in self.n_rows() if not short or self.y(j) + self.half_li <= self.n_li1_top_upright]
        bottom = self.p_li1_free_bottom if supply else self.p_li1_bottom_upright
        return [j for j in self.p_rows() if not short or self.y(j) - self.half_li >= bottom]

    def strip_y(self, row: str, licons: list[tuple[int, int]], supply: bool,
                short: bool = False) -> tuple[int, int]:
        """y span of the li1 over a diffusion contact: its licons, its row's track nodes, and
        for a supply the way into the rail."""
        enc = self.r["li.5"]
        lo = min(a for a, _ in licons) - enc
        hi = max(b for _, b in licons) + enc
        rows = self.contact_rows(row, short, supply)
        if row == "n":
            lo = min(lo, self.y(rows[0]) - self.half_li)
            hi = max(hi, self.y(rows[-1]) + self.half_li)
            if supply:
                lo = -self.half_li
        else:
            lo = min(lo, self.y(rows[0]) - self.half_li)
            hi = max(hi, self.y(rows[-1]) + self.half_li)
            if supply:
                hi = self.height + self.half_li
        return lo, hi

    # pads
    def pad_poly(self, x: int) -> db.Box:
        return db.Box(x - self.pad_w // 2, self.pad_y - self.pad_h // 2,
                      x + self.pad_w // 2, self.pad_y + self.pad_h // 2)

    def pad_li1(self, x: int, upright: bool = False) -> db.Box:
        if upright:
            half = self.upright_h // 2
            return db.Box(x - self.half_li, self.pad_y - half, x + self.half_li, self.pad_y + half)
        half = self.licon // 2
        return db.Box(x - self.pad_li_w // 2, self.pad_y - half, x + self.pad_li_w // 2, self.pad_y + half)

    def pad_licon(self, x: int) -> db.Box:
        half = self.licon // 2
        return db.Box(x - half, self.pad_y - half, x + half, self.pad_y + half)


class Tracks:
    """Shapes on the routing grid of one cell: x of its tracks, y of its rows."""

    def __init__(self, grid: Grid, xs: list[int]):
        self.grid = grid
        self.xs = list(xs)
        self.ys = list(grid.rows_y)

    def node(self, c: int, j: int) -> db.Box:
        h = self.grid.half_li
        return db.Box(self.xs[c] - h, self.ys[j] - h, self.xs[c] + h, self.ys[j] + h)

    def li_edge(self, a, b) -> db.Box:
        return self.node(*a) + self.node(*b)

    def m1_node(self, c: int, j: int) -> db.Box:
        h = self.grid.half_m1
        return db.Box(self.xs[c] - h, self.ys[j] - h, self.xs[c] + h, self.ys[j] + h)

    def m1_edge(self, a, b) -> db.Box:
        return self.m1_node(*a) + self.m1_node(*b)

    def mcon(self, c: int, j: int) -> db.Box:
        h = self.grid.licon // 2
        return db.Box(self.xs[c] - h, self.ys[j] - h, self.xs[c] + h, self.ys[j] + h)

    def mcon_pad(self, c: int, j: int) -> db.Box:
        """met1 over an mcon: m1.5 across the columns, m1.4 along them."""
        r = self.grid.r
        return self.mcon(c, j).enlarged(r["m1.5"], r["m1.4"])

    def mcon_fill(self, v, target: db.Box) -> db.Box:
        """met1 at the height of v's mcon met1 across the gap to target in its row."""
        pad = self.mcon_pad(*v)
        if target.left >= pad.right:
            return db.Box(pad.right, pad.bottom, target.left, pad.top)
        return db.Box(target.right, pad.bottom, pad.left, pad.top)

    def mcon_fills(self, vias, met1_edges) -> list[db.Box]:
        """The fills of one net's route: beside each mcon, where met1 of the net in its row
        comes within m1.2 of the mcon's met1 without touching it and either turns up or
        down there or is another mcon's, since the wire that joins them is narrower."""
        space = self.grid.r["m1.2"]
        vias = sorted({tuple(v) for v in vias})
        turning = {tuple(p) for a, b in met1_edges if a[1] != b[1] for p in (a, b)}
        out = []
        for v in vias:
            pad = self.mcon_pad(*v)
            for w in sorted(turning | set(vias)):
                if w == v or w[1] != v[1]:
                    continue
                target = self.mcon_pad(*w) if w in vias else self.m1_node(*w)
                if w in vias and w < v:
                    continue
                if closer(pad, target, space) and not pad.touches(target):
                    out.append(self.mcon_fill(v, target))
        return out


def gap(a: db.Box, b: db.Box) -> tuple[int, int]:
    """Space between two boxes along x and along y; negative where they overlap."""
    return (max(a.left, b.left) - min(a.right, b.right), max(a.bottom, b.bottom) - min(a.top, b.top))


def closer(a: db.Box, b: db.Box, space: int) -> bool:
    """True when two boxes come closer than space: both gaps below it (a square reach)."""
    dx, dy = gap(a, b)
    return dx < space and dy < space


# what an alternative placement records; the rest is the first placement's
ALTERNATIVE_KEYS = ("width_sites", "objective", "gate_x", "column_x", "pads", "fingers", "gates", "columns")


def placements(place: dict) -> list[dict]:
    """The placement and its alternatives (R24), each a whole placement."""
    out = [place]
    for k, alternative in enumerate(place.get("alternatives", []), start=2):
        missing = [key for key in ALTERNATIVE_KEYS if key not in alternative]
        if missing:
            raise TemplateError(f"{place.get('cell')}: placement {k} lacks {', '.join(missing)}")
        out.append(dict(place, **alternative))
    return out


def stretched(place: dict, sites: int, grid: Grid) -> dict:
    """The placement in a cell wider by sites, with the extra width put between pads and the
    contacts that they block.

    A gap between a contacted gate and the column beside it is blocked when that column holds
    a contact of another signal net: the gate's pad, on the gate or jogged the other way, then
    leaves no room for that net's li1 to climb into the pad row. Each blocked gap, left to
    right, grows by the contacted half pitch while the extra width lasts, and every gate and
    column to its right moves with it, so that every spacing of the placement holds or grows.
    What is left of the extra width stays on the right. A mirrored placement grows by the gaps
    of its left half and their images, and what is left goes on both sides.
    """
    if sites == 0:
        return place
    supplies = {"VGND", "VPWR"}
    contacts = {}
    for row in ("n", "p"):
        for col in place["columns"][row]:
            if col["contact"] and col["net"] not in supplies:
                contacts.setdefault(col["column"], set()).add(col["net"])
    cols, gates = grid.device_x(place)
    gaps = []    # x from which everything moves
    for gate in sorted(place["gates"], key=lambda g: g["position"]):
        if not gate["contact"]:
            continue
        g = gate["position"]
        if contacts.get(g - 1, set()) - {gate["net"]}:
            gaps.append(gates[g])
        if contacts.get(g, set()) - {gate["net"]}:
            gaps.append(cols[g])
    extra = sites * grid.site
    step = grid.contact_gate
    if place.get("mirror"):
        # the left half's gaps, those that end on the axis included, each with its image, and
        # the axis at the wider cell's centre
        width = place["width_sites"] * grid.site
        moves = sorted({x for x in gaps if 2 * x <= width})[:extra // 2 // step]
        offset = extra // 2 - step * len(moves)

        def left(x):
            return x + step * sum(1 for start in moves if x >= start) + offset

        def moved(x):
            return left(x) if 2 * x <= width else width + extra - left(width - x)
    else:
        moves = sorted(set(gaps))[:extra // step]

        def moved(x):
            return x + step * sum(1 for start in moves if x >= start)

    out = dict(place, width_sites=place["width_sites"] + sites)
    out["gate_x"] = {k: moved(x) for k, x in place["gate_x"].items()}
    out["column_x"] = {k: moved(x) for k, x in place["column_x"].items()}
    return out
