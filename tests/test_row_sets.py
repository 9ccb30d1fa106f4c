import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
TOOL = ROOT / "tools" / "row_sets.py"
KIT = Path(__file__).parent / "fixtures" / "kit"


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_two_row_sets_of_one_cell():
    out = run("--rows", "0.48,0.82,1.16,1.5,1.84", "--rows", "0.48,0.82,1.16,1.5,1.84,2.18", KIT / "ks_inv_1.cdl")
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert lines[0].split()[:4] == ["cell", "rows", "placed", "routed"]
    assert len(lines) == 3
    assert "0.48 0.82 1.16 1.5 1.84 2.18" in lines[2] and "2.18" not in lines[1]


def test_garbled_row_set_fails():
    out = run("--rows", "0.48,high", KIT / "ks_inv_1.cdl")
    assert out.returncode == 2 and "not a comma-separated list" in out.stderr


def test_rows_closer_than_li1_rules_fail():
    # 0.335 um apart is 5 nm short of li.1 + li.3
    out = run("--rows", "0.48,0.815,1.16,1.5,1.84", KIT / "ks_inv_1.cdl")
    assert out.returncode == 1 and "closer than li.1 + li.3" in out.stderr


def test_row_set_without_the_pad_row_fails():
    out = run("--rows", "0.48,0.82,1.5,1.84", KIT / "ks_inv_1.cdl")
    assert out.returncode == 1 and "pad_row" in out.stderr


def test_missing_netlist_fails(tmp_path):
    out = run("--rows", "0.48,0.82,1.16,1.5,1.84", tmp_path / "none.cdl")
    assert out.returncode == 2 and "does not exist" in out.stderr
