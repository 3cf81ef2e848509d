import os
import sys
from pathlib import Path

import numpy as np

from wursa import records
from wursa.spectrum import sfdr_db

PERIOD = 195.3125e-9
START_CYCLES = 3
SAMPLES = 64


def crossing(time, wave, level, after, rising):
    above = wave > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if not len(edges):
        raise SystemExit(f"no {'rising' if rising else 'falling'} edge after {after:.4g} s")
    i = edges[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


run = records.read_wrdata(Path(os.environ["SIGNOFF_DIR"], "sampler_record.txt"), ["held", "ph1", "ph2"])
time, held = run["held"]
ph1, ph2 = run["ph1"][1], run["ph2"][1]
if time[-1] < (START_CYCLES + SAMPLES) * PERIOD * 0.999:
    sys.exit(f"the sampler record ends at {time[-1]:.4g} s, before the last sample")

# Sample midway between PH1 falling and PH2 rising, both at half swing.
half = 0.5 * ph1.max()
samples = []
for cycle in range(START_CYCLES, START_CYCLES + SAMPLES):
    start = cycle * PERIOD
    ph1_fall = crossing(time, ph1, half, start, rising=False)
    ph2_rise = crossing(time, ph2, half, ph1_fall, rising=True)
    samples.append(np.interp(0.5 * (ph1_fall + ph2_rise), time, held))
samples = np.array(samples)

print(f"sampled_peak_v = {np.abs(samples).max():.6g}")
print(f"sfdr_db = {sfdr_db(samples):.2f}")
