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

The macro's cells take their sizes from the sizing study's table, which ``library.py`` reads. The cells are now drawn from the chosen sizing of ``doc/sizing.rst``, while the figures below were made from an earlier table marked provisional. ``library.mim_side`` turns each capacitance into the side of a square unit with the kit's typical model, 2.0 fF/um2 on the drawn sides each grown by 0.15 um. ``tests/test_layout_caps_sizing.py`` compares the cells with the table, and the kit's model in ngspice with each part, within 1 %.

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

Capacitive cells: characterisation
----------------------------------

The figures and limits on this page were made for the cells of the provisional sizing table. The cells were then redrawn from the chosen sizing, and the limits in ``signoff/primitives.toml`` were derived again from it by the same rules, as ``tests/test_caps_bench_limits.py`` requires. The figures of the redrawn cells against those limits are the ones printed by ``signoff run signoff/primitives.toml``, and each missed row stands in ``signoff/pending`` with its worst figure.

Each capacitive cell has a bench of its own, ``benches/caps_CELL.sp``, which ``signoff`` runs on the extracted netlist at the five corners. Every bench is an AC run. A capacitance is the imaginary part of the admittance at a port over the angular frequency at 10 MHz, the frequency of the device table, and a Q is the imaginary part over the real part, at 2 GHz for the varactors and at 2.6 GHz for the banks.

Benches
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench
     - Bias
     - Figures
   * - ``varactor_array``
     - c0 of both halves at vdd with c1 at 0 V for Cmax, c0 at 0 V with c1 at vdd for Cmin
     - ``cmax_ff``, ``cmin_ff``, ``ratio``, ``cmax_fingers``, ``cmin_fingers``, ``qmax``, ``qmin``, ``qmax_rel``, ``qmin_rel``
   * - ``cv_pair``
     - outputs at 1.0 V with vtune at 0 V and at vdd, and the two flat states as for ``varactor_array``
     - ``vtune0_ff``, ``vtune18_ff``, ``cmax_ff``, ``cmin_ff``, ``ratio``, the same four capacitances in fingers, ``qmax``, ``qmin``, ``qmax_rel``, ``qmin_rel``
   * - ``cb_varactor``
     - gp and gn at vdd, cbp and cbn at vdd/2 through 1 Gohm, band at 0 V for the low band and at vdd for the high band
     - ``low_ff``, ``high_ff``, ``ratio``, ``low_fingers``, ``high_fingers``, ``qlow``, ``qhigh``, ``qlow_rel``, ``qhigh_rel``
   * - ``mim_bank``, ``coarse_bank``
     - one bank at each code, top driven, vss at ground, each bit pin at 0 V or vdd
     - ``c00_ff``, ``c01_ff``, ``c10_ff``, ``c11_ff``, ``step_min_ff``, ``step_max_ff``, ``q_on``
   * - ``cn_mim``
     - top driven, bot held at ground through a meter
     - ``cn_ff``

The two sides of a varactor cell are driven together in antiphase, as the tank drives them, so that a capacitance between the sides counts twice, as it does in the per-side model of the sizing study. Each figure is printed for the first side (half A, outp or gp) and then for the second under one name, and a row judges both values. The sides of every cell read alike within 0.3 %.

Beside the cell, each varactor bench holds one kit finger of 10 um by 0.5 um at each bias, with c1 at the cell's well potential. A figure in ``fingers`` is the cell's capacitance over that finger's, and a ``_rel`` figure is the cell's Q over the finger's. The corner's own C-V and Q drop out of these figures, so that one limit serves every corner. In these units the sizing study assumed N fingers for ``cv_pair`` and ``varactor_array``, and N Cdc / (Cdc + N Cf) for ``cb_varactor``, where N fingers of capacitance Cf stand behind the DC block Cdc.

In ``cb_varactor`` the 1 Gohm resistors stand in for Rg, which is not drawn yet. The Cb figures are the series values seen from the gates, with the band pin and the substrate at AC ground.

In the banks, the steps are the differences between neighbouring codes, ``step_min_ff`` and ``step_max_ff`` are the least and the greatest of the three, and ``q_on`` is the Q at code 11. ``cn_ff`` is read from the current that returns through the bottom plate, which leaves out each plate's capacitance to the substrate.

