import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest
import z3

import tisym.route
from tisym import rules as rule_table
from tisym.emit import routed_place
from tisym.emit.shapes import build, diffusion
from tisym.netlist import read_cdl
from tisym.place import place
from tisym.route import GROUPS, Budget, Model, Problem, RouteError, _solve, route
from tisym.template import Grid, TemplateError, closer, placements, stretched

TESTS = Path(__file__).parent
CASES = TESTS / "cases"
ALTERNATIVES = CASES / "alternatives"
KIT = TESTS / "fixtures" / "kit"

QUICK = 6_000_000


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


@pytest.fixture(scope="module")
def grid(rules):
    return Grid(rules)


def with_route_settings(rules, **settings):
    solvers = dict(rules.solvers)
    solvers["route"] = {**rules.solvers["route"], **settings}
    return dataclasses.replace(rules, solvers=solvers)


def with_pads(rules, **pads):
    return dataclasses.replace(rules, pads={**rules.pads, **pads})


def apart(lay, rules):
    """li1, met1 and poly keep li.3, m1.2 and poly.2, whatever their nets."""
    for layer, rule in (("li1", "li.3"), ("met1", "m1.2"), ("poly", "poly.2")):
        assert lay.region(layer).space_check(rules.nm(rules.rule(rule))).is_empty(), layer


def some_placements(rules):
    """Placements with signal and supply contacts in both rows, at 3 and 4 sites."""
    cell = read_cdl(CASES / "tsinv_1.cdl")
    other = read_cdl(ALTERNATIVES / "tsbufpd.cdl")
    return [(cell, option) for option in placements(place(cell, rules))] + \
        [(other, option) for option in placements(place(other, rules))]


def test_unsat_core_names_groups_and_nets(rules):
    # the kit's buf_1 has no route at its placed 3 sites
    cell = read_cdl(KIT / "ks_buf_1.cdl")
    placed = place(cell, rules)
    assert placed["width_sites"] == 3 and not placed["alternatives"]
    problem = Problem(cell, placed, rules)
    model = Model(problem, len(problem.columns))
    best, stats = _solve(model, rules.solvers["route"], cell.name, Budget(rules.solvers["route"]["rlimit"]))
    assert best is None and stats["status"] == "unsat"
    assert {"spacing", "pads"} <= set(stats["groups"])
    assert stats["groups"] == [name for name in GROUPS if name in stats["groups"]]
    assert "X" in stats["conflict"] and set(stats["conflict"]) <= set(problem.nets)

    # without spacing, pins or rows the cell routes; pads, sides and mirror alone don't free it
    solver = z3.Solver(ctx=model.ctx)
    solver.set("rlimit", 30_000_000)
    solver.add(model.constraints)
    nets = list(model.guard.values())

    def without(name):
        return solver.check(*nets, *(model.group[other] for other in GROUPS if other != name))

    assert solver.check(*nets, *model.group.values()) == z3.unsat
    assert {name: without(name) for name in GROUPS} == {
        "spacing": z3.sat, "pads": z3.unsat, "pins": z3.sat, "sides": z3.unsat, "rows": z3.sat,
        "mirror": z3.unsat}

    # route's error gives each attempt's groups and nets, the whole cell's as found here
    with pytest.raises(RouteError) as error:
        route(cell, placed, with_route_settings(rules, spare_sites=0))
    message = str(error.value)
    found = re.findall(r"0 spare, placement 1, margin (\d+): unsat, groups ([a-z, ]+), nets ([A-Za-z, ]+)", message)
    assert [int(margin) for margin, _, _ in found] == [rules.solvers["route"]["box_margin"], len(problem.columns)]
    assert found[-1][1:] == (", ".join(stats["groups"]), ", ".join(stats["conflict"]))


@pytest.mark.parametrize("key, value, message", [
    ("n_li1_top_upright", 0.83, "pads.n_li1_top_upright is 0.83 um, and its rules give 0.825 um"),
    ("n_li1_top_upright", 0.82, "pads.n_li1_top_upright is 0.82 um, and its rules give 0.825 um"),
    ("p_li1_bottom_upright", 1.49, "pads.p_li1_bottom_upright is 1.49 um, and its rules give 1.495 um"),
    ("p_li1_bottom_upright", 1.5, "pads.p_li1_bottom_upright is 1.5 um, and its rules give 1.495 um"),
    ("upright_li1_height", 0.34, "pads.upright_li1_height is 0.34 um, and its rules give 0.33 um"),
])
def test_grid_refuses_upright_limits_off_their_rules(rules, key, value, message):
    with pytest.raises(TemplateError, match=message):
        Grid(with_pads(rules, **{key: value}))


