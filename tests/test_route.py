import dataclasses
import json
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest
import z3

from tisym import TisymError, rules as rule_table
from tisym.template import Grid, Tracks, closer, stretched
from tisym.netlist import read_cdl
from tisym.place import place
from tisym.emit import routed_place
from tisym.route import Budget, Model, Problem, RouteError, Terms, _solve, route

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
KIT = Path(__file__).parent / "fixtures" / "kit"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


# a smaller count keeps these tests short; the rule table's count is used by test_emit's builds
QUICK = 6_000_000


@pytest.fixture(scope="module")
def quick(rules):
    return with_route_settings(rules, rlimit=QUICK)


@pytest.fixture(scope="module")
def nand2(quick):
    cell = read_cdl(CASES / "tsnand2_fold.cdl")
    placed = place(cell, quick)
    return cell, placed, route(cell, placed, quick)


def with_route_settings(rules, **settings):
    solvers = dict(rules.solvers)
    solvers["route"] = {**rules.solvers["route"], **settings}
    return dataclasses.replace(rules, solvers=solvers)


def connected(net_route, fixed):
    adjacency = defaultdict(set)
    for layer in ("li1", "met1"):
        for a, b in net_route[layer]:
            adjacency[(layer, tuple(a))].add((layer, tuple(b)))
            adjacency[(layer, tuple(b))].add((layer, tuple(a)))
    for v in net_route["mcon"]:
        adjacency[("li1", tuple(v))].add(("met1", tuple(v)))
        adjacency[("met1", tuple(v))].add(("li1", tuple(v)))
    for a, b in fixed:
        adjacency[("li1", a)].add(("li1", b))
        adjacency[("li1", b)].add(("li1", a))
    return adjacency


def reach(adjacency, start):
    seen, todo = {start}, [start]
    while todo:
        for nxt in adjacency[todo.pop()]:
            if nxt not in seen:
                seen.add(nxt)
                todo.append(nxt)
    return seen


def test_nand2_route_properties(rules, nand2):
    cell, placed, routed = nand2
    assert routed["width_sites"] == placed["width_sites"] + routed["spare_sites"]
    grid = Grid(rules)
    problem = Problem(cell, routed_place(placed, routed), rules)
    assert routed["tracks_x"] == problem.tracks.xs
    owner = {}
    for net, r in routed["nets"].items():
        nodes = {("li1", tuple(v)) for v in r["li1_nodes"]}
        for layer in ("li1", "met1"):
            for a, b in r[layer]:
                nodes |= {(layer, tuple(a)), (layer, tuple(b))}
        nodes |= {("met1", tuple(v)) for v in r["mcon"]}

        # no two nets on one node
        for node in nodes:
            assert owner.setdefault(node, net) == net, node

        # every contact strip and the pad of each contacted gate reached from one root
        adjacency = connected(r, problem.fixed_edges.get(net, ()))
        terminals = sorted(problem.terminals.get(net, ()))
        pads = []
        for gate, options in problem.pad_options.items():
            if problem.gate_net[gate] != net:
                continue
            x = routed["pads"][str(gate)]
            assert x in [option[0] for option in options]
            pads += [v for option_x, v, *_ in options if option_x == x]
        start = ("li1", (terminals + pads)[0])
        seen = reach(adjacency, start)
        assert {("li1", t) for t in terminals + pads} <= seen, net

        # no met1 ring
        assert len(r["met1"]) < len({tuple(v) for e in r["met1"] for v in e}) or not r["met1"]

    # li1 of two nets keeps li.3, mcons keep ct.2 (diagonals too)
    tracks = problem.tracks
    li1 = [(net, tracks.node(*v)) for net, r in routed["nets"].items() for v in r["li1_nodes"]]
    for i, (a, box_a) in enumerate(li1):
        for b, box_b in li1[i + 1:]:
            assert a == b or not closer(box_a, box_b, grid.r["li.3"]), (a, b)
    vias = [tracks.mcon(*v) for r in routed["nets"].values() for v in r["mcon"]]
    for i, a in enumerate(vias):
        for b in vias[i + 1:]:
            assert not closer(a, b, grid.r["ct.2"])

    # pins keep the clearance from the sides, with no met1 of the cell within reach
    width = routed["width_sites"] * grid.site
    met1 = [tracks.m1_node(*v) for r in routed["nets"].values() for e in r["met1"] for v in e]
    met1 += [tracks.mcon_pad(*v) for r in routed["nets"].values() for v in r["mcon"]]
    for port in cell.signal_ports:
        c, j = routed["pins"][port]
        node = tracks.node(c, j)
        assert node.left >= grid.pin_side_clearance and node.right <= width - grid.pin_side_clearance
        assert not any(closer(tracks.mcon(c, j), box, grid.r["m1.5"] + grid.r["m1.2"]) for box in met1)
        assert ("li1", (c, j)) in {k for k, v in owner.items() if v == port}


