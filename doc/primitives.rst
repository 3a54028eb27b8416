Primitives
==========

The primitives are the drawn cells that the macro is built from. Each one is written by a Python generator as a Magic Tcl view and a SPICE schematic, and is signed off in ``signoff/primitives.toml`` after extraction at the corners tt, ss, ff, cold (-40 C) and hot (85 C), all at 1.8 V. This version of the page describes the guard rings, ``pair_nr``, ``pair_cc``, the varactors and MIM banks, the band switch, the bias resistors and ``mirror_cc``.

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

pair_cc
-------

``pair_cc`` is a cross-coupled pair of two ``sky130_fd_pr__nfet_01v8_lvt`` devices, A and B. The gate of each device is on the drain of the other, and both sources are one net. The pair sits in one p-well, which a deep n-well ring isolates from the substrate and a p-tap ring ties to the sources, so the body of each device is its source. Because the sources are one net, a single p-well under both devices is correct here, where ``pair_nr`` needs a p-well for each source. The library instance has 40 fingers of 5 um by 0.45 um a device, 200 um of width and 90 um2 of gate, at the sizing's current of 2.382 mA a device. It has about the gm of the sizing's device, 80 um at 0.15 um, with a lower threshold and 7.5 times the gate area, so that it meets its Vgs and offset rows.

In an LC oscillator built on the pair, the tank's centre tap holds both drains, and with them both gates, at vdd, and the tail pulls twice the device current from the common source. The pair switches the tail between the devices once the oscillation is large.

Layout
~~~~~~

The fingers stand in one row as four groups of half a device each, in the order A B B A, so the centroids of A and B coincide at the middle of the row. Each group begins and ends on a source strip, which neighbouring groups share, so a device needs a multiple of four fingers. One dummy gate at each end of the row is tied with its outer diffusion to the row's end source through li and a poly pad above the row. The gates of B are joined by a poly bar above the row over their two groups, and the gates of A by a bar below the row across its whole length, which the fingers of B stop short of. A dummy row of the same fingers under the same gate positions lies beyond each gate bar. Its gates meet in a poly bar on the ring's side, and li from that bar and from every contact of the row runs into the ring's li. li from the outer strip at each end of the device row runs into the ring as well, so the ring, the p-well and both dummy rows sit on ``s``. Every gate, dummies included, is drawn as the kit's low-threshold nfet.

The p-tap ring lies in a p-well that reaches 0.13 um beyond it. Around the p-well, the generator of ``ring_dnw`` draws the deep n-well, the n-well ring over its edge and the n-tap ring, whose metal1 carries the port ``dnw``. ``ring_dnw`` has no p-tap ring outside the deep n-well, so the cell has no substrate port.

Three metal2 bars run along the row over the fingers, ``da`` at the top, ``s`` in the middle and ``db`` at the bottom, and each source and drain strip rises into its own bar through via1. The ``da`` bar reaches up over the gate bar of B and the ``db`` bar down over that of A, each with a line of via1 cuts. The drain bars are as wide as their current needs, 0.86 um, and the ``s`` bar takes the room left between them, 2.88 um. A metal3 strap of the same width lies over the ``s`` bar and joins it through a column of via2 cuts in each of the 82 gaps between strips. The port ``s`` sits on the strap and the drain ports on their bars, each at the middle of the row. The groups of A lie at the ends of the row, farther from the port than those of B, and the strap keeps the source drop that this leaves to A small. The via2 cuts stand in separate columns because Magic's resistance extraction joins the two metals of one contact region at a single point. In two earlier drawings, both extracted with wire resistance, A read 3.0 mV more Vgs than B at tt with the ``s`` bar 0.86 um wide and no strap, and 0.89 mV with the strap joined by one via2 region along the whole row.

When the pair is switched the whole tail flows through one device, so the generator sizes the strips, their cuts, the bars and the strap's via2 columns for the tail current of 4.764 mA in either device, within the average DC limits that the kit's technology LEF gives at a junction temperature of 90 C. Each via2 column is sized as if it alone carried the half of the tail that reaches the port from one side. The cell measures 64.39 um by 22.03 um, 1418.5 um2 in ``signoff run -j2 signoff/primitives.toml``. LVS passes with 170 devices and 4 ports, and DRC finds nothing in the kit's KLayout deck or in Magic's full rules.

The structure check, ``python -m venro.check build/gds/pair_cc.gds``, requires a closed deep n-well ring, one isolated p-well inside it, a p-tap ring closed around all diffusion and on the net that the label ``s`` names, tied-off devices at both ends of each of the three rows, and a row of tied-off devices as the outermost row above and below, reaching past both ends of the device row. It finds the ring's net by extracting the connectivity of the layout from tap to metal3, with the port labels on metal1, metal2 and metal3.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Library instance
     - Limit
   * - ``model``
     - ``nfet_01v8_lvt``
     - ``nfet_01v8`` or ``nfet_01v8_lvt``
   * - ``width``, ``length`` of a finger
     - 5 um, 0.45 um
     - at least 0.42 um and 0.15 um, on the 5 nm grid, and fingers wide enough for two drain bars of one via1 cut and an ``s`` bar of one via2 cut, 1.25 um
   * - ``fingers`` of each device
     - 40, in groups of 20
     - a multiple of 4
   * - ``dummies`` at each end of the row
     - 1
     - at least 1
   * - ``current``, the tail
     - 4.764 mA
     - what the strips, the bars and the strap's via2 columns carry

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - ``da``
     - drain of A and gate of B
   * - ``db``
     - drain of B and gate of A
   * - ``s``
     - sources and bodies of A and B, the p-tap ring, the end dummies and the dummy rows
   * - ``dnw``
     - deep n-well, its n-well ring and n-tap ring

Characterisation
~~~~~~~~~~~~~~~~

The bench ``benches/pair_cc.sp`` holds the drain of A, and so the gate of B, at vdd, and holds the drain of B with a voltage source, which keeps the pair from latching. The deep n-well is held at vdd. A tail of 4.764 mA is drawn from ``s``. The control script moves the source on the drain of B until B carries 2.382 mA, which leaves the same current in A. With both devices at equal current, ``offset_mv`` is the magnitude of V(db) - V(da), which is Vgs(A) - Vgs(B), the offset referred to the gates. ``vgs_a_v`` and ``vgs_b_v`` are read at that point. A search that does not settle within 20 steps, or settles more than 0.5 V from vdd, prints an error and no figure.

The drains then differ by the offset, so the figure exceeds the difference of the thresholds by gds/(gm - gds), about 1.6 % at tt with the model's gds of 0.347 mS for device A.

gm is taken from two AC runs at 1 kHz. The source is held at AC ground by 1 F. For ``gm_a_ms`` the drain of B carries 1 V and the drain of A is held through 1 F behind a meter, and for ``gm_b_ms`` the roles are exchanged, with a 1 kH inductor keeping the DC hold of ``da`` open at 1 kHz.

