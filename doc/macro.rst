vco_dualband
============

``vco_dualband`` is the dual-band LC VCO macro. Its schematic is drawn in xschem, ``xschem/vco_dualband.sch`` with its symbol ``xschem/vco_dualband.sym``, from instances of the library's primitives alone. The inductors L1, L2 and Lg are not part of it, and the ports ct, l2p, l2n, gp and gn are their nodes.

Schematic
---------

The schematic is drawn in six groups. The core pair ``pair_nr`` has both drains and its deep n-well on vdd, its gates on gp and gn, and its sources on the outputs outp and outn. The tail DAC ``tail_dac`` sinks the tail current from ct, the centre tap of L1. The tank holds the fine-tune varactors ``cv_pair`` on the outputs and the fixed MIMs C1 on the outputs and C2 at the ends of L2. The gate network holds Cn from each gate to its output and Rg from vb to each gate. Band select holds the band-select varactors ``cb_varactor`` behind their DC block on the gates and the tank band switch ``band_switch`` on the outputs. The bias group holds two dividers of ``res_bias_mid`` from vdd to vss, whose taps cbp and cbn hold the band-select varactors at mid-supply. cbp and cbn are the only nets inside the macro.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Connections, in the order of the cell's ports
     - Group
   * - ``xpair``
     - ``pair_nr``
     - d vdd, gp gp, gn gn, outp outp, outn outn, dnw vdd
     - core pair
   * - ``xdac``
     - ``tail_dac``
     - ct ct, iref iref, code0 to code4 on code0 to code4, vdd vdd, vss vss
     - tail DAC
   * - ``xcv``
     - ``cv_pair``
     - outp outp, outn outn, vtune vtune, sub vss
     - tank
   * - ``xc1p``, ``xc1n``
     - ``c1_mim``
     - top outp or outn, bot vss
     - tank
   * - ``xc2p``, ``xc2n``
     - ``c2_mim``
     - top l2p or l2n, bot vss
     - tank
   * - ``xcnp``, ``xcnn``
     - ``cn_mim``
     - top gp or gn, bot outp or outn
     - gate network
   * - ``xrgp``, ``xrgn``
     - ``res_bias_mid``
     - a vb, b gp or gn, sub vss
     - gate network
   * - ``xcb``
     - ``cb_varactor``
     - gp gp, gn gn, cbp cbp, cbn cbn, band band, sub vss
     - band select
   * - ``xswitch``
     - ``band_switch``
     - outp outp, outn outn, band band, vdd vdd, vss vss
     - band select
   * - ``xrmtp``, ``xrmbp``
     - ``res_bias_mid``
     - a vdd, b cbp, and a cbp, b vss, sub vss
     - bias
   * - ``xrmtn``, ``xrmbn``
     - ``res_bias_mid``
     - a vdd, b cbn, and a cbn, b vss, sub vss
     - bias

Gate bias
---------

Each gate is biased from vb through a ``res_bias_mid`` of 200 kohm. The centre tap of Lg lies outside the macro, so Rg cannot sit there, and a resistor from each gate to vb loads the gate network in the odd mode as well. The 200 kohm leg adds about 2 % to the loss of Lg, whose own parallel resistance is 4.18 kohm. The gates draw no DC current, so they sit at vb.

``res_bias_gate`` of 10 kohm in that place was tried first. The table compares ``signoff run signoff/vco.toml`` at commit d0a9e16, with 10 kohm, and at commit f154d11, with 200 kohm, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 kohm
     - 200 kohm
   * - ``switch.to_high_reject_db`` at ff
     - -33.7 dB, the low band kept
     - 53.1 dB
   * - ``osc.high_t90_ns`` at tt, vtune 1.8 V
     - 675.9 ns
     - 281.6 ns
   * - ``tune.low_fmin_ghz`` at tt
     - 1.8023 GHz
     - 1.7931 GHz

With either value the high band does not start from the kT/C kick at ff at vtune 0.9 and 1.8 V and at hot at 1.8 V.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - 1.8 V supply and ground
   * - outp, outn
     - Outputs and tank nodes. The band and tuning figures are those of unloaded outputs, and a load on them adds to C1 and lowers both bands.
   * - ct
     - centre tap of L1, tail DAC output
   * - l2p, l2n
     - ends of L2
   * - gp, gn
     - ends of Lg
   * - vtune
     - fine tuning, 0 to 1.8 V
   * - band
     - 0 selects 1.8 GHz, 1 selects 2.6 GHz. At 1 it draws 100 uA into the band switch's divider
   * - code4 to code0
     - tail current, 0 turns the oscillator off
   * - iref
     - DAC reference current input
   * - vb
     - gate bias, normally tied to vdd

The ports stand in this order on the subcircuit line.

Netlist
-------

``make schematics`` netlists the schematic with the kit's ``xschemrc`` into ``build/xschem/vco_dualband.spice``. Each primitive has a symbol of its own in ``xschem/``, whose pins follow the ``.subckt`` line of ``cells/CELL.spice`` by ``sim_pinnumber``. The Makefile adds ``xschem/`` to xschem's library path. The symbols are of type ``primitive``, so xschem writes one instance line for each and no subcircuit. The subcircuits come from ``cells/*.spice`` and, for the tail DAC, from ``build/xschem/tail_dac.spice``.

Checks
------

``tests/test_macro_schematic.py`` netlists the schematic with xschem as the Makefile does. It requires the subcircuit line with the ports in the order above, instances of the primitives alone with one net for each port of the cell, and every connection of the table above, pin by pin. It also requires each symbol's pins in the order of its cell's ``.subckt`` line. A scratch copy of the schematic with the label on the b pin of ``xrmtp`` changed to cbn fails the connection check on that pin alone, and a scratch copy of the ``cn_mim`` symbol with top and bot exchanged fails it on the four pins of the two Cn. A netlist with a kit device, a resistor element, a subcircuit of its own, a repeated instance or a missing symbol is refused.
