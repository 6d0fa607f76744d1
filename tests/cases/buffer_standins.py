"""Stand-ins of the buffer for its benches"""

import math
from dataclasses import dataclass
from pathlib import Path

from wrasse.netlist import buffer

PORTS = buffer.PORTS
# Ports of the buffer's parts, from the netlist
PART_PORTS = {part.__name__: part()[0] for part in buffer.PARTS}
TWO_PI = 6.283185307179586


@dataclass(frozen=True)
class Line:
    """A value that moves with the common mode: start + slope * vcm."""
    start: float
    slope: float

    def at(self, level):
        return self.start + self.slope * level

    def spice(self, name="vcm"):
        return f"({self.start:.12g}+{self.slope:.12g}*{name})"


def bias_parts():
    """Resistive stand-ins of the bias and the Vref divider, which the copies of the buffer share."""
    return {
        "bias": [
            "Ribias ibias vss 100k",
            "Rvbp vbp vss 100k",
            "Rvcn vcn vss 100k",
            "Rvcp vcp vss 100k",
        ],
        "vref_divider": [
            "Rupper vdd vref 815k",
            "Rlower vref vss 370k",
        ],
    }


def subcircuit(name, ports, lines):
    return "\n".join([f".subckt {name} {ports}"] + lines + [f".ends {name}"])


def with_top(parts, top_lines=()):
    """The parts, a bridged compensation and a follower top that adds top_lines."""
    parts = dict(parts, compensation=["Rbridge gp gn 1meg"])
    texts = [subcircuit(name, PART_PORTS[name], lines) for name, lines in parts.items()]
    texts.append(subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        "Eout out vss inp vss 1",
    ] + list(top_lines)))
    return texts


def write(folder, name, *subcircuits):
    """Write one stand-in file and return its path."""
    path = Path(folder) / f"{name}.spice"
    path.write_text(f"* {name}\n" + "\n".join(subcircuits) + "\n")
    return path


# Open loop
def openloop(gain, pole, offset=0.25, level=0.6, transconductance=1e-3):
    """One pole: out = offset + gain / (1 + jf / pole) * (inp - inn), gain and pole in vcm.

    The gain holds only while the output sits within 20 mV of level and falls
    off as 1 / (1 + (distance / 0.1 V)^2) beyond, so the gain figure shows
    where the bench's servo holds the output. The window is flat inside the
    20 mV, so it adds no small-signal term at the operating point.
    """
    resistance = f"({gain.spice()}/{transconductance:.12g})"
    window = f"1/(1+pow(max(abs(v(out)-{level:g})-0.02,0),2)/0.01)"
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Bstage vss stage I={transconductance:.12g}*(v(inp)-v(inn))*{window}",
        f"Rstage stage vss {{{resistance}}}",
        f"Cstage stage vss {{1/({TWO_PI}*{resistance}*{pole.spice()})}}",
        f"Voffset out shifted {offset:g}",
        "Eout shifted vss stage vss 1",
    ])


# Loop
@dataclass(frozen=True)
class Loop:
    """Two stages and an output resistance, loaded on inn by rin || cin.

    out = gm1 r1 / (1 + s r1 c1) / (1 + s r2 c2) * (inp - inn) behind ro, with
    c2 a Line in vcm.
    """
    c2: Line
    gm1: float = 100e-6
    r1: float = 20e6
    c1: float = 7.957747e-12
    r2: float = 10e3
    ro: float = 5e3
    rin: float = 10e3
    cin: float = 1e-12


def loop(values):
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Rload inn vss {values.rin:.12g}",
        f"Cload inn vss {values.cin:.12g}",
        f"Gfirst vss first inp inn {values.gm1:.12g}",
        f"Rfirst first vss {values.r1:.12g}",
        f"Cfirst first vss {values.c1:.12g}",
        f"Gsecond vss second first vss {1 / values.r2:.12g}",
        f"Rsecond second vss {values.r2:.12g}",
        f"Csecond second vss {{{values.c2.spice()}}}",
        "Eout driven vss second vss 1",
        f"Rout driven out {values.ro:.12g}",
    ])


# Supply
def supply(current):
    """Unity follower that draws current(v(inp)) from vdd; ibias goes to vss."""
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        "Eout out vss inp vss 1",
        f"Bsupply vdd vss I={current.spice('v(inp)')}",
    ])


