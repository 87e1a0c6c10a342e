Amplifier bufcore and its sizing
================================

bufcore is the two-stage amplifier of trimbuf. Its first stage is a folded
cascode around the input pair trimpair, and its second stage is a pfet_01v8
common-source device that sources the row current, with an nfet_01v8 sink for
its standing current. ``artrim size`` sizes it from the device tables and
predicts what ngspice will show. This page describes the circuit, how you run
the sizing and how it works, the testbenches, and how close the predictions
come.

The circuit
-----------

Every current in bufcore is a mirror of the 1 uA that the row's bias source
sinks from IBIAS. IBIAS is the gate and drain of the pfet_01v8 reference
diode, so the trim-current source of the ladder, which is drawn with the
ladder, takes its gate from IBIAS as well. Its current joins the tail current
at the pair's source S. The ladder's sizing chooses that source, as Trim
ladder trimladder and its sizing describes in its section Sizing the ladder.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - IBIAS
     - input
     - 1 uA sunk to VSS by the row's bias source
   * - INP
     - input
     - read level, 50 mV or 300 mV
   * - INN
     - input
     - inverting input, tied to OUT by the testbench or the row
   * - OUT
     - output
     - row line
   * - TAIL
     - analog
     - the input pair's common source S, where the trim current returns
   * - TRIM
     - analog
     - body of the trimmed input device MA, whose gate is INN
   * - TRIMREF
     - analog
     - body of the reference input device MB, whose gate is INP

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Devices
     - Role
   * - MREF, MTAIL, MFEEDN, MFEEDC, MFEEDO
     - pfet_01v8 sources of one 25/4 finger each per 0.5 uA, which are the
       reference diode, the tail and the feeds of three bias diodes
   * - XPAIR (trimpair)
     - the ABBA input pair, MA on INN and MB on INP
   * - MSINKA, MSINKB, MBIASN, MSINKP
     - nfet_01v8 sinks of the folded cascode in weak inversion at L = 8 um,
       their bias diode, and the sink of the pfet cascode's bias branch
   * - MCASNA, MCASNB, MBIASC
     - nfet_01v8 cascodes and their bias diode
   * - MCASPA, MCASPB, MLOADA, MLOADB, MBIASP
     - the cascoded pfet_01v8 mirror that turns the first stage into one
       output, FIRST, and its cascode's bias diode
   * - MOUT
     - pfet_01v8 output device, wide enough to source the all-LRS load at
       the 300 mV read and 1.62 V with its gate above the cascodes' headroom
   * - MSINKO, MBIASO, MDECAP
     - nfet_01v8 output sink, its bias diode, and an nfet_01v8 capacitor on
       the sink's gate
   * - RZERO, CMILLER
     - res_xhigh_po_0p35 nulling resistor and cap_mim_m3_1 Miller capacitor
       from FIRST to OUT

The output sink sits at a 50 mV drain at the 50 mV read, below its saturation
voltage. It is biased in weak inversion, where its current there is about
80 % of its current at the 300 mV read, and the sizing books the larger. In
that region the sink's gate-drain capacitance is about a third of its gate
capacitance, so OUT drags the sink's gate along above a few hundred kHz. The
extra sink current then loads OUT and halves the second stage's gain near the
loop's crossing. MDECAP holds the sink's gate with four times the sink's own
gate capacitance, which cuts that coupling to a fifth. The figures of this
paragraph were recorded at commit 912c22e.

The sizes are in ``design/sizes.toml``, a generated file. Its ``[trim]`` table
states what the ladder must give, which is the trim current, the bottom of the
coarse span above S and the span of body voltage.

Running the sizing
------------------

Run the sizing from the repository root after ``make tables``:

.. code-block:: console

   $ make size

This calls ``python -m artrim size``, which prints each optimiser step, sizes
the ladder after the amplifier, and writes ``design/sizes.toml`` and
``design/predictions.toml``. Both files are committed. The tests size the
design again into a temporary folder and hold the result equal to the
committed files, so the same ``spec.toml`` and tables always give the same
sizes.

