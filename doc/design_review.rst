Design review
=============

This table follows the findings raised against the plan of the macro, and the cases of the second review of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part stays on the list of open items in ``signoff/pending``.

Findings against the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the first sizes the low band settles near 2.0 GHz, because the gate network adds about -26 mS of inductive susceptance at each source beside the 35 mS of the tank.
     - high
     - The band plan is set by the roots of Yt + Ya = 0 with Cgd, gds and the inductor losses, not by the negative-resistance window. The first sizes were withdrawn.
     - The sizing study in ``doc/sizing.rst`` solves the roots with the active network, and shows the bands pulled by +23.8 % and -18.5 % from the bare tank. The chosen sizing with the band switch meets every rule, and at transistor level it reaches down to 1.8013 GHz at tt, so ``tune_low_reaches_down`` stays open with the tune bench.
   * - 2
     - With 240 fF of Cb and Cgd the high-band state has a second growing root near 2.26 GHz, and transients settle there with 0.4 dB of rejection.
     - high
     - Exactly one growing root in each band state, at every corner, both MIM corners and across the fine-tune span, with every other root decaying. The decay bound is raised from 10 to 15 per us by case R4 below. The band-switch rows catch a state that depends on history.
     - The sizing study scores exactly one growing root and the decay of every other root at every corner, MIM corner and vtune point (``doc/sizing.rst``). The transistor-level runs of the provisional sizing settled in the low window in the high-band state, the failure of this finding. Those of the chosen sizing settle in their own window with 53.8 dB of rejection or more at all five corners. The band-switch rows of the macro stay open.
   * - 3
     - In the low band d ln f / d ln C1 falls to -0.10 with the active network, so a 5 % range needs C1 to swing by about 48 %, and below 2.4 pF a side the low-band root stops growing.
     - high
     - Start-up growth is required at both ends of vtune at every corner, with 6 % of range from the root as Cv moves. The growth bound is raised from 25 to 40 per us by case R5 below.
     - The sizing study requires the growth and 6 % of range from the root at every corner and records the conflict, with d ln f / d ln C falling from -0.43 to -0.15 as the bands are pulled apart (``doc/sizing.rst``). It stays open.
   * - 4
     - One isolated p-well under both interleaved VCO devices joins outp and outn through the well, so LVS of the pair fails and the planted output short cannot be caught.
     - high
     - ``pair_nr`` places each device in two isolated p-well islands of its own, in A B over B A inside one deep n-well, with n-well between the islands and a p-tap ring in each island tied to that island's source.
     - LVS of ``pair_nr`` in ``signoff/primitives.toml``, and the structure check, which requires four islands, each with its own closed p-tap ring.
   * - 5
     - With Cn at a quarter the low band still grows at 10 to 14 per us and reaches 90 % after 0.5 to 1.4 us, yet a bench that ends at 300 ns reports about 290 ns.
     - high
     - t0 is the 50 % point of the code step, every osc run lasts at least 1 us, the final value is the mean envelope of the last 100 ns, and no figure is printed unless the last two 50 ns windows agree within 2 % and the amplitude is at least 0.1 V.
     - The osc bench, ``benches/osc.sp`` with ``venro/measure/osc.py``, steps the code with its 50 % point at t0, runs 1005 ns and prints t90 only under these rules. ``tests/test_measure_macro.py`` holds each rule just past its limit (``test_osc_settling_limit``, ``test_osc_amplitude_limit``, ``test_osc_rejection_limit``) and t90 against an envelope of known growth (``test_osc_prints_t90_of_a_known_growth``). The fault ``cn_quarter`` is not planted yet and stays open.
   * - 6
     - The first bench set needs about 177 core-minutes before DRC, LVS and extraction, 89 minutes on 2 cores, and a phase-noise record long enough for 1 MHz takes 33 minutes a run.
     - high
     - Fewer and shorter runs, a 10 ps step checked once against 2 ps, scaled noise sources with a 2 us record, a CI budget of 45 minutes on 8 cores, and a timed run on 2 cores kept in ``doc/ci_budget.rst``.
     - Not built yet for the macro. The primitives' CI time is given in the closing note of each change until the budget document exists.
   * - 7
     - As C1 rises the high band hops from 2.69 GHz to 2.16 GHz, and zero crossings report a 24 % range that passes every high-band tune row.
     - medium
     - Tones are assigned by their FFT peak inside the band windows, rejection is printed at every vtune point, and the range counts only in-band points with monotonic frequency. Case R1 below tightens this further.
     - The tune bench, ``benches/tune.sp`` with ``venro/measure/tune.py``, assigns each point by its FFT peak and prints rejection at every point. The recorded case ``tests/cases/mode_hop/high_c1_sweep.toml`` repeats the review's end points, 2.690 GHz falling to 2.158 GHz as C1 rises, and zero crossings read 21.9 % of range over it. At 300 fF a point ``fine_range()`` gives no range (``test_recorded_hop_reads_as_range_by_zero_crossings_and_gives_no_fine_range``), and at 100 fF a point the two points in the low window fail the rejection row (``test_recorded_slide_at_fine_steps_fails_the_rejection_row``). The recorded tone slides rather than hops, since no second mode grew in those runs.
   * - 8
     - If the output short or the open LSB branch is planted in a net table that writes both views, LVS stays clean and the fault is missed.
     - medium
     - The DAC and the macro are compared with xschem schematics drawn apart from their layout, and those two faults patch the layout emitter only. The primitives' schematics come from templates of their own that share sizes with the layout but no wiring code.
     - Primitives: the templates in ``venro/layout/templates``. Macro and DAC: not built yet (faults ``outputs_shorted`` and ``dac_lsb_open`` are open).

