"""SG13G2 GDS layers (name -> (layer, datatype)), as in the kit's sg13g2.lyp."""

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}


def ld(name: str) -> dict:
    """gdstk keyword arguments for a layer name."""
    layer, dt = LAYERS[name]
    return {"layer": layer, "datatype": dt}


def compare_with_kit(layers=None):
    """Disagreements between LAYERS and the kit's sg13g2.lyp ('<name>.drawing' or '<name>')."""
    import re
    from .kit import pdk_root
    layers = LAYERS if layers is None else layers
    text = (pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text))
    bad = []
    for name, (l, d) in layers.items():
        key = name if "." in name else f"{name}.drawing"
        if name == "prBoundary":
            key = "prBoundary.boundary"
        if kit.get(key) != f"{l}/{d}":
            bad.append(f"{name}: obtick {l}/{d} != kit {key} {kit.get(key)}")
    return bad
