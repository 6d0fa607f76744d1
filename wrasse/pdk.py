"""Kit paths, layers and rules"""

import json
import os
import re
from functools import cached_property
from pathlib import Path

SUPPORTED = ("ihp-sg13g2",)


class KitError(RuntimeError):
    """The process kit is missing, unknown or unreadable."""


class Kit:
    """One process kit under $PDK_ROOT, with its layer table and rule values."""

    def __init__(self, name=None, root=None):
        name = name or "ihp-sg13g2"
        if name not in SUPPORTED:
            raise KitError(
                f"unknown kit '{name}': wrasse supports {', '.join(SUPPORTED)}")
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist (PDK_ROOT={root})")

    # Paths
    @property
    def klayout_path(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    def _file(self, path):
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path

    # Layers
    @cached_property
    def layers(self):
        """Map 'Metal1.drawing' to (8, 0), read from the kit's layer properties."""
        text = self._file(self.klayout_path / "tech" / "sg13g2.lyp").read_text()
        table = {}
        for name, source in re.findall(
                r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
            layer, datatype = source.split("/")
            table[name.strip()] = (int(layer), int(datatype))
        if "Metal1.drawing" not in table:
            raise KitError("the kit's layer table has no Metal1.drawing")
        return table

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"the kit has no layer {key}")
        return self.layers[key]

    # Rules
    @cached_property
    def rules(self):
        """Rule values by rule name (M1_b, Cnt_a), from the kit's sg13g2_tech.json."""
        path = self._file(self.klayout_path / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
        try:
            params = json.loads(path.read_text())["techParams"]
        except (ValueError, KeyError) as error:
            raise KitError(f"cannot read rule values from {path}: {error}") from None
        return params

    def rule(self, name):
        """A rule value in um."""
        if name not in self.rules:
            raise KitError(f"the kit has no rule {name}")
        value = self.rules[name]
        if not isinstance(value, (int, float)):
            raise KitError(f"rule {name} is not a number: {value!r}")
        return float(value)

    @property
    def grid(self):
        return self.rule("grid")

    def nm(self, um):
        """Convert um to integer nm, refusing a value off the kit's grid."""
        value = round(um * 1000)
        step = round(self.grid * 1000)
        if abs(um * 1000 - value) > 1e-6 or value % step:
            raise ValueError(f"{um} um is off the {self.grid} um grid")
        return value

    def snap(self, um):
        """Round um up to the kit's grid, in integer nm."""
        step = round(self.grid * 1000)
        return -(-round(um * 1000) // step) * step
