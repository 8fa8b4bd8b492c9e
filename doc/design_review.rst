..
   ==============================================================================
   design_review.rst  Review table of the Avrel plan
   ==============================================================================

===================
Design review table
===================

This table holds every finding of the Design review of the plan, sections 1
and 3, with the fix made for it and the test or run that covers it. The library
now contains the row template and seven cells (avr_inv_x1, avr_tie, avr_fill,
the up-converters avr_lsup_x1 and avr_lsup_dcvs_x1, the C-element avr_c2_x1
and the buffer avr_buf_x2).
Where a finding concerns a part that is not built yet, the table names the
issue step that will cover it and the key in ``signoff/pending`` that holds it
open until then. Severity is given as the design review marks it.

1. Findings of the design review
================================

Table 1 lists the thirteen findings.

.. list-table:: Table 1. Findings of the design review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``make`` copied the built views into the committed folders before
       sign-off, so the rebuilt check compared each file with itself and a
       stale Liberty passed.
     - serious
     - Only ``make views`` writes committed views. Neither ``make`` nor
       ``.ci/run`` calls it.
     - ``tests/test_makefile.py`` (the CI targets write nothing outside
       build/, and ``make views`` writes lef/, lib/ and verilog/) and the
       signoff rebuilt check with [[rebuilt]] entries for lef/, lib/ and
       verilog/. The datasheet entry comes with the datasheet step
       (``plan:rebuilt_datasheets``).
   * - 2
     - The taps of ihp-gdsfactory refuse Activ below 0.78 um, and its ntap1
       carries nSD, which the kit's LVS does not take as an ntap1. Rings that
       wide leave no room for a PMOS in an 18-track P band.
     - serious
     - Taps and rings are drawn with klayout.db at 0.30 um of Activ, without
       nSD on ntap1 (``avrel/draw/rings.py``).
     - signoff drc and lvs on avr_inv_x1, avr_tie and avr_fill.
       ``tests/test_budget.py`` runs the three template test layouts through
       the kit's KLayout DRC deck.
   * - 3
     - An 18-track P band is 2.22 um high. After the ring legs, the gate
       contact and the pSD spacing, a PMOS could be at most 0.76 um wide
       against the required 1.12 um.
     - serious
     - ``avrel/template.py`` derives the height as the smallest even number
       of tracks over the two band minimums, which gives 22 tracks (9.24 um).
     - ``tests/test_template.py`` and ``tests/test_budget.py``.
   * - 4
     - VDDH is not joined across rows, so two islands facing each other
       across a shared VSS rail are different nets and need 1.80 um of PWell
       (NW.b1). The plan allowed 0.62 to 0.78 um.
     - moderate
     - ``ISLAND_BOTTOM`` in ``avrel/template.py`` keeps the island 0.90 um
       above the VSS edge.
     - signoff abutment with avr_lsup_x1 and avr_lsup_dcvs_x1 beside
       themselves, each other and the step-1 cells in every pair and flip,
       which passes. avr_lsup_x2 joins the run when it is built
       (``plan:avr_lsup_x2``).
   * - 5
     - An island 0.31 um from the cell side comes within 0.16 um of a ring's
       P+ tap, below NW.f (0.24 um) and NW.f1 (0.62 um, tap in ThickGateOx).
     - moderate
     - ``ISLAND_SIDE`` and ``ISLAND_SIDE_TGO`` in ``avrel/template.py`` hold
       the island sides at those two distances.
     - signoff abutment with both up-converters beside themselves and beside
       avr_inv_x1, avr_tie and avr_fill, which passes.
   * - 6
     - Sizing only at VDD 1.08 V with VDDH 3.0 V misses the hard case. At
       VDDH 3.3 V, ss and 125 C, a PSLC with an NMOS to PMOS ratio of 1.25
       and a DCVS at 3.0 left X stuck high. The DCVS needed 4.0 at sf and
       -40 C.
     - serious
     - Both converters are sized at each corner's VDD with VDDH from 3.0 V to
       3.6 V, at -40 C and 125 C, with a stated ratio margin. The study runs
       sf.
     - Locked rows lsup_x1_converts and lsup_dcvs_x1_converts on the
       extracted cells, which pass at both corners, the own sf rows
       lsup_x1_converts_sf and lsup_dcvs_x1_converts_sf, and the sizing study
       of doc/lsup.rst. The row lsup_x2_converts waits for its cell
       (``avrel:spec:lsup_x2_converts``).
   * - 7
     - With VDDH up and VDD at 0, both inputs are low and a symmetric PSLC
       leaves QB floating at 1.76 V, drawing 82 uA from VDDH at tt.
     - serious
     - The latch is biased so that the QB side wins with both inputs low. The
       datasheet states the supply order.
     - Locked rows powerup_x_share and powerup_iddh, whose 30 mismatch
       samples signoff draws at the typical corner, and the own rows
       powerup_x_share_slow and powerup_iddh_slow with 30 samples at the slow
       corner, all on the extracted avr_lsup_x1 and avr_lsup_dcvs_x1, which
       pass. avr_lsup_x2 joins benches/powerup.sp when it is built.
   * - 8
     - HR.2 allowed 1.0 um between ring contacts, but a contact removed from
       the 0.34 um grid leaves only 0.68 um. A clean cell with crossing pins
       can need a 1.31 um cut, so no single gap limit works.
     - serious
     - HR.2 checks every site of the contact grid and allows a cut only under
       a crossing Metal1 wire, no wider than the wire plus its Metal1 spacing.
     - HR.2 of avrel/qa/hardening.py (Avrel hardening rules, section 1).
       The fault ring_contact fails the row hardening_rules in every
       sign-off run. tests/test_qa_hardening.py passes the clean avr_inv_x1
       with its cut site at 1.58 um, fails a cut one grid step wider than the
       wire needs and a contact missing 0.18 um from a wire, and passes the
       cut at 0.175 um.
   * - 9
     - Two C-element copies that only drive each other's keeper form one
       latch loop. In the hold state 24 fC on one node flipped its partner
       and Y at tt.
     - serious
     - avr_c2_x1 is interlocked like a DICE cell, with four nodes whose
       keepers are each gated from two other nodes.
     - Critical charge on every node in both hold states, with no
       single-node upset reaching Y up to the stated charge
       (``plan:avr_c2_x1``).
   * - 10
     - The mutex holds its grant in one NAND latch. 24 fC swapped the grants
       while R1 was held, and a QA that looked only at labelled pairs passed
       it.
     - serious
     - The mutex is listed as unhardened with its critical charge. HR.4 fails
       a storage cell that neither labels its interlocked nodes nor is
       listed.
     - HR.4 of avrel/qa/hardening.py takes every cell whose schematic holds
       a feedback loop as a storage cell. In tests/test_qa_hardening.py,
       avr_c2_x1 without its labels (c2_unlabelled) and avr_tie left off the
       storage list (tie_unlisted) fail. The mutex's listing and the critical
       charge on both latch nodes while one grant is held and the other
       request waits come with the mutex (``plan:avr_mutex_x1``).
   * - 11
     - A bisection that never sees an upset, or sees one at its lowest
       charge, would report its end value as the critical charge.
     - serious
     - The search simulates both ends first and reports "no upset up to
       Qmax" or "upset at Qmin".
     - avrel/qcrit.py holds the search of the bench ``qcrit`` and of the
       hardening study. tests/test_qcrit.py runs it on a figure that never
       fails and on one that fails at the lowest charge
       (test_search_ends), and on an ngspice stand-in whose node never
       flips and one that flips at Qmin (test_standin_ends). The tables of
       the Hardening rules, section 7, write "no upset" or "upset at Qmin"
       where an end decides.
   * - 12
     - The hardening study at 20 bisection steps would take about 20 minutes
       on two cores and push CI to about 65 minutes.
     - serious
     - The search brackets from the node's capacitance times VDD, stops at
       5 % (at most eight steps) and runs one ngspice process per node.
     - ``.ci/run`` prints each stage's wall time. The bench ``qcrit`` runs
       108 single-node and 24 two-node searches of avr_c2_x1 at each corner
       in 20 ngspice processes and prints its counts of searches and strike
       transients with its time. In
       ``taskset -c 0,1 signoff run signoff/avrel.toml --only spec`` on
       2026-12-20, with the bench at commit 5fbbfbc, its two corners ran
       side by side in 1.74 and 1.81 min (361 and 363 strike transients),
       within the 4.1 min of the whole spec group, against the plan's
       8 minutes for the critical charge of every storage cell.
   * - 13
     - The block merged both grants into one pipeline, which needs an OR gate
       the library lacks, and a waiting requester saw the other's
       acknowledge.
     - moderate
     - One pipeline per grant, each acknowledge through its own converter,
       steered with avr_c2_x1.
     - Icarus simulation of the block netlist, in the issue "First routed
       block with the central cells" (``avrel:routed``,
       ``plan:block_pipeline``).

