import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse import linalg

import klayout.db as db
import klayout.pex as pex

GDS = "build/layout/kosvel_core.gds"
TERMINALS = "build/layout/kosvel_core_terminals.json"
TEMPERATURE = 85.0
REFERENCE = 27.0                     # T0 = 300 K of the process specification, appendix A.af

# KIT VALUES
# Sheet and cut values are the typical ones of libs.tech/parasitics/itf/sg13g2_typ.itf (RPSQ, RPV,
# AREA), which equal the targets of the process specification, sections 2.13 (RSMET1 to RSMET5,
# RSTM1, RSTM2) and 2.14 (RVIA1 to RVIA4, RTV1, RTV2). Temperature coefficients are TC1RSMET1 to
# TC1RSMET5, TC1RSTM1 and TC1RSTM2 of section 2.13.
METALS = {                           # name: (GDS layer, ohm/sq at 27 C, TC1 per K)
    "M1": (8, 0.110, 3400e-6),
    "M2": (10, 0.088, 3500e-6),
    "M3": (30, 0.088, 3500e-6),
    "M4": (50, 0.088, 3500e-6),
    "M5": (67, 0.088, 3500e-6),
    "TM1": (126, 0.018, 3700e-6),
    "TM2": (134, 0.011, 3800e-6),
}
# Section 2.14 gives no temperature coefficient for the cuts, so each cut is raised with the
# coefficient of the metal below it rather than held at its 27 C value.
CUTS = {                             # name: (GDS layer, lower, upper, ohm per cut at 27 C, cut area um2)
    "Via1": (19, "M1", "M2", 9.0, 0.0361),
    "Via2": (29, "M2", "M3", 9.0, 0.0361),
    "Via3": (49, "M3", "M4", 9.0, 0.0361),
    "Via4": (66, "M4", "M5", 9.0, 0.0361),
    "TopVia1": (125, "M5", "TM1", 2.2, 0.1764),
    "TopVia2": (133, "TM1", "TM2", 1.1, 0.81),
}
KIT_NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
             "TM1": "TopMetal1", "TM2": "TopMetal2"}

# Process specification section 2.15, 11 years at 105 C.
METAL_LIMITS = {                     # name: (narrow up to um, narrow mA, wide mA/um)
    "M1": (0.36, 0.36, 1.0),
    "M2": (0.3, 0.6, 2.0),
    "M3": (0.3, 0.6, 2.0),
    "M4": (0.3, 0.6, 2.0),
    "M5": (0.3, 0.6, 2.0),
    "TM1": (0.0, 0.0, 15.0),
    "TM2": (0.0, 0.0, 16.0),
}
CUT_LIMITS = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}  # mA a cut

# CURRENTS
TAIL_CURRENT = 5e-3                  # highest tail code at 85 C
LEGS = {"f": 7, "t2": 4, "t1": 2, "t0": 1}   # mirror units a leg
UNIT_CURRENT = TAIL_CURRENT / sum(LEGS.values())
DIODE_CURRENT = UNIT_CURRENT / 2
FREQUENCY = 2.44e9
SERIES_CAP = 27.5e-15                # two 55 fF plates in series
SWING = 0.4                          # amplitude of one side, 0.8 Vpp differential
BANK_CURRENT = 2 * math.pi * FREQUENCY * SERIES_CAP * SWING / math.sqrt(2)
DRAIN_DC = 5e-3
DRAIN_RF = 6.5e-3

# BOUNDS
MATCH_BOUND = 2e-3
SUPPLY_BOUND = 10e-3
BANK_SWITCH = 49.0                   # ohm, one 20 um bank switch unit at ss and 85 C
BANK_BITS = 5
DRAIN_BOUND = 0.3


class WiringError(Exception):
    pass


def sheet(metal, temperature=TEMPERATURE):
    _, value, tc1 = METALS[metal]
    return value * (1 + tc1 * (temperature - REFERENCE))


