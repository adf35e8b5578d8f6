Comparator input-stage study
============================

1. Floor
--------

The four-input comparator must meet 5 mV of offset sigma, 250 µV of signal-referred noise and 0.5 pJ per decision at tt, ss_hot and ff_cold. With every unit of the 1:4 pair at the same current density, the signal pair carries a fifth of the transconductance while all five units add noise, so the noise power referred to the signal input is 25 times that of a single pair on the same charge ("Design review of the plan", R1).

For input pairs that integrate on their own current, the charge of each side must be at least Q = 100 kT F / σ², and the energy at least 2 V_dd Q, before the latch, reset and clock are counted. F is γ / (gm/I) for one device type and Σ γ (gm/I) / (Σ gm/I)² for NMOS and PMOS pairs that carry the same charge. The next table gives the floor for σ = 250 µV in pJ. It is taken from "pisgen architecture", section 7.2, whose γ and gm/I come from the kits' own models at |vds| of half the supply, and it was not recomputed here.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Kit and corner
     - NMOS pairs
     - PMOS pairs
     - Complementary
     - Stacked complementary
   * - sky130A, 1.8 V, tt
     - 1.23
     - 0.67
     - 0.54
     - 0.27
   * - sky130A, 1.8 V, ss_hot
     - 2.22
     - 1.13
     - 0.85
     - 0.43
   * - ihp-sg13g2, 1.2 V, tt
     - 0.30
     - 0.83
     - 0.29
     - 0.14
   * - ihp-sg13g2, 1.2 V, ss_hot
     - 0.70
     - 1.50
     - 0.58
     - 0.29

Only a stacked complementary stage lies under the energy row at ss_hot on either kit, and then only before the latch, reset, clock and wiring are counted. A measured stage is compared with the floor through its product E σ², which the floor puts at 0.139 pJ mV² for NMOS pairs on sky130A at ss_hot (2.22 pJ times 0.0625 mV²).

2. Candidates
-------------

Every candidate keeps the StrongARM latch, the four inputs and the 4:1 unit ratio, and the next table lists them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Candidate
     - Input stage
   * - Plain clocked tail
     - The StrongARM latch's own NMOS 1:4 pair on a clocked tail switch, as in the first cut. Capacitance on p and q (phase 1) and on the latch nodes lp and lq (phase 2) is chosen by the design, as NMOS capacitors whose drain, source and body are on vss.
   * - Capacitor-limited tail
     - The plain stage with the source of the tail switch on node ct, which holds a PMOS capacitor and is reset to vss while the clock is low. The tail stops conducting once ct has risen far enough to turn the input pairs off, as in "A 1.2-V Dynamic Bias Latch-Type Comparator in 65-nm CMOS With 0.4-mV Input Noise".
   * - Complementary current reuse
     - A floating-inverter preamplifier in which NMOS and PMOS 1:4 pairs carry the same charge from a floating reservoir capacitor, followed by a StrongARM latch on a delayed clock.
   * - Stacked complementary
     - Two complementary stages in series on one charge. It was not run (section 7).

3. Method
---------

Every figure of the study comes from the project's own benches ("Comparator benches"), run by ``signoff sim signoff/nsq.toml BENCH -D kit=KIT --schematic --corner CORNER`` with ``--samples 30`` for the offset. Each candidate netlist was installed as ``build/KIT/spice/comparator.spice`` in its own copy of the project's ``signoff`` and ``benches`` folders under /tmp, so that runs could go side by side. The candidates other than the chosen one were written by the study generators of ``doc/study/``, whose netlists carry no junction areas. The chosen stage was then measured again from the netlist that ``pisgen build`` writes, with the junction areas of its drawn fingers, and on its extracted layout (section 8).

The first runs used the bench clocks of the first cut, which read each decision 2.15 ns after the rising clock edge in the noise bench and 2 ns after it in the offset bench. Every stage that integrates long enough for a low noise failed there with undecided outputs, although the decision-time row allows 5 ns. The study's copies therefore lengthened the evaluation phases to 4.4 ns in the noise bench and to 4 ns in the offset and gain decks ("Comparator benches", section 17). The runs of the capacitor-limited tail and of the complementary candidate were made with the earlier clocks, and those of the plain candidate marked in section 4 with the longer ones.

