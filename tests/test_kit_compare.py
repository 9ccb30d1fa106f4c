import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit_compare  # noqa: E402
from tisym.char import kit_index  # noqa: E402
from tisym.char.libread import Table  # noqa: E402
from tisym.char.sim import CharError  # noqa: E402

OURS = Path(__file__).parent / "cases" / "liberty" / "tisym_test__tt_025C_1v80.lib"
KIT_CELL = "sky130_fd_sc_hd__buf_1"
ARGS = ["--pair", f"tc_buf:{KIT_CELL}", "--corner", f"tt={OURS}"]


@pytest.fixture(scope="module")
def kit_tt() -> Path:
    # the project requires the kit, so a missing one fails here
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = kit_compare.kit_liberty("tt")
    assert path.is_file(), f"{path} is missing"
    return path


def flat(index, value):
    return [[value] * len(index[1]) for _ in index[0]]


def kit_build(folder: Path, corner="tt", edit=None, deck=".option gmin=1e-15") -> Path:
    """A made-up char result of the kit cell, with its netlist and deck, as kit_compare.py char leaves them."""
    settings = kit_compare.SETTINGS
    conditions = settings["corners"][corner]
    index = kit_index(os.environ["PDK_ROOT"], conditions, KIT_CELL)
    netlist = folder / "extracted" / f"{KIT_CELL}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* made-up netlist of {KIT_CELL}\n")
    result = {"cell": KIT_CELL, "corner": corner, "process": conditions["process"], "vdd": conditions["vdd"],
              "temp": conditions["temp"], "inputs": ["A"], "outputs": ["X"], "index_1": index[0],
              "index_2": index[1], "functions": {"X": "(A)"},
              "pins": {"A": {"rise_capacitance": 0.0022, "fall_capacitance": 0.0024}},
              "leakage": [{"state": {"A": 0}, "nw": 0.002}, {"state": {"A": 1}, "nw": 0.004}],
              "arcs": [{"related": "A", "output": "X", "sense": "positive_unate", "sides": [{}],
                        "cell_rise": flat(index, 0.16), "cell_fall": flat(index, 0.15),
                        "rise_transition": flat(index, 0.12), "fall_transition": flat(index, 0.06),
                        "rise_power": flat(index, 0.005), "fall_power": flat(index, 0.012)}],
              "extracted_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest()}
    if edit:
        edit(result)
    char = folder / "char" / KIT_CELL
    (char / corner).mkdir(parents=True, exist_ok=True)
    (char / f"{corner}.json").write_text(json.dumps(result))
    (char / corner / "char.sp").write_text(f"* made-up deck\n.temp 25\n{deck}\n.end\n")
    return folder


@pytest.fixture
def kit_char(tmp_path, kit_tt):
    return kit_compare.read_kit_char(kit_build(tmp_path / "kit"), KIT_CELL, "tt")


def figure(comparison, name, point=""):
    [found] = [f for f in comparison.figures if f.name == name and f.point == point]
    return found


def test_figures_at_the_middle_point(kit_tt, kit_char):
    comparison = kit_compare.compare("tt", OURS, kit_tt, "tc_buf", KIT_CELL, kit_char)
    assert [(p.name, p.slew, p.load) for p in comparison.points] == [
        ("first", 0.01, 0.0005), ("middle", 0.122474, 0.00806272), ("last", 1.5, 0.1300151)]

    # the kit's delay index holds the middle point, so these are its table entries
    rise = figure(comparison, "Rise delay", "middle")
    assert (rise.ours, rise.kit, rise.liberty) == (pytest.approx(180.0, rel=1e-12), pytest.approx(160.0, rel=1e-12),
                                                   pytest.approx(144.004, rel=1e-12))
    assert rise.ratio == pytest.approx(180.0 / 160.0, rel=1e-12)
    fall = figure(comparison, "Fall slew", "middle")
    assert (fall.kit, fall.liberty) == (pytest.approx(60.0, rel=1e-12), pytest.approx(55.3778, rel=1e-12))

    # the kit's power index differs in the sixth digit, so its entry is met only closely
    energy = figure(comparison, "Energy, rise + fall", "middle")
    assert energy.ours == pytest.approx((0.02 + 0.004) * 1e3, rel=1e-12)
    assert energy.kit == pytest.approx((0.005 + 0.012) * 1e3, rel=1e-12)
    assert energy.liberty == pytest.approx((0.0171699 - 0.0013338) * 1e3, rel=1e-5)
    assert energy.ratio == pytest.approx(24.0 / 17.0, rel=1e-12)

    # area is not simulated, so its ratio is over the kit's Liberty
    area = figure(comparison, "Area")
    assert area.kit is None and area.ratio == pytest.approx(5.44 / 3.7536, rel=1e-12)
    capacitance = figure(comparison, "Input capacitance")
    assert (capacitance.kit, capacitance.liberty) == (pytest.approx(2.3, rel=1e-12), pytest.approx(2.103, rel=1e-12))
    leakage = figure(comparison, "Leakage")
    assert (leakage.ours, leakage.kit, leakage.liberty) == (
        pytest.approx(2.5, rel=1e-12), pytest.approx(3.0, rel=1e-12), pytest.approx(1.181018, rel=1e-12))
    assert (comparison.gmin, comparison.kit_gmin) == (1e-15, 1e-15)


def test_energy_slopes(kit_tt, kit_char):
    comparison = kit_compare.compare("tt", OURS, kit_tt, "tc_buf", KIT_CELL, kit_char)
    # the kit takes half of CV2 from each edge, so its rise less its fall grows by V2 per unit load
    liberty = comparison.shares["liberty"]
    assert liberty.difference == pytest.approx(0.994, abs=0.002)
    assert abs(liberty.total) < 0.01
    assert (comparison.shares["kit"].total, comparison.shares["kit"].difference) == (0.0, 0.0)


def test_last_point_is_clamped_to_the_kit_index(kit_tt):
    # our last load is 0.1300151 pF, 8e-7 relative past the kit's 0.130015
    comparison = kit_compare.compare("tt", OURS, kit_tt, "tc_buf", KIT_CELL, None)
    assert figure(comparison, "Rise delay", "last").liberty == pytest.approx(1166.7728, rel=1e-12)
    assert figure(comparison, "Fall delay", "first").liberty == pytest.approx(59.3383, rel=1e-12)
    assert figure(comparison, "Rise delay", "last").kit is None


def power(loads, rise, fall):
    """Made-up energy tables of one slew row, in pJ over loads in pF."""
    slews = [0.01, 0.2]
    table = lambda energy: Table(slews, loads, [[energy(load) for load in loads] for _ in slews])
    return SimpleNamespace(rise_power=table(rise), fall_power=table(fall))


LOADS = [0.0005, 0.01, 0.13]
POINTS = [kit_compare.Point("first", 0.01, 0.0005), kit_compare.Point("middle", 0.1, 0.01),
          kit_compare.Point("last", 0.2, 0.13)]


def test_load_shares_by_hand():
    # half of CV2 taken from each edge: the sum holds none of it, the difference all of it
    half = power(LOADS, lambda c: 0.005 + c * 1.8 ** 2 / 2, lambda c: 0.012 - c * 1.8 ** 2 / 2)
    shares = kit_compare.load_shares(half, POINTS, 1.8, "half")
    assert (shares.total, shares.difference) == (pytest.approx(0.0, abs=1e-12), pytest.approx(1.0, rel=1e-12))
    # the whole CV2 in the rise
    whole = power(LOADS, lambda c: 0.005 + c * 1.8 ** 2, lambda c: 0.012)
    shares = kit_compare.load_shares(whole, POINTS, 1.8, "whole")
    assert (shares.total, shares.difference) == (pytest.approx(1.0, rel=1e-12), pytest.approx(1.0, rel=1e-12))
    with pytest.raises(kit_compare.CompareError, match="whole sum to 1.000 of V2 per unit load"):
        kit_compare.check_share(shares, "whole")


@pytest.mark.parametrize("share, ok", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_energy_sum_slope_limit(share, ok):
    shares = kit_compare.Shares(share, 0.0)
    if ok:
        kit_compare.check_share(shares, "t")
    else:
        with pytest.raises(kit_compare.CompareError, match="beyond 0.1, so the sum holds a share of the load's CV2"):
            kit_compare.check_share(shares, "t")


def test_kit_char_whose_sum_holds_the_load_stops_the_document(kit_tt, tmp_path):
    def whole(result):
        arc = result["arcs"][0]
        arc["rise_power"] = [[0.005 + load * 1.8 ** 2 for load in result["index_2"]] for _ in result["index_1"]]

    build = kit_build(tmp_path / "kit", edit=whole)
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match=f"energy of {KIT_CELL} by tisym char sum to 1.000 of V2") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


def table_rows(text: str) -> dict:
    """Each table's rows under its corner, cut at the columns of the table's rules, keyed by the header."""
    lines = text.splitlines()
    found, corner = {}, None
    rule = re.compile(r"^=+( =+)+$")
    for k, line in enumerate(lines):
        if line.startswith("Corner "):
            corner = line.split()[1]
        if not (rule.match(line) and k + 2 < len(lines) and rule.match(lines[k + 2])):
            continue
        spans = [(m.start(), m.end()) for m in re.finditer("=+", line)]
        cut = lambda row: [row[start:end if n < len(spans) - 1 else None].strip()
                           for n, (start, end) in enumerate(spans)]
        header = cut(lines[k + 1])
        rows = []
        for row in lines[k + 3:]:
            if rule.match(row):
                break
            rows.append(dict(zip(header, cut(row))))
        found[(corner, header[0])] = rows
    return found


def test_document(kit_tt, tmp_path):
    out = tmp_path / "kit_compare.rst"
    build = kit_build(tmp_path / "kit")
    assert kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build), "--allow-dirty"]) == 0
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by tools/kit_compare.py with ``python tools/kit_compare.py write "
                               "--out ")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert f"at commit {head.stdout.strip()}" in lines[0]
    rows = {(row["Figure"], row["Point"]): row for row in table_rows(text)[("tt", "Figure")]}
    assert rows[("Rise delay (ps)", "middle")] == {
        "Figure": "Rise delay (ps)", "Point": "middle", "Ours": "180.0", "Kit (tisym char)": "160.0",
        "Ratio": "1.125", "Kit's Liberty": "144.0"}
    assert [rows[("Energy, rise + fall (fJ)", "middle")][key] for key in kit_compare.COLUMNS[2:]] == [
        "24.00", "17.00", "1.412", "15.84"]
    assert [rows[("Area (um2)", "")][key] for key in kit_compare.COLUMNS[2:]] == ["5.440", "", "1.449", "3.754"]
    assert [rows[("Gmin of the leakage (S)", "")][key] for key in kit_compare.COLUMNS[2:]] == [
        "1e-15", "1e-15", "", "unknown"]
    slopes = table_rows(text)[("tt", "Energy against load")]
    assert [row["Energy against load"] for row in slopes] == ["Ours", "Kit (tisym char)", "Kit's Liberty"]
    assert slopes[2]["Rise - fall (V2)"] == "0.994"