SLSQP finds the least current near where it starts, so the tool starts it
from three fixed points and keeps the least result that meets every
constraint. The run is the same every time.

When no sizes meet every constraint, the tool writes nothing and lists, for
each constraint that it misses at the optimiser's best point, the worst case
and its value. A ``spec.toml`` that caps the quiescent current at 5 uA, for
example, ends with this report, as recorded at commit e244517::

   artrim: no sizes meet every constraint; at the optimiser's best point these bind:
     quiescent current at sf 1.8 V no_load 300 mV: 8.512 uA, needs <= 5 uA
     phase margin at ff 1.62 V all_hrs 50 mV: 54.93 deg, needs >= 63 deg
     folded current share at fs 1.98 V all_lrs 50 mV: 0.2324 , needs >= 0.25

``design/predictions.toml`` holds a ``[[point]]`` for every corner, supply of
1.62 V, 1.8 V and 1.98 V, load case and read level, with the loop gain, the
unity-gain frequency, the phase margin and gmb/gm. ``[[offset]]`` gives the
sigma and span of each corner, ``[[drift]]`` the drift terms, the tail
current and the all-HRS gains of each corner and supply, and ``[[current]]``
the quiescent current of each corner and read level, branch by branch. The
``[ladder]``, ``[[ladder_point]]`` and ``[[ladder_leak]]`` tables hold the
ladder's predictions, which Trim ladder trimladder and its sizing describes.

How the sizing works
--------------------

The sizing follows the gm/ID method. Each device role has a length and a
current density, chosen once for what the role needs. The optimiser sets five
quantities, which are the tail current, the folded current, the output sink's
current at the 300 mV read, the Miller capacitance, and the nulling resistance
as a multiple of 1/gm2 at the phase-margin design case, the all-HRS load at
the 50 mV read. Every other width follows from a current and its density.
Every ratio (gm/ID, gds/ID, gmb/gm, the capacitances per width, VGS) comes
from the tables of the corner, read along VGS and interpolated between the
tables' grid points of VDS and VSB.

For each corner of ``spec.toml`` and each supply of 1.62 V and 1.98 V, at
both read levels and with both load cases, the tool solves the bias point of
the whole amplifier from the tables and evaluates the equations below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Equation
   * - First-stage gain
     - gm1 times the cascode resistances up and down in parallel, each
       (1 + (gm + gmb) R) / gds + R over the resistance R below
   * - Second-stage gain A2
     - gm2 / (gds2 + G_sink + G_load), with the sink's conductance at its
       drain voltage, the read level
   * - Unity-gain frequency
     - gm1 A2 / (2 pi Cc (1 + A2)) as the first estimate, written to the
       predictions as ugf_equation_hz
   * - Output pole
     - (gm2 + G2) / (2 pi (C2 + C1 + C1 C2 / Cc)), G2 holding the load and the
       sink, written as output_pole_hz
   * - Loop response
     - the nodes FIRST and OUT solved at each frequency, with gm1, G1 and C1
       at FIRST, RZERO and CMILLER in series and the output device's
       gate-drain capacitance between the nodes, and gm2, G2 and C2 at OUT.
       G2 grows above the zero of the sink's gate, and the folding nodes and
       the mirror add their poles. The predicted unity-gain frequency and
       phase margin come from this response.
   * - Offset sigma
     - the PDK's threshold mismatch of the input pair, the sinks and the
       mirror load, each referred to the input by its gm over gm1
   * - Offset drift
     - at a 5 mV trim, the change of gm1 between the read levels times the
       share of the folded-cascode devices in the offset, the change of
       gmb/gm, and 50 mV / A50 minus 300 mV / A300 from the all-HRS loop
       gains

