from pathlib import Path

import klayout.db as db

from venro.check import devices, ports, rings
from venro.check.findings import failed
from venro.check.layers import Layers, layer_name
from venro.check.rules import RULES

GDS_HEADER = b"\x00\x06\x00\x02"


def read(path):
    """Loads a GDS with one top cell. Returns (layout, cell), or None and a failure text."""
    path = Path(path)
    if not path.is_file():
        return None, f"no such file {path}"
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            return None, f"{path} is not a GDS file (no HEADER record at the start)"

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, f"cannot read {path}: {error}"

    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        return None, f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}), expected one"
    return layout, layout.top_cell()


def check_file(path):
    """Returns the cell name and the list of findings for one GDS."""
    layout, cell = read(path)
    if layout is None:
        return Path(path).stem, [failed("input", cell)]

    rules = RULES.get(cell.name)
    if rules is None:
        return cell.name, [failed("input", f"no structure rules for top cell {cell.name}"
                                           f" (known: {', '.join(sorted(RULES))})")]

    # flat copy keeps the extraction and ring shapes in top coordinates
    cell.flatten(True)
    layers = Layers(layout, cell)

    findings = []
    absent = [name for name in rules.layers() if layers.empty(name)]
    if absent:
        findings.append(failed("layers", "no shapes on " + ", ".join(layer_name(name) for name in absent)))

    if rules.dnw_ring:
        findings += rings.dnw_ring(layers)
    if rules.ptap_ring:
        findings += rings.ptap_ring(layers)
    if rules.ntap_ring:
        findings += rings.ntap_ring(layers)
    if rules.resistor:
        findings += rings.resistor_ring(layers)
    if rules.ring_net:
        findings += devices.ring_net(layers, rules.ring_net)

    if rules.tap_port:
        ring = layers.ptap() if rules.ptap_ring else layers.ntap()
        findings += ports.tap_port(layers, rules.tap_port, ring)

    groups = [(cell.name, db.Region(cell.bbox()))]
    if rules.pwell_islands:
        groups = rings.islands(layers)
        findings += rings.island_rings(layers, groups, rules.pwell_islands)
    if rules.dummy_ends:
        findings += devices.dummy_rows(layers, groups, around=rules.dummy_rows)
    if rules.dummy_ring:
        findings += devices.dummy_ring(layers, groups)
    return cell.name, findings
