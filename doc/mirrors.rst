Mirror network
==============

The cell ``ota_mirrors`` holds every current source of the OTA. A 50 nA reference, sunk from the pin ``ibias`` by the user, flows from vdd through the PMOS diode MB1. PMOS copies of MB1 feed the tail of the PMOS input pair and the bias branches, and the NMOS diode MB3 feeds the two sinks of the folded cascode. The core takes these currents and the bias voltages V_BN, V_CN, V_CP and V_SW as pins.

The sizes live in ``design/ota_mirrors.toml``. ``trisub schematic`` writes the xschem schematic from that file, and ``trisub layout`` draws the layout from the same file, so both show the same unit fingers.

Sized by the sizer
------------------

``trisub size`` now owns ``design/ota_mirrors.toml`` together with the core's sizes (``doc/core.rst``). It keeps every copy ratio and every layout row of the first cell, and takes four units from the core. The unit pu follows the top mirror's, 1/8 as before, and MB7T1 and MB7T2 move to a new unit ps, the top mirror's width at L = 20 um. Two units changed:

.. list-table::
   :header-rows: 1

   * - Unit
     - Device
     - First cell
     - Sized
     - Reason
   * - pr
     - MSR
     - pfet_01v8_lvt 5/2
     - 5/8, a finger of the PMOS pair
     - V_SW follows the pair's V_SG, and sits about 90 mV lower at tt (0.722 V against 0.809 V).
   * - pc
     - MB7
     - pfet_01v8_lvt 1/2
     - 1/20, the cascodes' width
     - V_CP leaves M8 more of V_SG9 (``doc/core.rst``).

The tables and sections below the Ports table describe the first cell, and their figures are kept as its record. ``doc/mirrors_sweep.txt`` is written again by ``trisub sweep --write`` on the sized network, over the first ranges, so its V_CP and V_SW differ from the figures under Results at tt.

The mirror bench now sweeps each output over the range that the core gives it, which the sizer reads from the follower's input sweep at the 15 corners and writes into the bench: the tail from 0.43 V to VDD - 0.13 V, and the sinks from 4.2 U_T to 6.2 U_T. Sign-off gives these errors over those ranges (commit b640148, schematic-level core, extracted ota_mirrors). The worst output is the tail's top end at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail error (%)
     - Sink error at 1.08 V, 1.20 V, 1.32 V (%)
   * - tt27
     - 3.53
     - 1.33, 1.63, 1.92
   * - ss85
     - 3.78
     - 1.39, 1.65, 1.90
   * - ffm40
     - 3.41
     - 1.73, 1.38, 1.66
   * - sf27
     - 3.69
     - 1.22, 1.30, 1.62
   * - fs27
     - 3.40
     - 1.77, 2.05, 2.33

The tail loses the same share at every supply of a corner, because the bench leaves MTP the same 0.13 V at the top. The sinks hold 2 % except at fs27_1v20 and fs27_1v32. The first ranges gave 7.73 % at worst (ss85_1v08, tail at VDD - 0.1 V). The row is a stretch row and stays missed at 3.78 % (ss85).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Nominal
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
     - supply and substrate
   * - ibias
     - input
     - 50 nA sunk
     - reference, about 0.46 V below vdd at tt
   * - itail
     - output
     - 200 nA sourced
     - tail of the PMOS input pair (MTP)
   * - isink1, isink2
     - output
     - 150 nA sunk each
     - sinks of the folded cascode (M3, M4)
   * - vbn
     - output
     - 0.41 V at tt
     - gate of the sinks, and of M10 through R_QFG
   * - vcn
     - output
     - 0.51 V at tt
     - gate of the NMOS cascodes M5 and M6
   * - vcp
     - output
     - 0.62 V at tt, 1.2 V
     - gate of the PMOS cascodes M7C and M8C
   * - vsw
     - output
     - 0.81 V at tt, 1.2 V
     - gate of the current switch MSW

Devices
-------

Every transistor is a number of identical unit fingers. Mirror devices take a long unit (L = 8 um) so that channel-length modulation stays small, and the devices that must copy a core device's V_GS take that device's finger. The schematic writes each device as one finger with m set to the finger count. Written with nf instead, a device takes another model bin at the process corners than the single fingers of the layout, by up to 17 % (``doc/probes/finger_corners.txt``).

