import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tisym import rules as rule_table
from tisym.emit.shapes import Layout, poly, upright_gaps
from tisym.template import Grid

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
UNIT = 5


def tisym(*args, cwd):
    return subprocess.run([sys.executable, "-m", "tisym.cli", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def build(netlist: Path, build_dir: Path):
    for step in (["place", netlist, "--template", "hd272", "--solver", "ortools"],
                 ["route", netlist, "--solver", "z3"],
                 ["emit", netlist, "--views", "build"]):
        run = tisym(*step, "--build", build_dir, cwd=ROOT)
        assert run.returncode == 0, run.stderr
    name = netlist.stem
    return {"place": build_dir / name / "place.json", "route": build_dir / name / "route.json",
            "mag": build_dir / "mag" / f"{name}.mag", "lef": build_dir / "lef" / f"{name}.lef",
            "gds": build_dir / "gds" / f"{name}.gds"}


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    return build(CASES / "tsnand2_fold.cdl", tmp_path_factory.mktemp("first"))


def read_mag(path: Path):
    layers, labels, props = {}, [], {}
    layer = None
    for line in path.read_text().splitlines():
        if m := re.match(r"<< (\w+) >>", line):
            layer = m.group(1)
        elif line.startswith("rect "):
            x1, y1, x2, y2 = (int(v) * UNIT for v in line.split()[1:])
            layers.setdefault(layer, db.Region()).insert(db.Box(x1, y1, x2, y2))
        elif line.startswith("flabel "):
            parts = line.split()
            x1, y1, x2, y2 = (int(v) * UNIT for v in parts[3:7])
            labels.append((parts[-1], parts[1], db.Box(x1, y1, x2, y2)))
        elif line.startswith("string "):
            _, key, value = line.split(" ", 2)
            props[key] = value
    return layers, labels, props


def read_lef(path: Path):
    pins, obs, size = {}, {}, None
    target, layer = None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
        elif words[0] == "PIN":
            target = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            target = obs
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            x1, y1, x2, y2 = (round(float(v) * 1000) for v in words[1:5])
            target.setdefault(layer, db.Region()).insert(db.Box(x1, y1, x2, y2))
    return size, pins, obs


def test_lef_matches_the_mag(nand2):
    layers, labels, props = read_mag(nand2["mag"])
    size, pins, obs = read_lef(nand2["lef"])
    bbox = [int(v) * UNIT for v in props["FIXED_BBOX"].split()]
    assert size == (bbox[2] - bbox[0], bbox[3] - bbox[1])
    assert size[1] == 2720 and size[0] % 460 == 0

    # every label inside its own pin
    layer_names = {"locali": "li1", "metal1": "met1", "nwell": "nwell", "pwell": "pwell"}
    for port, layer, box in labels:
        region = pins[port].get(layer_names[layer], db.Region())
        assert (db.Region(box) - region).is_empty(), (port, layer)

    # all li1 and met1 of the .mag under a PIN or OBS, and nothing more
    for mag_layers, lef_layer in ((("locali", "viali"), "li1"), (("metal1",), "met1")):
        drawn = db.Region()
        for name in mag_layers:
            drawn += layers.get(name, db.Region())
        covered = obs.get(lef_layer, db.Region()).dup()
        for pin in pins.values():
            covered += pin.get(lef_layer, db.Region())
        assert (drawn.merged() ^ covered.merged()).is_empty(), lef_layer

    # signal pins are li1 pieces the block router can reach
    assert set(pins) == {"A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"}
    for port in ("A", "B", "Y"):
        assert "li1" in pins[port]


def test_lef_read_back_catches_a_missing_pin_rect(nand2, tmp_path):
    lines = nand2["lef"].read_text().splitlines(keepends=True)
    start = lines.index("  PIN Y\n")
    first_rect = next(i for i in range(start, len(lines)) if lines[i].strip().startswith("RECT"))
    broken = tmp_path / "broken.lef"
    broken.write_text("".join(lines[:first_rect] + lines[first_rect + 1:]))
    layers, labels, _ = read_mag(nand2["mag"])
    _, pins, obs = read_lef(broken)
    drawn = (layers["locali"] + layers["viali"]).merged()
    covered = obs["li1"].dup()
    for pin in pins.values():
        covered += pin.get("li1", db.Region())
    assert not (drawn ^ covered.merged()).is_empty()


def test_mag_carries_bbox_hints_and_port_order(nand2):
    _, labels, props = read_mag(nand2["mag"])
    text = nand2["mag"].read_text()
    assert "timestamp 0\n" in text
    width = int(props["FIXED_BBOX"].split()[2])
    for hint in ("NSDM", "PSDM", "HVTP", "NPC"):
        values = [int(v) for v in props[f"MASKHINTS_{hint}"].split()]
        x1, _, x2, _ = values[:4]
        assert x1 == 0 and x2 == width

    # npc beyond the kit's band stays npc.2 inside the sides
    inset = 270 // UNIT
    npc = [int(v) for v in props["MASKHINTS_NPC"].split()]
    for i in range(4, len(npc), 4):
        assert npc[i] >= inset and npc[i + 2] <= width - inset
    ports = re.findall(r"flabel \w+ s [-\d ]+ FreeSans \d+ 0 0 0 (\w+)\nport (\d+)", text)
    assert [p for p, _ in ports] == ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert [int(n) for _, n in ports] == list(range(1, 8))
    kinds = {port: layer for layer, port in re.findall(r"flabel (\w+) s [-\d ]+ FreeSans \d+ 0 0 0 (\w+)", text)}
    assert {kinds[p] for p in ("A", "B", "Y")} == {"locali"}
    assert kinds["VPB"] == "nwell" and kinds["VNB"] == "pwell"
    assert "abutment" in text.split("VGND\n")[1].splitlines()[0]


def test_gds_written_by_magic(nand2):
    layout = db.Layout()
    layout.read(str(nand2["gds"]))
    top = layout.top_cell()
    assert top.name == "tsnand2_fold"
    std = layout.find_layer(81, 4)
    assert std is not None
    box = db.Region(top.begin_shapes_rec(std)).bbox()
    _, _, props = read_mag(nand2["mag"])
    width = int(props["FIXED_BBOX"].split()[2]) * UNIT
    assert (box.left, box.bottom) == (0, 0)
    assert (box.width() * layout.dbu * 1000, box.height() * layout.dbu * 1000) == pytest.approx((width, 2720))


def test_two_builds_are_byte_identical(nand2, tmp_path):
    second = build(CASES / "tsnand2_fold.cdl", tmp_path / "second")
    for key in ("place", "route", "mag", "lef"):
        assert nand2[key].read_bytes() == second[key].read_bytes(), key


def test_emit_without_route_fails_and_writes_nothing(tmp_path):
    netlist = CASES / "tsinv_1.cdl"
    run = tisym("place", netlist, "--build", tmp_path, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    run = tisym("emit", netlist, "--views", "build", "--build", tmp_path, cwd=ROOT)
    assert run.returncode != 0
    assert "run tisym route first" in run.stderr
    assert not (tmp_path / "mag").exists()


def test_emit_refuses_a_foreign_route(tmp_path, nand2):
    netlist = CASES / "tsinv_1.cdl"
    for step in (["place", netlist], ["route", netlist]):
        assert tisym(*step, "--build", tmp_path, cwd=ROOT).returncode == 0
    shutil.copy(nand2["route"], tmp_path / "tsinv_1" / "route.json")
    run = tisym("emit", netlist, "--views", "build", "--build", tmp_path, cwd=ROOT)
    assert run.returncode != 0
    assert "does not belong" in run.stderr


def pad_beside_gate(rules, gap_nm):
    """A pad of A and a gate line of B whose poly come gap_nm apart."""
    from tisym.emit.shapes import poly
    from tisym.template import Grid
    grid = Grid(rules)
    pad_x = 600
    gate_b = pad_x + grid.pad_w // 2 + gap_nm + grid.half_gate
    place = {"gate_x": {"1": pad_x + grid.contact_gate, "2": gate_b}, "column_x": {},
             "gates": [{"position": 1, "net": "A", "rows": ["n", "p"], "contact": True},
                       {"position": 2, "net": "B", "rows": ["n", "p"], "contact": False}],
             "fingers": [{"gate_position": g, "row": row} for g in (1, 2) for row in ("n", "p")]}
    return grid, poly(place, grid, {1: pad_x}), {1: "A", 2: "B"}


def test_pad_guard_just_past_poly2_fails():
    from tisym import rules as rule_table
    from tisym.emit.shapes import EmitError, pad_guard
    rules = rule_table.load("hd272")
    space = rules.nm(rules.rule("poly.2"))
    grid, shapes, nets = pad_beside_gate(rules, space - 5)
    with pytest.raises(EmitError, match=r"pad of A at x = 0.6 um is within poly.2 \(0.21 um\) of B"):
        pad_guard("guard", shapes, {1: 600}, nets, grid)
    grid, shapes, nets = pad_beside_gate(rules, space)
    pad_guard("guard", shapes, {1: 600}, nets, grid)


def test_pad_guard_between_pads():
    # two pads of different nets in free space, 0.205 and then 0.21 um apart
    from tisym import rules as rule_table
    from tisym.emit.shapes import EmitError, pad_guard
    from tisym.template import Grid
    rules = rule_table.load("hd272")
    grid = Grid(rules)
    space = grid.r["poly.2"]
    for gap, fails in ((space - 5, True), (space, False)):
        second = 600 + grid.pad_w + gap
        shapes = [("poly", grid.pad_poly(600), "A"), ("poly", grid.pad_poly(second), "B")]
        if fails:
            with pytest.raises(EmitError, match="pad of A at x = 0.6 um is within poly.2"):
                pad_guard("guard", shapes, {1: 600, 2: second}, {1: "A", 2: "B"}, grid)
        else:
            pad_guard("guard", shapes, {1: 600, 2: second}, {1: "A", 2: "B"}, grid)


def test_spacing_guard_is_blind_to_nets():
    # two li1 pieces of one net 0.165 um apart fail li.3 as two of different nets would
    from tisym import rules as rule_table
    from tisym.emit.shapes import EmitError, Layout, spacing_guard
    from tisym.template import Grid
    grid = Grid(rule_table.load("hd272"))
    for gap, fails in ((165, True), (170, False)):
        lay = Layout("guard", 2000, 2720)
        lay.add("li1", db.Box(0, 1000, 500, 1170), "Y")
        lay.add("li1", db.Box(500 + gap, 1000, 1000 + gap, 1170), "Y")
        if fails:
            with pytest.raises(EmitError, match=r"li1 comes within li.3 \(0.17 um\)"):
                spacing_guard(lay, grid)
        else:
            spacing_guard(lay, grid)


@pytest.mark.parametrize("apart, filled", [(200, True), (210, False)])
def test_pad_beside_a_gate_of_its_net_leaves_no_notch(apart, filled):
    # gate 2 carries no pad; gate 1's pad is jogged right, its poly apart nm from gate 2's line
    grid = Grid(rule_table.load("hd272"))
    pad = 900
    second = pad + grid.pad_w // 2 + apart + grid.half_gate
    place = {"gate_x": {"1": pad - 210, "2": second}, "column_x": {},
             "gates": [{"position": 1, "net": "A"}, {"position": 2, "net": "A"}],
             "fingers": [{"gate_position": 1, "row": "n"}, {"gate_position": 2, "row": "p"}]}
    shapes = poly(place, grid, {1: pad})
    region = db.Region()
    for layer, box, _ in shapes:
        if layer == "poly":
            region.insert(box)
    assert region.merged().space_check(grid.r["poly.2"]).is_empty()
    fillers = [box for layer, box, _ in shapes if layer == "poly" and box.height() == grid.pad_h
               and box.width() > grid.pad_w]
    assert bool(fillers) == filled


@pytest.mark.parametrize("apart, filled", [(40, True), (170, False)])
def test_upright_pad_beside_its_own_wire_leaves_no_notch(apart, filled):
    # the wire on the pad row is its own net's, apart nm right of the upright pad's li1
    grid = Grid(rule_table.load("hd272"))
    lay = Layout("tsgap", 2000, grid.height)
    pad = grid.pad_li1(800, True)
    lay.add("li1", pad, "A")
    lay.add("li1", db.Box(pad.right + apart, 1075, pad.right + apart + 170, 1665), "A")
    fills = upright_gaps(lay, grid, {1: 800}, {1}, {1: "A"})
    assert [net for net, _ in fills] == (["A"] if filled else [])
    for net, box in fills:
        lay.add("li1", box, net)
    assert lay.region("li1").space_check(grid.r["li.3"]).is_empty()
