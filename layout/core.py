import json
import os
import pya

# SIZES FROM THE SCHEMATIC
FIXED_UNITS = 4                      # fixed tail units, 16 um of mirror each
TRIM_UNITS = {"t0": 1, "t1": 2, "t2": 4}
TAIL_FINGER = 4.0
TAIL_LENGTH = 1.0
TAIL_UNIT_FINGERS = 4
SWITCH_FINGER = 2.0                  # leg and enable switches, 8 um per unit
PAIR_UNITS = 14                      # per side, 2 fingers of 4 um each
PAIR_FINGER = 4.0
MIN_LENGTH = 0.13
BANK_BITS = 5
BANK_SWITCH_FINGERS = 8              # 20 um per unit
BANK_SWITCH_FINGER = 2.5
BANK_CAP = 5.75
FIXED_CAP = 21.9
BIAS_WIDTH = 0.5
BIAS_LENGTH = 40.0

# FLOORPLAN
MIDDLE = 30.0                        # half width of the bank's middle column
SPINES = 12.0                        # width of the bank's spine zone on either side
ARRAY_COLUMNS = 4                    # without the ring of dummies
ARRAY_ROWS = 8
CAP_PITCH = 8.0
BANK_ROW_UNITS = 8

OUTPUT = "build/layout/kosvel_core.gds"
TERMINALS = "build/layout/kosvel_core_terminals.json"
STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67,
    "TM1": 126, "TM2": 134, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133,
}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = {"M1": "Via1", "M2": "Via2", "M3": "Via3", "M4": "Via4"}
KIT_NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
             "TM1": "TopMetal1", "TM2": "TopMetal2"}

TRACK = 0.3
PITCH = 0.6
MARGIN = 0.9                         # device edge to its first track
GAP = 0.8
TIE_GAP = 0.7
TIE = 0.78


def um(value):
    return "%gu" % value


