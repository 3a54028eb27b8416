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

The capacitive primitives come from two generators. ``venro.layout.varactor`` draws ``varactor_array`` and the macro's varactors ``cv_pair`` and ``cb_varactor``, and ``venro.layout.mim`` draws ``mim_bank`` and the macro's ``cn_mim``. The band switch will be drawn with the bank generator of ``mim_bank``.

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
   * - ``mim_bank``
     - ``top b0 b1 vss``
     - top plates, switch gates of bits 0 and 1, switch sources and the substrate
   * - ``cn_mim``
     - ``top bot``
     - top and bottom plates

A unit must be at least 2 um on a side, the minimum of Magic's device generator for this MIM, and a bank needs at least one bit.

Sizes
~~~~~

The macro's cells are drawn from the chosen sizing of ``doc/sizing.rst``, the band-switched variant in ``venro/analysis/data/sizing.toml``, which ``library.py`` reads. ``library.mim_side`` turns each capacitance into the side of a square unit with the kit's typical model, 2.0 fF/um2 on the drawn sides each grown by 0.15 um, and refuses a unit outside the 2 um to 30 um that the kit's Magic generator draws. ``tests/test_layout_caps_sizing.py`` compares the cells with the table, and the kit's model in ngspice with each part, within 1 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Part of the sizing
     - Drawn
   * - ``cv_pair``
     - ``Cv_fingers`` = 30
     - 30 fingers a side of 10 um by 0.5 um
   * - ``cb_varactor``
     - ``Cb_fingers`` = 4, ``Cdc`` = 1.325 pF
     - 4 fingers a side, and a block of three units of 14.71 um a side
   * - ``cn_mim``
     - ``Cn`` = 364.5 fF
     - one unit of 13.35 um
   * - ``mim_bank``
     - none
     - units of 10 um, two bits, LSB switch of 28 fingers of 5 um

The coarse bank of the earlier plan is gone from the sizing, and with it the cell ``coarse_bank``.

Switches
~~~~~~~~

A switched branch of ``mim_bank`` must keep a Q of 1/(w Ron C) of at least 40 at 2.6 GHz. The device table gives no on-resistance, so Ron comes from an ngspice operating point of the LSB switch as drawn, with its gate at vdd and 10 mV across it, at each corner of the limits file. C is the unit at the kit's section ``hh``, which pairs typical transistors with the highest MIM capacitance. Two fingers fewer miss the bar.

.. list-table:: LSB switch
   :header-rows: 1

   * - Bank
     - Ron at tt, ss, ff, cold, hot
     - Unit at tt, hh
     - Q, worst
     - Q at tt
     - Q, worst, two fingers fewer
   * - ``mim_bank``
     - 5.48, 5.97, 4.93, 4.29, 6.40 ohm
     - 206.05, 234.06 fF
     - 40.9
     - 54.2
     - 38.0

These figures were printed by ``.venv/bin/python -m pytest -s tests/test_layout_caps_switch.py``.

Sign-off
~~~~~~~~

The figures below come from ``signoff run signoff/primitives.toml``. LVS matches all five capacitive cells, and Magic's full rules find nothing in ``mim_bank`` and ``cn_mim``. The wiring capacitance is the sum of the capacitors that Magic's extraction adds beside the kit's devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - ``varactor_array``
     - 346.85 um2
     - 48.41 fF
   * - ``cv_pair``
     - 1201.7 um2
     - 198.18 fF
   * - ``cb_varactor``
     - 2555.9 um2
     - 206.41 fF
   * - ``mim_bank``
     - 2955.9 um2
     - 194.85 fF
   * - ``cn_mim``
     - 261.06 um2
     - 24.88 fF

