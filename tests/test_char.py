import json
import os
from itertools import product
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import run_deck, tt_deck

from tisym.char import characterise
from tisym.char.liberty import library, max_capacitance
from tisym.char.sim import (Arc, CharError, Extracted, Point, arcs, evaluate, figures, function, load_settings,
                            plan, read_extracted, run_ngspice, truth_table)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
BUFFER = ROOT / "cells" / "pufdly_buf_wn.cdl"


def netlist(*devices, name="t"):
    return Extracted(name, [], list(devices), Path("t.spice"))


INVERTER = [("nfet", "Y", "A", "VGND"), ("pfet", "Y", "A", "VPWR")]
NAND2 = [("nfet", "Y", "A", "n1"), ("nfet", "n1", "B", "VGND"),
         ("pfet", "Y", "A", "VPWR"), ("pfet", "Y", "B", "VPWR")]


# extracted netlist

def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist; signoff extract writes it"):
        read_extracted(tmp_path / "none.spice", "none")


@pytest.mark.parametrize("case, message", [
    ("second_subckt", "a second .subckt"),
    ("no_ends", "no .ends"),
    ("unknown_model", "no kit transistor model"),
    ("unknown_card", "unexpected card R0"),
    ("other_name", "subcircuit tsother where tsbuf was expected"),
    ("no_device", "no transistor"),
    ("short_capacitor", "a capacitor card needs two nodes and a value"),
])
def test_garbled_netlist_is_refused(case, message):
    with pytest.raises(CharError, match=message):
        read_extracted(CASES / f"{case}.spice", "tsbuf")


def test_garbled_netlist_writes_no_result(tmp_path):
    (tmp_path / "extracted").mkdir()
    shutil.copy(CASES / "no_ends.spice", tmp_path / "extracted" / "tsbuf.spice")
    with pytest.raises(CharError, match="no .ends"):
        characterise(CASES / "tsbuf.cdl", "tt", tmp_path, index=([0.1], [0.001]))
    assert not (tmp_path / "char").exists()


def test_clean_netlist_reads():
    found = read_extracted(CASES / "tsbuf.spice", "tsbuf")
    assert found.ports == ["A", "X", "VGND", "VNB", "VPB", "VPWR"]
    assert len(found.devices) == 4


def test_ports_must_match_the_schematic(tmp_path):
    (tmp_path / "extracted").mkdir()
    text = (CASES / "tsbuf.spice").read_text().replace("tsbuf A X", "tsbuf X A")
    (tmp_path / "extracted" / "tsbuf.spice").write_text(text)
    with pytest.raises(CharError, match="ports X A VGND VNB VPB VPWR where the schematic has A X"):
        characterise(CASES / "tsbuf.cdl", "tt", tmp_path, index=([0.1], [0.001]))
    assert not (tmp_path / "char").exists()


# logic

def test_switch_level_values():
    values = evaluate(netlist(*NAND2), {"A": 1, "B": 1})
    assert (values["Y"], values["n1"]) == (0, 0)
    values = evaluate(netlist(*NAND2), {"A": 1, "B": 0})
    assert values["Y"] == 1


def test_a_fight_between_rails_is_refused():
    fight = netlist(*INVERTER, ("nfet", "Y", "A", "VPWR"), name="fight")
    with pytest.raises(CharError, match="fight: Y is driven to neither rail or to both at A=1"):
        truth_table(fight, ["A"], ["Y"])
    floating = netlist(("nfet", "Y", "A", "VGND"), name="floating")
    with pytest.raises(CharError, match="floating: Y is driven to neither rail or to both at A=0"):
        truth_table(floating, ["A"], ["Y"])


def test_nand_arcs_and_function():
    table = truth_table(netlist(*NAND2), ["A", "B"], ["Y"])
    found = arcs(table, ["A", "B"], ["Y"])
    assert [(a.related, a.sense, a.sides) for a in found] == [
        ("A", "negative_unate", [{"B": 1}]), ("B", "negative_unate", [{"A": 1}])]
    assert function(table, ["A", "B"], "Y") == "(!A&!B) | (!A&B) | (A&!B)"


