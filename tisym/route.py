import json
import threading
from pathlib import Path

import z3

from tisym import TisymError, digest
from tisym.emit.shapes import diffusion
from tisym.template import Grid, widened
from tisym.netlist import SUPPLIES

LI, M1 = "li1", "met1"
LENGTH = {"h": 46, "v": 34}  # edge lengths in 10 nm, for the wire-length objective


class RouteError(TisymError):
    pass


class Problem:
    """Track graph of one cell, its terminals and its blockages."""

    def __init__(self, cell, place, rules):
        self.cell = cell
        self.place = place
        self.grid = Grid(rules)
        self.width = place["width_sites"]
        self.rows = self.grid.rows
        blocked_rows = set(self.grid.rail_rows)
        self.free_rows = [j for j in range(self.rows) if j not in blocked_rows]
        self.terminals = {}      # net -> set of li1 nodes under its contact strips
        self.fixed_edges = {}    # net -> li1 edges drawn by its strips
        self.reserved = {}       # li1 node -> net

        _, strips = diffusion(place, self.grid)
        for (row, c), (net, box) in sorted(strips.items()):
            if net in SUPPLIES:
                for node in self.grid.nodes_near(box, self.width):
                    self._reserve(node, net)
                continue
            nodes = [n for n in self.grid.nodes_near(box, self.width) if n[1] in self.free_rows]
            for node in nodes:
                self._reserve(node, net)
            covered = sorted(n for n in nodes if _covers(box, self.grid.node(*n)))
            self.terminals.setdefault(net, set()).update(covered)
            for a, b in zip(covered, covered[1:]):
                if a[0] == b[0] and b[1] == a[1] + 1:
                    self.fixed_edges.setdefault(net, set()).add((a, b))
        # poly contacts: the router picks the row of each
        self.options = {}        # net -> [(gate, [(row, a, b), ...]), ...]
        rows = self.grid.contact_rows(place)
        contacted = sorted((g["position"], g["net"]) for g in place["gates"] if g["contact"])
        for (g1, n1), (g2, n2) in zip(contacted, contacted[1:]):
            if g2 == g1 + 1 and n1 != n2:
                raise RouteError(f"{cell.name}: poly contacts of {n1} and {n2} on adjacent gates {g1} and {g2}")
        for g, net in contacted:
            choices = [(row, (g - 1, row), (g, row)) for row in rows]
            self.options.setdefault(net, []).append((g, choices))

        self.ports = [p for p in cell.signal_ports]
        self.nets = sorted(set(self.terminals) | set(self.options))
        for port in self.ports:
            if port not in self.nets:
                raise RouteError(f"{cell.name}: port {port} reaches no diffusion contact or gate")

    def option_nodes(self, net):
        return {v for _, choices in self.options.get(net, []) for _, a, b in choices for v in (a, b)}

    def _reserve(self, node, net):
        other = self.reserved.get(node)
        if other is not None and other != net:
            raise RouteError(f"{self.cell.name}: nets {other} and {net} both hold li1 node {node}")
        self.reserved[node] = net

    def box(self, net, margin):
        cols = [c for c, _ in self.terminals.get(net, set()) | self.option_nodes(net)]
        return max(0, min(cols) - margin), min(self.width - 1, max(cols) + margin)

    def pin_columns(self):
        """Columns whose li1 nodes keep the pin clearance from both sides."""
        side = self.grid.rules.nm(self.grid.rules.tracks["pin_side_clearance"])
        right = self.width * self.grid.site - side
        return [c for c in range(self.width)
                if self.grid.node(c, 0).left >= side and self.grid.node(c, 0).right <= right]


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
        self.dist = {}
        self.guard = {}
        self.constraints = []
        self.boxes = {net: problem.box(net, margin) for net in problem.nets}
        self._build()

    def _nodes(self, net):
        lo, hi = self.boxes[net]
        for c in range(lo, hi + 1):
            for j in self.p.free_rows:
                yield (c, j)

    def _build(self):
        p = self.p
        add = self.constraints.append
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

        # blockages and reserved nodes
        for (net, layer, v), var in self.node.items():
            owner = p.reserved.get(v)
            if layer == LI and owner is not None and owner != net:
                add(z3.Not(var))

        # one net per node
        by_node = {}
        for (net, layer, v), var in self.node.items():
            by_node.setdefault((layer, v), []).append(var)
        for vars_ in by_node.values():
            if len(vars_) > 1:
                add(z3.AtMost(*vars_, 1))

        # edges and vias need their nodes
        for (net, layer, a, b), var in self.edge.items():
            add(z3.Implies(var, z3.And(self.node[(net, layer, a)], self.node[(net, layer, b)])))
        for (net, v), var in self.via.items():
            add(z3.Implies(var, z3.And(self.node[(net, LI, v)], self.node[(net, M1, v)])))

        # mcon spacing (ct.2) across vertically adjacent nodes
        vias_at = {}
        for (net, v), var in self.via.items():
            vias_at.setdefault(v, []).append(var)
        for (c, j), here in vias_at.items():
            above = vias_at.get((c, j + 1), [])
            for a in here:
                for b in above:
                    add(z3.Not(z3.And(a, b)))

        # area: met1 pieces and loose li1 nodes carry a wire
        incident = {}
        for (net, layer, a, b), var in self.edge.items():
            incident.setdefault((net, layer, a), []).append(var)
            incident.setdefault((net, layer, b), []).append(var)
        for (net, layer, v), var in self.node.items():
            if layer == LI and v in p.terminals.get(net, ()):
                continue
            add(z3.Implies(var, z3.Or(*incident.get((net, layer, v), [z3.BoolVal(False, self.ctx)]))))

        # terminals and fixed pieces
        for net in p.nets:
            g = self.guard[net]
            for v in p.terminals.get(net, ()):
                add(z3.Implies(g, self.node[(net, LI, v)]))
            for a, b in p.fixed_edges.get(net, ()):
                add(z3.Implies(g, self.edge[(net, LI, a, b)]))

        # poly contacts: exactly one row of each contacted gate carries its li1 pad
        self.pads = {}       # (net, gate, row) -> Bool
        pad_of_node = {}     # (net, node) -> pad edges through it
        for net, groups in p.options.items():
            for gate, choices in groups:
                edges = []
                for row, a, b in choices:
                    edge = self.edge[(net, LI, a, b)]
                    self.pads[(net, gate, row)] = edge
                    edges.append(edge)
                    for v in (a, b):
                        pad_of_node.setdefault((net, v), []).append(edge)
                add(z3.Implies(self.guard[net], z3.PbEq([(e, 1) for e in edges], 1)))

        # pins: one li1 node per port, with no met1 in its column
        pin_columns = set(p.pin_columns())
        pin_column = {}
        met1_in = {}
        for (net, layer, v), var in self.node.items():
            if layer == M1:
                met1_in.setdefault(v[0], []).append(var)
        for port in p.ports:
            choices = []
            for v in self._nodes(port):
                if v[0] in pin_columns:
                    var = z3.Bool(f"pin_{tag[port]}_{v[0]}_{v[1]}", self.ctx)
                    self.pin[(port, v)] = var
                    choices.append(var)
                    add(z3.Implies(var, self.node[(port, LI, v)]))
                    if v[0] not in pin_column:
                        pin_column[v[0]] = z3.Bool(f"pincol_{v[0]}", self.ctx)
                    add(z3.Implies(var, pin_column[v[0]]))
            if not choices:
                raise RouteError(f"{p.cell.name}: no pin column for {port}")
            add(z3.Implies(self.guard[port], z3.PbEq([(c, 1) for c in choices], 1)))
        for column, var in pin_column.items():
            for m1 in met1_in.get(column, []):
                add(z3.Implies(var, z3.Not(m1)))

        # pins of two ports in one column keep a row between them, so that the block
        # router's mcons on both keep ct.2
        for (port, (c, j)), var in self.pin.items():
            for other in p.ports:
                if other != port and (other, (c, j + 1)) in self.pin:
                    add(z3.Not(z3.And(var, self.pin[(other, (c, j + 1))])))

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
            # the root is a contact strip, or else one node of a poly contact pad
            if p.terminals.get(net):
                roots = {(net, LI, min(p.terminals[net])): self.guard[net]}
            else:
                roots = {(net, LI, v): z3.Bool(f"root_{tag[net]}_{v[0]}_{v[1]}", self.ctx)
                         for v in sorted(p.option_nodes(net))}
                add(z3.Implies(self.guard[net], z3.PbEq([(r, 1) for r in roots.values()], 1)))
            limit = 2 * len(list(self._nodes(net)))
            for key, var in self.node.items():
                if key[0] != net:
                    continue
                d = self.dist[key]
                add(z3.And(d >= 0, d <= limit))
                is_root = roots.get(key, z3.BoolVal(False, self.ctx))
                if key in roots:
                    add(z3.Implies(is_root, z3.And(var, d == 0)))
                choices = []
                for used, other in links.get(key, []):
                    choice = z3.Bool(f"p_{used}_{key[1]}_{key[2][0]}_{key[2][1]}", self.ctx)
                    add(z3.Implies(choice, z3.And(used, var, z3.Not(is_root), self.dist[other] < d)))
                    parent_of.setdefault(used.get_id(), []).append(choice)
                    choices.append(choice)
                if choices:
                    add(z3.Implies(z3.And(var, z3.Not(is_root)), z3.PbEq([(c, 1) for c in choices], 1)))
                else:
                    add(z3.Implies(var, is_root))
        for used in list(self.edge.values()) + list(self.via.values()):
            add(z3.Implies(used, z3.Or(*parent_of.get(used.get_id(), [z3.BoolVal(False, self.ctx)]))))

        # no stubs: a wire ends only on a terminal, a poly contact pad or the pin
        for key, var in self.node.items():
            net, layer, v = key
            if layer == LI and v in p.terminals.get(net, ()):
                continue
            degree = [(used, 1) for used, _ in links.get(key, [])]
            ends = []
            if layer == LI:
                if (net, v) in self.pin:
                    ends.append(self.pin[(net, v)])
                ends += pad_of_node.get((net, v), [])
            grown = z3.PbGe(degree, 2) if len(degree) >= 2 else z3.BoolVal(False, self.ctx)
            add(z3.Implies(var, z3.Or(grown, *ends)))

    def length_terms(self):
        terms = []
        for (net, layer, a, b), var in self.edge.items():
            terms.append((var, LENGTH["h"] if a[1] == b[1] else LENGTH["v"]))
        return terms

    def via_terms(self):
        return [(var, 1) for var in self.via.values()]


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