def test_dirty_tree_is_refused(kit_tt, tmp_path, monkeypatch):
    monkeypatch.setattr(kit_compare, "changes", lambda root: [" M tisym/cli.py"])
    out = tmp_path / "kit_compare.rst"
    build = kit_build(tmp_path / "kit")
    with pytest.raises(SystemExit, match="uncommitted changes") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build)])
    assert caught.value.code != 0 and not out.exists()

    assert kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build), "--allow-dirty"]) == 0
    assert "with uncommitted changes under tisym, cells, lib, tech" in out.read_text().splitlines()[0]


def test_changes_sees_tracked_files_of_the_watched_folders(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for name in ("tisym/a.py", "doc/a.rst", "tisym/new.py"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("x\n")
    subprocess.run(["git", "add", "tisym/a.py", "doc/a.rst"], cwd=tmp_path, check=True)
    assert kit_compare.changes(tmp_path) == ["A  tisym/a.py"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.rindex("timing_sense")], "end of text inside"),
    (lambda text: text.replace("area : 5.4400000000;", "area : 5.4400000000"), "missing ';'"),
])
def test_garbled_liberty_writes_nothing(kit_tt, tmp_path, edit, message):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(edit(OURS.read_text()))
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match=message) as caught:
        kit_compare.main(["write", "--out", str(out), "--pair", f"tc_buf:{KIT_CELL}", "--corner", f"tt={garbled}",
                          "--kit-build", str(kit_build(tmp_path / "kit")), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


def test_missing_liberty_exits_non_zero(kit_tt, tmp_path):
    out = tmp_path / "kit_compare.rst"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "write", "--out", str(out),
                          "--pair", f"tc_buf:{KIT_CELL}", "--corner", f"tt={tmp_path / 'none.lib'}",
                          "--kit-build", str(kit_build(tmp_path / "kit")), "--allow-dirty"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "none.lib" in run.stderr and not out.exists()


def test_missing_kit_char_exits_non_zero(kit_tt, tmp_path):
    out = tmp_path / "kit_compare.rst"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "write", "--out", str(out),
                          *ARGS, "--kit-build", str(tmp_path / "none"), "--allow-dirty"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert f"tt.json is missing; make kit-compare characterises {KIT_CELL} with tisym char" in run.stderr
    assert not out.exists()


def other_index(result):
    result["index_2"] = [load * 1.01 for load in result["index_2"]]


@pytest.mark.parametrize("edit, deck, message", [
    (lambda result: result.pop("arcs"), ".option gmin=1e-15", "not a char result .KeyError 'arcs'"),
    (lambda result: result.update(corner="ss"), ".option gmin=1e-15", "corner 'ss' where 'tt' was expected"),
    (lambda result: result.update(vdd=1.6), ".option gmin=1e-15", "vdd 1.6 where 1.8 was expected"),
    (lambda result: result.update(cell="nokit"), ".option gmin=1e-15", "cell 'nokit' where"),
    (lambda result: result.update(extracted_sha256="0" * 64), ".option gmin=1e-15", "made from another netlist"),
    (other_index, ".option gmin=1e-15", "on another index_2 than the kit's Liberty"),
    (None, ".option gmin=1e-12", "taken at gmin 1e-12 S, where the char settings give 1e-15 S"),
    (None, "", "no .option gmin line"),
    (None, ".option gmin=1e-15\n.option gmin=1e-12", "more than one .option gmin line"),
    (None, ".option gmin=small", "gmin 'small' is not a number"),
])
def test_kit_char_of_other_conditions_writes_nothing(kit_tt, tmp_path, edit, deck, message):
    build = kit_build(tmp_path / "kit", edit=edit, deck=deck)
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match=message) as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


def test_garbled_kit_char_writes_nothing(kit_tt, tmp_path):
    build = kit_build(tmp_path / "kit")
    result = build / "char" / KIT_CELL / "tt.json"
    result.write_text(result.read_text()[:-40])
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match="tt.json: cannot read") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()
    kit_build(build)
    (build / "char" / KIT_CELL / "tt" / "char.sp").unlink()
    with pytest.raises(SystemExit, match="cannot read the deck that tisym char ran"):
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-build", str(build), "--allow-dirty"])
    assert not out.exists()


