"""Shared fixtures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit():
    from wrasse.pdk import Kit
    return Kit()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every primitive's GDS and route_demo's, drawn once by the layout scripts."""
    folder = tmp_path_factory.mktemp("gds")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # Give the kit's PCell library a temporary folder of its own
    environment["TMPDIR"] = str(tmp_path_factory.mktemp("kit"))
    for script in ("primitives.py", "route_demo.py"):
        print(f"drawing with klayout layout/{script}", file=sys.stderr)
        result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / script),
                                 "-rd", f"out={folder}"],
                                cwd=ROOT, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder
