Design review
=============

The onrow architecture was reviewed before any design work, and the findings
are given in Design review of the first plan. Each finding has a row below,
numbered as its section there, with its failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. This first part of the
work builds the rule reader, the netlist reader, the template and the synthesis
pipeline, the cells hvinv_1, hvtap and hvfill_1, our own tap check and
``signoff run`` in CI. A row whose test belongs to a later part says so and
names its row in the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 20

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rule reader stops on the kit's own deck
     - Gat.a3, Gat.a4, NW.c1, NW.d1, Cnt.f, TGO.a, LU.a and M2.d are held only
       by the extra deck, with dotted names and the value typed into the
       message. M1_c (0.0, an enclosure), M2_d (0.144) and Act_d (0.122, both
       areas) also fail a check for a positive multiple of the grid, so
       ``onrow build hvinv_1`` stops before placing anything.
     - Blocker
     - A rule is confirmed by its dotted name in an ``output()`` of either deck
       and its value is taken from the JSON. A value typed into the extra
       deck's message and the number written in its code are both parsed, and
       a mismatch among message, code and JSON stops the run. The JSON file
       named is the one that the main deck takes after its merge, where the
       default file wins. Values are validated by kind (length, enclosure,
       area, count), exactly in decimal. A rule that only the extra deck holds,
       with no JSON key of its own or of its metal family (M2.c1), takes the
       value typed into its message, and names that line as its source.
     - This part. Rule-reader tests on the deck on disk, one case per kind just
       past its limit, a rule that only the extra deck holds and a planted
       mismatch between the decks. A missing PDK_ROOT, the kit name nokit and
       garbled JSON must each stop the run. The fault in which the rule reader
       returns a Metal1 spacing below the deck's must be caught by drc.
   * - 2
     - The first block cannot be built from the first five cells
     - With hvinv_1 and hvxor2 as the only logic, ABC refuses a library of two
       cell classes and the flow's clock-tree step finds no buffer. Without a
       fill cell, a one-site gap leaves NWell 0.48 um apart (NW.b 0.62 um),
       ThickGateOx 0.48 um apart (TGO.e 0.86 um) and an NWell island with no
       tap.
     - Blocker
     - prbs_loop is a structural netlist, placed and routed by our own short
       OpenROAD script with no clock-tree synthesis or repair. hvfill_1 is
       drawn with the template as its empty site. The flow-based prbs_link
       follows once hvbuf_2, hvtie and hvmux2 exist.
     - Fill part in this part. hvfill_1 is built with the template and goes
       through ``signoff run`` in CI. Block part in a later part
       (todo:block:prbs_loop). ``signoff run`` with ``[routed]`` pointing at
       prbs_loop must pass DRC and LVS. It needs hvxor2, hvstahl and
       hvstahlsdff (todo:cell:hvxor2, todo:cell:hvstahl,
       todo:cell:hvstahlsdff), and prbs_link follows (todo:block:prbs_link).
   * - 3
     - The separation check cannot pass on a tapless cell
     - The kit's LVS deck joins the NWell and the substrate to the rails only
       through a tie. A tapless cell extracts two floating well nets against a
       CDL that puts the bulks on VDD and VSS, so the comparison fails on every
       logic cell and the separation would be read from a failed comparison.
     - Major
     - The separation is measured on a test-only wrapper with plain, unlabelled
       n+ and p+ ties, and a clean comparison is required first. The hvtap
       device check is kept apart.
     - ``check/test_separation.py``, with a wrapper whose comparison fails,
       which fails the check without measuring, and the check on hvstahl in
       ``make checks``. The wrapper is written by the check from the built GDS
       of the cell and of hvtap, and the kit's LVS runs flat on it. The hvtap
       device check (the kit's LVS on hvtap must extract one ntap1 and one
       ptap1) stands apart.
   * - 4
     - C × VDD / 2 cannot check the critical charge within a factor of 2
     - On a plain HV latch at tt storing 1, C × VDD / 2 is 11 to 12 fC, while
       the bisected critical charges are 29, 50 and 89 fC for tf of 5, 100 and
       300 ps. At ss the ratio is 2.5 to 3.4, so a tolerance loose enough to
       pass a correct bench cannot catch a factor of 2.
     - Major
     - The injected charge is compared with the integral of the current. A
       bare node of known capacitance (no feedback) is struck by the same code,
       where crossing VDD/2 needs exactly C × VDD / 2. Every critical charge is
       bracketed at 0.8 and 1.25 times.
     - Later part (todo:study:hardening). The hardening bench's own tests
       (charge integral, bare node within 10 %, bracket per node).
   * - 5
     - Characterisation does not fit its budget
     - A 92-device HV chain at ss took 8.3 s for 8 ns at a 1 ps step, and the
       bare latch 1.8 to 5 s for 25 ns. With 7 × 7 tables the release's cells
       need 31 to 82 minutes on two cores for two corners, against a 12-minute
       step in a 60-minute CI.
     - Blocker
     - One run on the extracted cell at ss is timed before table sizes are
       fixed. Tables are 5 × 5, each table point is one transient from a saved
       operating point that measures every arc, bisections use a small fixed
       count of steps, and tt and ss run side by side. A budget table keeps the
       measured times.
     - Later part (todo:budget:characterisation, todo:char:liberty). The
       measured budget table and CI's wall time on a two-core machine.
   * - 6
     - hvstahlsdff is too wide to be tapless
     - About 92 transistors (46 gates a strip) at Gat.a3 0.45 um, Cnt.a
       0.16 um and Cnt.f 0.11 um, with at least seven diffusion breaks, make
       the cell at least 41.7 um wide. LU.a allows P+Activ at most 20 um from
       an NWell tie, so the widest tapless cell between two hvtaps is about
       39.6 um.
     - Blocker
     - A cell wider than the largest tapless width, computed from LU.a, LU.b
       and the hvtap offset, carries its own ntap1 and ptap1 column
       (hvstahlsdff between its two latches). Otherwise the compactor stops
       with an error that names LU.a.
     - Compactor test in this part. A cell just past the largest tapless width
       must fail with an error naming LU.a. signoff's drc and abutment of
       hvstahlsdff belong to a later part (todo:cell:hvstahlsdff).
   * - 7
     - Two critical pairs of hvstahl could never be separated
     - With transmission-gate multiplexers, N3 and M0 are the source and drain
       of MUX0's shift gate (N4 and M1 of MUX1's), 0.40 to 0.45 um apart.
       Struck together at about 190 fC in function mode storing 0, both
       outputs end wrong at tt and ss.
     - Blocker
     - Each shift path is two nMOS devices in series, so N3, A0 and M0 sit on
       two devices that can be placed apart, and the count stays 36. The pairs
       reader rejects any pair whose nets share a device.
     - The pairs reader's test with a same-device pair in both orders
       (``tests/pairs.rs``), the separation check on hvstahl in CI, and the
       fault in which the placer drops the binding pair N3 N4
       (``tests/faults/placer_drops_pair.patch``). The proof's pair list on
       the extracted hvstahl is a later part (todo:study:hardening).
   * - 8
     - The studies take hours, and the proof had no CI part
     - hvstahl's proof is 512 single-node runs and 480 pair runs (30 to 83 CPU
       minutes), and hvstahlsdff's about 3,700 runs (5 to 13 CPU hours). The
       defect study of hvstahl is about 297 defects at 6 to 16 s each (29 to
       79 CPU minutes), plus hvtmrlatch.
     - Major
     - Strikes start from a saved hold state with short windows, bisections
       use a small fixed count and pairs come from a stated list. CI runs
       hvstahl's per-node proof at both corners and a fixed defect list. The
       rest runs in ``make study``, with a committed report that names its run
       and says that CI did not run it.
     - Later parts (todo:study:hardening, todo:study:defects,
       todo:cell:hvtmrlatch). The measured budget table and the committed
       study reports.
   * - 9
     - The strike model drove nodes far past the rails, in impossible
       polarities
     - An ideal current pulled out of N3 at 3.3 V takes it to -2.2 V at 300 fC
       and -3.9 V at 500 fC, where the off nMOS of the multiplexer conducts and
       both outputs upset. An upward strike on an nMOS stack node with only n+
       diffusion drove it to +9.7 V at 10 fC and +32 V at 300 fC.
     - Major
     - Strikes follow the diffusion type (n+ down, p+ up), with the source
       across the struck junction falling to zero as it forward-biases. A run
       that passes a rail by more than 0.7 V is reported as outside the model.
       The largest charge is derived from a stated LET and depth, and
       non-monotonic nodes are reported.
     - Later part (todo:study:hardening). The bench's tests (one-polarity
       node, rail excursion flagged) and the proof's report.
   * - 10
     - EN falling just before CK leaves the flip-flop at mid-rail
     - In scan mode with D = 1 and SI = 0, EN falls 0.2 ns before CK rises at
       tt. STAHL-A closes with its halves in disagreement, and A.Q1 and B.Q1
       sit at 1.3 to 1.5 V with Q = SO wrong and 261 uA of static current. A
       gap of 0.3 ns works at tt, and at ss 0.2 ns fails while 0.4 ns works.
     - Major
     - D, SI and EN setup and hold against CK are characterised at both
       corners, and the fast-capture gap is set per corner from the EN setup
       plus a margin. The defect-free run is held to the Python model bit for
       bit and to a supply-current limit, and a sample between 10 % and 90 %
       of VDD is a bench error.
     - Later parts (todo:char:liberty, todo:study:defects). signoff's liberty
       and arcs checks of the constraints, and the defect study's reference
       checks.

