import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from tisym import digest
from tisym.emit.lef import write_lef
from tisym.emit.mag import write_mag
from tisym.emit.shapes import EmitError, build
from tisym.template import placements

HERE = Path(__file__).resolve().parent

# a bound that only turns a hung Magic into an error
WATCHDOG_SECONDS = 300


def emit(cell, rules, build_dir, views: str = "commit", root: Path | None = None) -> dict:
    build_dir = Path(build_dir)
    root = Path(root) if root else Path.cwd()
    work = build_dir / cell.name

    # results of place and route, made from this netlist and rule table
    place_text, place = digest.load(cell, work / "place.json", "placement")
    _, route = digest.load(cell, work / "route.json", "route")
    for step, result in (("place", place), ("route", route)):
        if result.get("cell") != cell.name:
            raise EmitError(f"{cell.name}: {step}.json does not belong to this cell ({result.get('cell')})")
    digest.check(cell, rules, place, "placement")
    digest.check(cell, rules, route, "route", place_text)
    spare = route.get("spare_sites", 0)
    if route["width_sites"] != place["width_sites"] + spare:
        raise EmitError(f"{cell.name}: route.json does not belong to place.json (width differs)")

    magic = magic_command()
    layout = build(cell, routed_place(place, route), route, rules)
    texts = {"mag": write_mag(layout, cell, rules), "lef": write_lef(layout, cell)}
    base = build_dir if views == "build" else root
    out = {"mag": base / "mag" / f"{cell.name}.mag", "lef": base / "lef" / f"{cell.name}.lef",
           "gds": build_dir / "gds" / f"{cell.name}.gds"}

    # Magic reads a staged .mag in a folder of this run's own, and the views are put in place
    # only once the GDS exists, so that a failed emit leaves the committed views as they were
    stage = Path(tempfile.mkdtemp(dir=work, prefix="emit."))
    try:
        staged = {key: stage / path.name for key, path in out.items()}
        for key, text in texts.items():
            staged[key].write_text(text)
        write_gds(magic, staged["mag"], staged["gds"])
        install(staged, out)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return out


def routed_place(place: dict, route: dict) -> dict:
    """The placement that routed (the first or an alternative) at the route's width, with the x
    of every gate and column that the route was made on."""
    options = placements(place)
    index = route.get("placement", 0)
    if not isinstance(index, int) or not 0 <= index < len(options):
        number = index + 1 if isinstance(index, int) else repr(index)
        raise EmitError(f"{place['cell']}: route.json names placement {number} of {len(options)}")
    return dict(options[index], width_sites=route["width_sites"], gate_x=route["gate_x"],
                column_x=route["column_x"])


def magic_command() -> list[str]:
    magic = shutil.which("magic")
    if magic is None:
        raise EmitError("magic is not on PATH; it writes the GDS")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise EmitError("PDK_ROOT is not set")
    rc = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise EmitError(f"no Magic start-up file at {rc}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "write_gds.tcl")]


def write_gds(magic: list[str], mag: Path, gds: Path):
    env = dict(os.environ, TISYM_MAG=str(mag.resolve()), TISYM_GDS=str(gds.resolve()))
    try:
        run = subprocess.run(magic, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                             timeout=WATCHDOG_SECONDS)
    except subprocess.TimeoutExpired:
        raise EmitError(f"magic did not write {gds} within the {WATCHDOG_SECONDS} s watchdog") from None
    except OSError as err:
        raise EmitError(f"magic did not start: {err}") from None
    if run.returncode != 0 or not gds.is_file() or "cannot load" in run.stderr:
        raise EmitError(f"magic did not write {gds}: {run.stderr.strip()[-500:]}")


def install(staged: dict, out: dict):
    """Copy every staged file next to its target first, then rename them all."""
    for target in out.values():
        if target.exists() and not target.is_file():
            raise EmitError(f"{target} is in the way: it is not a file")
    ready = []
    try:
        for key, source in staged.items():
            out[key].parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=out[key].parent, prefix=f".{out[key].name}.")
            os.close(handle)
            ready.append((Path(temporary), out[key]))
            shutil.copyfile(source, temporary)
            os.chmod(temporary, 0o644)
        for temporary, target in ready:
            os.replace(temporary, target)
    except OSError as err:
        raise EmitError(f"cannot write the views: {err}") from None
    finally:
        for temporary, _ in ready:
            temporary.unlink(missing_ok=True)
