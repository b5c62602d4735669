# Shared drawing for the layout scripts
import math
import os

import gdstk
import klayout.lay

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
CAP_EXT = 1.0        # bottom plate widened for the via2 landing
PLATE_SPACE = 1.2    # bottom plate to unrelated met3
HEAD = 2.08          # poly past the resistor marker, the 2 um contact slot and its surround
RES_PITCH = 2.5      # rpm 1.27 wide and 0.84 apart, with room to spare
RES_CLEAR = 2.0      # resistor to the first spine


class LayoutError(Exception):
    """A table, netlist or placement that cannot be drawn."""


def read_instances(netlist):
    """Nodes, model, W, L and m of every X instance of a netlist, with continuations joined."""
    if not netlist.is_file():
        raise LayoutError(f"no netlist at {netlist}")
    instances = {}
    text = netlist.read_text().replace("\n+", " ")
    for number, line in enumerate(text.splitlines(), 1):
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
            raise LayoutError(f"cannot read line {number} of {netlist.name}: {line.strip()}") from None
    return instances


def snap(value):
    return round(value / 0.005) * 0.005


def net_order(names):
    """Return a sort key that puts the listed nets first, in their order."""
    return lambda net: (names.index(net) if net in names else len(names), net)


def spine_width(net):
    return POWER_W if net in ("vdd", "vss") else TRACK_W


# netlist tables
def size_problems(instances, devices, capacitors, resistors, rows):
    """List where the tables of drawn devices and the rows differ from the netlist."""
    problems = []
    tables = [(name, size, devices) for name, size in devices.items()]
    tables += [(name, size, capacitors) for name, size in capacitors.items()]
    tables += [(name, size, resistors) for name, size in resistors.items()]
    for name, size, table in tables:
        if name not in instances:
            problems.append(f"{name} is not in the netlist")
        elif (instances[name]["w"], instances[name]["l"]) != size[:2]:
            netlist = (instances[name]["w"], instances[name]["l"]) + size[2:]
            problems.append(f"{name} differs, the netlist needs \"{name}\": ({', '.join(f'{v:g}' for v in netlist)}),")
    drawn = set(devices) | set(capacitors) | set(resistors)
    problems += [f"{name} is in the netlist but not drawn" for name in instances if name not in drawn]
    for name in devices:
        count = sum(island.count(name) for row in rows for island in row)
        if count != devices[name][2]:
            problems.append(f"{name}: {count} fingers placed, the table says {devices[name][2]}")
    return problems


# row planning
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
    raise LayoutError(f"fingers {island} cannot share one diffusion")


def plan_row(row, instances, devices):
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
        widths = {instances[f]["w"] * instances[f]["m"] / devices[f][2] for f in real}
        lengths = {devices[f][1] for f in real}
        if len(widths) != 1 or len(lengths) != 1:
            raise LayoutError(f"island {island} mixes finger sizes")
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


# channels and spines
def stack_rows(plans, sd_nets, gate_nets):
    """Stack rows and channels from y = 0, channel i below row i; return each channel's
    drain and source tracks and gate tracks, the top channel last."""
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
    return channel_y


def channel_uses(channel_y):
    """Count the channels that each net has a track in."""
    uses = {}
    for sd_tracks, gate_tracks in channel_y:
        for net in list(sd_tracks) + list(gate_tracks):
            uses[net] = uses.get(net, 0) + 1
    return uses


def place_spines(nets, x):
    """Place the spines side by side from x; return their centres and the x after the last."""
    spine_x = {}
    for net in nets:
        width = spine_width(net)
        spine_x[net] = x + width / 2
        x += width + 0.38
    return spine_x, x


def stub_slots(plans):
    """List stub heights inside the row bands, which have no met2."""
    slots = []
    for plan in plans:
        y = plan["y0"] + 0.4
        while y < plan["y0"] + plan["height"] - 0.4:
            slots.append(y)
            y += STUB_PITCH
    return slots


def plate_slots(slots, used, y0, length, name):
    """Take the highest and lowest free stub heights over a capacitor for its top and bottom plates."""
    free = [s for s in slots if y0 + 0.5 < s < y0 + length - 0.5 and s not in used]
    if len(free) < 2:
        raise LayoutError(f"no room for the stubs of {name}")
    used |= {free[-1], free[0]}
    return free[-1], free[0]


