Tail DAC
========

``tail_dac`` sets the tail current of the VCO. It is a 5-bit binary current-steering array of 32 equal NMOS mirror units, the reference unit and 31 output units, with the 28 dummy units of the ring that ``mirror_cc`` draws around its grid. Bit n owns 2^n output units, whose drains meet on a net ``x<n>``. An on switch joins ``x<n>`` to ``ct`` when ``code<n>`` is high, and a dump switch joins it to ``vdd`` when it is low, so every unit carries its current at every code and the supply current does not depend on the code. Each bit has an inverter that drives the dump switch from ``code<n>``. The reference current enters ``iref``, which is the drain and gate of the reference unit and the gate of every output unit.

The schematic is drawn in xschem, ``xschem/tail_dac.sch`` with its symbol ``xschem/tail_dac.sym``, from the kit's ``nfet_01v8`` and ``pfet_01v8`` symbols. ``make schematics`` netlists it with the kit's ``xschemrc`` into ``build/xschem/tail_dac.spice``, which is the LVS reference of the layout and the netlist of the schematic runs. Repeated units are vectored instances, such as ``Munit4[15:0]`` for the 16 units of bit 4 and ``Mdummy[27:0]`` for the dummies, so a count is changed in one place. The sizes come from ``CELLS["tail_dac"]`` in ``venro/layout/library.py``, which the layout generator reads too.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - ``ct``
     - analog
     - output, the centre tap of L1
   * - ``iref``
     - analog
     - reference current input, one unit's current
   * - ``code0`` to ``code4``
     - digital
     - bits 0 to 4, high steers the bit's units into ``ct``
   * - ``vdd``
     - supply
     - 1.8 V, takes the dumped current
   * - ``vss``
     - supply
     - ground, sources and bodies of the nfets

The subcircuit has its ports in this order.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Count
     - Drain, gate, source, body
     - W, L, fingers
   * - reference unit, ``sky130_fd_pr__nfet_01v8``
     - 1
     - ``iref``, ``iref``, ``vss``, ``vss``
     - 24 um, 1 um, 4
   * - output units of bit n
     - 2^n
     - ``x<n>``, ``iref``, ``vss``, ``vss``
     - 24 um, 1 um, 4
   * - dummy units
     - 28
     - all on ``vss``
     - 24 um, 1 um, 4
   * - on switch of bit n
     - 1
     - ``ct``, ``code<n>``, ``x<n>``, ``vss``
     - 3 x 2^n um, 0.15 um, 2^n
   * - dump switch of bit n
     - 1
     - ``vdd``, ``codeb<n>``, ``x<n>``, ``vss``
     - 3 x 2^n um, 0.15 um, 2^n
   * - inverter nfet of bit n
     - 1
     - ``codeb<n>``, ``code<n>``, ``vss``, ``vss``
     - 1 um, 0.15 um, 1
   * - inverter pfet of bit n, ``sky130_fd_pr__pfet_01v8``
     - 1
     - ``codeb<n>``, ``code<n>``, ``vdd``, ``vdd``
     - 2 um, 0.15 um, 1

A unit is the unit of ``mirror_cc``, and a switch has one finger of 3 um for each unit that it carries, so every unit sees the same switch.

Output levels
-------------

The DAC is characterised with ``ct`` held at two levels. The settled level of the tail node is its mean over the last 100 ns of a run, and the low level is its lowest instantaneous value there, where the oscillation swings it at twice the tank frequency. Both come from the chosen sizing's transistor-level core with an ideal tail, ``.venv/bin/python -m venro.analysis.transient --corners tt ss ff cold hot --bands low high --starts rest --vtunes 0 1.8 --jobs 2``, read from ``v(ct)`` in each run's ``wave.txt``.

.. list-table:: ct over the last 100 ns of the 20 runs
   :header-rows: 1

   * - Band, vtune
     - Mean at tt
     - Lowest at tt
     - Lowest at any corner
   * - low, 0 V
     - 1.139 V
     - 1.101 V
     - 1.077 V (hot)
   * - low, 1.8 V
     - 1.165 V
     - 1.080 V
     - 1.061 V (hot)
   * - high, 0 V
     - 1.123 V
     - 1.073 V
     - 1.031 V (ss)
   * - high, 1.8 V
     - 0.955 V
     - 0.941 V
     - 0.906 V (ss)

The bench takes 1.10 V for the settled level, within the 0.955 V to 1.165 V of the tt means, and 0.90 V for the low level, the lowest value of all 20 runs rounded down. In the first 8 ns of each run, as the core starts from rest, ``ct`` dips to -0.03 V at the lowest, and that start is left out.

Unit sizing
-----------

