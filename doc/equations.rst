Compensation equations and the small-signal prediction
======================================================

The sizer takes the OTA's compensation from the formulas of "Design of Low Power Sub-Threshold Two-Stage CMOS OTAs Using Different Compensation Techniques" and checks it with a small-signal model of the whole amplifier. You import the formulas from ``trisub.sizing.equations``, as plain functions that take SI units and phase margins in degrees, and the model from ``trisub.sizing.prediction``. Both refuse a value of zero, a negative value, a value that is not a number and a phase margin outside 0 to 90 degrees with an ``EquationError`` or a ``PredictionError``, so a bad input never turns into a nan or a silent number.

The formulas
------------

Each compensation scheme has a transconductance form, written with g_m1 and g_m2, and a current form, written with the stage currents I_1 and I_2 through g_m = I_D / (n v_t). For the class-A stage g_m2 is g_m9. For the class-AB stage the thesis takes g_m2 = g_m9 + g_m10, and in the current form I_2 is twice the output branch's current.

MCNR and MCPZC return a ``Miller`` pair (``cc``, ``rc``), and VBC and CBC a ``Buffered`` pair (``cc``, ``gm_buffer``), so that you read each value by its name. Both still unpack as two values.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Function
     - Result
     - Source in the thesis
   * - ``mcnr``, ``mcnr_current``
     - C_c = (g_m1/g_m2) C_L tan(Phi), R_c = 1/g_m2
     - Section 4.2, equations (39) and (43)
   * - ``mcpzc``, ``mcpzc_current``
     - C_c = (g_m1/g_m2) (tan(Phi)/2) (1 + sqrt(1 + 4 C_L / (C_A G_Nm tan(Phi)))) C_A, R_c = (C_L + C_c) / (g_m2 C_c), G_Nm = g_m1/g_m2
     - Section 4.2, equations (40) and (44), with the 1/2 of Appendix A
   * - ``vbc``, ``vbc_current``
     - C_c = sqrt((g_m1/g_m2) C_L C_A tan(Phi)), g_mVB = g_m2 C_c / C_L
     - Section 4.2, equations (41) and (45)
   * - ``cbc``, ``cbc_current``
     - C_c = sqrt((g_m1/g_m2) (omega_GBWi/omega_GBW) C_L C_A) - C_L / (2 g_m2 r_o1), with the thesis's C_AC, which equation (47) makes equal to C_A, g_mCB = tan(Phi) (omega_GBWi/omega_GBW) g_m1
     - Section 4.2, equations (42) and (46), with the second term outside the root as in Appendix A
   * - ``gbw_ratio``
     - omega_GBW/omega_GBWi = sqrt(1 + 4/tan(Phi)) - 1
     - Section 4.2, equations (42) and (46)
   * - ``first_stage_capacitance``
     - C_A = C_db6 + C_db8 + C_gg9, plus C_QFG in series with the QFG node where given
     - Section 4.2, equation (47), and Design review, finding O3
   * - ``first_stage_resistance``
     - r_o1 = 1/g_ds8
     - Section 4.2, equation (36)
   * - ``second_stage_gm``
     - g_m9, or g_m9 + k g_m10
     - Section 4.2, and Design review, finding O3
   * - ``qfg_divider``
     - k = C_QFG / (C_QFG + C_QFGnode)
     - Design review, finding O3
   * - ``gbw``
     - GBW = g_m1 / (2 pi C_c) in Hz
     - Section 5.3, equation (48)
   * - ``fom_s``, ``fom_s_ratio``, ``fom_s_current``
     - GBW C_L / g_mT, (1/2 pi) (g_m1/g_mT) (C_L/C_c), GBW C_L / I_T
     - Section 5.3, equations (49), (50) and (51)
   * - ``fom_l``, ``mean_slew``
     - SR C_L / I_T, with SR the mean of the rising and falling slew
     - Section 5.3, equation (54), and Appendix D
   * - ``fom_mcnr``, ``fom_mcpzc``, ``fom_vbc``, ``fom_cbc``
     - the FOM_S of each scheme as a function of g_m1/g_m2 or I_1/I_2, with alpha 1 for class A and 2 for class AB
     - Section 5.3, Table XVI, equations (57) to (60), with the MCPZC root in the denominator as in Appendix D