.. list-table:: Figures at the corners
   :header-rows: 1

   * - Figure
     - Netlist
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``gm_a_ms``, ``gm_b_ms``
     - schematic
     - 22.33
     - 21.94
     - 22.71
     - 26.31
     - 20.02
     - mS
   * - ``gm_a_ms``
     - extracted
     - 21.81
     - 21.44
     - 22.17
     - 25.60
     - 19.60
     - mS
   * - ``gm_b_ms``
     - extracted
     - 21.83
     - 21.46
     - 22.19
     - 25.63
     - 19.62
     - mS
   * - ``vgs_a_v``, ``vgs_b_v``
     - schematic
     - 0.7077
     - 0.7352
     - 0.6805
     - 0.7257
     - 0.6946
     - V
   * - ``vgs_a_v``
     - extracted
     - 0.7110
     - 0.7394
     - 0.6828
     - 0.7290
     - 0.6979
     - V
   * - ``vgs_b_v``
     - extracted
     - 0.7108
     - 0.7392
     - 0.6826
     - 0.7288
     - 0.6977
     - V

The schematic figures were printed by ``signoff sim -j2 signoff/primitives.toml pair_cc --schematic`` and the extracted ones by ``signoff run -j2 signoff/primitives.toml``, where the pair is extracted with wire resistance (``parasitics = "rc"``) as ``pair_nr`` is. The wiring lowers gm by 2.1 to 2.7 % and raises Vgs by 2.3 to 4.3 mV. It also leaves A with 0.21 mV more Vgs than B and 0.1 % less gm at every corner, the drop along the ``s`` bar and strap that is left to the groups of A at the ends of the row.

.. list-table:: Offset over 30 mismatch samples at tt
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted
     - Unit
   * - sigma of Vgs(A) - Vgs(B), signed
     - 0.92
     - 0.68
     - mV
   * - mean of Vgs(A) - Vgs(B), signed
     - -0.06
     - 0.35
     - mV
   * - largest ``offset_mv``
     - 2.24
     - 1.97
     - mV
   * - samples above the limit of 3.0 mV
     - 0
     - 0
     -

The statistics of the signed offset were computed from the ``vgs_a_v`` and ``vgs_b_v`` lines of the 30 sample logs of the same two runs. The largest extracted figure is that of sample 8, the largest on the schematic that of sample 26.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - ``pair_cc_gm_a``, ``pair_cc_gm_b``
     - gm of each device, every corner
     - 18.1 to 27.1 mS
     - the sizing's gm of its device, +-20 %
   * - ``pair_cc_vgs_a``, ``pair_cc_vgs_b``
     - Vgs of each device, every corner
     - at most 0.85 V
     - the tail's headroom
   * - ``pair_cc_offset``
     - ``offset_mv``, every one of 30 samples at tt
     - at most 3.0 mV
     - the amplitude imbalance of 3 % allowed to the macro

The sizing study assumed 22.62 mS for its device of 80 um at 2.382 mA at tt, as ``venro.analysis.sizing.Library().device("tt", 80e-6, 2.382e-3)`` gives from the device table, and it holds the macro for gm within +-20 % of that figure. The gm band is that figure with +-20 % on either side, rounded inwards.

With the drains at vdd, the common source sits at vdd - Vgs, where the tail draws its current. The macro plans the tail's node near 1.0 V at full current, and, as for ``pair_nr``, a Vgs of at most 0.85 V keeps it at 0.95 V or more, so the tail loses at most 50 mV of its headroom. The drains, not the sources, carry the oscillation here, so the reach of the fine-tune varactors sets no lower limit.

The tank returns both drains to the centre tap, so at DC the drains and the gates share one level, and an offset splits the tail between the devices, by dI/I = (gm/Id) dVgs. Taking the common-mode impedance at the drains equal to the differential one, as for ``pair_nr``, each single-ended amplitude follows its side's current, so the amplitude imbalance equals dI/I. The limit gives the whole 3 % budget to the pair at the gm/Id of the earlier design below, 9.84 /V, which sets it at 0.03 / 9.84 /V = 3.0 mV, judged in every sample as the macro's rows are. The present pair's gm/Id of 9.37 /V at tt would allow 3.2 mV, so the limit holds it with a little to spare, and the bench's figure errs high by the 1.6 % said above.

Sign-off
~~~~~~~~

Every row of ``pair_cc`` is met at every corner, and the offset row in all 30 samples, on the netlist extracted with wire resistance. The least gm is 19.60 mS at hot against 18.1 mS, the greatest Vgs 0.739 V at ss against 0.85 V, and the largest offset 1.97 mV against 3.0 mV. DRC and LVS are clean, and none of the cell's rows stands in ``signoff/pending``.

An earlier design of the cell put 16 fingers of 5 um by 0.15 um of ``sky130_fd_pr__nfet_01v8`` a device on the substrate. Its sources sat about 0.86 V above the substrate, which raised its Vgs to 0.999 V at ss, and its 12 um2 of gate a device gave a worst offset of 6.07 mV over 30 samples.

Hand check of gm
~~~~~~~~~~~~~~~~

``tests/test_pair_cc_bench.py`` runs the bench on the schematic at tt with the kit's models. It then holds the source and the drain of A at the bench's final voltages with voltage sources, steps the gate of A, ``db``, by -2 mV and +2 mV, and takes gm as the change of the drain current of A over the 4 mV change of Vgs. It compares this with the bench's figure and with the model's gm of the instances of A, also degenerated by the source resistance that the kit adds to each instance.

.. list-table:: Device A at tt
   :header-rows: 1

   * - Quantity
     - Value
     - Unit
   * - bench, ``gm_a_ms``
     - 22.326
     - mS
   * - by hand, terminal Vgs
     - 22.325
     - mS
   * - model gm, summed over the instances
     - 22.521
     - mS
   * - model gm, degenerated by the kit's source resistance
     - 22.358
     - mS
   * - model gds, summed over the instances
     - 0.347
     - mS
   * - threshold, vth, with the body on the source
     - 0.522
     - V
   * - V(s)
     - 1.092
     - V
   * - gm/Id
     - 9.37
     - /V

The test requires the hand and bench figures to agree within 0.5 %, the degenerated model's gm and the bench within 1 %, and the bench and the model's gm within 3 %, so a factor of two fails. It runs the bench on copies of the cell with one device at half width, in both orders, and checks that the narrower device reads the larger Vgs and the smaller gm, that each gm figure matches the degenerated model's gm of its own device within 1 %, and that the offset is the difference of the two Vgs figures. A cell that is missing prints no figure. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_pair_cc_bench.py``.

Varactors and MIM banks
-----------------------

The capacitive primitives come from two generators. ``venro.layout.varactor`` draws ``varactor_array`` and the macro's varactors ``cv_pair`` and ``cb_varactor``, and ``venro.layout.mim`` draws ``mim_bank``, the macro's fixed MIMs ``cn_mim``, ``c1_mim`` and ``c2_mim``, and ``band_switch``, whose MIM banks come from the bank generator of ``mim_bank``.

Varactor array
~~~~~~~~~~~~~~

Each finger is a ``sky130_fd_pr__cap_var_lvt``, a poly gate (c0) across n-tap diffusion in n-well, whose well is c1 and whose third terminal is the substrate. The fingers stand in one row as two halves, A and B, in the order A B B A repeated, which puts both halves' centroids on the middle of the row for any even number of fingers per half. One dummy finger at each end has its gate on the well of half A, so both sides of LVS keep it as a varactor with c0 and c1 joined. The four terminal nets are parameters of the cell. Halves whose wells are one net share one n-well, and otherwise each run of fingers of one half has an n-well of its own, 1.27 um from the next.

