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