# Start-up
def startup(gain=99.0, offset=0.3, resistance=1e6, capacitance=1e-12):
    """out = offset + gain (inp - inn), clamped to the rails, one pole of r c.

    In unity gain the output settles to (gain inp + offset) / (1 + gain).
    """
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Gstage vss stage inp inn {gain / resistance:.12g}",
        f"Rstage stage vss {resistance:.12g}",
        f"Cstage stage vss {capacitance:.12g}",
        f"Bout out vss V=min(max(v(stage)+{offset:g},0),v(vdd))",
    ])


# Adapter
@dataclass(frozen=True)
class Shift:
    """Shifted inputs of the settling copy.

    Each shifted node is rest + a high-pass of shift(input), so a jump of the
    input steps the node by shift(new) - shift(old), which then decays with
    tau(input) in ns. shift(x) = linear y + square y^2 with y = min(x, knee).
    A slow part of drift * input, decaying with slow_ns, adds a tail that
    outlasts the hold.
    """
    linear: float = 0.2
    square: float = 0.2
    knee: float = 2.0
    tau_ns: Line = Line(20.0, 40.0)
    drift: float = 0.0
    slow_ns: float = 10000.0
    rest: float = 0.35

    def at(self, level):
        held = min(level, self.knee)
        return self.linear * held + self.square * held * held

    def spice(self, value):
        held = f"min({value},{self.knee:g})"
        return f"{self.linear:.12g}*{held}+{self.square:.12g}*{held}*{held}"


@dataclass(frozen=True)
class CommonLoop:
    """The copies' common-mode loop.

    The error amplifier loads vip and vin with rin || cin and drives
    gx = gm1 r1 / (1 + s r1 c1) * ((vip + vin) / 2 - vref). The adapter feeds
    each of vip and vin from its input through rs, sinks gm2 gx from it and
    holds c2 on it, with c2 a Line in vcm.
    """
    c2: Line
    gm1: float = 10e-6
    r1: float = 100e6
    c1: float = 2.122066e-12
    gm2: float = 20e-6
    rs: float = 100e3
    rin: float = 200e3
    cin: float = 0.2e-12


def adapter(loop_values, shift=Shift()):
    """Every part that the adapter bench instantiates, and a buffer for its settling copy."""
    shifted = []
    for side, node in (("inp", "vip"), ("inn", "vin")):
        value = f"v({side})"
        shifted += [
            f"Bmap_{node} map_{node} vss V={shift.spice(value)}",
            f"Cfast_{node} map_{node} fast_{node} 1p",
            f"Bfast_{node} fast_{node} vss I=v(fast_{node})/({shift.tau_ns.spice(value)}*1e-9/1e-12)",
            f"Bdrift_{node} drift_{node} vss V={shift.drift:.12g}*{value}",
            f"Cslow_{node} drift_{node} slow_{node} 1p",
            f"Rslow_{node} slow_{node} vss {shift.slow_ns * 1e-9 / 1e-12:.12g}",
            f"B{node} {node} vss V={shift.rest:g}+v(fast_{node})+v(slow_{node})",
        ]
    values = loop_values
    parts = {
        **bias_parts(),
        "error_amplifier": [
            f"Rloadp vip vss {values.rin:.12g}",
            f"Rloadn vin vss {values.rin:.12g}",
            f"Cloadp vip vss {values.cin:.12g}",
            f"Cloadn vin vss {values.cin:.12g}",
            f"Gsensep vss e vip vref {values.gm1 / 2:.12g}",
            f"Gsensen vss e vin vref {values.gm1 / 2:.12g}",
            f"Re e vss {values.r1:.12g}",
            f"Ce e vss {values.c1:.12g}",
            "Efollow gx vss e vss 1",
        ],
        "adapter": [
            f"Rshiftp inp vip {values.rs:.12g}",
            f"Rshiftn inn vin {values.rs:.12g}",
            f"Gsinkp vip vss gx vss {values.gm2:.12g}",
            f"Gsinkn vin vss gx vss {values.gm2:.12g}",
            f"Cshiftp vip vss {{{values.c2.spice()}}}",
            f"Cshiftn vin vss {{{values.c2.spice()}}}",
        ],
        "input_pair": [
            "Rdrains fold_out fold_diode 1meg",
        ],
        "folded_cascode": [
            "Rgp gp vss 100k",
            "Rgn gn vss 100k",
            "Rtail tail vss 100k",
            "Rfold fold_out vss 100k",
        ],
        "class_ab_output": [
            "Rout out vss 100k",
        ],
    }
    return with_top(parts, shifted)