All runs were made on 2026-12-21 between 13:24 and 15:56 UTC. Up to 20 simulations shared the eight cores of the machine, so the run times were not recorded as figures.

4. Plain clocked tail
---------------------

The first cut (4 µm by 0.5 µm units, bare p and q) reads 2205 µV of noise and 12.9 mV of offset sigma on the sky130A schematic at ss_hot (runs at 13:24 UTC). Its offset is set by the input units and, after them, by the latch NMOS, whose mismatch reaches the signal input divided by only about 2.3 ("Comparator benches", section 11.5). The plain stage was therefore sized with larger input units and latch devices, and with capacitors on p, q, lp and lq. The attempts on sky130A at ss_hot are given in the next table. Unlisted keys keep the defaults of ``doc/study/strongarm.py``, so the input unit is 24 µm by 0.35 µm unless given. The runs from s1w on used the longer bench clocks.

.. list-table::
   :header-rows: 1
   :widths: 9 39 13 13 13 13

   * - Run
     - Keys
     - Noise (µV)
     - Energy (pJ)
     - Offset (mV)
     - Decision (ns)
   * - c1a
     - ``cp=100``
     - undecided
     - 5.51
     - 4.29
     - 2.30
   * - c1
     - ``cp=60 wt=12``
     - 758
     - 3.84
     - 4.18
     - 1.27
   * - c1b
     - ``cp=30 wt=6``
     - 735
     - 2.53
     -
     - 1.23
   * - c1b
     - ``cp=120 wt=24 wr=16``
     - 832
     - 6.55
     -
     - 1.48
   * - c1b
     - ``cp=60 wt=12 cl=10``
     - 460
     - 4.20
     -
     - 1.59
   * - c1b
     - ``cp=60 wt=12 wln=8 lln=0.5``
     - 716
     - 3.97
     -
     - 1.39
   * - c1d
     - ``wn=32 ln=0.5 cp=30 wt=16 cl=20 wrl=8``
     - 525
     - 4.04
     - 2.81
     - 1.47
   * - c1d
     - ``wn=32 ln=0.5 cp=15 wt=16 cl=30 wrl=12 wln=8 wlp=8``
     - 568
     - 3.92
     - 2.62
     - 1.28
   * - s1w
     - ``wn=32 ln=0.5 cp=30 wt=24 cl=40 wrl=16``
     - 549
     - 5.13
     - 3.94
     - 1.87
   * - s3w
     - ``wn=32 ln=0.5 cp=30 wt=32 cl=60 wrl=24 wlp=8``
     - 581
     - 6.26
     - 5.70
     - 2.65
   * - s5w
     - ``wn=32 ln=0.5 cp=120 wt=32 cl=60 wrl=24 wlp=8 wr=16``
     - 334
     - 9.96
     -
     - 3.13
   * - s10w
     - ``wn=32 ln=0.5 cp=60 wt=32 cl=40 wrl=16 wlp=8 wr=12``
     - 436
     - 6.47
     - 3.39
     - 2.14
   * - s11w
     - ``wn=32 ln=0.5 cp=90 wt=32 cl=40 wrl=16 wlp=8 wr=16``
     - 372
     - 7.74
     - 3.04
     - 2.33
   * - s7w
     - ``wn=64 ln=0.5 cp=30 wt=16 cl=20 wrl=8``
     - 409
     - 5.42
     - 2.20
     - 1.53
   * - s12w
     - ``wn=96 ln=0.5 cp=30 wt=24 cl=30 wrl=12``
     - 402
     - 7.39
     - 2.67
     - 1.69
   * - s13w
     - ``wn=128 ln=0.5 cp=30 wt=16 cl=20 wrl=8``
     - 331
     - 8.20
     - 1.75
     - 1.74

Capacitance on p and q alone does not lower the noise (runs c1 and c1b with cp from 30 to 120 µm²), while capacitance on the latch nodes does (cl of 10 µm² takes 758 µV to 460 µV). The noise of the plain stage is therefore set in both phases of the integration, on p and q until the latch NMOS turn on and then on lp and lq until the PMOS latch takes over, and each phase needs its own charge. Once both are loaded, the product E σ² stays near 1.1 pJ mV² for 32 µm input units (runs c1d, s5w and s11w). Wider input units lower it to 0.90 pJ mV² at 64 µm and at 128 µm (runs s7w and s13w), because the pair then runs closer to weak inversion. That is 6.5 times the NMOS floor of section 1, and the noise row would need about 14 pJ on this line.

