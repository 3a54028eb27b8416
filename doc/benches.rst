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
     - oscillating in one band, the band pin changes. FFT of a 100 ns window centred 300 ns after the change. The high band is then held at vtune 0 and 1.8 V, and the band switch's nfet is probed throughout.
     - ``to_low_reject_db``, ``to_high_reject_db``, ``device_v``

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

Each bench is an ngspice deck in ``benches/`` with a post script in ``venro.measure``. A deck instantiates ``vco_dualband`` with vb on vdd and a 153.7 uA source from the vdd node into iref, so that i(vdd) holds the DAC reference too, and attaches the inductors of ``benches/inductor.spice``. Every transient runs at a 10 ps maximum step and writes v(outp,outn) and i(vdd) to a file of its own with wrdata, and the switch bench adds the drain ta, gate and source tb of the band switch's nfet. The post reads those files in ``$SIGNOFF_DIR``, or in a folder given as its argument, and prints its figures as ``name = number``. A figure that the rules above withhold is left out, and its reasons are printed as comment lines that begin with ``#``. A missing file, a garbled or cut row, or a record that ends before the deck's stop time makes the post exit with status 1 and print no figure at all.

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
     - code 31 from the start and a kick of about the settled amplitude at t0, then the band pin changes with a 1 ns edge centred at 300 ns. The run into the high band then steps vtune to 0 V at 650 ns and to 1.8 V at 800 ns.
     - 950 ns into the high band, 650 ns into the low band
     - 550 to 650 ns, and the last 100 ns of each hold for its comment line. ``device_v`` takes the whole of both runs

One corner thus simulates 6.03 us of osc, 2.76 us of tune and 1.60 us of switch. The osc kick is a 15 ps current pulse that steps v(outp,outn) by the square root of k T / C, with T taken from ``temper`` at the run's temperature. C is one side's tank capacitance at tt for the chosen sizing from ``venro.analysis.transient.elements()``, which is 3.564, 2.569 and 2.496 pF in the low band and 1.526, 0.530 and 0.457 pF in the high band at vtune 0, 0.9 and 1.8 V, or 34 to 95 uV at 27 C. The tune and switch kicks aim at the settled amplitudes of the osc runs at tt, 0.50 V and 0.95 V at vtune 0 and 0.60 V and 1.1 V at vtune 0.9 V in the low and high band.

Figures on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/vco.toml`` runs the three benches on the xschem schematic of the macro at the five corners. The figures below are those of the 8-core ``.ci/run`` of ``doc/ci_budget.rst``, at commit 8d27048, read from its run folders with the post scripts and, for ``switch_low_v``, from the osc runs' logs. A dash is a figure that the bench did not print, for the reason given below the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - cold
     - hot
     - Unit
   * - ``tune.low_amp_v``
     - 0.521
     - 0.551
     - 0.485
     - 0.565
     - 0.485
     - V
   * - ``tune.low_reject_db``
     - 53.7
     - 53.7
     - 53.7
     - 53.7
     - 53.5
     - dB
   * - ``tune.low_range_pct``
     - 7.44
     - 6.85
     - 7.87
     - 7.44
     - 7.43
     - %
   * - ``tune.low_fmin_ghz``, ``tune.low_fmax_ghz``
     - 1.7931, 1.9317
     -
     -
     -
     -
     - GHz
   * - ``tune.high_amp_v``
     - 0.870
     - 0.983
     - 1.2e-08
     - 1.030
     - 0.362
     - V
   * - ``tune.high_reject_db``
     - 52.7
     - 52.3
     - \-
     - 53.3
     - 36.9
     - dB
   * - ``tune.high_range_pct``
     - \-
     - \-
     - \-
     - \-
     - \-
     - %
   * - ``osc.low_t90_ns``
     - 22.4
     - 23.4
     - 20.5
     - 15.4
     - 24.4
     - ns
   * - ``osc.high_t90_ns``
     - 176.1
     - 114.5
     - \-
     - 106.2
     - \-
     - ns
   * - ``osc.low_idd_ma``
     - 4.916
     - 4.895
     - 4.931
     - 4.904
     - 4.922
     - mA
   * - ``osc.high_idd_ma``
     - 4.909
     - 4.890
     - 4.927
     - 4.897
     - 4.916
     - mA
   * - ``switch.to_low_reject_db``
     - 53.9
     - 53.9
     - \-
     - 53.9
     - 53.9
     - dB
   * - ``switch.to_high_reject_db``
     - 53.8
     - 53.9
     - 53.9
     - 53.9
     - 53.9
     - dB
   * - ``switch.device_v``
     - 1.879
     - 1.885
     - 1.877
     - 1.861
     - 1.894
     - V
   * - ``switch_low_v``, least over the osc bench's high-band runs
     - -0.647
     - -0.639
     - -0.653
     - -0.535
     - -0.651
     - V