The other faults in the onrow architecture (section Faults) come with the parts
they test, and each holds a pending row until then (todo:fault:enb_contact,
todo:fault:router_joins_xor2, todo:fault:d_si_swap).

Second review
-------------

A later reading of the onrow architecture gave four more cases. Nothing was
simulated for them in this part. All four concern hvstahlsdff and the hardening
proof (the onrow architecture, sections hvstahlsdff and Hardening proof), which
are not built yet. Each row therefore gives the rule that the later part must
follow, and its pending key.

.. list-table::
   :header-rows: 1
   :widths: 4 16 40 40

   * - No.
     - Title
     - Case
     - What was done
   * - 1
     - One strike on the shared CKB net opens both halves of a latch
     - In function mode with CK = 0, STAHL-B holds 0 while D has moved to 1
       (A.Q0 = A.Q1 = 1). A strike on the n+ drain of the CKB inverter pulls
       CKB low, so TG1 and TG2 of STAHL-B pass a full 1 through their pMOS.
       The hold gates keep only their pMOS, which pass 0 poorly behind the slow
       I1, so N1 and N2 both flip and Q stays wrong. The hvstahl proof cannot
       see this because CKB is a port there, and a study of hvstahlsdff misses
       it when D equals the stored value.
     - Not built yet. Each half of each STAHL latch (D0/Q0 and D1/Q1) gets its
       own CKB inverter and net, and the two nets are a critical pair. The
       proof strikes every internal net of hvstahlsdff at both clock levels
       with D opposite to the stored value. Pending as
       todo:review2:ckb_strike.
   * - 2
     - A scanned-in value is held only by charge once EN falls
     - After the last shift clock with D = 0 and SI = 1, STAHL-B holds Q0 = 0
       and Q1 = 1 (N3 = 1, N4 = 0). When EN falls, both C-elements see unequal
       inputs and float, and Q comes from the floating B.Q1. If the tester
       waits or the clock is stopped, leakage can move Q0 or Q1 until the
       halves agree, and the pattern or seed is lost. Liberty and Verilog hold
       IQ3 indefinitely, and the planned EN setup concerns the other latch.
     - Not built yet. Q0 and Q1 of both latches get a weak static keeper. A
       bench loads unequal halves, drops EN at each clock level, stops the
       clock and checks Q at the leakiest corner. Pending as
       todo:review2:keeper.
   * - 3
     - The hardening proof has no pass limit
     - Suppose B.Q0 or B.Q1 flips for good at 40 fC while the derived largest
       charge is 190 fC. The node recovers at 32 fC and fails at 50 fC, which
       is all the proof asks, and it is reported as Type-3. No step fails and
       no pending row is raised, so a plain latch would pass as well.
     - Not built yet. Every internal net of hvstahl and hvstahlsdff must be
       Type-1 or Type-2 up to the derived largest charge at both corners. Any
       Type-3 or undecided net fails the proof or holds a pending row. Pending
       as todo:review2:proof_limit.
   * - 4
     - A strike that leaves the two halves in conflict counts as harmless
     - In function mode with CK = 0 and STAHL-B holding 1, a long strike pulls
       B.Q0 low and reaches N3 through I5, I1 and I2. Afterwards N3 and N4
       differ, both C-elements float, Q0 stays wrong and Q1 stays right. Q and
       SO come from B.Q1, so no output glitches within the short window and the
       node is reported as Type-1, although the stored bit now rests on the
       charge of Q1 alone.
     - Not built yet. A strike counts as recovered only if every storage net
       of both latches (N1 to N4, Q0, Q1) is back at its pre-strike level and
       driven at the end of the window. Pending as
       todo:review2:recovery_rule.

