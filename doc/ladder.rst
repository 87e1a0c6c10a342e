Trim ladder trimladder and its sizing
=====================================

trimladder is the trim of trimbuf. It turns the 12-bit code into the body
voltage of the trimmed input device, net TRIM, through three cascaded resistor
strings of res_xhigh_po. You size it with ``make size``, which writes its sizes
into the ``[ladder]`` tables of ``design/sizes.toml`` and its predictions into
``design/predictions.toml``. ``artrim netlist`` draws it as an xschem
schematic, and the ladder testbench simulates it at every corner, both
supplies and both read levels in sign-off. This page describes the circuit,
how you size it, how you run its testbench, and the results.

The circuit
-----------

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V, and the wells of every pass gate
   * - VSS
     - supply
     - ground, substrate and the bodies of the resistors
   * - S
     - analog
     - the input pair's source node, where the trim current returns
   * - IBIAS
     - input
     - gate of the trim-current source, bufcore's reference diode
   * - CODE[11:0]
     - input
     - calibration code at CMOS levels, [11:8] coarse, [7:4] fine, [3:0] finer
   * - TRIM
     - output
     - body of the trimmed input device
   * - TRIMREF
     - output
     - body of the reference input device, a fixed tap of the coarse string

A long narrow pfet_01v8, MTRIMSOURCE, mirrors the 1 uA reference and drives
the trim current I_L from VDD into the top of the coarse string. The string
returns it into S, so that every tap sits a fixed voltage above the input
pair's source and both body junctions stay reverse-biased at every code in
steady state. The wells follow S only through the ladder, so a faster
supply ramp or read-level change, such as a 10 us ramp or a step with a 1 us
edge, forward-biases them for a few microseconds.

The coarse string runs from S through a bottom segment of about 20 mV to tap
0, and on through 16 step segments R to tap 16 at the top. Every tap k is
split into a lower point CLk and an upper point CUk by an overlap segment r of
the same resistor model. Coarse code c connects the fine string from CLc to
CU(c+1), a span of R + 2r, while neighbouring codes lie R + r apart, so each
fine span overlaps its neighbour by r. The fine string has the same build, 16
step and 17 overlap segments, and the fine code hangs the finer string across
one of its segments in the same way. The finer string has 15 equal segments
with a tap at both ends, and the finer code picks one of its 16 taps onto
TRIM. TRIMREF is the lower point of coarse tap 8, the middle of the span.

Each stage selects through two-level trees of pfet_01v8 pass gates, 4 x 4
for 16 taps, with their wells at VDD. The coarse and fine stages have two
trees each, one for the lower end of the string below and one for its upper
end. The finer stage has one. Every stage has two NAND2 predecoders of two
code bits each, with an inverter per bit for the complements, as in an SRAM
row decoder. A predecoder output is low when its two bits match, and it
turns on the pass gates that it drives. Every string has a dummy segment at
both ends, tied to the end net, for the layout.

Sizing the ladder
-----------------

Running the sizing
~~~~~~~~~~~~~~~~~~

Run ``make size`` from the repository root after ``make tables``. It calls
``python -m artrim size``, which sizes the amplifier first, as the page
Amplifier bufcore and its sizing describes, and then the ladder. For the
ladder the command first characterises the ladder's devices at every corner.
It then evaluates the 60 ladder candidates side by side on the cores that it
may use, and prints one line for each candidate as it finishes, with the
candidate's sizes, its resistor area and whether it meets every constraint.
A candidate that cannot be evaluated gets a line that says why. At the end
the command prints the chosen ladder and writes ``design/sizes.toml`` and
``design/predictions.toml``.

If no ladder meets every constraint, the command names the constraints that
the closest candidate misses and writes nothing. A ``spec.toml`` whose
trim_range specification row asks for 30 mV, for example, needs a coarse span
of about 220 mV of body voltage, which leaves the trim-current source no
headroom. The sizing then stops with these lines among others, as recorded at
commit 411e0d1::

     artrim: no ladder meets every constraint; the closest one misses these:
       trim current change at ss 1.62 V: 56.91 %, needs <= 1.2 %
       headroom of the trim source at fs 1.62 V 300 mV: -264.4 mV, needs >= 100 mV

