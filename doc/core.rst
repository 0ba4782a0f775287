Core and sizer design note
==========================

The core is a complementary folded cascode with a class-AB quasi-floating-gate output stage and MCPZC compensation. You size it with ``make size``, which builds the gm/ID tables if they are missing or out of date and then runs ``trisub size``. The sizer sizes the core together with the units of the mirror network from the targets in ``design/ota.toml``, and rewrites ``design/ota_core.toml``, ``design/ota_mirrors.toml``, the schematics and the Sizing report. Commit these files together after every run.

Every figure on this page comes from ``trisub size`` at commit b640148 unless another run is named. The finger counts below are those that the run wrote, and the sizer at 6bcb397, which sizes by inversion levels and moves C_c and R_c on the loop deck, writes the same counts with C_c and R_c of its own. Labels such as O1 and F3 are findings of the Design review, and the section Review findings at the end of this page says what each one means.

Sizing flow
-----------

Each pass of the sizer does the following:

1. It sizes every core group at its inversion level, from the gm/ID tables at the V_DS and V_SB of the last operating point (the plan's values in the first pass). A level is a fraction of the weak-inversion limit, and the group's gm/ID is the level over n U_T, with n read from the tables for its unit at that bias and at the corner that the rules read (tt27).
2. It writes the two design tables, the schematics and the xschem netlists under ``build/sizing``.
3. It runs the follower at VDD/2 at the 15 corners and the four crossings, one ngspice process a corner, and reads every device's bias, gm, gds and capacitances.
4. It sizes C_QFG, solves C_c with the MCPZC R_c on the network model, each corner held to its own phase-margin target, and corrects the switch rule by the measured headroom of MTP.

The loop stops when no finger count changes and C_A and C_c move by less than 1 %. A loop that has not converged after 10 passes is an error that prints its history.

Two searches follow the loop. The first lowers the top mirror's level for the cascodes' headroom and runs the loop again at each level (see Top cascode headroom). The second moves C_c and R_c on the loop and ac decks until every corner meets its phase-margin target on the schematic (see Compensation on the loop deck).

While the loop runs, the sizer prints a line for each pass with C_A, C_QFG, C_c, R_c and the worst phase margin, and keeps the pass as ``build/sizing/pass_N.toml``: its finger counts, passives, the bias that the next pass takes, and the small-signal values and prediction at every corner. You can read a pass back with ``trisub.sizing.writers.read_pass`` and compare two of them.

Before the first pass the sizer checks that it can write every output, so a report path in a missing folder is an error before any simulation. Once the sizes have converged, it writes the design tables, schematics, symbols, the mirror bench and the report under ``build/sizing/final`` and moves them into place only when all of them have been written, so a run that fails leaves the committed files as they were. It then netlists the cells into ``build/netlist`` again. The sizer prints a line for every check that misses at a corner, in the form ``miss at CORNER: CHECK VALUE against LIMIT``, and a last line with their count. You find the same misses with the checks and predictions in the Sizing report (section Misses).

``--jobs N`` (or ``make size JOBS=N``) limits the ngspice runs that the sizer starts at once.

Each stage of the sizer is a module of its own in ``trisub/sizing``:

.. list-table::
   :header-rows: 1

   * - Module
     - Stage
   * - ``topology``
     - the core's devices and nets, the starting bias, the mirror units that follow the core, and the check of the targets' groups
   * - ``rules``
     - the table rules: a finger's current at a gm/ID, the gm/ID of an inversion level, and a device's own saturation voltage
   * - ``groups``
     - the rules that size each group from the tables
   * - ``bias``
     - the bias that the rules read, from the plan's values or the last operating point, with the switch and cascode corrections
   * - ``small_signal``
     - gm1, r_o1, C_A, the QFG divider, gm2 and the mirror pole from one operating point, and each transistor's small-signal values for the network model
   * - ``folded``
     - the network model of the signal path and the tails, open loop or as the follower's loop (see The model)
   * - ``compensation``
     - C_QFG, and C_c with R_c from the model's solve over every corner
   * - ``top_level``
     - the top mirror's level for the cascodes' headroom, and the choice among the levels tried
   * - ``loop_search``
     - C_c and R_c moved on the loop and ac decks, and the checks of each point
   * - ``writers``
     - the design tables, the mirror bench's ranges and the pass records
   * - ``corner_checks``
     - the checks of the operating point at every corner
   * - ``sizer``
     - the loop and the command

Sizing rules
------------

The sizer applies these rules to the groups of the core. Each level is the group's gm/ID over the weak-inversion limit 1/(n U_T), and the gm/ID in brackets is what it gives at tt27 with n from the tables at the device's bias. The committed levels reproduce the gm/ID targets of the first core, so the finger counts are those of the run at b640148.

.. list-table::
   :header-rows: 1

   * - Group
     - Rule
     - Result
   * - MP1, MP2 (5/8)
     - level 0.729 (20.0 S/A, n 1.409) at 100 nA
     - 22 fingers, 880 um^2 a device
   * - MN1, MN2 (5/8)
     - level 0.853 (29.0 S/A, n 1.137) at the NMOS pair's own current
     - 10 fingers
   * - MSA, MSB (1/8)
     - MSB/MSA for equal gm on both sides of the hand-over, from the tables (finding F1), with MSA from level 0.788 (24.0 S/A, n 1.269)
     - 0.690 wanted, 11/16 = 0.688 drawn
   * - MSW (5/2, own well at vdd)
     - the fewest fingers that keep MTP at its own saturation voltage with the whole tail, at the five process corners, corrected by the measured margin
     - 19 fingers
   * - M5, M6 (1/2)
     - level 0.772 (25.0 S/A, n 1.195) at 150 nA, widened by the measured shortfall of the sinks under their own saturation voltage
     - 10 fingers
   * - M7, M8 (1/8)
     - level 0.365 (10.0 S/A, n 1.409) at the top mirror's current at VDD/2, lowered for the cascodes' headroom (see Top cascode headroom)
     - 1 finger (0.77 asked)
   * - M7C, M8C (1/8)
     - level 0.711 (19.5 S/A, n 1.409) at the cascode's current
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
     - the least C_c, with the R_c of most margin there, at which the loop deck gives at least 60 deg at every lock corner and 55 deg at every crossing (see Compensation on the loop deck)
     - 3.155 pF (39.57 um square), 0.685 MOhm (92.86 um of 0.35 um poly)

MSW takes L = 2 um and sits in its own n-well at vdd, outside the pair's well, while MSR takes the pair's L of 8 um, so the two do not share one L.

In the mirror network the sizer takes three units from the core and keeps every copy ratio and row. The V_SW replica MSR takes one finger of the PMOS pair's unit (5/8), so V_SW follows the pair's V_SG. The V_CP diode MB7 takes the cascodes' width at L = 20 um, and its stack MB7T1 and MB7T2 take the top mirror's width at L = 20 um on a unit of their own (see Top cascode headroom). MSR's bulk stays at vdd while the pair's well sits on its source. The review measured that tying it to its source would raise V_SW by 9 mV to 11 mV (finding M8).

Results
-------

The sizer's own checks and predictions are in the Sizing report. The table gives the main figures over the 15 corners beside those of the hand-sized stand-in of the plan.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sizer
     - Hand-sized stand-in of the plan
   * - Supply current at the worst common mode
     - 942 nA to 1144 nA, the highest at ffm40_1v32 and 0.96 V
     - 1108 nA to 1167 nA at four corners
   * - Supply current at VDD/2
     - 777.5 nA to 1026.0 nA (sign-off's op bench, commit b640148)
     - 791 nA to 819 nA at four corners
   * - Predicted phase margin of the follower's loop (``trisub size`` at 6bcb397)
     - 58.9 deg (ffm40_1v08) to 70.5 deg, 64.9 deg at tt, against 60.4 deg to 69.6 deg on the loop deck
     - 64.6 deg to 72.8 deg on the loop bench at four corners
   * - Predicted GBW, abs(A) f at 1 kHz (``trisub size`` at 6bcb397)
     - 78.7 kHz to 120.3 kHz
     - 77.2 kHz to 110.8 kHz
   * - Rising slew I_tail / (C_c + C_tail) (``trisub size`` at 6bcb397)
     - 44.4 mV/us (ss85_1v08) to 59.8 mV/us
     - 33.3 mV/us to 47.4 mV/us on the slew bench
   * - V(qfg) - V_BN, also at gmin 1e-15
     - under 0.03 mV
     - not measured

Read the two columns as a plan against a measurement. The stand-in's figures are simulations of its benches, while the sizer's phase margin, GBW and slew are predictions from its small-signal model. The section Small-signal benches gives what the ac, loop and predict benches measure on the sized core.

Small-signal benches
--------------------

Three benches of sign-off measure the core's small-signal figures, and ``make crossings`` runs the same three at the four crossings, which sign-off does not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - ac
     - The OTA open loop, held at VDD/2 by a 1 GOhm and 1 F servo from out to inn, 10 pF load, 50 nA reference. The gain is v(out)/(v(inp) - v(inn)), so a servo that is not perfect does not enter it.
     - ``gain_db`` at 1 mHz, ``gbw_khz`` as abs(A) f at 1 kHz, printed only where the slope over a tenth of a decade around 1 kHz is -20 dB/decade within 1 dB/decade, ``ugf_khz``, and ``fom_s`` over the whole supply current
   * - loop
     - The follower with its loop broken at inn by Tian's double injection, a 0 V source in series and a current source into the output side, each driven in one of two AC runs
     - ``pm_deg`` and ``ugf_khz`` of the loop gain
   * - predict
     - ``trisub predict``: the follower's operating point on the netlist that sign-off gives, C_c and R_c read back in the same models, the model's prediction, and the ac and loop decks run on the same netlist
     - ``gm_err_pct``, ``gbw_err_pct`` and ``pm_err_pct``, each an absolute percentage, with the values behind them

The predict bench takes gm1 as the PMOS pair device at half the plan's tail current, the current at which the sizer sets the NMOS tail ratio for equal gm, and gm2 as gm9 + k gm10 with both at the plan's output current, each from the tables at the device's own V_DS and V_SB, and holds them to the operating point's gm(MP2) + gm(MN2) and gm2. GBW is the model's open loop against the ac bench, and the phase margin the model's loop against the loop bench. You can run it outside sign-off at any corner or crossing with ``trisub predict --corner CORNER``, which takes the schematic netlists and the project's own model header.

The model
~~~~~~~~~

The small-signal model of the sizer and of the predict bench holds every transistor of the signal path and of the tails, 20 in all: the pairs, the tails MTP, MSW, MSA and MSB, the sinks, the cascodes, the top mirror, the output stage and R_QFG's two devices. Each has its gm, gmbs and gds and its capacitance matrix over drain, gate, source and bulk from the operating point, with the overlaps and junctions included. The bias lines vcn, vcp, vbn, vsw and ibias are AC grounds, so a cascode's gate-to-well capacitance lies between two AC grounds and stands on no node of the model (finding V3). C_QFG couples node A to the QFG node, which returns to V_BN through MQ1 and MQ2, so M10's share of gm2 falls away below the QFG's corner. The open loop drives inp as the ac bench does. The loop drives inn with inp held, and loads the output with the capacitance that inn draws at 1 kHz. That is 1.90 pF at tt27_1v20 against 2.79 pF of gate capacitance on MP1 and MN1, because the tails follow about half of the input.

A network of ideal elements in ngspice, with each transcapacitance built from a controlled source and a capacitor, gives the model's figures within 0.002 % in unity-gain frequency and 0.001 deg in phase margin at the stored design point of ``tests/cases/prediction`` (the sized core at tt27_1v20), open loop and as the loop. A copy of the model with the fold node p2's capacitances left out (the test bug ``fold_node_dropped.patch``) is 2.8 deg off open loop and 3.1 deg off as the loop, and fails that comparison (``tests/test_linear_deck.py`` at ad74238).

The review asked for each node's own terms, the cascode's cgs and csb and the drain terms of the pair and the current source, with the pair's whole gate capacitance beside the load. On the first core at tt27_1v20 that form predicted 67.9 deg against 63.8 deg on the loop bench, and 73.9 deg against 67.3 deg open loop. The node terms leave out the cascode's drain charge, which follows its source (M8C has a cds of 56 fF against a cdd of 0.3 fF), and they place the whole gate capacitance on the load. The whole matrix gave 63.3 deg and 67.4 deg. These four figures came from a comparison script outside the project's commands, which is not committed.

Measured figures
~~~~~~~~~~~~~~~~

The 15 corners come from ``signoff run signoff/ota.toml`` at 6080e7d on the schematic netlist, and the four crossings from ``make crossings`` at 6080e7d, on the same sizes. The errors are those of the predict bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - GBW (kHz)
     - PM (deg)
     - gm error (%)
     - GBW error (%)
     - PM error (%)
   * - tt27_1v20
     - 102.7
     - 95.0
     - 65.1
     - 1.68
     - 0.010
     - 0.25
   * - tt27_1v08
     - 101.6
     - 96.2
     - 64.4
     - 2.96
     - 0.010
     - 1.89
   * - tt27_1v32
     - 103.4
     - 94.7
     - 66.7
     - 0.34
     - 0.010
     - 0.09
   * - ss85_1v20
     - 104.2
     - 78.8
     - 66.5
     - 3.45
     - 0.003
     - 0.05
   * - ss85_1v08
     - 103.2
     - 79.1
     - 65.9
     - 4.59
     - 0.002
     - 0.92
   * - ss85_1v32
     - 104.8
     - 78.8
     - 67.6
     - 2.35
     - 0.001
     - 0.13
   * - ffm40_1v20
     - 99.9
     - 118.3
     - 61.9
     - 1.41
     - 0.003
     - 1.88
   * - ffm40_1v08
     - 97.8
     - 120.7
     - 60.4
     - 2.59
     - 0.001
     - 2.47
   * - ffm40_1v32
     - 100.9
     - 115.6
     - 63.6
     - 2.43
     - 0.004
     - 0.33
   * - sf27_1v20
     - 100.9
     - 100.0
     - 63.1
     - 1.83
     - 0.020
     - 2.23
   * - sf27_1v08
     - 98.0
     - 95.1
     - 64.3
     - 3.82
     - 0.019
     - 1.79
   * - sf27_1v32
     - 102.9
     - 100.3
     - 63.9
     - 1.15
     - 0.021
     - 2.28
   * - fs27_1v20
     - 101.5
     - 90.2
     - 69.2
     - 1.22
     - 0.072
     - 1.24
   * - fs27_1v08
     - 100.9
     - 90.0
     - 68.3
     - 2.59
     - 0.074
     - 1.08
   * - fs27_1v32
     - 101.9
     - 90.5
     - 69.6
     - 0.52
     - 0.072
     - 1.21
   * - ssm40_1v08 (crossing)
     - 93.0
     - 88.6
     - 58.2
     - 6.17
     - 0.014
     - 3.48
   * - ff85_1v08 (crossing)
     - 95.5
     - 95.0
     - 55.2
     - 3.75
     - 0.062
     - 0.84
   * - ss85_1v08_lowrc (crossing)
     - 103.2
     - 99.7
     - 57.0
     - 4.58
     - 0.001
     - 1.62
   * - ffm40_1v32_highrc (crossing)
     - 100.9
     - 91.7
     - 55.3
     - 2.44
     - 0.001
     - 0.67

Over the 15 corners the gain is 97.8 dB at ffm40_1v08 at worst, GBW 78.8 kHz at ss85_1v32 and the phase margin 60.4 deg at ffm40_1v08, so every small-signal row holds on the schematic. The lowest crossing is ff85_1v08 at 55.2 deg. The predicted phase margin is within 2.5 % of the loop bench at every corner (3.5 % at the ssm40_1v08 crossing), GBW within 0.08 %, and gm within 4.6 % (6.2 % at the ssm40_1v08 crossing, gm1 from the tables against the operating point). The model was closer at the MCPZC R_c of the last run (0.96 % at worst), and R_c now sits at 1.5 times that value. FOM_S is 926.6 MHz pF/mA to 1436.6 MHz pF/mA.

Two earlier designs on the same sizes show the window. The first core (C_c 3.27 pF, R_c 0.44 MOhm, sized on the model that had only node b) met every row at the 15 corners but gave 49.3 deg at the ff85_1v08 crossing and 50.7 deg at the ss85_1v08 low-passives crossing (finding T3). The network model with the MCPZC R_c and 60 deg at every corner and crossing took C_c to 5.15 pF (R_c 0.32 MOhm), which lifted the crossings to 60.6 deg and 61.6 deg and cost GBW at 10 corners (48.5 kHz at ss85_1v32, signoff run at df9cc38). The loop-deck search with R_c free finds 3.155 pF, which meets both.

The C_c fault
~~~~~~~~~~~~~

The fault ``cc_one_third`` cuts C_c to a third, 1.052 pF at typical passives (a 22.78 um plate). Sign-off catches it through spec:phase_margin at every corner (signoff run at 6080e7d), 16.1 deg at ffm40_1v08 to 27.1 deg.

Of the review's random draw, the small-signal benches caught R_c at one third (phase_margin, 51.6 deg at ffm40_1v08), C_c at three times its value (GBW at every corner, 16.2 kHz to 24.8 kHz) and M6's gate on node A (gain at every corner, 40.6 dB to 70.5 dB), all on the sizes of df9cc38. R_c doubled survived there, at the MCPZC R_c, and on today's sizes it fails phase_margin at all 15 corners, 18.2 deg to 34.1 deg (signoff run ``--only spec`` on a changed copy of 6080e7d). ``signoff/pending`` keeps the survivors with their figures.

Compensation on the loop deck
-----------------------------

The network model predicts the loop bench's phase margin within about 2.5 % at today's sizes, which at 60 deg is 1.5 deg, while the window between GBW and phase margin is narrow (finding V2). The sizer therefore takes the model's solution as a starting point and moves C_c and R_c on the decks themselves. Each point of the search is drawn, written and netlisted like the committed design, and the loop deck of the bench schematic runs at the 15 corners and four crossings, with the ac deck at the three ss85 corners. A point passes when every lock corner gives at least 60 deg (``phase_margin_deg`` in ``design/ota.toml``) and every crossing at least 55 deg, the row's own limit.

The model finds each point. It takes the least C_c at which every corner meets its target, with R_c at the ratio to the MCPZC value that gives that C_c the most margin (a golden-section search from 0.5 to 3 times). Each target is then moved by what the loop deck measured against the model at the point before, and the search ends once the model's next point lies within 1 % of a point that passed. A search in which no point passes after six moves is an error that prints every point. GBW and rising slew fall as C_c grows, so the least C_c that meets the phase margins is also the point that holds them best. The sizer checks GBW on the ac deck at ss85 (the row's 60 kHz), the rising slew I_tail / (C_c + C_tail) at fs27 and R_c's upper bound at ffm40_1v32 with high passives at every point, and a point that misses one of them stands in the report's Misses.

The run at 548ff0c (``trisub size``, 5 passes) started from the model's C_c of 4.008 pF with the MCPZC R_c of 0.379 MOhm:

.. list-table::
   :header-rows: 1

   * - Point
     - C_c (pF)
     - R_c (MOhm)
     - Least margin
     - Least GBW (kHz)
   * - 1
     - 3.227
     - 0.642
     - +0.21 deg, 55.21 deg at ff85_1v08
     - 77.08
   * - 2 (taken)
     - 3.155
     - 0.685
     - +0.16 deg, 55.16 deg at ff85_1v08
     - 78.81

R_c sits at 1.51 times the MCPZC value at tt27_1v20, which puts its zero below the second pole, where it adds phase lead at the corners whose second pole is low. The ff85_1v08 crossing binds, where M7C and M8C are in triode (see Top cascode headroom), with R_c's bound at ffm40_1v32 with high passives next (55.33 deg). The worst lock corner is ffm40_1v08 at 60.40 deg. The model with the 15 % extraction share on C_A puts ffm40_1v08 at 56.70 deg after extraction and the four crossings at 52.95 deg (ffm40_1v32_highrc) to 54.27 deg, so the crossings are expected to fall under 55 deg once the core is extracted.

Triode R_c
~~~~~~~~~~

A MOS R_c whose conductance tracks gm2 was tried on the same sizes before the search existed (the sizes of 69fae50, with C_c and R_c changed by hand). A PMOS in triode with its gate at the foot of a diode stack from vdd fails at 1.08 V, because node A sits only 0.372 V (sf27_1v08) and 0.308 V (ssm40_1v08) above ground and leaves the stack no room, so the phase margin fell to -26 deg at both. The form that works is an NMOS MR (nfet_01v8_lvt 1/0.5, 15 fingers) from node A to C_c, its gate one V_GS above a replica of node A (one finger of M9's unit) through a diode of its own unit at 14.5 nA, every current a copy of V_BN. MR and its diode need their own p-wells tied to their channels. Its 1/g_R follows 1/gm2 within about 4 % at the lock corners (13 % at fs27, where the bias source has only 80 mV) and costs 85 nA of supply current.

.. list-table::
   :header-rows: 1

   * - C_c (pF)
     - R_c
     - Worst lock PM (deg)
     - ssm40_1v08, ff85_1v08, ss85_1v08_lowrc, ffm40_1v32_highrc (deg)
     - GBW at ss85_1v32 (kHz)
   * - 3.3
     - poly 0.664 MOhm
     - 62.54
     - 61.66, 56.75, 58.63, 58.72
     - 75.29
   * - 3.3
     - MR, 14 fingers
     - 62.03
     - 74.27, 57.84, 58.00, 75.23
     - 75.28
   * - 3.7
     - poly 0.649 MOhm
     - 67.59
     - 65.88, 61.43, 63.43, 62.51
     - 67.27
   * - 3.7
     - MR, 15 fingers
     - 67.02
     - 79.09, 63.13, 63.94, 81.14
     - 67.27
   * - 4.0
     - poly 0.634 MOhm
     - 71.05
     - 69.56, 64.47, 66.53, 65.96
     - 62.28
   * - 4.0
     - MR, 15 fingers
     - 70.50
     - 82.55, 66.32, 67.12, 84.56
     - 62.27

The sweeps ran the project's loop, ac and op benches on edited copies of the netlist from a script outside the repository, which is not committed, and the triode point at 3.7 pF was run again through ``trisub schematic``, ``trisub netlist`` and ``trisub bench`` at the 19 corners with the same figures. The worst lock PM is at ffm40_1v08 in every row. The triode R_c lifts the crossings that the poly's own corners pull down (ffm40_1v32_highrc from 62.5 deg to 81.1 deg at 3.7 pF) and widens the R_c that passes from about 1.5 to 1.9 times, but once they no longer bind, ffm40_1v08 does, and its phase margin at a given C_c is no higher with MR (about 0.5 deg lower). The least C_c that passes moves from about 3.17 pF to 3.15 pF, interpolated between 3.0 pF and 3.3 pF. The poly R_c is therefore kept. The triode form is the one to take if extraction closes the crossings, because it frees them from the passive corners.

Top cascode headroom
--------------------

M8 and M8C share V_SG9, and M7 and M7C share V_SG7. The rule of finding O1 holds V_SG9 at least V_SDsat(M8) + V_SDsat(M8C) + 50 mV, with each saturation voltage the device's own V_SD at 98 % of its saturated line, at its largest current over the input sweep. The rule cannot be held with low-threshold devices at fs27, as finding F3 found with the stand-in. V_SG9 is 19 mV short at fs27_1v20, 32 mV at fs27_1v08 and 83 mV at the ff85_1v08 crossing, where M7C and M8C are 90.5 mV short of their own saturation voltage (35.8 mV at fs27).

Within V_SG9, the V_CP generator sets how much M8 gets, because M8's V_SD is V_SG of the stack MB7T1 and MB7T2 less V_SG8C. A lower gm/ID of the top mirror, with M9 at its density, raises V_SG9 and V_SG7 together, which gives the cascodes room, and lowers node A and node b, which takes room from M6 and M5 beneath them.

The sizer therefore lowers the top mirror's level in steps of 0.85 after the loop has converged, and runs the loop again at each level, until M7C and M8C keep their own saturation voltage at the three fs27 corners and at the ff85_1v08 crossing, or until M5 or M6 falls under its own at some corner, or until a step moves no finger. It takes the highest level at which all hold, else the level whose cascodes miss least while M5 and M6 hold, else the level whose M5 and M6 miss least. With the committed unit the variable cannot act. M7 and M8 are one 1/8 finger each, which their level asks as 0.77 of a finger, so no lower level changes a size, and M5 is already 1.7 mV short at the ssm40_1v08 crossing (node b at 0.187 V), so the search stops at the committed level 0.365 (``trisub size`` at 6bcb397).

Three attempts give the top mirror room to move, each a whole sizer run at 69fae50 (before the level variable, with the gm/ID targets that the levels replaced) followed by the loop and ac benches. Margins are in mV, the worst over the lock corners and crossings unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - M7C, M8C at fs27
     - M7C, M8C at ff85_1v08
     - M7, M8
     - M6
     - M5
     - Outcome
   * - 1/8 unit at 10 S/A (kept)
     - -35.8, -30.0
     - -90.5, -87.6
     - -24.9
     - +98.8 (ssm40_1v08)
     - -1.3
     - converged; gain 95.5 dB at ff85_1v08
   * - Longer unit, 1/16 at 8.4 S/A
     - +41.4, +45.1
     - -20.9, -19.5
     - -73.4
     - +9.8 (ssm40_1v08)
     - -98.2
     - M5 in triode, and the sizer did not converge in 10 passes (M5 and M6 widened to 44 fingers and still growing)
   * - Longer unit, 1/20 at 7.4 S/A
     - +83.4, +81.2
     - +27.7, +18.7
     - -91.4
     - -86.9 (sf27_1v08)
     - -108.5
     - the cascodes hold, but M5 and M6 are in triode and the loop ran away (M5 and M6 at 1679 fingers, C_c at 31.6 pF)
   * - Narrower unit, 0.42/8 with the cascodes at 0.42 um
     - -116.2, -96.5
     - -130.2, -122.8
     - +5.3
     - -90.9 (sf27_1v08)
     - -108.4
     - the V_CP stack narrows with the top mirror, so M7 and M8 take all the extra V_SG; stopped in pass 9
   * - 1/8 unit, V_CP stack at L = 2 um
     - +64.7, +69.2
     - +3.1, +6.6
     - -114.8 (ss85_1v08)
     - +98.8
     - -19.9
     - converged; the cascodes hold at every corner, but M7 and M8 miss at all 19 and the gain at ssm40_1v08 falls from 93.0 dB to 89.4 dB

Node b, not node A, is the tighter bound. M7 carries up to 204 nA in its one finger at the ssm40_1v08 crossing while M9 carries 59 nA a finger, so V_SG7 (0.893 V) stands 121 mV above V_SG9 (0.772 V) there, and node b sits at 0.187 V. A longer unit gives the cascodes their room at fs27 from 8.4 S/A and at ff85_1v08 from about 7.4 S/A, but by then node b leaves M5 in triode, and the sizer's sink correction widens M5 and M6 without end. Moving the V_CP stack's share instead only trades the cascodes' shortfall for M7's and M8's, because no split changes V_SG9 itself (83 mV short at ff85_1v08 in every run). The M5 figures of the attempts take M5's body bias at isink1, which the sizer's own check leaves out (1.7 mV short at ssm40_1v08 against 1.3 mV here). No attempt holds both the cascodes and the room under them, so the 1/8 unit and the stack at L = 20 um are kept, with the shortfalls listed in ``signoff/pending``. The figures come from the records of a study outside the project's commands (its margin script reads the sizer's last operating point), whose non-converged runs are the trend of an unfinished loop and not sized designs.

Three of these units were also run through the sizer's level search at 548ff0c, before M5 was part of its bound. The 1/20 unit converged at level 0.365 with M7C and M8C 75.8 mV short at ff85_1v08, the 0.42/8 unit at levels 0.365 and 0.310 with them 151.0 mV and 147.9 mV short at fs27, and the 1/20 unit with the V_CP stack at L = 8 um at level 0.365 with them 19.2 mV short at ff85_1v08 and M6 79.4 mV clear at ssm40_1v08, the best of all runs that converged. Each then failed at the step that put M7 at one finger, where node b fell onto the sinks (V(b) - V(isink1) of 0 mV at ss85_1v08, sf27_1v08 and ssm40_1v08 in the 0.42/8 run) and the sink correction widened M5 and M6 until C_c needed a plate over 100 um or the gain slope failed its check at fs27_1v20. The benches on the last converged pass of the best run (the model's C_c of 5.90 pF, not a loop-deck point) gave 62.1 deg at ffm40_1v08, 55.7 deg at the ss85_1v08 low-passives crossing and 42.3 kHz at ss85_1v32. The search now bounds each level by M5's room as well as M6's, and a level at which the loop fails ends it, with the levels before it kept (``tests/test_top_level.py``).

Earlier configurations on the first core stand as they were recorded. A pfet_01v8 top mirror and M9 gave V_SG9 of 0.86 V to 1.12 V, which left node A at 0.03 V to 0.22 V at 1.08 V, and the core without M7C and M8C lost about 20 dB of gain (83.9 dB at sf27_1v08).

Hand-over and offset
--------------------

The hand-over midpoint moves from 0.40 V (ssm40_1v08) to 0.88 V (ss85_1v32), and at fs27_1v32 the switch carries only a part of the tail at the top of the sine. The offset step across the hand-over has a Pelgrom 3 sigma of 9.0 mV to 13.7 mV against the 0.79 mV to 1.21 mV that the THD row allows at each corner's own midpoint (cases S3 and C4). One finger of the top mirror, 8 um^2 a device, sets most of it, and the pairs and sinks add about 1.2 mV of sigma by the same estimate. The step is a listed miss.

The tail fault
--------------

The fault ``tail_four_times_wider`` gives MTP four times its width. Sign-off catches it at sf27_1v08 alone, at 1549.5 nA against 1500 nA (signoff run at b640148), and the faults check of the sign-off report names the item that caught it. At the other 14 corners the faulted copy draws 750.4 nA to 1347.4 nA at VDD/2.

The table gives the split at each corner from the follower's operating point at VDD/2, from a patched copy of the committed tables (currents in nA).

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
     - 788.4
     - 1114.1
     - 536.5
     - 171.1
     - 365.4
     - 110.1
     - 285.9
   * - tt27_1v08
     - 818.0
     - 1002.6
     - 535.2
     - 179.0
     - 356.1
     - 15.9
     - 271.6
   * - tt27_1v32
     - 787.7
     - 1129.4
     - 537.7
     - 163.5
     - 374.2
     - 110.1
     - 298.4
   * - ss85_1v20
     - 778.4
     - 1170.9
     - 562.1
     - 207.9
     - 354.2
     - 139.9
     - 288.2
   * - ss85_1v08
     - 793.8
     - 1167.1
     - 560.7
     - 214.4
     - 346.3
     - 142.7
     - 284.5
   * - ss85_1v32
     - 779.5
     - 1174.4
     - 563.4
     - 201.6
     - 361.8
     - 137.0
     - 291.9
   * - ffm40_1v20
     - 828.3
     - 750.4
     - 496.8
     - 114.5
     - 382.4
     - 0.1
     - 70.5
   * - ffm40_1v08
     - 910.4
     - 1163.5
     - 490.0
     - 232.3
     - 257.7
     - 147.7
     - 298.1
   * - ffm40_1v32
     - 804.5
     - 760.8
     - 498.0
     - 103.6
     - 394.5
     - 0.1
     - 77.6
   * - sf27_1v20
     - 943.8
     - 1347.4
     - 577.8
     - 342.1
     - 235.7
     - 228.6
     - 293.2
   * - sf27_1v08
     - 1026.0
     - 1549.5
     - 566.6
     - 472.5
     - 94.0
     - 311.4
     - 288.8
   * - sf27_1v32
     - 848.0
     - 799.4
     - 587.1
     - 213.9
     - 373.2
     - 0.1
     - 30.6
   * - fs27_1v20
     - 783.8
     - 1057.5
     - 494.1
     - 128.3
     - 365.8
     - 84.5
     - 295.2
   * - fs27_1v08
     - 777.5
     - 1054.3
     - 493.1
     - 136.0
     - 357.1
     - 88.4
     - 290.9
   * - fs27_1v32
     - 790.7
     - 1060.3
     - 494.9
     - 120.5
     - 374.4
     - 80.5
     - 299.6

MTP reaches only 490 nA to 587 nA instead of 800 nA, because the tail node climbs towards vdd once the sinks take all that the PMOS pair passes. At ffm40_1v20, ffm40_1v32 and sf27_1v32 the NMOS pair carries no current in the faulted copy and M9 falls to 31 nA to 78 nA, so the faulted copy draws less than the clean one there. The design was not changed to catch the fault.

The n fault
-----------

The fault ``slope_factor_doubled`` doubles n where the inversion-level rule reads it, so every level asks half its gm/ID, and its build runs ``trisub size`` again on the copy with the tables of the build. The architecture expected the design to survive with GBW at 0.5 to 0.9 of its value. It does not reach a design at all. Both pairs and M7C and M8C fall to one finger (from 22, 10 and 40), MSA and MSB to 3 and 2 and M9 to 2, while the mirror network's V_CP diode keeps its density for 40 cascode fingers. The second pass's operating point then puts the follower's output at the rail at sf27_1v08 (1.026 V, node b at 28 mV) and at the ssm40_1v08 crossing (1.028 V), 90 mV off VDD/2 at sf27_1v20 and 16 mV to 18 mV off at tt27_1v08, ss85_1v08 and ffm40_1v08, while it follows at the other corners. The model at sf27_1v08 then has a DC gain of 8.1e-5, and the sizer stops with that error.

Sign-off counts a build that fails as no catch, so the entry that must fail spec:gbw survives (signoff run at 6080e7d), and it stands in ``signoff/pending`` with this analysis. The second entry, ``slope_factor_doubled_refused``, applies the same patch and runs the sizer as its command, which passes on a clean copy and fails on the patched one with ``never crosses unity``, and sign-off passes it. The design was not changed to let the faulted build finish. The figures of the second pass come from ``trisub size`` with the patch applied in a clone of 6bcb397 (the operating point that it leaves in ``build/sizing/op``), which stopped with the same error as sign-off's build.

Caveats
-------

- ngspice-45 ignores a resistor model's tc1 where the resistance is an expression of node voltages, as it is in the kit's xhigh poly body. R_c therefore does not change with temperature in any simulation of the project or of sign-off, while the kit's tc1 of about -2.5e-3/K would take it some 14 % lower at 85 C. The phase-margin prediction follows the simulator.
- C_tail sums the source capacitances of the pair and the switch and MTP's drain. The n-well of the PMOS pair, tied to the tail node, is not in the schematic and so not in C_tail.
- The op bench reads the output-stage current from M10's operating point, which holds only on the schematic netlist. The layout issue must measure it another way before sign-off runs on the extracted netlist.
- The input sweep is a 10 V/s ramp in a transient, because a DC sweep settled on solutions with R_c's inner node at about -1e14 V at some points. The ramp's displacement current through the load and C_c is about 0.13 nA.
- The operating point of every follower deck (the sizer's op deck, and the op, ac and loop benches) starts with ``.nodeset v(out)={vdd/2}``. Without it, gmin stepping converged at some R_c lengths to a false state with node A at -0.87 V and R_c's inner node near 7e14 V, which the sizer met at tt27_1v08 with R_c at 50.21 um and the loop-deck search at sf27_1v08 with R_c at 86.79 um. The same decks with the nodeset give node A at 0.509 V and 0.372 V there, as the op bench does at those corners.

Review findings
---------------

The labels on this page are findings of the Design review. The letter gives the part of the review, and the table gives the section of the Design review that holds each finding. M5 and M8 are also device names, and they mean a finding only where the word finding stands before them.

.. list-table::
   :header-rows: 1

   * - Label
     - Section of the Design review
     - Finding
   * - O1
     - First review (ordinary operation)
     - Node A sits at VDD - V_SG9, so M8 and M8C share too little voltage, and the sizer must hold V_SG9 above both saturation voltages plus 50 mV.
   * - F1
     - Feasibility of the whole OTA
     - A 1:1 tail mirror fails the THD row, so MSB/MSA is set for equal gm on both sides of the hand-over.
   * - F3
     - Feasibility of the whole OTA
     - The V_SG9 rule of O1 cannot be held at fs27_1v08, so the sizer reports the shortfall and tries a pfet_01v8 top mirror and M9 before it accepts it.
   * - M5
     - Review of the mirror network as built
     - M10 copies V_BN at another V_DS than MB3, so the sizer sizes M10 on its operating-point current.
   * - M8
     - Review of the mirror network as built
     - MSR's bulk sits at vdd while the pair's well sits on its source, and the difference is stated.
   * - S3
     - Second review (cases from reading the plan)
     - The follower's offset steps from the PMOS pair's to the NMOS pair's across the hand-over inside the THD sine, so the sizer computes a limit on the step and estimates its 3 sigma.
   * - C4
     - Review of the changed plan
     - The limit of S3 is computed at each corner's own hand-over midpoint instead of a centred one.
   * - T1
     - Review of the sized core
     - The prediction left out the fold nodes and the follower's input, and predicted phase margin 10 % to 23 % high, so the model carries them.
   * - T3
     - Review of the sized core
     - Phase margin failed at the ff85_1v08 and ss85_1v08 low-passives crossings, so the sizer's target must hold on the loop bench at every corner and crossing.
   * - V2
     - Review of the changed plan after the sized core
     - A larger C_c costs GBW and R_c is bounded from above, so the window between GBW and phase margin is narrow.
   * - V3
     - Review of the changed plan after the sized core
     - A cascode's gate-to-well capacitance lies between two AC grounds, so the fold nodes take each device's own terms.