Note that the MOS devices are ihp-gdsfactory PCells (``ihp.cells.nmos``,
``pmos`` and ``nmos_hv``) flattened into each cell by
``avrel/draw/devices.py``. The sg13_hv_pmos of the 3.3 V island is drawn with
klayout.db, because the PCell's ThickGateOx puts the VDDH ring's tap under
rule NW.e1 (doc/template.rst, section 7).

2. Findings of the first issue
==============================

One fault was found while the first issue was built. Table 2 lists it in the
same form.

.. list-table:: Table 2. Findings of the first issue
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - A1
     - The ring runs under the VDD and VSS rails are shared with the mirrored
       row, whose cells lie at other x offsets. Contacts on a 0.34 um grid
       there overlapped the other row's contacts into ContBar shapes (signoff
       abutment reported CntB.a1, CntB.b and CntB.b2).
     - The runs under the rails carry one contact on each site centre
       (x = 0.24 + 0.48 k), which every row shares. Every other ring run
       keeps the 0.34 um grid.
     - signoff abutment on avr_inv_x1, avr_tie and avr_fill, which passes
       after the fix.

HR.2 (finding 8) therefore takes the site centres as the contact grid of the
runs under the rails and leaves out the side legs of each ring, which carry no
contacts (Avrel hardening rules, section 1).