def _solve(model: Model, settings: dict, cellname: str):
    seed, rlimit = settings["seed"], settings["rlimit"]
    solver = z3.Solver(ctx=model.ctx)
    solver.set("random_seed", seed)
    solver.set("rlimit", rlimit)
    solver.add(model.constraints)
    guards = [model.guard[n] for n in model.p.nets]
    used = 0
    stats = {"checks": 0}

    def check(*extra, budget=None):
        nonlocal used
        remaining = rlimit - used if budget is None else min(budget, rlimit - used)
        if remaining <= 0:
            return z3.unknown
        solver.set("rlimit", remaining)
        with Watchdog(solver.ctx, settings["watchdog_seconds"]) as dog:
            result = solver.check(*guards, *extra)
        if dog.fired:
            raise RouteError(f"{cellname}: z3 stopped by the watchdog after "
                             f"{settings['watchdog_seconds']} s (rlimit {rlimit})")
        used = _rlimit_count(solver)
        stats["checks"] += 1
        return result

    result = check(budget=settings["feasible_rlimit"])
    if result == z3.unsat:
        core = sorted(model.net_of_guard[c.get_id()] for c in solver.unsat_core())
        return None, {"status": "unsat", "conflict": core}
    if result != z3.sat:
        return None, {"status": "limit", "rlimit_used": used}
    best = solver.model()
    proven = True
    length_terms, via_terms = model.length_terms(), model.via_terms()

    # wire length, then mcon count, each lowered until unsat or the limit
    fixed = []
    for terms in (length_terms, via_terms):
        current = _value(best, terms)
        while True:
            bound = z3.PbLe(terms, current - 1)
            result = check(*fixed, bound)
            if result == z3.sat:
                best = solver.model()
                current = _value(best, terms)
                continue
            if result != z3.unsat:
                proven = False
            break
        fixed.append(z3.PbLe(terms, current))
    stats.update(status="sat", rlimit_used=used, proven_minimal=proven,
                 wire_length_um=round(_value(best, length_terms) / 100, 2),
                 mcons=_value(best, via_terms))
    return best, stats


