==========================
tub-smith design review
==========================

1. Findings of the first review
===============================

One review of the plan came before design work began, and it showed each finding below with a
failing case. The table gives the fix that the library carries and the test or run that covers it.
A row whose cover is an issue still to come stands in ``signoff/pending`` until that issue lands.

=====  ========  ==========================================================  ==============================================================
id     severity  finding and fix                                             covered by
=====  ========  ==========================================================  ==============================================================
R1     high      Magic cannot paint ThickGateOx, and its own shapes leave    signoff ``drc`` and ``abutment`` on INVX1, TAPBB, ENDCAP and
                 gaps under TGO.e between cells. Every cell carries a        FILL, passing
                 ThickGateOx mask hint over its whole rectangle.
R2     high      A PMOS band ending above 4.88 um collides with the NWell    signoff ``drc`` on every built cell, passing; PMOS band ends at
                 tie under pSD.i1 and pSD.d1. X1 widths 0.81 / 1.89 um.      4.87 um
R3     high      With typical models only, all Monte Carlo samples are       row ``CELL_mismatch_acts`` passes (about 1 % at tt); the fault
                 equal and no fault is caught. The bench prints the          ``mc_typical_only`` fails it, caught in every sign-off run
                 relative current difference of two unit NMOS probes.
R4     high      Row ends and OpenROAD's tap checkerboard leave the tub      ENDCAP carries a tub tie 1.24 um inside its wall;
                 untied. ENDCAP ties the tub, and the block places its own   ``block/taps.tcl`` places the ties, and the tie check passes
                 taps at most 15 um apart in every row.                      on the placed and the routed block in every CI run (worst gap
                                                                             12.000 um, worst reach 6.000 um over 26 rows in the
                                                                             clean-clone CI run at 959bf1e); unit tests ``block_taps``; the
                                                                             fault ``tie_pitch_double`` is caught
R5     high      ``dpwdnw`` subtracts a 1.05 um isolbox ring per side and    the ``tub`` and ``rails_*`` benches call it 2.1 um larger;
                 fails at the tub's size. Call it 2.1 um larger in w and l,  unit tests of the ladder and junction sizes; the DC runs now
                 with gmin 1e-15.                                            take a gmin of 1e-24 with a check of its share (G5)
R6     medium    AOI21X1 with single-finger series NMOS misses NMH 0.9 V.    NAND2X1 and AOI21X1 carry two fingers on each series device;
                 Series stacks get k times the X1 width as fingers.          NAND2X1 also needed two PMOS fingers per input for NML (input B
                                                                             fell to 0.81 V); all noise-margin rows pass at tt and ss
R7     medium    Tub bounce exceeds 0.3 V at a 28 um tie pitch. The pitch    row ``TAPBB_tub_bounce``: 0.312 V at 15 um, so the pitch is
                 starts at 15 um and the bench sets the final one.           12 um, where it passes at 0.234 V (tt)
R8     medium    Without ``bias = {VNB = "vnb"}`` signoff holds VNB at 0 V   the key is in ``signoff/tub-smith.toml``; ``arcs`` passes 348
                 in its re-simulation. The key is set from the start.        items at all eight corners, and the fault ``vnb_held_at_zero``
                                                                             is caught by ``arcs`` at ss_rbb (clean-clone CI run at c94be8c)
R9     medium    Magic extracts no tub or nBuLay junction, so a rails        rows ``FILL_leakage`` (7.05 pA at ss, passes) and
                 bench without the kit's ``dpwdnw`` and ``ddnwpsub``         ``ENDCAP_leakage`` (47.3 pA at ss, pending); a deck with a
                 judges nothing.                                             junction left out fails its unit test
R10    medium    A datasheet made before sign-off would read an empty        ``make datasheet`` runs after ``signoff run``, in ``.ci/run``
                 report. The datasheet is made after ``signoff run``.        too; the datasheet names its commit and run
R11    medium    Yosys maps only some cells, and ``routed`` fails for any    ``block/synth.tcl`` fails when a logic cell is missing from
                 cell left out. The block instantiates every logic cell.     the netlist; signoff ``routed`` passes with every row cell as
                                                                             drawn (clean-clone CI run at 959bf1e)
