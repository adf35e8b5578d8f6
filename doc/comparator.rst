Comparator
==========

1. Design
---------

The comparator is a StrongARM latch with four inputs. The signal pair (vsp, vsn) and the integrator pair (vip, vin) are NMOS, share the tail node and the integration nodes p and q, and come from one matched-pair instance in which the integrator pair has four units a side and the signal pair one. The differential input seen by the latch is therefore (vsp − vsn) + 4 (vip − vin). The cell contains its own two-inverter clock buffer, so the supply charge covers the clock load, and an inverter on each latch node drives the outputs.

The ports are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - clk
     - input
     - clock, evaluation while high, reset while low
   * - vsp, vsn
     - input
     - signal inputs, at a common mode of vdd/2
   * - vip, vin
     - input
     - integrator inputs, four times the gain of the signal inputs, at a common mode of vdd/2
   * - outp, outn
     - output
     - decision, with outp high when the weighted input is positive and both low during reset

All four inputs are to sit at a common mode of vdd/2, the only one characterised. A lower common mode slows the decision, and with slow transistors at a low temperature and a low supply the cell fails to decide.

Node lp lies on the side of p. A positive input discharges p first, lp follows, and the inverter on lp raises outp.

In the quantiser the signal inputs sit on the DAC top plates (C_DAC) and the integrator inputs on C_int, which is 2.51 times C_DAC, while the integrator pair has four times the gate charge of the signal pair. Two charge return devices (MRTP on vip, MRTN on vin) hand back the excess at each evaluation, so that the gain ratio holds on those floating capacitors (section 9).

2. Devices
----------

The sizes of the first cut live in ``first_cut()`` of ``src/block/comparator.rs``, which is kept as the reference of the input-stage study and drawn by no signed-off cell. The stages chosen in the study live in ``sized()`` of the same file, are described in section 6, and are the comparator that ``pisgen build`` draws and sign-off judges (section 7). The first cut has the same sizes on both kits. At 1.2 V on ihp-sg13g2 they decide within 1.32 ns at every corner on the extracted layout (section 4), so the lower supply needed no resizing. The next table gives the first cut. Widths are per unit, and every finger is 1 µm wide.

.. list-table::
   :header-rows: 1
   :widths: 30 20 15 15 20

   * - Device
     - Type
     - W (µm)
     - L (µm)
     - Units
   * - signal pair (MFP, MFN)
     - nfet_01v8
     - 4
     - 0.5
     - 1 a side
   * - integrator pair (MSP, MSN)
     - nfet_01v8
     - 4
     - 0.5
     - 4 a side
   * - end dummies (MDUMMY)
     - nfet_01v8
     - 1
     - 0.5
     - 2
   * - tail (MTAIL)
     - nfet_01v8
     - 8
     - 0.15
     - 1
   * - NMOS latch (MLATNP, MLATNQ)
     - nfet_01v8
     - 2
     - 0.15
     - 1 each
   * - PMOS latch (MLATPP, MLATPQ)
     - pfet_01v8
     - 2
     - 0.15
     - 1 each
   * - reset (MRSTP, MRSTQ, MRSTLP, MRSTLQ)
     - pfet_01v8
     - 1
     - 0.15
     - 1 each
   * - output inverters (MOUTNP, MOUTNQ, MOUTPP, MOUTPQ)
     - nfet_01v8, pfet_01v8
     - 1, 2
     - 0.15
     - 1 each
   * - clock buffer, first stage (MCLKN, MCLKP)
     - nfet_01v8, pfet_01v8
     - 1, 2
     - 0.15
     - 2 each
   * - clock buffer, second stage (MDRVN, MDRVP)
     - nfet_01v8, pfet_01v8
     - 1, 2
     - 0.15
     - 2 each

3. Layout
---------

The cell is drawn in three rows, each inside its own guard ring: the matched pair at the bottom in a p-tap ring, the NMOS row above it, and the PMOS devices at the top in an n-tap ring inside an n-well. The matched pair is one ABBA row in which each device is mirrored about the centre of the row, with one dummy finger at each end. The other two rows are mirror images about the same centre line with the nets of each pair exchanged. The cross-coupled latch devices lie at the centre of both rows, so that the tracks of lp and lq stay short. The output inverters and the resets of p and q lie further out, and the tail and each clock-buffer device are split into two units at the two ends of their row, so that their wiring passes both halves of the latch alike. In the NMOS row the charge return devices lie between the tail halves and the rest of the row. This order was taken for the stages of the input-stage study, and the first cut is drawn with it too. Before, the tail sat whole at the centre of its row and the latch devices on either side of it.

