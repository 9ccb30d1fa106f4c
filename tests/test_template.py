import dataclasses

import klayout.db as db
import pytest

from tisym import rules as rule_table
from tisym.template import Grid, TemplateError, closer, stretched


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


@pytest.fixture(scope="module")
def grid(rules):
    return Grid(rules)


def test_pitches_from_the_rules(grid):
    assert grid.contact_gate == 210
    assert grid.gate_gate == 360
    assert grid.break_pitch == 520
    assert grid.edge == 260
    assert grid.pad_gate == 420
    assert grid.pad_pad == 500
    # half a pad's li1 and half of li.3 exceed half a pad and half of poly.2
    assert grid.pad_side == 250


@pytest.mark.parametrize("section, key, value, message", [
    ("pads", "width", 0.28, "pads.width is 0.28 um, and its rules give 0.27 um"),
    ("pads", "n_li1_top", 0.91, "pads.n_li1_top is 0.91 um, and its rules give 0.905 um"),
    ("tracks", "rows_y", [0.48, 0.815, 1.16, 1.5, 1.84, 2.18], "closer than li.1 \\+ li.3"),
])
def test_refuses_a_table_that_disagrees(rules, section, key, value, message):
    changed = dataclasses.replace(rules, **{section: {**getattr(rules, section), key: value}})
    with pytest.raises(TemplateError, match=message):
        Grid(changed)


def test_refuses_a_pad_row_that_is_not_the_pads(rules):
    changed = dataclasses.replace(rules, tracks={**rules.tracks, "pad_row": 1.5})
    with pytest.raises(TemplateError, match="pad_row"):
        Grid(changed)


def test_n_signal_contact_stays_below_the_pad_row(grid):
    low, high = grid.n_bottom, grid.n_top
    assert high - low == 650
    spans = grid.licon_spans("n", low, high, outer=False, supply=False)
    assert len(spans) == 1
    assert spans[-1][1] + grid.r["li.5"] <= grid.n_li1_top == 905
    full = grid.licon_spans("n", low, high, outer=False, supply=False, full=True)
    assert len(full) == 2
    assert full[-1][1] + grid.r["li.5"] == 925


def test_p_signal_contact_ends(grid):
    low, high = grid.p_top - 1000, grid.p_top
    inner = grid.licon_spans("p", low, high, outer=False, supply=False)
    outer = grid.licon_spans("p", low, high, outer=True, supply=False)
    assert len(inner) == 3 and len(outer) == 2
    assert grid.r["licon.5a"] <= inner[0][0] - low < grid.r["licon.5c"]


def test_supply_contact_reaches_its_rail(grid, rules):
    rail = rules.nm(rules.rails["li1_width"]) // 2
    spans = grid.licon_spans("n", grid.n_bottom, grid.n_top, outer=False, supply=True)
    assert len(spans) == 2
    assert grid.strip_y("n", spans, supply=True)[0] <= rail
    signal = grid.licon_spans("n", grid.n_bottom, grid.n_top, outer=False, supply=False)
    assert grid.strip_y("n", signal, supply=False)[0] == rail + grid.r["li.3"]
    spans = grid.licon_spans("p", grid.p_bottom, grid.p_top, outer=False, supply=True)
    assert grid.strip_y("p", spans, supply=True)[1] >= grid.height - rail


def test_tracks_beyond_the_device_columns(grid):
    assert grid.tracks_for([470, 680], 3) == [260, 470, 680, 890, 1100]
    assert grid.tracks_for([170], 3) == [170, 380, 590, 800, 1010]
    for device in ([], [165], [470, 1215]):
        with pytest.raises(TemplateError, match="do not fit a cell of 3 sites"):
            grid.tracks_for(device, 3)


def test_centred(grid):
    assert grid.centred([260, 680], 3) == [480, 900]
    with pytest.raises(TemplateError, match="span 425 nm can't be centred on the 5 nm grid in 3 sites"):
        grid.centred([0, 425], 3)


@pytest.mark.parametrize("sites", range(3, 21))
def test_centred_tracks_are_mirror_images(grid, sites):
    width = sites * grid.site
    count = max(1, (width - 2 * grid.side_clearance) // (2 * grid.contact_gate) + 1)
    device = grid.centred([i * 2 * grid.contact_gate for i in range(count)], sites)
    tracks = grid.tracks_for(device, sites)
    assert all(x + y == width for x, y in zip(tracks, reversed(tracks)))
    assert all(x % 5 == 0 for x in tracks)


def test_closer_is_a_square_reach():
    a = db.Box(0, 0, 100, 100)
    assert closer(a, db.Box(200, 150, 300, 250), 170)
    assert not closer(a, db.Box(270, 0, 370, 100), 170)
    assert not closer(a, db.Box(200, 270, 300, 370), 170)


def stretch_case():
    # gate 1 (A) with a contact of Y to its right and of VGND to its left; gate 2 (B) between
    # Y and another contact of Y
    return {"width_sites": 3, "gate_x": {"1": 470, "2": 890}, "column_x": {"0": 260, "1": 680, "2": 1100},
            "gates": [{"position": 1, "net": "A", "contact": True}, {"position": 2, "net": "B", "contact": True}],
            "columns": {"n": [{"column": 0, "net": "VGND", "contact": True}, {"column": 1, "net": "Y", "contact": True},
                              {"column": 2, "net": "Y", "contact": True}], "p": []}}


def test_stretched_opens_blocked_gaps(grid):
    place = stretch_case()
    assert stretched(place, 0, grid) is place
    # one site holds two moves of 210: after gate 1 (Y to its right) and before gate 2 (Y to its left)
    wide = stretched(place, 1, grid)
    assert wide["width_sites"] == 4 and place["width_sites"] == 3
    assert wide["column_x"] == {"0": 260, "1": 890, "2": 1520}
    assert wide["gate_x"] == {"1": 470, "2": 1310}
    # two sites hold four moves, and only three gaps are blocked
    wider = stretched(place, 2, grid)
    assert wider["column_x"] == {"0": 260, "1": 890, "2": 1730}
    assert wider["gate_x"] == {"1": 470, "2": 1310}
