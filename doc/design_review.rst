Design review findings
======================

1. Findings on the plan
-----------------------

The findings R1 to R12 of "Design review of the plan", section 1, are listed in the next table. Each row gives the case that fails without the fix, its severity, the fix taken into the plan, and the test or run that covers it. A finding whose cover is not built yet is marked open, with the issue that will build it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise penalty of the 4:1 pair is taken as 2.5 times in rms, where it is 25 times in power, and an NMOS-only input stage needs at least 0.92 pJ at ss_hot on sky130A.
     - high
     - Sizing at ss_hot from the charge floor, with three input stages compared for noise, energy and gain. The noise row has priority.
     - Open. "Comparator input-stage study" compares the plain clocked tail, the capacitor-limited tail and the complementary current-reuse stage on both kits with the sign-off benches, and sign-off judges the stages chosen from it ("Comparator", section 7). They meet the offset row on both kits. The noise row is missed on both kits (342 µV and 870 µV at ss_hot) and the energy row is out of reach by the floor, with three recorded attempts (sections 8 and 9 of the study).
   * - R2
     - A 10 mV integrator step compresses the signal pair in weak inversion, and the gain ratio reads 4.56 to 5.16.
     - high
     - A ±2 mV integrator step, with the ratio taken from the difference of two bisections.
     - ``benches/gain.sp`` takes the ratio from two bisections at ±2 mV ("Comparator benches", section 12). ``test_gain_ratio_agrees_with_transconductance`` compares it with the transconductance ratio of the two pairs at one operating point, and ``test_crossed_integrator_inputs_read_negative`` keeps its sign. The bench on a weak-inversion sizing at ss_hot and ff_cold was not run.
   * - R3
     - One probability at one input mistakes offset for noise (333 µV or 143 µV read for 200 µV).
     - high
     - Trip point found first, two inputs on each side, mean and sigma fitted together from 2,000 decisions or more.
     - ``benches/noise.py`` finds the trip point without noise, counts 475 decisions at each of four inputs about it after a pilot of 100, and fits mean and sigma together to those 2,000 decisions ("Comparator benches", section 15). ``test_series_offset_moves_the_fitted_mean_and_not_sigma`` counts the schematic comparator with 300 µV in series with the signal input at the trip point, pilot and levels of the plain run, and requires the fitted mean to move by −300 ± 100 µV and the sigma to stay within 5 %. ``test_series_offset_fails_a_fit_with_a_pinned_mean`` applies a deliberate test bug that pins the mean at the noise-free trip point and must see that check fail. The tests of ``judged`` refuse fewer than 2,000 decisions.
   * - R4
     - A 1 mV overdrive against 1 mV of offset is metastable or wrong, and the winning output is not checked.
     - medium
     - Overdrive applied from the trip point, and the bench fails when the wrong output wins.
     - ``benches/decision.sp`` finds the trip point on the same netlist and corner and voids the run when the wrong output wins. The tests ``test_series_offset_moves_only_the_trip_point`` (2 mV in series with the signal input) and ``test_wrong_winner_voids_the_run`` (overdrive of the wrong sign) cover it.
   * - R5
     - The direct capacitance from a bit to the top plate gives the bridged LSBs almost no weight, and a correct DAC reads about 3 LSB of DNL.
     - high
     - The extracted capacitance network is solved with the bridge node floating, and coupling into the C_int node is scaled by g.
     - Open, not yet in an issue
   * - R6
     - A budget of 45 minutes on eight cores grows to as much as 180 minutes on a two-core machine.
     - high
     - The whole CI run is timed on two cores and held within 80 minutes (U1).
     - The timed two-core run of ``.ci/run`` in "CI budget", section 2.
   * - R7
     - C_int (about 645 Cu a side) is missing from the unit count, and in 2 µm units it would triple the cell.
     - medium
     - C_int is drawn from 4 × 4 µm units in its own array with one dummy ring, and the nsq extraction time is measured first.
     - Open. The unit count is fixed by ``pisgen ntf`` (185 units a side on sky130A and 259 on ihp-sg13g2, "NTF sizing", section 4). The unit-capacitor array draws 4 × 4 µm units in common centroid inside one dummy ring, and its test cell ``cint_array`` passes drc, lvs, pex and lef on both kits ("Primitives", section 4). The full C_int array and the timed nsq extraction come with the DAC (issue 12).
   * - R8
     - The two MIM mismatch models of sky130A give 0.15 LSB and 0.89 LSB of MSB DNL sigma.
     - medium
     - Both figures are reported, with the LMS foreground calibration as the remedy for the larger one.
     - Open, not yet in an issue
   * - R9
     - C_R1 rounded to 11 Cu gives 31.0 dB of suppression against the 36 dB stretch row.
     - medium
     - C_R1 and C_R2 drawn as exactly 12 Cu and 6 Cu, K_EF trimmed through G_RA, and the suppression computed from the drawn capacitances.
     - ``pisgen ntf --kit K`` takes C_R1, C_R2, A_CS, G_RA and the suppression from the drawn capacitor plan ("NTF sizing", sections 4 and 5). The Rust test ``a_rounded_c_r1_drops_the_suppression_below_the_stretch_row`` reads 31.0 dB with C_R1 at 11 Cu, and ``test_drawn_plan_matches_sympy`` compares the drawn plan of both kits with a sympy derivation to 1e-9.
   * - R10
     - The MSB short drawn in Metal3 touches no plate on ihp-sg13g2, where the cap_cmim bottom plate is Metal5.
     - medium
     - The bar is drawn on the MIM bottom-plate layer taken from ``Kit``.
     - Open. ``Kit::mim_bottom_plate`` gives Metal3 on sky130A and Metal5 on ihp-sg13g2, and the Rust test ``mim_bottom_plate_differs_between_kits`` checks that they differ. The MIM unit draws its bottom plate on the plate layer of the kit's MIM rules, the same two layers ("Primitives", section 3). The fault and its run on both kits come with the DAC layout (issue 12).
   * - R11
     - The gain fault asks the matched pair for a 1:3 ratio that it does not offer, and a crash is no catch.
     - medium
     - The matched pair accepts any 1:N ratio.
     - The matched pair takes any 1:N (unit test ``ratios_one_three_and_four_build`` builds 1:1, 1:3 and 1:4). The fault ``gain_pair_shrunk`` of ``signoff/nsq.toml`` draws the integrator pair with three units a side and is caught by ``spec:gain_ratio`` on both kits, at a ratio of 3.000 ("Comparator benches", section 12.5).
   * - R12
     - A single dither port moves both top plates together, and the two calibration conversions return the same code.
     - medium
     - Separate ports dithp and dithn, driven in opposite directions.
     - Open, not yet in an issue