3. Cases from the second review
===============================

The issue "Cases from a second review of the plan" adds four cases. Each
concerned a part that was not built, so nothing was simulated for them in the
first issue. The rules are recorded here, and each case that is still open
holds a row in ``signoff/pending``. Table 3 lists the cases with the rule that
each sets.

.. list-table:: Table 3. Cases from the second review
   :header-rows: 1
   :widths: 4 34 34 10 18

   * - No.
     - Case
     - Rule for the part
     - Status
     - Pending key
   * - 1
     - In avr_hsctl_x1 (Rout = C(Rin, !Aout)) one struck !Aout inverter can
       write the whole interlocked core. With Aout = 1, Rout = 0 and Rin = 1,
       Rout rises early and two tokens merge.
     - The redundant input stacks are driven from separate !Aout inverters
       spaced by HR.1. The hold state must survive a strike on either
       inverter.
     - not built yet
     - ``case:hsctl_aout_strike``
   * - 2
     - With A = 1 and VDDH held, QB is low, Q is at VDDH, MP3 is on and MP4
       is off. When VDD is lost, MN1 and MN2 turn off and nothing pulls QB
       up, so X stays at VDDH or QB drifts towards mid-rail. The power-up
       bench ramps VDDH only from discharged nodes and does not reach this
       state. The reasoning follows the PSLC topology of Avrel architecture,
       section 5.2.
     - A bench case removes VDD with A = 1 and VDDH held, under the same
       limits on X and on the VDDH current. The bias must restore QB from
       this state and not rely on a sizing imbalance alone.
     - Met. avr_lsup_x1 holds a VDDH-domain detector of VDD that clears the
       latch (doc/lsup.rst, sections 5 and 6). benches/vdd_loss.sp removes
       VDD with A = 1 and VDDH held on the extracted cell, and the own rows
       lsup_x1_vdd_loss (X below 10 % of VDDH within 10 us at both corners,
       -40 C, 25 C and 125 C) and lsup_x1_static_iddh (at most 100 nA at
       typ, 25 C) of signoff/avrel.toml gate it in every sign-off run. The
       clear row runs from rest with VDD falling in 1 us; after A has
       toggled, or with a slower fall, the clear at -40 C exceeds 10 us
       (``case:lsup_vdd_loss_after_activity``).
     - none (was ``case:lsup_vdd_loss``)
   * - 3
     - No row covers sf (slow NMOS, fast PMOS), the converters' worst
       process, because the slow NMOS must overpower the fast pull-up.
     - A gated bench of the project requires every converter to convert at
       sf, VDD 1.08 V, VDDH 3.0 V and 3.6 V, -40 C and 125 C, with the load
       and time limits of the locked lsup rows.
     - Met for avr_lsup_x1. The own row lsup_x1_converts_sf of
       signoff/avrel.toml runs benches/lsup_sf.py on the extracted cell at
       sf, VDD 1.08 V, VDDH 3.0 V and 3.6 V, -40 C and 125 C. The row grows
       with each converter that is built.
     - none (was ``case:lsup_sf_converts``)
   * - 4
     - The pin access count takes a point whose Via1 fits the pin's Metal1,
       even when the via's Metal2 would short to Metal2 of another net in the
       cell.
     - A point counts only if its via's Metal2 clears every Metal2 pin and
       obstruction of another net in the LEF by the Metal2 spacing rule. A
       test with a blocked point covers the count.
     - Met. avrel/pinaccess.py grows each point's Metal2 pad by M2.b and
       drops the point where that box meets Metal2 of another net.
       tests/test_pinaccess.py holds a point blocked at 0.205 um and one
       free at 0.215 um, for a pin and for an obstruction. In avr_lsup_x1
       the rule removes two points of A and one of X, and both pins keep
       two (signoff row pin_access).
     - none (was ``case:pinaccess_metal2_blocked``)