Third review: routing inside a cell
-----------------------------------

The design of Routing inside a cell was read before it was built, by one
reviewer who had only the requirements of the change, that design and the row
template's values, and the kit's decks to check rule values against. No DRC or
LVS was run for the review. The design was changed for every finding, as the
Fix column says, and the note now holds the changed design.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 25 20

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Metal1 at a Via1 without a wire is under M1.d
     - An n drain on track 3 leaves on Metal2 to the p drain. The Metal1 at
       that node is the contact pad (0.16 by 0.26) and the Via1 landing (0.29
       by 0.21), 0.069 um2, under M1.d (0.09 um2). At a gate the poly pad lies
       inside the landing (0.061 um2).
     - Blocker
     - The compactor already widens every Metal1 piece under M1.d in x and
       solves the positions again (row template note, Minimum areas). The
       design now says so for this piece.
     - The compactor's own area check on every cell. A test merges Metal1 and
       Metal2 of every built cell and probe from the GDS and checks M1.d and
       M2.d. The kit's DRC on the XOR and latch probes.
   * - 2
     - The router can stop with Metal2 too close or with a net unrouted
     - Net A ends its Metal2 on track 5 and net B starts on track 6 in one
       column, 0.13 um apart (M2.b 0.21 um). Only shared nodes stopped the
       rounds. A search that ran out of expansions left its net unrouted and
       shared nothing.
     - Major
     - A conflict includes Metal2 of another net on a neighbouring track of
       the column. The rounds stop only when every net is complete and no
       conflict remains. A search that finds no path or runs out of
       expansions is an error at once.
     - The routings of the probes, of a boundary at its capacity and of an
       order of split gates are checked for Metal2 of two nets on neighbouring
       tracks of a column. The router without the rule put two nets one track
       apart in that order, which a seeded search over 4,000 random orders
       found. A search with an expansion count of 1 must fail with the net and
       the boundary.
   * - 3
     - Ports have no assured access for the block router
     - Port A is contacted on track 6 and nets X and Y use track 6 beside it.
       The pin stops M1.b short of them and spans 0.31 um. A block Via1
       landing fits only where a Metal2 track (a whole site) lies within
       0.01 um of its centre, and in-cell Metal2 on a site blocks that track.
     - Major
     - A pin must hold a Via1 landing with M1.b to other Metal1 at a whole
       site where no Metal2 of another net lies. A pin without one is widened
       to a site and a landing (0.77 um) and the positions are solved again,
       and one still without it stops the build. In-cell Metal2 of internal
       nets is OBS in the LEF, as before. A reservation of gap track before
       routing was not taken up.
     - A test reads each probe's LEF and finds, for every signal pin, a site
       where a landing fits with no Metal2 OBS.
   * - 4
     - The placer cost and the report ignore blocked tracks
     - A supply column beside another leaves 8 of 12 tracks at their
       boundary, while other boundaries keep 12. The cost took 9 crossings at
       the 8-track boundary over 10 at a 12-track one. The report printed the
       template's 12 tracks.
     - Major
     - One function gives the free tracks of a boundary (usable tracks less
       those of supply and tie stripes in either column) to the placer, the
       router, the report and the tests. The placer's first key is the
       largest overflow (crossings less free tracks), then the largest
       crossing count. The report prints both.
     - A placer test of two orders with equal crossing counts, where the one
       without overflow must win.
   * - 5
     - The contact count is ambiguous and sits at its margin
     - "One contact for every finger" reads as two for a shared column. With
       the technology LEF's 22 ohm for Cont instead of 17 ohm, an nMOS column
       at 1 % asked for two contacts, and two contacts take both neighbouring
       tracks of the access track.
     - Major
     - The rule is written as a formula with its sources. It takes 22 ohm,
       the larger of the kit's two figures, and a bar of 2 % of the
       on-resistance of the fingers served, below the 5 % within which
       characterised delays are compared. The load and rate behind the
       average current are named.
     - A test of the count: one contact at the widest finger of each strip,
       and two for an nMOS column between two 2.82 um fingers.
   * - 6
     - The routing error cannot be asserted
     - Free tracks were undefined. With one net more than the tracks, the
       net left in conflict is whichever loses on cost. A last conflict inside
       a column can leave every boundary within capacity, and the boundary
       named then rests on an unstated tie-break.
     - Major
     - The error names every net in conflict in order of name, and the
       boundary of largest overflow with the free tracks of finding 4, the
       leftmost on ties.
     - The capacity test asserts the boundary exactly, and that one named net
       crosses it.
   * - 7
     - Determinism rests on an unnamed generator and unstated tie-breaks
     - A library generator may change its output between versions, a hashed
       map changes order between processes, and equal costs had no stated
       tie-break.
     - Minor
     - An in-tree SplitMix64 with a fixed seed, ordered maps only, nets in a
       stated order and ties broken by column, track and layer.
     - Two builds of the XOR probe in two processes give the same GDS bytes.
   * - 8
     - The checks miss required tests and can pass vacuously
     - The grid test passed a cell without Metal2, and a centre check passes
       a 0.30 um wide or a horizontal shape. The ignored XOR test and the
       pending row of a failing probe were not named.
     - Minor
     - The grid test also checks width and direction, needs Metal2 in at
       least one probe and fails on a made-up off-grid and horizontal shape.
       The XOR test is no longer ignored, and a probe that fails is listed.
     - The grid test and its made-up case.

