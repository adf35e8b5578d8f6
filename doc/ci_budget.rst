CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. ``make test`` runs as ``make -j 2 --output-sync=target test``, so the Python tests run beside sign-off, whose two kits still run one after the other. The Python tests themselves run on two pytest-xdist workers, and the tests that share one simulation stay on one worker. The part times of ``make test`` therefore overlap, and only the total of ``make test`` adds up with the parts of ``.ci/run``.

The next table gives the times of the run on commit 070f8d0, started on 2026-12-21 at 16:59 UTC in a clean clone with a read-only copy of the shared folder beside it, on an eight-core machine held to cores 0 and 1, with an empty HOME and a PATH of ``/usr/local/bin:/usr/bin:/bin``. In this run the half-step check of the noise bench failed (see "Comparator benches", section 16), and it is a listed miss from commit c732d0a on, so the run ended with exit status 2. The parts ran to their ends.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Part
     - Contents
     - Time (s)
   * - tool install
     - check of the preinstalled tools, missing apt and Python packages
     - 3
   * - layout build
     - ``cargo build`` of the crate and its crates.io dependencies, ``pisgen build`` for sky130A and ihp-sg13g2
     - 44
   * - cargo test
     - Rust integration tests
     - 7
   * - Python tests
     - pytest of ``tests/python`` on two workers, beside sign-off
     - 877
   * - rings
     - ``checks/rings.py`` on the 16 built layouts, beside the Python tests
     - 1
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``, beside the Python tests
     - 1140
   * - signoff run sg13g2
     - ``signoff run signoff/nsq.toml -D kit=sg13g2``
     - 1199
   * - make test
     - all of the above parts of ``make test``
     - 2347
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 2394

The whole run took 39 minutes 54 seconds, within the 50-minute budget. The spec check took 1094 seconds on sky130A and 1128 seconds on ihp-sg13g2, and the three faults 44 and 70 seconds. A second two-core run on commit c732d0a, started at 17:16 UTC on cores 2 and 3 of the same machine while the first still ran, is given in section 4.

The stages chosen in the comparator input-stage study do not fit this budget. With them drawn, the two-core run on commit feea823, started at 16:10 UTC, spent 1125 seconds on the Python tests and 33 minutes on the sign-off of sky130A. Its sign-off of ihp-sg13g2 had spent 9 minutes on the offset bench and had not finished the noise bench 7 minutes later, at 50 minutes into the run, when it was stopped. A run of commit 8a98003 with the same stages on six cores (2 to 7) passed in 1929 seconds, with 750 and 1145 seconds of sign-off. Sign-off therefore keeps the first cut ("Comparator", section 6).

Earlier runs of the first cut: the run on commit be439b1, started at 12:01 UTC, took 2053 seconds (install 3, build 43, cargo test 10, Python tests 881, sign-off 1031 s on sky130A and 965 s on ihp-sg13g2). The present run is about 6 minutes longer, mostly in sign-off, and the first cut's tail is now drawn in two halves at the row ends. The cause of the rest was not examined.

3. Benches
----------

The next table gives the sum of the run times of each bench in the run on commit a943f06, taken from the first and last file written in each run folder. The runs of sky130A shared the two cores with the Python tests, so its sums are larger than the CPU time of the benches. The noise bench is the largest part on both kits.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Bench
     - Runs a kit
     - sky130A (s)
     - ihp-sg13g2 (s)
   * - decision
     - 3
     - 59
     - 135
   * - energy
     - 3
     - 148
     - 251
   * - offset
     - 90
     - 525
     - 447
   * - gain
     - 3
     - 31
     - 76
   * - noise
     - 3
     - 1304
     - 1170

The run on commit e13d323 at 07:43 UTC failed on the missing run folder that commit cd57d0e mends, but its ihp-sg13g2 part ran after the Python tests had ended. There a noise run spent 48 to 65 s on the density tables, 43 to 61 s on the trip point, the step error and the memory, 14 to 22 s on the pilot and 393 to 419 s on the 2,000 counted decisions. Against the earlier law the tables add that first part, and the ``table3d`` instances make a transient about 19 % slower (a 100-decision pilot of the sky130A layout at tt took 8.3 s, against 7.0 s with every amplitude held constant).

Three earlier choices also hold the benches within the budget. The decision and energy decks step by at most tclk/500 instead of tclk/2000, which cut their time by about a factor of three ("Comparator benches", section 9.1). The offset deck runs a whole bisection in one transient on a 5 ns clock. The noise bench merges the fingers of the extracted netlist, puts no source on the clock buffer and the output inverters, and counts the pilot decisions in its fit.

4. Run of commit c732d0a
------------------------

The two-core run on commit c732d0a, started on 2026-12-21 at 17:16 UTC in a clean clone on cores 2 and 3 of the same machine, passed in 2376 seconds (39 minutes 36 seconds): install 3, build 49, cargo test 10, Python tests 998 (315 passed, 7 listed misses), rings 2, sign-off 1215 s on sky130A and 1097 s on ihp-sg13g2, and ``make test`` 2324. The three faults were caught on both kits. For its first 43 minutes the run of section 2 shared the machine on cores 0 and 1.

