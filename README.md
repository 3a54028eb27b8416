# Venro

Venro is a library of SKY130 analog layout primitives and a dual-band LC VCO macro built from them. The macro oscillates at 1.8 GHz or 2.6 GHz from a 1.8 V supply, with a fine-tuning pin, a band pin that also switches a MIM capacitor onto the tank, and a 5-bit tail-current DAC. Every layout is drawn by a Python generator that writes Magic Tcl, every schematic is written from a template of its own or drawn in xschem, and every block is signed off after extraction at five corners.

## Getting started

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist and runs sign-off |
| `make test` | runs the tests and sign-off |

Both create the virtual environment `.venv` with the packages that the project imports (numpy, scipy, sympy, lcapy, gdstk, klayout, jinja2, pytest and cace, all served by PyPI) and install the project into it.

## Tools

The project needs these tools on the machine, with the sky130A process kit under `$PDK_ROOT`:

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the characterisation benches and the planted faults |
| Magic | draws each cell from its Tcl view and writes the GDS |
| Netgen | LVS, through `signoff` |
| xschem | netlists the schematics drawn in it |
| KLayout | DRC deck, through `signoff`, and the structure check |
| ngspice | benches |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failures that are all listed in `signoff/pending`, and is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| `venro/layout` | one generator per primitive, sky130 rule numbers, schematic templates |
| `venro/check` | the structure check of guard rings, dummy rows and the deep n-well ring |
| `venro/analysis` | the analysis of the VCO |
| `venro/measure` | post-processing of bench output |
| `cells` | generated Tcl and SPICE views, one file per cell |
| `xschem` | schematics and symbols drawn in xschem |
| `benches` | ngspice decks that `signoff` runs |
| `signoff` | sign-off configurations, the locked limits and the list of open items |
| `tests` | pytest tests, own cases, fixtures and planted faults |
| `doc` | design review, primitives, the tail DAC, the macro and its benches, analysis, studies and the CI budget |

## Open items

`signoff/pending` lists every figure, cell and fault that is not met or not built yet, one row each. CI prints it after every run.