Each row has horizontal Metal2 lanes above the gate contacts and below the diffusions, reached by Metal1 strips, and vertical Metal3 columns above the rows join the lanes of different rows. The two nets of a differential pair (p and q, lp and lq, outp and outn, vsp and vsn, vip and vin) have mirrored columns. Where their pins lie on opposite halves of a row they share a lane. Where their pins interleave, as on the matched pair, each net takes two lanes in the order A B shield B A, both lanes run the same length, and every strip of either net reaches the farthest of the four lanes. A supply shield lies between every two columns.

The tail net carries the whole tail current across the matched pair, so it has four parallel lanes in each row where the other single nets have one (``Cell::widen``). With one lane the outermost input units of sky130A lay about 29 Ω of Metal2 from the tail column, and the extracted resistance moved the trip point and the decision time ("Comparator benches", section 19.2).

The balance is guarded by ``checks/symmetry.py``, which the Python tests run on a fresh extraction. It fails when the wiring capacitance of p and q, lp and lq, or outp and outn differs by more than 1 %. On the layout now drawn the differences are 0.013 %, 0.085 % and 0.010 % on sky130A and 0.173 %, 0.046 % and 0.002 % on ihp-sg13g2, and vip and vin differ by 0.440 % and 0.193 %, from ``python3 checks/symmetry.py`` on the RC netlists of the sign-off runs of section 8, with the pieces of each net added together. The signal inputs vsp and vsn differ by 3.28 % and 1.55 %, which a listed miss of the Python tests records.

The symmetry was needed. The first extraction of a layout routed without it, on one channel to the right of the rows, found a trip point of −32.9 mV, and a later mirrored layout whose overlapping lanes were one net longer than the other still found 14.9 mV. Both were measured at tt with ``signoff sim signoff/nsq.toml decision -D kit=sky130 --corner tt`` on 2026-12-20. The schematic trip point is below 0.01 mV.

4. Results
----------

The figures of this section were measured on the first cut before its rows were put in the order of section 3. The sign-off run of each commit prints them again for the layout it holds.

The figures below come from ``signoff run signoff/nsq.toml -D kit=sky130`` in the two-core run of ``.ci/run`` on commit fe0ca16, started on 2026-12-20 at 19:21 UTC, on the netlist that sign-off extracts with Magic (capacitance only). A run on commit 699ece1 at 18:55 UTC, with the same layout, gave the same figures. DRC, LVS, extraction and LEF passed for the comparator and the three primitive test cells. The next table gives the two rows that have benches.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - decision_time (ns)
     - 1.087
     - 1.301
     - 0.904
     - at most 5
   * - energy (pJ)
     - 1.121
     - 1.194
     - 1.081
     - at most 0.5

The decision time is met at every corner. The energy row is missed by more than a factor of two, and stays on the pending list with these figures. The schematic of the same sizes draws 0.376 pJ at tt ("Comparator benches", section 9), so the wiring adds about 0.75 pJ. The extraction gives the wiring capacitances in the next table, from ``signoff extract signoff/nsq.toml comparator -D kit=sky130`` on the same layout. Each counts every capacitor of the extracted netlist that touches the net.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Wiring (fF)
     - Mirror (fF)
   * - p, q
     - 38.3
     - 38.1
   * - lp, lq
     - 29.6
     - 29.5
   * - outp, outn
     - 5.75
     - 5.75
   * - clki
     - 29.7
     -
   * - clkb
     - 30.6
     -
   * - tail
     - 25.3
     -

The comparator occupies 1742 µm² (sign-off figure ``comparator.area_um2``).

4.1 ihp-sg13g2
~~~~~~~~~~~~~~