R12    medium    Stage budgets summed to 65 min. Budgets now total 27 min    stage times printed by ``.ci/run`` on every run
                 on 8 cores and 59 min on 2.
=====  ========  ==========================================================  ==============================================================

2. Cases of the second review
=============================

A second reading of the plan and the specification raised three cases. Each holds for the plan as
written, and each stands in ``signoff/pending`` until the part it concerns is built.

1. The locked sigma rows of vm and tpd pass at zero, so a Monte Carlo deck whose cell carries no
   mismatch, while the two probe transistors do, would report no spread and pass. The project's
   configuration now holds rows ``CELL_vm_sigma_floor`` and ``CELL_tpd_sigma_floor`` for INVX1,
   NAND2X1 and AOI21X1, each with a lower bound at half of a Pelgrom estimate. The estimate takes
   the kit's hv mismatch parameters (threshold 7 mV um for the NMOS and 4.5 mV um for the PMOS,
   current factor 0.5 and 0.4 % um) and the sensitivities of vm and of the drive current at the
   typical corner.

   ========  ==================  ==========  =====================  ==========
   cell      sigma(vm) estimate  floor       sigma/mean(tpd) est.   floor
   ========  ==================  ==========  =====================  ==========
   INVX1     6.4 mV              3.0 mV      0.64 %                 0.30 %
   NAND2X1   5.1 mV              2.5 mV      0.51 %                 0.25 %
   AOI21X1   4.5 mV              2.0 mV      0.38 %                 0.15 %
   INVX2     4.5 mV              2.1 mV      0.45 %                 0.21 %
   INVX4     3.2 mV              1.5 mV      0.32 %                 0.15 %
   BUFX2     6.0 mV              3.0 mV      0.27 %                 0.13 %
   NOR2X1    3.4 mV              1.6 mV      0.20 %                 0.10 %
   ========  ==================  ==========  =====================  ==========

   INVX2 and INVX4 take the INVX1 estimate over the square root of their finger count. BUFX2 and
   NOR2X1 were estimated by moving each device of the cell, its INVX1 driver and its four loads by
   one sigma, one at a time, on the extracted netlists at tt, and each floor is half the estimate.

   A floor at half the estimate still passes a deck in which only the PMOS lack mismatch: one run
   with the PMOS on typical models gave 6.26 mV for INVX1. The Monte Carlo bench therefore places a
   second probe pair of unit PMOS beside each cell, and the rows ``CELL_pmos_mismatch_acts`` require
   a mean relative difference of at least 0.1 % for every logic cell. The planted fault
   ``mc_pmos_typical.patch`` turns the mismatch of every PMOS off (``mm_ok=0``) and must fail
   ``INVX1_pmos_mismatch_acts``. In the clean-clone CI run at commit cf02e25 every PMOS row passed
   (0.66 % to 0.86 %) and the fault was caught, with ``INVX1_pmos_mismatch_acts`` at 0.
2. The tub bounce is judged on INVX1 segments, yet an INVX4 segment puts about a third more gate
   width per micron of row on the same tub. The tub bench first added a segment of NAND2X1
   switching both inputs, which was the worst (0.312 V at 15 um, 0.234 V at 12 um), so the pitch
   was set to 12 um from it. The bench now also fills a segment with INVX4, each driven by an
   INVX4 and loaded by four INVX4 inputs. That segment, at the rising input edge, is the worst at
   every corner. It reached 0.321 V at ff_fbb at 12 um, so the pitch was lowered to 10.5 um, the
   largest whole number of sites at which every corner passes (0.291 V at ff_fbb). Section 4 of
   the tub-smith row template gives the figures. The tub bench of every sign-off run covers the
   case. In the clean-clone CI run at commit a338209 the INVX4 segment was again the worst at
   every corner, with 0.290 V at ff_fbb, and ``TAPBB_tub_bounce`` passed at all eight corners.
