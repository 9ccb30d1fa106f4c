import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest
import z3
from ortools.sat.python import cp_model

import tisym.route
from tisym import TisymError, rules as rule_table
from tisym.emit import routed_place
from tisym.emit.shapes import EmitError, build
from tisym.netlist import read_cdl
from tisym.place import ALTERNATIVE_KEYS, _Model, _fingers, _internal, _weights, place
from tisym.route import RouteError, route
from tisym.template import Grid, placements

from test_place import check_placement

TESTS = Path(__file__).parent
CASES = TESTS / "cases"
ALTERNATIVES = CASES / "alternatives"
KIT = TESTS / "fixtures" / "kit"

# a smaller count keeps these routes short
QUICK = 6_000_000


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


def with_settings(rules, step, **settings):
    solvers = dict(rules.solvers)
    solvers[step] = {**rules.solvers[step], **settings}
    return dataclasses.replace(rules, solvers=solvers)


# placements are made once per module, since several tests read the same cell's
PLACED = {}


def placed(rules, path):
    if path not in PLACED:
        cell = read_cdl(path)
        PLACED[path] = (cell, place(cell, rules))
    return PLACED[path]


def form(placement, cell):
    """Per row, the gate net at each gate position and the diffusion net at each column, an
    internal net (two terminals, no port, no gate) written *, over the placer's positions
    (twice the fingers and one)."""
    fingers = placement["fingers"]
    count = {}
    for finger in fingers:
        for net in (finger["left"], finger["right"]):
            count[net] = count.get(net, 0) + 1
    gates = {finger["gate"] for finger in fingers}
    internal = {net for net, n in count.items() if n == 2 and net not in cell.ports and net not in gates}
    positions = range(1, 2 * len(fingers) + 2)
    out = []
    for row in ("n", "p"):
        gate, column = {}, {}
        for finger in fingers:
            if finger["row"] == row:
                g = finger["gate_position"]
                gate[g] = finger["gate"]
                column[g - 1], column[g] = finger["left"], finger["right"]
        nets = [column.get(c) for c in range(len(positions) + 1)]
        out.append(tuple(gate.get(g) for g in positions) + tuple("*" if net in internal else net for net in nets))
    return tuple(out)


def reflection(placement):
    """The placement read from the right: each finger on the mirrored position, flipped."""
    span = max(finger["gate_position"] for finger in placement["fingers"])
    fingers = [dict(finger, gate_position=span + 1 - finger["gate_position"], flip=not finger["flip"],
                    left=finger["right"], right=finger["left"]) for finger in placement["fingers"]]
    return dict(placement, fingers=fingers)


def same(a, b, cell):
    """One placement up to the reflection of an unmirrored cell."""
    return form(a, cell) in (form(b, cell), form(reflection(b), cell))


def held(cell, rules, placement, *forms):
    """The placer's model held to a placement's fingers, with a no-good for each form: the
    model, and its solve or None where the no-goods leave no solution."""
    fingers = _fingers(cell, rules)
    model = _Model(fingers, Grid(rules), _internal(cell, fingers))
    spot = {(finger["device"], finger["finger"]): finger for finger in placement["fingers"]}
    for i, finger in enumerate(fingers):
        there = spot[finger.device, finger.index]
        literals = model.flipped if there["flip"] else model.unflipped
        model.model.Add(literals[i, there["gate_position"]] == 1)
    for nogood in forms:
        model.differs(nogood)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = 10.0
    status = solver.Solve(model.model)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)
    return model, solver if status != cp_model.INFEASIBLE else None


class Refusing(tisym.route.Model):
    """route's model with its pins group refused, so that z3 proves every placement unsat."""

    def _build(self):
        super()._build()
        self.constraints.append(z3.Not(self.group["pins"]))


