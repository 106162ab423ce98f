"""Read a Liberty file into flat numbers, and compare two of them within the stated tolerances.

`flatten(text)` gives {key: float} with keys such as
``obt_div2_1/Q/timing(CLK,rising_edge)/cell_rise[3][4]``; `skeleton(text)` is the text with every
number replaced by ``#`` (the structure, names and attributes that are not numbers).
"""
import math
import re

NUM = re.compile(r"(?<![\w.])[-+]?(?:nan|\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)(?![\w.])")

# Regeneration tolerance: |new - committed| <= max(REL * |committed|, ABS), per quantity.
# Delays and transitions: 2 % or 2 ps (a re-run in a different batch moves the time steps; measured
# differences stay below 1 %).  Pulse widths and constraints: two search grid steps (charlib.char.step; a
# search runs on a grid of range/512).  Energies: 5 %
# (the smallest are differences of two supply integrals).  A halved delay is off by 50 %.
TOL = {
    "time": (0.02, 0.002),
    "constraint": (0.02, 0.024),
    "energy": (0.05, 0.0005),
    "cap": (0.02, 1e-5),
    "leak": (0.02, 1.0),
    "other": (0.0, 1e-9),
}


def kind(key):
    last = key.rsplit("/", 1)[-1].split("[")[0]
    if last in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        return "time"
    if last in ("rise_constraint", "fall_constraint"):
        return "constraint"
    if last in ("rise_power", "fall_power"):
        return "energy"
    if "capacitance" in last:
        return "cap"
    if "leakage" in last or last == "value":
        return "leak"
    return "other"


# A cell comment that a min_pulse_width or constraint search wrote (liberty.cell_model: where pass/fail is not
# monotonic); a run that searched nothing (the CI sample) cannot write it.
SEARCH_NOTE = re.compile(r"^[ \t]*/\* search: .*\*/[ \t]*\n", re.M)


def skeleton(text, searched=True):
    """The text with every number masked; the header's 'Made:' and 'Run:' lines (how, by what command, on
    which day and commit the file was characterized: liberty.made_line, run_line) are provenance, not content,
    and are left out, and so are the search notes unless
    `searched` (both texts come from runs that searched)."""
    text = re.sub(r"^ (Made|Run): .*\n", "", text, count=2, flags=re.M)
    return NUM.sub("#", text if searched else SEARCH_NOTE.sub("", text))


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)


def parse(text):
    """Nested groups: each group is (name, [args], [children]); an attribute is (name, value) or
    (name, [args]) for complex attributes."""
    toks = _tokens(text)
    pos = 0

    def group_body():
        nonlocal pos
        items = []
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                items.append((name, " ".join(val).strip('"')))
            elif toks[pos] == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if toks[pos] == "{":
                    pos += 1
                    body = group_body()
                    pos += 1
                    items.append((name, args, body))
                else:
                    if toks[pos] == ";":
                        pos += 1
                    items.append((name, args))
            else:
                raise ValueError(f"Liberty syntax near token {pos}: {name} {toks[pos]}")
        return items

    items = group_body()
    return items


def _floats(args):
    out = []
    for a in args:
        for x in a.split(","):
            x = x.strip()
            if x:
                out.append(float(x))
    return out


def flatten(text):
    lib = [g for g in parse(text) if len(g) == 3 and g[0] == "library"]
    if not lib:
        raise ValueError("no library group")
    flat = {}
    for item in lib[0][2]:
        if len(item) == 3 and item[0] == "cell":
            _flat_group(item[2], item[1][0], flat)
    return flat


def _label(item, siblings_seen):
    name, args, body = item
    attrs = {c[0]: c[1] for c in body if len(c) == 2 and isinstance(c[1], str)}
    if name == "pin":
        return args[0]
    if name == "timing":
        lab = f"timing({attrs.get('related_pin', '')},{attrs.get('timing_type', '')})"
    elif name == "internal_power":
        lab = f"power({attrs.get('related_pin', '')},{attrs.get('when', '')})"
    elif name == "leakage_power":
        lab = f"leakage({attrs.get('when', '')})"
    else:
        lab = name + (f"({','.join(args)})" if args else "")
    n = siblings_seen.get(lab, 0)
    siblings_seen[lab] = n + 1
    return lab if n == 0 else f"{lab}#{n}"


