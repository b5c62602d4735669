# lc_sample_switches layout
import sys
from pathlib import Path

import gdstk

from drawing import (CAPM, MET2, MET3, MET4, MET4_LABEL, MET4_PIN, PLATE_SPACE, RES_CLEAR, RES_PITCH, SD,
                     TRACK_W, VIA3, Canvas, LayoutError, read_instances, channel_uses, net_order, place_spines, plan_row,
                     plate_slots, render, size_problems, stack_rows, stub_slots)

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

# The summing node has no spine. Cs's top plate reaches its switches on met4 over a tab of the
# bottom plate, which shields it from the phase tracks below.
SUMMING = "top"

# Order spines and tracks so that the summing node's track lies between vss and its own vref side,
# away from every phase line.
NET_ORDER = ["vss", "top", "topref", "vref", "inn", "follow", "vtrim", "out", "drive", "line", "in", "vdd",
             "ibias", "ramp"]

order = net_order(NET_ORDER)
canvas = Canvas(CELL)
gate_areas = []
island_spans = {}


def check_sizes(instances):
    problems = size_problems(instances, DEVICES, CAPACITORS, RESISTORS, ROWS)
    if problems:
        sys.exit("lc_sample_switches.py: the tables do not match the netlist\n  " + "\n  ".join(problems))


def summing_plate(x1, y0, y1, plans, channel_y, core_x):
    """Join Cs's top plate to the summing node's track on met4, over a tab of the bottom plate."""
    row = next(i for i, plan in enumerate(plans) if any(net == SUMMING for _, _, net in plan["sd"]))
    y = channel_y[row + 1][0][SUMMING]
    x = core_x + max(x for x, _, net in plans[row]["sd"] if net == SUMMING)
    if not y0 + 0.5 < y < y1 - 0.5:
        sys.exit(f"lc_sample_switches.py: the summing node's track at {y:.2f} um misses Cs")
    # met2 from the track out to a via2, met3 to a via3, met4 back to the plate
    canvas.rect(MET2, x - 0.16, y - TRACK_W / 2, x + 0.685, y + TRACK_W / 2)
    canvas.via2(x + 0.5, y)
    canvas.rect(MET3, x + 0.335, y - 0.25, x + 1.165, y + 0.25)
    canvas.square(VIA3, x + 1.0, y, 0.2)
    canvas.rect(MET4, x1 - 0.5, y - 0.25, x + 1.25, y + 0.25)
    # bottom plate tab under the met4, stopping short of the met3 landing
    canvas.rect(MET3, x1, y - 0.55, x + 0.335 - PLATE_SPACE, y + 0.55)
    canvas.rect(MET4_PIN, x1 + 0.5, y - 0.25, x + 1.25, y + 0.25)
    canvas.label(SUMMING, MET4_LABEL, (x1 + x) / 2, y)


# matching
def covered(rectangle, layer):
    """Fraction of a rectangle under the drawn shapes of one layer."""
    (x0, y0, x1, y1) = rectangle
    box = gdstk.rectangle((x0, y0), (x1, y1))
    shapes = canvas.cell.get_polygons(layer=layer[0], datatype=layer[1])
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


def record_gates(plan, x0, y0):
    """Keep every gate's area and its island's span for the matching check."""
    for island in plan["islands"]:
        for k, (finger, _) in enumerate(island["gates"]):
            gx = x0 + island["x0"] + SD + k * (SD + island["l"])
            gate_areas.append((finger, (gx, y0, gx + island["l"], y0 + island["w"])))
            island_spans[finger] = (x0 + island["x0"], x0 + island["x1"])


def main():
    instances = read_instances(NETLIST)
    check_sizes(instances)
    print(f"lc_sample_switches.py: {len(DEVICES)} transistors, {len(CAPACITORS)} capacitors, "
          f"{len(RESISTORS)} resistors, {len(ROWS)} rows")

    # plan rows and channel tracks
    plans = [plan_row(row, instances, DEVICES) for row in ROWS]
    sd_nets = [sorted({net for _, _, net in p["sd"]}, key=order) for p in plans]
    gate_nets = [sorted({net for _, net in p["gates"]}, key=order) for p in plans]
    channel_y = stack_rows(plans, sd_nets, gate_nets)

    # nets that need a spine
    uses = channel_uses(channel_y)
    passive_nets = {n for c in CAPACITORS for n in instances[c]["nodes"]}
    passive_nets |= {n for r in RESISTORS for n in instances[r]["nodes"][:2]}
    spined = sorted({n for n, count in uses.items() if count > 1} | passive_nets | set(PORTS), key=order)
    spined.remove(SUMMING)

    # spine positions, then the rows
    # Stand the resistors left of the spines, so that no channel track has to cross them.
    res_x = {name: 1.0 + column * RES_PITCH for name, (_, _, column) in RESISTORS.items()}
    spine_x, x = place_spines(spined, max(res_x.values()) + RES_CLEAR)
    core_x = x + 1.0
    slots = stub_slots(plans)

    # draw rows
    straps = []
    for i, plan in enumerate(plans):
        up, down = canvas.draw_row(plan, core_x, plan["y0"], pad=(0.165, 0.165))
        record_gates(plan, core_x, plan["y0"])
        straps += [(i + 1, "sd", s) for s in up] + [(i, "gate", s) for s in down]
    canvas.nwells(plans, core_x)

    # channel tracks and straps
    spine_ys = {net: [] for net in spined}
    track_xs = canvas.strap_tracks(straps, channel_y)
    canvas.tracks(track_xs, spine_x, spine_ys, 0.16)

    # capacitors and their stubs
    used = set()
    for name, (width, length, offset, row) in CAPACITORS.items():
        top, bottom = instances[name]["nodes"]
        cx = core_x + offset
        cy = plans[row]["y0"] - 0.3
        y_top, y_bottom = plate_slots(slots, used, cy, length, name)
        landings = list(zip(canvas.mim(cx, cy, width, length, y_top, y_bottom, top != SUMMING), (top, bottom)))
        if top == SUMMING:
            landings = landings[1:]
            summing_plate(cx + width, cy, cy + length, plans, channel_y, core_x)
        for (sx, sy), net in landings:
            canvas.landing_to_spine(sx, sy, net, spine_x, spine_ys)

    canvas.resistors(RESISTORS, res_x, plans, sd_nets, instances, slots, used, spine_x, spine_ys)
    canvas.spines(spine_x, spine_ys, PORTS)
    check_matching()

    # write the GDS and the picture
    width, height = canvas.write(GDS)
    print(f"lc_sample_switches.py: {len(spined)} spines, {width:.1f} x {height:.1f} um "
          f"= {width * height:.0f} um2, wrote {GDS.relative_to(ROOT)}")
    render(GDS, PNG, round(800 * width / height), 800)
    print(f"lc_sample_switches.py: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"lc_sample_switches.py: {error}")
