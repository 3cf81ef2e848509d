import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402
import netlist  # noqa: E402
from kit import (ACTIV, CONT, GATPOLY, LABEL, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL,  # noqa: E402
                 TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4)

PITCH = 0.5          # routing tracks and drops on Metal2 and Metal3
WIRE = 0.2
CUT = 0.19
PAD = 0.29           # a cut with 0.05 all round
PAD_M1 = 0.31        # Metal1 area 0.09 um2
RISERS = {}          # nets that rise beside their own instance
PROBLEMS = []        # devices that do not fit their rows
QUIET = {"wp", "wn"}  # summing nodes: on Metal4, 1.5 um clear of every other track
GUARDED = {"g1", "g2", "g3", "gxp", "gxn", "XP", "XN"}  # boosted gates, X plates: a free track each side
DELAY = "ph2_rc"      # RC node of the preamplifier release
SPACED = {"op", "on", "s1a", "s1b", "s2a", "s2b", "cp", "cn"}  # preamplifier outputs and sources, Cc plates: 1 um clear
GAP = 0.8            # Activ to the next device's gate pad
CAP_GAP = 2.0        # TopMetal1 1.64 apart, plus the plates' own 0.04

# pin points of the kit cells used in the core, on Metal1 (x, y)
STDCELL_PINS = {
    "sg13g2_inv_1": {"A": (0.47, 1.685), "Y": (0.97, 2.6)},
    "sg13g2_inv_4": {"A": (0.9, 1.71), "Y": (2.39, 1.9)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.7)},
    "sg13g2_buf_1": {"A": (0.48, 2.095), "X": (1.45, 2.5)},
}
STDCELL_ORDER = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_inv_4": ["Y", "A", "VDD", "VSS"],
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
}


def guarded(net):
    return net in QUIET or net in GUARDED


def spaced(net):
    return guarded(net) or net.split("/")[-1] in SPACED


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row:
    """A line of devices above a channel of Metal2 tracks, one track a net.

    Every pin drops on Metal3 straight down to its net's track, so the pins of
    one row must stand at least 0.5 um apart in x.
    """

    def __init__(self, name, height, into=None):
        self.name = name
        self.height = height
        self.into = into     # a row drawn upside down routes its capacitors in this row's channel
        self.items = []      # (cell, x, y, rotation)
        self.shapes = []     # (layer, x0, y0, x1, y1) in row coordinates
        self.pins = []       # (net, x, y, layer)
        self.x = 0.0

    def skip(self, space):
        self.x += space

    def shape(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def pin(self, net, x, y, layer=1):
        self.pins.append((net, x, y, layer))


# DEVICES

def poly_contact(row, x, y):
    row.shape(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    row.shape(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    row.shape(METAL1, x - PAD_M1 / 2, y - PAD_M1 / 2, x + PAD_M1 / 2, y + PAD_M1 / 2)


def mos(row, device, tallest=None):
    kind = "nmos" if "nmos" in device.model else "pmos"
    ng = int(device.value("ng")) if "ng" in device.params else 1
    if tallest and device.value("w") / ng > tallest + 1e-9:
        PROBLEMS.append(f"{row.name}: {device.name} has fingers of {device.value('w') / ng:.2f} um, taller than the row's {tallest} um")
    cell = kit.pcell(kind, w=device.params["w"], l=device.params["l"], ng=ng)
    x0 = row.x + 0.6
    row.items.append((cell, x0, 0.0, 0))
    stripes = sorted((p for p in cell.polygons if (p.layer, p.datatype) == METAL1), key=lambda p: p.bounding_box()[0][0])
    centres = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3) for p in stripes})
    finger = max(p.bounding_box()[1][1] for p in stripes)
    drain, gate, source = device.nets[:3]
    for index, centre in enumerate(centres):
        row.pin(source if index % 2 == 0 else drain, x0 + centre, 0.2)

    # gate bar and contact on the left
    fingers = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY]
    right = max(b[1][0] for b in fingers)
    row.shape(GATPOLY, x0 - 0.6, finger + 0.1, x0 + right, finger + 0.4)
    poly_contact(row, x0 - 0.45, finger + 0.25)
    row.pin(gate, x0 - 0.45, finger + 0.25)
    activ = max(p.bounding_box()[1][0] for p in cell.polygons if (p.layer, p.datatype) == ACTIV)
    row.x = x0 + activ + GAP
    return x0, x0 + activ, finger