3. The corners are tt and ss only, so a fast die and the skewed dies are never simulated, though
   they give the highest leakage, the shortest delays and the largest shift of the switching
   threshold. The rule for the characterisation and bench issues: ff, sf and fs corners in the
   project's own configuration, ff Liberty at the three bias points with a hot leakage point, and
   the noise-margin benches at sf and fs. Built: Liberty at ff_fbb and ff_hot_fbb beside the six
   bias points of tt and ss, and the noise-margin benches of the three logic cells at sf and fs in
   ``signoff/skew.toml``, whose spec rows CI runs after the sign-off run.

3. Findings of the release 0.1 review
=====================================

Release 0.1 was taken from a clean clone and used as a new user would use it, in OpenROAD, in Yosys
and beside the kit's cells in ngspice. Each finding below came with a failing case. The figures in
the last column come from the clean-clone ``.ci/run`` at commit a89830b, which the datasheet names,
unless the row names another run.

=====  ========  ==========================================================  ==============================================================
id     severity  finding and fix                                             covered by
=====  ========  ==========================================================  ==============================================================
F1     high      ``CLASS ENDCAP ;`` lacks the subtype that LEF requires,     unit test ``lefcheck``: the kit's technology LEF, the site LEF
                 and OpenROAD discarded the whole cell LEF. ENDCAP is now    and the cell LEF read in OpenROAD with no warning or error; a
                 ``CLASS ENDCAP PRE``, with the reason in the template       copy with the bare class fails. ``make views`` runs the same
                 document.                                                   read on the rebuilt abstract
F2     high      Accepted gate lengths built broken cells: ``nmos_l 0.45``   unit tests ``params`` (each refused class, a value just past
                 failed Gat.d, any ``nmos_l`` above 0.60 failed Cnt.f, and   each end) and ``gatelength`` (builds at 0.45, 0.60 and 2.00 um
                 ``nmos_l 1.0`` drew diffusion outside the cell while the    NMOS and 0.40, 0.50 and 2.00 um PMOS, whose gate length read
                 build printed "done". Pitch, contact gaps, poly bridge and  back from the GDS equals the request); one ``signoff run
                 width now follow the requested lengths, from the rule       --only drc,lvs`` on those six builds in a copy of the project
                 minimum to 2.00 um. nand and aoi21 refuse what they cannot  passed every one (table in the template document, section 6)
                 draw yet, and a cell with diffusion or poly outside its
                 outline is refused before any view is written.
F3     medium    ``TUB_OPTIONS`` in the environment rebuilt every release    unit tests ``build-4.1`` to ``build-4.3`` (options without a
                 cell at other parameters, and ``TUB_CELLS`` replaced the    name refused, a variant beside untouched release views, a bad
                 cell list of the Verilog writer. Release cells now come     name refused) and ``verilog-2.6``; ``make`` stops when either
                 from ``cells.tcl`` alone, a variant is built by name into   variable is set
                 ``build/variant/NAME``, and the writer takes a test list
                 by argument.
F4     medium    The FO4 bench measured its second stage, fed by an ideal    unit tests ``fo4``, with cases 0.1 % either side of the 10 %
                 ramp and loaded by unloaded copies. The chain now has six   slew limit; the bench fails beyond it. INVX1 197.9 ps against
                 stages, every side load drives four more, and stage four    sg13g2_inv_1 70.2 ps at 1.2 V, a ratio of 2.82 (was 2.72);
                 is measured. Its input and output slews of each edge must   input and output slews within 0.1 %
                 agree within 10 %.
F5     medium    Pin capacitance averaged edges in which the output does     unit tests ``liberty`` and ``pincap``; ``char/pincap.tcl``
                 not move, so it was low by up to 15 %. It now comes from    compares NAND2X1 A with an INVX1 driving it through a 0 V
                 the edges in which the output switches, at the FO4 point    source, within 3 %, in every characterisation run: 12.669 fF
                 of INVX1 (0.2 ns input slew, 25 fF load).                   against 12.660 fF at tt (was 10.83 fF in the Liberty)
F6     medium    The linear model was fitted on the 0.45 ns slew row and     unit tests ``model``, with cases either side of 10 %;
                 overstated FO4 delay by 23 to 29 %. It is now fitted at     ``model.tcl fo4check`` in every characterisation run: p + 4 k
                 the slew that the cell's own output gives at FO4, which     C_in of INVX1 is 194.0 ps against 197.9 ps measured (0.980)
                 the datasheet states.
