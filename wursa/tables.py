import argparse
import math
from pathlib import Path

import numpy as np

from . import ngspice

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 1.5, 2.0, 4.0]
WIDTH_UM = 10.0
QUANTITIES = ["ids", "gm", "gds", "cgg"]


def sweep(kind, length_um, vds, process="tt", temp=27, folder=None):
    """Sweep |VGS| from 0.2 to 1.2 V at fixed |VDS| and return one row per point."""
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm1.nsg13_lv_{kind}"
    vectors = " ".join(f"{device}[{name}]" for name in QUANTITIES)
    deck = f"""* {kind} sweep
{ngspice.corner_lib(process)}.temp {temp}
xm1 d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length_um}u
vd d 0 {sign * vds}
vg g 0 0
.control
save v(g) {vectors}
dc vg {sign * 0.2} {sign * 1.2} {sign * 0.01}
wrdata sweep.txt v(g) {vectors}
.endc
.end
"""
    ngspice.run(deck, folder)
    data = np.loadtxt(Path(folder) / "sweep.txt")
    vgs, ids, gm, gds, cgg = (np.abs(data[:, column]) for column in (1, 3, 5, 7, 9))
    return {
        "vgs": vgs,
        "id_per_um": ids / WIDTH_UM,
        "gm_id": gm / ids,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
        "gm_gds": gm / gds,
        "delay_ps": cgg * 1.2 / ids * 1e12,
    }


def write_table(path, kind, vds, rows):
    with open(path, "w") as out:
        out.write(f"# sg13_lv_{kind}, W = {WIDTH_UM} um, |VDS| = {vds} V, tt, 27 C; delay is Cgg * 1.2 V / ID\n")
        out.write("l_um vgs id_ua_per_um gm_id ft_ghz gm_gds delay_ps\n")
        for length_um, table in rows:
            for index in range(0, len(table["vgs"]), 5):
                out.write(f"{length_um:g} {table['vgs'][index]:.2f} {table['id_per_um'][index] * 1e6:.4g} "
                          f"{table['gm_id'][index]:.2f} {table['ft_ghz'][index]:.3g} {table['gm_gds'][index]:.1f} "
                          f"{table['delay_ps'][index]:.3g}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for kind in ("nmos", "pmos"):
        for vds in (0.2, 0.6):
            rows = [(length_um, sweep(kind, length_um, vds, folder=out / "runs" / f"{kind}_{length_um}_{vds}"))
                    for length_um in LENGTHS_UM]
            write_table(out / f"{kind}_vds{vds}.txt", kind, vds, rows)
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()
