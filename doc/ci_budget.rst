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
     - Time a run, 0628d6c
     - Time a run, 8d27048
     - Runs
     - Core-minutes, 0628d6c
     - Core-minutes, 8d27048
   * - osc
     - 6 x 1005 ns
     - 507 to 573 s
     - 907 to 1072 s
     - 5
     - 45.9
     - 82.6
   * - tune
     - 2 x 1380 ns
     - 258 to 276 s
     - 506 to 527 s
     - 5
     - 22.4
     - 42.8
   * - switch
     - 2 x 650 ns at 0628d6c, 950 ns and 650 ns at 8d27048
     - 125 to 135 s
     - 282 to 314 s
     - 5
     - 10.8
     - 25.3
   * - dac
     - DC sweep of 32 codes at two ct levels
     - 4 to 5 s
     - 8 to 13 s
     - 30 samples at tt
     - 2.1
     - 5.2

The times were taken from the run folders of the 8-core ``.ci/run`` runs below, from each deck's start to its last output file, with no more runs than cores. The tune deck, whose netlist differs between the two runs only in the band switch's divider, took 1.9 times as long at 8d27048, and the DAC bench, whose netlist is the same, about twice as long, so the machine of the later run is about 1.9 times slower for ngspice. At 0628d6c the three macro benches cost 0.08 to 0.10 s of ngspice per simulated ns and 79 core-minutes together, against 216 to 331 core-minutes that the plan counted for the full bench set. The switch bench grew from 1.30 to 1.60 us a corner at 8d27048, when it began to hold the high band at vtune 0 and 1.8 V, which is about 2.5 core-minutes at the speed of 0628d6c. The DAC array holds 80 instances and the varactors five, since each half of a varactor cell is one kit instance with ``m`` (``doc/primitives.rst``, Varactor array). With one instance a finger, a 40 ns transient of a development netlist of the macro took 0.59 s per simulated ns against 0.12 s, run with ``ngspice -b`` at tt on one core.

Whole run
---------

.. list-table::
   :header-rows: 1

   * - Machine
     - Command
     - Commit
     - Time
   * - 8 cores
     - ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone
     - 0628d6c
     - 22 min 20 s
   * - 2 cores
     - ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone
     - a8df791
     - 55 min 24 s
   * - 8 cores, the slower machine
     - ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone
     - 8d27048
     - 42 min 38 s
   * - 2 cores, the slower machine
     - ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone
     - 4e0e7e5
     - 109 min 40 s

Every run was green, with both sign-offs OPEN, 1190 tests passed in the first two and 1210 in the last two. On 2 cores pytest took 6 min 12 s at a8df791 and 14 min 32 s at 4e0e7e5, and the macro benches most of the rest. At a8df791 the 60-minute limit on 2 cores held with 4.6 minutes to spare, and the 45-minute limit on 8 cores with 22.7 minutes.

The last two runs were made on a machine that runs ngspice about 1.9 times and pytest about 2.3 times slower than the first two (section Macro benches). There the 8-core run held the 45-minute limit with 2.4 minutes to spare, and the 2-core run exceeded the 60-minute limit by 49.7 minutes, so the 2-core limit is not shown to hold at 4e0e7e5. Divided by 1.9, its time is about 58 minutes. The switch bench's holds add about 2.5 core-minutes of ngspice at the speed of the first machine, and pytest on one core of the slower machine took 11 min 27 s at 9fcf16c and 12 min 0 s at 8d27048. The change from a8df791 is thus about 1.5 minutes on 2 cores against the 4.6 minutes of margin that a8df791 left, an estimate and not a timed run.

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
