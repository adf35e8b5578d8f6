CI budget
=========

1. Budget
---------

CI's hard limit is 120 minutes a run, and the smallest machine that it may run on has two cores. The whole of ``.ci/run`` is therefore timed held to two cores, as ``taskset -c 0,1 bash .ci/run`` with an empty HOME in a clean clone, with nothing else running on the machine, and it must stay within 80 minutes there. That leaves a margin of 1.5 for a slower two-core machine. The run is repeated whenever a bench or a fault enters CI. ``.ci/run`` prints the processor count and ``lscpu`` in its part "machine", so every run records the machine that it ran on (section 4).

2. Parts
--------

``.ci/run`` prints the time of each of its parts in seconds as the part ends, and ``make test`` prints the time of each of its own parts. ``make test`` runs as ``make -j 2 --output-sync=target test``, so the Python tests run beside sign-off, whose two kits still run one after the other. The Python tests themselves run on two pytest-xdist workers, and the tests that share one simulation stay on one worker. The part times of ``make test`` therefore overlap, and only the total of ``make test`` adds up with the parts of ``.ci/run``.

The next table gives the times of the run on commit 228e40c, whose comparator is signed off on its resistance-and-capacitance netlist, with the wiring reduced in the benches and its thermal noise in the noise bench ("Comparator benches", section 19). It was started on 2026-12-22 at 04:47 UTC in a clean clone with a read-only copy of the shared folder beside it, on the eight-core machine of section 4 held to cores 0 and 1, with an empty HOME and nothing else running. It passed with exit status 0.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Part
     - Contents
     - Time (s)
   * - tool install
     - check of the preinstalled tools, missing apt and Python packages
     - 2
   * - machine
     - processor count and ``lscpu``
     - 0
   * - layout build
     - ``cargo build`` of the crate and its crates.io dependencies, ``pisgen build`` for sky130A and ihp-sg13g2
     - 24
   * - cargo test
     - Rust integration tests
     - 4
   * - Python tests
     - pytest of ``tests/python`` on two workers, beside sign-off (473 passed, 12 listed misses)
     - 1657
   * - rings
     - ``checks/rings.py`` on the 16 built layouts, beside the Python tests
     - 1
   * - signoff run sky130
     - ``signoff run signoff/nsq.toml -D kit=sky130``, beside the Python tests
     - 2115
   * - signoff run sg13g2
     - ``signoff run signoff/nsq.toml -D kit=sg13g2``
     - 1563
   * - make test
     - all of the above parts of ``make test``
     - 3683
   * - total
     - wall-clock time of the whole of ``.ci/run``
     - 3709

The whole run took 61 minutes 49 seconds, within the 80-minute budget. The spec check took 2079 seconds on sky130A and 1516 seconds on ihp-sg13g2, and the three faults 35 and 46 seconds. The comparison of the full and the reduced RC netlists in ``tests/python/test_merge.py`` runs the full netlist of each kit through the decision deck and a shortened energy deck, which took 654 s on two workers beside a sign-off run ("Comparator benches", section 19.3). The earlier run on commit 06995a1, with the capacitance-only netlist, started on 2026-12-22 at 01:35 UTC and passed in 1366 seconds (Python tests 819 s with 425 passed and 10 listed misses, sign-off 757 s and 576 s), and the run on commit 603b679 before it in 1373 seconds.

3. Benches
----------

The next table gives the sum of the run times of each bench in the run of section 2, taken from the first and last file written in each run folder, with the sums of the capacitance-only run on commit 06995a1 in parentheses. The runs of sky130A shared the two cores with the Python tests, so its sums are larger than the CPU time of the benches. The noise bench is the largest part on both kits.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Bench
     - Runs a kit
     - sky130A (s)
     - ihp-sg13g2 (s)
   * - decision
     - 3
     - 57 (18)
     - 30 (18)
   * - energy
     - 3
     - 61 (39)
     - 98 (40)
   * - offset
     - 90
     - 353 (171)
     - 357 (210)
   * - gain
     - 3
     - 47 (12)
     - 28 (12)
   * - noise
     - 3
     - 3214 (995)
     - 1986 (664)

The RC netlist costs three times the sign-off time of the capacitance-only one. The decks run on the extracted netlist with its wiring reduced and its parallel fingers merged ("Comparator benches", sections 18 and 19.3), and solve it with KLU, which halved the time of a transient on the reduced netlist. The noise bench reads 13 sequences for the transistors and 68 (sky130A) or 60 (ihp-sg13g2) for the wiring, from three files of up to 48 columns, about 330 MB a counting run of sky130A.

Before the RC netlist, the decks ran on the extracted netlist with its parallel fingers merged ("Comparator benches", section 18). At tt, ``signoff sim`` of the decision deck took 12 s unmerged and 7.6 s merged on sky130A, and 20 s and 13 s on ihp-sg13g2, and of the energy deck 22 s and 10 s, and 41 s and 16 s, each with about 3 s of extraction (runs started on 2026-12-21 at 19:50 UTC on an idle eight-core machine, the decision deck with its earlier 10 ns clock). The offset deck keeps the input units unmerged on ihp-sg13g2. The longer evaluation phases of "Comparator benches", section 17, lengthen the periods of the noise, offset and gain benches by 1.8, 1.9 and 1.5 times.

Three earlier choices also hold the benches within the budget. The decision and energy decks step by at most tclk/500 instead of tclk/2000 ("Comparator benches", section 9.1). The offset deck runs a whole bisection in one transient. The noise bench merges the fingers of the extracted netlist, puts no source on the clock buffer, the output inverters and the MOS capacitors, and counts the pilot decisions in its fit.

4. Machine
----------

The run of section 2 printed the following processor facts from ``lscpu``. The machine is an eight-core virtual machine, and the run was held to two of its cores.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Field
     - Value
   * - Model name
     - AMD EPYC (family 25, model 1), under KVM
   * - CPU(s)
     - 8, one thread a core, one socket
   * - BogoMIPS
     - 4890.82
   * - L2 cache
     - 4 MiB (8 instances)
   * - L3 cache
     - 32 MiB (1 instance)
   * - processors available to the run (``nproc``)
     - 2

5. Earlier runs
---------------

The first cut was in sign-off until commit 103df77, under a 50-minute budget that had been set against a 60-minute limit. Its two-core runs took 2053 s on commit be439b1, 2394 s on commit 070f8d0 and 2376 s on commit c732d0a, with 877 s to 998 s of Python tests and 965 s to 1215 s of sign-off a kit. With the chosen stages drawn, unmerged decks and the study's clocks, the two-core run on commit feea823, started on 2026-12-21 at 16:10 UTC, spent 33 minutes on the sign-off of sky130A and was stopped at 50 minutes, in the noise bench of ihp-sg13g2. Those runs were made on eight-core machines held to two cores, and their ``lscpu`` was not recorded.
