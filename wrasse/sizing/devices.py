"""Input adapter device models"""

import ast
import math
import operator
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..pdk import Kit, KitError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("res_typ", "res_wcs", "res_bcs")

# Model files, in the kit's models folder
MOS_VALUES = "sg13g2_moslv_mismatch.lib"
MOS_MISMATCH = "sg13g2_moslv_mod_mismatch.lib"
RES_CORNERS = "cornerRES.lib"
RES_MODEL = "resistors_mod.lib"
RES_MISMATCH = "resistors_mod_mismatch.lib"
CAP_CORNERS = "cornerCAP.lib"
CAP_MODEL = "capacitors_mod.lib"

# r3_cmc parameters that this model takes as zero; a kit that sets one fails
ZERO_ASSUMED = ("xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc1l", "tc2l", "tc1w", "tc2w",
                "tc1wl", "tc2wl", "cja", "cjp", "nsig_rsh", "nsig_w", "nsig_l")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s'=]+)")
TERNARY = re.compile(r"\(([^()?:]+)\?([^()?:]+):([^()?:]+)\)")
DRAW = re.compile(r"^(a?gauss)\((.*)\)$", re.IGNORECASE)

BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
          ast.Div: operator.truediv, ast.Pow: operator.pow}
UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}
COMPARE = {ast.Gt: operator.gt, ast.GtE: operator.ge, ast.Lt: operator.lt, ast.LtE: operator.le,
           ast.Eq: operator.eq, ast.NotEq: operator.ne}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "max": max, "min": min}


class ModelError(KitError):
    """A kit model file is missing, garbled or outside what this model covers."""


@dataclass(frozen=True)
class Mismatch:
    """Pelgrom coefficients of one MOS device, as the kit's mismatch models draw them."""
    device: str
    a_vt: float          # V um, sigma of VT times sqrt(m W L)
    a_beta: float        # um, relative sigma of beta times sqrt(m W L)
    sigma_width: float   # um, absolute, drawn once per instance
    sigma_length: float  # um, absolute, drawn once per instance


@dataclass(frozen=True)
class Bar:
    """One straight rppd bar at one corner and temperature."""
    width: float        # um, drawn
    length: float       # um, drawn
    corner: str
    temperature: float  # degC
    body: float         # Ohm
    ends: float         # Ohm, both contact heads
    capacitance: float  # F, to the substrate terminal, half at each end

    @property
    def resistance(self):
        return self.body + self.ends


@dataclass(frozen=True)
class Plate:
    """One cap_cmim plate at one corner and temperature."""
    width: float        # um, drawn
    length: float       # um, drawn
    corner: str
    temperature: float  # degC
    capacitance: float  # F, between the plates