The optimiser is SciPy's SLSQP. It minimises the quiescent current at tt and
1.8 V, the larger of the two read levels, under the constraints in the table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Constraint
     - Where it holds
   * - Loop gain at least the loop_gain row
     - all-LRS load, 50 mV read, every corner and both supplies
   * - Phase margin at least the phase_margin row plus 8 degrees
     - every load case and read level, every corner and both supplies
   * - Unity-gain frequency at least the design target
     - every load case and read level, every corner and both supplies
   * - Quiescent current at most the quiescent_current row
     - 1.8 V, no load, both read levels, every corner
   * - Offset sigma at most the design target
     - every corner
   * - Drift at most 60 uV at a 5 mV trim
     - every corner and supply
   * - Saturation with 50 mV above 2/(gm/ID)
     - every device of the signal path, every condition
   * - Folded current at least a quarter of the sink current
     - every condition

The specification rows set no speed and no untrimmed offset, so
``spec.toml`` gives the sizing two design targets in its ``[design]`` table,
a unity-gain frequency of at least 1.5 MHz and an offset sigma of at most
2 mV. The sigma target is the plan's estimate of the untrimmed offset, for
which the ladder's span and steps are drawn. The plan's loop budget gave
2.2 MHz to 4.8 MHz. At 2 MHz the least current met the phase margin and the
quiescent current with almost nothing to spare on the schematic, so the
target was set at 1.5 MHz to leave room for the layout. Without either target
the least current would be a first stage of a few hundred nanoamperes.

The phase margin keeps 8 degrees above the phase_margin specification row. On the schematic the loop's
small model reads 2 to 4 degrees above ngspice, from capacitances that it
leaves out, and the layout adds wiring. The nulling resistor stays between
1/gm2 and 1.5/gm2 of the design case. A larger resistor puts its zero below
the output pole, where the small model no longer holds. A trial that allowed
three times 1/gm2 came out at 8.4 uA. In sign-off its phase margin was
44 degrees at ss and 1.62 V, and at tt the model read the phase margin
31 degrees too high with the all-LRS load at the 300 mV read. This trial and
the 2 to 4 degrees above were recorded at commit 912c22e.

The tool books the nulling resistor with the same res_xhigh_po model as the
ladder, at the model's nominal temperature of 25 C. Before commit e902cd0 the
amplifier kept its own copy of the formula, with the head resistance rounded
to 111.95 Ohm where the model gives 111.948 Ohm. The exact value sent the
optimiser along another path, 37 steps in place of 34, and moved one phase
margin in the fifth digit, 98.774 degrees in place of 98.773 at ss, 1.62 V,
the all-LRS load and the 50 mV read. Every size stayed the same.

The number of optimiser steps also depends on the OpenBLAS kernel that the
processor selects. With OPENBLAS_CORETYPE set to Prescott, Sandybridge and
Haswell, ``python -m artrim size`` took 34, 35 and 36 steps on one machine at
commit 68d425c, and every size and prediction came out the same. The tool
therefore prints the number of steps at the end of its run and leaves it out
of ``design/predictions.toml``.

The trim span covers 4.5 sigma of the predicted offset each way at every
corner, and at least the trim_range row's 5 mV, divided by gmb/gm of the
trimmed device. The tool keeps the largest over the corners.

The tail and the input pair come in whole fingers, so the tool optimises
twice. The first run is continuous. It then fixes the tail on whole 0.5 uA
fingers and the pair on a multiple of four 10 um fingers, and optimises the
other three quantities again. Last, it rounds every size onto the PDK's
5 nm grid and evaluates the rounded design at every corner and supply, with
the span settled. The optimiser keeps a small slack on every constraint so
that the rounding does not break one.

The ladder is sized after the amplifier, so the optimiser takes a
provisional trim current of 40 nA at S. The ladder's sizing chooses the
trim-current source and holds its headroom and the change of its current
between the read levels. The tool then evaluates the amplifier again at every
corner and supply with the current of that source, and the predicted figures
come from this evaluation.