The schematic gives each half one kit varactor with ``m`` set to its finger count, and the dummies one more. ngspice then evaluates the kit's charge expression once a half instead of once a finger, which made a 40 ns transient of a development netlist of the macro, run with ``ngspice -b`` at tt on one core, five times faster, 0.12 s against 0.59 s per simulated ns. LVS merges the drawn fingers in parallel and compares the count with ``m``. ``tests/test_layout_caps.py`` checks in an AC run at 2 GHz that one instance with m = 30 gives the capacitance of 30 instances within 1e-6, and in a transient with a swing of 0.8 V about 0.9 V at 2 GHz the same peak current within 1e-4. Each half then draws one mismatch sample for all its fingers, so rows with mismatch samples that depend on the varactors are judged on the extracted netlist, which keeps every finger.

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
   * - ``cn_mim``, ``c1_mim``, ``c2_mim``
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
   * - ``c1_mim``
     - ``C1_mim`` = 50.38 fF
     - one unit of 4.87 um
   * - ``c2_mim``
     - ``C2`` = 122.5 fF
     - one unit of 7.68 um
   * - ``mim_bank``
     - none
     - units of 10 um, two bits, LSB switch of 28 fingers of 5 um

The sizing gives each part per side, and each fixed MIM cell is one side's part. Cn, C1_mim and C2 each fit one unit, and the sizing study bounds only Cn to what one unit can give. A later sizing with C1_mim or C2 outside 9.2 fF to 1.82 pF would stop ``library.py`` with the message of ``mim_side``.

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

The figures below come from ``signoff run signoff/primitives.toml``. LVS matches all seven capacitive cells, and Magic's full rules find nothing in ``mim_bank``, ``cn_mim``, ``c1_mim`` and ``c2_mim``. The wiring capacitance is the sum of the capacitors that Magic's extraction adds beside the kit's devices.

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
   * - ``c1_mim``
     - 58.599 um2
     - 5.686 fF
   * - ``c2_mim``
     - 109.76 um2
     - 10.51 fF

Magic's full rules mark every varactor gate with licon.16, as a tap that holds no contact of its own. The gate of a ``cap_var_lvt`` can hold none, since the contacts must stay 0.25 um from it, and a varactor drawn by the kit's own device generator gets the same marker on each gate. These rows stay open in ``signoff/pending`` as faults of the tool. In their place ``tests/test_layout_caps_drc.py`` draws the three varactor cells, runs Magic's full rules on them and requires licon.16 to be the only rule marked and its markers to cover exactly the varactor gates, so that any other violation fails.

The extracted netlist of ``cn_mim`` holds 16.3 fF between the plates beside the 364.5 fF unit, and that of ``cb_varactor`` 59.3 fF beside each 1.325 pF DC block. This is close to what the 84 aF/um2 of metal4 over metal3 in Magic's extraction rules gives for the MIM's area, so Magic counts the metal4 over each MIM on top of the kit's model, by about 4.5 %. The share grows as the unit shrinks. ``c1_mim`` holds 2.54 fF between the plates beside its 50.40 fF unit (5.0 %), of which 84 aF/um2 over its drawn area gives 1.99 fF, and ``c2_mim`` holds 5.76 fF beside 122.6 fF (4.7 %), of which that rate gives 4.96 fF. With the plates' capacitance to the substrate, which the benches leave out, the wiring of ``c1_mim`` comes to 11.3 % of its unit and that of ``c2_mim`` to 8.6 %. The extracted ``cv_pair`` also holds 12.2 fF from outp to outn and 39.9 fF from each output to ``vtune``, which lie in parallel with the varactors.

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
   * - ``cn_mim``, ``c1_mim``, ``c2_mim``
     - top driven, bot held at ground through a meter
     - ``cn_ff``, ``c1_ff``, ``c2_ff``

The two sides of a varactor cell are driven together in antiphase, as the tank drives them, so that a capacitance between the sides counts twice, as it does in the per-side model of the sizing study. Each figure is printed for the first side (half A, outp or gp) and then for the second under one name, and a row judges both values. The sides of every cell read alike within 0.3 %.

Beside the cell, each varactor bench holds one kit finger of 10 um by 0.5 um at each bias, with c1 at the cell's well potential. A figure in ``fingers`` is the cell's capacitance over that finger's, and a ``_rel`` figure is the cell's Q over the finger's. The corner's own C-V and Q drop out of these figures, so that one limit serves every corner. In these units the sizing study assumed N fingers for ``cv_pair`` and ``varactor_array``, and N Cdc / (Cdc + N Cf) for ``cb_varactor``, where N fingers of capacitance Cf stand behind the DC block Cdc.

In ``cb_varactor`` the 1 Gohm resistors stand in for Rg, which is not drawn yet. The Cb figures are the series values seen from the gates, with the band pin and the substrate at AC ground.

In the banks, the steps are the differences between neighbouring codes, ``step_min_ff`` and ``step_max_ff`` are the least and the greatest of the three, and ``q_on`` is the Q at code 11. ``cn_ff``, ``c1_ff`` and ``c2_ff`` are read from the current that returns through the bottom plate, which leaves out each plate's capacitance to the substrate.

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

.. list-table:: MIM banks and fixed MIMs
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
   * - ``c1_mim`` ``c1_ff``
     - 52.94
     - 52.94
     - 52.94
     - 52.94
     - 52.94
     - fF
   * - ``c2_mim`` ``c2_ff``
     - 128.4
     - 128.4
     - 128.4
     - 128.4
     - 128.4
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
   * - ``c1_cap``
     - ``c1_ff``
     - 44.84 to 55.92 fF
     - C1_mim of 50.38 fF, +-11 %
   * - ``c2_cap``
     - ``c2_ff``
     - 109.1 to 135.9 fF
     - C2 of 122.5 fF, +-11 %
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

The sizing study solves the macro with the kit's C-V at each corner and holds its rules at the kit's MIM sections ll and hh, so each band is centred on the value that the study assumed at the corner. The architecture names the spreads that a sizing must stand, gm +-20 %, C' +-10 %, Cb +-15 % and MIM +-11 %, and the gm limits of ``pair_nr`` already use the first of them. The steps of the bank are MIM and take +-11 %, and so do C1_mim and C2, the MIMs of the tank. Cn is the larger part of C' = Cgs + Cn, so Cn within +-10 % keeps C' within +-10 % whatever Cgs does. Cv lies across the tank beside C1, whose MIM takes +-11 %, and the sizing gives Cv no tolerance of its own, so Cv takes +-11 % as well. The library instances ``varactor_array`` and ``mim_bank`` are held to the kit's value of their own fingers and units with the bands of their macro counterparts. The band of ``cb_varactor`` in fingers differs slightly between corners through the block, and the rows take the band that lies inside that of every corner.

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

