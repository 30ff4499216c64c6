import klayout.db as db

LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Substrate": (40, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN, LABEL = 2, 25

# cut: size, space, space in arrays above 3 x 3, enclosure by the metal below, by the metal above
CUTS = {
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
}
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}

# second-metal pads that fit a horizontal or a vertical wire of minimum width
FLAT, UPRIGHT = (0.29, 0.2), (0.2, 0.29)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def up(value):
    """Round a size up to the grid, so that an enclosure never falls short."""
    steps = value / GRID
    return round((int(steps) + (steps > int(steps) + 1e-6)) * GRID, 4)


class Drawing:
    """A top cell in um, with the kit's PCells placed one at a time."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, points, width=0.2):
        """A Manhattan wire through the points, its ends and corners squared off by half its width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def pcell(self, kind, params):
        cell = self.layout.create_cell(kind, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"the library {LIBRARY} has no PCell {kind}; set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def shapes_of(self, cell, name):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layer(name)).each() if not shape.is_text()),
                      key=lambda box: (box.left, box.bottom))

    def extent(self, cell, name):
        box = db.DBox()
        for each in self.shapes_of(cell, name):
            box += each
        return box

    def via(self, x, y, bottom, top, columns=1, rows=1, below=None, above=None, inner=(0.29, 0.5)):
        """Cuts from one metal up to another, centred on (x, y). below and above size the end pads (width, height),
        inner the pads in between, which must meet the least area of their metal."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            size, space, wide, under, over = CUTS[CUT_ABOVE[METALS[level]]]
            gap = wide if columns > 3 and rows > 3 else space
            width, height = columns * size + (columns - 1) * gap, rows * size + (rows - 1) * gap
            left, base = snap(x - width / 2), snap(y - height / 2)
            for column in range(columns):
                for row in range(rows):
                    cx, cy = left + column * (size + gap), base + row * (size + gap)
                    self.box(CUT_ABOVE[METALS[level]], cx, cy, cx + size, cy + size)
            for index, enclosure in ((level, under), (level + 1, over)):
                pad_w, pad_h = width + 2 * enclosure, height + 2 * enclosure
                given = below if index == low else above if index == high else None
                if given:
                    # a given pad keeps 0.005 across its narrow side and 0.05 at its ends
                    narrow, end = (0.01, 0.1) if given[0] <= given[1] else (0.1, 0.01)
                    pad_w, pad_h = max(given[0], width + narrow), max(given[1], height + end)
                elif low < index < high:
                    # an inner pad takes the given shape; a via's enclosure may shrink to 0.005 on two sides
                    side = 0.005 if size < 0.3 else enclosure
                    pad_w, pad_h = max(inner[0], width + 2 * side), max(inner[1], height + 2 * enclosure)
                self.box(METALS[index], x - up(pad_w / 2), y - up(pad_h / 2), x + up(pad_w / 2), y + up(pad_h / 2))

    def label(self, metal, box, text):
        """A port: a pin shape on the metal and its name in the middle of it."""
        box = self.box(metal, *box)
        self.cell.shapes(self.layer(metal, PIN)).insert(box)
        self.cell.shapes(self.layer(metal, LABEL)).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))

    def ring(self, kind, x1, y1, x2, y2, width=1.0):
        """A guard ring of ptap1 or ntap1 strips around the opening (x1, y1)-(x2, y2). Returns its outer edge."""
        self.taps(kind, [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width)],
                  [(x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)])
        return db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)

    def taps(self, kind, rows, columns):
        """Tap strips: rows run the full length, columns stand between rows. A column stops short of the rows that it
        meets, because the two contact arrays would come closer than their spacing, and the diffusion, implant and first
        metal are drawn across the join."""
        gap = 0.1
        strips = [box for box in rows] + [(x1, y1 + gap, x2, y2 - gap) for x1, y1, x2, y2 in columns]
        for x1, y1, x2, y2 in strips:
            self.place(self.pcell(kind, {"w": f"{snap(x2 - x1):g}u", "l": f"{snap(y2 - y1):g}u"}), x1, y1)
        whole = db.Region()
        for x1, y1, x2, y2 in [*rows, *columns]:
            whole.insert(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        whole.merge()
        self.region("Activ", whole)
        self.region("Metal1", whole.sized(-80))
        if kind == "ptap1":
            self.region("pSD", whole.sized(30))
            self.region("Substrate", whole)
        else:
            self.region("nBuLay", whole.sized(240))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def implant(self, devices):
        """One pSD over a group of pmos whose own implants would stand too close to merge."""
        box = db.DBox()
        for device in devices:
            box += device.implant
        self.box("pSD", box.left, box.bottom, box.right, box.top)

    def write(self, path):
        self.layout.write(str(path))


class Mos:
    """A transistor PCell placed with its active area's centre at x and its bottom at y."""

    def __init__(self, drawing, name, kind, w, l, ng, x, y):
        self.drawing, self.name, self.kind = drawing, name, kind
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}
        cell = drawing.pcell(kind, params)
        active = drawing.extent(cell, "Activ")
        dx, dy = snap(x - active.center().x), snap(y - active.bottom)
        drawing.place(cell, dx, dy)
        shift = db.DVector(dx, dy)
        self.active = active.moved(shift)
        self.implant = drawing.extent(cell, "pSD").moved(shift) if kind == "pmos" else db.DBox()
        gates = [box.moved(shift) for box in drawing.shapes_of(cell, "GatPoly")]
        self.gates = sorted({(box.left, box.right): box for box in gates}.values(), key=lambda box: box.left)
        strips = [box.moved(shift) for box in drawing.shapes_of(cell, "Metal1")]
        self.strips = sorted({round(box.center().x, 3): box for box in strips}.values(), key=lambda box: box.left)
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise RuntimeError(f"{name}: the PCell drew {len(self.strips)} source and drain strips and {len(self.gates)} gates for ng={ng}")

    def x(self, strip):
        return self.strips[strip].center().x

    @property
    def mid(self):
        return self.active.center().y

    def gate(self, side="top", reach=()):
        return Gate(self.drawing, [self], side, reach)

    def tie(self, strip, y):
        """Run a source or drain strip out in first metal to y, beyond the active area."""
        box = self.strips[strip]
        self.drawing.box("Metal1", box.left, box.bottom if y < box.bottom else box.top, box.right, y)

    def stack(self, strip, top="Metal3", y=None, rows=1):
        """Vias from a source or drain strip up to a vertical wire on the top metal."""
        y = self.mid if y is None else y
        self.drawing.via(self.x(strip), y, "Metal1", top, rows=rows, above=UPRIGHT)
        return db.DPoint(self.x(strip), y)


