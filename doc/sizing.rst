Sizing study
============

The sizing study sizes one side of ``vco_dualband`` against the sizing rules of ``doc/benches.rst`` (section Sizing rules) and of the plan, at every corner of the device table, at the nominal, low and high MIM corners, at the four coarse codes, in both band states and over the whole vtune span. No sizing of the plain topology and none of the three design changes of the plan meets every rule. The best sizing of the plain topology misses the frequency rule at tt and the band window by 4.9 % and holds every other rule, and it is the chosen sizing that the transistor-level bench runs. The code is ``venro/analysis/sizing.py`` with the network solvers in ``venro/analysis/taps.py``, and the chosen sizing with its roots is ``venro/analysis/data/sizing.toml``.

Commands
--------

All commands run from the repository root.

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``.venv/bin/python -m venro.analysis.sizing sweep``
     - random search and local search of one variant, with ``--variant``, ``--reading``, ``--seed``, ``--count``, ``--keep``, ``--steps``, ``--nominal`` and ``--model``
   * - ``.venv/bin/python -m venro.analysis.sizing polish``
     - local searches from a recorded attempt that keep the finger counts even
   * - ``.venv/bin/python -m venro.analysis.sizing report``
     - the tables of this page for the chosen sizing, or for one attempt with ``--attempt``, with exit status 1 while a rule fails
   * - ``.venv/bin/python -m venro.analysis.sizing write``
     - writes ``venro/analysis/data/sizing.toml`` for the chosen sizing
   * - ``.venv/bin/python -m venro.analysis.sizing check``
     - recomputes every root stored in ``sizing.toml`` from the device table, with exit status 1 beyond 0.1 %

Per-side model
--------------

One side of the differential mode is solved as in ``venro.analysis.roots``, with the tank of equation (6), the active network of equation (3) with C' = Cgs + Cn and Cb' = Cb + Cgd, gds across the tank and the plan's inductor model on L1, L2 and Lg. Device values come from ``venro/analysis/data/devices.toml`` and are placed as follows.

.. list-table::
   :header-rows: 1

   * - Value
     - From the table
     - Placed at
   * - gm, gds
     - terminal values of the nfet rows, bilinear in width and current
     - the device's VCCS, and gds from the source to AC ground
   * - Cgs
     - nfet rows, which hold the gate-body part
     - C' with Cn, since the body is tied to the source
   * - Cgd
     - nfet rows
     - Cb', since the drain is at vdd
   * - Cdb
     - nfet rows, drain junction without drawn area
     - C1 at out, since the drain junction runs from vdd to the body and the body is the source
   * - Vgs
     - nfet rows
     - the DC level of out, vdd - Vgs, which sets V(c0) - V(c1) = vdd - Vgs - vtune of Cv
   * - Cv
     - C-V of cap_var_lvt at 19 points of vtune from 0 to 1.8 V, times the fingers
     - C1 at out
   * - Cb
     - C-V at +0.9 V (band = 0) or -0.9 V (band = 1), times the fingers, in series with Cdc
     - Cb'
   * - C1_mim, C2, Cn, Cdc, Cstep
     - MIM per area at nominal, and the ratios of the low and high sections to it
     - scaled together at each MIM corner

The source junction is shorted by the body tie and carries no current. The junction of the isolated p-well to the deep n-well also sits at out, but the device table does not hold it, so it is left to extraction. The MIM corners are the kit's capacitor sections with typical transistors, and their ratios are applied at every transistor corner, so a sizing is judged at all 15 pairs.

The plan's model takes both varactors as ideal capacitors, while the device table gives cap_var_lvt a Q at 2 GHz of 4.2 to 6.2 at +0.9 V and 2.5 to 3.6 in its transition. The study therefore solves every condition twice. The plan model is the plan's per-side model, solved with ``roots.solve`` and its polynomial. The lossy model adds to each varactor finger the series resistance 1 / (w C Q) from the table's C and Q at 2 GHz, held constant over frequency, as Rv in series with Cv at out and Rb in series with the Cb varactor behind its DC block. It is solved by ``taps.solve``, the modified nodal equations of the same network with the roots taken as eigenvalues. A sizing must meet every rule in both models. Without the resistances the two solvers agree to 1e-8 (``tests/test_sizing.py``).

Scoring
-------