The varactor rows take hot, where the margin is least, and the switch row takes ff, rounded up to 0.9995 and 4.057. With the varactors at 0.9995 of the kit's Q and the band switch at a Q of 4.057 together, the selected root still grows at 40.7 per us at hot and at 62.0 per us or more at the other corners. A group of fingers of capacitance Cv behind a lossless block Cdc has (1 + Cv/Cdc) times the Q of its fingers, so the Q rows of ``cb_varactor`` ask 1.13 with band at 0 V and 1.023 with band at vdd. The ``q_on`` row of ``mim_bank`` takes the switch's need at 2.6 GHz, and ``band_switch`` has a row of its own at 1.8 GHz (section Band switch). The switch of the sizing, 240 um wide, gives the on branch a Q of 16.1 at 2.6 GHz with its largest on-resistance over the corners, and ``mim_bank`` was sized for a Q of 40. The same test requires each fixed MIM row to take its own spread, so that a row of Cn at +-11 % or of a tank MIM at +-10 % fails. These needs, the bands in their derived form and the joint growth were printed by ``.venv/bin/python -m pytest -s tests/test_caps_bench_limits.py``, which also fails when a row of ``signoff/primitives.toml`` no longer holds its derived limit, as when the sizing table changes.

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
   * - ``c1_mim`` ``c1_ff``
     - 50.401 fF
     - 50.401 fF, 4.87 um by 4.87 um
     - schematic
   * - ``c2_mim`` ``c2_ff``
     - 122.618 fF
     - 122.618 fF, 7.68 um by 7.68 um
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
   * - ``c1_mim`` ``c1_ff``
     - 52.94 fF
     - 50.40 fF
     - extracted
   * - ``c2_mim`` ``c2_ff``
     - 128.38 fF
     - 122.62 fF
     - extracted

The test also extracts ``varactor_array`` and the three fixed MIMs from ``build/gds`` with ``signoff extract`` into a temporary folder and requires their figures within 15 % of the kit's. The 4.5 % of ``cn_mim``, 5.0 % of ``c1_mim`` and 4.7 % of ``c2_mim`` are mostly the metal4 over the MIM that Magic counts on top of the kit's model. The post-processing in the decks is checked on stand-in cells. Banks of ideal capacitors and gate-set resistors, with a capacitor between their branches so that no two steps are alike, put the least and the greatest step at each position in turn and give the Q at code 11 by nodal analysis. A fixed MIM of 100 fF with unequal capacitances of its plates to ground reads 100 fF in each of the three MIM benches. Varactor cells of 2 and 3 kit fingers a side, in both orders, check that each side is printed in its place, and a capacitor between the sides checks that it counts twice. A bank with no loss, a missing cell in any fixed MIM bench and a garbled cell each make ngspice fail, and no figure is printed. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_caps_bench.py``.

Band switch
-----------

``band_switch`` is the tank band switch of the macro. Each output carries Cband, three ``sky130_fd_pr__cap_mim_m3_1`` units in one fixed bank over a metal3 bus, whose bottom plates form the terminal ta on the outp side and tb on the outn side. A series ``sky130_fd_pr__nfet_01v8`` joins ta and tb, and an inverter drives its gate from ``band``, so that band = 0 V turns the switch on and switches Cband onto the outputs in the low band. The switch and the inverter share one p-tap ring on ``vss``. Two returns, ``res_bias_band`` resistors of 20.8 kohm at tt, run from ta and tb to the tap of a divider from ``band`` to ``vss``, 8 kohm over 10 kohm of xhigh_po. The tap, and with it both terminals, sits at 0 V with band at 0 V and the switch on, and at 1.0 V with band at vdd and the switch off. Each return's trim lies at its tap end, and the junction of its trim and body is left unconnected.

The off terminals sit at 1.0 V so that each of them, carrying about 0.9 of its output's swing, stays above ground and within the 1.95 V that the kit states for its 1.8 V nfet at the largest high-band swing. Both divider legs are of one material, so the tap is a fixed share of band, 10/18, at every corner. The divider draws 100 uA from ``band`` in the high band. Its Thevenin resistance of 4.4 kohm adds to the returns when the terminals recover after a band change or a code step. A divider of 20 kohm over 25 kohm, with the same tap and 40 uA, left the macro's high band 667.0 ns to reach 90 % at tt, against 176.1 ns with this one, in ``signoff sim`` of the osc bench on the macro's schematic.

The two banks sit side by side, the outp bank mirrored to the left of the centre line. Each bank's bottom plates meet in a metal3 bus of 6 um below its row, and its top plates in metal4, which carries the pin. The switch lies centred below the banks with its fingers upright. The strips of ta rise to a bar above the device and those of tb fall across the gate's poly bar to a bar below it, each bar being metal1 under metal2 joined by via1 along its length. A metal3 riser from the left half of the upper bar meets the outp bank's bus, and one from the right half of the lower bar crosses the device to the outn bank's bus, so that each path is wide from the strips to the plates. The inverter sits beside the gate contact inside the switch's ring, and the returns stand in their own rings on either side, each with its upper head on its side's bus and its lower head on a metal3 tap line that runs below the switch. The divider's two legs stand in rings of their own beyond the outn return, the lower leg nearer the switch. The tap line reaches up to the upper head of each leg, the upper leg's lower head drops to the metal2 band line below the cell, and the lower leg's lower head runs in metal2 under the outn return to the switch's ring.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - MIM unit, ``unit_width`` by ``unit_length``
     - 18.35 um by 18.35 um
     - Cband = 2.054 pF of the chosen sizing over three units
   * - units a side, ``bits``
     - 3, from 2 bits
     - the sizing's three units for Cband
   * - switch, ``switch_fingers`` of ``switch_width`` by ``switch_length``
     - 48 fingers of 5 um by 0.15 um
     - the sizing's switch width of 240 um
   * - inverter nfet and pfet width, length
     - 1 um and 2 um, 0.15 um
     -
   * - divider, ``divider_upper`` and ``divider_lower`` at ``divider_width``
     - 8 kohm and 10 kohm of xhigh_po, 0.69 um wide
     - a tap of 1.0 V with band at vdd

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Connection
   * - ``outp``, ``outn``
     - top plates of the two banks, the tank nodes
   * - ``band``
     - inverter input and top of the divider, 0 V for the low band
   * - ``vdd``
     - inverter supply
   * - ``vss``
     - switch body, inverter ground, foot of the divider and the p-tap ring

Benches
~~~~~~~

``signoff`` runs two benches on the netlist extracted with wiring resistance, since that resistance lies in series with Cband and with the switch's few ohms. Both drive outp and outn in antiphase about 1.0 V, their level in the macro, so that the middle of the switch is a virtual ground, as in the per-side model of the sizing study.

.. list-table::
   :header-rows: 1

   * - Bench
     - Bias
     - Figures
   * - ``benches/band_switch.sp``
     - AC at 1.8 GHz with band at 0 V, AC at 2.6 GHz with band at vdd, and band swept from 0 V to vdd in 1 mV steps
     - ``c_on_ff``, ``q_on``, ``rs_on_ohm``, ``c_off_ff``, ``threshold_v``
   * - ``benches/band_switch_loss.sp``
     - band at vdd, a transient of 100 ns in 5 ps steps from the operating point with each output at 1.0 V plus or minus 0.9 V at 2.6 GHz, post-processed by ``python -m venro.measure.loss``
     - ``loss_off_uw``

With the switch on, each side is read as a series element, Z = V/I at the output, with ``c_on_ff`` = -1/(w Im Z), ``rs_on_ohm`` = Re Z and ``q_on`` = -Im Z / Re Z. This is Cband behind half the on-resistance in the sizing study. With the switch off, each side is read as a capacitance at the output, ``c_off_ff`` = Im Y / w with Y = I/V, since the sizing adds the off branch to the output node. ``threshold_v`` is the band voltage at which the switch gate, the inner net ``xdut.gate``, crosses vdd/2.

