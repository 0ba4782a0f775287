gm/ID tables
============

The sizer reads every transistor from gm/ID tables, so that a device is sized at the bias it really has and at the corner that binds it. The tables hold nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at the five process corners of the specification and at the two temperatures of the crossings. They are built by ngspice from the kit's combined library, in the same form and with the same ``.spiceinit`` as every other simulation of the project and as sign-off. A value that you read from a table is therefore the value that a fresh operating point of the same finger gives.

What the tables hold
--------------------

Each table is one device at one corner and temperature. Every finger is a single instance written as the schematic writes it (W = unit finger, nf = 1, the kit symbol's junction areas), because a device written with nf takes another model bin at the process corners (Design review, finding O6). For a multi-finger device, multiply the table's finger by the finger count.

.. list-table::
   :header-rows: 1

   * - Axis
     - nfet_01v8_lvt
     - pfet_01v8_lvt
     - nfet_03v3_nvt
   * - W (um)
     - 0.42, 1, 3, 5, 7
     - 0.42, 0.55, 1, 3, 5, 7
     - 0.42, 0.7, 1, 4
   * - L (um)
     - 0.35, 0.5, 1, 1.5, 2, 4, 8, 20
     - 0.35, 0.5, 1, 1.5, 2, 4, 8, 20
     - 0.5, 0.6, 0.9
   * - V_SB (V)
     - 0 to 0.6 in 0.1 V steps
     - 0
     - 0 to 0.6 in 0.1 V steps
   * - V_GS (V)
     - 0 to 0.9 in 10 mV, then to 1.35 in 50 mV
     - -0.2 to 0.7 in 10 mV, then to 1.15 in 50 mV
     - -0.6 to 0.3 in 10 mV, then to 0.75 in 50 mV
   * - V_DS (V)
     - 0.01 to 0.2 in 10 mV, 0.25 to 0.6 in 50 mV, 0.7 to 1.4 in 100 mV
     - as nfet_01v8_lvt
     - as nfet_01v8_lvt

The widths are the bin edges of each device's model file, where the micro-binned models were characterised. Both LVT devices take the length edges of pfet_01v8_lvt, which include those of nfet_01v8_lvt from 0.5 um up. The native device's last length bin ends at 0.908 um, so its longest table length is 0.9 um. For the PMOS the axes are V_SG and V_SD. Its V_SG range starts at -0.2 V, and the native device's V_GS range at -0.6 V, because both still conduct at a gate voltage of zero. The corners are tt 27 C, ss 85 C, ff -40 C, sf 27 C, fs 27 C, ss -40 C and ff 85 C, named tt27, ss85, ffm40, sf27, fs27, ssm40 and ff85.

Each point holds the device's own operating-point vectors: id, gm, gds, gmbs, cgg, cgs, cgd, cdb, csb, vth and vdsat. ngspice reports id, vth and vdsat as positive magnitudes for both device types, and the capacitances as the entries of BSIM4's capacitance matrix, so cgs, cgd, cdb and csb are negative.

Building the tables
-------------------

You build the tables with ``make tables``, which builds them again only when the table code or the virtual environment changes. To rebuild them by hand, or to build a part of them, run ``trisub tables`` with the options below. One ngspice process runs for each corner. It loads the combined library once with that corner's section, holds all 412 fingers of the three devices in parallel on shared V_GS, V_DS and V_SB sources, and sweeps them in six nested DC analyses. The processes run in parallel, one run folder and one thread each, with ``set ngbehavior=hsa`` in every ``.spiceinit``. Each prints a line as it starts and as it ends (here from a run of ``trisub tables --jobs 2``):

.. code-block:: text

   [tables 08:48:13] tt27 started: 412 instances, 3600 points each
   [tables 08:48:42] tt27 ended: 412 instances, 3600 points each, 25.8 s, peak memory 423 MB

The peak memory is ngspice's own figure (the largest program size that its ``rusage`` reports).

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``--jobs N``
     - runs N corners at once (default one a core)
   * - ``--corner NAME``
     - builds one corner only, repeatable
   * - ``--out DIR``
     - writes the tables to DIR instead of ``build/tables``
   * - ``--plot``
     - draws the PNGs of this document from the built tables
   * - ``--summary``
     - writes ``doc/tables_summary.txt`` from the built tables and fresh operating points
   * - ``--benchmark``
     - times the whole set and writes ``doc/tables_benchmark.txt``
   * - ``--slice``
     - writes the small test slice into ``tests/cases/tables``

You get one compressed numpy file ``build/tables/DEVICE_CORNER.npz`` for each table (about 40 MB for nfet_01v8_lvt). Besides its axes and data it holds the model file and section, ngspice's version and the ``.spiceinit`` it was built with. A table built without ``ngbehavior=hsa`` is refused when it is read. The decks and ngspice logs stay in ``build/tables/runs/CORNER``. Tables are never committed, except the slice in ``tests/cases/tables`` (nfet_01v8_lvt at tt27, W 1 um, L 1 and 8 um, a coarse grid), which is committed with the command that made it.

Looking a value up
------------------

To read a value, call ``trisub.gmid.table.lookup``. You give it a device, corner, temperature, L, W, V_DS and V_SB, and either a gm/ID or a V_GS, and it returns every quantity of one finger:

.. code-block:: python

   from trisub.gmid import table

   point = table.lookup("nfet_01v8_lvt", "tt", 27, l=8, w=1, vds=0.15, vsb=0.1, gm_id=20)
   print(point.vgs, point["id"], point.id_w, point["gm"], point["gds"], point["vdsat"], point.interpolated_l)

This prints V_GS 0.4942 V, I_D 54.69 nA, I_D/W 54.69 nA/um, gm 1.094 uA/V, gds 20.01 nS, vdsat 72.2 mV and ``False``. The lookup interpolates between the table's V_DS and V_SB values, on a log scale for id, gm, gds and gmbs, and along V_GS in the same way. A gm/ID is found on the strong-inversion side of the curve's maximum. For the whole curve against V_GS, call ``Table.curve(l, w, vds, vsb)`` on a table object, which gives ``at_gm_id``, ``at_vgs``, ``maximum`` and ``slope_factor``.

Anything outside the table gives an error, never a clamped value:

.. list-table::
   :header-rows: 1

   * - Input
     - Result
   * - L under the device's least (0.35 um for the LVT devices, 0.5 um for nfet_03v3_nvt) or above 20 um
     - error
   * - L between two table lengths
     - interpolated on log L, and ``interpolated_l`` is set
   * - W that is not a table width
     - error
   * - V_DS or V_SB outside its sweep (V_SB other than 0 for the PMOS)
     - error
   * - gm/ID above the curve's weak-inversion maximum, or under the least the curve reaches
     - error
   * - a point whose gm/ID exceeds 1/U_T
     - error, because it is not physical
   * - a missing, truncated or garbled table, axes that do not fit the data, an unknown device or corner
     - error

Slope factor
------------

The slope factor is read from the tables as n = 1 / (U_T max(gm/ID)) for one curve, where the maximum is taken over the physical points. A curve that holds points above 1/U_T gives no n. The values below are at W = 1 um, V_DS = 0.6 V and V_SB = 0, from ``doc/tables_summary.txt`` (written by ``trisub tables --summary`` from the tables of the build recorded in that file).

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - tt27
     - ss85
     - ffm40
     - sf27
     - fs27
     - ssm40
     - ff85
   * - nfet_01v8_lvt
     - 2
     - 1.211
     - 1.214
     - 1.210
     - 1.212
     - 1.211
     - 1.211
     - 1.216
   * - nfet_01v8_lvt
     - 8
     - 1.269
     - 1.277
     - 1.264
     - 1.270
     - 1.269
     - 1.272
     - 1.272
   * - pfet_01v8_lvt
     - 2
     - 1.409
     - 1.411
     - 1.408
     - 1.408
     - 1.422
     - 1.408
     - 1.437
   * - pfet_01v8_lvt
     - 8
     - 1.409
     - 1.411
     - 1.408
     - 1.408
     - 1.419
     - 1.408
     - 1.434
   * - nfet_03v3_nvt
     - 0.6
     - 1.135
     - 1.135
     - 1.134
     - 1.135
     - 1.134
     - 1.134
     - 1.135

The summary file gives every length. Note that n is not monotonic in L. nfet_01v8_lvt gives 1.211 at L = 2 um and 1.269 at 4 um, because the two lengths fall in different model bins. The maximum of gm/ID lies at the lowest V_GS of nearly every curve, on the weak-inversion plateau. At fs27 and ff85, 9 and 13 of the 48 pfet_01v8_lvt curves (the short and leaky ones) still rise by more than 2 % over their lowest 50 mV, so their n is an upper bound. n was checked against a second route, the sub-threshold slope from two fresh points of I_D 10 mV apart (nfet_01v8_lvt, W 1 um, L 8 um, V_DS 0.6 V, tt27): 1.2695 from the two points against 1.2693 from the table.

Points above 1/U_T
------------------

A gm/ID above 1/U_T means n < 1, which no device can have. The tables hold no such point for nfet_01v8_lvt or pfet_01v8_lvt at any corner. nfet_03v3_nvt has them at its W = 0.42 um, L = 0.9 um size in deep weak inversion at five corners (9216 of 302400 points at tt27, 12329 at ss85, 6768 at sf27, 11520 at fs27 and 15876 at ssm40, none at ffm40 and ff85). The lookup refuses every such point, so neither you nor the sizer can design on them.

Accuracy
--------

The lookup was held against fresh single-device operating points of ngspice at 22 points off the table's grid in V_GS, V_DS and V_SB, eight for each LVT device and six for the native device, each device at two corners. Each point is a separate device with its own sources, in one deck a corner. The test limits are 2 % for id and gm and 5 % for gds. Every point is within them. The largest errors are 0.21 % in id, 0.25 % in gm and 0.84 % in gds (``doc/tables_summary.txt`` lists each point).

At a length between the table's, the lookup interpolates on log L and flags the point. Four such points were held to the same limits. Three are within them, and nfet_01v8_lvt at L = 3 um misses (id -2.38 %, gm -2.01 % at tt27, W 1 um, V_GS 0.3 V, V_DS 0.3 V), because 3 um lies between the model bins that start at 2 um and 4 um. That point stands as a listed miss in the tests. Size a device at a table length wherever you can, and treat a flagged point as an estimate.

A 16-finger pfet_01v8_lvt written as the schematic writes it (W = 1 um, nf = 1, m = 16) at ss85 carries exactly 16 times the table's finger (within 0.001 %). The same width written as W = 16 um, nf = 16 carries a different current there, which ``tests/test_tables.py`` shows, so the comparison can tell the two forms apart.

Plots
-----

Each plot gives gm/ID against I_D/W and gm/gds against gm/ID for every table length at tt27, W = 1 um, V_DS = 0.6 V and V_SB = 0. You draw them again from the built tables with ``trisub tables --plot``. Note that pfet_01v8_lvt has nearly the same gm/gds at L = 8 um and 20 um (444 and 446 at V_SG = 0.2 V), so the 20 um curve covers the 8 um one.

.. image:: tables_nfet_01v8_lvt.png

.. image:: tables_pfet_01v8_lvt.png

.. image:: tables_nfet_03v3_nvt.png

Benchmark
---------

``trisub tables --benchmark`` builds the whole set with one worker a core and with two workers, then times five single operating points, each in its own ngspice process with its own model load. It writes ``doc/tables_benchmark.txt``. The recorded run, on a machine with 8 cores, gave these figures:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - whole set, 8 workers
     - 48.3 s
   * - whole set, 2 workers
     - 146.3 s
   * - ngspice time per instance and point, 2 workers
     - 23.5 us
   * - one operating point in its own process
     - 4.22 s on average over five
   * - ratio of the two
     - 1.8e5

In the recorded run a corner took 30 s to 40 s of ngspice time with two workers and 38 s to 45 s with eight, of which about 3.6 s is the model load, and its tables take about 4 s more to read and compress. With two workers the seven corners run in four rounds. The same build with two workers took 114.4 s in an earlier run (``trisub tables --jobs 2``) on the same machine, so the machine's speed varied by about a quarter between runs. The goal of the whole set in under two minutes on two cores was therefore met in one run and missed in the recorded one. No 2-core machine was tried.
