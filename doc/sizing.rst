Sizing study
============

The sizing study sizes one side of ``vco_dualband`` against the sizing rules of ``doc/benches.rst`` (section Sizing rules) and of the plan, at every corner of the device table, at the nominal, low and high MIM corners, in both band states and over the whole vtune span. The chosen sizing has the tank band switch, a MIM capacitor Cband switched onto each output in the low band, and it holds every rule by +0.20 % with the window and the frequency at tt judged on the settled frequency that a fit to transistor-level runs predicts. The plain topology and the three design changes tried before the band switch meet no rule set, and they are kept below with the coarse bank of the earlier plan. The code is ``venro/analysis/sizing.py`` with the network solvers in ``venro/analysis/taps.py``. The chosen sizing with its roots is ``venro/analysis/data/sizing.toml``, from which the capacitive cells are drawn, and the best plain sizing is ``venro/analysis/data/sizing_plain.toml``.

Commands
--------

All commands run from the repository root.

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``.venv/bin/python -m venro.analysis.sizing sweep``
     - random search and local search of one variant, with ``--variant``, ``--reading``, ``--seed``, ``--count``, ``--keep``, ``--steps``, ``--nominal``, ``--model`` and ``--settled``
   * - ``.venv/bin/python -m venro.analysis.sizing polish``
     - local searches from a recorded attempt that keep the finger counts even
   * - ``.venv/bin/python -m venro.analysis.sizing report``
     - the tables of this page for the chosen sizing, or for one attempt with ``--attempt``, with exit status 1 while a rule fails
   * - ``.venv/bin/python -m venro.analysis.sizing write``
     - writes ``venro/analysis/data/sizing.toml`` for the chosen sizing and ``sizing_plain.toml`` for the best plain one
   * - ``.venv/bin/python -m venro.analysis.sizing faults``
     - where the chosen sizing oscillates under each band-control fault
   * - ``.venv/bin/python -m venro.analysis.parasitics write``
     - writes ``venro/analysis/data/wiring.toml`` from the logs of the primitives' capacitive benches after a signoff run
   * - ``.venv/bin/python -m venro.analysis.settled fit RECORDS --hold SIZING``
     - fits the settled frequency to records of transistor-level runs and writes ``venro/analysis/data/settled.toml``
   * - ``.venv/bin/python -m venro.analysis.transient``
     - kicked transistor-level runs of a sizing file, with ``--records`` for the fit
   * - ``.venv/bin/python -m venro.analysis.sizing check``
     - recomputes every root stored in ``sizing.toml`` from the device table, with exit status 1 beyond 0.1 %

Band switch
-----------

The switched variant adds two entries to the sizing, Cband and the switch width, and drops the coarse bank with its code axis. Its switch is one kit nfet_01v8 of 5 um fingers with the drawn diffusion of the ``mim_bank`` layout, and its figures come from the ``[switch]`` and ``[switch_loss]`` rows of the device table (``.venv/bin/python -m venro.analysis.devices``).

.. list-table:: The band switch in the per-side model
   :header-rows: 1

   * - State
     - Model of each side
     - Figure of the switch
   * - low band, switch on
     - Cband in series with Ron / 2, since the switch's middle is a virtual ground for the differential mode. The plan model takes Cband as ideal.
     - Ron at vds = 0 with the gate at vdd and the terminals at 0 V, the largest over the corners (hot)
   * - high band, switch off
     - Cband in series with the off capacitance of a terminal and its wiring, and the off-state loss as a conductance at out in the lossy model
     - capacitance with the terminals at 1.8 V and driven in antiphase, the largest over the corners (ss), and the loss at 0.9 V of single-ended swing from a large-signal run, the largest over the corners

Every corner of the rest of the network is judged with these worst figures of the switch. The loss rows include the two 20 kOhm returns, which take most of it. The DC block and Cband are drawn as three MIM units and Cn as one, each a square of 2 to 30 um as the kit's generator allows, so a sizing is refused outside 0.028 to 5.45 pF and 0.009 to 1.82 pF. The device width must be a whole number of 20 um, an even number of fingers in each of its two islands in ``pair_nr``, and the switch width a whole number of 5 um fingers inside the table's 50 to 1600 um.

Wiring of the drawn cells
-------------------------

