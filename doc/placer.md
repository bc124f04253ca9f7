# The placer, jv-place

`jv-place` places one footprint set, a base cell and its twin or a cell alone, as one z3
problem, and proves the width least: sat at W sites and unsat at W - 1, on the same
constraints. At that width it keeps the estimated wiring capacitance of the slow nets least.
`jv-cell` draws each member from the placement that it writes, `build/place/<set>.json`. Both
read one vocabulary and judge it with one piece of code, so the set that the model spans is the
set that the drawer draws (review row DR15).

| set | members | W | area (um2) | `sky130_fd_sc_hs__xor2_1` | objective nets | columns | estimate (aF) |
|-----|---------|---|------------|---------------------------|----------------|---------|---------------|
| `jv_xor2_1` | `jv_xor2_1`, `jv_xor2l_1` | 8 | 12.787 | 8 sites, 12.787 um2 | `a_inv`, `a_buf`, `mux`, `Y` | 20 | 5,116 |

From `make place-search` on 2026-12-21, on the widths of that day: sat at 8 sites, unsat at 7;
at 8 sites the objective nets span 20 columns together, and 19 is unsat; within 20 columns their
estimate is 5,116 aF, and 5,115 aF is unsat. Over every 8-site placement, 5,115 aF and 95 % of
the estimate were both unknown within the rlimit with each of the five seeds, so the estimate is
not shown least there
(`placer:jv_xor2_1:estimate` in `signoff/pending`). The 9-site hand placement of the first
landing gave 14.386 um2.

## The vocabulary

A logic cell is a list of elements, each on a column (half sites from the left edge, x = 0.24
um a column) and a named level of `[template.levels]` in `rules/sky130hs.toml`. No element
takes a bare y; `jv-cell` refuses one with "a y that is not a level name".

| element | where | what it draws |
|---------|-------|---------------|
| finger | an odd gate column, its contacts one or two columns away | diffusion, and the gate from the row to the lowest (N) or highest (P) poly level |
| contact | an even column, or an odd one that two stretched fingers share | licons and an li1 strap to `n_contact` or `p_contact`, or to the rail for a supply |
| pad | an odd column on a pad level | a poly contact: licon, poly, li1 (h or v), and the npc band |
| poly | a gate column, from one poly level to the next | poly of a gate net |
| stair | a stair level, from one gate column to the next | poly across |
| wire | one column along or one level across | li1 or met1 of a signal net |
| mcon | a column and a wire level | mcon, li1 and met1 (h or v) |
| pin | an odd column (an li1 x track) and a pin level | the pin, reached by the router at its column or the next |

Wire levels are `n_contact` 0.5, `lane1` 0.93, `lane2` 1.27, `lane3` 1.61, `lane4` 1.95,
`join` 2.2, `p_contact` 2.5 and `met1_top` 2.83 um; poly levels `stair_low` 0.805, the four
lanes and `stair_high` 1.38 um; pads stand on the lanes, pins on lane1 to lane3.

- P contacts are drawn from the top of the row at the narrower member's width, so contact li1,
  mcons and wires do not move with the width. Gates are drawn at the wider member's width. A
  twin then differs from its base only in diffusion and hvtp, and the two LEFs are equal after
  the name, with `ANTENNAGATEAREA` the pair's smaller gate area (DR12; `tests/py/test_twin_footprint.py`).
- Pins sit on the li1 x tracks. Their lanes lie 0.03 to 0.055 um off the y tracks, as in the
  cell that routed in jv_rows before.

## The checks, once for both

`Geometry` in `src/placement.cpp` gives each element its shapes and judges pairs of them.
The placer turns each judgement into clauses; the drawer runs the same judgement on the
placement it is given and fails on the first problem, naming both elements.

- Spacing of li1, met1 and poly between nets (li.3, m1.2, poly.2), corners counted near when
  both gaps are under the rule, as the drawer's own net check by bloating does.
- Cuts of any net (licon.2, ct.2); poly contacts against diffusion (licon.14, licon.9 +
  psd.5a); poly against diffusion (poly.4); the npc band against diffusion.
- Diffusion of two fingers in a row: shared through a contact, or apart by difftap.3, or
  bridged by a finger between them. A diffusion's tail past a contact is judged only where no
  finger beyond shares that contact.
- The side bands and insets of `[template.side]` for every element with the rails, so the
  model bars next to a side what `jv-cell` refuses there (DR22;
  `jv_place_side_pad` pins a poly contact in column 1 and fails).
- The router's mcon on a pin keeps m1.2 from other nets' met1.
- Corners of one net that face each other across a gap under the spacing rule: the drawer's
  closing of gaps fills gaps along a side but not these, so one of the two corners must be
  covered by more of the net. The first 8-site answer without this judgement had such a pair
  in a_inv's met1, and signoff's drc found m1.2 there.

