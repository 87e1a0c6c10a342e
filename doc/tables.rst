Device tables
=============

The sizing step reads the PDK's transistors as data. ``artrim tables`` sweeps
nfet_01v8 and pfet_01v8 with batch ngspice at every corner of ``spec.toml``
and writes one gm/ID table per device and corner. You read the tables through
pygmid's lookup, in ratios (gm/ID, ID/W, gds/ID, gmb/gm) that hold for any
width.

The body-effect table matters most in this design. The trim works through
gmb/gm of the trimmed pfet_01v8 at a small reverse body bias, so the tables
reach down to 20 mV steps of body bias.

Building the tables
-------------------

Run ``make tables`` from the repository root. It calls ``python -m artrim tables``, which starts one
ngspice process for each device, corner and length, 80 runs in all. Each run
loads the corner's continuous models once, from the cards that
``artrim.models`` writes, uses one thread and works in its own folder under
``build/tables/runs/``, where its deck and log stay. The runs go side by side
on every core that the process may use, and ``--jobs N`` sets another number.
The command prints a line as each run finishes. When all runs are done, it
builds the ten tables, deletes the raw files and checks every table.

A run that fails stops the command with the name of the run and its log. So
does a raw file that lacks a sweep, a point of the grid, or a vector, and a
sweep that ran at another body bias than the one asked for.

To check the tables already built without sweeping again, run
``python -m artrim tables --check-only``.

What a table holds
------------------

Each table is a MATLAB file in pygmid's format,
``build/tables/DEVICE_CORNER.mat``, for example
``build/tables/pfet_01v8_tt.mat``. Its first line of text names its generator.
All voltages and currents are magnitudes, so that a pfet reads like an nfet.
VSB is the reverse body bias, body below source for the nfet and body above
source for the pfet.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Axis
     - Values
   * - L
     - 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, the edges of the PDK's length
       bins, so that a lookup between two lengths stays inside one bin
   * - VGS
     - 0 V to 1.98 V in 20 mV steps
   * - VDS
     - 0 V to 1.98 V in 20 mV steps
   * - VSB
     - 0, 20, 40, 60, 80, 100, 150, 200, 300, 400, 500 and 600 mV

The swept device has one finger of W = 10 um, as in the input pair, with the
PDK's default junction areas. The temperature is the corner's, 27 C. The PDK
also bins its models by finger width, and 10 um lies in the widest bin, 7 um
and more. A narrower finger, such as a 1 um switch of a pass-gate tree, falls in
another bin, where the ratios of these tables are only a first guess.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Field
     - Content
   * - ID
     - drain current in A
   * - GM, GMB, GDS
     - transconductance, body transconductance and output conductance in S
   * - VT
     - threshold voltage in V
   * - CGG
     - gate capacitance in F, ngspice's intrinsic cgg plus both overlaps
       (cgso and cgdo)
   * - CGS, CGD
     - gate-source and gate-drain capacitance in F, each with its overlap
   * - CDD
     - drain capacitance in F, the intrinsic cdd plus the gate-drain overlap
       and the drain junction (capbd)

ngspice reports cgg, cgs and cgd without the overlap capacitances, which AC
analysis adds. The table adds them back, so that CGG and CDD equal what an AC
analysis of the same device shows.

Reading a table
---------------

Load a table with ``artrim.lookup.load`` and look up as in pygmid. The first
keyword is the variable, VGS or a ratio, and L, VDS and VSB must be given::

    from artrim import lookup, spec

    specification = spec.load_spec("spec.toml")
    table = lookup.load("build/tables", "pfet_01v8", "tt", specification)
    table.look_up("GMB_GM", ID_W=3.5e-6 / 40, L=1, VDS=0.8, VSB=0.06)

pygmid extrapolates without warning outside its grid. artrim refuses such a
lookup instead. An L, VGS, VDS or VSB outside the table's axes, or a gm/ID or
ID/W that the device does not reach over VGS at the given bias, raises
``TableError`` with the value and the range. So do a missing table, a file that
is not a table, a table that lacks a field or holds a value that is not finite,
an unknown device and a corner that ``spec.toml`` does not name.