The amplifier is sized with a provisional trim current of 40 nA in the pair
current. Once the ladder is chosen, the sizing evaluates the amplifier again
with the current of the chosen trim-current source in the tail, and checks
the constraints of both again, so that both files come from one consistent
design. A constraint that this second evaluation misses stops the command in
the same way.

Device characterisation
~~~~~~~~~~~~~~~~~~~~~~~

The ladder's devices sit at biases that the gm/ID tables do not hold. A pass
gate has its gate at 0 V, both ends at the tap voltage and its well up to
0.98 V above them, and the trim-current source is a narrow device at tens of
nA. The sizing therefore runs two small ngspice decks per corner, from
``templates/ladder_devices.sp.j2``, side by side in ``build/ladder_devices/``.
They give the on-resistance of pass gates of each candidate width along the
tap voltage at each supply, the current of each candidate source along the
voltage of the top of the string, the leakage of one inverter and one NAND2,
and the junction leakage of an off pass gate's drain and of the trimmed input
device's junctions into its well at 27 C and 125 C. The leakage deck runs with
a gmin of 1e-18 S, far below the junctions' own conductance. It runs apart
from the first deck, which does not converge with so small a gmin.

Both decks run with one thread but outside the PDK's compatibility mode, in
which sign-off runs ngspice, because the committed sizes and predictions were
made that way. In that mode the decoders' current comes out about 1 % lower,
0.15209 uA in place of 0.15371 uA in the predictions' current table, and the
leakage on TRIM at 27 C up to 0.11 % lower. These come from a run of
``python -m artrim size`` with the mode switched on, made on the working tree
while commit e902cd0 was prepared. The sizes stayed the same.

Constraints
~~~~~~~~~~~

The sizing solves the ladder's nodal equations for the codes that bound each
figure, at every corner, both supplies and both read levels. S and gmb/gm at
each condition come from the amplifier's predictions, the pass-gate
resistance from the characterisation at the voltage of its tap, and every
resistor from the PDK's model at the corner's resistor value and 27 C. The
ladder must meet every constraint in the table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Constraint
     - Holds at
   * - Cover of each lower stage at least 100 % of the upper step, with 4
       sigma of res_xhigh_po mismatch on the overlap and the step segments
     - every corner, supply and read level, with the loading of the upper
       segment by the lower string and the series pass gates in the solve
   * - Cover at most 104 % without mismatch
     - every corner, supply and read level
   * - Largest jump across a coarse boundary, (c-1,15,15) to (c,0,0), or a
       fine boundary, (c,f-1,15) to (c,f,0), at most 40 uV input-referred
     - every corner, supply and read level, with that corner's resistor value
   * - The same jump with 4 sigma of coarse overlap mismatch at most 50 uV
     - every corner, supply and read level
   * - Least step of every stage at least 0, so that the ladder is monotonic
     - every corner, supply and read level
   * - Each lower string at least 100 times its four series pass gates
     - at the lowest tap, every corner, supply and read level
   * - Change of the overlap-to-step ratio between the resistor corners at
       most 1 %, heads included
     - low and high resistors
   * - Change of I_L between the read levels at most 1.2 %
     - every corner and supply
   * - Top of the coarse string at least 100 mV below VDD, the headroom of
       the trim-current source
     - every corner, supply and read level
   * - Span each way from TRIMREF at least half the amplifier's span
     - every corner, supply and read level
   * - Finer-string current at least 100 times the junction leakage on TRIM
       at 27 C
     - every corner
   * - Quiescent current with the decoders at most 30 uA at 1.8 V
     - every corner and both read levels
   * - Every resistor piece at least 2 um long
     - every segment