Cases of the second review
--------------------------

These cases were found by reading the plan. Each holds for the plan as written. None could be simulated when they were found, because the macro, its benches and the sizing study did not exist yet. The arithmetic of cases R4 and R5 was recomputed with a short Python calculation and agrees with the case. The rule of each case is written into the bench definitions in ``doc/benches.rst``, and each stays open in ``signoff/pending`` under the rows it affects.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A jump to the third mode at the top of vtune lands inside the low window, so three monotonic points read 16 % of range where the continuous range is about 2 %.
     - high
     - vtune is swept in 0.2 V steps, no range is printed where neighbouring points differ by more than 4 %, and a second mode inside the selected window counts against rejection.
     - The tune bench steps vtune by 0.2 V and ``fine_range()`` prints no range across a step of more than 4 % (``test_tune_jump_limit``). On the macro's schematic the high band's neighbouring points lie up to 7.6 % apart on one mode, so ``tune_high_range`` has no figure and stays open (``doc/benches.rst``).
   * - R2
     - At vtune = 1.8 V both band roots grow and either tone is stable, so a code step can start the macro in the wrong band while the osc bench, run at one vtune, passes.
     - high
     - The osc bench runs from the kick at vtune 0, 0.9 and 1.8 V and reports the worst. t90 is printed only when the settled tone lies in the selected band with 30 dB of rejection.
     - The osc bench runs each band from a kT/C kick at vtune 0, 0.9 and 1.8 V and prints the worst t90, and none unless all three settle in their own band with 30 dB of rejection (``test_osc_takes_the_largest_t90_and_supply``, ``test_osc_tone_in_the_other_band_prints_no_t90``). ``startup_high`` stays open on the schematic (``doc/benches.rst``).
   * - R3
     - No sizing rule or bench sets coarse[1:0], so three of the four coarse states are never designed for, although a 10 % change of tank capacitance can stop the selected root or start the other.
     - high
     - Answered by removal. The coarse bank and coarse[1:0] left the macro with the band switch, so no coarse state remains. The sizing rules, the scoring and the pending rows no longer hold a code axis.
     - The switched variant of the sizing study is judged at code 0 alone (``tests/test_sizing_switched.py``, ``test_the_switched_variant_has_no_code_axis``). The earlier attempts keep the four codes, so that their recorded figures reproduce.
   * - R4
     - A root that decays at 10 per us falls by only 26 dB in 300 ns, so a band change can miss 30 dB of rejection while an FFT window that starts at 300 ns still reads about 30 dB.
     - high
     - Every other root decays at 15 per us or more (39 dB in 300 ns), and the switch bench centres its 100 ns window 300 ns after the band change.
     - The sizing study requires a decay of 15 per us on every other root. The switch bench, ``benches/switch.sp`` with ``venro/measure/switch.py``, centres its 100 ns window 300 ns after the band change and gives a figure only when the old band oscillated before it (``test_switch_deck_matches_its_post``, ``test_switch_prints_the_rejection_of_the_new_band``, ``test_switch_needs_the_old_band_oscillating_before_the_change``). On the schematic ``band_switch_to_high`` holds, and ``band_switch_to_low`` has no figure at ff, where the high band does not oscillate before the change.
   * - R5
     - A 1 mV kick is 27 times the kT/C noise of a 3 pF tank (37 uV), so a macro that reads 290 ns on the bench starts in about 420 ns from noise.
     - high
     - The osc bench kicks at the tank's kT/C noise level, and the selected root grows at 40 per us or more (31.7 per us is the bare minimum to grow from 37 uV to 0.5 V in 300 ns).
     - The osc bench kicks by the kT/C voltage of one side's tank capacitance at each run's temperature (``test_osc_kicks_at_the_kt_over_c_of_each_run``), and the sizing study requires growth of 40 per us.

