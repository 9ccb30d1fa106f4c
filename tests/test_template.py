import pytest

from tisym import rules as rule_table
from tisym.template import Grid, TemplateError, spare_split, widened


@pytest.fixture(scope="module")
def grid():
    return Grid(rule_table.load("hd272"))


def test_edge_contacts_keep_half_the_diffusion_spacing(grid):
    columns, gates = grid.positions(5, True, True)
    end = grid.licon // 2 + grid.r["licon.5c"]
    side = grid.r["difftap.3"] // 2
    assert columns[0] - end == side
    assert 5 * grid.site - (columns[4] + end) == side
    order = sorted(list(columns.values()) + list(gates.values()))
    assert min(b - a for a, b in zip(order, order[1:])) == grid.reach()


def test_positions_settle_back_on_the_grid(grid):
    columns, gates = grid.positions(9, True, False)
    assert columns[0] > grid.x(0)
    assert all(columns[c] == grid.x(c) for c in range(3, 9))
    assert all(gates[g] == grid.gx(g) for g in range(3, 9))


def test_unused_edges_stay_on_the_grid(grid):
    columns, gates = grid.positions(4, False, False)
    assert columns == {c: grid.x(c) for c in range(4)}
    assert gates == {g: grid.gx(g) for g in range(1, 4)}


def test_too_narrow_for_both_edges(grid):
    with pytest.raises(TemplateError, match="4 sites"):
        grid.positions(4, True, True)
    assert not grid.fits_both_edges(4)
    assert grid.fits_both_edges(5)


def test_cell_width(grid):
    assert [grid.cell_width(last) for last in range(1, 7)] == [3, 4, 5, 5, 6, 7]


def test_widened_shifts_by_the_left_spares():
    place = {
        "width_sites": 5,
        "fingers": [{"gate_position": 1}, {"gate_position": 4}],
        "gates": [{"position": 1}, {"position": 4}],
        "columns": {"n": [{"column": 0}, {"column": 4}], "p": []},
    }
    assert widened(place, 0) is place
    assert spare_split(1) == (0, 1) and spare_split(2) == (1, 1) and spare_split(3) == (1, 2)
    wide = widened(place, 3)
    assert wide["width_sites"] == 8
    assert [f["gate_position"] for f in wide["fingers"]] == [2, 5]
    assert [g["position"] for g in wide["gates"]] == [2, 5]
    assert [c["column"] for c in wide["columns"]["n"]] == [1, 5]
    assert place["fingers"][0]["gate_position"] == 1