``loss_off_uw`` is the mean power that the source of each side delivers over the last 26 cycles, 90 to 100 ns, the swing and frequency of the sizing's off-state loss. The post-processor refuses a run in which either side differs by more than 1 % from the 26 cycles before, or takes no power, and it then prints no figure. Every figure is printed for outp and then for outn under one name, and a row judges both.

Figures
~~~~~~~

These figures were printed on the extracted netlists by ``signoff run signoff/primitives.toml`` in the 8-core ``.ci/run`` at commit 8d27048, first side then second where they differ, the larger of the two sides for ``q_on`` and ``rs_on_ohm``. The cell has an area of 5734.1 um2.

.. list-table:: ``band_switch``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``c_on_ff``
     - 2150.8
     - 2150.7
     - 2151.0
     - 2151.1, 2151.2
     - 2150.6
     - fF
   * - ``q_on``
     - 11.96
     - 11.49
     - 12.52
     - 13.35
     - 11.08
     -
   * - ``rs_on_ohm``
     - 3.441
     - 3.583
     - 3.285
     - 3.082
     - 3.715
     - ohm
   * - ``c_off_ff``
     - 236.0, 233.0
     - 242.0, 238.9
     - 229.2, 226.4
     - 235.2, 232.3
     - 236.4, 233.5
     - fF
   * - ``threshold_v``
     - 0.868
     - 0.864
     - 0.874
     - 0.832
     - 0.901
     - V
   * - ``loss_off_uw``
     - 19.07, 19.05
     - 19.54, 19.43
     - 18.59, 18.66
     - 19.09, 19.10
     - 19.04, 18.99
     - uW

One corner of ``band_switch.sp`` took about 8 s and one of ``band_switch_loss.sp`` about 30 s, single-threaded, and each side's power changed by less than 0.02 % between the last two spans.

Against returns to ``band``, which held the off terminals at vdd, the divider's 1.0 V raised ``c_off_ff`` by 8.5 to 11.7 fF, as the terminals' junctions are biased less, raised ``loss_off_uw`` by 0.20 to 0.93 uW, and left the other figures within 0.1 %.

The returns with their trims raised ``c_off_ff`` by 0.3 to 0.4 fF at every corner against the single body of 20 kohm, and lowered ``loss_off_uw`` by 0.20 uW on the first side and 0.93 uW on the second at tt. The other figures did not change in their printed digits.

Limits
~~~~~~

``tests/test_caps_bench_limits.py`` derives every limit from the chosen sizing and fails when a row no longer holds it.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - ``band_cband``
     - ``c_on_ff``
     - 1828.1 to 2279.9 fF
     - Cband of 2.054 pF, +-11 % as for the tank's other MIM parts
   * - ``band_q_on``
     - ``q_on``
     - at least 5.86
     - half of the growth margin, at 1.8 GHz
   * - ``band_c_off``
     - ``c_off_ff``
     - at most 203.2 fF
     - what the sizing puts at each output for the off switch
   * - ``band_loss_off``
     - ``loss_off_uw``
     - at most 28.73 uW
     - the sizing's off-state loss at its design swing
   * - ``band_threshold``
     - ``threshold_v``
     - 0.63 to 1.17 V
     - between the 1.8 V CMOS input levels

The Q need is found as for ``bank_q_on``, in the lossy model of the chosen sizing, with the switch's series resistance set to give the on branch the chosen Q, now at 1.8 GHz where the switch is on. The need per corner is 5.43 at tt, 4.93 at ss, 5.86 at ff, 4.68 at cold and 5.68 at hot, and the row takes ff. Since the need is a resistance, it equals the 4.057 at 2.6 GHz of ``bank_q_on`` times 2.6/1.8. With the varactors at 0.9995 of the kit's Q and the switch at a Q of 5.86 together, the selected root grows at 40.66 per us at hot and at 62.0 per us or more at the other corners.

The off capacitance is what the per-side model adds to the output in the high band: the wiring at the top plate, 79.7 fF, and Cband in series with the off terminal, 115.8 fF at ss, the largest over the corners of the switch rows, and the terminal's wiring, 15.7 fF, both of which the sizing took from ``mim_bank``. Cband enters at its typical value, as the five primitive corners keep the MIM typical. The loss limit is the sizing's largest off-state conductance over the corners, 70.95 uS a side at ss, times 0.9^2/2 for the 0.9 V design swing. It includes the two returns. The band pin is driven by 1.8 V CMOS logic, and the JESD8-7 input levels for 1.8 V, at most 0.35 vdd for a low and at least 0.65 vdd for a high, bound the threshold that reads both levels.

Missed rows
~~~~~~~~~~~

``band_c_off`` stands in ``signoff/pending`` with 242.0 fF at ss against at most 203.2 fF. The extracted cell carries 46.2 fF between ta and tb, which counts twice with the terminals in antiphase, and 31 to 34 fF from each terminal to the substrate, where the sizing took 15.7 fF of terminal wiring from ``mim_bank``. Most of the coupling between the terminals lies between the neighbouring contact strips of the switch's 48 fingers. Its top-plate wiring is only 6.1 fF to the substrate against the 79.7 fF of the sizing, and 91.2 fF lie between each output and its terminal beside Cband, the metal4 over the MIM that Magic counts on top of the kit's model. The off terminals sit at the divider's 1.0 V, where the sizing's device table holds them at 1.8 V, and the smaller reverse bias of their junctions adds about 10 to 12 fF at each output. The row can be met by a sizing that takes this cell's wiring and bias, which the sizing study's tables do not hold yet.

Before the returns were drawn, the terminals had no DC path but the switch's junctions and sat near 0 V. With band at vdd they swung below ground and the junctions conducted, which gave 290.3 fF of off capacitance at hot and a loss that did not settle at four corners.

Checks against the kit
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_band_switch_bench.py`` compares the switch's on-resistance at tt with a hand calculation from the BSIM4 parameters of the kit's ``sky130_fd_pr__nfet_01v8`` bin for L = 0.15 um and fingers of 5 um, in ``libs.tech/combined/continuous/models_fet.spice``, at the bias that the switch sees, the gate at vdd and both terminals at 0 V. The hand figure is the channel, Leff/(nf Weff mueff Coxe (Vgs - Vth)), with Vth from VTH0, K1 and LPE0 and the mobility of mobMod 0, plus the source and drain resistance RDSW and the diffusion's sheet resistance over the kit's default nrd. The second simulation is an operating point of the schematic's switch instance with its drain stepped by 1 mV each way.

.. list-table:: On-resistance at tt
   :header-rows: 1

   * - Quantity
     - By hand
     - Simulated
   * - Vth
     - 0.7059 V
     - 0.7079 V
   * - Ron, channel 2.229 ohm, RDSW 0.271 ohm, diffusion 0.538 ohm
     - 3.038 ohm
     - 3.161 ohm

The hand figure lies 3.9 % low, and the test allows 10 %, so a factor of two fails. The test then runs ``benches/band_switch.sp`` on the schematic at tt and compares each side's Q with 1/(w Cband Ron/2) at 1.8 GHz, with Cband from the kit's MIM parameters, 2053.5 fF, and the simulated Ron, which gives 27.25. The schematic gives 28.26 and 26.34. Its one switch instance has ta as its drain, and the kit's model splits the series resistance as 1.524 and 1.635 ohm between the sides, which swap when drain and source are swapped. Their sum gives a Q of 27.26. The test allows 8 % a side and 1 % for the sum. The extracted cell alternates drain and source between its fingers, and the series resistances of its sides agree within 0.1 %. Its wiring adds about 1.86 ohm a side at tt, which lowers the Q from 27.2 to 12.0.

