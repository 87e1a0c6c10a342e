Design review findings
======================

This page keeps the result of the review of the trimbuf plan. For each finding
the table gives the case that fails, how serious it is, what was changed in the
plan (or why nothing was), and the specification row or test that will show
that the change holds. You can use it to trace a specification row or a
planted fault back to the case it guards, and to see which findings are still
open.

Findings DR1 to DR12 keep the numbers of the Design review of the trimbuf plan.
R2-1 is a case from a later review of the same plan. R3-1 to R3-5 come from
its third round, the review of the changed calibration part, and R4-3 and
R4-4 from its fourth, the review of the changes after the sized design was
measured.

The device tables, the input pair cell trimpair, the test row nfetrow and the
test that holds spec.toml equal to the locked limits are built. The
constraints of the sizing step, the loop and supply testbenches and a test of
the predicted drift terms against ngspice came with the entries R3-1 to R3-5,
and the entries that they cover name them. The ladder sizing, the cell
trimladder and its ladder testbench with two goals cover DR1, DR12, R3-4 and
R3-5, and the ladder's share of the drift in R2-1 and R3-1. The ladder sizing
chooses the trim-current source and holds the change of I_L between the read
levels to 1.2 % and the source's headroom at every corner and supply, as Trim
ladder trimladder and its sizing shows in its section Constraints. The whole
block trimbuf with its trim, supply and loop testbenches holds the
trim_range, junction_bias, quiescent_current, loop_gain and phase_margin rows
at schematic level, as Read buffer trimbuf and its testbenches shows.
Everything else that an entry names is marked as not built yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Codes (c-1,15,15) and (c,0,0) at tt and 1.8 V. If the overlap between
       stages is one whole resistor unit, it is 20 % to 33 % of a coarse step,
       and the jump across a coarse boundary is 65 uV to 340 uV input-referred.
       The switch loss cannot cancel it, because it changes two to three times
       between the read levels.
     - Serious
     - Every tap has its own overlap segment of about 3 % of a step, in the
       same resistor material as the steps. Each lower string is at least 100
       times the resistance of its four series switches at ss, 1.98 V and the
       50 mV read. The lower span stays within 100 % to 104 % of the upper
       step at every corner, supply, read level and 4-sigma sample. R3-4
       lowers the upper edge where the coarse step is large.
     - The ladder sizing, which sizes every overlap segment for a cover of at
       least 100 % at 4 sigma of res_xhigh_po mismatch with the loading and
       the switches counted. The ladder_cover and ladder_monotonic rows of
       the ladder testbench on trimladder at every corner, both supplies and both
       read levels, at schematic level. The search_step row of the cal testbench
       is not built yet.
   * - DR2
     - A step figure that compares the chosen code only with the code below it
       sees a coarse-boundary jump in about one sample in 256. The
       search_step entry of the coarse_outputs_swapped fault then goes
       uncaught. A search that stops on a non-monotonic stage voids the run,
       which is no catch either.
     - Serious
     - step_uv is the largest magnitude over the chosen finer code and its
       two neighbours, and over the lower and upper boundaries of the chosen
       coarse and fine codes. The search records a non-monotonic stage in its
       report and still prints its figures.
     - Not built yet. The search_step row of the cal testbench, and both entries
       of the coarse_outputs_swapped fault.
   * - DR3
     - residual_offset at every corner, when the search reads a second ladder
       instance. That copy has its own resistor and mirror mismatch. With
       0.9 % between the strings and 1.2 % sigma in I_L, the error is 124 uV
       to 160 uV input-referred at 1 sigma.
     - Serious
     - Every stage decision reads the block's own ladder in the same run, as
       V(TRIM) minus V(TRIMREF) with the forcing source opened. The table of
       the stand-alone ladder only seeds the search and is kept in the report
       as the prediction.
     - Not built yet. The residual_offset row of the cal testbench, 40 samples at
       each of five corners, and the 400-sample Monte Carlo target.
   * - DR4
     - residual_offset in any sample with a real offset. The forcing current
       returns to S through the shared coarse string and moves TRIMREF by
       30 % to 60 % of the forced difference. The zero crossing then lands
       0.4 to 1.5 times the untrimmed offset away from the true one.
     - Serious
     - The sweep is read against V(TRIM) minus V(TRIMREF), both probed. It is
       repeated over a narrow range with the code set near the first
       crossing, where the forcing current is small.
     - Not built yet. The residual_offset row of the cal testbench, and a unit
       test of the crossing on a recorded sweep.
   * - DR5
     - The body_tap_to_vdd fault, which must fail trim_range. Its layout fails
       LVS, so sign-off lets the testbenches probe labelled nets only, and S and
       the reference body were internal nets. The probe error voids the run
       instead of failing the row.
     - Serious
     - TAIL, TRIMREF and TRIM are ports, labelled on metal in the top cell.
       The testbenches and the search probe ports only. The layout check fails
       when one of these labels is missing.
     - Not built yet. Both entries of the body_tap_to_vdd fault, and the
       tests of the layout check.
   * - DR6
     - The all-HRS load at the 50 mV read at ss and 1.62 V, which has the
       least output current. The planned 24 MHz output pole needed a gm/ID of
       32 to 58 from the output device, more than pfet_01v8 reaches. The
       margin was 42 to 56 degrees before the nulling resistor.
     - Serious
     - The phase-margin design case is the all-HRS load at the 50 mV read, at
       the slow and at the fast corner. The output stage stands at about
       12 uA, or the Miller capacitor grows instead. The nulling resistor is
       1/gm2 or more and is sized in that case.
     - The sizing step holds the phase margin 8 degrees above the row for
       both loads at both read levels, at every corner and both supplies,
       and sizes the nulling resistor between 1/gm2 and 1.5/gm2 of the
       all-HRS load at the 50 mV read. The loop testbench prints the least phase margin at schematic
       level. Not built yet are the phase_margin row on the laid-out block
       and the miller_cap_quarter fault.
   * - DR7
     - The prediction check with the all-LRS load at the 50 mV read. The
       output stage gain A2 is near one there, so the unity-gain frequency is
       gm1 A2 / (2 pi Cc (1 + A2)), about 2.2 MHz. The planned equation gave
       4.76 MHz, 54 % off where the check allows 25 %.
     - Serious
     - The sizing writes the unity-gain frequency and the output pole for
       each load case, with G2 holding the load and the triode output sink,
       and takes every gm/ID from the tables.
     - The prediction check for both loads at both read levels at tt, and
       the gmb_sign_flipped fault, which sign-off catches. The check also
       showed a cause of error that the equation leaves out. OUT drags the
       output sink's gate through the sink's gate-drain capacitance at the
       50 mV read, which lowers A2 near the crossing, so bufcore holds that
       gate with a capacitor and the tool counts what is left.
   * - DR8
     - CI on a 2-core machine. About 750 model loads of 6 s to 9 s each, and
       six extractions, take about 25 minutes on 8 cores and 70 to 90 minutes
       on 2 cores, over the 60-minute limit.
     - Serious, open
     - The budget is 60 minutes on the machine that CI runs on, 8 cores
       today, with 25 minutes as the aim there. On 2 cores the time is
       measured and stated. The ladder testbench solves 512 operating points a
       run instead of 1,472, the project's own runs load only the continuous
       models, and the tests run on every core. The cal testbench is planned from
       one calibration-like run, timed now, in `CI time`_ below.
     - The CI run time recorded by every landing, and the times of every
       step, testbench and fault in `CI time`_. The 2-core case stays open,
       because the cal testbench alone, with its two fault entries, is estimated
       at 36 to 64 minutes on 8 cores and two to four hours on 2 cores with
       every operating point from scratch. Started from checked points, as the
       testbenches of the whole block are, the estimate is about 13 minutes on
       8 cores and 50 minutes on 2 cores.
   * - DR9
     - Sign-off fails a figure that meets a lone maximum only by its sign. A
       signed residual_uv therefore fails the samples of one sign or passes a
       large residual of the other. forward_mv is negative in a sound design.
     - Serious for residual_uv, minor for forward_mv
     - residual_uv and step_uv are printed as magnitudes. forward_mv stays
       signed and is listed in as_printed of the trim testbench.
     - The trim testbench prints forward_mv signed, lists it in as_printed,
       and the junction_bias row holds at schematic level at every corner and
       both supplies. Not built yet are the residual_offset and search_step
       rows of the cal testbench.
   * - DR10
     - The calibration condition was not stated. OUT minus INP also holds the
       finite-gain error V_read / (1 + A), which grows with the read level.
     - Minor
     - The search runs at the 50 mV read with the all-HRS load. R2-1 adds a
       second residual at the 300 mV read with the same load, and R3-2 books
       the change of the finite-gain error between the read levels in the
       drift budget.
     - Not built yet. The residual_offset row of the cal testbench, and the
       datasheet, which will state the condition.
   * - DR11
     - At the low resistor corner the trim reaches about +/-6.9 mV, against
       5 mV to 6 mV of untrimmed offset in 400 samples.
     - Minor
     - The sizing sets the coarse span to cover 4.5 sigma of the predicted
       offset at every corner.
     - The sizing step, which sets the span to 4.5 sigma of the predicted
       offset, and the trim_range row of the trim testbench, which holds at
       schematic level at every corner and both supplies. Its least, 6.41 mV
       at ff and 1.62 V in the sign-off run of commit 88aa441, is the low
       resistor corner. Not built yet is the 400-sample Monte Carlo target.
   * - DR12
     - The tree switches have about twice the resistance at the 50 mV read
       as at the 300 mV read. A ladder testbench at one S level misses the worst
       cover.
     - Minor
     - The ladder testbench holds the bottom of the ladder at the S voltage of
       each read level.
     - The ladder testbench holds S at the pair's predicted source voltage at
       both read levels, for each corner and supply. Its ladder_cover and
       ladder_monotonic rows pass at schematic level.
   * - R2-1
     - The search trims at the 50 mV read only, and the same code serves the
       300 mV read. The mirror that sources I_L loses most of its headroom
       between the two, and the body trim falls with I_L. The case holds, as
       shown in `Trim current across the read levels`_.
     - Serious
     - After the search, the cal testbench simulates the residual with the chosen
       code and the all-HRS load at both read levels, and prints the larger
       magnitude as residual_uv. The drift budget of R3-1 replaces the
       earlier 2 % rule for I_L. At a 5 mV trim and at every corner, the
       amplifier's share of the drift between the read levels stays within
       60 uV, and I_L, the ladder's share, changes by at most 1.2 %. The
       worst corner for the height of S is sf, not ss.
     - The sizing step holds the amplifier's share at every corner. The
       ladder sizing chooses the trim-current source that the ladder draws,
       with the top of the whole span at least 100 mV below VDD, and holds
       the change of I_L between the read levels to 1.2 % at every corner
       and supply. The goal il_change_pct of the ladder testbench checks it
       in sign-off. Not built yet is the residual_offset row of the cal
       testbench, taken at both read levels.
   * - R3-1
     - A 5.0 mV sample at sf and 1.62 V with the all-HRS load, 1.3 mV of it
       from the pair and 3.7 mV from the folded-cascode devices. From the
       50 mV to the 300 mV read, I_L of a 32/4 mirror falls 0.99 %
       (49.5 uV of trim), the tail current 0.74 % (27.6 uV) and gmb/gm
       0.14 % (6.8 uV), and the finite-gain error moves by about 25 uV. The
       residual drifts by 109 uV. The two finer neighbours of the chosen
       code move it by about 4 uV only, so the sample prints 105 uV against
       the 100 uV limit. With a sigma of 2 mV, about 2.7 of 400 samples at
       sf fail.
     - Serious
     - The search measures the drift with the chosen code, moves its target
       by half of it and chooses the fine and finer codes again. Of the two
       codes it keeps the one whose larger residual is smaller. The sizing
       holds the whole drift at a 5 mV trim to 120 uV at every corner, with
       the tail-current term counted, in the two shares of the drift budget
       (see `Trim current across the read levels`_).
     - The amplifier's share is a constraint of the sizing step at every
       corner, and a test compares the predicted drift terms with ngspice
       at sf and 1.62 V. The ladder's share, the change of I_L within 1.2 %,
       is a constraint of the ladder sizing at every corner and supply, and
       the ladder testbench's goal il_change_pct. Not built yet are the drift
       split of the search, the residual_offset row of the cal testbench at
       both read levels over 40 samples at five corners, and the 400-sample
       Monte Carlo target.
   * - R3-2
     - The all-HRS load at the 50 mV read at tt and 1.8 V. At a 50 mV drain
       the output sink is in triode, 184 uS for a 10/1 sink at 12 uA, so
       the second stage adds about 1 dB. The loop gain is then 61 dB to
       78 dB, not the 80 dB that the plan counted on. The finite-gain error
       changes between the read levels by 50 mV/A50 minus 300 mV/A300,
       about 37 uV with a first stage of 60 dB, and with the opposite sign
       to the plan's formula.
     - Serious
     - The plan drops its 80 dB rule. The sizing books the finite-gain term
       from the all-HRS loop gain at each read level, inside the amplifier's
       share of the drift budget of R3-1. The loop testbench prints the all-HRS
       gain at both read levels.
     - The loop testbench, which prints the all-HRS loop gain at the 50 mV and
       at the 300 mV read as figures of its own. The sizing step books the
       finite-gain term from these gains in the amplifier's share. Not built
       yet is the residual_offset row of the cal testbench.
   * - R3-3
     - No load at tt, 1.8 V and the 300 mV read. A sink biased for 12 uA at
       a 50 mV drain leaves triode at 300 mV and carries 34.8 uA as a 4/1,
       22.5 uA as a 10/1 and 18.3 uA as a 20/1 device. The quiescent current
       is then 48.8 uA, 36.5 uA or 32.3 uA, over the 30 uA limit.
     - Serious
     - Either a replica whose drain follows the output holds the sink
       current equal at both read levels, or the sink is sized in weak
       inversion and its current at the 300 mV read is booked. The supply
       testbench prints the larger quiescent current of the two read levels.
     - The sizing step holds the quiescent current of buffer and ladder to
       30 uA at 1.8 V at both read levels, with the output sink booked at
       its larger current. The supply testbench prints iq_ua as the larger of
       the two read levels, on the whole block. The quiescent_current row
       holds at schematic level, at most 16.68 uA at ff in the sign-off run
       of commit 88aa441.
   * - R3-4
     - ss and 1.62 V with a coarse span of 4.5 sigma. That span is about
       79 mV of body voltage at the low resistor corner and 91 mV at the
       high one, a coarse step of 1.52 mV input-referred. With both lower
       stages at 104 % of a step, the jump from (c-1,15,15) to (c,0,0) is
       3.84 % of a coarse step, 58 uV against the 50 uV search_step limit,
       and ladder_cover does not see it. A 1 % rule for I_L would also need
       a 256/4 mirror at sf, where 0.164 V of headroom is left.
     - Serious
     - The jump across a coarse boundary stays within 40 uV input-referred
       at every corner. The upper edge of the window then follows each
       corner's coarse step, and the sizing chooses the split of the 12 bits
       over the stages. The ladder testbench prints cover_max_pct and
       jump_max_uv, each against a goal. The drift budget of R3-1 replaces
       the rule for I_L.
     - The ladder sizing holds the jump within 40 uV at every corner and
       within the 50 uV of search_step at 4 sigma of overlap mismatch, and
       keeps the 4/4/4 split because it meets both. The ladder testbench prints
       cover_max_pct and jump_max_uv, and the goal jump_max_uv at most 40
       gates at every corner and both supplies. The goal il_change_pct at
       most 1.2 holds the ladder's share of the drift budget. The
       search_step row of the cal testbench is not built yet.
   * - R3-5
     - The headroom deck ran at ss, but S is highest at sf. At sf, 1.62 V
       and the 300 mV read, S is 1.357 V, 0.05 V above ss. A 16/4 mirror
       then loses 1.19 % instead of 0.98 %, and the tail keeps 0.263 V
       instead of 0.28 V. This page still gave the mirror rule as 2 %.
     - Minor
     - The plan names sf as the worst corner for the height of S. The
       headroom deck runs at sf, and this page gives the drift budget in
       place of the 2 % rule.
     - The constraints of the sizing step at every corner and both
       supplies, which include the headroom of the tail. The constraints of
       the ladder sizing at every corner and both supplies, which include
       the headroom of the trim-current source at both read levels and the
       1.2 % limit on the change of I_L, sf and 1.62 V among them. The sf
       run of the headroom deck in `Trim current across the read levels`_.
   * - R4-3
     - A 10 us VDD ramp or a 1 us INP edge forward-biases the junctions for
       microseconds.
     - Serious
     - The guide asks for a 1 ms ramp and a 10 us read change.
     - The startup testbench, not built yet
   * - R4-4
     - CI on 2 cores. Sign-off was taken to load the whole library section,
       7.8 s, for every run. The calibration rows and their fault entries ask
       for about 600 runs, 39 minutes of loading alone on 2 cores, and with
       the other testbenches, the tests and a ladder testbench cut to a tenth, about
       66 minutes on 2 cores before any analysis.
     - Serious
     - The budget is 60 minutes on the machine that CI runs on, 8 cores
       today, with 25 minutes as the aim there, and the 2-core time is
       measured and stated. The project's own runs load only the continuous
       models. One calibration-like run is timed before the cal testbench is
       built.
     - The measurements in `CI time`_. Sign-off's header includes the
       section's files directly and loads in 0.2 s to 0.4 s. The 7.7 s is
       ngspice's selection of a section with ``.lib``, which only the
       project's own decks used. Loading is therefore no part of the budget.
       The cost is the operating point. One of the whole block after a code
       change takes 700 to 1,000 Newton iterations from scratch. Started
       through nodesets from a checked point of the same load and read level,
       as the testbenches of the whole block now do, it takes about 25, which
       would cut the cal testbench to about 50 minutes on 2 cores by the
       estimate in `CI time`_, still too much for the whole run there.


