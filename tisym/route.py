import ctypes
import json
import threading
from pathlib import Path

import klayout.db as db
import z3

from tisym import TisymError, digest
from tisym.emit.shapes import diffusion
from tisym.template import Grid, Tracks, closer, gap, placements, stretched
from tisym.netlist import SUPPLIES

LI, M1 = "li1", "met1"
# constraint groups, each under a guard of its own, so that an unsat core names them
GROUPS = ("spacing", "pads", "pins", "sides", "rows", "mirror")


class RouteError(TisymError):
    pass


class Problem:
    """Track graph of one cell, its terminals, pads and blockages."""

    def __init__(self, cell, place, rules):
        self.cell = cell
        self.place = place
        self.grid = grid = Grid(rules)
        self.width = place["width_sites"]
        self.tracks = Tracks(grid, grid.tracks(place))
        self.columns = range(len(self.tracks.xs))
        self.rows = range(len(self.tracks.ys))
        self.terminals = {}      # net -> li1 nodes under its contact strips, short or not
        self.strip_nodes = {}    # net -> li1 nodes under its contact strips when drawn in full
        self.fixed_edges = {}    # net -> li1 edges drawn by its strips, short or not
        self.reserved = {}       # li1 node -> nets whose contacts come within li.3 of it
        self.reserved_short = {} # the same for the contacts' short strips
        # contacts that an upright pad may shorten (R25): key -> (net, nodes, edges, reserved)
        # that only the full strip has
        self.full_only = {}
        self.contact_net = {}
        self.short_strips = {}   # key -> li1 box of the short strip
        self.full_strips = {}
        column_of = {x: c for c, x in enumerate(self.tracks.xs)}

        _, contacts = diffusion(place, grid)
        _, shorts = diffusion(place, grid, short=True)
        for key, contact in sorted(contacts.items()):
            net, box = contact.net, contact.li1
            short = shorts[key].li1
            self.contact_net[key] = net
            self.full_strips[key], self.short_strips[key] = box, short
            near_full = self.near(box, grid.r["li.3"])
            near_short = set(self.near(short, grid.r["li.3"]))
            for node in near_full:
                self.reserved.setdefault(node, set()).add(net)
            for node in near_short:
                self.reserved_short.setdefault(node, set()).add(net)
            c = column_of[contact.x]
            covered = sorted((c, j) for j in self.rows if _covers(box, self.tracks.node(c, j)))
            kept = [v for v in covered if _covers(short, self.tracks.node(*v))]
            if short != box:
                edges = [(a, b) for a, b in zip(covered, covered[1:]) if b not in kept or a not in kept]
                self.full_only[key] = (net, [v for v in covered if v not in kept], edges,
                                       [v for v in near_full if v not in near_short])
            if net in SUPPLIES:
                continue
            if not kept:
                raise RouteError(f"{cell.name}: the contact of {net} in {key[0]} column {key[1]} covers no track node")
            self.terminals.setdefault(net, set()).update(kept)
            self.strip_nodes.setdefault(net, set()).update(covered)
            for a, b in zip(kept, kept[1:]):
                self.fixed_edges.setdefault(net, set()).add((a, b))
        for net, nodes in sorted(self.strip_nodes.items()):
            for node in sorted(nodes):
                others = sorted(self.reserved.get(node, set()) - {net})
                if others:
                    raise RouteError(f"{cell.name}: the contacts of {net} and {others[0]} come within li.3 "
                                     f"at li1 node {node}")

        # poly pads: each contacted gate takes a column by a gate of its run (R15), with li1
        # across the pad or upright (R25); an upright pad shortens the contacts of other nets
        # beside it
        col_x, gate_x = grid.device_x(place)
        present = {g["position"]: g["net"] for g in place["gates"]}
        self.pad_options = {}    # gate -> [(x, node, upright, contacts it shortens)]
        self.gate_net = {}
        width_nm = self.width * grid.site
        by_position = {g["position"]: g for g in place["gates"]}
        space = grid.r["li.3"]
        for g in sorted(present):
            gate = by_position[g]
            if not gate["contact"]:
                continue
            net = gate["net"]
            self.gate_net[g] = net
            # the pad may sit by any gate of the run that its bar joins
            run = [g]
            while run[0] - 1 in present and present[run[0] - 1] == net:
                run.insert(0, run[0] - 1)
            while run[-1] + 1 in present and present[run[-1] + 1] == net:
                run.append(run[-1] + 1)
            spots = sorted({x for h in run for x in (col_x.get(h - 1), gate_x[h], col_x.get(h)) if x is not None})
            others = [key for key, other in self.contact_net.items() if other != net]
            options = []
            for x in spots:
                if x not in column_of:
                    continue
                if any(other != net and abs(gate_x[h] - x) < grid.pad_gate for h, other in present.items()):
                    continue
                for upright in (False, True):
                    side = grid.upright_side if upright else grid.pad_side
                    if x < side or x > width_nm - side:
                        continue
                    li = grid.pad_li1(x, upright)
                    if any(closer(li, self.short_strips[key], space) for key in others):
                        continue
                    cut = sorted(key for key in others if closer(li, self.full_strips[key], space))
                    if cut and not upright:
                        continue
                    options.append((x, (column_of[x], grid.pad_row), upright, cut))
            if not options:
                raise RouteError(f"{cell.name}: the poly pad of {net} at gate {g} has no column that keeps "
                                 f"poly.2 from other nets' gates and li.3 from their contacts")
            self.pad_options[g] = options
        self.pad_near = {}       # (gate, x, upright) -> li1 nodes that other nets may not take beside the pad
        for g, options in self.pad_options.items():
            for x, _, upright, _ in options:
                self.pad_near[(g, x, upright)] = self.near(grid.pad_li1(x, upright), space)
        self.pad_conflicts = []
        gates = sorted(self.pad_options)
        for i, g in enumerate(gates):
            for h in gates[i + 1:]:
                # poly.2 and li.3 hold between two pads whatever their nets
                for x, _, up, _ in self.pad_options[g]:
                    for y, _, other_up, _ in self.pad_options[h]:
                        if closer(grid.pad_poly(x), grid.pad_poly(y), grid.r["poly.2"]) or \
                                closer(grid.pad_li1(x, up), grid.pad_li1(y, other_up), space):
                            self.pad_conflicts.append(((g, x, up), (h, y, other_up)))

        self.ports = [p for p in cell.signal_ports]
        self.nets = sorted(set(self.terminals) | set(self.gate_net.values()))
        for port in self.ports:
            if port not in self.nets:
                raise RouteError(f"{cell.name}: port {port} reaches no diffusion contact or gate")
        self.pad_nodes = {}      # net -> nodes that a pad of it may take
        for g, options in self.pad_options.items():
            self.pad_nodes.setdefault(self.gate_net[g], set()).update(v for _, v, _, _ in options)
        self._mirror(place)

    def _mirror(self, place):
        """Net and track images about the cell's centre, and the crossing window: the two
        tracks either side of the axis, or the track on the axis and its two neighbours."""
        self.pairs = [tuple(pair) for pair in place.get("mirror", [])]
        self.net_image = {}
        for a, b in self.pairs:
            self.net_image[a], self.net_image[b] = b, a
        self.window = set()
        if not self.pairs:
            return
        width_nm = self.width * self.grid.site
        xs = self.tracks.xs
        last = len(xs) - 1
        for c, x in enumerate(xs):
            if xs[last - c] != width_nm - x:
                raise RouteError(f"{self.cell.name}: the tracks are not symmetric about the cell's centre "
                                 f"(x {x} nm has no image)")
        middle = len(xs) // 2
        self.window = {middle - 1, middle, middle + 1} if len(xs) % 2 else {middle - 1, middle}
        for net, nodes in sorted(self.strip_nodes.items()):
            partner = self.image_net(net)
            if {self.image_node(v) for v in nodes} != self.strip_nodes.get(partner, set()):
                raise RouteError(f"{self.cell.name}: the contacts of {net} are not the mirror image of "
                                 f"those of {partner}")

    def image_net(self, net):
        return self.net_image.get(net, net)

    def image_node(self, v):
        return (len(self.tracks.xs) - 1 - v[0], v[1])

    def mirrored(self, v) -> bool:
        """True for a node outside the crossing window, whose image is held equal."""
        return bool(self.pairs) and v[0] not in self.window

    def near(self, box, space):
        """Track nodes whose li1 comes closer than space to box."""
        return [(c, j) for c in self.columns for j in self.rows if closer(self.tracks.node(c, j), box, space)]

    def box(self, net, margin):
        cols = [c for c, _ in self.terminals.get(net, set()) | self.pad_nodes.get(net, set())]
        return max(0, min(cols) - margin), min(len(self.columns) - 1, max(cols) + margin)

    def keepout(self, v):
        """What a pin at v keeps clear: met1 nodes and mcon sites within reach of the mcon that
        the block router puts there (its widest met1 enclosure m1.5, then m1.2), and mcons
        within ct.2 of it or on it."""
        r, tracks = self.grid.r, self.tracks
        reach = r["m1.5"] + r["m1.2"]
        site = tracks.mcon(*v)
        met1, mcons = [], []
        for w in ((c, j) for c in self.columns for j in self.rows):
            if closer(site, tracks.m1_node(*w), reach):
                met1.append(w)
            if w == v or closer(site, tracks.mcon_pad(*w), reach) or closer(site, tracks.mcon(*w), r["ct.2"]):
                mcons.append(w)
        return met1, mcons

    def pin_nodes(self):
        """Nodes whose li1 keeps the pin clearance from both sides, and where the block router's
        mcon, with its widest met1 enclosure, keeps m1.2 from the rails."""
        r = self.grid.r
        side = self.grid.pin_side_clearance
        right = self.width * self.grid.site - side
        rails = self.grid.rails_met1(self.width * self.grid.site)
        out = set()
        for c in self.columns:
            for j in self.rows:
                node = self.tracks.node(c, j)
                if node.left < side or node.right > right:
                    continue
                pad = self.tracks.mcon(c, j).enlarged(r["m1.5"], r["m1.5"])
                if any(closer(pad, rail, r["m1.2"]) for rail in rails):
                    continue
                out.add((c, j))
        return out


