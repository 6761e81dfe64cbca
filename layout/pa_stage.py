"""Places pa_core over its gate drivers and joins each cascode gate to its decoupling on m5."""

import argparse

import klayout.db as db

M1 = (68, 20)
M1_LABEL = (68, 5)
M2 = (69, 20)
M4 = (71, 20)
VIA4 = (71, 44)
M5 = (72, 20)

# left to right, as the segments lie in the core
GATES = ["drv_cascode_gate", "seg_gate3", "seg_gate2", "seg_gate1", "seg_gate0"]

# rules, with a little margin (um)
VIA4_SIZE = 0.8
VIA4_PITCH = 1.6
M4_ENCLOSURE = 0.2
M5_ENCLOSURE = 0.32
M4_SPACE = 0.5
M5_SPACE = 1.6

# channel between the drivers' top edge and the core, one bar height a level
CHANNEL_FLOOR = 0.2
BAR_HEIGHT = 2.0
LEVEL_PITCH = BAR_HEIGHT + M5_SPACE

# spines over the cascode row, in the core's own um from the gate planes' bottom edge
SPINE_LOW = (-0.1, 1.9)
SPINE_MIDDLE = (3.6, 5.6)
SPINE_HIGH = (11.35, 13.35)
SPINE_FULL = (-0.1, 13.35)
SPINE_INSET = 1.0
CHIMNEY_WIDTH = 3.6
NARROW_CHIMNEY = 1.6

BIAS_WIDTH = 0.4


def um(value):
    """um to database units, on the 5 nm manufacturing grid"""
    return 5 * int(round(value * 200))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


def dbox(item):
    b = item.bbox()
    return b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000


