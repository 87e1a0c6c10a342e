Input pair trimpair
===================

trimpair is the input pair of trimbuf. Device A is the trimmed device, whose
body the ladder drives. Device B is the reference device, whose body sits at
the calibration reference tap. Both are pfet_01v8 and share the source node S,
which the tail current feeds.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - G_A
     - met2
     - gate of the trimmed device A
   * - G_B
     - met2
     - gate of the reference device B
   * - D_A
     - met2
     - drain of A, to the folded cascode
   * - D_B
     - met2
     - drain of B, to the folded cascode
   * - S
     - met2
     - common source, the TAIL node of the block
   * - BODYA
     - met2
     - n-well body of A, the TRIM node of the block
   * - BODYB
     - met2
     - n-well body of B, the TRIMREF node of the block
   * - VSS
     - met1
     - substrate guard ring

Devices
-------

The table gives the devices at the present sizes of ``design/sizes.toml``.
Each dummy device has one finger at each end of each of its device's two
groups, four at any size.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Instance
     - W/L per finger
     - Fingers
     - Terminals (D G S B)
   * - MA
     - 7.875/1
     - 8
     - D_A G_A S BODYA
   * - MB
     - 7.875/1
     - 8
     - D_B G_B S BODYB
   * - MDUMMYA
     - 7.875/1
     - 4
     - S S S BODYA
   * - MDUMMYB
     - 7.875/1
     - 4
     - S S S BODYB

Drawing the pair
----------------

Run ``make netlist`` and ``make gds``, or the commands that they call::

    python -m artrim netlist trimpair
    python -m artrim layout trimpair

They write ``build/netlist/trimpair.spice`` and ``build/gds/trimpair.gds``.
Both draw the pair at the size of the ``[pair]`` table of
``design/sizes.toml``, which the sizing writes. For the present sizes that is
W/L 63/1 um per device in eight fingers of 7.875 um. Without a sizes file
they draw W/L 40/1 um in four fingers of 10 um. ``--pair W/L/fingers`` in um
draws another size, for example ``--pair 40/1/4``. The number of fingers must
be a multiple of four, so that each device splits into two groups with a
source column at both ends.

Layout
------

The four finger groups stand in a row in the order A, B, B, A, so that both
devices share one centroid. Each group sits in its own n-well with an n+ tap
strip below its fingers. The wells of A join at BODYA and the wells of B at
BODYB, so that the trim moves the body of A alone. Every group carries a dummy
gate at each end, whose gate, source and drain are tied to S in li1. The
dummies give each active finger the same poly neighbours, and being at the
source potential they carry no current.

The gates of a group are joined by a poly bar above the diffusion and
strapped in met1. Each source or drain column rises in met1 and drops to a
met2 bus below the wells. The gate buses run above the wells. A p+ tap ring
tied to VSS surrounds the pair. Every port is a met2 bus labelled at its left
end, except VSS, which is labelled on the ring.

Results
-------

The table gives the results of sign-off with signoff 1.6c at two sizes. The
40/1 um pair in four fingers comes from ``make signoff`` at commit 552fdb6.
The 63/1 um pair in eight fingers comes from the sign-off within ``.ci/run``
at commit bb22b81, which drew the pair from ``design/sizes.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Check
     - 40/1 um, 4 fingers, commit 552fdb6
     - 63/1 um, 8 fingers, commit bb22b81
   * - DRC
     - no violation in the PDK's KLayout deck or in Magic's full rules
     - no violation in the PDK's KLayout deck or in Magic's full rules
   * - LVS
     - 4 devices and 8 ports match, after parallel fingers are merged
     - 4 devices and 8 ports match
   * - Extraction
     - 119.1 fF of wiring capacitance
     - 145.2 fF of wiring capacitance
   * - Area
     - 815.96 um2, 40.88 um by 19.96 um
     - 931.70 um2, 52.24 um by 17.835 um