# Slew
@dataclass(frozen=True)
class Slew:
    """A transconductor into out that saturates at +rise and -fall amperes.

    out takes gm (min(inp, ceiling) + offset + drift t - inn), held between -fall and
    rise, into its own capacitance and a leak resistance. While the error is
    larger than the current over gm, the output slews at current / (load +
    own capacitance).
    """
    rise: float
    fall: float
    gm: float = 1e-3
    own: float = 0.5e-12
    leak: float = 1e9
    offset: float = 0.0
    ceiling: float = 10.0
    drift: float = 0.0


def slew(values):
    # drift moves the offset by that many volts a second, so the output never settles
    drive = (f"{values.gm:.12g}*(min(v(inp),{values.ceiling:g})+{values.offset:.12g}"
             f"+{values.drift:.12g}*time-v(inn))")
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Bdrive vss out I=min(max({drive},{-values.fall:.12g}),{values.rise:.12g})",
        f"Cown out vss {values.own:.12g}",
        f"Rleak out vss {values.leak:.12g}",
    ])


# Offset
def offset(shift=Line(0.005, 0.0), side="inp", gain=1e6):
    """A follower of high gain with shift(v(inp)) in series with one input.

    The shift raises the amplifier's pin on that side, so on inp it pulls the
    output up by shift and on inn it pulls it down.
    """
    pins = {"inp": "shifted inn", "inn": "inp shifted"}[side]
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Bshift shifted {side} V={shift.spice('v(inp)')}",
        f"Eout out vss {pins} {gain:.12g}",
    ])


# Settling
@dataclass(frozen=True)
class Settle:
    """One pole whose time constant depends on the edge.

    A transconductor drives out with rise_gm (inp - inn) while the error is
    positive and fall_gm (inp - inn) while it is negative, into its own
    capacitance and the bench's load. The output tracks the input exactly
    at DC.
    """
    rise_gm: float
    fall_gm: float
    own: float = 0.5e-12


def settle(values):
    error = "(v(inp)-v(inn))"
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Bdrive vss out I={values.rise_gm:.12g}*max({error},0)+{values.fall_gm:.12g}*min({error},0)",
        f"Cown out vss {values.own:.12g}",
    ])


# Common-mode rejection
def cmrr(differential, common, offset=0.25):
    """out = offset + differential (inp - inn) + common (inp + inn) / 2, both gains Lines in vcm."""
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        "Bmean mean vss V=(v(inp)+v(inn))/2",
        f"Edifference difference vss inp inn {{{differential.spice()}}}",
        f"Ecommon summed difference mean vss {{{common.spice()}}}",
        f"Voffset out summed {offset:g}",
    ])


# Supply rejection
def psrr(coupling):
    """A follower whose output takes coupling times the supply, coupling a Line in vcm."""
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        "Efollow follow vss inp vss 1",
        f"Esupply out follow vdd vss {{{coupling.spice()}}}",
    ])


# Swing
@dataclass(frozen=True)
class Swing:
    """A follower whose tracking error is offset + low exp(-in / low_scale) - high exp((in - 1.2) / high_scale),
    plus a Gaussian bump of bump volts at bump_at with a 10 mV width."""
    low: float = 0.02
    low_scale: float = 0.02
    high: float = 0.0546
    high_scale: float = 0.015
    offset: float = -0.0005
    bump: float = 0.0
    bump_at: float = 0.3

    def error(self, level):
        return (self.offset + self.low * math.exp(-level / self.low_scale)
                - self.high * math.exp((level - 1.2) / self.high_scale)
                + self.bump * math.exp(-((level - self.bump_at) / 0.01) ** 2))

    def spice(self, value):
        return (f"{self.offset:.12g}+{self.low:.12g}*exp(-{value}/{self.low_scale:.12g})"
                f"-{self.high:.12g}*exp(({value}-1.2)/{self.high_scale:.12g})"
                f"+{self.bump:.12g}*exp(-pow(({value}-{self.bump_at:.12g})/0.01,2))")