The text of the thesis's formula tables was extracted from a PDF and lost two details that its own calculation script in Appendix A keeps. The MCPZC C_c carries tan(Phi)/2, and the CBC term C_L / (2 g_m2 r_o1) is subtracted outside the square root. Without the 1/2 the MCPZC C_c doubles, and with the term inside the root the CBC C_c is not a capacitance at all. The functions follow the script, which reproduces the thesis's own numbers. In the script's form the CBC root cannot go negative for positive inputs, so ``cbc`` refuses instead a C_c at or below zero, where r_o1 is so low that the subtracted term exceeds the root.

The class-AB stage of this design drives M10's gate through C_QFG, which forms a divider with the capacitance of the quasi-floating gate. Only k of g_m10 acts, so pass ``k = qfg_divider(C_QFG, C_QFGnode)`` to ``second_stage_gm``, and pass C_QFG and the QFG node's capacitance to ``first_stage_capacitance``, which adds the two in series to node A.

The worked example
------------------

The thesis sizes its class-A and class-AB amplifiers from the operating point of its Table XIV (C_L 40 pF, Phi 60 degrees, g_m1 3.97 uA/V, g_m9 24.14 uA/V, g_m10 24.90 uA/V, C_A 323 fF, r_o1 146 MOhm, n 1.5, v_t 26 mV) and prints the results in Table XV (Section 5.2) and Table XVII (Section 5.3). ``tests/fixtures/thesis_worked_example.toml`` holds these values as printed, with Table XII's design currents and the simulated figures of Table XIX (Section 5.4). To compare every value, run::

   trisub compensation --example tests/fixtures/thesis_worked_example.toml

You get one line for each value, with its source table, class, scheme and form, the thesis's figure, the computed value or range, the difference and whether it lies within rounding. The record of that run is ``doc/equations_example.txt``, and you write it again by adding ``--out doc/equations_example.txt``. A computed value agrees when it lies within half a unit of the table's last printed digit. Table XIV's transconductances, C_A and r_o1 come from a simulation and are themselves rounded, so Table XV is computed over the whole rounding range of those five inputs. C_L, Phi, n and v_t are design constants and are taken as written. Table XVII follows from Table XII's design currents (I_1 150 nA, 1000 nA in the output branch) as written, as the thesis's script in Appendix E does.

The current form of Table XV needs currents that the thesis does not give. The comparison takes the currents at which Table XIV's n and v_t give its transconductances. M9 and M10 carry one current while their printed transconductances differ by 3 %, so the output branch is taken at their mean.

.. list-table:: Table XV, transconductance form (the current form gives the same values)
   :header-rows: 1

   * - Scheme
     - Class
     - Value
     - Thesis
     - Computed
     - Difference
     - Within rounding
   * - MCNR
     - A
     - C_c
     - 11.39 pF
     - 11.3939 pF
     - +0.03 %
     - yes
   * - MCNR
     - A
     - R_c
     - 41.43 kOhm
     - 41.425 kOhm
     - -0.01 %
     - yes
   * - MCPZC
     - A
     - C_c
     - 1.97 pF
     - 1.96495 pF
     - -0.26 %
     - yes
   * - MCPZC
     - A
     - R_c
     - 885 kOhm
     - 884.704 kOhm
     - -0.03 %
     - yes
   * - VBC
     - A
     - C_c
     - 1.92 pF
     - 1.9184 pF
     - -0.08 %
     - yes
   * - VBC
     - A
     - g_mVB
     - 1.16 uA/V
     - 1.15775 uA/V
     - -0.19 %
     - yes
   * - CBC
     - A
     - C_c
     - 1.61 pF
     - 1.60486 pF
     - -0.32 %
     - yes
   * - CBC
     - A
     - g_mCB
     - 8.39 uA/V
     - 8.3941 uA/V
     - +0.05 %
     - yes
   * - MCNR
     - AB
     - C_c
     - 5.61 pF
     - 5.60868 pF
     - -0.02 %
     - yes
   * - MCNR
     - AB
     - R_c
     - 20.39 kOhm
     - 20.3915 kOhm
     - +0.01 %
     - yes
   * - MCPZC
     - AB
     - C_c
     - 1.37 pF
     - 1.36879 pF
     - -0.09 %
     - yes
   * - MCPZC
     - AB
     - R_c
     - 616 kOhm
     - 616.289 kOhm
     - +0.05 %
     - yes
   * - VBC
     - AB
     - C_c
     - 1.35 pF
     - 1.34596 pF
     - -0.30 %
     - yes
   * - VBC
     - AB
     - g_mVB
     - 1.65 uA/V
     - 1.65014 uA/V
     - +0.01 %
     - yes
   * - CBC
     - AB
     - C_c
     - 1.13 pF
     - 1.12717 pF
     - -0.25 %
     - yes
   * - CBC
     - AB
     - g_mCB
     - 8.39 uA/V
     - 8.3941 uA/V
     - +0.05 %
     - yes