4. Findings of the up-converter
===============================

One weakness was found while avr_lsup_x1 was built and studied. With A = 1
and both supplies up, MPD of the VDD-loss detector is held off only by VLIM,
which two NMOS thresholds set below VDDH. At 125 C and VDDH 3.6 V the first
detector (MD1 and MD2 1.0/0.45 um, MPD 0.3/0.4 um) conducted in weak inversion,
and the schematic drew 19.4 nA (tt), 2.75 nA (ss), 15.5 nA (sf), 24.7 nA (fs)
and 114 nA (ff) from VDDH at VDD 1.08 V. Table 4 gives the case with its fix.

.. list-table:: Table 4. Findings of the up-converter
   :header-rows: 1
   :widths: 4 34 34 10 18

   * - No.
     - Case
     - Fix
     - Status
     - Covered by
   * - U1
     - Static VDDH current above 10 nA at 125 C and VDDH 3.6 V with A = 1,
       in both converters, because MPD of the shared detector conducts in
       weak inversion.
     - The diodes MD1 and MD2 are 1.5/0.6 um and MPD is 0.3/2.0 um, which
       lowers VLIM and the leakage of MPD. The capacitor MCR (1.5/2.0 um)
       on VLIM and the CLR track beside QB keep the clear on loss of VDD
       from rest fast at -40 C (doc/lsup.rst, section 7).
     - Met.
     - The own rows lsup_x1_static_hot and lsup_dcvs_x1_static_hot run
       benches/lsup_hot.py on the extracted cells at tt, ss, ff, sf and fs,
       125 C, VDDH 3.6 V, VDD 1.08 V to 1.65 V, A = 0 and A = 1: 4.45 nA at
       worst (ff, A = 1) against 10 nA. The rows lsup_x1_vdd_loss and
       lsup_dcvs_x1_vdd_loss hold the clear at both corners, from rest with
       VDD falling in 1 us: 0.313 us at worst. doc/lsup.rst, section 7,
       gives every process. The pending row ``case:lsup_x1_static_hot`` is
       removed.


5. Findings of the step-2 review
================================

The Design review of the plan, section 3, adds five findings for the step-2
work. Table 5 lists them with the run that covers each one.

