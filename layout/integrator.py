"""Integrator layout"""

import sys

import klayout.db as db

# Layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "m2_label": (69, 5), "m2_pin": (69, 16),
    "m3_label": (70, 5), "m3_pin": (70, 16),
}

# Device geometry (um)
CONTACT = 0.17
SD = 0.33              # source or drain strip, licon 0.17 with 0.08 to the gate
COLUMN = 0.32          # m1 column over a strip, encloses a via by 0.085
TRACK = 0.32           # m2 track
TRACK_PITCH = 0.5
SPINE = 0.4            # m3 spine line
SPINE_PITCH = 1.0
GATE_GAP = 0.2         # diff to the gate bar
BAR = 0.33             # gate bar height, licon with 0.08 of poly
DEVICE_GAP = 0.9       # between neighbours in a row
IMPLANT = 0.125
QUIET = ["cf_out", "in"]  # charge-holding nodes, shielded on the top tracks
SHIELD = "vss"
OUTPUT = "out"
RIGHT = ["reset", "connect", "clear"]   # switch controls and their drivers
WELL = 0.18
PASS_SD = 1.5                 # switch terminals held apart, so out barely couples to in or cf_out
PAD = 0.9                     # gate contact past the diffusion, clear of the drain stub
BASE = GATE_GAP + BAR + 0.1   # diffusion above the row's baseline, under it the gate bar


