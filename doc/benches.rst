Comparator benches
==================

1. Design
---------

Five benches judge the comparator cell, as listed in the next table. The four decks instantiate ``comparator`` by name and take the supply from the parameter ``vdd``. Models, temperature, seed and the cell netlist are supplied by the caller, so the decks are the same for both kits. Sign-off runs each deck through ``benches/bench.py``, which merges the parallel fingers of the extracted netlist first (section 18). The noise bench is a script that writes and runs its own decks (section 15).

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Bench
     - Figure
     - Sections
   * - ``benches/decision.sp``
     - ``tdec_ns``
     - 2, 3, 5, 6
   * - ``benches/energy.sp``
     - ``e_pj``
     - 4 to 7
   * - ``benches/offset.sp``
     - ``vos_mv``
     - 11
   * - ``benches/gain.sp``
     - ``ratio``
     - 12
   * - ``benches/noise.py``
     - ``vn_uv``
     - 15

The cell is driven from ideal sources, but for the gain deck, whose inputs sit on the quantiser's capacitors (section 12). The next table gives the conditions that the decision and energy decks share.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Clock (``tclk``)
     - 12 ns period in the decision deck and 10 ns in the energy deck, 50 % duty, reset in the first half and evaluation in the second
   * - Clock edges (``tedge``)
     - 80 ps
   * - Input common mode (``vcm``)
     - vdd/2 on all four inputs
   * - Integrator inputs (vip, vin)
     - held at vcm
   * - Output load (``cload``)
     - 5 fF on each output
   * - Overdrive (``vod``)
     - 1 mV from the trip point
   * - Maximum timestep
     - tclk/500

2. Trip point
-------------

Each deck first finds the trip point of the signal input with the netlist and corner that it runs on. A trial holds a differential signal input, symmetric about vcm, for two clock cycles and reads the sign of v(outp) − v(outn) at 95 % of the second period in the energy deck, and two clock edges before the end of the second period in the decision deck. The two ends of the range (−64 mV and +64 mV) are tried first, and a run in which either end decides the wrong way prints an error line and no figure. Fifteen bisection steps follow, which leave an uncertainty of 3.9 µV. The input is changed with ``alterparam`` and ``reset``, which keep a mismatch sample.

3. Decision time
----------------

The decision deck runs two cycles at trip + vod and two cycles at trip − vod. In the second cycle of each run the time is taken from the rising clock crossing vdd/2 to the winning output crossing vdd/2. The outp output must win at the positive overdrive and outn at the negative one. If the winner is below vdd/2 at the end of evaluation, or the other output reaches vdd/2 during it, the deck prints an ngspice error line and no ``tdec_ns``, and the run is void. The other output is watched from the second rising clock edge to the end of the run. The first decision starts from the operating point, where the tail sits at its DC level rather than where a reset phase leaves it, so it may go the other way and may still be resetting when the second reset phase begins. The figure is the larger of the two times.

The evaluation phase of the decision deck lasts 5.92 ns, and the winner is read 160 ps (two clock edges) before the clock starts to fall, 5.8 ns after the middle of the rising edge. A decision that comes after the 5 ns row but before the read is therefore printed and judged, and fails the row on its figure. ``test_a_decision_past_the_row_is_read_and_judged`` loads both outputs of the schematic comparator with 1.3 pF, which moves its decision to 5.2 ns, and requires the deck to print a figure between 5 and 5.8 ns that the waveform cross-check confirms within 1 %.

4. Energy
---------

The energy deck runs 67 clock periods with the signal input alternating between trip + vod and trip − vod, starting with trip + vod. The input steps 1.5 ns after the clock falls. The first two decisions are a warm-up, and the charge is integrated from the middle of the third reset phase over exactly 64 periods. The supply charge is the charge delivered by the vdd source. The clock source takes back on its falling edge the charge that it delivered on its rising edge, so only the delivered part is counted, which is the charge that a clock driver draws from its supply. ``e_pj`` is vdd times the sum of the two charges, divided by 64.

5. Printed figures
------------------

Each deck prints the figure of its row and a few figures for diagnosis, as listed in the next table. Only ``tdec_ns`` and ``e_pj`` are judged by sign-off.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Name
     - Unit
     - Meaning
   * - ``trip_mv``
     - mV
     - trip point of the signal input, in both decks
   * - ``tdec_outp_ns``
     - ns
     - decision time at the positive overdrive
   * - ``tdec_outn_ns``
     - ns
     - decision time at the negative overdrive
   * - ``tdec_ns``
     - ns
     - larger of the two decision times
   * - ``qsupply_fc``
     - fC
     - supply charge per decision
   * - ``qclock_fc``
     - fC
     - clock charge per decision
   * - ``e_pj``
     - pJ
     - energy per decision

6. Cross-checks
---------------

Two scripts compute each figure again from the waveforms that the decks write (``decision_outp.txt``, ``decision_outn.txt`` and ``energy.txt`` in the run folder) and fail when the two values differ by more than 1 %. ``benches/crosscheck_decision.py`` finds the last rising clock edge of each waveform, the crossing of the winning output and the peak of the losing output by linear interpolation, and takes the slower side. ``benches/crosscheck_energy.py`` finds its window from the clock edges, integrates the two source currents by the trapezoidal rule, and checks that each of the 64 decisions went to the side of its input and that the input alternates.

Either script checks a finished run folder (a sign-off run folder, or ``$SIGNOFF_DIR`` when no folder is named). With ``--simulate`` it first runs the deck through ``benches/deckrun.py``, which places the lines of the sky130A model library section, the netlist, one ngspice thread and seed 1 in front of the deck. The section is loaded through its own ``.include`` lines, which ngspice reads about four times faster than the same section through ``.lib``.

7. Switched-charge estimate
---------------------------

``benches/switched_charge.py`` estimates the energy per decision from the charge that the nodes of the cell exchange with the supply and the clock between its two settled states. It uses operating points only, so it shares no transient run, window or integration with the energy deck.

Two ngspice runs give the two states, with the netlist, corner, supply and ``.param`` conditions of the energy deck and all four inputs at vcm. The evaluation state is an operating point with the clock high. The latch also has a metastable operating point there, so every node is started at its settled level with a nodeset, with outp as the winner. The reset state comes from a DC sweep, with the clock low, of a source that holds the tail from 0 V to vdd/2 in 5 mV steps.

The tail is charged in the reset phase through the input pair, which enters weak inversion as the tail rises, so the tail does not settle within the phase. The time to charge the tail through each step of the sweep is taken as the step in its charge divided by the current into it, and the reset state is the point of the sweep reached after half a clock period. At tt the tail reaches 0.372 V, against 0.687 V at DC.

The charge of a node is the sum of the BSIM4 terminal charges of the transistors on it, the charge of the overlap and junction capacitances, and ``cload`` on each output. The overlap and junction capacitances are taken as the mean of their values in the two states. BSIM4 reports the charges of a p-channel device with the signs of an n-channel one, so they are negated. A node that ends a phase above 10 % of vdd is taken to draw its change in charge from the supply, directly or through the nodes above it, and a node below that to exchange it with ground. The clock charge is the charge that enters clk when it rises. The estimate is vdd times the sum of the supply and clock charges.

The figure of the deck must lie between 0.8 and 1.25 times the estimate. The estimate leaves out charge that flows only while nodes move: crowbar current in the inverters, the dip and recovery of the losing latch node and the bump on the losing output. That charge raises the figure of the deck, and a quarter of the estimate is allowed for it. The mean capacitance overstates the junction charge by up to about 8 %, which is 1 % of the total, and halving or doubling the reset phase moves the estimate by 1 %. The lower limit is the inverse of the upper one. A figure that is half or twice the true value falls far outside the band.

The script checks a finished energy run folder (a sign-off run folder, or ``$SIGNOFF_DIR`` when no folder is named) and writes its two runs below it, in ``switched_charge/``. With ``--simulate`` it first runs the energy deck into the folder. The netlist, corner, supply and temperature options must match the energy run. The script prints the charge of every node and fails when the figure lies outside the band.

8. Tests
--------

``tests/python/test_benches.py`` runs with pytest at tt on ``build/sky130/spice/comparator.spice`` with plain ngspice. A missing netlist or a missing ngspice fails the tests. The next table lists what the tests show. The written logs and netlist wrappers are in ``tests/cases/``. The written waveforms are generated by the test file, in the format of ``wrdata``, into the temporary folder of each test.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Shown
   * - Figures against waveforms
     - each deck's figure agrees with its cross-check on the netlist
   * - Series offset
     - a 2 mV source in series with vsp moves the trip point by −2.00 mV within 0.01 mV and the decision time by less than 5 %, with the correct winner
   * - First decision
     - a 5 mV source in series with vsp during the first cycle only leaves the trip point within 0.01 mV and the decision time within 5 %, and the run is not void
   * - Wrong winner
     - with ``vod`` set to −1 mV the run ends in error lines and prints no ``tdec_ns``
   * - Slower side in the deck
     - 20 fF more on outp, or on outn, makes that side the figure
   * - Slower side in the script
     - written waveforms of 0.30 ns and 0.35 ns, then 0.40 ns and 0.35 ns, give the slower side in both orders
   * - Tolerance
     - a figure 0.99 % from the waveform passes and one 1.01 % from it fails, for both scripts
   * - Losing output
     - a losing output that peaks at 0.895 V passes and one that peaks at 0.905 V fails
   * - Hand value
     - written currents of 150 fC, 40 fC, 7 fC and 1 nA a period give 0.354618 pJ
   * - Bad output
     - a missing, garbled, repeated or failed figure, an error line, a missing or garbled waveform, a short record, a wrong decision and a wrong winner all fail
   * - Switched charge
     - the energy deck's figure lies within the band around the estimate on the netlist
   * - Band
     - figures of 0.801 and 1.249 times the estimate pass, and figures of 0.5, 0.799, 1.251 and 2 times it fail
   * - Bad estimate output
     - a missing or garbled table, a sweep too short for the reset phase, an error line in a probe log, and a missing deck log or garbled figure all fail

9. Results
----------

The figures below were measured on the schematic netlist ``build/sky130/spice/comparator.spice`` as written by the generator from commit 699ece1, in which each clock-buffer device is split into two units. The next table gives the three corners of the specification, from ``signoff sim signoff/nsq.toml decision energy -D kit=sky130 --schematic``, run on 2026-12-20 at 19:22 UTC. The extracted layout is reported in "Comparator", section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 20 20

   * - Corner
     - ``tdec_ns``
     - ``e_pj``
     - ``qsupply_fc``
     - ``qclock_fc``
   * - tt, 27 °C
     - 0.3405
     - 0.3756
     - 194.1
     - 14.57
   * - ss_hot, 125 °C
     - 0.3977
     - 0.4065
     - 210.7
     - 15.14
   * - ff_cold, −40 °C
     - 0.2924
     - 0.3590
     - 184.8
     - 14.65

The next table gives each process corner at −40 °C and 125 °C, from the same command with ``--at temp=-40,125``, run on 2026-12-20 at 19:24 UTC. The ss rows keep the high passive corner and the ff rows the low one, which does not bear on a comparator without passive devices. On the schematic the slowest decision is at ss and −40 °C and the largest energy at ff and 125 °C, neither of which is a corner of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - ``tdec_ns``
     - ``e_pj``
   * - tt, −40 °C
     - 0.3562
     - 0.3488
   * - tt, 125 °C
     - 0.3363
     - 0.4212
   * - ss, −40 °C
     - 0.4424
     - 0.3422
   * - ss, 125 °C
     - 0.3977
     - 0.4065
   * - ff, −40 °C
     - 0.2924
     - 0.3590
   * - ff, 125 °C
     - 0.2888
     - 0.4541

An earlier netlist, written at 18:09 UTC with the clock buffer in single units, was used to check the method. The two cross-check scripts agreed with the decks within 0.02 % at all three corners. A plain ngspice run at tt with a timestep of tclk/4000 moved the decision time by 0.05 % and the energy by 0.3 %. A single mismatch sample (library section ``tt_mm``, seed 7, composed outside the project and run with plain ngspice) found the trip point at +4.70 mV and gave the correct winner on both sides. Two broken copies of the decks, kept outside the project, were caught by the scripts. A trigger on the falling clock edge read 5.35 ns against 0.353 ns on the waveform, and a divisor of 32 in place of 64 read 0.716 pJ against 0.358 pJ.

The energy deck was run again on 2026-12-20 at 19:13 UTC, on the netlist that the generator had written at 19:01 UTC, with ``python3 benches/switched_charge.py --simulate /tmp/benchwork/switched_tt``. It gave 0.3756 pJ at tt, as in the first table. The same command gave the switched-charge estimate. The next table gives the charge that each node draws from the supply in a decision.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - Drawn in
     - Swing (V)
     - Charge (fC)
   * - p
     - reset
     - 1.80
     - 32.0
   * - q
     - reset
     - 1.80
     - 29.9
   * - tail
     - reset
     - 0.37
     - 42.1
   * - lp
     - reset
     - 1.80
     - 17.6
   * - clkb
     - reset
     - 1.80
     - 22.4
   * - clki
     - evaluation
     - 1.80
     - 35.7
   * - outp
     - evaluation
     - 1.80
     - 13.3