The same description is drawn on ihp-sg13g2 from its own rules, and runs at 1.2 V. The figures below come from ``signoff run signoff/nsq.toml -D kit=sg13g2`` in the two-core run of ``.ci/run`` on commit b5f6e94, started on 2026-12-20 at 22:01 UTC, on the netlist that sign-off extracts with Magic and the kit's own Magic technology (capacitance only). DRC (the kit's KLayout decks), LVS, extraction and LEF passed for the comparator and the three primitive test cells. The next table gives the two rows that have benches, with the schematic figures of ``signoff sim signoff/nsq.toml decision energy -D kit=sg13g2 --schematic``, run at 21:49 UTC on the working tree before that commit. The edits made after it touched only drawing code, left every netlist as it was, and gave GDS with no difference in a KLayout XOR.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Row
     - Netlist
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - decision_time (ns)
     - extracted
     - 1.021
     - 1.318
     - 0.778
     - at most 5
   * - decision_time (ns)
     - schematic
     - 0.399
     - 0.504
     - 0.317
     - at most 5
   * - energy (pJ)
     - extracted
     - 0.689
     - 0.709
     - 0.696
     - at most 0.5
   * - energy (pJ)
     - schematic
     - 0.277
     - 0.278
     - 0.289
     - at most 0.5

The decision time is met at every corner. The energy row is met by the schematic and missed by the extracted layout, whose wiring adds about 0.41 pJ, so it stays on the pending list with these figures. The wiring capacitances are given in the next table, from ``signoff extract signoff/nsq.toml comparator -D kit=sg13g2`` on the same layout and counted as on sky130A. They are 37 % to 52 % above those of sky130A on p, q, lp, lq and clkb.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - Wiring (fF)
     - Mirror (fF)
   * - p, q
     - 54.5
     - 54.3
   * - lp, lq
     - 40.5
     - 40.2
   * - outp, outn
     - 6.11
     - 6.10
   * - clki
     - 32.0
     -
   * - clkb
     - 46.4
     -
   * - tail
     - 27.4
     -

``checks/symmetry.py`` on this extraction gives 0.313 % for p and q, 0.633 % for lp and lq and 0.167 % for outp and outn. The trip point of the extracted layout is 0.568 mV at tt. The comparator occupies 1936 µm².

The decision deck was changed for this kit. Its first runs on the extracted layout were void at every corner, because the losing output was watched from the first falling clock edge, where the first decision, which starts from the operating point, had gone the other way and was still resetting. The loser is now watched from the second rising edge ("Comparator benches", section 3), as the cross-check script already did. The sky130A figures above did not change.

4.2 Offset, noise and gain
~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset, noise and gain benches ("Comparator benches", sections 11, 12 and 15) run on the extracted first cut of both kits. The offset and gain figures come from ``signoff run signoff/nsq.toml`` of each kit, started on 2026-12-21 at 00:49 UTC, and the noise figures from ``signoff sim signoff/nsq.toml noise`` of each kit, started at 06:27 UTC, with the noise sources that follow the channel operating point ("Comparator benches", section 15.2). The two-core run of ``.ci/run`` on commit 8e0488c, started at 02:15 UTC, gave the same offset and gain figures. The offset is the sigma of 30 mismatch samples, and the noise is the fitted sigma of 2,000 counted decisions. The next table gives them.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Row
     - Kit
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - offset_sigma (mV)
     - sky130A
     - 18.91
     - 20.52
     - 17.62
     - at most 5
   * - offset_sigma (mV)
     - ihp-sg13g2
     - 25.55
     - 28.47
     - 25.28
     - at most 5
   * - input_noise (µV)
     - sky130A
     - 1126
     - 1401
     - 905
     - at most 250
   * - input_noise (µV)
     - ihp-sg13g2
     - 1286
     - 1702
     - 1118
     - at most 250
   * - gain_ratio
     - sky130A
     - 4.000
     - 4.000
     - 4.000
     - 3.6 to 4.4
   * - gain_ratio
     - ihp-sg13g2
     - 4.000
     - 4.000
     - 3.999
     - 3.6 to 4.4

The gain ratio is met on both kits. The offset is missed by a factor of 3.5 to 5.7 and the noise by a factor of 3.6 to 6.8, so both rows stay on the pending list with these figures. After the input pairs, the latch NMOS is the largest term of the offset on the sky130A schematic ("Comparator benches", section 11.5). The plan's estimate for the same input devices, 1.29 mV at tt from fixed gate-referred sources on the schematic ("pisgen architecture", section 7.2), is of the same size as the 1.13 mV measured here on the extracted sky130A layout.

5. Open items
-------------

