"""The Tcl and SPICE views of each cell, from its generator and its schematic template."""

from pathlib import Path

import jinja2

from . import dac, library, mim, mirror, pair, resistor, rings, varactor
from .magic import GeneratorError

PORTS = {
    "ring_ptap": ["sub"],
    "ring_ntap": ["well"],
    "ring_dnw": ["dnw"],
    "pair_nr": ["d", "gp", "gn", "outp", "outn", "dnw"],
    "pair_cc": ["da", "db", "s", "dnw"],
    "varactor_array": varactor.ports(library.CELLS["varactor_array"]),
    "cv_pair": varactor.ports(library.CELLS["cv_pair"]),
    "cb_varactor": ["gp", "gn"] + varactor.ports(library.CELLS["cb_varactor"]),
    "mim_bank": mim.ports(library.CELLS["mim_bank"]),
    "cn_mim": mim.ports(library.CELLS["cn_mim"]),
    "c1_mim": mim.ports(library.CELLS["c1_mim"]),
    "c2_mim": mim.ports(library.CELLS["c2_mim"]),
    "band_switch": ["outp", "outn", "band", "vdd", "vss"],
    "res_bias_gate": resistor.ports(library.CELLS["res_bias_gate"]),
    "res_bias_band": resistor.ports(library.CELLS["res_bias_band"]),
    "res_bias_mid": resistor.ports(library.CELLS["res_bias_mid"]),
    "mirror_cc": mirror.ports(library.CELLS["mirror_cc"]),
    "tail_dac": dac.PORTS,
}

BUILDERS = {
    "ring_ptap": (rings.GENERATOR, rings.ring_ptap),
    "ring_ntap": (rings.GENERATOR, rings.ring_ntap),
    "ring_dnw": (rings.GENERATOR, rings.ring_dnw),
    "pair_nr": (pair.GENERATOR, pair.pair_nr),
    "pair_cc": (pair.GENERATOR, pair.pair_cc),
    "varactor_array": (varactor.GENERATOR, varactor.varactor_array),
    "cv_pair": (varactor.GENERATOR, varactor.cv_pair),
    "cb_varactor": (varactor.GENERATOR, varactor.cb_varactor),
    "mim_bank": (mim.GENERATOR, mim.mim_bank),
    "cn_mim": (mim.GENERATOR, mim.cn_mim),
    "c1_mim": (mim.GENERATOR, mim.c1_mim),
    "c2_mim": (mim.GENERATOR, mim.c2_mim),
    "band_switch": (mim.GENERATOR, mim.band_switch),
    "res_bias_gate": (resistor.GENERATOR, resistor.res_bias_gate),
    "res_bias_band": (resistor.GENERATOR, resistor.res_bias_band),
    "res_bias_mid": (resistor.GENERATOR, resistor.res_bias_mid),
    "mirror_cc": (mirror.GENERATOR, mirror.mirror_cc),
    "tail_dac": (dac.GENERATOR, dac.tail_dac),
}

# sizes that a generator works out and its schematic template needs beside the library's
SCHEMATIC_SIZES = {
    "res_bias_gate": resistor.schematic_sizes,
    "res_bias_band": resistor.schematic_sizes,
    "res_bias_mid": resistor.schematic_sizes,
    "band_switch": mim.band_switch_schematic,
}


_templates = jinja2.Environment(loader=jinja2.PackageLoader("venro.layout", "templates"), undefined=jinja2.StrictUndefined,
                                keep_trailing_newline=True)


# cells whose schematic is drawn in xschem, apart from the generator, and is not written here
DRAWN_SCHEMATICS = {"tail_dac": "xschem/tail_dac.sch"}


def views(cell, overrides=None):
    """(Tcl, SPICE) of one cell, with no SPICE for a cell whose schematic is drawn in xschem."""
    if cell not in PORTS:
        raise GeneratorError(f"cell: {cell} is not one of {', '.join(PORTS)}")
    generator, build = BUILDERS[cell]
    layout = build(overrides)
    if cell in DRAWN_SCHEMATICS:
        return layout.tcl(generator, PORTS[cell]), None
    sizes = library.sizes(cell, overrides)
    if cell in SCHEMATIC_SIZES:
        sizes |= SCHEMATIC_SIZES[cell](cell, overrides)
    spice = _templates.get_template(f"{cell}.spice.j2").render(**sizes)
    return layout.tcl(generator, PORTS[cell]), spice


def write(out, cells, overrides=None):
    """Write out/CELL.tcl and out/CELL.spice for each cell. Nothing is written unless every cell can be drawn."""
    made = {cell: views(cell, overrides) for cell in cells}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, (tcl, spice) in made.items():
        (out / f"{cell}.tcl").write_text(tcl)
        if spice is not None:
            (out / f"{cell}.spice").write_text(spice)
    return made