The losing latch node lq draws 5.5 fC in the evaluation phase and returns it in the reset phase. The supply charge is 193.1 fC and the clock charge 13.79 fC, so the estimate is 0.3724 pJ and the figure of the deck is 1.008 times it. The same script with ``--corner ss`` and ``--corner ff``, also run on 2026-12-20, gave 1.028 times 0.3956 pJ and 1.005 times 0.3572 pJ.

``python3 -m pytest -q tests/python`` was run on 2026-12-20 at 19:14 UTC and passed 44 tests in 121 s.

9.1 Time step
~~~~~~~~~~~~~

The decision and energy decks took their largest time step as tclk/2000 (5 ps) until the offset, gain and noise benches entered sign-off, and the figures of section 9 and of "Comparator", section 4, were measured with it. To hold the CI time, the step is now tclk/500 (20 ps). Both decks were run with either step on the extracted sky130A layout at tt, with plain ngspice through ``benches/deckrun.py``, on 2026-12-21 at 01:05 UTC. The next table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 5 ps
     - 20 ps
     - Change
   * - ``tdec_ns``
     - 1.0867
     - 1.0854
     - −0.1 %
   * - ``e_pj``
     - 1.1210
     - 1.1269
     - +0.5 %
   * - ``qclock_fc``
     - 49.12
     - 52.26
     - +6.4 %
   * - ``trip_mv``
     - 1.5293
     - 1.5332
     - +3.9 µV

The clock charge is integrated over the edges of the clock source, where the longer step adds charge, and it is about a tenth of the total. The runs took 41 s and 113 s with the 5 ps step, and 13 s and 34 s with the 20 ps step.

10. Not run
-----------

The following were not run:

* the cross-check scripts and the switched-charge estimate on ihp-sg13g2, because ``benches/deckrun.py`` loads only the sky130A library,
* the supply ranges of either kit,
* the cross-check scripts at ss_hot and ff_cold on the current netlist (the tests run them at tt on every run).

11. Offset
----------

11.1 Method
~~~~~~~~~~~

``benches/offset.sp`` prints the offset ``vos_mv``, which is the differential signal input (vsp − vsn) at which the decision changes, in mV. A positive figure means that the signal input must exceed that value before outp wins. The integrator inputs are held at vcm, the signal inputs are placed symmetrically about vcm, and each output carries ``cload``.

The whole search runs in one transient, so a run costs one model load and 15 clock periods. The transient is stopped with ``stop when time >`` at the first time point past two largest steps (80 ps) before the clock starts to fall, and each stop is deleted before the next is set. The deck first stopped with ``stop when time =`` on the falling edge itself. With the 6.5 ns evaluation phase ngspice passed over such a stop in 62 of 90 sky130A runs and 2 of 90 ihp-sg13g2 runs, and a stop 10 ps before the edge was passed over as well in the gain deck of the planted fault ``gain_pair_shrunk``. The transient then ran on to its end, and every later decision was read at that end: the sky130A runs stopped on a bracket check, while two ihp-sg13g2 samples at ss_hot printed 128 mV, the edge of the range (sign-off runs started on 2026-12-21 at 20:02 UTC). After the last decision the deck therefore checks that the transient stands within one and a half largest steps of its last stop, and prints an error and no figure where it ran past one. The gain deck stops and checks in the same way (its largest step is 20 ps). ``test_a_passed_stop_voids_the_run`` leaves one stop out of a copy of each deck, and the run must end without a figure. The sign of v(outp) − v(outn) at that point is the decision. The signal sources are then changed with ``alter`` and the transient is resumed, so the new input is applied from the start of the next reset phase. Only the sources are altered and the circuit is not reset, which keeps one mismatch sample for the whole search.

The periods are used as follows:

* the first period holds the low end of the range, and its decision is not read, because it starts from the operating point,
* the second period holds the low end again, and outn must win,
* the third period holds the high end, and outp must win,
* twelve bisection periods follow, each halving the interval that contains the trip point.

If either end decides the wrong way, the deck prints a line that starts with ``Error:``, runs no bisection and prints no figure, so the run is void. The figure is the middle of the last interval.

The next table gives the conditions. They are ``.param`` values of the deck.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Condition
     - Value
     - Parameter
   * - Reset phase, clock low
     - 3 ns
     - ``treset``
   * - Evaluation phase, clock high
     - 2 ns
     - ``tevaluate``
   * - Clock edges
     - 80 ps
     - ``tedge``
   * - Largest time step
     - 40 ps
     - ``tmax``
   * - Range of the signal input
     - ±128 mV
     - ``span``
   * - Bisection steps
     - 12
     - ``steps``
   * - Width of the last interval
     - 62.5 µV
     -
   * - Output load
     - 5 fF on each output
     - ``cload``

Sign-off runs the deck once for each of 30 mismatch samples at tt, ss_hot and ff_cold, each with its own fixed seed, and judges the sigma of the 30 figures against the row ``offset_sigma`` (at most 5 mV).

11.2 Clock and resolution
~~~~~~~~~~~~~~~~~~~~~~~~~

The clock was chosen from measurements on the extracted ihp-sg13g2 layout at ss_hot. That layout has the most wiring capacitance on p and q (54.5 fF), the lowest supply and the slowest decision of the two kits (1.318 ns at 1 mV, "Comparator", section 4.1). The reset was measured there alone. The measurements were made on 2026-12-20 with plain ngspice, with the model lines and extracted netlists of the sign-off run folders, and with variants of the deck that are not kept in the project.

The reset phase must clear the last decision from p, q, lp and lq. The memory of the comparator was measured as the difference between two trip points. One bisection put a decision of +10 mV before every trial, and the other a decision of −10 mV. The next table gives the result for a 3 ns evaluation phase.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Reset phase
     - Steps
     - Last interval
     - Memory
   * - 2 ns
     - 16
     - 3.9 µV
     - 164 µV
   * - 3 ns
     - 16
     - 3.9 µV
     - 23.4 µV
   * - 3.5 ns
     - 14
     - 15.6 µV
     - below 15.6 µV
   * - 4 ns
     - 18
     - 0.98 µV
     - 2.0 µV

The 3 ns reset phase of the deck leaves a memory of 23.4 µV, which is 37 % of the last interval and 0.1 % of the smallest sample sigma of section 11.3. The clock was shortened from 4 ns and 3 ns to 3 ns and 2 ns to hold the CI time (section 11.3 gives the runs of the shorter clock).

The evaluation phase must hold the slowest decision of a bisection. With a 3.5 ns reset phase, the winning output crossed vdd/2 1.33 ns after the middle of the rising clock edge at 1 mV from the trip point, 1.43 ns at 100 µV and 30 µV, and 1.45 ns at 10 µV and 3 µV, read on a 20 ps grid. The 2 ns evaluation phase holds that time with 0.47 ns to spare before the falling edge starts. A trial that lies within a few µV of the trip point and is still undecided at the read moves the figure by less than the last interval.

The time step was checked on the extracted layouts without mismatch, with 20 bisection steps (last interval 0.24 µV) in place of 12. The next table gives the figure against the largest time step.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Largest time step
     - sky130A, tt (mV)
     - ihp-sg13g2, ss_hot (mV)
   * - 10 ps
     - 1.546997
     - 0.316772
   * - 20 ps
     - 1.546997
     - 0.316284
   * - 40 ps
     - 1.553101
     - 0.321411
   * - 80 ps
     -
     - 0.316528

Halving the 20 ps step moves the figure by 0.5 µV at most. Doubling it moves the figure by 6.1 µV and 5.1 µV, which is a tenth of the last interval of the 12-step deck, so the deck uses 40 ps.

The range of ±128 mV is 4.5 times the largest sample sigma of section 11.3. A range of ±64 mV would have voided the sky130A sample that reached +64.8 mV at ss_hot.

The trip point of the extracted layout depends on the clock, because the tail is charged through the input pair during the reset phase and does not settle (section 7). On ihp-sg13g2 at ss_hot without mismatch, 12-step runs gave 0.656, 0.469, 0.219 and 0.031 mV with reset and evaluation phases of 2 and 3 ns, 3 and 3 ns, 5 and 5 ns, and 8 and 4 ns. The 2 ns case also contains the memory of the table above. The chosen clock gives 0.316 mV with 20 steps. The spread is about 2 % of the sample sigma of that layout.

11.3 Results
~~~~~~~~~~~~

The figures below come from ``signoff run signoff/nsq.toml -D kit=sky130`` and the same command with ``-D kit=sg13g2``, both started on 2026-12-21 at 00:49 UTC on eight cores, with the offset deck as committed after them, on the netlists that sign-off extracts with Magic. The next table gives the sigma, mean, least and greatest of the 30 samples at each corner, in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Kit and corner
     - Sigma
     - Mean
     - Least
     - Greatest
     - Limit
   * - sky130A, tt
     - 18.91
     - 2.80
     - −36.16
     - 59.72
     - 5
   * - sky130A, ss_hot
     - 20.52
     - 2.69
     - −39.41
     - 64.84
     - 5
   * - sky130A, ff_cold
     - 17.62
     - 2.86
     - −33.72
     - 55.28
     - 5
   * - ihp-sg13g2, tt
     - 25.55
     - 0.66
     - −49.09
     - 44.59
     - 5
   * - ihp-sg13g2, ss_hot
     - 28.47
     - 0.53
     - −54.53
     - 50.72
     - 5
   * - ihp-sg13g2, ff_cold
     - 25.28
     - 0.70
     - −47.84
     - 44.09
     - 5

The row is missed by a factor of 3.5 to 5.7 on both kits. The two-core run of ``.ci/run`` on commit 8e0488c, started on 2026-12-21 at 02:15 UTC, gave the same sigmas. With the earlier 4 ns and 3 ns clock (``signoff sim signoff/nsq.toml offset``, started on 2026-12-20 at 23:49 UTC for sky130A and 23:51 UTC for ihp-sg13g2), the sigma was 18.92, 20.54 and 17.65 mV on sky130A and 25.53, 28.53 and 25.03 mV on ihp-sg13g2, within 1 % of the figures above.

The schematics were run with ``--schematic`` added and the earlier clock, on 2026-12-21 at 00:18 UTC (sky130A, 46 s) and 00:19 UTC (ihp-sg13g2, 83 s). The next table gives the same statistics in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Kit and corner
     - Sigma
     - Mean
     - Least
     - Greatest
   * - sky130A, tt
     - 19.34
     - 2.61
     - −41.47
     - 36.34
   * - sky130A, ss_hot
     - 19.78
     - 2.60
     - −42.72
     - 36.66
   * - sky130A, ff_cold
     - 19.11
     - 2.61
     - −40.66
     - 36.41
   * - ihp-sg13g2, tt
     - 15.43
     - 0.35
     - −25.47
     - 30.41
   * - ihp-sg13g2, ss_hot
     - 16.97
     - 0.88
     - −27.78
     - 32.78
   * - ihp-sg13g2, ff_cold
     - 15.32
     - 0.10
     - −25.53
     - 29.84

These schematic figures were taken from the netlist as it was written then. The sky130A figure is inflated by the integrator pair, whose mismatch that netlist did not average (section 11.5).

On ihp-sg13g2 the two tables differ at tt mainly through the sampling of seeds 1 to 30. The runs below were made at tt on 2026-12-21 with the offset deck and the clock of section 11.2, on copies of the netlists taken at 05:38 UTC, before the junction areas of section 11.5 were written. The schematic gave 14.86 mV over seeds 1 to 30 (``signoff sim ... --schematic``, 05:41 UTC), and the extracted layout gave the 25.55 mV of the table above (05:39 UTC). Over seeds 1 to 150 they gave 16.97 mV and 20.95 mV, with seeds 31 to 150 run at 05:55 and 05:58 UTC. In seeds 1 to 30 the drawn threshold difference of the latch NMOS pair of the extracted netlist has a sample sigma of 13.5 mV against the 10.1 mV of the model, and that pair carries most of the offset on ihp-sg13g2.

The remaining ratio of 1.23 is the gain from the latch NMOS threshold to the signal input. A 10 mV source in series with the gates of the latch NMOS on the p side moved the offset by 12.6 mV on the schematic and by 16.9 mV on the extracted layout (runs without mismatch at 05:53 UTC, linear within 2.5 % from 5 to 20 mV). The wiring capacitance of lp and lq raises that gain and the wiring capacitance of p and q lowers it: without the lp and lq wiring the extracted gain fell to 1.42, and without the p and q wiring it rose to 1.98. With the extracted wiring capacitors added to the schematic its gain rose to 1.72. Splitting the schematic into one device a finger (13.97 mV) and the width and length draws of each instance moved the sigma by less than the sampling spread. The latch NMOS gain of 1.26 to 1.69 on ihp-sg13g2 is three to four times the 0.43 of sky130A (section 11.5), so the latch, not the input pairs, sets most of the offset of the first cut on ihp-sg13g2. The scripts and logs of these runs were kept outside the project and are not committed.

11.4 Agreement with the other benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch at tt, the offset deck gave 1.531 mV on the extracted sky130A layout and 0.656 mV on the extracted ihp-sg13g2 layout. The mean of the two cancelling inputs of the gain bench (section 12), which ran the same 4 ns and 3 ns clock as the offset deck then did, gave 1.549 mV and 0.639 mV, within the last interval of the offset deck. The decision deck, whose 10 ns clock has a 5 ns reset phase, found 1.53 mV and 0.568 mV ("Comparator", sections 3 and 4.1).

