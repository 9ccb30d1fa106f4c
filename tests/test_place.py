import copy
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import tisym.place
from tisym import rules as rule_table
from tisym.netlist import Cell, Device, read_cdl
from tisym.place import PlaceError, fold, place, write_place
from tisym.template import Grid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "place"
KIT = ROOT / "tests" / "fixtures" / "kit"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module")
def rules():
    return rule_table.load("hd272")


def with_limit(rules, limit):
    solvers = dict(rules.solvers)
    solvers["place"] = dict(solvers["place"], max_deterministic_time=limit)
    return dataclasses.replace(rules, solvers=solvers)


def nfet(name, drain, gate, source, w, l=0.15):
    return Device(name, "nfet", NFET, drain, gate, source, "VNB", w, l, 0)


def pfet(name, drain, gate, source, w, l=0.15):
    return Device(name, "pfet", PFET, drain, gate, source, "VPB", w, l, 0)


def inverter(wn, wp=0.42):
    devices = [nfet("MN0", "Y", "A", "VGND", wn), pfet("MP0", "Y", "A", "VPWR", wp)]
    return Cell("inv", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], {}, devices)


def check_placement(result, cell, rules):
    """Re-derives every placement rule from the written result."""
    devices = {d.name: d for d in cell.devices}
    fingers = result["fingers"]
    width = result["width_sites"]
    limits = rules.devices
    step = round(rules.template["grid"] * 1000)
    row_max = {"n": limits["n_max"], "p": limits["p_max"]}

    # fingers against their devices
    assert fingers == sorted(fingers, key=lambda f: (f["row"], f["gate_position"]))
    per_device = {}
    for finger in fingers:
        device = devices[finger["device"]]
        assert finger["row"] == {"nfet": "n", "pfet": "p"}[device.kind]
        assert finger["gate"] == device.gate
        expected = (device.source, device.drain)
        if finger["flip"]:
            expected = expected[::-1]
        assert (finger["left"], finger["right"]) == expected, f"terminals of {finger}"
        nm = round(finger["w"] * 1000, 6)
        assert nm == int(nm) and int(nm) % step == 0, f"{finger['w']} um off the grid"
        assert limits["w_min"] - 1e-9 <= finger["w"] <= row_max[finger["row"]] + 1e-9, \
            f"{finger['w']} um outside the {finger['row']} row"
        assert finger["l"] == limits["l"]
        assert finger["gate_position"] >= 1
        per_device.setdefault(device.name, []).append(finger)
    assert sorted(per_device) == sorted(devices)
    for name, group in per_device.items():
        assert sorted(f["finger"] for f in group) == list(range(len(group)))
        assert len({f["w"] for f in group}) == 1
        assert abs(sum(f["w"] for f in group) - devices[name].w) < 1e-6

    # rows: shared columns, spacing and breaks
    at = {}
    for finger in fingers:
        key = (finger["row"], finger["gate_position"])
        assert key not in at, f"two fingers at {key}"
        at[key] = finger
    column_x, gate_x = Grid.device_x(result)
    last = max(g for _, g in at)
    assert sorted(gate_x) == list(range(1, last + 1)) and sorted(column_x) == list(range(last + 1))
    grid = Grid(rules)
    breaks = 0
    for row in ("n", "p"):
        used = sorted(g for r, g in at if r == row)
        for a, b in zip(used, used[1:]):
            if b == a + 1:
                assert at[row, a]["right"] == at[row, b]["left"], f"{row} column {a}"
                assert at[row, a]["w"] == at[row, b]["w"], f"{row} column {a} joins unequal widths"
            else:
                assert column_x[b - 1] - column_x[a] >= grid.break_pitch, \
                    f"{row} row: break between columns {a} and {b - 1}"
                breaks += 1
    assert result["objective"] == {"breaks": breaks, "width_sites": width}

    # gates: one poly line per position
    gate_net = {}
    for (row, g), finger in at.items():
        assert gate_net.setdefault(g, finger["gate"]) == finger["gate"], f"poly line at gate {g}"
    gates = result["gates"]
    assert [gate["position"] for gate in gates] == sorted(gate_net)
    for gate in gates:
        g = gate["position"]
        assert gate["net"] == gate_net[g]
        assert gate["rows"] == [row for row in ("n", "p") if (row, g) in at]

    # gates: one contact per run
    contacts = [gate["position"] for gate in gates if gate["contact"]]
    runs = []
    for gate in gates:
        g, net = gate["position"], gate["net"]
        if runs and runs[-1][0] == net and runs[-1][1][-1] == g - 1:
            runs[-1][1].append(g)
        else:
            runs.append((net, [g]))
    for net, members in runs:
        assert sum(g in contacts for g in members) == 1, f"gate run {net} at {members}"

    # diffusion columns
    gate_nets = {d.gate for d in cell.devices}
    terminals = {}
    for finger in fingers:
        for net in (finger["left"], finger["right"]):
            terminals[net] = terminals.get(net, 0) + 1
    for row in ("n", "p"):
        expected = {}
        for (r, g), finger in at.items():
            if r == row:
                expected.setdefault(g - 1, []).append(finger["left"])
                expected.setdefault(g, []).append(finger["right"])
        columns = result["columns"][row]
        assert [c["column"] for c in columns] == sorted(expected)
        for column in columns:
            nets = expected[column["column"]]
            assert column["net"] == nets[0] and len(set(nets)) == 1
            internal = (
                column["net"] not in cell.ports
                and column["net"] not in gate_nets
                and terminals[column["net"]] == 2
                and len(nets) == 2
            )
            assert column["contact"] == (not internal), f"contact of column {column}"

    # geometry: x along the positions, gates beside their columns, pads, the sides
    order = [x for g in range(1, last + 1) for x in (column_x[g - 1], gate_x[g])] + [column_x[last]]
    assert all(a < b for a, b in zip(order, order[1:])), f"x not increasing {order}"
    assert all(x % step == 0 for x in order), f"x off the grid {order}"
    contacted = {c["column"] for row in ("n", "p") for c in result["columns"][row] if c["contact"]}
    for g in gate_net:
        for c, space in ((g - 1, gate_x[g] - column_x[g - 1]), (g, column_x[g] - gate_x[g])):
            need = grid.contact_gate if c in contacted else grid.gate_gate // 2
            assert space >= need, f"gate {g} is {space} nm from column {c}"
    assert column_x[0] >= grid.edge, "left edge"
    pads = result["pads"]
    assert sorted(int(g) for g in pads) == contacts, f"pads {pads} on gates {contacts}"
    centre = {}
    for g in contacts:
        side = pads[str(g)]
        centre[g] = {"left": column_x[g - 1], "gate": gate_x[g], "right": column_x[g]}[side]
        assert centre[g] >= grid.pad_side, f"pad {g} at the left side"
        for h, net in gate_net.items():
            if net != gate_net[g]:
                assert abs(gate_x[h] - centre[g]) >= grid.pad_gate, \
                    f"pad {g} is {abs(gate_x[h] - centre[g])} nm from gate {h}"
    for g in contacts:
        for h in contacts:
            if g < h:
                assert abs(centre[h] - centre[g]) >= grid.pad_pad, f"pads {g} and {h}"
    right = max([column_x[last] + grid.edge] + [x + grid.pad_side for x in centre.values()])
    assert right <= width * grid.site, f"right edge {right} nm past {width} sites"
    assert right > (width - 1) * grid.site, f"right edge {right} nm fits in {width - 1} sites"


