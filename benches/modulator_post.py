import os
from pathlib import Path

import numpy as np

from wursa import records

PERIOD, RAMP, SETTLE, AVERAGE = 195.3125e-9, 1e-6, 20, 200

folder = Path(os.environ["SIGNOFF_DIR"])
names = ["d0", "d1", "d2", "v1p", "v1n", "v2p", "v2n", "cm", "vdd"]
run = records.read_wrdata(folder / "modulator.txt", names)

# CODES A QUARTER CYCLE AFTER EACH CLOCK EDGE
# The code register moves on PH1 rising, so the code read in cycle n is the decision of cycle n - 1.
edges = RAMP + PERIOD * np.arange(1, SETTLE + AVERAGE + 1)
instants = edges + PERIOD / 4
bits = [records.sample(run[name], instants) for name in ("d2", "d1", "d0")]
code = records.codes(bits, records.sample(run["vdd"], instants))
print(f"dc_mean = {records.mean_output(code[SETTLE:]):.6f}")

# START-UP OF BOTH INTEGRATORS' OUTPUT COMMON MODES
ends = edges - 3e-9
vcm = records.sample(run["cm"], ends)
errors = [0.5 * (records.sample(run[p], ends) + records.sample(run[n], ends)) - vcm
          for p, n in (("v1p", "v1n"), ("v2p", "v2n"))]
print(f"startup_cycles = {max(records.settled_after(error, 0.02) for error in errors)}")