.. list-table:: Table 5. Findings of the step-2 review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - HR.2 as first planned fails every clean cell, and HR.3 fails
       avr_fill.
     - serious
     - HR.2 is stated per kind of ring run, and HR.3 applies to cells with
       devices.
     - avrel/qa/hardening.py states HR.2 per kind of run and applies HR.3 to
       cells with devices (Avrel hardening rules, section 1). The bench
       hardening gives 0 violations on every built cell in each sign-off run,
       row hardening_rules. In tests/test_qa_hardening.py the clean
       avr_inv_x1 passes with its site at 1.58 um counted as cut
       (test_edited_built_cell[inv_clean]), avr_fill passes without legs
       (test_clean_built_cell_passes[avr_fill]), and a contact removed from a
       rail run (fill_rail_contact, lsup_rail_contact) and from an inner run
       (lsup_inner_contact, inv_lone_contact) fails.
   * - 15
     - The study counted a converter only with no static VDDH current above
       10 nA, and the shared detector alone drew 8.3 nA at VDD 1.20 V and
       19.4 nA at 1.08 V (tt, 125 C, VDDH 3.6 V), so the lowest converting
       VDD at 125 C would have been that of the detector for both
       converters.
     - serious
     - The study deck feeds the detector's top diode from a VDDH source of
       its own and reports its current in a column of its own. The detector's
       own limit holds from VDD 1.08 V up.
     - ``make lsup-compare`` (benches/lsup_compare.py and
       benches/lsup_compare.sp), whose report doc/lsup_compare.rst gives the
       detector column. The own rows lsup_x1_static_hot and
       lsup_dcvs_x1_static_hot (Table 4, U1).
   * - 16
     - HR.1 traced through Activ puts all four nodes of avr_c2_x1 on one
       net.
     - serious
     - HR.1 traces source and drain diffusion, Cont and Metal1.
     - avrel/qa/nodes.py takes Activ outside GatPoly, leaves the ring taps
       out and joins the diffusion through Cont, Metal1 and the layers above
       to the Metal1 label of each node. tests/test_qa_nodes.py holds a drain
       that meets its source only through Activ under a gate as two nets.
       On the built avr_c2_x1 every pair of N1 to N4 measures at least
       2.000 um, and the same-value pairs are the farthest (doc/c2.rst,
       section 5). HR.1 of avrel/qa/hardening.py measures the same pairs on
       every built cell in each sign-off run, and the fault hr1_spacing,
       which moves MK4P 5 nm, fails it with two pairs at 1.995 um.
       tests/test_qa_hardening.py fails a latch at 1.995 um and passes it at
       2.000 um (test_latch_nodes_just_below_and_at_the_limit).
   * - 17
     - A per-cycle energy reported per transition lies within a factor of
       two of C*VDDH^2 and would pass a per-cycle comparison.
     - serious
     - Energy is compared per edge: a rising X against C*VDDH^2 plus the
       internal charge times VDDH, a falling X against the internal charge
       alone, each within 30 %.
     - tests/test_lsup_compare.py, test_energy_per_edge_matches_charge, on
       the extracted avr_lsup_x1 at tt, 25 C, VDD 1.2 V, VDDH 3.3 V. The
       rising edge passes (1.311 pJ against 1.291 pJ). The falling edge
       misses (0.305 pJ against 0.181 pJ, 69 % over), because short-circuit
       charge is not in the hand calculation, and stands as
       ``case:lsup_compare_energy_fall`` in ``signoff/pending``.
   * - 18
     - A single-node limit of 100 fC says little of a four-node interlocked
       cell, and two struck same-value nodes upset it at a few fC.
     - serious
     - The single-node target is 1 pC, and the same-value pairs are placed
       farthest apart.
     - The bench ``qcrit`` (benches/qcrit.py) strikes every net of the
       extracted avr_c2_x1 with a drain or source, in each of its four hold
       and two driven states and in each sense of its junctions, at both
       corners in every sign-off run. Its row ``c2_x1_single_upsets`` holds
       the count of strikes that upset the cell at or below 1 pC to 0. The
       run of ``make hardening-study`` at commit 7ee739a (Hardening rules,
       section 7) found no upset in the 108 searches of each corner and
       gives the two-node table beside the spacing of each pair. The
       extracted cell does not bear out the premise that the same-value
       pairs are the weak ones. Its least two-node charge is 7.05 to
       7.26 fC per node at ss, on N1 and N2, a pair of opposite values at
       the 2.00 um minimum, and every opposite pair upsets below every
       same-value pair. This stands as ``case:c2_opposite_pairs_weakest`` in
       ``signoff/pending``. In the same run the plain C-element upset at
       5.99 to 6.16 fC (ss) and 8.16 to 8.53 fC (tt) on Z.


6. Findings of the step-3 review
================================

The Design review of the plan, section 4, adds five findings for the step-3
work. Table 6 lists them with the run that covers each one. Findings 19, 21
and 23 concern avr_lsup_x2, avr_c2r_x1 and the power-up rows, which are not
built yet, and the keys of ``signoff/pending`` hold them open.