def fingers_of(result, device):
    return [f for f in result["fingers"] if f["device"] == device]


# small cells

def test_inverter(rules):
    cell = read_cdl(CASES / "place_inv.cdl")
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert result["width_sites"] == 3
    assert result["objective"] == {"breaks": 0, "width_sites": 3}
    assert result["solver"]["proven_optimal"] is True
    assert result["solver"]["status"] == "OPTIMAL"
    assert [g["contact"] for g in result["gates"]] == [True]
    # packed left at the kit's pitch: first contact 260 from the side, contacted gate pitch 420
    assert result["column_x"] == {"0": 260, "1": 680} and result["gate_x"] == {"1": 470}


def test_buffer(rules):
    cell = read_cdl(CASES / "place_buf.cdl")
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert result["objective"]["breaks"] == 0
    for name in ("MN0", "MN1"):
        assert [f["w"] for f in fingers_of(result, name)] == [0.63, 0.63]
    assert [f["w"] for f in fingers_of(result, "MP0")] == [0.42]
    assert result["width_sites"] == 5
    assert result["solver"]["proven_optimal"] is True


def test_nand2(rules):
    cell = read_cdl(CASES / "place_nand2.cdl")
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert result["objective"]["breaks"] == 0
    for name in ("MN0", "MN1"):
        assert [f["w"] for f in fingers_of(result, name)] == [0.5, 0.5]
    assert result["solver"]["proven_optimal"] is True


