import pytest
from conftest import route_and_emit


@pytest.mark.parametrize("name, kit_sites", [("ks_nand4bb_1", 9), ("ks_nor4bb_1", 8)])
def test_four_input_cells_with_inverted_inputs_route_and_emit(name, kit_sites):
    route_and_emit(name, kit_sites)