On ihp-sg13g2 at ss_hot the latch devices set most of the offset. The next table gives the attempts, with the longer clocks from h1w on.

.. list-table::
   :header-rows: 1
   :widths: 9 39 13 13 13 13

   * - Run
     - Keys
     - Noise (µV)
     - Energy (pJ)
     - Offset (mV)
     - Decision (ns)
   * - i1
     - ``cp=60 wt=12``
     - memory
     - 2.82
     - 6.75
     - 1.19
   * - i1e
     - ``wn=32 ln=1 cp=30 wt=16 wr=12 wln=4 lln=0.5``
     -
     - 3.41
     - 6.46
     - 1.20
   * - i1f
     - ``wn=32 ln=1 cp=30 wt=16 wr=12 wln=8 lln=1``
     -
     -
     - 10.2
     - glitch
   * - i1f
     - ``wn=32 ln=1 cp=30 wt=16 wr=12 wln=8 lln=1 wlp=4 llp=0.5``
     -
     -
     - 5.33
     - glitch
   * - i1g
     - ``wn=32 ln=1 cp=30 wt=16 wr=12 wln=8 lln=1 wlp=8 llp=0.5 won=2 wop=1``
     - undecided
     - 3.79
     - 4.91
     - 1.83
   * - h1w
     - as i1g with ``cl=20 wrl=8 wt=24``
     -
     -
     -
     - glitch
   * - h4w
     - as i1g with ``wn=64``
     - stopped
     - 6.01
     - 4.40
     - 2.21

"memory" marks a noise run that stopped because the previous decision moved the trip point by more than a tenth of the noise, "undecided" one that found decisions unsettled at the read of the shorter clock, "stopped" one that was ended early to free the machine, and "glitch" a decision run in which the losing output crossed vdd/2. With 8 µm by 1 µm latch devices and a 1.2 V supply, capacitance on lp and lq made the losing output glitch, so no ihp-sg13g2 stage of the study carries capacitors on lp and lq. From run i1g on, the output inverters have a 2 µm NMOS and a 1 µm PMOS, which lowers their threshold below the dip of the losing latch node.

5. Capacitor-limited tail
-------------------------

The tail capacitor stops the discharge of p and q once node ct has risen far enough to turn the input pairs off. Its reset switch had to be 16 µm wide, because a 4 µm switch left 0.12 V on a 400 µm² capacitor after one reset phase. The latch NMOS sources sit on p and q, so the losing latch node can fall only as far as p or q, and the tail charge must still discharge p and q nearly as far as the plain tail does. p and q came to rest between about 0.15 V and 0.4 V instead of 0 V in the transients. The next table gives the final sizings on the schematic, with the keys of ``doc/study/strongarm.py``, at the earlier bench clocks.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Kit
     - Corner
     - Offset (mV)
     - Noise (µV)
     - Energy (pJ)
     - Decision (ns)
     - Gain ratio
   * - sky130A
     - tt
     - 3.19
     - 366
     - 3.39
     - 1.50
     - 3.999
   * - sky130A
     - ss_hot
     - 3.29
     - 479
     - 3.57
     - 1.66
     - 3.999
   * - sky130A
     - ff_cold
     - 3.13
     - no value
     - 3.28
     - 1.27
     - 3.999
   * - ihp-sg13g2
     - tt
     - 3.86
     - 804
     - 1.62
     - 1.17
     - 3.999
   * - ihp-sg13g2
     - ss_hot
     - 4.56
     - 1098
     - 1.66
     - 1.63
     - 3.999
   * - ihp-sg13g2
     - ff_cold
     - 3.48
     - 649
     - 1.66
     - 0.877
     - 3.999

The sky130A sizing is ``cp=30 wt=16 cl=20 wrl=8 wn=32 ln=0.5 wrt=16 wln=8 wlp=8 ct=1600``, run between 14:27 and 14:44 UTC. Against its own plain tail (``ct=0``, 507 µV and 4.06 pJ) it saves 12 % of the energy and 6 % of the noise, with a tail capacitor of 1600 µm² (about 13 pF), which is larger than the whole comparator. Without the capacitors on p and q the energy falls to 2.21 pJ at ``ct=600``, but the noise rises to 668 µV. The noise bench gave no value at ff_cold, because the density table of the tail switch, whose source now sits on ct with forward body bias, holds a point that ngspice reads as not a number. That table point is an open item (section 11).

