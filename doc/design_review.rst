Design review
=============

Jevra is a library of XOR-family cells for the 3.33 um rows of sky130hs. Its plan has had two
review rounds. The first round came before any design work and hunted failures of ordinary operation, of
limits and changes of mode, and of the budgets, with cases worked on this machine's kit, platform,
rule decks and ``signoff`` (Design review of the Jevra architecture, DR1 to DR11). The second round
read the plan and the specification alone, with nothing simulated, while ``jv_xor2_1`` was being
designed (issue 7, cases 1 and 2, here R2-1 and R2-2). The review after the third landing brought
DR17 to DR26 (Design review of the Jevra architecture, Review after the third landing); this table
holds DR17 and DR22 to DR26, which came with the side bands, E1, a finding of the edge study,
DR19 to DR21 with E2 and E3, which came with the faster characteriser, DR18 and DR23 with
E4 and E5, which came with the hs cells on our bench, DR27 and DR29 with Z4 to Z7, which
came with the speed row's work, DR33 and DR34 with Z8 to Z11, which came with the placer's
estimate objective, and T1 with the balance rows at 100 C.

Built today: the C++ core, the PCells (FET, tap, guard ring, via stack) with ``jv-pcell`` and
their sweep's sign-off, ``jv-cell`` with its side bands from the edge study of the platform's
cells, ``jv_xor2_1`` (12 transistors, 8 sites) and its twin ``jv_xor2l_1``, drawn but not yet signed off, ``jv_tap_1``, ``char/``, which characterises the cells at three corners into
Liberty and Verilog, and ``jv_rows``, the rows block. The sign-off of the cells runs drc,
abutment, lvs, pex, lef and original on both, logic, liberty, arcs and the balance rows on
``jv_xor2_1``, and routed on ``jv_rows``. ``jv-place`` places ``jv_xor2_1`` and its twin as one
footprint set with z3, proves the width least and, at that width, keeps the estimated wiring
capacitance of the nets of the slowest arc least within the least columns that they span ("The
placer, jv-place").
Where the covering part does not exist yet, the row says which part will cover it, and the item
stays on the pending list.

Figures marked "schematic run" come from the schematic balance bench of ``jv_xor2_1`` (ngspice-45,
tt, 25 C, 1.8 V, 0.1 ns input transition, 10 fF, 2026-12-20), as given in "jv_xor2_1 schematic
balance", Figures.

.. list-table::
   :header-rows: 1
   :widths: 6 16 24 7 24 23

   * - id
     - finding
     - failing case
     - severity
     - fix (as adopted)
     - covered by
   * - DR1
     - The cells' ``routed`` check cannot read cmp16.
     - cmp16's database holds ``sky130_fd_sc_hs__dfxtp_1``, clock buffers and ties; the check
       stops with "the kit has no netlist of sky130_fd_sc_hs__dfxtp_1".
     - blocker
     - A second block, ``jv_rows``, of jv cells, ``jv_tap_1`` and fill only; ``[routed]`` reads
       it (Jevra architecture, the rows block).
     - ``make block`` builds ``jv_rows`` (31 ``jv_xor2_1``, 12 ``jv_tap_1``, fill), and the
       ``routed`` check of ``signoff run signoff/jv_cells.toml`` passes on it: both row cells as
       now drawn, Magic and KLayout DRC clean, LVS 372 devices (2026-12-21, "jv_rows, the rows
       block", Figures).
   * - DR2
     - The PCell sweep's sign-off has no binding row.
     - ``signoff run --only spec`` says "the configuration has no [[spec]] row".
     - major
     - Binding row ``pcell_ion.worst_ratio`` >= 0.95 at all three corners (Jevra architecture,
       S1).
     - ``signoff run signoff/jv_pcells.toml`` measures the row on the 16 FET instances of the
       sweep: least 0.9304 at ff_cold, 0.9402 at tt, 0.9518 at ss_hot (2026-12-21, "The PCell
       sweep", Sign-off). It is open in ``signoff/pending``; see P1.
   * - DR3
     - The platform overrides ``TAP_CELL_NAME``.
     - A design ``config.mk`` with ``jv_tap_1`` still prints ``sky130_fd_sc_hs__tapvpwrvgnd_1``.
     - major
     - ``TAPCELL_TCL`` names ``jv_tap_1``; a test holds the final database to jv taps only.
     - ``block/rows/check.py`` in ``make block``, and ``tests/py/test_rows_check.py``: the
       routed block passes; copies with a kit tap swapped in or added, an hs inverter added, or
       no jv tap fail.
   * - DR4
     - F3 has no balance row to fail.
     - Only ``jv_xor2_1`` was measured, so a finger removed in ``jv_xor2_2`` moved no row.
     - major
     - Balance rows for ``jv_xnor2_1`` and ``jv_xor2_2``; F3 removes an output-inverter pfet
       finger and names ``spec:xor2_2_rise_fall``.
     - The rows are in the locked limits. The cells are not built yet; covered by F3 when
       ``jv_xor2_2`` lands.
   * - DR5
     - A re-sized hvt twin does not fit its base's footprint.
     - P = 3.57 x 0.42 = 1.50 um > 1.255 um of the P row; the twin grows to 11 sites and equal
       LEFs drag the base with it.
     - major
     - Base and twin are one z3 problem on the same columns and li1; twin P fingers widen to
       min(3.57 x N, 1.25 um), and the shortfall is reported.
     - Not built yet; covered by S3's shared placement and equal-LEF check. The cell template
       already gives the P row width per device.
   * - DR6
     - Twin hvtp meets hs lvtn and the facing row's hvtp.
     - Full-width hvtp lies 0.31 to 0.34 um from ``and3_1`` lvtn (lvtn.9 asks 0.38 um), and
       corner-touches a facing twin (hvtp.1, hvtp.2).
     - major
     - hvtp 0.19 um inside each side and 0.19 um past the top; twin P gates 0.37 um from the
       sides and below y = 2.96; our own lvtn.9 test.
     - Not built yet; the numbers are in the rule table (``hvtp_inset``, ``hvtp_overhang``,
       ``lvtn.9``). Covered by S3's abutted-twin checks when it lands.
   * - DR7
     - tt 100 C is not the slow corner of the hs cells.
     - ``inv_1`` rises in 123.0 ps at 25 C and 107.4 ps at 100 C; rcmin carries the typical
       library with a 10 % derate.
     - major
     - The multi-Vt pass checks setup and hold at every signoff corner, with the signoff SDC and
       its derates.
     - Not built yet; covered by cmp16's multi-Vt pass and its signoff timing (Jevra
       architecture, S6) when it lands.
   * - DR8
     - Faults planted in the schematic or the solver are not caught.
     - A ``pfet_01v8`` patched into the cell schematic changes layout and schematic alike, so LVS
       matches; a contradictory constraint fails the build, which counts as no catch.
     - major
     - Layout faults patch the C++ core or damage the built GDS, built with ``make cells``; F6
       is a ``command`` fault on the placer's unsat message.
     - F2 and F5, faults of the cells' sign-off: patches to the C++ core, built with ``make
       cells``, that must fail lvs of ``jv_xor2_1``. F6 lands with the placer.
   * - DR9
     - CI time on 2 cores was not budgeted.
     - ngspice alone is 22 to 45 minutes of the 60 (about 9,700 transients and 130 model loads),
       serial with two flows and three signoff runs.
     - major
     - A budget by stage with caps by count, a 5 ps step, one ngspice process per worker and
       corner, at most 20 PCell instances (Jevra architecture, CI and budgets).
     - ``char/`` runs one ngspice process per cell and corner, since DR19 with truncation-error
       step control in place of the 5 ps step, and CI's characterise stage prints its time,
       process count, transient count and ngspice CPU time ("Characterisation of the jv cells",
       Run).
   * - DR10
     - The B inverter sets the A/B balance.
     - At P/N 2.61 everywhere the 10-transistor xor2_1 gives 13.0 % A/B on the falling output
       before extraction.
     - minor
     - A schematic balance bench runs before layout, and it, not the rule of thumb, sets the B
       inverter. In the 12-transistor ``jv_xor2_1`` the A arc is the slow one, so scaling B up
       worsened A/B (19.4 % at N 0.55); B stays at the least width (0.42 / 0.42).
     - Schematic run with the nfets at one width: 9.9 % A/B and 4.8 % rise/fall. The ``balance``
       bench of the cells' sign-off measures the rows on the RC extraction: 4.66 % rise/fall and
       11.59 % A/B, both met ("Characterisation of the jv cells", Balance).
   * - DR11
     - F7 and the S4 prediction depend on width and flavour.
     - Without gmin 1e-18 std-Vt states move 1.4 to 3.7 % but twins 2.3 to 5.2x; Ioff scaled
       from W = 1 um is 9.3x off at 0.42 um.
     - minor
     - F7 touches only the cell leakage benches and its test includes the twins at 25 C; the S1
       sweeps cover every finger width in use.
     - The cell leakage runs of ``char/`` set gmin 1e-18 and write ``leakage_power`` per input
       state at every corner. ``make device-table`` sweeps every device at every finger width of
       the cells and on a two-device stack into ``doc/device_sweeps.csv``; ``pfet_01v8`` Ioff at
       0.42 um is 0.11 of the figure scaled from 1 um ("Device table", Finger widths, 2026-12-21).
       The S4 prediction test and F7 are not built yet and stay pending.
   * - DR12
     - A twin drawn on the base's placement gave a LEF that differs in 30 lines.
     - With hvt widths (XPY 1.03, XPB 0.57 um) on the 9-site placement, ANTENNAGATEAREA of A
       (0.1875 against 0.2175) and B, the Y strap's end and a met1 OBS differ, since P contacts
       were centred in the diffusion.
     - major
     - P contacts from the top of the row at the narrower member's width; gates at the wider
       member's; ANTENNAGATEAREA the pair's smaller gate area.
     - ``tests/py/test_twin_footprint.py`` draws both members from ``build/place/jv_xor2_1.json``:
       the LEFs are equal after the name, ANTENNAGATEAREA is the smaller of the two schematics'
       gate areas (A 0.1875 against 0.1995), and only diffusion, implants and hvtp differ in the
       GDS.
   * - DR13
     - Two P fingers in both flavours made the joint problem unsat.
     - The base bench left XPY at 0.82 um; folding it in two gives 0.41 um fingers, under
       difftap.2.
     - major
     - Single hvt fingers up to 1.10 um first (1.03 beside a lane3 pad), a second only where the
       twin's bench misses.
     - The twin's schematic run ("jv_xor2l_1, the low-leakage twin"): single fingers of 0.42 to
       0.97 um meet rise/fall 7.1 % and A/B 9.7 % (driven 10.0 %); no second finger. The placer
       offers each device only the finger counts that keep every member between difftap.2 and
       the row's widest (``jv_place_unfoldable``).
   * - DR14
     - Placing in the build would solve every set again for every fault copy.
     - At 2 minutes an answer, 16 answers are 32 minutes, and each ``src/`` fault relinks
       ``jv-cell`` and solves again.
     - major
     - ``jv-place`` writes ``build/place/<set>.json``, a target on the set's schematics, the
       rule table and the placer's sources only; rlimits for about 10 s an answer on 2 cores.
     - The Makefile target ``build/place/%.json`` lists only those files, with ``jv-place`` as an
       order-only prerequisite, so F2 and F5 (patches to ``src/cell.cpp``) draw from the placement
       already made. ``make place`` answers only at the committed figures (DR34): 124,454,939 of
       rlimit for the five answers of ``jv_xor2_1``, the column guide's sat answer of 66,055,257
       past the 10 s an answer (Z4; "The placer, jv-place", Runs).
   * - DR15
     - The drawer took any y, so a proof over lanes and tracks meant nothing.
     - The hand placement used 0.805, 1.38, 0.88, 1.305, 2.2 and 2.5 um, none of them a lane or
       a track.
     - major
     - The drawer takes only named levels; the model spans the same set; a test requires sat on
       the frozen hand placement.
     - ``jv-cell`` refuses a bare y (``place_xor2_bare_level``) and judges a placement with the
       model's own ``Geometry``; ``jv_place_frozen_hand`` pins the model to the hand placement,
       re-written on the named levels in ``tests/cases/place_xor2_frozen.json``, and requires sat.
   * - DR16
     - The flavour test could not fail on the twin's own widths.
     - The twin differs from the base schematic in width, far outside signoff's 1 % tolerance,
       so LVS against the base fails with no hvtp drawn.
     - major
     - Run the twin's layout against its own schematic with the hvt device renamed, widths kept,
       and require a device-class mismatch; F4 is the converse.
     - Not built here: the twin's sign-off (its LVS, the flavour test, F4) is the work of the
       Jevra architecture, S3, and stays in ``signoff/pending`` (``spec:S3:jv_xor2l_1``,
       ``spec:F4``). The twin's schematic and its 8-site footprint are final for that work.
   * - Z1
     - A model stricter than the drawer gave a false unsat.
     - With every diffusion judged to its open end, 0.145 um past its contact, the pair of
       ``jv_xor2_1`` and ``jv_xor2l_1`` was unsat at 8 sites in 3.7 s: a wide twin pfet's tail
       came 0.02 um from the next gate column's poly, although a shared contact draws 0.085 um.
     - major
     - A diffusion is judged to its contact's far side, and its tail only where no finger beyond
       shares the contact; the drawer judges the same.
     - ``make place``: the pair is sat at 8 sites and unsat at 7. ``jv_place_frozen_hand``
       requires the hand placement sat.
   * - Z2
     - Corners of one net facing across a gap passed the model and failed m1.2.
     - The first drawn 8-site answer had ``a_inv``'s met1 on column 5 and its mcon at column 6
       corner to corner, 0.055 by 0.085 um apart; signoff's drc found m1.2 and met1.2 there. The
       drawer's closing fills gaps along a side only.
     - major
     - Two corners of one net under the spacing rule need one of them covered by more of the net
       past it; model and drawer judge it alike. A drawn bridge instead left necks under m1.1.
     - ``jv-cell`` refuses that answer, naming both elements; the placement of ``make place``
       passes drc and abutment in ``signoff run signoff/jv_cells.toml``.
   * - Z3
     - Parallel met1 of one net closed a ring with a hole under m1.7.
     - An early 8-site answer drew one net's met1 on two neighbouring lines joined at both ends;
       KLayout's m1.7 found a 0.34 by 0.29 um hole.
     - minor
     - Parallel met1 runs of one net on neighbouring lines closer than m1.2 are barred.
     - Listed in "The placer, jv-place", Restrictions; drc of every sign-off run.
   * - Z4
     - The placer's effort changes tenfold with the order of its clauses.
     - The pair at 8 sites took 15,836,746 of rlimit in one check; the same model with the loop
       clauses written as a disjunction of one literal took 105,947,147 in 11 checks. Added cuts
       (poly runs of a gate net, loops of four steps across li1 and met1, li1 and met1 of one net
       along one step, cut sets grown by two steps) each made one of five test sets cheaper and
       another dearer: 25.6 against 88.5 million for an 0.50 um XNY, 112 against 16 million for
       today's pair.
     - major
     - The model stays as it was; the rlimit is 200,000,000 an answer, over three times the
       dearest answer of the build (66,055,257 for 20 columns). A set that needs more needs a
       model whose connection is not cut lazily.
     - ``make place`` on every build; the runs of "The placer, jv-place".
   * - Z5
     - The 8-site placement keeps nfets at 0.42 um.
     - Poly contacts on lane1 and stairs on stair_low stand over the N row; XNY at 0.55 or 0.65 um
       makes 8 sites unsat, and the study's widths need 9.
     - major
     - The pair keeps its widths at 8 sites and the speed row stays open. Raising the low levels
       of the rule table, which would let a wider N row under them, is not done.
     - ``signoff/pending``, ``jv_cells:spec:xor2_1_speed``.
   * - Z6
     - The count of columns is a weak proxy for the wire.
     - At 9 sites, with the same widths, the bounded answer gave 267.60 ps and 23.6 % A/B where an
       answer without the bound, found at an rlimit of 600,000,000 and pinned, gave 259.71 ps and
       12.7 %. At 8 sites ``b_inv``, outside the list, gained 0.19 fF.
     - minor
     - The placer's objective is now the estimated wiring capacitance of the nets (DR33); the
       count of columns stays as the search's guide (Z8).
     - The study's table ("jv_xor2_1", Sized with its twin); "jv_xor2_1", Wiring.
   * - Z7
     - A second check after adding the spans could cost more than the width.
     - On one 9-site sizing the solver's check with the spans added took 167,892,409 of rlimit
       after a width answer of 20,816,262.
     - minor
     - The first count of columns comes from the width's answer itself, and each later count is
       checked against the answer's elements.
     - The columns and the estimate join the problem after the width's answer. ``jv_place_objective_by_hand``
       (A of an inverter in 1 column and 470 aF, known by hand, one unit under it unsat within the
       columns and everywhere).
   * - R2-1
     - The twins cannot reach matched rise and fall, and no row checks them.
     - P = 1.50 um is needed, but the template holds 1.12 um (y = 1.84 to 2.96), P/N 2.67; the
       pull-up is about 25 % weaker, and no balance row covers a twin.
     - major
     - Belongs to S3's issue: two P fingers against one N for the output inverter in the shared
       base and twin placement, and 15 % rise/fall rows for both twins.
     - Not built yet; covered by the twins' rise/fall rows when S3 lands. Listed as pending.
   * - R2-2
     - Pin A drove the transmission-gate data node, so Liberty delays are optimistic in a block.
     - With A = 1 and the node at 0, switching B to select A makes A's driver charge the node
       through the gate; an ideal-source bench does not see it.
     - major
     - A third inverter, A2, drives gate 2, so pins drive gates only. Cost: 12 transistors, one
       arc one inverter longer, 9 sites.
     - Schematic run behind an inverter driver: A pin edge 66/42 ps without A2, 40/26 ps with
       it. LVS of ``jv_xor2_1`` holds the 12-transistor netlist.
   * - C1
     - The cells were extracted without wire resistance, so their Liberty would be fast.
     - ``jv_xor2_1`` at tt, 0.1 ns, 10 fF: A falling at B = 0 in 256 ps on the C-only netlist
       and 282 ps with resistance; every side state is 6 to 10 % slower with it.
     - major
     - The library extracts with ``parasitics = "rc"``; ``jv_tap_1``, which has no device, keeps
       C only. ``char/`` and the ``balance`` bench run on that netlist.
     - The arcs check of the cells' sign-off simulates the same RC netlist again at one grid
       point per table and finds every delay within 0.3 %.
   * - C2
     - The committed Liberty could outlive its netlist.
     - ``[[rebuilt]]`` passed with the netlist hash in a committed Liberty header changed; it
       compares figures within 1 %, not the header.
     - minor
     - Each Liberty header names the sha256 of the netlist of each cell.
     - A pytest holds the hash in every committed Liberty to the netlist just extracted.
   * - B1
     - Pin A of ``jv_xor2_1`` had no router access point.
     - The ``jv_rows`` flow stopped in pin access with DRT-0073, "No access point for
       par_l0_0/A". An mcon on the old pad puts its met1 pad 0.135 um from the ``a_inv`` met1 in
       column 12, under the 0.14 um rule, at every offset.
     - major
     - Pin A's li1 runs on into column 14; the cell was extracted and characterised again
       (pin A 2.076 to 2.102 fF at tt 25 C).
     - The placer keeps the router's mcon on each pin, at its column or the next, m1.2 from other
       nets' met1; the ``jv_rows`` flow in ``make block`` routes every pin of every row cell.
   * - B2
     - The platform's KLayout technology put the block's routing on unknown layers.
     - KLayout 0.30 does not read the sky130hs technology's routing tags, so the merged GDS held
       the routing on layers 1/0 to 12/0. The ``routed`` check's DRC items passed that GDS; its
       LVS item failed it with 259 nets against 189.
     - blocker
     - ``block/hs_lyt.py`` writes the technology with the sky130hd platform's LEF/DEF reader
       section (the kit's layer map), given to the flow as ``KLAYOUT_TECH_FILE``.
     - The ``routed`` check's LVS of the block (372 devices match) in every sign-off run.
   * - DR17
     - ``jv_xor2_1``'s npc band failed npc.2 beside ten hs cells.
     - The band ran across the cell from y = 0.745 um; ``and2_1``, ``and3_1``, ``and3_2``,
       ``or3b_4``, ``a21bo_1``, ``a221o_1``, ``a311o_1``, ``a22o_1``, ``einvn_1`` and
       ``nand4bb_1`` end a side npc piece at 0.525 to 0.605 um. signoff's abutment check with those
       ten in ``library.abuts`` gave 20 npc.2 markers, the first at ``jv_xor2_1`` (4.32, 0.667)
       beside ``and3_1`` (2026-12-20, a configuration under ``build/probe``).
     - major
     - The edge study reads every layer of every hs cell at its edges, and ``[template.side]`` in
       the rule table gives each layer its side bands and insets. hs npc reaches the sides from
       y = 0.135 to 2.155 um, so our npc runs only over the poly contacts and keeps npc.2 (0.27 um)
       from the sides; ``jv-cell`` refuses a shape outside its bands.
     - ``library.abuts`` names the ten and the study's nearest cells, and the abutment check of
       every sign-off run passes (242 junctions, 2026-12-20). A one-off sweep of signoff's
       abutment check found no violation on 3,194 junctions of ``jv_xor2_1`` and ``jv_tap_1``
       beside 388 hs cells; ``decap_8`` and ``dlygate4sd3_1``, in a run of their own, gave only
       Magic's licon.11 markers inside themselves, which Magic finds in each of them alone
       ("jv_xor2_1", Abutment), on the 9-site cell; the 8-site cell passes the abutment check of
       its sign-off run. ``tests/cases/place_xor2_npc_side.json`` (npc 0.055 um from the side)
       must be refused.
   * - DR18
     - The speed and leakage comparison read the hs Liberty, not our bench.
     - The platform's tt 25 C Liberty gives hs xor2_1 207.0 ps on its slowest arc and 76.9 pW mean
       leakage over its four states; our bench gives the same cell, extracted with capacitance
       only, 197.1 ps and 418.7 pW ("jv cells beside the hs cells", 2026-12-20).
     - major
     - Every cell is reported beside the hs cell of the same name, extracted from the platform's
       GDS and characterised on our grid and models at the three corners; the balance bench prints
       each jv cell's slowest arc and runs again with the hs cell standing in.
     - ``make compare`` and its note, "jv cells beside the hs cells": ``jv_xor2_1`` 282.0 ps
       against 230.4 ps for hs xor2_1 on the balance bench, both extracted with resistance; the
       speed row ``jv_cells:spec:xor2_1_speed`` in ``signoff/pending``.
   * - DR19
     - The characteriser did not fit its budget.
     - ``make lib`` took 0.26 s a transient on 2 cores under a fixed 5 ps ceiling, so the 9,702
       transients of 13 cells would take 42 minutes against the stage's 14.
     - major
     - Truncation-error step control with ``reltol=2e-4``, ``chgtol=1e-16`` and ``trtol=1`` under a
       1 ns ceiling; crossings read by a cubic from the written waveform; the kit's FET file cut
       to the subcircuits the cell uses, so a model load takes 0.3 s instead of 8 s.
     - ``make char-bench`` ("Characterisation bench: the new method beside the old") gives the
       speed-up in ngspice CPU time; the CI stage time is in "Characterisation of the jv cells",
       Run.
   * - DR20
     - The budget counted 13 cells, not 66 arcs.
     - 66 arcs x 49 points x 3 corners is 9,702 transients, 42 minutes at the measured rate.
     - major
     - The target is 0.075 s a transient on 2 cores with the model loads counted, 3.5 times
       faster.
     - As DR19.
   * - DR21
     - The reference of the faster characteriser would be checked once.
     - A full 5 ps reference run costs 42 minutes, so the bounds would drift with the next cell or
       model change.
     - major
     - The old method stays (``make char-reference``); every ``make lib`` runs the four grid
       corners of every arc at ``ss_100C_1v60`` again by the old method in the same process and
       fails on a miss; ``make char-bench`` compares every entry.
     - ``char/`` on every CI run; ``tests/py/test_char_reference.py`` (an entry just past each
       bound misses, the largest deviation whichever entry comes first);
       ``tests/py/test_char_method.py`` runs ``make lib``'s command on a copy of the
       configuration patched to ngspice's default tolerances and requires the miss.
   * - DR22
     - The side bands bound ``jv-cell`` but not the placer.
     - A band from y = 0.875 um bars the contact level that made the band from 0.745 um in the
       first and last gate columns; a placer that does not bar it can answer unsat at W - 1 while
       the drawer refuses its answer at W.
     - major
     - The placer bars what ``[template.side]`` bars next to a side, and a frozen placement that
       uses a barred level must be unsat.
     - ``jv-place`` judges every element with the rails against ``[template.side]`` by the
       drawer's own edge check. With npc kept 0.27 um from the sides, the barred level is a poly
       contact in column 1, whose npc comes 0.055 um from the side; ``jv_place_side_pad`` pins one
       there on an inverter and fails, "not in the model's span".
   * - DR23
     - Nothing checked the hs extraction.
     - Magic's ``load`` of a name that the GDS lacks makes an empty cell and goes on; an extraction
       that misses lvtn or leaves VPB floating changes the hs figure that the speed goal reads.
     - major
     - Our Magic script is held to ``signoff extract`` on a jv cell; each hs extraction to its
       device count and flavours; a missing or empty cell fails.
     - ``make compare`` (``compare.extract``): each count by flavour against ``devices`` in
       ``char/cells.toml``, which ``tests/py/test_compare_gates.py`` holds to a count of the gates in
       the GDS; every body on VNB or VPB through the wire resistors; our Tcl and ``compare.extract``
       refuse a missing cell and a cell with no paint. ``tests/py/test_compare_extract.py`` runs the
       failing cases on hs xor2_1: lvtn taken out, the VNB label taken out, an empty cell. Our
       script against ``signoff extract`` on ``jv_xor2_1``: the same devices with and without
       resistance, delays 0.00 % apart without it and up to 4.52 % with it (E5, a listed miss).
   * - DR24
     - An overlap with no least height left an npc neck.
     - A band from y = 0.50 um overlaps all ten low pieces of DR17, but the merged npc is then
       0.025 to 0.105 um tall at the side, under npc.1.
     - minor
     - A band overlaps each hs piece of its layer by the width rule or clears it by the spacing
       rule.
     - ``rules/edge_study.py`` judges every band so, and the study of the committed rule table
       finds no fault ("Edge study of the sky130hs cells", Verdict).
       ``tests/py/test_edge_study.py``: an overlap of exactly npc.1 and a clearance of exactly
       npc.2 pass, 5 nm less fails.
   * - DR25
     - ``abuts`` named the extreme hs cells, not the nearest.
     - A band from y = 0.80 um clears a piece ending at 0.525 um by 0.275 um and fails one ending
       at 0.605 um, so abutment with the extreme holders alone passes it.
     - minor
     - For each band edge, ``abuts`` names the hs cells with the nearest piece end on either side
       of it, and for each inset the cell whose piece sets it.
     - ``make edge-study`` prints them (``--abuts``); ``tests/py/test_edge_study.py`` holds every
       printed cell to ``library.abuts`` and picks the nearest whichever of two unequal pieces
       comes first.
   * - DR26
     - The edge study read only the sides.
     - A twin's hvtp runs 0.19 um past its top into the facing row, which the sides do not see.
     - minor
     - The study also reads the bottom and top edges, and ``[template.side]`` gives each layer a
       bottom and a top inset that a shape keeps unless it crosses the edge as a row across the
       cell or a rail contact on the site grid.
     - ``jv-cell``'s edge check on every cell; ``tests/py/test_edge_rules.py``: met1 and poly
       bottom insets 5 nm past the cell's own figures, and a gate run past the bottom edge, are
       refused.
   * - DR27
     - A speed goal equal to the hs cell cannot be met by the fixed topology at the hs footprint.
     - The best single-finger sizing of the schematic study reaches about 250 ps in 9 sites
       against 230.4 ps for hs xor2_1 in 8.
     - major
     - The speed rows hold each cell within 10 % of its hs cell; the placer keeps ``a_inv``,
       ``a_buf``, ``mux`` and ``Y`` short.
     - ``make place``: the four nets span 20 columns at 8 sites and 19 is unsat, and within them
       their estimated wiring is least (Z8). The sign-off's balance bench (2026-12-21): the
       slowest arc is 274.18 ps with the pfets widened for A/B at 100 C (T1), against 293.97 ps
       before the column bound and 280.62 ps with it, and the row's 253.4 ps stays open in
       ``signoff/pending`` with the study ("jv_xor2_1", Sized with its twin): no sizing met it with
       both balance rows at 8, 9 or 10 sites (Z5, Z6, Z11).
   * - DR29
     - Re-sizing a base after its twin was placed redoes the pair's footprint.
     - One hvt finger at the row's 1.10 um gives 72 to 75 % of the base's pull-up, so a base sized
       for speed needs two twin fingers, then two base fingers, a new proof, LEF and Liberty.
     - major
     - The work that sizes a base sizes its twin with it and settles the pair's fingers before
       placing.
     - The study of the speed row ran both members on the schematic, diffusion and extracted
       benches for every sizing ("jv_xor2_1", Sized with its twin): a twin rise/fall of 13 to 20 %
       on the diffusion bench at 9 sites, and a second twin finger on XPY needed 10 sites. The pair
       keeps one finger a device; the twin extracted at 320.26 ps, 11.50 % rise/fall and 12.26 %
       A/B at tt and 25 C, and 8.23 and 10.77 % at tt and 100 C, on the kept placement, under its
       rows of 15 % (a configuration copy, 2026-12-21; its sign-off is S3's, and its rows stand in
       ``signoff/pending``).
   * - DR33
     - The placer's costly answers are the sat answers, and a single set is unknown at 8 sites.
     - ``jv_xor2_1`` alone at 8 sites, seed 1, rlimit 200,000,000: unknown after 16 checks; the
       pair with seed 7 took 393 million.
     - blocker
     - A sat answer may come from the first of seeds 1 to 5 that answers, and the placement file
       records the seed; an unsat answer comes from the whole model. The estimate's bound is ours,
       so an unproved bound keeps its best answer and gap in a pending row and never fails the
       width proof.
     - ``jv-place --seeds 1,2,3,4,5`` in ``make place``; ``jv_place_second_seed`` (the inverter's
       width unknown with seed 1 at an rlimit of 419,000 and answered with seed 2, both tries in
       the file) and ``jv_place_first_seed_only``. Each seed alone on the committed answers of
       ``jv_xor2_1``: "The placer, jv-place", Seeds. The estimate over every 8-site placement is
       unproved: ``placer:jv_xor2_1:estimate`` in ``signoff/pending``.
   * - DR34
     - The build row cannot hold eight sets at the measured effort.
     - 49 s of CMake leave 371 s for 8 sets; the pair took 43 s, and one answer at the rlimit 96
       to 111 s.
     - major
     - The build answers each set at its committed width and one under, its columns, and its
       estimate and the answer under it that its proof names, never searching; sets are placed two
       at a time, and the build prints the summed rlimit of all answers and fails past
       1,200,000,000.
     - ``make place`` (``jv-place --width --columns --bound --proof``, then ``jv-place --budget``);
       ``jv_place_committed`` and its cases one aF and one column either side of the least, a
       width under and over it, and a garbled proof; ``jv_place_budget_at_cap`` and
       ``jv_place_budget_past_cap`` (1,200,000,000 passes, one under it fails), a missing, a
       garbled and a negative figure, and a file that is no placement. The build's answers and times: "The placer, jv-place", Runs.
   * - Z8
     - The estimate alone, asked under a bound, stalls.
     - From the width's answer the bound went down in small steps until z3 answered unknown within
       200,000,000; six variants of the model (cuts grown by 0, 8 or 16 steps, with and without a
       lower bound from spanned lines) all stopped between 7,212 and 7,823 aF, above the
       column-bound placement's 7,180 aF in that estimate, and fixed bounds from a fresh solver,
       8,000 to 5,500 aF in that estimate and 4,875 and 3,000 aF in today's, were all unknown. The build could not make a bound that the search
       reached step by step: 7,823 aF from a fresh solver was unknown.
     - major
     - The search brings the nets' columns to the least that z3 answers and seeks the estimate
       within that count, where it answers in seconds; then it asks one unit under the estimate and
       95 % of it over every placement of the width. The build answers the same steps from a fresh
       solver, as the search's last step does.
     - ``make place-search`` on ``jv_xor2_1``: 20 columns least, 5,116 aF least within them, both
       everywhere-answers unknown with seeds 1 to 5 ("The placer, jv-place", The objective).
       ``jv_place_committed_unknown``: an unknown answer names the set, the width and the guide.
   * - Z9
     - The estimate counts capacitance only, so it prefers li1.
     - In the kept placement ``mux`` runs on li1 where it ran on met1: 0.017 fF more and 1.4 kohm
       more (3,598 to 5,042 ohm); li1 costs 129 aF a um in the estimate against met1's 157, and
       12.8 ohm a square against 0.125. Two placements of the same 5,132 aF came out at 280.98 and
       281.52 ps.
     - minor
     - Named in "jv_xor2_1", Wiring. A cost for resistance is not built.
     - The extracted figures of "jv_xor2_1", Wiring.
   * - Z10
     - Wiring capacitance in the cell is mostly coupling, which area and perimeter do not see.
     - Magic's C-only extraction gives ``a_inv`` 1.563 fF, of which 1.149 fF to other signal nets
       and 0.229 fF to the substrate. An estimate of area and perimeter alone came to 0.62 to 0.88
       times Magic's figure on the seven signal nets; one with another net beside every edge at the
       spacing rule to 1.13 to 1.62 times, past the factor of 1.5 on four nets.
     - major
     - Each edge counts half free and half beside another net at the layer's spacing rule, from the
       style's ``defaultsidewall``. The choice was made after seeing both on ``jv_xor2_1``, so the
       factor test is not independent there.
     - ``make wiring`` in ``make test`` (``python -m compare.wiring``, within 1.5): 1.04 to 1.18
       times on the four nets of the kept placement; ``tests/py/test_compare_wiring.py``;
       ``test_capacitance`` holds each element's figure to a hand figure from the rule table.
   * - Z11
     - At 8 sites the estimate moves the wiring little.
     - With the fingers, contacts and pins of the column-bound placement pinned, the least
       estimate is 5,132 aF, the same as the objective's; the kept placement has the same device
       columns. The four nets' extracted wiring went from 4.631 to 4.576 fF and the slowest arc
       from 280.62 to 281.52 ps.
     - major
     - The speed row stays open with its figure; the levels study (N row width, device order) is
       the next lever.
     - ``jv_cells:spec:xor2_1_speed`` in ``signoff/pending``; "jv_xor2_1", Wiring.
   * - T1
     - A/B was held at tt 25 C only.
     - ``jv_xor2_1`` at ``tt_100C_1v80``: 16.27 %.
     - major
     - Balance rows at both tt corners; XPA and XPA2 1.00, XPT2 0.69, XPY 0.92 um.
     - The sign-off's balance rows: 11.36 and 11.82 % (2026-12-21).
   * - E1
     - A facing hs row's met1 rail reaches 0.245 um into a jv cell.
     - The hs rails are 0.49 um wide against our 0.48; a jv met1 kept m1.2 from its own rail is
       0.135 um from the facing hs rail. Seen by the edge study at the bottom and top of all 390
       hs cells.
     - major
     - met1 keeps 0.385 um from the bottom and top edges (``[template.side.met1]``) and 0.14 um
       from the sides.
     - ``jv-cell``'s edge check: ``jv_xor2_1``'s met1 pads on its N contacts start at exactly
       0.385 um; ``tests/py/test_edge_rules.py`` refuses them under a bottom inset of 0.39 um.
   * - P1
     - The PCell wiring costs more than 5 % of Ion in Magic's extraction.
     - With one licon column a side, ``pcell_ion.worst_ratio`` is 0.8720 (``pfet_01v8``, w = 2 um,
       nf = 2). Magic puts 185 ohm on each n+ licon and 585 ohm on each p+ licon.
     - major
     - The FET PCell takes ``contacts``, licon columns in each source and drain; the sweep uses
       three, the best least ratio of 1, 2, 3, 4 and 6. Past three, Magic's network charges the
       diffusion to the far columns and the wide devices lose. The row stays open with 0.9304.
     - ``pcell/contacts_study.py`` (2026-12-20, "The PCell sweep", Contact study) and the
       ``fet_ion`` row of every sign-off run of ``signoff/jv_pcells.toml``.
   * - P2
     - signoff's LVS cannot match a PCell with no device.
     - The guard ring, the tap and the via stack alone fail with "the schematic holds no device";
       ``tap`` in the configuration does not change it.
     - minor
     - Three ``tool:`` rows in ``signoff/pending``; our extraction test stands in.
     - ``tests/py/test_pcell_extraction.py``: Magic extracts no device from each and finds its pin.
   * - P3
     - The hvt pfet's off current is mostly body current, which a stack does not cut.
     - At 25 C, 99.7 % of ``pfet_01v8_hvt`` Ioff at W = 1 um leaves through the body (the model's
       GIDL; the devices carry no junction area), and its two-device stack leaks as much as one
       device (stack factor 1.00 at every cell width).
     - major
     - ``doc/device_sweeps.csv`` gives ``body_ioff`` beside ``ioff`` and ``stack_ioff``, so the S4
       predictor applies the stack factor to the channel share only.
     - ``make device-table`` ("Device table", Finger widths, 2026-12-21); the S4 prediction test,
       when it lands, is the check.
   * - E2
     - ngspice's ``meas`` misplaces a crossing when the steps are long.
     - With the new tolerances, ``meas`` put transitions out by up to 1.6 times the bound
       against a 1 ps ceiling at tt 25 C, since it draws a straight line between points tens of
       ps apart; the cubic brought that to 0.83 (one-off runs, 2026-12-20).
     - major
     - ``char`` reads each output crossing from the written waveform by the cubic through the four
       points around it, and only the straight input ramp by a straight line.
     - ``tests/py/test_char_waveform.py``: on an RC rise sampled every 40 ps the linear answer is
       1.66 ps late and the cubic 0.16 ps early; data from any cubic gives its exact crossing.
   * - E3
     - A comment between continuation lines dropped model parameters from the cut model file.
     - The first cut of the kit's FET file joined ``+`` lines onto the line before, a comment too,
       so the parameters after a comment inside a ``.model`` were lost: at ss the leakage came out
       64 to 70 % high and delays 20 % fast (``make char-bench``, 2026-12-20, before the fix).
     - major
     - Blocks are copied line for line as the kit writes them; only the search for instances
       joins continuations, and it skips comments.
     - ``tests/py/test_char_method.py``: a block with a comment between continuation lines comes
       out byte for byte, and the cut file gives the whole library's leakage to every printed
       digit; ``make char-bench`` compares leakage at every corner.
   * - E4
     - The new step control misses the old method's energy bound on ``sky130_fd_sc_hs__xor2_2``.
     - At ``ss_100C_1v60``, 3 of the slice's 104 entries miss, all energies of a falling output:
       from B at the greatest transition and load, 4.30 against 4.23 fJ (1.77 %, 0.075 fJ, 1.5
       times the bound), from A at the least transition and load (1.38 times) and from B at the
       greatest transition and least load (1.05 times) (``make compare``, 2026-12-20, before the
       fix). ``jv_xor2_1`` and the other hs cells keep their bounds.
     - major
     - ``make compare`` characterises every cell beside the hs cells by the old method. The new
       method's tolerances stay as they are for ``make lib``, whose slice refuses such a miss on
       any cell; a drive-2 jv cell that meets it needs tighter tolerances and a new bench.
     - The slice of every ``char`` run at ``ss_100C_1v60`` (``old_method_check``).
   * - E5
     - Magic's output with resistance moves the coupling capacitance of unlabelled nets to the
       substrate.
     - Our Magic script on ``jv_xor2_1`` gives signoff's devices and resistors, but ``a_inv``
       keeps 1.39 fF all to VNB where the extraction without resistance gives it 1.38 fF to other
       nets, and VNB gathers 10.4 fF against 3.24 fF. The delays come out up to 4.52 % fast against
       signoff's netlist, whose nets keep the capacitance of the extraction without resistance
       (``make compare``, 2026-12-20).
     - major
     - The hs netlists with resistance come from ``signoff extract``, each cell matched to our
       extraction of it without resistance, so they are extracted as ours are; our script's miss
       stays listed (``spec:S2:hs_extraction_rc``).
     - The table "Our extraction against signoff's" of every ``make compare``.