Trim current across the read levels
-----------------------------------

The search sets the code at the 50 mV read. When the same code serves the
300 mV read, the source node S of the input pair rises by about 0.25 V. The
top of the coarse string sits 20 mV plus the coarse span above S, 80 mV with
the plan's 60 mV span, and rises with it. The PMOS mirror that drives I_L from
VDD into the top of the string, and the tail source above S, lose that much
headroom. S is highest at the sf corner, where the PMOS threshold shift is
largest, so sf at 1.62 V and the 300 mV read is the worst case for headroom,
and not ss.

The body trim is proportional to I_L, so a fall of I_L returns the same share
of the trimmed offset. A fall of 1 % returns 50 uV of a 5 mV trimmed offset.
I_L is one of four terms that make the residual drift between the read
levels. The other three belong to the amplifier. The tail current falls and
scales the part of the offset that comes from the folded-cascode devices,
gmb/gm of the trimmed device changes, and the finite-gain error
V_read / (1 + A) changes with the all-HRS loop gain at each read level. At the
50 mV read the output sink is in triode, so that loop gain is about the
first stage's alone (R3-2). The drift budget holds the two shares at a 5 mV
trim at every corner.

.. list-table:: Drift budget between the read levels, at a 5 mV trim
   :header-rows: 1
   :widths: 20 50 30

   * - Share
     - Terms
     - Largest change
   * - Amplifier
     - Tail current, gmb/gm of the trimmed device, finite-gain error from the
       all-HRS loop gain at each read level
     - 60 uV
   * - Ladder
     - I_L
     - 1.2 % of I_L, 60 uV
   * - Whole drift
     - Both shares
     - 120 uV

