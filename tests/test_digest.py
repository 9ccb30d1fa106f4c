import copy
import dataclasses
import shutil
from pathlib import Path

import pytest

from tisym import digest, rules as rule_table
from tisym.netlist import read_cdl

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cell():
    return read_cdl(CASES / "place" / "place_buf.cdl")


@pytest.fixture
def rules():
    return rule_table.load("hd272")


def changed_cell(cell, **fields):
    return dataclasses.replace(cell, **fields)


def changed_device(cell, field, value):
    devices = [dataclasses.replace(cell.devices[0], **{field: value})] + cell.devices[1:]
    return dataclasses.replace(cell, devices=devices)


@pytest.mark.parametrize("field, value", [
    ("name", "MX9"), ("kind", "pfet"), ("model", "sky130_fd_pr__pfet_01v8_hvt"), ("drain", "VGND"),
    ("gate", "VPWR"), ("source", "X"), ("body", "VPB"), ("w", 0.84), ("l", 0.18),
])
def test_every_device_field_counts(cell, field, value):
    assert getattr(cell.devices[0], field) != value
    assert digest.netlist(changed_device(cell, field, value)) != digest.netlist(cell)


def test_name_ports_and_pairs_count(cell):
    base = digest.netlist(cell)
    assert digest.netlist(changed_cell(cell, name="other")) != base
    assert digest.netlist(changed_cell(cell, ports=list(reversed(cell.ports)))) != base
    assert digest.netlist(changed_cell(cell, mirror=[("A", "X")])) != base


def test_what_place_and_route_do_not_read_is_left_out(cell):
    base = digest.netlist(cell)
    assert digest.netlist(changed_device(cell, "line", 99)) == base
    assert digest.netlist(changed_cell(cell, path=Path("elsewhere.cdl"))) == base
    directions = {port: "B" for port in cell.directions}
    assert directions != cell.directions
    assert digest.netlist(changed_cell(cell, directions=directions)) == base


def changed_rules(rules, section, key):
    data = copy.deepcopy(getattr(rules, section))
    target = data
    for part in key[:-1]:
        target = target[part]
    value = target[key[-1]]
    target[key[-1]] = not value if isinstance(value, bool) else (value + 1 if isinstance(value, (int, float))
                                                                else f"{value}x")
    return dataclasses.replace(rules, **{section: data})


def first_key(table: dict) -> tuple:
    key, value = sorted(table.items())[0]
    return (key,) + first_key(value) if isinstance(value, dict) else (key,)


@pytest.mark.parametrize("section", ["template", "tracks", "rails", "devices", "pads", "rules", "kit"])
def test_every_rule_table_section_counts(rules, section):
    other = changed_rules(rules, section, first_key(getattr(rules, section)))
    for step in ("place", "route"):
        assert digest.rules(other, step) != digest.rules(rules, step)


def test_solver_settings_count_for_their_own_steps(rules):
    place_limit = changed_rules(rules, "solvers", ("place", "max_deterministic_time"))
    route_limit = changed_rules(rules, "solvers", ("route", "rlimit"))
    watchdog = changed_rules(rules, "solvers", ("route", "watchdog_seconds"))
    assert digest.rules(place_limit, "place") != digest.rules(rules, "place")
    assert digest.rules(place_limit, "route") != digest.rules(rules, "route")
    assert digest.rules(route_limit, "place") == digest.rules(rules, "place")
    assert digest.rules(route_limit, "route") != digest.rules(rules, "route")
    for step in ("place", "route"):
        assert digest.rules(watchdog, step) == digest.rules(rules, step)


def test_code_counts(tmp_path, monkeypatch):
    package = tmp_path / "tisym"
    shutil.copytree(digest.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(digest, "PACKAGE", package)
    base = digest.code()
    assert base == digest.code()
    (package / "emit" / "write_gds.tcl").write_text((package / "emit" / "write_gds.tcl").read_text() + "\n")
    assert digest.code() != base


def test_a_garbled_result_is_stale(cell, tmp_path):
    path = tmp_path / "place.json"
    for content in ("{\"cell\": ", "[1, 2]", "\x00\x01"):
        path.write_text(content)
        with pytest.raises(digest.StaleError, match="garbled"):
            digest.load(cell, path, "placement")
    with pytest.raises(digest.StaleError, match="run tisym place first"):
        digest.load(cell, tmp_path / "missing.json", "placement")
