CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. The next table gives the times of the run on commit 5fc8106, started on 2026-12-20 at 19:30 UTC in a clean clone with a copy of the shared folder beside it, on an eight-core machine held to cores 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Part
     - Contents
     - Time (s)
   * - tool install
     - check of the preinstalled tools, missing apt and Python packages
     - 1
   * - layout build
     - ``cargo build`` of the crate and its crates.io dependencies, ``pisgen build`` for sky130A
     - 35
   * - cargo test
     - Rust integration tests
     - 2
   * - Python tests
     - pytest of ``tests/python``, with ngspice runs at tt and one extraction
     - 135
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``
     - 260
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 433

The whole run took 7 minutes 13 seconds, well within the 50-minute budget. The sign-off run is the largest part, and most of it is the spec check, which simulates the decision and energy benches at three corners on the extracted netlist.