This budget replaces the earlier rule that I_L changes by at most 2 % between
the read levels. The search moves its target by half of the drift it measures
(R3-1), so the larger residual of the two read levels stays near 60 uV plus
one finer step, within the 100 uV of residual_offset.

Headroom at sf
~~~~~~~~~~~~~~

The review deck ``benches/review/trim_current_headroom_sf.sp`` measures S and
the trim-current mirror at the sf corner, VDD 1.62 V and 27 C. A pfet_01v8
input device of W/L 40/1 in four fingers carries 3.5 uA from an ideal source,
with its gate at the read level, its drain at ground and its body 50 mV above
its source. Four plain pfet_01v8 mirrors of W/L 8/4, 16/4, 32/4 and 128/4,
each with a 1 uA reference branch, drive a string top that an ideal source
holds at a fixed height above S. The deck sweeps the gate over the two read
levels, first with the string top 80 mV above S and then 111 mV above S.
It runs in one ngspice process with one thread and loads the models once. Set
PDK_ROOT to the PDK's location and run it from the repository root:

.. code-block:: console

   $ ngspice -b benches/review/trim_current_headroom_sf.sp

The figures below come from that command with ngspice 45 on the working tree
on top of commit 864f10a. The headroom is VDD minus S for the tail source and
VDD minus the string top for the mirror.

