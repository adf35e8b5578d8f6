CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. The next table gives the times of the run on commit b5f6e94, started on 2026-12-20 at 22:01 UTC in a clean clone with a read-only copy of the shared folder beside it, on an eight-core machine held to cores 0 and 1. The run had an empty HOME and the pyenv shims first on PATH, so python3 was Python 3.11, which already held every Python package that ``.ci/run`` checks.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Part
     - Contents
     - Time (s)
   * - tool install
     - check of the preinstalled tools, missing apt and Python packages
     - 2
   * - layout build
     - ``cargo build`` of the crate and its crates.io dependencies, ``pisgen build`` for sky130A and ihp-sg13g2
     - 34
   * - cargo test
     - Rust integration tests
     - 3
   * - Python tests
     - pytest of ``tests/python``, with ngspice runs at tt on sky130A, one extraction on each kit, the sympy derivation of the NTF, the behavioural loop run and six ngspice runs of the MIM units
     - 190
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``
     - 269
   * - signoff run sg13g2
     - ``signoff run signoff/nsq.toml -D kit=sg13g2``
     - 705
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 1203

The whole run took 20 minutes 3 seconds, within the 50-minute budget. The sign-off run of ihp-sg13g2 is the largest part. Its spec check took 703 seconds against 268 seconds on sky130A for the same benches at three corners, because every ngspice run of the ihp-sg13g2 netlists is slower with the kit's PSP transistor models. In a separate pytest run of ``tests/python/test_ntf.py`` alone, on all eight cores, on commit b6e887e, the NTF tests took 21 seconds, of which 15 seconds were the three loads of the sky130A model library.
