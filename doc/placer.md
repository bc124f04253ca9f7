# The placer, jv-place

`jv-place` places one footprint set, a base cell and its twin or a cell alone, as one z3
problem, and proves the width least: sat at W sites and unsat at W - 1, on the same
constraints. `jv-cell` draws each member from the placement that it writes,
`build/place/<set>.json`. Both read one vocabulary and judge it with one piece of code, so the
set that the model spans is the set that the drawer draws (review row DR15).

| set | members | W | area (um2) | `sky130_fd_sc_hs__xor2_1` |
|-----|---------|---|------------|---------------------------|
| `jv_xor2_1` | `jv_xor2_1`, `jv_xor2l_1` | 8 | 12.787 | 8 sites, 12.787 um2 |

From `make place` on 2026-12-20: sat at 8 sites, unsat at 7. The 9-site hand placement of the
first landing gave 14.386 um2. jv_xor2_1 at 8 sites passes drc, abutment, lvs, lef and
original in `signoff run signoff/jv_cells.toml`.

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
  30,000,000 an answer. An unknown answer, or a spent rlimit, stops the build with the set and
  the width.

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

`make place` on this machine (8 cores; the solver is one thread) and on 2 cores
(`taskset -c 6,7`), 2026-12-20, z3 4.13.3, rlimit 30,000,000, seed 1:

| set | sites | answer | rlimit spent | checks | here | 2 cores |
|-----|-------|--------|--------------|--------|------|---------|
| jv_xor2_1 | 8 | sat | 15,836,746 | 1 | 4.8 s | 4.0 to 4.4 s |
| jv_xor2_1 | 7 | unsat | 7,936,475 | 1 | 2.4 to 2.9 s | 2.9 to 3.2 s |

The whole command, with the model built twice, took 9.9 to 10.9 s on 2 cores. Two runs wrote
the same file (`cmp`). The sat answer needed no cut. During the work, earlier forms of the model (without the corner
rule, or with other cuts) needed 14 to 242 checks and 40 to 187 s for a sat answer at 8 or 9
sites.

- The answer's effort varies from one problem to the next. `jv_xor2_1` placed alone at 8
  sites, without its twin, needed 202,568,423 of rlimit, 19 checks and 83 cuts (96 s on this
  machine), far past the 30,000,000 of an answer; a set that needs more needs a better model,
  not a larger count.
- The frozen hand placement of the first landing, `tests/cases/place_xor2_frozen.json` (9
  sites), is in the model's span: `jv_place_frozen_hand` pins every element of it and requires
  sat.
- `jv_place_inverter_least` places an inverter at its known 3 sites, with 2 sites unsat; an
  rlimit of 2,000 makes the same problem unknown and fails; an nfet on VPWR is unsat at every
  width; 3.0 um of nfet folds into no finger count and fails with its name; a twin wired
  differently from its base fails with the device's name.
- F6 (`tests/faults/f6_placer_contradiction.patch`) adds a constraint that contradicts one
  already there; `make place-check` must then fail with "no placement fits".