.. list-table::
   :header-rows: 1

   * - Unit
     - Device
     - W x L of one finger
     - Used for
   * - pu
     - pfet_01v8_lvt
     - 1 um x 8 um
     - PMOS mirrors, the triode part of the V_CP generator
   * - nu
     - nfet_01v8_lvt
     - 1 um x 8 um
     - NMOS mirrors, the triode part of the V_CN generator
   * - pc
     - pfet_01v8_lvt
     - 1 um x 2 um
     - V_CP diode, the finger of the PMOS cascodes
   * - nc
     - nfet_01v8_lvt
     - 1 um x 2 um
     - V_CN diode and the V_BN cascode, the finger of the NMOS cascodes
   * - pr
     - pfet_01v8_lvt
     - 5 um x 2 um
     - V_SW replica, the finger of the PMOS input pair

.. list-table::
   :header-rows: 1

   * - Device
     - Unit x fingers
     - Current
     - Role
   * - MB1
     - pu x 4
     - 50 nA
     - reference diode
   * - MTP
     - pu x 16
     - 200 nA
     - PMOS tail
   * - MB2
     - pu x 4
     - 50 nA
     - feeds the V_BN branch
   * - MB3, MB3C
     - nu x 4, nc x 8
     - 50 nA
     - V_BN diode and its cascode (gate at V_CN)
   * - M3, M4
     - nu x 12 each
     - 150 nA each
     - folded-cascode sinks
   * - MB4
     - pu x 2
     - 25 nA
     - feeds the V_CN generator
   * - MB5, MB5T1 to MB5T4
     - nc x 1, nu x 1 each in series
     - 25 nA
     - V_CN generator (self-cascode)
   * - MB6
     - nu x 2
     - 25 nA
     - sinks the V_CP generator
   * - MB7, MB7T1, MB7T2
     - pc x 1, pu x 1 each in series
     - 25 nA
     - V_CP generator (self-cascode)
   * - MB8
     - pu x 4
     - 25 nA (50 nA in saturation)
     - copy of MB1 above the V_SW replica, in triode
   * - MSR
     - pr x 1
     - 25 nA
     - V_SW replica of the PMOS input pair
   * - MB9
     - nu x 2
     - 25 nA
     - sinks the V_SW replica

Hand calculation
----------------

**Copy ratios.** MB1 carries 12.5 nA in each of its four fingers, and every PMOS copy is a number of the same fingers, so MTP's 16 fingers give 200 nA and MB2's four give 50 nA. MB3 carries those 50 nA in four fingers of the NMOS unit, and the twelve fingers of M3 and M4 give 150 nA each. The bias branches draw 50 nA (V_BN) and 25 nA each (V_CN, V_CP, V_SW), 125 nA in all. With the reference and the tail the network draws 375 nA from vdd.

**Inversion level.** With n of about 1.3 and U_T of 25.9 mV, a square of pfet_01v8_lvt has a specific current 2 n mu C_ox U_T^2 of about 150 nA (mu C_ox of about 85 uA/V^2), so a pu finger (W/L = 1/8) at 12.5 nA works at an inversion coefficient of about 0.7, in moderate inversion. nfet_01v8_lvt has about 3.5 times the mobility, so an nu finger at 12.5 nA sits at about 0.2, in weak inversion. A weak-inversion copy holds its current within 2 % once V_DS exceeds 4 U_T (0.10 V at 27 C, 0.12 V at 85 C), and moderate inversion needs more.

**V_CN.** MB5 (W/L = 1/2) sits on four nu fingers in series (1/32) with the gates tied. In weak inversion the lower stack works in triode and its drop is U_T ln(1 + S_MB5/S_MB5T) = U_T ln 17 = 2.8 U_T, which tracks temperature as the sinks' saturation voltage does. The cascode M5 in the core (assumed eight nc fingers) then places each sink at V_CN - V_GS5, between 0.114 V and 0.148 V (4.4 U_T to 5.7 U_T) at tt as its current moves from 150 nA to 50 nA. The compliance range of the sinks is taken as 4 U_T to 6.5 U_T.

**V_BN cascode.** MB3C holds MB3's drain at the sinks' voltage, so the copy error of M3 and M4 comes only from the difference in V_DS across their range. Eight nc fingers at 50 nA put MB3's drain at 0.139 V (5.4 U_T) at tt, inside the sinks' range.

**V_CP.** MB7 (1/2) under two pu fingers in series (1/16) drops U_T ln 9 = 2.2 U_T in the triode pair, so with M8C taken as eight pc fingers, M8 keeps 0.139 V to 0.209 V (5.4 U_T to 8.1 U_T) between source and drain at tt as its current moves from 250 nA to 50 nA.

