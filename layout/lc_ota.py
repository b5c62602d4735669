# lc_ota layout
import math
import os
import sys
from pathlib import Path

import gdstk
import klayout.lay

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "lc_ota.spice"
GDS = ROOT / "build" / "layout" / "lc_ota.gds"
PNG = ROOT / "doc" / "lc_ota_layout.png"
CELL = "lc_ota"
PORTS = ["inp", "inn", "out", "ibias", "vdd", "vss"]

# devices, W and L in um as in the netlist, fingers drawn
# The connections come from the netlist, and the script stops where this table differs from it.
DEVICES = {
    "XMPB": (8, 1, 1),
    "XMPT1": (8, 1, 1),
    "XMPT2": (8, 1, 1),
    "XMPT3": (8, 1, 1),
    "XMPT4": (8, 1, 1),
    "XMP1A": (25, 1, 2),
    "XMP1B": (25, 1, 2),
    "XMP1C": (25, 1, 2),
    "XMP1D": (25, 1, 2),
    "XMP2A": (25, 1, 2),
    "XMP2B": (25, 1, 2),
    "XMP2C": (25, 1, 2),
    "XMP2D": (25, 1, 2),
    "XMN1": (24, 6, 4),
    "XMN2": (24, 6, 4),
    "XMNC1": (4, 0.5, 1),
    "XMNC2": (4, 0.5, 1),
    "XMP3": (16, 2, 4),
    "XMP4": (16, 2, 4),
    "XMPC3": (20, 0.5, 4),
    "XMPC4": (20, 0.5, 4),
    "XMPAB": (12, 0.5, 4),
    "XMNAB": (4, 0.5, 2),
    "XMPOA": (8, 1, 2),
    "XMPOB": (8, 1, 2),
    "XMNO": (10, 0.5, 2),
    "XMPR1": (11.5, 2, 2),
    "XMNR": (5.3, 6, 1),
    "XMPR2": (1, 1, 1),
    "XMNCB": (10, 0.5, 2),
    "XMNCL": (0.5, 4, 1),
    "XMPCB": (4, 0.5, 1),
    "XMPCL": (0.64, 1, 1),
    "XMNR2": (0.42, 6, 1),
    "XMPR3": (11, 2, 2),
    "XMNAD": (4, 0.5, 2),
    "XMNOD": (1.75, 0.5, 1),
    "XMPOD": (3.2, 1, 1),
    "XMPAD": (12, 0.5, 4),
    "XMNR3": (2.2, 6, 1),
}

# capacitors, capm W and L in um, column and row in the bank
# The bank stands left of the rows, over the resistors and spines, so no plate reaches a transistor.
CAPACITORS = {
    "XCDIBIAS": (22.4, 22.4, 0, 0),
    "XCDVABN": (22.4, 22.4, 1, 0),
    "XCDNBIAS": (22.4, 22.4, 0, 1),
    "XCDVCN": (22.4, 22.4, 1, 1),
    "XCCP": (20, 20, 0, 2),
    "XCCN": (20, 20, 1, 2),
    "XCDVCP": (22.4, 22.4, 0, 3),
    "XCDVABP": (22.4, 22.4, 1, 3),
}

# poly resistors, W and L of the marked body in um, column left of the spines
# Each stands straight up with one head at each end, so its drawn length is the netlist's.
RESISTORS = {
    "XRZN": (0.35, 19, 0),
    "XRZP": (0.35, 19, 1),
}

# Rows stack bottom to top. A row's drains, sources and taps reach met2 tracks in the channel
# above it, and its gates reach tracks in the channel below. Nets used in more than one channel,
# the ports and the capacitor nets meet on met1 spines, which run close to the rows' left end.
# The capacitor bank covers the spines and the resistors on met3 and met4 and stops short of the
# rows. Its plates and the resistors reach the spines on met2 at heights inside the rows, where no
# channel track runs.

