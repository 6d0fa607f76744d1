"""Buffer sizing and budget rules"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .corners import specs
from .devices import adapter_pole, offset_3sigma
from .gmid import Table, TableError

BOLTZMANN = 1.380649e-23
VDD = 1.2
LOAD = 5e-12
CM_LOW, CM_HIGH = 0.05, 1.15

# Currents that the plan fixes
EA_QUIESCENT = 3e-6        # error amplifier with its 1:10 reference branch
EA_PEAK = 10e-6            # its class-AB output, at the least
BIAS_CURRENT = 2e-6        # ibias and its diode mirrors
VREF_CURRENT = 2e-6        # through the Vref divider at tt
BRANCH_SHARE = 0.6         # folding branch current over half the tail

# Targets of the first cut
UGB_TARGET = 6.5e6         # Hz at tt, gm1 / (2 pi Cc)
INTERNAL_SLEW = 10e6       # V/s, I_tail / Cc
PAIR_OFFSET = 2.5e-3       # V, 3 sigma of the input pair
STAGE_OFFSET = 2.0e-3      # V, 3 sigma of the folding sinks and load, referred to the input
ADAPTER_OFFSET = 4.8e-3    # V, 3 sigma of the adapter at 1.0 V
SINK_VDSAT = 0.25          # V at 125 C
PAIR_HEADROOM = 0.05       # V kept between the pair's highest input and Vref
GATE_DRIVE = 1.0           # V, the largest |Vgs| that the first stage gives an output device
SLEW_VDS = 0.3             # V across the output device at the 20% and 80% points
FLOOR_CAP = 30e-15         # F of wiring on each high-impedance node
SHIFT_BAR_WIDTH = 1.0      # um of rppd
NOISE_INPUTS = (0.05, 0.6, 1.15)   # V, the noise bench's inputs

SINK_DRAIN = 0.35          # V, the shift sinks' drain voltage; Vref above it degenerates them
SINK_HEADROOM = SINK_DRAIN - SINK_VDSAT
SHIFT_CURRENT_SIGMA = 0.0013  # relative sigma of each shift current, the plan's target
DEGENERATION_WIDTH = 4.0   # um of rppd under each sink
START_LENGTH = 4.0         # um, shift devices before they grow for area
# F per um of drain width, junction and overlap. An ngspice .ac of kit devices
# at 2 to 8 fingers gives 0.76 fF/um for NMOS and 0.63 fF/um for PMOS at tt.
DRAIN_CAP = 0.8e-15

# Lengths in um that the sizing may choose from, shortest first
LENGTHS = (0.5, 1.0, 2.0, 4.0)


# Design point
@dataclass(frozen=True)
class Point:
    """The four quantities that the feasibility map sweeps, in SI units."""
    resistance: float    # shift resistor, ohm
    vref: float          # common mode of the shifted inputs, V
    cc: float            # Miller capacitor, F
    quiescent: float     # output stage quiescent current, A


@dataclass
class Device:
    """One sized device or device pair of the buffer."""
    name: str
    kind: str            # nmos, pmos or rppd
    width: float         # um
    length: float        # um
    fingers: int
    current: float       # A, quiescent at tt
    count: int = 1       # matched copies
    vds: float = 0.35    # V, magnitude
    vsb: float = 0.0     # V
    note: str = ""


@dataclass
class Design:
    """The sized buffer at one point."""
    point: Point
    tail: float
    branch: float
    shift_high: float
    shift_low: float
    divider: float
    rz: float
    degeneration: float = 0.0
    devices: dict = field(default_factory=dict)


class SizingError(RuntimeError):
    """The sizing cannot be done as asked."""


# Table access
class Tables:
    """gm/ID tables of both devices at every corner, loaded once."""

    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.corners = corners
        self.loaded = {}

    def table(self, kind, corner):
        key = (kind, corner.name)
        if key not in self.loaded:
            self.loaded[key] = Table.load(self.folder, DEVICE[kind], corner.name)
        return self.loaded[key]

    def longest(self, kind, corner):
        return float(self.table(kind, corner).length[-1])

    def by_gm_id(self, kind, corner, length, vds, vsb, gm_id):
        return self.table(kind, corner).at(length, vds, vsb, gm_id)

    def by_vgs(self, kind, corner, length, vds, vsb, vgs):
        return self.table(kind, corner).at_vgs(length, vds, vsb, vgs)

    def by_density(self, kind, corner, length, vds, vsb, density):
        """The bias point where the current per um is density, by bisection on Vgs."""
        table = self.table(kind, corner)
        low, high = 0.05, VDD
        if table.at_vgs(length, vds, vsb, high).id_per_w < density:
            raise SizingError(f"{kind} L = {length} um cannot carry {density:.3g} A/um "
                              f"at {corner.name} with |Vgs| up to {VDD} V")
        for _ in range(30):
            middle = (low + high) / 2
            if table.at_vgs(length, vds, vsb, middle).id_per_w < density:
                low = middle
            else:
                high = middle
        return table.at_vgs(length, vds, vsb, (low + high) / 2)


DEVICE = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def res_section(corner):
    """The cornerRES.lib section of a corner; a corner without one is typical."""
    return f"res_{corner.res}" if corner.res else "res_typ"


def bar_length(models, resistance, width):
    """Length in um of an rppd bar of this resistance at res_typ and 27 C."""
    first = models.bar(width, 10.0).resistance
    second = models.bar(width, 20.0).resistance
    per_um = (second - first) / 10.0
    length = 10.0 + (resistance - first) / per_um
    if length <= 0:
        raise SizingError(f"a {width} um rppd bar cannot be as low as {resistance:.3g} Ohm")
    return length


def fingers_for(width, most=5.0):
    """An even finger count that keeps each finger at or under most um."""
    count = max(2, math.ceil(width / most))
    return count + count % 2


def typical(corners):
    for corner in corners:
        if corner.name == "tt":
            return corner
    raise SizingError("the corners hold no tt corner")


# Sizing
def size_by_gm_id(tables, corner, name, kind, length, current, gm_id, vds, vsb=0.0, count=1, note=""):
    found = tables.by_gm_id(kind, corner, length, vds, vsb, gm_id)
    width = current / found.id_per_w
    return Device(name, kind, round(width, 2), length, fingers_for(width), current, count, vds, vsb, note)


def size(point, tables, models):
    """Size every device at tt for one point; raise SizingError where it cannot."""
    for name, value, low, high in (("shift resistor", point.resistance, 0, math.inf),
                                   ("Vref", point.vref, CM_LOW, CM_HIGH),
                                   ("Cc", point.cc, 0, math.inf),
                                   ("output quiescent current", point.quiescent, 0, math.inf)):
        if not (isinstance(value, (int, float)) and low < value < high):
            raise SizingError(f"{name} of {value!r} is outside {low:g} to {high:g}")
    corner = typical(tables.corners)
    tail = INTERNAL_SLEW * point.cc
    branch = BRANCH_SHARE * tail / 2
    shift_high = (CM_HIGH - point.vref) / point.resistance
    shift_low = (point.vref - CM_LOW) / point.resistance
    divider = VDD / VREF_CURRENT
    design = Design(point, tail, branch, shift_high, shift_low, divider, 0.0)
    parts = design.devices

    # Input pair: gm from the UGB target, length for the area of its offset share
    gm1 = 2 * math.pi * UGB_TARGET * point.cc
    pair_gm_id = gm1 / (tail / 2)
    area = (3 * math.sqrt(2) * models.mismatch(DEVICE["pmos"]).a_vt / PAIR_OFFSET) ** 2

    def pair_at(length):
        return size_by_gm_id(tables, corner, "pair", "pmos", round(length, 2), tail / 2, pair_gm_id,
                             0.35, count=2, note="input pair, one side")

    try:
        short, long = LENGTHS[0], tables.longest("pmos", corner)
        if pair_at(long).width * long < area:
            chosen = pair_at(long)
        else:
            # Bisect the length, since W L grows with L at a fixed gm/ID
            for _ in range(12):
                middle = math.sqrt(short * long)
                if pair_at(middle).width * middle < area:
                    short = middle
                else:
                    long = middle
            chosen = pair_at(long)
    except TableError as error:
        raise SizingError(f"the input pair cannot reach gm/ID = {pair_gm_id:.3g} /V: {error}") from None
    parts["pair"] = chosen

    # Folded cascode and its bias
    parts["tail"] = size_by_gm_id(tables, corner, "tail", "pmos", 2.0, tail, 12, 0.3, note="pair tail")
    parts["fold"] = size_by_gm_id(tables, corner, "fold", "nmos", 2.0, tail / 2 + branch, 8, 0.25,
                                  count=2, note="folding sinks")
    parts["cascode_n"] = size_by_gm_id(tables, corner, "cascode_n", "nmos", 0.5, branch, 15, 0.3,
                                       0.25, count=2, note="NMOS cascodes")
    parts["load"] = size_by_gm_id(tables, corner, "load", "pmos", 2.0, branch, 8, 0.3, count=2,
                                  note="PMOS cascode mirror")
    # Folding sinks and load mirror: area for their share of the input offset
    for name in ("fold", "load"):
        device = parts[name]
        found = tables.by_gm_id(device.kind, corner, device.length, device.vds, 0.0, 8)
        coefficients = models.mismatch(DEVICE[device.kind])
        spread = math.hypot(coefficients.a_vt, coefficients.a_beta / found.gm_id)
        referred = 3 * math.sqrt(2) * spread * found.gm_id * device.current / gm1
        enlarge(device, (referred / (STAGE_OFFSET / math.sqrt(2))) ** 2)
    parts["cascode_p"] = size_by_gm_id(tables, corner, "cascode_p", "pmos", 0.5, branch, 15, 0.3,
                                       0.3, count=2, note="PMOS cascodes")

    # Class-AB output stage
    parts["out_p"] = size_by_gm_id(tables, corner, "out_p", "pmos", 0.5, point.quiescent, 12, 0.6,
                                   note="output source")
    parts["out_n"] = size_by_gm_id(tables, corner, "out_n", "nmos", 0.5, point.quiescent, 12, 0.6,
                                   note="output sink")
    parts["ab_p"] = size_by_gm_id(tables, corner, "ab_p", "pmos", 0.5, branch, 12, 0.4,
                                  note="class-AB control, floating source")
    parts["ab_n"] = size_by_gm_id(tables, corner, "ab_n", "nmos", 0.5, branch, 12, 0.4,
                                  note="class-AB control, floating sink")

    # Adapter: Vref above the sinks' drain voltage goes into their degeneration
    drain = min(point.vref, SINK_DRAIN)
    degeneration = point.vref - drain
    parts["sink"] = size_shift(tables, models, "sink", "nmos", shift_high, drain, degeneration,
                               "shift sinks on vip and vin", drain - SINK_HEADROOM)
    parts["source"] = size_shift(tables, models, "source", "pmos", shift_low, 0.6, 0.0,
                                 "shift sources on vip and vin")
    if degeneration > 0:
        resistance = degeneration / shift_high
        parts["sink_resistor"] = Device("sink_resistor", "rppd", DEGENERATION_WIDTH,
                                        round(bar_length(models, resistance, DEGENERATION_WIDTH), 2),
                                        1, shift_high, 2, note="degeneration of the shift sinks")
    design.degeneration = degeneration
    parts["sink_input"] = Device("sink_input", "nmos", parts["sink"].width, parts["sink"].length,
                                 parts["sink"].fingers, shift_low, 2, 0.05,
                                 note="replicas of the sources on inp and inn")
    parts["source_input"] = Device("source_input", "pmos", parts["source"].width,
                                   parts["source"].length, parts["source"].fingers, shift_high, 2,
                                   0.05, note="replicas of the sinks on inp and inn")
    bar = bar_length(models, point.resistance, SHIFT_BAR_WIDTH)
    parts["shift"] = Device("shift", "rppd", SHIFT_BAR_WIDTH, round(bar, 2), 1, shift_high, 2,
                            note="shift resistors")
    parts["ea_pair"] = size_by_gm_id(tables, corner, "ea_pair", "pmos", 1.0, EA_QUIESCENT / 2 / 10, 15,
                                     0.4, count=4, note="error amplifier, pseudo-differential inputs")
    # Vref divides the supply in two rppd bars, so it keeps its ratio at every resistor corner
    lower = divider * point.vref / VDD
    for name, resistance in (("vref_lower", lower), ("vref_upper", divider - lower)):
        parts[name] = Device(name, "rppd", SHIFT_BAR_WIDTH,
                             round(bar_length(models, resistance, SHIFT_BAR_WIDTH), 2), 1,
                             VREF_CURRENT, 1, note="Vref divider")
    parts["bias"] = size_by_gm_id(tables, corner, "bias", "nmos", 2.0, 1e-6, 8, 0.4,
                                  note="ibias diode")

    # Nulling resistor: zero onto the output pole at tt
    figures = predict(design, tables, corner, models, with_zero=False)
    design.rz = (1 + (LOAD + figures["c_out"]) / point.cc) / figures["gm2"]
    return design


def enlarge(device, area):
    """Scale W and L together up to a gate area in um2, which keeps W/L and so gm/ID."""
    if device.width * device.length < area:
        scale = math.sqrt(area / (device.width * device.length))
        device.width = round(device.width * scale, 2)
        device.length = round(device.length * scale, 2)
        device.fingers = fingers_for(device.width)
    return device


def size_shift(tables, models, name, kind, current, vds, degeneration, note, vdsat_limit=1.0):
    """A shift device: gm/ID from vdsat at 125 C, area from its current sigma.

    degeneration is the voltage across an rppd source resistor at this
    current. The resistor divides the device's own mismatch by 1 + gm Rs.
    """
    hot = [corner for corner in tables.corners if corner.temp >= 125] or tables.corners
    corner = typical(tables.corners)
    chosen = None
    for gm_id in (4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 18, 20):
        try:
            device = size_by_gm_id(tables, corner, name, kind, START_LENGTH, current, gm_id, vds,
                                   count=2, note=note)
            vdsat = max(tables.by_density(kind, other, START_LENGTH, vds, 0.0,
                                          current / device.width).vdsat for other in hot)
        except (TableError, SizingError):
            continue
        chosen = (device, gm_id)
        if vdsat <= vdsat_limit:
            break
    if chosen is None:
        raise SizingError(f"no gm/ID sizes the {name} device")
    device, gm_id = chosen
    coefficients = models.mismatch(DEVICE[kind])
    spread = math.hypot(gm_id * coefficients.a_vt, coefficients.a_beta)
    gm_rs = gm_id * degeneration
    resistor_sigma = 0.0
    if degeneration > 0:
        bar = bar_length(models, degeneration / current, DEGENERATION_WIDTH)
        resistor_sigma = models.bar_sigma(DEGENERATION_WIDTH, bar)
    # Solve for the area that meets the target, where the resistor leaves room
    room = (SHIFT_CURRENT_SIGMA * (1 + gm_rs)) ** 2 - (gm_rs * resistor_sigma) ** 2
    if room <= 0:
        raise SizingError(f"the {name} degeneration resistor alone exceeds "
                          f"{SHIFT_CURRENT_SIGMA:.2%} of current sigma")
    enlarge(device, spread ** 2 / room)
    return device


# Prediction
@dataclass(frozen=True)
class Bias:
    """A device's operating point, per um of its own width."""
    gm_id: float
    gm_gds: float
    gds_per_w: float
    cgg_per_w: float
    vdsat: float
    vgs: float