Review of the landed synthesiser
--------------------------------

Design review of the first plan, section Third review, probed the synthesiser
as landed after hvxor2 and the characteriser, on netlists outside its tests.
Its findings 15 to 19 are numbered as there. Finding 15 concerns cells of
flip-flop size, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 30 20

   * - No.
     - Title
     - Failing case
     - What was done
     - Covered by
   * - 15
     - Cells of flip-flop size do not route
     - Two 36-transistor STAHL latches sharing CK, CKB, EN and ENB stop in
       the router at a boundary crossed by 10 nets with 12 free tracks, and a
       netlist of the hvstahlsdff topology stops with 12 nets named.
     - Placement along the signal flow and Metal2 as a second try (Fourth
       review). The flip-flop probe then routed but was too wide for one tie
       column, and builds since the tapped template (Review of the tapped
       template, finding 20).
     - A two-latch and a flip-flop probe that pass the kit's DRC and LVS in
       ``make probes``.
   * - 16
     - A natural drive-4 width stops the build
     - An inverter of a 4 um nMOS and an 8 um pMOS stopped, because 4 um does
       not split into three equal fingers on the 5 nm grid.
     - Folding takes the fewest fingers that fit the strip, or the next
       larger count that splits the width equally, up to three more. A width
       that no count in that range splits fails and names the nearest widths
       that do, each with its finger count.
     - The folding tests of ``tests/limits.rs``: 4 um and 8 um fold into four
       fingers each, 4.445 um takes seven (the bound), 3.185 um fails (seven
       would be one past it), and an explicit ``ng`` is kept.
   * - 17
     - The crate's modules import each other in a circle
     - ``kit`` and ``netlist`` imported each other, and so did
       ``design_rules`` and ``place``.
     - The device models went to ``kit``, the SPICE numbers to ``units``, the
       device limits to ``limits``, and the contact access of a placement
       from ``design_rules`` to ``place``. The README's synthesis section
       gives the order.
     - ``tests/modules.rs`` reads the sources and fails on an import of a
       module at or above the importer. The GDS, LEF, CDL and Verilog of the
       four cells and of every case in ``tests/cases/build`` have the same
       SHA-256 sums before and after the move, and so has each build report.
   * - 18
     - The mutation draw of this review left one live survivor
     - The error for a deck block with code after its ``->`` named the wrong
       line when ``open + 1`` became ``open - 1``.
     - The rule reader's tests check the line that this error and the error
       for a block closed early name. The two other survivors change nothing
       (see below).
     - ``code_on_the_line_that_opens_the_block`` and
       ``code_output_outside_a_block`` in ``tests/rules.rs``.
   * - 19
     - The characteriser's tests leave six behaviour changes alive
     - Table settings of exactly two entries, a scalar table of two values, a
       character after ``};``, nets named first on R and C lines, a failing
       ``onrow rules``, and the arc groups of a one-input cell.
     - A test for each, just past its limit. The two survivors that looked
       equivalent are not, and are killed as well. A run folder whose parent
       does not exist yet is made with its parents, and a ``;`` on the line
       after a closing brace is refused.
     - The characteriser's tests in ``char/``.

