=====================================
ENDCAP attempt 1: three sites, no tie
=====================================

1. Design
=========

The cap is three sites (1.50 um) wide in place of four. Its outer 0.62 um is the NWell wall over
nBuLay, as in the release cell, and the tub runs on behind the wall to the inner edge. The cap
carries no tub tie, so the tub at the row end is tied by a TAPBB placed beside it. The nBuLay of the
cap is 1.50 um wide in place of 2.00 um. It was drawn by the generator's endcap recipe with
``endcap_sites`` at 3 and the tie left out, in a scratch copy of the tree at commit 11edca3. The
block's tap placement counts on the cap's own tie, so it would change with the cap.

2. Rule that bounds it
======================

A cap with its own tie cannot be narrower than four sites. Its tie diffusion must lie 1.24 um inside
the nBuLay end (nmosi.b), needs 0.30 um for one contact, and stays 0.19 um from the inner edge,
which makes 1.73 um. Without a tie, the tie of the TAPBB beside the cap bounds it in the same way.
That tie stands 0.19 um inside the TAPBB, so the cap must hold 1.05 um of nBuLay for nmosi.b and
keep its wall 0.62 um from that tie (NW.f1). A two-site version (1.00 um) was drawn first and failed
signoff ``drc`` and ``abutment`` beside TAPBB on nmosi.b and NW.f1.

3. Checks
=========

The three-site cap passed signoff ``drc`` (14 items), ``abutment`` (1), ``lvs`` (28) and ``lef``
(42) in ``signoff run --only drc,abutment,lvs,lef`` (signoff 1.6c) on the scratch copy.

4. Leakage
==========

The leakage at every corner is given below. It was read with ``signoff sim`` of bench
``rails_ENDCAP`` on the scratch copy, whose rails bench took the cap's geometry from the template.
The release cell's figures come from the same command on the tree at commit 11edca3.

==========  ============  ==================
corner      attempt (pA)  release cell (pA)
==========  ============  ==================
tt              0.001488            0.001538
ss                  41.6               47.24
tt_rbb          0.001548            0.001615
tt_fbb          0.001474             0.00152
ss_rbb             41.62               47.26
ss_fbb              41.6               47.23
ff_fbb         1.135e-06           1.292e-06
ff_hot_fbb         41.72               47.36
==========  ============  ==================

5. Why it misses
================

The cap misses the 10 pA row at ss, ss_rbb, ss_fbb and ff_hot_fbb. At ss the nBuLay carries 41.47 of
the 41.6 pA: 23.40 pA across the outer side, 10.73 pA across the top and bottom edges, 6.05 pA
across the area and 1.29 pA in the two capacitance elements of the kit's ddnwpsub, which conduct the
same current at any size. Narrowing removes only the part that grows with width, 11.28 pA per um at
ss. The outer side spans the full nBuLay height of 6.54 um at any width, so even a cap of no width
would read 24.7 pA. The split is from the diode element currents of the bench's own deck at ss.