def test_char_of_a_kit_cell_needs_its_netlist(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist; signoff extract writes it"):
        kit_compare.characterise_kit(KIT_CELL, ["tt"], tmp_path, index=([0.1], [0.01]))
    assert (tmp_path / "cdl" / f"{KIT_CELL}.cdl").is_file()
    assert not (tmp_path / "char").exists()
    with pytest.raises(kit_compare.CompareError, match="has no subcircuit nokit"):
        kit_compare.characterise_kit("nokit", ["tt"], tmp_path)
    with pytest.raises(kit_compare.CompareError, match="'ff': ff"):
        kit_compare.characterise_kit(KIT_CELL, ["ff"], tmp_path)


def test_char_command_without_a_netlist_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "char", "--build", str(tmp_path),
                          "--corners", "tt", KIT_CELL], capture_output=True, text=True)
    assert run.returncode == 1
    assert f"kit_compare: {tmp_path}/extracted/{KIT_CELL}.spice: no extracted netlist" in run.stderr
    assert not (tmp_path / "char" / KIT_CELL / "tt.json").exists()


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no corner ff in the char settings"):
        kit_compare.main(["write", "--pair", f"tc_buf:{KIT_CELL}", "--corner", f"ff={OURS}",
                          "--kit-build", str(tmp_path)])


