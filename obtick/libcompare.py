"""Read a Liberty file into flat numbers; compare a committed corner with its regeneration, line by line.

`flatten(text)` gives {key: float} with keys such as
``obt_div2_1/Q/timing(CLK,rising_edge)/cell_rise[3][4]``; `skeleton(text)` is the text with every
number replaced by ``#`` (the structure, names and attributes that are not numbers).
"""
import math
import re

from . import spec

NUM = re.compile(r"(?<![\w.])[-+]?(?:nan|\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)(?![\w.])")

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


def skeleton(text):
    """The text with every number masked (the structure, names and attributes that are not numbers)."""
    return NUM.sub("#", text)


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)


def parse(text):
    """Nested groups: each group is (name, [args], [children]); an attribute is (name, value) or
    (name, [args]) for complex attributes.  ValueError (one line) on a text cut short or a stray '}'."""
    try:
        return _parse(_tokens(text))
    except IndexError:
        raise ValueError("the text ends inside a group, an attribute or an argument list (cut short)") from None


def _parse(toks):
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
                    if pos >= len(toks):
                        raise ValueError(f"the text ends inside group {name} ({', '.join(args)}) (cut short)")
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
    if pos < len(toks):
        raise ValueError(f"Liberty syntax: a '}}' with no group open (token {pos})")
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
    """{key: float} of every number of every cell; ValueError (one line) when the text does not parse, holds
    no library group or no cell, or a table's values do not fill it."""
    lib = [g for g in parse(text) if len(g) == 3 and g[0] == "library"]
    if not lib:
        raise ValueError("no library group")
    flat = {}
    cells = [item for item in lib[0][2] if len(item) == 3 and item[0] == "cell"]
    if not cells:
        raise ValueError(f"library {lib[0][1][0] if lib[0][1] else ''} holds no cell group")
    for item in cells:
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
                if len(rows) != 1 or isinstance(rows[0][1], str):
                    raise ValueError(f"table {prefix}/{name} has {len(rows)} values attributes, not one")
                vals = [_floats([a]) for a in rows[0][1]]
                idx = {c[0]: len(_floats(c[1])) for c in sub if c[0] in ("index_1", "index_2") and not isinstance(c[1], str)}
                want = (idx.get("index_2") and idx.get("index_1"), idx.get("index_2") or idx.get("index_1"))
                if not vals or len({len(r) for r in vals}) != 1 or (want[1] and len(vals[0]) != want[1]) \
                        or (want[0] and len(vals) != want[0]):
                    raise ValueError(f"table {prefix}/{name}: {len(vals)} rows of {sorted({len(r) for r in vals})} "
                                     f"values do not fill its index ({idx or 'the template'})")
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


# What CI's compare of a regenerated corner with the committed one leaves out (regen_differences): the
# header's Run line (the command, day and commit of the run: provenance, not content), and in its Made line
# the counts of ngspice runs and time points and the note that the searches were seeded (CI's run seeds each
# search with the committed value and so simulates fewer runs than the unseeded run that wrote the file).
RUN_LINE = re.compile(r"^ Run: .*$", re.M)
MADE_LINE = re.compile(r"^ Made: .*$", re.M)
MADE_COUNTS = re.compile(r"\b\d+ ngspice runs, \d+ time points\b")
SEEDED_NOTE = "; searches seeded from the committed values"


def comparable(text):
    """The lines of a Liberty text as CI compares them: the Run line out, the Made line's counts masked."""
    text = RUN_LINE.sub(" Run: (not compared)", text, count=1)
    text = MADE_LINE.sub(lambda m: MADE_COUNTS.sub("# ngspice runs, # time points", m.group(0)).replace(
        SEEDED_NOTE, ""), text, count=1)
    return text.splitlines()


def cell_names(text):
    return re.findall(r"^  cell \((\S+)\) \{$", text, re.M)


def regen_differences(committed, regenerated):
    """Every difference between a committed corner and its regeneration, one line each: the verdict is
    that every line is equal but for the exclusions of `comparable`.  A text that does not parse as Liberty,
    a cell group in one text only, every number that differs (by its key, both values), and every other line
    that differs are named; an empty list means equal."""
    a, b = comparable(committed), comparable(regenerated)
    out = []
    flats = {}
    for what, text in (("committed", committed), ("regenerated", regenerated)):
        try:
            flats[what] = flatten(text)
        except (ValueError, IndexError) as e:
            out.append(f"the {what} file does not parse as Liberty: {type(e).__name__}: {e}")
        if not MADE_LINE.search(text) or not RUN_LINE.search(text):
            out.append(f"the {what} file has no Made or no Run line in its header")
    ca, cb = cell_names(committed), cell_names(regenerated)
    out += [f"cell {c}: in the committed file, not in the regenerated one" for c in ca if c not in cb]
    out += [f"cell {c}: in the regenerated file, not in the committed one" for c in cb if c not in ca]
    named = set()
    if len(flats) == 2:
        fa, fb = flats["committed"], flats["regenerated"]
        both = [c for c in ca if c in cb]
        for k in sorted(set(fa) | set(fb)):
            if k.split("/", 1)[0] not in both:
                continue
            x, y = fa.get(k), fb.get(k)
            if x is None or y is None:
                out.append(f"{k}: {'only in the regenerated file' if x is None else 'only in the committed file'}")
            elif not (x == y or math.isnan(x) and math.isnan(y)):
                out.append(f"{k}: committed {x:.6g}, regenerated {y:.6g}")
            else:
                continue
            named.add(k.split("/", 1)[0])
    # every block of lines that differs (numbers above by key; here also a comment, a name, a spelling)
    if a != b:
        import difflib
        for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes():
            if tag == "equal":
                continue
            where = (f"committed line{'s' if i2 - i1 > 1 else ''} {i1 + 1}{'-' + str(i2) if i2 - i1 > 1 else ''}"
                     if i2 > i1 else f"nothing in the committed file after line {i1}")
            cell = next((m.group(1) for m in (re.match(r"  cell \((\S+)\) \{$", x) for x in reversed(a[:i1 + 1]))
                         if m), None)
            where += f" (in cell {cell})" if cell else " (in the header)"
            first_a = repr(a[i1].strip()) if i2 > i1 else "-"
            first_b = repr(b[j1].strip()) if j2 > j1 else "nothing"
            out.append(f"{where} {'differ' if i2 - i1 > 1 else 'differs'}: {tag} ({i2 - i1} committed, "
                       f"{j2 - j1} regenerated line(s)); committed {first_a}, regenerated {first_b}")
    return out


# ------------------------------------------------------------------------------------------------
SMOOTH = spec.get("liberty.smooth_max")   # an NLDM entry may differ from what its neighbours predict by at most this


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
