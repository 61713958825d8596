# ==============================================================================
# npn_paths.py             Wiring resistance around the npn units
# ==============================================================================
# usage: python3 layout/npn_paths.py GDS LAYERS TECH
# Magic's extraction gives no resistance to a wire that touches an npn13G2, so
# the paths from the units to their resistor heads and the core's ground
# return are estimated here from the GDS.

import os
import re
import sys

import klayout.db as db
import klayout.pex as pex
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "checks"))
import gds_input

TOOL         = "npn_paths"
UNIT         = "npn13G2"
LEVELS       = 5
VIA_SIDE     = 0.19
SHORTEST     = 0.001
RETURN_LIMIT = 5.0
CORE_NETS    = ("E1", "E2")
PURPOSES     = ("drawing", "label", "pin", "text")


def fail(message):
    gds_input.fail(TOOL, message)


def spot(point):
    point = point.to_dtype(layout.dbu)
    return f"({point.x:.3f}, {point.y:.3f})"


def where(polygon):
    return spot(polygon.bbox().center())


# ------------------------------------------------------------------------------
# Resistances of the first extraction style
# ------------------------------------------------------------------------------
# Only the lines of the default variant count, which are the ones outside any
# variants line and those under a variants line that lists () or *.

def read_tech(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such extraction rules")
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        fail(f"{path}: not readable ({error.strerror})")

    wanted = {f"metal{level}": f"resist of metal{level}" for level in range(1, LEVELS + 1)}
    wanted.update({f"via{level}": f"contact via{level}" for level in range(1, LEVELS)})
    wanted["pc"] = "contact pc"
    values = {}
    section = False
    styles = 0
    applies = True
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not section:
            section = fields == ["extract"]
            continue
        if fields[0] == "end":
            break
        if fields[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if styles != 1:
            continue
        if fields[0] == "variants":
            applies = bool({"()", "*"} & set(",".join(fields[1:]).split(",")))
            continue
        if not applies or len(fields) < 3:
            continue

        key = None
        if fields[0] == "resist":
            match = re.fullmatch(r"\(allm(\d)\)/metal(\d)", fields[1])
            if match and match[1] == match[2]:
                key = f"metal{match[1]}"
        elif fields[0] == "contact":
            key = fields[1]
        if key not in wanted:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            fail(f"{path} line {number}: '{fields[2]}' is no resistance")
        if value <= 0:
            fail(f"{path} line {number}: {key} has no positive resistance")
        values[key] = value / 1000

    for key, description in wanted.items():
        if key not in values:
            fail(f"{path}: no {description} in the first extraction style")
    return values


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

if len(sys.argv) != 4:
    fail("usage: python3 layout/npn_paths.py GDS LAYERS TECH")
gds_path, layers_path, tech_path = sys.argv[1:]
layers = gds_input.read_layers(TOOL, layers_path)
resist = read_tech(tech_path)
layout, top = gds_input.read_top(TOOL, gds_path)

metal_names = [f"Metal{level}.drawing" for level in range(1, LEVELS + 1)]
via_names = [f"Via{level}.drawing" for level in range(1, LEVELS)]
label_names = [[f"Metal{level}.{purpose}" for purpose in PURPOSES] for level in range(1, LEVELS + 1)]
other_names = ["Cont.drawing", "GatPoly.drawing", "PolyRes.drawing", "EmWind.drawing", "TopVia1.drawing"]
for name in metal_names + via_names + sum(label_names, []) + other_names:
    if name not in layers:
        fail(f"{name}: not in the layer map {layers_path}")


def index_of(name):
    return layout.find_layer(db.LayerInfo(*layers[name]))


def region(name, cell=top):
    index = index_of(name)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def texts(name):
    index = index_of(name)
    return db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Nets over Metal1 to Metal5
# ------------------------------------------------------------------------------

metals = [region(name) for name in metal_names]
vias = [region(name) for name in via_names]
labels = [sum((texts(name) for name in names), db.Texts()) for names in label_names]

netter = db.LayoutToNetlist(top.name, layout.dbu)
for number, shapes in enumerate(metals + vias + labels):
    netter.register(shapes, f"layer{number}")
for level in range(LEVELS):
    netter.connect(metals[level])
    netter.connect(metals[level], labels[level])
    if level < LEVELS - 1:
        netter.connect(metals[level], vias[level])
        netter.connect(vias[level], metals[level + 1])
netter.extract_netlist()


# The net under a point inside the polygon, or None
def net_at(polygon, level=0):
    piece = polygon if polygon.is_box() else polygon.decompose_trapezoids()[0]
    return netter.probe_net(metals[level], piece.bbox().center())


def names_of(net):
    return set(net.name.split(",")) if net.name else set()


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# The emitter terminal is the Metal1 over the emitter window, so the unit's own
# tie ring never joins it. Every other Metal1 of the unit is a base or collector
# terminal, and only the parts on a net other than the emitter's count.

units = []
unit_cell = layout.cell(UNIT)
if unit_cell is not None:
    unit_metal1 = region("Metal1.drawing", unit_cell).merged()
    window = region("EmWind.drawing", unit_cell).merged()
    emitter_shapes = list((unit_metal1 & window).each())
    terminal_shapes = list(unit_metal1.not_interacting(window).each())
    if not emitter_shapes:
        fail(f"{UNIT}: no Metal1 over the emitter window")

    placements = top.begin_instances_rec()
    placements.targets = [unit_cell.cell_index()]
    while not placements.at_end():
        trans = placements.trans() * placements.inst_trans()
        emitters = [shape.transformed(trans) for shape in emitter_shapes]
        emitter_nets = {net.cluster_id for net in map(net_at, emitters) if net is not None}
        terminals = {}
        for shape in terminal_shapes:
            polygon = shape.transformed(trans)
            net = net_at(polygon)
            if net is not None and net.cluster_id not in emitter_nets:
                terminals.setdefault(net.cluster_id, (net, []))[1].append(polygon)
        units.append((emitters, terminals))
        placements.next()

unit_nets = {}
for emitters, terminals in units:
    for key, (net, polygons) in terminals.items():
        unit_nets.setdefault(key, (net, []))[1].extend(polygons)

# ------------------------------------------------------------------------------
# Resistor heads
# ------------------------------------------------------------------------------
# A head is the GatPoly at either end of a PolyRes body, and its cuts are the
# Cont shapes on it whose Metal1 is on a net.

body = region("PolyRes.drawing")
strips = (region("GatPoly.drawing") + body).merged().interacting(body)
heads = ((region("GatPoly.drawing") & strips) - body).merged()
cuts = region("Cont.drawing").overlapping(heads)

head_nets = {}
for head in heads.each():
    landed = {}
    for cut in cuts.overlapping(db.Region(head)).each():
        net = net_at(cut)
        if net is not None:
            landed.setdefault(net.cluster_id, (net, []))[1].append(cut)
    if len(landed) > 1:
        fail(f"the resistor head at {where(head)} lands on {len(landed)} nets")
    for key, (net, head_cuts) in landed.items():
        head_nets.setdefault(key, (net, []))[1].append((head, head_cuts))

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

tech = pex.RExtractorTech()
for level in range(LEVELS):
    conductor = pex.RExtractorTechConductor()
    conductor.layer = 2 * level
    conductor.resistance = resist[f"metal{level + 1}"]
    tech.add_conductor(conductor)

# The extractor takes a via's resistance per unit of area, and the rules give
# it per cut, so each cut is scaled by the kit's cut of 0.19 um square.
for level in range(LEVELS - 1):
    via = pex.RExtractorTechVia()
    via.bottom_conductor = 2 * level
    via.cut_layer = 2 * level + 1
    via.top_conductor = 2 * level + 2
    via.resistance = resist[f"via{level + 1}"] * VIA_SIDE ** 2
    tech.add_via(via)

top_vias = region("TopVia1.drawing")


def root(parents, node):
    while parents[node] != node:
        parents[node] = parents[parents[node]]
        node = parents[node]
    return node


# Effective resistance between two groups of nodes, each tied into one
def solve(count, first, second, conductance, source, sink):
    parents = list(range(count))
    for node in source[1:]:
        parents[root(parents, node)] = root(parents, source[0])
    for node in sink[1:]:
        parents[root(parents, node)] = root(parents, sink[0])
    for one, other, value in zip(first, second, conductance):
        if not np.isfinite(value):
            parents[root(parents, one)] = root(parents, other)
    start, end = root(parents, source[0]), root(parents, sink[0])
    if start == end:
        return 0.0
    merged = np.array([root(parents, node) for node in range(count)])
    first, second = merged[first], merged[second]
    keep = (first != second) & np.isfinite(conductance)
    first, second, conductance = first[keep], second[keep], conductance[keep]

    # Only the part joined to the source is solved, and the sink must be in it
    reach = np.zeros(count, bool)
    reach[start] = True
    adjacency = [[] for _ in range(count)]
    for one, other in zip(first.tolist(), second.tolist()):
        adjacency[one].append(other)
        adjacency[other].append(one)
    stack = [start]
    while stack:
        for neighbour in adjacency[stack.pop()]:
            if not reach[neighbour]:
                reach[neighbour] = True
                stack.append(neighbour)
    if not reach[end]:
        return None

    def laplacian(voltage):
        current = conductance * (voltage[first] - voltage[second])
        return np.bincount(first, current, count) - np.bincount(second, current, count)

    # Conjugate gradients with a diagonal preconditioner
    free = reach.copy()
    free[[start, end]] = False
    diagonal = np.bincount(first, conductance, count) + np.bincount(second, conductance, count)
    inverse = np.where(free, 1 / np.where(diagonal > 0, diagonal, 1), 0)
    voltage = np.zeros(count)
    voltage[start] = 1
    residual = np.where(free, -laplacian(voltage), 0)
    scale = np.linalg.norm(residual)
    solution = np.zeros(count)
    if scale > 0:
        step = inverse * residual
        product = residual @ step
        for _ in range(10 * count + 100):
            image = np.where(free, laplacian(step), 0)
            alpha = product / (step @ image)
            solution += alpha * step
            residual -= alpha * image
            if np.linalg.norm(residual) < 1e-12 * scale:
                break
            update = inverse * residual
            following = residual @ update
            step = update + following / product * step
            product = following
        else:
            fail("the nodal solution did not converge")
    voltage += solution
    return 1 / laplacian(voltage)[start]


# Resistance over a net between two terminals, each a list of (level, polygon)
def path(net, terminals, description):
    for level in range(LEVELS):
        near, far = (db.Region([polygon for on, polygon in group if on == level]) for group in terminals)
        for polygon in near.interacting(far).each():
            fail(f"{description}: the terminals touch at {where(polygon)}, a path of zero length")

    geometry = {}
    for level in range(LEVELS):
        geometry[2 * level] = netter.shapes_of_net(net, metals[level], True)
        if level < LEVELS - 1:
            geometry[2 * level + 1] = netter.shapes_of_net(net, vias[level], True)
    # Metals above Metal5 are not modelled, so such a net is refused
    if geometry[2 * (LEVELS - 1)].interacting(top_vias).count():
        fail(f"{description}: the net goes on over TopVia1, beyond the metals of the estimate")

    # The extractor attaches a polygon port at its centre, so each cut of a
    # head is a port of its own, and the ports of a terminal are tied together
    # in the solution.
    ports = {}
    sides = {}
    for side, group in enumerate(terminals):
        for level, polygon in group:
            for piece in polygon.decompose_convex():
                listed = ports.setdefault(2 * level, [])
                sides[(2 * level, len(listed))] = side
                listed.append(db.Polygon(piece))
    network = pex.RNetExtractor(layout.dbu).extract(tech, geometry, {}, ports)

    numbers = {}
    groups = ([], [])
    seen = set()
    for node in network.each_node():
        numbers[node.object_id()] = len(numbers)
        port = (node.layer(), node.port_index())
        if node.type() == pex.RNodeType.PolygonPort and port in sides:
            groups[sides[port]].append(numbers[node.object_id()])
            seen.add(port)
    if seen != set(sides):
        fail(f"{description}: a terminal lies off the net's metal")
    first, second, conductance = [], [], []
    for element in network.each_element():
        first.append(numbers[element.a().object_id()])
        second.append(numbers[element.b().object_id()])
        value = element.resistance()
        conductance.append(1 / value if value > 0 else np.inf)

    result = solve(len(numbers), np.array(first, int), np.array(second, int),
                   np.array(conductance, float), groups[0], groups[1])
    if result is None:
        fail(f"{description}: the terminals are not connected")
    if result < SHORTEST:
        fail(f"{description}: {result * 1000:.3f} milliohm, a path of zero length")
    return result


# ------------------------------------------------------------------------------
# Unit nets and their heads
# ------------------------------------------------------------------------------

labelled = {}
for key, (net, polygons) in unit_nets.items():
    for name in names_of(net):
        labelled.setdefault(name, []).append(key)
for name in CORE_NETS:
    if name not in labelled:
        fail(f"no {UNIT} units on {name}")
    if len(labelled[name]) > 1:
        fail(f"{name} is split in {len(labelled[name])} nets that hold {UNIT} units")

chosen = {}
for key, (net, polygons) in unit_nets.items():
    names = names_of(net)
    core = [name for name in CORE_NETS if name in names]
    name = core[0] if core else net.name
    if key not in head_nets:
        if core and any(name in names_of(other) for other, _ in head_nets.values()):
            fail(f"{name}: the {UNIT} units are not connected to the resistor head labelled {name}")
        if core:
            fail(f"{name}: no resistor head on the net of the {UNIT} units")
        continue
    found = head_nets[key][1]
    if not name:
        fail(f"the net of the {UNIT} units at {where(polygons[0])} holds a resistor head but has no label")
    if name in chosen:
        fail(f"{name} labels two nets that hold {UNIT} units and a resistor head")
    if len(found) > 1:
        fail(f"{name}: {len(found)} resistor heads on the net of the {UNIT} units, expected one")
    chosen[name] = (net, polygons, found[0])

figures = []
for name in list(CORE_NETS) + sorted(set(chosen) - set(CORE_NETS)):
    net, polygons, (head, head_cuts) = chosen[name]
    ports = [(0, polygon) for cut in head_cuts for polygon in (db.Region(cut) & metals[0]).each()]
    join = path(net, ([(0, polygon) for polygon in polygons], ports), name)
    figures.append(("join", name, join))
    figures.append(("head", name, resist["pc"] / len(head_cuts)))

# ------------------------------------------------------------------------------
# Core return
# ------------------------------------------------------------------------------

core_keys = {chosen[name][0].cluster_id for name in CORE_NETS}
core_emitters = [polygon for emitters, terminals in units if core_keys & set(terminals)
                 for polygon in emitters]

# Pins are the top cell's own pin shapes under its own VSS labels
pins = []
for level in range(LEVELS):
    pin_index = index_of(f"Metal{level + 1}.pin")
    pin_shapes = db.Region() if pin_index is None else db.Region(top.shapes(pin_index))
    for name in label_names[level]:
        index = index_of(name)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text_string != "VSS":
                continue
            found = db.Region([pin for pin in pin_shapes.each() if pin.inside(shape.text_pos)])
            if found.is_empty():
                fail(f"the VSS label of the top cell at {spot(shape.text_pos)} "
                     f"has no pin shape on Metal{level + 1}.pin")
            drawn = (found & metals[level]).merged()
            if drawn.is_empty():
                fail(f"the VSS pin of the top cell at {spot(shape.text_pos)} has no Metal{level + 1}")
            pins += [(level, piece) for piece in drawn.each()]
if not pins:
    fail("no VSS pin label in the top cell")

ground = net_at(core_emitters[0])
if ground is None:
    fail(f"the emitter of the {UNIT} unit at {where(core_emitters[0])} has no Metal1")
for polygon in core_emitters:
    net = net_at(polygon)
    if net is None or net.cluster_id != ground.cluster_id:
        fail(f"the core's emitters are not on one net, see the unit at {where(polygon)}")
pins = [(level, pin) for level, pin in pins
        if getattr(net_at(pin, level), "cluster_id", None) == ground.cluster_id]
if not pins:
    fail("the core's emitters are not connected to the VSS pin of the top cell")
core_return = path(ground, ([(0, polygon) for polygon in core_emitters], pins), "the core's return")
figures.append(("return", "VSS", core_return))

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

if round(core_return, 3) > RETURN_LIMIT:
    held = ", ".join(f"{kind} {name} {value:.3f}" for kind, name, value in figures)
    fail(f"the core's return is {core_return:.3f} ohm, over {RETURN_LIMIT:g} ohm ({held})")
for kind, name, value in figures:
    print(f"{kind:<6} {name:<4} {value:.3f}")
