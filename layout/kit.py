import os
import sys
import tempfile
from pathlib import Path

import gdstk

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
LABEL = 25

_library = None
_cache = {}


def _pcells():
    global _library
    if _library is None:
        sys.path.insert(0, str(PDK / "libs.tech/klayout/python"))
        sys.path.insert(0, str(PDK / "libs.tech/klayout/python/pycell4klayout-api/source/python"))
        import pya
        # The kit writes each preprocessed PCell module under one fixed name in
        # the temporary folder and deletes it after loading, so two layouts
        # drawn at once race; this one loads from a folder of its own.
        with tempfile.TemporaryDirectory() as folder:
            shared, tempfile.tempdir = tempfile.tempdir, folder
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = shared
        _library = pya
    return _library


def pcell(kind, **params):
    """One kit PCell as a gdstk cell, drawn by KLayout and read back."""
    key = (kind, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    pya = _pcells()
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(kind, "SG13_dev", params)
    top = layout.create_cell("top")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcell.gds"
        top.write(str(path))
        cell = gdstk.read_gds(str(path)).cells
    found = next(one for one in cell if one.name == "top")
    found.name = f"{kind}_{len(_cache)}"
    _cache[key] = found
    return found


def stdcells():
    library = gdstk.read_gds(str(STDCELLS))
    return {cell.name: cell for cell in library.cells}