# rows bottom to top, islands of shared diffusion, one name per finger
# The input pair sits right under the folding sinks and the n-channel cascodes, which keeps the
# folding nodes short, and the two rows of class-AB devices meet in the middle. Every matched
# group but the n-cascodes is placed about one axis, and a device whose twin cannot share its
# diffusion is split into islands on either side of it.
# Keep each finger in the model bin of the device that the schematic simulates, because the kit's
# models change with the finger's W. The tail and its diode stay 8 um fingers: 4 um fingers moved
# the diode against the other ibias mirrors and slowed the sample-and-hold's settling at slow by
# 180 ns. The n-cascodes stay one 4 um finger each: 2 um fingers cost the charge amplifier 2 ns of
# settling at slow, which has no margin left. Their mismatch barely reaches the input, so only
# their coverage is checked.
# A dummy D takes its neighbour's diffusion net on all three terminals, so that LVS drops it.
ROWS = [
    [["D", "XMPT1", "XMPT2"], ["XMPB"], ["XMPT3", "XMPT4", "D"], ["XMPR1", "XMPR1"], ["XMPR2"], ["XMPR3", "XMPR3"]],
    [["D", "XMP1A", "XMP1A", "XMP2A", "XMP2A", "XMP2B", "XMP2B", "XMP1B", "XMP1B",
      "XMP2C", "XMP2C", "XMP1C", "XMP1C", "XMP1D", "XMP1D", "XMP2D", "XMP2D", "D"]],
    [["D", "XMN2", "XMN2", "XMN1", "XMN1", "D"]],
    [["D", "XMN1", "XMN1", "XMN2", "XMN2", "D"]],
    [["XMNO", "XMNO"], ["XMNOD"], ["XMNCL"], ["XMNR"], ["XMNR2"], ["XMNR3"],
     ["XMNC1"], ["XMNC2"], ["XMNAB"], ["XMNAD", "XMNAD"], ["XMNAB"],
     ["XMNCB", "XMNCB"]],
    [["XMPOA", "XMPOA", "XMPOB", "XMPOB"], ["XMPOD"], ["XMPCL"], ["XMPCB"],
     ["XMPC3", "XMPC3"], ["XMPC4", "XMPC4", "XMPC4", "XMPC4"], ["XMPC3", "XMPC3"],
     ["XMPAB", "XMPAB"], ["XMPAD", "XMPAD", "XMPAD", "XMPAD"], ["XMPAB", "XMPAB"]],
    [["D", "XMP4", "XMP4", "XMP3", "XMP3", "XMP3", "XMP3", "XMP4", "XMP4", "D"]],
]

# matched groups, two sides each
COVERAGE_ONLY = {"n-cascodes"}
MATCHED = {
    "input pair": {"inn": ["XMP1A", "XMP1B", "XMP1C", "XMP1D"], "inp": ["XMP2A", "XMP2B", "XMP2C", "XMP2D"]},
    "folding sinks": {"XMN1": ["XMN1"], "XMN2": ["XMN2"]},
    "top mirror": {"XMP3": ["XMP3"], "XMP4": ["XMP4"]},
    "p-cascodes": {"XMPC3": ["XMPC3"], "XMPC4": ["XMPC4"]},
    "n-cascodes": {"XMNC1": ["XMNC1"], "XMNC2": ["XMNC2"]},
    "p class-AB": {"XMPAB": ["XMPAB"], "XMPAD": ["XMPAD"]},
    "n class-AB": {"XMNAB": ["XMNAB"], "XMNAD": ["XMNAD"]},
    "tail": {"tail": ["XMPT1", "XMPT2", "XMPT3", "XMPT4"], "diode": ["XMPB"]},
}

# Keep both tolerances at the drawing grid. Two 5 nm steps of centroid allow rounding only, while one
# finger moved by one pitch shifts its side by at least 0.18 um. A hundredth of the gate area is one
# grid step of a plate edge across the shortest gate (0.5 um).
CENTROID_TOLERANCE = 0.01
COVERAGE_TOLERANCE = 0.01

# The input tracks lie between two tracks of this rail, and every input strap has the same length.
INPUTS = ("inn", "inp")
INPUT_SHIELD = "vdd"

# The output gates and the folding nodes never share a channel without a rail or a decoupled bias
# between them, because a few fF there form a path around the cascodes.
OUTPUT_GATES = ("gaten", "gatep")
FOLDING_NODES = ("foldn", "foldp")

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
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
COVER_LAYERS = {"met3": MET3, "met4": MET4, "capm": CAPM}