def operating(tables, corner, device, current=None, vds=None):
    """The device's bias point from the tables.

    A device longer than the tables' longest length is looked up as that
    length at the same W/L, which keeps gm/ID and vdsat, with its gate
    capacitance scaled up by the length and its gds down, as for a long channel.
    """
    current = device.current if current is None else current
    vds = device.vds if vds is None else vds
    longest = tables.longest(device.kind, corner)
    stretch = max(device.length / longest, 1.0)
    length = min(device.length, longest)
    found = tables.by_density(device.kind, corner, length, min(max(vds, 0.1), 0.6), device.vsb,
                              current * stretch / device.width)
    return Bias(found.gm_id, found.gm_gds * stretch, found.gds_per_w / stretch ** 2,
                found.cgg_per_w * stretch, found.vdsat, found.vgs)


def predict(design, tables, corner, models, with_zero=True):
    """Every predicted figure of the design at one corner, in SI units."""
    point = design.point
    parts = design.devices
    temperature = corner.temp + 273.15
    kt = BOLTZMANN * temperature

    pair = operating(tables, corner, parts["pair"])
    tail_bias = operating(tables, corner, parts["tail"])
    fold = operating(tables, corner, parts["fold"])
    cascode_n = operating(tables, corner, parts["cascode_n"])
    load = operating(tables, corner, parts["load"])
    cascode_p = operating(tables, corner, parts["cascode_p"])
    out_p = operating(tables, corner, parts["out_p"])
    out_n = operating(tables, corner, parts["out_n"])
    # Vref is a current into an rppd bar, so it moves with the resistor corner
    section = res_section(corner)
    shift_bar = models.bar(SHIFT_BAR_WIDTH, parts["shift"].length, section, corner.temp)
    resistance = shift_bar.resistance
    lower, upper = (models.bar(parts[name].width, parts[name].length, section, corner.temp).resistance
                    for name in ("vref_lower", "vref_upper"))
    vref = VDD * lower / (lower + upper)
    divider_current = VDD / (lower + upper)
    shift_high = (CM_HIGH - vref) / resistance
    shift_low = (vref - CM_LOW) / resistance
    degeneration_resistance = 0.0
    if "sink_resistor" in parts:
        resistor = parts["sink_resistor"]
        degeneration_resistance = models.bar(resistor.width, resistor.length, section,
                                             corner.temp).resistance
    sink_drain = vref - shift_high * degeneration_resistance
    sink = operating(tables, corner, parts["sink"], shift_high, sink_drain)
    source = operating(tables, corner, parts["source"], shift_low)

    def gm(found, device, current=None):
        return found.gm_id * (device.current if current is None else current)

    def gds(found, device):
        return found.gds_per_w * device.width

    def cgg(found, device):
        return found.cgg_per_w * device.width

    gm1 = gm(pair, parts["pair"])
    ugb = gm1 / (2 * math.pi * point.cc)

    # Gain: cascoded first stage, then the common-source output
    down = gm(cascode_n, parts["cascode_n"]) / gds(cascode_n, parts["cascode_n"]) \
        / (gds(fold, parts["fold"]) + gds(pair, parts["pair"]))
    up = gm(cascode_p, parts["cascode_p"]) / gds(cascode_p, parts["cascode_p"]) / gds(load, parts["load"])
    r1 = 1 / (1 / down + 1 / up)
    gm2 = gm(out_p, parts["out_p"]) + gm(out_n, parts["out_n"])
    r2 = 1 / (gds(out_p, parts["out_p"]) + gds(out_n, parts["out_n"]))
    # A degenerated sink's output conductance falls by 1 + gm Rs
    gm_rs = sink.gm_id * shift_high * degeneration_resistance
    sink_gds = gds(sink, parts["sink"]) / (1 + gm_rs)
    passed = 1 / (1 + sink_gds * resistance)
    gain = gm1 * r1 * gm2 * r2 * passed

    # Capacitances of the nodes
    def drains(*names):
        return sum(parts[name].width for name in names) * DRAIN_CAP

    c_first = cgg(out_p, parts["out_p"]) + cgg(out_n, parts["out_n"]) \
        + drains("cascode_n", "cascode_p", "ab_p", "ab_n") + FLOOR_CAP
    c_out = drains("out_p", "out_n") + FLOOR_CAP
    c_node = cgg(pair, parts["pair"]) + drains("sink", "source") + FLOOR_CAP
    c_fold = cgg(cascode_n, parts["cascode_n"]) + drains("fold", "pair") + FLOOR_CAP

    # Poles and the nulling zero
    c_load = LOAD + c_out
    f_out = gm2 * point.cc / (2 * math.pi * (c_first * c_load + point.cc * (c_first + c_load)))
    f_adapter = adapter_pole(resistance, c_node, shift_bar.capacitance)
    f_fold = gm(cascode_n, parts["cascode_n"]) / (2 * math.pi * c_fold)
    rz = design.rz
    f_third = 1 / (2 * math.pi * rz * c_first) if with_zero and rz > 0 else math.inf
    if with_zero and rz > 0:
        excess = rz - 1 / gm2
        zero = 1 / (2 * math.pi * point.cc * abs(excess)) if excess else math.inf
        zero_phase = math.degrees(math.atan(ugb / zero)) * (1 if excess > 0 else -1)
    else:
        zero = 2 * math.pi * 0 + gm2 / (2 * math.pi * point.cc)
        zero_phase = -math.degrees(math.atan(ugb / zero))
    margin = 90 - sum(math.degrees(math.atan(ugb / pole))
                      for pole in (f_out, f_adapter, f_fold, f_third)) + zero_phase

    # Slew on both edges
    cap = LOAD + point.cc + c_out
    internal = design.tail / point.cc
    peak_p = tables.by_vgs("pmos", corner, parts["out_p"].length, SLEW_VDS, 0.0, GATE_DRIVE).id_per_w \
        * parts["out_p"].width
    peak_n = tables.by_vgs("nmos", corner, parts["out_n"].length, SLEW_VDS, 0.0, GATE_DRIVE).id_per_w \
        * parts["out_n"].width
    rise = min(internal, (peak_p - design.branch) / cap)
    fall = min(internal, (peak_n - design.branch) / cap)

    # Adapter: gate slew of the sinks, vdsat, offset
    gate = 2 * cgg(sink, parts["sink"]) * 2
    adapter_need = gate * 8e6 / ((CM_HIGH - vref) * sink.gm_id)
    sigma_r = models.bar_sigma(SHIFT_BAR_WIDTH, parts["shift"].length, res_section(corner), corner.temp)

    def current_sigma(found, device):
        return models.current_sigma(DEVICE[device.kind], found.gm_id, device.width, device.length)

    sigma_sink = current_sigma(sink, parts["sink"])
    if design.degeneration > 0:
        resistor = parts["sink_resistor"]
        sigma_sink = math.sqrt(sigma_sink ** 2 + (gm_rs * models.bar_sigma(
            resistor.width, resistor.length, res_section(corner), corner.temp)) ** 2) / (1 + gm_rs)
    low_point, high_point = OFFSET_POINTS
    source_low = operating(tables, corner, parts["source"], (vref - low_point) / resistance) \
        if vref > low_point else source
    sigma_source = current_sigma(source_low, parts["source"])
    # Each shift is I R, with I = shift / R at that input
    adapter_high = offset_3sigma((high_point - vref) / resistance, resistance, sigma_sink, sigma_r,
                                 sink_gds)
    low_shift = vref - low_point
    adapter_low = offset_3sigma(low_shift / resistance, resistance, sigma_source, sigma_r,
                                gds(source_low, parts["source"])) if low_shift > 0 else 0.0

    def referred(found, device):
        """3-sigma input-referred offset of a matched pair of devices."""
        coefficients = models.mismatch(DEVICE[device.kind])
        spread = math.hypot(coefficients.a_vt, coefficients.a_beta / found.gm_id)
        return 3 * math.sqrt(2) * spread / math.sqrt(device.width * device.length) \
            * gm(found, device) / gm1

    pair_offset = referred(pair, parts["pair"])

    stage = math.hypot(referred(fold, parts["fold"]), referred(load, parts["load"]))
    offset = max(math.sqrt(adapter ** 2 + pair_offset ** 2 + stage ** 2)
                 for adapter in (adapter_high, adapter_low))

    # Supply current at the top of the common-mode range
    supply = 2 * shift_high + EA_QUIESCENT + design.tail + 2 * design.branch \
        + point.quiescent + 2 * design.branch + BIAS_CURRENT + divider_current

    # Noise at the output in unity gain at the noise bench's three inputs.
    # Every device with a drain on vip or vin counts: the sinks above Vref,
    # the sources below it, each through R squared, as do both bars.
    band = math.pi / 2 * ugb
    gamma = 2 / 3
    stage_density = 2 * 4 * kt * gamma / gm1 * (1 + (gm(fold, parts["fold"]) + gm(load, parts["load"])) / gm1)
    noise_at = {}
    for level in NOISE_INPUTS:
        shift = level - vref
        if shift >= 0:
            device, source_resistance = parts["sink"], degeneration_resistance
        else:
            device, source_resistance = parts["source"], 0.0
        current = abs(shift) / resistance
        density = 4 * kt * resistance
        if current > 0:
            found = operating(tables, corner, device, current)
            transconductance = found.gm_id * current
            gm_rs = transconductance * source_resistance
            # A degenerated source: its own noise and its resistor's, both divided by 1 + gm Rs
            noise_current = 4 * kt * gamma * transconductance
            if source_resistance:
                noise_current += 4 * kt * gm_rs ** 2 / source_resistance
            density += noise_current / (1 + gm_rs) ** 2 * resistance ** 2
        noise_at[level] = math.sqrt((2 * density + stage_density) * band)
    noise = max(noise_at.values())

    return {
        "gain_db": 20 * math.log10(gain),
        "ugb_hz": ugb,
        "phase_margin_deg": margin,
        "slew_rise": rise,
        "slew_fall": fall,
        "supply_a": supply,
        "offset_v": offset,
        "internal_slew": internal,
        "adapter_pole_hz": f_adapter,
        "output_pole_hz": f_out,
        "fold_pole_hz": f_fold,
        "zero_hz": zero,
        "sink_vdsat": sink.vdsat,
        "sink_drain": sink_drain,
        "vref": vref,
        "pair_top": VDD - pair.vgs - tail_bias.vdsat - PAIR_HEADROOM,
        "adapter_need_a": adapter_need,
        "adapter_offset_v": adapter_high,
        "pair_offset_v": pair_offset,
        "noise_v": noise,
        "noise_low_v": noise_at[NOISE_INPUTS[0]],
        "noise_mid_v": noise_at[NOISE_INPUTS[1]],
        "noise_high_v": noise_at[NOISE_INPUTS[2]],
        "gm1": gm1,
        "gm2": gm2,
        "c_out": c_out,
        "c_node": c_node,
        "shift_resistance": resistance,
    }