Each rule gives a margin, the figure over its limit less one, so that a negative margin breaks the rule. The root rules are judged at every point of the vtune span, and fine tuning over the span, as (fmax - fmin) / ((fmax + fmin) / 2). The selected root is the fastest-growing one, and the span must follow one mode, so at each vtune step the root nearest to the last selected root must be the selected one again. A condition without a root between 1 and 4 GHz, or with a root that misses Yt + Ya = 0, breaks its state. The frequency rule is judged at tt, nominal MIM and code 0. The supply at code 31 is both device currents plus the DAC reference of 50 uA, the plan's 4.70 mA less its 4.65 mA full scale. The score of a sizing is its least margin over every rule, condition and model, which is 4560 root solutions for one sizing.

The calibration of attempt (1) is judged in two readings. Under the bias reading, a power-up calibration picks the Cb bias V(c0) - V(c1) of each band at each corner and MIM corner from 12 levels between -0.9 V and +0.9 V, and all four codes must still hold. Under the code reading it picks the coarse code too, so that only the chosen code must hold, which gives up the rule of review case R3. The frequency rule is then judged at the code that the calibration picks at tt.

Sweep
-----

Each sweep draws a count of sizings from one seeded generator and scores them on four worker processes. The tank is drawn by its bare poles, the lower one between 1.6 and 2.8 GHz and the ratio of the two between 1.15 and 2.2, by C1/C2 between the existence bound of ``doc/analysis.rst`` and six times it, by the family (the smaller or the larger root L2/L1) and by L1. C1_mim is then what the tank needs at tt and vtune 0.9 V beyond the varactor and the junction. Lg, Cn, Cdc, Cstep and the finger counts are drawn log-uniform, the device width in 10 um steps from 80 to 240 um and the current from 1.5 to 2.475 mA. For half of the sizings, Cn, Cdc and the Cb fingers are instead set so that the low state's window closes (wp) and the high state's opens (wx) between the bands. The best eight sizings then start local searches of a fixed number of steps. Inductors lie between 0.5 and 20 nH and capacitors between 10 fF and 20 pF. The sweeps below took 3 to 12 minutes each on four cores.

Chosen sizing
-------------

The chosen sizing is the best of the plain topology, from ``sweep --variant plain --count 8000 --keep 8 --steps 300 --seed 2`` followed by ``polish --attempt plain --seed 1 --starts 4 --steps 600``, which keeps both finger counts even so that the varactor arrays can split each side A B B A. Of its four local searches, the chosen one is the best whose start-up growth holds at every condition. The best of the four scores -0.0467 but grows at only 39.4 per us at hot, as ``polish`` prints. Values are per side, and the fingers are cap_var_lvt fingers of 10 um by 0.5 um.

.. list-table:: Sizing per side, printed by ``.venv/bin/python -m venro.analysis.sizing report``
   :header-rows: 1

   * - Element
     - Value
     - Unit
   * - L1
     - 3.016
     - nH
   * - C1_mim
     - 1546
     - fF
   * - L2
     - 16.71
     - nH
   * - C2
     - 185
     - fF
   * - Lg
     - 14.44
     - nH
   * - Cn
     - 170.5
     - fF
   * - Cdc
     - 432.3
     - fF
   * - Cstep
     - 72.51
     - fF
   * - Cb_fingers
     - 14
     - fingers
   * - Cv_fingers
     - 94
     - fingers
   * - width
     - 150
     - um
   * - current
     - 2.422
     - mA

.. list-table:: Margins, printed by ``.venv/bin/python -m venro.analysis.sizing report``
   :header-rows: 1

   * - Rule
     - Margin
     - Worst figure
     - Where
   * - found
     - none
     - holds
     - every condition
   * - single
     - none
     - holds
     - every condition
   * - growth
     - +0.0313
     - 41.3 per us
     - hot, MIM low, code 0, low band, Cb bias +0.9 V, vtune 0.6 V, lossy model
   * - decay
     - +28.5473
     - 443.2 per us
     - ss, MIM high, code 0, high band, Cb bias -0.9 V, vtune 1.8 V, plan model
   * - window
     - -0.0492
     - 2.0917 GHz
     - ff, MIM high, code 3, high band, Cb bias -0.9 V, vtune 0.0 V, plan model
   * - continuity
     - none
     - holds
     - every condition
   * - fine
     - +0.7526
     - 10.52 %
     - hot, MIM high, code 3, high band, Cb bias -0.9 V, lossy model
   * - target
     - -0.0494
     - 1.8889 to 2.1632 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, lossy model
   * - supply
     - +0.0212
     - 4.894 mA
     - code 31