.. list-table:: S and headroom at sf, 1.62 V, 27 C
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - 50 mV read
     - 300 mV read
   * - S
     - 1.102 V
     - 1.352 V
   * - Headroom of the tail source
     - 518 mV
     - 268 mV
   * - Headroom of the mirror, string top 80 mV above S
     - 438 mV
     - 188 mV
   * - Headroom of the mirror, string top 111 mV above S
     - 407 mV
     - 157 mV

At the 50 mV read every mirror gives 0.992 uA to 0.993 uA. The table gives
the fall of I_L from the 50 mV to the 300 mV read, and the offset that it
returns of a 5 mV trimmed offset.

.. list-table:: Trim-current mirrors at sf, 1.62 V, 27 C
   :header-rows: 1
   :widths: 12 14 18 19 18 19

   * - Mirror W/L
     - gm/ID of the reference
     - Fall of I_L, top 80 mV above S
     - Offset returned, top 80 mV above S
     - Fall of I_L, top 111 mV above S
     - Offset returned, top 111 mV above S
   * - 8/4
     - 13.1
     - 1.53 %
     - 77 uV
     - 2.64 %
     - 132 uV
   * - 16/4
     - 15.3
     - 1.12 %
     - 56 uV
     - 1.71 %
     - 86 uV
   * - 32/4
     - 16.7
     - 0.95 %
     - 47 uV
     - 1.35 %
     - 67 uV
   * - 128/4
     - 17.4
     - 0.83 %
     - 42 uV
     - 1.10 %
     - 55 uV