Two survivors of finding 18 give the same output on every input, so no test
can kill them.

- In the tie-column split, ``k + 1 < len`` and ``k + 2 < len`` differ only at
  ``k = len - 2``, where the split also needs a gate in the last column. The
  placer's columns always end with a contact column, because every pair of
  fingers is followed by its right source/drain.
- In the reach maximum, ``gb >= ga`` and ``gb > ga`` differ only when the two
  gaps are equal. Then the square root is zero, and the points added are the
  tie's own edges, which the list already holds. The search keeps the first of
  equal distances, so the later copies change nothing.

Fourth review: routing at flip-flop scale
-----------------------------------------

The third review's finding 15 (cells of flip-flop size do not route) was
reviewed before it was built, by one reviewer who had only the requirement, the
synthesis and STAHL sections of the plan, Routing inside a cell, the row
template with its rule values, the two probe netlists, the landed placement of
the two-latch case with its error, and a written proposal with prototype
figures. The review works the failing boundary (columns 26|27) from the
placement file, the netlist and the template's values; onrow was not run for it.

The working of the boundary: ten nets cross 26|27 (BM0, BM1, BN1, BN3, BN4, BN7, BN8, CKB,
EN and ENB). Column 26 loses tracks 5 and 7 to the poly contacts of a split
gate, and column 27 one n track and one p track to access stripes, all four to
nets that cross the boundary. The count therefore fits twelve tracks. On
Metal1 alone the three gate-only nets CKB, EN and ENB run along the gap and
wall the n strip off from the p strip, so the boundary needs seven n tracks of
three. With the vertical Metal2 steps that the landed router already has, the
reviewer found an assignment for columns 22 to 28 with two tracks spare, subject
to finger positions the files do not give. The landed error named AN3 and AN7,
which cross 70|71 and not 26|27: the message named the leftmost of six equal
boundaries.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 35 24

   * - No.
     - Finding
     - Severity
     - What was done
     - Covered by
   * - 1
     - The error names the leftmost boundary of equal overflow, not where the
       named nets conflict.
     - Major
     - The error now names up to four places of conflict (column, track,
       layer) of the last round, before the boundary, and the boundary gives
       its Metal2 wires along the tracks. Use per region (n strip, gap, p
       strip) is not reported; pending as todo:review4:region_use.
     - ``boundary_just_past_capacity_with_horizontal_metal2_fails_naming_it``
       in ``tests/route.rs``.
   * - 2
     - The flow start interleaves the mirrored halves of a latch and puts N3
       beside N4.
     - Major
     - For a cell whose pairs divide it in two halves, a third start puts
       one half's columns on the left and the other's on the right, each in
       flow order, and no column pairs devices of both halves. The flow start
       itself is unchanged.
     - hvstahl, whose 36 pairs all hold at the bound or more in the
       separation check.
   * - 3
     - The flow start is underspecified: springs on left-out nets, pairing,
       near-equal positions.
     - Major
     - Left-out nets carry no spring (Routing inside a cell, Placer). The
       flow start pairs as the greedy start does. Positions are rounded to
       steps of 1e-6 before sorting. The left-out nets are not printed.
     - The byte-identical builds of every cell and probe before and after.
   * - 4
     - Pin access is not ensured at route time.
     - Major
     - A round is not done while a port has no column, among those its pin
       can run over, free of other nets' Metal2; the Metal2 there raises its
       history like any conflict.
     - ``every_signal_pin_of_every_cell_and_probe_holds_a_block_via_landing``
       in ``tests/views.rs``, and the kit's LVS of the probes.
   * - 5
     - The block router's loss to horizontal Metal2 is neither priced nor
       reported.
     - Major
     - Horizontal Metal2 is a second try only, after Metal1 with vertical
       Metal2 fails, and costs 3 per step against 2 on Metal1. ``onrow
       build`` reports the horizontal Metal2 tracks used and the block Metal2
       tracks that its OBS cuts. No limit per cell is held; pending as
       todo:review4:m2_limit.
     - The build report; no cell or probe of this part needs the second try.
   * - 6
     - The flip-flop's tie column sits on an overflow of 0 and leaves one n
       track.
     - Major
     - The tie column went to the break of fewest crossing nets within one
       sixteenth of the columns from the middle. The flip-flop probe then
       routed, but at 171 sites one tie column could not serve both halves
       (LU.a). Since the tapped template the probe has no tie column and
       builds at 186 sites (Review of the tapped template, finding 20).
     - ``flip_flop_probe_builds_at_its_width`` in ``tests/build.rs``.
   * - 7
     - The placer has no handle on critical pairs.
     - Major
     - The pairs' shortfall at estimated positions is the first part of the
       placer's cost, and the halves start ties the two groups to separate
       sides. A chain that joins the two nets of a pair within the bound is
       not refused: the compactor keeps the pair by lengthening that chain,
       because the placer has no move that breaks a chain whose nets join
       (todo:stahl:chain_break). hvstahl needs no such chain.
     - ``tests/pairs.rs``, the separation check, and the listed miss
       ``hvpairinv_lengthens_its_shared_chain_as_listed``.
   * - 8
     - The crossing count cannot show that a region (the n strip) runs out.
     - Minor
     - Not built; todo:review4:region_use.
     - None yet.
   * - 9
     - Two run ends facing on one track one site apart are 0.19 um apart.
     - Minor
     - The x solve keeps M2.b between Metal2 of different columns, so such
       ends are moved apart and the cell grows; the router does not price it.
     - The compactor's spacing solve; the kit's DRC of the written
       fourteen-net case (below).
   * - 10
     - Same-net Metal2 on neighbouring tracks leaves a slot.
     - Minor
     - Not changed. The kit's DRC found no Metal2 violation in the written
       fourteen-net case; no probe has such a slot.
     - The kit's DRC of the probes.
   * - 11
     - Flat and tall are defined two ways.
     - Minor
     - A node is tall when its net has a Via1 there or steps to another track
       there, which is where its Metal2 reaches 0.145 um past the track; every
       other Metal2 node is flat. A Via1 at a run's end keeps the vertical
       landing, so run ends are tall.
     - ``boundary_just_inside_capacity_with_horizontal_metal2_routes``.
   * - 12
     - The vertical-only Metal2 check will fail.
     - Minor
     - A Metal2 shape wider than high is checked instead to be M2.a high on a
       usable track and covered by the LEF's Metal2: its OBS, or the pin of
       the port whose net it belongs to.
     - ``horizontal_metal2_of_a_written_cell_lies_inside_its_obs`` and
       ``obs_check_takes_a_covered_wire_and_flags_one_past_it``.
   * - 13
     - Whether the placer counts Metal2.
     - Minor
     - It does not: the free tracks stay on Metal1.
     - Routing inside a cell, Placer.
   * - 14
     - The prototype gave placer costs only.
     - Minor
     - The probe table of the row template note gives, for each probe, the
       columns, crossing, tracks, width and the kit's DRC and LVS.
     - The row template note, Routing probes.
   * - 15
     - Spines add no capacity.
     - Minor
     - Not built.
     - None.
   * - 16
     - A taller template costs 6.7 % on every cell, and nothing shows that
       the gap is the region to grow.
     - Minor
     - Not built; the template is unchanged and hvinv_1 and hvxor2 keep
       their widths.
     - ``rebuilt`` in CI.

