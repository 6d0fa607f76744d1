"""Grid router"""

from .router import LAYERS, WIDTH, Net, Port, RouteError, Router, Routing, rules, tracks

__all__ = ["LAYERS", "WIDTH", "Net", "Port", "RouteError", "Router", "Routing", "rules", "tracks"]
