Requirements on the core
========================

These are the rules that the first mirror network set for the core before the core existed. ``trisub size`` now sizes the core and the mirror units together and checks the rules at every corner, and ``doc/core.rst`` and ``doc/sizing.rst`` give what it chose. Where the sizer changed a rule below (the switch's width, the cascodes' fingers, MSR's and MB7's units, the sinks' ranges), those pages hold the current value and this page the first one.

Interface to the mirror network
-------------------------------

``ota_mirrors`` supplies every current and bias voltage of the core. Its outputs hold their copy ratio only over the compliance ranges below, so the core must present node voltages inside them at every corner and common mode.

.. list-table::
   :header-rows: 1

   * - Pin of ``ota_mirrors``
     - What the core must do
     - Checked by
   * - itail (200 nA)
     - Keep the tail node at most VDD - 0.1 V. MSW takes the whole tail before MTP leaves saturation.
     - op and gm_cm benches
   * - isink1, isink2 (150 nA each)
     - Keep each sink between 4 U_T and 6.5 U_T. The cascodes M5 and M6 take the finger of the V_CN generator's upper device (nfet_01v8_lvt, W = 1 um, L = 2 um), eight fingers each, so that V_CN places the sinks in that range while their current moves from 50 nA to 150 nA.
     - op bench
   * - vcn
     - Gate of M5 and M6 only.
     - op bench
   * - vcp
     - Gate of M7C and M8C, which take the finger of MB7 (pfet_01v8_lvt, W = 1 um, L = 2 um), eight fingers each. With that size M8 keeps about 5 U_T between source and drain at tt (design note).
     - op bench, V_SD of M7, M7C, M8, M8C at 4 U_T or more
   * - vsw
     - Gate of MSW. V_SW sits one input-pair V_SG and about 35 mV under vdd, so MSW must be about eight times as wide as one side of the PMOS pair (in the pair's own finger) to take the tail at a common mode about 70 mV lower than V_SW, while MTP keeps 0.1 V.
     - gm_cm and thd benches
   * - vsw (replica)
     - The PMOS input pair takes the finger of MSR (pfet_01v8_lvt, W = 5 um, L = 2 um), four fingers a side, so that MSR at 25 nA has the pair's current density at 200 nA and V_SW tracks the pair's V_SG. Another pair size moves V_SW by n U_T times the log of the density ratio.
     - gm_cm bench
   * - vbn
     - Gate of M10 through R_QFG, with M10 six times the V_BN diode MB3 in the same unit finger (nfet_01v8_lvt, W = 1 um, L = 8 um) for 300 nA.
     - op bench

Rules from the second review
----------------------------

**Supply steps and output saturation (case S1).** R_QFG must be biased weakly on, so that the quasi-floating gate returns to V_BN with a time constant of about 0.1 ms at every corner, instead of a pair of devices in cut-off that leak 0.26 pA at sf. The core gets two benches: a supply step within 1.08 V to 1.32 V with the follower settled at 1.32 V, and recovery from output saturation. Both report the time until the supply current and the output are back within their limits.

**Offset change across the hand-over (case S3).** The follower's offset moves from the PMOS pair's to the NMOS pair's as the common mode crosses the hand-over of the current switch, which lies inside the THD sine. A step dV in offset gives a second harmonic of about 0.25 dV, so the -60 dB row on a 300 mV amplitude allows at most 1.2 mV. The input pairs, the sinks and the top mirror must be sized so that the change has a 3 sigma below 1.2 mV, and THD must be run over mismatch samples before the core is laid out. Where that area is out of reach, the row stands as unmet with its best figure.
