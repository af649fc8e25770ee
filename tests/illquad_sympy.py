# illquad against the sympy derivation

import json
import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import sympy

import derivation as d

TOLERANCE = 1e-3
KINDS = {"lp": "LP", "hp": "HP", "bp": "BP"}
FIGURES = ("f0", "q", "gain_db")


class GarbledInput(ValueError):
    """An illquad JSON that cannot be checked."""


@dataclass
class Row:
    name: str
    derived: float
    printed: float

    @property
    def error(self):
        """Relative error of illquad's figure against the derived one."""
        if not (math.isfinite(self.derived) and math.isfinite(self.printed)) or self.derived == 0:
            return math.nan
        return self.printed / self.derived - 1


@dataclass
class Comparison:
    name: str
    response: str
    tolerance: float
    rows: list = field(default_factory=list)

    def misses(self):
        return [row for row in self.rows if not abs(row.error) <= self.tolerance]

    @property
    def agrees(self):
        return not self.misses()

    def summary(self):
        return ", ".join(f"{row.name} {100 * row.error:+.3g} %" for row in self.rows)


@lru_cache(maxsize=None)
def symbolic_response(kind):
    """Vo/Vin with the admittances of Table 2 for one response."""
    return d.response(transfer(), d.read_entries(), kind)


@lru_cache(maxsize=None)
def transfer():
    return d.transfer()


def load(source):
    """The JSON of one illquad size run and a name for messages."""
    if isinstance(source, dict):
        return source, "<dict>"
    path = Path(source)
    if not path.is_file():
        raise FileNotFoundError(f"no illquad JSON {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GarbledInput(f"{path.name}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise GarbledInput(f"{path.name}: not a JSON object")
    return data, path.name


def number(table, key, where, positive=False):
    """A finite number of a JSON object, or a garbled-input error."""
    if not isinstance(table, dict) or key not in table:
        raise GarbledInput(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GarbledInput(f"{where}: {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise GarbledInput(f"{where}: {key} is not positive: {value!r}")
    return float(value)


def read(data, name):
    """Response, components, K, gm and the predicted figures of a run."""
    if data.get("illquad") != "size":
        raise GarbledInput(f"{name}: not the output of illquad size (illquad is {data.get('illquad')!r})")
    response = data.get("response")
    if response not in KINDS:
        raise GarbledInput(f"{name}: unknown response {response!r} (lp, hp or bp)")
    kind = KINDS[response]

    # check the components against Table 2
    parts = data.get("components")
    if not isinstance(parts, dict):
        raise GarbledInput(f"{name}: no components")
    resistors, capacitors = d.PARTS[kind]
    wanted = resistors | capacitors | {"R5"}
    missing = sorted(wanted - set(parts))
    if missing:
        raise GarbledInput(f"{name}: {response} has no component {' '.join(missing)}")
    foreign = sorted(set(parts) - wanted)
    if foreign:
        raise GarbledInput(f"{name}: {' '.join(foreign)} not among the components Table 2 gives {response}")
    components = {part: number(parts, part, f"{name}: component", positive=True) for part in sorted(wanted)}

    gain = number(data, "K", name)
    gm = number(data, "gm", name, positive=True)
    predicted = data.get("predicted")
    if not isinstance(predicted, dict):
        raise GarbledInput(f"{name}: no predicted figures")
    figures = {key: number(predicted, key, f"{name}: predicted") for key in FIGURES}
    return kind, components, gain, gm, figures


def real(value):
    """A sympy number as a float; NaN when it is complex or unbounded."""
    value = complex(sympy.N(value, 30))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        return math.nan
    if abs(value.imag) > 1e-12 * abs(value.real):
        return math.nan
    return value.real


def derive(kind, components, gain):
    """f0, Q and the linear gain H0 from the transfer function with the values put in."""
    values = {d.K: sympy.Float(gain, 30)}
    for part, value in components.items():
        index = int(part[1:])
        if part.startswith("R"):
            values[d.G[index]] = 1 / sympy.Float(value, 30)
        else:
            values[d.C[index]] = sympy.Float(value, 30)
    numeric = symbolic_response(kind).subs(values)
    left = numeric.free_symbols - {d.s}
    if left:
        raise RuntimeError(f"{kind} response still holds {sorted(map(str, left))} after the values went in")
    figures = d.parameters(numeric, kind)
    return {"f0": real(figures["w0"] / (2 * sympy.pi)), "q": real(figures["Q"]), "gain": abs(real(figures["H0"]))}


def compare(source, tolerance=TOLERANCE):
    """illquad's predicted f0, Q, gain and its K against the derivation.

    The gain is compared as a linear ratio: 10**(gain_db/20) against |H0|, where H0 is the passband
    gain of LP and HP and the gain at f0 of BP. K is compared with gm*R5.
    """
    data, name = load(source)
    kind, components, gain, gm, predicted = read(data, name)
    derived = derive(kind, components, gain)
    comparison = Comparison(name, kind, tolerance)
    comparison.rows = [
        Row("f0", derived["f0"], predicted["f0"]),
        Row("q", derived["q"], predicted["q"]),
        Row("gain", derived["gain"], 10 ** (predicted["gain_db"] / 20)),
        Row("K", gm * components["R5"], gain),
    ]
    return comparison
