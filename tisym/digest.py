import hashlib
import json
from dataclasses import asdict

from tisym import TisymError

COMMAND = {"placement": "place", "route": "route"}
SOURCE = {"netlist": "another netlist", "rules": "another rule table", "place": "another placement"}


class StaleError(TisymError):
    pass


def _sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _canonical(value) -> str:
    return _sha256(json.dumps(value, sort_keys=True).encode())


def netlist(cell) -> str:
    # a device's line number and the file's path leave the layout unchanged
    devices = [{k: v for k, v in asdict(d).items() if k != "line"} for d in cell.devices]
    return _canonical({"name": cell.name, "ports": cell.ports, "directions": cell.directions,
                       "devices": devices, "mirror": [list(p) for p in cell.mirror]})


def rules(table) -> str:
    return _canonical({"template": table.template, "tracks": table.tracks, "rails": table.rails,
                       "devices": table.devices, "rules": table.rules, "solvers": table.solvers,
                       "kit": table.kit})


def inputs(cell, table) -> dict:
    return {"netlist": netlist(cell), "rules": rules(table)}


def text(content: str) -> str:
    return _sha256(content.encode())


def load(cell, path, step: str) -> tuple[str, dict]:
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
    expected = inputs(cell, table)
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