class Gate:
    """A poly bar that joins the fingers of one or more transistors in a row beyond their active areas, and its
    contacts. reach lists x positions that the bar's first metal must extend to, for vias beside the fingers. With
    split, each transistor keeps its own poly bar and only the metal joins them."""

    def __init__(self, drawing, devices, side="top", reach=(), split=False):
        d, sign = drawing, 1 if side == "top" else -1
        edge = max(m.active.top for m in devices) if side == "top" else min(m.active.bottom for m in devices)

        def span(near, far):
            return sorted((edge + sign * near, edge + sign * far))

        fingers = sorted((gate for m in devices for gate in m.gates), key=lambda box: box.left)
        groups = [sorted(m.gates, key=lambda box: box.left) for m in devices] if split else [fingers]
        for finger in fingers:
            end = finger.top if side == "top" else finger.bottom
            d.box("GatPoly", finger.left, end - sign * 0.05, finger.right, edge + sign * 0.2)
            d.box("Cont", finger.center().x - 0.08, span(0.23, 0.39)[0], finger.center().x + 0.08, span(0.23, 0.39)[1])
        for group in groups:
            left = min(group[0].left, group[0].center().x - 0.15)
            right = max(group[-1].right, group[-1].center().x + 0.15)
            d.box("GatPoly", left, span(0.16, 0.46)[0], right, span(0.16, 0.46)[1])
        left = min([fingers[0].left, fingers[0].center().x - 0.15, *(x - 0.145 for x in reach)])
        right = max([fingers[-1].right, fingers[-1].center().x + 0.15, *(x + 0.145 for x in reach)])
        if len(fingers) == 1 and not reach:
            x = fingers[0].center().x
            self.box = d.box("Metal1", x - 0.13, span(0.18, 0.54)[0], x + 0.13, span(0.18, 0.54)[1])
            self.pad = None
        else:
            self.box = d.box("Metal1", left, span(0.18, 0.44)[0], right, span(0.18, 0.44)[1])
            self.pad = (0.29, 0.21)
        self.drawing, self.x, self.y = d, self.box.center().x, self.box.center().y

    def via(self, x=None, top="Metal3", above=UPRIGHT, inner=(0.29, 0.5)):
        x = self.x if x is None else x
        self.drawing.via(x, self.y, "Metal1", top, below=self.pad, above=above, inner=inner)
        return db.DPoint(x, self.y)


class Cap:
    """A cap_cmim PCell with its MIM's lower left corner at (x, y): plates are the Metal5 bottom and TopMetal1 top."""

    def __init__(self, drawing, name, w, l, x, y):
        self.name = name
        cell = drawing.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
        mim = drawing.extent(cell, "MIM")
        shift = db.DVector(snap(x - mim.left), snap(y - mim.bottom))
        drawing.place(cell, shift.x, shift.y)
        self.mim = mim.moved(shift)
        self.bottom = drawing.extent(cell, "Metal5").moved(shift)
        self.top = drawing.extent(cell, "TopMetal1").moved(shift)
