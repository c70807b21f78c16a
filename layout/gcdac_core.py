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
    return int(round(value * 1000))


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
        return [box.to_dtype(self.layout.dbu) for box in region.merged().each()]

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


# OP-AMP
def draw_opamp(drawing, x0, y0):
    """gcdac_opamp at its default compensation, lower left corner at (x0, y0) um.

    Returns the pins as {name: (layer, x1, y1, x2, y2)} in um.
    """
    raise NotImplementedError


# ARRAY AND SWITCHES


# CORE
def main(path):
    drawing = Drawing("gcdac_core")
    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gcdac_core.gds")
