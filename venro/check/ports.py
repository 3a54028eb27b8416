import klayout.db as db

from venro.check.findings import failed, passed

LABEL = (68, 5)
CHAIN = ("met1", "mcon", "li1", "licon1")


def labels(layers):
    index = layers.layout.find_layer(db.LayerInfo(*LABEL))
    if index is None:
        return []
    # the cell is flat by now, so its own texts are all of them
    return [(shape.text.string, shape.text.trans.disp) for shape in layers.cell.shapes(index).each(db.Shapes.STexts)]


def tap_port(layers, port, ring):
    """A cell without devices: its one port is labelled on metal1 that reaches the whole tap ring through the contacts."""
    subject = f"port {port}"
    found = labels(layers)
    names = sorted({name for name, _ in found})
    if names != [port]:
        return [failed(subject, f"port labels on metal1 are {', '.join(names) or 'none'}, expected {port} alone")]

    devices = layers["diff"] & layers["poly"]
    if not devices.is_empty():
        return [failed(subject, f"{devices.count()} gates found in a cell that holds no device")]

    reached = db.Region()
    for _, point in found:
        reached += db.Region(db.Box(point, point).enlarged(1, 1))
    for name in CHAIN:
        reached = layers[name].interacting(reached)
        if reached.is_empty():
            return [failed(subject, f"the label's net stops at {name}")]

    touched = ring.interacting(reached)
    if ring.is_empty() or touched.is_empty():
        return [failed(subject, "the label's net does not reach the tap ring")]
    if not (ring - touched).is_empty():
        return [failed(subject, "part of the tap ring is not on the label's net")]
    return [passed(subject, "labelled on metal1 over the tap ring, no device")]