def test_buffer_route_records_its_solver(quick):
    cell = read_cdl(CELLS / "pufdly_buf_wn.cdl")
    placed = place(cell, quick)
    routed = route(cell, placed, quick)
    assert set(routed["pins"]) == {"A", "X"}
    solver = routed["solver"]
    assert solver["version"] == z3.get_version_string()
    assert solver["seed"] == quick.solvers["route"]["seed"]
    assert solver["rlimit"] == QUICK
    last = solver["attempts"][-1]
    assert last["status"] == "sat" and last["rlimit_used"] > 0
    assert solver["proven_minimal"] == last["proven_minimal"]


@pytest.fixture(scope="module")
def buffer(rules):
    cell = read_cdl(CELLS / "pufdly_buf_wn.cdl")
    return cell, place(cell, rules)


def test_tiny_rlimit_is_a_clear_error(rules, buffer):
    cell, placed = buffer
    with pytest.raises(RouteError, match=r"pufdly_buf_wn: no route") as error:
        route(cell, placed, with_route_settings(rules, rlimit=10))
    message = str(error.value)
    assert "within the route budget of rlimit 10" in message
    # the budget is spent on the first solve, and no wider cell is tried, which the message says
    assert "0 spare, placement 1, margin" in message and "1 spare" not in message
    assert "which reached 0 spare sites and 1 placement:" in message


def test_one_budget_covers_every_width(rules, buffer):
    # feasibility is capped per solve, so a cell with no route at its placed width goes on to
    # wider cells; every solve draws on the one budget
    cell, placed = buffer
    with pytest.raises(RouteError) as error:
        route(cell, placed, with_route_settings(rules, rlimit=10**9, feasible_rlimit=1000, spare_sites=1))
    message = str(error.value)
    assert "0 spare, placement 1, margin 2: stopped at rlimit" in message
    assert "1 spare, placement 1, margin 2: stopped at rlimit" in message


def test_budget_is_shared_between_solves(quick, nand2):
    cell, placed, routed = nand2
    attempts = routed["solver"]["attempts"]
    used = sum(a["rlimit_used"] for a in attempts)
    assert used == routed["solver"]["rlimit_used"]
    # z3 may run past its count within a check, but no solve starts on a spent budget
    spent = 0
    for attempt in attempts:
        assert spent < routed["solver"]["rlimit"]
        spent += attempt["rlimit_used"]
    budget = Budget(10)
    budget.used = 10
    model = Model(Problem(cell, placed, quick), 2)
    best, stats = _solve(model, quick.solvers["route"], cell.name, budget)
    assert best is None and stats["status"] == "limit" and stats["checks"] == 0


def test_pins_of_two_ports_keep_room_for_two_mcons(rules):
    cell = read_cdl(CASES / "tsinv_1.cdl")
    placed = place(cell, rules)
    model = Model(Problem(cell, placed, rules), 4)
    solver = z3.Solver(ctx=model.ctx)
    solver.set("rlimit", 20_000_000)
    solver.add(model.constraints)
    guards = list(model.guard.values()) + list(model.group.values())

    def possible(*pins):
        return solver.check(*guards, *pins) == z3.sat

    # a node where A and Y can each take rows 0.34 um apart alone, but not together
    ys = model.p.tracks.ys
    room = 2 * rules.nm(rules.rule("m1.4")) + rules.nm(rules.rule("ct.1")) + rules.nm(rules.rule("m1.2"))
    found = False
    for (port, (c, j)), a in sorted(model.pin.items(), key=lambda item: (item[0][1], item[0][0])):
        if port != "A" or ("Y", (c, j + 1)) not in model.pin or ys[j + 1] - ys[j] >= room:
            continue
        y = model.pin[("Y", (c, j + 1))]
        if possible(a) and possible(y):
            assert not possible(a, y), (c, j)
            found = True
    assert found