With the plan's 60 mV coarse span the string top sits 80 mV above S, and a
plain mirror of W/L 16/4 or wider keeps the fall of I_L within the 1.2 % of
the ladder's share. A mirror of W/L 8/4, which stayed within 2 % in the ss
setting below, loses 1.53 % at sf. The second height is the 20 mV bottom plus
the 91 mV coarse span that 4.5 sigma of offset takes at the high resistor
corner (DR11 and R3-4). The sf corner has nominal resistors, so this height is
harsher than sf itself. There only the 128/4 mirror stays within 1.2 %. The
span comes from the sizing of the amplifier, and the ladder sizing chooses the
trim-current source and holds the ladder's share at that span. The deck
includes no mismatch.

The third review round measured S at 1.357 V at the 300 mV read and a fall of
1.19 % for a 16/4 mirror at sf with its own decks. The figures above lie
5 mV and 0.07 percentage points below these.

Headroom in the ss setting
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deck ``benches/review/trim_current_headroom.sp`` holds two plain
pfet_01v8 mirrors, of W/L 2/4 and 8/4, each with a 1 uA reference branch. One
voltage source holds both outputs at the top of the string and is swept in a
single DC sweep from 1.17 V to 1.42 V, VDD minus 0.45 V and VDD minus 0.20 V.
These heights come from an early estimate of S at ss, 1.09 V and 1.34 V. The
run uses the ss models at 27 C, VDD 1.62 V and one thread. The third review
round puts S at ss about 0.05 V below sf at the 300 mV read, so this setting
leaves the mirror less headroom than the ss corner itself, but more than sf,
0.20 V against 0.188 V at the 300 mV read. Run it the same way:

.. code-block:: console

   $ ngspice -b benches/review/trim_current_headroom.sp

The figures below come from that command with ngspice 45 on the working tree
on top of commit 864f10a. They equal those of the deck's first run.

.. list-table:: Trim-current mirrors in the ss setting, 1.62 V, 27 C
   :header-rows: 1
   :widths: 12 14 18 18 14 24

   * - Mirror W/L
     - gm/ID of the reference
     - I_L at 0.45 V (50 mV read)
     - I_L at 0.20 V (300 mV read)
     - Fall of I_L
     - Offset returned of 5 mV trimmed
   * - 2/4
     - 7.7
     - 0.991 uA
     - 0.930 uA
     - 6.19 %
     - 309 uV
   * - 8/4
     - 13.1
     - 0.993 uA
     - 0.980 uA
     - 1.30 %
     - 65 uV

A plain mirror of W/L 2/4 loses 6.19 %, five times the ladder's share,
because at its gm/ID its output needs roughly 2/(gm/ID), about 0.26 V, to stay
out of triode.

CI time
-------

This section measures what CI spends its time on, for DR8 and R4-4, and plans
the testbenches that are still to come.

Model loads
~~~~~~~~~~~

Sign-off writes a corner's library section out as ``.param`` and
``.include`` cards with whole paths, legacy discrete models included, and a
run with that header loads in 0.2 s to 0.4 s at ss, with or without
mismatch. A deck that selects the same section with ``.lib`` takes 7.7 s to
8.9 s, because ngspice reads the PDK's combined library to select it. Only the
project's own decks did that. They now take their cards from
``artrim.models``, which writes out the continuous part of the section and the
fixed-width resistors, and load in about 0.1 s. ``tests/test_model_cards.py``
holds one operating point of every device model that the project uses equal
with these cards to the full section's at every corner, to ten digits.

The table sweep keeps one ngspice run per device, corner and length. One run
per device and corner, looping over the lengths, took as long on 2 cores
(176.7 s against 175.5 s), and the tables of both equal those of the full
section at every point. The times of this subsection were recorded at commit
bb22b81.

Where the ladder testbench's iterations go
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the PDK's compatibility mode ngspice runs its whole operating-point search
at every point of a DC sweep, so every code of the ladder testbench of commit
411e0d1 was solved from scratch. That took 26 to 36 Newton iterations of
2.5 ms to 4 ms each on trimladder, where a point that changes nothing would
take 2 to 4. About one point in 50 landed on a false solution of the PDK's
resistor model and was solved again in small steps, each of them from
scratch too, which took more than the rest of the run at some corners. Per
iteration, the 221 BSIM4 devices and the 88 res_xhigh_po segments, whose
voltage coefficients ngspice evaluates as behavioural sources, take about
equal shares. These figures were recorded at commit bb22b81.