def tap(row, net, well=False):
    cell = kit.pcell("ntap1" if well else "ptap1", w="1u", l="1u")
    if well:
        cell.filter([(32, 0)])  # no nBuLay under a plain well tie
    x0 = row.x + 0.4
    row.items.append((cell, x0, 0.0, 0))
    row.pin(net, x0 + 0.5, 0.5)
    row.x = x0 + 1.0 + GAP + 0.4
    return x0


def pmos_group(row, devices, supply, tallest=None):
    start = row.x
    tap(row, supply, well=True)
    tops = [mos(row, device, tallest)[2] for device in devices]
    row.shape(NWELL, start + 0.1, -0.4, row.x - GAP + 0.35, max(tops) + 0.45)
    row.skip(1.8)  # NW.b1, wells on other nets


def resistor(row, device, segments=1, dummy_net=None):
    w = device.value("w")
    total = device.value("l")
    each = round(total / segments / 0.005) * 0.005
    params = dict(w=f"{w}u", l=f"{each:.3f}u", b=0)
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=f"{w + 0.9:.2f}u")
    cell = kit.pcell(device.model, **params)
    x0 = row.x + 0.4
    row.items.append((cell, x0, 0.0, 0))
    first, second = (device.nets[:2] if dummy_net is None else (dummy_net, dummy_net))
    if segments % 2 == 0:
        row.pin(first, x0 + w / 2, -0.28)
        row.pin(second, x0 + (segments - 1) * (w + 0.9) + w / 2, -0.28)
    else:
        row.pin(first, x0 + 0.25, -0.28)
        row.pin(second, x0 + w - 0.25, each + 0.28)
    row.x = x0 + segments * w + (segments - 1) * 0.9 + 1.3
    return x0


def capacitor(row, top, bottom, w, l, y=2.4):
    """A cap_cmim with both plates brought to Metal3 below it, or above it in an upside-down row."""
    cell = kit.pcell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u")
    x0 = row.x + 0.6
    if row.into:
        y = 0.4
    row.items.append((cell, x0, y, 0))

    # An upside-down row also swaps its tabs left for right, so that its pins
    # stand clear of the row whose channel it shares.
    def at(v):
        return 2 * y + l - v if row.into else v

    def across(v):
        return 2 * x0 + w - v if row.into else v

    def pin(net, x):
        if row.into:
            row.into.pin(net, x, (row, at(y - 1.95)), 3)
        else:
            row.pin(net, x, y - 1.95, 3)

    # bottom plate tab
    xb = across(x0 - 0.35)
    row.shape(METAL5, across(x0 - 0.6), at(y - 2.2), across(x0 - 0.1), at(y - 0.6))
    stack(row, xb, at(y - 1.95))
    pin(bottom, xb)

    # top plate tab and its Metal5 island
    # The PCell insets its top plate by 0.53 um where the Vmim grid is centred.
    # A plate narrower than TM1.a's 1.64 um is covered whole by the tab instead.
    yv = at(y - 1.25)
    plate = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == TOPMETAL1]
    (left, _), (right, top_edge) = plate[0]
    if right - left < 1.64 + 0.2:
        xt, tab_top = across(x0 + max(left + 0.82, (left + right) / 2)), y + max(top_edge, 1.2)
    else:
        xt, tab_top = across(x0 + w - 1.4), y + 1.2
    row.shape(TOPMETAL1, xt - 0.82, at(y - 1.88), xt + 0.82, at(tab_top))
    row.shape(TOPVIA1, xt - 0.21, yv - 0.21, xt + 0.21, yv + 0.21)
    row.shape(METAL5, xt - 0.31, at(y - 2.2), xt + 0.31, at(y - 0.94))
    stack(row, xt, at(y - 1.95))
    pin(top, xt)
    row.x = x0 + w + CAP_GAP
    return x0