The growing-root rules, growth, the decay of every other root, fine tuning, continuity and the supply hold, growth with the least margin of 3.1 % at hot in the low band. The band window and the frequency rule miss by 4.9 %. The roots of every corner, MIM corner and band are printed by ``.venv/bin/python -m venro.analysis.sizing report``. Each row gives the lowest and the highest selected root over the four codes and the vtune span, and the least fine-tune range, growth and decay among them.

=====  ======  ====  ====  ==========  ==========  ===============  =====================  ====================
Model  Corner  MIM   Band  fmin (GHz)  fmax (GHz)  Least range (%)  Least growth (per us)  Least decay (per us)
=====  ======  ====  ====  ==========  ==========  ===============  =====================  ====================
plan   tt      typ   low   1.8600      2.1438      12.82            447.4                  968.8
plan   tt      typ   high  2.1735      2.5144      13.13            1024.3                 734.9
plan   tt      low   low   1.9252      2.2410      13.84            442.2                  1054.1
plan   tt      low   high  2.2344      2.6146      14.27            1062.3                 925.1
plan   tt      high  low   1.7996      2.0548      11.87            452.1                  897.4
plan   tt      high  high  2.1143      2.4203      12.10            982.0                  551.1
plan   ss      typ   low   1.8945      2.1768      12.47            512.8                  970.6
plan   ss      typ   high  2.2103      2.5520      12.89            1132.0                 642.1
plan   ss      low   low   1.9603      2.2760      13.53            507.6                  1056.7
plan   ss      low   high  2.2731      2.6551      14.04            1179.9                 846.6
plan   ss      high  low   1.8333      2.0860      11.48            515.9                  898.0
plan   ss      high  high  2.1491      2.4555      11.87            1079.4                 443.2
plan   ff      typ   low   1.8376      2.1173      12.88            366.1                  969.4
plan   ff      typ   high  2.1497      2.4878      13.25            950.5                  822.1
plan   ff      low   low   1.9029      2.2125      13.82            358.2                  1053.9
plan   ff      low   high  2.2096      2.5855      14.35            981.0                  1000.3
plan   ff      high  low   1.7773      2.0301      11.98            374.9                  898.9
plan   ff      high  high  2.0917      2.3959      12.24            916.1                  647.2
plan   cold    typ   low   1.8763      2.1610      12.81            458.2                  972.5
plan   cold    typ   high  2.1920      2.5469      13.57            1167.6                 699.3
plan   cold    low   low   1.9420      2.2587      13.81            449.3                  1057.8
plan   cold    low   high  2.2533      2.6475      14.69            1209.9                 903.8
plan   cold    high  low   1.8153      2.0716      11.86            466.5                  901.0
plan   cold    high  high  2.1325      2.4527      12.57            1120.9                 498.8
plan   hot     typ   low   1.8486      2.1309      12.80            434.5                  966.4
plan   hot     typ   high  2.1608      2.4910      12.78            918.5                  759.4
plan   hot     low   low   1.9134      2.2277      13.82            431.7                  1051.6
plan   hot     low   high  2.2215      2.5907      13.93            953.4                  940.1
plan   hot     high  low   1.7885      2.0423      11.84            437.0                  895.0
plan   hot     high  high  2.1019      2.3972      11.74            879.5                  586.5
lossy  tt      typ   low   1.8796      2.1632      12.65            160.0                  1045.5
lossy  tt      typ   high  2.2003      2.5153      11.98            711.1                  759.4
lossy  tt      low   low   1.9462      2.2611      13.62            165.1                  1132.8
lossy  tt      low   high  2.2643      2.6163      13.04            715.6                  953.7
lossy  tt      high  low   1.8178      2.0732      11.72            158.2                  972.0
lossy  tt      high  high  2.1379      2.4205      11.03            698.6                  571.7
lossy  ss      typ   low   1.9155      2.1980      12.30            238.1                  1054.3
lossy  ss      typ   high  2.2376      2.5525      11.72            833.7                  663.2
lossy  ss      low   low   1.9828      2.2983      13.33            229.6                  1142.9
lossy  ss      low   high  2.3040      2.6564      12.77            849.1                  871.9
lossy  ss      high  low   1.8529      2.1057      11.33            233.6                  979.4
lossy  ss      high  high  2.1730      2.4552      10.79            809.6                  460.4
lossy  ff      typ   low   1.8561      2.1353      12.70            98.8                   1041.1
lossy  ff      typ   high  2.1760      2.4891      12.11            622.7                  850.2
lossy  ff      low   low   1.9227      2.2308      13.59            95.1                   1127.4
lossy  ff      low   high  2.2387      2.5875      13.15            616.9                  1025.2
lossy  ff      high  low   1.7945      2.0475      11.84            99.4                   968.8
lossy  ff      high  high  2.1151      2.3964      11.18            620.4                  671.5
lossy  cold    typ   low   1.8922      2.1772      12.68            244.1                  1034.0
lossy  cold    typ   high  2.2141      2.5475      12.63            897.2                  718.2
lossy  cold    low   low   1.9591      2.2754      13.65            226.7                  1120.9
lossy  cold    low   high  2.2780      2.6488      13.68            911.0                  926.4
lossy  cold    high  low   1.8303      2.0869      11.76            261.7                  960.9
lossy  cold    high  high  2.1520      2.4526      11.70            875.2                  514.1
lossy  hot     typ   low   1.8711      2.1530      12.58            41.5                   1056.1
lossy  hot     typ   high  2.1913      2.4922      11.47            580.0                  788.8
lossy  hot     low   low   1.9376      2.2506      13.55            41.3                   1143.8
lossy  hot     low   high  2.2555      2.5928      12.52            577.1                  973.8
lossy  hot     high  low   1.8095      2.0632      11.65            44.8                   982.3
lossy  hot     high  high  2.1288      2.3976      10.52            574.0                  611.7
=====  ======  ====  ====  ==========  ==========  ===============  =====================  ====================

