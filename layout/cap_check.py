import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import netlist  # noqa: E402

AREA_FF, EDGE_FF = 1.5, 0.04   # cap_cmim per um2 and per um of edge
MIM = (36, 0)
TOLERANCE = 0.01
SUMMING = ("wp", "wn")


def value(text):
    text = text.lower()
    scale = {"u": 1.0, "n": 1e-3, "p": 1e3, "f": 1.0, "a": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def capacitance(w, l):
    return AREA_FF * w * l + EDGE_FF * 2 * (w + l)


def extracted(path):
    """cap_cmim units by (top, bottom), and the parasitic capacitance on each net in fF."""
    units, wiring = defaultdict(list), defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if "cap_cmim" in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            units[(words[1], words[2])].append((value(sizes["w"]), value(sizes["l"])))
        elif re.match(r"[Cc]\w*$", words[0]) and len(words) >= 4:
            femtofarads = float(words[3]) * 1e15
            for net in words[1:3]:
                wiring[net] += femtofarads
    return units, wiring


def schematic(path):
    circuits = netlist.read(Path(path).read_text())
    _, devices = netlist.flatten(circuits, "core")
    return {name.replace("/", "_"): device for name, device in devices.items() if device.model == "cap_cmim"}


def drawn_area(path):
    library = gdstk.read_gds(str(path))
    top = next(cell for cell in library.top_level() if cell.name == "core")
    polygons = top.get_polygons(layer=MIM[0], datatype=MIM[1])
    return len(polygons), sum(polygon.area() for polygon in polygons)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("--schematic", default="build/layout/core_lvs.spice")
    parser.add_argument("--gds", default="build/layout/core.gds")
    args = parser.parse_args()

    units, wiring = extracted(args.extracted)
    wanted = schematic(args.schematic)
    failures = 0

    # WHOLE MIM AREA
    count, area = drawn_area(args.gds)
    found = sum(w * l for group in units.values() for w, l in group)
    found_count = sum(len(group) for group in units.values())
    print(f"MIM drawn: {count} units, {area:.2f} um2; extracted: {found_count} units, {found:.2f} um2")
    if found_count != count or abs(found - area) > TOLERANCE * area:
        print("FAIL: the extraction does not hold the drawn MIM area")
        failures += 1

    # SUMMING CAPACITORS
    print(f"{'device':14} {'top':14} {'bottom':16} {'units':>5} {'area um2':>9} {'drawn fF':>9} {'schematic fF':>12} {'error %':>8} {'bottom wiring fF':>16}")
    used, bottoms = set(), {}
    order = sorted(wanted, key=lambda name: (name.split("_")[-1].startswith("xcc"), not wanted[name].nets[1].isupper(), name))
    for name in order:
        device = wanted[name]
        role = name.split("_")[-1]
        if role not in ("xcsp", "xcsn", "xccp", "xccn", "xcpp", "xcpn"):
            continue
        size = (device.value("w"), device.value("l"))
        expected = capacitance(*size)
        parts = 4 if role.startswith("xcs") else 2 if role.startswith("xcc") else 1
        unit = round((size[0] * size[1] / parts) ** 0.5 / 0.005) * 0.005  # as the layout splits it

        def fits(net, name):
            return net == name.replace("/", "_") or (net.startswith("net_") and "/" in name) or (net.startswith("net_") and name.islower())

        matched = [key for key in units if key not in used and fits(key[0], device.nets[0]) and fits(key[1], device.nets[1])
                   and all(abs(w - unit) < 0.01 for w, _ in units[key])]
        if role.startswith("xcc"):
            plate = bottoms.get(name.replace("xcc", "xcs"))
            matched = [key for key in matched if key[1] == plate]
        exact = [key for key in matched if key == (device.nets[0].replace("/", "_"), device.nets[1].replace("/", "_"))]
        matched = exact or matched
        if not matched:
            print(f"{name:14} not found in the extraction")
            failures += 1
            continue
        bottoms[name] = matched[0][1]
        used.add(matched[0])
        group = units[matched[0]]
        drawn = sum(capacitance(w, l) for w, l in group)
        error = 100 * (drawn - expected) / expected
        print(f"{name:14} {matched[0][0]:14} {matched[0][1]:16} {len(group):5d} {sum(w * l for w, l in group):9.2f} "
              f"{drawn:9.2f} {expected:12.2f} {error:8.2f} {wiring.get(matched[0][1], 0.0):16.2f}")
        if abs(error) > 100 * TOLERANCE:
            failures += 1

    # SUMMING NODE WIRING
    for net in SUMMING:
        print(f"wiring capacitance on {net}: {wiring.get(net, 0.0):.2f} fF")
    if failures:
        print(f"{failures} capacitor checks failed")
        sys.exit(1)
    print("every summing capacitor agrees with its drawn area within 1%")


if __name__ == "__main__":
    main()
