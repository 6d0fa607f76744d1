"""Buffer model and budget rules"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import chosen
from .chosen import Bar, Plate, Transistor
from .corners import specs
from .devices import degenerated_terms
from .gmid import Table, TableError

BOLTZMANN = 1.380649e-23
VDD = 1.2
LOAD = 5e-12
IBIAS = 1e-6               # the block's one reference, into ibias
CM_LOW, CM_HIGH = 0.05, 1.15

# Inputs of the benches, in V
GRID = tuple(round(0.05 + 0.1 * step, 2) for step in range(12))
LOOP_INPUTS = (0.05, 0.2, 0.6, 1.0, 1.15)
NOISE_INPUTS = (0.05, 0.6, 1.15)
CM_INPUTS = (0.05, 0.2, 1.0, 1.15)
CM_JUMPS = ((0.1, 0.6), (0.6, 1.1), (1.1, 0.6), (0.6, 0.1))
SATURATION_INPUT = 1.2
STEP_INPUT = 0.6

# Limits of the plan's budget rules
ADAPTER_OFFSET = 4e-3      # V, 3 sigma of the adapter alone
SINK_HEADROOM = 0.1        # V, Vref less I Rs less vdsat
CM_SETTLE = 150e-9         # s, to 10 mV of the final value
CM_MARGIN = 60.0           # deg
CM_ERROR = 0.01            # V
RISING_SLEW = 8e6          # V/s
STEP_RATIO = 1.5           # small-step settling with the bars over that with them shorted
STEP_ERROR = 2.0 ** -11
OFFSET_MEAN = 0.5e-3       # V, the mean of 300 samples
OFFSET_SIGMA = 1.4e-3      # V, the sigma of 300 samples

# Design targets that every binding row keeps on the schematic, ahead of extraction
DESIGN_SUPPLY = 79e-6      # A
DESIGN_PHASE = 57.0        # deg
DESIGN_SLEW = 8.5e6        # V/s, each edge
DESIGN_GAIN = 67.0         # dB
DESIGN_UGB = 5.5e6         # Hz

# Model values
GAMMA = 2 / 3
GATE_DRIVE = 1.0           # V, the largest |Vgs| that the first stage gives an output device
SLEW_VDS = 0.3             # V across the output device at the 20% and 80% points
PAIR_HEADROOM = 0.05       # V kept between the pair's highest input and Vref
FLOOR_CAP = 30e-15         # F of wiring on each high-impedance node
# F per um of drain width, junction and overlap. An ngspice .ac of kit devices
# at 2 to 8 fingers gives 0.76 fF/um for NMOS and 0.63 fF/um for PMOS at tt.
DRAIN_CAP = 0.8e-15
SMALLEST_CURRENT = 1e-9    # A, the least current a device is looked up at

# Map sizing, scaled from the drawn design
SHIFT_WIDTH = 2.0          # um of rppd
NULLING_WIDTH = 1.0        # um of rppd
UP_RESERVE = 1.3           # up current at 0.05 V over the bar current there
LEAST_DEGENERATION = 0.05  # V of I Rs at 1.2 V, below which a point is not sized
SATURATION_RESERVE = 0.01  # V kept above the sink saturation rule, for the corners' spread of Vref and Rs

# Parts of the offset, each of one group of devices, named as the offset study names them
ADAPTER_PARTS = ("shift bars", "shift sinks", "up sources", "up resistors")
STAGE_PARTS = ("pair", "folding sinks", "folding sink resistors", "load")


class SizingError(RuntimeError):
    """The sizing or a prediction cannot be done as asked."""


# Design point
@dataclass(frozen=True)
class Point:
    """The four quantities that the feasibility map sweeps, in SI units."""
    resistance: float    # shift resistor, ohm
    vref: float          # common mode of the shifted inputs, V
    cc: float            # Miller capacitance, both halves, F
    quiescent: float     # output stage quiescent current, A


@dataclass
class Design:
    """Every device of the buffer, by the names of wrasse.sizing.chosen."""
    devices: dict
    up_units: int = 1    # ibias units that feed the up path
    source: str = "wrasse.sizing.chosen"


def chosen_design():
    """The drawn design of cells/buffer.spice."""
    return Design(dict(chosen.DEVICES))


def check_design(design):
    """Fail on a device that is missing, of the wrong kind or not a positive size."""
    if not isinstance(design, Design):
        raise SizingError(f"not a design: {design!r}")
    for name, drawn in chosen.DEVICES.items():
        device = design.devices.get(name)
        if device is None:
            raise SizingError(f"the design has no device '{name}'")
        if type(device) is not type(drawn):
            raise SizingError(f"device '{name}' is a {type(device).__name__}, not a {type(drawn).__name__}")
        sizes = [device.width, device.length] + ([device.fingers] if isinstance(device, Transistor) else [])
        if not all(isinstance(size, (int, float)) and not isinstance(size, bool) and math.isfinite(size)
                   and size > 0 for size in sizes):
            raise SizingError(f"device '{name}' has a garbled size: {device}")
        if isinstance(device, Transistor) and device.kind != drawn.kind:
            raise SizingError(f"device '{name}' is {device.kind}, not {drawn.kind}")
    if not (isinstance(design.up_units, int) and design.up_units >= 1):
        raise SizingError(f"up_units must be a whole number of at least 1, not {design.up_units!r}")


# Table access
@dataclass(frozen=True)
class Bias:
    """One device's figures at one bias, per um of width where it says so."""
    vgs: float
    id_per_w: float
    gm_id: float
    gmb_id: float
    gds_per_w: float
    vdsat: float
    cgg_per_w: float