Figures
~~~~~~~

The tables give the first side of each varactor cell. These figures were printed by ``signoff sim signoff/primitives.toml varactor_array cv_pair cb_varactor mim_bank coarse_bank cn_mim --samples 0`` on the extracted netlists.

.. list-table:: ``varactor_array``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``cmax_ff``
     - 186.9
     - 170.9
     - 202.6
     - 186.9
     - 186.9
     - fF
   * - ``cmin_ff``
     - 44.11
     - 41.35
     - 47.00
     - 44.11
     - 44.11
     - fF
   * - ``ratio``
     - 4.237
     - 4.134
     - 4.311
     - 4.237
     - 4.237
     -
   * - ``cmax_fingers``, ``cmin_fingers``
     - 4.320, 5.827
     - 4.352, 6.010
     - 4.293, 5.668
     - 4.320, 5.827
     - 4.320, 5.827
     - fingers
   * - ``qmax``, ``qmin``
     - 6.765, 58.22
     - 7.398, 65.51
     - 6.237, 52.09
     - 8.479, 73.03
     - 5.759, 49.53
     -
   * - ``qmax_rel``, ``qmin_rel``
     - 1.082, 1.457
     - 1.090, 1.503
     - 1.075, 1.417
     - 1.081, 1.457
     - 1.083, 1.457
     -

.. list-table:: ``cv_pair``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``vtune0_ff``, ``vtune18_ff``
     - 4099, 891.4
     - 3735, 829.4
     - 4456, 956.6
     - 4099, 891.4
     - 4099, 891.4
     - fF
   * - ``cmax_ff``, ``cmin_ff``
     - 4103, 891.3
     - 3745, 829.3
     - 4458, 956.4
     - 4103, 891.3
     - 4103, 891.3
     - fF
   * - ``ratio``
     - 4.603
     - 4.515
     - 4.661
     - 4.603
     - 4.603
     -
   * - ``vtune0_fingers``, ``vtune18_fingers``
     - 94.86, 117.8
     - 95.36, 120.5
     - 94.45, 115.3
     - 94.86, 117.8
     - 94.86, 117.8
     - fingers
   * - ``qmax``, ``qmin``
     - 6.598, 52.29
     - 7.200, 58.39
     - 6.095, 47.11
     - 8.273, 65.59
     - 5.616, 44.48
     -
   * - ``qmax_rel``, ``qmin_rel``
     - 1.055, 1.309
     - 1.061, 1.340
     - 1.051, 1.282
     - 1.055, 1.309
     - 1.056, 1.309
     -

In the flat states ``cmax_fingers`` and ``cmin_fingers`` of ``cv_pair`` lie within 0.02 % of ``vtune0_fingers`` and ``vtune18_fingers``.

.. list-table:: ``cb_varactor``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``low_ff``, ``high_ff``
     - 199.7, 73.19
     - 185.8, 70.57
     - 212.9, 75.94
     - 199.7, 73.19
     - 199.7, 73.19
     - fF
   * - ``ratio``
     - 2.729
     - 2.634
     - 2.804
     - 2.729
     - 2.729
     -
   * - ``low_fingers``, ``high_fingers``
     - 4.628, 9.669
     - 4.764, 10.26
     - 4.516, 9.157
     - 4.628, 9.669
     - 4.628, 9.669
     - fingers
   * - ``qlow``, ``qhigh``
     - 6.937, 101.5
     - 7.026, 117.2
     - 6.798, 88.72
     - 8.677, 127.4
     - 5.918, 86.39
     -
   * - ``qlow_rel``, ``qhigh_rel``
     - 1.404, 2.541
     - 1.424, 2.688
     - 1.389, 2.414
     - 1.400, 2.541
     - 1.408, 2.542
     -

