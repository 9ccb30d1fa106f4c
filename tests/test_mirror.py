from pathlib import Path

import pytest

from tisym import rules as rule_table
from tisym.emit import routed_place
from tisym.emit.shapes import build
from tisym.netlist import read_cdl
from tisym.place import PlaceError, place
from tisym.route import LI, M1, RouteError, route
from tisym.template import Grid, stretched

ROOT = Path(__file__).resolve().parent.parent
MIRROR = Path(__file__).parent / "cases" / "mirror"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


def routed(rules, name):
    cell = read_cdl(MIRROR / f"{name}.cdl")
    placed = place(cell, rules)
    return cell, placed, route(cell, placed, rules)


@pytest.fixture(scope="module")
def inverters(rules):
    return routed(rules, "tsinv_pair")


@pytest.fixture(scope="module")
def axis(rules):
    # the crossbar's C inverter on the axis, between two mirrored inverters
    return routed(rules, "tscinv")


@pytest.fixture(scope="module")
def enable(rules):
    # Y = NAND(A, E) and Z = NAND(B, E): a shared gate net that is its own image
    return routed(rules, "tsenable")


def image_of(pairs):
    image = {}
    for a, b in pairs:
        image[a], image[b] = b, a
    return image


def assert_symmetric(placed, grid):
    width = placed["width_sites"] * grid.site
    for key in ("gate_x", "column_x"):
        xs = sorted(placed[key].values())
        assert [width - x for x in reversed(xs)] == xs, key


# place

def test_paired_fingers_take_mirrored_positions(rules, inverters):
    _, placed, result = inverters
    # one site narrower than two kit inv_1 cells once routed
    assert (placed["width_sites"], result["width_sites"]) == (3, 5)
    assert_symmetric(placed, Grid(rules))
    fingers = {(f["row"], f["gate_position"]): f for f in placed["fingers"]}
    last = max(g for _, g in fingers)
    image = image_of(placed["mirror"])

    def img(net):
        return image.get(net, net)

    for (row, g), finger in fingers.items():
        partner = fingers[(row, 1 + last - g)]
        # the image of a finger reads its nets right to left
        assert (partner["left"], partner["gate"], partner["right"]) == \
            (img(finger["right"]), img(finger["gate"]), img(finger["left"]))


@pytest.fixture(scope="module")
def arbiter(rules):
    # placed once for the module, since the placement and the route tests read the same one
    cell = read_cdl(ROOT / "cells" / "pufarb_sr_wn.cdl")
    return cell, place(cell, rules)


def test_arbiter_places_mirrored_with_its_stack_nodes_paired(rules, arbiter):
    _, placed = arbiter
    assert_symmetric(placed, Grid(rules))
    assert (placed["width_sites"], placed["objective"]["breaks"], len(placed["pads"])) == (13, 2, 8)
    assert placed["mirror"][:3] == [["S", "R"], ["Q", "QB"], ["a", "b"]]
    assert sorted(map(sorted, placed["mirror"][3:])) == [["na0", "nb0"], ["na1", "nb1"]]


def test_pair_without_a_mirror_image_is_refused(rules):
    with pytest.raises(PlaceError, match="the devices have no mirror image under the pairs A:B"):
        place(read_cdl(MIRROR / "tsno_image.cdl"), rules)


@pytest.mark.parametrize("name, pairs", [
    # stack nodes that no pair names, beside a shared enable
    ("tsenable", [["xa", "xb"]]),
    # the second stage listed first: the matching backtracks
    ("tsorder", [["n1", "n2"]]),
    # each nfet written as two parallel devices
    ("tspar_inv", []),
    # an equaliser that is its own image with drain and source exchanged
    ("tsequal", []),
    # a stack whose image lists its devices in the other order
    ("tsgreedy", None),
])
def test_images_are_found_by_matching(rules, name, pairs):
    cell = read_cdl(MIRROR / f"{name}.cdl")
    placed = place(cell, rules)
    assert_symmetric(placed, Grid(rules))
    declared = [list(pair) for pair in cell.mirror]
    assert placed["mirror"][:len(declared)] == declared
    if pairs is not None:
        assert sorted(map(sorted, placed["mirror"][len(declared):])) == pairs
    assert all(x % 5 == 0 for key in ("gate_x", "column_x") for x in placed[key].values())


