Primitives
==========

The primitives are the drawn cells that the macro is built from. Each one is written by a Python generator as a Magic Tcl view and a SPICE schematic, and is signed off in ``signoff/primitives.toml`` after extraction at the corners tt, ss, ff, cold (-40 C) and hot (85 C), all at 1.8 V. This version of the page describes the guard rings and ``pair_nr``.

Each cell is built by two commands from the repository root. ``python -m venro.layout --out cells CELL`` writes ``cells/CELL.tcl`` and ``cells/CELL.spice``, and ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/CELL.tcl`` draws the cell and writes ``build/gds/CELL.gds``. ``make gds`` runs the second step for every cell. A size outside what the generator can draw stops it with a message that names the size, and nothing is written.

Guard rings
-----------

``ring_ptap``, ``ring_ntap`` and ``ring_dnw`` are closed rings around a box. Each ring carries its tap, a contact strip along every side, li and a metal1 track 0.29 um wide, and its port is labelled on that metal1. The same generator functions draw the rings inside other cells, where the box holds the cell's devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Port
     - Area of the library instance
   * - ``ring_ptap``
     - p-tap on the substrate or a p-well
     - ``sub``
     - 33.99 um2
   * - ``ring_ntap``
     - n-tap in an n-well that fills the ring and the box
     - ``well``
     - 35.28 um2
   * - ``ring_dnw``
     - deep n-well 1.03 um beyond the box, an n-well band 1.43 um wide over its edge, and an n-tap ring in that band
     - ``dnw``
     - 61.78 um2

The library instances surround a box of 5 um by 5 um. Their areas are the figures of ``signoff run signoff/primitives.toml``.

A ring cell holds no device, and ``signoff`` refuses the LVS of an analog cell whose schematic has no device. The rings' LVS rows therefore stay open in ``signoff/pending`` as faults of the tool. In their place the structure check, ``python -m venro.check build/gds/CELL.gds``, requires each ring to be closed around its box, the cell to hold no gate, and the one port label to sit on metal1 that reaches the whole tap ring through mcon, li and licon. DRC and extraction of the rings pass in ``signoff``.

pair_nr
-------

``pair_nr`` holds the two devices of the VCO, Mn1 (device A) and Mn2 (device B). Each is a ``sky130_fd_pr__nfet_01v8`` in two isolated p-well islands of its own, and the four islands sit in A B over B A inside one deep n-well ring, with n-well between them. Each island has a p-tap ring tied to its own device's source, so the body of each device is its source, and one dummy gate at each end of its row, tied to the island's source.

In the macro both drains are at vdd, both gates are biased at vb = vdd through Rg, and the sources are the outputs. The tail DAC pulls its current from the centre tap of L1, so each device carries half of it, 2.35 mA at full scale.

Layout
~~~~~~

The upper row of islands is A B and the lower row B A, and the right column mirrors the left. In each island the gates are joined by a poly bar above the diffusion with metal1 over it, the sources run down into a metal1 plate merged with the island's p-tap ring, and the drains rise by via1 into a metal2 bar. Each island leaves by metal2 columns into a channel between the rows, which holds the metal1 buses outp, gp, gn and outn from the top, with the d bus in metal3 over its middle. The generator sizes the source and drain exits, the via groups at both of their ends and the buses from the device current in the library table, 2.35 mA, so that each piece stays within the average DC limits that the kit's technology LEF gives at a junction temperature of 90 C. Each port label sits midway between the exits that reach it, so that the wiring from the fingers of A to outp is the same as that of B to outn. The cell measures 22.68 um by 21.34 um (483.99 um2 in ``signoff run signoff/primitives.toml``).

LVS of ``pair_nr`` passes with 12 devices and 6 ports. On a scratch copy of the layout, joining the p-wells of two islands made LVS report outp and outn as shorted, which is the failure of a shared p-well.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Device
     - ``sky130_fd_pr__nfet_01v8``
   * - Gate length
     - 0.15 um
   * - Total width of each device
     - 160 um, in two islands of 16 fingers of 5 um
   * - Body
     - the device's own source, through the island's p-tap ring
   * - Dummies
     - one gate at each end of each island's row, gate and outer diffusion on the island's source

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
     - In the macro
   * - d
     - drains of A and B
     - vdd
   * - gp
     - gate of A
     - gate network of the outp side
   * - gn
     - gate of B
     - gate network of the outn side
   * - outp
     - source and body of A
     - outp
   * - outn
     - source and body of B
     - outn
   * - dnw
     - deep n-well, its n-well ring and the n-well between the islands
     - vdd

