# lc_ota layout
import sys
from pathlib import Path

import gdstk

from drawing import (CAP_EXT, CAPM, MET2, MET3, MET4, PLATE_SPACE, RES_CLEAR, RES_PITCH, TRACK_PITCH,
                     TRACK_W, Canvas, LayoutError, net_order, place_spines, plan_row, plate_slots, render,
                     size_problems, spine_width, stub_slots)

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
    "XMNC1": (4, 0.5, 2),
    "XMNC2": (4, 0.5, 2),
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
# group is placed about one axis, and a device whose twin cannot share its
# diffusion is split into islands on either side of it.
# Keep each finger in the model bin of the device that the schematic simulates, because the kit's
# models change with the finger's W. The tail and its diode stay 8 um fingers: 4 um fingers moved
# the diode against the other ibias mirrors and slowed the sample-and-hold's settling at slow by
# 180 ns. The n-cascodes are the exception, two 2 um fingers each about one axis, which moved
# settling at slow by under 2 ns.
# A dummy D takes its neighbour's diffusion net on all three terminals, so that LVS drops it.
ROWS = [
    [["D", "XMPT1", "XMPT2"], ["XMPB"], ["XMPT3", "XMPT4", "D"], ["XMPR1", "XMPR1"], ["XMPR2"], ["XMPR3", "XMPR3"]],
    [["D", "XMP1A", "XMP1A", "XMP2A", "XMP2A", "XMP2B", "XMP2B", "XMP1B", "XMP1B",
      "XMP2C", "XMP2C", "XMP1C", "XMP1C", "XMP1D", "XMP1D", "XMP2D", "XMP2D", "D"]],
    [["D", "XMN2", "XMN2", "XMN1", "XMN1", "D"]],
    [["D", "XMN1", "XMN1", "XMN2", "XMN2", "D"]],
    [["XMNO", "XMNO"], ["XMNOD"], ["XMNCL"], ["XMNR"], ["XMNR2"], ["XMNR3"],
     ["XMNC1"], ["XMNC2", "XMNC2"], ["XMNC1"], ["XMNAB"], ["XMNAD", "XMNAD"], ["XMNAB"],
     ["XMNCB", "XMNCB"]],
    [["XMPOA", "XMPOA", "XMPOB", "XMPOB"], ["XMPOD"], ["XMPCL"], ["XMPCB"],
     ["XMPC3", "XMPC3"], ["XMPC4", "XMPC4", "XMPC4", "XMPC4"], ["XMPC3", "XMPC3"],
     ["XMPAB", "XMPAB"], ["XMPAD", "XMPAD", "XMPAD", "XMPAD"], ["XMPAB", "XMPAB"]],
    [["D", "XMP4", "XMP4", "XMP3", "XMP3", "XMP3", "XMP3", "XMP4", "XMP4", "D"]],
]

# matched groups, two sides each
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

# layers that cover the matched groups
COVER_LAYERS = {"met3": MET3, "met4": MET4, "capm": CAPM}

# pitches and clearances in um
CAP_GAP_Y = 1.6
BANK_CLEAR = 1.0     # last capacitor landing to the rows

# Order spines and tracks so that a rail or a decoupled bias lies between two moving nets.
# The folding nodes come last, next to the rows, because their capacitance sets the second pole.
NET_ORDER = ["vss", "inn", "inp", "vdd", "tail", "ibias", "out", "topp", "vcp", "topn", "vabn", "mirror",
             "vabp", "abn", "gaten", "ccn", "abp", "gatep", "ccp", "vcphigh", "vcn", "foldn", "vcnlow", "foldp",
             "nbias"]

order = net_order(NET_ORDER)
canvas = Canvas(CELL)


def fail(message):
    """Stop with a message, and remove an older GDS so that nothing judges a stale drawing."""
    GDS.unlink(missing_ok=True)
    sys.exit(f"lc_ota.py: {message}")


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
    problems = size_problems(instances, DEVICES, CAPACITORS, RESISTORS, ROWS)
    for group, sides in MATCHED.items():
        problems += [f"matched group {group} names {name}, which is not in DEVICES"
                     for names in sides.values() for name in names if name not in DEVICES]
    if problems:
        fail("the tables do not match the netlist\n  " + "\n  ".join(problems))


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
        covers[name] = gdstk.boolean(canvas.cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")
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
        if group != "input tracks" and max(abs(x1 - x0), abs(y1 - y0)) > CENTROID_TOLERANCE:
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
    plans = [plan_row(row, instances, DEVICES) for row in ROWS]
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
    first_spine = core_x - 1.0 - sum(spine_width(net) + 0.38 for net in spined)
    spine_x, _ = place_spines(spined, first_spine)
    last_column = max(column for _, _, column in RESISTORS.values())
    res_x = {name: first_spine - RES_CLEAR - (last_column - column) * RES_PITCH
             for name, (_, _, column) in RESISTORS.items()}
    if min(res_x.values()) < 1.0:
        fail("the spines and resistors do not fit under the capacitor bank")

    slots = stub_slots(plans)
    bank_rows = max(c[3] for c in CAPACITORS.values()) + 1
    bank_bottom = (core_top - bank_rows * (cap_h + CAP_GAP_Y) + CAP_GAP_Y) / 2

    # draw rows
    straps = []
    for i, plan in enumerate(plans):
        up, down = canvas.draw_row(plan, core_x, plan["y0"])
        straps += [(i + 1, "sd", s) for s in up] + [(i, "gate", s) for s in down]
    canvas.nwells(plans, core_x)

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
        canvas.strap(x, y_from, y_track, reach)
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
        shape = canvas.rect(MET2, left, y_track - TRACK_W / 2, right, y_track + TRACK_W / 2)
        if kind == "gate" and net in INPUTS:
            input_tracks[net].append(shape)
        if net in spined:
            canvas.via1(spine_x[net], y_track)
            spine_ys[net].append(y_track)

    # capacitors and their stubs
    used = set()
    for name, (width, length, column, row) in CAPACITORS.items():
        top, bottom = instances[name]["nodes"]
        cx = 0.14 + column * column_pitch + (cap_w - width)
        cy = bank_bottom + row * (cap_h + CAP_GAP_Y) + (cap_h - length) / 2
        y_top, y_bottom = plate_slots(slots, used, cy, length, name)
        for (sx, sy), net in zip(canvas.mim(cx, cy, width, length, y_top, y_bottom), (top, bottom)):
            canvas.landing_to_spine(sx, sy, net, spine_x, spine_ys)

    canvas.resistors(RESISTORS, res_x, plans, sd_nets, instances, slots, used, spine_x, spine_ys)
    canvas.spines(spine_x, spine_ys, PORTS)

    # check the matching, then write the GDS and the picture
    check_matching(plans, input_tracks)
    width, height = canvas.write(GDS)
    print(f"lc_ota.py: {len(spined)} spines, {width:.1f} x {height:.1f} um "
          f"= {width * height:.0f} um2, wrote {GDS.relative_to(ROOT)}")
    render(GDS, PNG, round(800 * width / height), 800)
    print(f"lc_ota.py: wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        fail(str(error))
