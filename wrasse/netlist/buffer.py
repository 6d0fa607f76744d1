"""Buffer schematic"""

from ..sizing.chosen import DEVICES, Bar, Plate, Transistor

NAME = "buffer"
PORTS = "inp inn out ibias vdd vss"
SOURCE = "wrasse.sizing.chosen"
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def number(value):
    """A size in um as SPICE text, without float noise."""
    return f"{round(value, 4):g}u"


def device(instance, part, *nodes):
    """One instance line of a table entry; nodes are d g s b, or the two ends of a bar or plate."""
    size = DEVICES[part]
    if isinstance(size, Transistor):
        drain, gate, source, bulk = nodes
        return (f"X{instance} {drain} {gate} {source} {bulk} {MODEL[size.kind]} "
                f"w={number(size.width)} l={number(size.length)} ng={size.fingers}")
    if isinstance(size, Bar):
        first, second = nodes
        return f"X{instance} {first} {second} vss rppd w={number(size.width)} l={number(size.length)}"
    if isinstance(size, Plate):
        # The top plate comes first
        top, bottom = nodes
        return f"X{instance} {top} {bottom} cap_cmim w={number(size.width)} l={number(size.length)}"
    raise TypeError(f"unknown device kind for {part}")


# Subcircuits in the order of the signal path, each as ports and instance lines
def bias():
    # vbn is the ibias node itself
    return "ibias vbp vcn vcp vdd vss", [
        device("D", "bias_n_unit", "ibias", "ibias", "vss", "vss"),
        device("NP", "bias_n_unit", "vbp", "ibias", "vss", "vss"),
        device("DP", "bias_p_unit", "vbp", "vbp", "vdd", "vdd"),
        device("PC", "bias_p_unit", "vcn", "vbp", "vdd", "vdd"),
        device("DC", "cascode_n_bias", "vcn", "vcn", "cascode_n_source", "vss"),
        device("RC", "cascode_n_bias_degeneration", "cascode_n_source", "vss"),
        device("NC", "bias_n_unit", "vcp", "ibias", "vss", "vss"),
        device("DK", "cascode_p_bias", "vcp", "vcp", "vdd", "vdd"),
    ]


def vref_divider():
    return "vref vdd vss", [
        device("RU", "vref_upper", "vdd", "vref"),
        device("RL", "vref_lower", "vref", "vss"),
        device("CF", "vref_filter", "vref", "vss"),
    ]


def error_amplifier():
    # e rises with the shifted common mode; the follower copies it onto gx.
    # The kick plates move the integrator with the inputs' common mode, and
    # the detector pulls gx down once the follower starves.
    return "vip vin inp inn vref gx vbp vdd vss", [
        device("T", "amplifier_tail", "tail", "vbp", "vdd", "vdd"),
        device("IP", "amplifier_input", "sense", "vip", "tail", "tail"),
        device("IN", "amplifier_input", "sense", "vin", "tail", "tail"),
        device("R", "amplifier_reference", "e", "vref", "tail", "tail"),
        device("LS", "amplifier_load", "sense", "sense", "vss", "vss"),
        device("LE", "amplifier_load", "e", "sense", "vss", "vss"),
        device("RZ", "amplifier_zero", "e", "zero"),
        device("CZ", "amplifier_integrator", "zero", "vss"),
        device("KP", "amplifier_kick", "zero", "inp"),
        device("KN", "amplifier_kick", "zero", "inn"),
        device("F", "follower", "vdd", "e", "gx", "vss"),
        device("FS", "follower_sink", "gx", "sense", "vss", "vss"),
        device("FD", "follower_detector", "starve", "e", "gx", "vss"),
        device("FL", "follower_detector_load", "starve", "vbp", "vdd", "vdd"),
        device("PN", "follower_pull_down", "gx", "starve", "vss", "vss"),
    ]


def adapter():
    # Down-shift: the sinks pull the shift current out of vip and vin, and
    # the input sources feed it into inp and inn. Up-shift: the up sources
    # push into vip and vin what the input sinks take out of inp and inn.
    # The up current is vbn's unit less a quarter of the sink current, so it
    # fades out as the sinks take over and no mode switch is needed.
    return "inp inn vip vin gx vbn vdd vss", [
        device("BP", "shift", "inp", "vip"),
        device("BN", "shift", "inn", "vin"),
        device("FP", "feedforward", "vip", "inp"),
        device("FN", "feedforward", "vin", "inn"),
        device("SP", "sink", "vip", "gx", "sink_p", "vss"),
        device("DSP", "sink_degeneration", "sink_p", "vss"),
        device("SN", "sink", "vin", "gx", "sink_n", "vss"),
        device("DSN", "sink_degeneration", "sink_n", "vss"),
        device("SR", "sink_replica", "source_gate", "gx", "sink_r", "vss"),
        device("DSR", "sink_replica_degeneration", "sink_r", "vss"),
        device("DS", "input_source_diode", "source_gate", "source_gate", "vdd", "vdd"),
        device("IP", "input_source", "inp", "source_gate", "vdd", "vdd"),
        device("IN", "input_source", "inn", "source_gate", "vdd", "vdd"),
        device("US", "input_source_diode", "up_gate", "source_gate", "vdd", "vdd"),
        device("UC", "bias_n_unit", "up_gate", "vbn", "vss", "vss"),
        device("DU", "up_diode", "up_gate", "up_gate", "up_d", "vdd"),
        device("RDU", "up_diode_degeneration", "vdd", "up_d"),
        device("UP", "up_source", "vip", "up_gate", "up_p", "vdd"),
        device("RUP", "up_degeneration", "vdd", "up_p"),
        device("UN", "up_source", "vin", "up_gate", "up_n", "vdd"),
        device("RUN", "up_degeneration", "vdd", "up_n"),
        device("UR", "up_replica", "sink_gate", "up_gate", "up_r", "vdd"),
        device("RUR", "up_diode_degeneration", "vdd", "up_r"),
        device("KUP", "up_kick", "up_gate", "inp"),
        device("KUN", "up_kick", "up_gate", "inn"),
        device("DJ", "input_sink_diode", "sink_gate", "sink_gate", "vss", "vss"),
        device("JP", "input_sink", "inp", "sink_gate", "vss", "vss"),
        device("JN", "input_sink", "inn", "sink_gate", "vss", "vss"),
    ]