def reordered(rules):
    """tsbufpd's placements in the order second, first, third: place's second and third have no
    route at 4 sites, and its first has."""
    cell, result = placed(rules, ALTERNATIVES / "tsbufpd.cdl")
    first = {key: result[key] for key in ALTERNATIVE_KEYS}
    second, third = result["alternatives"]
    return cell, copy.deepcopy(dict(result, **second, alternatives=[first, third]))


def tried(message):
    """(spare sites, placement index) of every attempt that a RouteError lists."""
    return [(int(spare), int(index) - 1) for spare, index in re.findall(r"(\d+) spare, placement (\d+)", message)]


def test_one_placement_routes_alone(rules):
    cell, result = placed(rules, ALTERNATIVES / "tsnfet.cdl")
    assert result["alternatives"] == []
    assert result["solver"]["alternatives"] == 0
    assert result["solver"]["alternatives_ended"] == "none left"
    assert placements(result) == [result]

    routed = route(cell, result, with_settings(rules, "route", rlimit=QUICK))
    assert routed["placement"] == 0 and routed["placements"] == 1
    attempts = routed["solver"]["attempts"]
    assert [a["placement"] for a in attempts] == [0] * len(attempts)
    assert attempts[-1]["status"] == "sat"
    assert routed["solver"]["alternatives_rlimit_used"] == 0
    assert routed_place(result, routed)["fingers"] == result["fingers"]


def test_first_placement_unsat_second_routes(rules):
    cell, given = reordered(rules)
    first, second, _ = placements(given)
    routed = route(cell, given, with_settings(rules, "route", rlimit=QUICK, spare_sites=0))
    assert routed["placement"] == 1 and routed["placements"] == 3
    assert routed["width_sites"] == given["width_sites"] == 4

    # placement 0 proven unsat in its boxes and then over the whole cell, before placement 1
    attempts = routed["solver"]["attempts"]
    columns = len(Grid(rules).tracks(first))
    margin = rules.solvers["route"]["box_margin"]
    assert [(a["placement"], a["margin"], a["status"]) for a in attempts] == [
        (0, margin, "unsat"), (0, columns, "unsat"), (1, columns, "sat")]
    assert all(a["groups"] and a["conflict"] for a in attempts[:2])

    # the alternative's feasibility check is paid from its own share
    solver = routed["solver"]
    assert 0 < solver["alternatives_rlimit_used"] <= attempts[2]["rlimit_used"]
    assert solver["rlimit_used"] == sum(a["rlimit_used"] for a in attempts)

    drawn = routed_place(given, routed)
    for key in ("fingers", "gates", "columns", "pads"):
        assert drawn[key] == second[key] != first[key], key
    lay = build(cell, drawn, routed, rules)
    assert lay.region("li1").space_check(rules.nm(rules.rule("li.3"))).is_empty()


def test_unroutable_placement_is_skipped(rules):
    # placement 0 with every contact of X taken away can't be contacted, and has no Problem
    cell, given = reordered(rules)
    for row in ("n", "p"):
        for column in given["columns"][row]:
            column["contact"] = column["contact"] and column["net"] != "X"
    routed = route(cell, given, with_settings(rules, "route", rlimit=QUICK, spare_sites=0))
    assert routed["placement"] == 1
    skipped = routed["solver"]["attempts"][0]
    assert (skipped["placement"], skipped["status"], skipped["rlimit_used"]) == (0, "unroutable", 0)
    assert "port X reaches no diffusion contact or gate" in skipped["reason"]
    assert routed["solver"]["attempts"][1]["placement"] == 1

    # with no other placement the error is route's own
    with pytest.raises(RouteError, match="port X reaches no diffusion contact or gate"):
        route(cell, dict(given, alternatives=[]), with_settings(rules, "route", rlimit=QUICK, spare_sites=0))