The wiring that extraction adds to each capacitive cell is taken from the primitives' benches after a signoff run, at tt, and added to the element that it loads. The figures below come from the cells as drawn from the plain sizing, so the wiring of Cv is scaled by its finger count, and the others are taken as drawn. The cells have since been drawn again from the chosen sizing. ``parasitics write`` after a signoff run of the redrawn cells gave cv_fixed 4.80 fF, cv_per_finger 2.241 fF, cb_gate 23.96 fF, cb_mid 13.42 fF and cn_fixed 16.32 fF, with band_top and band_terminal unchanged, and the chosen sizing judged with those figures holds every rule by +0.10 %, the high-band window at ss and the low MIM corner binding. The committed ``wiring.toml`` keeps the figures of the plain cells, on which the fit and the transistor-level runs were made. With the new figures the growth margin at hot rises, so the Q rows of the capacitive cells, whose limits follow from that margin, would derive lower limits than those committed.

.. list-table:: Wiring per side, from ``venro/analysis/data/wiring.toml``
   :header-rows: 1

   * - Figure
     - Value (fF)
     - Cell and bench
     - Added to
   * - cv_fixed + cv_per_finger times Cv_fingers
     - 4.63 + 2.284 a finger
     - ``varactor_array`` and ``cv_pair``, ``caps_varactor_array.sp`` and ``caps_cv_pair.sp``
     - C1 at out
   * - cb_gate
     - 19.08
     - ``cb_varactor``, ``caps_cb_varactor.sp``
     - the gate, beside Cgd
   * - cb_mid
     - 24.63
     - ``cb_varactor``, ``caps_cb_varactor.sp``
     - the Cb varactor, behind the DC block
   * - cn_fixed
     - 7.86
     - ``cn_mim``, ``caps_cn_mim.sp``
     - Cn
   * - band_top
     - 79.67
     - ``mim_bank``, ``caps_mim_bank.sp``
     - C1 at out, in both band states
   * - band_terminal
     - 15.65
     - ``mim_bank``, ``caps_mim_bank.sp``
     - the off capacitance of a switch terminal

C1_mim and C2 carry no wiring, since the table was written before ``c1_mim`` and ``c2_mim`` were drawn. Those cells, as extracted in ``signoff run signoff/primitives.toml``, add 2.54 fF and 5.76 fF between the plates. The DC block has no cell of its own and carries none. The ``mim_bank`` figures come from a bank of three units with its dummies, and the bench leaves the switch terminals floating, so ``parasitics write`` runs that bench again with the terminals held at +1 nV.

Settled frequency
-----------------

The transistor-level runs settle below the small-signal root, by 4 to 17 % on the fit candidates, which is more than the margins of any sizing. The settled frequency is therefore predicted in two steps. First, gm is scaled down until the selected lossy root stops growing, which is the large-signal gm of the describing function, and the frequency of that marginal root is taken. This alone predicts the runs at vtune 0 and 1.8 V within 2 %. At vtune 0.9 V the fine-tune varactor sits in its transition, and its capacitance under a large swing exceeds the small-signal value. The second step adds that change. The amplitude is predicted as a share, fitted per band, of twice the device current over the tank's loss conductance at the marginal root. The large-signal capacitance of one finger is the fundamental of its charge, (1 / pi) times the integral of C(V0 + A sin t) cos^2 t over a cycle, from the table's C-V rows. The settled frequency is the marginal root times 1 + one + cv x, where x is the change of Cv over the capacitance at out.

