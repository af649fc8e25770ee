# Derivation of the single-VDBA filter

import random
from pathlib import Path

import sympy

CASES = Path(__file__).resolve().parent / "cases" / "derivation"

s = sympy.Symbol("s")
K = sympy.Symbol("K", real=True)
gm = sympy.Symbol("gm", positive=True)
Y = sympy.symbols("Y1:6")
G = dict(zip(range(1, 6), sympy.symbols("G1:6", positive=True)))
C = dict(zip(range(1, 5), sympy.symbols("C1:5", positive=True)))
G_equal = sympy.Symbol("G", positive=True)
C_equal = sympy.Symbol("C", positive=True)

NAMES = {"s": s, "K": K, "gm": gm, "G": G_equal, "C": C_equal, "sqrt": sympy.sqrt}
NAMES.update({f"Y{i}": Y[i - 1] for i in range(1, 6)})
NAMES.update({f"G{i}": G[i] for i in G})
NAMES.update({f"C{i}": C[i] for i in C})

# Admittances that an equal-component design sets to G and C
EQUAL = {
    "LP": {G[1]: G_equal, G[2]: G_equal, C[3]: C_equal, C[4]: C_equal},
    "HP": {G[3]: G_equal, G[4]: G_equal, C[1]: C_equal, C[2]: C_equal},
    "BP": {G[1]: G_equal, G[3]: G_equal, G[4]: G_equal, C[2]: C_equal, C[3]: C_equal},
}

# Resistors and capacitors that Table 2 gives each response
PARTS = {
    "LP": ({"R1", "R2"}, {"C3", "C4"}),
    "HP": ({"R3", "R4"}, {"C1", "C2"}),
    "BP": ({"R1", "R3", "R4"}, {"C2", "C3"}),
}


def transfer():
    """Vo/Vin from the node equations and the ideal VDBA of eq. 1."""
    vin, va, vb, vz, vo, iz = sympy.symbols("Vin VA VB Vz Vo Iz")
    vp, vn, ip = vb, 0, 0
    equations = [
        sympy.Eq((vin - va) * Y[0] + (vb - va) * Y[1] + (vo - va) * Y[3], 0),
        sympy.Eq((va - vb) * Y[1] - vb * Y[2] - ip, 0),
        sympy.Eq(iz, gm * (vp - vn)),
        sympy.Eq(vz, iz / Y[4]),
        sympy.Eq(vo, vz),
    ]
    solution = sympy.solve(equations, [va, vb, vz, vo, iz], dict=True)
    if len(solution) != 1:
        raise RuntimeError("the node equations have no single solution")
    gain = sympy.simplify(solution[0][vo] / vin)
    return sympy.factor(gain.subs(gm, K * Y[4]))


def z_gain():
    """Vz/Vp of the ideal VDBA loaded by Y5, which defines K."""
    return gm / Y[4]