The written fourteen-net case is the router's capacity case (fourteen gate nets
across a tie column) compacted and written by ``horizontal_metal2_of_a_written_cell_lies_inside_its_obs``.
Its GDS went once through the kit's DRC with ``signoff run --only drc`` on a
configuration that was not kept. It reported no Metal1, Via1 or Metal2 rule;
it reported Act.c at 8 places, because the case has gate columns and no
source/drain columns, which no netlist gives. No probe of this part uses Metal2
along the tracks, so no cell with horizontal Metal2 has been through the kit's
LVS.

Review of the tapped template
-----------------------------

Design review of the first plan, section Review of the tapped template, placed
the cells in OpenROAD rows and gave the synthesiser inputs from outside its
tests. Its findings 20 to 25 are numbered as there. Findings 20 and 21 came with
the tapped template and are built with it. Findings 22 to 25 concern the pairs
input and the mutation survivors, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 30 20

   * - No.
     - Title
     - Failing case
     - What was done
     - Covered by
   * - 20
     - A cell wider than the gap between taps cannot be placed
     - With tapless cells and hvtap at the pitch of LU.a, detailed placement
       refused two 52 um two-latch cells at tap distances of 15 and 20 um,
       and the flip-flop probe could never sit in a block.
     - Every cell carries a ``ptap1`` stripe under VSS and an ``ntap1``
       stripe under VDD across its width (Row template hv33, section Rail
       stripes). The tapless width, the tie column in the middle of a wide
       cell and the reach from abutting hvtaps are gone. The flip-flop probe
       builds at 186 sites without ties of its own and passes the kit's DRC
       and LVS.
     - ``make placement`` in CI's own checks: OpenROAD places two flip-flop
       probes, two hvstahl and 33 hvinv_1 and hvxor2 in three flipped rows
       ended by hvtap with no tap column, and ``check_placement`` passes.
       ``make probes`` for the DRC and LVS of the probes.
   * - 21
     - hvtap's own ties collide with the new stripes
     - hvtap's ntap stood 0.19 um from the ntap stripe (Act.b 0.21) and its
       ptap's pSD 0.04 um from the stripe's pSD (pSD.b 0.31), and a count of
       extracted ties would differ from the CDL, because the deck combines
       hvtap's own ties with its stripes.
     - The tie zones are bounded by the stripes. The ntap zone ends Act.b
       below the ntap stripe, and the ptap zone starts Act.b above the ptap
       stripe, where its pSD merges with the stripe's. The template check
       refuses a ptap pSD that neither merges nor keeps pSD.b. The tap check
       combines parallel ties on both sides before it compares area and
       perimeter.
     - The test of ``check/rowarray.py`` (three rows of every cell in both
       flips, hvtap beside every cell and at both row ends, the kit's DRC
       with both decks, and TGO.a and NW.e1 measured at the free edges). The
       tap check on hvtap and its test of two parallel ties, held combined
       and held apart. The template tests of both zone values one grid step
       past their rules.
   * - 22
     - The pairs reader crashes on a cell with its own ties
     - hvstahl with its own ties and a pairs file panics (index out of
       bounds).
     - Not built yet. Pending as todo:review5:pairs_with_ties.
     - A case of a cell with ties and pairs, when built.
   * - 23
     - Bad pairs files that build or fail for the wrong reason
     - A dangling link, ``NAME.pair`` and ``NAME.PAIRS`` build with no pairs.
       A bound of 500 um widens hvstahl to 978 um and fails without naming
       the pair.
     - Not built yet. Pending as todo:review5:pairs_files and
       todo:review5:pairs_bound.
     - The cases in ``tests/cases/``, when built.
   * - 24
     - The layout depends on the order of the netlist's lines
     - hvstahl with its devices in another order builds to 58 sites instead
       of 54.
     - Not built yet. Pending as todo:review5:device_order.
     - A reordered copy of hvstahl in ``tests/cases/``, when built.
   * - 25
     - Mutation survivors of this review
     - Six survivors in ``char/`` and three in ``src/``.
     - Not built yet. Pending as todo:review5:survivors.
     - The characteriser's and the synthesiser's tests, when built.

The tapless width stood on the tie-column split that the review of the landed
synthesiser found equivalent under one survivor (``k + 1 < len`` against
``k + 2 < len``). That split went with the tie column, so its reasoning above
describes code that no longer exists.

Faults found in landed cells
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Cause
     - Repair
   * - Loaded hvstahl keeps old data at the Liberty's setup
     - Its loop runs through Q0 and Q1, and setup was measured at 1 fF
     - Setup tables indexed by the output's load, a push-out criterion on
       settling too, and a bench at 0.04 pF and max_capacitance