# Rules and rows
@dataclass(frozen=True)
class Rule:
    """A limit on one predicted figure: value at least or at most the limit."""
    name: str
    figure: str
    limit: float
    sense: str           # "min" or "max"
    unit: str
    scale: float
    binding: bool = False

    def margin(self, value):
        """Distance inside the limit in the rule's unit; negative outside it."""
        if self.sense == "min":
            return (value - self.limit) / self.scale
        return (self.limit - value) / self.scale


# Powers of ten of the units that the specification's rows use
UNITS = {"dB": 0, "deg": 0, "MHz": 6, "V/us": 6, "mV": -3, "uA": -6, "uV": -6}


def spec_rule(spec, figure, binding=True):
    """A rule from one [[spec]] entry with its limit in SI units; a two-sided row keeps its upper limit."""
    unit = spec.get("unit")
    if unit not in UNITS:
        raise SizingError(f"spec '{spec.get('name')}' has unit {unit!r}, not one of {', '.join(UNITS)}")
    sense = "max" if "max" in spec else "min"
    value = spec.get(sense)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"spec '{spec.get('name')}' has no numeric {sense}")
    power = UNITS[unit]
    # Divide for the small units, so that 80 uA is the same float as 80e-6
    limit = value * 10 ** power if power >= 0 else value / 10 ** -power
    return Rule(spec["name"], figure, limit, sense, unit, 10.0 ** power, binding)


