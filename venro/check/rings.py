import klayout.db as db

from venro.check.findings import failed, passed
from venro.check.layers import layer_name


def centre(region):
    point = region.bbox().center()
    return db.Region(db.Box(point, point).enlarged(1, 1))


def where(region, layers):
    point = region.bbox().center()
    dbu = layers.layout.dbu
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def ring_state(ring, contents):
    if ring.is_empty():
        return "missing"
    if (contents - ring.holes()).is_empty():
        return "closed"
    return "open"


def guard_ring(subject, ring, contents):
    state = ring_state(ring, contents)
    if state == "closed":
        return passed(subject, "guard ring closed")
    return failed(subject, f"guard ring {state}")


def ptap_ring(layers):
    ring = layers.ptap()
    contents = layers.diffusion()
    if contents.is_empty():
        contents = centre(ring)
    return [guard_ring("p-tap ring", ring, contents)]


def resistor_ring(layers):
    """The p-tap ring around the poly of the resistor bodies, marked by polyres."""
    ring = layers.ptap()
    bodies = layers["poly"].interacting(layers["polyres"])
    if bodies.is_empty():
        return [failed("resistor ring", "no resistor: no poly under polyres")]
    if ring.is_empty():
        return [failed("resistor ring", "guard ring missing")]
    holes = ring.holes()
    if holes.is_empty():
        return [failed("resistor ring", "guard ring open")]
    outside = bodies - holes
    if not outside.is_empty():
        return [failed("resistor ring", f"resistor outside its guard ring at {where(outside, layers)}")]
    return [passed("resistor ring", "guard ring closed")]


def ntap_ring(layers):
    ring = layers.ntap()
    if ring.is_empty() and not (layers["tap"] & layers["nsdm"]).is_empty():
        return [failed("n-tap ring", "guard ring missing: tap under nsdm lies outside nwell")]
    contents = layers.diffusion()
    if contents.is_empty():
        contents = centre(ring)
    return [guard_ring("n-tap ring", ring, contents)]


def dnw_ring(layers):
    dnwell = layers["dnwell"]
    if dnwell.is_empty():
        return [failed("deep n-well ring", f"deep n-well ring missing: no {layer_name('dnwell')} shape")]

    findings = []
    wells = list(dnwell.each())
    for polygon in wells:
        well = db.Region(polygon)
        subject = "deep n-well ring"
        if len(wells) > 1:
            subject += f" at {where(well, layers)}"
        findings.append(dnw_well(subject, well, layers))
    return findings


def dnw_well(subject, well, layers):
    nwell = layers["nwell"]

    # the n-well has to straddle the dnwell edge, so a thin band on both sides must be covered
    margin = max(1, layers.microns(0.005))
    band = well.sized(margin) - well.sized(-margin)
    if (band & nwell).is_empty():
        return failed(subject, "deep n-well ring missing: no n-well ring on the dnwell edge")
    gaps = band - nwell
    if not gaps.is_empty():
        return failed(subject, f"deep n-well ring open: n-well ring leaves the dnwell edge bare at {where(gaps, layers)}")

    ring = layers.ntap().interacting(nwell.interacting(band))
    contents = well - nwell
    if contents.is_empty():
        contents = centre(well)
    state = ring_state(ring, contents)
    if state == "missing":
        return failed(subject, "deep n-well ring missing: no n-tap ring in the n-well ring")
    if state == "open":
        return failed(subject, "deep n-well ring open: n-tap ring open")
    return passed(subject, "deep n-well ring closed")


def islands(layers):
    dnwell = layers["dnwell"]
    wells = ((dnwell - layers["nwell"]) + (dnwell & layers["pwell"])).merged()
    regions = [db.Region(polygon) for polygon in wells.each()]
    return [(name, regions[index]) for name, index in reading_order(regions)]


def reading_order(regions):
    """Names islands top row first, left to right, with place words on a grid of two."""
    boxes = [region.bbox() for region in regions]
    order = sorted(range(len(boxes)), key=lambda index: (-boxes[index].center().y, boxes[index].center().x))

    # islands whose vertical spans overlap the first of a row share that row
    rows = []
    for index in order:
        box = boxes[index]
        if rows and box.top > boxes[rows[-1][0]].bottom and box.bottom < boxes[rows[-1][0]].top:
            rows[-1].append(index)
        else:
            rows.append([index])

    names = []
    number = 0
    for row_number, row in enumerate(rows):
        row.sort(key=lambda index: boxes[index].center().x)
        for column_number, index in enumerate(row):
            number += 1
            place = []
            if len(rows) == 2:
                place.append(("upper", "lower")[row_number])
            if len(row) == 2:
                place.append(("left", "right")[column_number])
            names.append((" ".join([f"island {number}"] + place), index))
    return names


def island_rings(layers, found, expected):
    findings = []
    if len(found) != expected:
        findings.append(failed("p-well islands", f"found {len(found)} in the deep n-well, expected {expected}"))
    else:
        findings.append(passed("p-well islands", f"found {len(found)} in the deep n-well"))

    ptap = layers.ptap()
    diffusion = layers.diffusion()
    for name, island in found:
        contents = diffusion & island
        if contents.is_empty():
            contents = centre(island)
        findings.append(guard_ring(name, ptap.interacting(island), contents))
    return findings
