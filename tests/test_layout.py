import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the kit's PCells with os.remove watched, and print what was removed
# from the shared temporary folder.
PROBE = """
import os, sys, tempfile
sys.path.insert(0, "layout")
import kit
removed, real = [], os.remove
os.remove = lambda path: (removed.append(path), real(path))
kit._pcells()
shared = tempfile.gettempdir()
print(len(removed), sum(os.path.dirname(path) == shared for path in removed))
"""


def test_kit_pcells_load_outside_the_shared_temporary_folder(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    done = subprocess.run([sys.executable, "-c", PROBE], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"TMPDIR": str(shared)}, check=True)
    loaded, in_shared = map(int, done.stdout.split())
    assert loaded > 0
    assert in_shared == 0
    assert not list(shared.iterdir())


# LATCH-UP
# The kit's deck grows the ties in octagon steps and passes an N+ Activ shape
# that touches the grown ties anywhere; LU.b asks it of every part of the
# shape, so this reads the rule in true distance.

def build(root, gds):
    cells = [root / "circuits/core.spice", root / "circuits/boost.spice"]
    subprocess.run([sys.executable, root / "layout/core.py", gds, *cells], cwd=root, capture_output=True, check=True)


def far_from_ties(gds, reach=20.0, points=256):
    """Parts of N+ Activ outside NWell farther than reach from every substrate tie."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def layer(number, datatype=0):
        index = layout.find_layer(number, datatype)
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    activ, psd, nsd_block, nwell, pwell_block = layer(1), layer(14), layer(7, 21), layer(31), layer(46, 21)
    pwell = db.Region(top.bbox()) - nwell - pwell_block
    nactiv = (activ - psd - nsd_block) & pwell
    ties = activ & psd & pwell
    radius = reach / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                  round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])
    covered = db.Region([tie.minkowski_sum(circle, False) for tie in ties.each()])
    return [part.bbox().to_dtype(layout.dbu) for part in (nactiv - covered).each()]


def test_every_part_of_nplus_activ_is_within_20_um_of_a_substrate_tie(tmp_path):
    gds = tmp_path / "core.gds"
    build(ROOT, gds)
    assert far_from_ties(gds) == []


def test_lu_tie_missing_is_caught(tmp_path):
    for folder in ("layout", "circuits"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests/faults/lu_tie_missing.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=tmp_path, check=True)
    gds = tmp_path / "core.gds"
    build(tmp_path, gds)
    far = far_from_ties(gds)
    assert len(far) == 1
    assert far[0].right == pytest.approx(389.54) and far[0].top == pytest.approx(212.25)