def test_grid_refuses_upright_li1_below_li6(rules):
    # li.5 of 0.07 gives 0.31 um pads that agree with their rules, and 0.17 x 0.31 um is short of li.6
    changed = with_pads(rules, li1_width=0.31, upright_li1_height=0.31, n_li1_top_upright=0.835,
                        p_li1_bottom_upright=1.485)
    changed = dataclasses.replace(changed, rules={**rules.rules, "li.5": 0.07})
    with pytest.raises(TemplateError, match="upright pad li1 is smaller than li.6"):
        Grid(changed)


def test_upright_limits(grid):
    assert (grid.n_li1_top_upright, grid.p_li1_bottom_upright) == (825, 1495)
    assert (grid.n_li1_top, grid.p_li1_bottom) == (905, 1415)
    box = grid.pad_li1(1000, upright=True)
    assert (box.width(), box.height(), box.bottom, box.top) == (170, 330, 995, 1325)
    wide = grid.pad_li1(1000)
    assert (wide.width(), wide.height()) == (330, 170)


def test_short_strips_keep_the_upright_limits(rules, grid):
    enc = grid.r["li.5"]
    ends = set()
    for cell, option in some_placements(rules):
        _, full = diffusion(option, grid)
        _, short = diffusion(option, grid, short=True)
        assert set(full) == set(short)
        for key, contact in short.items():
            whole = full[key].li1
            if contact.row == "n":
                assert contact.li1.top <= grid.n_li1_top_upright and whole.top <= grid.n_li1_top
                ends.add(("n", contact.net == "VGND", whole.top))
            else:
                assert contact.li1.bottom >= grid.p_li1_bottom_upright and whole.bottom >= grid.p_li1_bottom
            # the licons stay under their li1 and in their diffusion
            for low, high in contact.licons:
                assert contact.li1.bottom <= low - enc and high + enc <= contact.li1.top
                assert contact.low < low and high < contact.high
    # the full strip of an n supply contact in a 0.65 um diffusion still ends at the pad's limit
    assert ("n", True, grid.n_li1_top) in ends


class Beside(Model):
    """route's model with an upright pad beside another net's contact, which is then short."""

    def _build(self):
        super()._build()
        cutting = [self.pads[(g, x, True)] for g, options in self.p.pad_options.items()
                   for x, _, upright, cut in options if upright and cut]
        self.constraints.append(z3.Or(*cutting))


def test_upright_pad_beside_a_short_contact_is_drawn_clean(rules, grid, monkeypatch):
    cell = read_cdl(KIT / "ks_inv_1.cdl")
    placed = place(cell, rules)
    monkeypatch.setattr(tisym.route, "Model", Beside)
    routed = route(cell, placed, with_route_settings(rules, rlimit=QUICK))
    drawn = routed_place(placed, routed)
    shorts = {tuple(key) for key in routed["short_contacts"]}
    assert routed["upright_pads"] and shorts

    # each upright pad's contacts beside it are among the short ones
    problem = Problem(cell, drawn, rules)
    for g in routed["upright_pads"]:
        x = routed["pads"][str(g)]
        cut = next(cut for option_x, _, upright, cut in problem.pad_options[g] if option_x == x and upright)
        assert set(cut) <= shorts

    lay = build(cell, drawn, routed, rules)
    apart(lay, rules)
    li1 = lay.region("li1")
    for g in routed["upright_pads"]:
        box = grid.pad_li1(routed["pads"][str(g)], upright=True)
        assert (box.width(), box.height()) == (170, 330)
        assert (db.Region(box) - li1).is_empty()

    # a short contact's li1 ends at its limit, and no li1 of its net comes nearer the pad
    _, contacts = diffusion(drawn, grid, shorts)
    for key in shorts:
        contact = contacts[key]
        nets = lay.nets[contact.net]["li1"]
        if contact.row == "n":
            assert contact.li1.top <= grid.n_li1_top_upright
            gap = db.Box(contact.x - grid.half_li, grid.n_li1_top_upright, contact.x + grid.half_li, 995)
        else:
            assert contact.li1.bottom >= grid.p_li1_bottom_upright
            gap = db.Box(contact.x - grid.half_li, 1325, contact.x + grid.half_li, grid.p_li1_bottom_upright)
        assert (nets & db.Region(gap)).is_empty(), key


def test_wide_pads_need_no_short_contact(rules, grid):
    space = grid.r["li.3"]
    cutting = 0
    for cell, option in some_placements(rules):
        for spare in (0, 1):
            problem = Problem(cell, stretched(option, spare, grid), rules)
            for g, options in problem.pad_options.items():
                net = problem.gate_net[g]
                others = [key for key, other in problem.contact_net.items() if other != net]
                for x, _, upright, cut in options:
                    li = grid.pad_li1(x, upright)
                    near = sorted(key for key in others if closer(li, problem.full_strips[key], space))
                    assert cut == near and not any(closer(li, problem.short_strips[key], space) for key in others)
                    if not upright:
                        assert cut == []
                    cutting += bool(cut)
    assert cutting