Magic's full rules mark every varactor gate with licon.16, as a tap that holds no contact of its own. The gate of a ``cap_var_lvt`` can hold none, since the contacts must stay 0.25 um from it, and a varactor drawn by the kit's own device generator gets the same marker on each gate. These rows stay open in ``signoff/pending`` as faults of the tool. In their place ``tests/test_layout_caps_drc.py`` draws the three varactor cells, runs Magic's full rules on them and requires licon.16 to be the only rule marked and its markers to cover exactly the varactor gates, so that any other violation fails.

The extracted netlist of ``cn_mim`` holds 16.3 fF between the plates beside the 364.5 fF unit, and that of ``cb_varactor`` 59.3 fF beside each 1.325 pF DC block. This is close to what the 84 aF/um2 of metal4 over metal3 in Magic's extraction rules gives for the MIM's area, so Magic counts the metal4 over each MIM on top of the kit's model, by about 4.5 %. The extracted ``cv_pair`` also holds 12.2 fF from outp to outn and 39.9 fF from each output to ``vtune``, which lie in parallel with the varactors.

The planted fault ``varactor_spacing`` patches the varactor generator to keep its well contacts 0.20 um from the gates. Built into ``cb_varactor``, it fails DRC with 870 markers of licon.10 in Magic's full rules.

Capacitive cells: characterisation
----------------------------------

The cells are drawn from the chosen sizing, and the limits in ``signoff/primitives.toml`` are derived from the same sizing, as ``tests/test_caps_bench_limits.py`` requires. Each missed row stands in ``signoff/pending`` with its worst figure.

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
   * - ``mim_bank``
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

The tables give the first side of each varactor cell. These figures were printed on the extracted netlists by ``signoff run signoff/primitives.toml``, in the bench logs under ``build/signoff/primitives/spec`` and in its ``table.md``.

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
     - 1369, 299.2
     - 1247, 278.5
     - 1487, 320.9
     - 1369, 299.2
     - 1369, 299.2
     - fF
   * - ``cmax_ff``, ``cmin_ff``
     - 1370, 299.1
     - 1250, 278.5
     - 1488, 320.8
     - 1370, 299.1
     - 1370, 299.1
     - fF
   * - ``ratio``
     - 4.579
     - 4.490
     - 4.638
     - 4.579
     - 4.579
     -
   * - ``vtune0_fingers``, ``vtune18_fingers``
     - 31.67, 39.52
     - 31.84, 40.47
     - 31.53, 38.69
     - 31.67, 39.52
     - 31.67, 39.52
     - fingers
   * - ``qmax``, ``qmin``
     - 6.608, 52.65
     - 7.212, 58.82
     - 6.103, 47.41
     - 8.285, 66.04
     - 5.624, 44.79
     -
   * - ``qmax_rel``, ``qmin_rel``
     - 1.057, 1.318
     - 1.062, 1.349
     - 1.052, 1.290
     - 1.056, 1.317
     - 1.058, 1.318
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
     - 187.1, 66.29
     - 174.2, 63.72
     - 199.3, 68.99
     - 187.1, 66.29
     - 187.1, 66.29
     - fF
   * - ``ratio``
     - 2.822
     - 2.734
     - 2.889
     - 2.822
     - 2.822
     -
   * - ``low_fingers``, ``high_fingers``
     - 4.336, 8.758
     - 4.465, 9.261
     - 4.228, 8.319
     - 4.336, 8.758
     - 4.336, 8.758
     - fingers
   * - ``qlow``, ``qhigh``
     - 6.983, 93.77
     - 7.034, 107.8
     - 6.877, 82.27
     - 8.739, 117.6
     - 5.955, 79.78
     -
   * - ``qlow_rel``, ``qhigh_rel``
     - 1.413, 2.347
     - 1.426, 2.472
     - 1.405, 2.238
     - 1.410, 2.347
     - 1.417, 2.347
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
     - 380.8
     - 380.8
     - 380.8
     - 380.8
     - 380.8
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
     - 26.7 to 33.3
     - 30 fingers of the sizing, +-11 %
   * - ``cv_ratio``
     - Cmax/Cmin of each side
     - at least 4.583
     - the least ratio that the Cv band leaves
   * - ``cv_qmax``, ``cv_qmin``
     - Q over the kit finger's
     - at least 0.9995
     - half of the growth margin
   * - ``cb_low``
     - Cb of each side, band at 0 V, in fingers
     - 3.042 to 4.026
     - the sizing's Cb, +-15 %
   * - ``cb_high``
     - Cb of each side, band at vdd, in fingers
     - 3.331 to 4.487
     - the sizing's Cb, +-15 %
   * - ``cb_ratio``
     - Cb with band at 0 V over Cb with band at vdd
     - at least 3.827
     - the least ratio that the Cb band leaves
   * - ``cb_qlow``, ``cb_qhigh``
     - Q over the kit finger's
     - at least 1.13, 1.023
     - half of the growth margin, raised by the DC block
   * - ``cn_cap``
     - ``cn_ff``
     - 328.1 to 400.9 fF
     - Cn of 364.5 fF, +-10 %
   * - ``array_cmax``, ``array_cmin``
     - each half in fingers
     - 3.56 to 4.44
     - 4 fingers, +-11 %, as for ``cv_pair``
   * - ``array_ratio``, ``array_qmax``, ``array_qmin``
     - as for ``cv_pair``
     - at least 4.583, 0.9995, 0.9995
     - as for ``cv_pair``
   * - ``bank_step_min``, ``bank_step_max``
     - least and greatest step
     - 183.4 to 228.7 fF
     - the kit's 10 um unit of 206.0 fF, +-11 %
   * - ``bank_q_on``
     - Q at code 11
     - at least 4.057
     - half of the growth margin, as the band switch's Q