The rows that place 1.8 GHz in the low band are judged at tt alone, so the bench's fmin and fmax at the other corners are not listed. Every low-band row, ``band_switch_to_high``, ``band_switch_device_v`` and both supply rows hold on the schematic.

The switch post gives a figure only when the record oscillates before the change, with its tone in the old band's window and at least 0.1 V, since otherwise the run does not switch bands. At ff the high band does not oscillate at vtune 0.9 V, so ``to_low_reject_db`` is not printed there. The run at commit 0628d6c printed 53.9 dB at ff before this rule was added, from a low band that started anew, and the same run's records give no figure under it (``python -m venro.measure.switch`` on the records of that run).

The high band tunes on one mode, from 2.380 GHz at vtune 0 V to 3.156 GHz at 1.8 V at tt, but its neighbouring 0.2 V points lie up to 7.4 % apart at tt, 6.9 % at ss, 7.2 % at cold and 8.0 % at hot, so the 4 % rule withholds ``high_range_pct``, and with it ``high_fmin_ghz`` and ``high_fmax_ghz``, at every corner. At ff the high band stops in the tune run at vtune 1.4 V and above, so its amplitude falls to the noise and the bench prints no rejection, and in the osc runs it does not start from the kT/C kick at vtune 0.9 and 1.8 V. At hot it does not start at 1.8 V within the run, and at 0.9 V it reaches 90 % only after 528.7 ns. In an osc run at ff at vtune 0.9 V, the kicked tone grew for about 250 ns after the code step and then decayed (``signoff run signoff/vco.toml`` at commit f154d11). These are misses of the design on the schematic, and they stand in ``signoff/pending`` with their figures.

``device_v`` is the largest of \|Vgd\|, \|Vgs\|, \|Vds\|, \|Vdb\| and \|Vsb\| of the band switch's nfet over both runs, with vss as its body. Gate to body is left out, because the channel lies between the gate and the body whenever the gate is high. Each run's comment line names the pair, the time and the lowest terminal voltage. ``switch_low_v`` is measured by the osc deck itself, the lowest value of either switch terminal over each high-band run, code step included.

A rejection near 54 dB is the floor of the Hann FFT for a clean tone, a sidelobe just past the guard, and not a second tone.

Recorded mode-hop case
~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/mode_hop/high_c1_sweep.toml`` is written by ``.venv/bin/python -m venro.analysis.mode_hop``. It holds, for ten runs of ``benches/vco_core.sp`` at tt in the high band at vtune 0.9 V with C1 of each side raised by 0 to 900 fF in 100 fF steps, the zero-crossing frequency and the strongest spectral peaks of the last 100 ns of 400 ns from a kT/C kick. The tone falls from 2.690 GHz to 2.158 GHz and leaves the high window between +700 and +800 fF. No second mode grows in any run. Zero crossings over the ten runs read 21.9 % of range. Taken at 300 fF a point (2.690, 2.439, 2.272 and 2.158 GHz), ``fine_range()`` gives no range, because the first step is 10.3 %. At 100 fF a point no step exceeds 4 %, so the eight points in the high window give 18.7 %. The two points in the low window then read -31.5 and -49.0 dB of rejection, as tones rebuilt from the recorded peaks, which fails the rejection row. In the first run the FFT peak and the zero crossings give 2.689857 and 2.689859 GHz.
