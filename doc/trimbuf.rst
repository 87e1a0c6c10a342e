Read buffer trimbuf and its testbenches
=======================================

trimbuf is the whole block. It drives one crossbar row line to the read level
as a unity-gain buffer, and a 12-bit code trims its input offset through the
n-well body of one input device. It holds two cells, the amplifier bufcore and
the trim ladder trimladder, wired port to port. ``artrim netlist`` draws it as
an xschem schematic, and sign-off runs three testbenches on it. This page
describes the block, its testbenches and the check that each of their
operating points passes, the offset against the code, and the results.

The block
---------

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V, ramped up over 1 ms or longer
   * - VSS
     - supply
     - ground, substrate and guard rings
   * - IBIAS
     - input
     - 1.0 uA sunk to VSS by the row's bias source
   * - INP
     - input
     - read level, 50 mV or 300 mV, moved from one to the other over 10 us
       or longer
   * - INN
     - input
     - inverting input, tied to OUT at the row
   * - OUT
     - output
     - row line
   * - CODE[11:0]
     - input
     - calibration code at CMOS levels, [11:8] coarse, [7:4] fine,
       [3:0] finer, static during a read
   * - TRIM
     - analog
     - the trimmed body net, brought out for characterisation only and left
       open in a row
   * - TRIMREF
     - analog
     - the reference device's body, the calibration reference tap, a test
       port left open in a row
   * - TAIL
     - analog
     - the input pair's common source node S, a test port left open in a row

INN is a port and not an internal tie, so that a testbench can open the loop
for the loop-gain probe and close it for every other measurement. TRIM,
TRIMREF and TAIL are ports so that the testbenches can probe them on the
extracted block as well.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Instance
     - Cell
     - Nets
   * - XCORE
     - bufcore
     - VDD VSS IBIAS INP INN OUT TAIL TRIM TRIMREF, each port on the net of
       its own name
   * - XLADDER
     - trimladder
     - VDD VSS IBIAS CODE[11:0] TRIM TRIMREF on the nets of their own names,
       and the ladder's port S on TAIL

The ladder's trim-current source takes its gate from IBIAS, which is
bufcore's reference diode, and returns its current through the coarse string
into TAIL, where it joins the tail current. The ladder drives TRIM, the body of
the trimmed input device MA, and TRIMREF, the body of the reference device MB.
TRIMREF is the lower point of coarse tap 8, so the reference code (8, 0, 0)
puts TRIM nearest TRIMREF. Amplifier bufcore and its sizing describes the
amplifier, and Trim ladder trimladder and its sizing describes the ladder.

A higher TRIM lowers OUT - INP. MA's gate is INN, which the row ties to OUT.
When TRIM rises, the body effect raises the magnitude of MA's threshold and MA
passes less current, so the loop lowers OUT until the pair is balanced again.
OUT - INP therefore falls by gmb/gm of MA times the rise of V(TRIM) -
V(TRIMREF). In the run of the section Results at tt, a least-squares line
through the 32 codes of each read level gives a slope of OUT - INP against
V(TRIM) - V(TRIMREF) of -0.2720 at the 50 mV read and -0.2717 at the 300 mV
read. Both lie within 0.6 % of the predicted gmb/gm of MA at tt, 0.2728 to
0.2732, which Amplifier bufcore and its sizing gives in its section Results.

To build the block's netlist, run ``make netlist``. It netlists every cell
into ``build/netlist/``, trimbuf with the others. ``python -m artrim netlist
trimbuf`` writes ``build/netlist/trimbuf.spice`` alone, which holds only the
two instances, so a deck that holds trimbuf includes the netlists of trimpair,
bufcore and trimladder as well.

Testbenches
-----------

