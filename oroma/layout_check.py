# Guard ring and pair row check of a layout
import argparse
import os
import re
import sys

import klayout.db as db

# Conducting layers of the sky130 stack, bottom up
CONDUCTORS = {
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY_RESISTOR = (66, 13)
CUTS = {
    "licon": (66, 44),
    "mcon": (67, 44),
    "via": (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "via4": (71, 44),
}
CAPM = (89, 44)
CAPM2 = (97, 44)

# Purposes that Magic and other writers use for labels
LABEL_PURPOSES = (5, 16, 20)


class Undecided(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Check guard rings and pair rows of a GDS layout by connectivity.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ring", action="append", default=[], metavar="LABEL",
                        help="net whose gates must lie in one closed tap ring")
    parser.add_argument("--abba", nargs=2, metavar=("A_LABEL", "B_LABEL"),
                        help="gate nets of a pair row that must read dummy A B B A dummy")
    parser.add_argument("--ring-source", action="append", default=[], metavar="LABEL",
                        help="net whose transistors, found by a source or drain on it, must lie in one closed tap ring")
    parser.add_argument("--abba-source", nargs=2, metavar=("A_LABEL", "B_LABEL"),
                        help="source or drain nets of a pair row that must read dummy A B B A dummy")
    parser.add_argument("--netlist", metavar="FILE",
                        help="extracted SPICE netlist of the cell, to cross-check the gate width on each ring net")
    arguments = parser.parse_args(argv)
    if not (arguments.ring or arguments.abba or arguments.ring_source or arguments.abba_source):
        parser.error("nothing to check: give --ring, --abba, --ring-source or --abba-source")
    return arguments


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Undecided(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as problem:
        raise Undecided(f"cannot read {path}: {problem}")
    if not layout.has_cell(cell_name):
        raise Undecided(f"{path} holds no cell {cell_name}")
    top = layout.cell(cell_name)
    top.flatten(-1, True)
    return layout, top


def layer(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def flat_region(top, index):
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


class Connectivity:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

        # Gather the labels of each conductor onto one text layer
        label_layers = {}
        for name, (number, _) in CONDUCTORS.items():
            target = layout.layer(db.LayerInfo(number, 900, f"{name}_labels"))
            for purpose in LABEL_PURPOSES:
                source = layout.find_layer(number, purpose)
                if source is None:
                    continue
                for shape in top.shapes(source).each(db.Shapes.STexts):
                    top.shapes(target).insert(shape.text)
            label_layers[name] = target

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        drawn = {name: l2n.make_layer(layer(layout, pair), name) for name, pair in CONDUCTORS.items()}
        diff = l2n.make_layer(layer(layout, DIFF), "diff")
        tap = l2n.make_layer(layer(layout, TAP), "tap")
        poly_resistor = l2n.make_layer(layer(layout, POLY_RESISTOR), "poly_resistor")
        cuts = {name: l2n.make_layer(layer(layout, pair), name) for name, pair in CUTS.items()}
        capm = l2n.make_layer(layer(layout, CAPM), "capm")
        capm2 = l2n.make_layer(layer(layout, CAPM2), "capm2")

        # Cut the resistor bodies out of poly and the channels out of diffusion,
        # so that a poly resistor or a transistor does not join its two ends
        poly = drawn["poly"] - poly_resistor
        l2n.register(poly, "poly_conducting")
        source_drain = diff - drawn["poly"]
        l2n.register(source_drain, "source_drain")
        self.poly = poly
        self.tap = tap
        self.source_drain_layer = source_drain

        # Split the vias that land on a MiM top plate from those on the metal below
        via3_cap = cuts["via3"] & capm
        via3_metal = cuts["via3"] - capm
        via4_cap = cuts["via4"] & capm2
        via4_metal = cuts["via4"] - capm2
        for name, region in (("via3_cap", via3_cap), ("via3_metal", via3_metal),
                             ("via4_cap", via4_cap), ("via4_metal", via4_metal)):
            l2n.register(region, name)

        conductors = {"poly": poly, **{name: drawn[name] for name in CONDUCTORS if name != "poly"}}
        for region in list(conductors.values()) + [source_drain, tap, capm, capm2]:
            l2n.connect(region)
        for bottom in (poly, source_drain, tap):
            l2n.connect(bottom, cuts["licon"])
        l2n.connect(cuts["licon"], drawn["li1"])
        l2n.connect(drawn["li1"], cuts["mcon"])
        l2n.connect(cuts["mcon"], drawn["met1"])
        l2n.connect(drawn["met1"], cuts["via"])
        l2n.connect(cuts["via"], drawn["met2"])
        l2n.connect(drawn["met2"], cuts["via2"])
        l2n.connect(cuts["via2"], drawn["met3"])
        l2n.connect(drawn["met3"], via3_metal)
        l2n.connect(capm, via3_cap)
        l2n.connect(via3_metal, drawn["met4"])
        l2n.connect(via3_cap, drawn["met4"])
        l2n.connect(drawn["met4"], via4_metal)
        l2n.connect(capm2, via4_cap)
        l2n.connect(via4_metal, drawn["met5"])
        l2n.connect(via4_cap, drawn["met5"])
        self.licon = cuts["licon"]

        for name, region in conductors.items():
            texts = l2n.make_text_layer(label_layers[name], f"{name}_text")
            l2n.connect(region, texts)

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise Undecided(f"no circuit extracted for {top.name}")

        # Name every net by its labels, which the extractor joins with commas
        self.labels = {}
        for net in self.circuit.each_net():
            names = [part.strip() for part in (net.name or "").split(",") if part.strip()]
            self.labels[net.cluster_id] = names

        # Find the gates and probe the net of each
        diff_flat = flat_region(top, layer(layout, DIFF))
        poly_flat = flat_region(top, layer(layout, CONDUCTORS["poly"]))
        self.gates = []
        for polygon in (poly_flat & diff_flat).merged().each():
            net = l2n.probe_net(poly, inside_point(polygon))
            self.gates.append((polygon, net.cluster_id if net is not None else None))
        self.taps = flat_region(top, layer(layout, TAP))
        self.nwell = flat_region(top, layer(layout, NWELL))
        self.source_drain = diff_flat - poly_flat
        self.terminal_nets = None

    # Sum the widths of some gates, each half the length of its edges on source or drain
    def width_of(self, gates):
        region = db.Region()
        for gate in gates:
            region.insert(gate)
        shared = region.edges() & self.source_drain.edges()
        return len(gates), shared.length() * self.layout.dbu / 2

    # Probe the source and drain nets of every gate just off its edges on
    # the diffusion, once and only when a check asks for them
    def terminals(self):
        if self.terminal_nets is None:
            edges = self.source_drain.edges()
            self.terminal_nets = []
            for polygon, _ in self.gates:
                clusters = set()
                for edge in (db.Region(polygon).edges() & edges).each():
                    for point in beside(edge):
                        net = self.l2n.probe_net(self.source_drain_layer, point)
                        if net is not None:
                            clusters.add(net.cluster_id)
                self.terminal_nets.append(clusters)
        return self.terminal_nets

    def nets_of(self, label):
        return {cluster for cluster, names in self.labels.items() if label in names}

    def name_of(self, cluster):
        names = self.labels.get(cluster, [])
        return ",".join(names) if names else "unlabelled"

    def gates_of(self, label):
        nets = self.nets_of(label)
        if not nets:
            raise Undecided(f"label {label} not found on any conductor")
        gates = [polygon for polygon, cluster in self.gates if cluster in nets]
        if not gates:
            raise Undecided(f"no gates on the net of {label}")
        return gates

    def gates_beside(self, label):
        nets = self.nets_of(label)
        if not nets:
            raise Undecided(f"label {label} not found on any conductor")
        gates = [polygon for (polygon, _), clusters in zip(self.gates, self.terminals()) if clusters & nets]
        if not gates:
            raise Undecided(f"no source or drain on the net of {label}")
        return gates

    def tap_net(self, polygon):
        return self.l2n.probe_net(self.tap, inside_point(polygon))

    # Name a ring by its well
    def tap_kind(self, polygon):
        ring = db.Region(polygon)
        if (ring - self.nwell).is_empty():
            return "n-tap ring"
        if (ring & self.nwell).is_empty():
            return "p-tap ring"
        return "tap ring partly in n-well"


# Give a point inside a polygon, taken from its first trapezoid
def inside_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


# Give the points a step either side of the middle of an edge
def beside(edge, step=2):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = max(1.0, (dx * dx + dy * dy) ** 0.5)
    x = (edge.p1.x + edge.p2.x) // 2
    y = (edge.p1.y + edge.p2.y) // 2
    across_x = round(-dy / length * step)
    across_y = round(dx / length * step)
    return [db.Point(x + across_x, y + across_y), db.Point(x - across_x, y - across_y)]


def hole_polygons(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def check_ring(connectivity, title, gates, checked_labels):
    gate_region = db.Region()
    for gate in gates:
        gate_region.insert(gate)
    total = len(gates)

    # Find the tap hole that holds the most gates of the net
    best = (0, None)
    for ring in connectivity.taps.each():
        for hole in hole_polygons(ring):
            held = gate_region.inside(db.Region(hole)).count()
            if held > best[0]:
                best = (held, ring)
    held, ring = best
    if ring is None or held < total:
        outside = total - held
        return False, f"{title}: {outside} of {total} gates lie outside every closed tap ring"

    # Find the net of the ring and its contacts
    net = connectivity.tap_net(ring)
    kind = connectivity.tap_kind(ring)
    if net is None:
        return False, f"{title}: the {kind} around the {total} gates is on no net"
    contacts = connectivity.l2n.shapes_of_net(net, connectivity.licon, True)
    name = connectivity.name_of(net.cluster_id)
    if contacts.is_empty():
        return False, f"{title}: the {kind} around the {total} gates has no contact and floats"
    shorted = [other for other in checked_labels if net.cluster_id in connectivity.nets_of(other)]
    if shorted:
        return False, f"{title}: the {kind} around the {total} gates is on {shorted[0]}, a net under check"
    return True, f"{title}: {total} gates inside one closed {kind} on net {name}"


def runs_of(letters):
    runs = []
    for letter in letters:
        if runs and runs[-1][0] == letter:
            runs[-1][1] += 1
        else:
            runs.append([letter, 1])
    return runs


# Mark each gate by its gate net
def check_abba(connectivity, first_label, second_label):
    title = f"abba {first_label} {second_label}"
    first_nets = connectivity.nets_of(first_label)
    second_nets = connectivity.nets_of(second_label)
    connectivity.gates_of(first_label)
    connectivity.gates_of(second_label)
    if first_nets & second_nets:
        return [(False, f"{title}: both labels are on one net")]

    def letter(cluster):
        if cluster in first_nets:
            return "A"
        if cluster in second_nets:
            return "B"
        return "D"

    marks = [letter(cluster) for _, cluster in connectivity.gates]
    return check_row(connectivity, title, first_label, second_label, marks)


# Mark each gate by the nets of its source and drain. A gate beside both
# nets is marked X, which no pair row may hold.
def check_abba_source(connectivity, first_label, second_label):
    title = f"abba-source {first_label} {second_label}"
    first_nets = connectivity.nets_of(first_label)
    second_nets = connectivity.nets_of(second_label)
    connectivity.gates_beside(first_label)
    connectivity.gates_beside(second_label)
    if first_nets & second_nets:
        return [(False, f"{title}: both labels are on one net")]

    def letter(clusters):
        on_first = bool(clusters & first_nets)
        on_second = bool(clusters & second_nets)
        if on_first and on_second:
            return "X"
        if on_first:
            return "A"
        if on_second:
            return "B"
        return "D"

    marks = [letter(clusters) for clusters in connectivity.terminals()]
    return check_row(connectivity, title, first_label, second_label, marks)


# Read the row of the pair from the marks of the gates, one a gate
def check_row(connectivity, title, first_label, second_label, marks):
    gates = [(polygon, mark) for (polygon, _), mark in zip(connectivity.gates, marks)]

    # Take the row axis along the longer spread of the pair's gate centres
    pair = [(polygon.bbox(), mark) for polygon, mark in gates if mark != "D"]
    xs = [box.center().x for box, _ in pair]
    ys = [box.center().y for box, _ in pair]
    along_x = max(xs) - min(xs) >= max(ys) - min(ys)

    def along(box):
        return box.center().x if along_x else box.center().y

    def across(box):
        return box.center().y if along_x else box.center().x

    low = min(box.bottom if along_x else box.left for box, _ in pair)
    high = max(box.top if along_x else box.right for box, _ in pair)

    # Line up every gate whose centre lies in the band of the pair
    row = sorted(((along(polygon.bbox()), mark) for polygon, mark in gates
                  if low <= across(polygon.bbox()) <= high), key=lambda item: item[0])
    indexes = [index for index, (_, mark) in enumerate(row) if mark != "D"]
    first, last = indexes[0], indexes[-1]
    spacings = [row[index + 1][0] - row[index][0] for index in range(first, last)]
    reach = max(spacings) * 1.25 if spacings else 0

    # Take a neighbour as a dummy only within the widest finger spacing of the
    # pair (with 25 % to spare), because a gate farther out does not give the
    # end fingers the surroundings of the inner ones
    if first > 0 and row[first][0] - row[first - 1][0] <= reach:
        first -= 1
    if last + 1 < len(row) and row[last + 1][0] - row[last][0] <= reach:
        last += 1
    letters = [mark for _, mark in row[first:last + 1]]
    runs = runs_of(letters)
    pattern = " ".join(f"{mark}{count}" for mark, count in runs)
    findings = []

    # Read the two B halves, side by side in the middle, as one run
    ok = [mark for mark, _ in runs] == ["D", "A", "B", "A", "D"]
    both = ", X both" if "X" in letters else ""
    legend = f"(A {first_label}, B {second_label}, D dummy{both}; runs {pattern})"
    if ok:
        findings.append((True, f"{title}: row reads dummy A B B A dummy {legend}"))
    else:
        findings.append((False, f"{title}: row does not read dummy A B B A dummy {legend}"))
        return findings

    # Compare the halves of each device
    a_left, middle, a_right = runs[1][1], runs[2][1], runs[3][1]
    if a_left != a_right or middle % 2:
        findings.append((False, f"{title}: halves differ, A {a_left} and {a_right} fingers, B {middle} fingers in the middle"))
    else:
        findings.append((True, f"{title}: halves match, A {a_left} + {a_right} fingers, B {middle // 2} + {middle // 2} fingers"))
    return findings


# Extracted netlist

TOLERANCE = 0.01
PLAIN_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
MOS_MODEL = re.compile(r"[np](fet|mos)", re.IGNORECASE)


class Card:
    def __init__(self, line_number, text):
        self.line_number = line_number
        self.text = text

    def extend(self, text):
        self.text += " " + text

    @property
    def tokens(self):
        return re.sub(r"\s*=\s*", "=", self.text).split()

    def where(self, path):
        return f"{path} line {self.line_number}"

    # Tell whether any node of the card lies on the net, reading the pieces
    # NET__* of a resistive extraction as the net itself
    def touches(self, label):
        return any(on_net(token, label) for token in self.tokens[1:] if "=" not in token)

    # Split the card into nodes, model and parameters
    def fields(self):
        positional, parameters = [], {}
        for token in self.tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                if not key or not value or key.lower() in parameters:
                    raise ValueError(f"cannot read the parameter {token}")
                parameters[key.lower()] = value
            elif parameters:
                raise ValueError(f"node or model {token} after the parameters")
            else:
                positional.append(token)
        if len(positional) < 2:
            raise ValueError("no nodes and model")
        return positional[:-1], positional[-1], parameters


def on_net(node, label):
    node = node.casefold()
    label = label.casefold()
    return node == label or node.startswith(label + "__")


# Cut an inline comment, which starts at a blank followed by $ or ;
def without_comment(line):
    return re.split(r"\s[$;]", line, maxsplit=1)[0].strip()


# Read a width or multiplier as a plain positive number. A value with a scale
# suffix is refused, because the kit's netlists give sizes in um without one
# and a suffixed width would be off by a factor that cannot be guessed.
def plain_number(text, name):
    number = PLAIN_NUMBER.match(text)
    if number is None:
        raise ValueError(f"cannot read {name}={text}")
    if number.group(2):
        raise ValueError(f"{name}={text} carries a scale suffix")
    value = float(number.group(1))
    if not 0 < value < float("inf"):
        raise ValueError(f"{name}={text} is not a positive size")
    return value


class Netlist:
    def __init__(self, path, cell):
        self.path = path
        if not os.path.isfile(path):
            raise Undecided(f"no such netlist: {path}")
        try:
            with open(path, encoding="utf-8") as stream:
                lines = stream.read().splitlines()
        except (OSError, UnicodeDecodeError) as problem:
            raise Undecided(f"cannot read {path}: {problem}")

        # Join the continuation lines onto their cards
        cards = []
        for number, line in enumerate(lines, start=1):
            stripped = without_comment(line)
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not cards:
                    raise Undecided(f"{path} line {number}: continuation with no card before it")
                cards[-1].extend(stripped[1:])
                continue
            if not (stripped[0].isalpha() or stripped[0] == "."):
                raise Undecided(f"{path} line {number}: not a SPICE line: {stripped[:40]}")
            cards.append(Card(number, stripped))

        # Keep the cards of the cell's own subcircuit, or of the top level
        # when the file defines no subcircuit
        self.subcircuits = set()
        top_level, own = [], []
        depth, owner = 0, None
        for card in cards:
            keyword = card.tokens[0].lower()
            if keyword == ".subckt":
                if len(card.tokens) < 2:
                    raise Undecided(f"{card.where(path)}: .subckt without a name")
                depth += 1
                self.subcircuits.add(card.tokens[1].casefold())
                if depth == 1:
                    owner = card.tokens[1].casefold()
            elif keyword == ".ends":
                depth -= 1
                if depth < 0:
                    raise Undecided(f"{card.where(path)}: .ends with no .subckt open")
            elif keyword.startswith("."):
                continue
            elif depth == 0:
                top_level.append(card)
            elif depth == 1 and owner == cell.casefold():
                own.append(card)
        if depth != 0:
            raise Undecided(f"{path}: a .subckt is not closed")
        if cell.casefold() in self.subcircuits:
            self.cards = own
        elif self.subcircuits:
            raise Undecided(f"{path} holds no subcircuit {cell}")
        else:
            self.cards = top_level

    def gate_width(self, label):
        return self.width_on(label, (1,), "its gate")

    def terminal_width(self, label):
        return self.width_on(label, (0, 2), "a source or drain")

    # Sum the widths of the MOS devices with one of the given nodes (d g s b
    # counted from 0) on the net; the kit's w already covers every finger,
    # so nf does not multiply and m does
    def width_on(self, label, positions, what):
        devices, width = 0, 0.0
        for card in self.cards:
            if not card.touches(label):
                continue
            letter = card.tokens[0][0].lower()
            if letter not in "mx":
                continue
            try:
                nodes, model, parameters = card.fields()
                if model.casefold() in self.subcircuits:
                    raise ValueError(f"instance of the subcircuit {model}, which is not flattened")
                if letter == "x" and not MOS_MODEL.search(model):
                    continue
                if len(nodes) != 4:
                    raise ValueError(f"MOS device with {len(nodes)} nodes, not d g s b")
                if not any(on_net(nodes[position], label) for position in positions):
                    continue
                if "w" not in parameters:
                    raise ValueError("MOS device without w")
                size = plain_number(parameters["w"], "w") * plain_number(parameters.get("m", "1"), "m")
            except ValueError as problem:
                raise Undecided(f"{card.where(self.path)}: {problem}: {card.text[:80]}")
            devices += 1
            width += size
        if devices == 0:
            raise Undecided(f"{self.path} holds no MOS device with {what} on {label}")
        return devices, width


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def check_width(title, layout_width, netlist_width):
    gates, drawn = layout_width
    devices, extracted = netlist_width
    difference = abs(drawn - extracted) / max(drawn, extracted)
    text = (f"{title}: gate width {extracted:.3f} um on {plural(devices, 'device')} of the netlist, "
            f"{drawn:.3f} um on {plural(gates, 'gate')} of the layout")
    if difference > TOLERANCE:
        return False, f"{text}, {difference * 100:.1f} % apart ({TOLERANCE * 100:g} % allowed)"
    return True, f"{text}, {difference * 100:.2f} % apart"


def main(argv):
    arguments = parse_arguments(argv)
    try:
        netlist = None
        if arguments.netlist is not None:
            print(f"layout_check: reading netlist {arguments.netlist}", flush=True)
            netlist = Netlist(arguments.netlist, arguments.cell)
            print(f"layout_check: {len(netlist.cards)} elements in the netlist of {arguments.cell}", flush=True)
        print(f"layout_check: reading {arguments.gds} cell {arguments.cell}", flush=True)
        layout, top = load(arguments.gds, arguments.cell)
        print("layout_check: extracting connectivity", flush=True)
        connectivity = Connectivity(layout, top)
        print(f"layout_check: {len(connectivity.gates)} gates found", flush=True)
        checked_labels = (arguments.ring + arguments.ring_source + list(arguments.abba or [])
                          + list(arguments.abba_source or []))
        findings = []
        for label in arguments.ring:
            gates = connectivity.gates_of(label)
            findings.append(check_ring(connectivity, f"ring {label}", gates, checked_labels))
            if netlist is not None:
                findings.append(check_width(f"netlist {label}", connectivity.width_of(gates),
                                            netlist.gate_width(label)))
        for label in arguments.ring_source:
            gates = connectivity.gates_beside(label)
            findings.append(check_ring(connectivity, f"ring-source {label}", gates, checked_labels))
            if netlist is not None:
                findings.append(check_width(f"netlist-source {label}", connectivity.width_of(gates),
                                            netlist.terminal_width(label)))
        if arguments.abba:
            findings.extend(check_abba(connectivity, *arguments.abba))
        if arguments.abba_source:
            findings.extend(check_abba_source(connectivity, *arguments.abba_source))
    except Undecided as problem:
        print(f"layout_check: error: {problem}", file=sys.stderr)
        return 2
    faults = 0
    for passed, text in findings:
        print(("pass  " if passed else "FAULT ") + text)
        faults += 0 if passed else 1
    print(f"faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
