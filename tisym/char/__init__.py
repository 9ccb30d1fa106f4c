import hashlib
import json
import os
import time
from pathlib import Path

from tisym.char.sim import (CharError, arcs, deck, figures, function, load_settings, plan, read_extracted,
                            run_ngspice, truth_table)
from tisym.netlist import read_cdl

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CODE = Path(__file__).resolve().parent


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT", "")
    if not root.strip():
        raise CharError("PDK_ROOT is not set; char needs the kit's models and Liberty")
    return root


def code_digest() -> str:
    """The sha256 of tisym/char/*.py, read one after another in sorted order."""
    digest = hashlib.sha256()
    for path in sorted(CODE.glob("*.py")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def kit_index(root: str, corner: dict, kit_cell: str) -> tuple[list[float], list[float]]:
    """The delay table index of the kit cell at the corner: input slew in ns, load in pF."""
    from tisym.char import libread

    path = Path(root) / KIT_LIB / f"{corner['kit']}.lib"
    cell = libread.read_cell(path, kit_cell)
    table = cell.first_timing().cell_rise
    return list(table.index_1), list(table.index_2)


def characterise(cdl, corner_name: str, build, settings=None, index=None) -> Path:
    """Characterise the extracted netlist of one cell at one corner into build/char/CELL/CORNER.json."""
    started = time.monotonic()
    settings = settings or load_settings()
    if corner_name not in settings["corners"]:
        raise CharError(f"no corner {corner_name} (corners: {', '.join(settings['corners'])})")
    corner = settings["corners"][corner_name]
    cell = read_cdl(cdl)
    build = Path(build)
    netlist = read_extracted(build / "extracted" / f"{cell.name}.spice", cell.name)
    if netlist.ports != cell.ports:
        raise CharError(f"{netlist.path}: ports {' '.join(netlist.ports)} where the schematic has "
                        f"{' '.join(cell.ports)}")
    others = [pin for pin in cell.signal_ports if cell.directions.get(pin) not in ("I", "O")]
    if others:
        raise CharError(f"{cell.name}: {', '.join(others)} is neither input nor output; only those are characterised")
    inputs = [pin for pin in cell.signal_ports if cell.directions[pin] == "I"]
    outputs = [pin for pin in cell.signal_ports if cell.directions[pin] == "O"]

    table = truth_table(netlist, inputs, outputs)
    arc_list = arcs(table, inputs, outputs)
    if not arc_list:
        raise CharError(f"{cell.name}: no output follows an input, so there is no arc to characterise")
    root = pdk_root()
    if index is None:
        if cell.name not in settings["nearest"]:
            raise CharError(f"{cell.name} has no nearest kit cell in the char settings")
        index = kit_index(root, corner, settings["nearest"][cell.name])
    index_1, index_2 = index

    states = list(table)
    points = plan(arc_list, index_1, index_2, settings["run"])
    text, names = deck(netlist, corner, root, inputs, outputs, states, arc_list, points, index_2,
                       settings["run"]["gmin"])
    folder = build / "char" / cell.name / corner_name
    output = build / "char" / cell.name / f"{corner_name}.json"
    output.unlink(missing_ok=True)
    values = run_ngspice(text, folder, names, timeout=settings["run"].get("timeout_s", 3600))
    result = figures(values, corner, settings["run"], inputs, outputs, states, table, arc_list, points,
                     index_1, index_2)
    result.update(cell=cell.name, corner=corner_name, process=corner["process"], vdd=corner["vdd"],
                  temp=corner["temp"], inputs=inputs, outputs=outputs, index_1=index_1, index_2=index_2,
                  functions={out: function(table, inputs, out) for out in outputs},
                  nearest=settings["nearest"].get(cell.name),
                  extracted=str(netlist.path),
                  extracted_sha256=hashlib.sha256(netlist.path.read_bytes()).hexdigest(),
                  run=settings["run"], code_sha256=code_digest(),
                  points=len(points), seconds=round(time.monotonic() - started, 1))
    output.write_text(json.dumps(result, indent=1) + "\n")
    return output