The unit's size was chosen for ``mirror_cc`` (the primitives, ``mirror_cc``, Sizing). Its mismatch is taken here against the DAC's rows. The kit draws a threshold shift for each instance with a sigma of 3.356 mV um / sqrt(W L), times the geometry factor of the model's ``delvto``, which is 1.0312 for one instance of 24 um by 1 um and 1.0710 for a finger of 6 um by 1 um. A unit's current then has the relative sigma (gm/Id) sigma(Vth). The step at midscale, where the 16 units of bit 4 take over from the 15 units below, carries the errors of all 31 output units, so its sigma is sqrt(31) unit sigmas in LSB. The other major steps carry fewer units and are smaller.

.. list-table:: Midscale DNL by hand at tt
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted, four fingers a unit
   * - sigma of a unit's threshold
     - 0.706 mV
     - 0.734 mV
   * - gm/Id of a unit
     - 8.54 /V
     - 8.54 /V
   * - sigma of a unit's current
     - 0.603 %
     - 0.626 %
   * - sigma of the midscale DNL, sqrt(31) unit sigmas
     - 0.0336 LSB
     - 0.0349 LSB
   * - 0.5 LSB in these sigmas
     - 14.9
     - 14.3
   * - median of the worst of 30 samples, 2.28 sigmas
     - 0.077 LSB
     - 0.080 LSB

gm/Id and the threshold sigma were printed by ``.venv/bin/python -m pytest -s tests/test_mirror_bench.py -k matching``. The median of the largest magnitude of 30 normal samples lies at 2.28 sigmas, where (2 Phi(x) - 1)^30 = 0.5. With 0.5 LSB at more than 14 sigmas, no sample of 30 is expected near the limit of ``dac_dnl``.

Bench
-----

``benches/dac.sp`` holds ``ct`` with a voltage source, feeds 153.7 uA, one unit's current, from ``vdd`` into ``iref``, and drives the code inputs from ideal sources at 0 V or ``vdd``. At each level of ``ct`` it steps through the 32 codes with ``alter`` and an operating point, and prints the current into ``ct`` as ``ct900_code_N`` and ``ct1100_code_N``, the prefix naming the level in mV. With the code at 31 it then sweeps ``ct`` from 0 to 1.1 V in 5 mV steps and prints the compliance, the lowest ``ct`` at which the current stays within 0.5 LSB of its value at 1.1 V.

``.venv/bin/python -m venro.measure.dac`` reads the code currents of each level and prints that level's figures under its prefix, and the worst over both levels without one. The LSB is that of the end-point line, (I31 - I0) / 31.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``dnl_abs_lsb``, ``dnl_code``
     - largest magnitude of a step less one LSB, and the code it steps into
   * - ``step_min_lsb``
     - least step
   * - ``inl_abs_lsb``, ``inl_code``
     - largest magnitude of a code's distance from the end-point line, and its code
   * - ``LEVEL_lsb_ua``, ``LEVEL_full_scale_ma``
     - LSB and the current at code 31 at one level
   * - ``compliance_v``
     - lowest ``ct`` with the code 31 current within 0.5 LSB of its value at 1.1 V
   * - ``vdd_ma``
     - current from ``vdd`` at code 31 and 1.1 V, the reference included
   * - ``supply_ma``
     - ``vdd_ma`` and the current into ``ct`` together, all that the DAC takes from the supply in the macro

.. list-table:: Schematic at the corners, without mismatch, from ``signoff sim -D tail_dac_layout= signoff/vco.toml dac --schematic --samples 0``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
   * - full scale at 1.10 V
     - 4.745 mA
     - 4.729 mA
     - 4.762 mA
     - 4.735 mA
     - 4.752 mA
   * - full scale at 0.90 V
     - 4.736 mA
     - 4.721 mA
     - 4.750 mA
     - 4.727 mA
     - 4.740 mA
   * - LSB at 1.10 V
     - 153.07 uA
     - 152.54 uA
     - 153.61 uA
     - 152.73 uA
     - 153.28 uA
   * - ``compliance_v``
     - 0.597 V
     - 0.578 V
     - 0.620 V
     - 0.585 V
     - 0.613 V
   * - ``vdd_ma``
     - 0.1537 mA
     - 0.1537 mA
     - 0.1537 mA
     - 0.1537 mA
     - 0.1537 mA
   * - ``supply_ma``
     - 4.899 mA
     - 4.882 mA
     - 4.916 mA
     - 4.888 mA
     - 4.905 mA

The compliance lies 0.28 V or more below the low level of 0.90 V. At code 31 no unit is dumped, so ``vdd`` carries only the reference.

.. list-table:: Schematic over 30 mismatch samples at tt, from ``signoff run -j 2 -D tail_dac_layout= signoff/vco.toml``
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
   * - ``dac_dnl``
     - 0.0728 LSB
     - sample 9, the step into code 16 at 1.10 V
     - at most 0.5 LSB
   * - ``dac_monotonic``
     - 0.927 LSB
     - sample 9
     - at least 0
   * - ``dac_inl`` (stretch)
     - 0.0493 LSB
     - sample 18, code 7
     - at most 0.5 LSB