The following items are open:

* the noise and energy rows on both kits, which the chosen stages miss (section 8),
* the wiring balance of the signal inputs vsp and vsn (section 3), 3.3 % on sky130A and 1.6 % on ihp-sg13g2 on the chosen stages,
* the offset from the mismatch of the charge return devices and the noise that they leave on C_int, which no bench measures (section 9),
* the trip point of the reduced RC netlist, 35 µV from the full one on sky130A and 465 µV on ihp-sg13g2, against the 20 µV of its check ("Comparator benches", section 19.3),
* the contact-limited supply paths of sky130A, whose drops reach 87 mV in the reset phase and 40 mV at the tail switch ("Comparator benches", section 19.2).

6. Stages of the input-stage study
----------------------------------

``sized()`` of ``src/block/comparator.rs`` gives the stage chosen in the input-stage study ("Comparator input-stage study") for each kit, from the same description as the first cut. On sky130A it has the plain clocked tail, and p, q, lp and lq carry capacitors. On ihp-sg13g2 the tail is capacitor-limited: the tail switch discharges into node ct, which holds a PMOS capacitor to vdd and is reset to vss by MRCT while the clock is low, so the tail stops conducting once ct has risen far enough to turn the input pairs off. Each capacitor on a signal node is an NMOS device whose gate is the node and whose drain, source and body are on vss. The next table gives the devices. Widths are per unit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Device
     - Units
     - sky130A W / L (µm)
     - ihp-sg13g2 W / L (µm)
   * - signal pair (MFP, MFN)
     - 1 a side
     - 64 / 0.5, 8 fingers
     - 32 / 1, 4 fingers
   * - integrator pair (MSP, MSN)
     - 4 a side
     - 64 / 0.5, 8 fingers
     - 32 / 1, 4 fingers
   * - end dummies (MDUMMY)
     - 2
     - 8 / 0.5
     - 8 / 1
   * - charge return (MRTP, MRTN), drain and source on clki
     - 1 each
     - 32 / 0.5, 4 fingers
     - 8 / 1, 1 finger
   * - tail (MTAIL)
     - 2 halves
     - 8 / 0.15 each
     - 8 / 0.15 each
   * - capacitors on p and q (MCP, MCQ)
     - 1 each
     - 15 / 2
     - none
   * - capacitors on lp and lq (MCLP, MCLQ)
     - 1 each
     - 10 / 2
     - none
   * - tail capacitor (MCT), PMOS
     - 2 halves
     - none
     - 100 / 2 each
   * - reset of the tail capacitor (MRCT)
     - 2 halves
     - none
     - 8 / 0.15 each
   * - NMOS latch (MLATNP, MLATNQ)
     - 1 each
     - 4 / 0.3
     - 16 / 0.5
   * - PMOS latch (MLATPP, MLATPQ)
     - 1 each
     - 4 / 0.15
     - 16 / 0.25
   * - reset of p and q (MRSTP, MRSTQ)
     - 1 each
     - 8 / 0.15
     - 12 / 0.15
   * - reset of lp and lq (MRSTLP, MRSTLQ)
     - 1 each
     - 8 / 0.15
     - 2 / 0.15
   * - output inverters, NMOS and PMOS (MOUTNP, MOUTNQ, MOUTPP, MOUTPQ)
     - 1 each
     - 1 and 2 / 0.15
     - 2 and 1 / 0.15
   * - clock buffer, first stage (MCLKN, MCLKP)
     - 2 halves each
     - 1 and 2 / 0.15
     - 1 and 2 / 0.15
   * - clock buffer, second stage (MDRVN, MDRVP)
     - 2 halves each
     - 2 and 4 / 0.15
     - 2 and 4 / 0.15

On ihp-sg13g2 the latch devices are large and the output inverters have a low threshold. Mismatch in the latch reached the signal input almost undivided there, and capacitance on lp and lq made the losing output cross vdd/2 before the latch resolved.

