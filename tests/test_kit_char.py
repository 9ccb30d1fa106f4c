import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import run_deck, tt_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit_compare  # noqa: E402
from tisym.char import load_settings  # noqa: E402

KIT_CELL = "sky130_fd_sc_hd__buf_1"
# the middle slew of the kit's tt index and its fifth load, where rise and fall differ by 30 %
SLEW, LOAD = 0.1224745, 0.0203697


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    run = subprocess.run(["signoff", "extract", "signoff/tisym.toml", KIT_CELL, "--out", str(folder / "signoff"),
                          "--to", str(folder / "extracted")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="module")
def characterised(build):
    [path] = kit_compare.characterise_kit(KIT_CELL, ["tt"], build, index=([SLEW], [LOAD]))
    return json.loads(path.read_text())


def second_simulation(netlist, folder):
    """A plain deck of its own: one ramp up and one down, measured at 50 %, and the supply current of
    two more copies held at A = 0 and A = 1."""
    gmin = load_settings()["run"]["gmin"]
    ramp = SLEW / 0.6
    up, down = 0.5, 3.5
    deck = tt_deck(f"second simulation of {KIT_CELL}", netlist, gmin) + f"""va a 0 pwl(0 0 {up}n 0 {up + ramp}n 1.8 {down}n 1.8 {down + ramp}n 0)
xdut a vgnd vgnd vpb vpwr x {KIT_CELL}
cload x 0 {LOAD}p
vpwrlow pwrlow 0 1.8
vpwrhigh pwrhigh 0 1.8
vhigh high 0 1.8
xlow vgnd vgnd vgnd pwrlow pwrlow xl {KIT_CELL}
xhigh high vgnd vgnd pwrhigh pwrhigh xh {KIT_CELL}
.control
op
let leaklow = 1.8 * i(vpwrlow)
let leakhigh = 1.8 * i(vpwrhigh)
print leaklow
print leakhigh
tran 1p 6.5n
meas tran rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
meas tran pwrup integ i(vpwr) from=0.4n to=3.4n
meas tran wellup integ i(vpb) from=0.4n to=3.4n
meas tran pwrdown integ i(vpwr) from=3.4n to=6.4n
meas tran welldown integ i(vpb) from=3.4n to=6.4n
.endc
.end
"""
    found = run_deck(folder, deck, {"leaklow", "leakhigh", "rise", "fall", "pwrup", "wellup", "pwrdown", "welldown"})
    # ns, pJ from the supplies less the load's CV2 on the rising output, nW
    return {"rise": found["rise"] * 1e9, "fall": found["fall"] * 1e9,
            "energy_up": (-1.8 * (found["pwrup"] + found["wellup"]) - LOAD * 1e-12 * 1.8 ** 2) * 1e12,
            "energy_down": -1.8 * (found["pwrdown"] + found["welldown"]) * 1e12,
            "leakage": [-found["leaklow"] * 1e9, -found["leakhigh"] * 1e9]}


def test_kit_cell_against_a_second_simulation(characterised, build, tmp_path):
    assert characterised["cell"] == KIT_CELL and characterised["index_2"] == [LOAD]
    arc = characterised["arcs"][0]
    second = second_simulation(build / "extracted" / f"{KIT_CELL}.spice", tmp_path)
    # rise and fall differ by 30 % here, so a swap fails as surely as a factor of 2
    assert abs(second["rise"] - second["fall"]) > 0.2 * second["fall"]
    assert arc["cell_rise"][0][0] == pytest.approx(second["rise"], rel=0.01)
    assert arc["cell_fall"][0][0] == pytest.approx(second["fall"], rel=0.01)
    # the energies of the two edges differ by more than a factor of 2, and their sum is what
    # kit_compare sets beside the kit's Liberty
    assert abs(second["energy_up"] - second["energy_down"]) > 0.5 * second["energy_up"]
    assert arc["rise_power"][0][0] == pytest.approx(second["energy_up"], rel=0.02)
    assert arc["fall_power"][0][0] == pytest.approx(second["energy_down"], rel=0.02)
    assert arc["rise_power"][0][0] + arc["fall_power"][0][0] == pytest.approx(
        second["energy_up"] + second["energy_down"], rel=0.02)
    # leakage of each input state, at the same gmin
    by_state = {row["state"]["A"]: row["nw"] for row in characterised["leakage"]}
    assert [by_state[0], by_state[1]] == [pytest.approx(value, rel=0.02) for value in second["leakage"]]


def test_committed_kit_liberty_is_of_the_netlist_that_extraction_gives(build):
    digest = hashlib.sha256((build / "extracted" / f"{KIT_CELL}.spice").read_bytes()).hexdigest()
    for corner in ("tt", "ss"):
        record, _ = kit_compare.read_record(ROOT / "doc" / "kit" / f"{KIT_CELL}__{corner}.lib")
        assert record["extracted_sha256"] == digest, corner
