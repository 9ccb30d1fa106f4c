from conftest import route_and_emit

# the kit's a21bo_1, nand4bb_1 and nor4bb_1 routed with an mcon one track of 0.29 um from a wire
# of its own net climbing a column, which emit refused for the notch between them; the two
# four-input cells are in test_kit_emit_bb.py, since pytest gives each file to one worker


def test_a21bo_routes_and_emits():
    route_and_emit("ks_a21bo_1", 8)