.. list-table:: Table XVII, GBW by equation (48) from the design currents
   :header-rows: 1

   * - Scheme
     - Class
     - Thesis
     - Computed
     - Difference
     - Within rounding
   * - MCNR
     - A
     - 58.90 kHz
     - 58.903 kHz
     - +0.005 %
     - yes
   * - MCPZC
     - A
     - 326.55 kHz
     - 326.546 kHz
     - -0.001 %
     - yes
   * - VBC
     - A
     - 334.11 kHz
     - 334.110 kHz
     - +0.000 %
     - yes
   * - CBC
     - A
     - 399.36 kHz
     - 399.365 kHz
     - +0.001 %
     - yes
   * - MCNR
     - AB
     - 117.81 kHz
     - 117.805 kHz
     - -0.004 %
     - yes
   * - MCPZC
     - AB
     - 464.91 kHz
     - 464.913 kHz
     - +0.001 %
     - yes
   * - VBC
     - AB
     - 472.50 kHz
     - 472.503 kHz
     - +0.001 %
     - yes
   * - CBC
     - AB
     - 564.21 kHz
     - 564.211 kHz
     - +0.000 %
     - yes

The computed values above are those at the printed inputs. Two of them, the class-A MCPZC and CBC C_c, round to 1.96 pF and 1.60 pF at exactly the printed inputs, and they lie within the table's rounding once Table XIV's own rounding is taken in. In all, 71 of the 72 values of Tables XV, XVII and XIX agree. The largest difference among them is -0.32 % (class-A CBC C_c). The whole comparison, with the three FOM_S rows of Table XVII and the figures of merit of Table XIX, is the record below.

One value cannot be recomputed. Table XVII gives FOM_S by equation (49) for the class-AB VBC as 623 MHz pF/(mA/V), while the module gives 606.78. The thesis's script in Appendix E takes g_mVB from the class-A g_m2 in the class-AB stage (0.83 uA/V), while Table XV and the expression of Table XVI take the class-AB g_m2 (1.65 uA/V). The row of Table XVII that uses the expression of Table XVI gives 607, as the module does. This value stands as a listed miss in ``tests/test_equations.py`` and as a comment line in ``signoff/pending``.

The FOM_L of equation (54) has no theoretical value in the thesis. It is compared with the four class-A amplifiers of Table XIX instead, from their printed slew rates and supply currents, and all four agree within the rounding of those figures.

.. literalinclude:: equations_example.txt
   :language: text

The prediction
--------------

The formulas assume that the second pole lies far above the unity-gain frequency. In this design it does not (Design review, finding R3), so the sizer predicts gain, bandwidth and phase margin from a linear model of the whole amplifier instead. The model is a network of four nodes:

.. list-table::
   :header-rows: 1

   * - Node
     - Elements
   * - Top mirror's gate
     - Half of the first stage's signal current, a conductance and a capacitance that set the mirror pole
   * - Node A
     - The other half of the first stage's current and the mirror's copy, r_o1 and C_A
   * - Between R_c and C_c
     - R_c from node A, C_c to the output
   * - Output
     - g_m2 v_A, r_o2 and C_L

