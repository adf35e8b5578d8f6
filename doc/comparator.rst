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
     - signal inputs
   * - vip, vin
     - input
     - integrator inputs, four times the gain of the signal inputs
   * - outp, outn
     - output
     - decision, with outp high when the weighted input is positive and both low during reset

Node lp lies on the side of p. A positive input discharges p first, lp follows, and the inverter on lp raises outp.

2. Devices
----------

All sizes live in ``sized()`` of ``src/block/comparator.rs``, which gives the stage chosen in the input-stage study ("Comparator input-stage study") for each kit. On sky130A it has the plain clocked tail, and p, q, lp and lq carry capacitors. On ihp-sg13g2 the tail is capacitor-limited: the tail switch discharges into node ct, which holds a PMOS capacitor to vdd and is reset to vss by MRCT while the clock is low, so the tail stops conducting once ct has risen far enough to turn the input pairs off. The first cut, which used 4 µm by 0.5 µm units and no capacitors, is kept as ``first_cut()`` for reference. Each capacitor on a signal node is an NMOS device whose gate is the node and whose drain, source and body are on vss. The next table gives the devices. Widths are per unit.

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

3. Layout
---------

The cell is drawn in three rows, each inside its own guard ring: the matched pair at the bottom in a p-tap ring, the NMOS row above it, and the PMOS devices at the top in an n-tap ring inside an n-well. The matched pair is one ABBA row in which each device is mirrored about the centre of the row, with one dummy finger at each end. The other two rows are mirror images about the same centre line with the nets of each pair exchanged. The cross-coupled latch devices lie at the centre of both rows, so that the tracks of lp and lq stay short. The output inverters, the capacitors and the resets of p and q lie further out, and the tail and each clock-buffer device are split into two units at the two ends of their row, so that their wiring passes both halves of the latch alike.

Each row has horizontal Metal2 lanes above the gate contacts and below the diffusions, reached by Metal1 strips, and vertical Metal3 columns above the rows join the lanes of different rows. The two nets of a differential pair (p and q, lp and lq, outp and outn, vsp and vsn, vip and vin) have mirrored columns. Where their pins lie on opposite halves of a row they share a lane. Where their pins interleave, as on the matched pair, each net takes two lanes in the order A B shield B A, both lanes run the same length, and every strip of either net reaches the farthest of the four lanes. A supply shield lies between every two columns.

The balance is guarded by ``checks/symmetry.py``, which the Python tests run on a fresh extraction. It fails when the wiring capacitance of p and q, lp and lq, or outp and outn differs by more than 1 %. On the layout now drawn the differences are 0.003 %, 0.097 % and 0.003 % on sky130A and 0.182 %, 0.050 % and 0.000 % on ihp-sg13g2, and vip and vin differ by 0.509 % and 0.213 %. The signal inputs vsp and vsn differ by 3.23 % and 1.54 %, which a listed miss of the Python tests records. These figures come from ``python3 checks/symmetry.py`` on the netlists that the extracted runs of section 4 wrote.

The symmetry was needed. The first extraction of a layout routed without it, on one channel to the right of the rows, found a trip point of −32.9 mV, and a later mirrored layout whose overlapping lanes were one net longer than the other still found 14.9 mV. Both were measured at tt with ``signoff sim signoff/nsq.toml decision -D kit=sky130 --corner tt`` on 2026-12-20 on the first cut.

4. Results
----------

The figures below come from ``signoff run signoff/nsq.toml -D kit=KIT --only drawn,spec`` in a copy of the project, started on 2026-12-21 at 15:33 UTC on ihp-sg13g2 and at 15:47 UTC on sky130A, on the netlists that sign-off extracts with Magic (capacitance only). DRC, LVS, extraction and LEF passed for every cell. The schematic figures and the study behind the choice are in "Comparator input-stage study", section 8. The next table gives the rows of the comparator.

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

The offset, decision-time and gain rows are met at every corner. The noise row is met only at ff_cold on sky130A, and the energy row nowhere, so both stay on the pending list with these figures. The comparator occupies 4218 µm² on sky130A and 5876 µm² on ihp-sg13g2 (sign-off figure ``comparator.area_um2``).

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

The first cut drew 1.13, 1.20 and 1.10 pJ on sky130A and 0.69, 0.71 and 0.70 pJ on ihp-sg13g2, with offset sigmas of 17.6 mV to 28.5 mV and noise of 905 µV to 1702 µV, at tt, ss_hot and ff_cold on its extracted layouts. The chosen stages trade energy for the offset and noise rows, which have priority.

5. Open items
-------------

The following items are open:

* the noise row on both kits and the energy row on both kits ("Comparator input-stage study", sections 8 to 10),
* the wiring balance of the signal inputs vsp and vsn (section 3).