The PDK draws res_xhigh_po down to 0.5 um, but its model's voltage coefficient
turns the resistance negative above about 5 V across such a short piece.
ngspice's Newton steps can reach that while the code changes and then settle
on a false solution with volts across the string. A piece of 2 um needs some
15 V, so the ladder uses no shorter piece. These voltages were recorded at
commit 411e0d1.

The junction leakage on TRIM counts the drains of the four output pass gates
of the finer tree, the four drains and the source on the selected group net,
and the drain and source junctions of the trimmed input device into its well.
The PDK has no model of the n-well to substrate junction, so that leakage is
not counted.

How the sizing chooses
~~~~~~~~~~~~~~~~~~~~~~

The sizing tries every combination of four trim-current sources (pfet_01v8
at L = 8 um, W from 1 um to 4 um), five widths of res_xhigh_po for the coarse
string, and three widths of the coarse and fine pass gates, 60 candidates in
all. For each it sizes the coarse string for the span at the lowest trim
current and the low resistor corner, with 3 % to spare, and the bottom
segment for 20 mV. The bottom segment and the fine and finer strings are of
res_xhigh_po_0p35. The sizing makes the fine string the larger of 110 times
its four series pass gates at their weakest, 10 % above the constraint, and
100 times the coarse segment R + 2r that it loads. The pass gates are at
their weakest at the lowest tap and the highest supply. It makes the finer
string the larger of 110 times the same pass gates and 10 times the fine
segment R + 2r that it loads, and the fine overlap makes up for the rest of
the loading.

It then evaluates the ladder once with overlap shares of 3 % in the coarse
string and 6 % in the fine string. From that evaluation it finds, for each
string, the window of overlap shares that the cover and jump constraints
leave, sets the share in the middle of the window, or at its upper edge where
the window is empty, and evaluates the ladder again. Of the ladders that meet
every constraint it keeps the one of least resistor area. Where none does, it
names the constraints that the closest candidate misses and writes nothing.

The chosen ladder
~~~~~~~~~~~~~~~~~

The sizes below are those of ``design/sizes.toml`` as commit 411e0d1 recorded
it. The sizing within ``.ci/run`` at commit bb22b81 wrote the same file again.
Each segment's resistance is the PDK's formula at the nominal corner and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - Size
     - Value
   * - Trim-current source MTRIMSOURCE
     - pfet_01v8, W/L 4/8 um
     - 51.4 nA at tt, 1.8 V and the 50 mV read
   * - Bottom segment
     - res_xhigh_po_0p35, one piece of 54.07 um
     - 397 kOhm, about 20 mV
   * - Coarse step segment R
     - res_xhigh_po_2p85, one piece of 91.62 um
     - 65.3 kOhm
   * - Coarse overlap segment r
     - res_xhigh_po_2p85, one piece of 2.535 um
     - 1.85 kOhm, 2.76 % of R + r
   * - Fine step segment R
     - res_xhigh_po_0p35, one piece of 50.3 um
     - 369 kOhm
   * - Fine overlap segment r
     - res_xhigh_po_0p35, one piece of 8.025 um
     - 58.7 kOhm, 13.7 % of R + r
   * - Finer segment
     - res_xhigh_po_0p35, one piece of 44.205 um, 15 in the string
     - 324 kOhm
   * - Coarse and fine tree switches, both levels
     - pfet_01v8, W/L 4/0.15 um
     - four in series at most 35.4 kOhm, at ss, 1.98 V and the 50 mV read
   * - Finer tree switches, both levels
     - pfet_01v8, W/L 1/0.15 um
     - carry no current at DC
   * - NAND2 devices
     - pfet_01v8 and nfet_01v8, W/L 0.84/0.15 um
     -
   * - Inverter devices
     - pfet_01v8 W/L 0.84/0.15 um, nfet_01v8 W/L 0.42/0.15 um
     -

The coarse string is 1.08 MOhm between tap 0 and the top. The fine string is
6.90 MOhm, which is 100 times the coarse segment and 195 times its four pass
gates, and the finer string is 4.86 MOhm, 10 times the fine segment. The fine
overlap is large because the finer string loads each fine segment by about
9 %, which is the same at every corner because both strings are the same
resistor model. The resistor area is 5,470 um2.