## The model

- One Boolean a routing element and net, one a finger position and flip, one a contact, net
  and width, one a pin place. Each device is placed once at one finger count; counts from 1 to
  4 that keep every member's finger between difftap.2 and the row's widest are offered. A
  device that no count fits stops the run with its name.
- Each wire, poly and pad node takes one net. A finger binds its gate node, a contact its
  wire node, a pin its two nodes. Each terminal has a step of its net, and a node that is no
  terminal has two, so no wire ends in nothing.
- A net with terminals on both sides of a line between two columns or two levels crosses it,
  and no net closes a loop around one grid square.
- Connection is cut lazily: when an answer leaves a net in pieces, each piece that holds a
  terminal gets a clause that some step leaving it carries the net whenever a terminal of
  the net stands inside and one outside, and z3 answers again. The rlimit counts all the
  checks of one width together.
- The answer keeps one tree a net, from its first terminal to the others.
- z3 runs as its finite-domain solver (`QF_FD`), whose SAT core takes the solver's
  `random_seed` where the SMT core would read `smt.random_seed`, with an `rlimit` of
  200,000,000 for each seed's try at an answer (`PLACE_RLIMIT`). An answer that every seed
  leaves unknown stops the build with the set, the width and the bound (Seeds).

## The objective

Among placements of the least width, the placer keeps the estimated wiring capacitance of the
nets of the slowest arc least. The Makefile names them for each set (`NETS_jv_xor2_1 := a_inv
a_buf mux Y`, passed as `--net`).

- Each element's capacitance comes from its drawn poly, li1 and met1 (`Geometry::capacitance`):
  area to the substrate, and along every edge half the fringe to the substrate and half the
  coupling to another net at the layer's spacing rule, where that is more than the fringe. A
  run counts from node to node, so two runs that meet are not counted twice; an mcon and a poly
  contact count their whole shapes, a contact its li1 strap, a finger its gate off the
  diffusion, and a pin nothing, since the router's mcon is not drawn. The values are the kit's
  Magic extraction style (`[capacitance]` in the rule table, from `sky130A.tech`, style
  `ngspice()`): poly 106.13 aF/um2 and 55.27 aF/um, li1 36.99 and 40.70, met1 25.78 and 40.57,
  and `defaultsidewall` 16.0, 25.5 (offset 0.14) and 44 (offset 0.25) at poly.2, li.3 and m1.2.
  Each element's figure is rounded to a whole aF, the objective's unit.
- Why half: in Magic's C-only extraction of `jv_xor2_1`, 73 % of `a_inv`'s 1.563 fF is coupling
  to other signal nets and 15 % is substrate. An estimate of free edges (area and perimeter
  alone) came to 0.62 to 0.88 times Magic's figure on the seven signal nets of the column-bound
  placement, and one with another net beside every edge at the spacing rule to 1.13 to 1.62
  times; Magic lay between the two. We chose the half after seeing both on this one cell, so
  the test below is not independent on `jv_xor2_1`; the next cells are its first fresh check.
- The objective is the estimate summed over the nets, a pseudo-Boolean bound over the element
  variables of those nets (`z3::pble`). Asked alone, it stalls. In a first trial, with another
  net beside every edge, the bound went down from the width's answer (8,613 aF) in small steps
  until z3 answered unknown within 200,000,000, then 95 % of the best was unknown too. Six
  variants of the model (cut sets of pieces alone or grown by 8 or 16 steps, each with and
  without a lower bound from the lines that a net spans) all stopped so, between 7,212 and
  7,823 aF, above the column-bound placement's own 7,180 aF in that estimate. Fixed bounds of
  8,000 down to 5,500 aF in that model, and of 4,875 and 3,000 aF in today's, each from a fresh
  solver, were unknown. Under a tight bound each check finds a route in pieces, and the cuts
  that join them come one check at a time (review rows Z4 and Z8).
- So the search has a guide: the columns that the nets span together (the count of the first
  bound, "a column counts for a net when the net has something at it or on both sides of it"),
  brought down to the least that z3 answers, and the estimate searched within that count.
  There the bound answers in seconds: in `make place-search` of 2026-12-21 the estimate went
  from 5,371 aF at the guide's answer to 5,116 aF in four steps, and 5,115 aF was unsat in
  9,190,861 of rlimit. With the widths of 2026-12-20, a guide of 22 columns, tried with a scratch
  build of the placer on the estimate, found the same 5,132 aF as 20 columns and proved 95 % of
  it within 22 columns.
- The guide can hide a lower estimate. With XPA and XPA2 at 0.95 um and XPY at 0.90 um, a sizing
  tried on 2026-12-21, the least within 20 columns was 5,117 aF, and one unit under it over every
  placement was sat at 5,116 aF past 20 columns; the search stopped, as it must, and named a
  wider guide (`--columns`), which `make place-search` does not pass. We kept another sizing.