def input_pair():
    # The pair's n-well sits on its source
    return "vip vin fold_out fold_diode tail", [
        device("A", "pair", "fold_out", "vip", "tail", "tail"),
        device("B", "pair", "fold_diode", "vin", "tail", "tail"),
    ]


def folded_cascode():
    # vip drives the side that pulls gn, so out follows inp
    # The folding sinks and their diode are degenerated, so their match is
    # set by the rppd bars. vcn rises by the same drop.
    return "tail fold_out fold_diode gp gn vbp vcn vcp vdd vss", [
        device("T", "tail", "tail", "vbp", "vdd", "vdd"),
        device("FB", "bias_p_unit", "fold_gate", "vbp", "vdd", "vdd"),
        device("FG", "fold_diode", "fold_gate", "fold_gate", "fold_g", "vss"),
        device("RFG", "fold_diode_degeneration", "fold_g", "vss"),
        device("FD", "fold", "fold_diode", "fold_gate", "fold_d", "vss"),
        device("RFD", "fold_degeneration_diode", "fold_d", "vss"),
        device("FO", "fold", "fold_out", "fold_gate", "fold_o", "vss"),
        device("RFO", "fold_degeneration", "fold_o", "vss"),
        device("CD", "cascode_n", "mirror", "vcn", "fold_diode", "vss"),
        device("CO", "cascode_n", "gn", "vcn", "fold_out", "vss"),
        device("LD", "load", "load_diode", "mirror", "vdd", "vdd"),
        device("LO", "load", "load_out", "mirror", "vdd", "vdd"),
        device("KD", "cascode_p", "mirror", "vcp", "load_diode", "vdd"),
        device("KO", "cascode_p", "gp", "vcp", "load_out", "vdd"),
    ]


def class_ab_output():
    # The bias stacks copy the output devices and the floating pair, so the
    # two translinear loops set the quiescent current
    return "gp gn out vbp vbn vdd vss", [
        device("CP", "class_ab_p", "gn", "vabp", "gp", "vdd"),
        device("CN", "class_ab_n", "gp", "vabn", "gn", "vss"),
        device("OP", "output_p", "out", "gp", "vdd", "vdd"),
        device("ON", "output_n", "out", "gn", "vss", "vss"),
        device("RP", "class_ab_p_replica", "stack_p", "stack_p", "vdd", "vdd"),
        device("LP", "class_ab_p_level", "vabp", "vabp", "stack_p", "vdd"),
        device("BP", "bias_n_unit", "vabp", "vbn", "vss", "vss"),
        device("BN", "bias_p_unit", "vabn", "vbp", "vdd", "vdd"),
        device("LN", "class_ab_n_level", "vabn", "vabn", "stack_n", "vss"),
        device("RN", "class_ab_n_replica", "stack_n", "stack_n", "vss", "vss"),
    ]


def compensation():
    # Each bottom plate sits on out, the low-impedance side
    return "gp gn out vss", [
        device("ZP", "nulling", "gp", "zero_p"),
        device("CP", "miller", "zero_p", "out"),
        device("ZN", "nulling", "gn", "zero_n"),
        device("CN", "miller", "zero_n", "out"),
    ]


PARTS = (bias, vref_divider, error_amplifier, adapter, input_pair, folded_cascode,
         class_ab_output, compensation)

# The top cell: instance, nets in the part's port order, part
TOP = (
    ("Xbias", "ibias vbp vcn vcp vdd vss", "bias"),
    ("Xvref", "vref vdd vss", "vref_divider"),
    ("Xamplifier", "vip vin inp inn vref gx vbp vdd vss", "error_amplifier"),
    ("Xadapter", "inp inn vip vin gx ibias vdd vss", "adapter"),
    ("Xpair", "vip vin fold_out fold_diode tail", "input_pair"),
    ("Xfold", "tail fold_out fold_diode gp gn vbp vcn vcp vdd vss", "folded_cascode"),
    ("Xoutput", "gp gn out vbp ibias vdd vss", "class_ab_output"),
    ("Xcompensation", "gp gn out vss", "compensation"),
)


def device_lines():
    """Each device line of the top cell's parts, split into fields, with its top instance."""
    parts = {part.__name__: part for part in PARTS}
    for instance, _, part in TOP:
        for line in parts[part]()[1]:
            yield instance, line.split()


def subckt():
    """Lines of every part and of the top cell."""
    lines = []
    for part in PARTS:
        ports, body = part()
        lines += [f".subckt {part.__name__} {ports}"] + body + [f".ends {part.__name__}"]
    lines.append(f".subckt {NAME} {PORTS}")
    lines += [f"{instance} {nets} {part}" for instance, nets, part in TOP]
    lines.append(f".ends {NAME}")
    return lines