class Curve:
    """Every figure of one device against Vgs at one length, Vds and Vsb."""

    def __init__(self, vgs, figures):
        self.vgs = vgs
        self.log_id = np.log(figures["id_per_w"])
        self.log_gds = np.log(figures["gds_per_w"])
        self.figures = figures

    def at_vgs(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise TableError(f"Vgs = {vgs:.4g} V is outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        return Bias(vgs, math.exp(np.interp(vgs, self.vgs, self.log_id)),
                    *(float(np.interp(vgs, self.vgs, self.figures[key])) for key in ("gm_id", "gmb_id")),
                    math.exp(np.interp(vgs, self.vgs, self.log_gds)),
                    *(float(np.interp(vgs, self.vgs, self.figures[key])) for key in ("vdsat", "cgg_per_w")))

    @property
    def floor(self):
        """Current per um at Vgs = 0."""
        return math.exp(self.log_id[0])

    def at_density(self, density):
        if not math.exp(self.log_id[0]) <= density <= math.exp(self.log_id[-1]):
            raise TableError(f"a current of {density:.3g} A/um is outside the table's "
                             f"{math.exp(self.log_id[0]):.3g} to {math.exp(self.log_id[-1]):.3g} A/um")
        return self.at_vgs(float(np.interp(math.log(density), self.log_id, self.vgs)))


class Tables:
    """gm/ID tables of both devices at every corner, loaded once, with curves cached.

    Vds and Vsb are clipped to the tables' grid and rounded to 10 mV, so a
    device biased above 0.6 V or below 0.1 V is looked up at the grid's edge.
    """

    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.corners = corners
        self.loaded = {}
        self.curves = {}

    def table(self, kind, corner):
        key = (kind, corner.name)
        if key not in self.loaded:
            self.loaded[key] = Table.load(self.folder, DEVICE[kind], corner.name)
        return self.loaded[key]

    def curve(self, kind, corner, length, vds, vsb):
        table = self.table(kind, corner)
        vds = round(min(max(vds, table.vds[0]), table.vds[-1]), 2)
        vsb = round(min(max(vsb, table.vsb[0]), table.vsb[-1]), 2)
        key = (kind, corner.name, length, vds, vsb)
        if key not in self.curves:
            self.curves[key] = blend(table, length, vds, vsb)
        return self.curves[key]

    def exact(self, kind, corner, length, vds, vsb):
        """The curve at Vds and Vsb clipped to the grid but not rounded, for small differences of a node."""
        table = self.table(kind, corner)
        return blend(table, length, min(max(vds, table.vds[0]), table.vds[-1]),
                     min(max(vsb, table.vsb[0]), table.vsb[-1]))

    def by_density(self, kind, corner, length, vds, vsb, density):
        return self.curve(kind, corner, length, vds, vsb).at_density(density)

    def by_vgs(self, kind, corner, length, vds, vsb, vgs):
        return self.curve(kind, corner, length, vds, vsb).at_vgs(vgs)


DEVICE = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def blend(table, length, vds, vsb):
    """A table's curves at one length, Vds and Vsb, mixed over the grid as Table.at_vgs mixes them."""
    raw = table.figures

    def node(first, second, third):
        current = raw["id"][first, second, third]
        return {"id_per_w": current / table.width, "gm_id": raw["gm"][first, second, third] / current,
                "gmb_id": raw["gmb"][first, second, third] / current,
                "gds_per_w": raw["gds"][first, second, third] / table.width,
                "vdsat": raw["vdsat"][first, second, third],
                "cgg_per_w": raw["cgg"][first, second, third] / table.width}

    return Curve(table.vgs, table.mixed(length, vds, vsb, node))


def res_section(corner):
    """The cornerRES.lib section of a corner; a corner without one is typical."""
    return f"res_{corner.res}" if corner.res else "res_typ"


def cap_section(corner):
    """The cornerCAP.lib section of a corner; a corner without one is typical."""
    return f"cap_{corner.cap}" if corner.cap else "cap_typ"


def typical(corners):
    for corner in corners:
        if corner.name == "tt":
            return corner
    raise SizingError("the corners hold no tt corner")


# Devices at a bias
def at_current(tables, corner, device, current, vds, vsb=0.0):
    """The bias of a device that carries current, from its current per um.

    A device that carries less than it would at Vgs = 0 is looked up there.
    """
    curve = tables.curve(device.kind, corner, device.length, vds, vsb)
    return curve.at_density(max(current / device.width, curve.floor))


def diode(tables, corner, device, current, vsb=0.0):
    """A diode-connected device, whose Vds is its own Vgs."""
    vds = 0.5
    for _ in range(3):
        found = at_current(tables, corner, device, current, vds, vsb)
        vds = found.vgs
    return found


def copy(tables, corner, device, vgs, vds, vsb=0.0):
    """Current of a device at a gate voltage and Vds, as in a mirror's output."""
    return tables.by_vgs(device.kind, corner, device.length, vds, vsb, vgs).id_per_w * device.width


def degenerated_diode(tables, corner, device, current, resistance):
    """A diode-connected device on a source resistor: its bias, and its gate's distance from its rail."""
    source = current * resistance
    found = diode(tables, corner, device, current, source)
    return found, found.vgs + source


def degenerated_copy(tables, corner, device, gate, drain, resistance):
    """Current and bias of a device on a source resistor, its gate and drain at these distances from its rail.

    The source sits I Rs from the rail, which the device's Vgs, Vds and Vsb
    follow. A device that is all but off is taken at SMALLEST_CURRENT.
    """
    def current(vgs):
        source = gate - vgs
        return tables.by_vgs(device.kind, corner, device.length, drain - source, source, vgs).id_per_w \
            * device.width

    if not gate > 0:
        raise SizingError(f"at {corner.name} a degenerated {device.kind} has its gate {gate:.3g} V from its rail")
    vgs = optimize.brentq(lambda vgs: current(vgs) * resistance - (gate - vgs), 0.0, gate, xtol=1e-7)
    found = max(current(vgs), SMALLEST_CURRENT)
    return found, at_current(tables, corner, device, found, drain - (gate - vgs), gate - vgs)


def degenerated_conductance(bias, current, resistance):
    """Output conductance of a device on a source resistor, which the loop (gm + gmb) Rs divides."""
    return bias.gds_per_w / (1 + (bias.gm_id + bias.gmb_id) * current * resistance)


def triode_share(vds, vdsat):
    """Share of its saturated current that a device keeps at a small Vds, 1 - exp(-3 Vds / vdsat)."""
    if not vdsat > 0:
        raise SizingError(f"a vdsat of {vdsat!r} V gives no triode share")
    return 1 - math.exp(-3 * max(vds, 0.0) / vdsat)


def copy_low(tables, corner, device, vgs, vds, vsb=0.0):
    """Current of a device at a gate voltage and any Vds, with Vds and Vsb not rounded.

    Below the tables' least Vds the current at that Vds is scaled by the
    triode share, so a device whose drain nears its source turns off smoothly.
    """
    least = tables.table(device.kind, corner).vds[0]
    bias = tables.exact(device.kind, corner, device.length, max(vds, least), vsb).at_vgs(vgs)
    current = bias.id_per_w * device.width
    if vds >= least:
        return current
    return current * triode_share(vds, bias.vdsat) / triode_share(least, bias.vdsat)


def cascode_source(tables, corner, device, current, gate, drain):
    """Source of a cascode that carries current with its gate and drain at these distances from its rail."""
    def excess(source):
        return copy_low(tables, corner, device, gate - source, drain - source, source) - current

    if not excess(0.0) > 0:
        raise SizingError(f"at {corner.name} the cascode cannot carry {current * 1e6:.3g} uA with its gate at "
                          f"{gate:.3g} V and its drain at {drain:.3g} V")
    return optimize.brentq(excess, 0.0, min(gate, drain) - 1e-6, xtol=1e-8)


# Passives
def passives(design, models, corner):
    """Every rppd and cap_cmim value of the design at one corner."""
    parts = design.devices

    def bar(name):
        return models.bar(parts[name].width, parts[name].length, res_section(corner), corner.temp)

    def plate(name):
        return models.plate(parts[name].width, parts[name].length, cap_section(corner),
                            corner.temp).capacitance

    shift = bar("shift")
    lower, upper = bar("vref_lower").resistance, bar("vref_upper").resistance
    integrator, kick = plate("amplifier_integrator"), plate("amplifier_kick")
    return {
        "resistance": shift.resistance,
        "bar_cap": shift.capacitance,
        "degeneration": bar("sink_degeneration").resistance,
        "replica_degeneration": bar("sink_replica_degeneration").resistance,
        "up_degeneration": bar("up_degeneration").resistance,
        "up_diode_degeneration": bar("up_diode_degeneration").resistance,
        "fold_degeneration": bar("fold_degeneration").resistance,
        "fold_degeneration_diode": bar("fold_degeneration_diode").resistance,
        "fold_diode_degeneration": bar("fold_diode_degeneration").resistance,
        "cascode_n_degeneration": bar("cascode_n_bias_degeneration").resistance,
        # Vref is the divider's ratio, so it keeps its value at every resistor corner
        "vref": VDD * lower / (lower + upper),
        "divider": VDD / (lower + upper),
        "amplifier_zero": bar("amplifier_zero").resistance,
        "amplifier_integrator": integrator,
        # The kick plates end on inp and inn, which the common-mode loop sees at AC ground
        "amplifier_kick": kick,
        "zero_cap": integrator + 2 * kick,
        "kick_share": 2 * kick / (integrator + 2 * kick),
        "up_kick": plate("up_kick"),
        "cf": plate("feedforward"),
        # The two Miller halves act in parallel: 2 Cc in series with Rz / 2
        "cc": 2 * plate("miller"),
        "rz": bar("nulling").resistance / 2,
    }


# Bias currents
def biasing(design, tables, corner, values):
    """Currents and node voltages of the bias, first stage, error amplifier and output stage at one corner."""
    parts = design.devices
    vref = values["vref"]
    n_unit, p_unit = parts["bias_n_unit"], parts["bias_p_unit"]
    found = {}

    # NMOS unit from ibias, PMOS unit from its copy
    vgs_n = diode(tables, corner, n_unit, IBIAS).vgs
    p_reference = IBIAS
    for _ in range(3):
        vsg_p = diode(tables, corner, p_unit, p_reference).vgs
        p_reference = copy(tables, corner, n_unit, vgs_n, VDD - vsg_p)

    def n_copy(device, vds):
        return copy(tables, corner, device, vgs_n, vds)

    def p_copy(device, vds):
        return copy(tables, corner, device, vsg_p, vds)

    found["vgs_n"], found["vsg_p"] = vgs_n, vsg_p
    found["n_to_p"] = p_reference

    # Cascode gates, vcn raised by its diode's source resistor
    into_vcn = p_copy(p_unit, 0.5)
    for _ in range(2):
        _, vcn = degenerated_diode(tables, corner, parts["cascode_n_bias"], into_vcn,
                                   values["cascode_n_degeneration"])
        into_vcn = p_copy(p_unit, VDD - vcn)
    into_vcp = n_copy(n_unit, 0.5)
    for _ in range(2):
        vsg_vcp = diode(tables, corner, parts["cascode_p_bias"], into_vcp).vgs
        into_vcp = n_copy(n_unit, VDD - vsg_vcp)
    vcp = VDD - vsg_vcp
    found.update(vcn=vcn, vcp=vcp, into_vcn=into_vcn, into_vcp=into_vcp)

    # A PMOS tail whose Vsd follows the input device it feeds at Vref, half the tail a side
    def tail_over(tail_part, input_part, vds):
        tail = p_copy(parts[tail_part], 0.3)
        for _ in range(2):
            side = at_current(tables, corner, parts[input_part], tail / 2, vds)
            tail = p_copy(parts[tail_part], VDD - vref - side.vgs)
        return tail, side

    # Input pair tail
    tail, pair = tail_over("tail", "pair", 0.5)
    found["tail"] = tail
    found["tail_node"] = vref + pair.vgs

    # Folding diode from its own PMOS unit
    into_fold = p_copy(p_unit, 0.5)
    for _ in range(2):
        _, fold_gate = degenerated_diode(tables, corner, parts["fold_diode"], into_fold,
                                         values["fold_diode_degeneration"])
        into_fold = p_copy(p_unit, VDD - fold_gate)

    def side_branch(sink):
        if sink <= tail / 2:
            raise SizingError(f"at {corner.name} the folding sinks carry {sink * 1e6:.3g} uA, "
                              f"not more than half the tail's {tail * 1e6:.3g} uA")
        return sink - tail / 2

    # Diode side of the folding stage and the PMOS load's diode, the load's
    # voltages taken from vdd. The NMOS cascode's drain is the mirror's gate.
    diode_resistance = values["fold_degeneration_diode"]
    load, cascode = parts["load"], parts["cascode_p"]
    diode_side, _ = degenerated_copy(tables, corner, parts["fold"], fold_gate, 0.3, diode_resistance)
    mirror = at_current(tables, corner, load, diode_side - tail / 2, 0.2).vgs
    for _ in range(3):
        branch_diode = side_branch(diode_side)
        load_diode = cascode_source(tables, corner, cascode, branch_diode, VDD - vcp, mirror)
        mirror = at_current(tables, corner, load, branch_diode, load_diode).vgs
        diode_node = cascode_source(tables, corner, parts["cascode_n"], branch_diode, vcn, VDD - mirror)
        diode_side, _ = degenerated_copy(tables, corner, parts["fold"], fold_gate, diode_node, diode_resistance)
    branch_diode = side_branch(diode_side)

    # Error amplifier: balanced, half the tail in each side
    amplifier, reference = tail_over("amplifier_tail", "amplifier_reference", 0.3)
    found["amplifier"] = amplifier
    found["amplifier_tail_node"] = vref + reference.vgs
    found["vgs_sense"] = diode(tables, corner, parts["amplifier_load"], amplifier / 2).vgs

    # Class-AB bias stacks and the translinear loops
    stack_p = n_copy(n_unit, 0.4)
    stack_n = p_copy(p_unit, 0.4)
    for _ in range(2):
        replica_p = diode(tables, corner, parts["class_ab_p_replica"], stack_p)
        vsb_p = replica_p.vgs
        level_p = diode(tables, corner, parts["class_ab_p_level"], stack_p, vsb_p)
        replica_n = diode(tables, corner, parts["class_ab_n_replica"], stack_n)
        vsb_n = replica_n.vgs
        level_n = diode(tables, corner, parts["class_ab_n_level"], stack_n, vsb_n)
        stack_p = n_copy(n_unit, VDD - replica_p.vgs - level_p.vgs)
        stack_n = p_copy(p_unit, VDD - replica_n.vgs - level_n.vgs)
    found.update(stack_p=stack_p, stack_n=stack_n)

    def output_stage(branch):
        return quiescent_state(design, tables, corner, branch, replica_p.vgs + level_p.vgs,
                               replica_n.vgs + level_n.vgs, vsb_p, vsb_n)

    # Output side of the folding stage. Its cascode's drain is gn, which the
    # class-AB loop holds at the output sink's Vgs, so at the hot corners the
    # cascode runs short of headroom and pulls fold_out below the diode side.
    fold_resistance = values["fold_degeneration"]
    branch, fold_node = branch_diode, diode_node
    for _ in range(3):
        output = output_stage(branch)
        fold, fold_bias = degenerated_copy(tables, corner, parts["fold"], fold_gate, fold_node, fold_resistance)
        branch = side_branch(fold)
        fold_node = cascode_source(tables, corner, parts["cascode_n"], branch, vcn, output["vgs_output"])
    _, fold_bias = degenerated_copy(tables, corner, parts["fold"], fold_gate, fold_node, fold_resistance)

    # The two sides' difference: the bars at the diode side's node, then the
    # output side's lower node through the degenerated output conductance.
    # The tables round Vds to 10 mV, so the difference of the nodes is not
    # looked up.
    at_diode_node, diode_bias = degenerated_copy(tables, corner, parts["fold"], fold_gate, diode_node,
                                                 fold_resistance)
    fold_gds = degenerated_conductance(diode_bias, at_diode_node, fold_resistance) * parts["fold"].width
    fold_balance = at_diode_node - diode_side + fold_gds * (fold_node - diode_node)
    fold = diode_side + fold_balance
    branch = side_branch(fold)
    fold_source = fold * fold_resistance
    found.update(fold=fold, branch=branch, fold_node=fold_node, fold_gate=fold_gate, into_fold=into_fold,
                 fold_source=fold_source, fold_vdsat=fold_bias.vdsat,
                 fold_headroom=fold_node - fold_source - fold_bias.vdsat,
                 fold_diode_side=diode_side, fold_diode_side_node=diode_node, branch_diode=branch_diode,
                 fold_balance=fold_balance, fold_bars=at_diode_node - diode_side)
    output = output_stage(branch)
    found.update(output)

    # Output side of the PMOS load. Its cascode's drain is gp, and the load
    # runs close to triode, so the cascode's shift moves the load's current.
    load_out = cascode_source(tables, corner, cascode, branch_diode, VDD - vcp, output["vsg_output"])
    found.update(load_vsd_diode=load_diode, load_vsd_out=load_out,
                 load_balance=copy_low(tables, corner, load, mirror, load_out)
                 - copy_low(tables, corner, load, mirror, load_diode))
    return found


def quiescent_state(design, tables, corner, branch, loop_p, loop_n, vsb_p, vsb_n):
    """Output currents where the floating pair splits the branch so that both loops agree.

    Vsg(output_p) + Vsg(class_ab_p) holds loop_p and Vgs(output_n) +
    Vgs(class_ab_n) holds loop_n. The floating devices share the Vsb of
    their stacks' level devices, since both sit one output gate from a rail.
    """
    parts = design.devices
    output_p, output_n = parts["output_p"], parts["output_n"]
    # Vds of the floating devices, gp less gn
    gap = 0.2

    def currents(share):
        control_p = at_current(tables, corner, parts["class_ab_p"], share, gap, vsb_p)
        control_n = at_current(tables, corner, parts["class_ab_n"], branch - share, gap, vsb_n)
        vsg = loop_p - control_p.vgs
        vgs = loop_n - control_n.vgs
        return (copy(tables, corner, output_p, vsg, 0.6) if vsg > 0 else 0.0,
                copy(tables, corner, output_n, vgs, 0.6) if vgs > 0 else 0.0, vsg, vgs)

    low, high = branch * 1e-3, branch * (1 - 1e-3)
    ends = [currents(share) for share in (low, high)]
    if (ends[0][0] - ends[0][1]) * (ends[1][0] - ends[1][1]) > 0:
        raise SizingError(f"at {corner.name} the class-AB loops do not meet: output currents "
                          f"{ends[0][0] * 1e6:.3g} and {ends[0][1] * 1e6:.3g} uA to "
                          f"{ends[1][0] * 1e6:.3g} and {ends[1][1] * 1e6:.3g} uA")
    share = optimize.brentq(lambda share: currents(share)[0] - currents(share)[1], low, high,
                            xtol=branch * 1e-6)
    current_p, current_n, vsg, vgs = currents(share)
    return {"quiescent": (current_p + current_n) / 2, "control_p": share, "control_n": branch - share,
            "vsg_output": vsg, "vgs_output": vgs}


# Adapter at one input
def adapter_state(design, tables, corner, values, level):
    """Currents and small-signal figures of the adapter with both inputs at level, in unity gain."""
    parts = design.devices
    resistance, degeneration, vref = values["resistance"], values["degeneration"], values["vref"]
    n_unit = parts["bias_n_unit"]
    bar = (level - vref) / resistance
    up_unit = design.up_units * copy(tables, corner, n_unit, values["vgs_n"], 0.6)

    up_resistance, up_diode_resistance = values["up_degeneration"], values["up_diode_degeneration"]

    def up_path(sink):
        # The replica carries a quarter of the sink current, by its width and source resistor
        unit = up_unit
        for _ in range(3):
            left = unit - sink / 4
            if left <= SMALLEST_CURRENT:
                return 0.0, 0.0, None, None
            # The up diode and the sources sit on source resistors in the inverse ratio of their widths
            found, gate = degenerated_diode(tables, corner, parts["up_diode"], left, up_diode_resistance)
            # The unit's drain is the up gate, which the diode's source resistor pulls down
            unit = design.up_units * copy(tables, corner, n_unit, values["vgs_n"], VDD - gate)
        up, _ = degenerated_copy(tables, corner, parts["up_source"], gate, VDD - vref, up_resistance)
        return up, left, found, gate

    most = up_path(0.0)[0]
    state = {"level": level, "bar": bar, "up_most": most, "in_range": most + bar >= 0}
    if state["in_range"]:
        sink = optimize.brentq(lambda sink: sink - up_path(sink)[0] - bar, 0.0,
                               max(bar, 0.0) + most + SMALLEST_CURRENT, xtol=1e-12)
    else:
        sink = 0.0
    sink = max(sink, SMALLEST_CURRENT)
    up, left, up_diode, up_gate = up_path(sink)

    # Sink on its source resistor, its drain at Vref
    source = sink * degeneration
    found = at_current(tables, corner, parts["sink"], sink, vref - source, source)
    loop = (found.gm_id + found.gmb_id) * sink * degeneration
    state.update(sink=sink, up=up, up_left=left, source_node=source, gx=source + found.vgs,
                 sink_gm=found.gm_id * sink, sink_gmb=found.gmb_id * sink,
                 sink_gds=found.gds_per_w * parts["sink"].width, sink_vdsat=found.vdsat,
                 sink_cgg=found.cgg_per_w * parts["sink"].width,
                 sink_transconductance=found.gm_id * sink / (1 + loop))
    state["sink_gds_degenerated"] = state["sink_gds"] / (1 + loop)
    replica = at_current(tables, corner, parts["sink_replica"], sink / 4, 0.6, source)
    state["replica_cgg"] = replica.cgg_per_w * parts["sink_replica"].width

    # Up source on its source resistor, and its path
    if up > 0:
        up_source = up * up_resistance
        bias = at_current(tables, corner, parts["up_source"], up, VDD - vref - up_source, up_source)
        state.update(up_gm=bias.gm_id * up, up_gmb=bias.gmb_id * up, up_source_node=up_source,
                     up_gds=degenerated_conductance(bias, up, up_resistance) * parts["up_source"].width)
        # The degenerated diode loads the up gate with gm / (1 + (gm + gmb) Rs)
        state["up_gate_gm"] = up_diode.gm_id * left / (1 + (up_diode.gm_id + up_diode.gmb_id) * left
                                                       * up_diode_resistance)
        state["up_gate_cap"] = up_diode.cgg_per_w * (parts["up_diode"].width + 2 * parts["up_source"].width
                                                     + parts["up_replica"].width) + 2 * values["up_kick"]
        # The replica's drain sits on the input sinks' diode
        drain = VDD - diode(tables, corner, parts["input_sink_diode"], left).vgs
        state["up_replica"], _ = degenerated_copy(tables, corner, parts["up_replica"], up_gate, drain,
                                                  up_diode_resistance)
    else:
        state.update(up_gm=0.0, up_gmb=0.0, up_gds=0.0, up_source_node=0.0, up_gate_gm=0.0, up_gate_cap=0.0,
                     up_replica=0.0)
    source_diode = diode(tables, corner, parts["input_source_diode"], sink / 4)
    state["source_gate_gm"] = source_diode.gm_id * sink / 4
    state["source_gate_cap"] = source_diode.cgg_per_w * (2 * parts["input_source_diode"].width
                                                         + 2 * parts["input_source"].width)
    state["input_source"] = copy(tables, corner, parts["input_source"], source_diode.vgs, VDD - level)

    state.update(follower_state(design, tables, corner, values, state["gx"]))
    state["node_conductance"] = state["sink_gds_degenerated"] + state["up_gds"]
    return state


def low_bias(tables, corner, device, vgs, vds, vsb=0.0):
    """Current, gm, gmb and gds of a device at a gate voltage and any Vds.

    Below the tables' least Vds the figures at that Vds are scaled by the
    triode share, and gds is the share's slope.
    """
    least = tables.table(device.kind, corner).vds[0]
    bias = tables.exact(device.kind, corner, device.length, max(vds, least), vsb).at_vgs(vgs)
    current = bias.id_per_w * device.width
    if vds >= least:
        return current, bias.gm_id * current, bias.gmb_id * current, bias.gds_per_w * device.width
    scale = triode_share(vds, bias.vdsat) / triode_share(least, bias.vdsat)
    slope = 3 / bias.vdsat * math.exp(-3 * max(vds, 0.0) / bias.vdsat) / triode_share(least, bias.vdsat)
    return (current * scale, bias.gm_id * current * scale, bias.gmb_id * current * scale,
            current * slope + bias.gds_per_w * device.width)


def follower_state(design, tables, corner, values, gx):
    """The follower on gx with its starvation detector, at one gate voltage of the shift sinks.

    The detector copies the follower's Vgs at a smaller width, and its PMOS
    load sets the current it may carry. Its drain, starve, rises until the
    pull-down on gx takes enough current that the follower's Vgs lets the
    detector carry its load's current. The follower then carries its sink
    and the pull-down less the detector's current, which also ends on gx.
    """
    parts = design.devices
    follower, detector = parts["follower"], parts["follower_detector"]
    load, pull_down = parts["follower_detector_load"], parts["follower_pull_down"]
    sink = copy_low(tables, corner, parts["follower_sink"], values["vgs_sense"], gx)

    def balance(starve):
        supplied = copy_low(tables, corner, load, values["vsg_p"], VDD - starve)
        pulled = copy_low(tables, corner, pull_down, starve, gx)
        through = max(sink + pulled - supplied, SMALLEST_CURRENT)
        vgs = at_current(tables, corner, follower, through, VDD - gx, gx).vgs
        sensed = copy_low(tables, corner, detector, vgs, starve - gx, gx)
        return sensed - supplied, supplied, pulled, through, vgs

    starve = optimize.brentq(lambda node: balance(node)[0], gx + 1e-4, VDD - 1e-3, xtol=1e-7)
    _, supplied, pulled, through, vgs = balance(starve)
    bias = at_current(tables, corner, follower, through, VDD - gx, gx)
    _, detector_gm, detector_gmb, detector_gds = low_bias(tables, corner, detector, vgs, starve - gx, gx)
    _, pull_gm, _, pull_gds = low_bias(tables, corner, pull_down, starve, gx)
    load_bias = at_current(tables, corner, load, supplied, VDD - starve)
    sink_bias = at_current(tables, corner, parts["follower_sink"], sink, gx)
    pull_bias = tables.by_vgs("nmos", corner, pull_down.length, gx, 0.0, starve)
    detector_bias = tables.by_vgs("nmos", corner, detector.length, starve - gx, gx, vgs)
    return {
        "follower_sink": sink, "detector_load": supplied, "pull_down": pulled, "follower": through,
        "starve": starve, "e_node": gx + vgs,
        "follower_gm": bias.gm_id * through, "follower_gmb": bias.gmb_id * through,
        "follower_gds": bias.gds_per_w * follower.width,
        "detector_gm": detector_gm, "detector_gmb": detector_gmb, "detector_gds": detector_gds,
        "pull_down_gm": pull_gm, "pull_down_gds": pull_gds,
        "detector_load_gds": load_bias.gds_per_w * load.width,
        "follower_sink_gds": sink_bias.gds_per_w * parts["follower_sink"].width,
        # The follower and the detector both hang on e
        "follower_cap": bias.cgg_per_w * follower.width + detector_bias.cgg_per_w * detector.width,
        "starve_cap": pull_bias.cgg_per_w * pull_down.width + DRAIN_CAP * (detector.width + load.width)
        + FLOOR_CAP,
        # With the follower starved, starve rises to vdd and the pull-down takes gx down
        "pull_down_peak": copy_low(tables, corner, pull_down, VDD, gx),
        "pull_down_width": pull_down.width,
    }


def node_capacitance(design, values):
    """Capacitance of vip or vin to ground, without the feedforward capacitor.

    The pair's gate counts half, since its source follows half of a
    differential signal and its n-well sits on its source.
    """
    parts = design.devices
    return (values["pair_cgg"] / 2 + values["bar_cap"] / 2 + values["amplifier_cgg"]
            + DRAIN_CAP * (parts["sink"].width + parts["up_source"].width) + FLOOR_CAP)


BRANCHES = ("ibias and its copies", "Vref divider", "error amplifier and follower", "starvation detector",
            "sink replica", "input-node sources", "up path and its replica", "first stage", "output stage",
            "class-AB bias stacks")


def supply_branches(values, state):
    """Supply current of each branch with both inputs at the state's level, ibias drawn from the same supply."""
    return dict(zip(BRANCHES, (
        IBIAS + values["n_to_p"] + values["into_vcn"] + values["into_vcp"] + values["into_fold"],
        values["divider"],
        # The follower carries its sink and the pull-down, less the detector's current
        values["amplifier"] + state["follower"],
        state["detector_load"],
        state["sink"] / 4,
        2 * state["input_source"],
        values["up_unit"] + 2 * state["up"] + state["up_replica"],
        # Tail and both loads end in the two folding sinks
        values["fold"] + values["fold_diode_side"],
        values["quiescent"],
        values["stack_p"] + values["stack_n"],
    )))


# Noise
def sink_noise(kt, gm, gmb, degeneration):
    """Drain noise current density of a sink on its source resistor, its own and the resistor's.

    The resistor's noise moves the source against both the gate and the
    grounded body, so it reaches the drain through gm + gmb.
    """
    loop = gm + gmb
    return (4 * kt * GAMMA * gm + 4 * kt * loop ** 2 * degeneration) / (1 + loop * degeneration) ** 2


def node_noise(kt, state, degeneration, resistance, up_degeneration):
    """Noise current density into vip: the sink and the up source, each with its source resistor, and the bar."""
    return (sink_noise(kt, state["sink_gm"], state["sink_gmb"], degeneration)
            + sink_noise(kt, state["up_gm"], state["up_gmb"], up_degeneration) + 4 * kt / resistance)


def shaped_band(pole_hz, ugb):
    """Noise bandwidth in Hz of the bar's pole and a closed loop of one pole at the UGB.

    The integral of 1 / ((1 + (f / a)^2) (1 + (f / b)^2)) over all f is
    pi / 2 x a b / (a + b).
    """
    if not (pole_hz > 0 and ugb > 0):
        raise ValueError(f"pole and UGB must be positive, got {pole_hz} and {ugb}")
    return math.pi / 2 * pole_hz * ugb / (pole_hz + ugb)


# Transfer functions
def phase(value):
    return math.degrees(math.atan(value))


def adapter_transfer(frequency, resistance, cf, cn, conductance):
    """The bar with its feedforward capacitor into vip: (1 + s R Cf) / (1 + R g + s R (Cf + Cn))."""
    s = 2j * math.pi * frequency
    return (1 + s * resistance * cf) / (1 + resistance * conductance + s * resistance * (cf + cn))


def adapter_corners(resistance, cf, cn, conductance=0.0):
    """The zero and the pole in Hz of the bar with its feedforward capacitor."""
    if not (resistance > 0 and cf > 0 and cn >= 0 and conductance >= 0):
        raise ValueError(f"resistance and Cf must be positive and Cn and g not negative, "
                         f"got {resistance}, {cf}, {cn}, {conductance}")
    return (1 / (2 * math.pi * resistance * cf),
            (1 + resistance * conductance) / (2 * math.pi * resistance * (cf + cn)))


def open_loop(core, frequency, adapter=None):
    """Open-loop gain at one frequency: two stages with their nulling zero, the folding pole and the adapter."""
    s = 1j * frequency
    gain = core["gain"] * (1 + s / core["zero"]) / ((1 + s / core["p1"]) * (1 + s / core["p2"])
                                                   * (1 + s / core["p3"]) * (1 + s / core["fold"]))
    if adapter is not None:
        gain = gain * adapter(frequency)
    return gain


def crossing(gain, low=1e3, high=1e9):
    """The highest frequency where |gain| falls through 1, on a log grid refined by bisection."""
    grid = np.logspace(math.log10(low), math.log10(high), 241)
    magnitude = np.array([abs(gain(frequency)) for frequency in grid])
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        return None
    first, second = grid[above[-1]], grid[above[-1] + 1]
    return optimize.brentq(lambda frequency: math.log(abs(gain(frequency))), first, second, rtol=1e-6)


def step_settling(numerator, denominator, scale, error=STEP_ERROR, span=4e-6, points=8001):
    """Time in s after which the step response of num/den stays within error of its final value.

    The polynomials are in s / scale. The response is the sum of the poles'
    residues, so num/den must be strictly proper with distinct poles.
    """
    numerator, denominator = np.trim_zeros(numerator, "f"), np.trim_zeros(denominator, "f")
    if len(numerator) >= len(denominator):
        raise SizingError("the closed loop is not strictly proper")
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise SizingError("the closed loop has a pole in the right half plane")
    derivative = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / (poles * np.polyval(derivative, poles))
    final = np.polyval(numerator, 0) / np.polyval(denominator, 0)
    time = np.linspace(0, span, points)
    # A plain sum, not a matrix product, which would start BLAS threads
    response = final + np.real((np.exp(np.outer(time * scale, poles)) * residues).sum(axis=1))
    outside = np.nonzero(np.abs(response - final) > error * abs(final))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise SizingError(f"the step response does not settle within {span * 1e6:g} us")
    return float(time[outside[-1] + 1])


def closed_loop_settling(core, zero_hz, pole_hz, passed):
    """Unity-gain small-step settling with the bars (zero and pole in Hz) or, with zero None, without them.

    out / in = H A / (1 + A H), with H the bar on each input.
    """
    # Polynomials in s / (2 pi 1 MHz), which keeps their coefficients near 1
    scale = 2 * math.pi * 1e6

    def factor(frequency):
        return np.array([1e6 / frequency, 1.0])

    numerator = core["gain"] * factor(core["zero"])
    denominator = np.array([1.0])
    for pole in ("p1", "p2", "p3", "fold"):
        denominator = np.polymul(denominator, factor(core[pole]))
    if zero_hz is None:
        bar_numerator, bar_denominator = np.array([1.0]), np.array([1.0])
    else:
        bar_numerator, bar_denominator = passed * factor(zero_hz), factor(pole_hz)
    loop_numerator = np.polymul(numerator, bar_numerator)
    loop_denominator = np.polymul(denominator, bar_denominator)
    return step_settling(np.polymul(loop_numerator, bar_numerator),
                         np.polymul(np.polyadd(loop_denominator, loop_numerator), bar_denominator), scale)


# Common-mode loop
def gate_transfer(state, gate_cap, frequency):
    """gx over e: the follower with its starvation detector and pull-down.

    The detector compares its Vgs with the follower's and drives the
    pull-down's gate (starve) through its load, so at low frequency gx
    follows e through the detector's own gm / (gm + gmb + gds):
    (gm_F + B A gm_D) / (G_x + s C_x + B A (gm_D + gmb_D + gds_D)), with
    A = 1 / (g_L + gds_D + s C_s) at starve and B = gm_P + g_L + s C_s.
    """
    s = 2j * math.pi * frequency
    across = 1 / (state["detector_load_gds"] + state["detector_gds"] + s * state["starve_cap"])
    back = state["pull_down_gm"] + state["detector_load_gds"] + s * state["starve_cap"]
    conductance = (state["follower_gm"] + state["follower_gmb"] + state["follower_gds"] + state["pull_down_gds"]
                   + state["follower_sink_gds"])
    sensed = state["detector_gm"] + state["detector_gmb"] + state["detector_gds"]
    return (state["follower_gm"] + back * across * state["detector_gm"]) \
        / (conductance + s * gate_cap + back * across * sensed)


def cm_loop(values, state, cn):
    """The common-mode loop gain as a function of frequency, for one input.

    Error amplifier (gm into e, with the series RC to ground, whose plate
    the kick plates enlarge), follower with its detector into the sinks'
    gates, degenerated sinks, the bar with Cf + Cn. Below Vref the up path
    adds the same current again through the replica and two mirror gates,
    each a pole.
    """
    resistance, cf = values["resistance"], values["cf"]
    gate_cap = 2 * state["sink_cgg"] + state["replica_cgg"] + FLOOR_CAP \
        + DRAIN_CAP * state["pull_down_width"]
    node = resistance / (1 + resistance * state["node_conductance"])

    def gain(frequency):
        s = 2j * math.pi * frequency
        e = 1 / (values["amplifier_gds"] + s * (state["follower_cap"] + FLOOR_CAP)
                 + 1 / (values["amplifier_zero"] + 1 / (s * values["zero_cap"])))
        up = 0.0
        if state["up"] > 0:
            up = 1 / ((1 + s * state["source_gate_cap"] / state["source_gate_gm"])
                      * (1 + s * state["up_gate_cap"] / state["up_gate_gm"]))
        return (values["amplifier_gm"] * e * gate_transfer(state, gate_cap, frequency)
                * state["sink_transconductance"] * (1 + up) * node / (1 + s * node * (cf + cn)))

    return gain


def cm_margin(values, state, cn):
    """Crossing in Hz and phase margin in deg of the common-mode loop; no crossing gives none."""
    gain = cm_loop(values, state, cn)
    found = crossing(gain, 1e4, 1e9)
    if found is None:
        return None, None
    # Unwrap the phase from a low frequency, where the integrator gives -90 deg
    grid = np.logspace(3, math.log10(found), 200)
    angles = np.unwrap(np.angle([gain(frequency) for frequency in grid]))
    return found, 180 + math.degrees(angles[-1])


def cm_settling(values, before, after, crossing_hz, cn, jump):
    """Settling time of one common-mode jump: the error amplifier slews its integrator, then the loop settles.

    The kick plates move the integrator at once by their share of the jump,
    and the error amplifier's tail current moves it the rest of the way to
    the new gate voltage of the sinks. On the way down the follower's sink
    and its pull-down, fully on while the follower starves, slew the gates.
    The linear part starts from the share of the jump that Cf couples onto
    vip and decays with the loop's crossing.
    """
    change = after["gx"] - before["gx"]
    left = abs(change - values["kick_share"] * jump)
    slew = values["zero_cap"] * left / values["amplifier"]
    if change < 0:
        gates = (2 * after["sink_cgg"] + after["replica_cgg"]) * -change \
            / (after["follower_sink"] + after["pull_down_peak"])
        slew = max(slew, gates)
    coupled = abs(jump) * values["cf"] / (values["cf"] + cn)
    if crossing_hz is None:
        return math.inf
    linear = math.log(max(coupled / CM_ERROR, 1.0)) / (2 * math.pi * crossing_hz)
    return slew + linear


# Prediction
def predict(design, tables, corner, models):
    """Every predicted figure of the design at one corner, in SI units."""
    check_design(design)
    parts = design.devices
    kt = BOLTZMANN * (corner.temp + 273.15)
    values = passives(design, models, corner)
    values.update(biasing(design, tables, corner, values))
    vref, resistance, cc = values["vref"], values["resistance"], values["cc"]
    values["up_unit"] = design.up_units * copy(tables, corner, parts["bias_n_unit"], values["vgs_n"], 0.6)

    # First stage
    tail, branch = values["tail"], values["branch"]
    pair = at_current(tables, corner, parts["pair"], tail / 2, values["tail_node"] - values["fold_node"])
    gm1 = pair.gm_id * tail / 2
    values["pair_cgg"] = pair.cgg_per_w * parts["pair"].width
    fold = at_current(tables, corner, parts["fold"], values["fold"], values["fold_node"] - values["fold_source"],
                      values["fold_source"])
    fold_gds = degenerated_conductance(fold, values["fold"], values["fold_degeneration"]) * parts["fold"].width
    cascode_n = at_current(tables, corner, parts["cascode_n"], branch, 0.3, values["fold_node"])
    load_node = values["vcp"] + at_current(tables, corner, parts["cascode_p"], branch, 0.3).vgs
    load = at_current(tables, corner, parts["load"], branch, VDD - load_node)
    cascode_p = at_current(tables, corner, parts["cascode_p"], branch, 0.3)
    down = cascode_n.gm_id * branch / (cascode_n.gds_per_w * parts["cascode_n"].width) \
        / (fold_gds + pair.gds_per_w * parts["pair"].width)
    up = cascode_p.gm_id * branch / (cascode_p.gds_per_w * parts["cascode_p"].width) \
        / (load.gds_per_w * parts["load"].width)
    r1 = 1 / (1 / down + 1 / up)

    # Output stage
    quiescent = values["quiescent"]
    output_p = at_current(tables, corner, parts["output_p"], quiescent, 0.6)
    output_n = at_current(tables, corner, parts["output_n"], quiescent, 0.6)
    gm2 = (output_p.gm_id + output_n.gm_id) * quiescent
    r2 = 1 / (output_p.gds_per_w * parts["output_p"].width + output_n.gds_per_w * parts["output_n"].width)

    def drains(*names):
        return sum(parts[name].width for name in names) * DRAIN_CAP

    c_first = output_p.cgg_per_w * parts["output_p"].width + output_n.cgg_per_w * parts["output_n"].width \
        + drains("cascode_n", "cascode_p", "class_ab_p", "class_ab_n") + FLOOR_CAP
    # One kick plate of each pair ends on inn, which is out in unity gain. The
    # plates are taken whole, since zero and up_gate hold far more capacitance.
    c_out = drains("output_p", "output_n") + FLOOR_CAP + values["amplifier_kick"] + values["up_kick"]
    c_fold = cascode_n.cgg_per_w * parts["cascode_n"].width + drains("fold", "pair") + FLOOR_CAP
    c_load = LOAD + c_out
    rz = values["rz"]
    core = {
        "gain": gm1 * r1 * gm2 * r2,
        "p1": 1 / (2 * math.pi * r1 * gm2 * r2 * cc),
        "p2": gm2 * cc / (2 * math.pi * (c_first * c_load + cc * (c_first + c_load))),
        "p3": (c_first + cc) / (2 * math.pi * rz * c_first * cc),
        "fold": cascode_n.gm_id * branch / (2 * math.pi * c_fold),
    }
    excess = rz - 1 / gm2
    if abs(excess) * gm2 < 1e-6:
        raise SizingError(f"at {corner.name} the nulling resistor cancels 1 / gm2, so the zero is at infinity")
    # A nulling resistor below 1 / gm2 leaves the zero in the right half plane
    core["zero"] = 1 / (2 * math.pi * cc * excess)

    # Error amplifier small-signal figures
    amplifier_input = at_current(tables, corner, parts["amplifier_input"], values["amplifier"] / 4,
                                 values["amplifier_tail_node"] - values["vgs_sense"])
    values["amplifier_cgg"] = amplifier_input.cgg_per_w * parts["amplifier_input"].width
    values["amplifier_gm"] = amplifier_input.gm_id * values["amplifier"] / 2

    # Adapter at every input the rows and rules use
    levels = sorted(set(GRID) | set(LOOP_INPUTS) | set(NOISE_INPUTS) | set(CM_INPUTS)
                    | {level for jump in CM_JUMPS for level in jump} | {SATURATION_INPUT, STEP_INPUT}
                    | set(OFFSET_POINTS))
    states = {level: adapter_state(design, tables, corner, values, level) for level in levels}
    e_node = states[STEP_INPUT]["e_node"]
    load_e = at_current(tables, corner, parts["amplifier_load"], values["amplifier"] / 2, e_node)
    reference = at_current(tables, corner, parts["amplifier_reference"], values["amplifier"] / 2,
                           values["amplifier_tail_node"] - e_node)
    values["amplifier_gds"] = load_e.gds_per_w * parts["amplifier_load"].width \
        + reference.gds_per_w * parts["amplifier_reference"].width
    # The node's capacitance does not follow the input, but each input keeps its own entry
    cn = {level: node_capacitance(design, values) for level in states}
    cf = values["cf"]

    def bar(level):
        state = states[level]
        return lambda frequency: adapter_transfer(frequency, resistance, cf, cn[level],
                                                  state["node_conductance"])

    # Gain and UGB over the grid, with the adapter on inp
    gains, ugbs = {}, {}
    for level in GRID:
        gains[level] = core["gain"] / (1 + resistance * states[level]["node_conductance"])
        found = crossing(lambda frequency: open_loop(core, frequency, bar(level)))
        if found is None:
            raise SizingError(f"at {corner.name} and {level} V the open-loop gain never falls through 1")
        ugbs[level] = found

    # Phase margin: 90 deg less the output pole, the pole of Rz into the first
    # stage, the folding pole and the bar's pole, plus the nulling zero and the bar's zero
    margins, terms = {}, {}
    for level in LOOP_INPUTS:
        found = crossing(lambda frequency: open_loop(core, frequency, bar(level)))
        zero_hz, pole_hz = adapter_corners(resistance, cf, cn[level], states[level]["node_conductance"])
        adapter_lag = phase(found / pole_hz) - phase(found / zero_hz)
        zero_lead = phase(found / core["zero"])
        margins[level] = 90 - phase(found / core["p2"]) - phase(found / core["p3"]) \
            - phase(found / core["fold"]) - adapter_lag + zero_lead
        terms[level] = {"crossing_hz": found, "output_deg": phase(found / core["p2"]),
                        "rz_pole_deg": phase(found / core["p3"]), "fold_deg": phase(found / core["fold"]),
                        "adapter_deg": adapter_lag, "zero_deg": zero_lead,
                        "adapter_zero_hz": zero_hz, "adapter_pole_hz": pole_hz}
    worst_loop = min(margins, key=margins.get)

    # Small-step settling with the bars and with them shorted
    step_state = states[STEP_INPUT]
    zero_hz, pole_hz = adapter_corners(resistance, cf, cn[STEP_INPUT], step_state["node_conductance"])
    passed = 1 / (1 + resistance * step_state["node_conductance"])
    with_bars = closed_loop_settling(core, zero_hz, pole_hz, passed)
    shorted = closed_loop_settling(core, None, None, 1.0)

    # Slew
    peak_p = tables.by_vgs("pmos", corner, parts["output_p"].length, SLEW_VDS, 0.0, GATE_DRIVE).id_per_w \
        * parts["output_p"].width
    peak_n = tables.by_vgs("nmos", corner, parts["output_n"].length, SLEW_VDS, 0.0, GATE_DRIVE).id_per_w \
        * parts["output_n"].width
    slew_cap = LOAD + cc + c_out
    internal = tail / cc
    rising = peak_p / slew_cap
    falling = peak_n / slew_cap

    # Common-mode loop
    cm = {level: cm_margin(values, states[level], cn[level]) for level in CM_INPUTS}
    cm_crossings = {level: cm_margin(values, states[level], cn[level])[0]
                    for level in {jump[1] for jump in CM_JUMPS}}
    settles = [cm_settling(values, states[before], states[after], cm_crossings[after], cn[after],
                           after - before) for before, after in CM_JUMPS]
    cm_phases = [margin if margin is not None else -math.inf for _, margin in cm.values()]

    # Offset: the adapter's two I x R products, the pair, and the folding stage referred to the input
    section = res_section(corner)

    def bar_sigma(name):
        return models.bar_sigma(parts[name].width, parts[name].length, section, corner.temp)

    sigma_r = bar_sigma("shift")
    sink_vt, sink_beta = models.mos_sigmas(DEVICE["nmos"], parts["sink"].width, parts["sink"].length)
    up_vt, up_beta = models.mos_sigmas(DEVICE["pmos"], parts["up_source"].width, parts["up_source"].length)

    def adapter_parts(level):
        """1-sigma offset of each adapter part at one input, and the sink current's relative sigma."""
        state = states[level]
        sink = math.hypot(*degenerated_terms(state["sink"], state["sink_gm"], values["degeneration"], sink_vt,
                                             sink_beta, bar_sigma("sink_degeneration")))
        up_device = up_resistor = 0.0
        if state["up"] > 0:
            threshold, beta, resistor = degenerated_terms(state["up"], state["up_gm"], values["up_degeneration"],
                                                          up_vt, up_beta, bar_sigma("up_degeneration"))
            up_device, up_resistor = math.hypot(threshold, beta), resistor
        scale = math.sqrt(2) * resistance / (1 + resistance * state["node_conductance"])
        return {"shift bars": scale * abs(state["bar"]) * sigma_r, "shift sinks": scale * state["sink"] * sink,
                "up sources": scale * state["up"] * up_device,
                "up resistors": scale * state["up"] * up_resistor}, sink

    def referred(found, device, current):
        """1-sigma input-referred offset of a matched pair of devices."""
        coefficients = models.mismatch(DEVICE[device.kind])
        spread = math.hypot(coefficients.a_vt, coefficients.a_beta / found.gm_id)
        return math.sqrt(2) * spread / math.sqrt(device.width * device.length) * found.gm_id * current / gm1

    # The folding sinks' current error on their source resistors, their diode's gate shared
    fold_vt, fold_beta = models.mos_sigmas(DEVICE["nmos"], parts["fold"].width, parts["fold"].length)
    threshold, beta, resistor = degenerated_terms(values["fold"], fold.gm_id * values["fold"],
                                                  values["fold_degeneration"], fold_vt, fold_beta,
                                                  bar_sigma("fold_degeneration"))
    fold_scale = math.sqrt(2) * values["fold"] / gm1
    stage_parts = {"pair": referred(pair, parts["pair"], tail / 2),
                   "folding sinks": fold_scale * math.hypot(threshold, beta),
                   "folding sink resistors": fold_scale * resistor,
                   "load": referred(load, parts["load"], branch)}
    offset_parts, sink_sigmas = {}, {}
    for level in OFFSET_POINTS:
        found, sink_sigmas[level] = adapter_parts(level)
        found.update(stage_parts)
        found["adapter"] = math.sqrt(sum(found[name] ** 2 for name in ADAPTER_PARTS))
        found["whole"] = math.sqrt(sum(found[name] ** 2 for name in ADAPTER_PARTS + STAGE_PARTS))
        offset_parts[level] = found
    low_point, high_point = OFFSET_POINTS
    sink_sigma = sink_sigmas[high_point]
    adapter_high, adapter_low = (3 * offset_parts[level]["adapter"] for level in (high_point, low_point))
    pair_offset = 3 * stage_parts["pair"]
    stage = 3 * math.sqrt(sum(stage_parts[name] ** 2 for name in STAGE_PARTS if name != "pair"))
    # The pair covers the folding sinks' difference less the load's, which
    # the diode side's longer bar sets against the cascodes' headroom
    offset_mean = (values["fold_balance"] - values["load_balance"]) / gm1
    offset_sigma = max(found["whole"] for found in offset_parts.values())
    offset = abs(offset_mean) + 3 * offset_sigma

    # Noise at the output in unity gain. Every device with a drain on vip or
    # vin counts, the sink and the up source, as does each bar; all of them
    # reach vip through R and are shaped by the pole of R (Cf + Cn).
    ugb_mid = ugbs[min(GRID, key=lambda level: abs(level - 0.65))]
    # The folding sinks' noise, like the shift sinks', passes their source resistors divided
    fold_noise = sink_noise(kt, fold.gm_id * values["fold"], fold.gmb_id * values["fold"],
                            values["fold_degeneration"])
    stage_density = 2 * (4 * kt * GAMMA * (gm1 + load.gm_id * branch) + fold_noise) / gm1 ** 2
    noise_at = {}
    for level in NOISE_INPUTS:
        state = states[level]
        node = resistance / (1 + resistance * state["node_conductance"])
        _, pole_hz = adapter_corners(resistance, cf, cn[level], state["node_conductance"])
        noise_at[level] = math.sqrt(2 * node_noise(kt, state, values["degeneration"], resistance,
                                                      values["up_degeneration"]) * node ** 2
                                    * shaped_band(pole_hz, ugb_mid) + stage_density * math.pi / 2 * ugb_mid)

    # Sink saturation at the top input, pair window above Vref
    top = states[SATURATION_INPUT]
    tail_device = at_current(tables, corner, parts["tail"], tail, VDD - values["tail_node"])
    pair_top = VDD - pair.vgs - tail_device.vdsat - PAIR_HEADROOM

    supplies = {level: sum(supply_branches(values, states[level]).values()) for level in GRID}
    return {
        # Binding rows
        "gain_db": 20 * math.log10(min(gains.values())),
        "ugb_hz": min(ugbs.values()),
        "phase_margin_deg": margins[worst_loop],
        "slew_rise": min(internal, rising),
        "slew_fall": min(internal, falling),
        "supply_a": max(supplies.values()),
        "offset_v": offset,
        "slew_edge": min(internal, rising, falling),
        # Plan's rules
        "adapter_offset_v": adapter_high,
        "adapter_offset_up_v": adapter_low,
        "sink_headroom_v": vref - top["source_node"] - top["sink_vdsat"],
        "cm_settle_s": max(settles),
        "cm_phase_deg": min(cm_phases),
        "rising_slew": rising,
        "offset_mean_magnitude_v": abs(offset_mean),
        "offset_sigma_v": offset_sigma,
        "step_ratio": with_bars / shorted,
        "noise_v": max(noise_at.values()),
        "pair_window_v": pair_top - vref,
        "up_reserve_a": states[CM_LOW]["up_most"] + states[CM_LOW]["bar"],
        # Quantities behind them
        "resistance": resistance, "vref": vref, "cc": cc, "cf": cf, "rz": values["rz"],
        "degeneration": values["degeneration"], "divider": values["divider"],
        "up_degeneration": values["up_degeneration"], "up_diode_degeneration": values["up_diode_degeneration"],
        "fold_degeneration": values["fold_degeneration"],
        "amplifier_zero": values["amplifier_zero"], "amplifier_integrator": values["amplifier_integrator"],
        "quiescent": quiescent, "tail": tail, "fold": values["fold"], "branch": branch,
        "amplifier": values["amplifier"], "up_unit": values["up_unit"],
        "stack_p": values["stack_p"], "stack_n": values["stack_n"],
        "gm1": gm1, "gm2": gm2, "r1": r1, "r2": r2, "c_first": c_first, "c_out": c_out,
        "c_node": cn[STEP_INPUT], "bar_cap": values["bar_cap"],
        "p2_hz": core["p2"], "p3_hz": core["p3"], "fold_pole_hz": core["fold"], "zero_hz": core["zero"],
        "adapter_zero_hz": zero_hz, "adapter_pole_hz": pole_hz,
        "loop_terms": terms[worst_loop], "loop_worst_input": worst_loop,
        "settle_bars_s": with_bars, "settle_shorted_s": shorted,
        "peak_p": peak_p, "peak_n": peak_n, "falling_slew": falling,
        "cm_crossing_hz": {str(level): cm[level][0] for level in CM_INPUTS},
        "cm_phase_by_input": {str(level): cm[level][1] for level in CM_INPUTS},
        "cm_settle_by_jump": {f"{before}-{after}": value for (before, after), value in zip(CM_JUMPS, settles)},
        "sink_sigma": sink_sigma, "pair_offset_v": pair_offset, "stage_offset_v": stage,
        "offset_sigma_by_part": {str(level): parts for level, parts in offset_parts.items()},
        "vcn": values["vcn"], "fold_gate": values["fold_gate"], "fold_node": values["fold_node"],
        "fold_source_v": values["fold_source"], "fold_headroom_v": values["fold_headroom"],
        "up_source_v": states[CM_LOW]["up_source_node"],
        "up_source_v_by_input": {str(level): states[level]["up_source_node"] for level in levels},
        "noise_low_v": noise_at[NOISE_INPUTS[0]], "noise_mid_v": noise_at[NOISE_INPUTS[1]],
        "noise_high_v": noise_at[NOISE_INPUTS[2]],
        "supply_by_input": {str(level): supplies[level] for level in GRID},
        "branches": supply_branches(values, states[CM_HIGH]),
        "noise_band_hz": ugb_mid, "stage_density": stage_density,
        "sink_current": {str(level): states[level]["sink"] for level in levels},
        "up_current": {str(level): states[level]["up"] for level in levels},
        "sink_vdsat": top["sink_vdsat"], "sink_source_v": top["source_node"],
        "pair_top": pair_top,
        # Diagnostics and the terms of the newer devices
        "internal_slew": internal, "offset_mean_v": offset_mean,
        "fold_balance": values["fold_balance"], "fold_diode_side": values["fold_diode_side"],
        "load_balance": values["load_balance"], "fold_bars": values["fold_bars"],
        "load_vsd_out": values["load_vsd_out"], "load_vsd_diode": values["load_vsd_diode"],
        "fold_diode_side_node": values["fold_diode_side_node"], "gn": values["vgs_output"],
        "fold_degeneration_diode": values["fold_degeneration_diode"],
        "kick_share": values["kick_share"], "zero_cap": values["zero_cap"],
        "amplifier_kick": values["amplifier_kick"], "up_kick": values["up_kick"],
        "follower_by_input": {str(level): states[level]["follower"] for level in levels},
        "pull_down_by_input": {str(level): states[level]["pull_down"] for level in levels},
        "detector_load_by_input": {str(level): states[level]["detector_load"] for level in levels},
        "starve_by_input": {str(level): states[level]["starve"] for level in levels},
        "gx_by_input": {str(level): states[level]["gx"] for level in levels},
        "up_gate_cap_by_input": {str(level): states[level]["up_gate_cap"] for level in levels},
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
        """Distance inside the limit in the rule's unit; negative outside it. A missing or garbled value fails."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise SizingError(f"rule {self.name}: figure '{self.figure}' is {value!r}, not a number")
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

# The plan's budget rules, then two that keep the model's operating point valid
RULES = [
    Rule("adapter_offset", "adapter_offset_v", ADAPTER_OFFSET, "max", "mV", 1e-3),
    Rule("adapter_offset_up", "adapter_offset_up_v", ADAPTER_OFFSET, "max", "mV", 1e-3),
    Rule("sink_saturation", "sink_headroom_v", SINK_HEADROOM, "min", "mV", 1e-3),
    Rule("adapter_settling", "cm_settle_s", CM_SETTLE, "max", "ns", 1e-9),
    Rule("adapter_phase", "cm_phase_deg", CM_MARGIN, "min", "deg", 1.0),
    Rule("adapter_step", "step_ratio", STEP_RATIO, "max", "x", 1.0),
    Rule("rising_slew", "rising_slew", RISING_SLEW, "min", "V/us", 1e6),
    # Each edge against the design target; the tail over Cc is a diagnostic only
    Rule("internal_slew", "slew_edge", DESIGN_SLEW, "min", "V/us", 1e6),
    Rule("offset_mean", "offset_mean_magnitude_v", OFFSET_MEAN, "max", "mV", 1e-3),
    Rule("offset_sigma", "offset_sigma_v", OFFSET_SIGMA, "max", "mV", 1e-3),
    spec_rule(SPECS["noise"], "noise_v", binding=False),
    Rule("pair_range", "pair_window_v", 0.0, "min", "mV", 1e-3),
    Rule("up_range", "up_reserve_a", 0.0, "min", "uA", 1e-6),
]

# The plan's design margin: targets inside the binding rows' limits, which
# extraction eats into
DESIGN_MARGINS = [
    Rule("design_supply", "supply_a", DESIGN_SUPPLY, "max", "uA", 1e-6),
    Rule("design_phase", "phase_margin_deg", DESIGN_PHASE, "min", "deg", 1.0),
    Rule("design_slew_rise", "slew_rise", DESIGN_SLEW, "min", "V/us", 1e6),
    Rule("design_slew_fall", "slew_fall", DESIGN_SLEW, "min", "V/us", 1e6),
    Rule("design_gain", "gain_db", DESIGN_GAIN, "min", "dB", 1.0),
    Rule("design_ugb", "ugb_hz", DESIGN_UGB, "min", "MHz", 1e6),
]

# Rules that a map point must meet to count as feasible: outside them the
# sinks, the pair or the up path leave the region that the model follows
STRUCTURAL = ("sink_saturation", "pair_range", "up_range")


def worst(margins):
    """The corner with the least margin, and that margin; a tie goes to the alphabetically first name."""
    if not margins:
        raise SizingError("no corner to pick the worst of")
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def judge(by_corner):
    """The worst-corner margin of every row and rule; a corner without a rule's figure fails."""
    margins = {}
    for rule in ROWS + RULES + DESIGN_MARGINS:
        found = {}
        for name, figures in by_corner.items():
            if rule.figure not in figures:
                raise SizingError(f"rule {rule.name}: corner {name} has no figure '{rule.figure}'")
            found[name] = rule.margin(figures[rule.figure])
        margins[rule.name] = worst(found)
    return margins


def evaluate(design, tables, models):
    """Figures at every corner, and the worst-corner margin of every row and rule."""
    by_corner = {corner.name: predict(design, tables, corner, models) for corner in tables.corners}
    return by_corner, judge(by_corner)


def binding_score(margins):
    """The least binding-row margin, each as a share of its limit."""
    return min(margins[rule.name][1] * rule.scale / abs(rule.limit) for rule in ROWS)


def structural(margins):
    """Whether a point keeps the sinks, the pair and the up path in range at every corner."""
    return all(margins[name][1] >= 0 for name in STRUCTURAL)


def point_of(figures):
    """The map's four quantities of a design, from its figures at one corner."""
    return Point(figures["resistance"], figures["vref"], figures["cc"], figures["quiescent"])


# Map sizing
_REFERENCE = {}


def reference(tables, models):
    """The drawn design's figures at tt, computed once for each set of tables."""
    key = (str(tables.folder), id(models))
    if key not in _REFERENCE:
        _REFERENCE[key] = predict(chosen_design(), tables, typical(tables.corners), models)
    return _REFERENCE[key]


def bar_length(models, resistance, width):
    """Length in um of an rppd bar of this resistance at res_typ and 27 C."""
    first = models.bar(width, 10.0).resistance
    second = models.bar(width, 20.0).resistance
    per_um = (second - first) / 10.0
    length = 10.0 + (resistance - first) / per_um
    if length <= 0:
        raise SizingError(f"a {width} um rppd bar cannot be as low as {resistance:.3g} Ohm")
    return round(length, 2)


def square_plate(models, capacitance, role):
    """A square cap_cmim plate of this capacitance at cap_typ."""
    unit = models.plate(10.0, 10.0).capacitance / 100.0
    side = math.sqrt(capacitance / unit)
    for _ in range(3):
        side *= math.sqrt(capacitance / models.plate(side, side).capacitance)
    return Plate(round(side, 3), round(side, 3), role)


def size(point, tables, models):
    """The drawn circuit scaled to one map point; raise SizingError where it cannot be.

    The bars are 2 um rppd for R, their feedforward plates keep R Cf, the
    sinks keep their current density at the top of the range and take as
    much degeneration as the saturation rule allows at 125 C on bars of the
    drawn width, the up path has its reserve at 0.05 V with its source
    resistors at the drawn I x R, the Miller plates give Cc and their
    nulling resistors keep Rz Cc, the tail keeps I_tail / Cc and the folding
    sinks their branch current on source resistors of the drawn I x R, the
    diode side's bar as much longer as drawn, and the output devices scale
    with the quiescent current. The kick plates, the follower with its
    detector and the Vref divider's total keep their drawn sizes.
    """
    for name, value, low, high in (("shift resistor", point.resistance, 0, math.inf),
                                   ("Vref", point.vref, CM_LOW, CM_HIGH),
                                   ("Cc", point.cc, 0, math.inf),
                                   ("output quiescent current", point.quiescent, 0, math.inf)):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and low < value < high):
            raise SizingError(f"{name} of {value!r} is outside {low:g} to {high:g}")
    drawn = reference(tables, models)
    base = chosen_design().devices
    parts = dict(base)

    # Bars and feedforward plates
    parts["shift"] = Bar(SHIFT_WIDTH, bar_length(models, point.resistance, SHIFT_WIDTH), base["shift"].role)
    parts["feedforward"] = square_plate(models, drawn["cf"] * drawn["resistance"] / point.resistance,
                                        base["feedforward"].role)

    # Vref divider at the drawn total
    total = VDD / drawn["divider"]
    width = base["vref_lower"].width
    for name, resistance in (("vref_lower", total * point.vref / VDD),
                             ("vref_upper", total * (1 - point.vref / VDD))):
        parts[name] = Bar(width, bar_length(models, resistance, width), base[name].role)

    # Sinks and replica at the drawn density, degeneration from the saturation rule
    top = (SATURATION_INPUT - point.vref) / point.resistance
    drawn_top = (SATURATION_INPUT - drawn["vref"]) / drawn["resistance"]
    scale = top / drawn_top
    for name in ("sink", "sink_replica"):
        parts[name] = replace(base[name], finger=round(base[name].finger * scale, 3))
    hot = [corner for corner in tables.corners if corner.temp >= 125] or list(tables.corners)
    source = min(drawn["sink_source_v"], point.vref / 2)
    for _ in range(3):
        vdsat = max(at_current(tables, corner, parts["sink"], top, point.vref - source, source).vdsat
                    for corner in hot)
        source = point.vref - SINK_HEADROOM - SATURATION_RESERVE - vdsat
        if source < LEAST_DEGENERATION:
            raise SizingError(f"Vref {point.vref:g} V leaves {source * 1e3:.0f} mV for the sinks' "
                              f"degeneration, under {LEAST_DEGENERATION * 1e3:.0f} mV")
    degeneration = source / top
    for name, resistance in (("sink_degeneration", degeneration), ("sink_replica_degeneration", 4 * degeneration)):
        width = base[name].width
        parts[name] = Bar(width, bar_length(models, resistance, width), base[name].role)

    # Up path units, their source resistors at the drawn I x R
    bottom = (point.vref - CM_LOW) / point.resistance
    up_units = max(1, math.ceil(UP_RESERVE * bottom / (4 * IBIAS)))
    for name in ("up_degeneration", "up_diode_degeneration"):
        parts[name] = Bar(base[name].width, bar_length(models, drawn[name] / up_units, base[name].width),
                          base[name].role)

    # Miller plates and nulling resistors
    parts["miller"] = square_plate(models, point.cc / 2, base["miller"].role)
    nulling = 2 * drawn["rz"] * drawn["cc"] / point.cc
    parts["nulling"] = Bar(NULLING_WIDTH, bar_length(models, nulling, NULLING_WIDTH), base["nulling"].role)

    # Tail and folding sinks
    tail = max(2, round(base["tail"].fingers * point.cc / drawn["cc"]))
    parts["tail"] = replace(base["tail"], fingers=tail)
    parts["fold"] = replace(base["fold"], fingers=math.ceil(tail / 2) + base["fold"].fingers
                            - base["tail"].fingers // 2)
    # Keep the folding sinks' I x R, so their resistors fall as their fingers
    # rise, and the diode side's bar keeps its share above the output side's
    for name in ("fold_degeneration", "fold_degeneration_diode"):
        fold_resistance = drawn[name] * base["fold"].fingers / parts["fold"].fingers
        parts[name] = Bar(base[name].width, bar_length(models, fold_resistance, base[name].width), base[name].role)

    # Output devices for the quiescent current
    ratio = point.quiescent / drawn["quiescent"]
    for name in ("output_p", "output_n"):
        parts[name] = replace(base[name], finger=round(base[name].finger * ratio, 3))
    return Design(parts, up_units, source="map")
