import copy
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit_compare  # noqa: E402
from tisym.char import code_digest, kit_index  # noqa: E402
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
              "extracted_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
              "run": copy.deepcopy(settings["run"]), "code_sha256": code_digest()}
    if edit:
        edit(result)
    char = folder / "char" / KIT_CELL
    (char / corner).mkdir(parents=True, exist_ok=True)
    (char / f"{corner}.json").write_text(json.dumps(result))
    (char / corner / "char.sp").write_text(f"* made-up deck\n.temp 25\n{deck}\n.end\n")
    return folder


def kit_char_folder(folder: Path, build: Path | None = None, corner="tt") -> Path:
    """The kit cell's Liberty from a made-up char result, as kit_compare.py liberty writes it."""
    build = build or kit_build(folder / "build", corner)
    out = folder / "lib"
    assert kit_compare.main(["liberty", "--build", str(build), "--out", str(out), "--corners", corner, KIT_CELL]) == 0
    return out


@pytest.fixture
def kit_char(tmp_path, kit_tt):
    return kit_compare.read_kit_liberty(kit_char_folder(tmp_path / "kit"), KIT_CELL, "tt")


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

    folder = kit_char_folder(tmp_path / "kit", kit_build(tmp_path / "build", edit=whole))
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match=f"energy of {KIT_CELL} by tisym char sum to 1.000 of V2") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder), "--allow-dirty"])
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
    folder = kit_char_folder(tmp_path / "kit")
    assert kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder), "--allow-dirty"]) == 0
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
    folder = kit_char_folder(tmp_path / "kit")
    with pytest.raises(SystemExit, match="uncommitted changes") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder)])
    assert caught.value.code != 0 and not out.exists()

    assert kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder), "--allow-dirty"]) == 0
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
                          "--kit-liberty", str(kit_char_folder(tmp_path / "kit")), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


def test_missing_liberty_exits_non_zero(kit_tt, tmp_path):
    out = tmp_path / "kit_compare.rst"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "write", "--out", str(out),
                          "--pair", f"tc_buf:{KIT_CELL}", "--corner", f"tt={tmp_path / 'none.lib'}",
                          "--kit-liberty", str(kit_char_folder(tmp_path / "kit")), "--allow-dirty"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "none.lib" in run.stderr and not out.exists()


def test_missing_kit_char_exits_non_zero(kit_tt, tmp_path):
    out = tmp_path / "lib"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "liberty", "--build",
                          str(tmp_path / "none"), "--out", str(out), "--corners", "tt", KIT_CELL],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert f"tt.json is missing; make kit-compare characterises {KIT_CELL} with tisym char" in run.stderr
    assert not out.exists()


def test_missing_kit_liberty_exits_non_zero(kit_tt, tmp_path):
    out = tmp_path / "kit_compare.rst"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "kit_compare.py"), "write", "--out", str(out),
                          *ARGS, "--kit-liberty", str(tmp_path / "none"), "--allow-dirty"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert (f"{KIT_CELL}__tt.lib is missing; make kit-compare writes it from the kit cell's char result"
            in run.stderr)
    assert not out.exists()


def other_index(result):
    result["index_2"] = [load * 1.01 for load in result["index_2"]]


def other_drive(result):
    result["run"]["drive_kohm"] = 61


@pytest.mark.parametrize("edit, deck, message", [
    (lambda result: result.pop("arcs"), ".option gmin=1e-15", "not a char result .KeyError 'arcs'"),
    (other_drive, ".option gmin=1e-15", r"taken with other run settings than the char settings \(drive_kohm\)"),
    (lambda result: result.pop("run"), ".option gmin=1e-15", "records no run, so the settings and code"),
    (lambda result: result.pop("code_sha256"), ".option gmin=1e-15", "records no code_sha256"),
    (lambda result: result.update(code_sha256="0" * 64), ".option gmin=1e-15",
     "made by other tisym char code than tisym/char/.*py holds now"),
    (lambda result: result.update(run=60), ".option gmin=1e-15", "run 60 is not a table of settings"),
    (lambda result: result.update(corner="ss"), ".option gmin=1e-15", "corner 'ss' where 'tt' was expected"),
    (lambda result: result.update(vdd=1.6), ".option gmin=1e-15", "vdd 1.6 where 1.8 was expected"),
    (lambda result: result.update(cell="nokit"), ".option gmin=1e-15", "cell 'nokit' where"),
    (lambda result: result.update(extracted_sha256="0" * 64), ".option gmin=1e-15", "made from another netlist"),
    (None, ".option gmin=1e-12", "taken at gmin 1e-12 S, where the char settings give 1e-15 S"),
    (None, "", "no .option gmin line"),
    (None, ".option gmin=1e-15\n.option gmin=1e-12", "more than one .option gmin line"),
    (None, ".option gmin=small", "gmin 'small' is not a number"),
])
def test_kit_char_of_other_conditions_writes_nothing(kit_tt, tmp_path, edit, deck, message):
    build = kit_build(tmp_path / "kit", edit=edit, deck=deck)
    out = tmp_path / "lib"
    with pytest.raises(SystemExit, match=message) as caught:
        kit_compare.main(["liberty", "--build", str(build), "--out", str(out), "--corners", "tt", KIT_CELL])
    assert caught.value.code != 0 and not out.exists()