.. list-table:: MIM banks and ``cn_mim``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``coarse_bank`` ``c00_ff`` to ``c11_ff``
     - 58.83, 77.20, 94.67, 111.2
     - 61.12, 78.66, 95.35, 111.2
     - 58.35, 76.89, 94.52, 111.2
     - 58.90, 77.24, 94.69, 111.2
     - 58.73, 77.14, 94.64, 111.2
     - fF
   * - ``coarse_bank`` ``step_min_ff``, ``step_max_ff``
     - 16.55, 18.37
     - 15.87, 17.53
     - 16.69, 18.54
     - 16.53, 18.34
     - 16.58, 18.40
     - fF
   * - ``coarse_bank`` ``q_on``
     - 85.76
     - 78.69
     - 95.19
     - 111.0
     - 73.04
     -
   * - ``mim_bank`` ``c00_ff`` to ``c11_ff``
     - 282.8, 422.2, 563.6, 697.8
     - 295.6, 432.0, 566.3, 697.8
     - 272.3, 415.2, 560.5, 697.8
     - 281.0, 422.5, 561.6, 697.8
     - 285.6, 421.8, 566.8, 697.8
     - fF
   * - ``mim_bank`` ``step_min_ff``, ``step_max_ff``
     - 134.2, 141.5
     - 131.5, 136.5
     - 137.3, 145.3
     - 136.2, 141.5
     - 131.0, 145.0
     - fF
   * - ``mim_bank`` ``q_on``
     - 55.11
     - 50.56
     - 61.17
     - 71.36
     - 46.93
     -
   * - ``cn_mim`` ``cn_ff``
     - 270.7
     - 270.7
     - 270.7
     - 270.7
     - 270.7
     - fF

The kit's C-V has no temperature term, so cold and hot repeat the capacitances of tt, and its five corners keep the MIM at its typical value. The cells are extracted with capacitance only. Their wiring adds capacitance in parallel but no resistance, so every extracted Q lies above that of the kit finger.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - ``cv_vtune0``, ``cv_vtune18``, ``cv_cmax``, ``cv_cmin``
     - Cv of each side in fingers
     - 80.1 to 99.9
     - 90 fingers of the sizing, +-11 %
   * - ``cv_ratio``
     - Cmax/Cmin of each side
     - at least 4.59
     - the least ratio that the Cv band leaves
   * - ``cv_qmax``, ``cv_qmin``
     - Q over the kit finger's
     - at least 0.99
     - half of the growth margin
   * - ``cb_low``
     - Cb of each side, band at 0 V, in fingers
     - 3.15 to 4.18
     - the sizing's Cb, +-15 %
   * - ``cb_high``
     - Cb of each side, band at vdd, in fingers
     - 3.36 to 4.52
     - the sizing's Cb, +-15 %
   * - ``cb_ratio``
     - Cb with band at 0 V over Cb with band at vdd
     - at least 3.93
     - the least ratio that the Cb band leaves
   * - ``cb_qlow``, ``cb_qhigh``
     - Q over the kit finger's
     - at least 1.08, 1.00
     - half of the growth margin, raised by the DC block
   * - ``coarse_step_min``, ``coarse_step_max``
     - least and greatest step
     - 26.5 to 33.0 fF
     - Cstep of 29.74 fF, +-11 %
   * - ``coarse_q_on``
     - Q at code 11
     - at least 2.28
     - half of the growth margin
   * - ``cn_cap``
     - ``cn_ff``
     - 233.8 to 285.6 fF
     - Cn of 259.7 fF, +-10 %
   * - ``array_cmax``, ``array_cmin``
     - each half in fingers
     - 3.56 to 4.44
     - 4 fingers, +-11 %, as for ``cv_pair``
   * - ``array_ratio``, ``array_qmax``, ``array_qmin``
     - as for ``cv_pair``
     - at least 4.59, 0.99, 0.99
     - as for ``cv_pair``
   * - ``bank_step_min``, ``bank_step_max``
     - least and greatest step
     - 183.4 to 228.7 fF
     - the kit's 10 um unit of 206.0 fF, +-11 %
   * - ``bank_q_on``
     - Q at code 11
     - at least 2.28
     - as for ``coarse_bank``