2. Cases of the second review
-----------------------------

A second reading of the plan and the specification, made without simulation, gave three cases, and each holds for the plan as written. The nsq cell and its benches, which cases 1 and 2 concern, are not built yet, so those cases are kept as rules that the parts must follow and as rows on the pending list. The noise bench of case 3 is built. The next table lists the three cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 40 16

   * - Case
     - Failing case
     - Status
     - Rule for the part
     - Pending row
   * - 1
     - No bench runs a conversion on nsq. If vintp and vintn reach the wrong integrator inputs, LVS and every row still pass, while g becomes -4 and the loop pole moves to +1.73. A sampling or integration switch that does not settle, or is driven in the wrong sense, escapes in the same way.
     - not built yet
     - A transient conversion bench runs on the extracted nsq with SAR logic in the deck. It samples, converts ten bits, integrates and converts again, and checks the codes and the sign and size of the C_int step.
     - ``nsq:spec:conversion``
   * - 2
     - One two-level line per bit and side cannot select vcm, vrefp and vrefn. Undecided bits held low move the comparator common mode by nearly Vref/2, where the comparator is not characterised, and the DNL row still passes because it drives the plates directly.
     - not built yet
     - The three-way reference switches are placed inside nsq. Each bp[i], bn[i] pair is coded 10 and 01 for the two opposite reference connections and 00 for vcm on both sides. The DNL solver drives the internal plates.
     - ``nsq:spec:reference_switching``
   * - 3
     - A trnoise source sized from ``.noise`` at the starting current keeps its size while the current of a dynamic input stage falls. With the current falling to a quarter, the bench reads about 0.74 of the real rms noise (250 µV for 340 µV).
     - covered
     - The noise source of each device follows the operating point of its channel through a table of ``.noise`` densities over its gate, drain and body voltages. ``test_current_following_source_matches_hand_calculation`` checks it on a clocked integrator whose current falls to a quarter, ``test_fixed_source_reads_low_by_the_predicted_factor`` keeps the fixed source as the case that reads low, and the slewing-drain check of case T1 covers a drain that moves ("Comparator benches", section 15.6).
     - ``nsq:spec:input_noise`` (missed by the first cut)

