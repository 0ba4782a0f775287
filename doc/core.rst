Core and sizer design note
==========================

The core is a complementary folded cascode with a class-AB quasi-floating-gate output stage and MCPZC compensation. ``trisub size`` sizes it from ``design/ota.toml`` together with the units of the mirror network, and writes ``design/ota_core.toml``, ``design/ota_mirrors.toml``, the schematics and the generated report ``doc/sizing.rst``. Every figure on this page comes from ``trisub size`` at commit 4e99cec unless another run is named, and the sizes below are those that the run wrote.

Sizing flow
-----------

Each pass of the sizer does the following:

1. It sizes every core group from the gm/ID tables at the V_DS and V_SB of the last operating point (the plan's values in the first pass).
2. It writes the two design tables, the schematics and the xschem netlists under ``build/sizing``.
3. It runs the follower at VDD/2 at the 15 corners and the four crossings, one ngspice process a corner, and reads every device's bias, gm, gds and capacitances.
4. It sizes C_QFG, solves C_c and R_c over every corner and crossing, and corrects the switch rule by the measured headroom of MTP.

The loop stops when no finger count changes and C_A and C_c move by less than 1 %, and a loop that has not converged after 10 passes is an error that prints its history. The run at 4e99cec converged in 5 passes.

.. list-table::
   :header-rows: 1

   * - Group
     - Rule
     - Result
   * - MP1, MP2 (5/8)
     - gm/ID 20 S/A at 100 nA
     - 22 fingers, 880 um^2 a device
   * - MN1, MN2 (5/8)
     - gm/ID 29 S/A at the NMOS pair's own current
     - 10 fingers
   * - MSA, MSB (1/8)
     - MSB/MSA for equal gm on both sides of the hand-over, from the tables (finding F1)
     - 0.689 wanted, 11/16 = 0.688 drawn
   * - MSW (5/2, own well at vdd)
     - the fewest fingers that keep MTP at its own saturation voltage with the whole tail, at the five process corners, corrected by the measured margin
     - 19 fingers
   * - M5, M6 (1/2)
     - gm/ID 25 S/A at 150 nA, widened by the measured shortfall of the sinks under their own saturation voltage
     - 10 fingers
   * - M7, M8 (1/8)
     - gm/ID 10 S/A at the top mirror's current at VDD/2
     - 1 finger
   * - M7C, M8C (1/8)
     - gm/ID 19.5 S/A at the cascode's current
     - 40 fingers
   * - M9 (1/8)
     - M7's density at 300 nA, so that V_SG9 equals V_SG7
     - 5 fingers
   * - M10 (1/8, the V_BN diode's unit)
     - 300 nA at its own operating point (finding M5)
     - 21 fingers, 284 nA to 309 nA over the corners
   * - C_QFG
     - k of at least 0.85 at every corner with its own MIM value
     - 4.84 pF (49.03 um square), k from 0.850 to 0.882
   * - C_c, R_c
     - the least C_c whose worst predicted phase margin over the corners and crossings is 60 deg, R_c by the MCPZC cancellation rule at tt
     - 3.09 pF (39.16 um square), 0.46 MOhm (62.34 um of 0.35 um poly)

MSW takes L = 2 um and sits in its own n-well at vdd, outside the pair's well, while MSR takes the pair's L of 8 um, so the two do not share one L. In the mirror network the sizer takes three units from the core and keeps every copy ratio and row. The V_SW replica MSR takes one finger of the PMOS pair's unit (5/8), so V_SW follows the pair's V_SG. The V_CP diode MB7 takes the cascodes' width at L = 20 um. MB7T1 and MB7T2 stay in the top mirror's unit. MSR's bulk stays at vdd while the pair's well sits on its source. The review measured that tying it to its source would raise V_SW by 9 mV to 11 mV (finding M8).

Results
-------

The sizer's own checks and predictions are in ``doc/sizing.rst``. The main figures over the 15 corners are as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizer
     - Hand-sized stand-in of the plan
   * - Supply current at the worst common mode
     - 942 nA to 1144 nA, the highest at ffm40_1v32 and 0.96 V
     - 1108 nA to 1167 nA at four corners
   * - Supply current at VDD/2
     - 777.9 nA to 1026.4 nA (sign-off's op bench, commit 4e99cec)
     - 791 nA to 819 nA at four corners
   * - Predicted phase margin
     - 68.7 deg (ffm40_1v08) to 77.3 deg, 72.8 deg at tt, and 60.0 deg at the ff85_1v08 crossing
     - 64.6 deg to 72.8 deg on the loop bench at four corners
   * - Predicted GBW, abs(A) f at 1 kHz
     - 84.2 kHz to 128.3 kHz
     - 77.2 kHz to 110.8 kHz
   * - Rising slew I_tail / (C_c + C_tail)
     - 45.1 mV/us to 60.9 mV/us
     - 33.3 mV/us to 47.4 mV/us on the slew bench
   * - V(qfg) - V_BN, also at gmin 1e-15
     - under 0.03 mV
     - not measured

The stand-in's figures are simulations of its benches, while the sizer's phase margin, GBW and slew are predictions from its small-signal model, so the two columns compare a plan with a measurement. The benches that measure the sized core come with the core's next issue.

Top cascode headroom
--------------------

M8 and M8C share V_SG9, and the rule of finding O1 holds V_SG9 at least V_SDsat(M8) + V_SDsat(M8C) + 50 mV, with each saturation voltage the device's own V_SD at 98 % of its saturated line, at its largest current over the input sweep. The rule cannot be held with low-threshold devices at fs27, as finding F3 found with the stand-in. Three configurations were run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was run
     - Outcome
   * - LVT top mirror and M9 with the cascode (kept)
     - ``trisub size`` at 4e99cec
     - V_SG9 is 19 mV short at fs27_1v20 and 32 mV at fs27_1v08, and 83 mV at the ff85_1v08 crossing. The V_CP self-cascode gives M8 0.17 V to 0.25 V against its 0.24 V to 0.30 V. The predicted DC gain is 106.1 dB to 115.0 dB.
   * - pfet_01v8 top mirror and M9
     - the committed core with M7, M8 and M9 in pfet_01v8 1/8, two and four fingers of M7, at tt27_1v20, ss85_1v08, ffm40_1v32, sf27_1v08 and fs27_1v08
     - V_SG9 is 0.86 V to 1.12 V, which leaves node A at 0.03 V to 0.22 V at 1.08 V, so M6 and the sink lose their headroom. Rejected.
   * - No top cascode
     - the committed core without M7C and M8C at all 19 corners and crossings
     - M8 keeps V_SG9, 0.37 V to 0.76 V, above the 0.24 V to 0.30 V that it needs in the kept design, but the small-signal gain gm1 r_o1 gm2 r_o2 falls to 83.9 dB at sf27_1v08 and 81.3 dB at the ssm40_1v08 crossing, and the systematic offset reaches 5.9 mV at sf27_1v08.

The cascode is kept, because it holds about 20 dB more gain at sf27_1v08 and the shortfall leaves M7 and M8 equally short, so the mirror still copies. The shortfalls stand in ``signoff/pending`` as sizer misses until a better V_CP generator or top mirror is found. The no-cascode design would also free the V_CP branch of 25 nA.

Hand-over and offset
--------------------

The hand-over midpoint moves from 0.40 V (ssm40_1v08) to 0.88 V (ss85_1v32), and at fs27_1v32 the switch carries only a part of the tail at the top of the sine. The offset step across the hand-over has a Pelgrom 3 sigma of 8.3 mV to 13.6 mV against the 0.79 mV to 1.21 mV that the THD row allows at each corner's own midpoint (cases S3 and C4). One finger of the top mirror, 8 um^2 a device, sets most of it, and the pairs and sinks add about 1.2 mV of sigma by the same estimate. The step is a listed miss, and THD over mismatch samples comes with the thd bench.

The tail fault
--------------

The fault ``tail_four_times_wider`` gives MTP four times its width. Sign-off catches it at sf27_1v08 alone, at 1549.9 nA against 1500 nA (signoff run at 4e99cec). At the other 14 corners the faulted copy draws 710.6 nA to 1347.8 nA at VDD/2. The table gives the split at each corner from the follower's operating point at VDD/2, from a patched copy of the committed tables (currents in nA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean
     - Faulted
     - MTP
     - MSW
     - MP1 + MP2
     - MN1 + MN2
     - M9
   * - tt27_1v20
     - 788.8
     - 878.1
     - 536.5
     - 171.0
     - 365.5
     - 0.1
     - 159.4
   * - tt27_1v08
     - 818.3
     - 865.3
     - 535.2
     - 179.0
     - 356.2
     - 0.1
     - 149.8
   * - tt27_1v32
     - 788.1
     - 891.2
     - 537.7
     - 163.3
     - 374.3
     - 0.1
     - 169.7
   * - ss85_1v20
     - 778.8
     - 1186.8
     - 561.2
     - 223.4
     - 337.8
     - 150.2
     - 294.4
   * - ss85_1v08
     - 794.2
     - 1178.3
     - 559.9
     - 227.0
     - 333.0
     - 150.9
     - 287.9
   * - ss85_1v32
     - 779.9
     - 1174.8
     - 563.4
     - 201.6
     - 361.8
     - 137.0
     - 291.9
   * - ffm40_1v20
     - 828.8
     - 710.6
     - 496.8
     - 114.5
     - 382.4
     - 0.1
     - 30.4
   * - ffm40_1v08
     - 910.9
     - 1163.9
     - 490.0
     - 232.3
     - 257.7
     - 147.7
     - 298.1
   * - ffm40_1v32
     - 804.9
     - 717.3
     - 498.0
     - 103.6
     - 394.5
     - 0.1
     - 33.6
   * - sf27_1v20
     - 944.2
     - 1347.8
     - 577.8
     - 342.1
     - 235.7
     - 228.6
     - 293.2
   * - sf27_1v08
     - 1026.4
     - 1549.9
     - 566.6
     - 472.5
     - 94.0
     - 311.4
     - 288.8
   * - sf27_1v32
     - 848.4
     - 782.4
     - 587.1
     - 213.9
     - 373.2
     - 0.1
     - 13.2
   * - fs27_1v20
     - 784.3
     - 1057.9
     - 494.1
     - 128.3
     - 365.8
     - 84.5
     - 295.2
   * - fs27_1v08
     - 777.9
     - 1054.7
     - 493.1
     - 136.0
     - 357.1
     - 88.4
     - 290.9
   * - fs27_1v32
     - 791.1
     - 1060.7
     - 494.9
     - 120.5
     - 374.4
     - 80.5
     - 299.6

MTP reaches only 490 nA to 587 nA instead of 800 nA, because the tail node climbs towards vdd once the sinks take all that the PMOS pair passes. At tt, ffm40_1v20, ffm40_1v32 and sf27_1v32 the NMOS pair and the top mirror carry no current in the faulted copy, and M9 falls to 13 nA to 34 nA at the last three, so the faulted copy draws less than the clean one there. The design was not changed to catch the fault.

Caveats
-------

- ngspice-45 ignores a resistor model's tc1 where the resistance is an expression of node voltages, as it is in the kit's xhigh poly body. R_c therefore does not change with temperature in any simulation of the project or of sign-off, while the kit's tc1 of about -2.5e-3/K would take it some 14 % lower at 85 C. The phase-margin prediction follows the simulator.
- C_tail sums the source capacitances of the pair and the switch and MTP's drain. The n-well of the PMOS pair, tied to the tail node, is not in the schematic and so not in C_tail.
- The op bench reads the output-stage current from M10's operating point, which holds only on the schematic netlist. The layout issue must measure it another way before sign-off runs on the extracted netlist.
- The input sweep is a 10 V/s ramp in a transient, because a DC sweep settled on solutions with R_c's inner node at about -1e14 V at some points. The ramp's displacement current through the load and C_c is about 0.13 nA.