The sizing study solves the macro with the kit's C-V at each corner and holds its rules at the kit's MIM sections ll and hh, so each band is centred on the value that the study assumed at the corner. The architecture names the spreads that a sizing must stand, gm +-20 %, C' +-10 %, Cb +-15 % and MIM +-11 %, and the gm limits of ``pair_nr`` already use the first of them. The steps of the banks are MIM and take +-11 %. Cn is the larger part of C' = Cgs + Cn, so Cn within +-10 % keeps C' within +-10 % whatever Cgs does. Cv lies across the tank beside C1, whose MIM takes +-11 %, and the sizing gives Cv no tolerance of its own, so Cv takes +-11 % as well. The library instances ``varactor_array`` and ``mim_bank`` are held to the kit's value of their own fingers and units with the bands of their macro counterparts. The band of ``cb_varactor`` in fingers differs slightly between corners through the block, and the rows take the band that lies inside that of every corner.

The ratio rows take Cmax at the bottom of its band over Cmin at the top of its band. For Cv this is (1 - 0.11)/(1 + 0.11) times the kit's flat ratio, 4.59 from the 5.715 of tt. For Cb it is (1 - 0.15)/(1 + 0.15) times the sizing's series ratio, 3.93 from the 5.314 of ss. The band plan was solved with the sizing's Cb in both states, so the band switch needs at least this ratio. A lower limit must hold at every corner, so each row takes the greatest value over the corners.

The sizing study gives no Q of its own, but its lossy model carries the series resistance of each varactor from the kit's Q at 2 GHz, and its growth margin bounds how far that Q may fall. ``tests/test_caps_bench_limits.py`` solves the roots of the lossy model with the Q of every varactor scaled by one factor, and with the loss of the switched bank added across the tank as a conductance of w n Cstep / Q at code n and 2.6 GHz, which overstates it in the low band. The varactors and the bank each take half of the margin above 40 per us. Each need is the value that brings the least growth of the corner down to 40 per us plus half its margin.

.. list-table:: Q needs from the lossy model
   :header-rows: 1

   * - Corner
     - Least growth at the kit's values
     - Varactor Q over the kit's
     - Bank Q
   * - tt
     - 226.8 per us
     - 0.867
     - 0.36
   * - ss
     - 350.6 per us
     - 0.793
     - 0.25
   * - ff
     - 125.0 per us
     - 0.939
     - 0.70
   * - cold
     - 437.1 per us
     - 0.720
     - 0.17
   * - hot
     - 63.5 per us
     - 0.984
     - 2.27

The rows take hot, where the margin is least, rounded up to 0.99 and 2.28. With the varactors at 0.99 of the kit's Q and the bank at a Q of 2.28 together, the selected root still grows at 44.6 per us at hot and at 107 per us or more at the other corners. A group of fingers of capacitance Cv behind a lossless block Cdc has (1 + Cv/Cdc) times the Q of its fingers, so the Q rows of ``cb_varactor`` ask 1.08 with band at 0 V and 1.00 with band at vdd. The bank needs little Q because its 89 fF at code 11 is small beside the 2.24 pF of C1 and the Cv on the same node. Its switches were sized for a Q of 40 at 2.6 GHz, which the growth margin does not ask for. These needs, the bands in their derived form and the joint growth were printed by ``.venv/bin/python -m pytest -s tests/test_caps_bench_limits.py``, which also fails when a row of ``signoff/primitives.toml`` no longer holds its derived limit, as when the sizing table changes.

Missed rows
~~~~~~~~~~~

The extracted cells miss twelve rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Limit
   * - ``cv_vtune18``, ``cv_cmin``
     - 115.3 fingers at ff
     - at most 99.9
   * - ``cv_ratio``
     - 4.515 at ss, met at the other corners
     - at least 4.59
   * - ``cb_low``
     - 4.514 fingers at ff
     - at most 4.18
   * - ``cb_high``
     - 9.150 fingers at ff
     - at most 4.52
   * - ``cb_ratio``
     - 2.805 at ff
     - at least 3.93
   * - ``coarse_step_min``, ``coarse_step_max``
     - 16.69 fF and 18.54 fF at ff
     - at least 26.5 fF
   * - ``array_cmin``
     - 5.653 fingers at ff
     - at most 4.44
   * - ``array_ratio``
     - 4.320 at ff
     - at least 4.59
   * - ``bank_step_min``, ``bank_step_max``
     - 137.3 fF and 145.3 fF at ff
     - at least 183.4 fF