The testbench now reads the 16 finer taps of a coarse and fine pair in one
operating point, 512 points a run instead of 1,472, and holds TRIM to its tap
at every point. The ways of cutting the cost below were tried and are not
used.

- An event-driven XSPICE instance in the deck puts the DC sweep on XSPICE's
  path, which starts each point from the one before. A point then takes 2 to
  4 iterations where nothing changes and about 20 where the code inputs do,
  at 2.3 ms each, and 736 codes at tt and 1.62 V gave no false solution. At
  1.98 V, though, such a point can settle with a pass gate of a fine tree
  microvolts away from its state at the solution, 11 uV on FLOW at tt, and
  no check at the point shows it. At sf and 1.62 V such a sweep gave a least
  cover of 101.16 % where the sweep from scratch gives 101.36 %. Solving
  each code twice or three times along that path does not cure it. The
  testbench uses the path only to solve again, from scratch and then from
  their own solution, the points that miss its checks.
- Holding every net of the cell at its solution through testbench sources,
  then releasing them, still cost about 20 iterations at the release. The
  devices' limiting and ngspice's extrapolation of their voltages from the
  two points before set the count, not the starting point.
- A reltol of 1e-6 holds the taps tighter but stalled Newton at fs, and 3e-7
  and 1e-7 stalled it at tt.
- ``.option bypass=1`` cut a sweep from scratch by 2 %. In a deck of the whole
  block at ss it left every operating point on a state that is no solution,
  with OUT 390 mV above INP and 47 mA from VDD.
- ``itl1=300`` in place of 100 took 9 % more iterations for the same points.
- ``.option klu`` sent most of the first 64 points of the sweep at tt and
  1.62 V through gmin and source stepping, and had solved 40 of them after
  14 minutes. The default solver takes 2,137 iterations and 14.3 s for the
  64 points.
- A transient through the first 64 points at tt and 1.62 V, each code held
  for 1 ms with Gear integration, took 25,013 iterations in 4,137 time
  steps, about 390 iterations a point.
- Solving the points that miss a check again in steps of 1/8 or 1/4 of the
  count, in place of 1/16, saved at most a fifth of their iterations at sf
  and 1.98 V and left 16 or 40 of its 179 points unsolved instead of 3. Such
  a point took 184 iterations with five solutions and 148 with two, so most
  of its cost is the first solution, from scratch.

The first five ways were recorded at commit bb22b81. The last three were
measured on the decks of the testbench at commit ae4b8e6, and at sf and
1.98 V on those of the CI run of commit bb22b81. A profile of the sweep at tt
and 1.62 V, recorded at commit 5cc7721, puts about a quarter of ngspice's
time in one function that dispatches on the node types of an expression. The
resistor bodies of the PDK's res_xhigh_po model evaluate their voltage
coefficients as such expressions, 88 of them, and so do the testbench's 13
code and level sources. The testbench does not change the cell's resistors.

``iterations_per_point`` of the sign-off run at eef394d is 30 to 41, and 97 at
sf and 1.98 V, where 178 of the 512 points of the sweep from scratch miss the
checks and the testbench solves them again.

Side by side on one core each, at 1.62 V, the testbench took 0.112 of the CPU
time of the testbench of commit 411e0d1 at tt and 0.097 at fs, as Trim ladder
trimladder and its sizing shows in its section Against the testbench of 1,472
operating points. Within the runs of CI below, eight or two runs side by side, its ten
runs took 0.285 of the earlier ten's time on 8 cores (1,088 s against
3,818 s) and 0.286 on 2 cores (1,016 s against 3,550 s). The tenth that the
cut aimed at is reached at fs only.

The runs of CI
~~~~~~~~~~~~~~

Each run is ``.ci/run`` on a clean clone with a copy of the shared folder
beside it, an empty HOME and a virtual environment of its own, on this
machine's 8 cores or held to 2 cores with ``taskset -c 0,1``. The steps are
timed from the run's own output, and the sign-off checks give their own
times.

