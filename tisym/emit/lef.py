import klayout.db as db

from tisym.emit.mag import rectangles
from tisym.emit.shapes import Layout

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLY_PINS = {
    "VGND": ("GROUND", "met1", True),
    "VNB": ("GROUND", "pwell", False),
    "VPB": ("POWER", "nwell", False),
    "VPWR": ("POWER", "met1", True),
}


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rects(region: db.Region, indent: str) -> list[str]:
    return [f"{indent}RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in rectangles(region)]


def write_lef(lay: Layout, cell) -> str:
    lines = [
        "VERSION 5.7 ;",
        '  NOWIREEXTENSIONATPIN ON ;',
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(lay.width)} BY {_um(lay.height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE unithd ;",
    ]
    rail = {}
    for net in ("VGND", "VPWR"):
        y = 0 if net == "VGND" else lay.height
        rail[net] = lay.nets[net]["met1"].merged() & db.Region(
            db.Box(0, y - lay.height // 2, lay.width, y + lay.height // 2))
    covered = {"li1": db.Region(), "met1": db.Region()}

    for port in sorted(cell.ports):
        lines.append(f"  PIN {port}")
        if port in SUPPLY_PINS:
            use, layer, abut = SUPPLY_PINS[port]
            lines.append("    DIRECTION INOUT ;")
            lines.append(f"    USE {use} ;")
            if abut:
                lines.append("    SHAPE ABUTMENT ;")
            if layer == "met1":
                shapes = {"met1": rail[port]}
                covered["met1"] += rail[port]
            else:
                shapes = {layer: lay.region(layer)}
        else:
            lines.append(f"    DIRECTION {DIRECTION.get(cell.directions.get(port, 'B'), 'INOUT')} ;")
            lines.append("    USE SIGNAL ;")
            net = lay.nets.get(port, {})
            shapes = {layer: net[layer].merged() for layer in ("li1", "met1") if layer in net}
            for layer, region in shapes.items():
                covered[layer] += region
        lines.append("    PORT")
        for layer, region in shapes.items():
            lines.append(f"      LAYER {layer} ;")
            lines += _rects(region, "        ")
        lines.append("    END")
        lines.append(f"  END {port}")

    lines.append("  OBS")
    for layer in ("li1", "met1"):
        rest = lay.region(layer) - covered[layer].merged()
        if not rest.is_empty():
            lines.append(f"      LAYER {layer} ;")
            lines += _rects(rest, "        ")
    lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
