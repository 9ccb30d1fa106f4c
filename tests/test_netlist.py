import re
from pathlib import Path

import pytest

from tisym.netlist import NetlistError, read_cdl

CASES = Path(__file__).parent / "cases" / "netlist"



def test_project_inverter():
    cell = read_cdl(CASES / "inv_ok.cdl")
    assert cell.name == "tsinv_1"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.signal_ports == ["A", "Y"]
    assert cell.directions == {"A": "I", "Y": "O", "VGND": "G", "VNB": "G", "VPB": "P", "VPWR": "P"}
    assert cell.mirror == []
    assert cell.path == CASES / "inv_ok.cdl"

    nfet, pfet = cell.devices
    assert (nfet.name, nfet.kind, nfet.model) == ("MN1", "nfet", "sky130_fd_pr__nfet_01v8")
    assert (nfet.drain, nfet.gate, nfet.source, nfet.body) == ("Y", "A", "VGND", "VNB")
    assert (nfet.w, nfet.l, nfet.line) == (0.65, 0.15, 5)

    # m=2 doubles W, nf=2 splits it into fingers
    assert (pfet.name, pfet.kind, pfet.model) == ("XP1", "pfet", "sky130_fd_pr__pfet_01v8_hvt")
    assert (pfet.w, pfet.l, pfet.line) == (2.0, 0.15, 6)


def test_sizes_at_limits():
    device = read_cdl(CASES / "size_limits_ok.cdl").devices[0]
    assert (device.w, device.l) == (1000.0, 0.01)


def test_mirror_from_netlist():
    assert read_cdl(CASES / "pair_ok.cdl").mirror == [("A", "B"), ("X", "Y")]


def test_mirror_option_equal_in_other_order():
    cell = read_cdl(CASES / "pair_ok.cdl", mirror="Y:X,B:A")
    assert cell.mirror == [("A", "B"), ("X", "Y")]


def test_mirror_option_alone():
    cell = read_cdl(CASES / "pair_nomirror.cdl", mirror="A:B,X:Y")
    assert cell.mirror == [("A", "B"), ("X", "Y")]


@pytest.mark.parametrize("option", ["A:B", "A:X,B:Y", "A:B,X:Y,VPB:VNB"])
def test_mirror_differs(option):
    with pytest.raises(NetlistError, match=r"pair_ok\.cdl:5: mirror pairs differ"):
        read_cdl(CASES / "pair_ok.cdl", mirror=option)


@pytest.mark.parametrize("option, text", [
    ("A:Q", "mirror option names net Q"),
    ("A-B", "malformed mirror pair A-B"),
    ("", "mirror option holds no pairs"),
])
def test_mirror_option_refused(option, text):
    with pytest.raises(NetlistError, match=re.escape(text)):
        read_cdl(CASES / "pair_nomirror.cdl", mirror=option)


def test_several_subcircuits():
    with pytest.raises(NetlistError, match=r"several subcircuits \(tsa_1, tsb_1\)"):
        read_cdl(CASES / "two_cells.cdl")
    with pytest.raises(NetlistError, match=r"no \.SUBCKT tsc_1; the file holds tsa_1, tsb_1"):
        read_cdl(CASES / "two_cells.cdl", subckt="tsc_1")
    assert read_cdl(CASES / "two_cells.cdl", subckt="tsb_1").devices[0].w == 0.84
    assert read_cdl(CASES / "two_cells_stem.cdl").name == "two_cells_stem"


def test_missing_file():
    path = CASES / "absent.cdl"
    with pytest.raises(NetlistError, match=re.escape(f"{path}: no such file")):
        read_cdl(path)


