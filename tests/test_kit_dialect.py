import pytest

from tisym import TisymError, rules as rule_table
from tisym.netlist import read_cdl
from tisym.place import place

PREFIX = "sky130_fd_sc_hd__"

# short name -> None for a cell that places, or a piece of the message that refuses it
CELLS = {
    "inv_1": None,
    "nand2_1": None,
    "o21ai_0": None,
    "conb_1": "unknown device rI12",
    "dfxtp_1": "unknown device special_nfet_01v8",
    "clkinvlp_2": "L=0.25 um, the template draws L=0.15 um",
}



@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


@pytest.mark.parametrize("short", CELLS)
def test_kit_cell_places_or_stops_clearly(short, rules, kit_cdl):
    refusal = CELLS[short]
    try:
        result = place(read_cdl(kit_cdl, subckt=PREFIX + short), rules)
    except TisymError as err:
        message = str(err)
        assert "\n" not in message
        assert refusal is not None, f"{short} was refused: {message}"
        assert refusal in message
        return
    assert refusal is None, f"{short} placed, but the reader or placer should refuse it ({refusal})"
    assert result["cell"] == PREFIX + short
    assert result["width_sites"] >= 3