class Terms:
    """z3 terms made through z3's C interface: the same terms that z3's Python functions and
    operators make (tests/test_route.py compares them), without their coercions and checks,
    which made the model's build take three to four times as long."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.ref = ctx.ref()
        self.int_sort = z3.IntSort(ctx).ast

    def _bool(self, ast):
        return z3.BoolRef(ast, self.ctx)

    @staticmethod
    def _array(args):
        array = (z3.Ast * len(args))()
        for i, arg in enumerate(args):
            array[i] = arg.as_ast()
        return array

    def _int(self, value):
        return z3.IntNumRef(z3.Z3_mk_numeral(self.ref, str(value), self.int_sort), self.ctx)

    def And(self, *args):
        return self._bool(z3.Z3_mk_and(self.ref, len(args), self._array(args)))

    def Or(self, *args):
        return self._bool(z3.Z3_mk_or(self.ref, len(args), self._array(args)))

    def Not(self, a):
        return self._bool(z3.Z3_mk_not(self.ref, a.as_ast()))

    def Implies(self, a, b):
        return self._bool(z3.Z3_mk_implies(self.ref, a.as_ast(), b.as_ast()))

    def Eq(self, a, b):
        """a == b, with an int b made a numeral as z3's operator makes it."""
        b = self._int(b) if isinstance(b, int) else b
        return self._bool(z3.Z3_mk_eq(self.ref, a.as_ast(), b.as_ast()))

    # a numeral is held in a name until z3 has made the term, since z3 frees it with its
    # Python object
    def Ge(self, a, value: int):
        b = self._int(value)
        return self._bool(z3.Z3_mk_ge(self.ref, a.as_ast(), b.as_ast()))

    def Le(self, a, value: int):
        b = self._int(value)
        return self._bool(z3.Z3_mk_le(self.ref, a.as_ast(), b.as_ast()))

    def Lt(self, a, b):
        return self._bool(z3.Z3_mk_lt(self.ref, a.as_ast(), b.as_ast()))

    def _pb(self, make, terms, k):
        # ctypes would wrap a number past a C int where z3's own PbEq refuses it
        if any(not -2**31 <= n < 2**31 for n in [k] + [coeff for _, coeff in terms]):
            raise RouteError(f"pseudo-Boolean coefficient or bound beyond a C int: {k}, {terms}")
        lits = [lit for lit, _ in terms]
        coeffs = (ctypes.c_int * len(terms))(*[coeff for _, coeff in terms])
        return self._bool(make(self.ref, len(lits), self._array(lits), coeffs, k))

    def PbEq(self, terms, k: int):
        return self._pb(z3.Z3_mk_pbeq, terms, k)

    def PbGe(self, terms, k: int):
        return self._pb(z3.Z3_mk_pbge, terms, k)

    def AtMost(self, args, k: int):
        if not 0 <= k < 2**31:
            raise RouteError(f"at-most bound beyond a C unsigned int: {k}")
        return self._bool(z3.Z3_mk_atmost(self.ref, len(args), self._array(args), k))