def test_count_limit(rules):
    # tsinv_1 has more than four placements: a count of five finds a fourth alternative
    cell = read_cdl(CASES / "tsinv_1.cdl")
    _, four = placed(rules, CASES / "tsinv_1.cdl")
    assert rules.solvers["place"]["alternatives"] == 4
    assert len(four["alternatives"]) == four["solver"]["alternatives"] == 3
    assert four["solver"]["alternatives_ended"] == "count"
    five = place(cell, with_settings(rules, "place", alternatives=5))
    assert len(five["alternatives"]) == 4
    assert five["alternatives"][:3] == four["alternatives"]


def test_no_fifth_placement_is_tried(rules, monkeypatch):
    cell, result = placed(rules, CASES / "tsinv_1.cdl")
    assert len(placements(result)) == 4
    monkeypatch.setattr(tisym.route, "Model", Refusing)
    with pytest.raises(RouteError) as error:
        route(cell, result, with_settings(rules, "route", rlimit=QUICK, spare_sites=0))
    message = str(error.value)
    assert "and 4 placements" in message
    assert "unsat, groups pins, nets none" in message

    # every placement over its boxes and then the whole cell, and no more
    # the first placement in its search boxes and over the whole cell, the others over the whole cell
    assert tried(message) == [(0, 0), (0, 0), (0, 1), (0, 2), (0, 3)]


def test_alternatives_share_runs_out(rules):
    # placement 0 is unsat; the first alternative stops at its share, and the last is not tried
    cell, given = reordered(rules)
    settings = with_settings(rules, "route", rlimit=QUICK, spare_sites=0, alternatives_rlimit=1000)
    with pytest.raises(RouteError) as error:
        route(cell, given, settings)
    message = str(error.value)
    assert tried(message) == [(0, 0), (0, 0), (0, 1)]
    assert re.search(r"0 spare, placement 2, margin \d+: stopped at rlimit \d+$", message)
    assert "and 3 placements" in message and "1000 for the alternatives" in message


def test_equal_stacks_swapped_are_one_placement(rules):
    cell, result = placed(rules, ALTERNATIVES / "tsstacks.cdl")
    options = placements(result)
    # from VGND, from Y, and from an inner node; the stacks' inner nodes swapped add none
    assert len(options) == 3
    assert result["solver"]["alternatives_ended"] == "none left"
    for i, a in enumerate(options):
        for b in options[:i]:
            assert not same(a, b, cell)

    # the placer's form agrees with the one read here, and calls the swapped stacks equal
    first = options[0]
    model, solver = held(cell, rules, first)
    assert model.form(solver) == form(first, cell)
    partner = {"MN0": "MN2", "MN2": "MN0", "MN1": "MN3", "MN3": "MN1"}
    swapped = dict(first, fingers=[dict(finger, device=partner[finger["device"]]) for finger in first["fingers"]])
    assert swapped["fingers"] != first["fingers"]
    swapped_model, swapped_solver = held(cell, rules, swapped)
    assert swapped_model.form(swapped_solver) == model.form(solver)
    assert held(cell, rules, swapped, model.form(solver))[1] is None


def test_alternatives_keep_the_first_breaks_and_width(rules):
    for path in (CASES / "tsinv_1.cdl", ALTERNATIVES / "tsstacks.cdl", KIT / "ks_and2_1.cdl"):
        cell, result = placed(rules, path)
        assert result["alternatives"], path.name
        for alternative in result["alternatives"]:
            assert set(alternative) == set(ALTERNATIVE_KEYS)
        for option in placements(result):
            check_placement(option, cell, rules)
            assert option["objective"] == result["objective"], path.name
            assert option["width_sites"] == result["width_sites"]


