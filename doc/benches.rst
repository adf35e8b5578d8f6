Comparator benches
==================

1. Design
---------

Two ngspice decks judge the comparator cell. ``benches/decision.sp`` prints the decision time ``tdec_ns`` and ``benches/energy.sp`` prints the energy per decision ``e_pj``. Both instantiate ``comparator`` by name and take the supply from the parameter ``vdd``. Models, temperature, seed and the cell netlist are supplied by the caller, so the decks are the same for both kits.

The cell is driven from ideal sources. The next table gives the conditions that the two decks share.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Clock (``tclk``)
     - 10 ns period, 50 % duty, reset in the first half and evaluation in the second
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
     - tclk/2000

2. Trip point
-------------

Each deck first finds the trip point of the signal input with the netlist and corner that it runs on. A trial holds a differential signal input, symmetric about vcm, for two clock cycles and reads the sign of v(outp) − v(outn) at 95 % of the second period. The two ends of the range (−64 mV and +64 mV) are tried first, and a run in which either end decides the wrong way prints an error line and no figure. Fifteen bisection steps follow, which leave an uncertainty of 3.9 µV. The input is changed with ``alterparam`` and ``reset``, which keep a mismatch sample.

3. Decision time
----------------

The decision deck runs two cycles at trip + vod and two cycles at trip − vod. In the second cycle of each run the time is taken from the rising clock crossing vdd/2 to the winning output crossing vdd/2. The outp output must win at the positive overdrive and outn at the negative one. If the winner is below vdd/2 at the end of evaluation, or the other output reaches vdd/2 during it, the deck prints an ngspice error line and no ``tdec_ns``, and the run is void. The other output is watched from the second rising clock edge to the end of the run. The first decision starts from the operating point, where the tail sits at its DC level rather than where a reset phase leaves it, so it may go the other way and may still be resetting when the second reset phase begins. The figure is the larger of the two times.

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

Either script checks a finished run folder (a sign-off run folder, or ``$SIGNOFF_DIR`` when no folder is named). With ``--simulate`` it first runs the deck through ``benches/deckrun.py``, which places the kit's model library, the netlist, one ngspice thread and seed 1 in front of the deck.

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

10. Not run
-----------

The following were not run:

* ihp-sg13g2,
* the supply range of 1.62 V to 1.98 V,
* mismatch samples through sign-off,
* the cross-check scripts at ss_hot and ff_cold on the current netlist (the tests run them at tt on every run).