The sizing study solves the macro with the kit's C-V at each corner and holds its rules at the kit's MIM sections ll and hh, so each band is centred on the value that the study assumed at the corner. The architecture names the spreads that a sizing must stand, gm +-20 %, C' +-10 %, Cb +-15 % and MIM +-11 %, and the gm limits of ``pair_nr`` already use the first of them. The steps of the bank are MIM and take +-11 %. Cn is the larger part of C' = Cgs + Cn, so Cn within +-10 % keeps C' within +-10 % whatever Cgs does. Cv lies across the tank beside C1, whose MIM takes +-11 %, and the sizing gives Cv no tolerance of its own, so Cv takes +-11 % as well. The library instances ``varactor_array`` and ``mim_bank`` are held to the kit's value of their own fingers and units with the bands of their macro counterparts. The band of ``cb_varactor`` in fingers differs slightly between corners through the block, and the rows take the band that lies inside that of every corner.

The ratio rows take Cmax at the bottom of its band over Cmin at the top of its band. For Cv this is (1 - 0.11)/(1 + 0.11) times the kit's flat ratio, 4.583 from the 5.715 of tt. For Cb it is (1 - 0.15)/(1 + 0.15) times the sizing's series ratio, 3.827 from the 5.178 of ss. The band plan was solved with the sizing's Cb in both states, so the band-select varactors need at least this ratio. A lower limit must hold at every corner, so each row takes the greatest value over the corners.

The sizing study gives no Q of its own, but its lossy model carries the series resistance of each varactor from the kit's Q at 2 GHz and the on-resistance of the band switch, and its growth margin bounds how far each Q may fall. ``tests/test_caps_bench_limits.py`` solves the roots of the lossy model of the chosen sizing at code 0 with the Q of every varactor scaled by one factor, and apart from that with the switch's series resistance set to give the on branch, Cband behind half the on-resistance, a chosen Q at 2.6 GHz. The varactors and the band switch each take half of the margin above 40 per us. Each need is the value that brings the least growth of the corner down to 40 per us plus half its margin.