The same test runs both benches on a stand-in cell of ideal parts, with unequal Cband on the two sides, a terminal capacitance, the returns and a switch conductance set by a gate that falls 1.5 V per volt of band. Nodal analysis of the stand-in gives each side's figures, and the benches agree within 0.01 % in AC and 0.05 % for the loss, with the threshold at 0.600 V. ``tests/test_measure_loss.py`` holds the post-processor to its settling rule just inside and just past 1 % in both directions, and makes it fail on a missing, repeated, garbled or non-finite power and on a missing log. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_band_switch_bench.py``.

Bias resistors
--------------

``res_bias_gate``, ``res_bias_band`` and ``res_bias_mid`` are the library's high-value resistors, drawn by ``venro.layout.resistor``. ``res_bias_gate`` and ``res_bias_mid`` each hold one ``sky130_fd_pr__res_xhigh_po`` body of 2 kohm per square, upright between two heads, in a closed p-tap ring of its own. ``res_bias_band`` holds such a body in series with a trim, a ``sky130_fd_pr__res_high_po`` body of 325 ohm per square, in one ring. The trim was added because the temperature coefficient of the xhigh_po body alone spans more than the two rows of ``res_bias_band`` allow.

Each head is 2.16 um of ``xpolycontact`` with an mcon strip and metal1 over it, and the ring's tap keeps 0.48 um from the resistors and their heads. In ``res_bias_band`` the trim stands upright from ``a`` in the first column, and the body stands 1 um to its right, up to ``b``. A metal1 strap 0.82 um wide runs between the columns from the trim's upper head to the body's lower head and carries the port ``t``. It keeps 0.14 um from the metal of ``a`` and ``b`` at any length of either body. The gap of 1 um keeps the RPM layer that Magic grows 0.29 um around the trim more than the 0.2 um of rpm.7 from the xhigh_po body. The value in ohms of the body, the body width and the value of the trim are the parameters, and the generator chooses the lengths. A trim of zero draws the plain resistor of ``res_bias_gate``.

In the core benches of the sizing study ``res_bias_gate`` is Rg, which biases the gates from vb through the centre tap of the two halves of Lg. That tap lies outside the macro, whose gates are each biased from vb through a ``res_bias_mid`` instead (``doc/macro.rst``, Gate bias). ``res_bias_band`` is one of the two returns that hold the band switch's terminals at the band pin's level. Its trim lies at the band pin's end, where the signal is small, so that the strap's capacitance to the substrate does not hang behind the trim from the swinging terminal. With the trim at the terminal's end instead, ``signoff run signoff/primitives.toml`` gave 21.0 uW for the band switch's ``loss_off_uw`` at ss, against 19.27 uW as drawn. ``res_bias_mid`` is one leg of the two dividers from vdd to vss whose taps, cbp and cbn, hold the band-select varactors behind the DC block at mid-supply, and it also biases each gate from vb.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell and part
     - Value
     - Width
     - Drawn body
     - Kit ``l``
     - Device
   * - ``res_bias_gate``
     - 10 kohm
     - 0.69 um
     - 3.01 um
     - 3.17 um
     - ``sky130_fd_pr__res_xhigh_po_0p69``
   * - ``res_bias_band``, body (``ohms``)
     - 16.6 kohm
     - 0.69 um
     - 5.105 um
     - 5.265 um
     - ``sky130_fd_pr__res_xhigh_po_0p69``
   * - ``res_bias_band``, trim (``trim``)
     - 4.3 kohm
     - 0.69 um
     - 7.84 um
     - 8.0 um
     - ``sky130_fd_pr__res_high_po_0p69``
   * - ``res_bias_mid``
     - 200 kohm
     - 0.69 um
     - 63.24 um
     - 63.4 um
     - ``sky130_fd_pr__res_xhigh_po_0p69``

The cells cover 22.62 um2 and 58.17 um2 in ``signoff run signoff/primitives.toml``. Both parts of ``res_bias_band`` take the cell's width, which must be one of the kit's discrete widths, 0.35, 0.69, 1.41, 2.85 and 5.73 um. A width or a value that cannot be drawn stops the generator with a message that names ``width``, ``ohms`` or ``trim``. ``res_bias_gate`` has no ``trim``, and ``res_bias_band`` refuses a trim of zero, since its port ``t`` would be missing.

The generator draws the body straight, up to 100 um, and has no folded body. ``res_bias_mid`` therefore stands 2.48 um wide and 69.35 um tall, which is less than the 93.39 um height of ``tail_dac``. A folded body would make it squarer, but it would need a generator that draws one.

The simulated models are those of the kit's combined library, in which each width-specific device calls the base model of the same name in ``continuous/models_resistors.spice``. The xhigh_po model gives the body as rs (l - 0.0592) / weff and each head as 188.2 / (weff + 1.41), in ohms with lengths in um, where weff = w - 0.056 and rs = 2000 ohm per square from ``continuous/parameters_res_nom.spice``. Below 0.69 um the model also takes 0.0672 um of weff off for each um of width below 0.69. At 0.69 um each head is 92.07 ohm. The high_po model gives the body as 325 (l + 0.247) / weff and both heads together as one element of 345.8312 / (weff + 0.1558), where weff = w - 0.001 less the same term below 0.69 um. At 0.69 um the heads are 409.36 ohm. The generator solves each model for l and draws the body 0.16 um shorter, since Magic extracts l as the drawn body plus 0.16 um for both devices (``l=l+0.16`` in the device lines of the kit's ``sky130A.tech``). The body's value is met at its model's nominal 25 C and the trim's at its model's 30 C, with no voltage across them. The xhigh_po model of the same name in ``libs.ref/sky130_fd_pr/spice`` has the same terms, but the width-specific devices there call another base model with one head element of 403 ohm at 0.69 um, which is not what is simulated.

The width of 0.69 um was chosen as follows. No DC current flows in the gate bias or the returns in the macro, each leg of the mid-supply dividers carries 4.5 uA, and a return carries at most 90 uA at the start of a band step, so current sets no width. Matching sets none either, since the two returns carry no DC current, the gate bias carries none, and the two legs of a divider, 63.4 um long, differ by 0.70 % for one sigma, but 0.69 um is the narrowest width that the kit's model takes without its correction for current crowding, and its body mismatch at 10 kohm is 3.1 % for one sigma against 6.7 % at 0.35 um (from 0.0464 / sqrt(w l) in ``continuous/models_global.spice``). Area grows quickly above it. At 10 kohm the cell measures 15.70, 22.62, 40.59, 92.13 and 257.41 um2 at the five widths, from ``python -m venro.layout --out cells --set width=W res_bias_gate``, ``make gds`` and ``signoff run signoff/primitives.toml --only drc,lvs``, which passed DRC and LVS at every width. The body's capacitance to the substrate, 0.106 fF/um2 over w (l + 2.08) in the kit's model, stays below 0.6 fF in ``res_bias_gate`` and ``res_bias_band`` at 0.69 um and is 4.6 fF in ``res_bias_mid``, and that of the trim, from the same term, is 0.74 fF.

Choice of the trim
~~~~~~~~~~~~~~~~~~