For every corner, supply and read level, ``design/predictions.toml`` holds
I_L, the top of the coarse string, the span each way from TRIMREF, the least
step, the least and largest cover of each stage, the coarse-boundary jump,
the finer string's current and the pass gates' resistance. For every corner
it also holds the junction leakage on TRIM at 27 C and 125 C with its ratio to
the finer string's current. The file is the one that commit 411e0d1 recorded
and that the sizing at commit bb22b81 wrote again. The extremes of its
predictions are these.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Prediction
     - Extreme
     - At
   * - I_L
     - 50.4 nA to 52.1 nA
     - sf 1.62 V 300 mV, fs 1.98 V 50 mV
   * - Change of I_L between the read levels
     - at most 0.41 %
     - sf, 1.62 V
   * - Span each way from TRIMREF
     - at least 23.5 mV of body voltage
     - ff, 1.62 V, 300 mV read
   * - Least step
     - 12.8 uV, a finer step
     - ff, 1.62 V, 50 mV read
   * - Cover of the fine string
     - 101.2 % to 102.7 %
     - sf 1.98 V 50 mV, tt 1.62 V 300 mV
   * - Cover of the finer string
     - 102.8 % to 103.3 %
     - sf 1.98 V 50 mV, ss 1.62 V 300 mV
   * - Coarse-boundary jump, input-referred
     - at most 28.2 uV
     - ss, 1.62 V, 300 mV read
   * - Finer-string current
     - at least 45.5 pA
     - sf, 1.98 V, 50 mV read
   * - Junction leakage on TRIM over the finer current at 27 C
     - 722 times
     - sf
   * - The same at 125 C
     - 0.06 times
     - every corner

At 125 C the junctions of the trimmed input device leak about 0.67 nA and
those of the finer tree about 0.1 nA out of TRIM, some 17 times the finer
string's current, so the finer stage does not hold its taps there. These
leakages come from the characterisation of the sizing recorded at commit
411e0d1. The
specification's corners are all at 27 C, and the tree_leakage stretch row at
125 C has no testbench yet.

The ladder testbench
--------------------

Running the testbench
~~~~~~~~~~~~~~~~~~~~~

Sign-off runs the ladder testbench at every corner and both supplies. It is
the ``[[bench]]`` named ladder in ``signoff/trimbuf.toml``, which runs the
command on trimladder. To run it outside sign-off, for example at sf and
1.98 V, build the netlist and run the command::

    make netlist
    python -m artrim ladder-bench --corner sf --vdd 1.98

The testbench takes the netlist from ``build/netlist/trimladder.spice`` and
writes into ``build/ladder/sf_1.98v/``. ``--netlist`` and ``--run`` set
another netlist and run folder. It prints its progress every 64 points, the
points that it solves again, and at the end the ladder's figures in the table
below, each as ``name = value``. It also writes the tap table
``ladder_taps.csv`` into its run folder, one row per code and read level with
the tap against TRIMREF and I_L, for the calibration search to read.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - step_min_uv
     - The least step of V(TRIM) - V(TRIMREF) of any stage in its own code,
       the other stages held, signed, in uV of body voltage.
   * - cover_pct
     - The least span of a fine or finer string, from its code (c, 0, 0) or
       (c, f, 0) to (c, 15, 15) or (c, f, 15), over the step of the stage
       above at that code.
   * - cover_max_pct
     - The largest of the same.
   * - jump_max_uv
     - The largest jump across a coarse boundary, (c-1, 15, 15) to (c, 0, 0),
       or a fine boundary, (c, f-1, 15) to (c, f, 0), times the predicted
       gmb/gm of its read level.
   * - il_change_pct
     - The largest change of I_L from the 50 mV to the 300 mV read over the
       codes.
   * - iterations_per_point
     - The Newton iterations of all its ngspice runs divided by the 512
       operating points.

