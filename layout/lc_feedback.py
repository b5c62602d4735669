# lc_feedback layout
import math
import os
import sys
from pathlib import Path

import gdstk
import klayout.lay

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "lc_feedback.spice"
GDS = ROOT / "build" / "layout" / "lc_feedback.gds"
PNG = ROOT / "doc" / "lc_feedback_layout.png"
CELL = "lc_feedback"
PORTS = ["column", "out", "weak", "reset", "reset_fine", "vdd", "vss"]

# transistors, W and L in um as in the netlist
# The connections come from the netlist, and the script stops where this table differs from it.
DEVICES = {
    "XMPI1": (1, 0.15),
    "XMNI1": (0.5, 0.15),
    "XMPI2": (1, 0.15),
    "XMNI2": (0.5, 0.15),
    "XMPF1": (1, 0.15),
    "XMNF1": (0.5, 0.15),
    "XMPF2": (1, 0.15),
    "XMNF2": (0.5, 0.15),
    "XMPI3": (1, 0.15),
    "XMNI3": (0.5, 0.15),
    "XMSW": (4, 0.15),
    "XMDC": (0.42, 0.15),
    "XMDO": (0.42, 0.15),
    "XMSF": (0.42, 0.15),
}

# feedback capacitor, capm W and L in um
CAPACITOR = ("XCF", 12.1, 12.1)

# poly resistors in series, W and L of the marked body in um
# Each is drawn as straight pieces joined head to head on li1, which LVS merges back into one.
RESISTORS = {
    "XRF1": (0.35, 350),
    "XRF2": (0.35, 350),
}
PIECES = 10

# rows bottom to top, islands of shared diffusion, one name per finger
# The reset switch sits in the top row under Cf, with a dummy on each side, and the column side
# towards Cf's top-plate contact.
ROWS = [
    [["XMNI1", "XMNI2"], ["XMNI3", "XMNF1"], ["XMNF2"], ["XMSF"]],
    [["XMPI1", "XMPI2"], ["XMPI3", "XMPF1"], ["XMPF2"]],
    [["XMDO"], ["XMSW"], ["XMDC"]],
]

# matched groups: the switch, and the dummy on each of its sides with the side's net
MATCHED = [("XMSW", {"out": "XMDO", "column": "XMDC"})]

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# pitches and clearances in um, as in the OTA's layout
SD = 0.5
ISLAND_GAP = 0.6
TAP_W = 0.47
TAP_GAP = 0.6
STRIP_GAP = 0.3
STRIP_W = 0.41
GATE_CONTACT = 0.45
TRACK_PITCH = 0.62
TRACK_W = 0.32
STUB_PITCH = 0.7
POWER_W = 1.0
CAP_EXT = 1.0
PLATE_SPACE = 1.2
HEAD = 2.08
RES_PITCH = 2.2      # rpm 1.27 wide and 0.84 apart
RES_CLEAR = 2.0
CAP_LIFT = 1.2       # capm above the top row's tap strip, so no plate reaches the switch

# Order tracks so that the column track lies nearest Cf and farthest from the phase lines.
NET_ORDER = ["vss", "vdd", "reset", "reset_fine", "resetb", "fineb", "closed", "dummy", "fine",
             "switched", "weak", "out", "column"]

cell = gdstk.Cell(CELL)


