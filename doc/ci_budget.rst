CI budget
=========

CI runs ``.ci/run``, which installs the system packages, checks for the tools and calls ``make test``. That target builds the views, the GDS and the xschem netlists, runs pytest and the structure check, and then runs ``signoff run`` on ``signoff/primitives.toml`` and on ``signoff/vco.toml``. The plan allows 60 minutes on a machine of 2 cores and 45 minutes on one of 8.

Macro benches
-------------

The macro is judged on its xschem schematic at the five corners. The short form of each bench is given in ``doc/benches.rst``, and every run uses a maximum step of 10 ps. One ngspice run is one corner of one bench and uses one core.

.. list-table:: Time of one run on one core
   :header-rows: 1

   * - Bench
     - Simulated time a run
     - Time a run
     - Runs
     - Core-minutes
   * - osc
     - 6 x 1005 ns
     - 507 to 573 s
     - 5
     - 45.9
   * - tune
     - 2 x 1380 ns
     - 258 to 276 s
     - 5
     - 22.4
   * - switch
     - 2 x 650 ns
     - 125 to 135 s
     - 5
     - 10.8
   * - dac
     - DC sweep of 32 codes at two ct levels
     - 4 to 5 s
     - 30 samples at tt
     - 2.1

The times were taken from the run folders of the 8-core ``.ci/run`` below, from each deck's start to its last output file, with no more runs than cores. The three macro benches cost 0.08 to 0.10 s of ngspice per simulated ns and 79 core-minutes together, against 216 to 331 core-minutes that the plan counted for the full bench set. The DAC array holds 80 instances and the varactors five, since each half of a varactor cell is one kit instance with ``m`` (``doc/primitives.rst``, Varactor array). With one instance a finger, a 40 ns transient of a development netlist of the macro took 0.59 s per simulated ns against 0.12 s, run with ``ngspice -b`` at tt on one core.

Whole run
---------

.. list-table::
   :header-rows: 1

   * - Machine
     - Command
     - Time
   * - 8 cores
     - ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone
     - 22 min 20 s, at commit 0628d6c
   * - 2 cores
     - ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone
     - 55 min 24 s, at commit a8df791

Both runs were green, with 1190 tests passed and both sign-offs OPEN. On 2 cores pytest took 6 min 12 s and the macro benches most of the rest, since their 79 core-minutes take 40 minutes on two cores at best. The 60-minute limit on 2 cores holds with 4.6 minutes to spare, and the 45-minute limit on 8 cores with 22.7 minutes. At 0.08 to 0.10 s of ngspice per simulated ns, the 9.2 core-minutes of that margin hold about 5.5 us more of macro simulation in all, less than one more corner of the osc bench.

Step of 10 ps
-------------

The tune bench was run once at tt with a maximum step of 2 ps on a scratch copy of its deck, ``signoff sim`` of a copy of ``signoff/vco.toml`` that names it, against ``signoff run signoff/vco.toml`` at 10 ps on the same netlist, that of commit f154d11, before the band switch's returns took their high_po trim.

.. list-table:: Tune bench at tt, 10 ps against 2 ps
   :header-rows: 1

   * - Figure
     - 10 ps
     - 2 ps
     - Unit
   * - ``low_fmin_ghz``
     - 1.7931
     - 1.7947
     - GHz
   * - ``low_fmax_ghz``
     - 1.9317
     - 1.9346
     - GHz
   * - ``low_range_pct``
     - 7.45
     - 7.50
     - %
   * - high band at vtune 0 V
     - 2.3838
     - 2.3881
     - GHz
   * - high band at vtune 1.8 V
     - 3.1630
     - 3.1730
     - GHz
   * - ``low_reject_db``
     - 53.65
     - 53.62
     - dB
   * - ``high_reject_db``
     - 51.16
     - 53.03
     - dB

At 10 ps the tones of the low band lie between 0.15 % below and 0.02 % above those at 2 ps, and those of the high band 0.06 to 0.32 % below them. The least rejection of each band lies within 2 dB of the finer run and 21 dB above the row. The 10 ps step is kept. The low band's lowest point, 1.7931 GHz at 10 ps and 1.7947 GHz at 2 ps, meets ``tune_low_reaches_down`` in both. The run at 2 ps took 22 min 35 s on one core against 5 min 19 s at 10 ps. The high band's figures at 1.8 V come from the post's comment lines of the two runs, since the bench prints no high-band range.