def read_cases(path, fields):
    """Lines of a case file split into fields; a missing or short line fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no case file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = [part.strip() for part in line.split("|")]
        if len(parts) != fields or not all(parts[:fields - 1]):
            raise ValueError(f"{path.name}:{number}: expected {fields} fields, got '{line}'")
        rows.append((number, parts))
    if not rows:
        raise ValueError(f"{path.name}: no entries")
    return rows


def parse(text, where):
    """A printed entry as a sympy expression over the known symbols only."""
    try:
        expression = sympy.parse_expr(text, local_dict=dict(NAMES), evaluate=True)
    except Exception as error:
        raise ValueError(f"{where}: cannot read '{text}': {error}") from None
    unknown = {str(symbol) for symbol in expression.free_symbols} - set(NAMES)
    if unknown:
        raise ValueError(f"{where}: unknown symbols {sorted(unknown)} in '{text}'")
    return expression


def read_entries(path=CASES / "paper_entries.txt"):
    entries = {}
    for number, (name, where, text, note) in read_cases(path, 4):
        if name in entries:
            raise ValueError(f"{Path(path).name}:{number}: {name} appears twice")
        entries[name] = (where, parse(text, f"{Path(path).name}:{number}"), note)
    return entries


def agrees(printed, derived, trials=6):
    """True when two expressions are equal for every positive value of their symbols."""
    difference = sympy.simplify(printed - derived)
    if difference == 0:
        return True

    # fall back on exact-enough numbers where simplify leaves a form it cannot close
    symbols = sorted(printed.free_symbols | derived.free_symbols, key=str)
    generator = random.Random(7)
    for _ in range(trials):
        point = {x: sympy.Rational(generator.randint(11, 97), 10) for x in symbols}
        value = complex(sympy.N(difference.subs(point), 30))
        scale = max(1.0, abs(complex(sympy.N(derived.subs(point), 30))))
        if abs(value) > 1e-20 * scale:
            return False
    return True


def monic(gain):
    """Numerator and the coefficients of s and s**0 of a second-order gain."""
    numerator, denominator = sympy.fraction(sympy.together(gain))
    denominator = sympy.Poly(sympy.expand(denominator), s)
    if denominator.degree() != 2:
        raise RuntimeError(f"the denominator is not of second order: {denominator}")
    lead = denominator.coeff_monomial(s**2)
    return (sympy.simplify(sympy.expand(numerator) / lead),
            sympy.simplify(denominator.coeff_monomial(s) / lead),
            sympy.simplify(denominator.coeff_monomial(1) / lead))


def response(gain, entries, kind):
    """Substitute the admittances of Table 2 for one response."""
    choice = {Y[i - 1]: entries[f"table2.{kind}.Y{i}"][1] for i in range(1, 6)}
    return sympy.simplify(gain.subs(choice))


def parameters(gain, kind):
    """w0, Q and H0 of a response, H0 being the gain where the response peaks."""
    numerator, a1, a0 = monic(gain)
    w0 = sympy.sqrt(a0)
    if kind == "LP":
        h0 = numerator / a0
    elif kind == "HP":
        h0 = sympy.Poly(numerator, s).coeff_monomial(s**2)
    else:
        h0 = sympy.Poly(numerator, s).coeff_monomial(s) / a1
    return {"w0": sympy.simplify(w0), "Q": sympy.simplify(w0 / a1), "H0": sympy.simplify(h0)}


def derived_entries(entries):
    """What the derivation gives for every entry of the case file."""
    gain = transfer()
    derived = {"eq2": gain, "eq3": z_gain()}
    for kind in ("LP", "HP", "BP"):
        for i in range(1, 6):
            name = f"table2.{kind}.Y{i}"
            derived[name] = entries[name][1]
    equation = {"LP": "eq4", "HP": "eq5", "BP": "eq6"}
    for kind in ("LP", "HP", "BP"):
        full = response(gain, entries, kind)
        numerator, a1, a0 = monic(full)
        derived[f"{equation[kind]}.numerator"] = numerator
        derived[f"{equation[kind]}.s1"] = a1
        derived[f"{equation[kind]}.s0"] = a0
        if kind == "HP":
            derived["eq5.whole"] = full
        general = parameters(full, kind)
        for column, value in general.items():
            derived[f"table3.{kind}.{column}"] = value
            derived[f"table4.{kind}.{column}"] = sympy.simplify(value.subs(EQUAL[kind]))
    return derived


def compare_entries(entries):
    """Every printed entry against the derivation, as rows of a report."""
    derived = derived_entries(entries)
    missing = sorted(set(derived) - set(entries))
    if missing:
        raise ValueError(f"the case file has no entry for {missing}")
    rows = []
    for name, (where, printed, note) in entries.items():
        if name not in derived:
            raise ValueError(f"no derivation for entry {name}")
        rows.append((name, where, printed, derived[name], agrees(printed, derived[name]), note))
    return rows


def equal_component_set(kind, resistance, capacitance, r5, quality):
    """f0, K and the implied gm of an equal-component set for a wanted Q."""
    if kind in ("LP", "HP"):
        w0 = 1 / (resistance * capacitance)
        k = 3 - 1 / quality
    else:
        w0 = 2**0.5 / (resistance * capacitance)
        k = 5 - 2**0.5 / quality
    return {"f0": w0 / (2 * 3.141592653589793), "K": k, "gm": k / r5}


def compare_sets(path=CASES / "component_sets.txt", tolerance=0.01):
    """Each component set of Tables 7 to 9 against the derived forms."""
    rows = []
    for number, parts in read_cases(path, 11):
        name, where, kind, r, c, r5, f0, q, resistors, capacitors, note = parts
        if kind not in PARTS:
            raise ValueError(f"{Path(path).name}:{number}: unknown response {kind}")
        try:
            r, c, r5, f0, q = (float(value) for value in (r, c, r5, f0, q))
        except ValueError:
            raise ValueError(f"{Path(path).name}:{number}: a value is not a number") from None
        figures = equal_component_set(kind, r, c, r5, q)
        error = figures["f0"] / f0 - 1
        wanted_r, wanted_c = PARTS[kind]
        rows.append({
            "name": name, "where": where, "kind": kind, "f0": figures["f0"],
            "f0_error": error, "f0_agrees": abs(error) <= tolerance,
            "K": figures["K"], "gm": figures["gm"],
            "resistors": set(resistors.split()), "capacitors": set(capacitors.split()),
            "labels_agree": set(resistors.split()) == wanted_r and set(capacitors.split()) == wanted_c,
            "wanted": (wanted_r, wanted_c), "note": note,
        })
    return rows


def report(rows, sets):
    """Lines that list every disagreement, then the component sets."""
    lines = []
    for name, where, printed, derived, same, note in rows:
        if not same:
            lines.append(f"disagrees: {where} ({name}): printed {printed}, derived {derived}; read {note}")
    for row in sets:
        if not row["f0_agrees"]:
            lines.append(f"disagrees: {row['where']}: f0 from R and C is {row['f0']:.4g} Hz, "
                         f"{100 * row['f0_error']:+.2f} % from the printed value")
        if not row["labels_agree"]:
            wanted_r, wanted_c = row["wanted"]
            lines.append(f"labelling: {row['where']}: names {' '.join(sorted(row['resistors']))} and "
                         f"{' '.join(sorted(row['capacitors']))}, where Table 2 gives {row['kind']} "
                         f"{' '.join(sorted(wanted_r))} and {' '.join(sorted(wanted_c))}")
    return lines