Three testbenches hold the block, each with trimbuf as a unity-gain buffer.
Sign-off runs each of them at every corner.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Testbench
     - What it runs
     - What it prints
   * - trim
     - ``python -m artrim trim-bench`` at 1.62 V and 1.98 V, with the all-HRS
       load at both read levels, at the reference code and at every coarse
       code with the fine and finer stages at both ends
     - range_mv, the smaller of the two directions of the offset change from
       the reference code to each end code over both read levels, and
       forward_mv, the largest source-to-body voltage of either input
       device at the operating points, signed
   * - supply
     - ``build/benches/supply.sp`` at 1.8 V, without load, at the reference
       code and both read levels
     - iq_ua, the current from VDD, the larger of the two read levels
   * - loop
     - ``build/benches/loop.sp`` at 1.62 V and 1.98 V, with a Tian loop-gain
       probe at INN, at the reference code, with the all-LRS and the all-HRS
       load at both read levels
     - gain_db, the DC loop gain with the all-LRS load at the 50 mV read,
       and pm_deg and ugf_hz, the least phase margin and unity-gain
       frequency of the four cases

Each testbench also prints how many of its operating points it solved again.
``make benches`` writes the supply and loop decks. Sign-off holds the figures
to these specification rows.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Row
     - Limit
     - Figure
   * - trim_range
     - at least 5 mV
     - range_mv of the trim testbench
   * - junction_bias
     - at most 0 mV
     - forward_mv of the trim testbench
   * - quiescent_current
     - at most 30 uA
     - iq_ua of the supply testbench
   * - loop_gain
     - at least 50 dB
     - gain_db of the loop testbench
   * - phase_margin
     - at least 55 degrees
     - pm_deg of the loop testbench

forward_mv is negative in a sound design, where every source sits below its
body, so ``signoff/trimbuf.toml`` lists it in the trim testbench's
``as_printed``.

Running the trim testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~

To run the trim testbench outside sign-off, for example at tt and 1.8 V,
build the netlists and run the command::

    make netlist
    python -m artrim trim-bench --corner tt --vdd 1.8

The testbench takes the netlists of trimpair, bufcore, trimladder and trimbuf
from ``build/netlist/`` and the ladder's predicted points from
``design/predictions.toml``, and writes into ``build/trim/tt_1.8v/``.
``--netlists``, ``--predictions`` and ``--run`` set another netlist folder,
predictions file and run folder. Inside sign-off it takes its corner, supply,
folder, model header and netlist from sign-off's environment.

The testbench runs one deck from ``templates/trim.sp.j2`` in one ngspice
process with one model load. At each read level it runs 32 codes, the
reference code and every coarse code with the fine and finer stages both at 0
and both at 15, 64 operating points in all. It prints each read level as it
starts, every point that it solves again, and at the end the number of points,
the number solved again, the time, range_mv and forward_mv, each with the code
and read level where it was found. It writes the trim table
``trim_offsets.csv`` into its run folder, one row per code and read level
after a first comment line.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - read_mv
     - the read level, in mV
   * - code, coarse, fine, finer
     - the 12-bit code and the code of each stage
   * - offset_uv
     - V(OUT) - V(INP), in uV
   * - trim_mv
     - V(TRIM) - V(TRIMREF), in mV
   * - forward_mv
     - the larger of V(TAIL) - V(TRIM) and V(TAIL) - V(TRIMREF), in mV

The deck sets a gmin of 1e-15 S and a reltol of 1e-5, as the ladder testbench
does, and no rshunt, because 1 TOhm to ground at every node moves the fine
taps, which carry nanoamperes.

The operating-point check
-------------------------

An operating point of the block solved from scratch can land on a false
solution of the PDK's resistor model, with no error from ngspice. Every
operating point of the trim, supply and loop testbenches is therefore checked
before it is used. The check holds three things.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Test
     - Bound
   * - V(TOP) - V(S), the voltage across the ladder from the top of the coarse
       string to TAIL
     - within the range of the ladder's predicted points at every corner,
       supply and read level in ``design/predictions.toml``, widened by a
       quarter each way, 48.3 mV to 108.25 mV for the present predictions,
       whose points span 64.4 mV to 86.6 mV
   * - V(OUT) - V(INP)
     - at most 20 mV either way
   * - every step between neighbouring taps of the coarse, fine and finer
       strings, from each string's bottom up
     - above 0, so that every string's taps rise

A point that misses the check is solved again with ngspice's ``noopiter``
option, which skips the direct Newton start and goes to gmin stepping. A
point that misses a second time ends the run with exit code 3 and a line that
names the point and gives the three values, and the testbench fails. The
loop testbench also checks the operating point that each of its AC runs
keeps, and a miss there ends the run at once.