# pitches and clearances in um
SD = 0.5             # contacted diffusion between gates and at island ends
ISLAND_GAP = 0.6
VT_GAP = 1.0         # between an lvt island and a regular one, room for the lvtn edge
TAP_W = 0.47
TAP_GAP = 0.6
STRIP_GAP = 0.3      # diffusion to the tap strip, the implants meet halfway
STRIP_W = 0.41
GATE_CONTACT = 0.45  # below the diffusion, clear of it by the poly licon rule
TRACK_PITCH = 0.62
TRACK_W = 0.32
STUB_PITCH = 0.7
POWER_W = 1.0
CAP_GAP_Y = 1.6
CAP_EXT = 1.0        # bottom plate widened on its right for the via2 landing
PLATE_SPACE = 1.2    # bottom plate to unrelated met3
HEAD = 2.08          # poly past the resistor marker, the 2 um contact slot and its surround
RES_PITCH = 2.5      # rpm 1.27 wide and 0.84 apart, with room to spare
RES_CLEAR = 2.0      # resistor to the first spine

BANK_CLEAR = 1.0     # last capacitor landing to the rows

# Order spines and tracks so that a rail or a decoupled bias lies between two moving nets.
# The folding nodes come last, next to the rows, because their capacitance sets the second pole.
NET_ORDER = ["vss", "inn", "inp", "vdd", "tail", "ibias", "out", "topp", "vcp", "topn", "vabn", "mirror",
             "vabp", "abn", "gaten", "ccn", "abp", "gatep", "ccp", "vcphigh", "vcn", "foldn", "vcnlow", "foldp",
             "nbias"]

cell = gdstk.Cell(CELL)


def order(net):
    return (NET_ORDER.index(net) if net in NET_ORDER else len(NET_ORDER), net)


def fail(message):
    """Stop with a message, and remove an older GDS so that nothing judges a stale drawing."""
    GDS.unlink(missing_ok=True)
    sys.exit(f"lc_ota.py: {message}")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1])
    cell.add(shape)
    return shape


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# netlist
def read_netlist():
    try:
        text = NETLIST.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read the netlist {NETLIST}: {error}")
    lines = text.replace("\n+", " ").splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        fail(f"{NETLIST} holds {len(starts)} definitions of .subckt {CELL}, not one")
    header = lines[starts[0]].split()
    if header[2:] != PORTS:
        fail(f"{NETLIST}: the ports of {CELL} are {' '.join(header[2:])}, the layout draws {' '.join(PORTS)}")

    # instances up to .ends
    instances = {}
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        words = line.split("$")[0].split()
        if words[:1] == [".ends"]:
            return instances
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].upper() != "X":
            fail(f"{NETLIST} line {number}: only kit subcircuits are drawn, found {words[0]}")
        params, nodes = {}, []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                try:
                    params[key.lower()] = float(value)
                except ValueError:
                    fail(f"{NETLIST} line {number}: {words[0]} has {word}, which is not a number")
            else:
                nodes.append(word)
        if len(nodes) < 3:
            fail(f"{NETLIST} line {number}: {words[0]} has no nodes and model")
        kind = "resistor" if "res_" in nodes[-1] else "capacitor" if "cap_" in nodes[-1] else "mos"
        needed = {"mos": 5, "capacitor": 3, "resistor": 4}[kind]
        if len(nodes) != needed or "w" not in params or "l" not in params:
            fail(f"{NETLIST} line {number}: {words[0]} needs {needed - 1} nodes, a model, w and l")
        instances[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "w": params["w"], "l": params["l"],
                               "m": int(params.get("m", 1))}
    fail(f"{NETLIST}: .subckt {CELL} has no .ends")


def check_sizes(instances):
    problems = []
    tables = [(name, size, DEVICES) for name, size in DEVICES.items()]
    tables += [(name, size, CAPACITORS) for name, size in CAPACITORS.items()]
    tables += [(name, size, RESISTORS) for name, size in RESISTORS.items()]
    for name, size, table in tables:
        if name not in instances:
            problems.append(f"{name} is not in the netlist")
        elif (instances[name]["w"], instances[name]["l"]) != size[:2]:
            netlist = (instances[name]["w"], instances[name]["l"]) + size[2:]
            problems.append(f"{name} differs, the netlist needs \"{name}\": ({', '.join(f'{v:g}' for v in netlist)}),")
    drawn = set(DEVICES) | set(CAPACITORS) | set(RESISTORS)
    problems += [f"{name} is in the netlist but not drawn" for name in instances if name not in drawn]
    for name in DEVICES:
        count = sum(island.count(name) for row in ROWS for island in row)
        if count != DEVICES[name][2]:
            problems.append(f"{name}: {count} fingers placed, the table says {DEVICES[name][2]}")
    for group, sides in MATCHED.items():
        problems += [f"matched group {group} names {name}, which is not in DEVICES"
                     for names in sides.values() for name in names if name not in DEVICES]
    if problems:
        fail("the tables do not match the netlist\n  " + "\n  ".join(problems))


