==================================================
ENDCAP attempt 2: least nBuLay extent with the tie
==================================================

1. Design
=========

The cap keeps its four sites (2.00 um) and its tub tie, but its nBuLay ends as close to the tie as
the rules allow. The tie diffusion is 0.30 um wide and stands 0.19 um from the inner edge, from 1.51
to 1.81 um. The nBuLay starts 1.24 um before it, at 0.27 um from the outer edge, and the 0.62 um
NWell wall covers its end (0.27 to 0.89 um). The outer 0.27 um of the cap is bare substrate. The
nBuLay is 1.73 um wide in place of 2.00 um. It was drawn by the generator's endcap recipe with the
nBuLay start at 0.27 um, in a scratch copy of the tree at commit 11edca3.

2. Rule that bounds it
======================

The nBuLay must enclose the tie diffusion by 1.24 um (nmosi.b), and the NWell and nBuLay must
overlap by 0.62 um to close the ring (nmosi.d). The wall then keeps 0.62 um from the tie, above the
0.39 um of nmosi.c. One contact needs a diffusion of 0.30 um, and the tie stays 0.19 um from the
inner edge so that its pSD keeps pSD.b from the tie of a TAPBB beside it.

3. Checks
=========

The cap passed signoff ``drc`` (14 items), ``abutment`` (1), ``lvs`` (28) and ``lef`` (42) in
``signoff run --only drc,abutment,lvs,lef`` (signoff 1.6c) on the scratch copy.

4. Leakage
==========

The leakage at every corner is given below. It was read with ``signoff sim`` of bench
``rails_ENDCAP`` on the scratch copy, whose rails bench took the nBuLay start from the template. The
release cell's figures come from the same command on the tree at commit 11edca3.

==========  ============  ==================
corner      attempt (pA)  release cell (pA)
==========  ============  ==================
tt              0.001511            0.001538
ss                 44.19               47.24
tt_rbb          0.001578            0.001615
tt_fbb          0.001495             0.00152
ss_rbb             44.21               47.26
ss_fbb             44.19               47.23
ff_fbb         1.207e-06           1.292e-06
ff_hot_fbb         44.32               47.36
==========  ============  ==================

5. Why it misses
================

The cap misses the 10 pA row at ss, ss_rbb, ss_fbb and ff_hot_fbb. Pulling the nBuLay end in by 0.27
um removes 3.05 pA at ss, the area and the top and bottom edges of that strip. At ss the nBuLay
carries 44.05 of the 44.19 pA: 23.40 pA across the outer side, 12.38 pA across the top and bottom
edges, 6.98 pA across the area and 1.29 pA in the capacitance elements of the kit's ddnwpsub. The
outer side moves inward but keeps its length, the nBuLay height of 6.54 um, because the row's nBuLay
meets the cap at that height. The split is from the diode element currents of the bench's own deck
at ss.