.. list-table:: Q needs from the lossy model
   :header-rows: 1

   * - Corner
     - Least growth at the kit's values
     - Varactor Q over the kit's
     - Band switch Q at 2.6 GHz
   * - tt
     - 231.0 per us
     - 0.872
     - 3.76
   * - ss
     - 283.6 per us
     - 0.802
     - 3.41
   * - ff
     - 84.4 per us
     - 0.979
     - 4.06
   * - cold
     - 312.7 per us
     - 0.660
     - 3.24
   * - hot
     - 41.2 per us
     - 0.9995
     - 3.93

The varactor rows take hot, where the margin is least, and the switch row takes ff, rounded up to 0.9995 and 4.057. With the varactors at 0.9995 of the kit's Q and the band switch at a Q of 4.057 together, the selected root still grows at 40.7 per us at hot and at 62.0 per us or more at the other corners. A group of fingers of capacitance Cv behind a lossless block Cdc has (1 + Cv/Cdc) times the Q of its fingers, so the Q rows of ``cb_varactor`` ask 1.13 with band at 0 V and 1.023 with band at vdd. The band switch will be drawn with the generator of ``mim_bank``, whose ``q_on`` row takes the switch's need. The switch of the sizing, 240 um wide, gives the on branch a Q of 16.1 at 2.6 GHz with its largest on-resistance over the corners, and ``mim_bank`` was sized for a Q of 40. These needs, the bands in their derived form and the joint growth were printed by ``.venv/bin/python -m pytest -s tests/test_caps_bench_limits.py``, which also fails when a row of ``signoff/primitives.toml`` no longer holds its derived limit, as when the sizing table changes.

Missed rows
~~~~~~~~~~~

The extracted cells miss ten rows in ``signoff run signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
   * - ``cv_vtune18``, ``cv_cmin``
     - 40.47 fingers at ss
     - at most 33.3
   * - ``cv_ratio``
     - 4.490 at ss, missed also at tt, cold and hot
     - at least 4.583
   * - ``cb_low``
     - 4.465 fingers at ss
     - at most 4.026
   * - ``cb_high``
     - 9.261 fingers at ss
     - at most 4.487
   * - ``cb_ratio``
     - 2.734 at ss
     - at least 3.827
   * - ``array_cmin``
     - 6.010 fingers at ss
     - at most 4.44
   * - ``array_ratio``
     - 4.134 at ss
     - at least 4.583
   * - ``bank_step_min``, ``bank_step_max``
     - 131.0 fF at hot and 136.5 fF at ss
     - at least 183.4 fF

The varactor rows are missed through wiring capacitance that does not change with the bias. ``cv_pair`` carries about 72 fF a side beside its 30 fingers, the 39.9 fF from each output to ``vtune``, 7.8 fF to the substrate and twice the 12.2 fF between the outputs. At tt that is 6 % at Cmax but 32 % at Cmin, and at ss about 10 fingers. ``varactor_array`` carries about 14 fF a half beside 30 fF of fingers at Cmin.

``cb_varactor`` holds only 4 fingers a side, 29.6 fF at its high-band state, and the fixed capacitance around them is larger. Behind the block, cbp carries 8.3 fF to the substrate, 6.1 fF to ``band`` and 2.0 fF to cbn, which counts twice. On the gate side, the bottom plate of the block carries 19.2 fF to the substrate, in parallel with the whole series value. Cb therefore reads 66.3 fF against the 29.6 fF of the sizing with band at vdd, and 187.1 fF against 152.7 fF with band at 0 V, at tt.

