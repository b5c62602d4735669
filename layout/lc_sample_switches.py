# lc_sample_switches layout
import math
import os
import sys
from pathlib import Path

import gdstk
import klayout.lay

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "lc_sample_switches.spice"
GDS = ROOT / "build" / "layout" / "lc_sample_switches.gds"
PNG = ROOT / "doc" / "lc_sample_switches_layout.png"
CELL = "lc_sample_switches"
PORTS = ["in", "line", "follow", "inn", "drive", "vref", "topref", "vtrim", "sample", "flip", "ibias", "top",
         "vdd", "vss"]

# devices, W and L in um as in the netlist, fingers drawn
# The connections come from the netlist, and the script stops where this table differs from it.
DEVICES = {
    "XMSREF": (0.5, 0.15, 1), "XMSTRIM": (0.5, 0.15, 1),
    "XMSTOP": (0.5, 0.15, 1), "XMSFTOP": (0.5, 0.15, 1),
    "XMSPARKN": (0.5, 0.15, 1), "XMSPARKP": (1, 0.15, 1),
    "XMSINN": (1, 0.15, 1), "XMSINP": (4, 0.35, 2),
    "XMSCLR": (0.42, 0.15, 1),
    "XMSWN": (0.42, 3, 1), "XMSWP": (0.42, 3, 1),
    "XMSFN": (10, 0.15, 4), "XMSFP": (20, 0.35, 8),
    "XMPRAMP": (2, 1, 1), "XMNRAMP": (0.5, 0.15, 1),
    "XMPSB": (1, 0.15, 1), "XMNSB": (0.5, 0.15, 1), "XMPSF": (1, 0.15, 1), "XMNSF": (0.5, 0.15, 1),
    "XMPFB": (1, 0.15, 1), "XMNFB": (0.5, 0.15, 1), "XMPFD": (1, 0.15, 1), "XMNFD": (0.5, 0.15, 1),
    "XMPD1": (0.84, 1, 1), "XMND1": (0.42, 1, 1), "XMPD2": (0.84, 1, 1), "XMND2": (0.42, 1, 1),
    "XMPD3": (0.84, 1, 1), "XMND3": (0.42, 1, 1), "XMPD4": (0.84, 1, 1), "XMND4": (0.42, 1, 1),
    "XMPA1": (1, 0.15, 1), "XMPA2": (1, 0.15, 1), "XMNA1": (0.5, 0.15, 1), "XMNA2": (0.5, 0.15, 1),
    "XMPB1": (1, 0.15, 1), "XMPB2": (1, 0.15, 1), "XMNB1": (0.5, 0.15, 1), "XMNB2": (0.5, 0.15, 1),
    "XMPT1": (2, 0.15, 1), "XMPT2": (2, 0.15, 1), "XMPT3": (1, 0.15, 1), "XMPT4": (1, 0.15, 1),
    "XMNT1": (1, 0.15, 1), "XMNT2": (1, 0.15, 1), "XMNT3": (1, 0.15, 1), "XMNT4": (1, 0.15, 1),
    "XMPTR": (2, 0.15, 1), "XMNTR": (1, 0.15, 1), "XMPTRB": (2, 0.15, 1), "XMNTRB": (1, 0.15, 1),
    "XMPK1": (1, 0.15, 1), "XMPK2": (1, 0.15, 1), "XMNK1": (1, 0.15, 1), "XMNK2": (1, 0.15, 1),
    "XMPKB": (1, 0.15, 1), "XMNKB": (0.5, 0.15, 1),
    "XMPC1": (1, 0.15, 1), "XMPC2": (1, 0.15, 1), "XMNC1": (1, 0.15, 1), "XMNC2": (1, 0.15, 1),
    "XMPCB": (1, 0.15, 1), "XMNCB": (0.5, 0.15, 1), "XMPCD": (1, 0.15, 1), "XMNCD": (0.5, 0.15, 1),
    "XMPH1": (2, 0.15, 1), "XMPH2": (2, 0.15, 1), "XMNH1": (0.5, 0.15, 1), "XMNH2": (0.5, 0.15, 1),
    "XMPHB": (2, 0.15, 1), "XMNHB": (1, 0.15, 1),
    "XMPL1": (1, 0.15, 1), "XMNL1": (0.5, 0.15, 1), "XMPL2": (1, 0.15, 1), "XMNL2": (0.5, 0.15, 1),
    "XMPS1": (1, 0.15, 1), "XMPS2": (1, 0.15, 1), "XMNS1": (1, 0.15, 1), "XMNS2": (1, 0.15, 1),
    "XMPST": (2, 0.15, 1), "XMNST": (1, 0.15, 1),
}