def test_kit_char_on_another_index_writes_no_document(kit_tt, tmp_path):
    folder = kit_char_folder(tmp_path / "kit", kit_build(tmp_path / "build", edit=other_index))
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match="on another index_2 than the kit's Liberty") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


def test_garbled_kit_char_writes_nothing(kit_tt, tmp_path):
    build = kit_build(tmp_path / "kit")
    result = build / "char" / KIT_CELL / "tt.json"
    result.write_text(result.read_text()[:-40])
    out = tmp_path / "lib"
    liberty = ["liberty", "--build", str(build), "--out", str(out), "--corners", "tt", KIT_CELL]
    with pytest.raises(SystemExit, match="tt.json: cannot read") as caught:
        kit_compare.main(liberty)
    assert caught.value.code != 0 and not out.exists()
    kit_build(build)
    (build / "char" / KIT_CELL / "tt" / "char.sp").unlink()
    with pytest.raises(SystemExit, match="cannot read the deck that tisym char ran"):
        kit_compare.main(liberty)
    assert not out.exists()
    with pytest.raises(SystemExit, match="corners 'ff': ff .known: tt, ss."):
        kit_compare.main(["liberty", "--build", str(build), "--out", str(out), "--corners", "ff", KIT_CELL])


def test_kit_liberty_says_what_made_it(kit_tt, tmp_path):
    build = kit_build(tmp_path / "build")
    folder = kit_char_folder(tmp_path / "kit", build)
    path = folder / f"{KIT_CELL}__tt.lib"
    lines = path.read_text().splitlines()
    assert lines[0] == (f"/* generated by python tools/kit_compare.py liberty --build {build} --out {folder} "
                        f"--corners tt {KIT_CELL} from the char result of {KIT_CELL} at tt; do not edit */")
    record, body = kit_compare.read_record(path)
    assert record == {"extracted_sha256": hashlib.sha256(b"* made-up netlist of " + KIT_CELL.encode() + b"\n")
                      .hexdigest(), "code_sha256": code_digest(), "run": kit_compare.SETTINGS["run"],
                      "deck_gmin": 1e-15, "liberty_sha256": hashlib.sha256(body.encode()).hexdigest()}
    assert body.startswith('library ("tisym__tt_025C_1v80") {')
    # made again from the same result, it is the same file
    first = path.read_bytes()
    kit_char_folder(tmp_path / "kit", build)
    assert path.read_bytes() == first


def restamp(path: Path, edit_record=None, edit_body=None):
    """The kit cell's Liberty with its record or text edited, the record's digest of the text renewed."""
    record, body = kit_compare.read_record(path)
    head = path.read_text().partition("\n")[0]
    if edit_record:
        edit_record(record)
    if edit_body:
        edited = edit_body(body)
        assert edited != body
        body = edited
    record["liberty_sha256"] = hashlib.sha256(body.encode()).hexdigest()
    path.write_text(kit_compare.stamp(head, record, body))


def change_line(path: Path, old: str, new: str):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("edit, message", [
    (lambda path: change_line(path, "/* tisym char {", "/* tisym {"), "no tisym char record on its second line"),
    (lambda path: change_line(path, '"deck_gmin": ', '"deck_gmin" '), "garbled tisym char record"),
    (lambda path: restamp(path, edit_record=lambda record: record.pop("code_sha256")),
     "the tisym char record lacks code_sha256"),
    (lambda path: restamp(path, edit_record=lambda record: record["run"].update(drive_kohm=61)),
     r"taken with other run settings than the char settings \(drive_kohm\)"),
    (lambda path: restamp(path, edit_record=lambda record: record["run"].pop("step_kohm")),
     r"taken with other run settings than the char settings \(step_kohm\)"),
    (lambda path: restamp(path, edit_record=lambda record: record.update(code_sha256="0" * 64)),
     "made by other tisym char code than tisym/char/.*py holds now"),
    (lambda path: restamp(path, edit_record=lambda record: record.update(deck_gmin=1e-12)),
     "taken at gmin 1e-12 S, where the char settings give 1e-15 S"),
    (lambda path: change_line(path, "0.1600000000", "0.1700000000"), "was changed after kit_compare.py liberty"),
])
def test_kit_liberty_of_other_settings_or_edited_writes_nothing(kit_tt, tmp_path, edit, message):
    folder = kit_char_folder(tmp_path / "kit")
    edit(folder / f"{KIT_CELL}__tt.lib")
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match=message) as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_rise : 20.000000000;", "slew_lower_threshold_pct_rise : 10.000000000;",
     r"measures with other thresholds than sky130_fd_sc_hd__tt_025C_1v80.lib \(slew_lower_threshold_pct_rise\)"),
    ("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : 40.000000000;",
     r"measures with other thresholds than sky130_fd_sc_hd__tt_025C_1v80.lib \(input_threshold_pct_fall\)"),
    ("nom_temperature : 25.0000000000;", "nom_temperature : 27.0000000000;",
     "has nom_temperature 27 where sky130_fd_sc_hd__tt_025C_1v80.lib has 25"),
])
def test_kit_liberty_of_other_thresholds_writes_nothing(kit_tt, tmp_path, old, new, message):
    folder = kit_char_folder(tmp_path / "kit")
    path = folder / f"{KIT_CELL}__tt.lib"
    restamp(path, edit_body=lambda body: body.replace(old, new))
    out = tmp_path / "kit_compare.rst"
    with pytest.raises(SystemExit, match=f"{KIT_CELL}__tt.lib {message}") as caught:
        kit_compare.main(["write", "--out", str(out), *ARGS, "--kit-liberty", str(folder), "--allow-dirty"])
    assert caught.value.code != 0 and not out.exists()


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
                          "--kit-liberty", str(tmp_path)])