Checks
------

After the sweep the tool checks every table and fails on a breach.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Condition
   * - Body effect
     - gmb/gm of pfet_01v8 at 3.5 uA in a 40/1 device, VSD 0.8 V, at 20, 40,
       60, 80 and 100 mV of reverse body bias is positive, between 0.15 and
       0.35, and falls at each step
   * - Weak inversion
     - gm/ID in saturation (VDS of 0.1 V or more, ID/W of 1 pA/um or more)
       stays below 1/UT, the ceiling of a slope factor of one

The tool also prints each table's largest gm/ID, its place and the slope
factor n that it implies, beside the bound 1/(n UT) of 32.2 /V at n = 1.2.

Results
-------

The figures below come from ``make tables`` in ``.ci/run`` on a clean clone at
commit 38d295f, on 8 cores. The same step in ``.ci/run`` at commit bb22b81
printed the same values.

.. list-table:: gmb/gm of pfet_01v8 at 3.5 uA in 40/1, VSD 0.8 V
   :header-rows: 1

   * - Corner
     - 20 mV
     - 40 mV
     - 60 mV
     - 80 mV
     - 100 mV
   * - tt
     - 0.2738
     - 0.2704
     - 0.2671
     - 0.2639
     - 0.2608
   * - ss
     - 0.2737
     - 0.2703
     - 0.2670
     - 0.2638
     - 0.2608
   * - ff
     - 0.2738
     - 0.2704
     - 0.2671
     - 0.2639
     - 0.2608
   * - sf
     - 0.2742
     - 0.2708
     - 0.2675
     - 0.2643
     - 0.2612
   * - fs
     - 0.2733
     - 0.2699
     - 0.2666
     - 0.2634
     - 0.2603

.. list-table:: Largest gm/ID in saturation
   :header-rows: 1

   * - Device
     - tt
     - ss
     - ff
     - sf
     - fs
   * - nfet_01v8
     - 32.79 /V
     - 30.54 /V
     - 35.94 /V
     - 32.79 /V
     - 32.79 /V
   * - pfet_01v8
     - 31.73 /V
     - 31.67 /V
     - 31.69 /V
     - 31.72 /V
     - 31.74 /V

Every pfet_01v8 table stays below 1/(n UT) at n = 1.2. The nfet_01v8 tables
exceed it at tt, ff, sf and fs, always at L = 0.15 um, the PDK's shortest
length bin. There the model's weak-inversion slope factor is 1.08 to 1.18,
against 1.32 or more at 0.18 um and longer, as recorded at commit be46956.
The table reproduces the model, because the
rise of ln(ID) between grid points gives the same gm/ID as the model's gm. Size
no nfet_01v8 at 0.15 um from its weak-inversion gm/ID without this in mind.

.. figure:: figures/pfet_01v8_tables.png

   pfet_01v8 at the five corners. Left, gm/ID against ID/W at L = 1 um,
   VSD 0.8 V and 60 mV of reverse body bias, with the input pair's bias
   marked. Right, gmb/gm against reverse body bias at the input pair's bias,
   with the trim's range shaded. ``make figures`` drew it from the tables of
   commit 38d295f.

Run time
--------

Each run loads the models once and sweeps 120,000 points. The times below
come from ``make tables`` in ``.ci/run`` on clean clones at the commits
named. At eef394d, afb8709 and bb22b81 the time is the command's own count
of the 80 runs. At 38d295f each run selected its corner's section of the
PDK's library with ``.lib``, which takes ngspice about 8 s, and with eight
runs at a time one run took 14 s to 20 s.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cores
     - Wall time of the 80 runs
   * - 8, eight runs at a time, commit 38d295f
     - 189 s
   * - 2 (``taskset -c 0,1``), two runs at a time, commit 38d295f
     - 655 s
   * - 8, eight runs at a time, commit eef394d
     - 65 s
   * - 2 (``taskset -c 0,1``), two runs at a time, commit afb8709
     - 217 s
   * - 8, eight runs at a time, commit bb22b81
     - 82 s