def test_unequal_widths_do_not_share_a_column(rules):
    devices = [
        nfet("MN0", "Y", "A", "VGND", 0.42),
        nfet("MN1", "Z", "B", "VGND", 0.65),
        pfet("MP0", "Y", "A", "VPWR", 0.42),
        pfet("MP1", "Z", "B", "VPWR", 0.42),
    ]
    cell = Cell("pair", ["A", "B", "Y", "Z", "VGND", "VNB", "VPB", "VPWR"], {}, devices)
    for order in (devices, devices[::-1]):
        result = place(dataclasses.replace(cell, devices=list(order)), rules)
        check_placement(result, cell, rules)
        n = sorted(f["gate_position"] for f in result["fingers"] if f["row"] == "n")
        assert n[1] - n[0] >= 2
        assert result["objective"]["breaks"] >= 1


def test_series_node_without_contact(rules):
    devices = [
        nfet("MN0", "Y", "A", "n1", 0.42),
        nfet("MN1", "n1", "A", "VGND", 0.42),
        pfet("MP0", "Y", "A", "VPWR", 0.84),
    ]
    cell = Cell("stack", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], {}, devices)
    result = place(cell, rules)
    check_placement(result, cell, rules)
    n1 = [c for c in result["columns"]["n"] if c["net"] == "n1"]
    assert n1 == [{"column": n1[0]["column"], "net": "n1", "contact": False}]


# the kit's cells

def test_four_input_nand_pads(rules):
    # R15: four neighbouring gates of different nets, each with a pad keeping poly.2 and li.3
    cell = read_cdl(KIT / "ks_nand4_1.cdl")
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert len(result["pads"]) == 4
    assert result["width_sites"] <= 5


@pytest.mark.parametrize("name, sites", [
    ("ks_inv_1", 3), ("ks_nand2_1", 3), ("ks_nor2_1", 3), ("ks_nand3_1", 4),
])
def test_kit_widths(rules, name, sites):
    cell = read_cdl(KIT / f"{name}.cdl")
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert result["width_sites"] == sites


def test_checker_catches_faults(rules):
    cell = read_cdl(CASES / "place_buf.cdl")
    good = place(cell, rules)
    check_placement(good, cell, rules)

    def swap_terminals(result):
        finger = result["fingers"][0]
        finger["left"], finger["right"] = finger["right"], finger["left"]

    def break_too_close(result):
        row = [f for f in result["fingers"] if f["row"] == "p"]
        row[-1]["gate_position"] += 1

    def no_contacts(result):
        for gate in result["gates"]:
            gate["contact"] = False

    def wider_finger(result):
        result["fingers"][0]["w"] = rules.devices["n_max"] + 0.005

    def lost_column_contact(result):
        result["columns"]["n"][0]["contact"] = False

    def gate_near_contact(result):
        result["gate_x"]["1"] -= 10

    def pad_near_gate(result):
        # the contact of gate run A moves to gate 3 and its pad onto column 2, beside gate 2 of n1
        for gate in result["gates"]:
            gate["contact"] = gate["position"] in (1, 3)
        result["pads"] = {"1": "left", "3": "left"}

    def narrow(result):
        result["width_sites"] -= 1
        result["objective"]["width_sites"] -= 1

    faults = [
        (swap_terminals, "terminals of"),
        (break_too_close, "p row: break between columns 2 and 3"),
        (no_contacts, "gate run"),
        (wider_finger, "outside the n row"),
        (lost_column_contact, "contact of column"),
        (gate_near_contact, "gate 1 is 200 nm from column 0"),
        (pad_near_gate, "pad 3 is 210 nm from gate 2"),
        (narrow, "right edge 2200 nm past 4 sites"),
    ]
    for change, message in faults:
        result = copy.deepcopy(good)
        change(result)
        with pytest.raises(AssertionError, match=message):
            check_placement(result, cell, rules)

    # a p finger whose poly line meets an n finger of another gate net
    regated = copy.deepcopy(cell)
    result = copy.deepcopy(good)
    shared = {g["position"] for g in good["gates"] if g["rows"] == ["n", "p"]}
    finger = next(f for f in result["fingers"] if f["row"] == "p" and f["gate_position"] in shared)
    next(d for d in regated.devices if d.name == finger["device"]).gate = "B"
    finger["gate"] = "B"
    with pytest.raises(AssertionError, match="poly line at gate"):
        check_placement(result, regated, rules)


# folding

def test_fold_least_count(rules):
    assert fold(nfet("M", "d", "g", "s", 1.26), rules) == (2, 0.63)
    assert fold(nfet("M", "d", "g", "s", 1.305), rules) == (3, 0.435)
    assert fold(nfet("M", "d", "g", "s", 3.36), rules) == (6, 0.56)
    assert fold(nfet("M", "d", "g", "s", 0.84), rules, paired=True) == (2, 0.42)
    assert fold(pfet("M", "d", "g", "s", 0.84), rules, paired=True) == (2, 0.42)
    with pytest.raises(PlaceError, match="lone finger on the axis"):
        fold(nfet("M", "d", "g", "s", 1.5), rules, paired=True)