# MOS finger row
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
    real = [f for f in island if f != "D"]
    first = instances[real[0]]["nodes"]
    for start in (first[2], first[0]):
        diffusion, gates, ok = [], [], True
        left = start
        pending = 0
        for finger in island:
            if finger == "D":
                if not diffusion:
                    pending += 1
                    continue
                diffusion.append(left)
                gates.append(("D", left))
                continue
            drain, gate, source = instances[finger]["nodes"][:3]
            if left not in (drain, source):
                ok = False
                break
            if not diffusion:
                diffusion = [left] * (pending + 1)
                gates = [("D", left)] * pending
            right = source if left == drain else drain
            diffusion.append(right)
            gates.append((finger, gate))
            left = right
        if ok:
            return diffusion, gates
    fail(f"fingers {island} cannot share one diffusion")


def plan_row(row, instances):
    """Lay a row out in x from 0 and list its straps, nets and heights."""
    models = [instances[f]["model"] for island in row for f in island if f != "D"]
    pmos = "pfet" in models[0]
    body = "vdd" if pmos else "vss"
    plan = {"pmos": pmos, "body": body, "islands": [], "sd": [], "gates": [], "fingers": []}
    x = TAP_W + TAP_GAP
    previous_lvt = None
    for island in row:
        real = [f for f in island if f != "D"]
        lvt = "lvt" in instances[real[0]]["model"]
        widths = {instances[f]["w"] * instances[f]["m"] / DEVICES[f][2] for f in real}
        lengths = {DEVICES[f][1] for f in real}
        if len(widths) != 1 or len(lengths) != 1:
            fail(f"island {island} mixes finger sizes")
        if previous_lvt is not None:
            x += ISLAND_GAP if lvt == previous_lvt else VT_GAP
        previous_lvt = lvt
        width, length = widths.pop(), lengths.pop()
        diffusion, gates = island_nets(island, instances)
        x1 = x + len(gates) * length + (len(gates) + 1) * SD
        plan["islands"].append({"x0": x, "x1": x1, "w": width, "l": length, "lvt": lvt,
                                "diffusion": diffusion, "gates": gates})
        for k, net in enumerate(diffusion):
            plan["sd"].append((x + SD / 2 + k * (SD + length), width, net))
        for k, (finger, net) in enumerate(gates):
            plan["gates"].append((x + SD + k * (SD + length) + length / 2, net))
            plan["fingers"].append((finger, width, length))
        x = x1
    plan["width"] = x + TAP_GAP + TAP_W
    plan["height"] = max(i["w"] for i in plan["islands"])
    plan["top"] = plan["height"] + STRIP_GAP + STRIP_W
    plan["sd"] += [(TAP_W / 2, plan["top"], body), (plan["width"] - TAP_W / 2, plan["top"], body)]
    return plan


def draw_row(plan, x0, y0):
    """Draw a planned row at (x0, y0); return strap starts for drains, sources and gates."""
    height = plan["height"]
    straps_up, straps_down = [], []
    first, last = plan["islands"][0], plan["islands"][-1]
    # taps at both ends joined by a strip above, which keeps every diffusion near a tap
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
    # contact the strip along its length on li1
    count = math.floor((plan["width"] - 2 * TAP_W) / 0.34)
    for k in range(count):
        square(LICON, x0 + TAP_W + 0.17 + k * 0.34, (strip + top) / 2, 0.17)
    rect(LI, x0 + TAP_W / 2, (strip + top) / 2 - 0.085, x1 - TAP_W / 2, (strip + top) / 2 + 0.085)
    # diffusion and gates
    for island in plan["islands"]:
        rect(DIFF, x0 + island["x0"], y0, x0 + island["x1"], y0 + island["w"])
        for k in range(len(island["gates"])):
            gx = x0 + island["x0"] + SD + k * (SD + island["l"])
            rect(POLY, gx, y0 - GATE_CONTACT - 0.165, gx + island["l"], y0 + island["w"] + 0.13)
    # lvtn over runs of lvt islands
    runs = []
    for k, island in enumerate(plan["islands"]):
        if island["lvt"] and k and plan["islands"][k - 1]["lvt"]:
            runs[-1][1] = island
        elif island["lvt"]:
            runs.append([island, island])
    for a, b in runs:
        rect(LVTN, x0 + a["x0"] - 0.18, y0 - 0.18, x0 + b["x1"] + 0.18, y0 + height + 0.18)
    # drain, source and tap contacts
    for x, width, net in plan["sd"]:
        bottom = contact_column(x0 + x, y0, y0 + width)
        straps_up.append((x0 + x, bottom, net))
    # gate contacts on poly, one npc strip for the row
    gy = y0 - GATE_CONTACT
    for x, net in plan["gates"]:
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