The steps of ``mim_bank`` are missed through the switches that are off. An off branch still holds its units in series with the drain capacitance of its switch, so the bank loses a quarter of its 206 fF step, 158.5 fF on its schematic.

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
     - 1296.44 fF
     - 1296.44 fF, 30 fingers at +1.0 V
     - schematic
   * - ``cb_varactor`` ``low_ff``, ``high_ff``
     - 152.712 fF, 29.601 fF
     - 152.712 fF, 29.601 fF, 4 fingers at +-0.9 V behind 3 units of 14.71 um
     - schematic
   * - ``cn_mim`` ``cn_ff``
     - 364.500 fF
     - 364.500 fF, 13.35 um by 13.35 um
     - schematic
   * - ``mim_bank`` ``c11_ff``
     - 618.135 fF
     - 618.135 fF, 3 units
     - schematic
   * - ``varactor_array`` ``cmax_ff``
     - 186.86 fF
     - 173.03 fF, 4 fingers at +1.8 V
     - extracted
   * - ``cn_mim`` ``cn_ff``
     - 380.82 fF
     - 364.50 fF
     - extracted

The test also extracts ``varactor_array`` and ``cn_mim`` from ``build/gds`` with ``signoff extract`` into a temporary folder and requires their figures within 15 % of the kit's. The 4.5 % of ``cn_mim`` is the metal4 over the MIM that Magic counts on top of the kit's model. The post-processing in the decks is checked on stand-in cells. Banks of ideal capacitors and gate-set resistors, with a capacitor between their branches so that no two steps are alike, put the least and the greatest step at each position in turn and give the Q at code 11 by nodal analysis. Varactor cells of 2 and 3 kit fingers a side, in both orders, check that each side is printed in its place, and a capacitor between the sides checks that it counts twice. A bank with no loss, a missing cell and a garbled cell each make ngspice fail, and no figure is printed. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_caps_bench.py``.

mirror_cc
---------

``mirror_cc`` is the current-mirror array of the tail DAC. It holds 32 equal units of ``sky130_fd_pr__nfet_01v8`` in a 4 by 8 common-centroid grid, the reference unit and the groups of 1, 2, 4, 8 and 16 units that bits 0 to 4 steer. A full ring of 28 dummy units surrounds the grid, a row of them above and below it and one unit at each end of every row, and a p-tap ring surrounds everything. All gates are one net, all sources are one net, and each group's drains come out on a port of their own.

The reference is not diode-connected inside the cell. The DAC, like the bench, feeds its reference current into ``d0`` and joins ``d0`` to ``g``. Kept apart from ``g`` in the cell, the reference is counted as an active device by the structure check, which takes any device whose gate lies on its own source or drain for a dummy.

Layout
~~~~~~

Each row of the grid is one diffusion, and each unit is four fingers in the order source, drain, source, drain, source, so that neighbouring units share a source strip. The drain strips rise by via1 into a metal2 track of their group over the row, and the tracks run to the right into one metal3 bus a group, the reference's nearest to the array. The active gates of a row meet a poly bar above it, with metal1 over its contacts, and the bars reach a metal2 gate bus on the left. The sources run down in li and metal1 into a metal1 bar under the row, and a stack of via1 and via2 at every unit boundary joins the bars to a metal3 sheet over the whole array. The dummies' gates run down to a poly pad under their row, whose contact lies on the li plate that joins the sources, and all their strips are sources.

The source carries 4.9 mA, and 1 mV of drop along it moves a unit's current by 0.85 %, so the source is a sheet with many stacks rather than a bus fed from one end, and the cell is signed off on its netlist extracted with wire resistance (``parasitics = "rc"``). A p-tap strip in li crosses the array in each channel between rows and joins the ring on both sides, because Magic's latch-up rule LU.2 wants every n-diffusion within 15 um of a p-tap. The cell measures 58.42 um by 47.39 um (2768.5 um2 in ``signoff run signoff/primitives.toml``), and LVS passes with 60 devices and 9 ports.

The default pattern, ``centroid``, takes the cells in point-symmetric pairs about the centre. The reference and the LSB, the two groups of an odd count, share the innermost pair. The other pairs are dealt out from the centre to the edge, each to the group that lags most behind its share, and are then exchanged between groups for as long as an exchange brings the groups' second moments of position closer to those of the whole array. Every group of an even count therefore has its centroid on the centre, and the reference and the LSB lie half a unit off it in each direction, as close as a single unit can come. The library instance draws this pattern, top row first, with 0 for the reference and 1 to 5 for bits 0 to 4:

