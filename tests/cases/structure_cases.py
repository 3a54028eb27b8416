import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

DBU = 0.001
LABEL = (68, 5)
CHAIN = ("licon1", "li1", "mcon", "met1")


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def region(self, name, region):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(region)

    def box(self, name, left, bottom, right, top):
        self.region(name, db.Region(box(left, bottom, right, top)))

    def label(self, text, x, y):
        layer = self.layout.layer(*LABEL)
        self.cell.shapes(layer).insert(db.Text(text, db.Trans(db.Vector(round(x / DBU), round(y / DBU)))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def box(left, bottom, right, top):
    return db.Box(*(round(value / DBU) for value in (left, bottom, right, top)))


def ring(left, bottom, right, top, width, gap=0.0):
    outer = db.Region(box(left, bottom, right, top))
    inner = db.Region(box(left + width, bottom + width, right - width, top - width))
    shape = outer - inner

    # the cut crosses the right side at mid height
    if gap > 0:
        middle = (bottom + top) / 2
        shape -= db.Region(box(right - width - 1, middle - gap / 2, right + 1, middle + gap / 2))
    return shape


def grown(region, distance):
    return region.sized(round(distance / DBU))


def ptap_ring(drawing, left, bottom, right, top, gap=0.0):
    tap = ring(left, bottom, right, top, 0.5, gap)
    drawing.region("tap", tap)
    drawing.region("psdm", grown(tap, 0.125))
    return tap


def ntap_ring(drawing, left, bottom, right, top, gap=0.0):
    tap = ring(left, bottom, right, top, 0.5, gap)
    drawing.region("tap", tap)
    drawing.region("nsdm", grown(tap, 0.125))
    return tap


def tap_port(drawing, tap, port, skip=()):
    """Contacts, li1 and metal1 over the whole tap ring, and the port label on its left side."""
    for name in CHAIN:
        if name not in skip:
            drawing.region(name, tap)
    if port:
        bounds = tap.bbox()
        drawing.label(port, bounds.left * DBU + 0.25, bounds.center().y * DBU)


def ring_ptap(present=True, gap=0.0, port="sub", skip=()):
    drawing = Drawing("ring_ptap")
    if present:
        tap_port(drawing, ptap_ring(drawing, 0, 0, 10, 8, gap), port, skip)
    return drawing


def ring_ntap(present=True, gap=0.0, port="well", skip=()):
    drawing = Drawing("ring_ntap")
    if present:
        tap_port(drawing, ntap_ring(drawing, 0, 0, 10, 8, gap), port, skip)
    drawing.box("nwell", -0.5, -0.5, 10.5, 8.5)
    return drawing


def dnw_ring(drawing, left, bottom, right, top, dnwell=True, nwell=True, nwell_gap=0.0, ntap=True, overhang=1.0):
    if dnwell:
        drawing.box("dnwell", left, bottom, right, top)
    if nwell:
        width = 1.5 + overhang
        drawing.region("nwell", ring(left - overhang, bottom - overhang, right + overhang, top + overhang, width, nwell_gap))
    if ntap:
        return ntap_ring(drawing, left - 0.25, bottom - 0.25, right + 0.25, top + 0.25)
    return db.Region()


def ring_dnw(dnwell=True, nwell=True, nwell_gap=0.0, ntap=True, overhang=1.0, port="dnw"):
    drawing = Drawing("ring_dnw")
    tap = dnw_ring(drawing, 0, 0, 20, 16, dnwell, nwell, nwell_gap, ntap, overhang)
    tap_port(drawing, tap, port)
    return drawing


def device_row(drawing, left, bottom, fingers, dummies):
    """A row of nfet gates on one diffusion, tied off at the ends that dummies names."""
    pitch, length, width = 1.0, 0.15, 2.0
    count = fingers + 2
    right = left + 0.5 + (count - 1) * pitch + length + 0.5
    drawing.box("diff", left, bottom, right, bottom + width)
    drawing.box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + width + 0.125)

    tied = {0} if "left" in dummies else set()
    if "right" in dummies:
        tied.add(count - 1)
    active = [index for index in range(count) if index not in tied]

    # active gates share a poly bar above the diffusion
    gate_x = [left + 0.5 + index * pitch for index in range(count)]
    for index in active:
        drawing.box("poly", gate_x[index], bottom - 0.2, gate_x[index] + length, bottom + width + 0.6)
    drawing.box("poly", gate_x[active[0]], bottom + width + 0.3,
                gate_x[active[-1]] + length, bottom + width + 0.6)

    # a dummy gate runs down to a pad tied through li1 to the outer diffusion
    for index in tied:
        x = gate_x[index]
        outer = left + 0.165 if index == 0 else right - 0.335
        drawing.box("poly", x, bottom - 1.1, x + length, bottom + width + 0.2)
        drawing.box("poly", x - 0.1, bottom - 1.1, x + 0.25, bottom - 0.6)
        drawing.box("licon1", x - 0.01, bottom - 0.935, x + 0.16, bottom - 0.765)
        drawing.box("licon1", outer, bottom + 1.0, outer + 0.17, bottom + 1.17)
        drawing.box("li1", outer - 0.08, bottom - 1.0, outer + 0.25, bottom + 1.25)
        drawing.box("li1", min(outer - 0.08, x - 0.08), bottom - 1.0,
                    max(outer + 0.25, x + 0.23), bottom - 0.7)
    return right


def pair_nr(dummies=("left", "right"), ring_gap=0.0, without_ring=None, islands=4):
    """Four p-well islands in a deep n-well. The island drawn at index without_ring gets no p-tap ring."""
    drawing = Drawing("pair_nr")
    fingers = 4
    row_length = 0.5 + (fingers + 1) * 1.0 + 0.15 + 0.5
    island_width = row_length + 4.0
    island_height = 2.0 + 5.0
    pitch_x = island_width + 3.0
    pitch_y = island_height + 3.0

    wells = db.Region()
    for index in range(islands):
        column, row = index % 2, 1 - index // 2
        left = 4.0 + column * pitch_x
        bottom = 4.0 + row * pitch_y
        wells.insert(box(left, bottom, left + island_width, bottom + island_height))
        if index != without_ring:
            ptap_ring(drawing, left + 0.5, bottom + 0.5, left + island_width - 0.5,
                      bottom + island_height - 0.5, ring_gap)
        device_row(drawing, left + 2.0, bottom + 2.5, fingers, dummies)

    right = 8.0 + pitch_x + island_width
    top = 8.0 + pitch_y + island_height
    drawing.box("dnwell", 0, 0, right, top)
    drawing.region("nwell", db.Region(box(-1, -1, right + 1, top + 1)) - wells)
    ntap_ring(drawing, 0.75, 0.75, right - 0.75, top - 0.75)
    return drawing


def dummy_row(drawing, left, bottom, count, untied=()):
    """A row of nfet gates on one diffusion, each gate and every strip of diffusion joined through li1, but for the
    gates that untied names, which stop short of the bar below the row."""
    pitch, length, width = 1.0, 0.15, 2.0
    right = left + 0.5 + (count - 1) * pitch + length + 0.5
    drawing.box("diff", left, bottom, right, bottom + width)
    drawing.box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + width + 0.125)

    gate_x = [left + 0.5 + index * pitch for index in range(count)]
    for index, x in enumerate(gate_x):
        low = bottom - 0.2 if index in untied else bottom - 1.1
        drawing.box("poly", x, low, x + length, bottom + width + 0.2)
    drawing.box("poly", gate_x[0], bottom - 1.1, gate_x[-1] + length, bottom - 0.6)
    drawing.box("licon1", gate_x[0] + 0.1, bottom - 0.935, gate_x[-1] + 0.05, bottom - 0.765)

    # contacts on every strip of diffusion, run down in li1 to a bar over the poly contact
    strips = [left + 0.165] + [x + length + (pitch - length) / 2 - 0.085 for x in gate_x[:-1]] + [right - 0.335]
    for x in strips:
        drawing.box("licon1", x, bottom + 1.0, x + 0.17, bottom + 1.17)
        drawing.box("li1", x - 0.08, bottom - 1.0, x + 0.25, bottom + 1.25)
    drawing.box("li1", left, bottom - 1.0, right, bottom - 0.7)
    return right