Both stages were drawn by ``pisgen build`` with ``sized()`` in place of ``first_cut()``, and checked in copies of the project with the longer evaluation phases of "Comparator benches", section 17. The figures below come from ``signoff run signoff/nsq.toml -D kit=KIT --only drawn,spec`` there, started on 2026-12-21 at 15:33 UTC on ihp-sg13g2 and at 15:47 UTC on sky130A, on the netlists that sign-off extracts with Magic (capacitance only). DRC, LVS, extraction and LEF passed for every cell. The schematic figures and the study behind the choice are in "Comparator input-stage study", section 8. The next table gives the rows of the comparator.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Row
     - Kit
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - offset_sigma (mV)
     - sky130A
     - 3.04
     - 3.39
     - 2.80
     - at most 5
   * - offset_sigma (mV)
     - ihp-sg13g2
     - 3.01
     - 3.38
     - 2.87
     - at most 5
   * - input_noise (µV)
     - sky130A
     - 265
     - 366
     - 220
     - at most 250
   * - input_noise (µV)
     - ihp-sg13g2
     - 624
     - 844
     - 512
     - at most 250
   * - energy (pJ)
     - sky130A
     - 7.15
     - 7.75
     - 6.75
     - at most 0.5
   * - energy (pJ)
     - ihp-sg13g2
     - 2.09
     - 2.14
     - 2.12
     - at most 0.5
   * - decision_time (ns)
     - sky130A
     - 2.03
     - 2.48
     - 1.70
     - at most 5
   * - decision_time (ns)
     - ihp-sg13g2
     - 1.74
     - 2.43
     - 1.30
     - at most 5
   * - gain_ratio
     - both
     - 4.000
     - 4.000
     - 4.000
     - 3.6 to 4.4

The offset, decision-time and gain rows are met at every corner. The noise row is met only at ff_cold on sky130A, and the energy row nowhere, so both would stay on the pending list. The comparator occupies 4218 µm² on sky130A and 5876 µm² on ihp-sg13g2 (sign-off figure ``comparator.area_um2``).

The next table gives the wiring capacitance of the extracted layouts, counted as every capacitor of the extracted netlist that touches the net.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net
     - sky130A (fF)
     - ihp-sg13g2 (fF)
   * - p, q
     - 120.3
     - 90.0
   * - lp, lq
     - 43.5
     - 55.5
   * - tail
     - 125.6
     - 59.9
   * - clki
     - 60.0
     - 96.2
   * - clkb
     - 56.1
     - 131.3
   * - outp, outn
     - 7.5
     - 7.2

The stages were first kept out of sign-off. With them drawn, the two-core run of ``.ci/run`` on commit feea823, started on 2026-12-21 at 16:10 UTC, spent 33 minutes on the sign-off of sky130A, against 17 minutes for the first cut. Its sign-off of ihp-sg13g2 then spent 9 minutes on the offset bench and had not finished the noise bench 7 minutes later, at 50 minutes into the run, when the run was stopped. The 50-minute budget of "CI budget" was therefore exceeded. A run on six cores of commit 8a98003, which differs from feea823 only in comments and text, passed in 1929 s, with 750 s and 1145 s of sign-off. The offset and energy decks then ran the extracted netlist finger by finger, and the chosen stages hold 156 gates on sky130A and 134 on ihp-sg13g2. The decks now merge the parallel fingers ("Comparator benches", section 18), and the budget is 80 minutes against CI's limit of 120 minutes, so sign-off judges the chosen stages (section 7).

7. Sign-off of the chosen stages
--------------------------------

``block::all`` draws ``sized()`` on both kits, so sign-off judges the chosen stages. In the run of this section the benches ran with the clocks set by the rows ("Comparator benches", section 17) on the extracted netlists with their parallel fingers merged ("Comparator benches", section 18), capacitance only, and the tail net had one track a row. Section 8 gives the figures that sign-off now measures. The figures below come from the two-core run of ``.ci/run`` recorded in "CI budget", section 2. DRC, LVS, extraction and LEF passed for every cell on both kits, and the three faults were caught on both kits. The next table gives the rows of the comparator.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Row
     - Kit
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - offset_sigma (mV)
     - sky130A
     - 3.33
     - 3.71
     - 3.10
     - at most 5
   * - offset_sigma (mV)
     - ihp-sg13g2
     - 2.57
     - 3.00
     - 2.43
     - at most 5
   * - input_noise (µV)
     - sky130A
     - 284
     - 344
     - 224
     - at most 250
   * - input_noise (µV)
     - ihp-sg13g2
     - 654
     - 871
     - 490
     - at most 250
   * - energy (pJ)
     - sky130A
     - 7.15
     - 7.75
     - 6.75
     - at most 0.5
   * - energy (pJ)
     - ihp-sg13g2
     - 2.09
     - 2.14
     - 2.12
     - at most 0.5
   * - decision_time (ns)
     - sky130A
     - 2.04
     - 2.49
     - 1.70
     - at most 5
   * - decision_time (ns)
     - ihp-sg13g2
     - 1.75
     - 2.43
     - 1.30
     - at most 5
   * - gain_ratio
     - both
     - 4.000
     - 4.000
     - 4.000
     - 3.6 to 4.4