# The specification's binding rows, predicted, with their limits from signoff/buffer.limits.toml
SPECS = specs()
ROWS = [spec_rule(SPECS[name], figure) for name, figure in (
    ("dc_gain", "gain_db"), ("ugb", "ugb_hz"), ("phase_margin", "phase_margin_deg"),
    ("slew_rise", "slew_rise"), ("slew_fall", "slew_fall"), ("supply_current", "supply_a"),
    ("offset", "offset_v"))]
OFFSET_POINTS = tuple(SPECS["offset"]["at"]["vcm"])

# The plan's budget rules; the adapter pole and slew compare two figures
RULES = [
    Rule("adapter_offset", "adapter_offset_v", ADAPTER_OFFSET, "max", "mV", 1e-3),
    Rule("internal_slew", "internal_slew", INTERNAL_SLEW, "min", "V/us", 1e6),
    spec_rule(SPECS["noise"], "noise_v", binding=False),
]


def rule_margins(figures):
    """Margins of the rules that compare two figures of one corner.

    The plan holds the sinks' vdsat at 0.25 V or less with their drains at
    0.35 V; with degeneration the drain sits lower, so the rule keeps the
    same 0.1 V between vdsat and the drain.
    """
    return {
        "adapter_pole": (figures["adapter_pole_hz"] - 4 * figures["ugb_hz"]) / 1e6,
        "adapter_slew": (EA_PEAK - figures["adapter_need_a"]) / 1e-6,
        "sink_saturation": (figures["sink_drain"] - SINK_HEADROOM - figures["sink_vdsat"]) / 1e-3,
        "pair_range": (figures["pair_top"] - figures["vref"]) / 1e-3,
    }


