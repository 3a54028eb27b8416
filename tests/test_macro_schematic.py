import re
import shutil
from pathlib import Path

import pytest

from test_dac_schematic import netlist
from venro.layout.views import PORTS

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "xschem"
SCHEMATIC = FOLDER / "vco_dualband.sch"
MACRO_PORTS = ["vdd", "vss", "outp", "outn", "ct", "l2p", "l2n", "gp", "gn", "vtune", "band",
               "code4", "code3", "code2", "code1", "code0", "iref", "vb"]
PRIMITIVES = ("pair_nr", "tail_dac", "cv_pair", "cb_varactor", "band_switch", "cn_mim", "c1_mim", "c2_mim",
              "res_bias_gate", "res_bias_mid")

CONNECTIONS = {
    "xpair": ("pair_nr", {"d": "vdd", "gp": "gp", "gn": "gn", "outp": "outp", "outn": "outn", "dnw": "vdd"}),
    "xdac": ("tail_dac", {"ct": "ct", "iref": "iref", "code0": "code0", "code1": "code1", "code2": "code2",
                          "code3": "code3", "code4": "code4", "vdd": "vdd", "vss": "vss"}),
    "xcv": ("cv_pair", {"outp": "outp", "outn": "outn", "vtune": "vtune", "sub": "vss"}),
    "xcb": ("cb_varactor", {"gp": "gp", "gn": "gn", "cbp": "cbp", "cbn": "cbn", "band": "band", "sub": "vss"}),
    "xswitch": ("band_switch", {"outp": "outp", "outn": "outn", "band": "band", "vdd": "vdd", "vss": "vss"}),
    "xcnp": ("cn_mim", {"top": "gp", "bot": "outp"}),
    "xcnn": ("cn_mim", {"top": "gn", "bot": "outn"}),
    "xc1p": ("c1_mim", {"top": "outp", "bot": "vss"}),
    "xc1n": ("c1_mim", {"top": "outn", "bot": "vss"}),
    "xc2p": ("c2_mim", {"top": "l2p", "bot": "vss"}),
    "xc2n": ("c2_mim", {"top": "l2n", "bot": "vss"}),
    "xrgp": ("res_bias_mid", {"a": "vb", "b": "gp", "sub": "vss"}),
    "xrgn": ("res_bias_mid", {"a": "vb", "b": "gn", "sub": "vss"}),
    "xrmtp": ("res_bias_mid", {"a": "vdd", "b": "cbp", "sub": "vss"}),
    "xrmbp": ("res_bias_mid", {"a": "cbp", "b": "vss", "sub": "vss"}),
    "xrmtn": ("res_bias_mid", {"a": "vdd", "b": "cbn", "sub": "vss"}),
    "xrmbn": ("res_bias_mid", {"a": "cbn", "b": "vss", "sub": "vss"}),
}