def order(net):
    return (NET_ORDER.index(net) if net in NET_ORDER else len(NET_ORDER), net)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(net, layer, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# netlist
def read_netlist():
    if not NETLIST.exists():
        sys.exit(f"lc_feedback.py: no netlist at {NETLIST}")
    instances = {}
    text = NETLIST.read_text().replace("\n+", " ")
    for line in text.splitlines():
        if not line[:1].upper() == "X":
            continue
        words = line.split("$")[0].split()
        try:
            params = dict(w.split("=") for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes.pop()
            instances[words[0]] = {"nodes": nodes, "model": model,
                                   "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
                                   "m": int(params.get("m", 1))}
        except (ValueError, IndexError):
            sys.exit(f"lc_feedback.py: cannot read this line of {NETLIST.name}: {line}")
    return instances


def check_sizes(instances):
    problems = []
    tables = [(name, size) for name, size in DEVICES.items()]
    tables += [(CAPACITOR[0], CAPACITOR[1:])]
    tables += [(name, size) for name, size in RESISTORS.items()]
    for name, size in tables:
        if name not in instances:
            problems.append(f"{name} is not in the netlist")
        elif (instances[name]["w"], instances[name]["l"]) != tuple(size):
            problems.append(f"{name} is {instances[name]['w']:g}/{instances[name]['l']:g} in the netlist, "
                            f"the table says {size[0]:g}/{size[1]:g}")
        elif instances[name]["m"] != 1:
            problems.append(f"{name} has m={instances[name]['m']}")
    drawn = set(DEVICES) | {CAPACITOR[0]} | set(RESISTORS)
    problems += [f"{name} is in the netlist but not drawn" for name in instances if name not in drawn]
    for name in DEVICES:
        count = sum(island.count(name) for row in ROWS for island in row)
        if count != 1:
            problems.append(f"{name} is placed {count} times")
    if problems:
        sys.exit("lc_feedback.py: the tables do not match the netlist\n  " + "\n  ".join(problems))


# MOS row
def contact_column(x, y0, y1):
    """Draw licons, li1 and mcons up a strip of diffusion; return the met1 bottom."""
    count = max(1, math.floor((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
    span = 0.17 + (count - 1) * 0.34
    start = (y0 + y1 - span) / 2
    for k in range(count):
        rect(LICON, x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
    li0, li1 = start - 0.1, start + span + 0.1
    rect(LI, x - 0.085, li0, x + 0.085, li1)
    mcons = max(1, math.floor((li1 - li0 - 0.17) / 0.36) + 1)
    first = (li0 + li1 - 0.17 - (mcons - 1) * 0.36) / 2
    for k in range(mcons):
        rect(MCON, x - 0.085, first + k * 0.36, x + 0.085, first + k * 0.36 + 0.17)
    return first - 0.06


def island_nets(island, instances):
    """Order each finger so that neighbours share a diffusion; return diffusion and gate nets."""
    first = instances[island[0]]["nodes"]
    for start in (first[2], first[0]):
        diffusion, gates, left = [start], [], start
        for finger in island:
            drain, gate, source = instances[finger]["nodes"][:3]
            if left not in (drain, source):
                break
            left = source if left == drain else drain
            diffusion.append(left)
            gates.append((finger, gate))
        else:
            return diffusion, gates
    sys.exit(f"lc_feedback.py: fingers {island} cannot share one diffusion")


def plan_row(row, instances):
    """Lay a row out in x from 0, islands centred on the widest; list straps, nets and heights."""
    pmos = "pfet" in instances[row[0][0]]["model"]
    body = "vdd" if pmos else "vss"
    plan = {"pmos": pmos, "body": body, "islands": [], "sd": [], "gates": []}
    height = max(DEVICES[f][0] for island in row for f in island)
    x = TAP_W + TAP_GAP
    for k, island in enumerate(row):
        widths = {DEVICES[f][0] for f in island}
        lengths = {DEVICES[f][1] for f in island}
        if len(widths) != 1 or len(lengths) != 1:
            sys.exit(f"lc_feedback.py: island {island} mixes finger sizes")
        if k:
            x += ISLAND_GAP
        width, length = widths.pop(), lengths.pop()
        offset = (height - width) / 2
        diffusion, gates = island_nets(island, instances)
        x1 = x + len(gates) * length + (len(gates) + 1) * SD
        plan["islands"].append({"x0": x, "x1": x1, "w": width, "l": length, "offset": offset,
                                "diffusion": diffusion, "gates": gates})
        for j, net in enumerate(diffusion):
            plan["sd"].append((x + SD / 2 + j * (SD + length), offset, width, net))
        for j, (finger, net) in enumerate(gates):
            plan["gates"].append((x + SD + j * (SD + length) + length / 2, net, finger))
        x = x1
    plan["width"] = x + TAP_GAP + TAP_W
    plan["height"] = height
    plan["top"] = height + STRIP_GAP + STRIP_W
    plan["sd"] += [(TAP_W / 2, 0, plan["top"], body), (plan["width"] - TAP_W / 2, 0, plan["top"], body)]
    return plan


def draw_row(plan, x0, y0):
    """Draw a planned row at (x0, y0); return strap starts for drains, sources and gates."""
    height = plan["height"]
    straps_up, straps_down = [], []
    first, last = plan["islands"][0], plan["islands"][-1]

    # taps at both ends joined by a strip above
    implant, tap_implant = (PSDM, NSDM) if plan["pmos"] else (NSDM, PSDM)
    top, x1 = y0 + plan["top"], x0 + plan["width"]
    strip = y0 + height + STRIP_GAP
    for tx in (x0, x1 - TAP_W):
        rect(TAP, tx, y0, tx + TAP_W, top)
    rect(TAP, x0, strip, x1, top)
    rect(tap_implant, x0 - 0.3, y0 - 0.2, x0 + TAP_W + TAP_GAP / 2, top + 0.2)
    rect(tap_implant, x1 - TAP_W - TAP_GAP / 2, y0 - 0.2, x1 + 0.3, top + 0.2)
    rect(tap_implant, x0 - 0.3, strip - STRIP_GAP / 2, x1 + 0.3, top + 0.2)
    rect(implant, x0 + first["x0"] - TAP_GAP / 2, y0 - 0.2, x0 + last["x1"] + TAP_GAP / 2, strip - STRIP_GAP / 2)

    # contact the strip along its length
    count = math.floor((plan["width"] - 2 * TAP_W) / 0.34)
    for k in range(count):
        square(LICON, x0 + TAP_W + 0.17 + k * 0.34, (strip + top) / 2, 0.17)
    rect(LI, x0 + TAP_W / 2, (strip + top) / 2 - 0.085, x1 - TAP_W / 2, (strip + top) / 2 + 0.085)

    # diffusion and gates
    for island in plan["islands"]:
        bottom = y0 + island["offset"]
        rect(DIFF, x0 + island["x0"], bottom, x0 + island["x1"], bottom + island["w"])
        for k in range(len(island["gates"])):
            gx = x0 + island["x0"] + SD + k * (SD + island["l"])
            rect(POLY, gx, y0 - GATE_CONTACT - 0.165, gx + island["l"], bottom + island["w"] + 0.13)

    # drain, source and tap contacts
    for x, offset, width, net in plan["sd"]:
        bottom = contact_column(x0 + x, y0 + offset, y0 + offset + width)
        straps_up.append((x0 + x, bottom, net))

    # gate contacts on poly pads wider than the short gates, one npc strip for the row
    gy = y0 - GATE_CONTACT
    for x, net, _ in plan["gates"]:
        rect(POLY, x0 + x - 0.135, gy - 0.165, x0 + x + 0.135, gy + 0.165)
        square(LICON, x0 + x, gy, 0.17)
        rect(LI, x0 + x - 0.125, gy - 0.165, x0 + x + 0.125, gy + 0.165)
        square(MCON, x0 + x, gy, 0.17)
        straps_down.append((x0 + x, gy + 0.145, net))
    rect(NPC, x0 + first["x0"] + SD - 0.1, gy - 0.185, x0 + last["x1"] - SD + 0.1, gy + 0.185)
    return straps_up, straps_down


# routing
def via1(x, y):
    square(VIA1, x, y, 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.2)


def strap(x, y_from, y_to):
    """Draw a met1 strap from a contact to a track, with the via1 on the track."""
    low, high = min(y_from, y_to - 0.16), max(y_from, y_to + 0.16)
    rect(MET1, x - 0.13, low, x + 0.13, high)
    via1(x, y_to)


# MIM capacitor
def mim(x0, y0, width, length, y_top, y_bottom):
    """Draw a MIM with capm at (x0, y0), the bottom plate widened on its left and the top plate
    brought out on its right; return the via2 landings of the top and bottom plates."""
    x1, y1 = x0 + width, y0 + length
    rect(CAPM, x0, y0, x1, y1)
    rect(MET3, x0 - 0.14 - CAP_EXT, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    rect(MET4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    # top plate contacts on a 1 um grid
    columns = math.floor((width - 1.0) / 1.0) + 1
    rows = math.floor((length - 1.0) / 1.0) + 1
    for i in range(columns):
        for j in range(rows):
            square(VIA3, x0 + (width - (columns - 1)) / 2 + i, y0 + (length - (rows - 1)) / 2 + j, 0.2)

    # top plate out on met4 to a met3 island clear of the bottom plate
    island = x1 + 0.14 + PLATE_SPACE
    rect(MET4, x1 - 0.5, y_top - 0.25, island + 1.0, y_top + 0.25)
    rect(MET3, island, y_top - 0.25, island + 1.0, y_top + 0.25)
    square(VIA3, island + 0.75, y_top, 0.2)
    via2(island + 0.25, y_top)

    # bottom plate through a via2 in its widened edge
    via2(x0 - 0.6, y_bottom)
    return (island + 0.25, y_top), (x0 - 0.6, y_bottom)


# high-resistance poly resistor
def resistor(x, y0, width, length, heads):
    """Draw a res_high_po piece standing up from (x, y0) with mcons in the heads listed
    (0 bottom, 1 top); return the li1 and met1 spans of both heads."""
    y1 = y0 + length + 2 * HEAD
    rect(POLY, x - width / 2, y0, x + width / 2, y1)
    rect(POLY_RES, x - width / 2, y0 + HEAD, x + width / 2, y1 - HEAD)

    # implants and markers around the whole bar
    rect(NPC, x - width / 2 - 0.095, y0 - 0.095, x + width / 2 + 0.095, y1 + 0.095)
    rect(PSDM, x - width / 2 - 0.11, y0 - 0.11, x + width / 2 + 0.11, y1 + 0.11)
    half = max(width / 2 + 0.2, 0.635)
    rect(RPM, x - half, y0 - 0.2, x + half, y1 + 0.2)

    # one contact slot per head, li reaching 0.08 into the body as Magic reads it
    spans = []
    for head, (bottom, top) in enumerate(((y0, y0 + HEAD + 0.08), (y1 - HEAD - 0.08, y1))):
        rect(LICON, x - 0.095, bottom + 0.08, x + 0.095, bottom + 2.08)
        rect(LI, x - width / 2, bottom, x + width / 2, top)
        count = math.floor((top - bottom - 0.18 - 0.17) / 0.36) + 1
        first = (bottom + top - 0.17 - (count - 1) * 0.36) / 2
        if head in heads:
            for k in range(count):
                rect(MCON, x - 0.085, first + k * 0.36, x + 0.085, first + k * 0.36 + 0.17)
        spans.append(((bottom, top), (first - 0.06, first + (count - 1) * 0.36 + 0.23)))
    return spans


def resistor_chain(x0, y0, instances):
    """Draw the series resistors as one meander of straight pieces; return the x and met1 span
    of each end with its net."""
    names = list(RESISTORS)
    for a, b in zip(names, names[1:]):
        if instances[a]["nodes"][1] != instances[b]["nodes"][0]:
            sys.exit(f"lc_feedback.py: {a} and {b} are not in series")
    pieces = []
    for name in names:
        width, length = RESISTORS[name]
        pieces += [(width, snap(length / PIECES))] * PIECES
    ends = []
    for k, (width, length) in enumerate(pieces):
        x = x0 + k * RES_PITCH
        enter, leave = (0, 1) if k % 2 == 0 else (1, 0)
        heads = ([enter] if k == 0 else []) + ([leave] if k == len(pieces) - 1 else [])
        spans = resistor(x, y0, width, length, heads)

        # join this piece's leaving head to the next piece's entering head on li1
        if k < len(pieces) - 1:
            (low, high), _ = spans[leave]
            middle = (low + high) / 2
            rect(LI, x, middle - 0.25, x + RES_PITCH, middle + 0.25)
        if k == 0:
            ends.append((x, spans[enter][1], instances[names[0]]["nodes"][0]))
        if k == len(pieces) - 1:
            ends.append((x, spans[leave][1], instances[names[-1]]["nodes"][1]))
    return ends, x0 + (len(pieces) - 1) * RES_PITCH, y0 + pieces[0][1] + 2 * HEAD


# matching of the switch and its dummies
def coverage(box):
    """Fraction of a box covered by met3, met4 and capm."""
    (x0, y0), (x1, y1) = box
    area = (x1 - x0) * (y1 - y0)
    target = gdstk.rectangle((x0, y0), (x1, y1))
    fractions = []
    for layer in (MET3, MET4, CAPM):
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
        overlap = gdstk.boolean(target, shapes, "and") if shapes else []
        fractions.append(sum(p.area() for p in overlap) / area)
    return fractions


def check_matching(gates, sides):
    """Print the centroids and coverage of each matched group; stop when the sides differ."""
    problems = []
    for switch, dummies in MATCHED:
        sx, sy = gates[switch]["centre"]
        print(f"lc_feedback.py: {switch} gate centred at ({sx:.3f}, {sy:.3f})")
        rows = []
        for net, dummy in dummies.items():
            dx, dy = gates[dummy]["centre"]
            gate = coverage(gates[dummy]["box"])
            side = coverage(sides[(switch, net)])
            rows.append((net, dummy, dx, dy, gate, side))
            print(f"lc_feedback.py:   {net} side: {dummy} at ({dx:.3f}, {dy:.3f}), "
                  f"{dummy} gate covered {gate[0]:.3f}/{gate[1]:.3f}/{gate[2]:.3f}, "
                  f"{switch} diffusion covered {side[0]:.3f}/{side[1]:.3f}/{side[2]:.3f} (met3/met4/capm)")
        (net_a, name_a, xa, ya, gate_a, side_a), (net_b, name_b, xb, yb, gate_b, side_b) = rows
        if abs((xa + xb) / 2 - sx) > 0.01 or abs((ya + yb) / 2 - sy) > 0.01 or abs(ya - yb) > 0.01:
            problems.append(f"{name_a} and {name_b} are not placed symmetrically about {switch}")
        if max(abs(a - b) for a, b in zip(gate_a, gate_b)) > 0.01:
            problems.append(f"{name_a} and {name_b} are covered differently")
        if max(abs(a - b) for a, b in zip(side_a, side_b)) > 0.01:
            problems.append(f"the {net_a} and {net_b} sides of {switch} are covered differently")
    if problems:
        sys.exit("lc_feedback.py: matching fails\n  " + "\n  ".join(problems))


def main():
    instances = read_netlist()
    check_sizes(instances)
    print(f"lc_feedback.py: {len(DEVICES)} transistors, 1 capacitor, "
          f"{len(RESISTORS)} resistors in {len(RESISTORS) * PIECES} pieces, {len(ROWS)} rows")

    # plan rows and channel tracks
    plans = [plan_row(row, instances) for row in ROWS]
    sd_nets = [sorted({net for _, _, _, net in p["sd"]}, key=order) for p in plans]
    gate_nets = [sorted({net for _, net, _ in p["gates"]}, key=order) for p in plans]

    # stack rows, channel i below row i
    channel_y = []
    y = 0.0
    for i, plan in enumerate(plans):
        below = sd_nets[i - 1] if i else []
        above = gate_nets[i]
        sd_tracks = {net: y + 0.8 + k * TRACK_PITCH for k, net in enumerate(below)}
        if below:
            y = y + 0.8 + (len(below) - 1) * TRACK_PITCH + 0.16 + 0.3
        if i and plans[i - 1]["pmos"] != plan["pmos"]:
            y += 1.0
        y += 0.16 + (len(above) - 1) * TRACK_PITCH + 1.0
        gate_tracks = {net: y - 1.0 - k * TRACK_PITCH for k, net in enumerate(above)}
        channel_y.append((sd_tracks, gate_tracks))
        plan["y0"] = y
        y += plan["top"]
    top_tracks = {net: y + 0.8 + k * TRACK_PITCH for k, net in enumerate(sd_nets[-1])}
    channel_y.append((top_tracks, {}))
    if list(top_tracks)[-2:] != ["out", "column"]:
        sys.exit("lc_feedback.py: the top row must bring out only out and column besides its taps")

    # nets that need a spine; the column stays on its own track between the switch and Cf
    uses = {}
    for sd_tracks, gate_tracks in channel_y:
        for net in list(sd_tracks) + list(gate_tracks):
            uses[net] = uses.get(net, 0) + 1
    ends_nets = {instances[name]["nodes"][k] for name in RESISTORS for k in (0, 1)}
    spined = {n for n, count in uses.items() if count > 1} | set(PORTS) | (ends_nets & set(uses))
    spined = sorted(spined - {"column"}, key=order)

    # resistor meander at the left, then the spines, then the rows
    res_x0 = 1.0
    res_x1 = res_x0 + (len(RESISTORS) * PIECES - 1) * RES_PITCH
    spine_x = {}
    x = res_x1 + RES_CLEAR
    for net in spined:
        width = POWER_W if net in ("vdd", "vss") else TRACK_W
        spine_x[net] = x + width / 2
        x += width + 0.38
    core_x = x + 1.0

    # stub heights inside row bands, which have no met2
    slots = []
    for plan in plans:
        y = plan["y0"] + 0.4
        while y < plan["y0"] + plan["height"] - 0.4:
            slots.append(y)
            y += STUB_PITCH

    # draw rows
    straps = []
    gates, sides = {}, {}
    for i, plan in enumerate(plans):
        up, down = draw_row(plan, core_x, plan["y0"])
        straps += [(i + 1, "sd", s) for s in up] + [(i, "gate", s) for s in down]
        for island in plan["islands"]:
            bottom = plan["y0"] + island["offset"]
            for k, (finger, _) in enumerate(island["gates"]):
                gx = core_x + island["x0"] + SD + k * (SD + island["l"])
                gates[finger] = {"box": ((gx, bottom), (gx + island["l"], bottom + island["w"])),
                                 "centre": (gx + island["l"] / 2, bottom + island["w"] / 2)}
                for side, sx in ((island["diffusion"][k], gx - SD), (island["diffusion"][k + 1], gx + island["l"])):
                    sides[(finger, side)] = ((sx, bottom), (sx + SD, bottom + island["w"]))
    for plan in plans:
        if plan["pmos"]:
            rect(NWELL, core_x - 0.3, plan["y0"] - 0.3, core_x + plan["width"] + 0.3, plan["y0"] + plan["top"] + 0.3)

    # Cf over the top channel, its top plate brought out over the switch's column side
    switch = plans[-1]
    column_xs = [x for channel, kind, (x, _, net) in straps if channel == len(plans) and net == "column"]
    cap_name, cap_w, cap_l = CAPACITOR
    top_net, bottom_net = instances[cap_name]["nodes"]
    if (top_net, bottom_net) != ("column", "out"):
        sys.exit(f"lc_feedback.py: {cap_name} must have its top plate on column and its bottom plate on out")
    landing = max(column_xs) + 0.4
    cap_x1 = landing - 0.25 - PLATE_SPACE - 0.14
    cap_y0 = switch["y0"] + switch["top"] + CAP_LIFT
    landings = mim(cap_x1 - cap_w, cap_y0, cap_w, cap_l, top_tracks["column"], top_tracks["out"])

    # channel tracks and straps, the top channel's reaching Cf's landings
    spine_ys = {net: [] for net in spined}
    track_xs = {}
    for channel, kind, (x, y_from, net) in straps:
        sd_tracks, gate_tracks = channel_y[channel]
        y_track = (sd_tracks if kind == "sd" else gate_tracks)[net]
        strap(x, y_from, y_track)
        track_xs.setdefault((channel, kind, net, y_track), []).append(x)
    for (x, y_track), net in zip(landings, (top_net, bottom_net)):
        track_xs[(len(plans), "sd", net, y_track)].append(x)
    for (channel, kind, net, y_track), xs in track_xs.items():
        left = min(xs + ([spine_x[net]] if net in spined else []))
        rect(MET2, left - 0.185, y_track - TRACK_W / 2, max(xs) + 0.185, y_track + TRACK_W / 2)
        if net in spined:
            via1(spine_x[net], y_track)
            spine_ys[net].append(y_track)
    column_y = top_tracks["column"]
    column_x = landings[0][0]
    rect(MET2_PIN, min(column_xs) - 0.16, column_y - TRACK_W / 2, column_x + 0.16, column_y + TRACK_W / 2)
    label("column", MET2_LABEL, (min(column_xs) + column_x) / 2, column_y)

    # resistor meander standing from the bottom, each end reaching its spine through the nearest
    # free stub height
    ends, _, res_top = resistor_chain(res_x0, 0.0, instances)
    used = set()
    for x, (low, high), net in ends:
        free = [s for s in slots if s not in used]
        sy = min(free, key=lambda s: abs(s - (low + high) / 2))
        used.add(sy)
        rect(MET1, x - 0.13, min(low, sy - 0.16), x + 0.13, max(high, sy + 0.16))
        via1(x, sy)
        rect(MET2, x - 0.16, sy - TRACK_W / 2, spine_x[net] + 0.16, sy + TRACK_W / 2)
        via1(spine_x[net], sy)
        spine_ys[net].append(sy)

    # spines and port labels
    for net in spined:
        width = POWER_W if net in ("vdd", "vss") else TRACK_W
        x = spine_x[net]
        low, high = min(spine_ys[net]) - 0.16, max(spine_ys[net]) + 0.16
        rect(MET1, x - width / 2, low, x + width / 2, high)
        if net in PORTS:
            rect(MET1_PIN, x - width / 2, low, x + width / 2, high)
            label(net, MET1_LABEL, x, (low + high) / 2)

    # check the matching, then write the GDS and the picture
    check_matching(gates, sides)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(GDS)
    (x_min, y_min), (x_max, y_max) = cell.bounding_box()
    print(f"lc_feedback.py: {len(spined)} spines, resistor {res_top:.1f} um tall, "
          f"{x_max - x_min:.1f} x {y_max - y_min:.1f} um = {(x_max - x_min) * (y_max - y_min):.0f} um2, "
          f"wrote {GDS.relative_to(ROOT)}")
    render(x_max - x_min, y_max - y_min)


def render(width, height):
    """Draw the GDS with the kit's layer colours into a small PNG."""
    view = klayout.lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    scale = 600 / max(width, height)
    view.save_image(str(PNG), round(width * scale), round(height * scale))
    print(f"lc_feedback.py: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