# Compare rules: name, unit, text, and whether only hot corners count
COMPARED = [
    ("adapter_pole", "MHz", "adapter pole less 4 x UGB", False),
    ("adapter_slew", "uA", "error amplifier's 10 uA peak less the sinks' need", False),
    ("sink_saturation", "mV", "sinks' drain less 0.1 V less vdsat, at 125 C", True),
    ("pair_range", "mV", "pair's highest input less Vref", False),
]

# Compare rules that a point must meet to count as feasible: outside them the
# sinks or the pair leave saturation, which the hand model does not follow
STRUCTURAL = ("sink_saturation", "pair_range")


def worst(margins):
    """The corner with the least margin, and that margin; a tie goes to the alphabetically first name."""
    if not margins:
        raise SizingError("no corner to pick the worst of")
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def evaluate(design, tables, models):
    """Figures at every corner, and the worst-corner margin of every row and rule."""
    by_corner = {corner.name: predict(design, tables, corner, models)
                 for corner in tables.corners}
    margins = {}
    for rule in ROWS + RULES:
        margins[rule.name] = worst({name: rule.margin(figures[rule.figure])
                                    for name, figures in by_corner.items()})
    for name, _, _, hot_only in COMPARED:
        margins[name] = worst({corner.name: rule_margins(by_corner[corner.name])[name]
                               for corner in tables.corners if not hot_only or corner.temp >= 125})
    return by_corner, margins


def binding_score(margins):
    """The least binding-row margin, each as a share of its limit."""
    return min(margins[rule.name][1] * rule.scale / abs(rule.limit) for rule in ROWS)


def structural(margins):
    """Whether a point keeps the sinks and the pair in saturation at every corner."""
    return all(margins[name][1] >= 0 for name in STRUCTURAL)