.. list-table:: Times of ``.ci/run``, in seconds of wall time
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Step
     - 411e0d1, 8 cores
     - 411e0d1, 2 cores
     - eef394d, 8 cores
     - afb8709, 2 cores
     - bb22b81, 8 cores
   * - Package install into a new environment
     - 49
     - not timed
     - 45
     - 49
     - 58
   * - Table sweep, 80 ngspice runs
     - 162
     - 421
     - 65
     - 217
     - 82
   * - Sizing
     - 143
     - 195
     - 96
     - 167
     - 142
   * - Tests
     - 623, one after another
     - 611, one after another
     - 159, eight side by side
     - 487, two side by side
     - 303, eight side by side
   * - Sign-off checks lock, drc, lvs and pex
     - 12
     - 12
     - 11
     - 12
     - 10
   * - Sign-off check spec, with the ten ladder runs, ten loop runs and five supply runs
     - 868
     - 1,853
     - 223
     - 523
     - 208
   * - The ten ladder runs together, each from its start to its end
     - 3,818
     - 3,550
     - 1,088
     - 1,016
     - 1,031
   * - Sign-off's fault gmb_sign_flipped
     - 174
     - 209
     - 113
     - 144
     - 140
   * - The whole run
     - 2,049
     - 3,359
     - 729
     - 1,619
     - 966

The runs at 411e0d1 end with a failed lock check, because the shared lock now
narrows three of the pending rows that that commit's list held wider. The
lock check takes no time, and every other check ran as it would have. In the
run at bb22b81 the ten ladder runs took 77 s to 204 s each, the longest at sf
and 1.98 V. The loop and supply runs take 1 s to 2 s each, 20 s in all, as
recorded at commit bb22b81.


The calibration testbench and what else is to come
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One calibration-like run was timed at ss and 1.62 V, as recorded at commit
bb22b81. It held sign-off's
header, the netlists of bufcore and trimladder wired as in the plan, the
all-HRS load at the 50 mV read, and twelve codes along a plausible search
path. Every code change costs an operating point from scratch of 700 to
1,000 Newton iterations, mostly dynamic gmin stepping, as twelve ``op``
commands or as a sweep along XSPICE's path alike, because there the
continuation from the point before fails within its 50 iterations and
ngspice falls back to the full search. A sample took 28.7 s alone on the
machine and 51 s as the median of 13 runs on a shared one. Per sample the time is about 1.6 s plus 2.3 s to 4.2 s
for each operating point.

Sign-off's help says that a fault entry with ``fails = "spec:ROW"`` simulates
that row alone, not whether it runs every sample. If it does, the cal testbench
and the two entries of the swapped-decoder fault ask for 600 runs, as the
plan counts. The table gives estimates from the timed run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Operating points a sample
     - CPU time of 600 runs
     - 8 cores
     - 2 cores
   * - 12, as timed
     - 17,400 s to 30,600 s
     - 36 to 64 minutes
     - 145 to 255 minutes
   * - 8, the plan's most on average
     - 11,800 s to 20,900 s
     - 25 to 44 minutes
     - 99 to 174 minutes
   * - 5, the plan's aim
     - 7,700 s to 13,400 s
     - 16 to 28 minutes
     - 65 to 112 minutes

Since commit 88aa441 the testbenches of the whole block start every
operating point after their first from a checked one, through nodesets on the
amplifier's nodes, as Read buffer trimbuf and its testbenches describes in its
section Starting points. There a code change costs 22 to 35 Newton iterations
and about 0.35 s, against 700 to 1,000 iterations and about 5 s from scratch.
A run of the trim testbench, one model load, one operating point from scratch
and 63 started from checked ones, took 34.5 s to 46.1 s in the sign-off run of
that commit, eight runs side by side. If the cal testbench starts its points
the same way, a sample of twelve operating points would take about 5 s for
the first and 4 s for the rest, about 10 s with the model load. That is about
6,000 s of CPU time for 600 runs, about 13 minutes on 8 cores and 50 minutes
on 2 cores. This is an estimate from the trim testbench's cost per operating
point, not a timed calibration run.

The sampled ladder testbench reads a few operating points of trimladder per
sample, 40 samples at two supplies, at about 0.1 s to 0.15 s an operating
point from scratch as recorded at commit bb22b81, a few minutes of CPU in
all. After extraction every testbench runs on netlists with the wiring's
capacitance, which changes no operating point but adds nodes. The ladder
testbench, 1,031 s of its ten runs at commit bb22b81 on 8 cores, is the one
to watch there. With every operating point from scratch, the budget of 60
minutes on 8 cores would hold the present run with the cal testbench at five
to eight operating points a sample, but not the aim of 25 minutes, and
2 cores could not hold it. Started from checked points, the cal testbench
would add about 13 minutes on 8 cores to the run of 949 s at commit 88aa441,
over the aim of 25 minutes, and about 50 minutes on 2 cores, which still
cannot hold the whole run within 60 minutes.