def cell_ports(cell):
    """The ports of a primitive in the order of its .subckt line; tail_dac's netlist is xschem's, so its generator's."""
    if cell == "tail_dac":
        return PORTS[cell]
    path = ROOT / "cells" / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist"
    header = re.findall(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", path.read_text())
    assert len(header) == 1, f"{len(header)} .subckt lines of {cell} in {path}"
    return header[0].split()


def parse(text):
    """The subcircuit's name and ports, and its instances as {name: (cell, {pin: net})}.

    Anything but comments, the one .subckt and its .ends, and instances of the primitives with one net a port is
    refused."""
    assert "IS MISSING" not in text, "xschem found no symbol for an instance"
    text = re.sub(r"\n\+", " ", text)
    header = re.findall(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)
    assert len(header) == 1, f"{len(header)} subcircuits in the netlist"
    instances = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        assert words[0][0] in "xX", f"not an instance of a primitive: {line}"
        cell = words[-1]
        assert cell in PRIMITIVES, f"{words[0]} is a {cell}, not one of the primitives"
        nets = words[1:-1]
        ports = cell_ports(cell)
        assert len(nets) == len(ports), f"garbled instance line, {len(nets)} nets for the {len(ports)} ports of {cell}: {line}"
        assert words[0] not in instances, f"{words[0]} appears twice"
        instances[words[0]] = (cell, dict(zip(ports, nets)))
    return header[0][0], header[0][1].split(), instances


def misconnections(instances):
    """Every instance that is missing, added, of another cell, or with a pin on another net."""
    found = []
    for name in sorted(set(CONNECTIONS) | set(instances)):
        if name not in instances:
            found.append(f"{name}: missing")
        elif name not in CONNECTIONS:
            found.append(f"{name}: not in the macro")
        elif instances[name][0] != CONNECTIONS[name][0]:
            found.append(f"{name}: a {instances[name][0]}, not a {CONNECTIONS[name][0]}")
        else:
            found += [f"{name}.{pin}: on {net}, not on {CONNECTIONS[name][1][pin]}"
                      for pin, net in instances[name][1].items() if net != CONNECTIONS[name][1][pin]]
    return found


def symbol_pins(path):
    """The pins of an xschem symbol in the order of sim_pinnumber."""
    pins = re.findall(r"(?m)^B 5 .*\{name=(\S+) dir=\S+ sim_pinnumber=(\d+)\}$", path.read_text())
    assert pins, f"no pins in {path}"
    numbers = sorted(int(number) for _, number in pins)
    assert numbers == list(range(1, len(pins) + 1)), f"sim_pinnumber of {path.name} is not 1 to {len(pins)}"
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


def scratch(tmp_path, schematic_text=None, symbols=None):
    """A copy of the schematic and the symbols in tmp_path, with the given texts in place of the product's."""
    folder = tmp_path / "xschem"
    folder.mkdir()
    for path in FOLDER.glob("*.sym"):
        shutil.copy(path, folder / path.name)
    for name, text in (symbols or {}).items():
        (folder / name).write_text(text)
    (folder / SCHEMATIC.name).write_text(schematic_text or SCHEMATIC.read_text())
    return parse(netlist(tmp_path / "out", folder / SCHEMATIC.name))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return parse(netlist(tmp_path_factory.mktemp("xschem"), SCHEMATIC))


def test_subcircuit_and_ports_in_order(schematic):
    name, ports, _ = schematic
    assert name == "vco_dualband"
    assert ports == MACRO_PORTS


def test_every_connection_of_the_macro(schematic):
    _, _, instances = schematic
    assert misconnections(instances) == []


def test_the_internal_nets_are_cbp_and_cbn_alone(schematic):
    _, ports, instances = schematic
    nets = {net for _, pins in instances.values() for net in pins.values()}
    assert nets - set(ports) == {"cbp", "cbn"}
    assert set(ports) <= nets


@pytest.mark.parametrize("cell", PRIMITIVES + ("vco_dualband",))
def test_symbol_pins_follow_the_subckt_line(cell):
    want = MACRO_PORTS if cell == "vco_dualband" else cell_ports(cell)
    assert symbol_pins(FOLDER / f"{cell}.sym") == want


@pytest.mark.parametrize("cell", PRIMITIVES)
def test_primitive_symbols_are_not_descended_into(cell):
    text = (FOLDER / f"{cell}.sym").read_text()
    assert re.search(r"(?m)^K \{type=primitive$", text)
    assert 'format="@name @pinlist @symname"' in text


def test_a_changed_label_is_caught(tmp_path):
    text = SCHEMATIC.read_text()
    label = "{name=l50 lab=cbp}"
    assert text.count(label) == 1
    _, _, instances = scratch(tmp_path, text.replace(label, "{name=l50 lab=cbn}"))
    assert misconnections(instances) == ["xrmtp.b: on cbn, not on cbp"]


def test_a_symbol_with_its_pins_swapped_is_caught(tmp_path):
    text = (FOLDER / "cn_mim.sym").read_text()
    swapped = text.replace("sim_pinnumber=1}", "sim_pinnumber=0}").replace("sim_pinnumber=2}", "sim_pinnumber=1}")
    swapped = swapped.replace("sim_pinnumber=0}", "sim_pinnumber=2}")
    assert swapped != text
    _, _, instances = scratch(tmp_path, symbols={"cn_mim.sym": swapped})
    assert sorted(misconnections(instances)) == ["xcnn.bot: on gn, not on outn", "xcnn.top: on outn, not on gn",
                                                 "xcnp.bot: on gp, not on outp", "xcnp.top: on outp, not on gp"]


def test_a_missing_symbol_is_refused(tmp_path):
    text = SCHEMATIC.read_text().replace("{cv_pair.sym}", "{cv_pairs.sym}")
    with pytest.raises(AssertionError, match="no symbol"):
        scratch(tmp_path, text)


@pytest.mark.parametrize("change, says", [
    ({"xcv": ("cv_pair", {"outp": "outn", "outn": "outp", "vtune": "vtune", "sub": "vss"})},
     "xcv.outn: on outp, not on outn"),
    ({"xrgp": ("res_bias_mid", {"a": "gp", "b": "vb", "sub": "vss"})}, "xrgp.a: on gp, not on vb"),
    ({"xrmbn": ("res_bias_gate", {"a": "cbn", "b": "vss", "sub": "vss"})}, "xrmbn: a res_bias_gate, not a res_bias_mid"),
    ({"xextra": ("c1_mim", {"top": "outp", "bot": "vss"})}, "xextra: not in the macro"),
])
def test_swapped_or_wrong_instances_are_caught(schematic, change, says):
    _, _, instances = schematic
    assert says in misconnections(instances | change)


def test_a_dropped_instance_is_caught(schematic):
    _, _, instances = schematic
    assert misconnections({name: value for name, value in instances.items() if name != "xswitch"}) == ["xswitch: missing"]


@pytest.mark.parametrize("text, says", [
    ("* no subcircuit\n", "0 subcircuits"),
    (".subckt vco_dualband vdd vss\nxc1p outp c1_mim\n.ends\n", "garbled instance line"),
    (".subckt vco_dualband vdd vss\nrx outp vss 1k\n.ends\n", "not an instance"),
    (".subckt vco_dualband vdd vss\nxm outp gp vss vss sky130_fd_pr__nfet_01v8\n.ends\n", "not one of the primitives"),
    (".subckt vco_dualband vdd vss\nxc1p outp vss c1_mim\nxc1p outn vss c1_mim\n.ends\n", "twice"),
    (".subckt vco_dualband vdd vss\n.ends\n.subckt c1_mim top bot\n.ends\n", "2 subcircuits"),
    (".subckt vco_dualband vdd vss\n.include cells/c1_mim.spice\n.ends\n", "not an instance"),
])
def test_garbled_or_foreign_netlists_are_refused(text, says):
    with pytest.raises(AssertionError, match=says):
        parse(text)
