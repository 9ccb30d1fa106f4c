import copy
import hashlib
import json
from dataclasses import asdict
from pathlib import Path

from tisym import TisymError

PACKAGE = Path(__file__).resolve().parent
COMMAND = {"placement": "place", "route": "route"}
SOURCE = {"netlist": "another netlist", "rules": "another rule table", "code": "other tisym sources",
          "place": "another placement"}


class StaleError(TisymError):
    pass


def _sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _canonical(value) -> str:
    return _sha256(json.dumps(value, sort_keys=True).encode())


def netlist(cell) -> str:
    # pin directions, line numbers and the file's path reach emit only, which reads the netlist itself
    devices = [{k: v for k, v in asdict(d).items() if k != "line"} for d in cell.devices]
    return _canonical({"name": cell.name, "ports": cell.ports, "devices": devices,
                       "mirror": [list(p) for p in cell.mirror]})


def rules(table, step: str) -> str:
    solvers = copy.deepcopy(table.solvers)
    solvers.get("route", {}).pop("watchdog_seconds", None)
    if step == "place":
        solvers.pop("route", None)
    return _canonical({"template": table.template, "tracks": table.tracks, "rails": table.rails,
                       "devices": table.devices, "pads": table.pads, "rules": table.rules,
                       "solvers": solvers, "kit": table.kit})


def code() -> str:
    files = sorted(p for p in PACKAGE.rglob("*") if p.suffix in (".py", ".tcl") and "__pycache__" not in p.parts)
    return _canonical({p.relative_to(PACKAGE).as_posix(): _sha256(p.read_bytes()) for p in files})


def inputs(cell, table, step: str) -> dict:
    return {"netlist": netlist(cell), "rules": rules(table, step), "code": code()}


def text(content: str) -> str:
    return _sha256(content.encode())


def load(cell, path: Path, step: str) -> tuple[str, dict]:
    if not path.is_file():
        raise StaleError(f"{cell.name}: no {step} at {path}; run tisym {COMMAND[step]} first")
    content = path.read_text(errors="replace")
    try:
        result = json.loads(content)
    except json.JSONDecodeError as err:
        raise StaleError(f"{cell.name}: {path} is garbled ({err}); run tisym {COMMAND[step]}") from None
    if not isinstance(result, dict):
        raise StaleError(f"{cell.name}: {path} is garbled (not an object); run tisym {COMMAND[step]}")
    return content, result


def check(cell, table, result: dict, step: str, place_text: str | None = None):
    """Stop when a placement or route was made from other inputs than the ones given now."""
    expected = inputs(cell, table, COMMAND[step])
    if place_text is not None:
        expected["place"] = text(place_text)
    recorded = result.get("digest")
    if not isinstance(recorded, dict):
        reason = "it records no digest"
    else:
        stale = [key for key in expected if recorded.get(key) != expected[key]]
        if not stale:
            return
        reason = "made from " + " and ".join(SOURCE[key] for key in stale)
    raise StaleError(f"{cell.name}: {step} is stale, run tisym {COMMAND[step]} ({reason})")
