import os
import re
import subprocess
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def kit_cdl() -> Path:
    # the project requires the kit, so a missing one fails here
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"
    assert path.is_file(), f"{path} is missing"
    return path


def run_deck(folder: Path, deck: str, names: set[str]) -> dict[str, float]:
    """The values that a plain ngspice deck prints as NAME = VALUE; every one of names must be there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=folder,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M)}
    assert run.returncode == 0 and names <= set(found), run.stdout[-2000:] + run.stderr[-2000:]
    return found


def tt_deck(title: str, netlist: Path, gmin: float) -> str:
    """The head of a plain deck at tt, 1.8 V and 25 C: models, netlist, gmin and supplies."""
    root = os.environ["PDK_ROOT"]
    return (f"* {title}\n.lib \"{root}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
            f".include \"{netlist}\"\n.temp 25\n.option gmin={gmin}\n"
            "vpwr vpwr 0 1.8\nvpb vpb 0 1.8\nvgnd vgnd 0 0\n")


def route_and_emit(name: str, kit_sites: int):
    """A kit netlist of tests/fixtures/kit through place, route and emit's build, whose met1 keeps
    m1.2 and whose width is at most one site past the kit's."""
    from tisym import rules as rule_table
    from tisym.emit import routed_place
    from tisym.emit.shapes import build
    from tisym.netlist import read_cdl
    from tisym.place import place
    from tisym.route import route

    rules = rule_table.load("hd272")
    cell = read_cdl(Path(__file__).parent / "fixtures" / "kit" / f"{name}.cdl")
    placed = place(cell, rules)
    result = route(cell, placed, rules)
    lay = build(cell, routed_place(placed, result), result, rules)
    assert lay.region("met1").space_check(rules.nm(rules.rule("m1.2"))).is_empty()
    assert result["width_sites"] <= kit_sites + 1
