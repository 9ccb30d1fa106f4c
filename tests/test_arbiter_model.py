import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).parent / "cases" / "arbiter" / "pufarb_tb.v"

# the senses of the plan's arbiter paragraph: idle Q = QB = 0, the first input to rise wins,
# both high holds, and both rising together from idle is undecided
EXPECTED = {
    "idle": "0 0",
    "s_first": "1 0",
    "s_won_held": "1 0",
    "s_falls": "0 1",
    "idle_again": "0 0",
    "r_first": "0 1",
    "tie": "x x",
    "tie_in_order": "x x",
    "tie_other_order": "x x",
}


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"
    build = tmp_path_factory.mktemp("arbiter") / "tb.vvp"
    compiled = subprocess.run([iverilog, "-o", str(build), str(ROOT / "cells" / "pufarb_sr_wn.v"), str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([vvp, "-n", str(build)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in EXPECTED:
            lines[words[0]] = " ".join(words[1:])
    return lines


@pytest.mark.parametrize("step", list(EXPECTED))
def test_model_senses(outcome, step):
    assert outcome.get(step) == EXPECTED[step]