The ihp-sg13g2 sizing is ``cp=0 wt=16 wn=32 ln=1 wr=12 wln=16 lln=0.5 wlp=16 llp=0.25 won=2 wop=1 wrt=16 ct=400``, run between 14:21 and 14:45 UTC. Against its own plain tail (``ct=0``, 1309 µV, 2.91 pJ and 5.16 mV) it saves 43 % of the energy, 16 % of the noise and 12 % of the offset, with a 400 µm² tail capacitor (about 3.3 pF at the ihp-sg13g2 gate oxide). The lowest energy that still decided correctly was 1.84 pJ on sky130A (2.78 ns) and 1.57 pJ on ihp-sg13g2 (with 5.64 mV of offset).

6. Complementary current reuse
------------------------------

The floating-inverter preamplifier charges a MOS reservoir across the supply during reset. The NMOS input sources sit on its lower plate, and the PMOS input sources and their own well on its upper plate, so both polarities carry the same charge. Drain switches connect the pairs to the outputs from the clock edge until the latch fires, the outputs are reset to a node held at vdd/2 by two equal PMOS diodes, and the latch is a PMOS-input StrongARM on a delayed clock, because an NMOS-input latch did not resolve with its inputs at 0.5 V to 0.7 V. The netlists come from ``doc/study/fia.py`` with the key strings listed in that file's run record (section 12). The next table gives the final sizings on the schematic, run between 14:25 and 15:15 UTC at the earlier bench clocks.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - Kit
     - Corner
     - Offset (mV)
     - Noise (µV)
     - Energy (pJ)
     - Decision (ns)
     - Gain ratio
   * - sky130A
     - tt
     - no value
     - 7207
     - 1.08
     - 1.42
     - 3.999
   * - sky130A
     - ss_hot
     - 5.92
     - 622
     - 1.52
     - 1.61
     - 3.999
   * - sky130A
     - ff_cold
     - no value
     - 30793
     - 0.80
     - 1.18
     - 3.999
   * - ihp-sg13g2
     - tt
     - 6.65
     - 589
     - 0.58
     - 1.27
     - 3.999
   * - ihp-sg13g2
     - ss_hot
     - 6.06
     - 790
     - 0.59
     - 1.70
     - 3.999
   * - ihp-sg13g2
     - ff_cold
     - 7.90
     - not run
     - 0.60
     - 0.95
     - 3.999

The stage amplifies only where its NMOS and PMOS strengths balance. The floating plates must move until the two currents match, and that movement is paid for from the outputs, whose capacitance is comparable with the gate capacitance of the input devices. The strength ratio changes by more than a factor of two between corners, so with one sizing the sky130A outputs run to a rail at tt and ff_cold (a harness gain of 0.37 and 0.16 at the latch, against 8.1 at ss_hot). The PMOS width that keeps the outputs at mid-supply was about 32 µm at ss_hot, 48 µm to 64 µm at tt and above 64 µm at ff_cold. Output capacitance holds the common mode but lowers the gain in proportion. A common-mode feedback loop was not tried. On ihp-sg13g2 the gain stopped near 3.8, and the offset stayed above 6 mV with 4 µm by 0.5 µm NMOS units. The stage has a fixed overhead of about 0.57 pJ per decision without its preamplifier charge, of which the latch takes 0.16 pJ, the divider 0.05 pJ and the clock and switch network about 0.36 pJ. The ihp-sg13g2 noise run at ff_cold was stopped after 6 minutes to free a slot and gave no value.

7. Stacked complementary stage
------------------------------

The stacked stage puts two complementary stages in series on one charge, so the current passes four gate-source drops between the reservoir plates. At 1.2 V on ihp-sg13g2 that leaves no headroom even in weak inversion, and on sky130A the single complementary stage already failed to hold its common mode across corners (section 6). The stacked stage was not run.

8. Choice
---------

No candidate meets the noise row on either kit, and none meets the energy row. The offset row is met by the plain stage with large input units on both kits and by the capacitor-limited tail on both kits. The complementary stage holds its output common mode at ss_hot only, and misses offset at every corner. The choice is therefore made per kit, within one description (``sized()`` in ``src/block/comparator.rs``), for the lowest noise at an offset within the row:

* sky130A: the plain clocked tail with 64 µm by 0.5 µm input units and capacitors on p, q, lp and lq. The capacitor-limited tail saved 12 % of the energy and 6 % of the noise there, but only with a 13 pF tail capacitor, larger than the whole comparator.
* ihp-sg13g2: the capacitor-limited tail with a 400 µm² tail capacitor, which halved the energy of its own plain tail and lowered its noise by 16 %. The plain ihp-sg13g2 stage with the keys of run i1g, written by ``pisgen build``, read 1026 µV at tt and 710 µV at ff_cold and drew 3.22 pJ and 3.36 pJ on its schematic, against 804 µV and 649 µV at 1.62 pJ and 1.66 pJ for the capacitor-limited tail of section 5. Its run at ss_hot was stopped.

The chosen stages were built by ``pisgen build`` with ``sized()`` in place of ``first_cut()``, with the junction areas of their drawn fingers, and measured on their schematics and on the netlists that sign-off extracts (capacitance only), with the bench clocks of section 3. The next table gives the figures. The schematic figures come from ``signoff sim`` runs started between 15:33 and 15:49 UTC, and the extracted figures from ``signoff run signoff/nsq.toml -D kit=KIT --only drawn,spec`` in a copy of the project, started at 15:33 UTC on ihp-sg13g2 and at 15:47 UTC on sky130A, in which drc, lvs, pex and lef passed.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 12 12 12

   * - Kit
     - Netlist
     - Corner
     - Offset (mV)
     - Noise (µV)
     - Energy (pJ)
     - Decision (ns)
     - Gain ratio
   * - sky130A
     - schematic
     - tt
     - 2.70
     - 297
     - 5.68
     - 1.46
     - 3.999
   * - sky130A
     - schematic
     - ss_hot
     - 2.91
     - 380
     - 6.20
     - 1.80
     - 3.999
   * - sky130A
     - schematic
     - ff_cold
     - 2.59
     - 242
     - 5.31
     - 1.21
     - 3.999
   * - sky130A
     - extracted
     - tt
     - 3.04
     - 265
     - 7.15
     - 2.03
     - 4.000
   * - sky130A
     - extracted
     - ss_hot
     - 3.39
     - 366
     - 7.75
     - 2.48
     - 4.000
   * - sky130A
     - extracted
     - ff_cold
     - 2.80
     - 220
     - 6.75
     - 1.70
     - 4.000
   * - ihp-sg13g2
     - schematic
     - tt
     - 3.61
     - 856
     - 1.41
     - 1.07
     - 3.999
   * - ihp-sg13g2
     - schematic
     - ss_hot
     - 4.31
     - 1256
     - 1.44
     - 1.47
     - 3.999
   * - ihp-sg13g2
     - schematic
     - ff_cold
     - 3.29
     - 657
     - 1.47
     - 0.82
     - 3.999
   * - ihp-sg13g2
     - extracted
     - tt
     - 3.01
     - 624
     - 2.09
     - 1.74
     - 4.000
   * - ihp-sg13g2
     - extracted
     - ss_hot
     - 3.38
     - 844
     - 2.14
     - 2.43
     - 4.000
   * - ihp-sg13g2
     - extracted
     - ff_cold
     - 2.87
     - 512
     - 2.12
     - 1.30
     - 4.000

The offset, decision-time and gain rows are met at every corner on both kits, and the noise row only at ff_cold on the extracted sky130A layout. The extracted noise lies below the schematic noise on both kits, because the wiring adds capacitance to p, q, lp and lq, and with it integration charge. The ratio of extracted to schematic energy is 1.25 to 1.27 on sky130A, within the 1.3 that the layout aims at. On ihp-sg13g2 it is 1.44 to 1.49. The wiring there puts about 131 fF on clkb, 96 fF on clki, 90 fF on each of p and q, 55 fF on each of lp and lq and 60 fF on the tail, counted as every capacitor of the extracted netlist that touches the net. The clock nets switch the full supply every cycle, and with p, q, lp and lq they account for about 0.7 pJ of the 0.7 pJ difference by a hand estimate. The clock lanes span the whole width of the rows, because the tail halves and the halves of the tail capacitor sit at the row ends beside the clock buffer.

9. Energy row
-------------