- Over every placement of the width the search then asks one unit under the estimate and 95 %
  of it, without the guide. The bound is ours, not the specification's: an unknown there keeps
  the answer, and the gap is unbounded, never a failure of the width proof (DR33).
- Each bound holds in a scope of its own (push, check, pop), so that an unsat answer leaves the
  solver as it was; cuts found inside a scope are asserted again after it. The spans and the
  bound join the problem after the width's own answer, which they would only perturb (Z7).
- `build/place/<set>.json` holds, under `solver.objective`, the nets, the columns, the estimate
  of each net and in all, what is proved within the columns and everywhere, and every answer
  with its bound, columns, estimate, seed and rlimit.

## Seeds

A sat answer is judged again by `jv-cell` before anything is drawn, so it may come from any
seed. Each answer tries the seeds of `--seeds` in turn (the build gives 1 to 5) while z3 answers
unknown, each with the whole rlimit, in the same solver; the placement file records the seed
that answered and every try. An unsat answer is a proof whichever seed gave it, and always comes
from the whole model.

## The build and the search

The build never searches (DR34). `make place` answers each set at its committed width and one
site under it, at its committed columns, and at its committed estimate and under it as its proof
says: one unit under (`unit`), 95 % of it (`95`), or not at all (`none`). The figures are the
Makefile's `WIDTH_`, `COLUMNS_`, `BOUND_` and `PROOF_` of each set, as `make place-search` printed
them. A committed figure that no longer answers as it did, sat where unsat was proved or unsat
where sat was found, stops the build with a message that names the set, the width and the figure
and says to run the search. `make place-search` runs when a schematic, the rule table or the
placer changes: the least width from the larger row's finger count plus two, then the columns
and the estimate at that width, then the committed answers again as the build makes them, and
it prints the four figures to commit.

After the sets, `make place` prints the summed rlimit of every answer of every placement, each
seed's try counted, and fails past 1,200,000,000 (`PLACE_BUDGET`). Sets are separate make
targets, so `make -j2` places two at a time, each answer on one thread.

## Restrictions

Each one keeps at least one arrangement of each kind; the drawer refuses the same.

- A finger's contacts stand one column away, or two for a stretched contact that the next
  finger shares; every finger has a contact on each side, so there is no series stack.
- A gate reaches the lowest (N) or highest (P) poly level of its column.
- Poly, stairs and pads carry gate nets only; li1 and met1 carry signal nets only. Supplies
  reach their rails through their contacts and are never routed.
- Pads extend poly vertically only. Stairs join neighbouring gate columns on stair levels only.
- Parallel met1 runs of one net on neighbouring lines closer than m1.2 are barred, since they
  close a ring through the runs that join them, and its hole breaks m1.7.
- A node that is no terminal carries two steps of its net, and no net closes a loop around one
  grid square. The drawer draws a dead end or such a loop; the model holds that arrangement only
  without it, and a dead end that covers a facing corner is then lost with it.
- The width search runs from F + 2 sites, where F is the larger row's finger count, to F + 6.

## Runs

`make place` on this machine (8 cores; the solver is one thread), 2026-12-21, z3 4.13.3, rlimit
200,000,000 an answer, seeds 1 to 5 (seed 1 answered each but the width, which seed 1 left
unknown and seed 2 answered in the same solver):

| set | sites | asked | answer | rlimit spent | checks | cuts | here | CI, 2 cores |
|-----|-------|-------|--------|--------------|--------|------|------|-------------|
| jv_xor2_1 | 7 | | unsat | 10,396,540 | 1 | 0 | 7.2 s | 5.7 s |
| jv_xor2_1 | 8 | | sat, 34 columns, 6,734 aF | 244,551,822 | 29 | 122 | 219.2 s | 248.5 s |
| jv_xor2_1 | 8 | at most 20 columns | sat, 20 columns, 5,552 aF | 12,504,625 | 9 | 20 | 16.0 s | 18.1 s |
| jv_xor2_1 | 8 | at most 5,116 aF within 20 columns | sat, 5,116 aF | 138,773 | 1 | 0 | 0.3 s | 0.4 s |
| jv_xor2_1 | 8 | at most 5,115 aF within 20 columns | unsat | 18,624,875 | 5 | 20 | 27.0 s | 30.7 s |

The five answers spent 286,216,635 of the build's 1,200,000,000, of which 200,000,000 is seed
1's unknown try at the width. The CI column is the build stage of `.ci/run` on a clean clone of
7099681 (`taskset -c 0,1`, 2026-12-21, build stage 450 s against 108 to 131 s with the widths of
2026-12-20), which wrote the same file byte for byte. The same width answer runs again in the
sign-off, in the clean run of F6's `make place-check` (184 s in that CI run). The estimate's
answers keep the device columns of the placements before and move the routes of A, B and
`b_inv` and three poly contacts ("jv_xor2_1", Layout).