Characterisation
~~~~~~~~~~~~~~~~

The bench ``benches/pair_nr.sp`` sets the macro's operating point at full current. The drain, both gates and dnw are at vdd, and an ideal 2.35 mA sink pulls each source down, so each source settles at vdd - Vgs. Vgs of each device is read from the operating point, and the offset is the magnitude of their difference.

gm is taken from an AC run at 1 kHz with a 1 V signal on both gates. Each source keeps its DC level from its sink but is held at AC ground by a 1 F capacitor behind a zero-volt meter, and the drain is held by the supply, so each meter carries gm times the gate signal. The method reads no device parameter, so it runs unchanged on the extracted netlist, where the devices are renumbered.

.. list-table:: Figures at the corners
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``gm_a_ms``, ``gm_b_ms``
     - 29.54
     - 29.78
     - 30.39
     - 33.81
     - 26.66
     - mS
   * - ``vgs_a_v``, ``vgs_b_v``
     - 0.789
     - 0.824
     - 0.734
     - 0.809
     - 0.772
     - V
   * - source level, vdd - Vgs
     - 1.011
     - 0.976
     - 1.066
     - 0.991
     - 1.028
     - V

The two devices read alike at every corner, and the offset is zero without mismatch. For mismatch, each of the 30 samples of the offset row loads the kit's statistical model section at tt with its own fixed seed. The kit then gives each device instance a threshold shift drawn from a Gaussian whose sigma falls with the square root of its gate area, and leaves the process at tt.

.. list-table:: Offset over 30 mismatch samples at tt
   :header-rows: 1

   * - Quantity
     - Value
     - Unit
   * - sigma of Vgs(A) - Vgs(B), signed
     - 1.42
     - mV
   * - mean of Vgs(A) - Vgs(B), signed
     - -0.09
     - mV
   * - largest ``offset_mv``
     - 3.10
     - mV
   * - samples above the limit of 2.4 mV
     - 3
     -
   * - sigma of ``gm_a_ms``
     - 0.003
     - mS

The figures above were made on the schematic by ``signoff sim signoff/primitives.toml pair_nr --schematic``. The statistics of the signed offset were computed from the ``vgs_a_v`` and ``vgs_b_v`` lines of the 30 sample logs of that run.

The pair is signed off on its netlist extracted with wire resistance as well as capacitance (``parasitics = "rc"``), since about 2.2 ohm of wiring and contact resistance lies between each device's fingers and its source port, in series with 1/gm of about 34 ohm. ``signoff run signoff/primitives.toml`` gives these figures on that netlist.

.. list-table:: Figures on the extracted netlist
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``gm_a_ms``, ``gm_b_ms``
     - 27.44
     - 27.69
     - 28.03
     - 31.08
     - 24.94
     - mS
   * - ``vgs_a_v``, ``vgs_b_v``
     - 0.795
     - 0.832
     - 0.738
     - 0.815
     - 0.778
     - V

The source resistance lowers gm by about 7 % and raises Vgs by about 6 mV at every corner. Over the 30 mismatch samples at tt the largest ``offset_mv`` is 2.91 mV, and 2 samples lie above the limit. The extracted devices are single fingers of 5 um, and the kit scales both its corner shift and its mismatch with the width of each instance, so these figures, not the schematic's, are the ones signed off.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - ``pair_gm_a``, ``pair_gm_b``
     - gm of each device, every corner
     - 23.6 to 35.4 mS
     - the sizing study holds the macro for gm within +-20 % of the tt figure
   * - ``pair_vgs_a``, ``pair_vgs_b``
     - Vgs of each device, every corner
     - 0.30 to 0.85 V
     - the DAC's headroom above, the reach of the fine-tune varactors below
   * - ``pair_offset``
     - ``offset_mv``, every one of 30 samples at tt
     - at most 2.4 mV
     - the amplitude imbalance of 3 % allowed to the macro