Sign-off holds step_min_uv to the ladder_monotonic specification row (at
least 0) and cover_pct to the ladder_cover specification row (at least
100 %), at every corner and both supplies. Two goals in
``signoff/trimbuf.toml`` bound jump_max_uv to 40 uV and il_change_pct to
1.2 %. The rows' layout items stay open until the ladder is laid out.

How the testbench works
~~~~~~~~~~~~~~~~~~~~~~~

At each corner and supply the testbench writes a deck from
``templates/ladder.sp.j2`` and runs it in one ngspice process with one model
load. The deck holds S at the input pair's predicted source voltage of each
read level, from the all-HRS points of ``design/predictions.toml``, and feeds
the gate of the trim-current source from a copy of bufcore's reference diode
with the 1 uA bias current. It sets a gmin of 1e-15 S, because the default
1 pS across each junction would pass about a fiftieth of the finer string's
current, as recorded at commit eef394d. It sets a reltol of 1e-5, because the
default moves a tap by up to 0.1 mV, as recorded at commit 411e0d1. Sign-off gives the testbench its own model header. Outside sign-off
the testbench loads the corner's continuous models, as the other runs of the
tool do.

Which codes run
~~~~~~~~~~~~~~~

TRIM is open in the testbench and draws only the leakage of the finer tree, so
the finer code changes nothing in the strings. One operating point of a
coarse and fine pair therefore gives the tap of every finer code at once, and
the testbench reads the 16 taps of the finer string against TRIMREF. It runs
each of the 256 pairs once at each read level, 512 operating points, and
writes the taps of the 736 codes that hold every figure. These are every
coarse and fine code with the finer code at both ends, and every finer code at
the coarse and fine codes 0, 7, 8 and 15. ``--every-code`` writes all 4096
codes from the same operating points.

The pairs run in the order of the Gray sequence, each at both read levels in
turn. The applied finer code steps through all 16 values along the run, 16
pairs each, and at every point the testbench holds TRIM to the tap that the
code applies. It allows 1 nV between them, about 0.05 % of the finer string's
current, where a solved point holds them within about 0.3 nV, the leakage
through two switches, as recorded at commit eef394d. This checks the finer
tree at every finer code and shows a point that ngspice has not solved.

Solving the points
~~~~~~~~~~~~~~~~~~

The points run as one DC sweep of a count that drives the code bits and the
read level. In the PDK's compatibility mode ngspice solves every point of a
DC sweep from scratch, at 25 to 40 Newton iterations on this netlist, as
recorded at commit eef394d. Some points land on a false solution of the PDK's
resistor model, with an I_L outside half to twice the predicted one or more
than 0.5 V between a tap and TRIMREF. Others stop short of the solution, with
TRIM off its tap. The testbench solves such a point again in a second ngspice
run, from scratch and then four times from its own solution. A point that
still misses is solved in a third run in steps of 1/16 of the count from the
point before, and a point that misses after that fails the testbench with its
place and code. The second and third runs hold an event-driven XSPICE
instance that watches VDD, which makes ngspice start each point of their
sweeps from the one before.

The whole sweep does not run on that path. Started from the one before, a
point at 1.98 V can settle with a pass gate of a fine tree microvolts away
from its state at the solution, and no check at the point shows it. At tt and
1.98 V such a sweep gave a least cover of 98.2 %, as recorded at commit
eef394d, where the sweep from scratch gives 101.36 %.

Results
-------

