"""Design-rule table used by the generator.

Every value is transcribed from the kit's rule values
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json);
the key is the kit rule name with '.' (the JSON uses '_').  Each rule is defined in the kit's layout
rules document ("SG13G2 Layout Rules") in the section of its layer, SECTIONS by the name's prefix
(`cite('Act.c')` -> "SG13G2 Layout Rules, 5.5 Activ, rule Act.c").  tests/test_01_rules.py compares the
values with the kit file and the sections with the kit's DRC decks (one deck file per section) and rule
list, and fails on any disagreement.
"""

RULES = {
    "grid":   (0.005, "manufacturing grid"),
    "Act.a":  (0.15,  "Activ min width"),
    "Act.b":  (0.21,  "Activ min space"),
    "Act.c":  (0.23,  "Activ extension past gate (S/D)"),
    "Gat.a":  (0.13,  "GatPoly min width (= L of 1.2 V FET)"),
    "Gat.b":  (0.18,  "GatPoly min space"),
    "Gat.c":  (0.18,  "GatPoly endcap past Activ"),
    "Gat.d":  (0.07,  "GatPoly (field) space to Activ"),
    "Gat.e":  (0.09,  "GatPoly min area (um2)"),
    "Cnt.a":  (0.16,  "Cont width (exact)"),
    "Cnt.b":  (0.18,  "Cont space"),
    "Cnt.c":  (0.07,  "Activ enclosure of Cont"),
    "Cnt.d":  (0.07,  "GatPoly enclosure of Cont"),
    "Cnt.e":  (0.14,  "Cont on GatPoly space to Activ"),
    "Cnt.f":  (0.11,  "Cont on Activ space to GatPoly"),
    "Cnt.g1": (0.09,  "pSD space to Cont on nSD-Activ"),
    "Cnt.g2": (0.09,  "pSD overlap of Cont on pSD-Activ"),
    "M1.a":   (0.16,  "Metal1 min width"),
    "M1.b":   (0.18,  "Metal1 min space"),
    "M1.c":   (0.0,   "Metal1 enclosure of Cont"),
    "M1.c1":  (0.05,  "Metal1 endcap enclosure of Cont"),
    "M1.d":   (0.09,  "Metal1 min area (um2)"),
    "M1.e_w": (0.3,   "Metal1 width above which M1.e spacing applies"),
    "V1.a":   (0.19,  "Via1 width (exact)"),
    "V1.b":   (0.22,  "Via1 space"),
    "V1.c":   (0.01,  "Metal1 enclosure of Via1"),
    "V1.c1":  (0.05,  "Metal1 endcap enclosure of Via1"),
    "Mn.a":   (0.2,   "Metal2 min width"),
    "Mn.b":   (0.21,  "Metal2 min space"),
    "Mn.c":   (0.005, "Metal2 enclosure of Via1"),
    "Vn.c1":  (0.05,  "Metal2 endcap enclosure of Via1"),
    "Mn.d":   (0.144, "Metal2 min area (um2)"),
    "NW.c":   (0.31,  "NWell enclosure of P+Activ"),
    "NW.d":   (0.31,  "NWell space to N+Activ"),
    "NW.e":   (0.24,  "NWell enclosure of n+ NWell tie"),
    "pSD.c":  (0.18,  "pSD enclosure of P+Activ in NWell"),
    "pSD.d":  (0.18,  "pSD space to N+Activ in PWell"),
    "pSD.d1": (0.03,  "pSD space to N+Activ in NWell"),
    "pSD.i":  (0.3,   "pSD enclosure of PFET gate"),
    "pSD.j":  (0.3,   "pSD space to NFET gate"),
    "pSD.k":  (0.25,  "pSD min area (um2)"),
}


# the section of the kit's layout rules document that defines the rules of each prefix
SECTIONS = {"grid": ("3.1", "Off-Grid"), "NW": ("5.1", "NWell"), "Act": ("5.5", "Activ"), "Gat": ("5.8", "GatPoly"),
            "pSD": ("5.10", "pSD"), "Cnt": ("5.14", "Cont"), "M1": ("5.16", "Metal1"), "Mn": ("5.17", "Metal(n)"),
            "V1": ("5.19", "Via1"), "Vn": ("5.20", "Via(n)")}
DOCUMENT = "SG13G2 Layout Rules"


def section(name: str):
    """(number, title) of the section of the kit's layout rules that defines rule `name`."""
    return SECTIONS[name.split(".")[0]]


def cite(name: str) -> str:
    n, title = section(name)
    return f"{DOCUMENT}, {n} {title}, rule {name}"


def r(name: str) -> float:
    """Value of a kit rule, by its kit name (e.g. r('M1.b'))."""
    return RULES[name][0]


def kit_rule_file():
    from .kit import pdk_root
    return pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def compare_with_kit(rules=None, kit_values=None):
    """List of disagreements between this table and the kit's rule values file."""
    import json
    rules = RULES if rules is None else rules
    if kit_values is None:
        kit_values = json.loads(kit_rule_file().read_text())["drc_rules"]
    bad = []
    for name, (value, _) in rules.items():
        key = name.replace(".", "_")
        if key not in kit_values:
            bad.append(f"{name}: not in the kit rule file")
        elif abs(float(kit_values[key]) - value) > 1e-9:
            bad.append(f"{name}: obtick {value} != kit {kit_values[key]}")
    return bad
