"""Stand-ins of the buffer for the study decks"""

from cases.buffer_standins import PORTS, subcircuit, write

__all__ = ["follower", "stuck", "write"]


def follower(tau, resistance=100e3):
    """Unity-gain follower of one pole: out copies inp through r c of time constant tau.

    No kit model is used, so the deck needs no resistor or capacitor section.
    """
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        "Efollow drive vss inp vss 1",
        f"Rpole drive pole {resistance:.12g}",
        f"Cpole pole vss {tau / resistance:.12g}",
        "Eout out vss pole vss 1",
    ])


def stuck(level=0.3):
    """An output held at one level, so it never leaves the band around its final value."""
    return subcircuit("buffer", PORTS, [
        "Rbias ibias vss 100k",
        f"Vout out vss {level:g}",
    ])