**V_SW.** MB8 is four fingers of the reference unit and could carry 50 nA, but MB9 lets it carry only 25 nA, so it works in triode with a drop of U_T ln 2 = 18 mV in weak inversion (35 mV in the sweep, in moderate inversion). Its drop changes little with mismatch, because the current ratio sits far from one. The replica MSR is one finger of the input pair's unit at 25 nA, the pair's own current density at 200 nA over eight fingers, so V_SW lies one pair V_SG and the copy's drop below vdd.

Compliance ranges
-----------------

These are the first bench's ranges, kept as the record of the first cell. The core presents these voltages to the current outputs over common mode and the 15 corners. The mirror bench sweeps each output over its range at every corner.

The bench schematic ``xschem/benches/mirror.sch`` gives each number of the bench once: the reference current as the value of its source Iref, and the copy ratios, the ranges and the nominal voltages in its control block. It takes U_T at the run's temperature from ngspice's own constants. ``trisub sweep`` and the tests read the values from the netlisted bench and U_T from ``trisub.spice.thermal_voltage``. Tests hold the bench's reference and ratios to the design table and its U_T to the Python one at three corners.

.. list-table::
   :header-rows: 1

   * - Output
     - Range
     - Nominal
     - Origin
   * - itail
     - 0.1 V to VDD - 0.1 V
     - VDD/2 + 0.25 V
     - With the common mode at 0 V the tail sits one pair V_SG above ground (0.116 V at fs in the input headroom probe). At the top the switch takes the tail while MTP keeps 0.1 V.
   * - isink1, isink2
     - 4 U_T to 6.5 U_T
     - 5 U_T
     - V_CN less the cascode's V_GS as its current moves from 50 nA to 150 nA (V_CN above)

Results at tt
-------------

These figures come from ``trisub sweep --write`` on the xschem netlist (tt, 27 C, 1.2 V), whose output is ``doc/mirrors_sweep.txt``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply current of the network, outputs at nominal
     - 382.2 nA
   * - itail at nominal
     - 199.3 nA
   * - isink1 at nominal
     - 150.7 nA
   * - V(ibias), V_BN, V_CN, V_CP, V_SW
     - 0.744 V, 0.407 V, 0.509 V, 0.622 V, 0.809 V
   * - largest sink error over 4 U_T to 6.5 U_T
     - 1.85 % at 6.5 U_T
   * - largest tail error over 0.1 V to VDD - 0.1 V
     - 6.77 % at VDD - 0.1 V
   * - largest tail error over 0.1 V to VDD - 0.2 V
     - 1.64 %

The sinks meet the 2 % copy row at tt. The tail misses it only over the last 0.1 V, where MTP has between 0.1 V and 0.2 V across it and its moderate inversion costs current.

Sign-off results
----------------

``signoff run signoff/ota.toml`` runs the mirror bench on the extracted netlist at the 15 corners. The figures below come from the logs of that run in ``.ci/run`` on a clean clone of commit be08b6b. The sinks' two errors are equal at every corner, so one column serves for both. ``worst_output`` was the tail at every corner, at VDD - 0.1 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - itail (nA)
     - isink1, isink2 (nA)
     - supply (nA)
     - tail error (%)
     - sink error (%)
   * - tt27_1v20
     - 199.3
     - 150.7
     - 382.2
     - 6.77
     - 1.87
   * - tt27_1v08
     - 198.8
     - 150.3
     - 380.0
     - 6.77
     - 1.57
   * - tt27_1v32
     - 199.7
     - 151.2
     - 384.3
     - 6.77
     - 2.17
   * - ss85_1v20
     - 199.5
     - 150.9
     - 381.3
     - 7.73
     - 1.87
   * - ss85_1v08
     - 199.0
     - 150.5
     - 379.3
     - 7.73
     - 1.61
   * - ss85_1v32
     - 199.9
     - 151.3
     - 383.1
     - 7.73
     - 2.13
   * - ffm40_1v20
     - 198.9
     - 149.9
     - 383.3
     - 5.95
     - 1.81
   * - ffm40_1v08
     - 198.3
     - 149.4
     - 380.6
     - 5.95
     - 2.16
   * - ffm40_1v32
     - 199.4
     - 150.5
     - 385.9
     - 5.95
     - 1.94
   * - sf27_1v20
     - 198.4
     - 150.2
     - 379.5
     - 6.50
     - 1.54
   * - sf27_1v08
     - 197.9
     - 149.8
     - 377.2
     - 6.50
     - 1.56
   * - sf27_1v32
     - 198.9
     - 150.7
     - 381.6
     - 6.50
     - 1.86
   * - fs27_1v20
     - 200.3
     - 151.4
     - 385.3
     - 7.24
     - 2.30
   * - fs27_1v08
     - 199.8
     - 150.9
     - 383.1
     - 7.24
     - 2.02
   * - fs27_1v32
     - 200.7
     - 151.8
     - 387.4
     - 7.24
     - 2.57