Starting points
~~~~~~~~~~~~~~~

Solved from scratch, every operating point of the block takes dynamic gmin
stepping, about 1,000 Newton iterations. A testbench therefore solves its
first point from scratch, checks it, and keeps the voltages of the
amplifier's nodes, OUT, TAIL and bufcore's inner nets, as the nodesets of the
points that follow. The nodesets are parameters, which ``alterparam`` and
``reset`` set from the checked point. After each change of read level or load
the testbench keeps the new checked point in the same way. The ladder's nodes
get no nodesets.

A point started from the solution at a higher read level converges in about
30 iterations, and one started from a lower read level's takes gmin stepping
again. The testbenches therefore run the 300 mV read first. The loop
testbench runs its cases in the order all-LRS at 300 mV, all-HRS at 300 mV,
all-HRS at 50 mV and all-LRS at 50 mV, so that each step changes only the
load or only the read level. Each run then solves one operating point from
scratch.

Copies of the trim testbench's deck at tt and 1.8 V, made before it ran the
300 mV read first, printed the Newton iterations of every operating point.
The first point of each read level took 1,018 iterations at the 50 mV read
and 1,139 at the 300 mV read, and the 64 points that followed from a checked
point took 22 to 35 iterations each, 26.7 on average. In a copy with the
nodesets taken out, the 28 points after the first at the 50 mV read took 629
to 1,017 iterations each, 840 on average. The 29th, code (14, 0, 0), landed on
a false solution with OUT - INP at 1.748 V, missed the check again after
``noopiter``, and ended the run after 103 s. The copies ran in a folder
outside the repository and are not kept. With the 300 mV read first, the
testbench took 28.4 s at tt and 1.8 V against 35.9 s before, and wrote the
same trim table.

Offset figure
-------------

``make trim-figure`` runs the trim testbench at tt and 1.8 V into
``build/trim/tt_1.8v/`` and draws ``doc/figures/trim_offsets.png`` from its
trim table with ``python -m artrim figures --trim LABEL=TABLE``. You can give
``--trim`` more than once to draw several trim tables in one figure, each under
its label. The command refuses a missing, empty or garbled table, or one that
lacks a code or a read level, with a message that names the file and, where
it has one, the line.

.. figure:: figures/trim_offsets.png

   V(OUT) - V(INP) of trimbuf against the coarse code at tt and 1.8 V with the
   all-HRS load, at the 50 mV read on the left and the 300 mV read on the
   right. Filled circles have the fine and finer codes at 0, open triangles at
   15, and the star marks the reference code (8, 0, 0).
   One run of the trim testbench at tt and 1.8 V at commit 88aa441 made it,
   and ``python -m artrim figures --trim`` drew it from its trim table.

Each coarse code lowers the offset by one coarse step, and the fine and finer
stages cover that step from each coarse code. The point of a coarse
code with the stages below at 0 lies a little above the point of the code
below with the stages below at 15, because each fine span overlaps the next.

Results at tt
-------------

The figures below come from the run of the figure,
``python -m artrim trim-bench --corner tt --vdd 1.8`` with ngspice 45 on one
core at commit 88aa441. Runs on the working tree before that commit, one
through the Makefile lines of ``make trim-figure``, wrote the same trim
table.

.. list-table::
   :header-rows: 1
   :widths: 45 35 20

   * - Quantity
     - 50 mV read
     - 300 mV read
   * - Offset at the reference code (8, 0, 0)
     - +12.11 uV
     - +10.42 uV
   * - Offset at code (0, 0, 0) and at code (15, 15, 15)
     - +7.611 mV and -7.479 mV
     - +7.584 mV and -7.461 mV
   * - V(TRIM) - V(TRIMREF) from code (0, 0, 0) to (15, 15, 15)
     - -27.69 mV to +27.79 mV
     - -27.64 mV to +27.73 mV
   * - Largest distance of a code's offset from the least-squares line of
       the section The block
     - 44.0 uV
     - 42.2 uV
   * - Offset step from coarse code c to c + 1, stages below at 0
     - -958.4 uV to -929.7 uV
     - -954.6 uV to -927.4 uV
   * - Offset jump across a coarse boundary, (c-1, 15, 15) to (c, 0, 0)
     - +13.4 uV to +23.0 uV
     - +15.1 uV to +24.6 uV
   * - V(TAIL) - V(TRIMREF)
     - -48.20 mV
     - -48.11 mV