The fit was made from 39 settled runs of four sizings from root-only sweeps (``venro/analysis/data/settled/candidate_a`` to ``_d``), at tt over vtune 0, 0.9 and 1.8 V in both bands and at the other corners at 0.9 V, and the runs of a fifth sizing (``candidate_e``) were kept out of the fit. The terms of the fit were chosen after the runs of all five sizings had been looked at, so those six runs test the coefficients and not the choice of terms. The 30 runs of the chosen sizing, made after the fit was fixed, test both (Transistor-level confirmation). Runs whose envelope was not settled, or whose envelope ripples by more than 2 %, are left out. The fit gives amplitude shares of 0.549 (low band) and 1.044 (high band), one = -0.0037 and cv = -0.268, with an rms error of 1.62 % over the runs that made it. The six runs of ``candidate_e``, which the fit did not use, are predicted within 1.30 % (rms 0.77 %), by ``.venv/bin/python -m venro.analysis.settled fit venro/analysis/data/settled/*.csv --hold venro/analysis/data/settled/candidate_e.toml``. The records came from ``.venv/bin/python -m venro.analysis.transient --sizing venro/analysis/data/settled/candidate_X.toml --corners tt --starts rest linear --records ...`` and the same with ``--corners ss ff cold hot --starts rest --vtunes 0.9``.

With a fit, the window rule holds for the roots of both models and for the settled frequency, and the rule on the frequency at tt is judged on the settled frequency alone, since it is a figure of the settled tone. The fine-tuning rule stays on the roots.

Chosen sizing
-------------

The chosen sizing is attempt (4) of the table of attempts, from ``sweep --variant switched --settled --count 12000 --keep 8 --steps 600 --seed 2`` (best -0.0195) followed by ``polish --attempt switched --seed 2 --starts 4 --steps 1000``, which keeps both finger counts even. A second polish with seed 1 reached -0.0005. Sweeps of seeds 1 and 3 reached -0.0373 and +0.0030 with odd finger counts. Each sweep took about 9 minutes and each polish about 2 minutes on four workers.

.. list-table:: Sizing per side, printed by ``.venv/bin/python -m venro.analysis.sizing report``
   :header-rows: 1

   * - Element
     - Value
     - Unit
   * - L1
     - 4.138
     - nH
   * - C1_mim
     - 50.38
     - fF
   * - L2
     - 14.83
     - nH
   * - C2
     - 122.5
     - fF
   * - Lg
     - 15.13
     - nH
   * - Cn
     - 364.5
     - fF
   * - Cdc
     - 1325
     - fF
   * - Cb_fingers
     - 4
     - fingers
   * - Cv_fingers
     - 30
     - fingers
   * - width
     - 80
     - um
   * - current
     - 2.382
     - mA
   * - Cband
     - 2054
     - fF
   * - switch_width
     - 240
     - um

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
     - +0.0303
     - 41.2 per us
     - hot, MIM high, code 0, high band, Cb bias -0.9 V, vtune 0.6 V, lossy model
   * - decay
     - +83.5957
     - 1268.9 per us
     - hot, MIM high, code 0, low band, Cb bias +0.9 V, vtune 0.0 V, plan model
   * - window
     - +0.0021
     - 2.2047 GHz
     - ff, MIM high, code 0, high band, Cb bias -0.9 V, vtune 0.0 V, settled model
   * - continuity
     - none
     - holds
     - every condition
   * - fine
     - +0.0054
     - 6.03 %
     - ss, MIM high, code 0, low band, Cb bias +0.9 V, lossy model
   * - target
     - +0.0020
     - 1.7963 to 1.9063 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, settled model
   * - supply
     - +0.0372
     - 4.814 mA
     - code 31

=====  ======  ====  ====  ==========  ==========  ===============  =====================  ====================
Model  Corner  MIM   Band  fmin (GHz)  fmax (GHz)  Least range (%)  Least growth (per us)  Least decay (per us)
=====  ======  ====  ====  ==========  ==========  ===============  =====================  ====================
plan   tt      typ   low   1.8895      2.0290      7.12             1000.8                 1397.1
plan   tt      typ   high  2.4711      3.0236      20.11            390.9                  1440.8
plan   tt      low   low   1.9641      2.1227      7.76             998.9                  1548.4
plan   tt      low   high  2.5393      3.1477      21.40            455.6                  1597.5
plan   tt      high  low   1.8184      1.9411      6.52             972.5                  1271.0
plan   tt      high  high  2.4050      2.8992      18.64            320.4                  1305.3
plan   ss      typ   low   1.9188      2.0516      6.69             1065.8                 1395.6
plan   ss      typ   high  2.5230      3.0519      18.98            448.5                  1432.2
plan   ss      low   low   1.9965      2.1483      7.33             1092.8                 1547.6
plan   ss      low   high  2.5932      3.1817      20.38            530.2                  1594.1
plan   ss      high  low   1.8449      1.9611      6.11             1031.8                 1269.0
plan   ss      high  high  2.4547      2.9226      17.40            363.9                  1290.3
plan   ff      typ   low   1.8693      2.0128      7.39             905.6                  1402.0
plan   ff      typ   high  2.4324      2.9890      20.53            238.4                  1463.2
plan   ff      low   low   1.9415      2.1035      8.01             880.1                  1552.7
plan   ff      low   high  2.4999      3.1066      21.64            270.0                  1613.5
plan   ff      high  low   1.8005      1.9275      6.81             913.9                  1276.3
plan   ff      high  high  2.3672      2.8704      19.21            197.6                  1335.1
plan   cold    typ   low   1.9100      2.0512      7.13             1074.2                 1400.9
plan   cold    typ   high  2.5019      3.0428      19.51            459.2                  1443.4
plan   cold    low   low   1.9854      2.1457      7.76             1057.0                 1552.7
plan   cold    low   high  2.5716      3.1688      20.81            522.6                  1601.9
plan   cold    high  low   1.8380      1.9624      6.55             1056.7                 1274.3
plan   cold    high  high  2.4342      2.9167      18.03            387.5                  1305.5
plan   hot     typ   low   1.8763      2.0145      7.10             943.8                  1394.7
plan   hot     typ   high  2.4512      3.0114      20.51            342.7                  1439.1
plan   hot     low   low   1.9503      2.1077      7.76             956.7                  1545.6
plan   hot     low   high  2.5184      3.1343      21.79            407.8                  1594.6
plan   hot     high  low   1.8059      1.9272      6.50             914.3                  1268.9
plan   hot     high  high  2.3862      2.8882      19.04            273.3                  1304.9
lossy  tt      typ   low   1.9215      2.0633      7.12             448.1                  1494.5
lossy  tt      typ   high  2.4808      3.0255      19.78            278.2                  1883.8
lossy  tt      low   low   1.9992      2.1621      7.83             401.7                  1652.0
lossy  tt      low   high  2.5530      3.1510      20.97            315.2                  2006.7
lossy  tt      high  low   1.8474      1.9711      6.48             479.7                  1363.3
lossy  tt      high  high  2.4109      2.9001      18.42            231.0                  1785.6
lossy  ss      typ   low   1.9525      2.0869      6.65             536.0                  1496.3
lossy  ss      typ   high  2.5322      3.0535      18.66            346.6                  1938.4
lossy  ss      low   low   2.0338      2.1890      7.35             495.4                  1655.0
lossy  ss      low   high  2.6067      3.1847      19.96            402.4                  2060.1
lossy  ss      high  low   1.8752      1.9919      6.03             560.8                  1364.2
lossy  ss      high  high  2.4598      2.9231      17.22            283.6                  1840.9
lossy  ff      typ   low   1.9000      2.0468      7.44             344.9                  1496.8
lossy  ff      typ   high  2.4404      2.9914      20.29            97.6                   1856.0
lossy  ff      low   low   1.9748      2.1423      8.14             286.3                  1653.4
lossy  ff      low   high  2.5114      3.1103      21.31            109.8                  1977.6
lossy  ff      high  low   1.8285      1.9573      6.80             388.4                  1366.3
lossy  ff      high  high  2.3718      2.8718      19.07            84.4                   1760.0
lossy  cold    typ   low   1.9367      2.0798      7.13             610.1                  1484.1
lossy  cold    typ   high  2.5090      3.0442      19.28            364.8                  1799.7
lossy  cold    low   low   2.0146      2.1782      7.81             572.8                  1640.2
lossy  cold    low   high  2.5820      3.1713      20.49            405.1                  1930.8
lossy  cold    high  low   1.8624      1.9877      6.51             633.3                  1354.1
lossy  cold    high  high  2.4381      2.9172      17.89            312.7                  1692.1
lossy  hot     typ   low   1.9130      2.0539      7.10             323.8                  1504.0
lossy  hot     typ   high  2.4633      3.0139      20.10            54.3                   1956.2
lossy  hot     low   low   1.9908      2.1531      7.83             268.8                  1662.8
lossy  hot     low   high  2.5350      3.1384      21.27            67.1                   2072.6
lossy  hot     high  low   1.8390      1.9615      6.45             363.1                  1371.7
lossy  hot     high  high  2.3940      2.8895      18.76            41.2                   1865.5
=====  ======  ====  ====  ==========  ==========  ===============  =====================  ====================

The margins are thin. The binding rules are the frequency at tt (+0.20 %, the settled low band spanning 1.7963 to 1.9063 GHz), the high-band window at ff and the high MIM corner at vtune 0 (+0.21 %, settled at 2.2047 GHz), and fine tuning (+0.54 %). The settled frequency that the fit predicts is:

======  ====  ====  ==========  ==========  =========
Corner  MIM   Band  fmin (GHz)  fmax (GHz)  Range (%)
======  ====  ====  ==========  ==========  =========
tt      typ   low   1.7963      1.9063      5.94
tt      typ   high  2.2941      2.9648      25.51
tt      low   low   1.8694      1.9986      6.68
tt      low   high  2.3450      3.0803      27.11
tt      high  low   1.7282      1.8228      5.32
tt      high  high  2.2451      2.8495      23.73
ss      typ   low   1.8186      1.9187      5.36
ss      typ   high  2.3533      2.9812      23.54
ss      low   low   1.8935      2.0109      6.01
ss      low   high  2.4052      3.0994      25.22
ss      high  low   1.7486      1.8349      4.81
ss      high  high  2.3025      2.8634      21.71
ff      typ   low   1.7829      1.9049      6.62
ff      typ   high  2.2531      2.9590      27.09
ff      low   low   1.8554      2.0003      7.51
ff      low   high  2.3041      3.0752      28.67
ff      high  low   1.7154      1.8197      5.90
ff      high  high  2.2047      2.8436      25.31
cold    typ   low   1.7816      1.8950      6.17
cold    typ   high  2.2789      2.9645      26.15
cold    low   low   1.8515      1.9848      6.95
cold    low   high  2.3283      3.0799      27.79
cold    high  low   1.7159      1.8134      5.52
cold    high  high  2.2313      2.8493      24.33
hot     typ   low   1.8108      1.9170      5.70
hot     typ   high  2.3094      2.9657      24.88
hot     low   low   1.8871      2.0119      6.40
hot     low   high  2.3617      3.0814      26.44
hot     high  low   1.7401      1.8316      5.12
hot     high  high  2.2591      2.8502      23.14
======  ====  ====  ==========  ==========  =========

The settled low band spans less than the root's 6 %, and 4.81 % at ss and the high MIM corner, which is below the 5 % of the specification's tune rows. The fine-tuning rule, judged on the roots, does not see this.

Band-control faults
-------------------

The two faulted states of the band control were solved for the chosen sizing with ``faults``. Inverting the Cb varactor's control alone leaves the switch following the band pin. With the low band selected the root then lies at 2.09 to 2.28 GHz, across the boundary of the windows, and grows at 1000 per us or more. With the high band selected, no root grows at tt, ss, ff and hot, and one grows at cold over part of vtune. The fault ``band_sense_inverted`` therefore fails ``band_high_oscillates``. Inverting the band input ahead of both gives each selected band the whole state of the other, so the low band oscillates at 2.44 to 3.05 GHz in the high window, and ``band_input_inverted`` fails ``band_low_reject``.

Transistor-level confirmation
-----------------------------

The chosen sizing was run with the transistor-level bench, ``venro/analysis/transient.py`` with ``benches/vco_core.sp``. It holds the kit's nfet_01v8 as the cell ``pair_nr``, the kit's varactors and MIM capacitors, the band switch as a kit nfet_01v8 with its drawn diffusion, driven from band through a kit inverter and returned to band through 20 kOhm, the extracted wiring of the drawn cells as capacitors, the lumped inductor model and an ideal tail. The tail stops sinking as ct nears ground, as a DAC mirror would. Each band starts from rest with a kick at the tank's kT/C level at vtune 0, 0.9 and 1.8 V, and from oscillation in the other band with the band pin changed, at every corner. The 70 runs took 7 min 40 s on four ngspice jobs, 0.02 to 0.06 s per simulated ns each.

.. list-table:: Chosen sizing at transistor level, printed by ``.venv/bin/python -m venro.analysis.transient --sizing venro/analysis/data/sizing.toml --starts rest switch linear``
   :header-rows: 1

   * - Corner
     - Band
     - Settled tone at vtune 0 / 0.9 / 1.8 V (GHz)
     - Least rejection (dB)
     - t90 (ns)
     - After a band change (GHz, rejection)
     - Linear growth, run vs lossy root (per us)
     - Linear frequency against the root
   * - tt
     - low
     - 1.8013 / 1.8527 / 1.9146
     - 53.9
     - 19.0 to 23.2
     - 1.8535, 53.9 dB
     - 606 vs 528 / 687 vs 596 / 682 vs 587
     - -0.61 to -0.49 %
   * - tt
     - high
     - 2.2984 / 2.6895 / 2.9558
     - 53.9
     - 19.3 to 38.2
     - 2.6906, 53.9 dB
     - 947 vs 909 / 432 vs 406 / 324 vs 278
     - -0.64 to -0.35 %
   * - ss
     - low
     - 1.8278 / 1.8925 / 1.9372
     - 53.9
     - 18.5 to 22.6
     - 1.8935, 53.9 dB
     - 668 vs 589 / 766 vs 676 / 765 vs 674
     - -0.67 to -0.54 %
   * - ss
     - high
     - 2.3483 / 2.7901 / 2.9693
     - 53.9
     - 19.4 to 33.4
     - 2.7908, 53.9 dB
     - 954 vs 912 / 425 vs 374 / 400 vs 347
     - -0.75 to -0.46 %
   * - ff
     - low
     - 1.7836 / 1.8240 / 1.9004
     - 53.9
     - 19.4 to 23.0
     - 1.8245, 53.9 dB
     - 537 vs 459 / 511 vs 421 / 574 vs 473
     - -0.56 to -0.45 %
   * - ff
     - high
     - 2.2609 / 2.5780 / 2.9503
     - 53.9
     - 18.5 to 67.3
     - 2.5798, 53.9 dB
     - 897 vs 864 / 168 vs 141 / 154 vs 114
     - -0.51 to -0.25 %
   * - cold
     - low
     - 1.7948 / 1.8363 / 1.9103
     - 53.9
     - 17.4 to 22.0
     - 1.8370, 53.9 dB
     - 756 vs 679 / 812 vs 711 / 805 vs 701
     - -0.52 to -0.44 %
   * - cold
     - high
     - 2.2918 / 2.6594 / 2.9576
     - 53.9
     - 17.6 to 32.2
     - 2.6604, 53.9 dB
     - 1176 vs 1147 / 509 vs 492 / 401 vs 365
     - -0.59 to -0.35 %
   * - hot
     - low
     - 1.8091 / 1.8673 / 1.9206
     - 53.9
     - 20.9 to 27.0
     - 1.8682, 53.9 dB
     - 492 vs 412 / 593 vs 507 / 589 vs 501
     - -0.69 to -0.54 %
   * - hot
     - high
     - 2.3076 / 2.7232 / 2.9546
     - 53.9
     - 21.4 to 45.0
     - 2.7242, 53.9 dB
     - 772 vs 726 / 372 vs 336 / 267 vs 215
     - -0.67 to -0.37 %

Every band state settles in its own window with 53.8 dB of rejection or more, at all five corners, from rest and after a band change in each direction, and t90 ranges from 17 to 67 ns. The FFT finds no sideband above the window's leakage, 54 dB below the tone, and the envelope ripples by 0.5 % or less. The 150 to 190 MHz self-modulation of the provisional sizing is gone in the chosen one. It reappeared in the fit candidates, as two lines about 190 to 207 MHz apart and a ripple of 32 to 70 %, in three high-band runs at vtune 0.9 V (``candidate_a`` at tt and cold, ``candidate_c`` at tt), which are also the runs that fell furthest below their marginal root. The linear model holds no second root near either line, so it is a large-signal effect. These runs point at the fine-tune varactor in its transition, whose capacitance rises with the swing and moves the frequency towards the edge of the active network's window, where the gain falls. The mechanism was not proven further.

The linear phase lies 0.25 to 0.75 % below the lossy model's root and grows 2.5 to 35 % faster, the most at ff in the high band where the root grows slowest. The settled tone lies 1.4 to 11.4 % below the root. The fit predicts the 30 settled runs from rest within 4.3 % (rms 1.4 %), the worst at vtune 0.9 V in the high band, and within 0.96 % at vtune 0 and 1.8 V. At tt the low band reaches down to 1.8013 GHz at vtune 0 V, 0.07 % short of 1.8 GHz, where the fit predicted 1.7963 GHz, so the frequency at tt that the model holds by +0.20 % misses by 0.07 % at transistor level. The settled low band spans 5.8 to 6.3 % at nominal MIM over the corners.

The code step of review finding B2 was run at ff and 85 C in the high band, by ``--corners ff --bands high --starts codestep --temp 85``. Both switch terminals sit at 1.800 V before the step, fall to a DC level of 0.17 V 1.7 ns after it, and return to 1.800 V. Their lowest instantaneous value is 0.107 V, so they stay reverse-biased. At that corner, outside the five of the specification, the high band did not start within 1 us.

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

Plain sizing
------------

The plain sizing is the best of the plain topology, with the coarse bank of the earlier plan, from ``sweep --variant plain --count 8000 --keep 8 --steps 300 --seed 2`` followed by ``polish --attempt plain --seed 1 --starts 4 --steps 600``, which keeps both finger counts even so that the varactor arrays can split each side A B B A. Of its four local searches, the chosen one is the best whose start-up growth holds at every condition. The best of the four scores -0.0467 but grows at only 39.4 per us at hot, as ``polish`` prints. Values are per side, and the fingers are cap_var_lvt fingers of 10 um by 0.5 um.

.. list-table:: Sizing per side, printed by ``.venv/bin/python -m venro.analysis.sizing report --attempt plain-even``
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

.. list-table:: Margins, printed by ``.venv/bin/python -m venro.analysis.sizing report --attempt plain-even``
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

The growing-root rules, growth, the decay of every other root, fine tuning, continuity and the supply hold, growth with the least margin of 3.1 % at hot in the low band. The band window and the frequency rule miss by 4.9 %. The roots of every corner, MIM corner and band are printed by ``.venv/bin/python -m venro.analysis.sizing report --attempt plain-even``. Each row gives the lowest and the highest selected root over the four codes and the vtune span, and the least fine-tune range, growth and decay among them.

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

``sizing_plain.toml`` holds the same spans at codes 0 and 3 and every root at vtune 0, 0.9 and 1.8 V.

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
   * - (4) band switch
     - fixed
     - plan, lossy
     - -0.0195
     - window
     - 2.1570 GHz
     - ff, MIM high, code 0, high band, Cb bias -0.9 V, vtune 0.0 V, settled model
   * - (4) band switch, even fingers
     - fixed
     - plan, lossy
     - +0.0020
     - target
     - 1.7963 to 1.9063 GHz
     - tt, MIM typ, code 0, low band, Cb bias +0.9 V, settled model


The plain topology's best sizing from the larger sweep, ``sweep --variant plain --count 30000 --keep 8 --steps 600 --seed 1``, scored -0.0559. Judged at tt, nominal MIM and code 0 alone (``--nominal``, 20000 sizings and 1500 steps each, seed 1), the best scores are -0.0279 for the plain topology, -0.0372 with the inductive tap and -0.0304 with the capacitive tap, and +0.0487 for the plain topology in the plan model alone.

(1) Calibration at power-up. The calibration of the Cb bias gains nothing for the plain sizing, which scores -0.0494 under both the fixed and the bias reading and -0.0448 under the code reading. The sweep under the bias reading (``--reading bias --count 2500 --keep 8 --steps 150 --seed 1``) found no better than -0.0620 from its smaller count. The Cb varactor's Q of 2.5 to 3.6 in its transition costs growth wherever an intermediate bias would move a band. Under the code reading (the same sweep with ``--reading code``) the best sizing scores -0.0267. Its calibration picks code 3 in the low band at 14 of the 15 corner pairs and code 0 in the high band at all of them, so the coarse bank becomes a second band switch that adds 1.0 pF to C1 in the low band. The same sizing scores -0.1528 when every code must hold, and its low band does not grow at code 0. The calibration therefore passes nothing under the rule of review case R3, and without that rule it still misses the high-band window by 2.7 % at hot.

(2) Sources tapped onto L1. The tap is taken as an ideal autotransformer after Section 3 of "A 1.4-GHz 3-mW CMOS LC Low Phase Noise VCO Using Tapped Bond Wire Inductances", with unity coupling between the sections and no leakage inductance, so the active network, gds and Cdb are seen at out divided by n^2 (``taps.inductive``). A real tapped coil adds leakage inductance between the tap and the sources, which the model leaves out. The sweep (``--variant inductive --count 30000 --keep 8 --steps 600 --seed 1``) drives the tap ratio to 1.04 and scores -0.0838, and its local searches that ended at ratios from 1.12 to 1.60 scored -0.088 to -0.126. The tap divides the pull of the active network and its negative conductance alike, and the pull is what moves the selected root between the bands.

(3) Capacitive tap of C1. Ctop runs from out to the tap and Cbottom from the tap to ground, with the device, gds, Cdb and C' at the tap, and the network is solved exactly (``taps.solve``). The tap needs a DC path for the source current, a choke or a resistor to ct, which the model leaves out. The sweep (``--variant capacitive --count 20000 --keep 8 --steps 400 --seed 1``) scores -0.0644 with a divider of 3.25 pF over 0.62 pF, and the same frequency rule binds.

(4) Band switch. A root-only sweep of the switched variant (``--variant switched --count 20000 --keep 8 --steps 600``) reached +0.0051 and +0.0207 with seeds 1 and 2 before the switch rows held the drawn diffusion, and +0.0065 with seed 3 after. At transistor level those sizings settled 4 to 17 % below their roots, and every one settled in the low window with the high band selected at vtune 0 V. With the window and the frequency at tt judged on the settled frequency as well, the sweeps reached -0.0373, -0.0195 and +0.0030, and the polish of the seed 2 sweep gave the chosen sizing.

Why the rules fail
------------------

The band switch moves one pulled mode rather than choosing between the tank's two poles. In the plain sizing at tt the low-band root lies 23.8 % above the lower pole of the bare tank and the high-band root 18.5 % below the upper one, and the roots of the two states are only 17 % apart where 1.8 and 2.6 GHz are 44 % apart:

.. list-table:: Pull of the active network at tt, nominal MIM, code 0 and vtune 0.9 V, printed by ``.venv/bin/python -m venro.analysis.sizing report --attempt plain-even``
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

More pull separates the bands further, but the active network then holds the root, and d ln f / d ln C falls from -0.43 for the bare tank to -0.15 in the plain sizing, which is finding 3 of the design review. Six percent of fine tuning at every corner then needs a fine-tune varactor that outweighs the MIM part of C1, and at Cmax the varactor loses more than the inductor. The plain sizing carries 94 fingers, 0.71 to 4.1 pF per side at tt, for 10.5 % of fine tuning at its worst corner:

.. list-table:: Loss of the fine-tune varactor at tt, nominal MIM and code 0, printed by ``.venv/bin/python -m venro.analysis.sizing report --attempt plain-even``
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

The plan-model sizing of the attempts table shows the conflict at its end. It passes every rule in the plan model with a margin of +0.0240, with L1 = 12.8 nH and 57 fingers on 0.62 pF of MIM. Its roots at tt are pulled by +58.5 % and -30.9 % from the bare poles, its d ln f / d ln C falls to -0.085 against -0.443, and at Cmax its varactor has a Q of 5.8 and a shunt conductance of 4.6 mS beside 0.70 mS for L1 (all from ``report --attempt plan-model-lossy``). With that loss its low band decays at 448 per us at ff. The plain sizing, with L1 = 3.0 nH and a pull of +23.8 %, carries 8.3 mS of varactor loss at Cmax beside 2.8 mS for L1 and still grows at 41.3 per us, but its bands do not reach 1.8 and 2.6 GHz.

Choice before the band switch
-----------------------------

No attempt of the earlier plan passes, so none of its design changes was chosen. The plain topology's best, above, is the sizing from which the capacitive cells were first drawn. Of the three changes, the code calibration comes closest only by giving up the rule that all four codes hold, and both taps score below the plain topology. The binding conflict is the Q of cap_var_lvt against the fine tuning that the pull of the active network leaves, and a design change that removes it, such as a fine-tune element of higher Q or a band switch of MIM on C1 as the code calibration found, is not among the plan's candidates.

Transistor-level runs of the provisional sizing
-----------------------------------------------

The transistor-level bench, ``venro/analysis/transient.py`` with ``benches/vco_core.sp``, runs the kit's nfet_01v8 as the cell ``pair_nr``, the kit's varactors and MIM capacitors, the lumped inductor model, ideal coarse capacitors and an ideal tail of twice the device current. Each run starts from rest with a kick at the kT/C level, or from oscillation in the other band with the band pin changed, at vtune 0.9 V and coarse code 0, at every corner. The runs were made on the provisional sizing table that preceded the plain one, by ``.venv/bin/python -m venro.analysis.transient --folder FOLDER --sizing TABLE --starts rest switch linear``. The bench then held an ideal coarse bank and no band switch.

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

``.venv/bin/python -m pytest -q tests/test_sizing.py`` runs the tests of the earlier variants in about 4 seconds. They hold a sizing with a negative, missing or unknown element, and one with no root near either band, which are refused with a message that names them, cases just past each limit (growth 39.9 and 40.1 per us, decay 14.9 and 15.1 per us, fine tuning 5.9 and 6.1 %, supply 5.01 and 4.99 mA), the worst condition picked from unequal values in both orders, both calibration readings, the committed roots of ``sizing_plain.toml`` recomputed from the device table within 0.1 %, a garbled or changed table, which fails, and both taps reduced to the plain model, the inductive one at n = 1 and the capacitive one with a divider of 1 uF over 1 aF.

``tests/test_sizing_switched.py`` holds the switched variant reduced to the plain one with a vanishing Cband, the switch loading the low band only, its on-resistance and off-state loss costing growth, the off capacitance in series with Cband, the wiring on the elements that it loads, cases just past each new limit (switch width 49.9 and 1600.1 um, the MIM ranges, a device width of 90 um), the marginal root on the axis, the single-condition and batch solvers in agreement, the committed ``sizing.toml`` recomputed and equal to the chosen attempt, and the band-control faults of the chosen sizing. ``tests/test_settled.py`` holds the records refused when a column, a value or an oscillation is missing, the large-signal varactor against the hand result b A^2 / 4 for C = a + b V^2, the fit recovering known coefficients, the committed fit refused when garbled, and the tank's loss conductance against the active network's at the marginal root. The sweeps and the transistor-level runs do not run in CI.