``sizing.toml`` holds the same spans at codes 0 and 3 and every root at vtune 0, 0.9 and 1.8 V.

Attempts
--------

.. list-table:: Best sizing of each attempt, printed by ``.venv/bin/python -m venro.analysis.sizing report``
   :header-rows: 1

   * - Attempt
     - Reading
     - Models
     - Worst margin
     - Binding rule
     - Figure
     - Where
   * - plain topology
     - fixed
     - plan, lossy
     - -0.0515
     - window
     - 2.0868 GHz
     - ff, MIM high, code 3, high band, Cb bias -0.9 V, vtune 0.0 V, plan model
   * - plain topology, even fingers
     - fixed
     - plan, lossy
     - -0.0494
     - target
     - 1.8889 to 2.1632 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, lossy model
   * - plain topology, plan model only
     - fixed
     - plan
     - +0.0240
     - target
     - 1.7568 to 1.9379 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, plan model
   * - the same sizing, both models
     - fixed
     - plan, lossy
     - -12.2006
     - growth
     - -448.0 per us
     - ff, MIM low, code 0, low band, Cb bias +0.9 V, vtune 1.8 V, lossy model
   * - (1) calibration of the Cb bias, every code
     - bias
     - plan, lossy
     - -0.0620
     - target
     - 1.9116 to 2.1486 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, lossy model
   * - (1) calibration of the Cb bias and the code
     - code
     - plan, lossy
     - -0.0267
     - window
     - 2.1414 GHz
     - hot, MIM high, code 0, high band, Cb bias -0.9 V, vtune 0.0 V, plan model
   * - (2) sources tapped onto L1
     - fixed
     - plan, lossy
     - -0.0838
     - window
     - 2.0155 GHz
     - hot, MIM high, code 3, high band, Cb bias -0.9 V, vtune 0.0 V, plan model
   * - (3) capacitive tap of C1
     - fixed
     - plan, lossy
     - -0.0644
     - target
     - 1.9160 to 2.1925 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, lossy model


The plain topology's best sizing from the larger sweep, ``sweep --variant plain --count 30000 --keep 8 --steps 600 --seed 1``, scored -0.0559. Judged at tt, nominal MIM and code 0 alone (``--nominal``, 20000 sizings and 1500 steps each, seed 1), the best scores are -0.0279 for the plain topology, -0.0372 with the inductive tap and -0.0304 with the capacitive tap, and +0.0487 for the plain topology in the plan model alone.

