Design review
=============

These tables restate the findings of the reviews of the OTA plan and of the sized core, with the fix taken and the test or run that covers each one. A finding whose test belongs to a part that is not built yet says which part, and it is not covered until that part lands. Every part that is not built yet also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Doubling the slope factor n halves the gm/ID target, but C_c follows and GBW stays above 60 kHz, so the fault may not fail. A finger under 0.42 um would crash ngspice instead of failing a row.
     - Serious
     - The sizer rounds W to legal fingers, and C_c follows the worst-corner phase margin. A surviving fault stands on the list of misses with its analysis. The design is not weakened to catch it.
     - Partly, and the fault survives. Each group's gm/ID is its inversion level over n U_T with n from the tables, and ``tests/test_sizing_rules.py`` holds that rule within 0.1 % to the gm/ID that n from the table curve and U_T from its constants give, which a doubled n would miss by half. A level that asks under half a finger takes one finger, the least legal width, and stands in the report's Misses. The fault ``slope_factor_doubled`` is built and run: the faulted sizer puts both pairs and M7C and M8C at one finger, the follower's output sits at the rail at sf27_1v08 and ssm40_1v08, and the sizer stops at its second pass, so no design exists to fail spec:gbw, and sign-off counts the failed build as no catch (signoff run at 6080e7d). It stands in ``signoff/pending`` with that analysis, and the entry ``slope_factor_doubled_refused`` catches the same patch through the sizer's refusal (``doc/core.rst``, The n fault).
   * - R2
     - At ff -40 C with low MIM and poly and 15 % more C_A after extraction, a 60 degree design at tt gives about 54.5 degrees, under the 55 degree row.
     - Serious
     - The sizer predicts each corner and crossing with its own passives and designs for 60 degrees at the worst. A triode-MOS R_c is the fall-back.
     - Partly. ``trisub size`` runs the loop deck at the 15 corners and four crossings, each with its own MIM and poly values, and moves C_c and R_c until every lock corner gives 60 deg and every crossing 55 deg on the schematic: 60.40 deg at ffm40_1v08 with GBW at least 78.8 kHz (signoff run at 6080e7d). The model with C_A raised by 15 % puts ffm40_1v08 at 56.70 deg after extraction and the crossings at 52.95 deg to 54.27 deg (``doc/sizing.rst``). The crossings ff85_1v08 and ffm40_1v32_highrc already fall below the row once the mirror network's extracted layout is simulated. The triode-MOS R_c was built and run, and it frees the crossings from the passive corners without lowering the least C_c (``doc/core.rst``, Triode R_c). Extraction comes with the core layout.
   * - R3
     - gm1/(2 pi C_c) is the asymptote, and the unity-gain crossing lies 13 % to 29 % lower, so predicted_gbw fails when the two are compared.
     - Serious
     - The ac bench reports ``|A(f)| f`` at 1 kHz after a slope check, apart from ugf_khz. Phase margin is predicted from the full pole-zero model.
     - Covered on the schematic. The ac bench prints ``gbw_khz`` as ``|A(f)| f`` at 1 kHz only where its slope is -20 dB/decade within 1 dB/decade, and ``ugf_khz`` apart. Networks of ideal elements at -21.1 and -20.9 dB/decade hold the slope check on both sides of its limit (``tests/test_small_signal_benches.py``). The network model predicts the same reading, and the predict bench holds it to the ac bench within 0.05 % at every corner (signoff run at df9cc38), while the unity-gain crossing lies 12 % above it at the ssm40_1v08 crossing (``make crossings``). The extracted netlist comes with the core layout.
   * - R4
     - Junction leakage and ngspice's gmin set the quasi-floating gate, which moves the output current by up to 53 times with a PMOS pseudo-resistor whose well is at vdd.
     - Serious
     - R_QFG is a PMOS pair in its own n-well at V_BN. The op bench prints V(qfg) - V_BN and runs again with gmin at 1e-15.
     - Partly. R_QFG is two PMOS devices in their own n-well at V_BN, gates at vss. The sizer holds V(qfg) - V_BN within 20 mV at every corner at gmin 1e-12 and 1e-15 (under 0.03 mV), and the op bench prints qfg_offset_mv for sign-off. The supply-step benches come with the core.
   * - R5
     - At the ss -40 C crossing neither 40/1 input pair conducts over a band of common mode, and a fixed V_SW leaves a window of 0.46 V to 0.57 V at sf and 1.08 V.
     - Serious
     - V_SW comes from a PMOS replica of the input pair. The replica is built in ``ota_mirrors`` (device MSR, one 5/2 finger at the current density of the pair).
     - Partly. The replica's level is in the mirror sweep (``doc/mirrors_sweep.txt``). The gm_cm check at sf, ff -40 C and ss -40 C comes with the core.
   * - B1
     - Rebuilding and simulating every fault takes the CI run to about 71 minutes.
     - Serious
     - Each stage of ``.ci/run`` prints its time. Fault builds remake only what their patch touches, and the gm_cm sweep and the crossings leave sign-off.
     - Covered by the stage times that every CI run prints. No fault is built yet.
   * - B2
     - The top mirror carries 300 nA - I_P + I_N, so the tt supply current is 775 nA to 1175 nA, and channel-length modulation at L = 1 um adds up to 31 %.
     - Serious
     - Every mirror device of ``ota_mirrors`` has L = 8 um, and the bias devices L = 2 um. The network draws 382 nA at tt with its outputs at nominal.
     - Partly. The sizer reads the supply current over the input sweep at every corner and holds it at 1350 nA (942 nA to 1144 nA at the worst common mode), and the op bench holds the schematic to the 1500 nA row at VDD/2 (777.5 nA to 1026.0 nA). ``tests/test_sizing_checks.py`` picks the worst common mode in both orders and fails 1350.1 nA.
   * - B3
     - A 3 sigma offset of 3 mV needs about 2400 um^2 for each input device, which moves the top mirror's pole to about 140 kHz.
     - Moderate
     - The loads are biased at low gm/ID with long L, and the Monte Carlo reports the figure. The row gates nothing.
     - Not yet covered. The mc bench comes with the core.
   * - B4
     - The plan called every probed device 40/1, but the nfet_03v3_nvt was 8/0.6 with two fingers.
     - Minor
     - The text was corrected.
     - The probe deck itself. No test is needed.
   * - O1
     - Node A sits at VDD - V_SG9, so M8 and M8C share too little voltage at fs and ss85, and dc_gain fails.
     - Serious
     - The sizer holds V_SG9 above both saturation voltages plus 50 mV. V_CP comes from a PMOS self-cascode in ``ota_mirrors`` (MB7 over MB7T1 and MB7T2, each at L = 20 um).
     - Partly, and missed. The sizer checks V_SG9 against the saturation voltages of M8 and M8C plus 50 mV at every corner: 19 mV to 32 mV short at fs27 and 83 mV at the ff85_1v08 crossing. A pfet_01v8 top mirror and dropping the top cascode were run and the choice is recorded in ``doc/core.rst`` (Top cascode headroom). The misses stand in ``signoff/pending``.
   * - O2
     - A replica from vdd puts V_SW above the point where MTP leaves saturation, so the tail collapses before the switch conducts.
     - Serious
     - The replica's source sits at the drain of MB8, a copy of MB1 in ``ota_mirrors``.
     - Partly. The mirror sweep gives V_SW and the copy's drop. gm_cm and thd at tt27_1v08 and sf27_1v08 come with the core.
   * - O3
     - The quasi-floating-gate divider cuts gm10 to 0.67 of its value and adds about 0.33 pF at node A, so phase margin falls from 63 to 46 degrees.
     - Serious
     - gm2 = gm9 + k gm10 with k read from the operating point, and C_QFG is sized for k of at least 0.85.
     - Partly. The sizer reads C_QFG's partner node from the operating point at every corner and sizes C_QFG for k of at least 0.85 at all of them (k 0.850 to 0.882), and takes both terms into gm2 and C_A. ``tests/test_operating.py`` holds C_A from the read-back to an AC reading of node A within 10 %. ``tests/test_prediction.py`` reproduces the review's 63 and 46 degrees. The loop and predict benches come with the core's benches.
   * - O4
     - The vdd ramp leaves about 0.6 V on the quasi-floating gate, which leaks away in 10 ms at tt and 0.26 s at sf.
     - Moderate
     - A powerup bench reports the settling time, and a start-up switch is added if it is too long.
     - Not yet covered. The powerup bench comes with the core.
   * - O5
     - With MTP four times wider, the extra tail current flows only where the switch passes it at VDD/2, so the fault can pass.
     - Moderate
     - The sizer reports the faulted split for each corner, and a survivor stands on the list of misses.
     - Covered. The fault ``tail_four_times_wider`` is a [[fault]] entry. Sign-off catches it at sf27_1v08 alone (1549.5 nA), and the split at the 14 corners where it survives stands in ``doc/core.rst``.
   * - O6
     - Without ``set ngbehavior=hsa`` a device written with nf takes the wrong model bin, and the micro-binned models move with the finger width.
     - Serious
     - Every ngspice run of the project writes a ``.spiceinit`` with ``set ngbehavior=hsa``. Every device of ``ota_mirrors`` is a number of identical unit fingers, drawn the same in schematic and layout. Even with hsa, a device written with nf takes another model bin than its single fingers at the process corners (1.09 at ss, 0.95 at ff, 1.17 at sf and 0.93 at fs for 16 fingers of pfet_01v8_lvt, in ``doc/probes/finger_corners.txt``), while the form W = unit, nf = 1, m = fingers agrees exactly. The schematic therefore writes every device in that form.
     - ``tests/test_finger_form.py`` holds the drain current of MTP from the schematic and from the extracted layout within 1 % at tt, ss, ff, sf and fs. The gm/ID tables are built from single fingers in the schematic's form with hsa (``doc/tables.rst``). ``tests/test_tables.py`` holds 16 fingers of pfet_01v8_lvt written as W = 1, nf = 1, m = 16 at ss85 to 16 times the table's finger within 0.1 %, shows that W = 16, nf = 16 differs by more than 2 % there, and holds the lookup to 22 fresh single-device operating points off the grid within 2 % in id and gm and 5 % in gds. The predict bench comes with the sizer.