def test_pad_of_a_net_that_is_its_own_image_is_mirrored_or_on_the_axis(rules):
    grid = Grid(rules)
    for name in ("tsenable", "tscinv"):
        cell = read_cdl(MIRROR / f"{name}.cdl")
        placed = place(cell, rules)
        width = placed["width_sites"] * grid.site
        image = image_of(placed["mirror"])
        gate_x = {int(g): x for g, x in placed["gate_x"].items()}
        column_x = {int(c): x for c, x in placed["column_x"].items()}
        nets = {g["position"]: g["net"] for g in placed["gates"]}
        centres = {}
        for g, side in placed["pads"].items():
            g = int(g)
            centres[g] = {"left": column_x[g - 1], "gate": gate_x[g], "right": column_x[g]}[side]
        for g, x in centres.items():
            if image.get(nets[g], nets[g]) == nets[g] and 2 * x == width:
                continue
            partner = next(h for h, hx in gate_x.items() if hx == width - gate_x[g])
            assert centres.get(partner) == width - x, (name, g)


@pytest.mark.parametrize("sites", [1, 2, 3])
def test_stretched_mirrored_placement_stays_symmetric(rules, inverters, sites):
    grid = Grid(rules)
    _, placed, _ = inverters
    wider = stretched(placed, sites, grid)
    assert wider["width_sites"] == placed["width_sites"] + sites
    assert_symmetric(wider, grid)
    # no spacing shrinks
    for key in ("gate_x", "column_x"):
        before, after = sorted(placed[key].values()), sorted(wider[key].values())
        assert all(b2 - a2 >= b1 - a1 for (a1, b1), (a2, b2) in zip(zip(before, before[1:]), zip(after, after[1:])))


# route

@pytest.mark.parametrize("case", ["inverters", "enable", "axis"])
def test_route_outside_the_window_is_its_own_image(request, case):
    _, placed, result = request.getfixturevalue(case)
    columns = len(result["tracks_x"])
    window = set(result["window"])
    image = image_of(result["mirror"])

    def flip(v):
        return [columns - 1 - v[0], v[1]]

    def outside(*nodes):
        return all(v[0] not in window for v in nodes)

    checked = 0
    for net, entry in result["nets"].items():
        partner = result["nets"][image.get(net, net)]
        for layer in (LI, M1):
            for a, b in entry[layer]:
                if outside(a, b):
                    assert sorted([flip(a), flip(b)]) in partner[layer], (net, layer, a, b)
                    checked += 1
        for v in entry["mcon"]:
            if outside(v):
                assert flip(v) in partner["mcon"]
    assert checked
    width = result["width_sites"] * 460
    pads = {int(g): x for g, x in result["pads"].items()}
    gate_x = {int(g): x for g, x in result["gate_x"].items()}
    column = {x: c for c, x in enumerate(result["tracks_x"])}
    for g, x in pads.items():
        if column[x] in window:
            continue
        partner = next(h for h, hx in gate_x.items() if hx == width - gate_x[g])
        assert pads.get(partner) == width - x
    # a port that is its own image has its one pin in the window
    for port, v in result["pins"].items():
        if port in image:
            assert result["pins"][image[port]] == flip(v)
        else:
            assert v[0] in window


@pytest.mark.parametrize("case", ["inverters", "enable", "axis"])
def test_pairs_have_equal_length_on_each_layer_and_equal_vias(request, case):
    _, _, result = request.getfixturevalue(case)
    xs, ys = result["tracks_x"], result["rows_y"]

    def length(edges):
        return sum(abs(xs[a[0]] - xs[b[0]]) + abs(ys[a[1]] - ys[b[1]]) for a, b in edges)

    empty = {LI: [], M1: [], "mcon": []}
    for a, b in result["mirror"]:
        # an uncontacted inner node has no wire
        first, second = result["nets"].get(a, empty), result["nets"].get(b, empty)
        for layer in (LI, M1):
            assert length(first[layer]) == length(second[layer])
        assert len(first["mcon"]) == len(second["mcon"])


@pytest.mark.xfail(strict=True, raises=RouteError, reason="the cross-coupled latch finds no mirrored route; "
                                                          "pending row review:mirror_crossing")
def test_cross_coupled_latch_routes(rules):
    cell = read_cdl(MIRROR / "tslatch.cdl")
    route(cell, place(cell, rules), rules)


def test_axis_inverter_routes(rules, axis):
    # finding M5: the self-mirrored inverter's pad, contacts and pins share the axis
    cell, placed, result = axis
    assert (placed["width_sites"], result["width_sites"]) == (5, 7)
    lay = build(cell, routed_place(placed, result), result, rules)
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2"), ("poly", "poly.2")):
        assert lay.region(layer).space_check(rules.nm(rules.rule(rule))).is_empty(), layer


@pytest.mark.xfail(strict=True, raises=RouteError, reason="pufarb_sr_wn finds no mirrored route; pending row "
                                                          "brief:cell:pufarb_sr_wn")
def test_arbiter_routes(rules, arbiter):
    cell, placed = arbiter
    route(cell, placed, rules)