(1) Calibration at power-up. The calibration of the Cb bias gains nothing for the chosen sizing, which scores -0.0494 under both the fixed and the bias reading and -0.0448 under the code reading. The sweep under the bias reading (``--reading bias --count 2500 --keep 8 --steps 150 --seed 1``) found no better than -0.0620 from its smaller count. The Cb varactor's Q of 2.5 to 3.6 in its transition costs growth wherever an intermediate bias would move a band. Under the code reading (the same sweep with ``--reading code``) the best sizing scores -0.0267. Its calibration picks code 3 in the low band at 14 of the 15 corner pairs and code 0 in the high band at all of them, so the coarse bank becomes a second band switch that adds 1.0 pF to C1 in the low band. The same sizing scores -0.1528 when every code must hold, and its low band does not grow at code 0. The calibration therefore passes nothing under the rule of review case R3, and without that rule it still misses the high-band window by 2.7 % at hot.

(2) Sources tapped onto L1. The tap is taken as an ideal autotransformer after Section 3 of "A 1.4-GHz 3-mW CMOS LC Low Phase Noise VCO Using Tapped Bond Wire Inductances", with unity coupling between the sections and no leakage inductance, so the active network, gds and Cdb are seen at out divided by n^2 (``taps.inductive``). A real tapped coil adds leakage inductance between the tap and the sources, which the model leaves out. The sweep (``--variant inductive --count 30000 --keep 8 --steps 600 --seed 1``) drives the tap ratio to 1.04 and scores -0.0838, and its local searches that ended at ratios from 1.12 to 1.60 scored -0.088 to -0.126. The tap divides the pull of the active network and its negative conductance alike, and the pull is what moves the selected root between the bands.

(3) Capacitive tap of C1. Ctop runs from out to the tap and Cbottom from the tap to ground, with the device, gds, Cdb and C' at the tap, and the network is solved exactly (``taps.solve``). The tap needs a DC path for the source current, a choke or a resistor to ct, which the model leaves out. The sweep (``--variant capacitive --count 20000 --keep 8 --steps 400 --seed 1``) scores -0.0644 with a divider of 3.25 pF over 0.62 pF, and the same frequency rule binds.

Why the rules fail
------------------

The band switch moves one pulled mode rather than choosing between the tank's two poles. In the chosen sizing at tt the low-band root lies 23.8 % above the lower pole of the bare tank and the high-band root 18.5 % below the upper one, and the roots of the two states are only 17 % apart where 1.8 and 2.6 GHz are 44 % apart:

.. list-table:: Pull of the active network at tt, nominal MIM, code 0 and vtune 0.9 V, printed by ``.venv/bin/python -m venro.analysis.sizing report``
   :header-rows: 1

   * - Band
     - Model
     - Root (GHz)
     - Growth (per us)
     - Bare tank pole (GHz)
     - Pull
     - d ln f / d ln C, root
     - d ln f / d ln C, tank
   * - low
     - plan
     - 2.0966
     - 571.3
     - 1.6938
     - +23.8%
     - -0.154
     - -0.429
   * - low
     - lossy
     - 2.1122
     - 281.3
     - 1.6938
     - +24.7%
     - -0.155
     - -0.429
   * - high
     - plan
     - 2.4564
     - 1339.2
     - 3.0127
     - -18.5%
     - -0.163
     - -0.071
   * - high
     - lossy
     - 2.4580
     - 1215.1
     - 3.0127
     - -18.4%
     - -0.157
     - -0.071

The low band at tt and code 0 spans 1.889 to 2.163 GHz in the lossy model, so it misses 1.8 GHz, while the high band falls to 2.092 GHz at ff, MIM high, code 3 and vtune 0 and leaves its window. Lowering the low band to 1.8 GHz lowers the high band with it, and the sweep balances the two misses at 4.9 %.

More pull separates the bands further, but the active network then holds the root, and d ln f / d ln C falls from -0.43 for the bare tank to -0.15 in the chosen sizing, which is finding 3 of the design review. Six percent of fine tuning at every corner then needs a fine-tune varactor that outweighs the MIM part of C1, and at Cmax the varactor loses more than the inductor. The chosen sizing carries 94 fingers, 0.71 to 4.1 pF per side at tt, for 10.5 % of fine tuning at its worst corner:

.. list-table:: Loss of the fine-tune varactor at tt, nominal MIM and code 0, printed by ``.venv/bin/python -m venro.analysis.sizing report``
   :header-rows: 1

   * - Band
     - vtune (V)
     - Cv (pF)
     - Q of Cv
     - G of Cv (mS)
     - G of L1 (mS)
   * - low
     - 0.0
     - 4.062
     - 5.6
     - 8.34
     - 2.79
   * - low
     - 0.9
     - 1.075
     - 13.6
     - 1.04
     - 2.50
   * - low
     - 1.8
     - 0.712
     - 36.9
     - 0.26
     - 2.44
   * - high
     - 0.0
     - 4.062
     - 4.8
     - 11.30
     - 2.39
   * - high
     - 0.9
     - 1.075
     - 11.7
     - 1.41
     - 2.15
   * - high
     - 1.8
     - 0.712
     - 31.8
     - 0.35
     - 2.10