def test_other_corner_is_refused(tmp_path):
    # the made-up library is at 1.8 V, the kit's ss corner at 1.6 V
    with pytest.raises(kit_compare.CompareError, match="nom_voltage 1.8 where .*ss_100C_1v60.lib has 1.6"):
        kit_compare.compare("ss", OURS, kit_compare.kit_liberty("ss"), "tc_buf", KIT_CELL, None)


def half_unit(text: str) -> float:
    """Half a unit of the last digit that a printed number shows."""
    decimals = len(text.partition(".")[2])
    return 0.5 * 10 ** -decimals


def test_committed_comparison_is_current():
    # Ours and the kit's Liberty are those of the committed Liberty files, and each ratio is that of
    # the document's own columns; the kit's column by tisym char needs make kit-compare to renew it
    doc = (ROOT / "doc" / "kit_compare.rst").read_text()
    intro = kit_compare.render([], "", "").splitlines()[1:]
    assert doc.splitlines()[1:len(intro) + 1] == intro
    assert "``python tools/kit_compare.py write " in doc.splitlines()[0]
    tables = table_rows(doc)
    gmin = f"{kit_compare.SETTINGS['run']['gmin']:g}"
    for corner, library in (("tt", "tisym__tt_025C_1v80"), ("ss", "tisym__ss_100C_1v60")):
        comparison = kit_compare.compare(corner, ROOT / "lib" / f"{library}.lib", kit_compare.kit_liberty(corner),
                                         "pufdly_buf_wn", KIT_CELL, None)
        assert tables[(corner, "Point")] == [
            {"Point": p.name, "Input slew (ps)": kit_compare.number(p.slew * 1e3),
             "Load (fF)": kit_compare.number(p.load * 1e3)} for p in comparison.points]
        rows = tables[(corner, "Figure")]
        assert [(row["Figure"], row["Point"]) for row in rows] == [
            (f"{f.name} ({f.unit})", f.point) for f in comparison.figures] + [("Gmin of the leakage (S)", "")]
        for f, row in zip(comparison.figures, rows):
            assert (row["Ours"], row["Kit's Liberty"]) == (kit_compare.number(f.ours), kit_compare.number(f.liberty))
            if f.kit is None and row["Kit (tisym char)"] == "":
                assert row["Ratio"] == kit_compare.ratio(f.ours / f.liberty)
            else:
                # within the rounding of both columns and of the ratio's three decimals
                ours, kit = float(row["Ours"]), float(row["Kit (tisym char)"])
                quotient = ours / kit
                bound = quotient * (half_unit(row["Ours"]) / ours + half_unit(row["Kit (tisym char)"]) / kit) + 5e-4
                assert abs(float(row["Ratio"]) - quotient) <= bound * (1 + 1e-9), row
        assert [rows[-1][key] for key in kit_compare.COLUMNS[2:]] == [gmin, gmin, "", "unknown"]
        slopes = {row["Energy against load"]: row for row in tables[(corner, "Energy against load")]}
        for label, key in (("Ours", "ours"), ("Kit's Liberty", "liberty")):
            assert slopes[label]["Rise + fall (V2)"] == f"{comparison.shares[key].total:.3f}"
            assert slopes[label]["Rise - fall (V2)"] == f"{comparison.shares[key].difference:.3f}"
        assert abs(float(slopes["Kit (tisym char)"]["Rise + fall (V2)"])) <= kit_compare.LOAD_SHARE_LIMIT