def cut_resistance(cut, temperature=TEMPERATURE):
    _, lower, _, value, _ = CUTS[cut]
    return value * (1 + METALS[lower][2] * (temperature - REFERENCE))


def technology(algorithm):
    tech = pex.RExtractorTech()
    tech.skip_simplify = True
    for metal, (number, _, _) in METALS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = number
        conductor.resistance = sheet(metal)
        conductor.algorithm = algorithm
        # Without a minimum angle the triangulation keeps slivers and the network is far off.
        conductor.triangulation_min_b = 0.3
        conductor.triangulation_max_area = 0.0
        tech.add_conductor(conductor)
    for cut, (number, lower, upper, _, area) in CUTS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer = number
        via.bottom_conductor = METALS[lower][0]
        via.top_conductor = METALS[upper][0]
        via.resistance = cut_resistance(cut) * area
        tech.add_via(via)
    return tech


# GEOMETRY
class Geometry:
    """The flattened metal stack of a cell, its nets and the terminals drawn on them."""

    def __init__(self, gds, terminals):
        for path in (gds, terminals):
            if not Path(path).is_file():
                raise WiringError("missing file %s" % path)
        try:
            with open(terminals) as stream:
                table = json.load(stream)
            self.terminals = list(table["terminals"])
        except (ValueError, KeyError, TypeError) as error:
            raise WiringError("cannot read %s: %s" % (terminals, error))
        for terminal in self.terminals:
            if not {"net", "layer", "box"} <= set(terminal) or len(terminal["box"]) != 4:
                raise WiringError("terminal without net, layer or box in %s: %s" % (terminals, terminal))
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise WiringError("cannot read %s: %s" % (gds, error))
        name = table.get("cell")
        top = self.layout.cell(name) if name else self.layout.top_cell()
        if top is None:
            raise WiringError("%s has no cell %s" % (gds, name))
        top.flatten(True)
        self.dbu = self.layout.dbu

        # connectivity over metals and vias only, so devices separate their terminals
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.regions = {}
        for layer, (number, *_) in list(METALS.items()) + list(CUTS.items()):
            self.regions[layer] = self.l2n.make_layer(self.layout.layer(number, 0), layer)
        for metal in METALS:
            self.l2n.connect(self.regions[metal])
        for cut, (_, lower, upper, _, _) in CUTS.items():
            self.l2n.connect(self.regions[lower], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[upper])
        self.l2n.extract_netlist()
        self.owners = {}
        self.networks = {}

    def on(self, net):
        return [terminal for terminal in self.terminals if terminal["net"] == net]

    def box(self, terminal):
        return db.DBox(*terminal["box"]).to_itype(self.dbu)

    def probe(self, terminal):
        layer = terminal["layer"]
        if layer not in METALS:
            raise WiringError("terminal on %s of net %s is not on a metal" % (layer, terminal["net"]))
        box = self.box(terminal)
        points = [box.center()]
        points += [polygon.bbox().center() for polygon in (self.regions[layer] & db.Region(box)).each()]
        for point in points:
            net = self.l2n.probe_net(self.regions[layer], point.to_dtype(self.dbu))
            if net is not None:
                return net
        raise WiringError("terminal %s of net %s has no geometry on %s" % (terminal["box"], terminal["net"], layer))

    def net(self, name):
        terminals = self.on(name)
        if not terminals:
            raise WiringError("net %s has no terminal" % name)
        drawn = {}
        for terminal in terminals:
            net = self.probe(terminal)
            drawn[net.cluster_id] = net
        if len(drawn) > 1:
            raise WiringError("net %s is drawn in %d separate pieces" % (name, len(drawn)))
        cluster, net = next(iter(drawn.items()))
        owner = self.owners.setdefault(cluster, name)
        if owner != name:
            raise WiringError("nets %s and %s are shorted" % (owner, name))
        return net, terminals

    def network(self, name):
        if name not in self.networks:
            self.networks[name] = Network(self, name)
        return self.networks[name]


