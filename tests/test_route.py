import dataclasses
import json
from collections import defaultdict
from pathlib import Path

import pytest
import z3

from tisym import TisymError, rules as rule_table
from tisym.template import Grid, widened
from tisym.netlist import read_cdl
from tisym.place import place
from tisym.route import Model, Problem, RouteError, _solve, route

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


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


@pytest.mark.parametrize("width", range(3, 21))
def test_grid_is_mirror_symmetric(rules, width):
    grid = Grid(rules)
    span = width * grid.site
    for c in range(width):
        assert grid.x(c) + grid.x(width - 1 - c) == span
    for g in range(width + 1):
        assert grid.gx(g) + grid.gx(width - g) == span
    for j in range(grid.rows):
        assert grid.y(j) + grid.y(grid.rows - 1 - j) == grid.height
    pins = list(range(1, width - 1))
    assert pins == sorted(width - 1 - c for c in pins)


def test_grid_keeps_pins_off_the_sides(rules):
    grid = Grid(rules)
    side = rules.nm(rules.tracks["pin_side_clearance"])
    width = 7
    assert grid.node(1, 3).left >= side
    assert grid.node(width - 2, 3).right <= width * grid.site - side
    assert grid.node(0, 3).left < side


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
    problem = Problem(cell, widened(placed, routed["spare_sites"]), rules)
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

        # every contact strip and one pad of each contacted gate reached from one root
        adjacency = connected(r, problem.fixed_edges.get(net, ()))
        terminals = sorted(problem.terminals.get(net, ()))
        pads = []
        for gate, choices in problem.options.get(net, []):
            row = routed["contacts"][str(gate)]
            assert row in [choice[0] for choice in choices]
            pads += [a for choice_row, a, b in choices if choice_row == row]
        start = ("li1", (terminals + pads)[0])
        seen = reach(adjacency, start)
        assert {("li1", t) for t in terminals + pads} <= seen, net

        # no met1 ring, no stacked mcons in one column
        assert len(r["met1"]) < len({tuple(v) for e in r["met1"] for v in e}) or not r["met1"]
        vias = {tuple(v) for v in r["mcon"]}
        assert not any((c, j + 1) in vias for c, j in vias)

    # pins on free columns away from the sides, with no met1 above
    met1_columns = {tuple(v)[0] for net in routed["nets"].values()
                    for e in net["met1"] for v in e}
    for port in cell.signal_ports:
        c, j = routed["pins"][port]
        assert 1 <= c <= routed["width_sites"] - 2
        assert c not in met1_columns
        assert ("li1", (c, j)) in {k for k, v in owner.items() if v == port}

    # fingers within their rows
    for finger in placed["fingers"]:
        limit = rules.devices["n_max" if finger["row"] == "n" else "p_max"]
        assert rules.devices["w_min"] <= finger["w"] <= limit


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


def test_tiny_rlimit_is_a_clear_error(rules):
    cell = read_cdl(CELLS / "pufdly_buf_wn.cdl")
    placed = place(cell, rules)
    with pytest.raises(RouteError, match=r"pufdly_buf_wn: no route") as error:
        route(cell, placed, with_route_settings(rules, rlimit=10))
    message = str(error.value)
    for spare in range(rules.solvers["route"]["spare_sites"] + 1):
        assert f"{spare} spare, margin 2: rlimit 10 reached" in message


def test_limit_message_names_the_feasibility_count(rules):
    cell = read_cdl(CELLS / "pufdly_buf_wn.cdl")
    placed = place(cell, rules)
    with pytest.raises(RouteError) as error:
        route(cell, placed, with_route_settings(rules, feasible_rlimit=1000, spare_sites=1))
    message = str(error.value)
    assert "0 spare, margin 2: rlimit 1000 reached" in message
    assert "1 spare, margin 2: rlimit 1000 reached" in message
    assert str(rules.solvers["route"]["rlimit"]) not in message


def test_pins_of_two_ports_keep_a_row_apart(rules):
    cell = read_cdl(CASES / "tsinv_1.cdl")
    placed = place(cell, rules)
    model = Model(Problem(cell, placed, rules), 2)
    solver = z3.Solver(ctx=model.ctx)
    solver.set("rlimit", 20_000_000)
    solver.add(model.constraints)
    guards = list(model.guard.values())

    def possible(*pins):
        return solver.check(*guards, *pins) == z3.sat

    # a column where A and Y can each take adjacent rows alone, but not together
    found = False
    for (port, (c, j)), a in sorted(model.pin.items(), key=lambda item: (item[0][1], item[0][0])):
        if port != "A" or ("Y", (c, j + 1)) not in model.pin:
            continue
        y = model.pin[("Y", (c, j + 1))]
        if possible(a) and possible(y):
            assert not possible(a, y), (c, j)
            found = True
    assert found


def test_unsat_names_the_nets(rules, nand2):
    cell, placed, routed = nand2
    problem = Problem(cell, widened(placed, routed["spare_sites"]), rules)
    model = Model(problem, 2)
    victim = "Y"
    terminal = min(problem.terminals[victim])
    model.constraints.append(z3.Not(model.node[(victim, "li1", terminal)]))
    best, stats = _solve(model, rules.solvers["route"], cell.name)
    assert best is None
    assert stats["status"] == "unsat"
    assert stats["conflict"] == [victim]


def test_two_routes_are_identical(quick, nand2):
    cell, placed, first = nand2
    second = route(cell, placed, quick)
    assert json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)


def test_route_refuses_contacts_on_neighbouring_gates(rules, nand2):
    cell, placed, _ = nand2
    broken = json.loads(json.dumps(placed))
    first = broken["gates"][0]
    other = next(n for n in ("A", "B") if n != first["net"])
    broken["gates"] = [g for g in broken["gates"] if g["position"] != first["position"] + 1]
    broken["gates"].append({"position": first["position"] + 1, "net": other, "rows": ["n"], "contact": True})
    first["contact"] = True
    with pytest.raises(RouteError, match="on adjacent gates"):
        Problem(cell, broken, rules)


def test_route_refuses_two_nets_on_one_column(rules, nand2):
    cell, placed, _ = nand2
    broken = json.loads(json.dumps(placed))
    column = next(c for c in broken["columns"]["n"] if c["contact"])
    other = next(n for n in ("A", "B", "Y") if n != column["net"])
    broken["columns"]["n"].append(dict(column, net=other))
    with pytest.raises(TisymError, match="two diffusion nets"):
        Problem(cell, broken, rules)