Review of the band switch
-------------------------

These findings were raised against the band switch that the plan added after the first sizing study.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With the switch's drain and source held at 0 V when it is off, each terminal follows its output through Cband below ground, and the channel and junctions load each side near 450 Ohm at 0.7 V of swing.
     - high
     - Drain and source return to a tap of a divider from the band pin, so they sit at 1.0 V when the switch is off and stay above ground at the design swing. The sizing takes the off-state loss at 0.9 V of swing from a large-signal run.
     - The ``[switch_loss]`` rows of the device table (``.venv/bin/python -m venro.analysis.devices``) at both returns. At tt with 200 um the loss is 45 uW, 1.01 mW and 3.22 mW at 0.5, 0.7 and 0.9 V with a 0 V return, and 14.7, 29.0 and 48.1 uW with the 1.8 V return, of which the 20 kOhm returns take 11.6, 22.8 and 37.6 uW. The review's figure of under 0.2 uW is not reproduced, since the returns themselves load each side with about 50 uS. The table holds no row at the drawn 1.0 V tap, which ``band_loss_off`` judges on the extracted cell, and ``tests/test_band_switch_bench.py`` holds the tap above ground and within 1.95 V at the design swing.
   * - B2
     - A code step pulls both outputs down, couples through Cband onto the switch terminals and drives them below ground, which loads the high band until the bias resistors recover them.
     - high
     - Not held since the terminals sit at 1.0 V (B5). The step takes them below ground for a while, and the high band is judged by ``startup_high``.
     - The osc bench prints ``switch_low_v``, the terminals' lowest value in each high-band run, -0.527 to -0.653 V over the corners (``doc/benches.rst``). With the earlier 1.8 V return, the code-step run of the sizing at ff and 85 C (``doc/sizing.rst``, Transistor-level confirmation) kept them at 0.107 V or above.
   * - B3
     - Inverting only the Cb varactor's control leaves Cband switched in, and Cb alone moves the mode too little to leave the low window, so ``band_low_reject`` would pass.
     - medium
     - The sizing study solves both faulted states. ``band_sense_inverted`` stays on the varactor's control and is planted against the row that its state fails. ``band_input_inverted`` inverts the band input ahead of both and must fail ``band_low_reject``.
     - ``.venv/bin/python -m venro.analysis.sizing faults`` and ``tests/test_sizing_switched.py``. With ``band_sense_inverted`` the high band does not oscillate at tt, ss, ff and hot, so it fails ``band_high_oscillates``. With ``band_input_inverted`` the low band oscillates at 2.44 to 3.05 GHz in the high window and fails ``band_low_reject``. Neither fault is planted yet.
   * - B4
     - At 0.2 s per simulated ns the macro benches need 216 to 331 core-minutes, twice the plan's estimate.
     - medium
     - Osc runs end once t90 and both settling windows are read, tune runs start settled, each macro fault runs only where it fails, and the run is timed on 8 and on 2 cores in ``doc/ci_budget.rst``.
     - Not built yet for the macro benches. The core bench of the sizing study runs at 0.02 to 0.06 s per simulated ns with the lumped inductors and an ideal tail (``doc/sizing.rst``, Transistor-level confirmation), which is not the figure of the extracted macro.
   * - B5
     - With its terminals returned to vdd, the off switch's nfet saw up to 2.55 V, past the kit's 1.95 V.
     - high
     - The returns go to a divider tap at 1.0 V.
     - ``band_switch_device_v``, met on the schematic.