Give g_m2 with the QFG divider and C_A with C_QFG in series with the QFG node. A ``Stage`` holds one corner's values, with the factors that turn the drawn C_c and R_c into that corner's values. ``predict`` solves the network with numpy at each frequency and returns:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``gain``
     - the DC gain, from the network at s = 0
   * - ``gbw_hz``
     - \|A(f)\| f at 1 kHz, the ac bench's definition. The slope there must lie within 1 dB of -20 dB per decade, or the prediction is refused.
   * - ``ugf_hz``
     - the first frequency at which \|A\| falls through 1
   * - ``pm_deg``
     - 180 degrees plus the phase at ``ugf_hz``, unwrapped from DC
   * - ``poles_hz``, ``zeros_hz``
     - the roots of the network, from its matrices

``solve`` finds the least drawn C_c, with R_c = (C_L + C_c) / (g_m2 C_c) at the nominal stage, whose worst phase margin over the stages given meets a target. It walks a fixed grid of C_c from 1 fF to 1 nF and bisects the first step that meets the target. A target that no C_c on the grid reaches is refused with the best margin found. This is how the sizer holds its worst corner at the target with each corner's own passives (Design review, finding R2).

To check the model against a second simulation, run ``trisub compensation --check FILE`` on a design point. It builds an ngspice AC deck of the same network from ideal controlled sources, resistors and capacitors (``trisub/sizing/linear_deck.py``), runs it under ``build/sizing/linear``, and ends with an error when the two disagree beyond the limits below. Ideal elements belong only in this test deck. At a point with values of this design (``tests/cases/prediction/design_point.toml``: g_m1 2.5 uA/V, g_m2 16 uA/V, C_A 0.3 pF, C_L 10 pF, r_o1 1 GOhm, r_o2 30 MOhm, a mirror pole at 1 MHz, and C_c and R_c from the MCPZC formula at 60 degrees), ``trisub compensation --check tests/cases/prediction/design_point.toml`` gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - ngspice
     - Difference
     - Limit
   * - DC gain
     - 121.5836 dB
     - 121.5836 dB
     - +0.0003 %
     -
   * - GBW, \|A(f)\| f at 1 kHz
     - 420.656 kHz
     - 420.656 kHz
     - -0.00001 %
     -
   * - Unity-gain frequency
     - 361.234 kHz
     - 361.234 kHz
     - -0.00002 %
     - 1 %
   * - Phase margin
     - 54.178 deg
     - 54.178 deg
     - +0.00001 deg
     - 0.5 deg

The record of that run is ``doc/equations_check.txt``, written with ``--out``. ``tests/test_linear_deck.py`` repeats the comparison at the same point, without the mirror pole and with scaled passives, and shows that a model whose mirror loses its zero at twice the mirror pole fails it.

The same run shows why the formulas alone are not enough. The MCPZC formula's 60 degrees become 54.2 degrees in the full model, because R_c C_A puts a third pole at 731 kHz, close to the unity-gain frequency, and the mirror adds its own pole. The two-pole hand formula, which leaves both out, gives 82 degrees, and equation (48) gives 422 kHz against a unity-gain crossing at 361 kHz. The solver reaches 60 degrees with C_c = 1.094 pF and R_c = 634 kOhm.

Where the poles are far apart, the model agrees with the two-pole hand formula (equations (33) to (35), with the fuller form of the second pole, g_m2 C_c / (C_A C_L + C_c (C_A + C_L))). ``tests/test_prediction.py`` holds the two within 1 % in unity-gain frequency and 0.5 degrees in phase margin at such a point, and applies two deliberate bugs to a copy of the model, a zero moved to the other half-plane and the output pole left out, each of which must fail that comparison. It also reproduces finding O3 of the Design review: 62.8 degrees with an ideal quasi-floating gate and 46.0 degrees with the divider, at the plan's values.