def device_width(fingers, length):
    return 0.3 + fingers * (length + 0.38)


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("kosvel_core")
        self.layer = {name: self.layout.layer(number, 0) for name, number in LAYERS.items()}
        self.cells = {}
        self.tracks = {}
        self.spines = {}
        self.straps = {}
        self.wide = set()
        self.terminals = []

    def terminal(self, net, layer, box, **device):
        self.terminals.append({"net": net, "layer": layer, "box": [round(v, 4) for v in box],
                               "device": device})

    # PRIMITIVES
    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.cells[key].cell_index(), pya.DTrans(x, y)))

    def cut(self, lower, x, y, vertical=False):
        upper = METALS[METALS.index(lower) + 1]
        dx, dy = (0.105, 0.145) if vertical else (0.145, 0.105)
        self.rect(CUTS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(lower, x - dx, y - dy, x + dx, y + dy)
        self.rect(upper, x - dx, y - dy, x + dx, y + dy)

    def stack(self, bottom, top, x, y, columns=4, rows=2, top_cuts=1):
        params = {"b_layer": KIT_NAMES[bottom], "t_layer": KIT_NAMES[top],
                  "vn_columns": columns, "vn_rows": rows, "vt1_columns": 2, "vt1_rows": 2,
                  "vt2_columns": top_cuts, "vt2_rows": top_cuts}
        self.place("via_stack", params, x, y)

    def array(self, cut, x1, y1, x2, y2, size, space, skip=()):
        """Fills a box with cuts, leaving out the columns that touch a skipped x range."""
        pitch = size + space
        columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
        rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1:
            return
        left = round((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2, 3)
        bottom = round((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2, 3)
        for i in range(columns):
            cx = left + i * pitch
            if any(a < cx + size and cx < b for a, b in skip):
                continue
            for j in range(rows):
                cy = bottom + j * pitch
                self.rect(cut, cx, cy, cx + size, cy + size)

    def tower(self, x1, y1, x2, y2, top="TM1", gaps=(), height=1.7):
        """Metal2 to Metal5 over one box with full via arrays, then TopVia1 into a TopMetal1 bar
        of the given height and, for top="TM2", TopVia2 on into TopMetal2 (drawn by the caller).
        gaps are x ranges kept free of the top metals."""
        for layer in ("M3", "M4", "M5"):
            self.rect(layer, x1, y1, x2, y2)
        for lower in ("M2", "M3", "M4"):
            self.array(CUTS[lower], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.29)
        middle = (y1 + y2) / 2
        low, high = middle - height / 2, middle + height / 2
        self.array("TopVia1", x1 + 0.42, max(y1 + 0.1, low + 0.42), x2 - 0.42, min(y2 - 0.1, high - 0.42),
                   0.42, 0.42, skip=[(a - 0.84, b + 0.84) for a, b in gaps])
        edges = [x1] + [v for gap in gaps for v in gap] + [x2]
        for left, right in zip(edges[0::2], edges[1::2]):
            self.rect("TM1", left, low, right, high)
        if top == "TM2":
            self.array("TopVia2", x1 + 0.5, low + 0.5, x2 - 0.5, high - 0.5, 0.9, 1.06,
                       skip=[(a - 0.5, b + 0.5) for a, b in gaps])

    def label(self, net, layer, x, y):
        number = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(x, y)))

    # TRACKS AND SPINES
    def channel(self, name, base, nets, direction=1, layer="M2"):
        """Horizontal tracks stacked from base; nets holds (net, width), None for a gap."""
        y = base
        for net, width in nets:
            if net is not None:
                self.tracks[(name, net)] = {"y": y + direction * width / 2, "width": width,
                                            "xs": [], "layer": layer}
            y += direction * (width + PITCH - TRACK)
        return y

    def track(self, channel, net):
        return self.tracks[(channel, net)]

    def column(self, x, y_from, channel, net, width=0.16):
        track = self.track(channel, net)
        y = track["y"]
        self.rect("M1", x - width / 2, y_from, x + width / 2, y)
        self.cut("M1", x, y)
        track["xs"].append(x)

    def wide_column(self, x, y, finger, channel, net, width=1.3):
        """A drain taken out of the device on a wide Metal1 finger with a Via1 array on its track."""
        track = self.track(channel, net)
        up = track["y"] > y
        edge = y + finger + 0.2 if up else y - 0.2
        far = track["y"] + (1 if up else -1) * track["width"] / 2
        self.rect("M1", x - 0.08, y + finger / 2, x + 0.08, edge)
        self.rect("M1", x - width / 2, edge, x + width / 2, far)
        half = track["width"] / 2
        self.array("Via1", x - width / 2 + 0.06, track["y"] - half + 0.06, x + width / 2 - 0.06,
                   track["y"] + half - 0.06, 0.19, 0.22)
        track["xs"].append(x)

    def riser(self, x, y_from, channel, net, vertical=False):
        """A pin taken up to Metal3 and down again on its track."""
        track = self.track(channel, net)
        y = track["y"]
        self.cut("M1", x, y_from, vertical)
        self.cut("M2", x, y_from, vertical)
        self.rect("M2", x - 0.145, y_from - 0.26, x + 0.145, y_from + 0.26)
        self.rect("M3", x - 0.1, y_from, x + 0.1, y)
        self.cut("M2", x, y)
        track["xs"].append(x)

    def spine(self, net, x, width=0.4):
        self.spines[net] = {"x": x, "ys": [], "width": width}

    def finish(self):
        for (channel, net), track in self.tracks.items():
            if not track["xs"]:
                continue
            y = track["y"]
            xs = list(track["xs"])
            if net in self.spines and not track.get("local"):
                spine = self.spines[net]
                xs.append(spine["x"])
                spine["ys"].append(y)
                self.cut("M2" if track["layer"] == "M2" else "M3", spine["x"], y)
            half = track["width"] / 2
            self.rect(track["layer"], min(xs) - 0.25, y - half, max(xs) + 0.25, y + half)
        for net, spine in self.spines.items():
            if not spine["ys"]:
                raise ValueError("spine %s has no track" % net)
            half = spine["width"] / 2
            low, high = min(spine["ys"]) - 0.3, max(spine["ys"]) + 0.3
            self.rect("M3", spine["x"] - half, low, spine["x"] + half, high)
            spine["span"] = (low, high)

    # ROWS OF TRANSISTORS
    def nmos(self, x, y, finger, length, fingers, even, odd, gate, gate_side, sides):
        self.place("nmos", {"w": um(finger * fingers), "l": um(length), "ng": str(fingers)}, x, y)
        pitch = length + 0.38
        width = device_width(fingers, length)
        for k in range(fingers + 1):
            net = even if k % 2 == 0 else odd
            cx = x + 0.15 + k * pitch
            self.terminal(net, "M1", (cx - 0.08, y, cx + 0.08, y + finger), type="nmos", gate=gate,
                          nets=sorted({even, odd}), finger=finger, length=length, fingers=fingers,
                          origin=[round(x, 4), round(y, 4)])
            if sides[net] is None:
                self.straps.setdefault(net, []).append(cx)
            elif net in self.wide:
                self.wide_column(cx, y, finger, sides[net], net)
            else:
                self.column(cx, y + finger / 2, sides[net], net)

        # gate bar, contacted beyond the last column
        if gate_side == "top":
            bar = (y + finger + 0.18, y + finger + 0.48)
        else:
            bar = (y - 0.48, y - 0.18)
        contact_x = x + width + 0.33
        contact_y = (bar[0] + bar[1]) / 2
        self.rect("GatPoly", x + 0.34, bar[0], contact_x + 0.15, bar[1])
        self.rect("Cont", contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        self.rect("M1", contact_x - 0.13, contact_y - 0.13, contact_x + 0.13, contact_y + 0.13)
        self.column(contact_x, contact_y, self.row_channels[gate_side], gate, width=0.2)
        return width + 0.48

    def tie(self, x, y, finger, channel):
        y0 = y + finger / 2 - TIE / 2
        self.place("ptap1", {"w": um(TIE), "l": um(TIE)}, x, y0)
        self.column(x + TIE / 2, y0 + TIE / 2, channel, "vss", width=0.26)
        return TIE

    def row(self, name, y, finger, length, elements, top, bottom, sides, center=0.0):
        """Places a row of nmos and ties centred on x=center with its own top and bottom channels.

        sides maps a diffusion net to "top", "bottom" or None (a strap over the devices)."""
        self.row_channels = {"top": name + "_top", "bottom": name + "_bottom"}
        top_end = self.channel(name + "_top", y + finger + MARGIN - TRACK / 2 - 0.15, top, 1)
        bottom_end = self.channel(name + "_bottom", y - MARGIN + TRACK / 2 + 0.15, bottom, -1)
        resolved = {net: (self.row_channels[side] if side else None) for net, side in sides.items()}
        self.straps = {}
        x = center - row_width(elements, length) / 2
        previous = None
        for element in elements:
            if previous is not None:
                x += TIE_GAP if "tie" in (element[0], previous) else GAP
            if element[0] == "tie":
                x += self.tie(x, y, finger, resolved["vss"])
            else:
                _, fingers, even, odd, gate, gate_side = element
                x += self.nmos(x, y, finger, length, fingers, even, odd, gate, gate_side, resolved)
            previous = element[0]
        return top_end, bottom_end

    def strap(self, name, net, y, height):
        xs = self.straps.get(net, [])
        steps = int((height - 0.6) / 0.5)
        for cx in xs:
            for step in range(steps + 1):
                self.cut("M1", cx, y - steps * 0.25 + step * 0.5)
        self.tracks[(name, net)] = {"y": y, "width": height, "xs": xs, "layer": "M2", "local": True}


def row_width(elements, length):
    total = 0.0
    previous = None
    for element in elements:
        if previous is not None:
            total += TIE_GAP if "tie" in (element[0], previous) else GAP
        total += TIE if element[0] == "tie" else device_width(element[1], length) + 0.48
        previous = element[0]
    return total


def symmetric_order(counts, center):
    """Row order with half of every group on each side and the odd units by the centre."""
    half_counts = {name: count // 2 for name, count in counts.items()}
    placed = {name: 0 for name in counts}
    half = []
    for _ in range(sum(half_counts.values())):
        open_names = [n for n in counts if placed[n] < half_counts[n]]
        name = max(open_names, key=lambda n: (half_counts[n] - placed[n]) / half_counts[n])
        placed[name] += 1
        half.append(name)
    odd = [name for name, count in counts.items() if count % 2]
    middle = list(reversed(odd[1::2])) + center + odd[0::2]
    return half + middle + list(reversed(half))


def centroid_grid(columns, rows, counts):
    """Bits on an array in point-symmetric pairs; the smallest bit takes one cell of the
    central pair and a dummy (None) the other."""
    cx, cy = (columns - 1) / 2, (rows - 1) / 2
    cells = sorted(((c, r) for r in range(rows) for c in range(columns)),
                   key=lambda p: ((p[0] - cx) ** 2 + (p[1] - cy) ** 2, p[1], p[0]))
    pairs, seen = [], set()
    for cell in cells:
        if cell not in seen:
            other = (columns - 1 - cell[0], rows - 1 - cell[1])
            seen.update([cell, other])
            pairs.append((cell, other))
    names = sorted(counts, key=lambda n: counts[n])
    grid = {pairs[0][0]: names[0], pairs[0][1]: None}
    quota = {n: counts[n] // 2 for n in names[1:]}
    taken = {n: 0 for n in quota}
    for pair in pairs[1:]:
        open_names = [n for n in quota if taken[n] < quota[n]]
        name = max(open_names, key=lambda n: ((quota[n] - taken[n]) / quota[n], quota[n]))
        taken[name] += 1
        grid[pair[0]] = grid[pair[1]] = name
    return grid


def build():
    core = Core()
    legs = {"f": FIXED_UNITS, **TRIM_UNITS}
    leg_gates = {"f": "vdd", "t0": "tail0", "t1": "tail1", "t2": "tail2"}
    leg_list = ["f", "t2", "t1", "t0"]
    bits = list(range(BANK_BITS))

    # SPINES
    tail_x = -MIDDLE - SPINES - 20.0
    bank_x = -MIDDLE - SPINES + 0.6
    tail_nets = ["itail", "en", "tail0", "tail1", "tail2", "s0", "r0"] + \
        ["c" + leg for leg in leg_list] + ["e" + leg for leg in leg_list]
    for index, net in enumerate(tail_nets):
        core.spine(net, tail_x + index * PITCH * 1.2)
    core.spine("vss", bank_x, width=1.0)
    core.spine("vdd", bank_x + 1.4, width=1.0)
    for bit in bits:
        core.spine("bank%d" % bit, bank_x + 2.6 + bit * 0.8)
        core.spine("a%d" % bit, bank_x + 6.6 + bit * 0.8)
        core.spine("b%d" % bit, MIDDLE + SPINES - 0.6 - bit * 0.8)

    # PAIR
    pair = [("tie",), ("nmos", 2, "vss", "vss", "vss", "top")]
    for index in range(2 * PAIR_UNITS):
        side = "a" if index % 4 in (0, 3) else "b"
        if side == "a":
            pair.append(("nmos", 2, "src", "outp", "gp", "top"))
        else:
            pair.append(("nmos", 2, "src", "outn", "gn", "bottom"))
        if index % 7 == 6 and index < 2 * PAIR_UNITS - 1:
            pair.append(("tie",))
    pair += [("nmos", 2, "vss", "vss", "vss", "top"), ("tie",)]
    pair_y = 5.0
    core.wide = {"outp", "outn"}
    pair_top, _ = core.row("pair", pair_y, PAIR_FINGER, MIN_LENGTH, pair,
                           [("outp", 2.0), ("gp", TRACK), ("vss", TRACK)], [("outn", 2.0), ("gn", TRACK)],
                           {"src": None, "outp": "top", "outn": "bottom", "vss": "top"})
    core.wide = set()
    src_y = pair_y + PAIR_FINGER / 2
    core.strap("pair_src", "src", src_y, PAIR_FINGER - 1.2)
    pair_left = -row_width(pair, MIN_LENGTH) / 2
    pair_right = -pair_left
    riser_x = pair_right + 3.0

    # TAIL: MIRROR, LEG SWITCHES, ENABLES
    order = symmetric_order(legs, ["diode"])
    mirror = [("tie",), ("nmos", 1, "vss", "vss", "vss", "top")]
    for index, name in enumerate(order):
        if name == "diode":
            mirror.append(("nmos", 1, "s0", "itail", "itail", "top"))
        else:
            mirror.append(("nmos", TAIL_UNIT_FINGERS, "c" + name, "src", "itail", "top"))
        if index % 4 == 3 and index < len(order) - 1:
            mirror.append(("tie",))
    mirror += [("nmos", 1, "vss", "vss", "vss", "top"), ("tie",)]
    mirror_bottom = [("c" + leg, TRACK) for leg in leg_list] + [("s0", TRACK)]
    mirror_y = pair_top + 3.0 + MARGIN + len(mirror_bottom) * PITCH
    sides = {"src": None, "s0": "bottom", "itail": "top", "vss": "top"}
    sides.update({"c" + leg: "bottom" for leg in leg_list})
    mirror_top, _ = core.row("mirror", mirror_y, TAIL_FINGER, TAIL_LENGTH, mirror,
                             [("itail", TRACK), ("vss", TRACK)], mirror_bottom, sides)
    mirror_src = mirror_y + TAIL_FINGER / 2
    core.strap("mirror_src", "src", mirror_src, TAIL_FINGER - 1.2)

    switch = [("tie",), ("nmos", 2, "vss", "vss", "vss", "top")]
    for leg in leg_list:
        switch.append(("nmos", TAIL_UNIT_FINGERS * legs[leg], "e" + leg, "c" + leg,
                       leg_gates[leg], "bottom"))
    switch += [("nmos", 1, "r0", "s0", "vdd", "bottom"), ("nmos", 2, "vss", "vss", "vss", "top"), ("tie",)]
    switch_top = [("c" + leg, TRACK) for leg in leg_list] + [("s0", TRACK), ("vss", TRACK)]
    switch_bottom = [("e" + leg, TRACK) for leg in leg_list] + \
        [("r0", TRACK), ("vdd", TRACK), ("tail2", TRACK), ("tail1", TRACK), ("tail0", TRACK)]
    switch_y = mirror_top + 1.0 + MARGIN + len(switch_bottom) * PITCH
    sides = {"vss": "top", "s0": "top", "r0": "bottom"}
    sides.update({"c" + leg: "top" for leg in leg_list})
    sides.update({"e" + leg: "bottom" for leg in leg_list})
    switch_end, _ = core.row("switch", switch_y, SWITCH_FINGER, MIN_LENGTH, switch,
                             switch_top, switch_bottom, sides)

    enable = [("tie",), ("nmos", 2, "vss", "vss", "vss", "bottom")]
    for leg in leg_list:
        enable.append(("nmos", TAIL_UNIT_FINGERS * legs[leg], "vss", "e" + leg, "en", "bottom"))
    enable += [("nmos", 1, "vss", "r0", "vdd", "bottom"), ("nmos", 2, "vss", "vss", "vss", "bottom"),
               ("tie",)]
    enable_top = [("e" + leg, TRACK) for leg in leg_list] + [("r0", TRACK)]
    enable_bottom = [("vss", TRACK), ("en", TRACK), ("vdd", TRACK)]
    enable_y = switch_end + 1.0 + MARGIN + len(enable_bottom) * PITCH
    sides = {"vss": "bottom", "r0": "top"}
    sides.update({"e" + leg: "top" for leg in leg_list})
    tail_end, _ = core.row("enable", enable_y, SWITCH_FINGER, MIN_LENGTH, enable,
                           enable_top, enable_bottom, sides)

    # BANK SWITCHES
    rows = []
    units = [b for b in reversed(bits) if 2 ** b >= BANK_ROW_UNITS for _ in range(2 ** b)]
    while units:
        rows.append(units[:BANK_ROW_UNITS])
        units = units[BANK_ROW_UNITS:]
    small = {b: 2 ** b for b in bits if 2 ** b < BANK_ROW_UNITS}
    rows.append([int(n) for n in symmetric_order({str(b): c for b, c in small.items()}, [])])
    y = tail_end + 2.0
    for number, units in enumerate(rows):
        present = sorted(set(units), reverse=True)
        elements = [("tie",), ("nmos", 2, "vss", "vss", "vss", "top")]
        for index, bit in enumerate(units):
            elements.append(("nmos", BANK_SWITCH_FINGERS, "a%d" % bit, "b%d" % bit, "bank%d" % bit, "top"))
            if index == len(units) // 2 - 1 and len(units) > 4:
                elements.append(("tie",))
        elements += [("nmos", 2, "vss", "vss", "vss", "top"), ("tie",)]
        top = [("a%d" % b, TRACK) for b in present] + [("bank%d" % b, TRACK) for b in present] + \
            [("vss", TRACK)]
        bottom = [("b%d" % b, TRACK) for b in present]
        sides = {"vss": "top"}
        sides.update({"a%d" % b: "top" for b in present})
        sides.update({"b%d" % b: "bottom" for b in present})
        row_y = y + MARGIN + len(bottom) * PITCH
        y, _ = core.row("bank%d" % number, row_y, BANK_SWITCH_FINGER, MIN_LENGTH, elements, top, bottom, sides)
        y += 1.0
    switches_end = y

    # BIT DRIVERS AND BIAS RESISTORS
    drivers = pya.Layout()
    drivers.read(STDCELL_GDS)
    inverter = core.layout.create_cell("sg13g2_inv_1")
    inverter.copy_tree(drivers.cell("sg13g2_inv_1"))
    inverter_width = 1.44
    left = -MIDDLE + 2.0
    driver_base = switches_end + 2.0
    bank_in_end = core.channel("drivers_in", driver_base, [("bank%d" % b, TRACK) for b in bits])
    driver_y = bank_in_end + 1.2
    for index, bit in enumerate(bits):
        x = left + 3.0 + index * inverter_width
        core.top.insert(pya.DCellInstArray(inverter.cell_index(), pya.DTrans(x, driver_y)))
    bitb_base = driver_y + 4.0 + 1.2
    bitb_end = core.channel("bitb", bitb_base, [("bitb%d" % b, TRACK) for b in bits])
    for index, bit in enumerate(bits):
        x = left + 3.0 + index * inverter_width
        core.riser(x + 0.465, driver_y + 1.685, "drivers_in", "bank%d" % bit)
        core.riser(x + 0.97, driver_y + 2.0, "bitb", "bitb%d" % bit, vertical=True)
    for net, rail in (("vss", 0.0), ("vdd", 3.78)):
        core.rect("M1", left + 1.0, driver_y + rail - 0.22, left + 3.0, driver_y + rail + 0.22)
        core.tracks[("driver_" + net, net)] = {"y": driver_y + rail, "width": TRACK, "xs": [left + 1.4],
                                              "layer": "M2"}
        core.cut("M1", left + 1.4, driver_y + rail)

    resistor_y = bitb_end + 1.0
    resistor_pitch = 2.0
    resistor_left = left + 12.0
    ends_base = resistor_y + BIAS_LENGTH + 1.2
    ends = [("a%d" % b, TRACK) for b in bits] + [("b%d" % b, TRACK) for b in bits]
    bias_end = core.channel("bias_ends", ends_base, ends)
    order = [("a", b) for b in reversed(bits)] + [("b", b) for b in bits]
    for index, (side, bit) in enumerate(order):
        x = resistor_left + index * resistor_pitch
        core.place("rhigh", {"w": um(BIAS_WIDTH), "l": um(BIAS_LENGTH)}, x, resistor_y)
        core.column(x + 0.25, resistor_y + BIAS_LENGTH + 0.28, "bias_ends", "%s%d" % (side, bit))
        core.column(x + 0.25, resistor_y - 0.28, "bitb", "bitb%d" % bit)
    for bit in bits:
        core.tracks[("bitb", "bitb%d" % bit)]["local"] = True

    # FIXED CAPACITOR
    fixed_x = MIDDLE - FIXED_CAP - 1.5
    fixed_y = switches_end + 3.0
    core.place("cmim", {"w": um(FIXED_CAP), "l": um(FIXED_CAP)}, fixed_x, fixed_y)

    # CAPACITOR ARRAYS
    # A ring of dummies has both plates on the side's own plate net, so LVS drops them as shorted.
    counts = {b: 2 ** b for b in bits}
    grid = centroid_grid(ARRAY_COLUMNS, ARRAY_ROWS, counts)
    columns, rows = ARRAY_COLUMNS + 2, ARRAY_ROWS + 2
    array_inner = MIDDLE + SPINES + 8.0
    array_y = tail_end + 4.0
    row_pitch = BANK_CAP + 2.0
    cap_rows = [array_y + 0.6 + row * row_pitch for row in range(rows)]
    for sign, prefix, plate in ((-1, "a", "outp"), (1, "b", "outn")):
        for row, cap_y in enumerate(cap_rows):
            cells = {}
            for k in range(columns):
                inside = 1 <= k <= ARRAY_COLUMNS and 1 <= row <= ARRAY_ROWS
                cells[k] = grid[(k - 1, row - 1)] if inside else "dummy"
            present = sorted({b for b in cells.values() if isinstance(b, int)}, reverse=True)
            nets = ["%s%d" % (prefix, b) for b in present]
            if None in cells.values():
                nets.append(plate)
            name = "%sarray%d" % (prefix, row)
            for index, net in enumerate(nets):
                core.tracks[(name, net)] = {"y": cap_y + 0.9 + index * 1.2, "width": TRACK, "xs": [],
                                            "layer": "M4", "local": net == plate}
            centers = []
            for k, bit in cells.items():
                offset = array_inner + k * CAP_PITCH
                x = offset if sign > 0 else -offset - BANK_CAP
                core.place("cmim", {"w": um(BANK_CAP), "l": um(BANK_CAP)}, x, cap_y)
                center = x + BANK_CAP / 2
                core.stack("TM1", "TM2", center, cap_y + BANK_CAP / 2, top_cuts=2)
                centers.append(center)
                net = "%s%d" % (prefix, bit) if isinstance(bit, int) else (plate if bit is None else None)
                if isinstance(bit, int):
                    core.terminal(net, "M5", (x - 0.6, cap_y - 0.6, x + BANK_CAP + 0.6, cap_y + BANK_CAP + 0.6),
                                  type="cmim", top=plate, size=BANK_CAP)
                if net is None and k == 0 and plate in nets:
                    net = plate
                if net:
                    track = core.track(name, net)
                    core.cut("M4", center, track["y"])
                    track["xs"].append(center)

            # dummy bottom plates tied to the top-plate bar beside the array
            for k, direction in ((0, -sign), (columns - 1, sign)):
                center = centers[k]
                edge = center + direction * (BANK_CAP / 2 + 0.6)
                stack_x = center + direction * (BANK_CAP / 2 + 2.6)
                core.rect("M5", edge, cap_y + BANK_CAP / 2 - 1.0, stack_x, cap_y + BANK_CAP / 2 + 1.0)
                core.stack("M5", "TM1", stack_x, cap_y + BANK_CAP / 2)
                core.rect("TM1", min(stack_x, center), cap_y + 1.0, max(stack_x, center), cap_y + BANK_CAP - 1.0)
            if not 1 <= row <= ARRAY_ROWS:
                core.rect("M5", min(centers) - BANK_CAP / 2 - 0.6, cap_y - 0.6,
                          max(centers) + BANK_CAP / 2 + 0.6, cap_y + BANK_CAP + 0.6)

            # top plates of a row joined on TopMetal2 out to the riser
            far = array_inner + (columns - 1) * CAP_PITCH + BANK_CAP / 2 + 2.0
            near = riser_x
            x1, x2 = (-far, -near) if sign < 0 else (near, far)
            # 4 um tall at least, so the TopVia2 landings never stick out of the bar
            half = max(BANK_CAP / 2 - 1.0, 2.0)
            core.rect("TM2", x1, cap_y + BANK_CAP / 2 - half, x2, cap_y + BANK_CAP / 2 + half)
    array_top = cap_rows[-1] + BANK_CAP + 1.0

    plan = {name: value for name, value in locals().items() if not name.startswith("_")}
    return core, plan


def feeds(core, plan):
    """Pair, tail and bank joined on the top metals; the coil ports at the bottom corners."""
    edge = 0.0
    left, right = plan["pair_left"], plan["pair_right"]
    outp = core.track("pair_top", "outp")
    outn = core.track("pair_bottom", "outn")
    src = core.track("pair_src", "src")
    mirror = core.track("mirror_src", "src")

    # drains: a via tower along each drain track, wide TopMetal2 bars to risers at the row ends
    gap = [(-4.5, 4.5)]
    for track in (outp, outn):
        low, high = min(track["xs"]) - 0.6, max(track["xs"]) + 0.6
        half = track["width"] / 2
        core.rect("M2", low, track["y"] - half, high, track["y"] + half)
        core.tower(low, track["y"] - half, high, track["y"] + half, top="TM2", gaps=gap, height=2.1)
    bar = 7.0
    outp_bottom = outp["y"] - 1.05
    core.rect("TM2", left - 5.0, outp_bottom, right - 1.0, outp_bottom + bar)
    core.rect("TM2", left - 6.0, edge, left, outp_bottom + bar)
    core.rect("TM2", left + 2.5, edge, right + 5.0, outp_bottom - 2.0)

    # common source: towers into TopMetal1 on both straps, one TopMetal1 run between them
    # the mirror's tower stays inside the spines
    for track, reach in ((src, right), (mirror, MIDDLE - 3.0)):
        low, high = max(min(track["xs"]) - 0.3, -reach), min(max(track["xs"]) + 0.3, reach)
        half = track["width"] / 2
        core.tower(low, track["y"] - half, high, track["y"] + half, top="TM1")
    core.rect("TM1", -2.8, src["y"], 2.8, mirror["y"])

    # gate ports at the bottom edge
    gp = core.track("pair_top", "gp")
    gn = core.track("pair_bottom", "gn")
    gp_x = left - 9.5
    gn_x = right + 9.5
    gp["xs"].append(gp_x)
    gn["xs"].append(gn_x)
    core.stack("M2", "TM2", gp_x, gp["y"], columns=2, rows=2)
    core.stack("M2", "TM2", gn_x, gn["y"], columns=2, rows=2)
    core.rect("TM2", gp_x - 1.0, edge, gp_x + 1.0, gp["y"] + 1.0)
    core.rect("TM2", gn_x - 1.0, edge, gn_x + 1.0, gn["y"] + 1.0)

    # drains up to the capacitor arrays and the fixed capacitor
    riser_x = plan["riser_x"]
    top = plan["array_top"]
    core.rect("TM2", -riser_x - 2.0, edge, -riser_x + 2.0, top)
    core.rect("TM2", riser_x - 2.0, edge, riser_x + 2.0, top)
    core.rect("TM2", -riser_x - 4.0, plan["mirror_y"], -riser_x + 2.0, top)
    core.rect("TM2", riser_x - 2.0, plan["mirror_y"], riser_x + 4.0, top)
    fixed_x, fixed_y = plan["fixed_x"], plan["fixed_y"]
    center_y = fixed_y + FIXED_CAP / 2
    core.stack("TM1", "TM2", fixed_x + FIXED_CAP / 2, center_y, top_cuts=2)
    core.rect("TM2", -riser_x, center_y - 2.0, fixed_x + FIXED_CAP / 2, center_y + 2.0)
    plate_x = fixed_x + FIXED_CAP + 2.0
    core.rect("M5", fixed_x + FIXED_CAP, center_y - 1.5, plate_x + 1.0, center_y + 1.5)
    core.stack("M5", "TM2", plate_x + 0.5, center_y, columns=1, rows=1)
    core.rect("TM2", plate_x - 0.5, center_y - 2.0, riser_x, center_y + 2.0)
    return edge


def label_ports(core, plan, edge):
    for net in ["vdd", "vss", "itail", "en", "tail2", "tail1", "tail0"] + \
            ["bank%d" % b for b in range(BANK_BITS)]:
        spine = core.spines[net]
        core.label(net, "M3", spine["x"], sum(spine["span"]) / 2)
        if net in ("vdd", "vss"):
            half = spine["width"] / 2
            core.terminal(net, "M3", (spine["x"] - half, spine["span"][0], spine["x"] + half, spine["span"][1]),
                          type="pin")
    core.label("outp", "TM2", -plan["riser_x"], edge + 1.0)
    core.label("outn", "TM2", plan["riser_x"], edge + 1.0)
    for net, x in (("outp", -plan["riser_x"]), ("outn", plan["riser_x"])):
        core.terminal(net, "TM2", (x - 2.0, edge, x + 2.0, edge + 2.0), type="port")
    core.label("gp", "TM2", plan["pair_left"] - 9.5, edge + 1.0)
    core.label("gn", "TM2", plan["pair_right"] + 9.5, edge + 1.0)


def main():
    core, plan = build()
    edge = feeds(core, plan)
    core.finish()
    label_ports(core, plan, edge)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    core.layout.write(OUTPUT)
    with open(TERMINALS, "w") as stream:
        json.dump({"generated": "layout/core.py", "cell": "kosvel_core", "terminals": core.terminals},
                  stream, indent=1)


main()
