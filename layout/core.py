"""Layout of cfia_core: kit PCells placed in two device rows around one routing channel."""

import os
import shutil
import subprocess
import sys

try:
    import gdstk
except ImportError:  # the PCell step runs under KLayout's own Python, which has no gdstk
    gdstk = None

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
BUILD = os.path.join("build", "layout")

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN3 = (30, 2)
TEXT2 = (10, 25)

WIRE = 0.28
PAD = 0.4
TRACK = 0.7


def generate_pcell(name, out, params):
    """Runs under KLayout's Python: writes one PCell to a GDS file."""
    sys.path[:0] = [os.path.join(KLAYOUT, "python"),
                    os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

    layout = pya.Layout()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"no PCell {name}")
    layout.write(out)


def plot(gds, out):
    """Runs under KLayout's Python: a PNG of the layout in the kit's colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1600, 600)


def under_klayout(*arguments):
    """Runs this file once more under KLayout's Python, with the kit's KLayout folder."""
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.abspath(__file__), *arguments], check=True, env=env)


def pcell(name, **params):
    """Returns the polygons of one kit PCell, generated in its own KLayout process."""
    tag = "_".join([name] + [f"{key}{value}" for key, value in sorted(params.items())])
    out = os.path.join(BUILD, "pcells", tag.replace(".", "p") + ".gds")
    if not os.path.exists(out):
        os.makedirs(os.path.dirname(out), exist_ok=True)
        under_klayout("pcell", name, out, *(f"{key}={value}" for key, value in params.items()))
    library = gdstk.read_gds(out)
    top = [cell for cell in library.cells if not cell.name.startswith("$$$")][0]
    # Pin shapes and labels of the PCell are dropped, so only the top cell's labels name nets.
    return [polygon for polygon in top.get_polygons() if polygon.datatype == 0]


class Block:
    """Shapes of one placed piece and its terminals, each a point on Metal2 at the channel edge."""

    def __init__(self):
        self.shapes = []
        self.pins = []
        self.edge = 0.0
        self.gate = None

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                           layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y, pad=PAD):
        cut = 0.19
        self.rect(VIA[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.rect(METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.rect(METAL[level + 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def vertical(self, level, x, y0, y1, width=WIRE):
        self.rect(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, level, y, x0, x1, width=WIRE):
        self.rect(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def bbox(self):
        xs = [point[0] for shape in self.shapes for point in shape.points]
        ys = [point[1] for shape in self.shapes for point in shape.points]
        return min(xs), min(ys), max(xs), max(ys)


def bounds(polygons, layer):
    boxes = []
    for polygon in polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


def contacts(block, x0, y0, x1, y1, along):
    """Contacts along a strip of diffusion or poly, in x for a row or in y for a column."""
    pitch = 0.36
    low, high = (x0, x1) if along == "x" else (y0, y1)
    count = max(1, int((high - low - 0.16) / pitch) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        centre = start + index * pitch
        x, y = (centre, (y0 + y1) / 2) if along == "x" else ((x0 + x1) / 2, centre)
        block.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def mos(kind, width, length, fingers, nets, edge=-2.4):
    """One transistor with its fingers strapped and its bulk tap, terminals facing the channel below.

    nets maps d, g, s and b to net names. Drains are strapped below the fingers, sources above
    them, and the gates by a poly bar above the diffusion that ends in a contact on the right.
    """
    block = Block()
    device = pcell("pmosHV" if kind == "p" else "nmosHV", w=width, l=length, ng=str(fingers))
    block.shapes += device
    activ = max(bounds(device, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    _, _, right, top = activ
    strips = bounds(device, METAL[1])
    gates = bounds(device, POLY)

    # gate bar and contact
    bar_y0, bar_y1 = top + 0.18, top + 0.58
    block.rect(POLY, gates[0][0], bar_y0, right + 0.8, bar_y1)
    gate_x = right + 0.5
    block.rect(CONT, gate_x - 0.08, bar_y0 + 0.12, gate_x + 0.08, bar_y0 + 0.28)
    block.rect(METAL[1], gate_x - 0.2, bar_y0, gate_x + 0.2, bar_y1)
    block.via(1, gate_x, (bar_y0 + bar_y1) / 2)
    block.vertical(2, gate_x, edge, (bar_y0 + bar_y1) / 2)

    # source strap above, drain strap below
    source_y, drain_y = top + 1.2, -1.2
    sources = strips[0::2]
    drains = strips[1::2]
    for x0, _, x1, _ in sources:
        block.rect(METAL[1], x0, top, x1, source_y + 0.2)
        block.via(1, (x0 + x1) / 2, source_y)
    for x0, _, x1, _ in drains:
        block.rect(METAL[1], x0, drain_y - 0.2, x1, 0)
        block.via(1, (x0 + x1) / 2, drain_y)
    source_x = -0.6
    block.horizontal(2, source_y, source_x - WIRE / 2, (sources[-1][0] + sources[-1][2]) / 2 + PAD / 2, PAD)
    block.vertical(2, source_x, edge, source_y)
    drain_x0 = (drains[0][0] + drains[0][2]) / 2
    drain_x1 = (drains[-1][0] + drains[-1][2]) / 2
    block.horizontal(2, drain_y, drain_x0 - PAD / 2, drain_x1 + PAD / 2, PAD)
    drain_x = (drain_x0 + drain_x1) / 2
    block.vertical(2, drain_x, edge, drain_y)

    # bulk tap along the top and the left side, so every diffusion is near a tie
    tap_y0, tap_y1 = top + 1.8, top + 2.8
    tap_x0, tap_x1 = -1.5, right + 0.3
    block.rect(ACTIV, tap_x0, tap_y0, tap_x1, tap_y1)
    block.rect(ACTIV, tap_x0, 0, tap_x0 + 0.8, tap_y1)
    for row in (tap_y0 + 0.25, tap_y1 - 0.25):
        contacts(block, tap_x0 + 0.1, row - 0.08, tap_x1 - 0.1, row + 0.08, along="x")
    contacts(block, tap_x0 + 0.32, 0.1, tap_x0 + 0.48, tap_y0 - 0.1, along="y")
    block.rect(METAL[1], tap_x0, tap_y0 + 0.1, tap_x1, tap_y1 - 0.1)
    block.rect(METAL[1], tap_x0 + 0.1, 0, tap_x0 + 0.7, tap_y1 - 0.1)
    bulk_x = -1.3
    block.via(1, bulk_x, (tap_y0 + tap_y1) / 2)
    block.vertical(2, bulk_x, edge, (tap_y0 + tap_y1) / 2)

    # implants and wells over the whole device
    block.rect(THICK_OXIDE, -2.4, edge + 0.3, right + 1.3, tap_y1 + 0.9)
    if kind == "p":
        block.rect(NWELL, tap_x0 - 0.62, -0.62, tap_x1 + 0.62, tap_y1 + 0.62)
        block.rect(PSD, -0.18, -0.4, right + 0.18, top + 0.4)
    else:
        block.rect(PSD, tap_x0 - 0.18, tap_y0 - 0.18, tap_x1 + 0.18, tap_y1 + 0.18)
        block.rect(PSD, tap_x0 - 0.18, -0.18, tap_x0 + 0.98, tap_y1 + 0.18)

    block.pins = [(bulk_x, nets["b"]), (source_x, nets["s"]), (drain_x, nets["d"]), (gate_x, nets["g"])]
    block.edge = edge
    block.gate = nets["g"]
    return block


def resistors(pitch=5.5):
    """The 34 rppd units and four dummies in one row, R1 at the centre and R2 split around it.

    Units 0, 1, 36 and 37 are dummies tied to vss. R1 is units 18 (s1p) and 19 (s1n), joined at
    their far heads. R2 starts at unit 17 (s2p), runs outward in a serpentine to unit 2, returns
    on Metal3 to unit 35 and runs inward to unit 20 (s2n), so all four terminals are central.
    """
    block = Block()
    body = pcell("rppd", w="4u", l="84u", b="0")
    heads = bounds(body, METAL[1])
    near = [box for box in heads if box[1] < 0][0]
    far = [box for box in heads if box[1] > 0][0]
    count = 38
    for index in range(count):
        for shape in body:
            copy = shape.copy()
            copy.translate(index * pitch, 0)
            block.shapes.append(copy)

    def centre(index):
        return index * pitch + (near[0] + near[2]) / 2

    def join(first, last, head):
        block.rect(METAL[1], first * pitch + head[0], head[1], last * pitch + head[2], head[3])

    near_y = (near[1] + near[3]) / 2
    far_y = (far[1] + far[3]) / 2
    edge = -2.4

    # R2 serpentine, both halves, and the return between them
    for start in (2, 20):
        for step in range(15):
            join(start + step, start + step + 1, far if step % 2 == 0 else near)
    for index in (2, 35):
        block.via(1, centre(index), near_y)
        block.via(2, centre(index), near_y)
    block.horizontal(3, near_y, centre(2), centre(35))

    # R1 joined at the far heads
    join(18, 19, far)

    # dummies on vss at both ends
    for first, outside in ((0, -1.3), (count - 2, (count - 1) * pitch + near[2] + 1.3)):
        for head, y in ((near, near_y), (far, far_y)):
            join(first, first + 1, head)
            block.rect(METAL[1], min(outside - 0.2, first * pitch), head[1],
                       max(outside + 0.2, (first + 1) * pitch + head[2]), head[3])
            block.via(1, outside, y)
        block.vertical(2, outside, edge, far_y)

    # terminals, each head with the input source's strap on the left and the feedback drain's on the right
    block.pins = [(-1.3, "vss"), ((count - 1) * pitch + near[2] + 1.3, "vss")]
    for index, net in ((17, "s2p"), (18, "s1p"), (19, "s1n"), (20, "s2n")):
        for x, name in ((centre(index) - 0.6, net), (centre(index) + 0.6, feed(net))):
            block.via(1, x, near_y)
            block.vertical(2, x, edge, near_y)
            block.pins.append((x, name))
    block.edge = edge
    return block


def cap(top_net, bottom_net):
    """A MIM unit with its plates brought down to Metal2 below it."""
    block = Block()
    block.shapes += pcell("cmim", w="20u", l="20u")
    edge = -4.6

    # top plate through TopMetal1, TopVia1 and the via stack
    x_top = 3.0
    block.rect(METAL[6], x_top - 0.82, -3.4, x_top + 0.82, 1.0)
    block.rect(VIA[5], x_top - 0.21, -2.81, x_top + 0.21, -2.39)
    block.rect(METAL[5], x_top - 0.4, -3.0, x_top + 0.4, -2.2)
    for level in (4, 3, 2):
        block.via(level, x_top, -2.6)
    block.vertical(2, x_top, edge, -2.6)

    # bottom plate
    x_bottom = 15.0
    block.rect(METAL[5], x_bottom - 0.4, -3.0, x_bottom + 0.4, 0)
    for level in (4, 3, 2):
        block.via(level, x_bottom, -2.6)
    block.vertical(2, x_bottom, edge, -2.6)

    block.pins = [(x_top, top_net), (x_bottom, bottom_net)]
    block.edge = edge
    return block


def place(block, dx, dy, mirror=False):
    """Moves a block; mirror reflects it about its channel edge so that it faces up."""
    moved = Block()
    for shape in block.shapes:
        copy = gdstk.Polygon(shape.points, layer=shape.layer, datatype=shape.datatype)
        if mirror:
            copy.mirror((0, block.edge), (1, block.edge))
        copy.translate(dx, dy)
        moved.shapes.append(copy)
    moved.pins = [(x + dx, net) for x, net in block.pins]
    moved.edge = block.edge + dy
    moved.gate = block.gate
    return moved


def feed(net):
    """The track of a feedback device's drain on a source node.

    It meets the input device's source track only at the resistor head, so the loop's signal current never
    flows in the wire through which the loop forces the head's voltage. That wire carries M1's constant current.
    """
    return f"{net}:feed"


def pair_nets(name, gate_p, gate_n, source_p, source_n, out_p, out_n, bias_n, bias_p):
    """The nets of one cfia_gm_pair instance, its inner nets named after the instance."""
    inner = {net: f"{name}.{net}" for net in ("vcg", "nstack", "d1p", "d1n", "g3p", "g3n")}
    return dict(inner, gp=gate_p, gn=gate_n, sp=source_p, sn=source_n, fp=out_p, fn=out_n,
                ibn=bias_n, ibp=bias_p, vdd="vdd", vss="vss")


def terminals(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


def rows(pairs):
    """Devices of the two rows, left to right: (kind, w, l, ng, terminals), a cap or the resistors.

    Each row is mirrored about its "centre" mark, where the input quad above and the folding
    sources below line up, so that gm1 sits on the left and gm2 on the right.
    """
    gm1, gm2 = pairs

    def upper_side(net, feedback_first):
        feedback_p = terminals(feed(net["sp"]), net["g3p"], net["fp"], "vdd")
        feedback_n = terminals(feed(net["sn"]), net["g3n"], net["fn"], "vdd")
        loads = [("p", "12u", "1u", 2, terminals(net["ibp"], net["ibp"], "vdd", "vdd")),
                 ("p", "12u", "1u", 2, terminals(net["vcg"], net["ibp"], "vdd", "vdd")),
                 ("p", "12u", "1u", 2, terminals(net["g3p"], net["ibp"], "vdd", "vdd")),
                 ("p", "12u", "1u", 2, terminals(net["g3n"], net["ibp"], "vdd", "vdd"))]
        # feedback halves in ABBA
        feedback = [("p", "20u", "0.45u", 2, feedback_p), ("p", "20u", "0.45u", 2, feedback_n),
                    ("p", "20u", "0.45u", 2, feedback_n), ("p", "20u", "0.45u", 2, feedback_p)]
        return feedback + loads[::-1] if feedback_first else loads + feedback

    def lower_side(net, sinks_first):
        sink_p = terminals(net["d1p"], net["ibn"], "vss", "vss")
        sink_n = terminals(net["d1n"], net["ibn"], "vss", "vss")
        # folding sources in ABBA
        sinks = [("n", "32u", "4u", 4, sink_p), ("n", "32u", "4u", 4, sink_n),
                 ("n", "32u", "4u", 4, sink_n), ("n", "32u", "4u", 4, sink_p)]
        folds = [("n", "12u", "1u", 2, terminals(net["g3p"], net["vcg"], net["d1p"], "vss")),
                 ("n", "12u", "1u", 2, terminals(net["g3n"], net["vcg"], net["d1n"], "vss"))]
        bias = [("n", "16u", "4u", 2, terminals(net["ibn"], net["ibn"], "vss", "vss")),
                ("n", "12u", "1u", 2, terminals(net["vcg"], net["vcg"], net["nstack"], "vss")),
                ("n", "1u", "4u", 1, terminals(net["nstack"], net["vcg"], "vss", "vss"))]
        caps = [("cap", net["g3p"], "vdd"), ("cap", net["g3n"], "vdd")]
        side = caps + bias + folds + sinks
        return side[::-1] if sinks_first else side

    # inputs of both pairs, halves in ABCDDCBA between dummies, each in its own well on its source
    inputs = {}
    for key, net in (("a", gm1), ("c", gm2)):
        inputs[key] = terminals(net["d1p"], net["gp"], net["sp"], net["sp"])
    for key, net in (("b", gm1), ("d", gm2)):
        inputs[key] = terminals(net["d1n"], net["gn"], net["sn"], net["sn"])
    dummy = ("p", "40u", "0.45u", 2, terminals("vdd", "vdd", "vdd", "vdd"))
    quad = [("p", "80u", "0.45u", 4, inputs[key]) for key in "abcddcba"]

    upper = (upper_side(gm1, False) + [dummy] + quad[:4] + [("centre",)] + quad[4:] + [dummy]
             + upper_side(gm2, True) + [("resistors",)])
    lower = lower_side(gm1, False) + [("centre",)] + lower_side(gm2, True)
    return upper, lower


def make(item):
    if item[0] == "resistors":
        return resistors()
    if item[0] == "cap":
        return cap(item[1], item[2])
    return mos(*item)


def arrange(items, gap):
    """Blocks of one row side by side, and the x of its centre mark."""
    blocks = []
    x = centre = 0.0
    for item in items:
        if item[0] == "centre":
            centre = x - gap / 2
            continue
        block = make(item)
        left, _, right, _ = block.bbox()
        blocks.append((block, x - left))
        x += right - left + gap
    return blocks, centre


def tracks(span, clearance=1.0):
    """Channel tracks by the left-edge rule: nets whose spans do not overlap share a track."""
    ends = []
    index = {}
    for net in sorted(span, key=lambda net: span[net][0]):
        low, high = span[net]
        for track, end in enumerate(ends):
            if end + clearance < low:
                break
        else:
            track = len(ends)
            ends.append(0.0)
        ends[track] = high
        index[net] = track
    return index, len(ends)


def main():
    shutil.rmtree(os.path.join(BUILD, "pcells"), ignore_errors=True)
    os.makedirs(BUILD, exist_ok=True)
    gm1 = pair_nets("gm1", "inp", "inn", "s1p", "s1n", "fp", "fn", "ibn_in", "ibp_in")
    gm2 = pair_nets("gm2", "outp", "outn", "s2p", "s2n", "fn", "fp", "ibn_fb", "ibp_fb")
    upper_items, lower_items = rows((gm1, gm2))
    gap = 2.4

    # rows side by side, shifted so that their centre marks line up
    upper, upper_centre = arrange(upper_items, gap)
    lower, lower_centre = arrange(lower_items, gap)
    shift = max(upper_centre, lower_centre)
    upper = [(block, x + shift - upper_centre) for block, x in upper]
    lower = [(block, x + shift - lower_centre) for block, x in lower]

    # one Metal3 track a net, shared where spans do not overlap
    span = {}
    for block, dx in upper + lower:
        for x, net in block.pins:
            low, high = span.get(net, (x + dx, x + dx))
            span[net] = (min(low, x + dx - PAD), max(high, x + dx + PAD))
    index, count = tracks(span)
    bottom = 0.0
    track_y = {net: bottom + 1.0 + track * TRACK for net, track in index.items()}
    top = bottom + 1.0 + count * TRACK + 0.3

    # the upper row faces down onto the channel, the lower one is mirrored to face up
    placed = [(place(block, dx, top - block.edge), False) for block, dx in upper]
    placed += [(place(block, dx, bottom - block.edge, True), True) for block, dx in lower]

    # channel: lower pins climb on Metal4 and upper ones drop on Metal2, so the rows never clash
    channel = Block()
    for block, lower_row in placed:
        for x, net in block.pins:
            y = track_y[net]
            if lower_row:
                channel.via(2, x, bottom)
                channel.via(3, x, bottom)
                channel.vertical(4, x, bottom, y)
                channel.via(3, x, y)
            else:
                channel.vertical(2, x, y, top)
                channel.via(2, x, y)
    for net, (low, high) in span.items():
        channel.horizontal(3, track_y[net], low + PAD / 2, high - PAD / 2)

    # ports on their tracks
    library = gdstk.Library("cfia_core")
    cell = library.new_cell("cfia_core")
    for block, _ in placed:
        cell.add(*block.shapes)
    cell.add(*channel.shapes)
    for net in ("inp", "inn", "outp", "outn", "fp", "fn", "vdd", "vss",
                "ibn_in", "ibp_in", "ibn_fb", "ibp_fb"):
        low = span[net][0] + PAD
        y = track_y[net]
        cell.add(gdstk.rectangle((low - PAD / 2, y - WIRE / 2), (low + PAD / 2, y + WIRE / 2),
                                 layer=PIN3[0], datatype=PIN3[1]))
        cell.add(gdstk.Label(net, (low, y), layer=PIN3[0], texttype=PIN3[1]))

    # source nodes named on an input device's source strap
    # With resistance extracted, the piece of a net that keeps the bare name is the one under its label,
    # so benches that probe s1p and the like read the voltage that the input device's source sees.
    named = set()
    for block, lower_row in placed:
        if lower_row or block.gate not in ("inp", "inn", "outp", "outn"):
            continue
        source_x, source = block.pins[1]
        if source not in named:
            named.add(source)
            cell.add(gdstk.Label(source, (source_x, top + 1.0), layer=TEXT2[0], texttype=TEXT2[1]))
    library.write_gds(os.path.join(BUILD, "cfia_core.gds"))


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "pcell":
        generate_pcell(sys.argv[2], sys.argv[3], dict(argument.split("=", 1) for argument in sys.argv[4:]))
    elif len(sys.argv) > 1 and sys.argv[1] == "plot":
        under_klayout("render", os.path.join(BUILD, "cfia_core.gds"), os.path.join("doc", "core_layout.png"))
    elif len(sys.argv) > 1 and sys.argv[1] == "render":
        plot(sys.argv[2], sys.argv[3])
    else:
        main()