The worst DNL lies near the hand median of 0.077 LSB. Over the 30 run logs of that run, in ``build/signoff/vco/spec/dac``, the step into code 16 has a sigma of 0.028 LSB at both levels, 0.83 times the hand figure of 0.0336 LSB. The two levels differ by less than 0.001 LSB in every figure. One run of the bench, 64 operating points and the sweep, took 1.0 s of ngspice on one core.

Checks of the bench
-------------------

``tests/test_dac_bench.py`` runs the deck on stand-in cells of ideal sources. An ideal DAC gives no DNL or INL and the expected full scale, ``vdd_ma`` and ``supply_ma``. An MSB of 16.2 or 15.8 units gives the DNL at code 16 that the end-point line predicts, and one of 15 units a step of zero, a DNL of 1 LSB. A current that falls in proportion to ``ct`` below a knee gives a compliance of the knee times (1 - 1/62). A cell whose outputs carry no current gives no figure, and a missing or garbled cell makes ngspice fail. The test also works the DNL, INL, least step and LSB of sample 9 again by plain arithmetic from its printed code currents, kept in ``tests/cases/dac/tt_sample_9``, and requires the post-processor's figures within 0.01 %. ``tests/test_measure_dac.py`` checks the post-processor on its own, with a DNL just either side of the limit, worst figures picked from levels given in either order, and garbled, mixed and incomplete logs refused.

``tests/test_dac_schematic.py`` netlists the schematic with xschem and compares it device for device with the sizes of the library, with its ports in order, and counts the terminals on each net. The same test on a copy whose bit 4 has 15 units finds the missing unit.

Layout
------

``venro.layout.dac`` draws ``tail_dac`` from the library sizes that the schematic shares. The mirror array is the one of ``mirror_cc``, placed whole with its dummy ring and p-tap ring, and its six drain buses in metal3 run upright on its right. The five bits stand in a column to the right of the buses, the MSB lowest. Each bus turns right into its bit's block above the buses to its right, so that no two buses cross.

A block holds the on switch, from the bit's node to ct, and the dump switch, from the node to vdd, side by side, each with 2^n fingers of 3 um by 0.15 um for bit n. The node bars of the two switches are joined above them, and the bus enters on the left of the on switch's bar. The inverter sits below, with its output under the dump switch's gate and its input led to the on switch's gate, and its n-tap joins the dump switch's far bar, which is vdd. Each block has a p-tap ring of its own, and a metal1 spine ties the rings to the array's. The reference bus leaves below the array and meets the gate bus, which makes the reference diode-connected at the iref pin. The common source sheet of the array is tied to the ring over its upper side.

ct is a metal4 bus and vdd a metal3 bus to the right of the column. The pins are ct on metal4, iref and vdd on metal3, the codes on metal2 and vss on the array's ring.

Sign-off
--------

``signoff/vco.toml`` lists ``tail_dac`` and the macro ``vco_dualband``, which has no layout yet. ``tail_dac`` is clean in Magic's full rules and the kit's KLayout deck, and LVS matches its layout with ``build/xschem/tail_dac.spice``. Its rows are judged on the netlist extracted with capacitance only. The netlist extracted with wire resistance holds about 10000 resistors, and its 30 samples took 42 core-minutes in one run, which the CI budget cannot carry. The array's wiring resistance is judged in the rows of ``mirror_cc``, where it moves a group by less than 0.1 %.

.. list-table:: Extracted ``tail_dac`` over 30 mismatch samples at tt
   :header-rows: 1

   * - Row
     - Capacitance only, ``signoff run signoff/vco.toml``
     - With wire resistance, one run outside CI
     - Limit
   * - ``dac_dnl``
     - 0.0872 LSB, sample 10
     - 0.0911 LSB, sample 10
     - at most 0.5 LSB
   * - ``dac_monotonic``
     - 0.913 LSB, sample 10
     - 0.909 LSB, sample 10
     - at least 0
   * - ``dac_inl`` (stretch)
     - 0.0472 LSB, sample 10
     - 0.0532 LSB, sample 10
     - at most 0.5 LSB

The run with capacitance only took 1 min 3 s on 8 cores, and the one with wire resistance 5 min 54 s.

Two faults are planted in ``signoff/vco.toml``. ``dac_lsb_open`` patches the layout generator alone, so that the LSB's drain bus stops short of its switches, and LVS finds the open net. ``dac_msb_15_units`` patches the generator and the schematic together, so that the MSB keeps 15 units and its sixteenth joins the reference, and ``dac_dnl`` reads 1.09 LSB at tt sample 27. Both were caught in the same run.