3. Findings on the first benches
--------------------------------

The findings T1 to T4 of "Design review of the plan", section 5, came from a reading of the first benches and a second measurement outside the project. The next table gives each one with the state of its cover. A finding that belongs to a later part is marked open, with the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The noise source of each device followed its sensed drain current, which holds the displacement current of the device's own drain charge. At 25 V/ns the input pairs got about a third of their density, and devices that are off got noise that they do not have.
     - high
     - Each source follows the channel operating point, looked up from its gate, drain and body voltages in a table of ``.noise`` densities ("Comparator benches", section 15.2).
     - ``test_slewing_drain_reads_its_channel_noise`` discharges the integrator device's drain by its own channel at 22 V/ns and reads its noise charge within 10 % of the hand value. ``test_slewing_drain_fails_a_source_on_the_terminal_current`` applies the earlier law as a deliberate test bug and must see it fail. ``benches/impulse.py`` computes the signal-referred noise of the schematic comparator from impulse sensitivities, and its figure is compared with the bench at one point ("Comparator benches", section 15.6).
   * - T2
     - The schematic wrote an integrator device as one instance with ``m=4``, which left its sky130A threshold mismatch at that of one unit, and it wrote no junction areas, so p and q were bare.
     - medium
     - sky130A lines carry ``mult`` equal to ``m``, and every line carries the ad, as, pd and ps of its drawn fingers ("Comparator benches", section 11.5).
     - ``test_schematic_pair_mismatch_follows_pelgrom`` runs the netlist as written and lies within 0.75 to 1.33 of the hand value. ``tests/python/test_junctions.py`` compares the written junctions of the matched pair with its GDS on both kits, net by net, within 1 %, and fails on a doubled value. LVS matches on both kits.
   * - T3
     - Sign-off matches ihp-sg13g2 with Magic and netgen, while the specification names the kit's KLayout decks.
     - medium
     - The kit's LVS runner on every ihp-sg13g2 cell as an own check, with a 'tool:' row while sign-off does not run it.
     - Open, issue 18
   * - T4
     - The energy floor of the comparator used the textbook γ, and the sky130A NMOS floor at ss_hot is 2.2 pJ with the model's γ.
     - high
     - The comparator study takes γ per device type from the models and includes the stacked complementary stage.
     - Open, issue 11


4. Findings on the input-stage study
------------------------------------

