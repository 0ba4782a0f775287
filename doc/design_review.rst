Design review
=============

This table restates the findings of the review of the OTA plan and of the second review of the plan, with the fix taken and the test or run that covers each one. A finding whose test belongs to a part that is not built yet says which part, and it is not covered until that part lands. Every part that is not built yet also stands in ``signoff/pending``.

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
     - Not yet covered. The fault entry comes with the sizer.
   * - R2
     - At ff -40 C with low MIM and poly and 15 % more C_A after extraction, a 60 degree design at tt gives about 54.5 degrees, under the 55 degree row.
     - Serious
     - The sizer predicts each corner and crossing with its own passives and designs for 60 degrees at the worst. A triode-MOS R_c is the fall-back.
     - Not yet covered. The loop bench at 15 corners comes with the core, the predict bench and the crossing run with the sizer.
   * - R3
     - gm1/(2 pi C_c) is the asymptote, and the unity-gain crossing lies 13 % to 29 % lower, so predicted_gbw fails when the two are compared.
     - Serious
     - The ac bench reports |A(f)| f at 1 kHz after a slope check, apart from ugf_khz. Phase margin is predicted from the full pole-zero model.
     - Partly. The small-signal model in ``trisub/sizing/prediction.py`` solves the whole network with its mirror pole and R_c C_A pole, predicts |A(f)| f at 1 kHz after the same slope check, and agrees with an ngspice AC deck of the same network within 0.00002 % in unity-gain frequency and 0.00001 degrees in phase margin (``doc/equations.rst``, ``tests/test_linear_deck.py``). The one-pole test of the ac bench comes with the core, the predict bench with the sizer.
   * - R4
     - Junction leakage and ngspice's gmin set the quasi-floating gate, which moves the output current by up to 53 times with a PMOS pseudo-resistor whose well is at vdd.
     - Serious
     - R_QFG is a PMOS pair in its own n-well at V_BN. The op bench prints V(qfg) - V_BN and runs again with gmin at 1e-15.
     - Not yet covered. The op bench and the gmin test come with the core.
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
     - Partly. The mirror sweep gives the network's own current. The supply_current row and the sizer's worst-common-mode test come with the core and the sizer.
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
     - The sizer holds V_SG9 above both saturation voltages plus 50 mV. V_CP comes from a PMOS self-cascode in ``ota_mirrors`` (MB7 over MB7T1 and MB7T2), whose drop tracks U_T.
     - Partly. The design note gives M8's drain-source voltage with the assumed cascode (about 5 U_T). The op bench check at 4 U_T and dc_gain at 15 corners come with the core.
   * - O2
     - A replica from vdd puts V_SW above the point where MTP leaves saturation, so the tail collapses before the switch conducts.
     - Serious
     - The replica's source sits at the drain of MB8, a copy of MB1 in ``ota_mirrors``.
     - Partly. The mirror sweep gives V_SW and the copy's drop. gm_cm and thd at tt27_1v08 and sf27_1v08 come with the core.
   * - O3
     - The quasi-floating-gate divider cuts gm10 to 0.67 of its value and adds about 0.33 pF at node A, so phase margin falls from 63 to 46 degrees.
     - Serious
     - gm2 = gm9 + k gm10 with k read from the operating point, and C_QFG is sized for k of at least 0.85.
     - Partly. ``second_stage_gm`` takes k from ``qfg_divider``, and ``first_stage_capacitance`` adds C_QFG in series with the QFG node to node A (``trisub/sizing/equations.py``). ``tests/test_prediction.py`` reproduces the review's 63 and 46 degrees with the small-signal model (62.8 and 46.0). The loop and predict benches come with the core and the sizer.
   * - O4
     - The vdd ramp leaves about 0.6 V on the quasi-floating gate, which leaks away in 10 ms at tt and 0.26 s at sf.
     - Moderate
     - A powerup bench reports the settling time, and a start-up switch is added if it is too long.
     - Not yet covered. The powerup bench comes with the core.
   * - O5
     - With MTP four times wider, the extra tail current flows only where the switch passes it at VDD/2, so the fault can pass.
     - Moderate
     - The sizer reports the faulted split for each corner, and a survivor stands on the list of misses.
     - Not yet covered. The fault entry comes with the core.
   * - O6
     - Without ``set ngbehavior=hsa`` a device written with nf takes the wrong model bin, and the micro-binned models move with the finger width.
     - Serious
     - Every ngspice run of the project writes a ``.spiceinit`` with ``set ngbehavior=hsa``. Every device of ``ota_mirrors`` is a number of identical unit fingers, drawn the same in schematic and layout. Even with hsa, a device written with nf takes another model bin than its single fingers at the process corners (1.09 at ss, 0.95 at ff, 1.17 at sf and 0.93 at fs for 16 fingers of pfet_01v8_lvt, in ``doc/probes/finger_corners.txt``), while the form W = unit, nf = 1, m = fingers agrees exactly. The schematic therefore writes every device in that form.
     - ``tests/test_finger_form.py`` holds the drain current of MTP from the schematic and from the extracted layout within 1 % at tt, ss, ff, sf and fs. The gm/ID tables are built from single fingers in the schematic's form with hsa (``doc/tables.rst``). ``tests/test_tables.py`` holds 16 fingers of pfet_01v8_lvt written as W = 1, nf = 1, m = 16 at ss85 to 16 times the table's finger within 0.1 %, shows that W = 16, nf = 16 differs by more than 2 % there, and holds the lookup to 22 fresh single-device operating points off the grid within 2 % in id and gm and 5 % in gds. The predict bench comes with the sizer.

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
     - Not built yet. The rule is written into the core's requirements in ``doc/core_requirements.rst``: R_QFG is biased weakly on, with a time constant of about 0.1 ms at every corner, and the core gets benches for a supply step and for recovery from output saturation.
     - Not yet covered. The benches come with the core, and the case stands in ``signoff/pending``.
   * - S2
     - The V_SW replica's source node is set by the difference of two series current sources, so about 7 % of mismatch can collapse V_SW and hand the whole tail to the NMOS pair.
     - Serious
     - Fixed in ``ota_mirrors``. MB8 is four fingers of the reference unit (50 nA) against a sink MB9 of 25 nA, so it works in triode with a small drop, and V_SW is set by the replica's width.
     - The mirror sweep's mismatch run (``trisub sweep``, 40 samples at tt and 1.08 V, in ``doc/mirrors_sweep.txt``) shows the drop and V_SW of the design and of a copy equal to its sink.
   * - S3
     - The follower's offset moves from the PMOS pair's to the NMOS pair's across the hand-over, which lies inside the THD sine. A change of 1.2 mV already breaks -60 dB, and about half of the parts exceed it.
     - Serious
     - Not built yet. The rule is written into ``doc/core_requirements.rst``: the limit on the offset change across the hand-over follows from the THD row, the pairs, sinks and top mirror are sized to it, and THD is run over mismatch samples before layout.
     - Not yet covered. The benches come with the core, and the case stands in ``signoff/pending``.