.. code-block:: text

   4 5 5 5 3 4 4 5
   3 2 5 0 5 4 5 5
   5 5 4 5 1 5 2 3
   5 4 4 3 5 5 5 4

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - ``mirror_cc``
     - Limit
   * - ``width`` of a finger
     - 6 um
     - the drain tracks of all groups must fit over it
   * - ``length``
     - 1 um
     - at least 0.15 um
   * - ``fingers`` per unit
     - 4, so 24 um a unit
     - even, at least 2
   * - ``ratios``, units of each group, the reference first
     - 1, 1, 2, 4, 8, 16
     - at least two groups, each of one unit or more
   * - ``rows`` of the grid without the dummies
     - 4
     - must divide the units
   * - ``pattern``
     - ``centroid``
     - ``centroid``, or a grid of group indices, top row first
   * - ``current`` of a unit, for the wire widths
     - 0.1537 mA, the sizing's 2.382 mA a device in both devices over 31 units
     - a drain strip takes one via1 cut

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
     - In the tail DAC
   * - ``d0``
     - drain of the reference unit
     - ``iref`` and ``g``
   * - ``d1`` to ``d5``
     - drains of the groups of 1, 2, 4, 8 and 16 units
     - steering switches of bits 0 to 4
   * - ``g``
     - all active gates
     - ``d0``
   * - ``s``
     - all sources, the dummies included
     - ``vss``
   * - ``sub``
     - the p-tap ring and the strips across the array
     - ``vss``

The drain ports are the metal3 buses, ``g`` is the metal2 bus and ``s`` is a square at the bottom middle of the metal3 sheet.

Use in other cells
~~~~~~~~~~~~~~~~~~

The tail DAC places the array and adds its switches. ``venro.layout.mirror`` gives it these functions.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``sizes_from(given, prefix="")``
     - ``Sizes`` from the entries ``prefix + width``, ``length``, ``fingers``, ``ratios``, ``rows``, ``pattern`` and ``current`` of a dictionary in um and mA, or a ``GeneratorError`` that names the entry
   * - ``checked_sizes(overrides=None)``
     - ``Sizes`` of the library instance with overrides, whose ports are fixed
   * - ``centroid_pattern(ratios, rows)``
     - the default pattern, a tuple of rows of group indices, top row first
   * - ``array(sizes)``
     - an ``Array``
   * - ``ports(given)``
     - ``d0`` to ``dN``, ``g``, ``s``, ``sub``

An ``Array`` holds ``layout``, the shapes in the array's own frame, and ``sizes``. ``drains`` lists the metal3 bus of each group, the reference's first and left to right, each spanning the active rows. ``gate`` is the metal2 gate bus on the left, ``source`` the metal3 source sheet, and ``ring`` the outer edge of the p-tap ring, whose metal1 track is the substrate. ``units`` maps each group to the diffusion boxes of its units. The array fills the ring's box, so a cell that places it keeps its own parts outside ``ring`` and reaches the buses across the ring in metal2 or metal3.

Sizing
~~~~~~

One unit carries 153.7 uA, and the reference takes the same current, so the DAC draws 32 units, 4.918 mA at code 31 with its reference. The sizing study's table assumes a reference of 50 uA and 4.814 mA at code 31. Both lie under the supply budget of 5 mA.

The unit is sized first for output compliance. The tail node ct sits near 1.0 V in the macro and dips lower while the tank swings. With ct at 0.4 V and 0.1 V across a steering switch, a unit sits at 0.3 V, so its saturation voltage must stay below that. A unit of 24 um by 1 um has a saturation voltage of 0.157 V at cold to 0.228 V at hot at the bench's operating point, and a gate overdrive of 0.173 V to 0.255 V. ``.venv/bin/python -m pytest -s tests/test_mirror_bench.py -k saturates`` printed these figures and requires at most 0.25 V at every corner.

