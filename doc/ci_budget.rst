CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. ``make test`` runs as ``make -j 2 --output-sync=target test``, so the Python tests run beside sign-off, whose two kits still run one after the other. The Python tests themselves run on two pytest-xdist workers, and the tests that share one simulation stay on one worker. The part times of ``make test`` therefore overlap, and only the total of ``make test`` adds up with the parts of ``.ci/run``.

The next table gives the times of the run on commit be439b1, started on 2026-12-21 at 12:01 UTC in a clean clone with a read-only copy of the shared folder beside it, on an eight-core machine held to cores 0 and 1. The run had an empty HOME and a PATH of ``/usr/local/bin:/usr/bin:/bin``, so python3 was the system's Python 3.13. pytest, pytest-xdist and sympy were already present in its dist-packages when the run started, so the tool install part found nothing to install.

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
     - 43
   * - cargo test
     - Rust integration tests
     - 10
   * - Python tests
     - pytest of ``tests/python`` on two workers, beside sign-off: the bench tests and their method checks with ngspice runs at tt on sky130A, among them two full noise runs of the schematic comparator, the impulse-sensitivity script tests, the junction test on both kits, one extraction on each kit, the sympy derivation of the NTF, the behavioural loop run, the ring check and layout picture tests and the unit-capacitance bench tests
     - 881
   * - rings
     - ``checks/rings.py`` on the 16 built layouts, beside the Python tests
     - about 1
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``, beside the Python tests
     - 1031
   * - signoff run sg13g2
     - ``signoff run signoff/nsq.toml -D kit=sg13g2``
     - 965
   * - make test
     - all of the above parts of ``make test``
     - 2007
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 2053

The whole run took 34 minutes 13 seconds, within the 50-minute budget, and the Python tests gave 316 passed and 4 listed misses. The spec check took 991 seconds on sky130A and 888 seconds on ihp-sg13g2, and the three faults (``gain_pair_shrunk``, ``dummy_removed`` and ``guard_ring_removed``) 38 and 76 seconds in all. The rings part printed no time in this run, as its timing line was added after it, and the figure above is from a run of ``make rings`` on the same layouts alone. The drawn checks of the four new cells (the two current mirrors and the two capacitor arrays) added less than a minute to each kit.

The run on commit a943f06, started on 2026-12-21 at 09:46 UTC on another eight-core machine held to cores 0 and 1, took 2314 seconds (install 21, build 48, cargo test 9, Python tests 852, sign-off 1109 s on sky130A and 1127 s on ihp-sg13g2) before the primitives of this change entered. The run on commit cd57d0e, started at 08:32 UTC on a third such machine, took 2897 seconds with the same parts. The cause of the spread between machines was not examined.

The first run of this change, on commit 0376e29 at 06:45 UTC, ran the parts one after the other and took 3307 seconds: install 23, build 59, cargo test 7, Python tests 850 (then on two workers alone), sign-off 900 s on sky130A and 1468 s on ihp-sg13g2. Running the Python tests beside sign-off, counting the series and half-step runs of the separation check side by side, reusing the noise tables of the plain cell in the series run and giving a short body axis to the tables of kinds that see no body bias brought it within the budget.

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