The plan-model sizing of the attempts table shows the conflict at its end. It passes every rule in the plan model with a margin of +0.0240, with L1 = 12.8 nH and 57 fingers on 0.62 pF of MIM. Its roots at tt are pulled by +58.5 % and -30.9 % from the bare poles, its d ln f / d ln C falls to -0.085 against -0.443, and at Cmax its varactor has a Q of 5.8 and a shunt conductance of 4.6 mS beside 0.70 mS for L1 (all from ``report --attempt plan-model-lossy``). With that loss its low band decays at 448 per us at ff. The chosen sizing, with L1 = 3.0 nH and a pull of +23.8 %, carries 8.3 mS of varactor loss at Cmax beside 2.8 mS for L1 and still grows at 41.3 per us, but its bands do not reach 1.8 and 2.6 GHz.

Choice
------

No attempt passes, so no design change of the plan is chosen. The chosen sizing is the plain topology's best, above, which the transistor-level bench runs. Of the three changes, the code calibration comes closest only by giving up the rule that all four codes hold, and both taps score below the plain topology. The binding conflict is the Q of cap_var_lvt against the fine tuning that the pull of the active network leaves, and a design change that removes it, such as a fine-tune element of higher Q or a band switch of MIM on C1 as the code calibration found, is not among the plan's candidates.

Transistor-level transients
---------------------------

The transistor-level bench, ``venro/analysis/transient.py`` with ``benches/vco_core.sp``, runs the kit's nfet_01v8 as the cell ``pair_nr``, the kit's varactors and MIM capacitors, the lumped inductor model, ideal coarse capacitors and an ideal tail of twice the device current. Each run starts from rest with a kick at the kT/C level, or from oscillation in the other band with the band pin changed, at vtune 0.9 V and coarse code 0, at every corner. The runs were made on the provisional sizing table that preceded the chosen one, by ``.venv/bin/python -m venro.analysis.transient --folder FOLDER --sizing TABLE --starts rest switch linear``. The chosen sizing has not been run at transistor level yet.

.. list-table:: Provisional sizing at transistor level
   :header-rows: 1

   * - Band selected
     - Settled tone, all corners
     - Rejection
     - t90
   * - low
     - 1.910 to 2.005 GHz, in the low window
     - 53.9 dB at tt, ff and hot, 6.6 dB at ss and 7.1 dB at cold
     - 28.0 to 34.3 ns where printed, none at ss and cold
   * - high
     - 2.143 to 2.189 GHz, in the low window
     - -3.5 to -4.1 dB
     - none, since the tone lies in the wrong band

The high-band state settles in the low window at every corner, from rest and after a band change, which is the failure of finding 2 at transistor level. In the linear phase the frequency lies within -0.2 % to +2.0 % of the plan model's root, and the growth is 23 % to 66 % below it, because the plan model holds no varactor loss. The lossy model of this study agrees with the transistor-level runs within 0.3 % in frequency and 4 % in growth in all ten band states. The settled frequency lies 2.6 % to 9 % below the root, which points at the large swing on Cv at vtune 0.9 V. Where the linear growth is 1100 per us or more, the tone is modulated at 150 to 190 MHz, with sidebands in the other window. The mechanism of that modulation has not been found.

Tests
-----

``.venv/bin/python -m pytest -q tests/test_sizing.py`` runs the tests of this page in about 4 seconds. They hold a sizing with a negative, missing or unknown element, and one with no root near either band, which are refused with a message that names them, cases just past each limit (growth 39.9 and 40.1 per us, decay 14.9 and 15.1 per us, fine tuning 5.9 and 6.1 %, supply 5.01 and 4.99 mA), the worst condition picked from unequal values in both orders, both calibration readings, the committed roots recomputed from the device table within 0.1 %, a garbled or changed ``sizing.toml``, which fails, and both taps reduced to the plain model, the inductive one at n = 1 and the capacitive one with a divider of 1 uF over 1 aF. The sweeps do not run in CI.
