CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. The next table gives the times of the run on commit b6e887e, started on 2026-12-20 at 20:44 UTC in a clean clone with a copy of the shared folder beside it, on an eight-core machine held to cores 0 and 1. The run had an empty HOME and a PATH without the pyenv shims, so python3 was the system's Python 3.13, and .ci/run installed pytest and sympy into it.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Part
     - Contents
     - Time (s)
   * - tool install
     - check of the preinstalled tools, missing apt and Python packages
     - 13
   * - layout build
     - ``cargo build`` of the crate and its crates.io dependencies, ``pisgen build`` for sky130A
     - 33
   * - cargo test
     - Rust integration tests
     - 4
   * - Python tests
     - pytest of ``tests/python``, with ngspice runs at tt, one extraction, the sympy derivation of the NTF, the behavioural loop run and six ngspice runs of the MIM units
     - 152
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``
     - 290
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 492

The whole run took 8 minutes 12 seconds, well within the 50-minute budget. The sign-off run is the largest part, and most of it is the spec check, which simulates the decision and energy benches at three corners on the extracted netlist. In a separate pytest run of ``tests/python/test_ntf.py`` alone, on all eight cores, the NTF tests took 21 seconds, of which 15 seconds were the three loads of the sky130A model library.
