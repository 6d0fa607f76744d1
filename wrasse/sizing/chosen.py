"""Chosen buffer design"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Transistor:
    """A kit MOS device of equal fingers."""
    kind: str            # nmos or pmos
    finger: float        # um, width of one finger
    length: float        # um
    fingers: int
    role: str

    @property
    def width(self):
        return self.finger * self.fingers


@dataclass(frozen=True)
class Bar:
    """An rppd bar."""
    width: float         # um
    length: float        # um
    role: str


@dataclass(frozen=True)
class Plate:
    """A cap_cmim plate."""
    width: float         # um
    length: float        # um
    role: str


# Every device of cells/buffer.spice. Devices that mirror each other share
# one finger width and length, so a mirror ratio is a ratio of finger counts.
DEVICES = {
    # Bias from ibias
    "bias_n_unit": Transistor("nmos", 2, 2, 1, "ibias diode and NMOS mirror unit, 1 uA"),
    "bias_p_unit": Transistor("pmos", 4, 2, 1, "PMOS mirror unit, 1 uA"),
    "cascode_n_bias": Transistor("nmos", 0.5, 4, 1, "diode that sets the NMOS cascode gate"),
    "cascode_n_bias_degeneration": Bar(2, 387, "source resistor of the NMOS cascode diode, a copy of the folding diode's"),
    "cascode_p_bias": Transistor("pmos", 1, 2, 1, "diode that sets the PMOS cascode gate"),
    # Vref
    "vref_lower": Bar(0.5, 1110, "Vref divider, lower bar"),
    "vref_upper": Bar(0.5, 2445, "Vref divider, upper bar"),
    "vref_filter": Plate(16, 16, "Vref filter capacitor"),
    # Error amplifier
    "amplifier_tail": Transistor("pmos", 4, 2, 3, "error amplifier tail"),
    "amplifier_input": Transistor("pmos", 1, 4, 1, "error amplifier inputs on vip and vin"),
    "amplifier_reference": Transistor("pmos", 1, 4, 2, "error amplifier input on Vref"),
    "amplifier_load": Transistor("nmos", 1, 4, 1, "error amplifier mirror load"),
    "amplifier_zero": Bar(1, 330, "resistor of the common-mode loop's zero"),
    "amplifier_integrator": Plate(23.1, 23.1, "capacitor of the common-mode loop's integrator"),
    "amplifier_kick": Plate(5.4, 5.4, "plate from the integrator to inp and to inn"),
    "follower": Transistor("nmos", 4.5, 1, 1, "follower that drives the shift sinks' gates"),
    "follower_sink": Transistor("nmos", 1, 4, 1, "pull-down of the follower, a copy of the load"),
    "follower_detector": Transistor("nmos", 2, 1, 1, "copy of the follower that senses its current"),
    "follower_detector_load": Transistor("pmos", 2, 2, 1, "load of the detector from vbp"),
    "follower_pull_down": Transistor("nmos", 0.6, 1, 1, "pull-down of gx while the follower starves"),
    # Adapter
    "shift": Bar(2, 850, "shift resistor, inp to vip and inn to vin"),
    "feedforward": Plate(14.2, 14.2, "feedforward capacitor across each shift resistor"),
    "sink": Transistor("nmos", 8.4, 4.5, 8, "shift sink on vip and on vin"),
    "sink_degeneration": Bar(4, 430, "source resistor of each shift sink"),
    "sink_replica": Transistor("nmos", 8.4, 4.5, 2, "quarter replica of a shift sink"),
    "sink_replica_degeneration": Bar(2, 860, "source resistor of the replica"),
    "input_source": Transistor("pmos", 4, 1, 4, "source on inp and on inn, the sinks' current"),
    "input_source_diode": Transistor("pmos", 4, 1, 1, "diode of the replica, and the up path's share"),
    "up_diode": Transistor("pmos", 2, 4, 1, "diode of the up-shift current"),
    "up_diode_degeneration": Bar(0.5, 430, "source resistor of the up diode and of the up replica"),
    "up_source": Transistor("pmos", 2, 4, 4, "up-shift source on vip and on vin"),
    "up_degeneration": Bar(2, 430, "source resistor of each up-shift source"),
    "up_replica": Transistor("pmos", 2, 4, 1, "quarter replica of an up-shift source"),
    "up_kick": Plate(10, 10, "plate from the up gate to inp and to inn"),
    "input_sink_diode": Transistor("nmos", 2, 1, 1, "diode of the up-shift replica"),
    "input_sink": Transistor("nmos", 2, 1, 4, "sink on inp and on inn, the up sources' current"),
    # Folded cascode
    "tail": Transistor("pmos", 4, 2, 10, "input pair tail"),
    "pair": Transistor("pmos", 5, 2, 4, "input pair, one side"),
    "fold": Transistor("nmos", 10, 2.5, 9, "folding sink"),
    "fold_degeneration": Bar(5, 107.5, "source resistor of the output-side folding sink"),
    # The diode side's bar is 0.5% longer, which centres the systematic offset
    # that the output-side cascode's low headroom gives at the hot corners
    "fold_degeneration_diode": Bar(5, 108, "source resistor of the diode-side folding sink"),
    "fold_diode": Transistor("nmos", 10, 2.5, 1, "diode of the folding sinks, one unit"),
    "fold_diode_degeneration": Bar(2, 387, "source resistor of the folding diode"),
    "cascode_n": Transistor("nmos", 2, 0.5, 2, "NMOS cascode"),
    "load": Transistor("pmos", 2, 2, 3, "PMOS mirror load"),
    "cascode_p": Transistor("pmos", 4, 0.5, 2, "PMOS cascode"),
    # Class-AB output
    "output_p": Transistor("pmos", 2, 0.5, 5, "output source"),
    "output_n": Transistor("nmos", 1.75, 0.5, 1, "output sink"),
    "class_ab_p": Transistor("pmos", 1, 0.5, 5, "floating class-AB control, PMOS"),
    "class_ab_n": Transistor("nmos", 1, 0.5, 16, "floating class-AB control, NMOS"),
    "class_ab_p_replica": Transistor("pmos", 1.25, 0.5, 1, "replica of the output source in the PMOS bias"),
    "class_ab_p_level": Transistor("pmos", 1, 0.5, 1, "replica of the PMOS control in its bias"),
    "class_ab_n_replica": Transistor("nmos", 0.35, 0.5, 1, "replica of the output sink in the NMOS bias"),
    "class_ab_n_level": Transistor("nmos", 1, 0.5, 1, "replica of the NMOS control in its bias"),
    # Compensation, split between the two output gates
    "miller": Plate(20, 20, "Miller capacitor from out to each output gate"),
    "nulling": Bar(1, 270, "nulling resistor in series with each Miller capacitor"),
}