The offset, decision-time and gain rows are met at every corner on both kits, and the offset row has left the pending list. The noise row is met only at ff_cold on sky130A, and the energy row nowhere, so both stay on the pending list with these figures. The noise figures are those of the density tables with the gate axis of 1/72 ("Comparator benches", section 15.2), and impulse sensitivity agrees with them within 4 % at tt on both kits ("Comparator benches", section 15.8). The NTF suppression from the measured gain ratio is 37.2 dB to 37.4 dB on both kits, over the 36 dB stretch row.

Against the figures of section 6, measured with the study's clocks and the unmerged netlists, the offset reads 0.3 mV higher on sky130A and 0.4 mV lower on ihp-sg13g2, and the noise differs by at most 7 % on sky130A and 5 % on ihp-sg13g2, with both signs among the corners. Both the clocks and the netlists differ between the two sets, and the spread of a sigma from 30 samples is about 13 %, so the two sets were not separated further. The decision and energy figures agree within 0.5 %.

8. Sign-off on the RC netlist
-----------------------------

Sign-off extracts the comparator with its wiring resistance (``parasitics = "rc"``), and every row of the comparator is measured on that netlist at every corner. The benches reduce the resistor network and merge the fingers before they simulate it, and the noise bench counts the thermal noise of the wiring ("Comparator benches", section 19). The layout has four tail tracks a row (section 3) and the charge return devices (section 9). The figures below come from ``signoff run signoff/nsq.toml -D kit=sky130``, started on 2026-12-22 at 20:02 UTC, and ``-D kit=sg13g2``, started on 2026-12-24 at 05:19 UTC on commit aec0a43. That commit set the bottom plates of the ihp-sg13g2 capacitor arrays 0.24 µm apart ("Primitives", section 3), and of the comparator's figures on that kit only the gain ratios moved, in the third decimal, against the run of 2026-12-22 at 19:06 UTC. DRC, LVS, extraction and LEF passed for every cell on both kits, and the three faults were caught on both kits. The next table gives the rows of the comparator.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Row
     - Kit
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - offset_sigma (mV)
     - sky130A
     - 2.20
     - 2.47
     - 2.05
     - at most 5

   * - offset_sigma (mV)
     - ihp-sg13g2
     - 2.71
     - 3.24
     - 2.45
     - at most 5

   * - input_noise (µV)
     - sky130A
     - 279
     - 371
     - 224
     - at most 250

   * - input_noise (µV)
     - ihp-sg13g2
     - 581
     - 827
     - 468
     - at most 250

   * - energy (pJ)
     - sky130A
     - 7.51
     - 8.09
     - 7.10
     - at most 0.5

   * - energy (pJ)
     - ihp-sg13g2
     - 2.29
     - 2.33
     - 2.34
     - at most 0.5

   * - decision_time (ns)
     - sky130A
     - 2.64
     - 3.10
     - 2.29
     - at most 5

   * - decision_time (ns)
     - ihp-sg13g2
     - 2.04
     - 2.75
     - 1.57
     - at most 5

   * - gain_ratio
     - sky130A
     - 3.957
     - 3.940
     - 4.007
     - 3.6 to 4.4

   * - gain_ratio
     - ihp-sg13g2
     - 3.842
     - 3.877
     - 3.816
     - 3.6 to 4.4

   * - ntf_suppression (dB)
     - sky130A
     - 37.24
     - 37.28
     - 37.24
     - at least 36 (stretch)

   * - ntf_suppression (dB)
     - ihp-sg13g2
     - 37.05
     - 37.10
     - 37.00
     - at least 36 (stretch)

