import klayout.db as db

from tisym.emit.shapes import EmitError, Layout

UNIT = 5  # nm per Magic internal unit at magscale 1 2

PORT_CLASS = {"I": "signal input", "O": "signal output", "B": "signal bidirectional"}
SUPPLY_CLASS = {
    "VGND": ("metal1", "ground bidirectional abutment"),
    "VNB": ("pwell", "ground bidirectional"),
    "VPB": ("nwell", "power bidirectional"),
    "VPWR": ("metal1", "power bidirectional abutment"),
}
MAGIC_LAYER = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}


def magic_types(lay: Layout, rules) -> list[tuple[str, db.Region]]:
    """Split the drawn layers into Magic's tile types, which may not overlap on a plane."""
    dev = rules.devices
    ngate, pgate = lay.region("ngate"), lay.region("pgate")
    ndc, pdc = lay.region("ndiffc"), lay.region("pdiffc")
    pc, mcon = lay.region("polycont"), lay.region("mcon")
    out = [
        ("nwell", lay.region("nwell")),
        ("pwell", lay.region("pwell") - lay.region("nwell")),
        (dev["nfet_magic"], ngate),
        (dev["pfet_magic"], pgate),
        ("ndiff", lay.region("ndiff") - ngate - ndc),
        ("pdiff", lay.region("pdiff") - pgate - pdc),
        ("ndiffc", ndc),
        ("pdiffc", pdc),
        ("poly", lay.region("poly") - ngate - pgate - pc),
        ("polycont", pc),
        ("locali", lay.region("li1") - mcon),
        ("viali", mcon),
        ("metal1", lay.region("met1")),
    ]
    return [(name, region) for name, region in out if not region.is_empty()]


def rectangles(region: db.Region) -> list[tuple[int, int, int, int]]:
    rects = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise EmitError(f"non-rectangular piece {piece}")
            rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))


def _units(value: int) -> int:
    if value % UNIT:
        raise EmitError(f"{value} nm is off the {UNIT} nm grid")
    return value // UNIT


def _box(box: db.Box) -> str:
    return " ".join(str(_units(v)) for v in (box.left, box.bottom, box.right, box.top))


def write_mag(lay: Layout, cell, rules) -> str:
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name, region in magic_types(lay, rules):
        lines.append(f"<< {name} >>")
        for rect in rectangles(region):
            lines.append("rect " + " ".join(str(_units(v)) for v in rect))

    lines.append("<< labels >>")
    labels = {port: (layer, box) for port, layer, box in lay.labels}
    for number, port in enumerate(cell.ports, start=1):
        if port not in labels:
            raise EmitError(f"{cell.name}: port {port} has no label")
        layer, box = labels[port]
        if port in SUPPLY_CLASS:
            kind = SUPPLY_CLASS[port][1]
        else:
            kind = PORT_CLASS.get(cell.directions.get(port, "B"), "signal bidirectional")
        size = 340 if layer == "li1" else 200
        lines.append(f"flabel {MAGIC_LAYER[layer]} s {_box(box)} 0 FreeSans {size} 0 0 0 {port}")
        lines.append(f"port {number} nsew {kind}")

    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {_units(lay.width)} {_units(lay.height)}")
    lines.append("string LEFclass CORE")
    lines.append("string LEFsite unithd")
    lines.append("string LEFsymmetry X Y")
    for name in sorted(lay.hints):
        boxes = lay.hints[name] if isinstance(lay.hints[name], list) else [lay.hints[name]]
        lines.append(f"string MASKHINTS_{name} " + " ".join(_box(b) for b in boxes))
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"
