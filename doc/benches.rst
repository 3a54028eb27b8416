Macro benches
=============

The benches of ``vco_dualband`` run on its extracted netlist at the five corners of ``signoff/vco.limits.toml``, and on its xschem schematic until its layout is drawn. Their decks and post scripts are described under Benches as built, at the end of this page. This page holds the definitions that they must follow, including the rules added by the second review of the plan (cases R1 to R5 of ``doc/design_review.rst``).

Settings
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Figures
   * - osc
     - code steps from 0 to 31 at t0, the 50 % point of the step, with a differential kick at the tank's kT/C noise level. One run of at least 1 us for each band and vtune (0, 0.9 and 1.8 V).
     - ``low_t90_ns``, ``low_idd_ma``, ``high_t90_ns``, ``high_idd_ma``
   * - tune
     - vtune from 0 to 1.8 V in 0.2 V steps, each point started near its settled state. FFT of the last 100 ns with a Hann window.
     - ``low_amp_v``, ``low_reject_db``, ``low_range_pct``, ``low_fmin_ghz``, ``low_fmax_ghz`` and the same for high
   * - switch
     - oscillating in one band, the band pin changes. FFT of a 100 ns window centred 300 ns after the change.
     - ``to_low_reject_db``, ``to_high_reject_db``

Each bench reports the worst figure over its vtune points. The macro has no coarse code since the band switch replaced the coarse bank.

Band assignment and rejection
-----------------------------

A tone belongs to the band whose window holds its FFT peak, 1.4 to 2.2 GHz for the low band and 2.2 to 3.2 GHz for the high band. Rejection is the selected tone's peak over the largest other peak, whether that peak lies in the other window or is a second mode inside the selected one. Rejection is printed at every vtune point.

Fine-tune range
---------------

The range counts only points whose peak lies in the selected window. No range is printed unless f(vtune) is monotonic and neighbouring points differ by 4 % or less, so a jump to another mode never reads as tuning.

Start-up time
-------------

t90 is the time after t0 from which the envelope stays at or above 90 % of its final value, the mean envelope over the last 100 ns. No figure is printed unless the last two 50 ns windows agree within 2 %, the final differential amplitude is at least 0.1 V, and the settled tone lies in the selected band with at least 30 dB of rejection.

Sizing rules
------------

The sizing study applies its root conditions at every corner, both MIM corners and the whole vtune span. The selected root grows at 40 per us or more, enough to reach 0.5 V from the kT/C level of a 3 pF tank within 300 ns with margin, and every other root decays at 15 per us or more, which leaves the old tone 39 dB down 300 ns after a band change.

A missing figure fails its row, and no bench prints a stand-in value.

Benches as built
----------------

Each bench is an ngspice deck in ``benches/`` with a post script in ``venro.measure``. A deck instantiates ``vco_dualband`` with vb on vdd and a 153.7 uA source from the vdd node into iref, so that i(vdd) holds the DAC reference too, and attaches the inductors of ``benches/inductor.spice``. Every transient runs at a 10 ps maximum step and writes v(outp,outn) and i(vdd) to a file of its own with wrdata. The post reads those files in ``$SIGNOFF_DIR``, or in a folder given as its argument, and prints its figures as ``name = number``. A figure that the rules above withhold is left out, and its reasons are printed as comment lines that begin with ``#``. A missing file, a garbled or cut row, or a record that ends before the deck's stop time makes the post exit with status 1 and print no figure at all.

.. list-table:: Inductor model, each side
   :header-rows: 1

   * - Inductor
     - Between
     - L
     - Rs
     - Rp
   * - L1
     - outp and ct, outn and ct
     - 4.138 nH
     - 2.764 Ohm
     - 1.143 kOhm
   * - L2
     - outp and l2p, outn and l2n
     - 14.83 nH
     - 9.906 Ohm
     - 4.097 kOhm
   * - Lg
     - gp and gc, gn and gc, gc floating
     - 15.13 nH
     - 10.11 Ohm
     - 4.180 kOhm

The model puts Rs = 0.668e9 L in series with L and Rp = L / 3.62e-12 across both, which gives Q = 10.0 at 1.8 GHz and at 2.6 GHz.

