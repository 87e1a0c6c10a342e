Design review findings
======================

This page keeps the result of the review of the trimbuf plan. For each finding
the table gives the case that fails, how serious it is, what was changed in the
plan (or why nothing was), and the testbench row or test that will show that
the change holds. You can use it to trace a sign-off row or a planted fault
back to the case it guards, and to see which findings are still open.

Findings DR1 to DR12 keep the numbers of the Design review of the trimbuf plan.
R2-1 is a case from a later review of the same plan.

So far only the input pair cell trimpair, the test row nfetrow and the test
that holds spec.toml equal to the locked limits are built. No finding concerns
any of them, so each entry names the row or test that will cover it and says
that it is not built yet.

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
       step at every corner, supply, read level and 4-sigma sample.
     - Not built yet. The ladder_cover and ladder_monotonic rows of the ladder
       bench, and the search_step row of the cal bench.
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
     - Not built yet. The search_step row of the cal bench, and both entries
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
     - Not built yet. The residual_offset row of the cal bench, 40 samples at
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
     - Not built yet. The residual_offset row of the cal bench, and a unit
       test of the crossing on a recorded sweep.
   * - DR5
     - The body_tap_to_vdd fault, which must fail trim_range. Its layout fails
       LVS, so sign-off lets the benches probe labelled nets only, and S and
       the reference body were internal nets. The probe error voids the run
       instead of failing the row.
     - Serious
     - TAIL, TRIMREF and TRIM are ports, labelled on metal in the top cell.
       The benches and the search probe ports only. The layout check fails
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
     - Not built yet. The phase_margin row of the loop bench at five corners
       and both supplies, and the miller_cap_quarter fault.
   * - DR7
     - The prediction check with the all-LRS load at the 50 mV read. The
       output stage gain A2 is near one there, so the unity-gain frequency is
       gm1 A2 / (2 pi Cc (1 + A2)), about 2.2 MHz. The planned equation gave
       4.76 MHz, 54 % off where the check allows 25 %.
     - Serious
     - The sizing writes the unity-gain frequency and the output pole for
       each load case, with G2 holding the load and the triode output sink,
       and takes every gm/ID from the tables.
     - Not built yet. The prediction check for every load case, and the
       gmb_sign_flipped fault.
   * - DR8
     - CI on a 2-core machine. About 750 model loads of 6 s to 9 s each, and
       six extractions, take about 25 minutes on 8 cores and 70 to 90 minutes
       on 2 cores, over the 60-minute limit.
     - Serious, open
     - No fix yet. Each calibration sample loads the models once and uses
       about 60 operating points, the table sweep runs its corners side by
       side, and sign-off starts once with all cores. The finding stays open
       until the time of one sample and of a whole CI run are measured.
     - Not built yet. The time of one calibration sample and of the whole CI
       run, measured as soon as the cal bench exists. The table sweep is
       built. At commit 38d295f it took 189 s of a 260 s CI run on 8 cores
       and 655 s of a 729 s CI run on 2 cores.
   * - DR9
     - Sign-off fails a figure that meets a lone maximum only by its sign. A
       signed residual_uv therefore fails the samples of one sign or passes a
       large residual of the other. forward_mv is negative in a sound design.
     - Serious for residual_uv, minor for forward_mv
     - residual_uv and step_uv are printed as magnitudes. forward_mv stays
       signed and is listed in as_printed of the trim bench.
     - Not built yet. The residual_offset and search_step rows of the cal
       bench, and the junction_bias row of the trim bench.
   * - DR10
     - The calibration condition was not stated. OUT minus INP also holds the
       finite-gain error V_read / (1 + A), which grows with the read level.
     - Minor
     - The search runs at the 50 mV read with the all-HRS load, where the
       finite-gain error is a few microvolts. R2-1 adds a second residual at
       the 300 mV read with the same load.
     - Not built yet. The residual_offset row of the cal bench, and the
       datasheet, which will state the condition.
   * - DR11
     - At the low resistor corner the trim reaches about +/-6.9 mV, against
       5 mV to 6 mV of untrimmed offset in 400 samples.
     - Minor
     - The sizing sets the coarse span to cover 4.5 sigma of the predicted
       offset at every corner.
     - Not built yet. The trim_range row of the trim bench, and the
       400-sample Monte Carlo target.
   * - DR12
     - The tree switches have about twice the resistance at the 50 mV read
       as at the 300 mV read. A ladder bench at one S level misses the worst
       cover.
     - Minor
     - The ladder bench holds the bottom of the ladder at the S voltage of
       each read level.
     - Not built yet. The ladder_cover and ladder_monotonic rows of the
       ladder bench.
   * - R2-1
     - The search trims at the 50 mV read only, and the same code serves the
       300 mV read. The mirror that sources I_L loses most of its headroom
       between the two, and the body trim falls with I_L. The case holds, as
       shown in `Trim current across the read levels`_.
     - Serious
     - After the search, the cal bench simulates the residual with the chosen
       code and the all-HRS load at both read levels, and prints the larger
       magnitude as residual_uv. The I_L source must keep its current within
       2 % across the two read levels.
     - Not built yet. The residual_offset row of the cal bench, taken at both
       read levels.

Trim current across the read levels
-----------------------------------

The search sets the code at the 50 mV read. When the same code serves the
300 mV read, S rises from about 1.09 V to 1.34 V at ss and 1.62 V, and the top
of the coarse string, 80 mV above S, rises with it. The PMOS mirror that drives
I_L from VDD into the top of the string then has 0.20 V across it instead of
0.45 V. The body trim is proportional to I_L, so any fall of I_L returns the
same share of the trimmed offset. A fall of 2 % returns 100 uV of a 5 mV
trimmed offset, which is the whole residual_offset limit.

The review deck ``benches/review/trim_current_headroom.sp`` simulates the
mirror alone. It holds two plain sky130_fd_pr__pfet_01v8 mirrors, of W/L 2/4
and 8/4, each with a 1 uA reference branch. One voltage source holds both
outputs at the top of the string and is swept in a single DC sweep from
VDD - 0.45 V to VDD - 0.20 V. The run uses the ss models at 27 C, VDD 1.62 V
and one thread. Set PDK_ROOT to the kit's location and run it from the
repository root:

.. code-block:: console

   $ ngspice -b benches/review/trim_current_headroom.sp

The figures below come from that deck at the ss corner with ngspice 45. The
returned offset is 5 mV times the fall of I_L.

.. list-table::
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

The case holds for the plan, which fixes no size for the I_L mirror. A plain
mirror of W/L 2/4 loses three times the 2 % that the residual allows, because
at its gm/ID its output needs roughly 2/(gm/ID), about 0.26 V, to stay out of
triode. A plain mirror of W/L 8/4 stays within 2 % at this corner, but its
65 uV already takes two thirds of the residual_offset limit. The run covers
the ss corner alone and includes no mismatch.

The fix sets two rules for work that is not built yet. The cal bench takes the
residual after the search with the chosen code and the all-HRS load at both
the 50 mV and the 300 mV read, and prints the larger magnitude as
residual_uv. The I_L source keeps its current within 2 % between the two read
levels at every corner and supply. At the 300 mV read the
residual also holds the finite-gain error 300 mV / (1 + A), so the loop gain
with the all-HRS load must keep that error to a few microvolts as well, for
example 10 uV at 90 dB.
