Carry error of bit 9 from the array's east edge
================================================

The first drawn cdac met DRC and LVS, but model_cdac on its extracted netlist gave a carry error
of -0.55 LSB on bit 9 at tt against the row's 0.25 LSB (cdac_carry). The other carries read 0.00
to 0.04 LSB. The run was `signoff sim signoff/hopewell.toml model_cdac --corner tt --samples 0`
on that layout; its folder was reused by the run of the fix, so only the figures below remain.

=====  =====================  ======================================
bit    carry error (LSB)      extracted coupling to TOP a unit (aF)
=====  =====================  ======================================
9      -0.549                 507.2
8      0.006                  513.0
7      0.043                  513.8
6      0.004                  512.1
5      0.017                  513.2
=====  =====================  ======================================

Cause
-----

The kit's MIM unit carries a metal 4 stub of its bottom plate on its east side, 1.66 um from the
next column's metal 4 top-plate strap. Every unit's bottom plate therefore couples to TOP through
its east neighbour's strap, except in the east column, whose neighbour is the grounded dummy
ring. That column holds 40 units of bit 9 (the image of column 0), and each of them lacked about
70 aF, which is 2.8 fF over the bit, or 0.55 of a unit.

Fix
---

A grounded metal 4 line now stands between every stub and the next strap, in both arrays, from
the south dummy band to the last row, so each stub sees TOP only through its own unit's strap.
The top-plate bar was also moved 1.16 um clear of the last row's stubs, so the units of the
north row couple to it no more than to the rest. On the same run the carries read 0.023 (bit 9),
0.020, 0.001, 0.005 and 0.003 LSB, and the coupling a unit is 437.2 to 438.8 aF on every plate.
The figures come from the extracted layout; Magic's SKY130 extraction has no fringe rules for
capm, so fringe from the MIM edges is not in them.