def _covers(outer, inner):
    return (outer.left <= inner.left and outer.right >= inner.right
            and outer.bottom <= inner.bottom and outer.top >= inner.top)


class Model:
    def __init__(self, problem: Problem, margin: int):
        self.p = problem
        self.ctx = z3.Context()
        self.node = {}   # (net, layer, (c, j)) -> Bool
        self.edge = {}   # (net, layer, a, b) -> Bool
        self.via = {}    # (net, (c, j)) -> Bool
        self.pin = {}    # (port, (c, j)) -> Bool
        self.pads = {}   # (gate, x, upright) -> Bool
        self.short = {}  # contact key -> Bool: the contact's li1 stops short
        self.dist = {}
        self.guard = {}
        self.terms = Terms(self.ctx)
        self.group = {name: z3.Bool(f"group_{name}", self.ctx) for name in GROUPS}
        self.constraints = []
        self.boxes = {net: problem.box(net, margin) for net in problem.nets}
        if problem.pairs:
            last = len(problem.columns) - 1
            own = dict(self.boxes)
            for net in problem.nets:
                lo, hi = own[net]
                other_lo, other_hi = own.get(problem.image_net(net), own[net])
                self.boxes[net] = (min(lo, last - other_hi), max(hi, last - other_lo))
        self._build()

    def _nodes(self, net):
        lo, hi = self.boxes[net]
        for c in range(lo, hi + 1):
            for j in self.p.rows:
                yield (c, j)

    def _false(self):
        return z3.BoolVal(False, self.ctx)

    def _build(self):
        p = self.p
        t = self.terms
        grid, tracks = p.grid, p.tracks
        r = grid.r
        group = self.group

        def add(expr, *guards):
            self.constraints.append(t.Implies(t.And(*guards), expr) if guards else expr)

        # variables are named by net index, since net names may hold any character
        tag = {net: str(i) for i, net in enumerate(p.nets)}
        self.net_of_guard = {}
        for net in p.nets:
            self.guard[net] = z3.Bool(f"route_{tag[net]}", self.ctx)
            self.net_of_guard[self.guard[net].get_id()] = net
            nodes = list(self._nodes(net))
            nodeset = set(nodes)
            for v in nodes:
                for layer in (LI, M1):
                    self.node[(net, layer, v)] = z3.Bool(f"n_{tag[net]}_{layer}_{v[0]}_{v[1]}", self.ctx)
                self.via[(net, v)] = z3.Bool(f"v_{tag[net]}_{v[0]}_{v[1]}", self.ctx)
                self.dist[(net, LI, v)] = z3.Int(f"d_{tag[net]}_li_{v[0]}_{v[1]}", self.ctx)
                self.dist[(net, M1, v)] = z3.Int(f"d_{tag[net]}_m1_{v[0]}_{v[1]}", self.ctx)
            for (c, j) in nodes:
                for nb in ((c + 1, j), (c, j + 1)):
                    if nb in nodeset:
                        for layer in (LI, M1):
                            self.edge[(net, layer, (c, j), nb)] = z3.Bool(
                                f"e_{tag[net]}_{layer}_{c}_{j}_{nb[0]}_{nb[1]}", self.ctx)

        # reserved nodes: contacts and what keeps li.3 from them, unless only the full strip of
        # a contact that an upright pad shortens comes there
        for key in sorted(p.full_only):
            self.short[key] = z3.Bool(f"short_{key[0]}_{key[1]}", self.ctx)
        conditional = {}
        for key, (owner, _, _, nodes) in p.full_only.items():
            for v in nodes:
                conditional.setdefault((v, owner), []).append(self.short[key])
        for (net, layer, v), var in self.node.items():
            if layer != LI:
                continue
            for owner in sorted(p.reserved.get(v, set()) - {net}):
                if owner in p.reserved_short.get(v, set()):
                    add(t.Not(var), group["rows"])
                else:
                    # free only when every strip of the owner that reaches it is short
                    add(t.Implies(t.Not(t.And(*conditional[(v, owner)])), t.Not(var)), group["rows"])

        # spacing between nets: li.3 on li1, m1.2 on met1 and met1 over mcons; ct.2 between
        # any two mcons, diagonals included
        at = {}
        for (net, layer, v), var in self.node.items():
            at.setdefault((layer, v), {})[net] = var
        vias_at = {}
        for (net, v), var in self.via.items():
            vias_at.setdefault(v, {})[net] = var
        positions = [(c, j) for c in p.columns for j in p.rows]

        def apart(items_a, items_b, same_too):
            """No two items of different nets (or of any nets, with same_too) at once."""
            for na, va in items_a.items():
                others = [vb for nb, vb in items_b.items() if same_too or nb != na]
                if others:
                    add(t.Implies(va, t.Not(t.Or(*others))), group["spacing"])

        for v in positions:
            for w in positions:
                if w < v or abs(tracks.xs[v[0]] - tracks.xs[w[0]]) > 800 or abs(v[1] - w[1]) > 1:
                    continue
                if v != w and closer(tracks.node(*v), tracks.node(*w), r["li.3"]):
                    apart(at.get((LI, v), {}), at.get((LI, w), {}), False)
                if v != w and closer(tracks.m1_node(*v), tracks.m1_node(*w), r["m1.2"]):
                    apart(at.get((M1, v), {}), at.get((M1, w), {}), False)
                for a, b in ((v, w), (w, v)):
                    if a != b and closer(tracks.mcon_pad(*a), tracks.m1_node(*b), r["m1.2"]):
                        apart(vias_at.get(a, {}), at.get((M1, b), {}), False)
                if v != w and closer(tracks.mcon_pad(*v), tracks.mcon_pad(*w), r["m1.2"]):
                    apart(vias_at.get(v, {}), vias_at.get(w, {}), False)
                if v != w and closer(tracks.mcon(*v), tracks.mcon(*w), r["ct.2"]):
                    apart(vias_at.get(v, {}), vias_at.get(w, {}), True)
            for layer in (LI, M1):
                vars_ = list(at.get((layer, v), {}).values())
                if len(vars_) > 1:
                    add(t.AtMost(vars_, 1), group["spacing"])

        # met1 keeps m1.2 from the rails, and half of it from the sides, beyond which the
        # next cell's met1 keeps the other half
        width_nm = p.width * grid.site
        rails = grid.rails_met1(width_nm)
        side = (r["m1.2"] + 1) // 2

        def off_side(box):
            return box.left < side or box.right > width_nm - side

        for (net, v), var in self.via.items():
            pad = tracks.mcon_pad(*v)
            if any(closer(pad, rail, r["m1.2"]) for rail in rails):
                add(t.Not(var), group["rows"])
            if off_side(pad):
                add(t.Not(var), group["sides"])
        for (net, layer, v), var in self.node.items():
            box = tracks.m1_node(*v)
            if layer == M1 and any(closer(box, rail, r["m1.2"]) for rail in rails):
                add(t.Not(var), group["rows"])
            if layer == M1 and off_side(box):
                add(t.Not(var), group["sides"])

        # two nodes of one net too close for li.3 or m1.2 join by their edge, so that no
        # notch is left between them
        for (net, layer, a, b), var in self.edge.items():
            if a[1] != b[1]:
                continue
            space = r["li.3"] if layer == LI else r["m1.2"]
            box = tracks.node if layer == LI else tracks.m1_node
            if closer(box(*a), box(*b), space):
                add(t.Implies(t.And(self.node[(net, layer, a)], self.node[(net, layer, b)]), var),
                    group["spacing"])
        # a contact's li1 may end beyond the nodes that it covers (a p contact of three licons
        # starts at 1.455 um, under its node's li1 at 1.495); li1 of its own net beside that end,
        # closer than li.3, would face it across a notch
        li3 = r["li.3"]
        li_boxes = {}
        for (net, layer, v), var in self.node.items():
            if layer == LI:
                li_boxes.setdefault(net, []).append((tracks.node(*v), var))
        for (net, layer, a, b), var in self.edge.items():
            if layer == LI:
                li_boxes.setdefault(net, []).append((tracks.li_edge(a, b), var))
        for key, net in sorted(p.contact_net.items()):
            if net not in li_boxes:
                continue
            forms = [(p.full_strips[key], t.Not(self.short[key]) if key in self.short else None)]
            if key in self.short:
                forms.append((p.short_strips[key], self.short[key]))
            for strip, drawn in forms:
                covered = [tracks.node(c, j) for c in p.columns for j in p.rows if _covers(strip, tracks.node(c, j))]
                if not covered:
                    continue
                ends = [db.Box(strip.left, strip.bottom, strip.right, min(b.bottom for b in covered)),
                        db.Box(strip.left, max(b.top for b in covered), strip.right, strip.top)]
                for end in ends:
                    if end.height() <= 0:
                        continue
                    for box, var in li_boxes[net]:
                        dx, dy = gap(end, box)
                        if (dy < 0 and 0 < dx < li3) or (dx < 0 and 0 < dy < li3):
                            add(t.Not(t.And(var, drawn)) if drawn is not None else t.Not(var), group["spacing"])

        # an mcon's met1 is wider and taller than a wire: met1 of its own net in its row that comes
        # within m1.2 of it is joined to it, and where that met1 turns up or down, or is another
        # mcon's, emit fills the gap beside the join at the mcon's height (Tracks.mcon_fills);
        # in another row it may not be there
        m12 = r["m1.2"]
        turns = {}
        for (net, layer, a, b), var in self.edge.items():
            if layer == M1 and a[1] != b[1]:
                turns.setdefault((net, a), []).append(var)
                turns.setdefault((net, b), []).append(var)
        self.fills = []   # (net, mcon, node, fill, literal)
        for (net, v), var in self.via.items():
            pad = tracks.mcon_pad(*v)
            for w in self._nodes(net):
                if w == v or abs(tracks.xs[w[0]] - tracks.xs[v[0]]) > 800:
                    continue
                node, other_pad = tracks.m1_node(*w), tracks.mcon_pad(*w)
                near = []
                if closer(pad, node, m12) and not pad.touches(node):
                    near.append((node, self.node[(net, M1, w)], turns.get((net, w), [])))
                if w > v and closer(pad, other_pad, m12) and not pad.touches(other_pad):
                    near.append((other_pad, self.via[(net, w)], None))
                if not near:
                    continue
                lo, hi = sorted((v[0], w[0]))
                path = [self.edge.get((net, M1, (c, v[1]), (c + 1, v[1]))) for c in range(lo, hi)]
                for target, there, turning in near:
                    if w[1] != v[1] or any(e is None for e in path):
                        add(t.Not(t.And(var, there)), group["spacing"])
                        continue
                    add(t.Implies(t.And(var, there), t.And(*path)), group["spacing"])
                    if turning is None:
                        self.fills.append((net, v, w, tracks.mcon_fill(v, target), t.And(var, there)))
                    elif turning:
                        self.fills.append((net, v, w, tracks.mcon_fill(v, target), t.And(var, t.Or(*turning))))
        # a fill keeps m1.2 from other nets' met1 and mcons, and from the rails and sides
        for net, _, _, box, lit in self.fills:
            for u in positions:
                if abs(tracks.xs[u[0]] - box.center().x) > 800:
                    continue
                if closer(box, tracks.m1_node(*u), m12):
                    for other, other_var in at.get((M1, u), {}).items():
                        if other != net:
                            add(t.Not(t.And(lit, other_var)), group["spacing"])
                if closer(box, tracks.mcon_pad(*u), m12):
                    for other, other_var in vias_at.get(u, {}).items():
                        if other != net:
                            add(t.Not(t.And(lit, other_var)), group["spacing"])
            if any(closer(box, rail, m12) for rail in rails):
                add(t.Not(lit), group["rows"])
            if off_side(box):
                add(t.Not(lit), group["sides"])

        # edges and vias need their nodes
        for (net, layer, a, b), var in self.edge.items():
            add(t.Implies(var, t.And(self.node[(net, layer, a)], self.node[(net, layer, b)])))
        for (net, v), var in self.via.items():
            add(t.Implies(var, t.And(self.node[(net, LI, v)], self.node[(net, M1, v)])))

        # poly pads: one column and li1 shape for each contacted gate, its node taken by the
        # gate's net, the nodes beside its li1 kept from other nets, and the contacts beside an
        # upright pad short
        pad_at = {}      # (net, node) -> pad literals that take it
        needs_short = {}
        for g, options in p.pad_options.items():
            net = p.gate_net[g]
            lits = []
            for x, v, upright, cut in options:
                lit = z3.Bool(f"pad_{g}_{x}{'_upright' if upright else ''}", self.ctx)
                self.pads[(g, x, upright)] = lit
                lits.append(lit)
                add(t.Implies(lit, self.node[(net, LI, v)]))
                pad_at.setdefault((net, v), []).append(lit)
                for key in cut:
                    needs_short.setdefault(key, []).append(lit)
                for w in p.pad_near[(g, x, upright)]:
                    for other, var in at.get((LI, w), {}).items():
                        if other != net:
                            add(t.Implies(lit, t.Not(var)), group["pads"])
            add(t.PbEq([(lit, 1) for lit in lits], 1), self.guard[net])
        for a, b in p.pad_conflicts:
            add(t.Not(t.And(self.pads[a], self.pads[b])), group["pads"])
        # a contact is short only beside an upright pad, but a supply contact in the p row may
        # also be short to leave its row to other nets
        for key, var in self.short.items():
            needs = t.Or(*needs_short.get(key, [self._false()]))
            free = p.contact_net[key] in SUPPLIES and key[0] == "p"
            add(t.Implies(needs, var) if free else t.Eq(var, needs))

        # area: met1 pieces and loose li1 nodes carry a wire; a pad's li1 is as large as li.6 asks
        incident = {}
        for (net, layer, a, b), var in self.edge.items():
            incident.setdefault((net, layer, a), []).append(var)
            incident.setdefault((net, layer, b), []).append(var)
        for (net, layer, v), var in self.node.items():
            if layer == LI and v in p.strip_nodes.get(net, ()):
                continue
            enough = incident.get((net, layer, v), []) + (pad_at.get((net, v), []) if layer == LI else [])
            add(t.Implies(var, t.Or(*enough) if enough else self._false()))

        # terminals and fixed pieces; what only a full strip covers is drawn unless it is short
        for net in p.nets:
            g = self.guard[net]
            for v in p.terminals.get(net, ()):
                add(self.node[(net, LI, v)], g)
            for a, b in p.fixed_edges.get(net, ()):
                add(self.edge[(net, LI, a, b)], g)
        for key, (net, nodes, edges, _) in p.full_only.items():
            if net in SUPPLIES:
                continue
            for v in nodes:
                add(t.Implies(t.Not(self.short[key]), self.node[(net, LI, v)]), self.guard[net])
            for a, b in edges:
                add(t.Implies(t.Not(self.short[key]), self.edge[(net, LI, a, b)]), self.guard[net])

        # pins: one li1 node per port; no met1 or mcon of the cell within reach of the mcon that
        # the block router puts there (its widest enclosure m1.5, then m1.2; ct.2 between mcons)
        allowed = p.pin_nodes()
        m1_vars = {}
        for (net, layer, v), var in self.node.items():
            if layer == M1:
                m1_vars.setdefault(v, []).append(var)
        via_vars = {}
        for (net, v), var in self.via.items():
            via_vars.setdefault(v, []).append(var)
        keepouts = {}
        for port in p.ports:
            choices = []
            for v in self._nodes(port):
                if v not in allowed:
                    continue
                var = z3.Bool(f"pin_{tag[port]}_{v[0]}_{v[1]}", self.ctx)
                self.pin[(port, v)] = var
                choices.append(var)
                add(t.Implies(var, self.node[(port, LI, v)]))
                if v not in keepouts:
                    keepouts[v] = p.keepout(v)
                met1, mcons = keepouts[v]
                for w in met1:
                    for m1 in m1_vars.get(w, []):
                        add(t.Implies(var, t.Not(m1)), group["pins"])
                site = tracks.mcon(*v)
                for _, _, _, box, lit in self.fills:
                    if closer(site, box, r["m1.5"] + r["m1.2"]):
                        add(t.Implies(var, t.Not(lit)), group["pins"])
                for w in mcons:
                    for via in via_vars.get(w, []):
                        add(t.Implies(var, t.Not(via)), group["pins"])
            if not choices:
                raise RouteError(f"{p.cell.name}: no pin node for {port}")
            add(t.PbEq([(c, 1) for c in choices], 1), self.guard[port], group["pins"])

        # pins of two ports keep room for the block router's mcons and their met1 (ct.1 with
        # m1.4 on both sides, then m1.2) along one axis
        pin_space = grid.licon + 2 * r["m1.4"] + r["m1.2"]
        pins = sorted(self.pin.items(), key=lambda item: (item[0][0], item[0][1]))
        for i, ((port, v), var) in enumerate(pins):
            for (other, w), other_var in pins[i + 1:]:
                if other == port:
                    continue
                dx = abs(tracks.xs[v[0]] - tracks.xs[w[0]])
                dy = abs(tracks.ys[v[1]] - tracks.ys[w[1]])
                if dx < pin_space and dy < pin_space:
                    add(t.Not(t.And(var, other_var)), group["pins"])

        # connectivity: each net is a tree, every used node hangs from a parent closer to the root,
        # and every used edge or via is some node's parent link; met1 rings break m1.7
        links = {}
        for (net, layer, a, b), var in self.edge.items():
            links.setdefault((net, layer, a), []).append((var, (net, layer, b)))
            links.setdefault((net, layer, b), []).append((var, (net, layer, a)))
        for (net, v), var in self.via.items():
            links.setdefault((net, LI, v), []).append((var, (net, M1, v)))
            links.setdefault((net, M1, v), []).append((var, (net, LI, v)))
        parent_of = {}
        for net in p.nets:
            # the root is a contact strip, or else the node of one of the net's pads
            if p.terminals.get(net):
                roots = {(net, LI, min(p.terminals[net])): self.guard[net]}
            else:
                roots = {(net, LI, v): z3.Bool(f"root_{tag[net]}_{v[0]}_{v[1]}", self.ctx)
                         for v in sorted(p.pad_nodes.get(net, ()))}
                for key, root in roots.items():
                    add(t.Implies(root, t.Or(*pad_at.get((net, key[2]), [self._false()]))))
                add(t.Implies(self.guard[net], t.PbEq([(root, 1) for root in roots.values()], 1)))
            limit = 2 * len(list(self._nodes(net)))
            for key, var in self.node.items():
                if key[0] != net:
                    continue
                d = self.dist[key]
                add(t.And(t.Ge(d, 0), t.Le(d, limit)))
                is_root = roots.get(key, self._false())
                if key in roots:
                    add(t.Implies(is_root, t.And(var, t.Eq(d, 0))))
                choices = []
                for used, other in links.get(key, []):
                    choice = z3.Bool(f"p_{used}_{key[1]}_{key[2][0]}_{key[2][1]}", self.ctx)
                    add(t.Implies(choice, t.And(used, var, t.Not(is_root), t.Lt(self.dist[other], d))))
                    parent_of.setdefault(used.get_id(), []).append(choice)
                    choices.append(choice)
                if choices:
                    add(t.Implies(t.And(var, t.Not(is_root)), t.PbEq([(c, 1) for c in choices], 1)))
                else:
                    add(t.Implies(var, is_root))
        for used in list(self.edge.values()) + list(self.via.values()):
            add(t.Implies(used, t.Or(*parent_of.get(used.get_id(), [self._false()]))))

        self._mirror(lambda expr: add(expr, group["mirror"]))

        # no stubs: a wire ends only on a terminal, a pad or the pin
        for key, var in self.node.items():
            net, layer, v = key
            if layer == LI and v in p.strip_nodes.get(net, ()):
                continue
            degree = [(used, 1) for used, _ in links.get(key, [])]
            ends = []
            if layer == LI:
                if (net, v) in self.pin:
                    ends.append(self.pin[(net, v)])
                ends += pad_at.get((net, v), [])
            grown = t.PbGe(degree, 2) if len(degree) >= 2 else self._false()
            add(t.Implies(var, t.Or(grown, *ends)))

    def _mirror(self, add):
        """Each net's nodes, edges, vias, pads and pin outside the crossing window are the image
        of its partner's; a pair has equal wire length on each layer and equal via counts."""
        p = self.p
        if not p.pairs:
            return
        t = self.terms
        image = p.image_node

        def hold(var, other):
            add(t.Eq(var, other) if other is not None else t.Not(var))

        for (net, layer, v), var in self.node.items():
            if p.mirrored(v):
                hold(var, self.node.get((p.image_net(net), layer, image(v))))
        for (net, layer, a, b), var in self.edge.items():
            if p.mirrored(a) and p.mirrored(b):
                ends = sorted((image(a), image(b)))
                hold(var, self.edge.get((p.image_net(net), layer, ends[0], ends[1])))
        for (net, v), var in self.via.items():
            if p.mirrored(v):
                hold(var, self.via.get((p.image_net(net), image(v))))
        # pads in mirrored places; a pad of a net that is its own image may sit in the window
        width_nm = p.width * p.grid.site
        gate_x = {int(k): x for k, x in p.place["gate_x"].items()}
        gate_at = {x: g for g, x in gate_x.items()}
        column_of = {x: c for c, x in enumerate(p.tracks.xs)}
        for (g, x, upright), var in self.pads.items():
            net = p.gate_net[g]
            if p.image_net(net) != net or p.mirrored((column_of[x], p.grid.pad_row)):
                hold(var, self.pads.get((gate_at.get(width_nm - gate_x[g]), width_nm - x, upright)))
        # short contacts in mirrored places
        column_at = {x: int(c) for c, x in p.place["column_x"].items()}
        for (row, c), var in self.short.items():
            image_column = column_at.get(width_nm - p.place["column_x"][str(c)])
            hold(var, self.short.get((row, image_column)))
        # a port that is its own image has one pin, so it lies in the window
        for (port, v), var in self.pin.items():
            if p.image_net(port) != port or p.mirrored(v):
                hold(var, self.pin.get((p.image_net(port), image(v))))

        xs_track, ys = p.tracks.xs, p.tracks.ys
        edges_of = {}
        for (net, layer, u, w), var in self.edge.items():
            length = abs(xs_track[u[0]] - xs_track[w[0]]) + abs(ys[u[1]] - ys[w[1]])
            edges_of.setdefault((net, layer), []).append((var, length))
        vias_of = {}
        for (net, v), var in self.via.items():
            vias_of.setdefault(net, []).append(var)
        # as pseudo-Boolean sums, which z3 takes more cheaply than the same sums over Int
        for a, b in p.pairs:
            for layer in (LI, M1):
                lengths = [(var, sign * length) for net, sign in ((a, 1), (b, -1))
                           for var, length in edges_of.get((net, layer), [])]
                if lengths:
                    add(t.PbEq(lengths, 0))
            counts = [(var, sign) for net, sign in ((a, 1), (b, -1)) for var in vias_of.get(net, [])]
            if counts:
                add(t.PbEq(counts, 0))

    def length_terms(self):
        """Edges weighted by their length in 10 nm."""
        xs, ys = self.p.tracks.xs, self.p.tracks.ys
        terms = []
        for (net, layer, a, b), var in self.edge.items():
            length = abs(xs[a[0]] - xs[b[0]]) + abs(ys[a[1]] - ys[b[1]])
            terms.append((var, max(1, length // 10)))
        return terms

    def metal_terms(self):
        """mcons and met1 edges: what in-cell met1 costs the block router."""
        return [(var, 1) for var in self.via.values()] + \
            [(var, 1) for (net, layer, a, b), var in self.edge.items() if layer == M1]


def _value(model, terms):
    return sum(w for var, w in terms if z3.is_true(model.eval(var, model_completion=True)))


class Watchdog:
    """Interrupts z3 after a wall-clock bound; an interrupted solve is an error, never a result."""

    def __init__(self, context, seconds):
        self.fired = False
        self.timer = threading.Timer(seconds, self._fire, args=(context,))

    def _fire(self, context):
        self.fired = True
        context.interrupt()

    def __enter__(self):
        self.timer.start()
        return self

    def __exit__(self, *exc):
        self.timer.cancel()


class Budget:
    """One rlimit count for a cell's whole route: every width, feasibility and optimisation."""

    def __init__(self, total: int):
        self.total = total
        self.used = 0

    @property
    def left(self) -> int:
        return self.total - self.used


def _solve(model: Model, settings: dict, cellname: str, budget: Budget, feasibility: Budget | None = None):
    """Find a route, then lower its met1 and wire length. The feasibility check is paid from
    feasibility (the alternatives' share, for a placement after the first), the optimisation
    from budget."""
    feasibility = feasibility or budget
    seed = settings["seed"]
    solver = z3.Solver(ctx=model.ctx)
    solver.set("random_seed", seed)
    # each constraint is a Boolean term, asserted as Solver.add asserts it, without its checks
    for constraint in model.constraints:
        z3.Z3_solver_assert(model.ctx.ref(), solver.solver, constraint.as_ast())
    guards = [model.guard[n] for n in model.p.nets] + [model.group[name] for name in GROUPS]
    stats = {"checks": 0}
    spent = [0]

    def check(*extra, cap, pay):
        allowance = min(cap, pay.left)
        if allowance <= 0:
            return z3.unknown
        solver.set("rlimit", allowance)
        with Watchdog(solver.ctx, settings["watchdog_seconds"]) as dog:
            result = solver.check(*guards, *extra)
        if dog.fired:
            raise RouteError(f"{cellname}: z3 stopped by the watchdog after "
                             f"{settings['watchdog_seconds']} s (rlimit {budget.total})")
        count = _rlimit_count(solver)
        pay.used += count - spent[0]
        spent[0] = count
        stats["checks"] += 1
        return result

    result = check(cap=settings["feasible_rlimit"], pay=feasibility)
    stats["rlimit_used"] = spent[0]
    if result == z3.unsat:
        core = {c.get_id() for c in solver.unsat_core()}
        nets = sorted(net for i, net in model.net_of_guard.items() if i in core)
        groups = [name for name in GROUPS if model.group[name].get_id() in core]
        return None, {**stats, "status": "unsat", "conflict": nets, "groups": groups}
    if result != z3.sat:
        return None, {**stats, "status": "limit"}
    best = solver.model()
    proven = True
    metal_terms, length_terms = model.metal_terms(), model.length_terms()
    short_terms = [(var, 1) for var in model.short.values()]

    # met1 and mcons first, since in-cell met1 blocks the block router's tracks, then the
    # short contacts, which lose licons, then wire length, all within the optimisation's share
    # of the budget
    fixed = []
    opt_start = spent[0]
    for terms in (metal_terms, short_terms, length_terms):
        if not terms:
            continue
        current = _value(best, terms)
        while current > 0:
            share = settings["optimise_rlimit"] - (spent[0] - opt_start)
            result = check(*fixed, z3.PbLe(terms, current - 1), cap=share, pay=budget)
            if result == z3.sat:
                best = solver.model()
                current = _value(best, terms)
                continue
            if result != z3.unsat:
                proven = False
            break
        fixed.append(z3.PbLe(terms, current))
    mcons = _value(best, [(v, 1) for v in model.via.values()])
    stats.update(status="sat", rlimit_used=spent[0], proven_minimal=proven,
                 wire_length_um=round(_value(best, length_terms) / 100, 2),
                 mcons=mcons, met1_edges=_value(best, metal_terms) - mcons,
                 short_contacts=_value(best, short_terms))
    return best, stats


def _rlimit_count(solver):
    stats = solver.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return int(stats.get_key_value(key))
    return 0


def route(cell, place, rules) -> dict:
    """Route the placement, widening the cell by a spare site at a time while no route exists.

    At each width the placement's alternatives are tried in turn, each only once z3 has proven
    the one before it unsat over the whole cell, and within the alternatives' own share of the
    budget. The extra width goes first between pads and the contacts that they block
    (stretched), and route.json records which placement routed and the x of every gate and
    column that the route was made on."""
    settings = rules.solvers["route"]
    margin = settings["box_margin"]
    share = settings["alternatives_rlimit"]
    budget = Budget(settings["rlimit"])
    others = Budget(share)
    grid = Grid(rules)
    options = placements(place)
    attempts = []
    best = None
    for spare in range(settings["spare_sites"] + 1):
        for index, option in enumerate(options):
            pay = budget if index == 0 else others
            try:
                problem = Problem(cell, stretched(option, spare, grid), rules)
            except RouteError as err:
                if index == 0 and len(options) == 1:
                    raise
                # a placement that can't be padded or contacted at this width has no route there
                attempts.append({"spare_sites": spare, "placement": index, "status": "unroutable",
                                 "reason": str(err), "rlimit_used": 0, "checks": 0})
                continue
            # an alternative is there for a proof, so it goes straight to the whole cell
            for box_margin in (margin, len(problem.columns)) if index == 0 else (len(problem.columns),):
                try:
                    model = Model(problem, box_margin)
                except RouteError as err:
                    # a port with no pin node in its box, as unsat as a proof
                    attempts.append({"spare_sites": spare, "placement": index, "margin": box_margin,
                                     "status": "unroutable", "reason": str(err), "rlimit_used": 0, "checks": 0})
                    continue
                best, stats = _solve(model, settings, cell.name, budget, pay)
                attempts.append({"spare_sites": spare, "placement": index, "margin": box_margin, **stats})
                if best is not None or pay.left <= 0:
                    break
            if best is not None:
                break
            # the next placement only after an unsat proof over the whole cell
            last = attempts[-1]
            if last["status"] not in ("unsat", "unroutable") or last["margin"] != len(problem.columns) \
                    or others.left <= 0:
                break
        if best is not None or budget.left <= 0:
            break
    if best is None:
        outcomes = []
        for attempt in attempts:
            where = f"{attempt['spare_sites']} spare, placement {attempt['placement'] + 1}"
            if "margin" in attempt:
                where += f", margin {attempt['margin']}"
            if attempt["status"] == "unroutable":
                outcomes.append(f"{where}: {attempt['reason']}")
                continue
            if attempt["status"] == "limit":
                outcomes.append(f"{where}: stopped at rlimit {attempt['rlimit_used']}")
            else:
                outcomes.append(f"{where}: unsat, groups {', '.join(attempt['groups']) or 'none'}, "
                                f"nets {', '.join(attempt['conflict']) or 'none'}")
        # the budget may end before every width and placement is tried
        reached = max(attempt["spare_sites"] for attempt in attempts)
        tried = max(attempt["placement"] for attempt in attempts) + 1
        raise RouteError(f"{cell.name}: no route with up to {settings['spare_sites']} spare sites and "
                         f"{len(options)} placement{'s' if len(options) > 1 else ''} within the route budget "
                         f"of rlimit {settings['rlimit']} "
                         f"(feasibility at most {settings['feasible_rlimit']} a solve, and {share} for the "
                         f"alternatives), which reached {reached} spare site{'' if reached == 1 else 's'} "
                         f"and {tried} placement{'' if tried == 1 else 's'}: " + "; ".join(outcomes))

    def on(var):
        return z3.is_true(best.eval(var, model_completion=True))

    out = {"nets": {}, "pins": {}, "pads": {}}
    for net in problem.nets:
        entry = {"li1": [], "met1": [], "mcon": [], "li1_nodes": []}
        for (n, layer, a, b), var in model.edge.items():
            if n == net and on(var):
                entry[layer].append([list(a), list(b)])
        for (n, v), var in model.via.items():
            if n == net and on(var):
                entry["mcon"].append(list(v))
        for (n, layer, v), var in model.node.items():
            if n == net and layer == LI and on(var):
                entry["li1_nodes"].append(list(v))
        for key in entry:
            entry[key].sort()
        out["nets"][net] = entry
    upright = []
    for (g, x, up), var in model.pads.items():
        if on(var):
            out["pads"][str(g)] = x
            if up:
                upright.append(g)
    out["upright_pads"] = sorted(upright)
    out["short_contacts"] = sorted([list(key) for key, var in model.short.items() if on(var)])
    for (port, v), var in model.pin.items():
        if on(var):
            out["pins"][port] = list(v)
    return {
        "cell": cell.name,
        "template": place["template"],
        "width_sites": problem.width,
        "spare_sites": problem.width - place["width_sites"],
        "placement": attempts[-1]["placement"],
        "placements": len(options),
        "mirror": [list(pair) for pair in problem.pairs],
        "window": sorted(problem.window),
        "tracks_x": problem.tracks.xs,
        "gate_x": problem.place["gate_x"],
        "column_x": problem.place["column_x"],
        "rows_y": problem.tracks.ys,
        "solver": {
            "name": "z3",
            "version": z3.get_version_string(),
            "seed": settings["seed"],
            "rlimit": settings["rlimit"],
            "feasible_rlimit": settings["feasible_rlimit"],
            "optimise_rlimit": settings["optimise_rlimit"],
            "alternatives_rlimit": share,
            "rlimit_used": budget.used + others.used,
            "alternatives_rlimit_used": others.used,
            "attempts": attempts,
            "proven_minimal": attempts[-1]["proven_minimal"],
        },
        **out,
    }


def write_route(cell, rules, build_dir) -> Path:
    place_path = Path(build_dir) / cell.name / "place.json"
    place_text, place = digest.load(cell, place_path, "placement")
    digest.check(cell, rules, place, "placement")
    result = route(cell, place, rules)
    result["digest"] = {**digest.inputs(cell, rules, "route"), "place": digest.text(place_text)}
    path = place_path.with_name("route.json")
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return path
