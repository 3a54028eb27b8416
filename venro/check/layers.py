import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "pwell": (64, 44),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}


def layer_name(name):
    layer, datatype = LAYERS[name]
    return f"{name} {layer}/{datatype}"


class Layers:
    """Flat regions of one cell, read once on first use."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def index(self, name):
        return self.layout.find_layer(db.LayerInfo(*LAYERS[name]))

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.index(name)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def empty(self, name):
        return self[name].is_empty()

    def ptap(self):
        return (self["tap"] & self["psdm"]).merged()

    def ntap(self):
        return (self["tap"] & self["nsdm"] & self["nwell"]).merged()

    def diffusion(self):
        return (self["diff"] - self["tap"]).merged()

    def microns(self, value):
        return round(value / self.layout.dbu)
