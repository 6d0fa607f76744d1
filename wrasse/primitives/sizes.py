"""Size checks shared by the generators"""

import math


def um_to_nm(kit, value, label):
    """Check one size in um and return it in integer nm on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{label} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive, not {value}")
    try:
        return kit.nm(value)
    except ValueError:
        raise ValueError(f"{label} of {value} um is off the {kit.grid} um grid") from None


def count(value, label, minimum=1):
    """Check a whole count."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{label} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{label} must be at least {minimum}, not {value}")
    return value


def pcell_string(value, label):
    """A PCell parameter, which the kit's PCells read only as a string."""
    if not isinstance(value, str):
        raise TypeError(f"PCell parameter {label} must be a string such as '2u', not {value!r}")
    return value