Review of the mirror network as built
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The mirror bench swept the tail from 0.1 V to VDD - 0.1 V, while the core holds it between 0.43 V and VDD - 0.114 V, where MTP loses 3 % to 5 %.
     - Serious
     - The sizer writes the ranges that the core gives each output over every corner into the mirror bench.
     - Covered. ``trisub size`` sets the tail from 0.43 V to VDD - 0.13 V and the sinks from 4.2 U_T to 6.2 U_T, and mirror_copy is 3.40 % to 3.78 % there, always at the tail's top end (stretch row, missed). MSW is sized so that MTP keeps its own saturation voltage with the whole tail at every corner, and M5 and M6 are widened until the sinks keep theirs.
   * - M2
     - The sinks at gm/ID 21 to 28 S/A set the offset, 3.2 mV to 4.5 mV at 3 sigma alone.
     - Serious
     - The sizer owns the sinks and trades their gm/ID against area.
     - Not met. The sinks keep the first cell's unit, and the sizer's Pelgrom estimate gives the offset step across the hand-over at 9.0 mV to 13.7 mV at 3 sigma, most of it from the top mirror (``doc/core.rst``). It stands in ``signoff/pending``.
   * - M3
     - The sinks were swept from 4 U_T to 6.5 U_T, but the core holds them between 4.11 U_T and 5.93 U_T.
     - Moderate
     - As M1.
     - Covered, as M1.
   * - M4
     - V_CP from a self-cascode referenced to vdd starves M8C at fs.
     - Serious
     - V_CP follows the top mirror: MB7T1 and MB7T2 take M7's width and MB7 the cascodes', each at a length that the sizer's targets set.
     - Partly. With the stack at L = 20 um, M7 and M8 are up to 21.8 mV short at 12 of the 15 corners, and M7C and M8C up to 35.8 mV at fs27 (``doc/sizing.rst``, ``signoff/pending``). With the stack in M7's unit, M8 was up to 74 mV short (``doc/core.rst``).
   * - M5
     - M10 copies V_BN at another V_DS than MB3, so it carries 325 nA to 353 nA.
     - Moderate
     - The sizer sizes M10 on its operating-point current.
     - Covered. M10 carries 284.4 nA to 309.0 nA over the 15 corners, and the op bench prints iout_na.
   * - M6
     - The tail misses 2 % at the bottom of its range too, and 0.1 V across MTP still loses 3.7 % to 4.1 %.
     - Minor
     - MSW is sized for the tail's saturation, and the bench reports the error at both ends.
     - Partly. The switch rule holds MTP at its own saturation voltage at full hand-over at every lock corner, and the mirror bench prints the error of each output over its range. The 2 % row is missed (M1).
   * - M7
     - The ibias pin's compliance and the V_SD floors were stated at tt alone.
     - Minor
     - The sizer reports the ibias pin at every corner and holds the V_SD floors with a 3 sigma mismatch margin at ss85_1v08.
     - Partly. ``doc/sizing.rst`` gives the ibias pin at 0.40 V to 1.01 V over the corners and crossings. The margin is a Pelgrom estimate (7.5 mV), not a Monte Carlo.
   * - M8
     - MSR's bulk sits at vdd while the pair's well sits on its source.
     - Minor
     - The difference is stated.
     - Stated in ``doc/core.rst``. MSR takes the pair's unit, so V_SW follows the pair's V_SG.