def test_other_corner_is_refused(tmp_path):
    # the made-up library is at 1.8 V, the kit's ss corner at 1.6 V
    with pytest.raises(kit_compare.CompareError, match="nom_voltage 1.8 where .*ss_100C_1v60.lib has 1.6"):
        kit_compare.compare("ss", OURS, kit_compare.kit_liberty("ss"), "tc_buf", KIT_CELL, None)


WRITE = ["write", "--out", "doc/kit_compare.rst", "--kit-liberty", "doc/kit", "--pair", f"pufdly_buf_wn:{KIT_CELL}",
         "--corner", "tt=lib/tisym__tt_025C_1v80.lib", "--corner", "ss=lib/tisym__ss_100C_1v60.lib"]
LIBERTY = ["liberty", "--build", "build/kit", "--out", "doc/kit", "--corners", "tt,ss", KIT_CELL]
VERSION = re.compile(r"(?<= at commit )(.+)(?=; do not edit$)")


def stale(committed: str, rebuilt: str) -> list[int]:
    """The lines, from 1, in which a committed document and one rebuilt differ, the first line's
    commit aside."""
    first, second = committed.splitlines(), rebuilt.splitlines()
    for lines in (first, second):
        lines[:1] = [VERSION.sub("COMMIT", line) for line in lines[:1]]
    return [n + 1 for n in range(max(len(first), len(second)))
            if n >= len(first) or n >= len(second) or first[n] != second[n]]


@pytest.fixture
def rebuilt(kit_tt, monkeypatch) -> str:
    # the document again from committed files: ours from lib/, the kit cell's from doc/kit/ and
    # the kit's own Liberty from PDK_ROOT
    monkeypatch.chdir(ROOT)
    return kit_compare.document(kit_compare.arguments(WRITE), WRITE, "0000000")


def test_committed_comparison_is_current(rebuilt):
    lines = stale((ROOT / "doc" / "kit_compare.rst").read_text(), rebuilt)
    assert lines == [], f"doc/kit_compare.rst is not what the committed files give in lines {lines[:8]}"


def test_committed_comparison_names_no_uncommitted_changes():
    first = (ROOT / "doc" / "kit_compare.rst").read_text().partition("\n")[0]
    assert "with uncommitted changes" not in first
    assert re.search(r" at commit [0-9a-f]{7,40}; do not edit$", first), first


def test_committed_kit_liberty_says_what_made_it():
    made = shlex.join(["python", "tools/kit_compare.py", *LIBERTY])
    for corner in ("tt", "ss"):
        first = (ROOT / "doc" / "kit" / f"{KIT_CELL}__{corner}.lib").read_text().partition("\n")[0]
        assert first == f"/* generated by {made} from the char result of {KIT_CELL} at {corner}; do not edit */"


def test_an_edited_kit_column_is_stale(rebuilt):
    lines = rebuilt.splitlines()
    # another commit alone is no change
    assert stale("\n".join([VERSION.sub("1234567", lines[0]), *lines[1:]]), rebuilt) == []
    # the kit's middle rise delay at tt 9.5 ps later, and its ratio to match
    row = next(row for row in table_rows(rebuilt)[("tt", "Figure")]
               if (row["Figure"], row["Point"]) == ("Rise delay (ps)", "middle"))
    n = next(n for n, line in enumerate(lines) if line.startswith("Rise delay (ps)") and " middle " in line)
    kit = f"{float(row['Kit (tisym char)']) + 9.5:.1f}"
    ratio = f"{float(row['Ours']) / float(kit):.3f}"
    edited = lines[n].replace(row["Kit (tisym char)"], kit, 1).replace(row["Ratio"], ratio, 1)
    assert edited != lines[n]
    lines[n] = edited
    assert stale("\n".join(lines), rebuilt) == [n + 1]