def stack(row, x, y):
    """Via4 and Via3 down to a Metal3 pad."""
    row.shape(VIA4, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    row.shape(METAL4, x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)
    row.shape(VIA3, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    row.shape(METAL3, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def stdcell_group(row, library, devices):
    """Kit cells abutted, their rails tied on the left."""
    if not devices:
        return
    start = row.x + 0.4
    row.shape(METAL1, start, -0.22, start + 1.4, 0.22)
    row.shape(METAL1, start, 3.56, start + 1.4, 4.0)
    row.pin(devices[0].nets[-1], start + 0.3, 0.0)
    row.pin(devices[0].nets[-2], start + 0.8, 3.78)
    x = start + 1.4
    for device in devices:
        cell = library[device.model]
        row.items.append((cell, x, 0.0, 0))
        nets = dict(zip(STDCELL_ORDER[device.model], device.nets))
        for name, (px, py) in STDCELL_PINS[device.model].items():
            row.pin(nets[name], x + px, py, 0)
        x += cell.bounding_box()[1][0] - 0.24
    row.x = x + 1.2


# SUBCIRCUITS

def members(devices, prefix):
    return [device for name, device in devices.items() if name.startswith(prefix + "/")]


def of_kind(group, kind):
    return [device for device in group if kind in device.model]


def nmos_line(row, group, tallest=None, tap_every=14.0):
    """NMOS in a line, led by a substrate tie and with one at least every 14 um (LU.b).

    A tall device's far top corner can still lie over 20 um from the last tie
    before it, so a line of such devices needs a tie after it too.
    """
    last = None
    for device in group:
        if last is None or row.x - last > tap_every:
            last = tap(row, "VSS")
        mos(row, device, tallest)


def pmos_groups(row, group, tallest=None):
    """PMOS in wells of their own body net, each well with its tie."""
    bodies = {}
    for device in group:
        bodies.setdefault(device.nets[3], []).append(device)
    for body, devices in bodies.items():
        chunk, width = [], 0.0
        for device in devices:
            size = device.value("l") + 1.9
            if chunk and width + size > 14.0:
                pmos_group(row, chunk, body, tallest)
                chunk, width = [], 0.0
            chunk.append(device)
            width += size
        pmos_group(row, chunk, body, tallest)


def resistor_line(row, group, height):
    row.x = max(row.x, 0)
    tap(row, "VSS")
    for device in group:
        length = device.value("l")
        segments = 2 * -(-length // (2 * height))  # even, so both ends come out at the bottom
        resistor(row, device, segments=int(segments))


def comparator(rows, devices, name, library):
    """One comparator: preamplifier, StrongARM latch and SR latch on four rows.

    The half on the side of ON goes left and the half on the side of OP right,
    with the outputs' risers between them and the load mid-point between those,
    so each output sees the same wiring. The latch sits in one row with its
    PMOS, so its inner nodes need no risers.
    """
    preamp, loads, wells, latch = rows
    group = {device.name.split("/")[-1]: device for device in members(devices, name)}

    def pick(*names):
        return [group[one] for one in names]

    # ON HALF
    aligned(rows)
    nmos_line(preamp, pick("xm1ta", "xm1a", "xm2b", "xm2tb"), preamp.height)
    resistor_line(preamp, pick("xr1"), preamp.height - 1.0)
    resistor_line(loads, pick("xrla"), loads.height - 1.0)
    pmos_groups(wells, pick("xpla"), wells.height)
    nmos_line(wells, pick("xmz"), wells.height)
    pmos_groups(latch, pick("xmr4", "xmr2", "xmp2"), latch.height)
    nmos_line(latch, pick("xmn2", "xmi2", "xmt"), latch.height)

    riser_column(rows, [f"{name}/on", f"{name}/cm", f"{name}/op"])

    # OP HALF
    resistor_line(preamp, pick("xr2"), preamp.height - 1.0)
    nmos_line(preamp, pick("xm2ta", "xm2a", "xm1b", "xm1tb"), preamp.height)
    tap(preamp, "VSS")  # as the ON half's first tie: xm1tb's far corner is 20.1 um from the line's
    resistor_line(loads, pick("xrlb"), loads.height - 1.0)
    pmos_groups(wells, pick("xplb"), wells.height)
    nmos_line(latch, pick("xmi1", "xmn1"), latch.height)
    pmos_groups(latch, pick("xmp1", "xmr1", "xmr3"), latch.height)
    stdcell_group(latch, library, pick("xs1", "xs2", "xo"))


def switches(nrow, prow, group):
    nmos_line(nrow, of_kind(group, "nmos"))
    pmos_groups(prow, of_kind(group, "pmos"))


def boost(rows, devices, name, library):
    """The boost cell: its capacitor, switches and inverter."""
    capacitors, nrow, prow, logic = rows
    group = members(devices, name)
    for device in of_kind(group, "cap_cmim"):
        unit_cap(capacitors, device, device.value("w"), device.value("l"))
    switches(nrow, prow, group)
    stdcell_group(logic, library, [device for device in group if device.model.startswith("sg13g2_")])


def unit_cap(row, device, w, l):
    capacitor(row, device.nets[0], device.nets[1], w, l)


def dummy_cap(row, w, l):
    capacitor(row, "VSS", "VSS", w, l)


def branch_unit(device, units):
    return round((device.value("w") * device.value("l") / units) ** 0.5 / 0.005) * 0.005


def branch(rows, devices, name):
    """One branch's Cs and Cc, split into units and placed common-centroid on two rows."""
    cs, cc = branch_unit(devices[f"{name}/xcsp"], 4), branch_unit(devices[f"{name}/xccp"], 2)
    pattern = [("P", "N", "p", "n", "N", "P"), ("N", "P", "n", "p", "P", "N")]
    for row, order in zip(rows, pattern):
        for unit in order:
            device = {"P": "xcsp", "N": "xcsn", "p": "xccp", "n": "xccn"}[unit]
            size = cs if unit in "PN" else cc
            unit_cap(row, devices[f"{name}/{device}"], size, size)


def ladder_unit(row, device):
    resistor(row, device)


def local_risers(rows, prefix, nets=()):
    """A column beside an instance for its own nets that cross its rows."""
    seen = {}
    for row in rows:
        for net, *_ in row.pins:
            if ((prefix and net.startswith(prefix + "/")) or net in nets) and net not in RISERS:
                seen.setdefault(net, set()).add(row.name)
    riser_column(rows, sorted(net for net, names in seen.items() if len(names) > 1))


def riser_column(rows, nets):
    """A riser column across the rows, with a free track either side of a spaced net."""
    aligned(rows)
    x = rows[0].x + 0.5
    for net in nets:
        x += 2 * PITCH if spaced(net) else 0
        RISERS[net] = x
        x += 3 * PITCH if spaced(net) else PITCH
    for row in rows:
        row.x = x + 0.5


def aligned(rows):
    start = max(row.x for row in rows)
    for row in rows:
        row.x = start


def draw(devices, library, ports):
    top_level = [device for name, device in devices.items() if "/" not in name]
    instances = sorted({name.split("/")[0] for name in devices if "/" in name})

    decap = Row("decap", 30.0)
    ladder = Row("ladder", 5.0)

    # BOOST
    # Each boost cell has its capacitor in the decoupling row and its switches
    # beside the ladder. The boosted gates rise at the left edge. The cells that
    # lift from X go first, because the release net rst runs from xboost3 to
    # the delay right of the ladder and would otherwise pass their switches.
    boosts = [name for name in instances if name.startswith("xboost")]
    for name in sorted(boosts, key=lambda name: name[-1].isdigit()):
        aligned([decap, ladder])
        boost([decap, ladder, ladder, ladder], devices, name, library)
        local_risers([decap, ladder], name)

    # DECOUPLING
    for device in top_level:
        if device.name.startswith("xdt"):
            unit_cap(decap, device, device.value("w"), device.value("l"))

    # LADDER
    units = sorted((device for device in top_level if device.name.startswith("xl")), key=lambda device: int(device.name[2:]))
    tap(ladder, "VSS")
    for index in range(2):
        resistor(ladder, units[0], dummy_net="VSS")
    for device in units:
        ladder_unit(ladder, device)
    for index in range(2):
        resistor(ladder, units[0], dummy_net="VSS")
    tap(ladder, "VSS")

    # BIAS AND SUMMING CAPACITORS
    # The delay of the preamplifier release stays in one row, so its RC node
    # carries no riser.
    delay = [device for device in top_level if DELAY in device.nets]
    summing_caps = [device for device in of_kind(top_level, "cap_cmim") if device.name.startswith("xcp")]
    for device in of_kind(top_level, "cap_cmim"):
        if not device.name.startswith("xdt") and device not in summing_caps + delay:
            unit_cap(decap, device, device.value("w"), device.value("l"))
    ladder.height = 21.0
    ladder.skip(1.0)
    resistor_line(ladder, [device for device in of_kind(top_level, "rppd") if not device.name.startswith("xl")], 20.0)
    for device in of_kind(delay, "cap_cmim"):
        unit_cap(ladder, device, device.value("w"), device.value("l"))
    stdcell_group(ladder, library, [device for device in delay if device.model.startswith("sg13g2_")])
    bias_mos = [device for device in top_level if device.name.startswith("xmb")]
    nmos_line(ladder, of_kind(bias_mos, "nmos"))

    # SUMMING BRANCHES AND THEIR SWITCHES
    # Each branch has its switches right below its capacitors and a riser
    # column of its own, so its plates' nets never reach the left edge.
    # The lower capacitor row is drawn upside down, so both rows and the
    # switches on the summing nodes share one channel and wp and wn run once.
    # The branch fed from the ports goes first, so that the X plates and the
    # gates lifted from them cross no other branch's plates.
    branches = [name for name in instances if name.startswith("xb") and not name.startswith("xboost")]
    branches.sort(key=lambda name: not set(devices[f"{name}/xcsp"].nets[1:2]) & set(ports))
    branch_rows = [Row("branch0", 11.5), Row("branch1", 11.0)]
    branch_rows[0].into = branch_rows[1]
    switch_n, switch_p = Row("switch_n", 5.0), Row("switch_p", 5.0)
    block = [switch_n, switch_p, *branch_rows]
    others = [name for name in instances if name not in branches and not name.startswith(("xq", "xboost"))]
    loose = [device for device in of_kind(top_level, "sg13_lv") if device not in bias_mos]
    loose += [device for name in others for device in members(devices, name) if "sg13_lv" in device.model]
    cs = branch_unit(devices[f"{branches[0]}/xcsp"], 4)
    for row in branch_rows:
        dummy_cap(row, cs, cs)
    for index, name in enumerate(branches):
        if index == len(branches) // 2:
            riser_column(block, sorted(QUIET))  # the summing nodes rise in the middle of the branches
        aligned(block)
        plates = set(devices[f"{name}/xcsp"].nets[1:2] + devices[f"{name}/xcsn"].nets[1:2])
        group = members(devices, name) + [device for device in loose if plates & set(device.nets)]
        loose = [device for device in loose if device not in group]
        branch(branch_rows, devices, name)
        mos_group = [device for device in group if "sg13_lv" in device.model]
        summing = [device for device in mos_group if QUIET & set(device.nets)]
        switches(switch_n, switch_p, [device for device in mos_group if device not in summing])
        switches(branch_rows[1], branch_rows[1], summing)
        local_risers(block, name, plates - set(ports))
    aligned(block)
    for row in branch_rows:
        dummy_cap(row, cs, cs)
    branch_rows[1].skip(1.0)  # the two Cp plates offset, so their tabs never share a column
    for row, device in zip(branch_rows, summing_caps):
        unit_cap(row, device, device.value("w"), device.value("l"))

    # OTHER SWITCHES
    summing = [device for device in loose if QUIET & set(device.nets)]
    switches(branch_rows[1], branch_rows[1], summing)
    switches(switch_n, switch_p, [device for device in loose if device not in summing])
    switch_n.skip(1.0)
    stdcell_group(switch_n, library, [device for device in top_level if device.model.startswith("sg13g2_") and device not in delay])

    # COMPARATORS
    rows_q = [Row("preamp", 17.0), Row("loads", 40.0), Row("wells", 13.0), Row("latch", 5.0)]
    for name in instances:
        if name.startswith("xq"):
            comparator(rows_q, devices, name, library)
            local_risers(rows_q, name)

    # The outputs rise from the pairs and tails past the PMOS and the latch to
    # the loads, whose pins face down, so no tall row lies in their way.
    preamp, loads, wells, latch = rows_q
    rows = [decap, ladder, *block, preamp, wells, latch, loads]
    return [row for row in rows if row.items]


# ASSEMBLY

def assemble(rows, ports, top_name="core"):
    top = gdstk.Cell(top_name)
    rows_of = defaultdict(set)
    for row in rows:
        for net, *_ in row.pins:
            rows_of[net].add(row.name)
    shared = sorted(net for net, names in rows_of.items() if len(names) > 1 or net in ports)
    shared += [port for port in ports if port not in shared]
    # VSS takes the last shared track of each channel, next to the local lanes,
    # so that it shields the local nets from the boosted gates and phases.
    left_side = sorted((net for net in shared if net not in RISERS), key=lambda net: net == "VSS")
    riser_x, x = {}, -1.0
    for net in left_side:
        x -= 2 * PITCH if guarded(net) else 0
        riser_x[net] = x
        x -= 3 * PITCH if guarded(net) else PITCH
    riser_x.update({net: x for net, x in RISERS.items() if net in shared})

    y = 0.0
    tracks_y = defaultdict(list)
    problems = []
    for row in rows:
        # tracks: shared nets first, then local nets packed
        spans = defaultdict(list)
        for net, x, _, _ in row.pins:
            spans[net].append(x)
        # Guarded nets that rise in the middle take the lowest tracks, so no pin's
        # drop reaches down beside a riser that ends in this channel.
        order = sorted(net for net in spans if net in RISERS and guarded(net))
        order += [net for net in left_side if net in spans]
        for net in spans:
            if net in RISERS and net in shared:
                spans[net].append(RISERS[net])
        local = sorted((net for net in spans if net not in order), key=lambda net: min(spans[net]))
        lanes = []  # right end of each local lane
        lane_of = {}
        for net in local:
            low = min(spans[net])
            if spaced(net):
                # a free lane on either side
                index = 1
                while any(lanes[index + step] + PITCH * 1.2 > low for step in (-1, 0, 1) if index + step < len(lanes)):
                    index += 1
                lanes += [-1e9] * max(0, index + 2 - len(lanes))
                for step in (-1, 0, 1):
                    lanes[index + step] = max(spans[net])
                lane_of[net] = index
                continue
            for index, end in enumerate(lanes):
                if end + PITCH * 1.2 <= low:
                    lanes[index] = max(spans[net])
                    lane_of[net] = index
                    break
            else:
                lanes.append(max(spans[net]))
                lane_of[net] = len(lanes) - 1
        track, index = {}, 0
        for net in order:
            index += 4 if net in QUIET else 2 if guarded(net) else 0
            track[net] = y + 0.5 + PITCH * index
            index += 5 if net in QUIET else 3 if guarded(net) else 1
        for net, lane in lane_of.items():
            track[net] = y + 0.5 + PITCH * (index + lane)
        channel = (index + len(lanes)) * PITCH + 1.0
        base = y + channel + 1.0

        # devices and local shapes
        for cell, x, dy, rotation in row.items:
            top.add(gdstk.Reference(cell, (x, base + dy), rotation=rotation))
        for layer, x0, y0, x1, y1 in row.shapes:
            box(top, layer, x0, base + y0, x1, base + y1)

        # drops
        xs = sorted(x for _, x, _, _ in row.pins)
        problems += [f"{row.name}: pins at x {a:.3f} and {b:.3f}" for a, b in zip(xs, xs[1:]) if b - a < 0.455]
        for net, x, py, layer in row.pins:
            ty = track[net]
            pin_y = py[0].base + py[1] if isinstance(py, tuple) else base + py
            if layer == 1:
                square(top, METAL1, x, pin_y, PAD_M1)
            if layer <= 1:
                square(top, VIA1, x, pin_y, CUT)
                box(top, METAL2, x - PAD / 2, pin_y - 0.25, x + PAD / 2, pin_y + 0.25)
            if layer <= 2:
                square(top, VIA2, x, pin_y, CUT)
                square(top, METAL3, x, pin_y, PAD)
            box(top, METAL3, x - WIRE / 2, ty - 0.145 if pin_y > ty else ty + 0.145, x + WIRE / 2, pin_y)
            square(top, VIA3 if net in QUIET else VIA2, x, ty, CUT)

        # tracks
        for net, ty in track.items():
            ends = spans[net] + ([riser_x[net]] if net in riser_x else [])
            layer = METAL4 if net in QUIET else METAL2
            box(top, layer, min(ends) - 0.145, ty - WIRE / 2, max(ends) + 0.145, ty + WIRE / 2)
            if net in riser_x:
                square(top, VIA3 if net in QUIET else VIA2, riser_x[net], ty, CUT)
                tracks_y[net].append(ty)
        row.base = base
        y = base + row.height + 1.5

    # risers
    for net, ys in tracks_y.items():
        x = riser_x[net]
        box(top, METAL3, x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(max(ys) + 0.145, min(ys) + 1.0))
        # Inner nets are labelled too, so that benches can probe them in the extraction.
        top.add(gdstk.Label(net, (x, (min(ys) + max(ys)) / 2), layer=METAL3[0], texttype=LABEL))
    missing = [port for port in ports if port not in tracks_y]
    return top, problems, missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()

    circuits = netlist.read("\n".join(Path(path).read_text() for path in args.netlists))
    ports, devices = netlist.flatten(circuits, "core")
    library = kit.stdcells()
    rows = draw(devices, library, ports)
    top, problems, missing = assemble(rows, ports)
    problems = PROBLEMS + problems
    if missing:
        problems.append("ports on no track: " + " ".join(missing))
    if problems:
        sys.exit("\n".join(problems))
    out = gdstk.Library("core", unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(args.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(devices)} devices")


if __name__ == "__main__":
    main()