def test_pin_keepout_is_local(rules, nand2):
    # met1 on the next row out, 0.34 um from a pin, is within m1.5 + m1.2 of its mcon; the pad
    # row, 0.42 um away, and two contacted columns away are not, so the pin's column stays
    # open to the cell's met1
    cell, placed, _ = nand2
    problem = Problem(cell, placed, rules)
    ys = problem.tracks.ys
    assert (ys[4] - ys[3], ys[3] - ys[2]) == (340, 420)
    c = next(c for c, x in enumerate(problem.tracks.xs) if c >= 2 and c + 2 < len(problem.tracks.xs))
    met1, mcons = problem.keepout((c, 3))
    assert {(c, 3), (c, 4), (c - 1, 3), (c + 1, 3)} <= set(met1)
    assert (c, 2) not in met1 and (c, 1) not in met1
    assert problem.tracks.xs[c + 2] - problem.tracks.xs[c] < 420 or (c + 2, 3) not in met1
    assert (c, 3) in mcons and (c + 1, 4) in mcons and (c, 1) not in mcons
    # from the pad row, met1 on the rows beside it is clear
    met1, _ = problem.keepout((c, 2))
    assert (c, 1) not in met1 and (c, 3) not in met1 and (c, 2) in met1


def whole_model(problem):
    """The model over the whole cell and a solver that holds it."""
    model = Model(problem, 40)
    solver = z3.Solver(ctx=model.ctx)
    solver.set("rlimit", 30_000_000)
    solver.add(model.constraints)
    # every group of rules holds
    solver.add(*model.group.values())
    return model, solver


def test_mcons_keep_ct2_on_diagonals(rules, nand2):
    cell, placed, _ = nand2
    model, solver = whole_model(Problem(cell, placed, rules))
    tracks = model.p.tracks
    pairs = [((net, v), (other, w)) for (net, v) in model.via for (other, w) in model.via
             if net < other and w == (v[0] + 1, v[1] + 1)]
    assert pairs
    (net, v), (other, w) = pairs[0]
    assert closer(tracks.mcon(*v), tracks.mcon(*w), rules.nm(rules.rule("ct.2")))
    assert solver.check(model.via[(net, v)], model.via[(other, w)]) == z3.unsat


def test_unsat_names_the_nets(rules, nand2):
    cell, placed, routed = nand2
    problem = Problem(cell, routed_place(placed, routed), rules)
    model = Model(problem, 2)
    victim = "Y"
    terminal = min(problem.terminals[victim])
    model.constraints.append(z3.Not(model.node[(victim, "li1", terminal)]))
    best, stats = _solve(model, rules.solvers["route"], cell.name, Budget(rules.solvers["route"]["rlimit"]))
    assert best is None
    assert stats["status"] == "unsat"
    assert stats["conflict"] == [victim]


def test_two_routes_are_identical(quick, nand2):
    cell, placed, first = nand2
    second = route(cell, placed, quick)
    assert json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)


def test_pad_without_room_is_refused(rules, nand2):
    # a pad whose every column comes within poly.2 of another net's gate
    cell, placed, _ = nand2
    broken = json.loads(json.dumps(placed))
    contacted = next(g for g in broken["gates"] if g["contact"])
    g = contacted["position"]
    other = next(n for n in ("A", "B") if n != contacted["net"])
    grid = Grid(rules)
    for h, shift in ((g - 1, -grid.contact_gate), (g + 1, grid.pad_gate - 10)):
        broken["gate_x"][str(h)] = broken["gate_x"][str(g)] + shift
        broken["gates"] = [x for x in broken["gates"] if x["position"] != h]
        broken["gates"].append({"position": h, "net": other, "rows": ["n"], "contact": False})
    with pytest.raises(RouteError, match=f"the poly pad of {contacted['net']} at gate {g} has no column"):
        Problem(cell, broken, rules)


def test_route_refuses_two_nets_on_one_column(rules, nand2):
    cell, placed, _ = nand2
    broken = json.loads(json.dumps(placed))
    column = next(c for c in broken["columns"]["n"] if c["contact"])
    other = next(n for n in ("A", "B", "Y") if n != column["net"])
    broken["columns"]["n"].append(dict(column, net=other))
    with pytest.raises(TisymError, match="two diffusion nets"):
        Problem(cell, broken, rules)


def test_met1_keeps_m12_from_the_rails(rules, nand2):
    # an mcon's met1 on the lowest row comes 0.125 um from VGND's met1, closer than m1.2
    cell, placed, _ = nand2
    model, solver = whole_model(Problem(cell, placed, rules))
    low = [key for key in sorted(model.via) if key[1][1] == 0]
    high = [key for key in sorted(model.via) if key[1][1] == 1]
    assert low and all(solver.check(model.via[key]) == z3.unsat for key in low[:6])
    assert any(solver.check(model.via[key]) == z3.sat for key in high)