def extract(geometry, shapes, ports, algorithm):
    extractor = pex.RNetExtractor(geometry.dbu)
    return extractor.extract(technology(algorithm), shapes, {}, ports)


class Network:
    """Nodal model of one net, with every terminal reduced to a single node."""

    def __init__(self, geometry, name):
        self.name = name
        net, self.terminals = geometry.net(name)
        shapes = {}
        for layer, region in geometry.regions.items():
            number = METALS[layer][0] if layer in METALS else CUTS[layer][0]
            shapes[number] = geometry.l2n.shapes_of_net(net, region, True).merged()

        # ports
        # Ports are shrunk by one database unit: a port that fills its polygon exactly breaks
        # KLayout's triangulation (dbPLCTriangulation.cc:431 in 0.30).
        ports = {}
        owner = {}
        for index, terminal in enumerate(self.terminals):
            number = METALS[terminal["layer"]][0]
            clip = (shapes[number] & db.Region(geometry.box(terminal))).sized(-1).decompose_convex_to_region()
            pieces = list(clip.each())
            if not pieces:
                raise WiringError("terminal %s of net %s has no geometry on %s"
                                  % (terminal["box"], name, terminal["layer"]))
            for piece in pieces:
                owner[(number, len(ports.setdefault(number, [])))] = index
                ports[number].append(piece)

        # Resistance comes from the triangulated network. Its metal is reduced to the via and
        # port nodes, so the current per width is read from the square-counting network.
        self.note = None
        try:
            resistive = extract(geometry, shapes, ports, pex.Algorithm.Tesselation)
        except RuntimeError as error:
            self.note = "square counting only, triangulation failed (%s)" % str(error).split(" in ")[0]
            resistive = None
        density = extract(geometry, shapes, ports, pex.Algorithm.SquareCounting)
        self.model = Model(name, density if resistive is None else resistive, owner, len(self.terminals))
        self.density = Model(name, density, owner, len(self.terminals), geometry=True)

    def index(self, terminals):
        return [self.terminals.index(terminal) for terminal in terminals]

    def resistance(self, source, sink):
        """Resistance between two terminal groups, each shorted together."""
        source, sink = self.index(source), self.index(sink)
        voltage = self.model.solve({source[0]: 1.0}, sink, [source])
        return voltage[self.model.terminal_node[source[0]]]

    def voltages(self, currents, sink):
        """Terminal voltages with currents (terminal, ampere) into the net and the sink at 0 V."""
        sources = {}
        for terminal, current in currents:
            index = self.terminals.index(terminal)
            sources[index] = sources.get(index, 0.0) + current
        voltage = self.model.solve(sources, self.index(sink))
        return [voltage[node] for node in self.model.terminal_node]

    def currents(self, currents, sink):
        sources = {}
        for terminal, current in currents:
            index = self.terminals.index(terminal)
            sources[index] = sources.get(index, 0.0) + current
        return self.density.densities(sources, self.index(sink))


