import json
import os
import pya

# SIZES FROM THE SCHEMATIC
FIXED_UNITS = 7                      # fixed tail units, 24 um of mirror each
TRIM_UNITS = {"t0": 1, "t1": 2, "t2": 4}
TAIL_FINGER = 12.0
TAIL_LENGTH = 1.5
TAIL_UNIT_FINGERS = 2
SWITCH_FINGER = 2.0                  # leg and enable switches, 8 um per unit
SWITCH_UNIT_FINGERS = 4
PAIR_UNITS = 14                      # per side, 2 fingers of 4 um each
PAIR_FINGER = 4.0
MIN_LENGTH = 0.13
BANK_BITS = 5
BANK_SWITCH_FINGERS = 8              # 20 um per unit
BANK_SWITCH_FINGER = 2.5
BANK_CAP = 5.75
FIXED_CAP = 19.4
BIAS_WIDTH = 0.5
BIAS_LENGTH = 40.0

# FLOORPLAN
MIDDLE = 30.0                        # half width of the driver and fixed-capacitor region
UNIT_PITCH = 7.5                     # bank slot, a capacitor above and below each switch
BANK_UPPER = 13.8                    # upper capacitor of a bank row over its lower one
BANK_ROW_PITCH = 21.2
RISER = 7.0                          # outer edge of the drain risers above the tail, past their centre
GATE_TRACK = 0.8
RISER_PLATE = 25.0                   # inner edge of the riser plates over the tail
TAIL_TRACK = 1.0                     # room for a 2 by 2 Via1 array under every strip of a tail unit
GATE_PORT_X = 52.5
TM2_WIDE_SPACE = 5.0                 # TopMetal2 beside a line over 5 um wide on a run over 50 um (TM2.bR)
VSS_BUS = 3.0                        # 6 mA on Metal2, lifted to TopMetal1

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
        self.double_gate = False
        self.wide_width = 1.3
        self.gate_offset = 0.33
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
        track["reach"] = max(track.get("reach", 0.25), width / 2)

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
            reach = track.get("reach", 0.25)
            self.rect(track["layer"], min(xs) - reach, y - half, max(xs) + reach, y + half)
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
                self.wide_column(cx, y, finger, sides[net], net, width=self.wide_width)
            else:
                self.column(cx, y + finger / 2, sides[net], net)

        # gate bar, contacted beyond the last column
        if gate_side == "top":
            bar = (y + finger + 0.18, y + finger + 0.48)
        else:
            bar = (y - 0.48, y - 0.18)
        contact_x = x + width + self.gate_offset
        contact_y = (bar[0] + bar[1]) / 2
        self.rect("GatPoly", x + 0.34, bar[0], contact_x + 0.15, bar[1])
        self.rect("Cont", contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        self.rect("M1", contact_x - 0.13, contact_y - 0.13, contact_x + 0.13, contact_y + 0.13)
        self.column(contact_x, contact_y, self.row_channels[gate_side], gate, width=0.2)
        if self.double_gate:
            # second contact at the near end halves the bar and contact resistance in series with the gate
            near_x = x - 0.33
            self.rect("GatPoly", near_x - 0.15, bar[0], x + 0.34, bar[1])
            self.rect("Cont", near_x - 0.08, contact_y - 0.08, near_x + 0.08, contact_y + 0.08)
            self.rect("M1", near_x - 0.13, contact_y - 0.13, near_x + 0.13, contact_y + 0.13)
            self.column(near_x, contact_y, self.row_channels[gate_side], gate, width=0.2)
        return width + 0.48

    def tie(self, x, y, finger, channel):
        y0 = y + finger / 2 - TIE / 2
        self.place("ptap1", {"w": um(TIE), "l": um(TIE)}, x, y0)
        self.column(x + TIE / 2, y0 + TIE / 2, channel, "vss", width=0.26)
        return TIE

    def row(self, name, y, finger, length, elements, top, bottom, sides, center=0.0, positions=None):
        """Places a row of nmos and ties centred on x=center with its own top and bottom channels.

        sides maps a diffusion net to "top", "bottom" or None (a strap over the devices).
        positions, if given, holds the centre of every element instead of packing them."""
        self.row_channels = {"top": name + "_top", "bottom": name + "_bottom"}
        top_end = self.channel(name + "_top", y + finger + MARGIN - TRACK / 2 - 0.15, top, 1)
        bottom_end = self.channel(name + "_bottom", y - MARGIN + TRACK / 2 + 0.15, bottom, -1)
        resolved = {net: (self.row_channels[side] if side else None) for net, side in sides.items()}
        self.straps = {}
        self.centers = []
        x = center - row_width(elements, length) / 2
        previous = None
        for index, element in enumerate(elements):
            if positions is not None:
                size = TIE if element[0] == "tie" else device_width(element[1], length)
                x = positions[index] - size / 2
            elif previous is not None:
                x += TIE_GAP if "tie" in (element[0], previous) else GAP
            if element[0] == "tie":
                self.centers.append(x + TIE / 2)
                x += self.tie(x, y, finger, resolved["vss"])
            else:
                _, fingers, even, odd, gate, gate_side = element
                self.centers.append(x + device_width(fingers, length) / 2)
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


def channel_height(nets):
    return sum(width + PITCH - TRACK for _, width in nets)


def link(core, x, low, high, width=2.0):
    """Two tracks on Metal2 joined by a Metal3 strap with a Via2 array at each end."""
    core.rect("M3", x - width / 2, low["y"] - low["width"] / 2, x + width / 2, high["y"] + high["width"] / 2)
    for track in (low, high):
        half = track["width"] / 2
        if width < 1.0:
            core.cut("M2", x, track["y"])
        else:
            core.array("Via2", x - width / 2 + 0.06, track["y"] - half + 0.06, x + width / 2 - 0.06,
                       track["y"] + half - 0.06, 0.19, 0.29)
        track["xs"].append(x)
        track["reach"] = max(track.get("reach", 0.25), width / 2)


def via_bar(core, x1, y1, x2, y2, top="M5"):
    """A Metal2 bar lifted to the given metal with full via arrays."""
    layers = METALS[1:METALS.index(top) + 1]
    for layer in layers:
        core.rect(layer, x1, y1, x2, y2)
    for lower in layers[:-1]:
        core.array(CUTS[lower], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.29)


def wide_strip(core, x, y_from, y_bar, bar, width=0.74):
    """A switch strip widened beyond the device and landed on its Metal2 bar with a Via1 array."""
    up = bar[0] > y_from
    edge = y_from + (0.25 if up else -0.75)
    far = bar[1] if up else bar[0]
    core.rect("M1", x - 0.08, y_from + (-0.2 if up else 0.2), x + 0.08, edge)
    core.rect("M1", x - width / 2, edge, x + width / 2, far)
    low, high = (max(edge, bar[0]), bar[1]) if up else (bar[0], min(edge, bar[1]))
    core.array("Via1", x - width / 2 + 0.06, low + 0.06, x + width / 2 - 0.06, high - 0.06, 0.19, 0.22)


def bank_row(core, y0, flip, slots, index):
    """One row of bank units, each a switch between its two capacitors stacked above and below it.

    A slot holds a bit number or None for a dummy, whose plates are tied to the top-plate net."""
    lower_plate, upper_plate = ("outp", "outn") if flip else ("outn", "outp")
    lower_prefix, upper_prefix = ("a", "b") if flip else ("b", "a")
    present = sorted({b for b in slots if b is not None}, reverse=True)
    lower_name, upper_name = "bankrow%d_low" % index, "bankrow%d_high" % index
    lower_nets = ["vss"] + ["bank%d" % b for b in present] + [lower_prefix + str(b) for b in present]
    for k, net in enumerate(lower_nets):
        core.tracks[(lower_name, net)] = {"y": y0 + 0.45 + k * PITCH, "width": TRACK, "xs": [], "layer": "M2"}
    for k, b in enumerate(present):
        core.tracks[(upper_name, upper_prefix + str(b))] = {"y": y0 + BANK_UPPER + 0.3 + k * PITCH,
                                                          "width": TRACK, "xs": [], "layer": "M2"}
    switch_y = y0 + 8.7
    lower_bar = (y0 + 6.45, y0 + 8.05)
    upper_bar = (y0 + 11.55, y0 + 13.15)
    for slot, bit in enumerate(slots):
        cx = (slot - (len(slots) - 1) / 2) * UNIT_PITCH
        for cap_y, plate, prefix in ((y0, lower_plate, lower_prefix), (y0 + BANK_UPPER, upper_plate, upper_prefix)):
            x = cx - BANK_CAP / 2
            core.place("cmim", {"w": um(BANK_CAP), "l": um(BANK_CAP)}, x, cap_y)
            core.stack("TM1", "TM2", cx, cap_y + BANK_CAP / 2, top_cuts=2)
            if bit is not None:
                core.terminal(prefix + str(bit), "M5", (x - 0.6, cap_y - 0.6, x + BANK_CAP + 0.6, cap_y + BANK_CAP + 0.6),
                              type="cmim", top=plate, size=BANK_CAP)
                core.terminal(plate, "TM1", (x + 0.355, cap_y + 0.355, x + BANK_CAP - 0.355, cap_y + BANK_CAP - 0.355),
                              type="tank", size=BANK_CAP)

        # substrate tie in every slot
        tie_x = cx - 3.67
        core.place("ptap1", {"w": um(TIE), "l": um(TIE)}, tie_x, switch_y + 1.25 - TIE / 2)
        core.column(tie_x + TIE / 2, switch_y + 1.25, lower_name, "vss", width=0.26)

        if bit is None:
            # the stacks' TopMetal1 keeps 0.6 um from the capacitor edges (MIM.e)
            for stack_y, plate_edge, cap_y in ((y0 + 7.6, y0 + 6.3, y0), (y0 + 12.0, y0 + 13.25, y0 + BANK_UPPER)):
                core.rect("M5", cx - 1.3, min(stack_y, plate_edge), cx + 1.3, max(stack_y, plate_edge) + 0.8)
                core.stack("M5", "TM1", cx, stack_y)
                core.rect("TM1", cx - 1.3, min(stack_y - 1.3, cap_y + 1.0), cx + 1.3,
                          max(stack_y + 1.3, cap_y + BANK_CAP - 1.0))
            continue

        # switch, even strips up and odd strips down
        left = cx - device_width(BANK_SWITCH_FINGERS, MIN_LENGTH) / 2
        core.place("nmos", {"w": um(BANK_SWITCH_FINGER * BANK_SWITCH_FINGERS), "l": um(MIN_LENGTH),
                            "ng": str(BANK_SWITCH_FINGERS)}, left, switch_y)
        for k in range(BANK_SWITCH_FINGERS + 1):
            x = left + 0.15 + k * (MIN_LENGTH + 0.38)
            net = (upper_prefix if k % 2 == 0 else lower_prefix) + str(bit)
            core.terminal(net, "M1", (x - 0.08, switch_y, x + 0.08, switch_y + BANK_SWITCH_FINGER), type="nmos",
                          gate="bank%d" % bit, nets=sorted({"a%d" % bit, "b%d" % bit}), finger=BANK_SWITCH_FINGER,
                          length=MIN_LENGTH, fingers=BANK_SWITCH_FINGERS, origin=[round(left, 4), round(switch_y, 4)])
            if k % 2 == 0:
                wide_strip(core, x, switch_y + BANK_SWITCH_FINGER, None, upper_bar)
            else:
                wide_strip(core, x, switch_y, None, lower_bar)
        for bar, plate_edge in ((lower_bar, y0 + 6.3), (upper_bar, y0 + BANK_UPPER - 0.55)):
            via_bar(core, cx - 2.6, bar[0], cx + 2.6, bar[1])
            core.rect("M5", cx - 2.6, min(bar[0], plate_edge), cx + 2.6, max(bar[1], plate_edge))

        # bias links on Metal3 stubs
        lower_track = core.track(lower_name, lower_prefix + str(bit))
        core.rect("M3", cx - 2.2, lower_track["y"] - 0.15, cx - 1.8, lower_bar[0] + 0.1)
        core.cut("M2", cx - 2.0, lower_track["y"])
        lower_track["xs"].append(cx - 2.0)
        upper_track = core.track(upper_name, upper_prefix + str(bit))
        core.rect("M3", cx - 2.2, upper_bar[1] - 0.1, cx - 1.8, upper_track["y"] + 0.15)
        core.cut("M2", cx - 2.0, upper_track["y"])
        upper_track["xs"].append(cx - 2.0)

        # gate bar under the device, contacted beyond its last strip
        width = device_width(BANK_SWITCH_FINGERS, MIN_LENGTH)
        bar = (switch_y - 0.48, switch_y - 0.18)
        contact_x, contact_y = left + width + 0.33, (bar[0] + bar[1]) / 2
        core.rect("GatPoly", left + 0.34, bar[0], contact_x + 0.15, bar[1])
        core.rect("Cont", contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        core.rect("M1", contact_x - 0.13, contact_y - 0.13, contact_x + 0.13, contact_y + 0.13)
        core.column(contact_x, contact_y, lower_name, "bank%d" % bit, width=0.2)


def bank_slots():
    """Four rows of eight units, half of every bit in each pair of rows, bits 1 and 0 near the centre."""
    rows = []
    for index in range(4):
        counts = {"4": 4, "3": 2, "2": 1, ("1" if index in (1, 2) else ("0" if index == 0 else "x")): 1}
        order = symmetric_order(counts, [])
        if index >= 2:
            order = list(reversed(order))
        rows.append([None] + [None if name == "x" else int(name) for name in order] + [None])
    return rows


def build():
    core = Core()
    legs = {"f": FIXED_UNITS, **TRIM_UNITS}
    leg_gates = {"f": "vdd", "t0": "tail0", "t1": "tail1", "t2": "tail2"}
    leg_list = ["f", "t2", "t1", "t0"]
    bits = list(range(BANK_BITS))

    # TAIL ORDER
    order = symmetric_order(legs, ["diode"])
    names = ["tie", "dummy"]
    for index, name in enumerate(order):
        names.append(name)
        if index % 4 == 3 and index < len(order) - 1:
            names.append("tie")
    names += ["dummy", "tie"]
    mirror = []
    for name in names:
        if name == "tie":
            mirror.append(("tie",))
        elif name == "dummy":
            mirror.append(("nmos", 1, "vss", "vss", "vss", "bottom"))
        elif name == "diode":
            mirror.append(("nmos", 1, "s0", "itail", "itail", "bottom"))
        else:
            mirror.append(("nmos", TAIL_UNIT_FINGERS, "c" + name, "src", "itail", "bottom"))
    tail_half = row_width(mirror, TAIL_LENGTH) / 2

    # SPINES
    vss_x = -tail_half - 2.5
    vdd_x = vss_x + 1.3
    core.spine("vss", vss_x, width=1.0)
    core.spine("vdd", vdd_x, width=1.0)
    for index, net in enumerate(["itail", "en", "tail0", "tail1", "tail2"]):
        core.spine(net, vss_x - 1.5 - index * 0.72)
    edge_x = min(vss_x - 1.5 - 4 * 0.72 - 1.0, -GATE_PORT_X - 2.0)
    for bit in bits:
        core.spine("bank%d" % bit, -38.4 - 0.8 * bit)
        core.spine("a%d" % bit, -38.4 - 0.8 * (bit + BANK_BITS))
        core.spine("b%d" % bit, 38.4 + 0.8 * bit)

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
    # high enough that the outn TopMetal2 bar under the row keeps 7.55 um of width and still
    # ends TM2_WIDE_SPACE below the outp bar over it
    pair_y = 8.0
    core.wide = {"outp", "outn"}
    core.double_gate = True
    # gn has a vss track beside it as gp has, so both gate lines see the same neighbours
    pair_top, _ = core.row("pair", pair_y, PAIR_FINGER, MIN_LENGTH, pair,
                           [("outp", 2.0), ("gp", GATE_TRACK), ("vss", TRACK)],
                           [("outn", 2.0), ("gn", GATE_TRACK), ("vss", TRACK)],
                           {"src": None, "outp": "top", "outn": "bottom", "vss": "top"})
    core.wide = set()
    core.double_gate = False
    pair_left = -row_width(pair, MIN_LENGTH) / 2
    pair_right = -pair_left
    core.track("pair_bottom", "vss")["xs"].extend([pair_left, pair_right])
    src_y = pair_y + PAIR_FINGER / 2
    core.strap("pair_src", "src", src_y, PAIR_FINGER - 1.2)
    riser_x = pair_right + 3.0

    # TAIL: MIRROR, LEG SWITCHES, ENABLES, ONE UNIT ABOVE ANOTHER
    # Each unit's current runs straight up through its own switch and enable to the vss bus; the tracks
    # between the rows join a leg's units for LVS and carry almost nothing.
    mirror_top = [("c" + leg, TAIL_TRACK) for leg in leg_list] + [("s0", TAIL_TRACK)]
    mirror_bottom = [("itail", TRACK), ("vss", TRACK)]
    mirror_y = pair_top + 3.0 + MARGIN + channel_height(mirror_bottom)
    sides = {"src": None, "s0": "top", "itail": "bottom", "vss": "bottom"}
    sides.update({"c" + leg: "top" for leg in leg_list})
    core.wide = {"c" + leg for leg in leg_list} | {"s0"}
    core.wide_width = 1.0
    mirror_end, _ = core.row("mirror", mirror_y, TAIL_FINGER, TAIL_LENGTH, mirror, mirror_top, mirror_bottom, sides)
    centers = list(core.centers)
    mirror_src = mirror_y + TAIL_FINGER / 2
    core.strap("mirror_src", "src", mirror_src, TAIL_FINGER - 1.2)

    def unit_row(kind):
        elements = []
        for name in names:
            if name == "tie":
                elements.append(("tie",))
            elif name == "dummy":
                elements.append(("nmos", 1, "vss", "vss", "vss", "top"))
            elif kind == "switch":
                elements.append(("nmos", 1, "r0", "s0", "vdd", "top") if name == "diode" else
                                ("nmos", SWITCH_UNIT_FINGERS, "e" + name, "c" + name, leg_gates[name], "top"))
            else:
                elements.append(("nmos", 1, "vss", "r0", "vdd", "top") if name == "diode" else
                                ("nmos", SWITCH_UNIT_FINGERS, "vss", "e" + name, "en", "top"))
        return elements

    switch_bottom = [("c" + leg, TAIL_TRACK) for leg in leg_list] + [("s0", TAIL_TRACK)]
    switch_top = [("e" + leg, TAIL_TRACK) for leg in leg_list] + [("r0", TAIL_TRACK), ("tail2", TRACK), ("tail1", TRACK),
                                                          ("tail0", TRACK), ("vdd", TRACK), ("vss", TRACK)]
    switch_y = mirror_end + 1.0 + MARGIN + channel_height(switch_bottom)
    sides = {"vss": "top", "s0": "bottom", "r0": "top"}
    sides.update({"c" + leg: "bottom" for leg in leg_list})
    sides.update({"e" + leg: "top" for leg in leg_list})
    # every strip of the switches leaves on a widened finger with a Via1 array, so the gate
    # contact steps further out
    core.wide = {"c" + leg for leg in leg_list} | {"e" + leg for leg in leg_list} | {"s0", "r0"}
    core.wide_width = 0.7
    core.gate_offset = 0.6
    switch_end, _ = core.row("switch", switch_y, SWITCH_FINGER, MIN_LENGTH, unit_row("switch"),
                             switch_top, switch_bottom, sides, positions=centers)

    enable_bottom = [("e" + leg, TAIL_TRACK) for leg in leg_list] + [("r0", TAIL_TRACK)]
    enable_top = [("vss", VSS_BUS), ("en", TRACK), ("vdd", TRACK)]
    enable_y = switch_end + 1.0 + MARGIN + channel_height(enable_bottom)
    sides = {"vss": "top", "r0": "bottom"}
    sides.update({"e" + leg: "bottom" for leg in leg_list})
    core.wide = {"e" + leg for leg in leg_list} | {"r0", "vss"}
    tail_end, _ = core.row("enable", enable_y, SWITCH_FINGER, MIN_LENGTH, unit_row("enable"),
                           enable_top, enable_bottom, sides, positions=centers)
    core.wide = set()
    core.wide_width = 1.3
    core.gate_offset = 0.33

    for name, x in zip(names, centers):
        if name in ("tie", "dummy"):
            continue
        lower, upper = ("s0", "r0") if name == "diode" else ("c" + name, "e" + name)
        # The diode's straps take four cuts a side where a unit's take eight, so its source
        # drop matches a unit's at half of the current.
        width = 1.0 if name == "diode" else 2.0
        link(core, x, core.track("mirror_top", lower), core.track("switch_bottom", lower), width)
        link(core, x, core.track("switch_top", upper), core.track("enable_bottom", upper), width)

    # vss bus lifted to TopMetal1 over the enable row and taken to the cell's edge
    bus = core.track("enable_top", "vss")
    bus_left, bus_right = min(bus["xs"]) - 0.4, max(bus["xs"]) + 0.4
    half = VSS_BUS / 2
    core.tower(bus_left, bus["y"] - half, bus_right, bus["y"] + half, top="TM1", height=VSS_BUS - 0.4)
    core.rect("TM1", edge_x, bus["y"] - half + 0.2, bus_left + 1.0, bus["y"] + half - 0.2)
    vss_pin = (edge_x, bus["y"] - half + 0.2, edge_x + 2.0, bus["y"] + half - 0.2)
    vdd_y = bus["y"] + half + 3.5
    core.stack("M3", "TM1", vdd_x, vdd_y, columns=2, rows=4)
    core.rect("TM1", edge_x, vdd_y - half + 0.2, vdd_x + 0.8, vdd_y + half - 0.2)
    core.tracks[("vdd_rail", "vdd")] = {"y": vdd_y, "width": TRACK, "xs": [vdd_x], "layer": "M2"}
    vdd_pin = (edge_x, vdd_y - half + 0.2, edge_x + 2.0, vdd_y + half - 0.2)

    # BANK
    array_y = vdd_y + half + 3.0
    rows = bank_slots()
    for index, slots in enumerate(rows):
        bank_row(core, array_y + index * BANK_ROW_PITCH, index % 2 == 1, slots, index)

    # top plates of every capacitor row joined on TopMetal2, outp out to the left riser and outn to the right
    array_half = len(rows[0]) * UNIT_PITCH / 2
    cap_rows = []
    for index in range(len(rows)):
        y0 = array_y + index * BANK_ROW_PITCH
        flip = index % 2 == 1
        cap_rows.append((y0 + BANK_CAP / 2, "outp" if flip else "outn"))
        cap_rows.append((y0 + BANK_UPPER + BANK_CAP / 2, "outn" if flip else "outp"))
    for position, (y, net) in enumerate(cap_rows):
        x1, x2 = (-riser_x - 2.0, array_half - 0.5) if net == "outp" else (-array_half + 0.5, riser_x + 2.0)
        core.rect("TM2", x1, y - 2.0, x2, y + 2.0)
        if position + 1 < len(cap_rows) and cap_rows[position + 1][1] == net:
            core.rect("TM2", x1, y, x2, cap_rows[position + 1][0])
    array_top = array_y + len(rows) * BANK_ROW_PITCH
    switches_end = array_top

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

    riser_top = max(array_top, fixed_y + FIXED_CAP / 2 + 2.0)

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
    core.rect("TM2", left + 2.5, edge, right + 5.0, outp_bottom - TM2_WIDE_SPACE)

    # common source: towers into TopMetal1 on both straps, one TopMetal1 run between them
    for track, reach in ((src, right), (mirror, plan["tail_half"])):
        low, high = max(min(track["xs"]) - 0.3, -reach), min(max(track["xs"]) + 0.3, reach)
        half = track["width"] / 2
        core.tower(low, track["y"] - half, high, track["y"] + half, top="TM1")
    core.rect("TM1", -2.8, src["y"], 2.8, mirror["y"])

    # gate ports at the bottom edge, reached through full via arrays; Metal3 doubles each gate track
    for name, net, x in (("pair_top", "gp", -GATE_PORT_X), ("pair_bottom", "gn", GATE_PORT_X)):
        track = core.track(name, net)
        half = GATE_TRACK / 2
        low, high = min(track["xs"]), max(track["xs"])
        core.rect("M3", low, track["y"] - half, high, track["y"] + half)
        core.array("Via2", low, track["y"] - half + 0.06, high, track["y"] + half - 0.06, 0.19, 0.29)
        track["xs"].append(x)
        middle = max(track["y"], edge + 2.0)
        box = (x - 2.0, middle - 2.0, x + 2.0, middle + 2.0)
        via_bar(core, *box)
        core.rect("TM1", *box)
        core.array("TopVia1", box[0] + 0.5, box[1] + 0.5, box[2] - 0.5, box[3] - 0.5, 0.42, 0.42)
        core.array("TopVia2", box[0] + 0.5, box[1] + 0.5, box[2] - 0.5, box[3] - 0.5, 0.9, 1.06)
        core.rect("TM2", box[0], edge, box[2], box[3])

    # drains up to the capacitor arrays and the fixed capacitor
    riser_x = plan["riser_x"]
    top = plan["riser_top"]
    core.rect("TM2", -riser_x - 2.0, edge, -riser_x + 2.0, top)
    core.rect("TM2", riser_x - 2.0, edge, riser_x + 2.0, top)
    # over the tail the risers widen into plates, because the whole tank current climbs them to the bank
    plate_low = outp_bottom + bar + 2.5
    plate_high = plan["array_y"] - 1.5
    core.rect("TM2", -riser_x - RISER, plate_low, -riser_x + 2.0, top)
    core.rect("TM2", riser_x - 2.0, plate_low, riser_x + RISER, top)
    core.rect("TM2", -riser_x - RISER, plate_low, -RISER_PLATE, plate_high)
    core.rect("TM2", RISER_PLATE, plate_low, riser_x + RISER, plate_high)
    fixed_x, fixed_y = plan["fixed_x"], plan["fixed_y"]
    fixed_right = fixed_x + FIXED_CAP
    # the whole tank current of the fixed capacitor crosses these joins, so both plates get full arrays
    patch = (fixed_x + 0.355, fixed_y + 0.355, fixed_right - 0.355, fixed_y + FIXED_CAP - 0.355)
    core.terminal("outp", "TM1", patch, type="tank", size=FIXED_CAP)
    core.terminal("outn", "M5", (fixed_x - 0.6, fixed_y - 0.6, fixed_right + 0.6, fixed_y + FIXED_CAP + 0.6),
                  type="tank", size=FIXED_CAP)
    core.rect("TM2", patch[0], patch[1], patch[2], patch[3])
    core.array("TopVia2", patch[0] + 0.5, patch[1] + 0.5, patch[2] - 0.5, patch[3] - 0.5, 0.9, 1.06)
    core.rect("TM2", -riser_x, fixed_y + 2.0, patch[0] + 1.0, fixed_y + FIXED_CAP - 2.0)
    plate = (fixed_right + 0.5, fixed_y + 0.5, fixed_right + 7.0, fixed_y + FIXED_CAP - 0.5)
    core.rect("M5", plate[0] - 0.6, plate[1], plate[2], plate[3])
    core.rect("TM1", plate[0] + 1.5, plate[1], plate[2], plate[3])
    core.array("TopVia1", plate[0] + 2.0, plate[1] + 0.5, plate[2] - 0.5, plate[3] - 0.5, 0.42, 0.42)
    core.rect("TM2", fixed_right + 2.1, plate[1], riser_x, plate[3])
    core.array("TopVia2", fixed_right + 2.6, plate[1] + 0.5, plate[2] - 0.5, plate[3] - 0.5, 0.9, 1.06)
    return edge


def label_ports(core, plan, edge):
    for net in ["itail", "en", "tail2", "tail1", "tail0"] + ["bank%d" % b for b in range(BANK_BITS)]:
        spine = core.spines[net]
        core.label(net, "M3", spine["x"], sum(spine["span"]) / 2)
    for net in ("vss", "vdd"):
        box = plan[net + "_pin"]
        core.label(net, "TM1", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        core.terminal(net, "TM1", box, type="pin")
    core.label("outp", "TM2", -plan["riser_x"], edge + 1.0)
    core.label("outn", "TM2", plan["riser_x"], edge + 1.0)
    for net, x in (("outp", -plan["riser_x"]), ("outn", plan["riser_x"])):
        core.terminal(net, "TM2", (x - 2.0, edge, x + 2.0, edge + 2.0), type="port")
    core.label("gp", "TM2", -GATE_PORT_X, edge + 1.0)
    core.label("gn", "TM2", GATE_PORT_X, edge + 1.0)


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