Second review
-------------

These cases came from reading the plan. Each was run as far as the built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A supply step from 1.32 V to 1.08 V drags node A and, through C_QFG, the gate of M10 about 0.2 V down, so the output stage falls to a few nA and the follower loses its phase margin. The cut-off R_QFG needs tens of ms to restore the gate.
     - Serious
     - R_QFG is two PMOS devices whose gates sit at vss, so they are weakly on. The core gets benches for a supply step and for recovery from output saturation.
     - Partly. The sizer reports the time constant: 0.038 ms to 0.27 ms at tt, ss, ff and fs, but 5.0 ms at sf27 and 4.0 ms at ssm40_1v08, a listed miss. The benches come with the core's benches.
   * - S2
     - The V_SW replica's source node is set by the difference of two series current sources, so about 7 % of mismatch can collapse V_SW and hand the whole tail to the NMOS pair.
     - Serious
     - Fixed in ``ota_mirrors``. MB8 is four fingers of the reference unit (50 nA) against a sink MB9 of 25 nA, so it works in triode with a small drop, and V_SW is set by the replica's width.
     - The mirror sweep's mismatch run (``trisub sweep``, 40 samples at tt and 1.08 V, in ``doc/mirrors_sweep.txt``) shows the drop and V_SW of the design and of a copy equal to its sink.
   * - S3
     - The follower's offset moves from the PMOS pair's to the NMOS pair's across the hand-over, which lies inside the THD sine. A change of 1.2 mV already breaks -60 dB, and about half of the parts exceed it.
     - Serious
     - The sizer computes the limit on the offset step at each corner's own hand-over from the THD row, and estimates the step's 3 sigma.
     - Not met. The bound is 0.79 mV to 1.21 mV and the estimate 9.0 mV to 13.7 mV. THD over mismatch samples fails the -60 dB row in a large share of samples, and the case stands in ``signoff/pending``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A wide switch in the pair's well adds about 29 pF to the tail, which cuts the rising slew to 6 mV/us.
     - Serious
     - MSW sits in its own well at vdd, at a shorter L than the pair, and the rising slew is predicted with C_tail.
     - Partly. MSW is 19 fingers of 5/2 with its bulk at vdd. The sizer reads C_tail (0.28 pF to 1.02 pF, without the pair's n-well, which the schematic does not hold) and predicts 43.1 mV/us to 58.0 mV/us. The slew bench comes with the core's benches.
   * - C2
     - Five U_T does not saturate M8.
     - Serious
     - Each V_SD is held at the device's own 98 % saturation voltage at its largest current, from the tables.
     - Covered by the sizer's check (missed for M7 and M8, see M4). ``tests/test_sizing_rules.py`` holds the table's saturation voltage to an ngspice sweep within 10 mV (229.5 mV against 222.2 mV), and ``tests/test_sizing_checks.py`` fails a V_SD 1 mV under it.
   * - C3
     - The sink window used the probe's pair.
     - Serious
     - The window is computed for the pair as sized, at L = 8 um, with the crossing included.
     - Covered. The sizer checks MP2's V_SD against its own saturation voltage at the lowest input at every corner and crossing, and it holds.
   * - C4
     - The S3 bound assumes a centred hand-over.
     - Moderate
     - The bound is computed at each corner's own hand-over midpoint.
     - Covered by the sizer (``trisub/sizing/checks.py``, tested against an FFT of the step). The step itself is missed (S3).
   * - C5
     - The tail misses 2 % even at 32 times.
     - Moderate
     - MTP's V_SD is checked at full hand-over against its own saturation voltage.
     - Partly. The check holds at every lock corner. MB1 and MTP keep the first cell's 1/8 unit, so the row stays missed (M1).

Feasibility of the whole OTA
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A 1:1 tail mirror fails THD, -58.0 dB at tt.
     - Serious
     - MSB/MSA is set for equal gm on both sides of the hand-over, from the tables.
     - Partly. The sizer draws 11/16 = 0.688 against 0.690 wanted. The gm_cm and thd benches come with the core's benches.
   * - F2
     - Phase margin binds at ss85 with low passives.
     - Serious
     - The sizer predicts that crossing with its own passives, the triode-MOS R_c being the first remedy.
     - Covered on the schematic. The loop bench measured 50.7 deg at ss85_1v08 with low passives on the first core (C_c 3.27 pF). The sizer now moves C_c and R_c on the loop deck with that crossing among its targets, and ``make crossings`` gives 57.0 deg there and 55.2 deg at ff85_1v08, with C_c 3.155 pF and R_c 0.685 MOhm, while GBW holds at every corner (at 6080e7d). The triode-MOS R_c lifts the ss85_1v08 low-passives crossing by 0.5 deg at 3.7 pF and is not taken (``doc/core.rst``, Triode R_c). ngspice ignores the poly's temperature coefficient (``doc/core.rst``).
   * - F3
     - The strict V_SG9 rule cannot be held at fs27_1v08.
     - Moderate
     - Long cascodes. The sizer reports the shortfall and tries a pfet_01v8 top mirror and M9 before it accepts it.
     - Covered by the record in ``doc/core.rst`` (Top cascode headroom): the shortfall is 32 mV at fs27_1v08, and the gain on the ac bench is still 100.9 dB there (signoff run at 6080e7d). The sizer now lowers the top mirror's level for the cascodes, which cannot act with M7 at one 1/8 finger, and a longer unit, a narrower one and a shorter V_CP stack were run without a point that holds the cascodes and node b's room together. The pfet_01v8 top mirror left node A at 0.03 V to 0.22 V on the first core, and dropping the cascode cost about 20 dB.

Review of the sized core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Predicted phase margin is 10 % to 23 % above the loop bench, because the model has only node b and not the fold nodes or the follower's input.
     - Serious
     - The model carries the fold nodes and the top mirror's node with each device's own capacitances, and the loop case loads the output with the follower's input.
     - Covered on the schematic. The model holds the 20 transistors of the signal path and the tails with their whole capacitance matrices, the QFG's coupling and return, and for the loop the capacitance that inn draws. The predict bench holds it to the loop bench within 2.47 % at the 15 corners (signoff run at 6080e7d) and 3.48 % at the crossings (``make crossings`` at 6080e7d), with R_c at 1.5 times its MCPZC value, and within 0.96 % and 1.28 % at the MCPZC R_c of df9cc38. An ngspice network of ideal elements holds the model within 0.001 deg, and a copy without the fold node p2 fails that check (``tests/test_linear_deck.py``). The extracted netlist comes with the core layout.
   * - T2
     - Long cascodes put the fold poles near the crossing (withdrawn after V3).
     - Withdrawn
     - The long cascodes stay, because most of their gate capacitance lies between vcp and the well, both AC grounds.
     - Covered by the model, which takes every device's whole capacitance matrix with the bias lines as AC grounds, so a cascode's gate-to-well capacitance stands on no node, and by the predict bench, which holds it to the loop bench within 2.47 % at the 15 corners (signoff run at 6080e7d). M7C and M8C keep L = 8 um.
   * - T3
     - Phase margin is 49.4 deg at the ff85_1v08 crossing and 50.7 deg at ss85_1v08 with low passives, and ffm40_1v08 keeps 1.9 deg before extraction.
     - Serious
     - The sizer's target holds on the loop bench at the 15 corners and four crossings, with at least 60 deg at the worst lock corner on the schematic.
     - Covered on the schematic. ``trisub size`` moves C_c and R_c on the loop and ac decks until every lock corner gives 60 deg and every crossing 55 deg (``doc/core.rst``, Compensation on the loop deck), and ``tests/test_loop_search.py`` holds a crossing at 55.01 deg and 54.99 deg, R_c's bound corner just under 55 deg, and a deck that fails to run. Sign-off's loop bench gives 60.40 deg at ffm40_1v08 (signoff run at 6080e7d), and ``make crossings`` gives 58.2 deg at ssm40_1v08, 55.2 deg at ff85_1v08, 57.0 deg at ss85_1v08 with low passives and 55.3 deg at ffm40_1v32 with high passives (at 6080e7d). Extraction comes with the core layout, and the model puts the crossings at 52.95 deg to 54.27 deg after it.

Review of the changed plan after the sized core
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V2
     - A larger top mirror costs phase margin that C_c and R_c cannot buy back, and the window between GBW at ss85 and R_c's bound at ffm40_1v32 with high passives is narrow.
     - Serious
     - The top mirror stays small, the sizer holds R_c under the bound that ffm40_1v32 with high passives sets, and the triode-MOS R_c is tried now.
     - Covered on the schematic. M7 and M8 stay at one 1/8 finger. The loop-deck search judges R_c's bound at ffm40_1v32_highrc at every point (55.33 deg at the point taken) with GBW at ss85 (78.8 kHz at ss85_1v32, signoff run at 6080e7d). The triode-MOS R_c was built and run at 19 corners and is recorded with its figures in ``doc/core.rst`` (Triode R_c). It frees the crossings but moves the least C_c by about 0.02 pF, so the poly R_c is kept.
   * - V3
     - A shorter or narrower cascode buys under 1 deg of lag, needs more saturation voltage, and the model's fold nodes must take each device's own terms.
     - Serious
     - The long cascodes stay, the model's fold nodes take each device's own capacitances with the bias lines as AC grounds, and the cascodes' headroom comes from V_SG9 with the top mirror's level as a sizing variable, bounded by node A's room for M6.
     - Partly, and missed. The model and the predict bench are as in T2. The sizer lowers the top mirror's level until M7C and M8C hold at fs27 and ff85_1v08 or M5 or M6 loses its room, but M7 and M8 sit at one finger of their 1/8 unit and M5 is already 1.7 mV short at the ssm40_1v08 crossing, so the cascodes stay 90.5 mV short at ff85_1v08 and 35.8 mV at fs27. A longer unit (1/16 and 1/20), a narrower one (0.42/8) and a shorter V_CP stack were run, and none holds both the cascodes and the room under them (``doc/core.rst``, Top cascode headroom). ``tests/test_top_level.py`` chooses between two levels in both orders. The shortfall stands in ``signoff/pending``.
