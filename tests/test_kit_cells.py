import dataclasses
from pathlib import Path

import pytest

from tisym import rules as rule_table
from tisym.emit import routed_place
from tisym.emit.shapes import build
from tisym.netlist import read_cdl
from tisym.place import place
from tisym.route import RouteError, route
from tisym.template import Grid

# the kit's own netlists, renamed (tests/fixtures/kit, written by tools/kit_sweep.py)
KIT = Path(__file__).parent / "fixtures" / "kit"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


# routes are made once per module, since several tests read the same cell's route
ROUTES = {}


def routed(rules, name):
    key = (name, rules.solvers["route"]["spare_sites"])
    if key not in ROUTES:
        cell = read_cdl(KIT / f"{name}.cdl")
        placed = place(cell, rules)
        try:
            ROUTES[key] = (cell, placed, route(cell, placed, rules))
        except RouteError as err:
            ROUTES[key] = err
    if isinstance(ROUTES[key], RouteError):
        raise ROUTES[key]
    return ROUTES[key]


def at_width(rules, name):
    """The route with no spare site, over every placement that place offers."""
    solvers = dict(rules.solvers, route={**rules.solvers["route"], "spare_sites": 0})
    return routed(dataclasses.replace(rules, solvers=solvers), name)


def li1_apart(cell, placed, result, rules):
    """The built layout's li1, met1 and poly keep li.3, m1.2 and poly.2, whatever their nets."""
    lay = build(cell, routed_place(placed, result), result, rules)
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2"), ("poly", "poly.2")):
        assert lay.region(layer).space_check(rules.nm(rules.rule(rule))).is_empty(), layer
    return lay


@pytest.mark.parametrize("name", ["ks_inv_1", "ks_nand2_1", "ks_nor2_1"])
def test_minimum_cells_route_at_three_sites(rules, name):
    cell, placed, result = routed(rules, name)
    assert placed["width_sites"] == 3
    assert result["width_sites"] == 3
    # li1 only, as the kit draws these cells
    assert all(not net["met1"] and not net["mcon"] for net in result["nets"].values())
    li1_apart(cell, placed, result, rules)


def test_nand2_contact_beside_a_pad_keeps_li3(rules):
    # R16: an n contact of the output sits within reach of another net's pad at 3 sites, and
    # its stack keeps li.3 to the pad's li1
    cell, placed, result = routed(rules, "ks_nand2_1")
    grid = Grid(rules)
    lay = li1_apart(cell, placed, result, rules)
    gate_net = {g["position"]: g["net"] for g in placed["gates"]}
    beside = set()
    for g, x in result["pads"].items():
        pad = grid.pad_li1(x)
        for net, layers in lay.nets.items():
            if net in (gate_net[int(g)], "VGND", "VPWR") or "ndiffc" not in layers:
                continue
            for licon in layers["ndiffc"].each():
                box = licon.bbox()
                if box.left < pad.right + grid.r["li.3"] and box.right > pad.left - grid.r["li.3"]:
                    beside.add(net)
    assert "Y" in beside


def test_four_input_nand_routes(rules):
    # R15: four neighbouring gates of different nets, each with a pad
    cell, placed, result = routed(rules, "ks_nand4_1")
    assert len(result["pads"]) == 4
    li1_apart(cell, placed, result, rules)


def test_a21oi_routes(rules):
    cell, placed, result = routed(rules, "ks_a21oi_1")
    li1_apart(cell, placed, result, rules)


@pytest.mark.xfail(strict=True, reason="mux2i_1 places at 9 sites with seven pads and finds no route within "
                                       "the route budget; pending row kit:route:mux2i_1")
def test_mux2i_routes(rules):
    cell, placed, result = routed(rules, "ks_mux2i_1")
    li1_apart(cell, placed, result, rules)


def test_xor2_routes_at_seven_sites(rules):
    # its pad beside a gate of its own net, 0.1 um apart, has the gap filled
    cell, placed, result = routed(rules, "ks_xor2_1")
    assert placed["width_sites"] == result["width_sites"] == 7
    li1_apart(cell, placed, result, rules)


@pytest.mark.parametrize("name", ["nand3_1", "nor3_1"])
def test_three_input_cells_route_at_four_sites(rules, name):
    cell, placed, result = at_width(rules, f"ks_{name}")
    assert placed["width_sites"] == result["width_sites"] == 4
    li1_apart(cell, placed, result, rules)


@pytest.mark.xfail(strict=True, raises=RouteError,
                   reason="a21oi_1 is unsat at the kit's 4 sites in both of its placements; pending row "
                          "kit:width:a21oi_1")
def test_a21oi_routes_at_four_sites(rules):
    cell, placed, result = at_width(rules, "ks_a21oi_1")
    assert placed["width_sites"] == result["width_sites"] == 4


def test_unsat_core_names_groups_and_nets(rules):
    with pytest.raises(RouteError) as error:
        at_width(rules, "ks_a21oi_1")
    message = str(error.value)
    assert "placement 2" in message
    assert "unsat, groups spacing, pads, pins, rows, nets A1, A2, B1, Y, pndA" in message


def test_a21oi_is_stretched_not_padded(rules):
    # one spare site goes between pads and the contacts that they block
    cell, placed, result = routed(rules, "ks_a21oi_1")
    assert result["spare_sites"] >= 1
    moved = [g for g, x in result["gate_x"].items() if x != placed["gate_x"][g]]
    assert moved