.. list-table:: Table 6. Findings of the step-3 review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - During a VDDH ramp with VDD and A at 0, X of avr_lsup_x1's schematic
       peaks at 0.81 V at tt, while the power-up rows judge only the
       settled X.
     - serious
     - X stays below 10 % of the final VDDH throughout ramps from 1 us to
       10 ms, as an own row of every converter on the extracted cells.
     - Not built yet. ``plan:avr_lsup_x2`` and ``plan:study_powerup`` hold
       it open until the power-up bench records the peak.
   * - 20
     - The test stage ran before extraction, so in CI the second simulation
       of each reported figure ran on the schematic while the figures came
       from the extracted netlists.
     - moderate
     - The test stage runs after extraction, and a test that needs an
       extracted netlist fails when it is missing, with the netlist and
       ``make extract`` named, and never falls back to the schematic.
     - .ci/run runs the stages views, extract, test, characterise, block
       and signoff, and tests/test_ci.py holds that order
       (test_tests_run_after_extraction_and_before_characterisation, with
       a stage moved before extraction failing). ``make test`` depends on
       ``make extract`` (tests/test_makefile.py,
       test_test_runs_after_extraction). The second simulations on the extracted netlists are, at tt and
       25 C unless named: avr_lsup_x1's delays
       (tests/test_lsup_benches.py, test_second_simulation_agrees), the
       study's edges, lowest converting VDD and energy per edge
       (tests/test_lsup_compare.py, test_edges_match_second_simulation,
       test_lowest_vdd_matches_hand_deck, test_energy_per_edge_matches_charge),
       the static VDDH current at ff and 125 C
       (tests/test_lsup_hot.py), the clear on loss of VDD at ss and -40 C
       (tests/test_vdd_loss_bench.py), and Liberty entries and leakage of
       avr_inv_x1 and avr_c2_x1 (tests/test_characterise.py, the three
       tests named hand_written), and the critical charge of avr_c2_x1.
       tests/test_qcrit.py strikes N1 and N2 of the extracted cell in the
       state A = 0, B = 1, Y = 1 with a hand-written deck
       (tests/cases/qcrit_pair_check.sp): 0.9 times the lower end of the
       bracket of Hardening rules, Table 10, is restored, 1.1 times its
       upper end upsets the cell, the same charge with each node struck
       toward its own level is restored, and 1 pC on N1 is restored
       (test_pair_strike_on_the_extracted_cell_against_table_10,
       test_one_pc_on_n1_of_the_extracted_cell_against_table_7). The
       falling energy per edge stays the listed miss
       ``case:lsup_compare_energy_fall``.
   * - 21
     - A reset on RN of avr_c2r_x1 shorter than 120 to 150 ps at tt (225 to
       250 ps at ss and -40 C) is ignored in the hold state Y = 1.
     - moderate
     - Liberty carries min_pulse_width, recovery and removal of RN, and an
       own row holds the shortest clearing reset at ss and -40 C.
     - Not built yet. ``plan:avr_c2r_x1`` holds it open.
   * - 22
     - At a fixed 10 fF load avr_inv_x1 looked faster than sg13g2_inv_1,
       while at a fanout of four of itself the two were level and
       avr_inv_x1 drew more charge. A fixed load rewards the larger cell.
     - moderate
     - The kit study reports input capacitance and compares delay and
       energy both at a fanout of four of each cell's own input
       capacitance and on the shared Liberty grid, and runs in CI within
       the characterisation stage.
     - ``make kit-compare`` (benches/kit_compare.py) runs in the
       characterise stage of .ci/run and fails where a figure lies more
       than 1 % from the committed doc/kit_compare.rst. That document
       (Avrel logic cells against the kit's standard cells, sections 2
       and 3) gives the FO4 tables beside the grid ratios. On the extracted
       cells the mean FO4 delay of avr_inv_x1 is 1.23 (tt) and 1.24 (ss)
       times that of sg13g2_inv_1, with 1.47 times its input capacitance,
       so the two are not level once the wiring is extracted, while its
       median grid delay is 0.93 times the kit's. avr_buf_x2 is 1.01 times
       sg13g2_buf_2 at both corners. tests/test_kit_compare.py checks the
       FO4 load, the comparison with the document and a hand-written FO4
       deck of sg13g2_inv_1. Driving four real copies gives about 15 %
       less delay than four input capacitances, which stands as
       ``case:kit_fo4_copies``.
   * - 23
     - The area goal of avr_lsup_x2 leaned on the empty P band of
       avr_lsup_x1, which only 1.2 V PMOS may use.
     - moderate
     - The goal stays at 230.63 um2, reached only by packing the N region,
       with the fingers stated before drawing.
     - Not built yet. ``plan:avr_lsup_x2`` holds it open.
