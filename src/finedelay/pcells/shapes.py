"""A thin writer of boxes on kit layers, in um, snapped to the kit's 0.005 um grid."""
import klayout.db as db

from .. import layers, rules


class Shapes:
    """Puts boxes and labels on kit layers of one cell; coordinates in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = layers.gds(name)
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = db.DBox(rules.snap(x0), rules.snap(y0), rules.snap(x1), rules.snap(y1))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name} box {box}")
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def merged(self, name, boxes):
        """Puts the union of (x0, y0, x1, y1) boxes on one layer; returns its polygons."""
        dbu = self.layout.dbu
        region = db.Region()
        for x0, y0, x1, y1 in boxes:
            region.insert(db.DBox(rules.snap(x0), rules.snap(y0),
                                  rules.snap(x1), rules.snap(y1)).to_itype(dbu))
        polygons = list(region.merged().each())
        shapes = self.cell.shapes(self.layer(name))
        for polygon in polygons:
            shapes.insert(polygon.bbox() if polygon.is_box() else polygon)
        return polygons

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, rules.snap(x), rules.snap(y)))