def swing(values):
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Bout out vss V=v(inp)+{values.spice('v(inp)')}",
    ])


# Input current
def inbias(current):
    """A follower that draws current(v(inp)) from inp to vss, a Line or any expression of v(inp)."""
    expression = current.spice("v(inp)") if isinstance(current, Line) else current
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        "Eout out vss inp vss 1",
        f"Binput inp vss I={expression}",
    ])


# Noise
def noise(resistance, capacitance, gain):
    """A follower plus gain times the noise of resistance across capacitance, gain a Line in vcm.

    The E sources are noiseless, so the output noise is |gain| times the
    resistor's 4kTR through the RC's pole.
    """
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Rnoise noisy vss {resistance:.12g}",
        f"Cnoise noisy vss {capacitance:.12g}",
        "Efollow follow vss inp vss 1",
        f"Enoise out follow noisy vss {{{gain.spice()}}}",
    ])


# Pair drive
@dataclass(frozen=True)
class Drive:
    """Every part of the buffer, with a pair that splits a known tail current.

    The pair holds its tail node at a level that marks where the step is:
    0.3 V at rest low, 0.5 V on the falling slope, 0.7 V at rest high and
    0.9 V on the rising slope. The folding stand-in sources the tail current
    as a piecewise-linear function of that level through rests and slopes,
    each a (rising, falling) pair in amperes, so the rest before the rising
    edge is rests[0]. A slope's level holds while vin lies between 0.28 V
    and 0.92 V, which covers the bench's 0.3 V to 0.9 V span.

    While the error vip - vin + offset is beyond 0.2 V either way, as on
    both slopes, the off device carries offs[0] of the tail on the rising
    edge and offs[1] on the falling edge. It is off_side ('a', the fold_out
    drain, or 'b') on the rising edge and the other side on the falling
    edge. At rest the pair is balanced. The output takes gain times the
    pair's net current, so the loop settles the output to
    min(inp, ceiling) + offset, and drift moves that by drift volts a second.
    """
    rests: tuple
    slopes: tuple
    offs: tuple
    off_side: str = "a"
    gain: float = 10.0
    own: float = 0.5e-12
    offset: float = 0.0
    ceiling: float = 10.0
    drift: float = 0.0


def drive(values):
    """Every part that the drive bench instantiates, and a follower for the cell beside its copy."""
    if values.off_side not in ("a", "b"):
        raise ValueError(f"off_side '{values.off_side}' is neither 'a' nor 'b'")
    sign = 1 if values.off_side == "a" else -1
    window = "max(0,min(1,min((v(vin)-0.2)/0.08,(1.0-v(vin))/0.08)))"
    error = f"tanh((v(vip)-v(vin)+{values.offset:.12g}+{values.drift:.12g}*time)/0.02)"
    rise_off, fall_off = values.offs
    share = f"(0.5-{sign}*({0.5 - rise_off:.12g}*max({error},0)+{0.5 - fall_off:.12g}*min({error},0)))"
    (low_rest, high_rest), (rise_slope, fall_slope) = values.rests, values.slopes
    tail = (f"pwl(v(tail),0.3,{low_rest:.12g},0.5,{fall_slope:.12g},0.7,{high_rest:.12g},"
            f"0.9,{rise_slope:.12g})")
    parts = {
        **bias_parts(),
        "error_amplifier": [
            "Rgx gx vss 100k",
        ],
        "adapter": [
            f"Bvip vip vss V=min(v(inp),{values.ceiling:g})",
            "Evin vin vss inn vss 1",
        ],
        "input_pair": [
            "Vsense tail level 0",
            f"Blevel level 0 V=0.3+0.4*(v(vip)-0.1)+0.2*{window}",
            f"Bout 0 fold_out I=i(Vsense)*{share}",
            f"Bdiode 0 fold_diode I=i(Vsense)*(1-{share})",
        ],
        "folded_cascode": [
            f"Btail vdd tail I={tail}",
            "Rout fold_out vss 1k",
            "Rdiode fold_diode vss 1k",
            f"Egp gp vss fold_diode fold_out {sign * values.gain:g}",
            "Rgn gn vss 100k",
        ],
        "class_ab_output": [
            "Gdrive vss out gp vss 1e-3",
            f"Cown out vss {values.own:.12g}",
            "Rleak out vss 1e9",
        ],
    }
    return with_top(parts)