The figures below come from ``signoff run signoff/trimbuf.toml`` within
``.ci/run`` on a clean clone of commit eef394d, with ngspice 45 on this
machine's 8 cores. Each cell gives the testbench's figure and, in brackets,
the sizing's prediction for the same corner and supply. The cover is the
least of both stages, and cover_max_pct has no prediction over every code.
The last column gives the run's wall time with eight runs side by side, and
the points solved again from scratch and in small steps.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 12 14 14 18

   * - Corner, supply
     - step_min_uv
     - cover_pct
     - cover_max_pct
     - jump_max_uv
     - il_change_pct
     - Run
   * - tt, 1.62 V
     - 15.03 (14.98)
     - 101.43 (101.44)
     - 103.27
     - 24.69 (24.66)
     - 0.314 (0.314)
     - 107 s, 12 and 0
   * - tt, 1.98 V
     - 15.04 (14.99)
     - 101.36 (101.36)
     - 103.26
     - 24.70 (24.66)
     - 0.149 (0.150)
     - 93 s, 5 and 0
   * - ss, 1.62 V
     - 17.17 (17.11)
     - 101.39 (101.39)
     - 103.28
     - 28.23 (28.17)
     - 0.360 (0.359)
     - 99 s, 19 and 0
   * - ss, 1.98 V
     - 17.16 (17.09)
     - 101.26 (101.26)
     - 103.27
     - 28.22 (28.16)
     - 0.152 (0.151)
     - 92 s, 2 and 0
   * - ff, 1.62 V
     - 12.86 (12.82)
     - 101.47 (101.47)
     - 103.26
     - 21.10 (21.09)
     - 0.280 (0.279)
     - 80 s, 3 and 1
   * - ff, 1.98 V
     - 12.87 (12.84)
     - 101.43 (101.43)
     - 103.26
     - 21.12 (21.11)
     - 0.147 (0.147)
     - 105 s, 10 and 0
   * - sf, 1.62 V
     - 14.81 (14.76)
     - 101.36 (101.36)
     - 103.26
     - 24.31 (24.28)
     - 0.407 (0.407)
     - 93 s, 7 and 0
   * - sf, 1.98 V
     - 14.80 (14.75)
     - 101.23 (101.23)
     - 103.25
     - 24.31 (24.28)
     - 0.154 (0.154)
     - 212 s, 178 and 3
   * - fs, 1.62 V
     - 15.25 (15.19)
     - 101.48 (101.49)
     - 103.28
     - 25.05 (25.02)
     - 0.260 (0.260)
     - 90 s, 13 and 0
   * - fs, 1.98 V
     - 15.26 (15.21)
     - 101.43 (101.44)
     - 103.27
     - 25.06 (25.03)
     - 0.145 (0.146)
     - 84 s, 27 and 0

Every specification row and goal holds at every corner and supply. The
sizing's network predicts every figure within 0.07 uV, 0.01 % of cover and
0.06 uV of jump. The sign-off run within ``.ci/run`` at commit bb22b81 gave
the same least step, least cover, largest jump and largest change of I_L over
the ten runs. The time of the ten runs together, and of the earlier testbench
of commit 411e0d1, is in Design review findings, section CI time.

Tap figure
~~~~~~~~~~

``make ladder-figure`` runs the testbench at tt and at sf, the corner of least
cover, both at 1.98 V, and draws ``doc/figures/ladder_taps.png`` from their
tap tables with ``python -m artrim figures --ladder``.

.. figure:: figures/ladder_taps.png

   V(TRIM) - V(TRIMREF) against the code of each stage at tt and sf, both at
   1.98 V, at the 50 mV and the 300 mV read. Left, the coarse code with the
   fine and finer codes at 0, in mV. Middle, the fine code at coarse code 8
   with the finer code at 0, in mV. Right, the finer code at coarse and fine
   code 8, in uV.
   Two runs of the ladder testbench at commit 0675056 made it, one ngspice
   run on each of two cores, and ``python -m artrim figures --ladder`` drew it
   from their tap tables.

The two runs of the figure printed the same step_min_uv, cover_pct,
cover_max_pct, jump_max_uv and il_change_pct as the sign-off runs of the table
at tt and at sf, 1.98 V, to the digits that the table shows. The run at tt
solved 5 points again from scratch, took 72 s of wall time and
34.8 iterations a point. The run at sf solved 179 points again from scratch
and 3 in small steps, and took 190 s and 97.4 iterations a point.

