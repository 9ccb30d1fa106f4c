import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tisym import TisymError

TECH = Path(__file__).resolve().parent.parent / "tech"


class RuleError(TisymError):
    pass


@dataclass(frozen=True)
class Rules:
    template: dict
    tracks: dict
    rails: dict
    devices: dict
    pads: dict
    rules: dict
    solvers: dict
    kit: dict
    path: Path

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"rule table {self.path.name} has no rule {name}") from None

    def nm(self, value: float) -> int:
        """A length in um as integer nanometres, refused off the manufacturing grid."""
        nm = round(value * 1000)
        grid = round(self.template["grid"] * 1000)
        if abs(nm - value * 1000) > 1e-6 or nm % grid:
            raise RuleError(f"{value} um is off the {grid} nm grid")
        return nm

    @property
    def height(self) -> float:
        return self.template["height"]

    @property
    def site_width(self) -> float:
        return self.template["site_width"]


SECTIONS = ("template", "tracks", "rails", "devices", "pads", "rules", "solvers")


def load(template: str = "hd272", tech_dir: Path | None = None) -> Rules:
    tech_dir = Path(tech_dir) if tech_dir else TECH
    known = names(tech_dir)
    listing = ", ".join(known) or "none"
    if not template or template in (".", "..") or "/" in template or os.sep in template:
        raise RuleError(f"template {template!r} is not a name; a template is a name of a rule table "
                        f"in {tech_dir} ({listing})")
    path = tech_dir / f"{template}.toml"
    if template not in known:
        what = "holds kit edges" if path.is_file() else "does not exist"
        raise RuleError(f"no rule table for template {template}: {path} {what} "
                        f"(templates in {tech_dir}: {listing})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise RuleError(f"{path}: {err}") from None
    missing = [name for name in SECTIONS if not isinstance(data.get(name), dict)]
    if missing or "kit_edges" not in data["template"]:
        raise RuleError(f"{path} is no rule table: it lacks {', '.join(missing) or 'template.kit_edges'}")
    kit_path = tech_dir / data["template"]["kit_edges"]
    if not kit_path.is_file():
        raise RuleError(f"{kit_path} is missing; run tech/read_kit_edges.py")
    try:
        kit = tomllib.loads(kit_path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise RuleError(f"{kit_path}: {err}") from None
    return Rules(**{name: data[name] for name in SECTIONS}, kit=kit, path=path)


def names(tech_dir: Path | None = None) -> list[str]:
    tech_dir = Path(tech_dir) if tech_dir else TECH
    return sorted(p.stem for p in tech_dir.glob("*.toml") if not p.stem.endswith("_kit"))