The gm band is the schematic's tt figure of 29.5 mS with +-20 % on either side, the device alone as the sizing study sees it. On the extracted netlist cold lies 5 % above that figure and hot 15 % below it, the source resistance included.

With the gates at vdd, each source sits at vdd - Vgs. The macro is planned with the sources near 1.0 V at full current, which leaves the tail DAC about 0.7 V of headroom. A Vgs of at most 0.85 V keeps the sources at 0.95 V or more, so the DAC loses at most 50 mV of that headroom. The worst corner, ss, leaves 26 mV of margin on the schematic and 18 mV on the extracted netlist.

The fine-tune varactors have c0 on the outputs and c1 on vtune. For vtune from 0 to 1.8 V to carry V(c0) - V(c1) past both flat regions of the varactor, above +0.6 V and below -0.3 V, the outputs must lie between 0.6 V and 1.5 V. The upper end sets the lower limit of Vgs at 0.3 V. The lower end, a Vgs of 1.2 V, is already covered by the headroom limit.

In the macro both sources return to ct through the two halves of L1, whose DC resistance of a few ohms is small beside 1/gm of 34 ohms. The outputs therefore stay at one DC level, and an offset splits the tail current between the sides instead, by dI/I = (gm/Id) dVgs, with gm/Id = 12.6 /V at tt. The common-mode impedance at the outputs is taken equal to the differential one, as for two uncoupled halves, so each single-ended amplitude follows its side's current and the amplitude imbalance equals dI/I. The macro allows an imbalance of 3 % in every one of 30 mismatch samples. Giving that whole budget to the pair sets the offset limit at 0.03 / 12.6 /V = 2.4 mV, judged in every sample as the macro's rows are.

The offset row is missed, by 3 of the 30 samples on the schematic and 2 on the extracted netlist. The spread is set by the kit's threshold mismatch on 24 um2 of gate per device, and would fall only with a larger gate area, which the sizing of gm and C' fixes. The largest extracted sample, 2.91 mV, gives 3.7 % of imbalance by this derivation, and would stay within 3 % only if the common-mode impedance at both bands were at most 0.82 times the differential one. That ratio comes from the macro's tank and is not known until the sizing study is done.

Hand check of gm
~~~~~~~~~~~~~~~~

``tests/test_pair_bench.py`` runs the bench on the schematic at tt with the kit's models, then holds the source of device A at the bench's operating point with a voltage source and steps its gate by -2 mV, 0 and +2 mV. From the kit's operating point of each instance of device A it computes gm by hand, as the change of the summed drain current over the 4 mV change of Vgs, and compares it with the bench's figure and with the model's own gm.

.. list-table:: Device A at tt
   :header-rows: 1

   * - Quantity
     - Value
     - Unit
   * - bench, ``gm_a_ms``
     - 29.537
     - mS
   * - by hand, terminal Vgs
     - 29.537
     - mS
   * - model gm, summed over the instances
     - 29.988
     - mS
   * - model gm, degenerated by the kit's source resistance
     - 29.630
     - mS
   * - by hand, over the model's internal vgs
     - 29.894
     - mS
   * - threshold, vth
     - 0.708
     - V
   * - overdrive, vgs - vth
     - 80
     - mV
   * - gm/Id
     - 12.57
     - /V

The model's gm refers to its internal vgs, which lies about 1 mV below the terminal Vgs because of the source resistance that the kit adds to each instance. That resistance lowers the terminal gm by 1.5 %, and the model's gm degenerated by it agrees with the bench within 0.4 %. The test requires the hand and bench figures to agree within 0.5 %, the internal hand figure and the model's gm within 1 %, and the bench and the model's gm within 3 %, so a factor of two fails. It also runs the bench on copies of the cell with one side at half width, in both orders, and checks that each gm figure matches the model's gm of its own side's instances, so exchanged meters fail. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_pair_bench.py``.

Varactors and MIM banks
-----------------------

The capacitive primitives come from two generators. ``venro.layout.varactor`` draws ``varactor_array`` and the macro's varactors ``cv_pair`` and ``cb_varactor``, and ``venro.layout.mim`` draws ``mim_bank`` and the macro's banks ``coarse_bank`` and ``cn_mim``.