def pair_cc(above=True, below=True, untied=(), short=False, isolated=True, ring_label="s"):
    """A device row between two rows of dummies in one p-tap ring, in a p-well that a deep n-well ring isolates. untied
    names gates of the upper dummy row left floating, and short draws the lower dummy row two gates shorter than the
    device row. ring_label names the label on the ring's metal1, and isolated=False leaves out the deep n-well ring."""
    drawing = Drawing("pair_cc")
    fingers = 4
    count = fingers + 2
    right = device_row(drawing, 3.0, 8.0, fingers, ("left", "right"))
    if above:
        dummy_row(drawing, 3.0, 13.0, count, untied)
    if below:
        dummy_row(drawing, 4.0 if short else 3.0, 3.0, count - 2 if short else count)
    tap_port(drawing, ptap_ring(drawing, 0.5, 0.0, right + 2.5, 17.5), ring_label)
    if isolated:
        dnw_ring(drawing, -1.5, -2.0, right + 4.5, 19.5)
    return drawing


def foreign_layers():
    drawing = Drawing("ring_dnw")
    layer = drawing.layout.layer(1, 0)
    drawing.cell.shapes(layer).insert(box(0, 0, 20, 16))
    return drawing


def ring_ptap_with_gate():
    drawing = ring_ptap()
    drawing.box("diff", 3, 3, 5, 5)
    drawing.box("poly", 3.9, 2.5, 4.05, 5.5)
    return drawing


