Layout primitives
=================

``python -m artrim layout`` draws the layouts with klayout.db from the
project's own primitives, without any cell or PCell of the PDK. The layer
numbers come from the PDK's KLayout layer properties, and the drawing rules
are the periphery rules of the PDK's rule manual, kept in
``artrim/layout/tech.py`` in nm under their rule names. Every shape lies on
the 5 nm grid, and a shape off the grid stops the drawing.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Primitive
     - Contents
   * - MOS finger row
     - pfet_01v8 or nfet_01v8 fingers of width W and length L in one
       diffusion, with a dummy gate at each end. Each source or drain column
       carries licons, a li1 strip, mcons and a met1 strip.
   * - Gate contacts
     - a poly bar over the active gates with a li1 and met1 strap, and a
       contact on each dummy tied in li1 to the outer source column
   * - N-well with body tap
     - an n-well around the fingers, with an n+ tap strip below them and a
       met1 pad at each end of the strip
   * - Guard ring
     - a tap ring with its implant, licons, li1 and met1 on all four sides
   * - Bus and drop
     - a horizontal met2 bus, and a met1 strip extended to it and joined by
       vias

Test row nfetrow
----------------

nfetrow proves the nfet_01v8 side of the MOS finger row through sign-off.
Run ``python -m artrim layout nfetrow`` to draw it into
``build/gds/nfetrow.gds``. It holds two fingers of W/L 2/0.15 with a dummy at
each end, in a substrate guard ring. Its ports are G, D, S and VSS, where VSS
is also the body. In the sign-off runs at commit 552fdb6 and within
``.ci/run`` at commit bb22b81 it passes DRC and LVS, with 3.57 fF of wiring
capacitance in 37.03 um2.
