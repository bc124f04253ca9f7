# The placer, jv-place

`jv-place` places one footprint set, a base cell and its twin or a cell alone, as one z3
problem, and proves the width least: sat at W sites and unsat at W - 1, on the same
constraints. `jv-cell` draws each member from the placement that it writes,
`build/place/<set>.json`. Both read one vocabulary and judge it with one piece of code, so the
set that the model spans is the set that the drawer draws (review row DR15).

| set | members | W | area (um2) | `sky130_fd_sc_hs__xor2_1` | short nets | columns |
|-----|---------|---|------------|---------------------------|------------|---------|
| `jv_xor2_1` | `jv_xor2_1`, `jv_xor2l_1` | 8 | 12.787 | 8 sites, 12.787 um2 | `a_inv`, `a_buf`, `mux`, `Y` | 20 |

From `make place` on 2026-12-20: sat at 8 sites, unsat at 7; at 8 sites the short nets span 20
columns together, and 19 is unsat. The 9-site hand placement of the first landing gave 14.386
um2. jv_xor2_1 at 8 sites passes drc, abutment, lvs, lef and original in `signoff run
signoff/jv_cells.toml`.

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
  `random_seed` (1) where the SMT core would read `smt.random_seed`, with an `rlimit` of
  200,000,000 an answer (`PLACE_RLIMIT`). An unknown answer, or a spent rlimit, stops the build
  with the set and the width.

## The wiring bound

Among placements of the least width, the placer keeps the nets of the slowest arc short. The
Makefile names them for each set (`SHORT_jv_xor2_1 := a_inv a_buf mux Y`, passed as `--short`),
and the placer minimises the columns that they span, summed over the nets.

- A net spans a column when it has an element there or on both sides of it: a finger of its gate,
  a contact, a pin with its access column, a wire, mcon, poly run, stair or pad. One Boolean a
  net and column says so, from a chain of ORs from each side; the bound is an at-most on all of
  them.
- The first count is read from the elements of the width's own sat answer, and the spans join
  the problem after it, which they would only perturb. A check of the solver with the spans
  added, before any bound, once took 168 million of rlimit after a width's answer of 21 million
  (review row Z7). Each later count is read both ways and must agree.
- Each bound is asserted in a scope of its own (push, check, pop), so that a bound that is unsat
  leaves the solver as it was; cuts found inside a scope are asserted again after it.
- The search starts at `--columns` (`COLUMNS_jv_xor2_1 := 20`, the last figure proved) or one
  under the width's answer. A sat answer sets the next bound one column under its own spans; an
  unsat bound under the last sat answer is tried one column higher, until the sat answer at B
  and the unsat one at B - 1 stand together. A wrong start costs answers, not the proof.
- Each bound is an answer of its own under the rlimit; unknown stops the build with the set, the
  width and the bound.
- `build/place/<set>.json` holds, under `solver.wiring`, the nets, the width, the least count and
  every answer of the search with its bound, columns and rlimit spent.

The count is a proxy for the wire. It does not weigh li1 against met1, a long run against a short
one inside the span, or the nets outside the list: in the answer for `jv_xor2_1`, `a_buf` runs
from column 10 out to column 15 and back inside the span that `Y` already takes. "jv_xor2_1",
Wiring, gives each net's extracted capacitance before and after.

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

`make place` on this machine (8 cores; the solver is one thread), 2026-12-20, z3 4.13.3, rlimit
200,000,000 an answer, seed 1:

| set | sites | answer | rlimit spent | checks | cuts | here | CI, 2 cores |
|-----|-------|--------|--------------|--------|------|------|-------------|
| jv_xor2_1 | 8 | sat, 35 columns | 15,836,746 | 1 | 0 | 4.0 to 5.1 s | 4.8 s |
| jv_xor2_1 | 8, at most 20 columns | sat, 20 columns | 66,055,257 | 11 | 56 | 26.9 to 29.9 s | 30.0 s |
| jv_xor2_1 | 8, at most 19 columns | unsat | 12,260,872 | 3 | 14 | 3.8 to 5.0 s | 5.5 s |
| jv_xor2_1 | 7 | unsat | 7,936,475 | 1 | 0 | 1.7 to 2.4 s | 2.5 s |

The whole command took 40.7 s here. The CI column is the build stage of `.ci/run` on a clean
clone (`taskset -c 0,1`, 2026-12-20), which wrote the same file byte for byte. The width's answers are those of the placer before the bound,
and the model is the same; the bound adds the three answers of the wiring.

- The answer's effort varies from one problem to the next, and with the order of the model's
  clauses (review row Z4). `jv_xor2_1` placed alone at 8 sites, without its twin, needed
  202,568,423 of rlimit, 19 checks and 83 cuts (96 s on this machine). During the speed row's
  study, wider devices took 20 to 235 million for a sat answer at 8 to 10 sites, and a few went
  unknown at 200 million; the rlimit was raised from 30,000,000 to 200,000,000 an answer, over
  three times the dearest answer of today's build. Four kinds of eager cut were tried and none
  kept: each made one set cheaper and another dearer. A set that needs more needs a model whose
  connection is not cut lazily, not a larger count.
- The frozen hand placement of the first landing, `tests/cases/place_xor2_frozen.json` (9
  sites), is in the model's span: `jv_place_frozen_hand` pins every element of it and requires
  sat.
- `jv_place_inverter_least` places an inverter at its known 3 sites, with 2 sites unsat; an
  rlimit of 2,000 makes the same problem unknown and fails; an nfet on VPWR is unsat at every
  width; 3.0 um of nfet folds into no finger count and fails with its name; a twin wired
  differently from its base fails with the device's name.
- The wiring bound on the inverter: Y spans 2 columns at least (a contact on an even column, a
  pin on an odd one) and Y with A 3, each with the count under it unsat; a start under the least
  climbs to it; a net named twice or not in the set, and `--columns` without `--short` or at 0,
  fail with their names. Two runs with the bound write the same file (`jv_place_twice`). No case
  makes z3 answer unknown inside the bound's search: on the small sets the bound costs a few
  thousand of rlimit against hundreds of thousands for the width.
- F6 (`tests/faults/f6_placer_contradiction.patch`) adds a constraint that contradicts one
  already there; `make place-check` must then fail with "no placement fits".