Varactor array
~~~~~~~~~~~~~~

Each finger is a ``sky130_fd_pr__cap_var_lvt``, a poly gate (c0) across n-tap diffusion in n-well, whose well is c1 and whose third terminal is the substrate. The fingers stand in one row as two halves, A and B, in the order A B B A repeated, which puts both halves' centroids on the middle of the row for any even number of fingers per half. One dummy finger at each end has its gate on the well of half A, so both sides of LVS keep it as a varactor with c0 and c1 joined. The four terminal nets are parameters of the cell. Halves whose wells are one net share one n-well, and otherwise each run of fingers of one half has an n-well of its own, 1.27 um from the next.

Every gate is contacted at both ends, since the kit's model takes its gate resistance to be that of a gate fed from both ends. At the top, the gates of A meet a metal2 bus over their contacts and the gates of B rise past it to a second bus beyond, and at the bottom the roles are exchanged. A metal3 column at the left end of the row joins the two buses of A, and one at the right end joins those of B. The two gate buses on each side are 0.8 um apart, because they run along the whole row. The well contacts between the gates run in metal1 to a well bus above and below the row. A p-tap ring around the row ties the substrate.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - ``varactor_array``
     - Limit
   * - ``width``, ``length`` of a finger
     - 10 um, 0.5 um
     - at least 1.0 um and 0.18 um
   * - ``fingers`` per half
     - 4
     - even, at least 2
   * - ``dummies`` at each end
     - 1
     - at least 1
   * - ``c0a``, ``c1a``, ``c0b``, ``c1b``
     - the nets of the gate and the well of each half
     - the gates apart from each other and from the wells

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports in order
     - Connection
   * - ``varactor_array``
     - ``c0a c0b c1a c1b sub``
     - gates of A and B, wells of A and B, substrate
   * - ``cv_pair``
     - ``outp outn vtune sub``
     - gates of the two sides, both wells, substrate
   * - ``cb_varactor``
     - ``gp gn cbp cbn band sub``
     - bottom plates of the DC blocks, the varactor gates with the blocks' top plates, both wells, substrate

``cv_pair`` holds the fine-tune varactors, one half a side, with the gates on the outputs and the shared well on ``vtune``. ``cb_varactor`` holds the band-select varactors in the same way with the well on ``band``, and a fixed MIM bank on each side as the DC block. A block's bottom plate goes to the gate of its side, so that its larger capacitance to the substrate adds to the gate node rather than lying beside the varactor, where it would narrow the tuning ratio. Its top plate joins the metal3 column of its half.

MIM banks
~~~~~~~~~

A bank holds 2^n - 1 units of ``sky130_fd_pr__cap_mim_m3_1`` in one row. Bit n owns 2^n of them, with the LSB in the middle and every other bit spread evenly about it, so that each branch is centred on the row. A ring of dummy units surrounds the row, and each dummy's bottom plate is joined to its top plate by a via3 beyond its outer side and lies on the top plate's net, so that LVS drops it. A metal4 strip runs down each column over the top plates and meets a band above the row. Each active unit's bottom plate leaves by a metal3 tab in the 3.2 um gap to its right, which keeps the 1.34 um that unrelated metal3 needs from the next MIM and the 1.2 um between plates, and reaches a metal2 bus of its branch below the row.

In a switched bank, each branch has one ``sky130_fd_pr__nfet_01v8`` from its bus to ground, with its gate on the bit's pin and its source and body on ``vss`` through a p-tap ring around the bank. The LSB switch has ``switch_fingers`` fingers, and each bit above it has twice the fingers of the one below, so every branch has the same Q. A fixed bank leaves the switches and the ring out and joins all bottom plates on one bus, the port ``bot``.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports in order
     - Connection
   * - ``mim_bank``, ``coarse_bank``
     - ``top b0 b1 vss``
     - top plates, switch gates of bits 0 and 1, switch sources and the substrate
   * - ``cn_mim``
     - ``top bot``
     - top and bottom plates

A unit must be at least 2 um on a side, the minimum of Magic's device generator for this MIM, and a bank needs at least one bit.

Sizes
~~~~~

