import os
from pathlib import Path

import numpy as np

from benches.make_testmode_ramp import LEAD, PERIOD, RAMP, STEPS, VREFM, VREFP
from wursa import records, transitions

STEP = (VREFP - VREFM) / 4

folder = Path(os.environ["SIGNOFF_DIR"])
names = ["inp", "inn", "vdd"] + [f"t{j}" for j in range(1, 8)]
run = records.read_wrdata(folder / "testmode.txt", names)

# INPUT AT EACH SAMPLING INSTANT, DECISION AT THE END OF THE SAME CYCLE
starts = RAMP + PERIOD * np.arange(LEAD, LEAD + STEPS)
held = starts + PERIOD / 2 - 3e-9
sampled = records.sample(run["inp"], held) - records.sample(run["inn"], held)
ends = starts + PERIOD - 3e-9
supply = records.sample(run["vdd"], ends)
outputs = np.array([records.codes([records.sample(run[f"t{j}"], ends)], supply) for j in range(1, 8)]).T

found = transitions.find(sampled, outputs)
ideal = {j: (j - 4) * STEP for j in range(1, 8)}
worst, count = transitions.errors_lsb(found, ideal, STEP)
for j in range(1, 8):
    if j in found:
        print(f"tm_t{j}_lsb = {(found[j] - ideal[j]) / STEP:.4f}")
print(f"tm_found = {count}")
print(f"tm_err_lsb = {worst:.4f}")