def test_buffer_function():
    buffer = INVERTER + [("nfet", "X", "Y", "VGND"), ("pfet", "X", "Y", "VPWR")]
    table = truth_table(netlist(*buffer), ["A"], ["X"])
    assert function(table, ["A"], "X") == "(A)"
    assert [(a.sense, a.sides) for a in arcs(table, ["A"], ["X"])] == [("positive_unate", [{}])]


MUX = [("nfet", "a0b", "A0", "VGND"), ("pfet", "a0b", "A0", "VPWR"),
       ("nfet", "a1b", "A1", "VGND"), ("pfet", "a1b", "A1", "VPWR"),
       ("nfet", "sb", "S", "VGND"), ("pfet", "sb", "S", "VPWR"),
       ("nfet", "m", "sb", "a0b"), ("pfet", "m", "S", "a0b"),
       ("nfet", "m", "S", "a1b"), ("pfet", "m", "sb", "a1b"),
       ("nfet", "X", "m", "VGND"), ("pfet", "X", "m", "VPWR")]


def test_transmission_gate_mux_takes_a_timing_group_for_each_sense_of_its_select():
    inputs = ["A0", "A1", "S"]
    table = truth_table(netlist(*MUX), inputs, ["X"])
    assert all(result["X"] == (state[1] if state[2] else state[0]) for state, result in table.items())
    found = [(a.related, a.sense, a.sides) for a in arcs(table, inputs, ["X"])]
    assert found == [("A0", "positive_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
                     ("A1", "positive_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
                     ("S", "positive_unate", [{"A0": 0, "A1": 1}]),
                     ("S", "negative_unate", [{"A0": 1, "A1": 0}])]


# figures from printed values

RUN = {"drive_kohm": 60, "step_kohm": 2, "max_transition_ns": 1.5, "settle_tau": 5, "settle_min_ns": 0.5, "settled_pct": 2, "step_min_ps": 1,
       "step_max_ps": 10, "capacitance_point": [0, 0]}
CORNER = {"vdd": 1.8}


def printed(tag="p0_0_0_0", d1=0.1e-9, d2=0.2e-9, t1=0.05e-9, final=(1.8, 0.0), energy=(-20e-15, -5e-15)):
    values = {"s0_vpwr": -1e-12, "s0_vpb": 0.0, "s0_x": 0.0, "s1_vpwr": -3e-12, "s1_vpb": 0.0, "s1_x": 1.8}
    values.update({f"{tag}_d1": d1, f"{tag}_d2": d2, f"{tag}_t1": t1, f"{tag}_t2": 0.04e-9,
                   f"{tag}_e1": energy[0], f"{tag}_e2": energy[1], f"{tag}_b1": 0.0, f"{tag}_b2": 0.0,
                   f"{tag}_q1": -3.6e-15, f"{tag}_q2": 3.24e-15,
                   f"{tag}_v1_x": final[0], f"{tag}_v2_x": final[1]})
    return values


def buffer_figures(values, points=None, sides=None):
    table = {(0,): {"X": 0}, (1,): {"X": 1}}
    arc = Arc("A", "X", "positive_unate", sides or [{}])
    points = points or [Point(0, 0, 0, 0, ramp=0.5, settle=1.0, step=0.001)]
    return figures(values, CORNER, RUN, ["A"], ["X"], [(0,), (1,)], table, [arc], points, [0.3], [0.01])


def test_figures_by_hand():
    result = buffer_figures(printed())
    arc = result["arcs"][0]
    assert arc["cell_rise"] == [[pytest.approx(0.1)]]
    assert arc["cell_fall"] == [[pytest.approx(0.2)]]
    assert arc["rise_transition"] == [[pytest.approx(0.05)]]
    # 1.8 V x 20 fC from the supply, less 2 pW for 1.5 ns and 10 fF x (1.8 V)^2 for the load
    assert arc["rise_power"] == [[pytest.approx((1.8 * 20e-15 - 2e-12 * 1.5e-9 - 10e-15 * 1.8 ** 2) * 1e12)]]
    assert arc["fall_power"] == [[pytest.approx((1.8 * 5e-15 - 2e-12 * 1.5e-9) * 1e12)]]
    assert result["pins"]["A"] == {"rise_capacitance": pytest.approx(0.002), "fall_capacitance": pytest.approx(0.0018)}
    assert [row["nw"] for row in result["leakage"]] == [pytest.approx(1.8e-3), pytest.approx(5.4e-3)]


@pytest.mark.parametrize("final, ok", [((1.8 - 0.035, 0.0), True), ((1.8 - 0.037, 0.0), False),
                                       ((1.8, 0.035), True), ((1.8, 0.037), False)])
def test_output_must_settle_within_two_percent(final, ok):
    if ok:
        buffer_figures(printed(final=final))
    else:
        with pytest.raises(CharError, match="X ends at .* V, short of"):
            buffer_figures(printed(final=final))


def test_negative_delay_stands_and_negative_slew_stops():
    result = buffer_figures(printed(d1=-0.01e-9))
    assert result["arcs"][0]["cell_rise"] == [[pytest.approx(-0.01)]]
    with pytest.raises(CharError, match="a rise slew of -0.001 ns"):
        buffer_figures(printed(t1=-0.001e-9))


def test_an_output_that_the_arc_does_not_move_must_hold_its_level():
    # two buffers side by side: A moves X, B holds Y at 1.8 V
    table = {state: {"X": state[0], "Y": state[1]} for state in product((0, 1), repeat=2)}
    arc = Arc("A", "X", "positive_unate", [{"B": 1}])
    values = printed()
    for k, (a, b) in enumerate(product((0, 1), repeat=2)):
        values.update({f"s{k}_x": 1.8 * a, f"s{k}_y": 1.8 * b, f"s{k}_vpwr": -1e-12, f"s{k}_vpb": 0.0})
    values.update({"p0_0_0_0_v1_y": 1.8, "p0_0_0_0_v2_y": 1.7})
    states = list(product((0, 1), repeat=2))
    point = [Point(0, 0, 0, 0, 0.5, 1.0, 0.001)]
    with pytest.raises(CharError, match="Y ends at 1.700 V, short of 1.8 V"):
        figures(values, CORNER, RUN, ["A", "B"], ["X", "Y"], states, table, [arc], point, [0.3], [0.01])
    # held, the run gets as far as B, which has no arc here
    values["p0_0_0_0_v2_y"] = 1.8
    with pytest.raises(CharError, match="no arc starts at B"):
        figures(values, CORNER, RUN, ["A", "B"], ["X", "Y"], states, table, [arc], point, [0.3], [0.01])


def test_output_level_must_match_the_function():
    values = printed()
    values["s1_x"] = 1.5
    with pytest.raises(CharError, match="X is at 1.500 V at A=1, where the switch-level function gives 1"):
        buffer_figures(values)


@pytest.mark.parametrize("first, second", [(0.1e-9, 0.3e-9), (0.3e-9, 0.1e-9)])
def test_slowest_side_state_stands(first, second):
    points = [Point(0, 0, 0, 0, 0.5, 1.0, 0.001), Point(0, 1, 0, 0, 0.5, 1.0, 0.001)]
    values = {**printed("p0_0_0_0", d1=first), **printed("p0_1_0_0", d1=second)}
    result = buffer_figures(values, points, sides=[{"B": 0}, {"B": 1}])
    assert result["arcs"][0]["cell_rise"] == [[pytest.approx(0.3)]]


def test_step_and_settling_follow_slew_and_load():
    arc = Arc("A", "X", "positive_unate", [{}])
    points = plan([arc], [0.006, 0.3], [0.0005, 0.01, 0.13], RUN)
    by = {(p.slew, p.load): p for p in points}
    # a 10 ps ramp into 0.5 fF wants 0.1 ps and gets the 1 ps floor; 0.5 ns into 130 fF gets the
    # 10 ps ceiling; 0.5 ns into 10 fF takes a tenth of 2 kohm x 10 fF
    assert [round(by[k].step * 1000, 6) for k in ((0, 0), (1, 2), (1, 1))] == [1.0, 10.0, 2.0]
    assert by[(1, 2)].ramp == pytest.approx(0.5)
    assert [by[(0, 0)].settle, by[(1, 2)].settle] == [0.5, pytest.approx(5 * 60 * 0.13)]
    assert by[(1, 2)].stop == pytest.approx(0.1 + 2 * (0.5 + 39.0))


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_failing_ngspice_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such model' >&2\nexit 1\n")
    with pytest.raises(CharError, match="ngspice exited with 1 .*Error: no such model"):
        run_ngspice("* deck\n.end\n", tmp_path / "run", ["d1"], timeout=30)


def test_missing_measurement_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'd1 = 1.0e-10'\necho 'meas tran d2 failed!'\n")
    with pytest.raises(CharError, match="ngspice gave no value for d2 .*failed"):
        run_ngspice("* deck\n.end\n", tmp_path / "run", ["d1", "d2"], timeout=30)


def test_aborted_simulation_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'd1 = 1.0e-10'\necho 'doAnalyses: TRAN:  Timestep too small'\n"
                                        "echo 'simulation(s) aborted'\n")
    with pytest.raises(CharError, match="ngspice aborted a simulation"):
        run_ngspice("* deck\n.end\n", tmp_path / "run", ["d1"], timeout=30)


# what ngspice 45 printed for an op that found no operating point (1 A into a source that takes at
# most 0.5 A, with noopiter, gminsteps=0 and srcsteps=0), where the deck went on to a second op
# that converged
FAILED_OP_STDOUT = """
Note: Compatibility modes selected: hs a


Circuit: * op that fails, then a second op that converges

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

DC solution failed -

Last Node Voltages
------------------

Node                                   Last Voltage        Previous Iter
----                                   ------------        -------------
x                                       7.38295e+13                  0.5 *
y                                                 1                    0 *
v2#branch                                    -0.001                    1 *

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
s1 = -1.00000e-03
Note: Simulation executed from .control section 
"""
FAILED_OP_STDERR = """Note: Transient op started
Warning: singular matrix:  check node x

Warning: singular matrix:  check node x

Warning: singular matrix:  check node x

Warning: singular matrix:  check node x

Warning: singular matrix:  check node x

Warning: singular matrix:  check node x

Error: Transient op failed, timestep too small


Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!

doAnalyses: OP:  Timestep too small; trouble with node "x"


op simulation(s) aborted
Warning from checkvalid: vector v2#branch is not available or has zero length.
Note: Transient op started
Note: Transient op finished successfully
"""


def test_failed_operating_point_stops(tmp_path, monkeypatch):
    (tmp_path / "stdout").write_text(FAILED_OP_STDOUT)
    (tmp_path / "stderr").write_text(FAILED_OP_STDERR)
    fake_ngspice(tmp_path, monkeypatch, f"cat '{tmp_path / 'stdout'}'\ncat '{tmp_path / 'stderr'}' >&2\nexit 0\n")
    # every value that the deck asks for is printed, so only the failure text can stop it
    with pytest.raises(CharError, match="ngspice aborted a simulation .*op simulation.s. aborted"):
        run_ngspice("* deck\n.end\n", tmp_path / "run", ["s1"], timeout=30)


def test_failing_ngspice_writes_no_liberty(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    (tmp_path / "extracted").mkdir()
    shutil.copy(CASES / "tsbuf.spice", tmp_path / "extracted")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))
    with pytest.raises(CharError, match="ngspice exited with 1"):
        characterise(CASES / "tsbuf.cdl", "tt", tmp_path, index=([0.1], [0.001]))
    assert not (tmp_path / "char" / "tsbuf" / "tt.json").exists()
    run = subprocess.run([sys.executable, "-m", "tisym.cli", "liberty", "tsbuf", "--build", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "tt.json is missing; run tisym char on tsbuf first" in run.stderr
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


def test_settings_need_their_sections(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text("[corners.tt]\nprocess = \"tt\"\n[nearest]\n[run]\n")
    with pytest.raises(CharError, match="corner tt lacks vdd, temp, library, kit"):
        load_settings(path)
    with pytest.raises(CharError, match="cannot read"):
        load_settings(tmp_path / "none.toml")


# one table point against a second simulation

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    config = folder / "extract.toml"
    config.write_text('include = "signoff/tisym.limits.toml"\nname = "charcheck"\n[library]\n'
                      'cells = ["pufdly_buf_wn"]\nlayout = "mag/{cell}.mag"\nschematic = "cells/{cell}.cdl"\n')
    run = subprocess.run(["signoff", "extract", str(config), "pufdly_buf_wn", "--out", str(folder / "out"),
                          "--to", str(folder / "build" / "extracted")], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "build"


SLEW, LOAD = 0.1224745, 0.0080627


def second_simulation(netlist, folder):
    """A plain deck of its own: one ramp up and one down, measured at 50 % and 20 to 80 %."""
    gmin = load_settings()["run"]["gmin"]
    ramp = SLEW / 0.6
    up, down = 0.5, 3.5
    deck = tt_deck("second simulation of pufdly_buf_wn", netlist, gmin) + f"""va a 0 pwl(0 0 {up}n 0 {up + ramp}n 1.8 {down}n 1.8 {down + ramp}n 0)
xdut a x vgnd vgnd vpb vpwr pufdly_buf_wn
cload x 0 {LOAD}p
.tran 0.2p 6.5n
.meas tran rise trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran fall trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
.meas tran slew trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
.meas tran fallslew trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
.meas tran pwrup integ i(vpwr) from=0.4n to=3.4n
.meas tran wellup integ i(vpb) from=0.4n to=3.4n
.meas tran pwrdown integ i(vpwr) from=3.4n to=6.4n
.meas tran welldown integ i(vpb) from=3.4n to=6.4n
.meas tran chargeup integ i(va) from=0.4n to=3.4n
.end
"""
    found = run_deck(folder, deck, {"rise", "fall", "slew", "fallslew", "pwrup", "wellup", "pwrdown", "welldown",
                                    "chargeup"})
    # ns, pJ from the supplies less the load's CV2 on the rising output, pF
    return {"rise": found["rise"] * 1e9, "fall": found["fall"] * 1e9, "slew": found["slew"] * 1e9,
            "fallslew": found["fallslew"] * 1e9,
            "energy_up": (-1.8 * (found["pwrup"] + found["wellup"]) - LOAD * 1e-12 * 1.8 ** 2) * 1e12,
            "energy_down": -1.8 * (found["pwrdown"] + found["welldown"]) * 1e12,
            "capacitance": -found["chargeup"] / 1.8 * 1e12}


@pytest.fixture(scope="module")
def characterised(extracted):
    return json.loads(characterise(BUFFER, "tt", extracted, index=([SLEW], [LOAD])).read_text())


def test_one_point_against_a_second_simulation(characterised, extracted, tmp_path):
    arc = characterised["arcs"][0]
    second = second_simulation(extracted / "extracted" / "pufdly_buf_wn.spice", tmp_path)
    # rise and fall differ by a third here, so a swap fails as surely as a factor of 2
    assert abs(second["rise"] - second["fall"]) > 0.2 * second["fall"]
    assert arc["cell_rise"][0][0] == pytest.approx(second["rise"], rel=0.01)
    assert arc["cell_fall"][0][0] == pytest.approx(second["fall"], rel=0.01)
    assert arc["rise_transition"][0][0] == pytest.approx(second["slew"], rel=0.01)
    assert arc["fall_transition"][0][0] == pytest.approx(second["fallslew"], rel=0.01)
    # a swapped edge or a lost CV2 moves each energy by more than its whole value
    assert arc["rise_power"][0][0] == pytest.approx(second["energy_up"], rel=0.02)
    assert arc["fall_power"][0][0] == pytest.approx(second["energy_down"], rel=0.02)
    assert abs(second["energy_up"] - second["energy_down"]) > 0.2 * second["energy_down"]
    assert characterised["pins"]["A"]["rise_capacitance"] == pytest.approx(second["capacitance"], rel=0.02)


def second_leakage(netlist, folder, gmin):
    """Supply power of the buffer with A low and with A high, from operating points of a deck of its own."""
    deck = tt_deck("second leakage of pufdly_buf_wn", netlist, gmin) + """va a 0 dc 0
xdut a x vgnd vgnd vpb vpwr pufdly_buf_wn
.control
op
let low = -1.8 * (i(vpwr) + i(vpb))
print low
alter va dc = 1.8
op
let high = -1.8 * (i(vpwr) + i(vpb))
print high
.endc
.end
"""
    found = run_deck(folder, deck, {"low", "high"})
    return {0: found["low"] * 1e9, 1: found["high"] * 1e9}


def test_leakage_against_a_second_simulation_at_the_settings_gmin(characterised, extracted, tmp_path):
    netlist = extracted / "extracted" / "pufdly_buf_wn.spice"
    gmin = load_settings()["run"]["gmin"]
    second = second_leakage(netlist, tmp_path / "set", gmin)
    for entry in characterised["leakage"]:
        assert entry["nw"] == pytest.approx(second[entry["state"]["A"]], rel=0.02)
    # at ngspice's default gmin the cell seems to leak about three times as much
    default = second_leakage(netlist, tmp_path / "default", 1e-12)
    assert all(default[k] > 2 * second[k] for k in second)


def options_gmin(options: str) -> float:
    """The gmin of sign-off's [spice] options, which must name it once as gmin=VALUE."""
    named = [word for word in options.split() if word.partition("=")[0].lower() == "gmin"]
    if len(named) != 1 or not named[0].partition("=")[2]:
        raise ValueError(f"{options!r} does not give gmin once as gmin=VALUE")
    return float(named[0].partition("=")[2])


def same_gmin(options: str, gmin: float) -> bool:
    return options_gmin(options) == gmin


def signoff_options(text: str) -> str:
    return tomllib.loads(text)["spice"]["options"]


def test_signoff_simulates_at_the_char_gmin():
    options = signoff_options((ROOT / "signoff" / "tisym.toml").read_text())
    assert same_gmin(options, load_settings()["run"]["gmin"]), options


def test_signoff_copy_at_another_gmin_differs():
    text = (ROOT / "signoff" / "tisym.toml").read_text()
    copy = re.sub(r'(?m)^options = "gmin=1e-15"$', 'options = "gmin=1e-14"', text)
    assert copy != text
    assert not same_gmin(signoff_options(copy), load_settings()["run"]["gmin"])


@pytest.mark.parametrize("options, gmin, same", [
    ("gmin=1e-15", 1e-15, True),
    ("klu gmin=1e-15 reltol=1e-3", 1e-15, True),
    ("gmin=1e-14", 1e-15, False),
    ("gmin=1e-15", 1e-14, False),
])
def test_signoff_gmin_comparison(options, gmin, same):
    assert same_gmin(options, gmin) == same


@pytest.mark.parametrize("options", ["", "reltol=1e-3", "gminsteps=0", "gmin", "gmin=", "gmin = 1e-15",
                                     "gmin=small", "gmin=1e-15 gmin=1e-15"])
def test_missing_or_garbled_signoff_gmin_fails(options):
    with pytest.raises(ValueError):
        same_gmin(options, 1e-15)


def test_settings_need_gmin(tmp_path):
    text = (ROOT / "tech" / "char" / "sky130.toml").read_text()
    path = tmp_path / "char.toml"
    path.write_text(re.sub(r"(?m)^gmin = .*$", "", text))
    with pytest.raises(CharError, match=r"\[run\] lacks gmin"):
        load_settings(path)


def test_liberty_of_one_cell(characterised):
    result = characterised
    settings = load_settings()
    text = library("tt", settings["corners"]["tt"], [(result, 6.256)], "tisym liberty", 1.5)
    assert text.startswith("/* generated by tisym liberty")
    assert 'library ("tisym__tt_025C_1v80")' in text
    assert 'function : "(A)";' in text and 'timing_sense : "positive_unate";' in text
    with pytest.raises(CharError, match="characterised at tt, not ss"):
        library("ss", settings["corners"]["ss"], [(result, 6.256)], "tisym liberty", 1.5)


def slews(rise, fall):
    return {"rise_transition": [rise], "fall_transition": [fall]}


@pytest.mark.parametrize("rise, fall", [([0.5, 1.0, 2.0], [0.2, 0.4, 0.8]), ([0.2, 0.4, 0.8], [0.5, 1.0, 2.0])])
def test_max_capacitance_takes_the_slower_edge(rise, fall):
    result = {"cell": "t", "index_1": [0.1], "index_2": [0.01, 0.02, 0.04]}
    # the slower edge reaches 1.5 ns halfway from 0.02 to 0.04 pF, whichever edge it is
    assert max_capacitance(result, [slews(rise, fall)], 1.5) == pytest.approx(0.03)
    assert max_capacitance(result, [slews(rise, fall)], 2.0) == pytest.approx(0.04)
    with pytest.raises(CharError, match="takes 0.5 ns at the smallest load, beyond the transition limit of 0.49 ns"):
        max_capacitance(result, [slews(rise, fall)], 0.49)


def test_max_capacitance_leaves_out_inputs_slower_than_the_limit():
    result = {"cell": "t", "index_1": [0.1, 5.0], "index_2": [0.01, 0.02]}
    arc = {"rise_transition": [[0.5, 1.0], [3.0, 3.5]], "fall_transition": [[0.5, 1.0], [3.0, 3.5]]}
    assert max_capacitance(result, [arc], 1.5) == pytest.approx(0.02)


def mux_result(first, second):
    tables = {name: [[0.1]] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    arc = {"related": "S", "output": "X", "sides": [], **tables}
    return {"cell": "tsmux", "corner": "tt", "index_1": [0.1], "index_2": [0.01], "inputs": ["S"],
            "outputs": ["X"], "functions": {"X": "(S)"}, "pins": {"S": {"rise_capacitance": 0.002,
                                                                        "fall_capacitance": 0.002}},
            "leakage": [{"state": {"S": 0}, "nw": 1.0}, {"state": {"S": 1}, "nw": 1.0}],
            "arcs": [{**arc, "sense": "positive_unate", "rise_power": [[first]], "fall_power": [[0.001]]},
                     {**arc, "sense": "negative_unate", "rise_power": [[second]], "fall_power": [[0.001]]}]}


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003)])
def test_select_writes_one_power_group_with_the_larger_energy(first, second):
    text = library("tt", load_settings()["corners"]["tt"], [(mux_result(first, second), 1.0)], "t", 1.5)
    assert text.count("internal_power ()") == 1
    assert text.count("timing ()") == 2
    assert 'timing_sense : "positive_unate";' in text and 'timing_sense : "negative_unate";' in text
    power = text[text.index("rise_power"):]
    assert 'values("0.0050000000");' in power[:power.index("}")]
