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