# capacitors, capm W and L in um, left edge from the left end of the rows, and the row at their bottom edge
CAPACITORS = {
    "XCS": (15.65, 15.65, -5.0, 2),
    "XCRAMP": (10, 10, 20.0, 4),
}

# poly resistors, W and L of the marked body in um, column left of the spines
RESISTORS = {
    "XRISO": (0.69, 20, 0),
}

# matched groups, each with its two sides, which must mirror about the group's axis
MATCHED = {
    "follow switches": (["XMSREF"], ["XMSTRIM"]),
    "top-plate and summing-node switches": (["XMSTOP"], ["XMSFTOP"]),
}

# Rows stack bottom to top, as in the OTA: drains, sources and taps reach met2 tracks in the
# channel above a row, gates reach tracks in the channel below, and nets used in more than one
# channel meet on met1 spines at the left. The switches take the two middle rows, with the strong
# hold switch at their left ends, under and beside Cs's bottom plate. The matched pairs keep to
# the right end of their row, clear of every plate.
ROWS = [
    [["XMND1", "XMND2"], ["XMND3", "XMND4"], ["XMNSB", "XMNSF"], ["XMNFB", "XMNFD"], ["XMNA1", "XMNA2"],
     ["XMNB1", "XMNB2"], ["XMNH1", "XMNH2"], ["XMNL1", "XMNL2"]],
    [["XMNKB", "XMNCB", "XMNCD"], ["XMNT1", "XMNT3", "XMNT4", "XMNT2"], ["XMNTR", "XMNTRB"], ["XMNK1", "XMNK2"],
     ["XMNC1", "XMNC2"], ["XMNS1", "XMNS2"], ["XMNHB", "XMNST"]],
    [["XMSFN", "XMSFN", "XMSFN", "XMSFN"], ["XMSWN"], ["XMSINN"], ["XMSCLR"], ["XMNRAMP"], ["XMSPARKN"],
     ["XMSREF", "XMSTRIM"], ["XMSTOP", "XMSFTOP"]],
    [["XMSFP", "XMSFP", "XMSFP", "XMSFP", "XMSFP", "XMSFP", "XMSFP", "XMSFP"], ["XMSWP"],
     ["XMSINP", "XMSINP"], ["XMPRAMP"], ["XMSPARKP"]],
    [["XMPKB", "XMPCB", "XMPCD"], ["XMPT2", "XMPT1"], ["XMPT4", "XMPT3"], ["XMPTR", "XMPTRB"], ["XMPK1", "XMPK2"],
     ["XMPC1", "XMPC2"], ["XMPS1", "XMPS2"], ["XMPHB", "XMPST"]],
    [["XMPD1", "XMPD2"], ["XMPD3", "XMPD4"], ["XMPSB", "XMPSF"], ["XMPFB", "XMPFD"],
     ["XMPA2", "XMPA1", "XMPB1", "XMPB2"], ["XMPH2", "XMPH1"], ["XMPL1", "XMPL2"]],
]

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
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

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

# The summing node has no spine. Cs's top plate reaches its switches on met4 over a tab of the
# bottom plate, which shields it from the phase tracks below.
SUMMING = "top"

# Order spines and tracks so that the summing node's track lies between vss and its own vref side,
# away from every phase line.
NET_ORDER = ["vss", "top", "topref", "vref", "inn", "follow", "vtrim", "out", "drive", "line", "in", "vdd",
             "ibias", "ramp"]

cell = gdstk.Cell(CELL)
gate_areas = []
island_spans = {}


def order(net):
    return (NET_ORDER.index(net) if net in NET_ORDER else len(NET_ORDER), net)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# netlist