def ring_ptap_in_pieces():
    """A p-tap ring cut on both sides, with the contacts and metal over the left piece only."""
    drawing = Drawing("ring_ptap")
    tap = ring(0, 0, 10, 8, 0.5) - db.Region(box(4.8, -1, 5.2, 9))
    drawing.region("tap", tap)
    drawing.region("psdm", grown(tap, 0.125))
    left = tap & db.Region(box(-1, -1, 5, 9))
    tap_port(drawing, left, "sub")
    return drawing


def res_bias(present=True, gap=0.0, shift=0.0, marked=True):
    """A poly resistor upright in a p-tap ring 4 um by 12 um, moved right by shift."""
    drawing = Drawing("res_bias_gate")
    if present:
        ptap_ring(drawing, 0, 0, 4, 12, gap)
    drawing.box("poly", 1.5 + shift, 1.5, 2.2 + shift, 10.5)
    if marked:
        drawing.box("polyres", 1.5 + shift, 3.5, 2.2 + shift, 8.5)
    return drawing


def two_top_cells():
    drawing = ring_ptap()
    drawing.layout.create_cell("ring_ntap")
    return drawing


def unknown_cell():
    drawing = Drawing("nokit_cell")
    ptap_ring(drawing, 0, 0, 10, 8)
    return drawing


def grid_row(drawing, left, bottom, count, tied):
    """A row of nfet gates on one diffusion. Each gate in tied runs down to a pad tied through li to the diffusion on
    its left; the others share a poly bar above the diffusion."""
    pitch, length, width = 1.0, 0.15, 2.0
    gate_x = [left + 0.5 + index * pitch for index in range(count)]
    right = gate_x[-1] + length + 0.5
    drawing.box("diff", left, bottom, right, bottom + width)
    drawing.box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + width + 0.125)

    active = [index for index in range(count) if index not in tied]
    for index in active:
        drawing.box("poly", gate_x[index], bottom - 0.2, gate_x[index] + length, bottom + width + 0.6)
    if active:
        drawing.box("poly", gate_x[active[0]], bottom + width + 0.3, gate_x[active[-1]] + length, bottom + width + 0.6)

    for index in tied:
        x = gate_x[index]
        strip = x - 0.335
        drawing.box("poly", x, bottom - 1.1, x + length, bottom + width + 0.2)
        drawing.box("poly", x - 0.1, bottom - 1.1, x + 0.25, bottom - 0.6)
        drawing.box("licon1", x - 0.01, bottom - 0.935, x + 0.16, bottom - 0.765)
        drawing.box("licon1", strip, bottom + 1.0, strip + 0.17, bottom + 1.17)
        drawing.box("li1", strip - 0.08, bottom - 1.0, strip + 0.25, bottom + 1.25)
        drawing.box("li1", strip - 0.08, bottom - 1.0, x + 0.23, bottom - 0.7)
    return right


def mirror_cc(rows=5, columns=6, without=(), untied=(), short=None, order=1, turned=False):
    """An array of rows inside a ring of tied-off devices and a p-tap ring.

    without leaves out rows by index from the bottom, untied lists (row, gate) pairs drawn active in the ring, and
    short drops the last gate of one row. order -1 writes the rows top first; turned rotates the drawing by 90 degrees."""
    drawing = Drawing("mirror_cc")
    pitch_y = 4.0
    right = 0.0
    for row in list(range(rows))[::order]:
        if row in without:
            continue
        count = columns - (row == short)
        if row in (0, rows - 1):
            tied = set(range(count))
        else:
            tied = {0, count - 1}
        tied -= {gate for line, gate in untied if line == row}
        right = max(right, grid_row(drawing, 3.0, 3.0 + row * pitch_y, count, tied))
    ptap_ring(drawing, 0.5, 0.5, right + 2.5, 3.0 + rows * pitch_y + 0.5)
    if turned:
        drawing.cell.transform(db.Trans(db.Trans.R90))
    return drawing
