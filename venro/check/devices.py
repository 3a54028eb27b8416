from dataclasses import dataclass

import klayout.db as db

from venro.check.findings import failed, passed
from venro.check.rings import where

CONNECTIONS = [
    ("poly", "licon1"),
    ("sd_NMOS", "licon1"),
    ("sd_PMOS", "licon1"),
    ("tap", "licon1"),
    ("licon1", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
]
# port labels of magic's GDS, on the metal that they name
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


@dataclass(frozen=True)
class Mos:
    gate: db.Box
    dummy: bool

    @property
    def along_x(self):
        # gate fingers are narrow along the row
        return self.gate.width() <= self.gate.height()


def connectivity(layers):
    """The cell's devices and nets, with the port labels naming the nets. Returns (netlist extractor, regions, MOS
    extractors)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layers.layout, layers.cell, []))
    regions = {}
    for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "nwell"):
        index = layers.index(name)
        regions[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    gate = regions["diff"] & regions["poly"]
    sd = regions["diff"] - regions["poly"]
    classes = {
        "NMOS": (gate - regions["nwell"], sd - regions["nwell"]),
        "PMOS": (gate & regions["nwell"], sd & regions["nwell"]),
    }
    extractors = []
    for kind, (kind_gate, kind_sd) in classes.items():
        l2n.register(kind_gate, f"gate_{kind}")
        l2n.register(kind_sd, f"sd_{kind}")
        regions[f"sd_{kind}"] = kind_sd
        extractors.append(db.DeviceExtractorMOS3Transistor(kind))
        l2n.extract_devices(extractors[-1], {"SD": kind_sd, "G": kind_gate, "P": regions["poly"]})

    for name in ("poly", "sd_NMOS", "sd_PMOS", "tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3"):
        l2n.connect(regions[name])
    for first, second in CONNECTIONS:
        l2n.connect(regions[first], regions[second])
    for metal, (layer, datatype) in LABELS.items():
        index = layers.layout.find_layer(db.LayerInfo(layer, datatype))
        if index is not None:
            l2n.connect(regions[metal], l2n.make_text_layer(index, f"{metal}_label"))
    l2n.extract_netlist()
    return l2n, regions, extractors


def extract(layers):
    """MOS devices of the flat cell, each marked as a dummy when its gate net is its source or drain net."""
    l2n, _, extractors = connectivity(layers)
    entries = list(l2n.each_log_entry())
    for extractor in extractors:
        entries.extend(extractor.each_log_entry())
    errors = [entry.to_s() for entry in entries if entry.severity == db.Severity.Error]
    circuit = l2n.netlist().circuit_by_name(layers.cell.name)
    gates = layers["diff"] & layers["poly"]
    devices = []
    if circuit is not None:
        for device in circuit.each_device():
            devices.append(Mos(gate_box(device, gates, layers), tied(device)))
    return devices, errors


def tied(device):
    gate = device.net_for_terminal("G")
    ends = [device.net_for_terminal(name) for name in ("S", "D")]
    return gate is not None and any(net is not None and net.cluster_id == gate.cluster_id for net in ends)


def gate_box(device, gates, layers):
    position = device.trans.disp
    point = db.Point(layers.microns(position.x), layers.microns(position.y))
    found = gates.interacting(point_region(point))
    return found.bbox() if not found.is_empty() else db.Box(point, point)


def point_region(point):
    return db.Region(db.Box(point, point).enlarged(1, 1))


def rows(devices):
    """Group devices whose gates line up across the row direction."""
    groups = []
    for device in sorted(devices, key=lambda mos: (mos.along_x, mos.gate.left, mos.gate.bottom)):
        for group in groups:
            first = group[0]
            if first.along_x != device.along_x:
                continue
            if device.along_x and device.gate.bottom < first.gate.top and device.gate.top > first.gate.bottom:
                group.append(device)
                break
            if not device.along_x and device.gate.left < first.gate.right and device.gate.right > first.gate.left:
                group.append(device)
                break
        else:
            groups.append([device])

    for group in groups:
        group.sort(key=lambda mos: mos.gate.left if mos.along_x else mos.gate.bottom)
    return groups


def dummy_rows(layers, groups, around=False):
    devices, errors = extract(layers)
    findings = [failed("device extraction", message) for message in errors]
    if not groups:
        return findings + [failed("dummy rows", "dummy row missing: no device group to check")]

    for name, region in groups:
        inside = [mos for mos in devices if region.interacting(point_region(mos.gate.center())).count()]
        if not inside:
            findings.append(failed(name, "dummy row missing: no devices found"))
            continue
        found = rows(inside)
        findings.extend(row_ends(name, found))
        if around:
            findings.extend(rows_around(name, found))
    return findings


def rows_around(name, groups):
    """The outermost row on either side holds tied-off devices only and reaches past both ends of every row that
    holds a device."""
    active = [row for row in groups if not all(mos.dummy for mos in row)]
    if not active:
        return [failed(name, "dummy row missing: no row holds a device that is not tied off")]
    along_x = active[0][0].along_x
    if any(row[0].along_x != along_x for row in groups):
        return [failed(name, "dummy row missing: rows of gates in both directions")]

    def across(row):
        return row[0].gate.bottom if along_x else row[0].gate.left

    def span(row):
        if along_x:
            return min(mos.gate.left for mos in row), max(mos.gate.right for mos in row)
        return min(mos.gate.bottom for mos in row), max(mos.gate.top for mos in row)

    ordered = sorted(groups, key=across)
    low, high = min(span(row)[0] for row in active), max(span(row)[1] for row in active)
    sides = ("below", "above") if along_x else ("left of", "right of")
    findings = []
    for side, row in zip(sides, (ordered[0], ordered[-1])):
        untied = sum(not mos.dummy for mos in row)
        if untied:
            findings.append(failed(name, f"dummy row missing {side} the devices: the outermost row has {untied} devices not tied off"))
        elif span(row)[0] > low or span(row)[1] < high:
            findings.append(failed(name, f"dummy row short {side} the devices: it does not reach past both ends of the device rows"))
        else:
            findings.append(passed(name, f"dummy row {side} the devices ({len(row)} tied off)"))
    return findings


def row_ends(name, groups):
    findings = []
    for number, row in enumerate(groups, 1):
        label = f"row {number}" if len(groups) > 1 else "the row"
        ends = ("left", "right") if row[0].along_x else ("bottom", "top")
        missing = [end for end, mos in zip(ends, (row[0], row[-1])) if not mos.dummy]
        if missing:
            text = f"dummy row missing: {' and '.join(missing)} end of {label} not tied off ({len(row)} devices)"
            findings.append(failed(name, text))
        else:
            dummies = sum(mos.dummy for mos in row)
            findings.append(passed(name, f"dummies at both ends of {label} ({len(row)} devices, {dummies} tied off)"))
    return findings


def across(mos):
    """Where a device sits across its row: its gate's middle in the direction the gates run."""
    return mos.gate.center().y if mos.along_x else mos.gate.center().x


def dummy_ring(layers, groups):
    """A device array inside a full ring of dummies: tied-off rows on both sides that span the array, and a tied-off
    device at both ends of every row between them."""
    devices, errors = extract(layers)
    findings = [failed("device extraction", message) for message in errors]
    for name, region in groups:
        inside = [mos for mos in devices if region.interacting(point_region(mos.gate.center())).count()]
        if not inside:
            findings.append(failed(name, "dummy row missing: no devices found"))
            continue
        lines = sorted(rows(inside), key=lambda row: across(row[0]))
        findings.extend(ring_rows(name, lines))
    return findings


def ring_rows(name, lines):
    along_x = lines[0][0].along_x
    sides = ("bottom", "top") if along_x else ("left", "right")
    if len(lines) < 3:
        return [failed(name, f"dummy row missing: {len(lines)} rows of devices, where a ring needs a tied-off row on each "
                             "side of the active ones")]

    def span(row):
        return (row[0].gate.left, row[-1].gate.right) if along_x else (row[0].gate.bottom, row[-1].gate.top)

    low = min(span(row)[0] for row in lines)
    high = max(span(row)[1] for row in lines)
    findings = []
    for side, row in zip(sides, (lines[0], lines[-1])):
        active = sum(not mos.dummy for mos in row)
        if active:
            findings.append(failed(name, f"dummy row missing: the {side} row holds {active} active devices of {len(row)}"))
        elif span(row) != (low, high):
            findings.append(failed(name, f"dummy row missing: the {side} row of dummies does not span the array"))
        else:
            findings.append(passed(name, f"{side} row of the ring tied off ({len(row)} devices)"))

    ends = ("left", "right") if along_x else ("bottom", "top")
    for number, row in enumerate(lines[1:-1], 2):
        missing = [end for end, mos in zip(ends, (row[0], row[-1])) if not mos.dummy]
        if missing:
            findings.append(failed(name, f"dummy column missing: {' and '.join(missing)} end of row {number} not tied off "
                                         f"({len(row)} devices)"))
        elif span(row)[0] > low or span(row)[1] < high:
            findings.append(failed(name, f"dummy column missing: row {number} stops short of the array's ends"))
    if not any(not finding.passed for finding in findings):
        findings.append(passed(name, f"dummies at both ends of rows 2 to {len(lines) - 1}"))
    return findings


def ring_net(layers, port):
    """Every closed p-tap ring sits on the net that the port's label names."""
    l2n, regions, _ = connectivity(layers)
    rings = [polygon for polygon in layers.ptap().each() if polygon.holes()]
    if not rings:
        return [failed("p-tap ring net", "guard ring missing: no closed p-tap ring")]
    findings = []
    for polygon in rings:
        inside = db.Region(polygon).sized(-1)
        point = next(inside.each()).point_hull(0) if not inside.is_empty() else polygon.point_hull(0)
        net = l2n.probe_net(regions["tap"], point)
        names = sorted(set((net.name or "").split(","))) if net is not None else []
        place = where(db.Region(polygon), layers)
        if names == [port]:
            findings.append(passed("p-tap ring net", f"guard ring at {place} on {port}"))
        elif names in ([], [""]):
            findings.append(failed("p-tap ring net", f"guard ring at {place} on no labelled net, expected {port}"))
        else:
            findings.append(failed("p-tap ring net", f"guard ring at {place} on the net of {', '.join(names)}, "
                                                     f"expected {port} alone"))
    return findings