def test_met1_keeps_half_m12_from_the_sides(rules, nand2):
    # an mcon's met1 on the outermost track would come within 0.07 um of the side
    cell, placed, _ = nand2
    problem = Problem(cell, stretched(placed, 1, Grid(rules)), rules)
    model, solver = whole_model(problem)
    last = len(problem.tracks.xs) - 1
    width = problem.width * Grid(rules).site
    assert width - problem.tracks.mcon_pad(last, 2).right < 70
    outer = [key for key in model.via if key[1][0] == last]
    assert outer and all(solver.check(model.via[key]) == z3.unsat for key in outer)


def test_nodes_of_one_net_on_neighbouring_columns_join(rules, nand2):
    # li1 nodes 0.21 um apart leave a 0.04 um notch unless their edge is drawn
    cell, placed, _ = nand2
    model, solver = whole_model(Problem(cell, placed, rules))
    found = 0
    for net, layer, a, b in sorted(model.edge):
        if layer != "li1" or a[1] != b[1] or found == 3:
            continue
        both = [model.node[(net, "li1", a)], model.node[(net, "li1", b)]]
        if solver.check(*both) == z3.sat:
            assert solver.check(*both, z3.Not(model.edge[(net, "li1", a, b)])) == z3.unsat
            found += 1
    assert found == 3


def test_terms_are_z3s_own():
    # the model's terms are made through z3's C interface; each must be the term that z3's
    # Python functions and operators make, argument order and numerals included
    ctx = z3.Context()
    t = Terms(ctx)
    a, b, c = (z3.Bool(name, ctx) for name in "abc")
    d, e = z3.Int("d", ctx), z3.Int("e", ctx)
    pairs = [
        (t.And(a, b, c), z3.And(a, b, c)),
        (t.And(a), z3.And(a)),
        (t.Or(b, a), z3.Or(b, a)),
        (t.Not(a), z3.Not(a)),
        (t.Implies(a, b), z3.Implies(a, b)),
        (t.Eq(a, b), a == b),
        (t.Eq(d, 0), d == 0),
        (t.Ge(d, 0), d >= 0),
        (t.Le(d, 7), d <= 7),
        (t.Lt(e, d), e < d),
        (t.PbEq([(a, 1), (b, 2)], 1), z3.PbEq([(a, 1), (b, 2)], 1)),
        (t.PbGe([(a, 1), (b, 1), (c, 1)], 2), z3.PbGe([(a, 1), (b, 1), (c, 1)], 2)),
        (t.AtMost([a, b, c], 1), z3.AtMost(a, b, c, 1)),
        (t.PbEq([(a, 5), (b, -5)], 0), z3.PbEq([(a, 5), (b, -5)], 0)),
    ]
    for ours, theirs in pairs:
        assert ours.eq(theirs), (ours, theirs)
    # and a term that differs is told apart: the order of arguments and the sense count
    assert not t.Or(a, b).eq(z3.Or(b, a))
    assert not t.Lt(d, e).eq(e < d)
    assert not t.PbEq([(a, 5), (b, -5)], 0).eq(z3.PbEq([(a, -5), (b, 5)], 0))
    # a coefficient or bound just past a C int is refused, as z3's own functions refuse it,
    # and the greatest is taken
    assert t.PbEq([(a, 2**31 - 1)], 2**31 - 1).eq(z3.PbEq([(a, 2**31 - 1)], 2**31 - 1))
    for terms, k in (([(a, 2**31)], 0), ([(a, 1)], 2**31), ([(a, -2**31 - 1)], 0)):
        with pytest.raises(RouteError, match="beyond a C int"):
            t.PbGe(terms, k)
    with pytest.raises(RouteError, match="beyond a C unsigned int"):
        t.AtMost([a, b], 2**31)


# an mcon's met1 (0.29 by 0.23 um) beside met1 of its own net

def mcon_met1(tracks, vias, edges, fills=True):
    region = db.Region()
    for v in vias:
        region.insert(tracks.mcon_pad(*v))
    for a, b in edges:
        region.insert(tracks.m1_edge(a, b))
    if fills:
        for box in tracks.mcon_fills(vias, edges):
            region.insert(box)
    return region.merged()