The largest jump across a coarse boundary is the one into coarse code 8 at
both read levels. V(TOP) - V(S) stayed between 75.84 mV and 75.99 mV over
both read levels, well inside the window of the operating-point check. The
testbench printed these figures.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Figure
     - Value
     - Where
   * - range_mv
     - 7.47158 mV
     - from the reference code to code (15, 15, 15) at the 300 mV read
   * - forward_mv
     - -20.4335 mV
     - the trimmed device at code (0, 0, 0) at the 300 mV read

Sign-off runs the trim testbench at 1.62 V and 1.98 V, so these figures at
1.8 V stand for no row, but both lie on the right side of the limits of
trim_range and junction_bias. The run solved 64 operating points and none of
them again, with one model load, in 36 s of wall time.

Results at every corner and supply
----------------------------------

The sign-off run of ``.ci/run`` at commit 88aa441, on a clean clone on
8 cores, gave these figures of the schematic. Every row holds at every corner
and supply, and the figure nearest its limit stands in bold.

.. list-table:: Trim and loop testbenches
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, supply
     - range_mv
     - forward_mv
     - gain_db
     - pm_deg
   * - tt, 1.62 V
     - 7.453
     - -20.381
     - 77.58
     - 70.57
   * - tt, 1.98 V
     - 7.481
     - -20.462
     - 80.00
     - 70.83
   * - ss, 1.62 V
     - 8.471
     - -23.295
     - 77.20
     - 77.09
   * - ss, 1.98 V
     - 8.506
     - -23.400
     - 79.87
     - 77.48
   * - ff, 1.62 V
     - **6.408**
     - **-17.428**
     - 77.57
     - **62.91**
   * - ff, 1.98 V
     - 6.430
     - -17.490
     - 79.79
     - 63.09
   * - sf, 1.62 V
     - 7.363
     - -20.095
     - **76.71**
     - 71.05
   * - sf, 1.98 V
     - 7.397
     - -20.195
     - 79.52
     - 71.37
   * - fs, 1.62 V
     - 7.542
     - -20.664
     - 78.27
     - 70.17
   * - fs, 1.98 V
     - 7.566
     - -20.733
     - 80.40
     - 70.39

.. list-table:: Supply testbench at 1.8 V
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - tt
     - ss
     - ff
     - sf
     - fs
   * - 16.642 uA
     - 16.629 uA
     - **16.677 uA**
     - 16.670 uA
     - 16.627 uA

The limits are 5 mV for range_mv, 0 mV for forward_mv, 50 dB for gain_db,
55 degrees for pm_deg and 30 uA for iq_ua. The trim range is least at ff,
where the PDK's low resistor corner shortens the ladder's span. The ladder
sizing's own figure for it, the smaller half of the coarse span times the
predicted gmb/gm in ``design/predictions.toml``, is 6.407 mV at ff, 1.62 V
and the 300 mV read, against 6.408 mV simulated. The least phase margin,
62.91 degrees at ff and 1.62 V, is the all-HRS load at the 300 mV read. The
supply current lies 0.6 % above the sum of the branch currents that the
sizing predicts at the 50 mV read and 0.05 % above it at the 300 mV read, at
tt.

.. list-table:: Run times within that sign-off run, eight runs side by side
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Testbench
     - Runs
     - Operating points a run
     - Wall time a run
     - Summed
   * - trim
     - 10, one model load each
     - 64, and 0 solved again
     - 34.5 s to 46.1 s
     - 384 s
   * - loop
     - 10, one model load each
     - 4 checked, and 0 solved again
     - 12.0 s to 17.0 s
     - 137 s
   * - supply
     - 5, one model load each
     - 2, and 0 solved again
     - 5.9 s to 9.1 s
     - 38 s

Each loop run also checks the operating points of its eight AC runs, and
each run solves one operating point from scratch.