def test_fold_in_both_orders(rules):
    wide = nfet("MN1", "Y", "A", "VGND", 1.26)
    odd = nfet("MN2", "Y", "A", "VGND", 1.305)
    tail = [pfet("MP0", "Y", "A", "VPWR", 0.42)]
    ports = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    for devices in ([wide, odd], [odd, wide]):
        result = place(Cell("order", ports, {}, devices + tail), rules)
        assert [f["w"] for f in fingers_of(result, "MN1")] == [0.63] * 2
        assert [f["w"] for f in fingers_of(result, "MN2")] == [0.435] * 3


def test_infeasible_fold(rules, tmp_path):
    cell = read_cdl(CASES / "place_fold.cdl")
    with pytest.raises(PlaceError, match="infeasible fold") as error:
        write_place(cell, rules, tmp_path)
    assert str(error.value) == (
        f"place_fold: infeasible fold: device MN1 W=0.66 um, "
        f"n row height {rules.devices['n_max']:g} um"
    )
    assert list(tmp_path.iterdir()) == []


def test_fold_at_row_limit(rules):
    at_limit = rules.devices["n_max"]
    cell = inverter(at_limit)
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert [f["w"] for f in fingers_of(result, "MN0")] == [at_limit]

    with pytest.raises(PlaceError, match="infeasible fold: device MN0 W=0.655 um"):
        place(inverter(round(at_limit + 0.005, 6)), rules)


def test_fold_at_p_row_limit(rules):
    at_limit = rules.devices["p_max"]
    cell = inverter(0.42, wp=at_limit)
    result = place(cell, rules)
    check_placement(result, cell, rules)
    assert [f["w"] for f in fingers_of(result, "MP0")] == [at_limit]


def test_fold_off_grid(rules):
    with pytest.raises(PlaceError, match="infeasible fold: device MN0 W=0.4235 um"):
        place(inverter(0.4235), rules)


def test_wrong_length(rules):
    cell = inverter(0.42)
    cell.devices[0].l = 0.18
    with pytest.raises(PlaceError, match="MN0 L=0.18 um"):
        place(cell, rules)


def test_no_devices(rules):
    with pytest.raises(PlaceError, match="no devices"):
        place(Cell("empty", [], {}, []), rules)


def test_unknown_kind(rules):
    cell = inverter(0.42)
    cell.devices[0].kind = "res"
    with pytest.raises(PlaceError, match="neither nfet nor pfet"):
        place(cell, rules)


# mirror

def test_lone_finger_on_axis(rules):
    cell = read_cdl(CASES / "place_axis.cdl")
    assert cell.mirror
    with pytest.raises(PlaceError, match="lone finger on the axis.*MNC"):
        place(cell, rules)


def test_paired_fingers_on_axis(rules):
    cell = read_cdl(CASES / "place_axis.cdl")
    for device in cell.devices:
        if device.name in ("MNC", "MPC"):
            device.w = 0.84
    fingers = tisym.place._fingers(cell, rules)
    assert [f.w for f in fingers if f.device == "MNC"] == [0.42, 0.42]
    assert [f.w for f in fingers if f.device == "MPC"] == [0.42, 0.42]

    # the two fingers share their output on the axis, with the supplies outside (R3)
    placed = place(cell, rules)
    check_placement(placed, cell, rules)
    width = placed["width_sites"] * Grid(rules).site
    for row, device in (("n", "MNC"), ("p", "MPC")):
        fingers = sorted((f for f in placed["fingers"] if f["device"] == device), key=lambda f: f["gate_position"])
        left, right = fingers
        assert right["gate_position"] == left["gate_position"] + 1
        assert left["right"] == right["left"] == "CB"
        axis_column = placed["column_x"][str(left["gate_position"])]
        assert 2 * axis_column == width


def test_axis_check_needs_pairs(rules):
    cell = read_cdl(CASES / "place_axis.cdl")
    cell.mirror = []
    check_placement(place(cell, rules), cell, rules)


# solver