`make place-search` took 34 min 38 s here (2026-12-21 from 05:28 UTC, one core, beside other
work): the widths as above, the columns from 34 down to 20 (ten sat answers, and 19 unsat in
7,940,036), the estimate within 20 columns from 5,371 down to 5,116 aF (four sat answers, and
5,115 aF unsat in 9,190,861), then 5,115 aF and 4,860 aF over every placement, each unknown
with seeds 1 to 5 (1,000,000,000 each, 699 and 548 s), and last the build's answers again: the
placement is that of `make place`, and the file differs only in the search's own record (the
least columns, and the answers over every placement). Each of the three width answers costs
244,551,822.

### Seeds

Each seed alone on the build's answers (`jv-place ... --seeds N --width 8 --columns 20 --bound
5116 --proof unit`, 2026-12-21 from 05:05 UTC, five runs at once on this machine beside the
build):

| seed | 7 sites, unsat | 8 sites, sat | 20 columns, sat | 5,116 aF, sat | 5,115 aF, unsat | run |
|------|----------------|--------------|-----------------|---------------|-----------------|-----|
| 1 | 10,396,540 | unknown at 200,000,000 | | | | 191 s |
| 2 | 10,382,082 | 68,500,324 | 16,729,019 | 1,146,910 | 35,726,715 | 105 s |
| 3 | 10,407,356 | 158,722,185 | 12,212,668 | 1,893,330 | 25,025,880 | 230 s |
| 4 | 10,363,698 | unknown at 200,000,000 | | | | 164 s |
| 5 | 9,858,922 | unknown at 200,000,000 | | | | 176 s |

- The unsat answers cost much the same with every seed. The width's sat answer is the costly
  one: seeds 1, 4 and 5 leave it unknown, and seeds 2 and 3 take 69 and 159 million. Every seed
  that reached the estimate found 5,116 aF least within 20 columns.
- With the list 1 to 5, seed 1 spends its 200,000,000 on the width and seed 2 then answers it in
  the same solver in 44,551,822 more, so the build's width answer costs 244,551,822, within its
  budget. With the widths of 2026-12-20, seed 1 answered it in 15,836,746.

### Cases

- The answer's effort varies from one problem to the next, and with the order of the model's
  clauses (review row Z4). `jv_xor2_1` placed alone at 8 sites, without its twin, needed
  202,568,423 of rlimit, 19 checks and 83 cuts (96 s on this machine), before the seeds. During
  the speed row's study, wider devices took 20 to 235 million for a sat answer at 8 to 10 sites,
  and a few went unknown at 200 million. A set that needs more needs a model whose connection is
  not cut lazily, not a larger count.
- The frozen hand placement of the first landing, `tests/cases/place_xor2_frozen.json` (9
  sites), is in the model's span: `jv_place_frozen_hand` pins every element of it and requires
  sat.
- `jv_place_inverter_least` places an inverter at its known 3 sites, with 2 sites unsat; an
  rlimit of 2,000 makes the same problem unknown and fails; an nfet on VPWR is unsat at every
  width; 3.0 um of nfet folds into no finger count and fails with its name; a twin wired
  differently from its base fails with the device's name.
- The objective on the inverter: A's least estimate is 470 aF in 1 column, by hand from the
  rule table (its gate column's poly from stair_low to lane4, one poly contact, and both gates
  off their diffusion; `test_capacitance` holds each element to its hand figure), with 469 aF
  unsat within the column and everywhere (`jv_place_objective_by_hand`). The committed figures
  pass (`jv_place_committed`, `_95`, `_none`); one aF under or over the bound, one column under
  the least, a width under or over the least, and a garbled proof each stop with the set, the
  figure and "run `make place-search`". An unknown answer under the guide names the set, the
  width and the guide (`jv_place_committed_unknown`, the pair at an rlimit of 20,000,000). A net
  named twice or not in the set fails with its name; so do a missing or non-positive capacitance
  in the rule table (`jv_place_capacitance_missing`, `_zero`, and `test_rules` at 0 and 0.001).
  Two runs with the objective write the same file (`jv_place_twice`).
- The seeds: the inverter's width at an rlimit of 419,000 is unknown with seed 1 and sat with
  seed 2, and the file keeps both tries (`jv_place_second_seed`); with seed 1 alone it fails
  (`jv_place_first_seed_only`).
- The budget reads each file as a placement (`read_placement`): two placements of 600,000,000
  each pass a cap of 1,200,000,000 and fail one of 1,199,999,999; a missing or garbled file, a
  negative or absent figure, and a file that is no placement fail.
- F6 (`tests/faults/f6_placer_contradiction.patch`) adds a constraint that contradicts one
  already there; `make place-check` must then fail with "no placement fits".
