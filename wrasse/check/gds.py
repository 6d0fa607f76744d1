"""Reading a checked layout"""

from pathlib import Path


def read(path, error=RuntimeError):
    """Read one GDS and return its layout and single top cell; raise error otherwise."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise error(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read {path}: {problem}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def merged(layout, cell, layer):
    """Every shape of one (layer, datatype) under the cell, flat and merged; empty where the file lacks it."""
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