The unit is sized next for matching, with the kit's mismatch model. The continuous nfet model of the kit (``libs.tech/combined/continuous/models_fet.spice``) draws a threshold shift for each instance from a Gaussian of sigma ``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` / sqrt(W L) = 3.356 mV um / sqrt(W L), from ``models_global.spice``, and scales it by the geometry factor of its ``delvto``, (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999) with W and L in um. The kit varies no other parameter of this device between instances. A unit's current then has the relative sigma (gm/Id) sigma(Vth).

.. list-table:: Unit mismatch by hand at tt
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted
     - Unit
   * - instances of a unit
     - one of 24 um
     - four fingers of 6 um
     -
   * - geometry factor
     - 1.0312
     - 1.0710
     -
   * - sigma of a unit's threshold
     - 0.706
     - 0.734
     - mV
   * - gm/Id of a unit
     - 8.54
     - 8.54
     - /V
   * - sigma of a unit's current
     - 0.603
     - 0.626
     - %
   * - sigma of ``lsb_share``, sqrt(30/31) of a unit's
     - 0.593
     - 0.616
     - %

The hand figures were printed by ``.venv/bin/python -m pytest -s tests/test_mirror_bench.py -k matching``. The DAC's worst step is the one at midscale, where the 16 units of bit 4 take over from the 15 units below it. Its error has a sigma of sqrt(31) unit sigmas, 0.035 LSB for these units.

Limits
~~~~~~

The DAC's row ``dac_dnl`` asks a DNL of at most 0.5 LSB in magnitude in every one of 30 mismatch samples. The mirror's errors enter it in two parts. The ratio errors that the layout gives are the same in every sample, and the units' mismatch differs from sample to sample. The mirror's ratio errors are given 0.1 LSB. The mismatch is given the remaining 0.4 LSB at four sigma, so that one of 30 samples exceeds it with a probability of 0.2 %. The steering switches reach the output current only through a unit's output conductance, which the ``gain`` figures below put at about 6 % of the current a volt, so a few millivolts of switch mismatch move a unit by about 0.02 %, and they are given none of the budget.

With a midscale sigma of sqrt(31) unit sigmas in LSB, the unit's current may have a relative sigma of 0.1 / sqrt(31) = 1.80 %, and ``lsb_share`` one of sqrt(30/31) times that, 1.77 %. The end-point line changes the midscale sigma by less than 1 %.

With an error e_k of group k's unit current against the outputs' mean unit, the step at which bit j turns on and the bits below it turn off is off by n_j e_j minus the sum of n_k e_k below j, in LSB. That is at most 31 times the largest magnitude of e_k, so the largest ratio error may be 0.1 / 31 = 0.32 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``mirror_unit_match``
     - sigma over mean of ``lsb_share`` over 30 samples at tt
     - at most 0.0177
   * - ``mirror_ratio``
     - ``ratio_err_pct``, every corner
     - at most 0.32 %

Characterisation
~~~~~~~~~~~~~~~~

The bench ``benches/mirror_cc.sp`` feeds 153.7 uA from vdd into ``d0``, joins ``d0`` to ``g`` and holds every output drain at 0.9 V, which is where ct at 1.0 V leaves a unit behind the drop of its steering switch. ``s`` and ``sub`` are at ground. The mean unit is the sum of the five output currents over 31. ``lsb_share`` is the current of the LSB group over the mean unit, ``err1_pct`` to ``err5_pct`` are each group's current over its units times the mean unit, less one, and ``ratio_err_pct`` is the largest of their magnitudes. ``gain`` is the mean unit over the reference current, ``vgs_v`` the voltage of ``d0``, and ``droop_pct`` the fall of the group of 16 units' current when its drain goes from 0.9 V to 0.3 V.