The findings U1 to U9 of "Design review of the plan", section 6, came from a reading of the input-stage study, its sign-off state and the CI budget, and from runs outside the project. The next table gives each one with the state of its cover. A finding that belongs to a later part is marked open, with the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Sign-off judged the first cut, because the chosen stages exceeded a two-core budget of 50 minutes that had been set against a 60-minute limit, where CI's limit is 120 minutes.
     - high
     - ``block::all`` draws ``sized(kit)``, the budget is 80 minutes on two cores, and the decks run the extracted netlist with its parallel fingers merged.
     - The two-core run recorded in "CI budget", and the merge checks of "Comparator benches", section 18.
   * - U2
     - The method checks of the noise bench miss on the chosen sky130A input device, and ``impulse.py`` refused the stage, so its noise figure rests on no passing check.
     - high
     - ``impulse.py`` with a small charge and 15 bisection steps on both kits, schematic and extracted, and the cause of every method-check miss measured. The static and slewing checks now put the chosen device at the bias and slew of the cell, and the density table steps the gate by 1/72 of the supply.
     - The four impulse-against-counting ratios ("Comparator benches", section 15.8), the method checks with their causes (section 15.6), and the first cut's cases kept as listed misses (section 16).
   * - U3
     - The study swept sizes without a split of the variance by device group and phase, so no attempt could aim at a measured loss.
     - medium
     - The split by device group and phase, with gm/I and γ over the window that carries the variance, on both kits at tt and ss_hot.
     - "Comparator input-stage study", section 10, from ``benches/impulse.py`` on the extracted stages.
   * - U4
     - Sign-off extracts capacitance only, and the resistance of the layout moves the decision time by 5 to 14 % and the trip point by about 1 mV.
     - high
     - ``parasitics = "rc"`` for the comparator and every later analog cell, with the supply paths mended and the resistor network reduced in the benches.
     - ``signoff/nsq.toml`` extracts the comparator with its resistance, and every comparator row is measured on that netlist at every corner ("Comparator", section 8). The supply and tail paths are read layer by layer and their drops simulated, and the tail net got four tracks ("Comparator benches", sections 19.1 and 19.2). ``benches/reduce.py`` reduces the network with thresholds chosen from measured errors, the decision time and energy of the reduced netlist agree with the full one within 1 %, and its trip point misses the 20 µV of its check, a listed miss (section 19.3). The noise bench gives the reduced wiring its thermal noise, with a method check at the bench's own step (section 19.4). The contact-limited supply paths of sky130A stay open.
   * - U5
     - A merge that writes only ``m`` leaves each merged sky130A device at the mismatch of one finger, and the offset would read about four times too high.
     - high
     - ``m`` and ``mult`` equal to the count on sky130A and ``m`` on ihp-sg13g2, and only fingers of one model, size and net set merge.
     - ``benches/merge.py`` and its tests in ``tests/python/test_merge.py``, and the Pelgrom check of U6, which refuses a merged line with ``m`` alone ("Comparator benches", section 18).
   * - U6
     - A Monte Carlo of one device's current buries the mismatch under the process spread, samples drawn by ``reset`` keep their mismatch, and the ihp-sg13g2 models draw W and L once an instance.
     - medium
     - The difference of two identical devices under the mismatch-only models, against the hand Pelgrom value, with about 300 samples an arm and a zero spread refused. The ihp-sg13g2 input units stay unmerged in the offset deck.
     - ``benches/pelgrom.py`` through the merge function of U5, with 300 pairs an arm on both kits ("Comparator benches", section 18). The 300 samples of an arm are 300 instances of one run, each drawing its own mismatch, rather than one sample a run. The zero-spread refusal and the agreement of both arms with the hand value show that the instances draw apart.
   * - U7
     - An impulse charge scaled to the least sensitive device drives the others to the edge of the bisection window, where their sensitivity is capped without an error.
     - medium
     - A small charge with more bisection steps, an error for a result in the outermost interval, and the doubling and halving checks at each device's peak.
     - ``benches/impulse.py`` with 40 aC and 15 steps (0.31 µV), a cycle that separates the experiments, the window tests of ``tests/python/test_impulse.py``, and the impulse runs of the chosen stages ("Comparator benches", section 15.8).
   * - U8
     - The decision deck evaluated for 4.92 ns, under the 5 ns row, and the noise bench read at 2.2 ns, so a stage within the row could be voided or leave decisions unsettled.
     - medium
     - The decision deck evaluates for 5.92 ns and reads at 5.8 ns, and the noise, offset and gain benches evaluate for 6.5 ns, the 5 ns of the row plus the measured tail of their small-input decisions, with every reset phase kept.
     - "Comparator benches", section 17, with the measured tail on both kits at ss_hot, and ``test_a_decision_past_the_row_is_read_and_judged``. The cost is in the two-core run of "CI budget".
   * - U9
     - The noise row could be closed as out of reach without a run at the charge that the stages' own E·σ² asks for (about 17 pJ on sky130A and 24 pJ on ihp-sg13g2).
     - medium
     - An out-of-reach record for noise includes a run at that charge and names the row that it breaks.
     - Open, issue 28.

5. Findings after sign-off
--------------------------

The next table gives the findings made after sign-off and what each changed, one row each.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Finding
     - Case and change
   * - Gain ratio
     - On floating C_DAC and C_int the ratio read 3.47 to 3.74. Charge return devices on vip and vin restore it, and the gain row now holds each input on its quantiser capacitor ("Comparator", section 9).
   * - Input common mode
     - The documents gave no input common mode, while the cell slows and can fail to decide below mid-supply. The port table now names vdd/2 as the only common mode characterised ("Comparator", section 1).
   * - Metal5 plate space
     - On ihp-sg13g2 the bottom plates of both capacitor arrays stood 0.21 µm apart, under the 0.24 µm of M5.e for wide lines. Neither sign-off nor the kit's KLayout deck reported it. The plates now keep M5.e ("Primitives", section 3).
