import json
import os
import shutil
import subprocess
from pathlib import Path

from tisym.emit.lef import write_lef
from tisym.emit.mag import write_mag
from tisym.emit.shapes import EmitError, build
from tisym.template import widened

HERE = Path(__file__).resolve().parent


def emit(cell, rules, build_dir, views: str = "commit", root: Path | None = None) -> dict:
    build_dir = Path(build_dir)
    root = Path(root) if root else Path.cwd()
    work = build_dir / cell.name
    paths = {}
    for step in ("place", "route"):
        path = work / f"{step}.json"
        if not path.is_file():
            raise EmitError(f"{cell.name}: no {step} result at {path}; run tisym {step} first")
        paths[step] = json.loads(path.read_text())
    for step, result in paths.items():
        if result.get("cell") != cell.name:
            raise EmitError(f"{cell.name}: {step}.json does not belong to this cell ({result.get('cell')})")
    spare = paths["route"].get("spare_sites", 0)
    if paths["route"]["width_sites"] != paths["place"]["width_sites"] + spare:
        raise EmitError(f"{cell.name}: route.json does not belong to place.json (width differs)")

    layout = build(cell, widened(paths["place"], spare), paths["route"], rules)
    mag_text = write_mag(layout, cell, rules)
    lef_text = write_lef(layout, cell)
    base = build_dir if views == "build" else root
    out = {"mag": base / "mag" / f"{cell.name}.mag", "lef": base / "lef" / f"{cell.name}.lef",
           "gds": build_dir / "gds" / f"{cell.name}.gds"}
    for key, text in (("mag", mag_text), ("lef", lef_text)):
        out[key].parent.mkdir(parents=True, exist_ok=True)
        out[key].write_text(text)
    write_gds(out["mag"], out["gds"])
    return out


def write_gds(mag: Path, gds: Path):
    magic = shutil.which("magic")
    if magic is None:
        raise EmitError("magic is not on PATH; it writes the GDS")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise EmitError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise EmitError(f"no Magic start-up file at {rc}")
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    env = dict(os.environ, TISYM_MAG=str(mag.resolve()), TISYM_GDS=str(gds.resolve()))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "write_gds.tcl")],
                         env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    if run.returncode != 0 or not gds.is_file() or "cannot load" in run.stderr:
        raise EmitError(f"magic did not write {gds}: {run.stderr.strip()[-500:]}")
