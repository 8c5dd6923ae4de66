"""Drawing primitives shared by the layout scripts: shapes, labels, cuts and the kit's PCells."""

import os
import sys
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ROOT = Path(__file__).resolve().parents[1]

LAYERS = {
    "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Shapes, labels, cuts and the kit's PCells drawn into one cell of a layout."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {layer: layout.layer(*number) for layer, number in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        self.cell.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[name][0], 25)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, kind, params, x, y, rotation=0):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, snap(x), snap(y))))
        return cell

    def insert(self, canvas, transform):
        """An instance of another canvas's cell."""
        self.cell.insert(db.DCellInstArray(canvas.cell.cell_index(), transform))

    def cut(self, name, x, y, size=0.19):
        x, y = snap(x), snap(y)
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, bottom, upper):
        self.place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 2, "vt1_rows": 2}, x, y)


class Drawing(Canvas):
    """One top cell on the 5 nm grid, written to build/gds/NAME.gds, and the cells below it."""

    def __init__(self, name):
        self.name = name
        layout = db.Layout()
        layout.dbu = 0.001
        super().__init__(layout, layout.create_cell(name))
        self.top = self.cell

    def canvas(self, name):
        """A new cell of this layout to draw into."""
        return Canvas(self.layout, self.layout.create_cell(name))

    def write(self):
        out = ROOT / f"build/gds/{self.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        box = self.top.dbbox()
        print(f"{out.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")