def test_form_tells_placements_apart(rules):
    cell, result = placed(rules, CASES / "tsinv_1.cdl")
    first, second = placements(result)[:2]
    model, solver = held(cell, rules, first)
    first_form = model.form(solver)
    other_model, other_solver = held(cell, rules, second)
    second_form = other_model.form(other_solver)
    assert first_form != second_form

    # unequal forms in both orders, and a form excludes its own placement
    assert held(cell, rules, first, second_form)[1] is not None
    assert held(cell, rules, second, first_form)[1] is not None
    assert held(cell, rules, first, first_form)[1] is None

    # the reflection is a form of its own, excluded only with the reflected no-good
    mirrored = reflection(first)
    reflected = model.reflected(first_form)
    assert reflected != first_form and model.reflected(reflected) == first_form
    mirrored_model, mirrored_solver = held(cell, rules, mirrored)
    assert mirrored_model.form(mirrored_solver) == reflected == form(mirrored, cell)
    assert held(cell, rules, mirrored, first_form)[1] is not None
    assert held(cell, rules, mirrored, first_form, reflected)[1] is None


def test_route_naming_a_missing_placement_is_refused(rules):
    cell, result = placed(rules, CASES / "tsinv_1.cdl")
    routed = {"placement": 1, "width_sites": result["width_sites"],
              "gate_x": result["alternatives"][0]["gate_x"], "column_x": result["alternatives"][0]["column_x"]}
    assert routed_place(result, routed)["fingers"] == result["alternatives"][0]["fingers"]
    for index, message in ((4, "names placement 5 of 4"), (-1, "names placement 0 of 4")):
        with pytest.raises(EmitError, match=f"tsinv_1: route.json {message}"):
            routed_place(result, dict(routed, placement=index))
    # a route.json from before the alternatives names none, and means the first
    del routed["placement"]
    assert routed_place(result, routed)["fingers"] == result["fingers"]


def test_alternative_without_fingers_is_refused(rules):
    _, result = placed(rules, CASES / "tsinv_1.cdl")
    garbled = copy.deepcopy(result)
    del garbled["alternatives"][0]["fingers"]
    routed = {"placement": 1, "width_sites": garbled["width_sites"],
              "gate_x": garbled["alternatives"][0]["gate_x"], "column_x": garbled["alternatives"][0]["column_x"]}
    with pytest.raises(TisymError, match="tsinv_1: placement 2 lacks fingers"):
        routed_place(garbled, routed)


def test_mirrored_image_is_no_new_placement(rules):
    # finding G2: the two mirrored inverters' only other placement is their image
    _, result = placed(rules, CASES / "mirror" / "tsinv_pair.cdl")
    assert result["alternatives"] == []
    assert result["solver"]["alternatives_ended"] == "none left"


def test_weights_rank_each_term_above_all_after_it():
    # greatest values 2, 3 and 4: the weights are 20, 5 and 1
    weights = _weights([2, 3, 4])
    assert weights == [20, 5, 1]

    def value(terms):
        return sum(w * t for w, t in zip(weights, terms))

    # one more of an earlier term outweighs the greatest of every later one, in both orders
    assert value([1, 0, 0]) > value([0, 3, 4])
    assert value([0, 1, 0]) > value([0, 0, 4])
    assert value([0, 3, 4]) < value([1, 0, 0])
    # and a weight one short of that would tie, which the greatest values rule out
    assert weights[0] - 1 == value([0, 3, 4])


def test_one_weighted_solve_ranks_as_the_chain(rules):
    # the alternatives' one solve and the chain of tie-break solves reach the same term values
    # on models held to the placement's breaks and width
    from tisym.place import _ranked, _tie_breaks, _tie_terms
    cell, result = placed(rules, ALTERNATIVES / "tsstacks.cdl")
    limit, seed = rules.solvers["place"]["max_deterministic_time"], rules.solvers["place"]["seed"]
    fingers = _fingers(cell, rules)
    values = []
    for solve in ("chain", "weighted"):
        model = _Model(fingers, Grid(rules), _internal(cell, fingers))
        model.model.Add(model.breaks <= result["objective"]["breaks"])
        model.model.Add(model.right <= result["width_sites"] * Grid(rules).site)
        if solve == "chain":
            final, _ = _tie_breaks(model, None, limit, seed)
        else:
            final, _ = _ranked(model, limit, seed)
        values.append([final.Value(term) for term in _tie_terms(model)])
    assert values[0] == values[1]
