from dataclasses import dataclass


@dataclass(frozen=True)
class Rules:
    ptap_ring: bool = False
    ntap_ring: bool = False
    dnw_ring: bool = False
    pwell_islands: int = 0
    dummy_ends: bool = False
    dummy_rows: bool = False
    dummy_ring: bool = False
    tap_port: str = ""
    resistor: bool = False
    ring_net: str = ""

    def layers(self):
        names = set()
        if self.ptap_ring:
            names |= {"tap", "psdm"}
        if self.ntap_ring:
            names |= {"tap", "nsdm", "nwell"}
        if self.dnw_ring:
            names |= {"dnwell", "nwell", "tap", "nsdm"}
        if self.pwell_islands:
            names |= {"dnwell", "nwell", "diff", "tap", "psdm"}
        if self.dummy_ends or self.dummy_rows or self.dummy_ring:
            names |= {"diff", "poly", "licon1", "li1"}
        if self.tap_port:
            names |= {"tap", "licon1", "li1", "mcon", "met1"}
        if self.resistor:
            names |= {"tap", "psdm", "poly", "polyres"}
        if self.ring_net:
            names |= {"tap", "psdm", "licon1", "li1"}
        return sorted(names)


# pwell_islands is the number of isolated p-wells inside the deep n-well, each
# with a closed p-tap ring of its own. dummy_ends asks for tied-off devices at
# both ends of every device row, taken per island where the cell has islands.
# dummy_rows asks, with dummy_ends, for a row of tied-off devices beyond the
# device rows on each side, reaching past both ends of them.
# dummy_ring asks for a full ring of tied-off devices round an array: a row of
# them on each side that spans the array, and one at both ends of every row.
# tap_port names the one port of a cell that holds no device, which must sit on
# the metal of its tap ring; signoff's LVS refuses such a cell, so this stands in.
# resistor asks for a closed p-tap ring around the poly of every resistor body.
# ring_net names the port whose labelled net every closed p-tap ring must be on.
RULES = {
    "ring_ptap": Rules(ptap_ring=True, tap_port="sub"),
    "ring_ntap": Rules(ntap_ring=True, tap_port="well"),
    "ring_dnw": Rules(dnw_ring=True, tap_port="dnw"),
    "pair_nr": Rules(dnw_ring=True, pwell_islands=4, dummy_ends=True),
    "pair_cc": Rules(ptap_ring=True, dnw_ring=True, pwell_islands=1, dummy_ends=True, dummy_rows=True, ring_net="s"),
    "res_bias_gate": Rules(resistor=True),
    "res_bias_band": Rules(resistor=True),
    "res_bias_mid": Rules(resistor=True),
    "mirror_cc": Rules(ptap_ring=True, dummy_ring=True),
}