.. list-table:: Figures on the extracted netlist
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``ratio_err_pct``
     - 0.073
     - 0.072
     - 0.074
     - 0.084
     - 0.066
     - %
   * - ``err1_pct``
     - -0.047
     - -0.046
     - -0.047
     - -0.056
     - -0.041
     - %
   * - ``err2_pct``
     - -0.034
     - -0.033
     - -0.034
     - -0.041
     - -0.029
     - %
   * - ``err3_pct``
     - 0.073
     - 0.072
     - 0.074
     - 0.084
     - 0.066
     - %
   * - ``err4_pct``
     - -0.0002
     - -0.0002
     - -0.0002
     - -0.0003
     - -0.0001
     - %
   * - ``err5_pct``
     - -0.011
     - -0.011
     - -0.011
     - -0.012
     - -0.010
     - %
   * - ``gain``
     - 1.0059
     - 1.0048
     - 1.0070
     - 1.0054
     - 1.0063
     -
   * - ``vgs_v``
     - 0.806
     - 0.824
     - 0.789
     - 0.823
     - 0.793
     - V
   * - ``droop_pct``
     - 5.74
     - 5.74
     - 5.75
     - 5.55
     - 6.26
     - %

On the schematic every ratio error is below 1e-10 %, so the errors above come from the resistance of the extracted wiring. ``gain`` lies above 1 because the outputs sit at 0.9 V and the reference at its Vgs of about 0.8 V.

.. list-table:: Mismatch over 30 samples at tt
   :header-rows: 1

   * - Quantity
     - Extracted
     - Schematic
     - By hand, extracted and schematic
   * - sigma over mean of ``lsb_share``
     - 0.552 %
     - 0.743 %
     - 0.616 %, 0.593 %
   * - least and greatest ``lsb_share``
     - 0.9875, 1.0097
     - 0.9891, 1.0192
     -

Both rows are met. The extracted figures are those of ``signoff run signoff/primitives.toml``, in its bench logs under ``build/signoff/primitives/spec/mirror_cc``, and the schematic's those of ``signoff sim signoff/primitives.toml mirror_cc --schematic``.

``tests/test_mirror_bench.py`` runs the bench on the schematic at tt over the same 30 seeds and reads gm/Id of the LSB unit from the kit's operating point. It computes the sigma of ``lsb_share`` by hand from the kit's mismatch parameter and the geometry factor, both read from the kit's model files, and requires the bench's figure to lie within 0.65 to 1.4 times it. A sigma sampled 30 times lies within 0.63 to 1.42 times the true one with a probability of 99.8 %, and a factor of two fails either way. The schematic gave 1.25 times the hand figure over these seeds. The post-processing of the deck is checked on stand-in cells of ideal current-controlled sources. Each group in turn is made too large and too small, two groups are made unequal in both orders, and an LSB error just above and just below the ratio limit is read back on the right side of it. An output conductance checks ``droop_pct``, and a cell whose outputs carry no current, a missing cell and a garbled cell each make ngspice fail with no figure printed.

Structure check and planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The structure check asks of ``mirror_cc`` a closed p-tap ring and a full dummy ring. It sorts the extracted devices into rows across their gates, and requires the first and the last row to hold tied-off devices only and to span the array, and every row between them to begin and end with a tied-off device and to reach both ends of the array. A missing or partly active outer row fails with ``dummy row missing``, and a missing end of a row with ``dummy column missing``. ``tests/test_check_ring.py`` checks each of these on drawn cases, also written in reverse order and turned by 90 degrees.

The planted fault ``mirror_dummy_row_deleted`` applies ``tests/faults/mirror_dummy_row_deleted.patch`` to a copy of the generator, which then leaves the top row of dummies out. The structure check reports ``dummy row missing: the top row holds 32 active devices of 40``, and ``signoff run signoff/primitives.toml`` counts the fault as caught. ``tests/test_layout_mirror.py`` applies the same patch to a copy, draws the cell with Magic and checks the message.
