import os
import subprocess
import sys
from pathlib import Path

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