Against the testbench of 1,472 operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench of commit 411e0d1 ran every one of the 736 codes at both read
levels as an operating point of its own. Both testbenches ran side by side on
one core each, at tt and at fs, both at 1.62 V, on the working tree that
became commit 551addd.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Quantity
     - tt, 1.62 V
     - fs, 1.62 V
     - Bound of the comparison
   * - CPU time, this testbench over the earlier one
     - 101 s over 906 s, 0.112
     - 105 s over 1,090 s, 0.097
     - 0.1
   * - step_min_uv
     - 15.0317 against 15.029
     - 15.247 against 15.2441
     - 0.01 uV
   * - cover_pct, jump_max_uv, il_change_pct
     - equal to the printed digits
     - equal to the printed digits
     - 0.01 uV, 0.01 %
   * - cover_max_pct
     - 103.271 against 103.269
     - 103.277 against 103.353
     - 0.01 %
   * - Codes whose taps differ by more than 0.01 uV
     - 8 of 1,472, at most 0.38 uV
     - 14 of 1,472, at most 0.43 uV
     - none

The step differs by 0.003 uV because this testbench reads the finer taps,
where the earlier one applied each finer code, and the finer tree's leakage
reaches the string at another tap. The taps that differ by more than 0.01 uV,
and the cover_max_pct of fs, come from points where the earlier testbench's
operating point stopped short of the solution. A third solution of every
point, from scratch and then twice from its own solution, with the points that
fail the TRIM check of this testbench left out (34 at tt and 11 at fs), agrees
with this testbench within 0.0001 uV at every one of its 1,376 and 1,422
codes, and with the earlier testbench only within 0.38 uV and 0.43 uV. Those
decks were run from a folder outside the repository and are not kept.

Two of the comparison's bounds are missed. At tt this testbench takes 0.112 of
the earlier one's CPU time against 0.1, and the taps and the cover of the
points where the earlier testbench stopped short differ by more than the
bounds.

Checks of the figures
~~~~~~~~~~~~~~~~~~~~~

To check the testbench's taps against a hand calculation yourself, run this
from the repository root::

    python -m pytest -v -s tests/test_ladder_bench.py -k hand

The test runs the testbench's own decks at tt and 1.8 V for two codes, on the
design's own sizes in ``design/sizes.toml``. It compares their taps against
TRIMREF at the 50 mV read with a hand calculation, I_L times the summed
segments of the PDK's formula, with the loading of the coarse segment by the
fine string and of the fine segment by the finer string.

.. list-table:: Taps against the hand calculation at tt, 1.8 V and the 50 mV read, I_L = 51.3813 nA, commit 0675056
   :header-rows: 1
   :widths: 25 25 25 25

   * - Code
     - Simulated
     - Hand calculation
     - Difference
   * - (11, 5, 9), above TRIMREF
     - 11,635.20 uV
     - 11,640.18 uV
     - -0.043 %
   * - (3, 10, 6), below TRIMREF
     - -15,004.92 uV
     - -15,012.36 uV
     - -0.050 %

Both codes agree within 0.05 %, against a bound of 2 %.

``tests/test_ladder_sizing.py`` holds the sizing's nodal solution of one code
to the same hand calculation within 0.1 %, and ``tests/test_ladder_figures.py``
holds the figure code to recorded tables with defects just past each limit.
The same test file holds the testbench's checks of a solved point to recorded
sweeps, as recorded at commit bb22b81. In one, along XSPICE's path, fourteen
points stopped short of the solution, the first 0.881 uV and another 4.747 uV
from its finer tap. In the other, from this testbench, three points are false
solutions with microamperes of I_L, which the testbench refuses with their
place until their solutions from the second run take their place. Cases just
past the TRIM check, the band of I_L and the span of the taps, and a missing,
short or garbled sweep file, fail as they must.
``tests/test_trimladder_netlist.py`` simulates the decoders at tt for every
4-bit code of every stage and requires exactly one select line of each
predecoder to be asserted.