The macro's cells take their sizes from the sizing study's table, which ``library.py`` reads. The figures below were made from a table marked provisional. ``library.mim_side`` turns each capacitance into the side of a square unit with the kit's typical model, 2.0 fF/um2 and 0.19 fF/um of edge after each side shrinks by 0.025 um. ``tests/test_layout_caps_sizing.py`` compares the cells with the table, and the kit's model in ngspice with each part, within 1 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Part of the sizing
     - Drawn
   * - ``cv_pair``
     - ``Cv_fingers`` = 90
     - 90 fingers a side of 10 um by 0.5 um
   * - ``cb_varactor``
     - ``Cb_fingers`` = 4, ``Cdc`` = 1.896 pF
     - 4 fingers a side, and a block of three units of 17.61 um a side
   * - ``coarse_bank``
     - ``Cstep`` = 29.74 fF
     - units of 3.70 um, two bits, LSB switch of 6 fingers of 5 um
   * - ``cn_mim``
     - ``Cn`` = 259.7 fF
     - one unit of 11.23 um
   * - ``mim_bank``
     - none
     - units of 10 um, two bits, LSB switch of 28 fingers of 5 um

Switches
~~~~~~~~

A switched branch must keep a Q of 1/(w Ron C) of at least 40 at 2.6 GHz. The device table gives no on-resistance, so Ron comes from an ngspice operating point of the LSB switch as drawn, with its gate at vdd and 10 mV across it, at each corner of the limits file. C is the unit at the kit's section ``hh``, which pairs typical transistors with the highest MIM capacitance. Two fingers fewer miss the bar in both banks.

.. list-table:: LSB switch
   :header-rows: 1

   * - Bank
     - Ron at tt, ss, ff, cold, hot
     - Unit at tt, hh
     - Q, worst
     - Q at tt
     - Q, worst, two fingers fewer
   * - ``coarse_bank``
     - 25.57, 27.87, 23.02, 20.00, 29.86 ohm
     - 29.65, 34.71 fF
     - 59.1
     - 80.8
     - 39.4
   * - ``mim_bank``
     - 5.48, 5.97, 4.93, 4.29, 6.40 ohm
     - 206.05, 234.06 fF
     - 40.9
     - 54.2
     - 38.0

These figures were printed by ``.venv/bin/python -m pytest -s tests/test_layout_caps_switch.py``.

Sign-off
~~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml --only drc,lvs,pex,rebuilt,faults`` with the six cells added to the library's list. LVS matches all six. The kit's KLayout deck finds nothing in any of them, and Magic's full rules find nothing in the banks.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - ``varactor_array``
     - 346.85 um2
     - 48.41 fF
   * - ``cv_pair``
     - 3459.29 um2
     - 569.96 fF
   * - ``cb_varactor``
     - 3324.62 um2
     - 268.28 fF
   * - ``mim_bank``
     - 2955.87 um2
     - 194.85 fF
   * - ``coarse_bank``
     - 890.10 um2
     - 51.91 fF
   * - ``cn_mim``
     - 196.96 um2
     - 18.78 fF

Magic's full rules mark every varactor gate with licon.16, as a tap that holds no contact of its own. The gate of a ``cap_var_lvt`` can hold none, since the contacts must stay 0.25 um from it, and a varactor drawn by the kit's own device generator gets the same marker on each gate. These rows stay open in ``signoff/pending`` as faults of the tool. In their place ``tests/test_layout_caps_drc.py`` draws the three varactor cells, runs Magic's full rules on them and requires licon.16 to be the only rule marked and its markers to cover exactly the varactor gates, so that any other violation fails.

The extracted netlist of ``cn_mim`` holds 11.7 fF between the plates beside the 260 fF unit, and that of ``cb_varactor`` 83.7 fF beside each 1.9 pF DC block. This is close to what the 84 aF/um2 of metal4 over metal3 in Magic's extraction rules gives for the MIM's area, so Magic counts the metal4 over each MIM on top of the kit's model, by about 4 %. The extracted ``cv_pair`` also holds 35.6 fF from outp to outn and 118 fF from each output to ``vtune``, which lie in parallel with the varactors.

The planted fault ``varactor_spacing`` patches the varactor generator to keep its well contacts 0.20 um from the gates. Built into ``cb_varactor``, it fails DRC with 870 markers of licon.10 in Magic's full rules.