class Canvas:
    """One gdstk cell with the kit's shapes drawn on the 5 nm grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1])
        self.cell.add(shape)
        return shape

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    # MOS rows
    def contact_column(self, x, y0, y1):
        """Draw licons, li1 and mcons up a strip of diffusion; return the met1 bottom."""
        count = max(1, math.floor((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
        span = 0.17 + (count - 1) * 0.34
        start = (y0 + y1 - span) / 2
        for k in range(count):
            self.rect(LICON, x - 0.085, start + k * 0.34, x + 0.085, start + k * 0.34 + 0.17)
        li0, li1 = start - 0.1, start + span + 0.1
        self.rect(LI, x - 0.085, li0, x + 0.085, li1)
        mcons = max(1, math.floor((li1 - li0 - 0.17) / 0.36) + 1)
        first = (li0 + li1 - 0.17 - (mcons - 1) * 0.36) / 2
        for k in range(mcons):
            self.rect(MCON, x - 0.085, first + k * 0.36, x + 0.085, first + k * 0.36 + 0.17)
        return first - 0.06

    def row_taps(self, plan, x0, y0):
        """Draw a row's taps at both ends, joined by a strip above, and their implants."""
        first, last = plan["islands"][0], plan["islands"][-1]
        implant, tap_implant = (PSDM, NSDM) if plan["pmos"] else (NSDM, PSDM)
        top, x1 = y0 + plan["top"], x0 + plan["width"]
        strip = y0 + plan["height"] + STRIP_GAP
        for tx in (x0, x1 - TAP_W):
            self.rect(TAP, tx, y0, tx + TAP_W, top)
        self.rect(TAP, x0, strip, x1, top)
        self.rect(tap_implant, x0 - 0.3, y0 - 0.2, x0 + TAP_W + TAP_GAP / 2, top + 0.2)
        self.rect(tap_implant, x1 - TAP_W - TAP_GAP / 2, y0 - 0.2, x1 + 0.3, top + 0.2)
        self.rect(tap_implant, x0 - 0.3, strip - STRIP_GAP / 2, x1 + 0.3, top + 0.2)
        self.rect(implant, x0 + first["x0"] - TAP_GAP / 2, y0 - 0.2, x0 + last["x1"] + TAP_GAP / 2,
                  strip - STRIP_GAP / 2)

        # contact the strip along its length on li1
        count = math.floor((plan["width"] - 2 * TAP_W) / 0.34)
        for k in range(count):
            self.square(LICON, x0 + TAP_W + 0.17 + k * 0.34, (strip + top) / 2, 0.17)
        self.rect(LI, x0 + TAP_W / 2, (strip + top) / 2 - 0.085, x1 - TAP_W / 2, (strip + top) / 2 + 0.085)

    def gate_contacts(self, plan, x0, y0, pad=None):
        """Contact every gate below the row, on a poly pad of half-sizes pad where one is given,
        under one npc strip; return the strap starts."""
        first, last = plan["islands"][0], plan["islands"][-1]
        gy = y0 - GATE_CONTACT
        straps = []
        for x, net, *_ in plan["gates"]:
            if pad:
                self.rect(POLY, x0 + x - pad[0], gy - pad[1], x0 + x + pad[0], gy + pad[1])
            self.square(LICON, x0 + x, gy, 0.17)
            self.rect(LI, x0 + x - 0.125, gy - 0.165, x0 + x + 0.125, gy + 0.165)
            self.square(MCON, x0 + x, gy, 0.17)
            straps.append((x0 + x, gy + 0.145, net))
        # npc 0.1 past the outer gates and past their contacts (licon.15), whichever lies further out
        xs = [x for x, *_ in plan["gates"]]
        left = min(first["x0"] + SD, min(xs) - 0.085) - 0.1
        right = max(last["x1"] - SD, max(xs) + 0.085) + 0.1
        self.rect(NPC, x0 + left, gy - 0.185, x0 + right, gy + 0.185)
        return straps

    def draw_row(self, plan, x0, y0, pad=None):
        """Draw a row from plan_row at (x0, y0); return strap starts for drains, sources and gates."""
        self.row_taps(plan, x0, y0)

        # diffusion and gates
        for island in plan["islands"]:
            self.rect(DIFF, x0 + island["x0"], y0, x0 + island["x1"], y0 + island["w"])
            for k in range(len(island["gates"])):
                gx = x0 + island["x0"] + SD + k * (SD + island["l"])
                self.rect(POLY, gx, y0 - GATE_CONTACT - 0.165, gx + island["l"], y0 + island["w"] + 0.13)

        # lvtn over runs of lvt islands
        runs = []
        for k, island in enumerate(plan["islands"]):
            if island["lvt"] and k and plan["islands"][k - 1]["lvt"]:
                runs[-1][1] = island
            elif island["lvt"]:
                runs.append([island, island])
        for a, b in runs:
            self.rect(LVTN, x0 + a["x0"] - 0.18, y0 - 0.18, x0 + b["x1"] + 0.18, y0 + plan["height"] + 0.18)

        # drain, source and tap contacts
        straps_up = []
        for x, width, net in plan["sd"]:
            bottom = self.contact_column(x0 + x, y0, y0 + width)
            straps_up.append((x0 + x, bottom, net))
        return straps_up, self.gate_contacts(plan, x0, y0, pad)

    def nwells(self, plans, x0):
        """Draw one nwell over each run of p-channel rows."""
        runs = []
        for i, plan in enumerate(plans):
            if plan["pmos"] and i and plans[i - 1]["pmos"]:
                runs[-1].append(plan)
            elif plan["pmos"]:
                runs.append([plan])
        for run in runs:
            self.rect(NWELL, x0 - 0.3, run[0]["y0"] - 0.3, x0 + max(p["width"] for p in run) + 0.3,
                      run[-1]["y0"] + run[-1]["top"] + 0.3)

    # routing
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)

    def strap(self, x, y_from, y_to, reach=None):
        """Draw a met1 strap from a contact to a track, with the via1 on the track, reaching on to
        the track at reach where one is given."""
        ends = [y_from, y_to - 0.16, y_to + 0.16] + ([reach - 0.16, reach + 0.16] if reach is not None else [])
        self.rect(MET1, x - 0.13, min(ends), x + 0.13, max(ends))
        self.via1(x, y_to)

    def strap_tracks(self, straps, channel_y):
        """Strap every contact to its track; return the strap positions along each track."""
        track_xs = {}
        for channel, kind, (x, y_from, net) in straps:
            sd_tracks, gate_tracks = channel_y[channel]
            y_track = (sd_tracks if kind == "sd" else gate_tracks)[net]
            self.strap(x, y_from, y_track)
            track_xs.setdefault((channel, kind, net, y_track), []).append(x)
        return track_xs

    def tracks(self, track_xs, spine_x, spine_ys, overhang):
        """Draw each met2 track past its straps by overhang, on to the net's spine where it has one."""
        for (channel, kind, net, y_track), xs in track_xs.items():
            left = min(xs + ([spine_x[net]] if net in spine_x else []))
            self.rect(MET2, left - overhang, y_track - TRACK_W / 2, max(xs) + overhang, y_track + TRACK_W / 2)
            if net in spine_x:
                self.via1(spine_x[net], y_track)
                spine_ys[net].append(y_track)

    def landing_to_spine(self, x, y, net, spine_x, spine_ys):
        """Run a met2 stub from a via2 landing to the net's spine."""
        self.rect(MET2, min(x - 0.185, spine_x[net] - 0.16), y - TRACK_W / 2,
                  max(x + 0.185, spine_x[net] + 0.16), y + TRACK_W / 2)
        self.via1(spine_x[net], y)
        spine_ys[net].append(y)

    def head_to_spine(self, x, span, net, slots, used, spine_x, spine_ys):
        """Bring a resistor head at x to the net's spine through the nearest free stub height."""
        low, high = span
        free = [s for s in slots if s not in used]
        sy = min(free, key=lambda s: abs(s - (low + high) / 2))
        used.add(sy)
        self.rect(MET1, x - 0.13, min(low, sy - 0.16), x + 0.13, max(high, sy + 0.16))
        self.via1(x, sy)
        self.rect(MET2, x - 0.16, sy - TRACK_W / 2, spine_x[net] + 0.16, sy + TRACK_W / 2)
        self.via1(spine_x[net], sy)
        spine_ys[net].append(sy)

    def resistors(self, resistors, res_x, plans, sd_nets, instances, slots, used, spine_x, spine_ys):
        """Stand each resistor centred on the rows that hold its first net, each head reaching its spine."""
        for name, (width, length, _) in resistors.items():
            x = res_x[name]
            rows = [p for p, nets in zip(plans, sd_nets) if instances[name]["nodes"][0] in nets]
            middle = sum(p["y0"] + p["height"] / 2 for p in rows) / len(rows)
            spans = self.resistor(x, middle - length / 2 - HEAD, width, length)
            for (_, span), net in zip(spans, instances[name]["nodes"][:2]):
                self.head_to_spine(x, span, net, slots, used, spine_x, spine_ys)

    def spines(self, spine_x, spine_ys, ports):
        """Draw each met1 spine over its stubs, with a pin and a label on the ports."""
        for net, x in spine_x.items():
            width = spine_width(net)
            low, high = min(spine_ys[net]) - 0.16, max(spine_ys[net]) + 0.16
            self.rect(MET1, x - width / 2, low, x + width / 2, high)
            if net in ports:
                self.rect(MET1_PIN, x - width / 2, low, x + width / 2, high)
                self.label(net, MET1_LABEL, x, (low + high) / 2)

    # MIM capacitor
    def plates(self, x0, y0, width, length, bottom_x0, bottom_x1):
        """Draw capm at (x0, y0), the met3 bottom plate from bottom_x0 to bottom_x1, and the met4
        top plate with via3s on a 1 um grid."""
        x1, y1 = x0 + width, y0 + length
        self.rect(CAPM, x0, y0, x1, y1)
        self.rect(MET3, bottom_x0, y0 - 0.14, bottom_x1, y1 + 0.14)
        self.rect(MET4, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        columns = math.floor((width - 1.0) / 1.0) + 1
        rows = math.floor((length - 1.0) / 1.0) + 1
        for i in range(columns):
            for j in range(rows):
                self.square(VIA3, x0 + (width - (columns - 1)) / 2 + i, y0 + (length - (rows - 1)) / 2 + j, 0.2)

    def mim(self, x0, y0, width, length, y_top, y_bottom, top_stub=True):
        """Draw a MIM with capm at (x0, y0), both plates brought out on its right; return the via2
        landings of its top and bottom plates."""
        x1 = x0 + width
        self.plates(x0, y0, width, length, x0 - 0.14, x1 + CAP_EXT)

        # top plate out on met4 to a met3 island clear of the bottom plate
        island = x1 + CAP_EXT + PLATE_SPACE
        if not top_stub:
            self.via2(x1 + 0.6, y_bottom)
            return (island + 0.75, y_top), (x1 + 0.6, y_bottom)
        self.rect(MET4, x1 - 0.5, y_top - 0.25, island + 0.5, y_top + 0.25)
        self.rect(MET3, island, y_top - 0.25, island + 1.0, y_top + 0.25)
        self.square(VIA3, island + 0.25, y_top, 0.2)
        self.via2(island + 0.75, y_top)

        # bottom plate through a via2 in its widened edge
        self.via2(x1 + 0.6, y_bottom)
        return (island + 0.75, y_top), (x1 + 0.6, y_bottom)

    # high-resistance poly resistor
    def resistor(self, x, y0, width, length, heads=(0, 1)):
        """Draw a res_high_po standing up from (x, y0) with mcons in the heads listed (0 bottom,
        1 top); return the li1 and met1 spans of its bottom and top heads."""
        y1 = y0 + length + 2 * HEAD
        self.rect(POLY, x - width / 2, y0, x + width / 2, y1)
        self.rect(POLY_RES, x - width / 2, y0 + HEAD, x + width / 2, y1 - HEAD)

        # implants and markers around the whole bar, rpm grown to its minimum width
        self.rect(NPC, x - width / 2 - 0.095, y0 - 0.095, x + width / 2 + 0.095, y1 + 0.095)
        self.rect(PSDM, x - width / 2 - 0.11, y0 - 0.11, x + width / 2 + 0.11, y1 + 0.11)
        half = max(width / 2 + 0.2, 0.635)
        self.rect(RPM, x - half, y0 - 0.2, x + half, y1 + 0.2)

        # one contact slot per head, li reaching 0.08 into the body as Magic reads it
        spans = []
        for head, (bottom, top) in enumerate(((y0, y0 + HEAD + 0.08), (y1 - HEAD - 0.08, y1))):
            self.rect(LICON, x - 0.095, bottom + 0.08, x + 0.095, bottom + 2.08)
            self.rect(LI, x - width / 2, bottom, x + width / 2, top)
            count = math.floor((top - bottom - 0.18 - 0.17) / 0.36) + 1
            first = (bottom + top - 0.17 - (count - 1) * 0.36) / 2
            if head in heads:
                for k in range(count):
                    self.rect(MCON, x - 0.085, first + k * 0.36, x + 0.085, first + k * 0.36 + 0.17)
            spans.append(((bottom, top), (first - 0.06, first + (count - 1) * 0.36 + 0.23)))
        return spans

    # output
    def write(self, path):
        """Write the cell alone to a GDS file; return its width and height in um."""
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(path)
        (x_min, y_min), (x_max, y_max) = self.cell.bounding_box()
        return x_max - x_min, y_max - y_min


def render(gds, png, width, height):
    """Draw a GDS with the kit's layer colours into a PNG of width by height pixels."""
    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