The xhigh_po body has tc1 = -1.47e-3 - 5e-7 rs = -2.47e-3 and tc2 = 2.7e-6 about 25 C, so its value falls by the factor 0.8615 at 85 C and rises by 1.172 at -40 C for any length. Its cold figure is then 1.361 times its hot one, while the rows allow 24.3 / 18.1 = 1.3425. A single body of 20 kohm read 17.20 kohm at hot and 23.41 kohm at cold, and the nominal value that meets the loss row at hot, 20.92 kohm, reads 24.6 kohm at cold.

The trim's body has tc1 = 0.514e-3 and tc2 = 1.22e-6 about 30 C (``tc1sky130_fd_pr__res_generic_pobody`` and ``tc2sky130_fd_pr__res_generic_pobody``) and its heads have none, so it rises by 3.2 % at 85 C and falls by 3.0 % at -40 C. A trim of about a quarter of the body brings the cold figure down to 1.263 times the hot one. The body of 16.6 kohm and the trim of 4.3 kohm put the figures 0.61 kohm above the loss row at hot and 0.68 kohm below the settling row at cold. A longer trim with a shorter body would widen both margins, but it would bring the returns' lower heads in ``band_switch`` below its switch's ring, and the band line, which runs below both, would move down. At 4.3 kohm the lower heads stay 0.1 um above the bottom of the switch's ring, so ``band_switch`` keeps its outline and its area of 5643.9 um2.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
     - ``res_bias_gate`` in the macro
     - ``res_bias_band`` in the macro
     - ``res_bias_mid`` in the macro
   * - a
     - metal1 over the lower head of the first column, the trim's in ``res_bias_band``
     - vb
     - band
     - the upper node of the leg, vdd or the tap
   * - b
     - metal1 over the body's upper head
     - centre tap of Lg
     - a terminal of the band switch
     - the lower node of the leg, the tap or vss
   * - sub
     - metal1 of the p-tap ring, and the kit devices' substrate terminal
     - vss
     - vss
     - vss
   * - t
     - the metal1 strap at the junction of the trim and the body, ``res_bias_band`` only
     -
     - unconnected
     -

Resistors inside other cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band switch places two returns inside its own cell and leaves each strap unconnected. ``resistor.sizes_for(ohms, width_um, trim)`` gives the sizes for a body value and a trim value, the trim zero for none. ``resistor.checked_sizes(cell_or_dict, overrides)`` gives those of a library cell or of a dict with ``ohms``, ``width`` and perhaps ``trim``, and ``resistor.Sizes(width_nm, length_nm, trim_length_nm)`` takes drawn lengths directly. ``resistor.part(sizes)`` returns a ``Part`` in its own frame, with the ring's outer corner at the origin.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - ``layout``
     - the shapes of the resistor and its ring, to place with ``Layout.place``
   * - ``a``, ``b``
     - the metal1 boxes of the ports ``a`` and ``b``
   * - ``t``
     - the metal1 strap at the junction, or None without a trim
   * - ``ring``
     - the outer edge of the p-tap ring
   * - ``sub``
     - a metal1 square on the ring's track, at mid height on the left side

The ring's metal1 is closed, so wiring from a head leaves over the ring in metal2 or above.

Checks
~~~~~~

All three cells pass DRC in the kit's KLayout deck and in Magic's full rules in ``signoff run signoff/primitives.toml``. LVS passes with one device and three ports for ``res_bias_gate`` and ``res_bias_mid`` and with two devices and four ports for ``res_bias_band``. LVS compares the body's length, and on a scratch copy of the schematic of ``res_bias_gate`` with l doubled it reported the difference. Magic extracts each body as ``sky130_fd_pr__res_xhigh_po_0p69`` and the trim as ``sky130_fd_pr__res_high_po_0p69``, each with the l of the schematic. It adds 0.8 fF of wiring from each head of ``res_bias_gate`` to the substrate, and 4.27 fF in ``res_bias_band``, of which 2.38 fF lies between the strap and the substrate. The structure check, ``python -m venro.check``, requires a closed p-tap ring around the poly of every resistor body, which it finds by the kit's poly resistor marker (66/13).

Characterisation
~~~~~~~~~~~~~~~~

The benches ``benches/res_bias_gate.sp`` and ``benches/res_bias_band.sp`` hold ``a`` and ``b`` near vdd, where vb, the band pin and the off switch's terminals sit, with 10 mV between them, and read the resistance from the current. ``benches/res_bias_mid.sp`` does the same with both heads at mid-supply, the level of the divider's tap. The kit's voltage terms change the value by less than 0.01 % at 10 mV. The body's substrate term lowers it by 0.1 % with the heads at 1.8 V.

ngspice does not apply the temperature coefficients of a resistor model to a resistor whose value is an expression of node voltages, and the xhigh_po body is such a resistor, so ngspice holds the body at its 25 C value at every temperature and moves only its heads. This is the kit's open issue "ngspice does not apply tc1, tc2 to resistors with equation for r". Each bench therefore multiplies the simulated value of the xhigh_po part by the body's factor 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 from the kit's model ``resbody``. The high_po trim is a plain resistor, which ngspice moves with temperature itself. ``benches/res_bias_band.sp`` reads the trim from ``a`` to ``t`` and the body from ``t`` to ``b`` from V(t), and corrects only the body. The factor also scales the body's heads, which hold 1.1 % of the body's value, so each figure lies within 0.2 % of the kit's model.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Reading
   * - ``gate_kohm``, ``band_kohm``, ``mid_kohm``
     - the cell's value, the body corrected
   * - ``gate_flat_kohm``, ``band_flat_kohm``, ``mid_flat_kohm``
     - the value as ngspice gives it
   * - ``band_body_kohm``
     - the body of ``res_bias_band`` from ``t`` to ``b``, corrected
   * - ``band_trim_kohm``
     - the trim of ``res_bias_band`` from ``a`` to ``t``

.. list-table:: Figures on the extracted netlists
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``gate_kohm``
     - 9.939
     - 9.939
     - 9.939
     - 11.700
     - 8.593
     - kohm
   * - ``gate_flat_kohm``
     - 9.988
     - 9.988
     - 9.988
     - 9.983
     - 9.975
     - kohm
   * - ``band_kohm``
     - 20.802
     - 20.736
     - 20.871
     - 23.620
     - 18.705
     - kohm
   * - ``band_flat_kohm``
     - 20.884
     - 20.818
     - 20.952
     - 20.768
     - 21.001
     - kohm
   * - ``band_body_kohm``
     - 16.509
     - 16.509
     - 16.509
     - 19.438
     - 14.282
     - kohm
   * - ``band_trim_kohm``
     - 4.294
     - 4.227
     - 4.362
     - 4.183
     - 4.424
     - kohm
   * - ``mid_kohm``
     - 198.917
     - 198.917
     - 198.917
     - 234.271
     - 172.208
     - kohm
   * - ``mid_flat_kohm``
     - 199.902
     - 199.902
     - 199.902
     - 199.897
     - 199.889
     - kohm

These figures were printed by ``signoff run signoff/primitives.toml``. ``signoff`` notes that no corner sets the kit's resistor sections, which move rs by 300 ohm per square either way for the body, 15 %, and which the five corners leave out. The process corners move only the trim, by -1.5 % at ss and +1.6 % at ff, since the kit's poly width offset ``sw_polycd`` enters the trim's weff.