The tables hold no junction capacitance, so the tool adds one drain or
source diffusion per device on each node, at 0.57 fF per um of finger for
nfet_01v8 and 0.48 fF for pfet_01v8. These are ngspice 45's figures at tt and
0.3 V of reverse bias, with the schematic's default junction areas, as
recorded at commit 912c22e.

Testbenches
-----------

Run ``make benches`` to write the loop and supply testbenches into
``build/benches/``. Both hold the whole block trimbuf, bufcore with the real
trimladder at the middle code (8, 0, 0), and check every operating point
before they read a figure. Read buffer trimbuf and its testbenches describes
the block and that check. The prediction check alone still runs bufcore with
a stand-in for the ladder, a pfet_01v8 trim-current source of the sizes'
``[trim]`` current and an ideal resistor string from its drain to TAIL, with
TRIM and TRIMREF at the middle of the span.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Testbench
     - What it prints
   * - loop
     - A Tian loop-gain probe at INN, two AC runs per case. gain_db is the DC
       loop gain with the all-LRS load at the 50 mV read. pm_deg and ugf_hz
       are the least over both loads at both read levels.
       gain_hrs_50mv_db and gain_hrs_300mv_db are the all-HRS loop gains.
   * - supply
     - iq_ua, the current from VDD without load at the 50 mV and the
       300 mV read, the larger of the two. IBIAS's 1 uA and the trim current
       are in it.

Sign-off runs both at every corner, the loop at 1.62 V and 1.98 V and the
supply at 1.8 V. Their specification rows are met on the schematic and wait on
the pending list until the whole block is laid out.

Results
-------

The sizes, the predictions, the prediction check and the drift and sigma
comparisons, and the schematic figures of sign-off in this section come from
the working tree that became commit 411e0d1, which added the trim ladder.
The sizing ran there as ``python -m artrim size``, the prediction check as
``python -m artrim check-predictions`` on netlists of those sizes, the drift
and sigma comparisons as the tests in ``tests/test_sizing_simulated.py``, and
sign-off as ``signoff run signoff/trimbuf.toml``. The run times of
``.ci/run`` come from commit 912c22e and the commit after it, which changed
no figure. All ran with ngspice 45 on this machine's 8 cores. The sizing
within ``.ci/run`` at commit bb22b81 wrote the same sizes and predictions
again, and its sign-off gave the same schematic figures.

.. list-table:: The sizes at a glance
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Quiescent current at tt and 1.8 V
     - 15.51 uA at the 50 mV read, 16.63 uA at the 300 mV read, the 17 nA
       of the ladder's decoders included
   * - Tail current, folded current per branch
     - 5.0 uA, 1.48 uA
   * - Output sink
     - 4.65 uA at the 50 mV read, 5.77 uA at the 300 mV read
   * - Input pair
     - 8 fingers of 7.875/1 um per device
   * - Miller capacitor, nulling resistor
     - 30 x 30 um, 1.82 pF, and 18.0 kOhm
   * - Offset sigma, coarse span
     - 1.36 mV at tt, 44.7 mV of body voltage
   * - What binds
     - the phase margin at ff, 1.62 V, all-HRS and the 300 mV read, the
       Miller capacitor at the largest that one cap_mim_m3_1 draws, and the
       nulling resistor at 1.5/gm2

The sizing took 133 s, the ladder's sizing included, and 218 evaluations of
the amplifier at every corner and supply.