def read_netlist():
    if not NETLIST.is_file():
        sys.exit(f"lc_sample_switches.py: no netlist at {NETLIST}")
    instances = {}
    text = NETLIST.read_text().replace("\n+", " ")
    for line in text.splitlines():
        if not line[:1].upper() == "X":
            continue
        words = line.split("$")[0].split()
        params = dict(w.split("=") for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        instances[words[0]] = {"nodes": nodes, "model": model,
                               "w": float(params.get("w", 0)), "l": float(params.get("l", 0)),
                               "m": int(params.get("m", 1))}
    return instances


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
    if problems:
        sys.exit("lc_sample_switches.py: the tables do not match the netlist\n  " + "\n  ".join(problems))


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
    sys.exit(f"lc_sample_switches.py: fingers {island} cannot share one diffusion")


def plan_row(row, instances):
    """Lay a row out in x from 0 and list its straps, nets and heights."""
    models = [instances[f]["model"] for island in row for f in island if f != "D"]
    pmos = "pfet" in models[0]
    body = "vdd" if pmos else "vss"
    plan = {"pmos": pmos, "body": body, "islands": [], "sd": [], "gates": []}
    x = TAP_W + TAP_GAP
    previous_lvt = None
    for island in row:
        real = [f for f in island if f != "D"]
        lvt = "lvt" in instances[real[0]]["model"]
        widths = {instances[f]["w"] * instances[f]["m"] / DEVICES[f][2] for f in real}
        lengths = {DEVICES[f][1] for f in real}
        if len(widths) != 1 or len(lengths) != 1:
            sys.exit(f"lc_sample_switches.py: island {island} mixes finger sizes")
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
        for k, (finger, _) in enumerate(island["gates"]):
            gx = x0 + island["x0"] + SD + k * (SD + island["l"])
            gate_areas.append((finger, (gx, y0, gx + island["l"], y0 + island["w"])))
            island_spans[finger] = (x0 + island["x0"], x0 + island["x1"])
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
        square(POLY, x0 + x, gy, 0.33)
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
def mim(x0, y0, width, length, y_top, y_bottom, top_stub=True):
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
    if not top_stub:
        via2(x1 + 0.6, y_bottom)
        return (island + 0.75, y_top), (x1 + 0.6, y_bottom)
    rect(MET4, x1 - 0.5, y_top - 0.25, island + 0.5, y_top + 0.25)
    rect(MET3, island, y_top - 0.25, island + 1.0, y_top + 0.25)
    square(VIA3, island + 0.25, y_top, 0.2)
    via2(island + 0.75, y_top)
    # bottom plate through a via2 in its widened edge
    via2(x1 + 0.6, y_bottom)
    return (island + 0.75, y_top), (x1 + 0.6, y_bottom)


def summing_plate(x1, y0, y1, plans, channel_y, core_x):
    """Join Cs's top plate to the summing node's track on met4, over a tab of the bottom plate."""
    row = next(i for i, plan in enumerate(plans) if any(net == SUMMING for _, _, net in plan["sd"]))
    y = channel_y[row + 1][0][SUMMING]
    x = core_x + max(x for x, _, net in plans[row]["sd"] if net == SUMMING)
    if not y0 + 0.5 < y < y1 - 0.5:
        sys.exit(f"lc_sample_switches.py: the summing node's track at {y:.2f} um misses Cs")
    # met2 from the track out to a via2, met3 to a via3, met4 back to the plate
    rect(MET2, x - 0.16, y - TRACK_W / 2, x + 0.685, y + TRACK_W / 2)
    via2(x + 0.5, y)
    rect(MET3, x + 0.335, y - 0.25, x + 1.165, y + 0.25)
    square(VIA3, x + 1.0, y, 0.2)
    rect(MET4, x1 - 0.5, y - 0.25, x + 1.25, y + 0.25)
    # bottom plate tab under the met4, stopping short of the met3 landing
    rect(MET3, x1, y - 0.55, x + 0.335 - PLATE_SPACE, y + 0.55)
    rect(MET4_PIN, x1 + 0.5, y - 0.25, x + 1.25, y + 0.25)
    cell.add(gdstk.Label(SUMMING, (snap((x1 + x) / 2), snap(y)), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))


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


# matching
def covered(rectangle, layer):
    """Fraction of a rectangle under the drawn shapes of one layer."""
    (x0, y0, x1, y1) = rectangle
    box = gdstk.rectangle((x0, y0), (x1, y1))
    shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
    overlap = gdstk.boolean(box, shapes, "and") if shapes else []
    return sum(polygon.area() for polygon in overlap) / box.area()


def check_matching():
    """Print each matched group's centroids and coverage, and stop where its sides differ."""
    problems = []
    for group, sides in MATCHED.items():
        figures = []
        for side in sides:
            gates = [r for finger, r in gate_areas if finger in side]
            area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in gates)
            cx = sum((r[0] + r[2]) / 2 * (r[2] - r[0]) * (r[3] - r[1]) for r in gates) / area
            cy = sum((r[1] + r[3]) / 2 * (r[2] - r[0]) * (r[3] - r[1]) for r in gates) / area
            cover = [sum(covered(r, layer) * (r[2] - r[0]) * (r[3] - r[1]) for r in gates) / area
                     for layer in (MET3, MET4, CAPM)]
            figures.append((cx, cy, cover))
            print(f"lc_sample_switches.py: {group}, {'+'.join(side)}: centroid ({cx:.3f}, {cy:.3f}) um, "
                  f"covered by met3 {cover[0]:.2f} met4 {cover[1]:.2f} capm {cover[2]:.2f}")
        spans = [island_spans[finger] for side in sides for finger in side]
        axis = (min(s[0] for s in spans) + max(s[1] for s in spans)) / 2
        (xa, ya, cover_a), (xb, yb, cover_b) = figures
        if abs(abs(xa - axis) - abs(xb - axis)) > 0.005 or abs(ya - yb) > 0.005 or (xa - axis) * (xb - axis) > 0:
            problems.append(f"{group}: centroids ({xa:.3f}, {ya:.3f}) and ({xb:.3f}, {yb:.3f}) do not mirror "
                            f"about x = {axis:.3f}")
        for name, a, b in zip(("met3", "met4", "capm"), cover_a, cover_b):
            if abs(a - b) > 0.01:
                problems.append(f"{group}: {name} covers {a:.2f} of one side and {b:.2f} of the other")
    if problems:
        sys.exit("lc_sample_switches.py: matched devices differ\n  " + "\n  ".join(problems))