class Model:
    def __init__(self, name, network, owner, count, geometry=False):
        self.name = name
        nodes = list(network.each_node())
        number = {node.object_id(): index for index, node in enumerate(nodes)}
        parent = list(range(len(nodes)))

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        def join(first, second):
            first, second = find(first), find(second)
            if first != second:
                parent[second] = first

        terminal_nodes = [[] for _ in range(count)]
        for index, node in enumerate(nodes):
            if node.type() == pex.RNodeType.PolygonPort:
                terminal_nodes[owner[(node.layer(), node.port_index())]].append(index)
        for group in terminal_nodes:
            for index in group[1:]:
                join(group[0], index)
        elements = []
        for element in network.each_element():
            a, b = number[element.a().object_id()], number[element.b().object_id()]
            resistance = element.resistance()
            if resistance == 0:
                join(a, b)
            else:
                elements.append((a, b, resistance))

        roots = sorted({find(index) for index in range(len(nodes))})
        compact = {root: position for position, root in enumerate(roots)}
        self.size = len(roots)
        self.terminal_node = [compact[find(group[0])] for group in terminal_nodes]
        kept = [(compact[find(a)], compact[find(b)], r, a, b) for a, b, r in elements]
        kept = [entry for entry in kept if entry[0] != entry[1]]
        self.a = np.array([entry[0] for entry in kept], dtype=int)
        self.b = np.array([entry[1] for entry in kept], dtype=int)
        self.conductance = np.array([1.0 / entry[2] for entry in kept])
        if geometry:
            centers = [node.location().center() for node in nodes]
            layers = [node.layer() for node in nodes]
            cut_of = {(METALS[lower][0], METALS[upper][0]): cut for cut, (_, lower, upper, _, _) in CUTS.items()}
            metal_of = {number: metal for metal, (number, _, _) in METALS.items()}
            self.kind = []
            self.length = []
            for _, _, _, a, b in kept:
                if layers[a] == layers[b]:
                    self.kind.append(metal_of[layers[a]])
                    self.length.append(centers[a].distance(centers[b]))
                else:
                    low, high = sorted((layers[a], layers[b]))
                    self.kind.append(cut_of.get((low, high), "cut"))
                    self.length.append(0.0)
            self.length = np.array(self.length)

    def solve(self, sources, ground, shorted=()):
        """Node voltages with sources (terminal: ampere), ground terminals at 0 V and each group
        of shorted terminals tied together."""
        if not ground:
            raise WiringError("net %s has no sink terminal" % self.name)
        label = np.arange(self.size + 1)
        earth = self.size
        for group in shorted:
            nodes = [self.terminal_node[index] for index in group]
            label[nodes] = nodes[0]
        label[[self.terminal_node[index] for index in ground]] = earth
        a, b = label[self.a], label[self.b]
        keep = a != b
        a, b, g = a[keep], b[keep], self.conductance[keep]
        matrix = sparse.coo_matrix((np.concatenate([g, g, -g, -g]),
                                    (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                                   shape=(self.size + 1, self.size + 1)).tocsr()

        # nodes without a path to the sink float
        _, component = csgraph.connected_components(abs(matrix) > 0, directed=False)
        live = component == component[earth]
        for index, current in sources.items():
            if current and not live[label[self.terminal_node[index]]]:
                raise WiringError("net %s is disconnected between its terminals" % self.name)
        used = np.bincount(label, minlength=self.size + 1) > 0
        free = np.flatnonzero(live & used & (np.arange(self.size + 1) != earth))
        position = -np.ones(self.size + 1, dtype=int)
        position[free] = np.arange(len(free))
        rhs = np.zeros(len(free))
        for index, current in sources.items():
            node = label[self.terminal_node[index]]
            if node != earth:
                rhs[position[node]] += current
        voltage = np.full(self.size + 1, np.nan)
        voltage[earth] = 0.0
        if len(free):
            try:
                solution = linalg.splu(matrix[free][:, free].tocsc()).solve(rhs)
            except RuntimeError as error:
                raise WiringError("network of net %s is singular: %s" % (self.name, error))
            if not np.all(np.isfinite(solution)):
                raise WiringError("network of net %s is singular" % self.name)
            voltage[free] = solution
        return voltage[label[:self.size]]

    def densities(self, sources, ground):
        """Worst load against its limit for each layer: (value, limit, unit, ratio)."""
        voltage = self.solve(sources, ground)
        drop = np.abs(voltage[self.a] - voltage[self.b])
        current = drop * self.conductance
        worst = {}
        for index, kind in enumerate(self.kind):
            if not np.isfinite(drop[index]) or current[index] == 0:
                continue
            if kind in CUT_LIMITS:
                per_cut = drop[index] / cut_resistance(kind) * 1e3
                entry = (per_cut, CUT_LIMITS[kind], "mA a cut", per_cut / CUT_LIMITS[kind])
            elif kind in METAL_LIMITS:
                if self.length[index] <= 0:
                    continue
                # square counting: R = sheet * length / width along the element
                width = sheet(kind) * self.length[index] * self.conductance[index]
                narrow, narrow_current, wide = METAL_LIMITS[kind]
                milliamps = current[index] * 1e3
                if width <= narrow + 0.005:
                    entry = (milliamps, narrow_current, "mA (w %.2f um)" % width, milliamps / narrow_current)
                else:
                    entry = (milliamps / width, wide, "mA/um", milliamps / width / wide)
            else:
                continue
            if kind not in worst or entry[3] > worst[kind][3]:
                worst[kind] = entry
        return worst


# TERMINAL GROUPS
def devices(terminals):
    """Terminals grouped by the drawn device they belong to."""
    groups = {}
    for terminal in terminals:
        device = terminal.get("device", {})
        key = json.dumps({k: device.get(k) for k in ("type", "gate", "nets", "fingers", "origin")}, sort_keys=True)
        groups.setdefault(key, []).append(terminal)
    return list(groups.values())


def beside(terminals, other):
    """nmos strips whose device also connects to net other."""
    return [t for t in terminals if t.get("device", {}).get("type") == "nmos" and other in t["device"].get("nets", [])]


def of_type(terminals, kind):
    return [t for t in terminals if t.get("device", {}).get("type") == kind]


def require(group, what):
    if not group:
        raise WiringError("no terminal for %s" % what)
    return group


def spread(current, terminals):
    return [(terminal, current / len(terminals)) for terminal in terminals]


# REPORT
class Report:
    def __init__(self):
        self.failures = 0
        self.loads = []

    def line(self, text=""):
        print(text)

    def judge(self, ok):
        if not ok:
            self.failures += 1
        return "PASS" if ok else "FAIL"

    def density(self, network, currents, sink, note):
        self.loads.append((network, network.currents(currents, sink), note))

    def densities(self):
        self.line()
        self.line("CURRENT DENSITY")
        self.line("Limits of process specification 2.15 (11 years at 105 C). RF currents are RMS and are held")
        self.line("to these DC limits, which is conservative.")
        self.line("%-6s %-10s %10s %10s %-16s %6s  %s" % ("net", "layer", "worst", "limit", "unit", "ratio", ""))
        order = list(METALS) + list(CUTS)
        for network, worst, note in self.loads:
            for layer in sorted(worst, key=order.index):
                value, limit, unit, ratio = worst[layer]
                name = KIT_NAMES.get(layer, layer)
                self.line("%-6s %-10s %10.3f %10.3f %-16s %6.2f  %s  %s" % (
                    network.name, name, value, limit, unit, ratio, self.judge(ratio <= 1.0), note))


def kit_lines(report):
    report.line("Kit values at %g C (typical at 27 C, R(T) = R(27 C) * (1 + TC1 * (T - 27 C))):" % TEMPERATURE)
    for metal, (_, value, tc1) in METALS.items():
        report.line("  %-9s %.4f ohm/sq  (%.3f at 27 C, sg13g2_typ.itf RPSQ and spec 2.13; TC1 %d ppm/K, spec 2.13)"
                    % (KIT_NAMES[metal], sheet(metal), value, round(tc1 * 1e6)))
    for cut, (_, lower, _, value, area) in CUTS.items():
        report.line("  %-9s %.3f ohm a cut  (%.1f at 27 C, sg13g2_typ.itf RPV and spec 2.14; raised with TC1 of %s,"
                    " as 2.14 gives none)" % (cut, cut_resistance(cut), value, KIT_NAMES[lower]))


def tail(geometry, report):
    report.line()
    report.line("TAIL SOURCE PATHS at %.1f mA, every leg on (%.4f mA a unit, diode %.4f mA)"
                % (TAIL_CURRENT * 1e3, UNIT_CURRENT * 1e3, DIODE_CURRENT * 1e3))
    report.line("Bound: every unit and the diode within %.0f mV from source strip to vss pin, so the"
                " mirror ratio holds to about 2 %%." % (MATCH_BOUND * 1e3))
    vss = geometry.network("vss")
    pins = require(of_type(vss.terminals, "pin"), "the vss pin")
    loads = []
    paths = {}
    for leg, units in LEGS.items():
        current = units * UNIT_CURRENT
        c = geometry.network("c" + leg)
        e = geometry.network("e" + leg)
        mirror = require(beside(c.terminals, "src"), "mirror sources on c" + leg)
        switch_drain = require([t for t in c.terminals if t not in mirror], "code switch drains on c" + leg)
        switch_source = require(beside(e.terminals, "c" + leg), "code switch sources on e" + leg)
        enable_drain = require(beside(e.terminals, "vss"), "enable drains on e" + leg)
        enable_source = require(beside(vss.terminals, "e" + leg), "enable sources of leg " + leg)
        loads += spread(current, enable_source)
        paths[leg] = (c, e, mirror, switch_drain, switch_source, enable_drain, enable_source, current)
    s0 = geometry.network("s0")
    r0 = geometry.network("r0")
    diode = require(beside(s0.terminals, "itail"), "diode source on s0")
    xs0_drain = require(beside(s0.terminals, "r0"), "XS0 drain on s0")
    xs0_source = require(beside(r0.terminals, "s0"), "XS0 source on r0")
    xr0_drain = require(beside(r0.terminals, "vss"), "XR0 drain on r0")
    xr0_source = require(beside(vss.terminals, "r0"), "XR0 source on vss")
    loads += spread(DIODE_CURRENT, xr0_source)
    supply = vss.voltages(loads, pins)

    def mean_at(network, voltages, group):
        return float(np.mean([voltages[network.terminals.index(t)] for t in group]))

    units = []
    report.line("Drops at the leg's current, vss with every leg on:")
    report.line("%-7s %-5s %9s %9s %9s" % ("path", "net", "R ohm", "I mA", "drop mV"))
    for leg, (c, e, mirror, switch_drain, switch_source, enable_drain, enable_source, current) in paths.items():
        rc = c.resistance(mirror, switch_drain)
        re = e.resistance(switch_source, enable_drain)
        rv = vss.resistance(enable_source, pins)
        vc = c.voltages(spread(current, mirror), switch_drain)
        ve = e.voltages(spread(current, switch_source), enable_drain)
        e_drop = mean_at(e, ve, switch_source)
        v_drop = mean_at(vss, supply, enable_source)
        for name, value, drop in (("c" + leg, rc, max(vc)), ("e" + leg, re, e_drop), ("vss", rv, v_drop)):
            report.line("%-7s %-5s %9.3f %9.4f %9.3f" % ("leg " + leg, name, value, current * 1e3, drop * 1e3))
        for number, unit in enumerate(devices(mirror)):
            units.append(("leg %s %d" % (leg, number + 1), mean_at(c, vc, unit) + e_drop + v_drop))
        report.density(c, spread(current, mirror), switch_drain, "leg " + leg)
        report.density(e, spread(current, switch_source), enable_drain, "leg " + leg)
    rs = s0.resistance(diode, xs0_drain)
    rr = r0.resistance(xs0_source, xr0_drain)
    rv = vss.resistance(xr0_source, pins)
    vs = s0.voltages(spread(DIODE_CURRENT, diode), xs0_drain)
    vr = r0.voltages(spread(DIODE_CURRENT, xs0_source), xr0_drain)
    r_drop = mean_at(r0, vr, xs0_source)
    v_drop = mean_at(vss, supply, xr0_source)
    for name, value, drop in (("s0", rs, max(vs)), ("r0", rr, r_drop), ("vss", rv, v_drop)):
        report.line("%-7s %-5s %9.3f %9.4f %9.3f" % ("diode", name, value, DIODE_CURRENT * 1e3, drop * 1e3))
    units.append(("diode", mean_at(s0, vs, diode) + r_drop + v_drop))
    report.density(s0, spread(DIODE_CURRENT, diode), xs0_drain, "diode")
    report.density(r0, spread(DIODE_CURRENT, xs0_source), xr0_drain, "diode")
    report.density(vss, loads, pins, "tail")

    report.line("Source-path voltage a unit, mirror source strips to vss pin, switches excluded:")
    reference = units[-1][1]
    for name, value in units:
        report.line("  %-9s %8.3f mV  %+8.3f mV from the diode" % (name, value * 1e3, (value - reference) * 1e3))
    values = [value for _, value in units]
    difference = max(values) - min(values)
    report.line("tail units spread %.3f mV, bound %.1f mV  %s"
                % (difference * 1e3, MATCH_BOUND * 1e3, report.judge(difference <= MATCH_BOUND)))
    return vss, supply


def supplies(geometry, report, vss, supply):
    report.line()
    report.line("SUPPLIES at the highest tail current")
    report.line("Bound: at most %.0f mV from the pin to any device, so the tail and the logic share one ground."
                % (SUPPLY_BOUND * 1e3))
    worst = max(supply)
    report.line("vss  pin to worst device %.3f mV at %.3f mA, bound %.0f mV  %s"
                % (worst * 1e3, (TAIL_CURRENT + DIODE_CURRENT) * 1e3, SUPPLY_BOUND * 1e3,
                   report.judge(worst <= SUPPLY_BOUND)))
    vdd = geometry.on("vdd")
    require(of_type(vdd, "pin"), "the vdd pin")
    for terminal in vdd:
        geometry.probe(terminal)
    loads = [t for t in vdd if t.get("device", {}).get("type") != "pin"]
    if loads:
        network = geometry.network("vdd")
        pins = of_type(network.terminals, "pin")
        loads = [t for t in network.terminals if t not in pins]
        drop = max(network.voltages(spread(TAIL_CURRENT, loads), pins))
        report.line("vdd  pin to worst device %.3f mV at %.3f mA, bound %.0f mV  %s"
                    % (drop * 1e3, TAIL_CURRENT * 1e3, SUPPLY_BOUND * 1e3, report.judge(drop <= SUPPLY_BOUND)))
    else:
        report.line("vdd  no device strip on vdd (gates and bit drivers only), 0 mA DC, drop 0.000 mV,"
                    " bound %.0f mV  %s" % (SUPPLY_BOUND * 1e3, report.judge(True)))


def bank(geometry, report):
    report.line()
    report.line("BANK BOTTOM PLATES, plates shorted to switch strips shorted")
    report.line("Bound: a side at most %.3f/2^b ohm, so the plates add at most an eighth of the bit's switch"
                " (%.0f ohm a 20 um unit at ss 85 C)." % (BANK_SWITCH / 8, BANK_SWITCH))
    report.line("RF current %.4f mA RMS a unit." % (BANK_CURRENT * 1e3))
    report.line("%-4s %-4s %9s %10s %10s %10s %9s %9s" % (
        "bit", "net", "R ohm", "worst unit", "best unit", "spread", "drop mV", "bound"))
    sides = {}
    for bit in range(BANK_BITS):
        bound = BANK_SWITCH / 8 / 2 ** bit
        for side in ("a", "b"):
            network = geometry.network("%s%d" % (side, bit))
            plates = require(of_type(network.terminals, "cmim"), "capacitor plates on %s%d" % (side, bit))
            strips = require(of_type(network.terminals, "nmos"), "switch strips on %s%d" % (side, bit))
            value = network.resistance(plates, strips)
            units = [network.resistance([plate], strips) for plate in plates]
            current = BANK_CURRENT * len(plates)
            sides[(bit, side)] = value
            report.line("%-4d %-4s %9.3f %10.3f %10.3f %10.3f %9.3f %9.3f  %s" % (
                bit, network.name, value, max(units), min(units), max(units) - min(units),
                value * current * 1e3, bound, report.judge(value <= bound)))
            report.density(network, spread(current, plates), strips, "RF")
    return sides


def drains(geometry, report):
    report.line()
    report.line("DRAIN FEEDS, pair drain strips shorted to the coil port, and the tank capacitors to the port")
    report.line("Bound: at most %.1f ohm a side on either path, so the feed costs the tank little of its"
                " negative-resistance margin." % DRAIN_BOUND)
    report.line("The drain path carries the whole tail (%.1f mA DC) on one side. The tank path carries %.1f mA RMS"
                " of tank current, shared by capacitor area; its R is the loss-equivalent sum(I V) / I^2."
                % (DRAIN_DC * 1e3, DRAIN_RF * 1e3))
    values = {}
    for net in ("outp", "outn"):
        network = geometry.network(net)
        strips = require(of_type(network.terminals, "nmos"), "pair drains on " + net)
        port = require(of_type(network.terminals, "port"), "coil port " + net)
        value = network.resistance(strips, port)
        values[net] = value
        report.line("%-5s drain %8.4f ohm  drop %7.3f mV  bound %.1f ohm  %s" % (
            net, value, value * DRAIN_DC * 1e3, DRAIN_BOUND, report.judge(value <= DRAIN_BOUND)))
        report.density(network, spread(DRAIN_DC, strips), port, "DC")

        plates = require(of_type(network.terminals, "tank"), "tank capacitors on " + net)
        area = sum(t["device"]["size"] ** 2 for t in plates)
        currents = [(t, DRAIN_RF * t["device"]["size"] ** 2 / area) for t in plates]
        voltage = network.voltages(currents, port)
        index = network.index(plates)
        tank = sum(current * voltage[i] for (_, current), i in zip(currents, index)) / DRAIN_RF ** 2
        values[net + " tank"] = tank
        report.line("%-5s tank  %8.4f ohm  drop %7.3f mV  bound %.1f ohm  %s" % (
            net, tank, tank * DRAIN_RF * 1e3, DRAIN_BOUND, report.judge(tank <= DRAIN_BOUND)))
        report.density(network, currents, port, "RF")
    report.line("outp - outn %+.4f ohm drain, %+.4f ohm tank" % (
        values["outp"] - values["outn"], values["outp tank"] - values["outn tank"]))


def common_source(geometry, report):
    network = geometry.network("src")
    pair = [t for t in of_type(network.terminals, "nmos")
            if "outp" in t["device"]["nets"] or "outn" in t["device"]["nets"]]
    mirror = [t for t in of_type(network.terminals, "nmos") if t not in pair]
    require(pair, "pair sources on src")
    require(mirror, "mirror drains on src")
    value = network.resistance(pair, mirror)
    report.line()
    report.line("COMMON SOURCE (no bound, in series with the tail)")
    report.line("src   %8.4f ohm  drop %7.3f mV at %.1f mA" % (value, value * TAIL_CURRENT * 1e3, TAIL_CURRENT * 1e3))
    report.density(network, spread(TAIL_CURRENT, pair), mirror, "tail")


def check(gds, terminals):
    report = Report()
    report.line("Wiring resistance and current density of %s, computed from the drawn geometry and" % gds)
    report.line("the terminals in %s. Signoff's sign-off netlists are capacitance-only." % terminals)
    report.line("Resistance from KLayout's triangulated R network (klayout.pex), current density from its"
                " square-counting network.")
    kit_lines(report)
    geometry = Geometry(gds, terminals)
    vss, supply = tail(geometry, report)
    supplies(geometry, report, vss, supply)
    bank(geometry, report)
    drains(geometry, report)
    common_source(geometry, report)
    report.densities()
    for network in geometry.networks.values():
        if network.note:
            report.line("note: net %s used %s" % (network.name, network.note))
    report.line()
    if report.failures:
        report.line("FAIL: %d bounds broken" % report.failures)
    else:
        report.line("PASS: every bound met")
    return report.failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kosvel.wiring",
                                     description="Resistance and current density of the drawn core.")
    parser.add_argument("gds", nargs="?", default=GDS)
    parser.add_argument("terminals", nargs="?", default=TERMINALS)
    arguments = parser.parse_args(argv)
    try:
        failures = check(arguments.gds, arguments.terminals)
    except WiringError as error:
        print("error: %s" % error, file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
