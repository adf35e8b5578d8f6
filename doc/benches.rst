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

The decision deck runs two cycles at trip + vod and two cycles at trip − vod. In the second cycle of each run the time is taken from the rising clock crossing vdd/2 to the winning output crossing vdd/2. The outp output must win at the positive overdrive and outn at the negative one. If the winner is below vdd/2 at the end of evaluation, or the other output reaches vdd/2 during it, the deck prints an ngspice error line and no ``tdec_ns``, and the run is void. The figure is the larger of the two times.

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

7. Tests
--------

``tests/python/test_benches.py`` runs with pytest at tt on ``build/sky130/spice/comparator.spice`` with plain ngspice. A missing netlist or a missing ngspice fails the tests. The next table lists what the tests show. The written cases are in ``tests/cases/``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Shown
   * - Figures against waveforms
     - each deck's figure agrees with its cross-check on the netlist
   * - Series offset
     - a 2 mV source in series with vsp moves the trip point by −2.00 mV within 0.01 mV and the decision time by less than 5 %, with the correct winner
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

8. Results
----------

The figures were measured on the schematic netlist ``build/sky130/spice/comparator.spice`` as written by the generator on 2026-12-20 at 18:09 UTC. The next table gives the three corners of the specification. They come from ``signoff sim signoff/nsq.toml decision energy -D kit=sky130 --schematic --out /tmp/benchwork/so_all``, run on 2026-12-20 at 18:26 UTC.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 20 20

   * - Corner
     - ``tdec_ns``
     - ``e_pj``
     - ``qsupply_fc``
     - ``qclock_fc``
   * - tt, 27 °C
     - 0.3525
     - 0.3579
     - 191.3
     - 7.57
   * - ss_hot, 125 °C
     - 0.4126
     - 0.3872
     - 207.6
     - 7.50
   * - ff_cold, −40 °C
     - 0.3026
     - 0.3407
     - 181.9
     - 7.30

The next table gives every corner at −40 °C and 125 °C, from the same command with ``--at temp=-40,125 --out /tmp/benchwork/so_temps``, run on 2026-12-20 at 18:27 UTC. The ss rows keep the high passive corner and the ff rows the low one. The comparator contains no passive devices, so this does not bear on the figures.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - ``tdec_ns``
     - ``e_pj``
   * - tt, −40 °C
     - 0.3673
     - 0.3318
   * - tt, 125 °C
     - 0.3495
     - 0.4022
   * - ss, −40 °C
     - 0.4544
     - 0.3234
   * - ss, 125 °C
     - 0.4126
     - 0.3872
   * - ff, −40 °C
     - 0.3026
     - 0.3407
   * - ff, 125 °C
     - 0.3005
     - 0.4302

The two cross-check scripts were run on the run folders of the first command and agreed within 0.02 % at all three corners. A plain ngspice run at tt with a timestep of tclk/4000 gave 0.3527 ns and 0.3570 pJ, which differ from the tt figures by 0.05 % and 0.3 %. A single mismatch sample (library section ``tt_mm``, seed 7, composed by hand and run with plain ngspice) found the trip point at +4.70 mV and gave 0.3585 ns with the correct winner on both sides. Two broken copies of the decks, kept outside the project, were caught by the scripts. A trigger on the falling clock edge read 5.35 ns against 0.353 ns on the waveform, and a divisor of 32 in place of 64 read 0.716 pJ against 0.358 pJ.

``python3 -m pytest tests/python/test_benches.py`` was run on 2026-12-20 at 18:31 UTC and passed 31 tests in 121 s.

9. Not run
----------

The following were not run:

* the extracted layout, because no comparator GDS exists yet,
* ihp-sg13g2,
* the supply range of 1.62 V to 1.98 V,
* mismatch samples through sign-off,
* ``signoff run``.