Short form
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Deck and post
     - Runs
     - Start
     - Length of a run
     - Windows
   * - ``benches/osc.sp``, ``python -m venro.measure.osc``
     - low and high band, each at vtune 0, 0.9 and 1.8 V
     - all code pins step from 0 to 31 with the 50 % point at t0 = 5 ns and a 1 ns edge, and a kT/C kick at t0
     - 1005 ns
     - the last 100 ns for the final envelope, tone and supply, and its two halves for settling
   * - ``benches/tune.sp``, ``python -m venro.measure.tune``
     - low and high band
     - code 31 from the start, a kick of about the settled amplitude at t0, then vtune from 0 to 1.8 V in 0.2 V steps with 1 ns edges, the first at 300 ns and each later one 120 ns after the one before
     - 1380 ns
     - the 100 ns before each step and before the end, 200 to 300 ns for vtune 0 up to 1280 to 1380 ns for 1.8 V
   * - ``benches/switch.sp``, ``python -m venro.measure.switch``
     - low to high and high to low band, vtune 0.9 V
     - code 31 from the start and a kick of about the settled amplitude at t0, then the band pin changes with a 1 ns edge centred at 300 ns
     - 650 ns
     - 550 to 650 ns

One corner thus simulates 6.03 us of osc, 2.76 us of tune and 1.30 us of switch. The osc kick is a 15 ps current pulse that steps v(outp,outn) by the square root of k T / C, with T taken from ``temper`` at the run's temperature. C is one side's tank capacitance at tt for the chosen sizing from ``venro.analysis.transient.elements()``, which is 3.564, 2.569 and 2.496 pF in the low band and 1.526, 0.530 and 0.457 pF in the high band at vtune 0, 0.9 and 1.8 V, or 34 to 95 uV at 27 C. The tune and switch kicks aim at the settled amplitudes of the osc runs at tt, 0.50 V and 0.95 V at vtune 0 and 0.60 V and 1.1 V at vtune 0.9 V in the low and high band.

Figures on the prototype netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three decks were run once at tt and 27 C on a prototype netlist of the macro, made from the primitives' netlists for development before the schematic existed. Each deck ran in a scratch copy that adds ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``, ``.temp 27``, ``.param vdd=1.8`` and the prototype's netlists, as ``ngspice -b DECK`` on one core with signoff's start-up settings, two decks at a time. The figures are those printed by ``.venv/bin/python -m venro.measure.osc FOLDER`` and its two siblings on the files of those runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice time
     - Figures
   * - osc
     - 687 s
     - ``low_t90_ns`` 20.08, ``low_idd_ma`` 4.910, ``high_t90_ns`` 676.9, ``high_idd_ma`` 4.909
   * - tune
     - 309 s
     - ``low_amp_v`` 0.4908, ``low_reject_db`` 53.93, ``low_range_pct`` 7.432, ``low_fmin_ghz`` 1.8023, ``low_fmax_ghz`` 1.9414, ``high_amp_v`` 0.4187, ``high_reject_db`` 52.96, and no high range
   * - switch
     - 177 s
     - ``to_low_reject_db`` 53.92, ``to_high_reject_db`` 53.81

The high band tunes from 2.402 GHz at vtune 0 to 3.185 GHz at 1.8 V, and between 0.4 V and 1.2 V its neighbouring points lie 6.1, 7.6, 6.1 and 5.5 % apart. The 4 % rule therefore withholds ``high_range_pct``, ``high_fmin_ghz`` and ``high_fmax_ghz``, although the tone stays on one mode throughout. At vtune 1.8 V the high band settles at 3.185 GHz with 0.42 V, 677 ns after t0, which sets ``high_t90_ns``. The low band reaches down to 1.8023 GHz at vtune 0. A rejection near 54 dB at every point is the floor of the Hann FFT for a clean tone, a sidelobe just past the guard, and not a second tone. After the change to the low band the high-band tone dies out within a few ns and the low band grows again from the small residue, settled well before the window.

At 0.11 to 0.14 s of ngspice per simulated ns, the three decks take about 20 core-minutes a corner, or about 98 core-minutes over the five corners, of which osc takes 57.

Recorded mode-hop case
~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/mode_hop/high_c1_sweep.toml`` is written by ``.venv/bin/python -m venro.analysis.mode_hop``. It holds, for ten runs of ``benches/vco_core.sp`` at tt in the high band at vtune 0.9 V with C1 of each side raised by 0 to 900 fF in 100 fF steps, the zero-crossing frequency and the strongest spectral peaks of the last 100 ns of 400 ns from a kT/C kick. The tone falls from 2.690 GHz to 2.158 GHz and leaves the high window between +700 and +800 fF. No second mode grows in any run. Zero crossings over the ten runs read 21.9 % of range. Taken at 300 fF a point (2.690, 2.439, 2.272 and 2.158 GHz), ``fine_range()`` gives no range, because the first step is 10.3 %. At 100 fF a point no step exceeds 4 %, so the eight points in the high window give 18.7 %. The two points in the low window then read -31.5 and -49.0 dB of rejection, as tones rebuilt from the recorded peaks, which fails the rejection row. In the first run the FFT peak and the zero crossings give 2.689857 and 2.689859 GHz.