To repeat the prediction check, run ``make check-predictions``. Its results
at tt and 1.8 V are these.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Case
     - Figure
     - Predicted
     - Simulated
     - Error
     - Bound
   * - all-LRS, 50 mV
     - loop gain (dB)
     - 78.60
     - 79.14
     - -0.54 dB
     - 3 dB
   * - all-LRS, 50 mV
     - unity-gain frequency (MHz)
     - 1.786
     - 1.800
     - -0.8 %
     - 25 %
   * - all-LRS, 300 mV
     - loop gain (dB)
     - 88.95
     - 89.24
     - -0.28 dB
     - 3 dB
   * - all-LRS, 300 mV
     - unity-gain frequency (MHz)
     - 3.249
     - 3.284
     - -1.1 %
     - 25 %
   * - all-HRS, 50 mV
     - loop gain (dB)
     - 86.05
     - 87.60
     - -1.54 dB
     - 3 dB
   * - all-HRS, 50 mV
     - unity-gain frequency (MHz)
     - 2.296
     - 2.385
     - -3.7 %
     - 25 %
   * - all-HRS, 300 mV
     - loop gain (dB)
     - 105.2
     - 105.7
     - -0.48 dB
     - 3 dB
   * - all-HRS, 300 mV
     - unity-gain frequency (MHz)
     - 3.471
     - 3.505
     - -1.0 %
     - 25 %
   * - every case
     - gmb/gm of MA
     - 0.2728 to 0.2732
     - 0.2727 to 0.2730
     - +0.1 %
     - 20 % and sign

The check shows the phase margin without a bound. It read 0.02 to 1.21
degrees above ngspice in the four cases.

The table gives the drift terms at sf and 1.62 V, where the amplifier's share
is largest at 17.4 uV of the 60 uV it may take.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Predicted
     - Simulated
     - Error
   * - Tail current at the 50 mV read
     - 4.9751 uA
     - 4.9751 uA
     - 0.0 %
   * - Change of the tail current to the 300 mV read
     - -22.5 nA
     - -22.3 nA
     - -0.7 %
   * - All-HRS loop gain at the 50 mV read
     - 84.48 dB
     - 85.77 dB
     - -13.9 % as a ratio
   * - All-HRS loop gain at the 300 mV read
     - 103.46 dB
     - 103.68 dB
     - -2.5 % as a ratio

The test compares these within 25 %. Forty bufcore instances in one deck at
tt with the PDK's mismatch and seed 1 give a sample sigma of 1.210 mV about a
mean of -0.60 mV, against the predicted 1.356 mV, 12.0 % above.

Sign-off holds the schematic of bufcore to three specification rows at every
corner, the loop at 1.62 V and 1.98 V and the supply at 1.8 V. The rows stay
open until the block is laid out.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - loop_gain
     - at least 50 dB
     - 76.70 dB
     - sf, 1.62 V, 10 runs from 76.70 dB to 80.39 dB
   * - loop_gain_stretch
     - at least 66 dB
     - 76.70 dB
     - the same runs
   * - phase_margin
     - at least 55 degrees
     - 63.03 degrees
     - ff, 1.62 V, 10 runs from 63.03 to 76.78 degrees
   * - quiescent_current
     - at most 30 uA
     - 16.67 uA
     - sf, 1.8 V, 5 runs from 16.61 uA to 16.67 uA

Sign-off also plants the gmb_sign_flipped fault, which flips the sign of
gmb/gm in the tool's predictions, sizes again and runs the prediction check.
The check reports the misses, and the fault is caught.

The whole ``.ci/run`` on a clean clone with an empty HOME took 737 s on
8 cores at commit 912c22e. The tests took 287 s of it, with a second sizing
that the tests hold equal to the committed files, and the faults of sign-off
took 115 s. Held to 2 cores, the same run took 1076 s at commit 06d7e6e,
which added only tests.

What the model leaves out
-------------------------

The tables come from fingers of 10 um, the widest of the PDK's model bins.
Every device finger is 7 um or more, inside that bin, except the nfet_01v8
cascode bias diode MBIASC, whose 0.42/8 um device needs a current density
that a wider finger cannot reach at 0.5 uA. In the narrow bin its VGS is up
to about 30 mV higher, so the sink drains sit about that much above the
predicted 0.25 V, at 0.280 V at tt in ngspice, as recorded at commit
e244517. The sizing's saturation margins of 50 mV cover it.

The phase margin of the small model leaves out the tail node, the bodies of
the input pair and the resistor's own capacitance. On the schematic it read up
to 1.2 degrees high at tt. The 8 degrees that the sizing keeps above the
phase_margin specification row also stand for the layout's wiring.
