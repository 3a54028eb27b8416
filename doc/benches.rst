Macro benches
=============

The benches of ``vco_dualband`` run on its extracted netlist at the five corners of ``signoff/vco.limits.toml``. None of them is built yet. This page holds the definitions that they must follow, including the rules added by the second review of the plan (cases R1 to R5 of ``doc/design_review.rst``).

Settings
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Settings
     - Figures
   * - osc
     - code steps from 0 to 31 at t0, the 50 % point of the step, with a differential kick at the tank's kT/C noise level. One run of at least 1 us for each band, vtune (0, 0.9 and 1.8 V) and coarse code.
     - ``low_t90_ns``, ``low_idd_ma``, ``high_t90_ns``, ``high_idd_ma``
   * - tune
     - vtune from 0 to 1.8 V in 0.2 V steps at each coarse code, each point started near its settled state. FFT of the last 100 ns with a Hann window.
     - ``low_amp_v``, ``low_reject_db``, ``low_range_pct``, ``low_fmin_ghz``, ``low_fmax_ghz`` and the same for high
   * - switch
     - oscillating in one band, the band pin changes. FFT of a 100 ns window centred 300 ns after the change, at each coarse code.
     - ``to_low_reject_db``, ``to_high_reject_db``

Each bench reports the worst figure over its vtune points and coarse codes. The rows that place 1.8 GHz and 2.6 GHz inside the bands are judged at coarse code 0.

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

The sizing study applies its root conditions at all four coarse codes, besides every corner, both MIM corners and the whole vtune span. The selected root grows at 40 per us or more, enough to reach 0.5 V from the kT/C level of a 3 pF tank within 300 ns with margin, and every other root decays at 15 per us or more, which leaves the old tone 39 dB down 300 ns after a band change.

A missing figure fails its row, and no bench prints a stand-in value.