Limits
~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - ``res_gate_kohm``
     - ``gate_kohm``
     - at least 1.24 kohm
     - ten times the reactance of the two halves of Lg in parallel at 2.6 GHz
   * - ``res_band_loss``
     - ``band_kohm``
     - at least 18.1 kohm
     - the least return with which the sizing's selected root still grows at 40 per us at every corner
   * - ``res_band_settle``
     - ``band_kohm``
     - at most 24.3 kohm
     - a switch terminal's time constant within the 60 ns that the plan gives for its settling
   * - ``res_mid_value``
     - ``mid_kohm``
     - 160 to 240 kohm
     - twice the Cb bias resistance of the sizing's transistor-level runs, within 20 %

In the odd mode the centre tap of Lg is a virtual ground and Rg carries no signal. In the even mode both gates move together, and each finds only Rg in series with the two halves of Lg in parallel between itself and vb. Rg suppresses the even mode when that branch is resistive, so the limit asks for Rg at ten times the reactance of Lg / 2, with the sizing's Lg of 15.13 nH a side, at 2.6 GHz, the higher of the two bands, where that reactance is larger. This gives 1.236 kohm.

With the switch off, in the high band, each terminal follows its output through Cband, so each return loads its output with share^2 / R, where the share is Cband over the terminal's whole capacitance. The sizing's lossy model holds this load with returns of 20 kohm, inside the off switch's loss from the device table. The least return at each corner is the one that brings the least growth of the selected root down to the sizing's bar of 40 per us, with the varactors and the band switch at the Q of their rows. It is 0.82, 0.64, 2.47 and 0.55 kohm at tt, ss, ff and cold, and 18.08 kohm at hot, where the growth margin is least. A lower limit must hold at every corner, so the row takes the one of hot.

When the band pin steps, each terminal moves through its return into Cband, the switch's off capacitance and the terminal's wiring. The largest of these over the corners and the MIM sections of the sizing is 2.465 pF, against the 2.8 pF that the plan names. The plan gives about 60 ns for the terminals to settle after a band change, which is one time constant of its 20 kohm on 2.8 pF. The row holds the time constant at the largest terminal capacitance to that figure, which gives at most 60 ns / 2.465 pF = 24.3 kohm after rounding inward. One time constant leaves 37 % of the step. The switch bench opens its window 250 ns after the band change, more than four time constants later, and that bench decides whether the macro needs more. Settling to 95 % of the step within 60 ns would need at most 8.11 kohm, which the loss row forbids.

The sizing's transistor-level runs held cbp and cbn at mid-supply behind 100 kohm each (``RBIAS`` in ``venro/analysis/transient.py``). Two legs of 200 kohm in parallel give the same 100 kohm at the tap, so the macro keeps the bias of those runs. The row allows 20 % either way about 200 kohm, which holds the body's temperature spread, +17.8 % at -40 C and -13.4 % at 85 C against 27 C from the kit's ``resbody`` coefficients. The two legs of a divider are the same cell, so the tap stays at mid-supply whatever their common value, and the row judges only the impedance behind it. The kit's resistor sections, which move rs by 15 % and which no corner sets, are not part of the band.

``tests/test_res_bias_limits.py`` derives these limits from the sizing table, the device table and the rows of ``signoff/primitives.toml``, and fails when a row no longer holds its derived limit. It also checks the share of the returns against the power that the device table's loss bench found in them, 37.609 uW against 37.648 uW by hand at tt, 200 um and 0.9 V. It holds ``res_mid_value`` to twice ``RBIAS`` with 20 % either way, and the body's temperature spread inside that band. The figures above were printed by ``.venv/bin/python -m pytest -s tests/test_res_bias_limits.py``.

Results
~~~~~~~

All three cells meet their rows at every corner in ``signoff run signoff/primitives.toml``. ``res_bias_mid`` reads 172.21 kohm at hot and 234.27 kohm at cold against ``res_mid_value``, 160 to 240 kohm. ``res_bias_band`` reads 18.705 kohm at hot against at least 18.1 kohm and 23.620 kohm at cold against at most 24.3 kohm. The macro benches take each return as an ideal 20 kohm, which lies between the hot and cold figures of the drawn return.

Check against the kit
~~~~~~~~~~~~~~~~~~~~~

``tests/test_res_bias_bench.py`` runs each bench with the kit's combined models on the cell's schematic at tt, at -40 C and at 85 C, and on the netlists that ``signoff extract`` writes from ``build/gds``. It compares each figure with the kit's models worked by hand. The body is rs times the squares (l - 0.0592) / weff with the substrate term, plus two heads, each with its temperature coefficients. The trim is 325 ohm times the squares (l + 0.247) / (w - 0.001) with its coefficients about 30 C, plus its heads. At -40 C and 85 C the test compares the body and the trim of ``res_bias_band`` apart as well, and requires the cold figure to lie above the 25 C one and the hot figure below it. The body's factor applied to the whole value, as the bench of a single body does, misses the hand figure by 3.4 % at 85 C, and the test requires that miss to exceed 1 %. The test also checks that the generator's numbers are those of the kit's files and that the kit's extraction rules add 0.16 um to both devices at every width. It runs the bench on a schematic with half the body, on one with half the trim, and on a missing and a garbled cell of each kind.

.. list-table:: Bench against the kit
   :header-rows: 1

   * - Cell, netlist and part
     - Bench
     - By hand
     - Unit
   * - ``res_bias_gate`` schematic, tt
     - 9.9387
     - 9.9395
     - kohm
   * - ``res_bias_band`` schematic, tt
     - 20.8022
     - 20.8030
     - kohm
   * - ``res_bias_band`` schematic, tt, trim
     - 4.2935
     - 4.2935
     - kohm
   * - ``res_bias_band`` schematic, -40 C
     - 23.6204
     - 23.5895
     - kohm
   * - ``res_bias_band`` schematic, -40 C, body and trim
     - 19.4377 and 4.1827
     - 19.4068 and 4.1827
     - kohm
   * - ``res_bias_band`` schematic, 85 C
     - 18.7054
     - 18.7290
     - kohm
   * - ``res_bias_band`` schematic, 85 C, body and trim
     - 14.2816 and 4.4238
     - 14.3052 and 4.4238
     - kohm
   * - ``res_bias_gate`` extracted, tt
     - 9.9386
     - 9.9395
     - kohm
   * - ``res_bias_band`` extracted, tt
     - 20.8021
     - 20.8030
     - kohm
   * - ``res_bias_mid`` schematic, tt
     - 198.9179
     - 198.9178
     - kohm
   * - ``res_bias_mid`` extracted, tt
     - 198.9169
     - 198.9178
     - kohm

At 0.69 um and tt the body of ``res_bias_band`` is 8.211 squares of 2000 ohm with two heads of 92.07 ohm, and the trim 11.970 squares of 325 ohm with 409.36 ohm of heads. The body of ``res_bias_mid`` is 99.907 squares, and its hand figure takes the substrate term at mid-supply, where its bench holds the heads. The test requires agreement within 0.2 %, so a factor of two fails. The body's figures lie 0.16 % off the hand figures at -40 C and 85 C because the bench's factor also scales the heads, which ngspice has already moved. These figures were printed by ``.venv/bin/python -m pytest -s tests/test_res_bias_bench.py``.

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