def _flat_group(body, prefix, flat):
    seen = {}
    for item in body:
        if len(item) == 3:
            name, args, sub = item
            if name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                        "fall_power", "rise_constraint", "fall_constraint"):
                rows = [c for c in sub if c[0] == "values"]
                vals = [_floats([a]) for a in rows[0][1]] if rows else []
                for i, row in enumerate(vals):
                    for j, v in enumerate(row):
                        flat[f"{prefix}/{name}[{i}][{j}]"] = v
                continue
            _flat_group(sub, f"{prefix}/{_label(item, seen)}", flat)
        elif isinstance(item[1], str):
            try:
                flat[f"{prefix}/{item[0]}"] = float(item[1])
            except ValueError:
                pass
        else:
            for k, v in enumerate(_floats(item[1])):
                flat[f"{prefix}/{item[0]}[{k}]"] = v


def close(key, new, old):
    rel, ab = TOL[kind(key)]
    return abs(new - old) <= max(rel * abs(old), ab)


def compare(committed, regenerated, searched=True):
    """Differences between two Liberty texts: structure (after masking numbers; the search notes only if
    `searched`: the regenerated run searched every min_pulse_width and constraint) and every number the
    regenerated text has (nan in it means 'not re-simulated').  Returns a list of one-line strings."""
    out = []
    a, b = skeleton(committed, searched), skeleton(regenerated, searched)
    if a != b:
        a, b = a.splitlines(), b.splitlines()
        for n, (x, y) in enumerate(zip(a, b), 1):
            if x != y:
                out.append(f"structure differs at line {n}: committed '{x.strip()}' vs regenerated '{y.strip()}'")
                break
        else:
            out.append(f"structure differs: {len(a)} vs {len(b)} lines")
    fa, fb = flatten(committed), flatten(regenerated)
    checked = 0
    for k, v in fb.items():
        if math.isnan(v):
            continue
        if k not in fa:
            out.append(f"{k}: missing from the committed file")
            continue
        checked += 1
        if not close(k, v, fa[k]):
            rel, ab = TOL[kind(k)]
            out.append(f"{k}: committed {fa[k]:.6g}, regenerated {v:.6g} (tolerance {rel:.0%} or {ab:g})")
    if checked == 0:
        out.append("no number was compared")
    return out


# ------------------------------------------------------------------------------------------------
SMOOTH = 0.30   # an NLDM entry may differ from the value its neighbours predict by at most 30 %


def tables(text):
    """{key prefix: 2-D list} of every NLDM delay/transition table."""
    fa = flatten(text)
    out = {}
    for k, v in fa.items():
        m = re.match(r"(.*/(?:cell_rise|cell_fall|rise_transition|fall_transition))\[(\d+)\]\[(\d+)\]$", k)
        if m:
            out.setdefault(m.group(1), {})[(int(m.group(2)), int(m.group(3)))] = v
    res = {}
    for k, d in out.items():
        ni = max(i for i, _ in d) + 1
        nj = max(j for _, j in d) + 1
        res[k] = [[d[(i, j)] for j in range(nj)] for i in range(ni)]
    return res


def rough_entries(text, axes):
    """Entries of delay/transition tables that their neighbours do not predict within SMOOTH: each entry
    is predicted along the load axis (linear through the two nearest other loads; delay is close to linear
    in load) and must agree with it, or failing that with the same prediction along the slew axis."""
    sl, ld = axes["slew"], axes["load"]
    bad = []
    for key, t in tables(text).items():
        for i in range(len(t)):
            for j in range(len(t[0])):
                preds = [_predict([t[i][jj] for jj in range(len(ld))], ld, j),
                         _predict([t[ii][j] for ii in range(len(sl))], sl, i)]
                if not any(abs(t[i][j] - p) <= SMOOTH * abs(p) for p in preds):
                    bad.append(f"{key}[{i}][{j}] = {t[i][j]:.4g}, neighbours predict "
                               f"{preds[0]:.4g} (load) / {preds[1]:.4g} (slew)")
    return bad


def _predict(vals, axis, k):
    """Value at axis[k] from the line through the two nearest other points."""
    others = sorted((abs(axis[m] - axis[k]), m) for m in range(len(axis)) if m != k)[:2]
    (_, a), (_, b) = others
    return vals[a] + (vals[b] - vals[a]) * (axis[k] - axis[a]) / (axis[b] - axis[a])
