import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tisym.puf.symmetry import (
    SymmetryError, compare, declared_pairs, main, measure, over_limit, read_limit, worst,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "symmetry"
LIMITS = ROOT / "signoff" / "tisym.limits.toml"
FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def ground_netlist(folder: Path, femtofarads: dict[str, float]) -> Path:
    path = folder / "ground.spice"
    cards = [f"C{index} {net} VGND {value}f" for index, (net, value) in enumerate(femtofarads.items())]
    path.write_text("\n".join([".subckt tsground VGND", *cards, ".ends"]) + "\n")
    return path


def worst_pct(lines: list[str]) -> float:
    figures = [FIGURE.match(line) for line in lines]
    figures = [match for match in figures if match]
    assert [match[1] for match in figures] == ["worst_pct"]
    return float(figures[0][2])


# limit

def test_just_past_and_just_under_the_limit():
    totals = {"S": 100.0, "R": 97.999, "Q": 100.0, "QB": 98.001}
    results = compare([("S", "R"), ("Q", "QB")], totals)
    assert [result.share for result in results] == [2.001, 1.999]
    assert [result.nets for result in over_limit(results, 2.0)] == [("S", "R")]


def test_over_the_limit_is_listed_and_measured(tmp_path):
    netlist = ground_netlist(tmp_path, {"S": 100, "R": 97.999, "Q": 100, "QB": 98.001})
    lines = measure(netlist, [("S", "R"), ("Q", "QB")], 2.0)
    assert lines[-2] == "over the limit of 2 %: S:R"
    assert worst_pct(lines) == pytest.approx(2.001)


# worst in both orders

@pytest.mark.parametrize("pairs", [
    [("S", "R"), ("Q", "QB")],
    [("Q", "QB"), ("S", "R")],
    [("R", "S"), ("QB", "Q")],
    [("QB", "Q"), ("R", "S")],
])
def test_worst_in_any_order(tmp_path, pairs):
    # S:R differs by 5 %, Q:QB by 1 %
    totals = {"S": 2.0, "R": 1.9, "Q": 3.0, "QB": 2.97}
    assert set(worst(compare(pairs, totals)).nets) == {"S", "R"}
    assert worst_pct(measure(ground_netlist(tmp_path, totals), pairs, 2.0)) == pytest.approx(5.0)


# hand calculation

def test_hand_calculation():
    # S: 0.5 (coupling to R) + 1.2 (1.2F is femto) + 0.3 (0.0003p) = 2.0 fF
    # R: 0.5 (coupling to S) + 1.1 (1100a) + 0.25 (to x1/S) = 1.85 fF
    # x1/S and S_b are other nets; (2.0 - 1.85) / 2.0 = 7.5 %
    lines = measure(CASES / "hand.spice", [("S", "R")], 2.0)
    assert lines[0].startswith("pair S R: 2.00000 fF 1.85000 fF ")
    assert float(lines[0].split()[-2]) == pytest.approx(7.5, abs=0.01)
    assert lines[1] == "over the limit of 2 %: S:R"
    assert worst_pct(lines) == pytest.approx(7.5, abs=0.01)


def test_rc_pieces_count_for_their_net():
    # S: 0.4 + 0.1 on S__ pieces, R: 0.45 on an R__ piece; x1__S is not S
    lines = measure(CASES / "rc_pieces.spice", [("S", "R")], 2.0)
    assert lines[0].startswith("pair S R: 0.50000 fF 0.45000 fF ")
    assert worst_pct(lines) == pytest.approx(10.0, abs=0.01)


# inputs that must fail

def test_missing_nets_fail():
    # Q and QB are in no capacitor, which must never read as 0 against 0
    with pytest.raises(SymmetryError, match="no capacitor touches Q, QB"):
        measure(CASES / "hand.spice", [("S", "R"), ("Q", "QB")], 2.0)


def test_one_missing_net_fails():
    # Q has capacitors, its partner n0 has none
    with pytest.raises(SymmetryError, match="no capacitor touches n0$"):
        measure(CASES / "latch.spice", [("S", "R"), ("Q", "n0")], 2.0)


@pytest.mark.parametrize("name, line", [("garbled_value.spice", 3), ("garbled_card.spice", 3)])
def test_garbled_netlist_fails(name, line):
    with pytest.raises(SymmetryError, match=rf"{name}:{line}: "):
        measure(CASES / name, [("S", "R")], 2.0)


def test_netlist_without_capacitors_fails():
    with pytest.raises(SymmetryError, match="no capacitor$"):
        measure(CASES / "no_capacitor.spice", [("S", "R")], 2.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SymmetryError, match="no such file"):
        measure(tmp_path / "gone.spice", [("S", "R")], 2.0)


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_NETLIST": ""}])
def test_unset_netlist_variable_fails(capsys, environ):
    status = main(["pufarb_sr_wn", "--cdl", str(CASES / "latch.cdl"), "--limits", str(LIMITS)], environ)
    captured = capsys.readouterr()
    assert status != 0
    assert "SIGNOFF_NETLIST is not set" in captured.err
    assert "worst_pct" not in captured.out


def test_cell_without_pairs_fails():
    with pytest.raises(SymmetryError, match="no mirror pairs"):
        declared_pairs(ROOT / "tests" / "cases" / "tsinv_1.cdl")


def test_missing_spec_row_fails():
    with pytest.raises(SymmetryError, match="no \\[\\[spec\\]\\] row symmetry_pufdly_buf_wn"):
        read_limit(LIMITS, "pufdly_buf_wn")


# command line

def test_command_line():
    # S 0.31 + 0.05 = 0.36 fF, R 0.32 + 0.05 = 0.37 fF: 2.7027 %, over the locked 2 %
    # Q 0.12 + 0.2 + 0.05 = 0.37 fF, QB 0.12 + 0.198 + 0.05 = 0.368 fF: 0.5405 %
    environ = {**os.environ, "SIGNOFF_NETLIST": str(CASES / "latch.spice")}
    command = [sys.executable, "-m", "tisym.puf.symmetry", "pufarb_sr_wn", "--cdl", str(CASES / "latch.cdl")]
    run = subprocess.run(command, cwd=ROOT, env=environ, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(":")[0] for line in lines[:2]] == ["pair S R", "pair Q QB"]
    assert lines[2] == "over the limit of 2 %: S:R"
    assert worst_pct(lines) == pytest.approx(100 * 0.01 / 0.37, abs=0.01)