F7     low       Pending rows were untrue: two named parts that were built,  ``signoff/pending`` as CI prints it; the PMOS-only case was run
                 one described work that was done, and one gave a figure     once on a copy of the Monte Carlo bench (100 samples, tt) and
                 that no run made. The rows were removed or rewritten.       gave 6.26 mV for INVX1, which still passes the 3.0 mV floor
F8     low       ``make`` ran one job, an unset ``PDK_ROOT`` gave only a     ``make`` runs ``JOBS`` jobs (``nproc`` by default) and passes
                 Magic error, the generator parameters were undocumented, a  them to ``signoff run -j``; unit tests ``build-4.4`` (no run
                 failed recipe left an empty run folder, and CI's last line  folder left) and ``build-4.5`` (kit folder named); the last
                 gave no verdict.                                            line of ``.ci/run`` gives the verdict and the pending count
F9     low       House style: the CDL files had no banner, the corner, LEF   one reader each in ``char/corners.tcl``, ``char/lefsize.tcl``
                 size and ngspice log readers existed two or three times,    and ``char/spice.tcl``, with their unit tests; style is not
                 and the datasheet opened with its run statement.            checked in CI
=====  ========  ==========================================================  ==============================================================

4. Findings of the release 0.2 plan review
==========================================

The plan for release 0.2 (bias and fast corners, the routed block, variant cells, the studies and
their budgets) was read once more before that work began. The estimates in the findings were made
by hand and are marked so. A row whose cover is a later issue stands in ``signoff/pending``.

=====  ========  ==========================================================  ==============================================================
id     severity  finding and fix                                             covered by
=====  ========  ==========================================================  ==============================================================
R13    high      Twelve Liberty corners and 36 arc sweeps of 49 points       wall and CPU time of every stage, printed by ``.ci/run``; at
                 would take about 121 CPU minutes, over an hour of CI on 2   c94be8c on 8 cores the eight corners took 164 s wall and 1208 s
                 cores. Liberty is made at 8 corners, sf and fs get benches  CPU to characterise, and the whole sign-off run 194 s and 778 s;
                 only, and the INVX1 multiplier variants are dropped         the clean-clone CI run at 45e6f0c on 2 cores (taskset) took
                 because INVX2 and INVX4 draw the same devices.              998 s wall and 1860 s CPU in all
R14    high      Noise-margin rows bind at every corner, and reverse bias    AOI21X1 missed at ss_rbb (NMH 0.865 V) and at the fbb corners
                 raises the NMOS threshold. AOI21X1 NMH, 0.901 V at ss,      (NML 0.846 V at ff_fbb) and was resized to 7.50 um; every
                 was estimated at about 0.80 V at ss_rbb. Stacks are sized   noise-margin row passes at all eight corners, the closest
                 for the worst bias corner, and the margin benches run at    AOI21X1 NMH 0.906 V at ss_rbb (clean-clone CI run at c94be8c);
                 every bias corner before its Liberty lands.                 sf and fs in ``signoff/skew.toml``
R15    high      Forward bias of +0.3 V is about 9 kT/q at 125 C, and the    rows ``TAPBB_forward_peak`` (0.570 V at ff_hot_fbb) and
                 tub bounce adds to it. The tub bench reports VNB plus       ``TAPBB_tie_current_peak`` (103.1 uA) at ss_fbb and ff_hot_fbb
                 bounce and the peak tub current of a segment at the fbb     both miss and stand in ``signoff/pending`` (clean-clone CI run
                 corners, with rows of the project's own.                    at c94be8c); the datasheet states that no kit model holds the
                                                                             parasitic NPN; the tie-current row became
                                                                             ``TAPBB_tub_conduction_peak`` with finding G1
R16    medium    A transient stopped at the output's crossing loses short-   every arc and pin job checks that each supply current has
                 circuit energy and input charge. Every transient covers     settled within 1 % and lengthens its window until it has; unit
                 the ramp and the settling of every supply current within    test ``check-2.1`` compares INVX1 at 4 ns and 2 fF with a 40 ns
                 1 %, and one point is compared with a long fixed window.    window within 5 %; the pin-capacitance check and the bias sweep
                                                                             run the same check since finding G8
R17    medium    CI never built the block, and the central cells were not    ``make test`` builds the block, and ``.ci/run`` runs the drawn
                 judged first. The block is built in ``make test``, and the  checks and ``routed`` with ``signoff run --only`` before any
                 drawn checks and ``routed`` run before the corners are      corner is characterised; a failure there ends CI
                 characterised.
=====  ========  ==========================================================  ==============================================================

5. Findings of the release 0.2 review
=====================================

Release 0.2 was read again after it landed, with a second simulation of every kind of figure that
signoff does not re-simulate. The figures were reproduced, but some did not measure what their rows
said. Each finding below gives its fix and the test or run that covers it. Figures come from the
clean-clone CI run at commit 28d3e6f, which the datasheet names, unless the row names another run.

=====  ========  ==========================================================  ==============================================================
id     severity  finding and fix                                             covered by
=====  ========  ==========================================================  ==============================================================
G1     high      TAPBB_tie_current_peak took the largest tie current of a    unit tests tub-6.3 to tub-6.12 and tub-7.1 to tub-7.4: a sum
                 segment, which is displacement current that nets to zero    that leaves out, repeats or reverses a device, or holds a
                 over a cycle (87.0 of 87.5 uA at ss_fbb). The tub bench     driver, fails; the quasi-static check
                 now sums the conduction of the tub from the models' DC      build/char/fbb/static.txt in every CI run holds every tub
                 terms: the bulk current of every NMOS on the ladder (PSP    piece, input and output of the INVX4 segment at ff_hot_fbb at
                 ibe, split into ijs + ijd and iavl) and the diode currents  the transient's values at the net peak and must agree within 5
                 of every tub junction less their charging and gmin          % (4.06 %, -10.88 against -11.32 uA); the row misses at every
                 currents. Row TAPBB_tub_conduction_peak judges the sum of   corner but ss_rbb (0.637 uA), with 21.99 uA at ff_fbb and
                 the magnitudes of the junction, impact ionisation and       14.45 uA at ff_hot_fbb, nearly all impact ionisation, and
                 remaining parts at every corner against 1 uA, because the   stands in signoff/pending
                 net sum cancels and does not grow steadily with VNB (1.35,
                 0.94 and 3.45 uA at +0.30, +0.35 and +0.40 V at ss_fbb in
                 a study run before the change).
G2     medium    TAPBB_forward_peak is judged at ss_fbb and ff_hot_fbb       datasheet section 11: 0.591 V at ff_fbb and 0.539 V at tt_fbb,
                 only, which a reader could take as the worst. The row       beside 0.578 V at ff_hot_fbb; unit test datasheet-7.23
                 keeps its corners and reason, and the datasheet gives the
                 forward peak at every corner.
G3     medium    The library gave no forward bias that its tub rows allow.   datasheet section 3: both rows hold at no VNB from 0 V up at
                 char/fbb.tcl searches, at the process, supply and           any of the four corners, as the conduction is 1.1 to 17.1 uA
                 temperature of each forward-biased corner, the largest VNB  at 0 V; the forward peak alone holds up to +0.25 V (tt_fbb),
                 at which the forward-peak and conduction rows hold, in      +0.30 V (ss_fbb) and +0.20 V (ff_fbb, ff_hot_fbb); unit tests
                 steps of 0.1 V and then 0.05 V, and that of the forward     fbb-1.1 to fbb-3.6 and datasheet-7.25 to datasheet-7.27
                 peak alone. The corners keep their bias points.
G4     medium    ENDCAP leakage cannot reach 10 pA as drawn. Of 47.2 pA at   records in doc/endcap_attempts, held by unit test rails-6.1 to
                 ss the nBuLay outer side carries 23.4 pA (about half), its  three different records that each miss the row; signoff's
                 top and bottom edges 14.3, its area 8.1, the size-free      out_of_reach cannot be given to a locked row from the
                 elements of the kit's ddnwpsub 1.3 and the tub 0.17. Three  configuration, so the row stands in signoff/pending with a
                 attempts were drawn by the generator, passed signoff drc,   reason that starts with 'tool:'
                 abutment, lvs and lef, and were measured at every corner:
                 a three-site cap without tie (41.6 pA at ss), the least
                 nBuLay the rules allow (44.2 pA) and a wall past the
                 nBuLay end (45.7 pA).
G5     medium    FILL and ENDCAP read 0.033 to 0.041 pA at the cool          unit tests rails-5.1 to rails-5.6 and tub-8.1 to tub-8.8: a
                 corners, which was the gmin current of the diode elements   figure equal to the gmin current fails, and a deck at gmin
                 of the kit's junction models, and the tub bench's DC        1e-15 reads more by the counted gmin current within 1 %; FILL
                 currents carried the same error (0.14 of -0.22 pA at tt,    0.00127 pA and ENDCAP 0.00154 pA at tt, tub current at tt and
                 VNB -1.0 V). Both now run at a gmin of 1e-24 S and fail     VNB 0 V -0.0206 pA
                 when the gmin current of the deck's diode elements reaches
                 0.1 % of a figure.
G6     high      spice::check_log passed a run in which every DC stepping    unit tests rows-1.7 to rows-1.9 with copies of the TIEHI logs,
                 method failed and ngspice took a transient operating        static-1.2a and static-1.2b; TIEHI now reads 0 at tt and ss
                 point. TIEHI's leakage at tt and ss (0.076 and 0.063 pW)    and 0.0876 pW at ss_rbb (was 0.160), which a 99 us transient
                 came from such runs. The check now fails on a failed        from zero reproduced (8.7587e-14 A from VNB in both); no other
                 source stepping or a transient operating point, and the     Liberty figure moved by more than 1 % but TIELO at tt and ss,
                 leakage runs take an abstol of 1e-17 A, which the rounding  which fell from residue to 0
                 residue of the supply currents lets ngspice meet. A state
                 within 1e-16 A times the sum of the supplies is written as
                 0 W.
G7     medium    Magic extracts no tub or nBuLay junction, so the cell       datasheet section 4: 11.3 pA/um at the 125 C corners, 1e-4
                 leakage of the Liberty leaves them out, though a piece of   pA/um at tt; FILL at ss, 6.93 pA, is 0.5 um times 11.28 pA/um
                 row as wide as INVX1 carries about as much at ss as the     plus the 1.29 pA of the size-free elements within 0.5 % (unit
                 cell. The Liberty stays equal to what signoff re-           test rails-4.7)
                 simulates, and the datasheet gives the junction leakage
                 per um of row at every corner beside the cell leakage,
                 from the difference of lone row pieces of 10 and 20 um in
                 the rails bench.
G8     medium    The pin-capacitance check and the bias sweep ran fixed      unit tests settle-1.1 to settle-1.5 and bias-9.1 to bias-9.5;
                 windows without the settle check of the Liberty jobs        settle-2.1 and bias-9.6 compare a settled window with a 40 ns
                 (finding R16). Both now run their trials through the        one within 5 %; no figure of either moved
                 Liberty jobs' settle rows, doubling the window up to four
                 times before the job fails.
G9     low       LSDNX1 and DFFRX1 of release 0.3 were in neither the cell   both are in cells.tcl with the plan's ports (RN has the role
                 list nor the pending list, so the printed list did not      of an input) and in signoff/pending; unit test cells-1.2a
                 hold every cell not built yet.
G10    medium    Found while comparing G7 with the rails bench: the tub      unit test rails-2.5 fails a wrong, missing or extra edge
                 piece of FILL and ENDCAP was given no edge length, so the   length; FILL at ss fell from 7.02 to 6.93 pA and ENDCAP from
                 kit's dpwdnw counted its left and right sides as tub edge,  47.29 to 47.24 pA
                 although the tub runs on through the neighbouring cells. A
                 piece in a row now takes its top and bottom as edge, and
                 the outer side of ENDCAP.
=====  ========  ==========================================================  ==============================================================
