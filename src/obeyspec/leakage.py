# Collector-substrate leakage of the kit's npn

import ast
import math
import re
from dataclasses import dataclass

from obeyspec import bandgap, kit

# the VBIC card's terms of the collector-substrate diode and their temperature laws
TERMS = ("ibcip", "ncip", "ibcnp", "ncnp", "eais", "eans", "xii", "xin", "tnom")
BOLTZMANN_EV = 8.617333262e-5
OPERATIONS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
              ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
              ast.Pow: lambda a, b: a ** b}


class LeakageError(ValueError):
    pass


@dataclass(frozen=True)
class Leakage:
    """The collector-substrate diode of one device, reverse biased by far more than n VT,
    so that it carries its saturation currents: the ideal one (ibcip, ncip) with the
    activation energy eais and exponent xii, and the non-ideal one (ibcnp, ncnp) with eans
    and xin, each scaled from tnom (C) as the VBIC model scales them."""
    ibcip: float
    ncip: float
    ibcnp: float
    ncnp: float
    eais: float
    eans: float
    xii: float
    xin: float
    tnom: float

    def current(self, celsius):
        """The leakage of one device into the substrate, in amperes."""
        kelvins = float(bandgap.kelvin(celsius))
        ratio = kelvins / float(bandgap.kelvin(self.tnom))
        thermal = BOLTZMANN_EV * kelvins

        def scaled(saturation, ideality, energy, exponent):
            law = ratio ** exponent * math.exp(-energy * (1 - ratio) / thermal)
            return saturation * law ** (1 / ideality)

        return (scaled(self.ibcip, self.ncip, self.eais, self.xii)
                + scaled(self.ibcnp, self.ncnp, self.eans, self.xin))

    def values(self):
        return {name: getattr(self, name) for name in TERMS}


def evaluate(text, names, term):
    """A number or a quoted arithmetic expression of the card, with its parameters by
    lower-case name, since SPICE reads names in any case."""
    source = text.strip().strip("'\"")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise LeakageError(f"the term {term} = {text} is no expression that can be read") \
            from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise LeakageError(f"the term {term} = {text} names {node.id}, which the "
                                   "card does not give")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            inner = value(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise LeakageError(f"the term {term} = {text} divides by 0")
            return OPERATIONS[type(node.op)](left, right)
        raise LeakageError(f"the term {term} = {text} holds something other than numbers, "
                           "parameters and arithmetic")

    try:
        number = value(tree.body)
    except (OverflowError, ZeroDivisionError):
        raise LeakageError(f"the term {term} = {text} is not a finite number") from None
    if not math.isfinite(number):
        raise LeakageError(f"the term {term} = {text} is not a finite number")
    return number


def assignments(text):
    """The name = value pairs of a stretch of SPICE text, by lower-case name."""
    return {name.lower(): value
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", text)}


def card(text, device):
    """The subcircuit's own parameters and its model card's terms, as written."""
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise LeakageError(f"the model file has no subcircuit {device}")
    body = match.group(0)

    # the .param line and its continuations, then the model card's continuations
    head = re.search(r"^\.param\s+(.*?)(?=^\s*[^+\s])", body,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    model = re.search(r"^\.model\s+\S+\s+npn\s*\n((?:\+.*\n?)+)", body,
                      re.IGNORECASE | re.MULTILINE)
    if not model:
        raise LeakageError(f"the subcircuit {device} holds no npn model card")
    return assignments(head.group(1) if head else ""), assignments(model.group(1))


def from_text(model_text, corner_text, device="npn13G2", nx=None):
    """The leakage law of one device from the kit's model file and the corner section's
    parameters, with the subcircuit's own emitter count Nx or the one given."""
    own, terms = card(model_text, device)
    if nx is not None:
        if isinstance(nx, bool) or not isinstance(nx, int) or nx < 1:
            raise LeakageError(f"the emitter count of {device} must be a whole number of 1 "
                               f"or more, not {nx!r}")
        if "nx" not in own:
            raise LeakageError(f"the subcircuit {device} has no parameter Nx to set")
        own = dict(own, nx=str(nx))
    names = {}
    for source in (assignments("\n".join(re.findall(r"^\s*\.param\s+(.*)$", corner_text,
                                                       re.IGNORECASE | re.MULTILINE))), own):
        for name, value in source.items():
            names[name] = evaluate(value, names, name)
    values = {}
    for term in TERMS:
        if term not in terms:
            raise LeakageError(f"the npn card of {device} lacks the term {term}")
        values[term] = evaluate(terms[term], names, term)
    for term in ("ibcip", "ibcnp"):
        if values[term] < 0:
            raise LeakageError(f"the term {term} of {device} is negative ({values[term]:g})")
    for term in ("ncip", "ncnp"):
        if values[term] <= 0:
            raise LeakageError(f"the term {term} of {device} must be above 0 "
                               f"({values[term]:g})")
    return Leakage(**values)


def section_text(library_text, section):
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise LeakageError(f"the corner library has no section {section}")
    return match.group(1)


def from_kit(kit_root, corner, device="npn13G2", nx=None):
    """The leakage law at one HBT corner, from the kit's own files."""
    section = kit.hbt_section(kit_root, corner)
    corner_text = section_text(kit.hbt_library(kit_root).read_text(errors="replace"), section)
    model_text = (kit.models_folder(kit_root) / kit.HBT_MODELS).read_text(errors="replace")
    return from_text(model_text, corner_text, device, nx)