11.5 Threshold mismatch against Pelgrom's law
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sky130A library switches mismatch on in its sections named ``*_mm`` (``MC_MM_SWITCH``). Each nfet_01v8 instance then draws its threshold offset from a normal distribution of sigma A k / sqrt(W L mult), with W and L in µm. A is ``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` in ``continuous/models_global.spice``, 3.356 mV µm. The factor k comes from the ``delvto`` expression of the device, which scales the mismatch term with W and L, and is 1.180 for the 4 µm by 0.5 µm unit. A unit therefore has a threshold sigma of 2.80 mV. The models carry no current-factor mismatch, because their mobility and oxide terms are commented out.

The offset at the signal input is ΔV_s + 4 ΔV_i, where ΔV_s and ΔV_i are the threshold differences of the signal pair and the integrator pair. The integrator device of four units averages their mismatch, so its sigma is half that of a unit. The hand calculation is therefore

sigma = sqrt(2) × 2.80 mV × sqrt(1 + 4² / 4) = 8.86 mV.

With the shares swapped, the same calculation gives 15.97 mV, which is 1.80 times the hand value.

The deck was run on the schematic at tt with the section ``tt_mm`` and seeds 1 to 30. The mismatch of every device outside the input pairs was switched off with ``mult=1e6``, which divides only the mismatch term. The schematic netlist used to write each integrator device as one instance with ``m=4``. ngspice multiplies the device by m but leaves the model parameter mult at 1, so each integrator device drew the mismatch of a single unit. Two netlists were therefore run at first. In the first, each integrator device also carries ``mult=4``, as its four drawn units would average. The second is the netlist as it was then written. Those two rows of the next table were computed with the functions of ``tests/python/test_offset_gain.py`` on 2026-12-21 at 00:00 UTC.

The netlist writer now gives every sky130A device ``mult`` equal to ``m``, as the kit's own schematic symbols do, so the netlist as written averages the units. The ihp-sg13g2 models divide their threshold and current-factor mismatch by their own parameter m, and their lines keep ``m`` alone. Those models draw the width and length of an instance once for all its units, which in 200 fixed-seed samples at tt added about 2 % to the offset sigma of the input pairs. The last row of the table is the netlist as now written, from the same functions on 2026-12-21 at 05:51 UTC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - Hand (mV)
     - Deck (mV)
     - Deck / hand
   * - integrator devices averaged, 30 seeds
     - 8.86
     - 10.31
     - 1.163
   * - integrator devices averaged, 150 seeds
     - 8.86
     - 9.51
     - 1.074
   * - as written before mult, 30 seeds
     - 8.86
     - 18.48
     - 2.086
   * - as now written, 30 seeds
     - 8.86
     - 10.31
     - 1.164

The sigma of 30 samples spreads by 13 %, so the test accepts 0.75 to 1.33 times the hand value. That band shuts out half and twice the hand value and the swapped share. The averaged netlist and the netlist as now written pass. The netlist as written before failed by the factor sqrt(17/5) = 1.84 that the single-unit mismatch of the integrator devices predicts (16.33 mV).

The latch was judged separately, on the schematic at tt without mismatch, on 2026-12-20. A 10 mV source was placed in series with the gate of one device on the p side, and the offset deck was run with 16 steps. The next table gives the shift of the figure divided by the gate shift.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Function
     - Shift / gate shift
   * - MFP
     - signal input
     - −1.000
   * - MSP
     - integrator input
     - −4.107
   * - MLATNP
     - latch NMOS
     - −0.426
   * - MLATPP
     - latch PMOS
     - −0.011
   * - MRSTP
     - reset of p
     - +0.016
   * - MRSTLP
     - reset of lp
     - −0.008
   * - MOUTNP
     - output inverter NMOS
     - +0.001
   * - MOUTPP
     - output inverter PMOS
     - −0.021

The figure of MSP exceeds 4 because a 41 mV signal input is compressed. The latch NMOS is the only other device that matters. Its threshold sigma is 11.2 mV at 2 µm by 0.15 µm, so the pair adds sqrt(2) × 0.426 × 11.2 mV = 6.75 mV at the signal input. The test leaves it out by construction. On the sky130A schematic as written, the two terms give sqrt(16.33² + 6.75²) = 17.7 mV against the 19.34 mV of section 11.3. The extracted sky130A layout draws every finger as its own device, so the integrator pair is averaged there. Its input pairs give 11.3 mV by the same calculation with 1 µm fingers, and the remainder of its 18.92 mV at tt, about 15 mV, is left to the latch. The latch NMOS fingers of the layout are 1 µm wide, which raises their threshold sigma from 11.2 mV to 14.4 mV a device. That remainder was inferred, not measured.

11.6 Junction areas of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematic netlist gives every transistor the drain and source junctions (ad, as, pd and ps) of its drawn fingers. They are computed from the stack description that the layout is drawn from. A diffusion region between two gates is split equally between its two fingers, and an end region belongs wholly to its finger. Each perimeter includes the gate edge and leaves out the line that splits a shared region, which is how Magic extracts it and how both kits' models read it (permod = 1 on sky130A, swjuncap = 3 on ihp-sg13g2). A device of several units carries the values of one unit. The sky130A lines give them in µm and µm² under the kit's scale option, and the ihp-sg13g2 lines with the suffixes u and p. Before, p and q of the sky130A schematic had no junction capacitance at all.

The written values agree with Magic's extraction on every drain and source net of the matched pair and the comparator on both kits. The one exception is the net of the dummies (s in the pair, tail in the comparator), where Magic writes the whole node area a second time on one dummy terminal (as = 10.35 µm² on sky130A). The capacitance-only netlists that sign-off simulated therefore carried too much junction on the tail. The RC netlist that sign-off extracts now (section 19) writes each tail finger's own area, 129.76 µm² on sky130A and 86.40 µm² on ihp-sg13g2 in all, as drawn, so the repetition no longer reaches a figure of sign-off.

On the chosen stages the repeated value is the whole tail diffusion of the net (134.32 µm² and 740.28 µm on sky130A, 64.55 µm² and 460.82 µm on ihp-sg13g2), written as the source of the first dummy on the tail, while the second dummy carries 0 there. It doubles the tail junction of the extracted netlist (264.08 µm² against 129.76 µm² on sky130A, 150.95 µm² against 86.40 µm² on ihp-sg13g2). The decision and energy decks were run as sign-off runs them (``benches/bench.py``) on the extracted netlists and on copies with that one area and perimeter set to 0, at every corner, in runs started on 2026-12-21 at 21:57 UTC. The next table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Kit and corner
     - Decision, extracted (ns)
     - Decision, area removed (ns)
     - Change
     - Energy, extracted (pJ)
     - Energy, area removed (pJ)
     - Change
   * - sky130A, tt
     - 2.0368
     - 2.0244
     - −0.61 %
     - 7.150
     - 7.037
     - −1.58 %
   * - sky130A, ss_hot
     - 2.4879
     - 2.4672
     - −0.83 %
     - 7.746
     - 7.592
     - −1.99 %
   * - sky130A, ff_cold
     - 1.6989
     - 1.6914
     - −0.44 %
     - 6.750
     - 6.668
     - −1.22 %
   * - ihp-sg13g2, tt
     - 1.7447
     - 1.7339
     - −0.62 %
     - 2.092
     - 2.083
     - −0.40 %
   * - ihp-sg13g2, ss_hot
     - 2.4295
     - 2.4102
     - −0.80 %
     - 2.142
     - 2.131
     - −0.50 %
   * - ihp-sg13g2, ff_cold
     - 1.2982
     - 1.2914
     - −0.52 %
     - 2.124
     - 2.117
     - −0.31 %

The sky130A energy moves by more than 1 %, so the energy row carries a second pending row for sky130A whose reason starts with 'tool:' and gives both figures. Every other figure moves by less than 1 %. The same repetition appears on one MOS capacitor of lp on sky130A and on the tail capacitor of ihp-sg13g2, whose terminals all sit on a supply, and removing it there changed no figure by more than 0.001 %. The layout did not change: every GDS file was byte-identical before and after, and LVS matches on both kits (``signoff run ... --only lvs``, 2026-12-21 at 06:10 UTC).

``tests/python/test_junctions.py`` reads ``matched_pair.gds`` of both kits with KLayout, assigns each diffusion region to its net, and compares its area and perimeter per net with the netlist within 1 %. It fails on a missing, garbled or wrong-kit GDS, on a netlist without junctions, and on the cases ``junction_drain_area_doubled_sky130.spice`` and ``junction_source_perimeter_doubled_sg13g2.spice`` of ``tests/cases/``. With the junctions, the energy deck on the schematics gave 0.442, 0.487 and 0.415 pJ on sky130A and 0.288, 0.292 and 0.303 pJ on ihp-sg13g2 at tt, ss_hot and ff_cold (``signoff sim ... energy --schematic``, 06:39 UTC), against 1.13 and 0.69 pJ of the extracted layouts at tt.

12. Gain ratio
--------------

12.1 Method
~~~~~~~~~~~

``benches/gain.sp`` prints the ratio ``ratio`` of the gain of the integrator inputs to that of the signal inputs, with each input on its own floating capacitor as in the quantiser. The signal inputs vsp and vsn sit on the top plates of two capacitors ``signal_input`` of the plan's C_DAC, and the integrator inputs vip and vin on two capacitors ``integrator_input`` of the plan's C_int (section 12.2). The deck drives the bottom plates. A switch ties each top plate to its bottom plate in the operating point and opens a quarter into the first reset phase, so every input starts at the common mode vdd/2 and floats from then on.

Two bisections find the signal difference that cancels an integrator difference of +2 mV and of −2 mV on the bottom plates. Every level is read on the input nodes themselves, two largest time steps before the clock rises, at the end of the reset phase that precedes its decision. There the gate charge of the last evaluation has returned to the inputs, and the nodes hold what the quantiser's top plates and C_int would hold. The cancelling signal difference of a side is the mean of the node readings at the last low and the last high level, and the integrator difference of a side is the mean of its own two readings there. The ratio is the difference of the two cancelling signal differences divided by the difference of the two integrator differences. The sign is kept, so crossed integrator inputs read about −4. The offset of the comparator cancels in the difference, and the small step keeps the signal pair linear. A run in which the signal readings do not rise with their bottom plates prints an error line and no figure.

The deck uses the load of the offset deck (section 11.1) with a 4 ns reset phase, a 6.5 ns evaluation phase and a largest time step of 20 ps, in one transient of 35 periods. The first period is a warm-up. For each integrator step, the two ends of the range are checked as in the offset deck, and 15 bisection steps follow. The range is ±64 mV on the bottom plates, so each last interval is 3.9 µV there, about 3.6 µV on the nodes, and the ratio is resolved to about 0.001.

The same deck with ``--inputs sources`` in place of ``--inputs capacitors`` is the bench ``gain_sources``. There each top plate is its bottom plate's source, so the ratio is that of the transconductances of the two pairs alone. It is printed and judged by no row. The next table lists the printed figures. Sign-off judges ``ratio`` of the bench ``gain`` against the row ``gain_ratio`` (3.6 to 4.4) and ``suppression_db`` against the stretch row ``ntf_suppression`` (at least 36 dB).

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Name
     - Unit
     - Meaning
   * - ``cancel_pos_mv``
     - mV
     - signal difference on the nodes that cancels the positive integrator step
   * - ``cancel_neg_mv``
     - mV
     - signal difference on the nodes that cancels the negative integrator step
   * - ``step_pos_mv``, ``step_neg_mv``
     - mV
     - integrator difference on the nodes for the two steps
   * - ``ratio``
     -
     - (``cancel_neg_mv`` − ``cancel_pos_mv``) / (``step_pos_mv`` − ``step_neg_mv``)
   * - ``suppression_db``
     - dB
     - in-band NTF suppression at OSR 8 for that ratio, from the post script (bench ``gain`` only)

12.2 Input capacitors
~~~~~~~~~~~~~~~~~~~~~

``benches/inputs.py`` writes the two capacitor cells, and ``benches/bench.py --inputs MODE`` adds them to the deck. The kit is read from the model paths of the sign-off header, and the counts and unit sizes from ``target/debug/pisgen ntf --kit KIT``, so the cells follow the drawn plan of "NTF sizing". ``signal_input`` holds 274 units that face the top plate, and the bridge unit in series with the three units of bits 1 and 0, which is 274.75 units seen from the top plate. ``integrator_input`` holds the units of C_int. Every unit is the kit's MIM device at the corner that sign-off loads. Each unit that faces the top plate adds the wiring of "Primitives", section 8 (group b3 of ``cap_array`` and the units of ``cint_array``), as a capacitor from the top plate to vss. The next table gives the cells at the nominal capacitor corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Kit and cell
     - Units
     - Unit (µm)
     - Wiring a unit (fF)
     - Capacitance (pF)
   * - sky130A, signal_input
     - 274.75
     - 2 × 2
     - 0.584
     - 2.701
   * - sky130A, integrator_input
     - 185
     - 4 × 4
     - 1.707
     - 6.688
   * - ihp-sg13g2, signal_input
     - 274.75
     - 2.43 × 2.43
     - 0.617
     - 2.710
   * - ihp-sg13g2, integrator_input
     - 259
     - 4 × 4
     - 0.860
     - 6.605

The script refuses an unknown kit or mode, a pisgen that cannot run or exits non-zero, and a plan in which a count or size is missing, printed twice, not positive, or a count that is not whole. The operating point does not use a fixed resistor to set the floating nodes, because the gate current of the ihp-sg13g2 input pairs moved a node by 0.74 V through 1 TΩ and by 7.6 mV through 1 GΩ, where the switch leaves it at its bottom plate.

12.3 NTF suppression
~~~~~~~~~~~~~~~~~~~~

``benches/gain_ntf.py`` runs after each run of the bench ``gain`` (``post`` of the bench). It reads the one ``ratio`` line of ``$SIGNOFF_DIR/run.log``, takes the kit from the model paths of ``$SIGNOFF_DIR/run.sp``, and runs ``target/debug/pisgen ntf --kit KIT --corner CORNER --g RATIO``, which computes the suppression from the drawn capacitor plan of that kit. The environment variable ``PISGEN`` names another binary. The capacitor corner is taken from ``SIGNOFF_CAP`` as given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - ``SIGNOFF_CAP``
     - ``--corner``
   * - high, wcs
     - high
   * - low, bcs
     - low
   * - any other value, or unset
     - nominal

The script prints ``suppression_db`` once. It reads the ratio with ``deckrun.figure``, so it exits with a non-zero code and prints no figure when run.log is missing, holds an ngspice error line, holds no ratio, holds it twice or holds one that is not a finite number, when run.sp is missing or its model paths name neither kit or both, and when pisgen cannot be run, fails (as it does for a ratio that is not positive) or prints no single suppression.

12.4 Results
~~~~~~~~~~~~

The figures below were measured on the extracted RC layouts with their charge return devices ("Comparator", section 9). The bench ``gain`` was run by ``signoff run signoff/nsq.toml -D kit=sky130``, started on 2026-12-22 at 20:02 UTC, and by the same command with ``-D kit=sg13g2``, started on 2026-12-24 at 05:19 UTC on commit aec0a43. Sign-off runs no bench that no row reads, so ``gain_sources`` was run by ``signoff sim signoff/nsq.toml gain_sources -D kit=KIT`` at 20:47 UTC. The next table gives them, with the cancelling and integrator differences read on the nodes.

.. list-table::
   :header-rows: 1
   :widths: 20 11 11 11 11 11 11 14

   * - Kit and corner
     - ``cancel_pos_mv``
     - ``cancel_neg_mv``
     - ``step_pos_mv``
     - ``step_neg_mv``
     - ``ratio``
     - ``suppression_db``
     - ``gain_sources`` ratio
   * - sky130A, tt
     - −7.4731
     - 6.0746
     - 1.9507
     - −1.4726
     - 3.957
     - 37.24
     - 3.963

   * - sky130A, ss_hot
     - −7.3914
     - 6.3894
     - 1.9550
     - −1.5426
     - 3.940
     - 37.28
     - 3.969

   * - sky130A, ff_cold
     - −7.6428
     - 5.7001
     - 1.9631
     - −1.3667
     - 4.007
     - 37.24
     - 3.953

   * - ihp-sg13g2, tt
     - −6.9330
     - 6.9294
     - 1.9981
     - −1.6096
     - 3.842
     - 37.05
     - 3.912

   * - ihp-sg13g2, ss_hot
     - −6.9487
     - 7.1265
     - 1.9999
     - −1.6301
     - 3.877
     - 37.10
     - 3.936

   * - ihp-sg13g2, ff_cold
     - −6.8045
     - 6.7031
     - 1.9779
     - −1.5618
     - 3.816
     - 37.00
     - 3.880

Both rows are met at every corner. The integrator differences on the nodes are not the ±2 mV of the bottom plates. The first side starts from the operating point, where the top plate equals its bottom plate, and the second side moves by the divider of C_int against the gate and wiring capacitance of the node. That is why the ratio is read on the nodes.

12.5 Method checks
~~~~~~~~~~~~~~~~~~

The ratio on plain sources was compared with the transconductances of the two pairs on the sky130A schematic of the first cut at tt. A transient was stopped 50 ps after the rising clock edge with all four inputs at vcm, where the tail had fallen to 0.138 V and p stood at 2.40 V, so both pairs integrated in saturation. There ngspice gave 199.09 µS for MFP and 796.36 µS for MSP, a ratio of 4.0000. The gain deck gave 4.0010 on the same netlist, and −4.0010 with vip and vin exchanged at the cell. ``test_gain_ratio_agrees_with_transconductance`` repeats the comparison on every test run.

The reading on floating nodes is checked against a hand value with the comparator model of ``tests/cases/gain_charge_loss.spice``. The model decides on (vsp − vsn) + 4 (vip − vin) at the bench's clock and edges, and each of its integrator inputs carries a capacitor closs to a node that follows the input during reset and steps to vdd/2 at each evaluation. The input of capacitance C then keeps C / (C + closs) of its difference while the model decides, and hands the charge back at each reset, as a gate does. With closs = C / 4 on the sky130A C_int of section 12.2, the hand ratio is 3.2. The bench read 3.2006 on the capacitors and 4.0000 on plain sources (the cases of ``tests/python/test_inputs.py``, run on 2026-12-22 at 18:57 UTC). With closs doubled the hand ratio would be 2.67, and with C doubled 3.56.

Before the charge return devices were drawn, the same bench read 3.504, 3.570 and 3.472 on sky130A at tt, ss_hot and ff_cold (``signoff sim signoff/nsq.toml gain -D kit=sky130``, started on 2026-12-22 at 18:27 UTC, on the layout of commit 8a71fbb). A measurement made outside the project on that layout, with ±2.5 mV on the integrator inputs in place of ±2 mV, had read 3.506, 3.570 and 3.439. The two agree within 1 % at every corner.

12.6 Planted fault
~~~~~~~~~~~~~~~~~~

The fault ``gain_pair_shrunk`` applies ``tests/faults/gain_pair_shrunk.patch``, which sets the ratio of ``sized()`` in ``src/block/comparator.rs`` to 3, remakes the views with ``make views`` and runs the row ``gain_ratio`` on the extracted layout. In the sign-off runs of section 12.4 the planted ratio read 3.157 to 3.317 on sky130A and 3.018 to 3.034 on ihp-sg13g2, and ``spec:gain_ratio`` caught the fault on both kits. The faults took 45 s and 58 s.
13. Tests of the offset and gain benches
----------------------------------------

``tests/python/test_offset_gain.py`` and ``tests/python/test_inputs.py`` run with pytest on ``build/sky130/spice/comparator.spice`` with plain ngspice, three simulations at a time. Each deck is composed by ``benches/deckrun.py`` (section 6). Every random run has a fixed seed. The netlist wrappers, the transconductance deck and the written logs and model headers of the post-script tests are in ``tests/cases/`` under names that start with ``offset_`` and ``gain_``. The next table lists what the tests show.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Shown
   * - Series offset
     - a 3 mV source in series with vsp moves the figure by −3.000 mV within the last interval of 62.5 µV
   * - Range
     - a series source of +150 mV or −150 mV gives the error line of the failing end and no ``vos_mv``
   * - Pelgrom, averaged
     - the sigma over seeds 1 to 30 lies within 0.75 to 1.33 times the hand value (section 11.5)
   * - Pelgrom, as written
     - the same check on the netlist as written, with ``mult`` equal to ``m`` on every sky130A line
   * - Transconductance
     - with plain sources on the inputs, the gain ratio lies within 2 % of the transconductance ratio of the two pairs
   * - Resolution
     - the ratio equals the difference of the cancelling inputs divided by 4 mV, and its last interval is below 0.2 % of it
   * - Crossed inputs
     - with vip and vin exchanged, the ratio lies within 2 % of minus the transconductance ratio
   * - Input capacitors
     - each cell of ``benches/inputs.py`` measures in ngspice within 0.2 % of the hand value from the plan's counts, the model formula of the unit and the wiring, on both kits (``tests/python/test_inputs.py``)
   * - Charge loss
     - a comparator model that keeps C / (C + closs) of the integrator difference while it decides, with closs = C / 4, reads 3.2 within 0.5 % on the capacitors and 4 within 0.2 % on plain sources (``tests/cases/gain_charge_loss.spice``)
   * - Bad capacitor input
     - a pisgen that exits with 1 or cannot run, a plan with a count or size missing, garbled, repeated, not positive or not whole, the kit nokit, an unknown mode, a header that names no kit or both, and a deck without the capacitor cells all fail
   * - Post script
     - a written log with a ratio of 3.8994 gives the suppression that ``pisgen ntf`` gives, for both kits and every capacitor corner of section 12.2
   * - Bad post input
     - a missing run.log, a log without a ratio, a garbled or repeated ratio, a missing run.sp, model paths of the made-up kit nokit or of both kits, a negative ratio, a missing pisgen, a pisgen that exits with 1, and a pisgen that prints no single suppression all exit non-zero with no figure

``python3 -m pytest -q tests/python/test_offset_gain.py tests/python/test_junctions.py`` was run on 2026-12-21 at 06:06 UTC, with the netlist of section 11.6, and gave 38 passed in 137 s.

14. Offset and gain items not run
---------------------------------

The following were not run:

* the Pelgrom check on ihp-sg13g2, whose mismatch models were not read,
* the gain bench on a weak-inversion sizing at ss_hot and ff_cold,
* the gain bench under mismatch, which would show the offset that the charge return devices add on floating inputs,
* the supply ranges of either kit.

The share of the two benches in the CI time is given in "CI budget".

15. Input noise
---------------

15.1 Method
~~~~~~~~~~~

``benches/noise.py`` prints the input-referred noise ``vn_uv``, in µV rms at the signal input. It is the ``command`` of the sign-off bench ``noise`` and runs once at each corner. It reads the cell netlist from ``SIGNOFF_NETLIST``, the model lines from ``SIGNOFF_HEADER`` and the supply from ``SIGNOFF_VDD``, and runs ngspice in ``SIGNOFF_DIR``. Every transistor that can move the decision carries a noise current source across its channel, whose power follows the operating point of that channel (its gate, drain and body voltages) at every time step. The trip point is found first with no noise. Decisions are then counted at four signal inputs about it, and the mean and sigma of a normal law are fitted together to the counts.

The bench runs the following steps:

1. The wiring resistors of the extracted netlist are reduced (section 19.3), and the parallel fingers of each transistor are merged into one device with ``m`` set to their number (and ``mult`` on sky130A) and their junction areas averaged, by the merge of the decks (section 18). Magic extracts every finger as a device, and the merged netlist simulates about three times faster.
2. Each device kind is characterised alone with ``.noise`` over a grid of its channel voltages (section 15.2).
3. A copy of the cell gets the noise sources (section 15.2).
4. The trip point is found without noise by 16 bisection steps over ±128 mV, after both ends of the range are checked. It is found again with half the largest time step, and the difference is the step error.
5. The memory of the last decision is measured without noise. Two bisections of 12 steps over ±8 mV about the trip point each follow a decision of +32 mV or −32 mV, and their difference is the memory.
6. A pilot of 100 decisions at the trip point ± 1 mV gives a first sigma from the share of right decisions. The spread is divided or multiplied by 4 until that share lies between 60 % and 99 %, at most five times.
7. 475 decisions are counted at each of trip − 1.5 σ, − 0.5 σ, + 0.5 σ and + 1.5 σ of the pilot, with the four levels taken in turn from cycle to cycle.
8. The mean and sigma are fitted by maximum likelihood to the counts of the last pilot and of the four levels, 2,000 decisions in all.

The run fails with an ``Error:`` line and no figure when:

* the cell holds an element other than a known transistor, a capacitor or a voltage source, because a resistor or another device would carry no noise source,
* a device kind cannot be characterised,
* the trip point lies outside the range,
* the pilot finds no spread,
* fewer than 2,000 decisions are counted,
* more than 1 % of the counted decisions are unsettled, with outputs closer than 10 % of the supply at the read,
* fewer than two levels gave both decisions,
* the memory or the step error exceeds a tenth of the fitted sigma.

15.2 Noise sources
~~~~~~~~~~~~~~~~~~

Each device kind (model, width, length, finger count, multiplier and junctions) is simulated alone. Its drain is held by an ideal source through a 0 V sense source, and a current-controlled voltage source turns the sensed drain current into the output of ``.noise``, which reports the drain-current density at 1 GHz generator by generator. The white density is the total less the flicker generators (``1overf`` in sky130A, ``flicker`` in ihp-sg13g2). It is taken on a grid of the three channel voltages, each measured from the source terminal as written and signed so that the channel conducts for positive values. The next table gives the grid in shares of the supply.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Axis
     - Points
     - Values
   * - gate to source
     - 79
     - 0 to 1 in steps of 1/72, and −1, −0.75, −0.5, −0.375, −0.25 and −0.125 for reverse conduction
   * - drain to source
     - 17
     - −1, −0.5, −0.2, −0.1, −0.05, −0.02, 0, 0.02, 0.05, 0.08, 0.12, 0.17, 0.25, 0.35, 0.5, 0.75 and 1
   * - source to body
     - 10, or 4
     - −0.1, 0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.7 and 1, or −0.1, −0.05, 0 and 0.05 for a kind whose every device has its source on its body net

The gate steps by 1/72 of the supply, because in weak inversion the logarithm of the density bends sharply along the gate, where the channel noise rises past the flat noise of the drain and body resistors of the model. On the sky130A input device of the chosen stage, at 0.374 V gate, 1.447 V drain and 0.478 V body from the source (27 nA), steps of 1/36 read 1.089 of ``.noise`` and steps of 1/72 read 1.034, while a finer drain or body axis alone read 1.084 and 1.069. Every axis holds four points or more, because ngspice crashed in a transient on a ``table3d`` axis of three, and a table with a shorter axis or with a level that is not a finite number is refused. A grid point whose density is not a number fails the characterisation with the device and the bias of the point named.

Grid points that would put a terminal more than a fifth of the supply beyond a rail are simulated with that terminal held at the margin, because the cell never reaches them and the sky130A pfet returned nan there at −40 °C. The natural logarithm of the density is written in the file format of the XSPICE model ``table3d`` of ngspice, which interpolates it trilinearly and holds it at the edge of the grid. A grid point of a device so far off that its whole density lies below 1e-36 A²/Hz reads as that floor, because its flicker part may then take all of it.

In the copy of the cell, each noisy device gets a ``table3d`` instance that reads its own gate, drain and body voltages, and a behavioural current source from drain to source. The current of that source is a unit white sequence times exp(L/2) / sqrt(2 Δt), where L is the interpolated logarithm and Δt the sample time of the sequence. The density therefore follows the operating point of the channel, which the quasi-static model fixes by those three voltages, and never the terminal current. The drain terminal current also carries the displacement current of the device's own drain charge, which at the first cut's slew of about 25 V/ns was most of the channel current ("Design review of the plan", case T1). p and q of the chosen stages fall at 3.2 V/ns at most. A reset switch at a drain bias near zero sits on the drain point 0, where ``.noise`` gives the thermal noise of the channel conductance, so the node that it resets keeps kT/C (section 15.6).

The interpolated level is capped inside the source at the largest level of its table. The level is a node of the Newton solution, and an iteration can carry it far past the table, where the exponential runs away. Without the cap the first pilot run on the sky130A schematic stopped with a time step of 3.75e-23 s, and the cap does not bind on a converged point.

Devices whose channel touches only the supplies, the outputs and the clock nets get no source, because their noise moves the clock edges of both sides together or reaches the outputs after the latch, and neither does a device whose drain and source are one net. A clock net is the clock port, or a net whose every channel sits under a gate on a clock net. In the first cut these are the clock buffer, the output inverters and the tail dummy, 9 of 22 merged devices.

The unit sequences are drawn from one random generator with the fixed and printed seed 1220, and each pilot run uses the next seed. They are written to ``noise.txt``, one column a device and one sample every 30 ps, and read by an XSPICE ``filesource``. They are zero outside a window from 1.5 ns before each rising clock edge to the end of its evaluation phase, which covers the end of the reset and the whole decision. The filesource sets no breakpoints. An earlier version with one trnoise source a device stopped with a time step of 1e-23 s wherever a trnoise sample point fell next to a clock corner.

15.3 Testbench
~~~~~~~~~~~~~~

The signal inputs are behavioural sources that change during the reset phase. The next table gives the conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Clock period
     - 5.4 ns, first rising edge at 2.7 ns
   * - Clock edges
     - 80 ps
   * - Evaluation phase
     - 2.2 ns between the edges
   * - Read of the decision
     - 50 ps before the falling edge starts
   * - Signal input
     - symmetric about vcm, ramped in 80 ps after the falling edge
   * - Integrator inputs
     - vcm
   * - Output load
     - 5 fF on each output
   * - Noise sample time
     - 30 ps
   * - Largest time step
     - 30 ps
   * - Integration
     - gear, truncation tolerance 7
   * - First decision of every run
     - not read

The integration method and the time step were chosen from measurements without noise, under gear. On the sky130A schematic at tt, the trip point was −2.0 µV at a largest step of 30 ps, +2.0 µV at 15 ps, −5.9 µV at 40 ps, −2412 µV at 50 ps and +1205 µV at 60 ps. On the extracted sky130A layout it was 1564.5 µV at both 15 and 30 ps. These runs were made on 2026-12-21 between 00:38 and 00:45 UTC with the functions of the bench. A 1.8 ns evaluation phase left 28 of 2,000 decisions unsettled on ihp-sg13g2 at ss_hot, and the 2.2 ns phase leaves 2.

The sample time was checked on the comparator itself. On the sky130A schematic at tt (the netlist before the junction areas of section 11.5 were written), halving both the sample time and the largest step from 30 ps to 15 ps moved ``vn_uv`` from 2148 µV to 2084 µV (−3.0 %), with independent unit sequences whose figures scatter by about 3 % each. Both runs were started on 2026-12-21 at 05:55 UTC with the functions of the bench and took 339 s and 558 s. The comparator's noise is therefore not weighted by a window as sharp as that of the slewing check of section 15.6, and the bench keeps 30 ps.

15.4 Printed figures
~~~~~~~~~~~~~~~~~~~~

The next table lists the printed figures. Sign-off judges ``vn_uv`` against the row ``input_noise`` (at most 250 µV). The bench also prints the count of each level.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Name
     - Unit
     - Meaning
   * - ``seed``
     -
     - seed of the unit sequences of the counted decisions
   * - ``trip_uv``
     - µV
     - trip point without noise
   * - ``stepping_uv``
     - µV
     - trip point at the largest time step less the one at half that step
   * - ``memory_uv``
     - µV
     - trip point after a decision for outp less the one after a decision for outn
   * - ``mean_uv``
     - µV
     - fitted mean
   * - ``decisions``
     -
     - number of counted decisions
   * - ``vn_uv``
     - µV
     - fitted sigma

15.5 Limits of the method
~~~~~~~~~~~~~~~~~~~~~~~~~

The sources are quasi-static and carry the white channel noise of the model. Flicker noise, induced gate noise and the noise of junctions and gate leakage are left out. The density is interpolated from the table of section 15.2, which reads within 4 % of ``.noise`` at the random biases of the table check between its grid points (section 15.6). Reverse conduction near a drain bias of zero in weak inversion lies on a coarser part of the drain axis, and one such point read 1.149.

The unit sequences are interpolated linearly between samples, which loses part of the variance of any noise that a sharp window weights. A rectangular window of length T loses a share of the order of Δt / T. The slewing check at the slew of the chosen stage (a window of 429 ps) reads 0.982 at 7.5 ps and 0.985 at the bench's 30 ps, while the same device driven ten times faster (a window of 73.5 ps) reads 0.893 and 0.701. On the comparator, halving the sample time moved the figure by −2.7 % on the sky130A schematic of the chosen stage (section 17), within the scatter of independent unit sequences.

A pole above a few hundred MHz loses variance in the same way. The linear interpolation of the unit sequences loses about 2.9 times the pole frequency times the sample time of the variance of a single pole, and the largest time step of 30 ps loses about two thirds as much again. The static check at 50 fF, with its pole at 455 MHz, reads 0.898, and 0.960 at a quarter of both the sample time and the step. A density above the 16.7 GHz that samples 30 ps apart carry is lost entirely. The drain and body resistors of the sky130A model put most of the noise of a device in deep triode there, so the first cut's static check, which held the chosen input devices at 34.5 mV drain to source, read 0.602. The cell never integrates in that state (section 15.6). The step error of the comparator's own figure is bounded by the half-step check of section 15.6.

15.6 Method checks
~~~~~~~~~~~~~~~~~~

Each check is a test in ``tests/python/test_noise.py`` on sky130A at tt (section 16), and takes its device from the schematic of the chosen stage. The next table gives the figures of ``python3 -m pytest -q -rA -n 2 tests/python/test_noise.py``, started on 2026-12-21 at 22:59 UTC, which gave 75 passed and 6 listed misses in 630 s. The figures of the listed misses come from a second run of those six tests with ``-s``, started at 23:17 UTC.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Check
     - Circuit and reference
     - Figure
   * - Table
     - the table of the integrator device read through ``table3d`` at 24 random biases between its grid points (gate 0.3 to 1.3 V, drain −0.05 to 1.6 V, body 0 to 0.6 V, seed 15), against ``.noise`` at exactly those biases, within 5 %
     - 0.989 to 1.034
   * - Table, seed 20
     - the same at the biases of seed 20, a listed miss (section 15.5)
     - one point at 1.149
   * - Static
     - input pairs and tail of the schematic comparator, tail on, latch and reset devices left out, P and Q loaded by noiseless 2 kΩ to a 3.7 V rail and 1 pF, so that they sit at 1.08 V with the input devices in saturation as the cell integrates, against the thermal part of the ``.noise`` integral of v(p, q)
     - variance 0.997 of the reference
   * - Static, 200 fF
     - the same with 200 fF (273 MHz pole)
     - 0.937
   * - Static, 50 fF
     - the same with 50 fF (455 MHz pole), a listed miss (section 15.5)
     - 0.898
   * - Static in triode, 1 pF and 200 fF
     - the first cut's check, loads returned to vdd, which holds p and q at 0.122 V with the input devices in deep triode, listed misses
     - 0.602 and 0.401
   * - Dynamic
     - one NMOS in weak inversion whose current falls as I0/(1 + t/τ) to I0/4 over 3τ, 2,000 windows, against the hand value (S0/2I0) times the window charge
     - variance 0.987 of the hand value
   * - Fixed source
     - the same with a fixed gate-referred source sized from S0/gm0², against the predicted rms ratio 0.738
     - rms 0.795 of the hand value
   * - Slewing drain
     - the integrator device as the schematic writes it, its drain precharged to vdd through 150 fF and discharged by its own channel when its gate steps to 0.73 V, where it carries the 1.0 mA that it carries in the cell, 2,000 cycles at a quarter of the bench's sample time and step, noise charge from the opening of the window to the drain crossing 0.6 V, against the integral of S/2 with S from ``.noise`` at 25 points of the noiseless cycle
     - slew 3.34 V/ns or more over a window of 429 ps, variance 0.982 of the hand value
   * - Slewing drain, bench sample time
     - the same at the bench's 30 ps
     - 0.985
   * - Slewing drain, terminal-current law
     - the same with ``tests/faults/noise_terminal_current.patch`` applied to a copy of the bench, which must fail
     - 0.637
   * - Fast slewing drain
     - the first cut's check, gate step to 0.9 V into 1 fF, which drives the chosen device at 33 V/ns over a window of 73.5 ps, at 7.5 ps and at 30 ps, listed misses
     - 0.893 and 0.701
   * - Reset
     - a pfet switch leaving a 50 fF node at vdd, PULSE gate, 1,000 cycles, against sqrt(kT/C)
     - 0.987
   * - Reset behind a behavioural edge, gear
     - the same with a behavioural gate edge
     - 0.953
   * - Reset behind a behavioural edge, trapezoidal
     - the same under the trapezoidal rule
     - 1.005
   * - Offset separation
     - the schematic comparator with 300 µV in series with the gate on vsp, counted at the trip point, pilot and levels of the plain run with the same seed, 2,000 decisions each, mean to move by −300 ± 100 µV and sigma within 5 %
     - plain 316.6 µV, mean −286.0 µV, sigma +0.67 %
   * - Offset separation, pinned mean
     - the same counts fitted by a copy of the bench with ``tests/faults/noise_pinned_mean.patch``, which must fail
     - mean 0.0 µV, sigma +47.3 %
   * - Half step
     - the pilot and the first 125 cycles of each level of the plain run again at half the largest step, same levels and sequences, sigma within 5 %
     - +0.60 %

The causes of the misses that the chosen sky130A stage showed against the first cut's checks were measured on 2026-12-21 between 21:55 and 22:37 UTC with the functions of the tests:

* Static at 1 pF (0.599) and 200 fF (0.399). The two 2 kΩ loads to vdd carry the chosen tail's 1.68 mA, which holds p and q at 0.122 V and the tail at 0.087 V, with the input devices in deep triode at 34.5 mV drain to source. The output resistance at p is 46 Ω, so the poles sit at 1.9 GHz and 3.5 GHz, and only 76 % and 57 % of the thermal ``.noise`` integral lies below 16.7 GHz. The part above comes from the drain and body resistors of the model. The table read 0.993 of ``.noise`` at exactly that bias, the cap of the level did not bind, one device alone read 0.609 of its own share, and a quarter of the sample time and step raised the figures only to 0.744 and 0.543. In the cell the input devices integrate at 0.76 V gate to source with the drain falling from 1.6 V to 0.35 V, in saturation. The check now returns its loads to 3.7 V, which holds p and q at 1.08 V, and asserts that they sit between 0.4 V and vdd. The first cut's loads stay in the test as listed misses.
* Slewing drain (0.892). At 0.9 V the chosen device alone draws 5.4 mA, so it empties its drain at 33 V/ns in 73.5 ps, and the check read 0.972 at 3.75 ps. p and q of the chosen stage fall at 3.16 V/ns at most on the schematic and 2.65 V/ns on the extracted layout, over about 480 ps, with the input device at 1.0 mA. The check now steps the gate to 0.73 V into 150 fF and asserts a slew of 3.2 V/ns or more. The law on the terminal current still fails it. The first cut's step stays in the test as two listed misses.
* Table (0.959 to 1.089). Only one point missed, at 27 nA in deep weak inversion. A finer gate axis brought it to 1.034, a finer drain or body axis did not (section 15.2), so the bench's gate axis steps by 1/72. The change moved the counted figure by +0.35 % on the extracted sky130A stage at tt (283.5 to 284.5 µV, one decision), by +0.1 % on the sky130A schematic and not at all on the extracted ihp-sg13g2 stage, in runs started between 22:06 and 22:44 UTC.

The slewing check is the case of "Design review of the plan", case T1. The drain terminal current of a slewing device carries its displacement current besides its channel current, and the law that followed the terminal current reads 0.637 of the hand value. Behind a behavioural edge under the trapezoidal rule that law read 1.733 on the first cut, because the drain current rings there, while the channel voltages do not ring. The fixed source reads 7.8 % above its prediction, inside the 10 % of its test, because gm/I of the device rises as its current falls.

The separation check was sized from the statistics of the fit. Over 200 draws of the bench's counts with the shared sequences, at a sigma of 1 and 1.6 mV, the shift of the mean scattered by 24 and 32 µV and the change of sigma by 2.6 and 2.2 %, while 240 decisions scattered the sigma by 7 to 8 %. The check therefore counts the bench's full 2,000 decisions.

The half-step check was also run on both kits' chosen stages, schematic and extracted, at tt, in runs started between 21:56 and 22:04 UTC with the functions of the test. The next table gives the result. No case misses the 5 % of the check.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist at tt
     - Reference, first 125 cycles (µV)
     - Half step (µV)
     - Change
   * - sky130A schematic
     - 321.4
     - 321.0
     - −0.13 %
   * - sky130A extracted
     - 256.8
     - 256.8
     - 0.00 %
   * - ihp-sg13g2 schematic
     - 891.5
     - 893.9
     - +0.27 %
   * - ihp-sg13g2 extracted
     - 671.5
     - 662.5
     - −1.34 %

At a quarter of the step the changes were −2.85 %, +0.62 % and −2.60 % on the sky130A schematic and the ihp-sg13g2 schematic and extracted stage, and the noiseless trip point moved by at most one bisection step of 3.9 µV between 30, 15 and 7.5 ps. Four disjoint blocks of 125 cycles a level scattered the fitted sigma by 6 to 13 %, so the check holds only because both counts read the same unit sequences. The 8.0 % of the reordered first cut was not examined, because the first cut is no longer drawn.

15.7 Results
~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/nsq.toml noise -D kit=sky130 -j 3`` and the same command with ``-D kit=sg13g2``, both started on 2026-12-21 at 06:27 UTC with the bench of section 15.2, on the netlists that sign-off extracts with Magic. They took 9.0 and 10.7 minutes with the two kits running side by side. The next table gives the printed figures in µV, with the figure of the earlier law (sources on the sensed drain current, runs of 02:01 UTC) beside them.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 14 15 15

   * - Kit and corner
     - ``trip_uv``
     - ``memory_uv``
     - ``stepping_uv``
     - ``mean_uv``
     - ``vn_uv``
     - earlier law
   * - sky130A, tt
     - 1564.5
     - 3.9
     - 0.0
     - 1579.1
     - 1125.5
     - 1054.5
   * - sky130A, ss_hot
     - 1627.0
     - 11.7
     - 3.9
     - 1630.5
     - 1400.8
     - 1354.7
   * - sky130A, ff_cold
     - 1482.4
     - 0.0
     - −3.9
     - 1500.9
     - 905.2
     - 847.3
   * - ihp-sg13g2, tt
     - 716.8
     - 0.0
     - 3.9
     - 762.3
     - 1285.8
     - 1280.3
   * - ihp-sg13g2, ss_hot
     - 451.2
     - 11.7
     - 3.9
     - 508.2
     - 1702.3
     - 1720.3
   * - ihp-sg13g2, ff_cold
     - 802.7
     - 0.0
     - 0.0
     - 866.0
     - 1118.1
     - 1108.3

The row (at most 250 µV) is missed by a factor of 3.6 to 6.8. On the extracted layouts the new law moved the figure by +3.3 % to +6.8 % on sky130A and by −1.0 % to +0.9 % on ihp-sg13g2, while on the bare sky130A schematic it moved it from 1386 µV to 2148 µV. The wiring of the layout puts about 38 fF on each of p and q, so they slew far more slowly than on the schematic, and the displacement current that the earlier law took for channel current is small there. The memory and the step error stay below 12 µV, under a tenth of every sigma.

15.8 Second simulation by impulse sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/impulse.py`` computes the signal-referred noise by a method independent of the counting bench. It takes the command line of ``benches/noise.py`` and prints ``vn_uv`` in µV rms. It uses the devices that carry a source in the bench and its testbench, clock and loads, but none of its tables or sources. The trip point is found first without noise. A triangular current pulse of ±40 aC and 4 ps is injected from drain to source of one device in each clock cycle, and the signal input that restores the noiseless decision is found by 15 bisection steps over ±5 mV about the trip point, to 0.31 µV. Half the difference of the two trip points divided by the charge is the impulse sensitivity h. The white drain-current density S at 1 GHz is taken with ``.noise`` on each device alone at its four terminal voltages on the noiseless trajectory at the trip point. The variance is the sum over devices of the integral of h²S/2 over the noise window of the bench. The grid holds about 50 points about each rising clock edge, 20 ps apart from 100 ps before the edge to the decision and coarser elsewhere.

The charge stays small, so that no device is driven to the edge of the window, and the resolution comes from the number of steps. At 40 aC the input pairs of the chosen sky130A schematic move the trip point by 23.5 µV at their peak, which is 38 resolutions at 14 steps and 77 at 15. A bisection whose last interval is the outermost one at either end of its window is an error, because the trip point may lie beyond it, so a sensitivity is never capped by the window.

Each experiment has a clock cycle of its own, and a cycle at a signal input of +32 mV goes before it. Every experiment therefore follows a decision for outp, and the memory of the last decision is the same for both signs of its charge and cancels in h. On the extracted ihp-sg13g2 stage at ss_hot the trip point after a decision for outp lay 15.6 µV from the one after a decision for outn (``memory_uv`` of the counting bench), and without the separating cycle a doubling check there read 0.942. A pulse and its terminal voltages sit 1 ps after their grid point, because a pulse centred on a corner of the clock stopped ngspice with a time step of 3.75e-23 s on the extracted sky130A stage.

The script also prints the split of the variance and the bias of the input devices:

* the share of each group of devices in each of three phases. A group is the two sides of one device (for example both units of the signal pair), named by polarity, gate net and channel nets with every q-side net written as its p-side twin. The phases are the reset before the rising clock edge, the discharge of p and q from the edge, and the latch from the moment that the mean of lp and lq has fallen by a tenth of the supply from its value at the edge.
* gm/I and γ of each input device, averaged over the grid with the weight h²S of that device, so that they hold over the window that carries its variance. gm is the slope of the drain current over ±1 mV at the gate, at the four terminal voltages of each grid point, and γ is S / (4kT gm) at the temperature of the header.

The script fails with an ``Error:`` line and no figure when a device that carries 5 % of the variance or more moves the trip point by fewer than 50 resolutions, when a bisection ends in the outermost interval of its window, when doubling the charge or halving the pulse changes h by 5 % or more on a device of 5 % of the variance or more, and on a missing or garbled netlist, header, temperature or supply or a cell with a resistor. The doubling and halving checks run at the grid point of largest h²S of every device. The checks of devices under 5 % are printed and not judged, because their shift may span too few resolutions to read 5 %.

The next table compares the two benches at tt on the chosen stages, with the gate axis of 1/72 in the counting bench. The impulse runs were started on 2026-12-21 at 23:53 UTC, six of them side by side on the eight-core machine, and took 29 to 56 minutes each. The counting runs were started between 22:06 and 22:51 UTC. On the sky130A schematic the counting bench read its models through the sky130A library file at tt and the impulse script through the header that sign-off writes at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist at tt
     - ``impulse.py`` (µV)
     - ``noise.py`` (µV)
     - Ratio
   * - sky130A schematic
     - 304.7
     - 316.6
     - 0.962
   * - sky130A extracted
     - 280.3
     - 284.5
     - 0.985
   * - ihp-sg13g2 schematic
     - 856.7
     - 891.8
     - 0.961
   * - ihp-sg13g2 extracted
     - 634.6
     - 653.8
     - 0.971

The counting bench agrees with the impulse sensitivities within 4 % in all four cases, inside the 15 % asked of it. At ss_hot on the extracted stages the impulse script read 363.3 µV on sky130A and 905.1 µV on ihp-sg13g2, against 343.9 µV and 870.6 µV of the counting bench in the two-core CI run of commit 603b679 ("CI budget"), ratios of 1.056 and 1.040. In these runs every device of 5 % of the variance or more moved the trip point by 19.5 µV or more at 40 aC, 64 resolutions or more, while 14 steps would have left the sky130A input pairs at 32 resolutions. Doubling the charge and halving the pulse changed h by 0.43 % at most on every device of 5 % or more, and by up to 1.4 % on the smaller ones, apart from the tail switches, whose h is zero within a resolution. Every other grid point gave within 0.1 % of the full grid. Without the separating cycle, the run on the extracted ihp-sg13g2 stage at ss_hot stopped on a doubling check of 0.942 (run started at 22:32 UTC), and with it the same check read 1.000.

16. Tests of the noise bench
----------------------------

``tests/python/test_noise.py`` runs with pytest on ``build/sky130/spice/comparator.spice`` and on single devices of sky130A with plain ngspice, with fixed seeds. The written raw files, columns and netlists of the script tests are in ``tests/cases/`` under names that start with ``noise_``, and the deliberate test bugs of section 15.6 in ``tests/faults/`` under names that start with ``noise_``. Besides the method checks of section 15.6, the tests show the following:

* the committed deliberate test bugs equal what ``tests/faults/noise_patches.py`` writes from the present bench, because they replace whole functions of it, and the generator refuses a missing file of the earlier law or one that lacks a block (the earlier law is held in ``tests/faults/noise_terminal_law.txt``, so that no test reads the git history),
* a table written by the bench with axes of 4, 5 and 6 points is read back by ``table3d`` with its axes in order, and levels that do not fill the grid, an axis of three points (on which ngspice crashed in a transient), an axis that does not ascend and a level that is not a finite number are refused,
* a grid point whose density is not a number (``tests/cases/noise_nan_point.raw``) fails the characterisation with the device, its kind and the gate, drain and body voltages of the point named, and no table is written,
* a grid point of a device that is off reads the density floor, and a flicker-only, garbled or missing point fails,
* the fit recovers a known mean and sigma from exact counts, with the levels in either order,
* the fit refuses counts in which fewer than two levels gave both decisions,
* the judgement passes at 2,000 decisions, at 1 % unsettled and at a memory and a step error just inside a tenth of sigma, and fails just past each, with either sign,
* the devices left without a source in the schematic comparator are exactly the clock buffer, the output inverters and the tail dummy, the tail switch and the reset devices keep theirs, and a cell with other ports is refused,
* the noise file is zero outside its windows and refuses windows that start at zero, overlap or touch,
* the readers of raw files and columns fail on missing, garbled, truncated and incomplete files, and a spectrum with no flicker generator fails,
* the command line exits non-zero with an ``Error:`` line and no ``vn_uv`` for a missing netlist, a netlist with no comparator, a comparator with a resistor between two nets, and a missing or garbled supply,
* a noise file wider than ngspice's filesource reads (70 columns) fails the run, and 101 sources are written to files of 48, 48 and 5 columns with a filesource each (section 19.4).

Six tests are listed misses, each with its measured figure and cause (sections 15.5 and 15.6):

* the static check at 50 fF (0.898), for the interpolation and time-step loss at its 455 MHz pole,
* the first cut's static check in deep triode at 1 pF (0.602) and 200 fF (0.401), whose density lies partly above what samples 30 ps apart carry,
* the first cut's slewing drain at 33 V/ns, at a quarter of the sample time (0.893) and at the bench's (0.701), for the interpolation loss over a 73.5 ps window,
* the table at the biases of seed 20 (one point at 1.149), in weak inversion near a drain bias of zero.

The quiet devices of the chosen stage also include the four MOS capacitors on p, q, lp and lq, whose drain and source are both on vss.

``tests/python/test_impulse.py`` checks ``benches/impulse.py`` on the following points:

* its quadrature against hand values, with two devices of unequal shares in either order, its grid and its charge,
* the bisection with a stand-in for the simulation: a trip point inside the window and just inside either end is found to half a resolution, and a trip point just past or far past either end, or inside the outermost interval, is an error, as is a missing, extra, zero or NaN decision,
* the split by phase, whose parts add up to the whole variance, and the grouping of the two sides of a pair in either order, with the sides of both kits' schematics paired and a cell whose sides cannot be paired refused,
* the start of the latch phase on a written trajectory, and a trajectory whose latch nodes never fall,
* the weighted gm/I and γ against hand values, with unequal weights in either order, a point without current left out and a device without any refused, and the printed currents, with a missing or garbled one refused,
* the doubling and halving checks just inside and just past 5 % on either side, a NaN ratio, and a device under 5 % of the variance printed and not judged,
* an injection on the p side and on the q side that move the trip point in opposite directions, on the sky130A schematic,
* the refusal with ``Error:`` and no ``vn_uv`` of a missing or garbled netlist, header or supply, a header without ``.temp``, a cell with a resistor between two nets and a cell with a wiring resistor, whose noise the script does not count.

Its cases are in ``tests/cases/`` under names that start with ``impulse_``.

The tests that share one simulation run on one pytest-xdist worker (``tests/python/conftest.py``), and ``make test`` runs the Python tests on two workers.

17. Clocks set by the rows
--------------------------

The clocks of the benches follow the rows, not the stage that is drawn. The decision deck evaluates for 5.92 ns and reads 5.8 ns after the clock edge (section 3), so that a decision past the 5 ns row is judged. The noise, offset and gain benches evaluate for the 5 ns of the row plus the measured tail of their small-input decisions, so that a stage that meets the decision row leaves none of their decisions unsettled at the read. Every reset phase is kept. The next table gives the clocks, with the earlier evaluation phases of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench
     - Reset phase
     - Evaluation phase
     - Earlier evaluation phase
   * - decision (``tclk``)
     - 5.92 ns
     - 5.92 ns
     - 4.92 ns
   * - noise (``PERIOD``, ``EVALUATION``)
     - 3.2 ns
     - 6.5 ns
     - 2.2 ns
   * - offset (``tevaluate``)
     - 3 ns
     - 6.5 ns
     - 2 ns
   * - gain (``tevaluate``)
     - 4 ns
     - 6.5 ns
     - 3 ns

The tail was measured by ``benches/decision_tail.py``, which runs the noise bench with an evaluation phase of 12 ns and reads, in each of the 1,900 counted decisions, the time from the middle of the rising clock edge to the output difference reaching vdd/2. Its figure is the 99th percentile less the decision time at 1 mV of the decision deck at the same corner, because the noise bench accepts 1 % of its decisions unsettled. Both runs were made on the extracted chosen stages at ss_hot, the slowest corner, under ``signoff sim`` with the script in place of the noise command, started on 2026-12-21 at 19:52 UTC, and the decision deck at 20:00 UTC. The next table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Kit, ss_hot
     - Median
     - 99th percentile
     - Latest
     - Decision at 1 mV
   * - sky130A
     - 2.70 ns
     - 3.86 ns
     - 5.27 ns
     - 2.49 ns
   * - ihp-sg13g2
     - 2.39 ns
     - 3.18 ns
     - 3.99 ns
     - 2.43 ns

The tail is 1.38 ns on sky130A and 0.75 ns on ihp-sg13g2, and the evaluation phase of 6.5 ns takes the larger, rounded up. The inputs of the last bisection steps of the offset and gain decks lie closer to the trip point than the noise, so their decisions may take longer still. A trial that is still undecided at the read keeps the sign of its input, because the latch has started to regenerate, and it moves the figure by less than the last interval of the bisection (section 11.2). ``tests/python/test_merge.py`` checks the reading of the decision times on written records: times from the edge, a cycle that never decides, a short or backward record, and the percentile with its values in either order.

The method checks of section 15.6 take their device from the schematic comparator. When the chosen stages were first drawn, the first cut's checks read 0.599 at 1 pF and 0.399 at 200 fF (static), 0.892 (slewing drain) and 0.959 to 1.089 (table) on the input device of the chosen sky130A stage (64 µm by 0.5 µm), in a run of the Python tests started on 2026-12-21 at 16:00 UTC. Their causes were measured later and are given in section 15.6. One direct check was made on the comparator itself: with the sample time and the largest step halved from 30 ps to 15 ps, the sky130A schematic of the chosen stage read 289.0 µV at tt against 297.0 µV, a change of −2.7 % within the scatter of about 3 % of independent unit sequences (runs started at 16:06 UTC).

18. Merged decks
----------------

Magic extracts every finger of a transistor as a device of its own. The chosen stages hold 156 fingers on sky130A and 134 on ihp-sg13g2, and sign-off runs the offset deck 90 times a kit, so the decks run on the extracted netlist with its parallel fingers merged. ``benches/bench.py`` is the command of each deck in ``signoff/nsq.toml``. It reads the header and the netlist that sign-off gives, reduces the wiring resistors of the comparator with ``benches/reduce.py`` (section 19.3), merges it with ``benches/merge.py``, puts the header and the merged cell in place of the deck's title line, runs ngspice in the run folder and prints its log, and runs a post script on the finished folder where one is named (``gain_ntf.py`` for the gain deck). It exits non-zero with an ``Error:`` line on a missing input, a garbled netlist, an ngspice failure or a failed post script.

The merge follows these rules:

* Only fingers with the same model, the same size parameters and all four nets merge. A finger whose drain and source are exchanged is the same device turned, and its junction areas are exchanged with them. The channel net with the lesser name is written first, as the drain. The noise bench reads its density tables from the written source, and this order puts the source of the input and latch NMOS on tail, p and q. A merge that wrote the other order halved the noise figure of the sky130A schematic at tt (161 µV against 316 µV), and ``test_the_lesser_channel_net_is_written_first`` holds the order.
* The merged line carries the count as ``m`` and ``mult`` on sky130A and as ``m`` on ihp-sg13g2. The sky130A models multiply the device by ``m`` but divide the threshold mismatch by ``mult`` alone, so a line with ``m`` only would give each merged device the mismatch of one finger.
* The junction areas and perimeters are averaged over the fingers, so that ``m`` times each gives their sum.
* The ihp-sg13g2 models draw W and L once an instance. In the offset deck, the only deck with mismatch, the input units therefore stay unmerged on ihp-sg13g2 (``--unmerged-inputs``), and the other devices merge.

The next table gives the checks of the merge. The decision and energy figures come from the decks run with plain ngspice at tt on the capacitance-only netlists that ``signoff extract`` wrote for commit 54bc0ea, once as extracted and once merged, started on 2026-12-21 at 21:08 UTC. Since the comparator is extracted with its resistance, the test run compares the full RC netlist with the reduced and merged one instead (section 19.3). The Pelgrom figures come from ``python3 benches/pelgrom.py KIT`` at 21:07 UTC.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - sky130A
     - ihp-sg13g2
     - Limit
   * - decision time at tt, fingers and merged
     - 2.0369 and 2.0368 ns
     - 1.7454 and 1.7447 ns
     - 1 %
   * - energy at tt, fingers and merged
     - 7.1498 and 7.1498 pJ
     - 2.0921 and 2.0916 pJ
     - 1 %
   * - Pelgrom hand value of a unit pair
     - 0.948 mV
     - 0.975 mV
     -
   * - separate fingers against the hand value
     - 1.008
     - 0.965
     - 1 ± 0.123
   * - merged lines against the hand value
     - 1.019
     - 1.005
     - 1 ± 0.123

The Pelgrom check (``benches/pelgrom.py``) draws 300 pairs of diode-connected input units of each kit's chosen stage (8 fingers of 8 µm by 0.5 µm on sky130A, 4 fingers of 8 µm by 1 µm on ihp-sg13g2) under the kit's mismatch-only models, each device once as separate fingers as Magic writes them and once as the line that the merge writes from them. Every pair is its own instance and draws its own mismatch, and the spread of the gate-voltage difference at 50 nA a finger, in weak inversion, is compared with √2 times the threshold constant of the model (3.356 mV µm times the width and length factor of the sky130A nfet_01v8, 3.9 mV µm for sg13_lv_nmos) over the root of the unit area. The tolerance of three standard errors of a sample of 300 tells 1 from √2. A spread below a thousandth of the hand value is refused as no mismatch. ``test_a_merged_line_with_m_alone_is_caught`` writes the merged sky130A lines with ``mult=1`` and reads about √8 of the hand value, which the check refuses.

The tests of the merge code in ``tests/python/test_merge.py`` check the model, W, L, ``m`` and ``mult`` of merged lines on both kits, keep apart two fingers of different length, different drains, body or gate, turn a finger and sum its junctions, sum unequal junctions in either order, keep the input units apart under the keep rule, merge fingers without junctions apart from those with them, and refuse an unknown model, a finger with some but not all of its junctions, a garbled number or parameter, ``m`` and ``mult`` that disagree and a missing or repeated cell.

19. Resistance-and-capacitance netlist
--------------------------------------

The comparator carries ``parasitics = "rc"`` in ``signoff/nsq.toml``, so Magic extracts the resistance of its wiring as well as its capacitance, and every bench runs on that netlist. The primitives' test cells keep capacitance only. This section gives what the extraction writes, what the supply paths cost, the one layout mend made, how the benches reduce the resistor network, and how the noise bench counts its thermal noise.

19.1 Extraction
~~~~~~~~~~~~~~~

The next table gives the size of the RC netlist of the chosen stages, from ``signoff extract signoff/nsq.toml comparator -D kit=KIT`` on the layout with four tail tracks (section 19.2), run on 2026-12-22 at 03:02 UTC. A net's resistors join only nodes of that net, and Magic names a device terminal ``NET__SHAPEtN`` and a node inside the net ``NET__SHAPEnN``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - sky130A
     - ihp-sg13g2
   * - resistors
     - 10,549
     - 2,207
   * - on vss, vdd and tail
     - 6,773, 1,272 and 1,199
     - 964, 261 and 281
   * - capacitors
     - 353
     - 396
   * - fingers
     - 156
     - 134
   * - resistors above 1 MΩ, largest
     - 2,564, 3.7·10\ :sup:`14` Ω
     - 78, 2.0·10\ :sup:`13` Ω

No shape of the cell comes near 1 MΩ. The most resistive layer that the nets use, the p-well at 4.4 kΩ a square, gives well under 1 MΩ across the whole cell. The resistors above 1 MΩ are artefacts of Magic's resistance network, all on the supply nets, the gate nets of the input pairs and a few internal nets, and each lies in parallel with a far lower path. Leaving all of them out changes no conductance between the terminals and port of a net by more than 1.1·10\ :sup:`-4` of the net's largest on sky130A and 2.2·10\ :sup:`-6` on ihp-sg13g2, so they move no figure, no item fails on them, and no pending row is needed. ``test_resistors_above_a_megohm_parallel_far_lower_paths`` holds this on every test run with a bound of 10\ :sup:`-3`, and the reduction drops them (section 19.3).

``doc/study/supply_paths.py KIT --layers`` extracts the same layout again with the resistance of one class of layers set to 1 mΩ a square or a contact, one class at a time, in a copy of the kit's Magic rules. On sky130A the diffusion contacts carry most of every source path, at 185 Ω a contact on n+ and 585 Ω on p+ in the kit's Magic rules. The source and drain columns already hold as many contacts as the contact and Metal1-cut spacing allow (two on a 1 µm finger, five on 2 µm, 22 on 8 µm). The diffusion sheet, the wells and the metal and vias follow. Local interconnect and poly add under 1 Ω. On ihp-sg13g2 the metal and vias carry nearly all of every path, and the contacts, at 17 Ω each, a tenth. The next table gives examples, in ohms joined over the fingers of one device, from runs started on 2026-12-22 at 03:25 UTC on the same layout.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Path
     - Kit
     - As extracted
     - Contacts at 1 mΩ
     - Diffusion and wells at 1 mΩ
     - Metal and vias at 1 mΩ
   * - vdd to the sources of the reset PMOS of p
     - sky130A
     - 31.9
     - 8.3
     - 28.8
     - 26.5
   * - vdd to the sources of the output PMOS of outp
     - sky130A
     - 177.5
     - 31.3
     - 155.4
     - 168.5
   * - vss to the sources of the tail switch
     - sky130A
     - 12.3
     - 6.1
     - 10.5
     - 8.0
   * - vss to the bodies of the vip units
     - sky130A
     - 7.9
     - 4.7
     - 6.3
     - 2.8
   * - tail switch to the sources of the vip units
     - sky130A
     - 18.3
     - 8.6
     - 16.5
     - 11.4
   * - vdd to the sources of the reset PMOS of p
     - ihp-sg13g2
     - 10.4
     - 9.6
     - 10.4
     - 0.7
   * - vdd to the sources of the output PMOS of outp
     - ihp-sg13g2
     - 22.6
     - 16.9
     - 22.6
     - 5.7
   * - vdd to the n-well
     - ihp-sg13g2
     - 16.9
     - 16.5
     - 16.9
     - 0.2
   * - tail switch to the sources of the vip units
     - ihp-sg13g2
     - 12.4
     - 11.6
     - 12.4
     - 0.8

19.2 Supply and tail paths
~~~~~~~~~~~~~~~~~~~~~~~~~~

The next table gives the resistance of the main paths and what each costs at the comparator's peak currents. The joined resistance is taken from the port (on the tail net, from the drains or sources of the tail switch) to all terminals of one device at once, and the range a finger is that of each finger alone, with every other node floating. The drop is the largest voltage across the path during one decision at tt with 1 mV overdrive, simulated on the reduced netlist, and includes the reset phase. All come from the runs of section 19.1, whose reduction still gave the bodies of each class a group of their own (section 19.3).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Path
     - sky130A joined (Ω)
     - sky130A a finger (Ω)
     - sky130A drop (mV)
     - ihp-sg13g2 joined (Ω) and drop (mV)
   * - vdd to the reset PMOS of p and q
     - 31.9 and 33.6
     - 150 to 153
     - 84.9 and 86.7
     - 10.4 and 11.9, 32.6 and 34.5
   * - vdd to the latch PMOS
     - 77.9 and 78.0
     - 151
     - 21.1 and 22.8
     - 11.4 and 11.6, 27.1 and 28.2
   * - vdd to the reset PMOS of lp and lq
     - 51.9 and 52.5
     - 151
     - 71.5 and 20.0
     - 15.0 and 15.8, 27.4 and 30.7
   * - vdd to the output PMOS
     - 177.5 and 178.6
     - 351 to 352
     - 19.0 and 22.4
     - 22.6 and 23.7, 27.9 and 29.4
   * - vss to the output NMOS
     - 131.0 and 131.9
     - 131 to 132
     - 28.5 and 4.7
     - 10.9 and 11.4, 6.5 and 6.8
   * - vss to the tail switch (sky130A) or the reset of ct (ihp-sg13g2)
     - 12.3
     - 62 to 64
     - 39.5
     - 5.0, 10.4
   * - vss to the first clock inverter
     - 68.8
     - 137 to 138
     - 60.5
     - 11.8, 9.6
   * - vss to the bodies of the input units
     - 7.5 to 16.5
     - 31 to 79
     - 13.5 to 14.8
     - 6.5 to 7.6, 5.9
   * - tail switch to the sources of the input units
     - 18.3 to 20.2
     - 32 to 36
     - not simulated
     - 12.3 to 13.1

On sky130A the reset PMOS of p and q lose up to 87 mV while they recharge p and q in the reset phase, which only slows the reset, and the tail switch loses 39.5 mV of its drive in the evaluation phase. Both paths are set by the contact resistance of the fingers, which the densest legal contact column already gives. A second column a diffusion would halve it but widen every diffusion by a contact pitch and add its junction capacitance, which the energy row, already missed, pays for, so it is left for the next round of the stage. On ihp-sg13g2 the paths are a few ohms of Metal1 strip and Metal2 track with one Via1 at 9 Ω where each strip crosses a track. The decision time stays within about half of its row on both kits ("Comparator", section 8).

The tail net was mended. In the first drawing the tail net had one Metal2 track in each row, and the outermost input units of sky130A lay about 29 Ω of Metal2 from the tail column. The sources of two input units were 43 Ω apart at the median on sky130A and 27 Ω on ihp-sg13g2, which puts the units of one side at different source voltages and moves the trip point. ``Cell::widen`` now gives the tail net four parallel tracks in each row (``TAIL_LANES`` in ``src/block/comparator.rs``), and the medians fell to 31 Ω and 9.8 Ω. The next table gives the effect on the full RC netlist at tt, from the decision deck run with plain ngspice on the extractions of 2026-12-22 at 02:29 UTC (one track) and 03:02 UTC (four tracks).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - sky130A, one track
     - sky130A, four tracks
     - ihp-sg13g2, one track
     - ihp-sg13g2, four tracks
   * - trip point (mV)
     - 0.811
     - 0.436
     - 2.361
     - 1.455
   * - decision time (ns)
     - 2.486
     - 2.415
     - 1.943
     - 1.924

Eight tracks were tried too. They left the medians at 29 Ω and 7.3 Ω, and the added capacitance of the tail net made the decision slower on ihp-sg13g2 (1.939 ns on the full netlist), so four were kept.

19.3 Reduction
~~~~~~~~~~~~~~

``benches/reduce.py`` rewrites the wiring of each net before a bench runs it, and ``benches/bench.py`` and the noise bench call it before the merge of section 18:

1. The kept nodes of a net are its device terminals and its port. The terminals of one finger class and pin form a group, where a finger class is the fingers of one model and size whose four terminals lie on the same four nets. A node that two classes share, such as a diffusion between two fingers, puts both classes in one group. The bodies of every class on the net form one group, because a body carries only the current of its junctions.
2. A group is joined into one node when the resistances of its terminals to the other kept nodes of the net, each alone with the rest floating, spread by no more than the larger of ``SPREAD`` (10 %) of their mean and ``SPREAD_OHMS`` (50 Ω). Otherwise each terminal stays a node. The group of the bodies is joined whatever its spread. The port stays a node of its own.
3. Every other node is eliminated from the conductance matrix of the net, which keeps the resistance between the kept nodes exact. The capacitance of an eliminated node is shared among the kept nodes by its voltage when each of them in turn is held at 1 V and the rest at 0 V. Shares under ``SHARE`` (10 %) go to the others, and the largest share is always kept, so no charge is lost.
4. A resistor of the reduced network is dropped when its conductance is at most ``DROP`` (1 %) of the smaller total conductance at its two ends.

A resistor across two nets, a resistor under 1 mΩ (a zero-ohm loop), a negative, garbled or missing value and a node that reaches the rest of its net through no resistor are refused. The fingers of a joined group then share their nodes and merge. On the layout with the charge return devices, the reduced netlist holds 28 devices, 269 resistors and 760 capacitors on sky130A and 26, 211 and 932 on ihp-sg13g2, against 164 fingers and 10,725 resistors and 136 and 2,139 in the full netlist. The decks and the noise bench solve it with KLU (``.option klu``), which ran one transient of two decisions in 0.76 s against 1.06 s with ngspice's own solver on sky130A, and in 0.82 s against 1.21 s on ihp-sg13g2, with the same figures. The capacitance-only netlist ran the same transient in about 0.4 s.

The thresholds were chosen from the measured error. The next table gives the decision deck at tt on the reduced netlist with each set of thresholds, run with plain ngspice on 2026-12-22 at 03:34 UTC with the bodies still grouped by class, against the full RC netlist (section 19.2, four tracks). The last row is the reduction as it stands, with the bodies of a net in one group, run at 03:47 UTC.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Thresholds (spread, ohms, drop, share)
     - sky130A trip (mV)
     - sky130A decision (ns)
     - ihp-sg13g2 trip (mV)
     - ihp-sg13g2 decision (ns)
   * - full RC netlist
     - 0.436
     - 2.415
     - 1.455
     - 1.924
   * - 10 %, 50 Ω, 10\ :sup:`-6`, 1 %
     - 0.342
     - 2.405
     - 1.033
     - 1.919
   * - 10 %, 50 Ω, 10\ :sup:`-3`, 5 %
     - 0.334
     - 2.404
     - 1.041
     - 1.919
   * - 10 %, 50 Ω, 1 %, 10 % (chosen)
     - 0.357
     - 2.407
     - 1.065
     - 1.920
   * - 10 %, 50 Ω, 5 %, 20 %
     - 0.061
     - 2.452
     - 1.029
     - 1.922
   * - 5 %, 25 Ω, 1 %, 10 %
     - 0.314
     - 2.413
     - 1.065
     - 1.920
   * - 20 %, 100 Ω, 1 %, 10 %
     - 0.357
     - 2.407
     - 1.065
     - 1.920
   * - 10 %, 50 Ω, 1 %, 10 %, bodies in one group (used)
     - 0.334
     - 2.403
     - 1.064
     - 1.920

A drop of 5 % moved the sky130A decision time by 1.5 % and its trip point by 0.3 mV, so 1 % was chosen. A tighter spread left 98 devices on sky130A and brought the trip point no closer, and a wider one changed nothing. The smaller drops and shares gave the same figures within 0.5 % with up to three times as many capacitors. One group for the bodies moved the sky130A trip point by 23 µV and its decision time by 0.17 %, left ihp-sg13g2 within 0.02 %, and cut the resistors from 435 to 252 and from 291 to 188.

The bodies of the sky130A input row lie 23 to 74 Ω from the rest of vss on the layout with the charge return devices ("Comparator", section 9), 51 Ω apart, and 31 to 79 Ω before them. Under the spread test they would have stayed apart, no finger would have merged, and the noise bench ran past its 30 minutes. They are therefore joined without the test.

The trip point of the reduced netlist lies 35 µV from the full one on sky130A and 465 µV on ihp-sg13g2. Before the charge return devices it lay 102 µV and 391 µV away, and it moved by at most 43 µV among the thresholds tried, but for the drop of 5 %. Joining the sources of the input units, whose tracks still hold some ohms between them, removes the small differences of their source voltages that set part of the systematic offset. Keeping the tail net unreduced brought the ihp-sg13g2 trip point to 1.389 mV, and the tail and vdd nets together to 1.498 mV, at 66 and 89 devices, on the layout before the charge return devices. No row reads the trip point itself: the offset and noise rows are spreads, and the decision time and energy are measured from each netlist's own trip point. The reduction therefore misses the 20 µV of its own check, and ``test_reduction_keeps_the_trip_point`` is a listed miss with these figures. The decision time and energy agree within 1 %, as the next table shows, from ``test_reduction_keeps_decision_time_and_energy`` run on 2026-12-22 at 20:09 UTC beside a sign-off run (1576 s on two pytest workers). The energy deck of that test bisects over 0.4 mV about the trip point of the decision deck and counts 16 decisions in place of 64, so that the full netlist runs in minutes. Both netlists run the same deck.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure at tt
     - sky130A full
     - sky130A reduced
     - ihp-sg13g2 full
     - ihp-sg13g2 reduced
   * - trip point (mV)
     - 0.416
     - 0.381
     - 1.229
     - 0.764
   * - decision time (ns)
     - 2.6546
     - 2.6409 (−0.52 %)
     - 2.0467
     - 2.0408 (−0.29 %)
   * - energy, 16 decisions (pJ)
     - 7.5202
     - 7.5054 (−0.20 %)
     - 2.2925
     - 2.2877 (−0.21 %)

19.4 Thermal noise of the wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench gives the reduced wiring its thermal noise (``wiring_sources`` in ``benches/noise.py``). A net of n nodes gets n − 1 unit white sequences from the noise file. With one node held (the port where the net has one), the conductance matrix G of the net is factored as L·Lᵀ (Cholesky), and the current into each node is the unit sequences weighted by a row of L, times √(4kT) at the corner's temperature, times the same 1/√(2 Δt) as the transistor sources. The node currents then have the covariance 4kT·G that a source on every resistor would give, with fewer sequences than resistors. The elimination of section 19.3 keeps the resistance between the kept nodes, and a network of resistors at one temperature has the noise of its resistance matrix, so the reduced wiring carries the noise of the full one. The chosen stages need 68 sequences on sky130A and 60 on ihp-sg13g2, beside 13 on each for the transistors.

ngspice's filesource reported an error while reading lines of 70 columns (546 characters) and none at 64 (508), and it went on with wrong values. The noise file is therefore written in files of 48 columns, each read by a filesource of its own, and the error line fails every deck run.

The method check puts a wiring net of the comparator's size under the bench's own sources: 100 Ω from the port to n1 and 300 Ω from n1 to n2, with 2 fF on each node, so the time constants lie under 1 ps, and the noise is read as its mean over windows of 300 ps, about as long as the comparator integrates. The hand values follow from the network: n1 sees 100 Ω, n2 sees 400 Ω, and the two share the noise of the first 100 Ω. The mean of a white noise of one-sided density S over T has variance S/2T, and with samples 30 ps apart joined by straight lines the end samples of a window of N steps weigh one half, which multiplies it by (N − 1/2)/N = 0.95. Over 3 µs (9,993 windows) the variances of n1 and n2 and their covariance read 1.000, 1.011 and 1.008 of the hand values (``test_wiring_noise_reads_its_hand_values``, tolerance 10 %).

``doc/study/wiring_share.py`` runs the noise bench on the header and RC netlist of a sign-off noise run twice, at the same trip point, pilot and levels and with the same sequences for the transistors, once with the wiring sources and once without. The next table gives the wiring's share of the variance, from runs started on 2026-12-22 at 04:25 UTC (tt) and 05:55 UTC (ss_hot) on the netlists of section 19.1, with the headers of the sign-off runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Kit
     - With the wiring (µV)
     - Without (µV)
     - Wiring share
   * - tt
     - sky130A
     - 279.8
     - 257.6
     - 15.2 %
   * - tt
     - ihp-sg13g2
     - 576.2
     - 565.5
     - 3.7 %
   * - ss_hot
     - sky130A
     - 342.0
     - 337.5
     - 2.6 %
   * - ss_hot
     - ihp-sg13g2
     - 881.9
     - 863.5
     - 4.1 %

The wiring carries more than 1 % of the variance at both corners on both kits, so its sources stay in the bench. How the share divides among the nets, and why it is six times larger at tt than at ss_hot on sky130A, was not measured.

19.5 Tests
~~~~~~~~~~

``tests/python/test_reduce.py`` checks the reduction and the wiring noise on written networks:

* a chain of two resistors becomes their sum, a bridge of five resistors its hand value, and a midpoint shares its capacitance by halves,
* two fingers at equal resistance join and merge, a node that two classes share joins them, the bodies of two classes form one group while their sources stay apart, and the spread threshold joins a pair just within it and keeps apart a pair just past it, for the ohms and for the share, in either order, with the joined resistance equal to the two in parallel,
* a bridge just past ``DROP`` is dropped and the resistance between its ends rises to the predicted 20 Ω, and one just within it is kept,
* a share just under ``SHARE`` goes to the other node and one just over it stays, with the charge whole,
* an island, a terminal without a resistor, a zero-ohm or negative resistor, a garbled or missing value, an empty capacitor, a resistor across nets, an inductor, a cell without transistors and a missing cell are refused, and the command line writes the reduced netlist and fails on a garbled or missing one,
* one resistor gets 4kT/R in either order of its nodes, the weights of a three-resistor net give its conductance matrix, the density follows the temperature in either order, a net in two pieces, a garbled, zero or missing value, a resistor across nets and a missing temperature are refused, and a cell without resistors gets no sources,
* the method check of section 19.4.

``tests/python/test_merge.py`` extracts the comparator of each kit with ``signoff extract`` and compares the full RC netlist with the reduced and merged one (section 19.3), checks that the resistors above 1 MΩ change no conductance between the terminals by a thousandth (section 19.1), and that the reduction leaves under a third of the devices and under a fifth of the resistors. ``checks/symmetry.py`` adds the pieces of a net of an RC netlist together and leaves out a capacitor between two pieces of one net, which ``test_pieces_of_a_net_add_up`` checks.