def test_deterministic(rules, tmp_path):
    cell = read_cdl(CASES / "place_nand2.cdl")
    first = write_place(cell, rules, tmp_path / "first")
    second = write_place(cell, rules, tmp_path / "second")
    assert first == tmp_path / "first" / "place_nand2" / "place.json"
    assert first.read_bytes() == second.read_bytes()
    assert first.read_text().endswith("}\n")

    # another hash seed changes the order of sets and dicts built from them
    script = (
        "import sys; from tisym import rules; from tisym.netlist import read_cdl; "
        "from tisym.place import write_place; "
        "write_place(read_cdl(sys.argv[1]), rules.load('hd272'), sys.argv[2])"
    )
    environment = dict(os.environ, PYTHONHASHSEED="12345", PYTHONPATH=str(ROOT))
    subprocess.run(
        [sys.executable, "-c", script, str(CASES / "place_nand2.cdl"), str(tmp_path / "third")],
        check=True, env=environment,
    )
    assert (tmp_path / "third" / "place_nand2" / "place.json").read_bytes() == first.read_bytes()


def test_record(rules, monkeypatch):
    solve = tisym.place._solve
    calls = []
    monkeypatch.setattr(tisym.place, "_solve", lambda *args: calls.append(args) or solve(*args))
    cell = read_cdl(CASES / "place_buf.cdl")
    result = place(cell, rules)
    solver = result["solver"]
    assert solver["name"] == "ortools"
    assert solver["seed"] == rules.solvers["place"]["seed"]
    assert solver["workers"] == 1
    assert solver["max_deterministic_time"] == rules.solvers["place"]["max_deterministic_time"]
    # the alternatives' solves are recorded apart
    alternatives = solver["alternatives_deterministic_time"]
    assert len(solver["deterministic_time"]) == len(solver["branches"]) == len(calls) - len(alternatives) > 2
    assert result["template"] == "hd272"
    assert json.loads(json.dumps(result)) == result


def test_tiny_limit(rules, tmp_path):
    cell = read_cdl(CASES / "place_buf.cdl")
    try:
        result = place(cell, with_limit(rules, 1e-9))
    except PlaceError as error:
        message = str(error)
        assert message.startswith("place_buf: ") and "place:" not in message
        assert "max_deterministic_time 1e-09" in message
        with pytest.raises(PlaceError):
            write_place(cell, with_limit(rules, 1e-9), tmp_path)
        assert list(tmp_path.iterdir()) == []
    else:
        assert result["solver"]["proven_optimal"] is False
        assert result["solver"]["status"] == "FEASIBLE"
        check_placement(result, cell, rules)


def test_missing_limit(rules):
    solvers = dict(rules.solvers)
    solvers["place"] = {"seed": 1}
    with pytest.raises(PlaceError, match="max_deterministic_time"):
        place(inverter(0.42), dataclasses.replace(rules, solvers=solvers))
    with pytest.raises(PlaceError, match="not positive"):
        place(inverter(0.42), with_limit(rules, 0))


def test_limit_before_optimum(rules):
    cell = read_cdl(Path(__file__).parent / "fixtures" / "kit" / "ks_nand4_1.cdl")
    result = place(cell, with_limit(rules, 0.09))
    check_placement(result, cell, rules)
    assert result["solver"]["status"] == "FEASIBLE"
    assert result["solver"]["proven_optimal"] is False


def test_width_step_without_solution(rules, monkeypatch):
    # the width step stopped before its first solution keeps the first step's placement
    solve = tisym.place._solve
    calls = []

    def second_starved(model, objective, limit, seed):
        calls.append(limit)
        return solve(model, objective, 1e-9 if len(calls) == 2 else limit, seed)

    monkeypatch.setattr(tisym.place, "_solve", second_starved)
    cell = read_cdl(CASES / "place_nand2.cdl")
    result = place(cell, rules)
    check_placement(result, cell, rules)
    alternatives = result["solver"]["alternatives_deterministic_time"]
    assert len(calls) - len(alternatives) == len(result["solver"]["branches"]) > 2
    assert result["solver"]["proven_optimal"] is False
    assert result["objective"]["breaks"] == 0


def test_finger_count_limit(rules):
    most = rules.solvers["place"]["max_fingers"]
    n_max, p_max = rules.devices["n_max"], rules.devices["p_max"]

    def cell(n_fingers, p_fingers):
        return Cell("tsmany", ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], {}, [
            nfet("MN0", "Y", "A", "VGND", round(n_max * n_fingers, 6)),
            pfet("MP0", "Y", "A", "VPWR", round(p_max * p_fingers, 6)),
        ])

    assert len(tisym.place._fingers(cell(most - 11, 11), rules)) == most
    with pytest.raises(PlaceError, match=f"{most + 1} fingers, more than the {most}"):
        tisym.place._fingers(cell(most - 10, 11), rules)