The offset, decision-time and gain rows are met at every corner on both kits. The noise row is met only at ff_cold on sky130A, and the energy row nowhere, so both stay on the pending list with these figures. The comparator occupies 4706 µm² on sky130A and 6565 µm² on ihp-sg13g2 (sign-off figure ``comparator.area_um2``).

On the layout before the charge return devices (commit 228e40c), the capacitance-only netlist was signed off beside the RC one. There the resistance slowed the decision by 13 % to 21 % on sky130A and by 6 % to 13 % on ihp-sg13g2, lowered the ratio on plain sources by 0.6 % to 2.0 %, and lowered the offset sigma by 6 % to 8 % on both kits. The noise fell by 1 % to 2 % on sky130A and by 3 % to 8 % on ihp-sg13g2, although the wiring adds its own noise ("Comparator benches", section 19.4), and the energy moved by 3 % or less. The causes of the gain, offset and noise changes were not separated.

9. Gain ratio on the quantiser's capacitors
-------------------------------------------

In the quantiser the signal inputs sit on the floating DAC top plates (C_DAC) and the integrator inputs on C_int, which is 2.51 times C_DAC, and the gain row is measured in that condition ("Comparator benches", section 12). At each evaluation the channels of both input pairs form and draw their gate charge from those floating nodes, while p and q pull them down through the drain overlap as they fall. The integrator pair draws four times the charge of the signal pair from a capacitor only 2.51 times larger, so the common mode of vip and vin falls further than that of vsp and vsn. The two pairs share the tail, so the integrator pair then carries less than four fifths of the current, and the ratio falls below that of the transconductances. Without the charge return devices the bench read the ratios of the next table (``signoff sim signoff/nsq.toml gain -D kit=KIT``, started on 2026-12-22 at 18:27 UTC, on the layout of commit 8a71fbb).

The charge return devices MRTP and MRTN are NMOS devices of the input unit's finger width and length, with the gate on vip or vin and the drain and source on clki. While clki is low their channels are formed, and when clki rises at the start of evaluation the channels vanish and hand their charge back to vip and vin. That lifts the common mode of the integrator inputs by about the excess that the integrator pair draws, and returns some of its difference. The devices carry no current into p or q, and with plain sources on the inputs they change nothing. Their channel charge follows the oxide and threshold of the input units over process and temperature, because they are the same device. Four fingers (half a unit) on sky130A and one finger (a quarter of a unit) on ihp-sg13g2 bring the ratio nearest to 4. The next table gives the ratio on the capacitors with and without the devices, the ratio on plain sources (bench ``gain_sources``, run at 20:47 UTC) and the NTF suppression from the measured ratio ("Comparator benches", section 12.3).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Kit and corner
     - Ratio without the devices
     - Ratio with the devices
     - Ratio on plain sources
     - Suppression (dB)
   * - sky130A, tt
     - 3.504
     - 3.957
     - 3.963
     - 37.24
   * - sky130A, ss_hot
     - 3.570
     - 3.940
     - 3.969
     - 37.28
   * - sky130A, ff_cold
     - 3.472
     - 4.007
     - 3.953
     - 37.24
   * - ihp-sg13g2, tt
     - 3.678
     - 3.842
     - 3.912
     - 37.05
   * - ihp-sg13g2, ss_hot
     - 3.742
     - 3.877
     - 3.936
     - 37.10
   * - ihp-sg13g2, ff_cold
     - 3.606
     - 3.816
     - 3.880
     - 37.00

The devices cost energy and time, because clki now also drives their channels and junctions. Against the sign-off of commit 228e40c, the energy rose by 7.2 % to 7.4 % on sky130A and by 7.4 % to 7.9 % on ihp-sg13g2, and the decision time by 10 % on sky130A and by 6 % to 7 % on ihp-sg13g2. The noise changed by −0.3 %, +8.3 % and −0.7 % on sky130A and by +0.9 %, −6.2 % and +9.1 % on ihp-sg13g2 at tt, ss_hot and ff_cold. The fitted sigma of 2,000 decisions scatters by a few per cent, and the changes were not separated into scatter and design. No figure of a listed row worsened by more than a tenth.

The offset, noise, decision and energy benches drive the inputs from sources, so two effects of the devices are not in their figures: the mismatch of MRTP against MRTN, which hands C_int a differential charge at each evaluation and acts as an offset, and the channel noise that the devices leave on C_int when their channels vanish. Neither was measured.
