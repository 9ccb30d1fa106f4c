from pathlib import Path

import pytest

from tisym import rules as rule_table
from tisym.emit import routed_place
from tisym.emit.shapes import build
from tisym.netlist import read_cdl
from tisym.place import place
from tisym.route import route

# the kit's own netlists, renamed (tests/fixtures/kit, written by tools/kit_sweep.py)
KIT = Path(__file__).parent / "fixtures" / "kit"

# routes whose mcons sat one track of 0.29 um from a wire of their own net climbing a column,
# and which emit refused for the notch between the mcon's met1 and the wire
NOTCHED = {"ks_a21bo_1": 8, "ks_nand4bb_1": 9, "ks_nor4bb_1": 8}


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


@pytest.mark.parametrize("name", sorted(NOTCHED))
def test_mcon_beside_its_own_wire_routes_and_emits(rules, name):
    cell = read_cdl(KIT / f"{name}.cdl")
    placed = place(cell, rules)
    result = route(cell, placed, rules)
    lay = build(cell, routed_place(placed, result), result, rules)
    assert lay.region("met1").space_check(rules.nm(rules.rule("m1.2"))).is_empty()
    # no wider than one site past the kit's own cell
    assert result["width_sites"] <= NOTCHED[name] + 1