def main():
    instances = read_netlist()
    check_sizes(instances)
    print(f"lc_sample_switches.py: {len(DEVICES)} transistors, {len(CAPACITORS)} capacitors, "
          f"{len(RESISTORS)} resistors, {len(ROWS)} rows")

    # plan rows and channel tracks
    plans = [plan_row(row, instances) for row in ROWS]
    sd_nets = [sorted({net for _, _, net in p["sd"]}, key=order) for p in plans]
    gate_nets = [sorted({net for _, net in p["gates"]}, key=order) for p in plans]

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
    channel_y.append(({net: y + 0.8 + k * TRACK_PITCH for k, net in enumerate(sd_nets[-1])}, {}))
    core_top = y + 0.8 + len(sd_nets[-1]) * TRACK_PITCH

    # nets that need a spine
    uses = {}
    for sd_tracks, gate_tracks in channel_y:
        for net in list(sd_tracks) + list(gate_tracks):
            uses[net] = uses.get(net, 0) + 1
    passive_nets = {n for c in CAPACITORS for n in instances[c]["nodes"]}
    passive_nets |= {n for r in RESISTORS for n in instances[r]["nodes"][:2]}
    spined = sorted({n for n, count in uses.items() if count > 1} | passive_nets | set(PORTS), key=order)
    spined.remove(SUMMING)

    # spine positions, then the rows
    # Stand the resistors left of the spines, so that no channel track has to cross them.
    res_x = {name: 1.0 + column * RES_PITCH for name, (_, _, column) in RESISTORS.items()}
    spine_x = {}
    x = max(res_x.values()) + RES_CLEAR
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
    spine_ys = {net: [] for net in spined}
    track_xs = {}
    for channel, kind, (x, y_from, net) in straps:
        sd_tracks, gate_tracks = channel_y[channel]
        y_track = (sd_tracks if kind == "sd" else gate_tracks)[net]
        strap(x, y_from, y_track)
        track_xs.setdefault((channel, kind, net, y_track), []).append(x)
    for (channel, kind, net, y_track), xs in track_xs.items():
        left = min(xs + ([spine_x[net]] if net in spined else []))
        rect(MET2, left - 0.16, y_track - TRACK_W / 2, max(xs) + 0.16, y_track + TRACK_W / 2)
        if net in spined:
            via1(spine_x[net], y_track)
            spine_ys[net].append(y_track)

    # capacitors and their stubs
    used = set()
    for name, (width, length, offset, row) in CAPACITORS.items():
        top, bottom = instances[name]["nodes"]
        cx = core_x + offset
        cy = plans[row]["y0"] - 0.3
        free = [s for s in slots if cy + 0.5 < s < cy + length - 0.5 and s not in used]
        if len(free) < 2:
            sys.exit(f"lc_sample_switches.py: no room for the stubs of {name}")
        y_top, y_bottom = free[-1], free[0]
        used |= {y_top, y_bottom}
        landings = list(zip(mim(cx, cy, width, length, y_top, y_bottom, top != SUMMING), (top, bottom)))
        if top == SUMMING:
            landings = landings[1:]
            summing_plate(cx + width, cy, cy + length, plans, channel_y, core_x)
        for (sx, sy), net in landings:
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
        width = POWER_W if net in ("vdd", "vss") else TRACK_W
        x = spine_x[net]
        low, high = min(spine_ys[net]) - 0.16, max(spine_ys[net]) + 0.16
        rect(MET1, x - width / 2, low, x + width / 2, high)
        if net in PORTS:
            rect(MET1_PIN, x - width / 2, low, x + width / 2, high)
            cell.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)),
                                 layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    check_matching()

    # write the GDS and the picture
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(GDS)
    (x_min, y_min), (x_max, y_max) = cell.bounding_box()
    print(f"lc_sample_switches.py: {len(spined)} spines, {x_max - x_min:.1f} x {y_max - y_min:.1f} um "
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
    print(f"lc_sample_switches.py: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
