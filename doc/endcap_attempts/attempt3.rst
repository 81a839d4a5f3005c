==========================================
ENDCAP attempt 3: wall over the nBuLay end
==========================================

1. Design
=========

The ring is closed by a wider NWell wall that reaches 0.62 um past the end of the nBuLay, so the
nBuLay ends under NWell and not at the substrate surface beside the wall. The wall covers 0 to 1.24
um and the nBuLay starts at 0.62 um. The tie keeps nmosi.b, so it stands from 1.86 to 2.31 um, and
the cap grows to five sites (2.50 um), with 1.88 um of nBuLay. The kit's ddnwpsub takes the distance
``xd`` and models the nBuLay edge with a separate diode from 0.6 um on. The kit does not state what
``xd`` measures, and it was given as the wall's reach past the nBuLay end, 0.62 um. The cap was
drawn by the generator's endcap recipe in a scratch copy of the tree at commit 11edca3.

2. Rule that bounds it
======================

The NWell and nBuLay overlap by the 0.62 um of nmosi.d, and the tie lies 1.24 um inside the nBuLay
end (nmosi.b) and 0.62 um from the wall, above nmosi.c. Together with the 0.19 um inset of the tie
these set the width of five sites.

3. Checks
=========

The cap passed signoff ``drc`` (14 items), ``abutment`` (1), ``lvs`` (28) and ``lef`` (42) in
``signoff run --only drc,abutment,lvs,lef`` (signoff 1.6c) on the scratch copy.

4. Leakage
==========

The leakage at every corner is given below. It was read with ``signoff sim`` of bench
``rails_ENDCAP`` on the scratch copy, whose rails bench took the nBuLay start and ``xd`` from the
template. The release cell's figures come from the same command on the tree at commit 11edca3.

==========  ============  ==================
corner      attempt (pA)  release cell (pA)
==========  ============  ==================
tt              0.001404            0.001538
ss                 45.72               47.24
tt_rbb          0.001477            0.001615
tt_fbb          0.001388             0.00152
ss_rbb             45.75               47.26
ss_fbb             45.72               47.23
ff_fbb         1.215e-06           1.292e-06
ff_hot_fbb         45.83               47.36
==========  ============  ==================

5. Why it misses
================

The cap misses the 10 pA row at ss, ss_rbb, ss_fbb and ff_hot_fbb. The kit's edge diode for a
covered end has the same saturation currents as the bare one (``is`` 4.052e-18 and ``jsw``
17.26e-18, both per um of edge), so the outer side still carries 23.40 pA at ss. Giving ``xd`` moved
the nBuLay current at ss by 0.35 % (45.73 pA without it, 45.57 pA with it). Of the 1.52 pA that the
cap gains, 1.34 pA comes from its shorter nBuLay and 0.16 pA from the capacitance elements, whose
breakdown the kit ties to ``xd``, and the wider wall costs a fifth site. At ss the nBuLay carries
45.57 of the 45.72 pA: 23.40 pA across the outer side, 13.45 pA across the top and bottom edges,
7.59 pA across the area and 1.12 pA in the capacitance elements. The split is from the diode element
currents of the bench's own deck at ss.