@pytest.mark.parametrize("name, line, text", [
    ("no_subckt.cdl", None, "no .SUBCKT"),
    ("garbled.cdl", 1, "q8#x!! outside .SUBCKT"),
    ("garbled_binary.cdl", 2, "not a text file"),
    ("unterminated.cdl", 3, "unterminated .SUBCKT tsinv_1"),
    ("ends_mismatch.cdl", 4, ".ENDS tsbuf_1 closes .SUBCKT tsinv_1"),
    ("unknown_device.cdl", 3, "unknown device sky130_fd_pr__pfet_01v8 on MP1"),
    ("resistor.cdl", 4, "unknown device R1"),
    ("three_terminals.cdl", 3, "MP1 has 3 terminals"),
    ("no_unit.cdl", 3, "size with no unit: W=1.26 on MP1"),
    ("no_unit_length.cdl", 2, "size with no unit: L=0.15 on MN1"),
    ("bad_parameter.cdl", 3, "malformed parameter W=0.42meg on MP1"),
    ("bad_multiplier.cdl", 2, "malformed parameter m=1.5 on MN1"),
    ("size_too_wide.cdl", 2, "W=1000.001u on MN1 is 1000.001 um, outside 0.01 to 1000 um"),
    ("size_too_short.cdl", 2, "L=0.00999u on MN1 is 0.00999 um, outside"),
    ("kit_units_mixed.cdl", 3, "w=0.42u on MN1 is 4.2e-07 um, outside"),
    ("scale.cdl", 1, "*.SCALE is not supported"),
    ("floating.cdl", 4, "floating net dangling: only MN2 touches it"),
    ("floating_self.cdl", 5, "floating net loop: only MN2 touches it"),
    ("untouched_port.cdl", 1, "port B touches no device"),
    ("untouched_supply.cdl", 2, "port VPB touches no device"),
    ("mirror_unknown_net.cdl", 5, "*.MIRROR names net Z"),
    ("mirror_twice.cdl", 5, "net A is in two mirror pairs"),
    ("pininfo_unknown.cdl", 4, "*.PININFO names Z, which is not a port"),
    ("pininfo_bad_direction.cdl", 4, "malformed *.PININFO entry B:Q"),
])
def test_error_names_file_and_line(name, line, text):
    path = CASES / name
    where = f"{path}:{line}: " if line else f"{path}: "
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    assert str(caught.value).startswith(where)
    assert text in str(caught.value)


@pytest.mark.parametrize("name, kinds, device, width", [
    ("inv_1", ["nfet", "pfet"], "MMIN1", 0.65),
    ("nand2_1", ["pfet", "pfet", "nfet", "nfet"], "MMN0", 0.65),
    ("buf_1", ["nfet", "nfet", "pfet", "pfet"], "MMIP1", 0.79),
])
def test_kit_cell(name, kinds, device, width, kit_cdl):
    path = kit_cdl
    cell = read_cdl(path, subckt=f"sky130_fd_sc_hd__{name}")
    assert [d.kind for d in cell.devices] == kinds
    assert {d.model for d in cell.devices} == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    assert cell.ports[-5:-1] == ["VGND", "VNB", "VPB", "VPWR"]
    assert cell.directions["A"] == "I"

    card = next(d for d in cell.devices if d.name == device)
    assert (card.w, card.l) == (width, 0.15)
    written = path.read_text().splitlines()[card.line - 1].split()
    assert written[0] == device
    assert f"w={width}" in written


def test_kit_multiplier(kit_cdl):
    cell = read_cdl(kit_cdl, subckt="sky130_fd_sc_hd__inv_4")
    assert [(d.kind, d.w) for d in cell.devices] == [("pfet", 4.0), ("nfet", 2.6)]


def test_kit_extracted_sizes(kit_cdl):
    # this cell's card reads w=790000u l=150000u
    cell = read_cdl(kit_cdl, subckt="sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1")
    assert (cell.devices[0].w, cell.devices[0].l) == (0.79, 0.15)


def test_kit_refusals(kit_cdl):
    path = kit_cdl
    with pytest.raises(NetlistError, match=r":\d+: unknown device special_nfet_01v8 on "):
        read_cdl(path, subckt="sky130_fd_sc_hd__dfbbn_1")
    with pytest.raises(NetlistError, match=r"several subcircuits"):
        read_cdl(path)


@pytest.mark.parametrize("name, message", [
    ("mult_inf.cdl", "malformed parameter m=inf"),
    ("mult_huge.cdl", "1300 um wide with its multipliers"),
])
def test_multiplier_out_of_range(name, message):
    with pytest.raises(NetlistError, match=message):
        read_cdl(CASES / name)