The copy row (mirror_copy, at most 2 %) is a stretch row and is missed at every corner, with 7.73 % at ss85_1v08 as its worst (the tail at 0.98 V). The sinks hold 2 % at nine of the 15 corners and reach 2.57 % at fs27_1v32, where the higher supply adds channel-length modulation in MB2 to the drain-induced barrier lowering of M3 and M4 over their range. Moving MB3's drain up with 12 or 16 fingers of MB3C trades the high-supply corners against ffm40_1v08 (2.65 % and 2.96 % there, ``trisub bench`` on the schematic), so the eight fingers were kept.

Tail copy attempts
------------------

The plain copy cannot hold 2 % down to 0.1 V across MTP. Even in deep weak inversion a copy at V_SD = 0.1 V loses e^(-V_SD/U_T) of its current, 3.8 % at 85 C, so the row is out of reach while the tail must work within 0.1 V of vdd. Three tail copies were tried in the same sweep:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tail error to VDD - 0.1 V
     - to VDD - 0.2 V
     - to VDD - 0.3 V
   * - plain copy, pu fingers (the design)
     - 6.77 %
     - 1.64 %
     - 1.64 %
   * - cascoded copy (16 pc fingers, gate 0.15 V under V(ibias))
     - 8.23 %
     - 1.96 %
     - 1.48 %
   * - plain copy with every pu device at L = 20 um
     - 11.89 %
     - 1.74 %
     - 1.07 %

The cascode eats the headroom that the switch needs and does worse at the top of the range, and the longer copy moves deeper into moderate inversion. The plain copy is kept, and the mirror_copy row stands as unmet with its figure at each corner. Because it is a stretch row, sign-off prints it as a note, and the pending list carries it as a comment line with its worst figure and this reason.

Mismatch
--------

``trisub sweep`` also runs the cell over 40 mismatch samples at tt and 1.08 V (seeds 1 to 40), with the outputs at nominal.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Mean
     - Sigma
   * - itail
     - 199.96 nA
     - 7.12 nA (3.6 %)
   * - isink1
     - 151.19 nA
     - 7.37 nA (4.9 %)
   * - isink2
     - 150.63 nA
     - 7.52 nA (5.0 %)
   * - isink1 - isink2
     - 0.55 nA
     - 2.26 nA
   * - drop across MB8
     - 34.7 mV
     - 2.4 mV

Most of the sinks' spread comes from the reference chain MB1, MB2 and MB3, which moves both sinks together and sets only the bias. The difference between the sinks, 2.26 nA (1.5 %), is what the core sees as offset, and it belongs in the core's offset budget.

With MB8 at twice its sink, V_SW lies between 0.680 V and 0.705 V over the samples. With MB8 equal to its sink, as a saturated copy would be, the drop across MB8 spreads from 159 mV to 562 mV and V_SW falls as low as 0.052 V, which would hand the whole tail to the NMOS pair at every common mode.

Layout
------

``trisub layout`` paints Magic's sky130 layers row by row, as the ``[[array]]`` entries of the design table say, and Magic writes the GDS. The top cell ``ota_mirrors`` holds one cell ``row_<array>`` for each row, a channel of vertical metal1 wires on the left that joins the rows' nets, the supply spines on the right, the n-well over the PMOS rows and the port labels on metal1. Each row cell holds one instance a finger, left to right as the pattern says: ``fing_<device>`` for a device's finger and ``dummy_<unit>`` for a dummy. A finger cell is one gate with half of the source and drain on each side, so its bounding box is centred on the gate, and ``trisub check-layout`` takes each device's centroid from those boxes.

Each row has, from the bottom: a tap strip to the row's supply with a metal1 rail, the dummies' gate contacts, the diffusion strips, the gate contacts and local-interconnect gate buses, and one metal2 track a net, which the metal1 straps of sources, drains and gates reach through via1. Two like fingers share a drain and neighbouring pairs share a source. Series devices (MB5 with MB5T1 to MB5T4, and MB7 with MB7T1 and MB7T2) are single strips whose inner nodes stay on the diffusion. Every dummy is tied to its row's supply, so LVS drops it as a shorted device. The NMOS rows lie below the PMOS rows, and short rows of one kind share a band side by side.

The cell is 255.75 um by 25.12 um (6423 um^2) with 93 fingers. The two common-centroid rows (``tail`` and ``sinks``) have their device centroids within 0 nm of each other in the layout check.