class Cell:
    """One flat drawn cell read from its GDS."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.bounds = dbox(self.top)
        self.regions = {}

    def region(self, layer):
        """The merged shapes of a layer, merged once a layer"""
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def label(self, layer, name):
        index = self.layout.find_layer(*layer)
        for shape in self.top.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                return shape.text_dpos.x, shape.text_dpos.y
        raise SystemExit(f"pa_stage: no label {name} in {self.top.name}")

    def piece(self, layer, name):
        """The merged polygon of a layer under a label, as x0 y0 x1 y1."""
        x, y = self.label((layer[0], 5), name)
        point = db.Point(um(x), um(y))
        for polygon in self.region(layer).each():
            if polygon.inside(point):
                return dbox(polygon)
        raise SystemExit(f"pa_stage: label {name} lies on no shape of {layer}")


def via_array(shapes, x0, y0, x1, y1):
    """via4 squares on the pitch, centred in the span"""
    columns = int((x1 - x0 - VIA4_SIZE) // VIA4_PITCH) + 1
    rows = int((y1 - y0 - VIA4_SIZE) // VIA4_PITCH) + 1
    if columns < 1 or rows < 1:
        raise SystemExit(f"pa_stage: no room for via4 in {x0:.2f} {y0:.2f} {x1:.2f} {y1:.2f}")
    left = (x0 + x1 - (columns - 1) * VIA4_PITCH - VIA4_SIZE) / 2
    bottom = (y0 + y1 - (rows - 1) * VIA4_PITCH - VIA4_SIZE) / 2
    size = um(VIA4_SIZE)
    for i in range(columns):
        for j in range(rows):
            x = um(left) + i * um(VIA4_PITCH)
            y = um(bottom) + j * um(VIA4_PITCH)
            shapes.insert(db.Box(x, y, x + size, y + size))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", default="build/layout/pa_core.gds")
    parser.add_argument("--drivers", default="build/layout/pa_gate_drivers.gds")
    parser.add_argument("--out", default="build/layout/pa_stage.gds")
    args = parser.parse_args()

    core = Cell(args.core)
    drivers = Cell(args.drivers)
    drivers_top = drivers.bounds[3]

    # gate planes in the core, plates at the drivers' top edge
    planes = {name: core.piece(M4, name) for name in GATES}
    plates = {}
    for name in GATES:
        x0, y0, x1, y1 = drivers.piece(M4, name)
        if abs(y1 - drivers_top) > 0.01:
            raise SystemExit(f"pa_stage: the {name} plate stops {drivers_top - y1:.3f} um under the top edge")
        plates[name] = (x0, x1)

    # The m5 that joins each gate to its plate must not cross the switch gate's plane, because the
    # coupling from the switch gate into the cascode gates cost 0.05 to 0.08 dB at tt. Each
    # gate rises in a chimney beside that plane: the driver cascode and segment 3 in the gap between
    # it and the driver's gate plane, segments 0 to 2 in the empty room at the core's right end. A
    # spine over the cascode row carries each gate from its chimney to its plane, on a height of
    # its own where it passes other segments. In the channel each plate's bar sits on a level that
    # no other gate's chimney crosses.
    driver_plane = core.piece(M4, "drv_gate")
    switch_plane = core.piece(M4, "sw_gate")
    room = core.region(M5).bbox().right / 1000 + M5_SPACE
    dcas_chimney = (driver_plane[2] + 0.4, driver_plane[2] + 0.4 + NARROW_CHIMNEY)
    chimneys = {
        "drv_cascode_gate": dcas_chimney,
        "seg_gate3": (dcas_chimney[1] + M5_SPACE, switch_plane[0] - M5_SPACE),
        "seg_gate0": (room, room + CHIMNEY_WIDTH),
        "seg_gate1": (room + CHIMNEY_WIDTH + M5_SPACE, room + 2 * CHIMNEY_WIDTH + M5_SPACE),
        "seg_gate2": (room + 2 * (CHIMNEY_WIDTH + M5_SPACE), room + 3 * CHIMNEY_WIDTH + 2 * M5_SPACE),
    }
    levels = {"drv_cascode_gate": 0, "seg_gate3": 0, "seg_gate2": 0, "seg_gate1": 1, "seg_gate0": 2}
    spines = {"drv_cascode_gate": SPINE_FULL, "seg_gate3": SPINE_FULL, "seg_gate0": SPINE_LOW,
              "seg_gate1": SPINE_MIDDLE, "seg_gate2": SPINE_HIGH}

    # via zones on the plates, each bar reaching from its zone to its chimney
    zones = {
        "drv_cascode_gate": plates["drv_cascode_gate"],
        "seg_gate3": (chimneys["seg_gate3"][0], plates["seg_gate2"][0] - M5_SPACE),
        "seg_gate2": (plates["seg_gate2"][0], plates["seg_gate2"][1]),
        "seg_gate1": plates["seg_gate1"],
        "seg_gate0": (plates["seg_gate0"][0], chimneys["seg_gate0"][1]),
    }
    for name, (zx0, zx1) in zones.items():
        px0, px1 = plates[name]
        zones[name] = (max(zx0, px0), min(zx1, px1))
        if zones[name][1] - zones[name][0] < VIA4_SIZE + 2 * M5_ENCLOSURE:
            raise SystemExit(f"pa_stage: no room for the vias of {name} on its plate")

    top_bar = drivers_top + CHANNEL_FLOOR + max(levels.values()) * LEVEL_PITCH + BAR_HEIGHT
    core_y = um(top_bar + M4_SPACE - core.region(M4).bbox().bottom / 1000) / 1000

    layout = db.Layout()
    layout.dbu = 0.001
    stage = layout.create_cell("pa_stage")

    # both cells copied flat
    for cell, dy in ((drivers, 0.0), (core, core_y)):
        shift = db.Trans(0, um(dy))
        for index in cell.layout.layer_indexes():
            info = cell.layout.get_info(index)
            target = layout.layer(info.layer, info.datatype)
            for shape in cell.top.shapes(index).each():
                stage.shapes(target).insert(shape, shift)

    m1 = stage.shapes(layout.layer(*M1))
    m1_label = stage.shapes(layout.layer(*M1_LABEL))
    m2 = stage.shapes(layout.layer(*M2))
    m4 = stage.shapes(layout.layer(*M4))
    via4 = stage.shapes(layout.layer(*VIA4))
    m5 = stage.shapes(layout.layer(*M5))

    # plate extensions, bars, chimneys and spines
    core_m5 = core.region(M5).moved(0, um(core_y))
    drawn = {}
    for name in GATES:
        y0 = drivers_top + CHANNEL_FLOOR + levels[name] * LEVEL_PITCH
        y1 = y0 + BAR_HEIGHT
        px0, px1 = plates[name]
        m4.insert(box(px0, drivers_top - 0.5, px1, y1))
        zx0, zx1 = zones[name]
        via_array(via4, zx0 + M5_ENCLOSURE, y0 + M5_ENCLOSURE, zx1 - M5_ENCLOSURE, y1 - M5_ENCLOSURE)
        cx0, cx1 = chimneys[name]
        metal = db.Region(box(min(zx0, cx0), y0, max(zx1, cx1), y1))

        plane_x0, plane_y0, plane_x1, _ = planes[name]
        sy0 = core_y + plane_y0 + spines[name][0]
        sy1 = core_y + plane_y0 + spines[name][1]
        metal.insert(box(cx0, y0, cx1, sy1))
        left = plane_x0 + SPINE_INSET
        if cx0 < plane_x1 and cx1 > plane_x0:
            left = max(left, cx0)
        spine = (left, max(cx1, plane_x1 - SPINE_INSET))
        metal.insert(box(spine[0], sy0, spine[1], sy1))
        lx0 = max(plane_x0 + M4_ENCLOSURE, spine[0] + M5_ENCLOSURE)
        lx1 = min(plane_x1 - M4_ENCLOSURE, spine[1] - M5_ENCLOSURE)
        ly0 = max(core_y + plane_y0 + M4_ENCLOSURE, sy0 + M5_ENCLOSURE)
        via_array(via4, lx0, ly0, lx1, sy1 - M5_ENCLOSURE)
        metal.merge()
        if not (metal.sized(um(M5_SPACE) - 1) & core_m5).is_empty():
            raise SystemExit(f"pa_stage: the m5 of {name} comes within {M5_SPACE} um of the core's m5")
        drawn[name] = metal
        m5.insert(metal)

    for a in GATES:
        for b in GATES:
            if a < b and not (drawn[a].sized(um(M5_SPACE) - 1) & drawn[b]).is_empty():
                raise SystemExit(f"pa_stage: the m5 of {a} and {b} come within {M5_SPACE} um")

    # vss: the drivers' line at the top-left corner up into the core's vss sheet
    corner = drivers.region(M2) & db.Region(box(0, drivers_top - 0.5, 2.5, drivers_top))
    if corner.is_empty():
        raise SystemExit("pa_stage: the drivers' vss does not reach their top-left corner on m2")
    x0, _, x1, _ = dbox(corner)
    m2.insert(box(x0, drivers_top - 0.5, x1, core_y + 1.5))

    # bias out to the left edge under the channel's bars
    bias_x, _ = core.label(M1_LABEL, "bias")
    y = core_y - 1.2
    m1.insert(box(bias_x - 0.15, y, bias_x + 0.15, core_y + 0.3))
    m1.insert(box(2.5, y, bias_x + 0.15, y + BIAS_WIDTH))
    m1_label.insert(db.Text("bias", db.Trans(um(2.75), um(y + BIAS_WIDTH / 2))))

    layout.write(args.out)
    x0, y0, x1, y1 = dbox(stage)
    print(f"pa_stage: {x1 - x0:.1f} by {y1 - y0:.1f} um, core at y {core_y:.3f}, {max(levels.values()) + 1} channel levels, {args.out}")


if __name__ == "__main__":
    main()