The varactor rows are missed through wiring capacitance that does not change with the bias. ``cv_pair`` carries about 210 fF a side beside its 90 fingers, most of it the 118 fF from each output to ``vtune`` and twice the 35.6 fF between the outputs. That is 5 % at Cmax but 31 % at Cmin. ``varactor_array`` carries about 14 fF a half beside 30 fF of fingers at Cmin.

``cb_varactor`` holds only 4 fingers a side, 30 fF at its high-band state, and the fixed capacitance around them is as large. Behind the block, cbp carries 9.4 fF to the substrate, 6.1 fF to ``band`` and 2.0 fF to cbn, which counts twice. On the gate side, the bottom plate of the block carries 24.6 fF to the substrate, in parallel with the whole series value. Cb therefore reads 73.2 fF against the 29.8 fF of the sizing with band at vdd, and 199.7 fF against 158.2 fF with band at 0 V.

The steps of the banks are missed through the switches that are off. An off branch still holds its units in series with the drain capacitance of its switch, so ``coarse_bank`` holds 58.8 fF at code 00 and steps of 16.5 fF to 18.5 fF against the Cstep of 29.74 fF. Its schematic alone gives 29.5 fF at code 00 and steps of 18.4 fF to 20.5 fF at tt (``signoff sim signoff/primitives.toml coarse_bank --schematic --samples 0 --corner tt``), so most of the loss comes from the switch's own junction and the rest from the wiring. ``mim_bank`` loses a quarter of its 206 fF step in the same way, 158.5 fF on its schematic. The capacitance at code 00 is also fixed capacitance on the tank node, which the sizing's C1_mim does not hold yet.

Checks against the kit
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_caps_bench.py`` runs each bench at tt on the cell's schematic and compares it with a plain AC run on one kit finger, with c1 and b at ground, and with the kit's MIM model, 2.0 fF/um2 on the drawn sides each grown by 0.15 um, as read from the kit's nominal parameters. The model has no separate edge term. The schematic and the hand figures agree within 0.1 %, so a factor of two fails.

.. list-table:: Bench against the kit at tt
   :header-rows: 1

   * - Quantity
     - Bench
     - Kit
     - Netlist
   * - ``cv_pair`` ``vtune0_ff``
     - 3889.32 fF
     - 3889.32 fF, 90 fingers at +1.0 V
     - schematic
   * - ``cb_varactor`` ``low_ff``, ``high_ff``
     - 158.180 fF, 29.801 fF
     - 158.180 fF, 29.801 fF, 4 fingers at +-0.9 V behind 3 units of 17.61 um
     - schematic
   * - ``cn_mim`` ``cn_ff``
     - 259.009 fF
     - 259.009 fF, 11.38 um by 11.38 um
     - schematic
   * - ``mim_bank``, ``coarse_bank`` ``c11_ff``
     - 618.135 fF, 88.935 fF
     - 618.135 fF, 88.935 fF, 3 units each
     - schematic
   * - ``varactor_array`` ``cmax_ff``
     - 186.86 fF
     - 173.03 fF, 4 fingers at +1.8 V
     - extracted
   * - ``cn_mim`` ``cn_ff``
     - 270.75 fF
     - 259.01 fF
     - extracted

The test also extracts ``varactor_array`` and ``cn_mim`` from ``build/gds`` with ``signoff extract`` into a temporary folder and requires their figures within 15 % of the kit's. The 4.5 % of ``cn_mim`` is the metal4 over the MIM that Magic counts on top of the kit's model. The post-processing in the decks is checked on stand-in cells. Banks of ideal capacitors and gate-set resistors, with a capacitor between their branches so that no two steps are alike, put the least and the greatest step at each position in turn and give the Q at code 11 by nodal analysis. Varactor cells of 2 and 3 kit fingers a side, in both orders, check that each side is printed in its place, and a capacitor between the sides checks that it counts twice. A bank with no loss, a missing cell and a garbled cell each make ngspice fail, and no figure is printed. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_caps_bench.py``.