class Layout:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, metal, x, y):
        self.cell.shapes(self.index[f"{metal}_label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.box(f"{metal}_pin", x - 0.14, y - 0.14, x + 0.14, y + 0.14)


def contacts(extent):
    """Centres of a column of contacts along a strip of the given length."""
    count = max(1, int((extent - 0.12 + 0.17) / 0.36))
    first = (extent - (count * 0.36 - 0.17)) / 2 + 0.085
    return [first + index * 0.36 for index in range(count)]


class Row:
    """Groups side by side on one baseline; every terminal leaves upwards as an m1 or m3 stub."""

    def __init__(self, groups, down=()):
        self.groups = groups                # [(kind n, p or c, body net, [devices or capacitors])]
        self.stubs = []                     # (net, x, start of the stub[, "m3"])
        self.down = down                    # nets that leave downwards, into the channel below
        self.down_stubs = []
        self.height = 0.0

    def draw(self, out, x0, y0):
        x = x0
        for kind, body, items in self.groups:
            if kind == "c":
                for capacitor in items:
                    x = capacitor.draw(out, x, y0)
                    self.stubs += capacitor.stubs
                    self.height = max(self.height, capacitor.side + 0.28)
                continue
            implant = "nsdm" if kind == "n" else "psdm"
            tap_implant = "psdm" if kind == "n" else "nsdm"
            start = x
            x = self.tap(out, body, x, y0, tap_implant)
            first_device = last_tap = x
            for device in items:
                # keep every diffusion within 15 um of a tap (latch-up)
                if x - last_tap > 10.0:
                    out.box(implant, first_device - DEVICE_GAP / 2, y0 + BASE - IMPLANT,
                            x - DEVICE_GAP / 2, y0 + BASE + self.tallest(items) + IMPLANT)
                    x = self.tap(out, body, x, y0, tap_implant)
                    first_device = last_tap = x
                x = self.device(out, device, x, y0)
            out.box(implant, first_device - DEVICE_GAP / 2, y0 + BASE - IMPLANT,
                    x - DEVICE_GAP / 2, y0 + BASE + self.tallest(items) + IMPLANT)
            x = self.tap(out, body, x, y0, tap_implant)
            if kind == "p":
                out.box("nwell", start - WELL, y0 - WELL, x - DEVICE_GAP + WELL,
                        y0 + BASE + self.tallest(items) + 0.13 + WELL)
            x += 2.0
        return x

    @staticmethod
    def tallest(devices):
        return max(device[3] / device[5] for device in devices)

    def tap(self, out, net, x, y0, implant):
        width = 0.6
        out.box("tap", x, y0, x + width, y0 + 1.0)
        out.box(implant, x - IMPLANT, y0 - IMPLANT, x + width + IMPLANT, y0 + 1.0 + IMPLANT)
        self.strip(out, net, x + width / 2, y0, 1.0)
        self.height = max(self.height, 1.0)
        return x + width + DEVICE_GAP

    def strip(self, out, net, cx, y0, extent):
        centres = [y0 + offset for offset in contacts(extent)]
        for cy in centres:
            out.square("licon", cx, cy, CONTACT)
            out.square("mcon", cx, cy, CONTACT)
        out.box("li", cx - 0.165, centres[0] - 0.165, cx + 0.085, centres[-1] + 0.165)
        out.box("m1", cx - COLUMN / 2, centres[0] - 0.145, cx + COLUMN / 2, centres[-1] + 0.145)
        if net in self.down:
            self.down_stubs.append((net, cx, centres[0] - 0.145))
        else:
            self.leave(out, net, cx, centres[-1] + 0.145)

    def leave(self, out, net, x, top):
        """Start a terminal's stub; a quiet node climbs to m3 at once, away from the m1 stubs."""
        if net not in QUIET:
            self.stubs.append((net, x, top))
            return
        level = top + 0.25
        earlier = [stub for stub in self.stubs if stub[0] == net and len(stub) > 3 and abs(stub[1] - x) < 1.0
                   and abs(stub[2] + 0.165 - level) < 0.01]
        out.box("m1", x - COLUMN / 2, top - 0.1, x + COLUMN / 2, level + 0.16)
        out.square("via", x, level, 0.15)
        if earlier:
            # strap a neighbouring column of the same node on m2 instead of a second m3 stub
            out.box("m2", earlier[0][1], level - 0.16, x + 0.16, level + 0.16)
            return
        out.box("m2", x - 0.185, level - 0.185, x + 0.185, level + 0.185)
        out.square("via2", x, level, 0.2)
        self.stubs.append((net, x, level - 0.165, "m3"))

    def device(self, out, device, x, y0):
        # The gate bar runs under the diffusion, so no source or drain stub crosses the gate
        name, drain, gate, width, length, fingers, source = device[:7]
        sd = device[7] if len(device) > 7 else SD
        finger = width / fingers
        span = sd * (fingers + 1) + length * fingers
        base = y0 + BASE
        out.box("diff", x, base, x + span, base + finger)
        bar_bottom = base - GATE_GAP - BAR
        for index in range(fingers + 1):
            cx = x + sd / 2 + index * (sd + length)
            # contact a pass device's quiet terminal at its outer edge, away from the output
            contact = x + SD / 2 if sd > SD and index == 0 else cx
            self.strip(out, source if index % 2 == 0 else drain, contact, base, finger)
            if index < fingers:
                gx = cx + sd / 2
                out.box("poly", gx, bar_bottom, gx + length, base + finger + 0.13)
        pad = x + span + PAD
        out.box("poly", x + sd, bar_bottom, pad + 0.165, bar_bottom + BAR)
        cy = bar_bottom + BAR / 2
        out.square("licon", pad, cy, CONTACT)
        out.square("npc", pad, cy, CONTACT + 0.2)
        out.box("li", pad - 0.085, cy - 0.165, pad + 0.085, cy + 0.165)
        out.square("mcon", pad, cy, CONTACT)
        out.box("m1", pad - COLUMN / 2, cy - 0.145, pad + COLUMN / 2, cy + 0.145)
        if gate in QUIET:
            out.box("m1", pad - COLUMN / 2, cy, pad + COLUMN / 2, base + finger)
            self.leave(out, gate, pad, base + finger)
        elif gate in self.down:
            self.down_stubs.append((gate, pad, cy - 0.145))
        else:
            self.stubs.append((gate, pad, cy + 0.145))
        self.height = max(self.height, BASE + finger + 0.6)
        return pad + 0.165 + DEVICE_GAP


class Capacitor:
    """A MIM capacitor in a row; both plates leave upwards as m3 stubs."""

    def __init__(self, name, top, bottom, side):
        self.name, self.top, self.bottom, self.side = name, top, bottom, side
        self.stubs = []

    def draw(self, out, x, y0):
        side = self.side
        plate = (x, y0, x + side + 0.28, y0 + side + 0.28)
        out.box("m3", *plate)
        out.box("capm", x + 0.14, y0 + 0.14, x + 0.14 + side, y0 + 0.14 + side)
        pitch = 0.8
        count = max(1, int((side - 0.28 - 0.2) / pitch) + 1)
        offset = (side - (count - 1) * pitch) / 2
        for row in range(count):
            for column in range(count):
                out.square("via3", x + 0.14 + offset + column * pitch, y0 + 0.14 + offset + row * pitch, 0.2)
        out.box("m4", x + 0.14, y0 + 0.14, x + 0.14 + side, y0 + 0.14 + side)

        # bottom plate straight up, top plate out to the right, 1.2 um clear of the bottom plate, and up
        bottom_x = x + 0.5
        self.stubs.append((self.bottom, bottom_x, plate[3], "m3"))
        top_x = plate[2] + 1.2 + SPINE / 2
        lead_y = y0 + 0.64
        out.box("m4", x + 0.14 + side - 0.5, lead_y - 0.2, top_x + 0.2, lead_y + 0.2)
        out.square("via3", top_x, lead_y, 0.2)
        self.stubs.append((self.top, top_x, lead_y - 0.2, "m3"))
        return top_x + SPINE / 2 + 1.5


class Plan:
    """Rows from the bottom up, a channel of m2 tracks above each, and an m3 spine on either side."""

    def __init__(self, out):
        self.out = out
        self.channels = []        # [({net: track y}, stubs)]
        self.right = 0.0
        self.left = -3.0

    def channel(self, y, stubs, upper=()):
        # Put the nets with the shortest spans on the lowest tracks, which keeps local nodes short
        spans = {}
        for net, x, *_ in stubs:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        nets = sorted(spans, key=lambda net: spans[net][1] - spans[net][0])

        # Put the nodes that hold charge on the top tracks, which no other stub crosses, with a vss
        # track under them as a shield against the switch drives
        quiet = [net for net in nets if net in QUIET]
        if quiet:
            nets = [net for net in nets if net not in quiet and net != SHIELD] + [SHIELD] + quiet
            low = min(spans[net][0] for net in quiet)
            high = max(spans[net][1] for net in quiet)
            stubs.append((SHIELD, low - 1.0, None))
            stubs.append((SHIELD, high + 1.0, None))

        # Put the output on the lowest track with a supply track above it, away from the switch
        # drives and the bias lines, which it would otherwise kick at every switch edge
        if OUTPUT in nets and len(nets) > 1:
            guard = next((net for net in (SHIELD, "vdd") if net in nets), None)
            if guard is None:
                guard = SHIELD
                stubs.append((SHIELD, spans[OUTPUT][0] - 1.0, None))
                stubs.append((SHIELD, spans[OUTPUT][1] + 1.0, None))
            nets = [OUTPUT, guard] + [net for net in nets if net not in (OUTPUT, guard)]

        # Reserve the top tracks for the nets that the row above sends down
        nets += [net for net in upper if net not in nets]
        tracks = {net: y + 0.4 + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.channels.append((tracks, stubs))
        return y + 0.4 + len(nets) * TRACK_PITCH + 0.3

    def connect(self, ports):
        out = self.out
        seen = {}
        for tracks, _ in self.channels:
            for net in tracks:
                seen[net] = seen.get(net, 0) + 1
        # The OTA's nets and the output climb a spine on the left, the switch drives one on the right,
        # so neither runs under the input pair or the capacitors
        spine_nets = [net for net in seen if seen[net] > 1]
        left = [net for net in spine_nets if not any(word in net for word in RIGHT)]
        right = [net for net in spine_nets if net not in left]
        # The output leads the left spine, three pitches clear of the bias lines
        left = sorted(left, key=lambda net: net != OUTPUT)
        spine_x = {net: self.left - 2.0 - (index + 2 * (index > 0)) * SPINE_PITCH for index, net in enumerate(left)}
        spine_x.update({net: self.right + 2.0 + index * SPINE_PITCH for index, net in enumerate(right)})
        reach = {}
        for tracks, stubs in self.channels:
            ends = {}
            for stub in stubs:
                net, x, top = stub[:3]
                y = tracks[net]
                low, high = ends.get(net, (x, x))
                ends[net] = (min(low, x), max(high, x))
                if top is None:
                    continue
                reach_y = y + 0.16 if top < y else y - 0.16
                if len(stub) > 3:
                    out.box("m3", x - SPINE / 2, top, x + SPINE / 2, y + 0.165)
                    out.square("via2", x, y, 0.2)
                else:
                    out.box("m1", x - COLUMN / 2, top, x + COLUMN / 2, reach_y)
                    out.square("via", x, y, 0.15)
            for net, (low, high) in ends.items():
                y = tracks[net]
                if net in spine_x:
                    if spine_x[net] < low:
                        low = spine_x[net]
                    else:
                        high = spine_x[net]
                    out.square("via2", spine_x[net], y, 0.2)
                    low_y, high_y = reach.get(net, (y, y))
                    reach[net] = (min(low_y, y), max(high_y, y))
                out.box("m2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
                if net in ports and net not in spine_x:
                    out.label(net, "m2", low, y)
        top = max(high for _, high in reach.values()) + 1.0
        for net, x in spine_x.items():
            low, high = reach[net]
            if net in ports:
                high = top
                out.label(net, "m3", x, top - 0.3)
            out.box("m3", x - SPINE / 2, low - 0.2, x + SPINE / 2, high + 0.2)


def guard_ring(out, x0, y0, x1, y1):
    """A p-tap ring on li around the OTA; returns the point where it meets vss."""
    width = 0.3
    for box in [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]:
        out.box("tap", *box)
        out.box("li", *box)
        out.box("psdm", box[0] - IMPLANT, box[1] - IMPLANT, box[2] + IMPLANT, box[3] + IMPLANT)
    for x in [x0 + 0.6 + index * 2.0 for index in range(int((x1 - x0 - 1.2) / 2.0) + 1)]:
        for y in (y0 + width / 2, y1 - width / 2):
            out.square("licon", x, y, CONTACT)
    for y in [y0 + 0.6 + index * 2.0 for index in range(int((y1 - y0 - 1.2) / 2.0) + 1)]:
        for x in (x0 + width / 2, x1 - width / 2):
            out.square("licon", x, y, CONTACT)
    tie = (x0 + 0.6, y1 - width / 2)
    out.square("mcon", *tie, CONTACT)
    out.box("m1", tie[0] - COLUMN / 2, tie[1] - 0.145, tie[0] + COLUMN / 2, tie[1] + 0.145)
    return tie


def bootswitch(name, a, b, on, width, dummy=True, side=12, dis_l=0.15, clamp=(1.5, 0.15)):
    """Devices of one bootstrapped switch: inverter chain, switch, dummy, charge, boost, discharge."""
    net = lambda local: f"{name}.{local}"
    chain = [(on, "onb"), ("onb", "ond"), ("ond", "onb2"), ("onb2", "ond2"), ("ond2", "onb3")]
    nmos, pmos = [], []
    for index, (source_net, sink) in enumerate(chain, start=1):
        source_net = source_net if source_net == on else net(source_net)
        big = index % 2 == 1
        nmos.append((f"{name}.inv{index}n", net(sink), source_net, 0.75 if big else 0.42, 0.15, 1, "vss"))
        pull_up = clamp if index == len(chain) else ((1.5 if big else 0.84), 0.15)
        pmos.append((f"{name}.inv{index}p", net(sink), source_net, pull_up[0], pull_up[1], 1, "vdd"))
    passing = [(f"{name}.main", a, net("gate"), width, 0.15, 1, b, PASS_SD)]
    if dummy:
        passing.append((f"{name}.dummy", b, net("onb3"), width / 2, 0.15, 1, b, PASS_SD))
    nmos += [
        (f"{name}.charge_n", net("bot"), net("onb3"), 2, 0.15, 1, "vss"),
        (f"{name}.boost_n", a, net("gate"), 1, 0.15, 1, net("bot")),
        (f"{name}.ctl_hold", net("ctl"), net("gate"), 0.42, 2, 1, net("bot")),
        (f"{name}.ctl_n", net("ctl"), net("ond"), 1, 0.15, 1, net("bot")),
        (f"{name}.dis_casc", net("gate"), "vdd", 1.5, 0.15, 1, net("dis1")),
        (f"{name}.dis_n1", net("dis1"), net("onb2"), 1.5, 0.15, 1, net("dis2")),
        (f"{name}.dis_n2", net("dis2"), net("onb"), 1.5, dis_l, 1, "vss"),
    ]
    pmos.append((f"{name}.ctl_p", net("ctl"), net("ond"), 2, 0.5, 1, "vdd"))
    boosted = [
        (f"{name}.charge_p", net("top"), net("gate"), 2, 0.15, 1, "vdd"),
        (f"{name}.boost_p", net("gate"), net("ctl"), 2, 0.15, 1, net("top")),
    ]
    capacitor = Capacitor(f"{name}.cboot", net("top"), net("bot"), side)
    return passing, [("n", "vss", nmos), ("p", "vdd", pmos), ("p", net("top"), boosted), ("c", None, [capacitor])]


def buffer(name, source, sink):
    mid = f"{name}.mid"
    return ([(f"{name}.inv1n", mid, source, 0.5, 0.15, 1, "vss"), (f"{name}.inv2n", sink, mid, 0.5, 0.15, 1, "vss")],
            [(f"{name}.inv1p", mid, source, 1, 0.15, 1, "vdd"), (f"{name}.inv2p", sink, mid, 1, 0.15, 1, "vdd")])


def nor(name, output, first, second):
    """A two-input NOR: parallel nmos, series pmos."""
    return ([(f"{name}.na", output, first, 0.42, 0.15, 1, "vss"), (f"{name}.nb", output, second, 0.42, 0.15, 1, "vss")],
            [(f"{name}.pa", f"{name}.mid", first, 1, 0.15, 1, "vdd"), (f"{name}.pb", output, second, 1, 0.15, 1, f"{name}.mid")])


def ota():
    """The OTA in three rows: matched input pair and followers, nmos bias and output, pmos."""
    dummy = ("dummy", "vss", "vss", 4, 0.25, 1, "vss")
    matched = [dummy]
    for unit in "abcde":
        matched += [(f"m1{unit}", "d1", "vcm", 4, 0.25, 1, "s1"), (f"m2{unit}", "d2", "in", 4, 0.25, 1, "s2")]
    matched += [dummy, dummy]
    for unit in "abcd":
        matched += [(f"mf1{unit}", "x1", "in", 4, 0.25, 1, "s1"), (f"mf2{unit}", "x2", "vcm", 4, 0.25, 1, "s2")]
    matched += [dummy, ("ms1", "s1", "x1", 4, 0.3, 1, "vss"), ("ms2", "s2", "x2", 4, 0.3, 1, "vss")]
    bias = [(f"mb0{unit}", "ibias", "ibias", 2, 2, 1, "vss") for unit in "abcd"]
    bias += [("mb1", "vbp", "ibias", 2, 2, 1, "vss"), ("mb2", "vbpc", "ibias", 2, 2, 1, "vss"),
             ("mcn_top", "vbn", "vbn", 4, 0.5, 1, "nref"), ("mcn_bottom", "nref", "vbn", 1, 2, 1, "vss"),
             ("ma3", "ga", "ga", 1, 1, 1, "vss"), ("ma4", "gc", "ga", 1, 1, 1, "vss"),
             ("m7", "n7", "n7", 20, 0.5, 4, "vss"), ("m8", "nc", "n7", 20, 0.5, 4, "vss"),
             ("m8c", "out", "gc", 20, 0.5, 4, "nc")]
    pmos = [("mbp", "vbp", "vbp", 2, 2, 1, "vdd"), ("mbn", "vbn", "vbp", 2, 2, 1, "vdd"),
            ("mcp", "vbpc", "vbpc", 0.42, 4, 1, "vdd"), ("ma_tail", "ta", "vbp", 2, 2, 1, "vdd")]
    for unit in "abcdef":
        pmos += [(f"mpf1{unit}", "x1", "vbp", 2, 2, 1, "vdd"), (f"mpf2{unit}", "x2", "vbp", 2, 2, 1, "vdd")]
    pmos += [("m3", "d1", "d1", 20, 0.35, 4, "vdd"), ("m4", "d2", "d2", 20, 0.35, 4, "vdd"),
             ("m6", "n7", "d2", 20, 0.35, 4, "vdd"), ("m5", "pc", "d1", 20, 0.35, 4, "vdd"),
             ("m5c", "out", "vbpc", 20, 1, 4, "pc")]
    regulation = [("ma1", "gc", "nc", 2, 0.5, 1, "ta"), ("ma2", "ga", "nref", 2, 0.5, 1, "ta")]
    return matched, bias, pmos, regulation


# The fine switches open last, so the level of their gates at that moment stays on whatever node
# couples to them; their gates run in the channel below, where no stub of in or cf_out passes.
FINE_GATES = ["xreset_fine.gate", "xconnect_fine.gate"]
SLOW = {"dis_l": 2, "clamp": (0.42, 10)}

PORTS = ["in", "inj", "out", "vcm", "vrst", "ibias", "reset", "reset_fine", "connect", "connect_fine",
         "clear", "vdd", "vss"]


def draw(path):
    out = Layout("integrator")
    plan = Plan(out)
    reset = bootswitch("xreset", "out", "in", "reset_on", 2)
    reset_fine = bootswitch("xreset_fine", "out", "in", "reset_fine_on", 0.84, dummy=False, **SLOW)
    connect = bootswitch("xconnect", "out", "cf_out", "connect_on", 4)
    connect_fine = bootswitch("xconnect_fine", "out", "cf_out", "connect_fine_on", 1.68, dummy=False, **SLOW)
    load = bootswitch("xload_switch", "out", "load", "load_on", 1)
    buffers = [buffer(f"xbuf_{name}", name, f"{name}_on")
               for name in ["reset", "reset_fine", "connect", "connect_fine", "clear"]]
    buffers += [nor("xload_set", "load_off", "reset_fine_on", "load_on"),
                nor("xload_clear", "load_on", "connect_fine_on", "load_off")]
    matched, bias, ota_pmos, regulation = ota()
    clear = ("xclear", "cf_out", "clear_on", 1, 0.15, 1, "vrst")
    capacitors = [Capacitor("xcf", "in", "cf_out", 15.66), Capacitor("xcinj", "in", "inj", 10.44)]

    # The input pair, cf, cinj, the pass devices of the switches and clear sit together in the top
    # row, so the input node and the bottom plate of cf each stay on one short shielded track. Each
    # switch keeps its drivers and bootstrap capacitor beside them in the same row. The buffers sit
    # at the right end of the bottom row, next to the spine that the drives climb, so the drives
    # leave the output's track early.
    rows = [
        Row([("n", "vss", load[0])] + load[1] + [("c", None, [Capacitor("xload", "load", "vss", 22.36)])]
            + [("n", "vss", sum((b[0] for b in buffers), [])), ("p", "vdd", sum((b[1] for b in buffers), []))]),
        Row([("n", "vss", bias)]),
        Row([("p", "vdd", ota_pmos), ("p", "ta", regulation)]),
        Row([("n", "vss", matched), ("c", None, capacitors),
             ("n", "vss", reset[0] + reset_fine[0] + connect[0] + connect_fine[0] + [clear])]
            + reset[1] + reset_fine[1] + connect[1] + connect_fine[1], down=["out"] + FINE_GATES),
    ]
    ring_rows = (1, 3)

    y = 0.0
    ring_right = 0.0
    for index, row in enumerate(rows):
        if index == ring_rows[0]:
            ring_bottom = y
            y += 1.2
        right = row.draw(out, 0.0, y)
        plan.right = max(plan.right, right)
        if index >= ring_rows[0]:
            ring_right = max(ring_right, right)
        upper = rows[index + 1].down if index + 1 < len(rows) else ()
        y = plan.channel(y + row.height + 0.6, row.stubs, upper) + 0.6

        # The output reaches the switches of the top row from the channel below it, so it never
        # runs under the stubs of the input node and the bottom plate of cf
        if row.down_stubs:
            tracks, stubs = plan.channels[-2]
            clashes = [x for _, x, *_ in row.down_stubs for _, other, *_ in stubs if abs(x - other) < 0.8]
            assert not clashes, f"output stubs meet the stubs below at {clashes}"
            stubs += row.down_stubs

        # guard ring, tied to the vss track below its top side
        if index == ring_rows[1]:
            tie = guard_ring(out, -2.0, ring_bottom, ring_right, y + 0.4)
            row.stubs.append(("vss", tie[0], tie[1]))
            y += 1.4
    plan.connect(PORTS)
    out.layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
