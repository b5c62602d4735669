# lc_feedback layout
import sys
from pathlib import Path

import gdstk

from drawing import (CAP_EXT, CAPM, DIFF, GATE_CONTACT, HEAD, ISLAND_GAP, LI, MET2_LABEL, MET2_PIN, MET3, MET4,
                     PLATE_SPACE, POLY, RES_CLEAR, SD, STRIP_GAP, STRIP_W, TAP_GAP, TAP_W, TRACK_W, VIA3, Canvas,
                     LayoutError, read_instances, channel_uses, island_nets, net_order, place_spines, render, snap, stack_rows,
                     stub_slots)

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

# pitches in um
RES_PITCH = 2.2      # rpm 1.27 wide and 0.84 apart
CAP_LIFT = 1.2       # capm above the top row's tap strip, so no plate reaches the switch

# Order tracks so that the column track lies nearest Cf and farthest from the phase lines.
NET_ORDER = ["vss", "vdd", "reset", "reset_fine", "resetb", "fineb", "closed", "dummy", "fine",
             "switched", "weak", "out", "column"]

order = net_order(NET_ORDER)
canvas = Canvas(CELL)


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
            raise LayoutError(f"island {island} mixes finger sizes")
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
    canvas.row_taps(plan, x0, y0)

    # diffusion and gates
    for island in plan["islands"]:
        bottom = y0 + island["offset"]
        canvas.rect(DIFF, x0 + island["x0"], bottom, x0 + island["x1"], bottom + island["w"])
        for k in range(len(island["gates"])):
            gx = x0 + island["x0"] + SD + k * (SD + island["l"])
            canvas.rect(POLY, gx, y0 - GATE_CONTACT - 0.165, gx + island["l"], bottom + island["w"] + 0.13)

    # drain, source and tap contacts
    straps_up = []
    for x, offset, width, net in plan["sd"]:
        bottom = canvas.contact_column(x0 + x, y0 + offset, y0 + offset + width)
        straps_up.append((x0 + x, bottom, net))

    # gate contacts on poly pads wider than the short gates
    return straps_up, canvas.gate_contacts(plan, x0, y0, pad=(0.135, 0.165))


# MIM capacitor
def mim(x0, y0, width, length, y_top, y_bottom):
    """Draw a MIM with capm at (x0, y0), the bottom plate widened on its left and the top plate
    brought out on its right; return the via2 landings of the top and bottom plates."""
    x1 = x0 + width
    canvas.plates(x0, y0, width, length, x0 - 0.14 - CAP_EXT, x1 + 0.14)

    # top plate out on met4 to a met3 island clear of the bottom plate
    island = x1 + 0.14 + PLATE_SPACE
    canvas.rect(MET4, x1 - 0.5, y_top - 0.25, island + 1.0, y_top + 0.25)
    canvas.rect(MET3, island, y_top - 0.25, island + 1.0, y_top + 0.25)
    canvas.square(VIA3, island + 0.75, y_top, 0.2)
    canvas.via2(island + 0.25, y_top)

    # bottom plate through a via2 in its widened edge
    canvas.via2(x0 - 0.6, y_bottom)
    return (island + 0.25, y_top), (x0 - 0.6, y_bottom)


def resistor_chain(x0, y0, instances):
    """Draw the series resistors as one meander of straight pieces; return the x and met1 span
    of each end with its net."""
    names = list(RESISTORS)
    for a, b in zip(names, names[1:]):
        if instances[a]["nodes"][1] != instances[b]["nodes"][0]:
            raise LayoutError(f"{a} and {b} are not in series")
    pieces = []
    for name in names:
        width, length = RESISTORS[name]
        pieces += [(width, snap(length / PIECES))] * PIECES
    ends = []
    for k, (width, length) in enumerate(pieces):
        x = x0 + k * RES_PITCH
        enter, leave = (0, 1) if k % 2 == 0 else (1, 0)
        heads = ([enter] if k == 0 else []) + ([leave] if k == len(pieces) - 1 else [])
        spans = canvas.resistor(x, y0, width, length, heads)

        # join this piece's leaving head to the next piece's entering head on li1
        if k < len(pieces) - 1:
            (low, high), _ = spans[leave]
            middle = (low + high) / 2
            canvas.rect(LI, x, middle - 0.25, x + RES_PITCH, middle + 0.25)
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
        shapes = [p for p in canvas.cell.polygons if (p.layer, p.datatype) == layer]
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
    instances = read_instances(NETLIST)
    check_sizes(instances)
    print(f"lc_feedback.py: {len(DEVICES)} transistors, 1 capacitor, "
          f"{len(RESISTORS)} resistors in {len(RESISTORS) * PIECES} pieces, {len(ROWS)} rows")

    # plan rows and channel tracks
    plans = [plan_row(row, instances) for row in ROWS]
    sd_nets = [sorted({net for _, _, _, net in p["sd"]}, key=order) for p in plans]
    gate_nets = [sorted({net for _, net, _ in p["gates"]}, key=order) for p in plans]

    channel_y = stack_rows(plans, sd_nets, gate_nets)
    top_tracks = channel_y[-1][0]
    if list(top_tracks)[-2:] != ["out", "column"]:
        sys.exit("lc_feedback.py: the top row must bring out only out and column besides its taps")

    # nets that need a spine; the column stays on its own track between the switch and Cf
    uses = channel_uses(channel_y)
    ends_nets = {instances[name]["nodes"][k] for name in RESISTORS for k in (0, 1)}
    spined = {n for n, count in uses.items() if count > 1} | set(PORTS) | (ends_nets & set(uses))
    spined = sorted(spined - {"column"}, key=order)

    # resistor meander at the left, then the spines, then the rows
    res_x0 = 1.0
    res_x1 = res_x0 + (len(RESISTORS) * PIECES - 1) * RES_PITCH
    spine_x, x = place_spines(spined, res_x1 + RES_CLEAR)
    core_x = x + 1.0
    slots = stub_slots(plans)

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
    canvas.nwells(plans, core_x)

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
    track_xs = canvas.strap_tracks(straps, channel_y)
    for (x, y_track), net in zip(landings, (top_net, bottom_net)):
        track_xs[(len(plans), "sd", net, y_track)].append(x)
    canvas.tracks(track_xs, spine_x, spine_ys, 0.185)
    column_y = top_tracks["column"]
    column_x = landings[0][0]
    canvas.rect(MET2_PIN, min(column_xs) - 0.16, column_y - TRACK_W / 2, column_x + 0.16, column_y + TRACK_W / 2)
    canvas.label("column", MET2_LABEL, (min(column_xs) + column_x) / 2, column_y)

    # resistor meander standing from the bottom, each end reaching its spine
    ends, _, res_top = resistor_chain(res_x0, 0.0, instances)
    used = set()
    for x, span, net in ends:
        canvas.head_to_spine(x, span, net, slots, used, spine_x, spine_ys)

    canvas.spines(spine_x, spine_ys, PORTS)

    # check the matching, then write the GDS and the picture
    check_matching(gates, sides)
    width, height = canvas.write(GDS)
    print(f"lc_feedback.py: {len(spined)} spines, resistor {res_top:.1f} um tall, "
          f"{width:.1f} x {height:.1f} um = {width * height:.0f} um2, wrote {GDS.relative_to(ROOT)}")
    scale = 600 / max(width, height)
    render(GDS, PNG, round(width * scale), round(height * scale))
    print(f"lc_feedback.py: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"lc_feedback.py: {error}")
