"""The Tcl and SPICE views of each cell, from its generator and its schematic template."""

from pathlib import Path

import jinja2

from . import library, mim, mirror, pair, rings, varactor
from .magic import GeneratorError

PORTS = {
    "ring_ptap": ["sub"],
    "ring_ntap": ["well"],
    "ring_dnw": ["dnw"],
    "pair_nr": ["d", "gp", "gn", "outp", "outn", "dnw"],
    "varactor_array": varactor.ports(library.CELLS["varactor_array"]),
    "cv_pair": varactor.ports(library.CELLS["cv_pair"]),
    "cb_varactor": ["gp", "gn"] + varactor.ports(library.CELLS["cb_varactor"]),
    "mim_bank": mim.ports(library.CELLS["mim_bank"]),
    "cn_mim": mim.ports(library.CELLS["cn_mim"]),
    "band_switch": ["outp", "outn", "band", "vdd", "vss"],
    "mirror_cc": mirror.ports(library.CELLS["mirror_cc"]),
}

BUILDERS = {
    "ring_ptap": (rings.GENERATOR, rings.ring_ptap),
    "ring_ntap": (rings.GENERATOR, rings.ring_ntap),
    "ring_dnw": (rings.GENERATOR, rings.ring_dnw),
    "pair_nr": (pair.GENERATOR, pair.pair_nr),
    "varactor_array": (varactor.GENERATOR, varactor.varactor_array),
    "cv_pair": (varactor.GENERATOR, varactor.cv_pair),
    "cb_varactor": (varactor.GENERATOR, varactor.cb_varactor),
    "mim_bank": (mim.GENERATOR, mim.mim_bank),
    "cn_mim": (mim.GENERATOR, mim.cn_mim),
    "band_switch": (mim.GENERATOR, mim.band_switch),
    "mirror_cc": (mirror.GENERATOR, mirror.mirror_cc),
}


_templates = jinja2.Environment(loader=jinja2.PackageLoader("venro.layout", "templates"), undefined=jinja2.StrictUndefined,
                                keep_trailing_newline=True)


def views(cell, overrides=None):
    """(Tcl, SPICE) of one cell."""
    if cell not in PORTS:
        raise GeneratorError(f"cell: {cell} is not one of {', '.join(PORTS)}")
    generator, build = BUILDERS[cell]
    layout = build(overrides)
    spice = _templates.get_template(f"{cell}.spice.j2").render(**library.sizes(cell, overrides))
    return layout.tcl(generator, PORTS[cell]), spice


def write(out, cells, overrides=None):
    """Write out/CELL.tcl and out/CELL.spice for each cell. Nothing is written unless every cell can be drawn."""
    made = {cell: views(cell, overrides) for cell in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, (tcl, spice) in made.items():
        (out / f"{cell}.tcl").write_text(tcl)
        (out / f"{cell}.spice").write_text(spice)
    return made