def _rlimit_count(solver):
    stats = solver.statistics()
    for key in stats.keys():
        if key == "rlimit count":
            return int(stats.get_key_value(key))
    return 0


def refuse_mirror(cell):
    if cell.mirror:
        pairs = " ".join(f"{a}:{b}" for a, b in cell.mirror)
        raise RouteError(f"{cell.name}: mirror pairs {pairs} are given, and mirrored routing is not built yet")


def route(cell, place, rules) -> dict:
    """Route the placement, widening the cell by a spare site at a time while no route exists."""
    refuse_mirror(cell)
    settings = rules.solvers["route"]
    margin = settings["box_margin"]
    attempts = []
    best = None
    for spare in range(settings["spare_sites"] + 1):
        problem = Problem(cell, widened(place, spare), rules)
        for box_margin in (margin, problem.width):
            model = Model(problem, box_margin)
            best, stats = _solve(model, settings, cell.name)
            attempts.append({"spare_sites": spare, "margin": box_margin, **stats})
            if best is not None or stats["status"] == "limit":
                break
        if best is not None:
            break
    if best is None:
        outcomes = []
        for attempt in attempts:
            where = f"{attempt['spare_sites']} spare, margin {attempt['margin']}"
            if attempt["status"] == "limit":
                outcomes.append(f"{where}: rlimit {min(settings['feasible_rlimit'], settings['rlimit'])} reached")
            else:
                outcomes.append(f"{where}: unsat, nets {', '.join(attempt.get('conflict') or problem.nets)}")
        raise RouteError(f"{cell.name}: no route with up to {settings['spare_sites']} spare sites ("
                         + "; ".join(outcomes) + ")")

    out = {"nets": {}, "pins": {}}
    for net in problem.nets:
        entry = {"li1": [], "met1": [], "mcon": [], "li1_nodes": []}
        for (n, layer, a, b), var in model.edge.items():
            if n == net and z3.is_true(best.eval(var, model_completion=True)):
                entry[layer].append([list(a), list(b)])
        for (n, v), var in model.via.items():
            if n == net and z3.is_true(best.eval(var, model_completion=True)):
                entry["mcon"].append(list(v))
        for (n, layer, v), var in model.node.items():
            if n == net and layer == LI and z3.is_true(best.eval(var, model_completion=True)):
                entry["li1_nodes"].append(list(v))
        for key in entry:
            entry[key].sort()
        out["nets"][net] = entry
    out["contacts"] = {}
    for (net, gate, row), var in model.pads.items():
        if z3.is_true(best.eval(var, model_completion=True)):
            out["contacts"][str(gate)] = row
    for (port, v), var in model.pin.items():
        if z3.is_true(best.eval(var, model_completion=True)):
            out["pins"][port] = list(v)
    return {
        "cell": cell.name,
        "template": place["template"],
        "width_sites": problem.width,
        "spare_sites": problem.width - place["width_sites"],
        "mirror": [],
        "solver": {
            "name": "z3",
            "version": z3.get_version_string(),
            "seed": settings["seed"],
            "rlimit": settings["rlimit"],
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
