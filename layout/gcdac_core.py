import os
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)
TEXT_OF = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
           METAL5: (67, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def um(value):
    """um to database units on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


class Drawing:
    """One cell of a layout in um, with the kit's PCells."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}

    def variant(self, device, **parameters):
        key = (device, tuple(sorted(parameters.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(device)
            self.variants[key] = self.layout.add_pcell_variant(
                self.library, declaration.id(),
                {k: v if isinstance(v, int) else str(v) for k, v in parameters.items()})
        return self.variants[key]

    def place(self, device, x, y, rotation=0, mirror=False, **parameters):
        """A PCell with its origin at (x, y) um; returns its bounding box in um."""
        index = self.variant(device, **parameters)
        transform = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(index, transform))
        return self.layout.cell(index).bbox().transformed(transform).to_dtype(self.layout.dbu)

    def shape_boxes(self, device, layer, **parameters):
        """The boxes of one layer inside a PCell variant, in um from its origin."""
        index = self.variant(device, **parameters)
        region = db.Region(self.layout.cell(index).begin_shapes_rec(self.layout.layer(*layer)))
        return [shape.bbox().to_dtype(self.layout.dbu) for shape in region.merged().each()]

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack from the kit's PCell centred on (x, y) um, between two metals by name."""
        return self.place("via_stack", x, y, b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT_OF[layer])).insert(
            db.Text(text, db.Trans(um(x), um(y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# WIRING
LEVELS = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)
CUTS = (VIA1, VIA2, VIA3, VIA4, TOPVIA1)
CUT_SIZE = (0.19, 0.19, 0.19, 0.19, 0.42)
PAD = (0.4, 0.4, 0.4, 0.4, 0.62, 1.64)  # square landing on each level, big enough for its minimum area


def stack(drawing, x, y, bottom, top):
    """Vias from metal level `bottom` to `top` (1 = Metal1 ... 6 = TopMetal1) centred on (x, y) um."""
    for level in range(bottom, top + 1):
        pad = PAD[level - 1]
        if level == 5 and top == 5 and bottom < 5:
            pad = PAD[3]
        drawing.box(LEVELS[level - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(bottom, top):
        half = CUT_SIZE[level - 1] / 2
        drawing.box(CUTS[level - 1], x - half, y - half, x + half, y + half)


def wire(drawing, layer, points, width):
    """Manhattan path through (x, y) points, each segment a box of the given width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Mos:
    """A MOS PCell with vertical gates and its contact strips, in um."""

    def __init__(self, drawing, device, x, y, w, l, fingers=1):
        self.drawing = drawing
        self.x, self.y = x, y
        parameters = dict(w=w, l=l, ng=fingers)
        drawing.place(device, x, y, **parameters)
        self.strips = [(b.left + x, b.right + x) for b in sorted(
            drawing.shape_boxes(device, METAL1, **parameters), key=lambda b: b.left)]
        self.gates = [(b.left + x, b.right + x) for b in sorted(
            drawing.shape_boxes(device, GATPOLY, **parameters), key=lambda b: b.left)]
        strip = drawing.shape_boxes(device, METAL1, **parameters)[0]
        self.bottom, self.top = strip.bottom + y, strip.top + y

    def strip_x(self, index):
        left, right = self.strips[index]
        return (left + right) / 2

    def contact(self, index, y):
        """Via1 on contact strip `index` at height y, with its Metal1 landing."""
        x = self.strip_x(index)
        self.drawing.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.drawing.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.drawing.box(METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        return x, y

    def gate_contact(self, gates=None, above=True):
        """Poly bar joining the given gate fingers beyond the active area, with one contact and a
        Metal1 landing; returns the landing's centre."""
        gates = self.gates if gates is None else [self.gates[i] for i in gates]
        left, right = min(g[0] for g in gates), max(g[1] for g in gates)
        centre = (left + right) / 2
        if right - left < 0.3:
            left, right = centre - 0.15, centre + 0.15
        if above:
            y1, y2 = self.top, self.top + 0.82
            bar = (self.top + 0.52, self.top + 0.82)
        else:
            y1, y2 = self.bottom - 0.82, self.bottom
            bar = (self.bottom - 0.82, self.bottom - 0.52)
        for g in gates:
            self.drawing.box(GATPOLY, g[0], y1, g[1], y2)
        self.drawing.box(GATPOLY, left, bar[0], right, bar[1])
        cy = (bar[0] + bar[1]) / 2
        self.drawing.box(CONT, centre - 0.08, cy - 0.08, centre + 0.08, cy + 0.08)
        self.drawing.box(METAL1, centre - 0.15, cy - 0.15, centre + 0.15, cy + 0.15)
        return centre, cy


# OP-AMP
BAR_NEAR = 0.40  # poly bar clears the 0.18 um gate end of the other side's fingers
BAR_FAR = 0.70
TRACK = 0.30  # Metal2 track and Metal3 lane width
PSD = (14, 0)


class OpampPen:
    """Boxes and via stacks in um from the op-amp's lower left corner."""

    def __init__(self, drawing, x0, y0):
        self.drawing = drawing
        self.x0 = x0
        self.y0 = y0

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2)

    def place(self, device, x, y, **parameters):
        return self.drawing.place(device, self.x0 + x, self.y0 + y, **parameters)

    def shapes(self, device, layer, **parameters):
        boxes = [shape.bbox() for shape in self.drawing.shape_boxes(device, layer, **parameters)]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def stack(self, bottom, top, x, y, columns=1, rows=1):
        # Drawing.via hands the counts over as strings, which the via_stack PCell refuses.
        key = ("via_stack", bottom, top, columns, rows)
        if key not in self.drawing.variants:
            declaration = self.drawing.library.layout().pcell_declaration("via_stack")
            self.drawing.variants[key] = self.drawing.layout.add_pcell_variant(
                self.drawing.library, declaration.id(),
                {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
        self.drawing.cell.insert(db.CellInstArray(
            self.drawing.variants[key], db.Trans(0, False, um(self.x0 + x), um(self.y0 + y))))

        # minimum area of the landing pads in between
        inner = STACK[STACK.index(bottom) + 1:STACK.index(top)]
        for name in inner:
            if name == "Metal2":
                self.box(METAL2, x - 0.29, y - 0.15, x + 0.29, y + 0.15)
            elif name in ("Metal3", "Metal4"):
                self.box(METAL3 if name == "Metal3" else METAL4, x - 0.15, y - 0.29, x + 0.15, y + 0.29)

    def hline(self, layer, x1, x2, y, width=TRACK):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


class FingerRow:
    """One multi-finger PCell with its top at y=top.

    gates holds a net per finger (None for a dummy at either end), strips a net per diffusion
    strip, tracks the height of each net's Metal2 track above the diffusion, and sides the
    side of each gate net's bar.
    """

    def __init__(self, pen, device, x, top, length, finger, gates, strips, tracks=None,
                 sides=None, dummy_side="top", ties=()):
        assert len(strips) == len(gates) + 1
        self.pen = pen
        self.length = length
        parameters = {"w": f"{round(finger * len(gates), 4)}u", "l": f"{length}u", "ng": str(len(gates))}
        activ = pen.shapes(device, ACTIV, **parameters)
        height = max(b.top for b in activ) - min(b.bottom for b in activ)
        self.x1 = x
        self.top = top
        self.bottom = top - height
        pen.place(device, x, self.bottom, **parameters)
        self.x2 = x + max(b.right for b in activ)
        self.strips = [(x + b.left, x + b.right) for b in pen.shapes(device, METAL1, **parameters)]
        self.gates = [(x + b.left, x + b.right) for b in pen.shapes(device, GATPOLY, **parameters)]
        assert len(self.strips) == len(strips) and len(self.gates) == len(gates)
        self.nets = strips
        self.bars = {}
        self.tracks = {}
        sides = sides or {}

        # gate bars
        for net in dict.fromkeys(g for g in gates if g is not None):
            indices = [i for i, g in enumerate(gates) if g == net]
            self.bars[net] = self.gate_bar(indices, sides.get(net, "top"))

        # dummies, gate and both strips tied to the supply on the outside
        for i, net in enumerate(gates):
            if net is None:
                outer = 0 if i == 0 else len(strips) - 1
                tied = [0, 1] if len(gates) == 1 else [outer]
                self.dummy(i, tied, dummy_side)

        # diodes, an end strip joined to its gate bar
        for index in ties:
            net = gates[0] if index == 0 else gates[-1]
            self.tie(index, net)

        # source and drain tracks
        for net, offset in (tracks or {}).items():
            y = self.bottom + offset
            xs = [self.centre(i) for i, n in enumerate(strips) if n == net]
            for xc in xs:
                pen.stack("Metal1", "Metal2", xc, y)
            pen.hline(METAL2, min(xs), max(xs), y)
            self.tracks[net] = y

    def centre(self, index):
        return sum(self.strips[index]) / 2

    def gate_centre(self, index):
        return sum(self.gates[index]) / 2

    def bar_y(self, side):
        middle = (BAR_NEAR + BAR_FAR) / 2
        return self.top + middle if side == "top" else self.bottom - middle

    def gate_bar(self, indices, side):
        pen = self.pen
        half = max(self.length / 2, 0.15)
        yc = self.bar_y(side)
        edge = self.top if side == "top" else self.bottom
        far = yc + (BAR_FAR - BAR_NEAR) / 2 if side == "top" else yc - (BAR_FAR - BAR_NEAR) / 2
        first = self.gate_centre(indices[0])
        last = self.gate_centre(indices[-1])
        for i in indices:
            pen.box(GATPOLY, self.gates[i][0], edge, self.gates[i][1], far)
            xc = self.gate_centre(i)
            pen.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        pen.box(GATPOLY, first - half, yc - 0.15, last + half, yc + 0.15)
        x1, x2 = first - 0.13, last + 0.13
        if x2 - x1 < 0.45:
            x1, x2 = (x1 + x2) / 2 - 0.225, (x1 + x2) / 2 + 0.225
        pen.box(METAL1, x1, yc - 0.105, x2, yc + 0.105)
        return [x1, x2, yc, side]

    def reach(self, index, y):
        """Carry a strip's Metal1 from the diffusion's edge to height y."""
        s1, s2 = self.strips[index]
        if y > self.top:
            self.pen.box(METAL1, s1, self.top - 0.1, s2, y)
        else:
            self.pen.box(METAL1, s1, y, s2, self.bottom + 0.1)

    def dummy(self, index, tied, side):
        pen = self.pen
        half = max(self.length / 2, 0.15)
        yc = self.bar_y(side)
        edge = self.top if side == "top" else self.bottom
        far = yc + (BAR_FAR - BAR_NEAR) / 2 if side == "top" else yc - (BAR_FAR - BAR_NEAR) / 2
        xc = self.gate_centre(index)
        pen.box(GATPOLY, self.gates[index][0], edge, self.gates[index][1], far)
        pen.box(GATPOLY, xc - half, yc - 0.15, xc + half, yc + 0.15)
        pen.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        xs = [xc - 0.13, xc + 0.13] + [x for i in tied for x in self.strips[i]]
        pen.box(METAL1, min(xs), yc - 0.105, max(xs), yc + 0.105)
        for i in tied:
            self.reach(i, yc + 0.105 if side == "top" else yc - 0.105)

    def tie(self, index, net):
        x1, x2, yc, side = self.bars[net]
        s1, s2 = self.strips[index]
        self.bars[net] = [min(x1, s1), max(x2, s2), yc, side]
        self.pen.box(METAL1, min(x1, s1), yc - 0.105, max(x2, s2), yc + 0.105)
        self.reach(index, yc + 0.105 if side == "top" else yc - 0.105)

    def supply(self, net, y):
        """Carry every strip of one net to height y (a tap's Metal1)."""
        for i, n in enumerate(self.nets):
            if n == net:
                self.reach(i, y)

    def bar(self, net):
        x1, x2, yc, side = self.bars[net]
        return x1, x2, yc


def interleave(pattern, drain_a, drain_b, supply):
    """Gates and strips of two devices sharing their source, finger pairs in the order of pattern,
    with a dummy at both ends."""
    gates = [None]
    strips = [supply, supply]
    for device in pattern:
        gates += [device, device]
        strips += [drain_a if device == "a" else drain_b, supply]
    gates.append(None)
    strips.append(supply)
    return gates, strips


def draw_opamp(drawing, x0, y0):
    """gcdac_opamp at its default compensation, lower left corner at (x0, y0) um.

    Returns the pins as {name: (layer, x1, y1, x2, y2)} in um, and the gate landings of the
    power-down switches as {net: [(x, y), ...]} in um.
    """
    pen = OpampPen(drawing, x0, y0)
    width, height = 73.6, 46.6
    nmos, pmos = "nmos", "pmos"

    # RAILS AND TAPS
    pen.box(METAL2, 0, 0, width, 2.0)
    pen.box(METAL2, 0, height - 2.0, width, height)
    pen.place("ptap1", 0.8, 0.5, w=f"{round(width - 1.6, 3)}u", l="1u")
    pen.place("ntap1", 0.8, height - 1.7, w=f"{round(width - 1.6, 3)}u", l="1u")
    for xc in [2.0 + 5.0 * i for i in range(int((width - 3.0) / 5.0) + 1)]:
        pen.stack("Metal1", "Metal2", xc, 1.0, columns=4)
        pen.stack("Metal1", "Metal2", xc, height - 1.2, columns=4)
    vss_tap = 1.4
    vdd_tap = height - 1.6

    # WELLS
    pen.box(NWELL, 0.4, 33.9, 45.4, height - 0.3)
    pen.box(NWELL, 45.4, 38.0, width - 0.4, height - 0.3)
    pen.box(NWELL, 0.5, 20.6, 41.5, 25.4)

    # FOLDED CASCODE SINKS, xm3 (a) and xm4 (b) common-centroid
    gates, strips = interleave("abba", "fold_n", "fold_p", "vss")
    sinks = FingerRow(pen, nmos, 1.0, 10.4, 4, 7.4, ["vbn" if g else g for g in gates], strips,
                      tracks={"fold_p": 5.9, "fold_n": 6.6}, dummy_side="top")
    sinks.supply("vss", vss_tap)

    # NMOS BIAS AND CASCODES
    top2 = 17.0
    xmsr = FingerRow(pen, nmos, 1.0, top2, 4, 0.23, ["vcn"], ["vss", "vcn_low"])
    xmcr = FingerRow(pen, nmos, 6.4, top2, 0.5, 0.55, ["vcn"], ["vcn_low", "vcn"], ties=[1])
    bias_n = FingerRow(pen, nmos, 14.0, top2, 4, 2.48, ["vbn", "vbn"], ["vbn", "vss", "vcp"], ties=[0])
    xm3c = FingerRow(pen, nmos, 38.0, top2, 0.5, 4, ["vcn"], ["fold_n", "mirror"],
                     tracks={"fold_n": 1.5, "mirror": 3.2})
    xm4c = FingerRow(pen, nmos, 40.0, top2, 0.5, 4, ["vcn"], ["fold_p", "stage1"],
                     tracks={"fold_p": 0.6, "stage1": 2.3})

    # vcn_low between the triode device and the cascode copy
    pen.box(METAL1, xmsr.strips[1][0], top2 - 0.26, xmcr.strips[0][1], top2 - 0.04)

    # vss of the bias row under its devices to the sinks' dummy
    y = 12.0
    xmsr.reach(0, sinks.bar_y("top"))
    bias_n.reach(1, y - 0.1)
    pen.box(METAL1, xmsr.strips[0][0], y - 0.1, bias_n.strips[1][1], y + 0.1)

    # vcn bars, one Metal2 line above the row
    x1, _, yc = xmsr.bar("vcn")
    pen.box(METAL1, x1, yc - 0.105, xmcr.bar("vcn")[1], yc + 0.105)
    x1, _, yc = xm3c.bar("vcn")
    pen.box(METAL1, x1, yc - 0.105, xm4c.bar("vcn")[1], yc + 0.105)
    vcn_y = 18.3
    for xc in (5.0, 39.5):
        pen.stack("Metal1", "Metal2", xc, yc)
        pen.vline(METAL2, xc, yc, vcn_y)
    pen.hline(METAL2, 5.0, 39.5, vcn_y)

    # INPUT PAIR, xm1 (a, gate inn) and xm2 (b, gate inp) common-centroid in the tail well
    gates, strips = interleave("abbaabbaabba", "fold_n", "fold_p", "tail")
    gates = [{"a": "inn", "b": "inp"}.get(g) for g in gates]
    pair = FingerRow(pen, pmos, 2.8, 25.0, 1, 4, gates, strips,
                     tracks={"tail": 0.7, "fold_p": 1.8, "fold_n": 2.9},
                     sides={"inn": "top", "inp": "bottom"}, dummy_side="top")
    for xt in (0.8, 40.2):
        pen.place("ntap1", xt, 21.0, w="1u", l="4u")
        pen.stack("Metal1", "Metal2", xt + 0.5, pair.tracks["tail"])
    pen.hline(METAL2, 1.3, 40.7, pair.tracks["tail"])

    # PMOS BIAS, xmt and xmb in one row on ibias
    top1 = 43.9
    bias_p = FingerRow(pen, pmos, 1.0, top1, 0.5, 5, ["ibias"] * 9,
                       ["tail", "vdd"] * 4 + ["ibias", "vdd"],
                       tracks={"tail": 1.0, "ibias": 2.0}, sides={"ibias": "bottom"})
    bias_p.supply("vdd", vdd_tap)
    xma = FingerRow(pen, pmos, 10.2, top1, 0.5, 1.5, ["ibias", "ibias"], ["vbn", "vdd", "vcn"],
                    sides={"ibias": "bottom"})
    xma.supply("vdd", vdd_tap)
    xmptr = FingerRow(pen, pmos, 24.0, top1, 1, 0.6, ["vcp"], ["vdd", "vcp_high"], sides={"vcp": "bottom"})
    xmptr.supply("vdd", vdd_tap)

    # PMOS MIRROR, xm5 (a) and xm6 (b) interdigitated
    gates, strips = interleave("abba", "top_n", "top_p", "vdd")
    mirror = FingerRow(pen, pmos, 27.0, top1, 0.5, 3, ["mirror" if g else g for g in gates], strips,
                       tracks={"top_n": 1.0, "top_p": 2.0}, sides={"mirror": "bottom"}, dummy_side="top")
    mirror.supply("vdd", vdd_tap)

    # PMOS CASCODES, xm5c and xm6c side by side between dummies
    top3 = 38.3
    xmpcr = FingerRow(pen, pmos, 24.0, top3, 0.5, 2.2, ["vcp"], ["vcp_high", "vcp"], ties=[1])
    left = FingerRow(pen, pmos, 27.0, top3, 0.5, 4, [None], ["vdd", "vdd"])
    xm5c = FingerRow(pen, pmos, 28.78, top3, 0.5, 4, ["vcp"] * 4, ["top_n", "mirror"] * 2 + ["top_n"],
                     tracks={"mirror": 1.9, "top_n": 3.2})
    xm6c = FingerRow(pen, pmos, 33.2, top3, 0.5, 4, ["vcp"] * 4, ["top_p", "stage1"] * 2 + ["top_p"],
                     tracks={"stage1": 0.98, "top_p": 3.2})
    right = FingerRow(pen, pmos, 37.62, top3, 0.5, 4, [None], ["vdd", "vdd"])
    left.reach(0, vdd_tap)
    right.reach(1, vdd_tap)
    x1, _, yc = xm5c.bar("vcp")
    pen.box(METAL1, x1, yc - 0.105, xm6c.bar("vcp")[1], yc + 0.105)
    pen.box(PSD, left.x1 - 0.18, left.bottom - 0.3, right.x2 + 0.18, top3 + 0.3)  # one implant over the gaps

    # OUTPUT STAGE
    xm9 = FingerRow(pen, nmos, 50.0, 14.06, 2, 11.06, ["vbn"] * 8, ["vss", "out"] * 4 + ["vss"],
                    tracks={"out": 9.5})
    xm9.supply("vss", vss_tap)
    xm8 = FingerRow(pen, pmos, 60.0, top1, 0.18, 5.4, ["stage1"] * 16, ["vdd", "out"] * 8 + ["vdd"],
                    tracks={"out": 2.7}, sides={"stage1": "bottom"})
    xm8.supply("vdd", vdd_tap)

    # COMPENSATION
    # The resistor keeps its upper terminal at y = 35.28, where stage1 meets it, whatever its length.
    rz_length = 18.0
    rz_x, rz_top = 46.6, 35.28
    rz_y = rz_top - 0.28 - rz_length
    pen.place("rppd", rz_x, rz_y, w="1u", l=f"{rz_length:g}u")
    rz_bottom = rz_y - 0.28
    cap_x, cap_y = 50.2, 16.0
    pen.place("cmim", cap_x, cap_y, w="21u", l="21u")

    # zero, rz to the top plate
    zx = rz_x + 0.5
    pen.stack("Metal1", "TopMetal1", zx, rz_bottom)
    pen.box(TOPMETAL1, zx - 0.82, rz_bottom - 0.82, cap_x + 2.5, cap_y + 2.5)

    # out, bottom plate to the out lane
    out_x = 72.6
    pen.box(METAL5, cap_x + 21.0, 25.0, out_x + 0.4, 26.0)
    pen.stack("Metal3", "Metal5", out_x, 25.5)

    # ROUTING
    def lane(x, y1, y2, width=TRACK):
        pen.vline(METAL3, x, y1, y2, width)

    def drop(bottom, x, y):
        pen.stack(bottom, "Metal3", x, y)

    # ibias: pin to the bias bar, the diode's drain and the xma bar
    ibias_x = 3.0
    _, _, yb = bias_p.bar("ibias")
    lane(ibias_x, yb, height - TRACK / 2)
    drop("Metal1", ibias_x, yb)
    yt = bias_p.tracks["ibias"]
    drop("Metal2", ibias_x, yt)
    pen.hline(METAL2, ibias_x, 11.2, yt)
    _, _, ya = xma.bar("ibias")
    pen.vline(METAL2, 11.2, yt, ya)
    pen.stack("Metal1", "Metal2", 11.2, ya)

    # tail: input pair to xmt
    lane(6.0, pair.tracks["tail"], bias_p.tracks["tail"])
    drop("Metal2", 6.0, pair.tracks["tail"])
    drop("Metal2", 6.0, bias_p.tracks["tail"])

    # vbn: xma drain, diode, sinks, xm9
    vbn_x = xma.centre(0)
    y_top = xma.bottom + 0.75
    _, _, ys = sinks.bar("vbn")
    lane(vbn_x, ys, y_top)
    drop("Metal1", vbn_x, y_top)
    drop("Metal1", vbn_x, ys)
    _, _, yd = bias_n.bar("vbn")
    drop("Metal2", vbn_x, yd)
    pen.hline(METAL2, vbn_x, 14.6, yd)
    pen.stack("Metal1", "Metal2", 14.6, yd)
    pen.hline(METAL2, vbn_x, 46.0, ys)
    _, _, y9 = xm9.bar("vbn")
    pen.vline(METAL2, 46.0, ys, y9)
    pen.hline(METAL2, 46.0, 51.6, y9)
    pen.stack("Metal1", "Metal2", 51.6, y9)

    # vcn: xmab drain to the vcn line
    vcn_x = xma.centre(2)
    lane(vcn_x, vcn_y, xma.bottom + 0.75)
    drop("Metal1", vcn_x, xma.bottom + 0.75)
    drop("Metal2", vcn_x, vcn_y)

    # vcp: xmnc drain to xmpcr, xmptr and the cascode bars
    vcp_x = bias_n.centre(2)
    y_low = bias_n.bottom + 1.0
    _, _, yv = xmpcr.bar("vcp")
    lane(vcp_x, y_low, yv)
    drop("Metal1", vcp_x, y_low)
    drop("Metal2", vcp_x, yv)
    pen.hline(METAL2, vcp_x, 29.6, yv)
    pen.stack("Metal1", "Metal2", 24.8, yv)
    pen.stack("Metal1", "Metal2", 29.5, yv)
    _, _, yp = xmptr.bar("vcp")
    pen.vline(METAL2, 24.8, yv, yp)
    pen.stack("Metal1", "Metal2", 24.8, yp)

    # vcp_high
    xh = xmptr.centre(1)
    lane(xh, 37.0, xmptr.bottom + 0.3)
    drop("Metal1", xh, xmptr.bottom + 0.3)
    drop("Metal2", xh, 37.0)
    pen.hline(METAL2, xmpcr.centre(0), xh, 37.0)
    pen.stack("Metal1", "Metal2", xmpcr.centre(0), 37.0)

    # fold_n and fold_p
    for net, x, cascode in (("fold_n", 34.5, xm3c), ("fold_p", 32.5, xm4c)):
        xs = [sinks.centre(i) for i, n in enumerate(sinks.nets) if n == net]
        pen.hline(METAL2, min(xs), max(max(xs), x), sinks.tracks[net])
        lane(x, sinks.tracks[net], pair.tracks[net])
        drop("Metal2", x, sinks.tracks[net])
        drop("Metal2", x, pair.tracks[net])
        drop("Metal2", x, cascode.tracks[net])
        pen.hline(METAL2, x, cascode.centre(0), cascode.tracks[net])

    # top_n and top_p
    for net, x, cascode in (("top_n", 29.0, xm5c), ("top_p", 33.8, xm6c)):
        xs = [mirror.centre(i) for i, n in enumerate(mirror.nets) if n == net]
        pen.hline(METAL2, min(min(xs), x), max(max(xs), x), mirror.tracks[net])
        lane(x, cascode.tracks[net], mirror.tracks[net])
        drop("Metal2", x, cascode.tracks[net])
        drop("Metal2", x, mirror.tracks[net])

    # mirror: xm3c drain, xm5c drain, mirror gates
    mirror_x = 42.3
    _, _, ym = mirror.bar("mirror")
    lane(mirror_x, xm3c.tracks["mirror"], ym)
    for y in (xm3c.tracks["mirror"], xm5c.tracks["mirror"], ym):
        drop("Metal2", mirror_x, y)
    pen.hline(METAL2, xm3c.centre(1), mirror_x, xm3c.tracks["mirror"])
    pen.hline(METAL2, xm5c.centre(1), mirror_x, xm5c.tracks["mirror"])
    pen.hline(METAL2, 34.5, mirror_x, ym)
    pen.stack("Metal1", "Metal2", 34.5, ym)

    # stage1: xm4c drain, xm6c drain, rz, xm8 gates
    stage1_x = 44.3
    _, _, y8 = xm8.bar("stage1")
    lane(stage1_x, xm4c.tracks["stage1"], y8)
    for y in (xm4c.tracks["stage1"], xm6c.tracks["stage1"], y8):
        drop("Metal2", stage1_x, y)
    pen.hline(METAL2, xm4c.centre(1), stage1_x, xm4c.tracks["stage1"])
    pen.hline(METAL2, xm6c.centre(1), zx, xm6c.tracks["stage1"])
    pen.stack("Metal1", "Metal2", zx, rz_top)
    pen.hline(METAL2, stage1_x, 60.6, y8)
    pen.stack("Metal1", "Metal2", 60.6, y8)

    # out: xm9, xm8, bottom plate, pin
    lane(out_x, xm9.tracks["out"], height - 0.25, width=0.5)
    for row in (xm9, xm8):
        pen.hline(METAL2, row.centre(1), out_x, row.tracks["out"])
        drop("Metal2", out_x, row.tracks["out"])

    # inputs, inn kept short and away from out and stage1
    inp_x, inn_x = 16.0, 20.0
    _, _, yi = pair.bar("inp")
    lane(inp_x, yi, height - TRACK / 2)
    drop("Metal1", inp_x, yi)
    _, _, yn = pair.bar("inn")
    lane(inn_x, yn, height - TRACK / 2)
    drop("Metal1", inn_x, yn)

    # POWER-DOWN
    # Each switch stands next to the net that it pulls, so the bias nets and stage1 gain little
    # wire. Their gates leave as Metal3 drops to the en and en_b tracks above the op-amp. The drops
    # cross the trim_n tracks, so their x keeps 0.5 um from the trim switches' drops into that band.
    gates = {"en": [], "en_b": []}

    def gate_drop(row, net, x):
        x1, x2, yc = row.bar(net)
        pen.box(METAL1, min(x1, x - 0.145), yc - 0.105, max(x2, x + 0.145), yc + 0.105)
        drop("Metal1", x, yc)
        gates[net].append((x0 + x, y0 + yc))

    # xpd_ib beside xma, drain on the ibias track
    pd_ib = FingerRow(pen, pmos, 13.0, 40.0, 0.13, 0.5, ["en"], ["ibias", "vdd"],
                      sides={"en": "bottom"})
    pd_ib.supply("vdd", vdd_tap)
    pd_ib.reach(0, yt)
    pen.stack("Metal1", "Metal2", pd_ib.centre(0), yt)
    pen.hline(METAL2, 11.2, pd_ib.centre(0), yt)
    gate_drop(pd_ib, "en", 13.9)

    # xpd_cp under xmpcr, drain joined to its vcp strip and source to the left dummy's vdd
    pd_cp = FingerRow(pen, pmos, xmpcr.centre(1) - 0.15, xmpcr.bottom - 0.7, 0.13, 0.5, ["en"],
                      ["vcp", "vdd"], sides={"en": "bottom"})
    pen.box(METAL1, pd_cp.strips[0][0], pd_cp.top - 0.1, pd_cp.strips[0][1], xmpcr.bottom + 0.1)
    y_mid = (pd_cp.top + pd_cp.bottom) / 2
    pen.box(METAL1, pd_cp.strips[1][0], y_mid - 0.15, left.strips[0][1], y_mid + 0.15)
    pen.box(PSD, pd_cp.x1 - 0.18, pd_cp.top, pd_cp.x2 + 0.18, xmpcr.bottom)  # one implant

    # Its gate drop stands on the side away from the inn lane. On the near side it put 0.07 fF
    # more between en and sum.
    gate_drop(pd_cp, "en", pd_cp.x2 + 0.7)

    # xpd_s1 right above the stage1 track of xm8, source up to the rail on Metal2
    pd_s1 = FingerRow(pen, pmos, 45.0, y8 + 1.5, 0.13, 1.0, ["en"], ["stage1", "vdd"],
                      tracks={"vdd": 0.5})
    pd_s1.reach(0, y8)
    pen.stack("Metal1", "Metal2", pd_s1.centre(0), y8)
    pen.vline(METAL2, pd_s1.centre(1), pd_s1.tracks["vdd"], height - 2.0)
    gate_drop(pd_s1, "en", 44.6)

    # xpd_bn and xpd_cn between the vbn and vcn lanes, above the input pair
    y_pd = 28.5
    pd_bn = FingerRow(pen, nmos, vbn_x - 0.15, y_pd, 0.13, 0.5, ["en_b"], ["vbn", "vss"])
    pd_cn = FingerRow(pen, nmos, vcn_x - 0.66, y_pd, 0.13, 0.5, ["en_b"], ["vss", "vcn"])
    for row, x in ((pd_bn, vbn_x), (pd_cn, vcn_x)):
        drop("Metal1", x, (row.top + row.bottom) / 2)
    x1 = pd_bn.bar("en_b")[0]
    x2, yc = pd_cn.bar("en_b")[1:]
    pen.box(METAL1, x1, yc - 0.105, x2, yc + 0.105)
    gate_drop(pd_bn, "en_b", vcn_x - 0.66)

    # their sources down to the vss line of the bias row, with a substrate tie on the way
    y_vss = pd_bn.bottom - 0.6
    pd_bn.reach(1, y_vss)
    pd_cn.reach(0, y_vss)
    pen.box(METAL1, pd_bn.strips[1][0], y_vss - 0.105, pd_cn.strips[0][1], y_vss + 0.105)
    vss_x = 8.0
    pen.stack("Metal1", "Metal2", (vbn_x + vcn_x) / 2, y_vss)
    pen.hline(METAL2, vss_x, (vbn_x + vcn_x) / 2, y_vss)
    pen.place("ptap1", vss_x - 0.5, y_vss - 0.5, w="1u", l="1u")
    drop("Metal1", vss_x, y_vss)
    lane(vss_x, 12.0, y_vss)
    drop("Metal1", vss_x, 12.0)

    # PINS
    pins = {}
    for name, xc in (("ibias", ibias_x), ("inp", inp_x), ("inn", inn_x), ("out", out_x)):
        pen.box(METAL3, xc - 0.5, height - 3.0, xc + 0.5, height)
        pins[name] = (METAL3, x0 + xc - 0.5, y0 + height - 3.0, x0 + xc + 0.5, y0 + height)
    pins["vdd"] = (METAL2, x0, y0 + height - 2.0, x0 + width, y0 + height)
    pins["vss"] = (METAL2, x0, y0, x0 + width, y0 + 2.0)
    return pins, gates


# ARRAY AND SWITCHES
# Cs sits in the middle as one block of two columns, and Cf's two columns stand on either side
# (B A A B), so both plates share one centroid. Each plate's large units are stacked in two rows with
# a strip of small units between them. Every MIM's top plate faces the summing node.
UNIT = 12.855       # 250 fF
SMALL = 1.145       # 2 fF; the kit's 1.14 um unit is under the 1.30 um2 of MIM.f
MIM_SPACE = 0.6
TM_SPACE = 1.64
RING = 2.0
TM1_INSET = 0.125   # the PCell's top plate inside its MIM
ISLAND = 0.3        # top metal beyond a small MIM, for the 1.64 um of TM1.a
ROW1 = 27.785       # lower edge of the upper row of large units
TRIM_ROWS = (14.67, 18.055, 21.44, 24.825)
CS_SMALL_ROWS = (18.875, 20.62)
VIA_Y = -1.29       # top plate vias below the lower row, clear of every MIM
CS_LEFT = -13.155
B_INNER = 21.95     # inner edge of each Cf block's top plate from the centre line
DUMMY_INNER = 38.3  # inner MIM edge of the dummy columns


def plate_via(drawing, x, y, hole_layer_region):
    """TopVia1 from a top plate down to a Metal5 island cut out of the bottom plate below it."""
    drawing.box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    drawing.box(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    hole_layer_region.append(db.DBox(x - 0.52, y - 0.52, x + 0.52, y + 0.52))
    for level, cut in ((4, VIA4), (3, VIA3), (2, VIA2)):
        drawing.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        drawing.box(LEVELS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


TV1_ENCLOSURE = 0.1  # TV1.c: Metal5 beyond a TopVia1 on every side


def ring_vias(drawing, box, plate):
    """TopVia1s every micron along a top metal ring side, down to the plate below. A via is drawn
    only where the plate's box encloses it by TV1.c; where the ring reaches past the plate, as at
    the open side of a Cf block, that part of the ring has no via. The box is the plate without
    its holes, which lie under the top plate, more than 1.7 um inside the ring."""
    x1, y1, x2, y2 = box
    px1, py1, px2, py2 = plate
    reach = 0.21 + TV1_ENCLOSURE

    def on_plate(x, y):
        return px1 + reach <= x <= px2 - reach and py1 + reach <= y <= py2 - reach

    if x2 - x1 >= y2 - y1:
        cy = (y1 + y2) / 2
        x = x1 + 0.65
        while x + 0.65 <= x2:
            if on_plate(x, cy):
                drawing.box(TOPVIA1, x - 0.21, cy - 0.21, x + 0.21, cy + 0.21)
            x += 1.0
    else:
        cx = (x1 + x2) / 2
        y = y1 + 0.65
        while y + 0.65 <= y2:
            if on_plate(cx, y):
                drawing.box(TOPVIA1, cx - 0.21, y - 0.21, cx + 0.21, y + 0.21)
            y += 1.0


def bottom_plate(drawing, box, holes):
    region = db.Region(db.DBox(*box).to_itype(0.001))
    for hole in holes:
        region -= db.Region(hole.to_itype(0.001))
    drawing.cell.shapes(drawing.layout.layer(*METAL5)).insert(region)


def draw_sampling_block(drawing):
    """Cs: four large and eight small units under one top plate (ctop), ringed by cbot."""
    right = CS_LEFT + 2 * UNIT + MIM_SPACE
    for x in (CS_LEFT, CS_LEFT + UNIT + MIM_SPACE):
        for y in (0.0, ROW1):
            drawing.place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
    pitch = SMALL + MIM_SPACE
    start = -(3 * pitch + SMALL) / 2
    for y in CS_SMALL_ROWS:
        for k in range(4):
            drawing.place("cmim", start + k * pitch, y, w=f"{SMALL}u", l=f"{SMALL}u")
    plate = (CS_LEFT + TM1_INSET, VIA_Y - 0.63, right - TM1_INSET, ROW1 + UNIT - TM1_INSET)
    drawing.box(TOPMETAL1, *plate)
    holes = []
    plate_via(drawing, 0.0, VIA_Y, holes)
    inner = (plate[0] - TM_SPACE, plate[1] - TM_SPACE, plate[2] + TM_SPACE, plate[3] + TM_SPACE)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    plate_box = (outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
    for side in sides:
        drawing.box(TOPMETAL1, *side)
        ring_vias(drawing, side, plate_box)
    bottom_plate(drawing, plate_box, holes)
    return dict(ctop=(0.0, VIA_Y), plate=outer)


def draw_feedback_block(drawing, side):
    """One column of Cf (sum on a C-shaped top plate, dac_out below) with half of the trim units
    nested in its open side. side is -1 for the left block and +1 for the right one, which is the
    left one turned by 180 degrees about the array's centre, so every trim group keeps its centroid
    there. Returns the trim pad of each group and the sum via."""
    inner_mim = B_INNER - TM1_INSET
    if side < 0:
        left = -inner_mim - UNIT
    else:
        left = inner_mim
    for y in (0.0, ROW1):
        drawing.place("cmim", left, y, w=f"{UNIT}u", l=f"{UNIT}u")
    plate_x = (left + TM1_INSET, left + UNIT - TM1_INSET)
    drawing.box(TOPMETAL1, plate_x[0], VIA_Y - 0.63, plate_x[1], UNIT - TM1_INSET)
    drawing.box(TOPMETAL1, plate_x[0], ROW1 + TM1_INSET, plate_x[1], ROW1 + UNIT - TM1_INSET)
    if side < 0:
        bar = (plate_x[1] - RING, UNIT - TM1_INSET, plate_x[1], ROW1 + TM1_INSET)
    else:
        bar = (plate_x[0], UNIT - TM1_INSET, plate_x[0] + RING, ROW1 + TM1_INSET)
    drawing.box(TOPMETAL1, *bar)
    holes = []
    sum_x = round((left + UNIT / 2) / 0.005) * 0.005
    plate_via(drawing, sum_x, VIA_Y, holes)

    # trim units, group 3 nearest the lower row on the left and nearest the upper row on the right
    pitch = SMALL + MIM_SPACE
    groups = (3, 2, 1, 0) if side < 0 else (0, 1, 2, 3)
    pads = {}
    for row, group in zip(TRIM_ROWS, groups):
        count = {3: 4, 2: 2, 1: 1, 0: 1}[group]
        if side > 0 and group == 0:
            continue  # the single unit of group 0 sits in the left block only
        units = [left + 0.5 + k * pitch for k in range(count)]
        if side > 0:
            units = [left + UNIT - 0.5 - SMALL - k * pitch for k in range(count)]
        for x in units:
            drawing.place("cmim", x, row, w=f"{SMALL}u", l=f"{SMALL}u")
        if side < 0:
            pad_x = left - 1.29
            island = (left - 1.92, row - ISLAND, max(units) + SMALL + ISLAND, row + SMALL + ISLAND)
        else:
            pad_x = left + UNIT + 1.29
            island = (min(units) - ISLAND, row - ISLAND, left + UNIT + 1.92, row + SMALL + ISLAND)
        drawing.box(TOPMETAL1, *island)
        pad_y = round((row + SMALL / 2) / 0.005) * 0.005
        drawing.box(TOPVIA1, pad_x - 0.21, pad_y - 0.21, pad_x + 0.21, pad_y + 0.21)
        drawing.box(METAL5, pad_x - 0.31, pad_y - 0.31, pad_x + 0.31, pad_y + 0.31)
        drawing.box(VIA4, pad_x - 0.095, pad_y - 0.095, pad_x + 0.095, pad_y + 0.095)
        drawing.box(METAL4, pad_x - 0.2, pad_y - 0.2, pad_x + 0.2, pad_y + 0.2)
        pads[group] = (pad_x, pad_y)

    # dac_out ring on the three closed sides
    hull = (plate_x[0], VIA_Y - 0.63, plate_x[1], ROW1 + UNIT - TM1_INSET)
    inner = (hull[0] - TM_SPACE, hull[1] - TM_SPACE, hull[2] + TM_SPACE, hull[3] + TM_SPACE)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    if side < 0:
        sides = [(inner[0], outer[1], outer[2], inner[1]), (inner[0], inner[3], outer[2], outer[3]),
                 (inner[2], inner[1], outer[2], inner[3])]
        plate_box = (left - MIM_SPACE, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
    else:
        sides = [(outer[0], outer[1], inner[2], inner[1]), (outer[0], inner[3], inner[2], outer[3]),
                 (outer[0], inner[1], inner[0], inner[3])]
        plate_box = (outer[0] - 0.3, outer[1] - 0.3, left + UNIT + MIM_SPACE, outer[3] + 0.3)
    for box in sides:
        drawing.box(TOPMETAL1, *box)
        ring_vias(drawing, box, plate_box)
    bottom_plate(drawing, plate_box, holes)
    return dict(trims=pads, sum=(sum_x, VIA_Y), plate=plate_box)



# SWITCHES
# The switches stand in one row below the lower dummy row. Source and drain nets run on Metal2
# tracks above the row and gate nets on tracks below it, joined to the devices by Metal3 drops.
# vss parts sum from the rest, and vcm parts dac_out from the trim top plates, whose coupling to
# dac_out would add to Cf only while their group is on. en and en_b run above the trim tracks, away
# from the Metal2 link of sum below the last track.
UPPER = ("sum", "vss", "cbot", "vrefh", "vrefl", "dac_out", "vcm", "trimtop3", "trimtop2",
         "trimtop1", "trimtop0", "trim0_n", "trim1_n", "trim2_n", "trim3_n", "vdd")
LOWER = ("p1e", "p2e", "one", "one_b", "zero", "zero_b", "p2", "p2_b", "rste", "en", "en_b",
         "trim0", "trim1", "trim2", "trim3", "trim0_n", "trim1_n", "trim2_n", "trim3_n")
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
UPPER_TOP = -28.0
ROW_TOP = UPPER_TOP - len(UPPER) * TRACK_PITCH - 0.6
LOWER_TOP = ROW_TOP - 4.3
GAP_ROW = -9.0      # lower edge of the Cs top plate switches between the plates and the dummy row


class Tracks:
    """Horizontal Metal2 tracks, each drawn over the span of the drops that reach it."""

    def __init__(self, names, top):
        self.y = {name: top - k * TRACK_PITCH for k, name in enumerate(names)}
        self.span = {}

    def drop(self, drawing, net, x, y):
        """Metal3 from (x, y) to the track of `net`, with a Via2 there."""
        ty = self.y[net]
        wire(drawing, METAL3, [(x, y), (x, ty)], 0.2)
        drawing.box(VIA2, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        for end in (y, ty):
            drawing.box(METAL3, x - 0.15, end - 0.25, x + 0.15, end + 0.25)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self, drawing):
        for net, (low, high) in self.span.items():
            ty = self.y[net]
            drawing.box(METAL2, low - 0.3, ty - TRACK_WIDTH / 2, high + 0.3, ty + TRACK_WIDTH / 2)


def hang(drawing, device, x, height, w, l, fingers=1):
    """A MOS whose active area hangs from the row's top edge."""
    return Mos(drawing, device, x, ROW_TOP - height, w, l, fingers)


def connect(drawing, upper, lower, mos, terminals, gate_net):
    """terminals: the net of each contact strip, up to the upper tracks; gate_net down below."""
    for index, net in enumerate(terminals):
        x, y = mos.contact(index, mos.top - 0.2)
        drawing.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        upper.drop(drawing, net, x, y)
    gx, gy = mos.gate_contact(above=False)
    drawing.box(VIA1, gx - 0.095, gy - 0.095, gx + 0.095, gy + 0.095)
    drawing.box(METAL2, gx - 0.15, gy - 0.25, gx + 0.15, gy + 0.25)
    drawing.box(VIA2, gx - 0.095, gy - 0.095, gx + 0.095, gy + 0.095)
    lower.drop(drawing, gate_net, gx, gy)


def draw_top_plate_switches(drawing, upper, lower, ctop):
    """p1e and p2e as one two-finger NMOS sharing its drain on ctop, right below the Cs via."""
    x0, y0 = ctop
    mos = Mos(drawing, "nmos", x0 - 0.73, GAP_ROW, "2u", "0.2u", 2)
    middle = mos.strip_x(1)
    x, y = mos.contact(1, GAP_ROW + 0.5)
    drawing.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.box(METAL3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    wire(drawing, METAL3, [(middle, y), (x0, y0)], 0.2)
    for index, net, side in ((0, "vrefl", -1), (2, "sum", 1)):
        x, y = mos.contact(index, GAP_ROW + 0.5)
        turn = x0 + side * 2.0
        wire(drawing, METAL2, [(x, y), (turn, y)], 0.29)
        drawing.box(VIA2, turn - 0.095, y - 0.095, turn + 0.095, y + 0.095)
        upper.drop(drawing, net, turn, y)
    for gate, net, above, side in ((0, "p1e", True, -1), (1, "p2e", False, 1)):
        gx, gy = mos.gate_contact(gates=[gate], above=above)
        drawing.box(VIA1, gx - 0.095, gy - 0.095, gx + 0.095, gy + 0.095)
        turn = x0 + side * 3.0
        wire(drawing, METAL2, [(gx, gy), (turn, gy)], 0.29)
        drawing.box(VIA2, turn - 0.095, gy - 0.095, turn + 0.095, gy + 0.095)
        lower.drop(drawing, net, turn, gy)


def plate_drop(drawing, upper, net, x, y):
    """A bottom plate down to its track: Metal5 to Metal3, then a Metal3 drop."""
    stack(drawing, x, y, 3, 5)
    upper.drop(drawing, net, x, y)


def trim_drop(drawing, upper, net, pad, column):
    """A trim island's Metal4 pad over to its Metal3 column and down to its track."""
    x, y = pad
    wire(drawing, METAL4, [(x, y), (column, y)], 0.4)
    stack(drawing, column, y, 3, 4)
    upper.drop(drawing, net, column, y)


def substrate_tie(drawing, upper, x, y):
    """A ptap on vss, its Metal3 drop going up to the vss track."""
    drawing.place("ptap1", x - 0.5, y - 0.5, w="1u", l="1u")
    stack(drawing, x, y, 1, 2)
    drawing.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    upper.drop(drawing, "vss", x, y)


def draw_switch_row(drawing, upper, lower):
    """The output-side switches, the reset switch and the trim switches with their inverters.

    Devices keep clear of the Metal3 columns that come down from the plates (x = +-2, +-3, -8,
    +-33, +-37 to +-39.1), so that no drop runs beside a column of another net.
    """

    # TRIM SWITCHES
    # Trim pins are static, so these never inject charge. Minimum size keeps the gate leakage of an
    # on switch, which lands on sum, near 2 pA at ff_hot.
    feeds = {}
    for group in range(4):
        x = -34.0 + 6.2 * group
        on = hang(drawing, "nmos", x, 0.3, "0.15u", "0.13u")
        connect(drawing, upper, lower, on, (f"trimtop{group}", "sum"), f"trim{group}")
        off = hang(drawing, "nmos", x + 1.5, 0.3, "0.15u", "0.13u")
        connect(drawing, upper, lower, off, (f"trimtop{group}", "vcm"), f"trim{group}_n")
        inverter = hang(drawing, "nmos", x + 3.0, 0.3, "0.3u", "0.13u")
        connect(drawing, upper, lower, inverter, (f"trim{group}_n", "vss"), f"trim{group}")
        substrate_tie(drawing, upper, x + 4.8, ROW_TOP - 0.5)
        feeds[f"trim{group}_n"] = x + 5.6

    # RESET
    # Its error is halved by each of the eight bit cycles that follow, so only leakage matters here.
    reset = hang(drawing, "nmos", -7.0, 1.0, "1u", "0.2u")
    connect(drawing, upper, lower, reset, ("sum", "dac_out"), "rste")

    # OUTPUT-SIDE SWITCHES, NMOS HALVES
    one_n = hang(drawing, "nmos", -5.0, 2.0, "2u", "0.3u")
    connect(drawing, upper, lower, one_n, ("cbot", "vrefh"), "one")
    substrate_tie(drawing, upper, 0.0, ROW_TOP - 0.5)
    zero_n = hang(drawing, "nmos", 4.0, 3.0, "6u", "0.3u", 2)
    connect(drawing, upper, lower, zero_n, ("cbot", "vrefl", "cbot"), "zero")
    p2_n = hang(drawing, "nmos", 6.5, 3.0, "6u", "0.3u", 2)
    connect(drawing, upper, lower, p2_n, ("cbot", "dac_out", "cbot"), "p2")

    # PMOS HALVES AND INVERTERS, ONE NWELL ON VDD
    well_left = 9.5
    one_p = hang(drawing, "pmos", 11.0, 2.5, "10u", "0.3u", 4)
    connect(drawing, upper, lower, one_p, ("cbot", "vrefh", "cbot", "vrefh", "cbot"), "one_b")
    zero_p = hang(drawing, "pmos", 15.0, 2.0, "2u", "0.3u")
    connect(drawing, upper, lower, zero_p, ("cbot", "vrefl"), "zero_b")
    p2_p = hang(drawing, "pmos", 17.0, 3.0, "12u", "0.3u", 4)
    connect(drawing, upper, lower, p2_p, ("cbot", "dac_out", "cbot", "dac_out", "cbot"), "p2_b")
    for group in range(4):
        inverter = hang(drawing, "pmos", 21.5 + 2.0 * group, 0.3, "0.3u", "0.13u")
        connect(drawing, upper, lower, inverter, (f"trim{group}_n", "vdd"), f"trim{group}")
    tap_x = 30.0
    drawing.place("ntap1", tap_x - 0.5, ROW_TOP - 1.5, w="1u", l="1u")
    stack(drawing, tap_x, ROW_TOP - 1.0, 1, 2)
    drawing.box(VIA2, tap_x - 0.095, ROW_TOP - 1.095, tap_x + 0.095, ROW_TOP - 0.905)
    upper.drop(drawing, "vdd", tap_x, ROW_TOP - 1.0)
    drawing.box(NWELL, well_left, ROW_TOP - 3.5, tap_x + 1.0, ROW_TOP + 0.5)

    # INVERTER OUTPUTS TO THE TOFF GATES
    for net, feed_x in feeds.items():
        upper.drop(drawing, net, feed_x, ROW_TOP + 0.2)
        lower.drop(drawing, net, feed_x, ROW_TOP + 0.2)
    return feeds


def draw_array(drawing):
    """The array, its switches and the dummy ring, wired to the tracks. Returns both track sets."""
    upper = Tracks(UPPER, UPPER_TOP)
    lower = Tracks(LOWER, LOWER_TOP)
    sampling = draw_sampling_block(drawing)
    blocks = [draw_feedback_block(drawing, side) for side in (-1, 1)]
    tie = draw_dummies(drawing)

    draw_top_plate_switches(drawing, upper, lower, sampling["ctop"])
    substrate_tie(drawing, upper, -6.0, GAP_ROW + 0.5)
    plate_drop(drawing, upper, "cbot", -8.0, sampling["plate"][1] - 0.1)
    for side, block in zip((-1, 1), blocks):
        x, y = block["sum"]
        upper.drop(drawing, "sum", x, y)
        plate_drop(drawing, upper, "dac_out", -18.8 if side < 0 else 21.0, block["plate"][1] + 0.3)
        for group, pad in block["trims"].items():
            trim_drop(drawing, upper, f"trimtop{group}", pad, side * (37.0 + 0.7 * (3 - group)))
    plate_drop(drawing, upper, "vss", tie[0], tie[1])
    draw_switch_row(drawing, upper, lower)
    return upper, lower


# DUMMY RING
# Dummy units all round the plates, both plates of each on vss through a tab on its outer side.
DUMMY_ROW_BOTTOM = -12.0  # upper MIM edge of the lower dummy row
DUMMY_ROW_TOP = 46.6      # lower MIM edge of the upper dummy row
DUMMY_OUTER = DUMMY_INNER + UNIT


def dummy_unit(drawing, x, y, outward):
    """A dummy unit whose top plate reaches its bottom plate through a tab on side `outward`."""
    drawing.place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
    dx, dy = outward
    cx, cy = x + UNIT / 2, y + UNIT / 2
    if dx:
        edge = x + UNIT if dx > 0 else x
        tab = (edge - dx * 1.0, cy - 0.82, edge + dx * 1.92, cy + 0.82)
        via = (edge + dx * 1.29, cy)
    else:
        edge = y + UNIT if dy > 0 else y
        tab = (cx - 0.82, edge - dy * 1.0, cx + 0.82, edge + dy * 1.92)
        via = (cx, edge + dy * 1.29)
    drawing.box(TOPMETAL1, *tab)
    drawing.box(TOPVIA1, via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)


def draw_dummies(drawing):
    """Returns a point on the ring's Metal5 for its vss tie."""
    span = 2 * DUMMY_OUTER
    count = 7
    pitch = (span - UNIT) / (count - 1)
    for k in range(count):
        x = -DUMMY_OUTER + k * pitch
        dummy_unit(drawing, x, DUMMY_ROW_TOP, (0, 1))
        dummy_unit(drawing, x, DUMMY_ROW_BOTTOM - UNIT, (0, -1))
    low, high = DUMMY_ROW_BOTTOM + 1.4, DUMMY_ROW_TOP - 1.4
    column_pitch = (high - low - UNIT) / 3
    for k in range(4):
        y = low + k * column_pitch
        dummy_unit(drawing, -DUMMY_OUTER, y, (-1, 0))
        dummy_unit(drawing, DUMMY_INNER, y, (1, 0))
    margin = MIM_SPACE
    tab = 1.92 + 0.31
    drawing.box(METAL5, -DUMMY_OUTER - margin, DUMMY_ROW_TOP - margin, DUMMY_OUTER + margin,
                DUMMY_ROW_TOP + UNIT + tab)
    drawing.box(METAL5, -DUMMY_OUTER - margin, DUMMY_ROW_BOTTOM - UNIT - tab, DUMMY_OUTER + margin,
                DUMMY_ROW_BOTTOM + margin)
    for sign in (-1, 1):
        inner, outer = sign * (DUMMY_INNER - margin), sign * (DUMMY_OUTER + tab)
        drawing.box(METAL5, min(inner, outer), DUMMY_ROW_BOTTOM, max(inner, outer), DUMMY_ROW_TOP)
    return -DUMMY_OUTER + UNIT / 2, DUMMY_ROW_BOTTOM - UNIT - 1.29


# CORE
# The op-amp sits below the gate tracks. Its nets reach the tracks through Metal3 columns left of
# the switch row, where no device stands. amp_out and dac_out stay apart in the core and are joined
# at the level above, so that the loop bench can break the loop between them.
OPAMP_X = -36.8
OPAMP_TOP = LOWER_TOP - len(LOWER) * TRACK_PITCH - 1.5
PIN_EDGE = -52.0
LINK = {"sum": OPAMP_TOP + 1.2, "vcm": OPAMP_TOP + 0.5}
COLUMN = {"sum": -40.0, "vcm": -41.0, "vdd": -42.0, "vss": -43.0}
PORTS_UPPER = ("vrefh", "vrefl", "vcm", "vdd", "vss")


def draw_core(drawing):
    upper, lower = draw_array(drawing)
    pins, gates = draw_opamp(drawing, OPAMP_X, OPAMP_TOP - 46.6)
    rails = {net: pins[net] for net in ("vdd", "vss")}

    # OP-AMP INPUTS
    for net, pin in (("sum", "inn"), ("vcm", "inp")):
        _, x1, _, x2, top = pins[pin]
        px = (x1 + x2) / 2
        wire(drawing, METAL3, [(px, top - 0.5), (px, LINK[net])], 0.4)
        drawing.box(VIA2, px - 0.095, LINK[net] - 0.095, px + 0.095, LINK[net] + 0.095)
        wire(drawing, METAL2, [(px, LINK[net]), (COLUMN[net], LINK[net])], 0.3)
        drawing.box(VIA2, COLUMN[net] - 0.095, LINK[net] - 0.095, COLUMN[net] + 0.095,
                    LINK[net] + 0.095)
        upper.drop(drawing, net, COLUMN[net], LINK[net])

    # OP-AMP SUPPLIES
    for net, (_, x1, y1, x2, y2) in rails.items():
        rail_y = (y1 + y2) / 2
        column = COLUMN[net]
        drawing.box(METAL2, column - 0.3, y1, x1 + 0.5, y2)
        drawing.box(VIA2, column - 0.095, rail_y - 0.095, column + 0.095, rail_y + 0.095)
        upper.drop(drawing, net, column, rail_y)

    # OP-AMP POWER-DOWN
    for net, landings in gates.items():
        for x, y in landings:
            lower.drop(drawing, net, x, y)

    # PORTS
    for net in PORTS_UPPER:
        upper.extend(net, PIN_EDGE)
    for net in LOWER:
        if not net.endswith("_n"):
            lower.extend(net, PIN_EDGE)
    upper.draw(drawing)
    lower.draw(drawing)
    for net in PORTS_UPPER:
        drawing.label(METAL2, net, PIN_EDGE, upper.y[net])
    for net in LOWER:
        if not net.endswith("_n"):
            drawing.label(METAL2, net, PIN_EDGE, lower.y[net])
    drawing.label(METAL2, "sum", upper.span["sum"][1], upper.y["sum"])
    drawing.label(METAL2, "dac_out", upper.span["dac_out"][1], upper.y["dac_out"])
    for net, pin in (("ibias", "ibias"), ("amp_out", "out")):
        _, x1, y1, x2, y2 = pins[pin]
        drawing.label(METAL3, net, (x1 + x2) / 2, y2 - 0.5)


def main(path):
    drawing = Drawing("gcdac_core")
    draw_core(drawing)
    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gcdac_core.gds")