The energy row is out of reach at ss_hot on both kits. The floor of section 1 lies at 2.22 pJ (NMOS pairs) and 0.85 pJ (complementary) on sky130A and at 0.70 pJ and 0.58 pJ on ihp-sg13g2 before the latch, reset, clock and wiring are counted, and only the stacked complementary stage lies below 0.5 pJ, which the supply does not leave room for on ihp-sg13g2 (section 7). Three attempts were recorded:

1. The plain clocked tail with capacitors (section 4). Its product E σ² of 0.90 pJ mV² on the sky130A schematic at ss_hot is 6.5 times the NMOS floor, so the noise row would need about 14 pJ, and the chosen stage draws 5.3 pJ to 6.2 pJ on its schematic.
2. The capacitor-limited tail (section 5). It lowered the energy of its own plain tail by 12 % on sky130A and 43 % on ihp-sg13g2, to 1.41 pJ to 1.47 pJ on the chosen ihp-sg13g2 schematic. The latch NMOS sources sit on p and q, so the tail charge cannot stop p and q much above vss.
3. The complementary current-reuse stage (section 6). It drew 0.58 pJ to 0.60 pJ on the ihp-sg13g2 schematic, the lowest figure of the study, but missed offset and noise at every corner, and its fixed overhead alone was about 0.57 pJ on sky130A.

The row stays on the pending list, now with the figures of the chosen stages, which sign-off judges ("Comparator", section 7).

10. Noise split of the chosen stages
------------------------------------

The split of the variance below is the starting point of the next round. It comes from ``benches/impulse.py`` ("Comparator benches", section 15.8) on the extracted chosen stages at tt and ss_hot, in runs started on 2026-12-21 between 23:53 and 23:58 UTC, six of them side by side with three ngspice processes each. A group is the two sides of one device. The phases are the reset before the rising clock edge, the discharge of p and q from the edge, and the latch, from the moment that the mean of lp and lq has fallen by a tenth of the supply. The next table gives the share of each group in percent of the variance, as the total of the group and, in parentheses, its part in the discharge of p and q and in the latch. The reset phase carries under 0.5 % on every row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Group
     - sky130A, tt
     - sky130A, ss_hot
     - ihp-sg13g2, tt
     - ihp-sg13g2, ss_hot
   * - Integrator pair (gate on vip and vin)
     - 69.3 (68.8, 0.6)
     - 66.8 (66.3, 0.5)
     - 36.9 (33.9, 3.0)
     - 31.2 (28.3, 2.9)
   * - Signal pair (gate on vsp and vsn)
     - 17.3 (17.2, 0.1)
     - 16.7 (16.6, 0.1)
     - 9.2 (8.5, 0.7)
     - 7.8 (7.1, 0.7)
   * - Latch NMOS
     - 7.7 (5.2, 2.4)
     - 9.9 (6.8, 3.1)
     - 13.8 (3.7, 10.0)
     - 15.6 (3.7, 11.8)
   * - Reset of lp and lq
     - 4.7 (4.7, 0.0)
     - 5.5 (5.5, 0.0)
     - 32.8 (32.4, 0.0)
     - 36.7 (36.3, 0.0)
   * - Reset of p and q
     - 1.0 (0.9, 0.0)
     - 1.0 (1.0, 0.0)
     - 4.7 (4.7, 0.0)
     - 4.8 (4.8, 0.0)
   * - Latch PMOS
     - 0.0 (0.0, 0.0)
     - 0.1 (0.0, 0.1)
     - 2.6 (0.0, 2.6)
     - 4.0 (0.0, 4.0)
   * - Tail switch
     - 0.0 (0.0, 0.0)
     - 0.0 (0.0, 0.0)
     - 0.0 (0.0, 0.0)
     - 0.0 (0.0, 0.0)
   * - Phases: reset, p and q, latch
     - 0.0 / 96.8 / 3.2
     - 0.0 / 96.1 / 3.8
     - 0.4 / 83.2 / 16.4
     - 0.4 / 80.2 / 19.5
   * - ``vn_uv`` of ``impulse.py`` (µV)
     - 280.3
     - 363.3
     - 634.6
     - 905.1

