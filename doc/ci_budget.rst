CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. The next table gives the times of the run on commit 8e0488c, started on 2026-12-21 at 02:15 UTC in a clean clone with a read-only copy of the shared folder beside it, on an eight-core machine held to cores 0 and 1. The run had an empty HOME and the pyenv shims first on PATH, so python3 was Python 3.11, which already held every Python package that ``.ci/run`` checks.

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
     - 5
   * - Python tests
     - pytest of ``tests/python``: the bench tests and their method checks with ngspice runs at tt on sky130A, one extraction on each kit, the sympy derivation of the NTF, the behavioural loop run and six ngspice runs of the MIM units
     - 276
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``
     - 642
   * - signoff run sg13g2
     - ``signoff run signoff/nsq.toml -D kit=sg13g2``
     - 1200
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 2170

The whole run took 36 minutes 10 seconds, within the 50-minute budget. The spec check took 608 seconds on sky130A and 1143 seconds on ihp-sg13g2, and the fault ``gain_pair_shrunk`` 33 and 55 seconds. Every ngspice run of the ihp-sg13g2 netlists is about twice as slow, with the kit's PSP transistor models.

3. Benches
----------

The next table gives the sum of the run times of each bench in the same run, taken from the first and last file written in each run folder, with two runs at a time. The noise bench is the largest part on both kits.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Bench
     - Runs a kit
     - sky130A (s)
     - ihp-sg13g2 (s)
   * - decision
     - 3
     - 56
     - 111
   * - energy
     - 3
     - 133
     - 287
   * - offset
     - 90
     - 233
     - 524
   * - gain
     - 3
     - 35
     - 72
   * - noise
     - 3
     - 725
     - 1203

Three choices hold the benches within the budget. The decision and energy decks step by at most tclk/500 instead of tclk/2000, which cut their time by about a factor of three ("Comparator benches", section 9.1). The offset deck runs a whole bisection in one transient on a 5 ns clock. The noise bench merges the fingers of the extracted netlist, puts no source on the clock buffer and the output inverters, and counts the pilot decisions in its fit. The run before those last three choices and the shorter offset clock, on commit ed3c7e4 at 01:11 UTC, took 2608 seconds, of which 903 and 1345 seconds were the two sign-off runs.

In a separate pytest run of ``tests/python/test_ntf.py`` alone, on all eight cores, on commit b6e887e, the NTF tests took 21 seconds, of which 15 seconds were the three loads of the sky130A model library.
