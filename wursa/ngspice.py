import os
import subprocess
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"


def corner_lib(process="tt"):
    return f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"


def run(deck, folder=None):
    """Run a deck in batch mode on one thread and return its log; a failed run raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="wursa-"))
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or "Error" in log or "error:" in log:
        raise RuntimeError(f"ngspice failed in {folder}: see deck.log")
    return log