def strap(x, y_from, y_to, reach=None):
    """Draw a met1 strap from a contact to a track, with the via1 on the track, reaching down to reach."""
    ends = [y_from, y_to - 0.16, y_to + 0.16] + ([reach - 0.16, reach + 0.16] if reach is not None else [])
    via1(x, y_to)
    rect(MET1, x - 0.13, min(ends), x + 0.13, max(ends))


# MIM capacitor
def mim(x0, y0, width, length, y_top, y_bottom):
    """Draw a MIM with capm at (x0, y0); return the via2 landings of its top and bottom plates."""
    x1, y1 = x0 + width, y0 + length
    rect(CAPM, x0, y0, x1, y1)
    rect(MET3, x0 - 0.14, y0 - 0.14, x1 + CAP_EXT, y1 + 0.14)
    rect(MET4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    # top plate contacts on a 1 um grid
    columns = math.floor((width - 1.0) / 1.0) + 1
    rows = math.floor((length - 1.0) / 1.0) + 1
    for i in range(columns):
        for j in range(rows):
            square(VIA3, x0 + (width - (columns - 1)) / 2 + i, y0 + (length - (rows - 1)) / 2 + j, 0.2)
    # top plate out on met4 to a met3 island clear of the bottom plate
    island = x1 + CAP_EXT + PLATE_SPACE
    rect(MET4, x1 - 0.5, y_top - 0.25, island + 0.5, y_top + 0.25)
    rect(MET3, island, y_top - 0.25, island + 1.0, y_top + 0.25)
    square(VIA3, island + 0.25, y_top, 0.2)
    via2(island + 0.75, y_top)
    # bottom plate through a via2 in its widened edge
    via2(x1 + 0.6, y_bottom)
    return (island + 0.75, y_top), (x1 + 0.6, y_bottom)


# high-resistance poly resistor
def resistor(x, y0, width, length):
    """Draw a res_high_po standing up from (x, y0); return the met1 spans of its bottom and top heads."""
    y1 = y0 + length + 2 * HEAD
    rect(POLY, x - width / 2, y0, x + width / 2, y1)
    rect(POLY_RES, x - width / 2, y0 + HEAD, x + width / 2, y1 - HEAD)
    # implants and markers around the whole bar, rpm grown to its minimum width
    rect(NPC, x - width / 2 - 0.095, y0 - 0.095, x + width / 2 + 0.095, y1 + 0.095)
    rect(PSDM, x - width / 2 - 0.11, y0 - 0.11, x + width / 2 + 0.11, y1 + 0.11)
    half = max(width / 2 + 0.2, 0.635)
    rect(RPM, x - half, y0 - 0.2, x + half, y1 + 0.2)
    # one contact slot per head, li reaching 0.08 into the body as Magic reads it
    spans = []
    for bottom, top in ((y0, y0 + HEAD + 0.08), (y1 - HEAD - 0.08, y1)):
        rect(LICON, x - 0.095, bottom + 0.08, x + 0.095, bottom + 2.08)
        rect(LI, x - width / 2, bottom, x + width / 2, top)
        count = math.floor((top - bottom - 0.18 - 0.17) / 0.36) + 1
        first = (bottom + top - 0.17 - (count - 1) * 0.36) / 2
        for k in range(count):
            rect(MCON, x - 0.085, first + k * 0.36, x + 0.085, first + k * 0.36 + 0.17)
        spans.append((first - 0.06, first + (count - 1) * 0.36 + 0.23))
    return spans


# channels and checks
def plan_channels(plans, sd_nets, gate_nets):
    """Stack rows and channels from y = 0; return each channel's tracks and the top of the core.

    Channel i lies below row i and holds the drains and sources of row i - 1 bottom up, then the
    gates of row i, the nearest gate net next to the row.
    """
    channels = []
    y = 0.0
    for i, plan in enumerate(plans):
        below = [(net, "sd") for net in sd_nets[i - 1]] if i else []
        above = [(net, "gate") for net in gate_nets[i]]
        if all(net in gate_nets[i] for net in INPUTS):
            shield = (INPUT_SHIELD, "shield")
            above = [shield] + [(net, "gate") for net in INPUTS] + [shield] + \
                [(net, kind) for net, kind in above if net not in INPUTS]
        tracks = [(net, kind, y + 0.8 + k * TRACK_PITCH) for k, (net, kind) in enumerate(below)]
        if below:
            y = y + 0.8 + (len(below) - 1) * TRACK_PITCH + 0.16 + 0.3
        if i and plans[i - 1]["pmos"] != plan["pmos"]:
            y += 1.0
        y += 0.16 + (len(above) - 1) * TRACK_PITCH + 1.0
        tracks += [(net, kind, y - 1.0 - k * TRACK_PITCH) for k, (net, kind) in enumerate(above)]
        channels.append(sorted(tracks, key=lambda track: track[2]))
        plan["y0"] = y
        y += plan["top"]
    channels.append([(net, "sd", y + 0.8 + k * TRACK_PITCH) for k, net in enumerate(sd_nets[-1])])
    return channels, y + 0.8 + len(sd_nets[-1]) * TRACK_PITCH


def check_shields(channels, quiet):
    """Stop where an output gate and a folding node share a channel with no quiet track between."""
    problems = []
    for number, tracks in enumerate(channels):
        nets = [net for net, _, _ in tracks]
        for a, first in enumerate(nets):
            for b in range(a + 1, len(nets)):
                if {first, nets[b]} & set(OUTPUT_GATES) and {first, nets[b]} & set(FOLDING_NODES) \
                        and not set(nets[a + 1:b]) & quiet:
                    between = f"only {', '.join(nets[a + 1:b])} between" if b > a + 1 else "side by side"
                    problems.append(f"channel {number}: {first} and {nets[b]}, {between}")
    if problems:
        fail("no shield between output gates and folding nodes\n  " + "\n  ".join(problems))


def measure(shapes, covers):
    """Return the area-weighted centroid of shapes and their covered fraction on each cover layer."""
    area = sum(shape.area() for shape in shapes)
    centres = [sum(bound) / 2 for shape in shapes for bound in zip(*shape.bounding_box())]
    x = sum(shape.area() * centres[2 * k] for k, shape in enumerate(shapes)) / area
    y = sum(shape.area() * centres[2 * k + 1] for k, shape in enumerate(shapes)) / area
    fractions = [sum(p.area() for p in gdstk.boolean(shapes, cover, "and")) / area for cover in covers.values()]
    return x, y, fractions


def check_matching(plans, input_tracks):
    """Print every matched group's centroid and coverage per side; stop when the sides differ."""
    covers = {}
    for name, layer in COVER_LAYERS.items():
        covers[name] = gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
    gates = {}
    for plan in plans:
        for (x, _), (finger, width, length) in zip(plan["gates"], plan["fingers"]):
            if finger != "D":
                gates.setdefault(finger, []).append(gdstk.rectangle(
                    (plan["x0"] + x - length / 2, plan["y0"]), (plan["x0"] + x + length / 2, plan["y0"] + width)))
    groups = {group: {side: [g for name in names for g in gates[name]] for side, names in sides.items()}
              for group, sides in MATCHED.items()}

    # table, centroids in um
    print("lc_ota.py: matched groups, gate centroid in um and covered fraction of gate area")
    print(f"  {'group':<14} {'side':<6} {'x':>8} {'y':>8}" + "".join(f" {name:>6}" for name in covers))
    problems = []
    for group, sides in list(groups.items()) + [("input tracks", input_tracks)]:
        figures = {side: measure(shapes, covers) for side, shapes in sides.items()}
        for side, (x, y, fractions) in figures.items():
            place = f" {x:8.3f} {y:8.3f}" if group != "input tracks" else f" {'-':>8} {'-':>8}"
            print(f"  {group:<14} {side:<6}{place}" + "".join(f" {f:6.3f}" for f in fractions))
        (left, (x0, y0, f0)), (right, (x1, y1, f1)) = figures.items()
        if group not in COVERAGE_ONLY | {"input tracks"} and max(abs(x1 - x0), abs(y1 - y0)) > CENTROID_TOLERANCE:
            problems.append(f"{group}: the centroids of {left} and {right} are {x1 - x0:+.3f} um apart in x and "
                            f"{y1 - y0:+.3f} um in y, more than {CENTROID_TOLERANCE} um")
        for name, a, b in zip(covers, f0, f1):
            if abs(a - b) > COVERAGE_TOLERANCE:
                problems.append(f"{group}: {name} covers {a:.3f} of {left} and {b:.3f} of {right}, "
                                f"more than {COVERAGE_TOLERANCE} apart")
    if problems:
        fail("matched groups differ between their sides, no GDS written\n  " + "\n  ".join(problems))


def main():
    instances = read_netlist()
    check_sizes(instances)
    print(f"lc_ota.py: {len(DEVICES)} transistors, {len(CAPACITORS)} capacitors, "
          f"{len(RESISTORS)} resistors, {len(ROWS)} rows")

    # plan rows and channel tracks
    plans = [plan_row(row, instances) for row in ROWS]
    sd_nets = [sorted({net for _, _, net in p["sd"]}, key=order) for p in plans]
    gate_nets = [sorted({net for _, net in p["gates"]}, key=order) for p in plans]
    channels, core_top = plan_channels(plans, sd_nets, gate_nets)

    # keep the output gates away from the folding nodes
    rails = {"vdd", "vss"}
    quiet = rails | {net for name in CAPACITORS for net in instances[name]["nodes"]
                     if set(instances[name]["nodes"]) & rails}
    check_shields(channels, quiet)

    # nets that need a spine
    uses = {}
    for tracks in channels:
        for net in {net for net, kind, _ in tracks if kind != "shield"}:
            uses[net] = uses.get(net, 0) + 1
    passive_nets = {n for c in CAPACITORS for n in instances[c]["nodes"]}
    passive_nets |= {n for r in RESISTORS for n in instances[r]["nodes"][:2]}
    spined = sorted({n for n, count in uses.items() if count > 1} | passive_nets | set(PORTS), key=order)

    # capacitor bank from the left edge, the rows after it
    cap_w = max(c[0] for c in CAPACITORS.values())
    cap_h = max(c[1] for c in CAPACITORS.values())
    column_pitch = 0.14 + cap_w + CAP_EXT + PLATE_SPACE + 1.0 + PLATE_SPACE
    bank_columns = max(c[2] for c in CAPACITORS.values()) + 1
    bank_right = 0.14 + (bank_columns - 1) * column_pitch + cap_w + CAP_EXT + PLATE_SPACE + 1.0
    core_x = bank_right + BANK_CLEAR
    for plan in plans:
        plan["x0"] = core_x

    # spines ending 1 um short of the rows, resistors left of them
    widths = {net: POWER_W if net in ("vdd", "vss") else TRACK_W for net in spined}
    x = core_x - 1.0 - sum(width + 0.38 for width in widths.values())
    first_spine = x
    spine_x = {}
    for net in spined:
        spine_x[net] = x + widths[net] / 2
        x += widths[net] + 0.38
    last_column = max(column for _, _, column in RESISTORS.values())
    res_x = {name: first_spine - RES_CLEAR - (last_column - column) * RES_PITCH
             for name, (_, _, column) in RESISTORS.items()}
    if min(res_x.values()) < 1.0:
        fail("the spines and resistors do not fit under the capacitor bank")

    # stub heights inside row bands, which have no met2
    slots = []
    for plan in plans:
        y = plan["y0"] + 0.4
        while y < plan["y0"] + plan["height"] - 0.4:
            slots.append(y)
            y += STUB_PITCH
    bank_rows = max(c[3] for c in CAPACITORS.values()) + 1
    bank_bottom = (core_top - bank_rows * (cap_h + CAP_GAP_Y) + CAP_GAP_Y) / 2

    # draw rows
    straps = []
    for i, plan in enumerate(plans):
        up, down = draw_row(plan, core_x, plan["y0"])
        straps += [(i + 1, "sd", s) for s in up] + [(i, "gate", s) for s in down]
    # one nwell over each run of p-channel rows
    runs = []
    for i, plan in enumerate(plans):
        if plan["pmos"] and i and plans[i - 1]["pmos"]:
            runs[-1].append(plan)
        elif plan["pmos"]:
            runs.append([plan])
    for run in runs:
        rect(NWELL, core_x - 0.3, run[0]["y0"] - 0.3, core_x + max(p["width"] for p in run) + 0.3,
             run[-1]["y0"] + run[-1]["top"] + 0.3)

    # channel tracks and straps
    # Every input strap reaches the farther input track, so both inputs cross the same tracks.
    spine_ys = {net: [] for net in spined}
    track_xs = {}
    input_tracks = {net: [] for net in INPUTS}
    for channel, kind, (x, y_from, net) in straps:
        tracks = {(n, k): y for n, k, y in channels[channel]}
        y_track = tracks[(net, kind)]
        inputs = [tracks[(n, "gate")] for n in INPUTS if (n, "gate") in tracks]
        reach = min(inputs) if net in INPUTS else None
        strap(x, y_from, y_track, reach)
        track_xs.setdefault((channel, kind, net, y_track), []).append(x)
    track_spans = {}
    for (channel, kind, net, y_track), xs in track_xs.items():
        left = min(xs + ([spine_x[net]] if net in spined else []))
        track_spans[(channel, kind, net, y_track)] = [left - 0.16, max(xs) + 0.16]
    # give both inputs and their shields one span
    for channel, tracks in enumerate(channels):
        keys = [key for key in track_spans if key[0] == channel and key[2] in INPUTS and key[1] == "gate"]
        if not keys:
            continue
        left = min(track_spans[key][0] for key in keys)
        right = max(track_spans[key][1] for key in keys)
        for key in keys:
            track_spans[key] = [left, right]
        for net, kind, y in tracks:
            if kind == "shield":
                track_spans[(channel, kind, net, y)] = [min(left, spine_x[net] - 0.16), right]
    for (channel, kind, net, y_track), (left, right) in track_spans.items():
        shape = rect(MET2, left, y_track - TRACK_W / 2, right, y_track + TRACK_W / 2)
        if kind == "gate" and net in INPUTS:
            input_tracks[net].append(shape)
        if net in spined:
            via1(spine_x[net], y_track)
            spine_ys[net].append(y_track)

    # capacitors and their stubs
    used = set()
    for name, (width, length, column, row) in CAPACITORS.items():
        top, bottom = instances[name]["nodes"]
        cx = 0.14 + column * column_pitch + (cap_w - width)
        cy = bank_bottom + row * (cap_h + CAP_GAP_Y) + (cap_h - length) / 2
        free = [s for s in slots if cy + 0.5 < s < cy + length - 0.5 and s not in used]
        if len(free) < 2:
            fail(f"no room for the stubs of {name}")
        y_top, y_bottom = free[-1], free[0]
        used |= {y_top, y_bottom}
        for (sx, sy), net in zip(mim(cx, cy, width, length, y_top, y_bottom), (top, bottom)):
            rect(MET2, min(sx - 0.185, spine_x[net] - 0.16), sy - TRACK_W / 2,
                 max(sx + 0.185, spine_x[net] + 0.16), sy + TRACK_W / 2)
            via1(spine_x[net], sy)
            spine_ys[net].append(sy)

    # resistors centred on the rows that hold their first net, each head reaching its spine
    # through the nearest free stub height
    for name, (width, length, _) in RESISTORS.items():
        x = res_x[name]
        rows = [p for p, nets in zip(plans, sd_nets) if instances[name]["nodes"][0] in nets]
        middle = sum(p["y0"] + p["height"] / 2 for p in rows) / len(rows)
        spans = resistor(x, middle - length / 2 - HEAD, width, length)
        for (low, high), net in zip(spans, instances[name]["nodes"][:2]):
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
        width = widths[net]
        x = spine_x[net]
        low, high = min(spine_ys[net]) - 0.16, max(spine_ys[net]) + 0.16
        rect(MET1, x - width / 2, low, x + width / 2, high)
        if net in PORTS:
            rect(MET1_PIN, x - width / 2, low, x + width / 2, high)
            cell.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)),
                                 layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # check the matching, then write the GDS and the picture
    check_matching(plans, input_tracks)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(GDS)
    (x_min, y_min), (x_max, y_max) = cell.bounding_box()
    print(f"lc_ota.py: {len(spined)} spines, {x_max - x_min:.1f} x {y_max - y_min:.1f} um "
          f"= {(x_max - x_min) * (y_max - y_min):.0f} um2, wrote {GDS.relative_to(ROOT)}")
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
    view.save_image(str(PNG), round(800 * width / height), 800)
    print(f"lc_ota.py: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
