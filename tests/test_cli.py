import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "tsinv_1.cdl"
WIDE = CASES / "cli" / "stale_wide.cdl"
NARROW = CASES / "cli" / "stale_narrow.cdl"


def tisym(*args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "tisym.cli", *map(str, args)], cwd=cwd, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def ok(run):
    assert run.returncode == 0, run.stderr
    return run


def place_and_route(netlist, build):
    ok(tisym("place", netlist, "--build", build))
    ok(tisym("route", netlist, "--build", build))


def snapshot(folder: Path) -> dict:
    return {p.relative_to(folder).as_posix(): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


# the inverter and the narrow cell are placed and routed once for the module, and each test
# that reads them takes a copy of its own
@pytest.fixture(scope="module")
def routed_builds(tmp_path_factory):
    builds = {}
    for netlist in (INVERTER, NARROW):
        builds[netlist] = tmp_path_factory.mktemp("routed")
        place_and_route(netlist, builds[netlist])
    return builds


def copy_build(routed_builds, netlist, build: Path, route=True) -> Path:
    shutil.copytree(routed_builds[netlist], build, dirs_exist_ok=True)
    if not route:
        for path in build.glob("*/route.json"):
            path.unlink()
    return build


@pytest.fixture
def committed(tmp_path, routed_builds):
    root = tmp_path / "root"
    for folder, text in (("mag", "magic\ntech sky130A\n"), ("lef", "VERSION 5.7 ;\n")):
        (root / folder).mkdir(parents=True)
        (root / folder / f"tsinv_1.{folder}").write_text(text)
    build = copy_build(routed_builds, INVERTER, tmp_path / "build")
    (build / "gds").mkdir()
    (build / "gds" / "tsinv_1.gds").write_bytes(b"old gds")
    return root, build


def fake_magic(folder: Path, script: str) -> dict:
    folder.mkdir(exist_ok=True)
    fake = folder / "magic"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")


def leftovers(*folders: Path) -> list[str]:
    return [p.name for folder in folders if folder.exists() for p in folder.rglob("*")
            if p.name.startswith(".") or p.name.startswith("emit.")]


# fault 1: a failed emit leaves the committed views alone

def failed_emit_keeps_views(committed, env):
    root, build = committed
    before = snapshot(root), snapshot(build / "gds")
    run = tisym("emit", INVERTER, "--build", build, cwd=root, env=env)
    assert run.returncode == 1, run.stderr
    assert (snapshot(root), snapshot(build / "gds")) == before
    return run


def test_emit_without_pdk_root_keeps_views(committed):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    run = failed_emit_keeps_views(committed, env)
    assert "PDK_ROOT is not set" in run.stderr


def test_emit_with_an_empty_pdk_root_keeps_views(committed, tmp_path):
    run = failed_emit_keeps_views(committed, dict(os.environ, PDK_ROOT=str(tmp_path / "empty")))
    assert "sky130A.magicrc" in run.stderr


def test_emit_without_magic_keeps_views(committed):
    run = failed_emit_keeps_views(committed, dict(os.environ, PATH=str(Path(sys.executable).parent)))
    assert "magic is not on PATH" in run.stderr


def test_emit_with_a_failing_magic_keeps_views(committed, tmp_path):
    env = fake_magic(tmp_path / "tools", "echo 'magic: cannot run' >&2\nexit 1\n")
    run = failed_emit_keeps_views(committed, env)
    assert "magic did not write" in run.stderr
    assert leftovers(committed[0], committed[1]) == []


def test_emit_with_a_view_in_the_way_keeps_views(committed):
    root, build = committed
    (root / "lef" / "tsinv_1.lef").unlink()
    (root / "lef" / "tsinv_1.lef").mkdir()
    run = failed_emit_keeps_views(committed, None)
    assert run.stderr.count("\n") == 1 and "is in the way" in run.stderr
    assert leftovers(root, build) == []


def test_emit_with_a_hung_magic_stops(committed, tmp_path, monkeypatch):
    import tisym.emit
    from tisym import rules as rule_table
    from tisym.emit.shapes import EmitError
    from tisym.netlist import read_cdl
    root, build = committed
    env = fake_magic(tmp_path / "tools", "exec sleep 30\n")
    monkeypatch.setenv("PATH", env["PATH"])
    monkeypatch.setattr(tisym.emit, "WATCHDOG_SECONDS", 1)
    before = snapshot(root)
    with pytest.raises(EmitError, match="watchdog"):
        tisym.emit.emit(read_cdl(INVERTER), rule_table.load(), build, root=root)
    assert snapshot(root) == before
    assert leftovers(root, build) == []


def test_two_emits_at_once(committed, tmp_path):
    root, build = committed
    env = fake_magic(tmp_path / "tools", 'sleep 1\nprintf gds > "$TISYM_GDS"\n')
    runs = [subprocess.Popen([sys.executable, "-m", "tisym.cli", "emit", str(INVERTER), "--build", str(build)],
                             cwd=root, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for _ in range(2)]
    for run in runs:
        _, stderr = run.communicate()
        assert run.returncode == 0, stderr
    assert (build / "gds" / "tsinv_1.gds").read_bytes() == b"gds"
    assert leftovers(root, build) == []


def test_emit_writes_all_views_together(committed):
    root, build = committed
    ok(tisym("emit", INVERTER, "--build", build, cwd=root))
    assert (root / "mag" / "tsinv_1.mag").read_text().startswith("magic\n")
    assert "tsinv_1" in (root / "lef" / "tsinv_1.lef").read_text()
    assert (build / "gds" / "tsinv_1.gds").read_bytes() != b"old gds"
    assert sorted(p.name for p in root.rglob("*")) == ["lef", "mag", "tsinv_1.lef", "tsinv_1.mag"]
    assert not any(p.name.startswith(".") for p in (build / "gds").iterdir())


# fault 2: a placement or route made from another netlist or rule table

def test_route_refuses_a_placement_of_another_netlist(tmp_path):
    ok(tisym("place", WIDE, "--build", tmp_path))
    run = tisym("route", NARROW, "--build", tmp_path)
    assert run.returncode == 1
    assert "placement is stale, run tisym place" in run.stderr
    assert not (tmp_path / "tsstale" / "route.json").exists()


def test_emit_refuses_a_placement_of_another_netlist(tmp_path, routed_builds):
    copy_build(routed_builds, NARROW, tmp_path)
    run = tisym("emit", WIDE, "--views", "build", "--build", tmp_path)
    assert run.returncode == 1
    assert "placement is stale, run tisym place" in run.stderr
    assert not (tmp_path / "mag").exists() and not (tmp_path / "gds").exists()


def test_emit_refuses_a_route_of_an_older_placement(tmp_path, routed_builds):
    copy_build(routed_builds, NARROW, tmp_path)
    ok(tisym("place", WIDE, "--build", tmp_path))
    run = tisym("emit", WIDE, "--views", "build", "--build", tmp_path)
    assert run.returncode == 1
    assert "route is stale, run tisym route" in run.stderr
    assert not (tmp_path / "mag").exists()


@pytest.mark.parametrize("change", ["rules", "code", "missing"])
def test_route_refuses_a_placement_of_another_rule_table(tmp_path, routed_builds, change):
    copy_build(routed_builds, INVERTER, tmp_path, route=False)
    path = tmp_path / "tsinv_1" / "place.json"
    result = json.loads(path.read_text())
    if change == "missing":
        del result["digest"]
    else:
        result["digest"][change] = "0" * 64
    path.write_text(json.dumps(result))
    run = tisym("route", INVERTER, "--build", tmp_path)
    assert run.returncode == 1
    assert "placement is stale, run tisym place" in run.stderr


def test_place_and_route_record_their_digests(tmp_path, routed_builds):
    # the module's inverter was placed and routed by the two commands
    copy_build(routed_builds, INVERTER, tmp_path)
    place = json.loads((tmp_path / "tsinv_1" / "place.json").read_text())
    route = json.loads((tmp_path / "tsinv_1" / "route.json").read_text())
    assert set(place["digest"]) == {"netlist", "rules", "code"}
    assert route["digest"]["netlist"] == place["digest"]["netlist"]
    assert route["digest"]["code"] == place["digest"]["code"]
    assert len(route["digest"]["place"]) == 64


# fault 3: mirror pairs that the placement was not made with

def test_route_refuses_pairs_that_the_placement_lacks(tmp_path, routed_builds):
    copy_build(routed_builds, INVERTER, tmp_path, route=False)
    run = tisym("route", INVERTER, "--mirror", "A:Y", "--build", tmp_path)
    assert run.returncode == 1
    assert "placement is stale" in run.stderr
    assert not (tmp_path / "tsinv_1" / "route.json").exists()


def test_route_with_pairs_needs_a_placement(tmp_path):
    run = tisym("route", INVERTER, "--mirror", "A:Y", "--build", tmp_path)
    assert run.returncode == 1
    assert "no placement" in run.stderr


def test_emit_refuses_pairs_that_the_route_lacks(tmp_path, routed_builds):
    copy_build(routed_builds, INVERTER, tmp_path)
    run = tisym("emit", INVERTER, "--mirror", "A:Y", "--views", "build", "--build", tmp_path)
    assert run.returncode == 1
    assert "stale" in run.stderr
    assert not (tmp_path / "mag").exists()


def test_place_refuses_a_pair_with_no_mirror_image(tmp_path):
    run = tisym("place", INVERTER, "--mirror", "A:Y", "--build", tmp_path)
    assert run.returncode == 1
    assert "no mirror image under the pairs A:Y" in run.stderr


def test_route_records_no_pairs(tmp_path, routed_builds):
    copy_build(routed_builds, INVERTER, tmp_path)
    assert json.loads((tmp_path / "tsinv_1" / "route.json").read_text())["mirror"] == []


# fault 4: a template is a name in tech/

@pytest.mark.parametrize("template", ["../tech/hd272", "tech/hd272", "./hd272", str(ROOT / "tech" / "hd272")])
def test_template_path_is_refused(tmp_path, template):
    run = tisym("place", INVERTER, "--template", template, "--build", tmp_path)
    assert run.returncode == 1
    assert "a template is a name" in run.stderr and str(ROOT / "tech") in run.stderr
    assert not (tmp_path / "tsinv_1").exists()


@pytest.mark.parametrize("template, says", [("nokit", "nokit.toml does not exist"),
                                             ("hd272_kit", "hd272_kit.toml holds kit edges")])
def test_unknown_template_is_refused(tmp_path, template, says):
    run = tisym("place", INVERTER, "--template", template, "--build", tmp_path)
    assert run.returncode == 1
    assert run.stderr.count("\n") == 1 and says in run.stderr


# fault 5: make with a template that tech/ does not hold

def make(*args, cwd=ROOT):
    return subprocess.run(["make", "--no-print-directory", *map(str, args)], cwd=cwd, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("template, jobs, says", [
    ("nokit", "-j1", "tech/nokit.toml does not exist"),
    ("nokit", "-j2", "tech/nokit.toml does not exist"),
    ("", "-j1", "tech/.toml does not exist"),
    ("hd272_kit", "-j1", "tech/hd272_kit.toml holds kit edges"),
])
def test_make_names_the_missing_rule_table(tmp_path, template, jobs, says):
    run = make(jobs, f"TEMPLATE={template}", f"BUILD={tmp_path}", "library")
    assert run.returncode != 0
    assert says in run.stderr
    assert "No rule to make target" not in run.stderr and "kit-edges" not in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_make_names_missing_kit_edges(tmp_path):
    for name in ("Makefile", "tech/hd272.toml", "cells/pufdly_buf_wn.cdl"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    run = make("BUILD=build", "library", cwd=tmp_path)
    assert run.returncode != 0
    assert "tech/hd272_kit.toml does not exist; make kit-edges" in run.stderr
    assert not (tmp_path / "build").exists()


def test_make_forced_rebuild_passes_the_rule_table(tmp_path):
    run = make("-B", f"BUILD={tmp_path}", "PYTHON=true", "SIGNOFF=true", "library")
    assert run.returncode == 0, run.stderr
    assert "does not exist" not in run.stderr


# fault 6: one prefix on every message

@pytest.mark.parametrize("args", [
    ["place", INVERTER, "--solver", "nokit"],
    ["route", INVERTER, "--solver", "nokit"],
    ["place", INVERTER, "--mirror", "A:Y"],
    ["place", CASES / "netlist" / "no_unit.cdl"],
])
def test_one_prefix(tmp_path, args):
    run = tisym(*args, "--build", tmp_path)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    prefix = f"tisym {args[0]}: "
    assert lines[0].startswith(prefix)
    assert f"{args[0]}:" not in lines[0][len(prefix):], lines[0]


# fault 7: char takes --build like every command

def test_char_takes_build(tmp_path):
    run = tisym("char", INVERTER, "--corners", "tt,ss", "--build", tmp_path)
    assert run.returncode == 1
    assert "unrecognized" not in run.stderr
    assert run.stderr.startswith(f"tisym char: {tmp_path}/extracted/tsinv_1.spice: no extracted netlist")
    assert not (tmp_path / "char").exists()


def test_a_table_without_its_sections_is_refused(tmp_path):
    from tisym import rules as rule_table
    (tmp_path / "hd272.toml").write_text("[template]\nname = \"hd272\"\n")
    with pytest.raises(rule_table.RuleError, match="is no rule table: it lacks tracks, rails"):
        rule_table.load("hd272", tmp_path)