# Model file reading
def number(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"garbled parameter line in {where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def statements(path):
    """(line number, text) of each statement, with '+' lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"kit model file {path} is missing")
    return _statements(str(path), path.read_text())


@lru_cache(maxsize=64)
def _statements(name, text):
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        # Drop trailing comments, none of the kit's quoted values holds a ';'
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ModelError(f"garbled parameter line in {name} line {line_number}: "
                                 "continuation without a statement")
            start, before = found[-1]
            found[-1] = (start, before + " " + line[1:].strip())
        else:
            found.append((line_number, line))
    return tuple(found)


def pairs(text, lead, where):
    """The name=value pairs after the first lead words, names and values in lower case."""
    words = text.split(None, lead)
    rest = words[lead] if len(words) > lead else ""
    found = {}
    position = 0
    for match in PAIR.finditer(rest):
        if rest[position:match.start()].strip():
            break
        found[match.group(1).lower()] = match.group(2).strip("'").lower()
        position = match.end()
    if rest[position:].strip():
        raise ModelError(f"garbled parameter line in {where}: '{rest[position:].strip()}'")
    return found


def block(path, opening, closing):
    """The statements from the first whose lower-case words start with opening to closing."""
    found = None
    for line_number, text in statements(path):
        words = text.lower().split()
        if found is None:
            if words[:len(opening)] == list(opening):
                found = [(line_number, text)]
            continue
        if words[:len(closing)] == list(closing):
            return found
        found.append((line_number, text))
    if found is None:
        raise ModelError(f"{path} has no '{' '.join(opening)}'")
    raise ModelError(f"{path}: '{' '.join(opening)}' has no '{' '.join(closing)}'")


def evaluate(text, names, where):
    """Value of an ngspice parameter expression over known names."""
    # Turn 'a ? b : c' into Python's conditional
    source = text
    while TERNARY.search(source):
        source = TERNARY.sub(r"((\2) if (\1) else (\3))", source)
    try:
        tree = ast.parse(source.strip(), mode="eval")
    except SyntaxError:
        raise ModelError(f"garbled expression '{text}' in {where}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ModelError(f"unknown name '{node.id}' in '{text}' ({where})")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARE:
            return float(COMPARE[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        if isinstance(node, ast.IfExp):
            return walk(node.body) if walk(node.test) else walk(node.orelse)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](*[walk(argument) for argument in node.args])
        raise ModelError(f"unsupported expression '{text}' in {where}")

    try:
        return walk(tree)
    except (ZeroDivisionError, ValueError, OverflowError) as problem:
        raise ModelError(f"cannot evaluate '{text}' in {where}: {problem}") from None


def arguments(text):
    """Split a call's arguments at top-level commas."""
    found, depth, start = [], 0, 0
    for index, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            found.append(text[start:index])
            start = index + 1
    found.append(text[start:])
    return found


def draw(text, names, where):
    """(mean, standard deviation) of an agauss or gauss parameter."""
    match = DRAW.match(text.strip())
    parts = arguments(match.group(2)) if match else []
    if len(parts) != 3:
        raise ModelError(f"expected agauss(nom, var, sigma) or gauss(nom, var, sigma) in {where}, "
                         f"found '{text}'")
    nominal, variation, sigma = (evaluate(part, names, where) for part in parts)
    if sigma <= 0:
        raise ModelError(f"'{text}' in {where} draws with no spread")
    # ngspice: agauss has standard deviation var/sigma, gauss nom*var/sigma
    if match.group(1).lower() == "agauss":
        return nominal, variation / sigma
    return nominal, abs(nominal) * variation / sigma


def section_params(path, name):
    """Numeric .param values of one .LIB section."""
    found = {}
    for line_number, text in block(path, (".lib", name), (".endl",))[1:]:
        if text.lower().startswith(".param"):
            where = f"{path} line {line_number}"
            for key, value in pairs(text, 1, where).items():
                found[key] = number(value, where)
    return found


def section_values(path, name):
    """.param values of one .LIB section, each an expression of numbers."""
    found = {}
    for line_number, text in block(path, (".lib", name), (".endl",))[1:]:
        if text.lower().startswith(".param"):
            where = f"{path} line {line_number}"
            for key, value in pairs(text, 1, where).items():
                found[key] = evaluate(value, found, where)
    return found


def sections(path):
    """Names of the .LIB sections of a corner file."""
    return [text.split()[1].lower() for _, text in statements(path)
            if text.lower().startswith(".lib ") and len(text.split()) == 2]


class Models:
    """The kit's MOS and rppd models that the adapter estimates need, read on first use."""

    def __init__(self, folder=None):
        self.folder = Path(folder) if folder is not None else Kit().models
        self._mismatch = {}
        self._found = {}

    def _cached(self, key, reading):
        """A value read once for each set of arguments."""
        if key not in self._found:
            self._found[key] = reading()
        return self._found[key]

    def path(self, name):
        return self.folder / name

    # MOS mismatch
    def mismatch(self, device):
        """A_VT, A_beta and the edge sigmas of sg13_lv_nmos or sg13_lv_pmos."""
        if device not in MOS:
            raise ModelError(f"unknown MOS device '{device}': use one of {', '.join(MOS)}")
        if device not in self._mismatch:
            self._mismatch[device] = self._read_mismatch(device)
        return self._mismatch[device]

    def _read_mismatch(self, device):
        values_path = self.path(MOS_VALUES)
        values = {}
        for line_number, text in statements(values_path):
            if not text.lower().startswith(".param"):
                raise ModelError(f"garbled parameter line in {values_path} line {line_number}: '{text}'")
            where = f"{values_path} line {line_number}"
            for key, value in pairs(text, 1, where).items():
                values[key] = number(value, where)
        model_path = self.path(MOS_MISMATCH)
        body = block(model_path, (".subckt", device), (".ends",))
        line_number, header = body[0]
        defaults = {key: number(value, f"{model_path} line {line_number}")
                    for key, value in pairs(header, 6, f"{model_path} line {line_number}").items()}
        # Collect every variant of the instance's draws, which must agree
        draws = {}
        for line_number, text in body[1:]:
            if not text.lower().startswith("n"):
                continue
            for key, value in pairs(text, 6, f"{model_path} line {line_number}").items():
                if key in ("delvto", "factuo", "w", "l"):
                    draws.setdefault(key, set()).add(value)
        for key in ("delvto", "factuo", "w", "l"):
            if len(draws.get(key, ())) != 1:
                raise ModelError(f"{model_path}: {device} has {len(draws.get(key, ()))} different "
                                 f"'{key}' draws, expected one")
        where = f"{model_path} ({device})"

        def spread(key, area_scaled):
            # Evaluate at 1 um2 and at a 16 um2 device to read the coefficient and its scaling
            text = next(iter(draws[key]))
            unit = dict(defaults, **values, m=1.0, w=1e-6, l=1e-6)
            large = dict(defaults, **values, m=4.0, w=2e-6, l=2e-6)
            _, small_sigma = draw(text, unit, where)
            _, large_sigma = draw(text, large, where)
            expected = small_sigma / 4 if area_scaled else small_sigma
            if not math.isclose(large_sigma, expected, rel_tol=1e-9):
                scaling = "1/sqrt(m W L)" if area_scaled else "no size"
                raise ModelError(f"{where}: the '{key}' draw does not scale with {scaling}")
            return small_sigma

        return Mismatch(device=device,
                        a_vt=spread("delvto", True),
                        a_beta=spread("factuo", True),
                        sigma_width=spread("w", False) * 1e6,
                        sigma_length=spread("l", False) * 1e6)

    def current_sigma(self, device, gm_id, width, length, count=1):
        """Relative sigma of a MOS current source's current at fixed bias.

        width and length are one instance's drawn sizes in um, count its m. The
        area term is sqrt((gm_id A_VT)^2 + A_beta^2) / sqrt(m W L). The kit also
        draws W and L once per instance, which adds sigma_W/W and sigma_L/L
        unscaled by m.
        """
        for name, value in (("gm_id", gm_id), ("width", width), ("length", length), ("count", count)):
            if not value > 0:
                raise ValueError(f"{name} must be positive, got {value}")
        coefficients = self.mismatch(device)
        area = math.hypot(gm_id * coefficients.a_vt, coefficients.a_beta) / math.sqrt(count * width * length)
        edges = math.hypot(coefficients.sigma_width / width, coefficients.sigma_length / length)
        return math.hypot(area, edges)

    # rppd
    def _rppd(self, file_name, width, length, corner):
        """Instance and model values of an rppd bar, evaluated as ngspice would."""
        if not (width > 0 and length > 0):
            raise ValueError(f"bar width and length must be positive, got {width} x {length} um")
        corners_path = self.path(RES_CORNERS)
        known = [name for name in sections(corners_path)
                 if "rsh_rppd" in section_params(corners_path, name)]
        if corner not in known:
            raise ModelError(f"unknown rppd corner '{corner}': {corners_path} has {', '.join(known)}")
        names = section_params(corners_path, corner)
        path = self.path(file_name)
        body = block(path, (".subckt", "rppd"), (".ends",))
        instance = model = None
        for line_number, text in body[1:]:
            where = f"{path} line {line_number}"
            lowered = text.lower()
            if lowered.startswith(".param"):
                # Evaluate the subcircuit's parameters in order, with the bar's size
                for key, value in pairs(text, 1, where).items():
                    names[key] = evaluate(value, names, where)
                    if key == "w":
                        names["w"] = width * 1e-6
                    if key == "l":
                        names["l"] = length * 1e-6
            elif lowered.startswith("n"):
                instance = (pairs(text, 6, where), where)
            elif lowered.startswith(".model"):
                model = (pairs(text, 3, where), where)
        if instance is None or model is None:
            raise ModelError(f"{path}: rppd has no r3_cmc instance or model")
        instance_values = {key: value for key, value in instance[0].items() if not key.startswith("nsmm")}
        evaluated_instance = {key: evaluate(value, names, instance[1]) for key, value in instance_values.items()}
        evaluated_model = {key: evaluate(value, names, model[1]) for key, value in model[0].items()}
        for key in ZERO_ASSUMED:
            if evaluated_model.get(key, 0.0) != 0.0:
                raise ModelError(f"{model[1]}: rppd sets {key}, which this model takes as zero")
        if evaluated_instance.get("m", 1.0) != 1.0:
            raise ModelError(f"{instance[1]}: rppd passes m other than 1")
        # r3_cmc heats itself unless the instance sets sw_et=0
        if evaluated_instance.get("sw_et", 1.0) != 0.0:
            raise ModelError(f"{instance[1]}: rppd turns self-heating on, which this model leaves out")
        missing = [key for key in ("w", "l") if key not in evaluated_instance]
        missing += [key for key in ("rsh",) if key not in evaluated_model]
        if missing:
            raise ModelError(f"{path}: rppd sets no {', '.join(missing)}")
        return instance[0], evaluated_instance, evaluated_model, instance[1]

    def bar(self, width, length, corner="res_typ", temperature=27.0):
        """Resistance and capacitance of a straight rppd bar, from the kit's r3_cmc values."""
        return self._cached(("bar", width, length, corner, temperature),
                            lambda: self._bar(width, length, corner, temperature))

    def _bar(self, width, length, corner, temperature):
        _, instance, model, _ = self._rppd(RES_MODEL, width, length, corner)
        # Same steps as r3_cmc's initializeInstance
        width_model = instance["w"] * 1e6
        length_model = instance["l"] * 1e6
        width_effective = width_model + model.get("xw", 0.0)
        delta = temperature + instance.get("trise", 0.0) - model.get("tnom", 27.0)
        body_factor = max(1.0 + delta * (model.get("tc1", 0.0) + delta * model.get("tc2", 0.0)), 0.01)
        end_factor = max(1.0 + delta * (model.get("tc1rc", 0.0) + delta * model.get("tc2rc", 0.0)), 0.01)
        # The depletion factor (1 - df sqrt(dp)) cancels at zero bias
        body = model["rsh"] * length_model / width_effective * body_factor
        ends = 0.0
        for side in ("c1", "c2"):
            contacts = instance.get(side, 0.0)
            if model.get("rc", 0.0) > 0 and contacts > 0:
                ends += model["rc"] / contacts * end_factor
        # Fixed area and perimeter capacitance, one part at each end
        capacitance = 0.0
        for area, perimeter in (("a1", "p1"), ("a2", "p2")):
            capacitance += (model.get("ca", 0.0) * instance.get(area, 0.0) * 1e12
                            + model.get("cp", 0.0) * instance.get(perimeter, 0.0) * 1e6)
        return Bar(width, length, corner, temperature, body, ends, capacitance)

    def bar_sigma(self, width, length, corner="res_typ", temperature=27.0):
        """Relative sigma of one rppd bar's resistance from the kit's mismatch model.

        r3_cmc with sw_mman=1 draws three local terms. The sheet resistance term
        scales as 1/sqrt(W L), the width term as 1/(W sqrt(L)) and the length
        term as 1/(L sqrt(W)). W and L are the sizes the model is given (drawn,
        sw_mmgeo=0). The contact heads do not vary, so they dilute the sigma.
        The kit's draws gauss(1, 1, 1) also move the mean by one sigma of each
        term, which matched bars share and this sigma leaves out.
        """
        return self._cached(("bar_sigma", width, length, corner, temperature),
                            lambda: self._bar_sigma(width, length, corner, temperature))

    def _bar_sigma(self, width, length, corner, temperature):
        raw, instance, model, where = self._rppd(RES_MISMATCH, width, length, corner)
        if instance.get("sw_mman", 0.0) != 1.0:
            raise ModelError(f"{where}: the rppd mismatch model does not set sw_mman=1")
        names = dict(instance, mm_ok=1.0)
        counts = {}
        for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
            if key not in raw:
                raise ModelError(f"{where}: the rppd mismatch model sets no {key}")
            counts[key] = draw(raw[key], names, where)[1]
        if model.get("sw_mmgeo", 0.0):
            raise ModelError(f"{where}: rppd sets sw_mmgeo, which this model takes as zero")
        width_model = instance["w"] * 1e6
        length_model = instance["l"] * 1e6
        width_effective = width_model + model.get("xw", 0.0)
        sheet = 0.01 * counts["nsmm_rsh"] * model.get("smm_rsh", 0.0) / math.sqrt(width_model * length_model)
        across = counts["nsmm_w"] * model.get("smm_w", 0.0) / math.sqrt(length_model) / width_effective
        along = counts["nsmm_l"] * model.get("smm_l", 0.0) / math.sqrt(width_model) / length_model
        bar = self.bar(width, length, corner, temperature)
        return math.sqrt(sheet ** 2 + across ** 2 + along ** 2) * bar.body / bar.resistance


    # cap_cmim
    def plate(self, width, length, corner="cap_typ", temperature=27.0):
        """Capacitance of a cap_cmim plate from the kit's cmim_core model.

        The subcircuit hands cmim_core its sizes in um, so the model's CJ is
        per um2 and CJSW per um of the perimeter.
        """
        if not (width > 0 and length > 0):
            raise ValueError(f"plate width and length must be positive, got {width} x {length} um")
        return self._cached(("plate", width, length, corner, temperature),
                            lambda: self._plate(width, length, corner, temperature))

    def _plate(self, width, length, corner, temperature):
        corners_path = self.path(CAP_CORNERS)
        known = [name for name in sections(corners_path)
                 if "cap_carea" in section_values(corners_path, name)]
        if corner not in known:
            raise ModelError(f"unknown cap_cmim corner '{corner}': {corners_path} has {', '.join(known)}")
        names = section_values(corners_path, corner)
        path = self.path(CAP_MODEL)
        body = block(path, (".subckt", "cap_cmim"), (".ends",))
        if not any(len(text.split()) > 3 and text.split()[3].lower() == "cmim_core"
                   for _, text in body[1:]):
            raise ModelError(f"{path}: cap_cmim holds no cmim_core capacitor")
        model = None
        for line_number, text in statements(path):
            words = text.lower().split()
            if words[:2] == [".model", "cmim_core"]:
                where = f"{path} line {line_number}"
                if "(" not in text or not text.rstrip().endswith(")"):
                    raise ModelError(f"garbled parameter line in {where}: '{text}'")
                inner = text[text.index("(") + 1:text.rindex(")")]
                model = {key: evaluate(value, names, where) for key, value in pairs(inner, 0, where).items()}
        if model is None:
            raise ModelError(f"{path} has no '.model cmim_core'")
        missing = [key for key in ("cj", "cjsw") if key not in model]
        if missing:
            raise ModelError(f"{path}: cmim_core sets no {', '.join(missing)}")
        delta = temperature - model.get("tnom", 27.0)
        factor = 1.0 + delta * (model.get("tc1", 0.0) + delta * model.get("tc2", 0.0))
        capacitance = (model["cj"] * width * length + model["cjsw"] * 2 * (width + length)) * factor
        return Plate(width, length, corner, temperature, capacitance)

    # MOS sigmas of one instance
    def mos_sigmas(self, device, width, length, count=1):
        """Sigma of VT in V and relative sigma of beta, W and L edges included, of one instance."""
        for name, value in (("width", width), ("length", length), ("count", count)):
            if not value > 0:
                raise ValueError(f"{name} must be positive, got {value}")
        coefficients = self.mismatch(device)
        area = math.sqrt(count * width * length)
        beta = math.sqrt((coefficients.a_beta / area) ** 2 + (coefficients.sigma_width / width) ** 2
                         + (coefficients.sigma_length / length) ** 2)
        return coefficients.a_vt / area, beta


# Adapter estimates
def degenerated_terms(current, gm, resistance, sigma_vt, sigma_beta, resistor_sigma):
    """The threshold, beta and resistor terms of a degenerated source's relative current sigma.

    The threshold term is sigma(VT) / (I Rs + I / gm). The beta term falls by
    1 + gm Rs, and the resistor's own sigma passes with gm Rs / (1 + gm Rs).
    Each term comes from one device's mismatch alone, so they add in power.
    """
    for name, value in (("current", current), ("gm", gm)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    for name, value in (("resistance", resistance), ("sigma_vt", sigma_vt), ("sigma_beta", sigma_beta),
                        ("resistor_sigma", resistor_sigma)):
        if not value >= 0:
            raise ValueError(f"{name} must not be negative, got {value}")
    loop = gm * resistance
    return (sigma_vt / (current * resistance + current / gm), sigma_beta / (1 + loop),
            resistor_sigma * loop / (1 + loop))


def degenerated_sigma(current, gm, resistance, sigma_vt, sigma_beta, resistor_sigma):
    """Relative sigma of the current of a sink on an rppd source resistor, its gate held.

    The three terms of degenerated_terms add in power. With no resistor this
    is the plain current source's sigma.
    """
    return math.sqrt(sum(term ** 2 for term in degenerated_terms(current, gm, resistance, sigma_vt,
                                                                  sigma_beta, resistor_sigma)))


def offset_3sigma(current, resistance, current_sigma, resistor_sigma, sink_conductance=0.0):
    """3-sigma offset in V of two matched I x R shifts.

    The sink's output conductance feeds the shifted node back on itself and
    divides the offset by 1 + R gds. Leave it at zero for an ideal sink.
    """
    for name, value in (("current", current), ("resistance", resistance)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    for name, value in (("current_sigma", current_sigma), ("resistor_sigma", resistor_sigma),
                        ("sink_conductance", sink_conductance)):
        if not value >= 0:
            raise ValueError(f"{name} must not be negative, got {value}")
    spread = math.sqrt(2.0) * current * resistance * math.hypot(current_sigma, resistor_sigma)
    return 3.0 * spread / (1.0 + resistance * sink_conductance)


def adapter_pole(resistance, node_capacitance, bar_capacitance=0.0):
    """Pole in Hz of the shift resistor into the shifted node.

    Half the bar's own capacitance is added to the node's. That is the Elmore
    time constant of a uniform RC line into a load, and it is also how r3_cmc
    lumps the bar, half at each end, so ngspice shows this pole. A truly
    distributed bar's first pole lies a few percent higher (near C_bar/3 for a
    load much larger than the bar), so the estimate errs on the safe side.
    """
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    if not node_capacitance + bar_capacitance > 0 or node_capacitance < 0 or bar_capacitance < 0:
        raise ValueError(f"capacitances must not be negative and not both zero, "
                         f"got {node_capacitance} and {bar_capacitance}")
    return 1.0 / (2.0 * math.pi * resistance * (node_capacitance + bar_capacitance / 2.0))


def pole_clears(pole, ugb, ratio=4.0):
    """True when the adapter pole lies at ratio times the highest UGB or above."""
    if not (pole > 0 and ugb > 0 and ratio > 0):
        raise ValueError(f"pole, UGB and ratio must be positive, got {pole}, {ugb}, {ratio}")
    return pole >= ratio * ugb