On sky130A the input pairs carry 84 to 87 % of the variance, almost all of it while p and q fall. The latch NMOS follow with 8 to 10 %, and the reset devices of lp and lq with 5 %, which they add after the clock edge, while p and q fall. On ihp-sg13g2 the input pairs carry under half. The reset devices of lp and lq carry a third, again while p and q fall, and the latch NMOS 14 to 16 %, mostly in the latch. This points to a low gain from the inputs to lp and lq before the latch at 1.2 V, which was not measured here.

The next table gives gm/I and γ of the input devices over the window that carries their variance. gm/I is weighted by the variance of the device at each grid point, and γ is the integral of h²S over that of h²·4kT·gm, where h is the impulse sensitivity and S the white drain-current density. F = γ / (gm/I) is the factor of the floor of section 1, whose own F takes the weak-inversion γ and gm/I of "pisgen architecture", section 7.2, at 27 °C for tt and at 125 °C for ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Input devices
     - sky130A, tt
     - sky130A, ss_hot
     - ihp-sg13g2, tt
     - ihp-sg13g2, ss_hot
   * - gm/I (1/V)
     - 14.0
     - 12.4
     - 11.4
     - 9.5
   * - γ
     - 1.89
     - 2.06
     - 0.82
     - 0.85
   * - F = γ / (gm/I) (V)
     - 0.135
     - 0.166
     - 0.072
     - 0.090
   * - F of the floor (V)
     - 0.052
     - 0.070
     - 0.019
     - 0.034
   * - Ratio to the floor
     - 2.6
     - 2.4
     - 3.8
     - 2.7

On sky130A the input devices integrate in moderate inversion, at gm/I of 14.0 (12.4 at ss_hot) and γ of 1.89 (2.06), where the floor of section 1 takes weak inversion. Their F is 2.6 times that of the floor at tt and 2.4 times at ss_hot, and since the input pairs carry 84 to 87 % of the variance, this is most of the distance between the stage and the floor before its overhead energy is counted. The next round on sky130A therefore aims at the current density of the input units while p and q fall. On ihp-sg13g2 the input devices integrate at gm/I of 11.4 and 9.5, where the floor takes 31 and 20, so their F is 3.8 times that of the floor at tt and 2.7 times at ss_hot. With only 46 % and 39 % of the variance from the input pairs, the two losses multiply to about 8 at tt. The next round there aims first at the reset devices of lp and lq, which carry a third of the variance, and then at the current density of the input units.

11. Open items
--------------

The following items are open:

* the noise row on both kits, which the plain stage could reach on sky130A only near 14 pJ, and which the complementary stage would need a common-mode loop to approach,
* the energy row on both kits (section 9),
* the stacked complementary stage, which was not run,
* the body-biased tail switch of the capacitor-limited stage on sky130A at ff_cold, whose density table held a point that ngspice reads as not a number. That stage is not drawn, and the bench now fails on such a point with the device and its bias named ("Comparator benches", section 15.2),
* the noise bench's rule for quiet devices counts node ct as a clock net, because every channel on it sits under a clock gate, so MRCT gets no noise source. MRCT is off during evaluation, and the charge it leaves on ct is common to both sides,
* the wiring balance of the signal inputs vsp and vsn, which differ by 3.2 % on sky130A and 1.5 % on ihp-sg13g2 (5.9 % and 3.4 % on the first cut). p and q, lp and lq, outp and outn and vip and vin are balanced within 0.51 %.

12. Study files
---------------

The netlist generators of the candidates are kept in ``doc/study/``: ``strongarm.py`` writes the plain and capacitor-limited stages from the keys of sections 4 and 5, and ``fia.py`` the complementary stage. The complementary key strings were the following:

* sky130A: ``pbody=top ln=0.3 lp=0.15 stages=3 wbp=0.42 lb=0.25 latch=p rs=2 wsh=0 wrx=0.42 wd=0.5 ld=4 wck=1 cd=1 cx=0 drains=2 wl=2 wlt=2 wlp=1 wln=1 wn=8 wp=32 cres=120 winv=1``
* ihp-sg13g2: ``pbody=top stages=3 wbp=0.3 lb=0.5 latch=p rs=2 wsh=0 wrx=0.3 wd=0.3 ld=4 wck=1 drains=2 lp=0.13 ln=0.5 wl=2 wlt=2 wlp=1 wln=1 wnand=0.5 wmid=0.5 wlast=2 cd=0.3 wn=4 wp=32 cres=60 cx=0``

The run folders, logs and netlists of the study were kept outside the project and are not committed.
