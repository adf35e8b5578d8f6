CI budget
=========

1. Budget
---------

CI must end within 60 minutes on every machine that it may run on, and the smallest of these has two cores. The budget is therefore measured with the whole of ``.ci/run`` held to two cores, as ``taskset -c 0,1 bash .ci/run``, and it must stay within 50 minutes there. The run is repeated whenever a bench or a fault enters CI.

2. Parts
--------

``.ci/run`` prints the time of each part in seconds as the part ends, and the total at the end. The next table lists the parts in the order in which they run. No timed run has been made yet, so no time is entered.

.. list-table::
   :header-rows: 1
   :widths: 40 60 20

   * - Part
     - Contents
     - Time (s)
   * - tool install
     - missing apt and Python packages, check of the preinstalled tools
     - not measured yet
   * - cargo build and test
     - ``cargo test``
     - not measured yet
   * - layout build
     - ``make``
     - not measured yet
   * - Python tests
     - pytest
     - not measured yet
   * - signoff run sky130
     - ``make test``
     - not measured yet
   * - total
     -
     - not measured yet

The signoff part is timed as the whole of ``make test``, which runs the Rust and Python tests again on the warm build before ``signoff run signoff/nsq.toml -D kit=sky130``.
