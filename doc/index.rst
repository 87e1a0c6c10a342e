artrim user guide
=================

artrim sizes offset-trimmed read buffers for crossbar memory rows and proves
them on one SKY130 block, trimbuf. The block is a PMOS-input two-stage buffer
that drives one row line to a read level of 50 mV or 300 mV. Its input offset
is trimmed through the n-well body of one input device by a three-stage
resistor ladder under a 12-bit code. This guide tells you how to run each
step of the tool, what the step builds and how its results compare with
ngspice and with the specification.

.. toctree::
   :maxdepth: 1

   tables
   bufcore
   ladder
   trimbuf
   trimpair
   primitives
   design_review

Running the tool
----------------

Run the tool from the repository root as ``python -m artrim COMMAND``, or
through make, which chains the steps. Each step reads files and writes files.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Result
   * - ``python -m artrim spec``
     - Prints the specification and compares it with the locked limits in
       ``signoff/trimbuf.limits.toml``. It fails on any difference in a
       specification row, a limit, a unit or a corner.
   * - ``python -m artrim tables``
     - Sweeps nfet_01v8 and pfet_01v8 with ngspice at every corner into
       ``build/tables/DEVICE_CORNER.mat`` and checks each table.
   * - ``python -m artrim size``
     - Sizes the amplifier bufcore from the tables, then the trim ladder
       trimladder from ngspice runs of its devices, and writes
       ``design/sizes.toml`` and ``design/predictions.toml``.
   * - ``python -m artrim netlist [CELL ...]``
     - Renders each cell's Jinja2 template to an xschem schematic in
       ``build/xschem/`` and netlists it with xschem and the PDK's xschemrc to
       ``build/netlist/CELL.spice``, as a subcircuit. The netlist keeps the
       symbols' simulation form, with mult and the junction areas, so that a
       Monte Carlo run draws each device's mismatch at its full width.
   * - ``python -m artrim layout [CELL ...]``
     - Draws each cell with klayout.db into ``build/gds/CELL.gds``.
   * - ``python -m artrim benches``
     - Writes the loop and supply testbenches of trimbuf from the
       predictions into ``build/benches/``.
   * - ``python -m artrim check-predictions``
     - Simulates bufcore at tt with ngspice and compares the loop gain, the
       unity-gain frequency and gmb/gm with the predictions.
   * - ``python -m artrim ladder-bench``
     - Runs the ladder testbench, which simulates trimladder at the codes
       that hold its figures at both read levels, one corner and one supply,
       writes the tap table and prints the ladder's figures. Sign-off runs it
       at every corner and supply.
   * - ``python -m artrim trim-bench``
     - Runs the trim testbench, which simulates trimbuf as a unity-gain
       buffer at its reference code and at every coarse code with the stages
       below at both ends, at both read levels, one corner and one supply,
       writes the trim table and prints range_mv and forward_mv. Sign-off
       runs it at every corner and supply.
   * - ``python -m artrim figures``
     - Draws the figure of the device tables into ``doc/figures/``. With
       ``--ladder LABEL=TABLE`` it draws the ladder's tap figure from tap
       tables of the ladder testbench instead, and with ``--trim
       LABEL=TABLE`` the offset figure from trim tables of the trim
       testbench.

The netlist and layout commands size trimpair from the ``[pair]`` table of
``design/sizes.toml``, which bufcore's netlist needs as well. ``--sizes``
names another sizes file, and ``--pair W/L/fingers`` in um draws the input
pair at another size, for example ``--pair 40/1/4``. Every size is checked
before anything is written.

Every step first reads ``spec.toml``. A missing, garbled or out-of-range
specification stops the step with a message that names the file and the key,
and nothing is written.

The specification
-----------------

``spec.toml`` holds the supply range of 1.62 V to 1.98 V, the bias current,
the two read levels, the row load and its two cases, the five corners and
every specification row. The load is four memory cells in parallel to
ground, each 13.7 kOhm in its low-resistance state or 845.9 kOhm in its
high-resistance state, with 2 pF of line capacitance. Each specification row
carries its kind. A binding row sets a figure that the design must meet, an
invariant row states a property that must hold whatever the sizes, and a
stretch row is a goal that gates nothing. The tests hold every row, limit,
unit and corner equal to the locked limits.

Sign-off
--------

Run ``make signoff``. It builds the netlists and layouts and runs
``signoff run signoff/trimbuf.toml``. Only a last line of ``SIGNOFF PASS`` is
signed off. A last line of ``SIGNOFF OPEN`` means that everything that failed
stands in ``signoff/pending``, the list of specification rows, cells and
faults that are not built or not met yet. CI prints that list at its end.