@pytest.mark.parametrize("step, filled", [(210, False), (290, True), (354, True), (356, False), (420, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_a_wire_turning_beside_an_mcon_takes_a_fill(rules, step, filled, side):
    # the mcon's met1 reaches 0.145 um across the column, a wire 0.07 um, so a wire that turns
    # up between 0.215 and 0.355 um away leaves a notch above the join
    tracks = Tracks(Grid(rules), [1000, 1000 + side * step] if side > 0 else [1000 + side * step, 1000])
    mcon, turn = ((0, 1), (1, 1)) if side > 0 else ((1, 1), (0, 1))
    edges = [tuple(sorted((mcon, turn))), (turn, (turn[0], 2))]
    assert len(tracks.mcon_fills([mcon], edges)) == filled
    space = rules.nm(rules.rule("m1.2"))
    assert mcon_met1(tracks, [mcon], edges).space_check(space).is_empty()
    if filled:
        assert not mcon_met1(tracks, [mcon], edges, fills=False).space_check(space).is_empty()


@pytest.mark.parametrize("step, filled", [(420, True), (425, True), (431, False), (290, False)])
def test_two_mcons_joined_in_their_row_take_a_fill(rules, step, filled):
    tracks = Tracks(Grid(rules), [1000, 1000 + step // 2, 1000 + step])
    vias, edges = [(0, 1), (2, 1)], [((0, 1), (1, 1)), ((1, 1), (2, 1))]
    assert len(tracks.mcon_fills(vias, edges)) == filled
    assert len(tracks.mcon_fills(list(reversed(vias)), edges)) == filled
    assert mcon_met1(tracks, vias, edges).space_check(rules.nm(rules.rule("m1.2"))).is_empty()


@pytest.fixture(scope="module")
def o21ai(rules):
    cell = read_cdl(KIT / "ks_o21ai_1.cdl")
    return cell, place(cell, rules)


def test_met1_beside_an_mcon_of_its_own_net_is_joined(rules, o21ai):
    # o21ai_1 has a gap of 0.31 um between two tracks
    cell, placed = o21ai
    model, solver = whole_model(Problem(cell, placed, rules))
    assert model.fills
    tried = 0
    for net, v, w, box, _ in model.fills:
        key = (net, "met1", min(v, w), max(v, w))
        if key not in model.edge or tried == 2:
            continue
        there = [model.via[(net, v)], model.node[(net, "met1", w)]]
        if solver.check(*there) == z3.sat:
            assert solver.check(*there, z3.Not(model.edge[key])) == z3.unsat
            tried += 1
    assert tried


def test_li1_beside_a_contact_end_of_its_own_net_is_refused(rules):
    # buf_2's p contacts of three licons start their li1 at 1.455 um, 0.04 um under their node's;
    # a wire that leaves the contact sideways and turns down on the next column faces that end
    cell = read_cdl(KIT / "ks_buf_2.cdl")
    placed = place(cell, rules)
    problem = Problem(cell, placed, rules)
    model, solver = whole_model(problem)
    tracks, space = problem.tracks, rules.nm(rules.rule("li.3"))
    found = 0
    for key, net in sorted(problem.contact_net.items()):
        strip = problem.full_strips[key]
        drawn = [z3.Not(model.short[key])] if key in model.short else []
        lowest = min((j for c in problem.columns for j in problem.rows
                      if (net, "li1", (c, j)) in model.node and strip.left <= tracks.xs[c] <= strip.right
                      and strip.bottom <= tracks.ys[j] <= strip.top), default=None)
        if key[0] != "p" or lowest is None or tracks.node(0, lowest).bottom <= strip.bottom:
            continue
        for (edge_net, layer, a, b), var in sorted(model.edge.items(), key=lambda item: item[0]):
            box = tracks.li_edge(a, b)
            if edge_net != net or layer != "li1" or a[0] != b[0] or not box.bottom < strip.bottom < box.top:
                continue
            if 0 < max(box.left, strip.left) - min(box.right, strip.right) < space:
                # the wire may leave the contact on the row above, but may not turn down there
                column = (min(a[0], b[0]), lowest)
                contact = min(c for c in problem.columns if strip.left <= tracks.xs[c] <= strip.right)
                join = (net, "li1", min((contact, lowest), column), max((contact, lowest), column))
                assert solver.check(model.edge[join], *drawn) == z3.sat
                assert solver.check(var, *drawn) == z3.unsat
                found += 1
    assert found
