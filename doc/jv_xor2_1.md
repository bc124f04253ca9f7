# jv_xor2_1

jv_xor2_1 is Y = A ^ B at drive 1, a transmission-gate XOR of 12 transistors on the 3.33 um
sky130hs row. Inverter A makes `a_inv`, inverter A2 makes `a_buf` from it, inverter B makes
`b_inv`, and two transmission gates pass `a_inv` (B = 0) or `a_buf` (B = 1) to `mux`, which the
output inverter drives onto Y. A2 keeps pin A off the transmission gate, so both pins drive gates
only (second review, case 2). Sizes and the schematic balance run are in "jv_xor2_1 schematic
balance"; all six nfets are 0.42 um, the pfets 0.42 to 0.83 um, L = 0.15 um, one finger each.

| pin | direction | li1 track |
|-----|-----------|-----------|
| A | input | x = 0.72, y = 1.27 (lane2) |
| B | input | x = 0.24, y = 1.61 (lane3) |
| Y | output | x = 3.60, y = 0.93 (lane1) |

## Layout

`jv-place` places the cell with its twin `jv_xor2l_1` as one footprint set, and `jv-cell` draws
it from `build/place/jv_xor2_1.json` ("The placer, jv-place"). One diffusion strip in each row,
six gate columns on the site centres, every contact shared:

| column | 3 | 5 | 7 | 9 | 11 | 13 |
|--------|---|---|---|---|----|----|
| N | XNB | XNA | XNT1 (b_inv) | XNT2 (B) | XNA2 | XNY |
| P | XPB | XPA | XPT1 (B) | XPT2 (b_inv) | XPA2 | XPY |

- The transmission gates at columns 7 and 9 are both split. `b_inv` reaches their halves through
  poly contacts on lane1 (column 7) and lane3 (column 9), B through lane3 (column 7) and lane1
  (column 9). B runs from its pin along lane3 on li1 to column 7 and down to lane2 for column 9,
  and inverter B's gate reaches B over poly stairs through column 1; A runs from its pin in
  column 3 along lane2 to its gate's poly contact in column 5.
- `a_inv` (column 6) goes up on met1 from its N contact, along lane2 to column 11, where the A2
  gate's poly contact on lane3 takes it, back along lane4 and up to `join`, where li1 meets its P
  contact. `mux` (column 8) runs on met1 along lane1 to column 11, on li1 to column 13 and up it
  past the output gate's poly contact on lane2, and its P contact joins along `p_contact` on met1.
  `a_buf` (column 10) joins on met1 round columns 13 to 15; `b_inv` (column 2) joins on li1 and
  met1 round column 1 and reaches its gates along lane1 on li1 and lane3 on met1; `Y` (column 14)
  runs on li1 in column 15, under its pin.
- The columns of the devices are those of the placement before, the wiring bound's; the routes
  of `a_inv`, `mux`, A and B and the pins of A and B changed with the estimate objective.
- Among the 8-site placements, the objective nets `a_inv`, `a_buf`, `mux` and `Y` span 20 columns
  together, the least (19 is unsat), and within those 20 columns their estimated wiring is
  5,132 aF, the least (5,131 aF is unsat). Over every 8-site placement that estimate is not shown
  least ("The placer, jv-place", The objective).

## Sized with its twin

We sized jv_xor2_1 and `jv_xor2l_1` together for the speed row and both balance rows (Jevra
architecture, S2, review rows DR27 and DR29), and kept every width of both. The study found no
sizing that meets the speed row with both balance rows at 8 sites, and none at 9 or 10 sites
that the build could place and that met all three with the twin.

| sizing | sites | slowest arc, extracted (ps) | rise/fall | A/B | twin | run |
|--------|-------|-----------------------------|-----------|-----|------|-----|
| today's widths, 9-site hand placement | 9 | 282.0 | | | | sign-off of the first landing |
| today's widths, placer before the bound | 8 | 293.97 | 3.61 % | 11.42 % | 329.66 ps, 4.97 / 7.07 % | `signoff run`, earlier 2026-12-20 |
| today's widths, wiring bound | 8 | 280.62 | 10.75 % | 14.81 % | 320.93 ps, 12.96 / 12.83 % | `signoff sim ... balance`, 19:35 UTC |
| today's widths, estimate objective, first build | 8 | 280.98 | 9.57 % | 14.39 % | 320.77 ps, 11.61 / 12.35 % | `signoff sim ... balance`, 22:45 UTC |
| today's widths, estimate objective (kept) | 8 | 281.52 | 10.08 % | 14.65 % | 321.49 ps, 12.19 / 12.62 % | `signoff sim ... balance`, 22:56 UTC |
| XPT2 0.69, XPY 0.81 | 8 | 289.77 | 5.18 % | 9.36 % | unchanged | loop A, placer before the bound |
| XNY 0.50, XPT2 0.69, XPY 0.81 | 8 | 280.86 | 15.64 % | 14.10 % | | loop B |
| XNY 0.50, XPT2 0.69, XPY 1.03 (twin 1.03) | 8 | 286.88 | 7.41 % | 19.15 % | | loop B |
| widest single fingers | 9 | 249.52 | 18.28 % | 24.83 % | 20.4 % rise/fall on the diffusion bench | loop B |
| the same, least gates | 9 | 257.19 | 8.08 % | 10.16 % | 13.3 % rise/fall on the diffusion bench | loop B |
| wider N gates | 9 | 257.59 | 10.36 % | 11.97 % | 16.9 % rise/fall on the diffusion bench | loop B |
| twin XPY in two fingers | 10 | 254.85 | 10.76 % | 15.72 % | | loop B |

- Loop A is `make place`, `make cells`, `make balance` and `signoff sim signoff/jv_cells.toml
  balance --corner tt_025C_1v80` in a copy of the tree with the placer before the wiring bound,
  and the twin through a copy of the configuration that names `jv_xor2l_1` (2026-12-20, 18:37 to
  18:59 UTC, 25 sizings with their placer probes). Loop B is the same with the wiring bound
  (19:01 to 19:35 UTC). The widths of each row are in "jv_xor2_1 schematic balance", Sized with
  the twin.
- At 8 sites the placement crosses the transmission gates with poly contacts on lane1 and runs
  poly stairs on stair_low, and both keep off an nfet over 0.42 um. XNY at 0.50 um still places;
  at 0.55 and 0.65 um 8 sites is unsat. Poly contacts on lane4 keep off a pfet over 0.69 um and
  those on lane3 off one over 1.03 um. XPA at 0.90 um was unknown within 200,000,000 of rlimit.
- At 9 sites the slowest arc comes to 250 to 259 ps. In the widest sizing the B arc's falling
  output, which passes one transmission gate that B itself turns on, is 25 % faster than A's;
  the least transmission gates bring A/B to 10 to 12 % and cost A's arcs 8 ps, past the row.
  The twin's hvt pull-ups leave its rise/fall at 13 to 20 % on the diffusion bench; a second
  finger on the twin's XPY needs 10 sites.
- So the pair keeps today's widths and fingers, one finger a device in both members. The speed
  row stays open, at 281.52 ps with the estimate objective (`jv_cells:spec:xor2_1_speed`), and
  the area goal is met.

| figure (ps, %) | jv_xor2_1 schematic | diffusion | extracted | jv_xor2l_1 schematic | diffusion | extracted |
|----------------|---------------------|-----------|-----------|----------------------|-----------|-----------|
| A tplh / tphl | 182.4 / 188.5 | 198.5 / 202.6 | 274.97 / 281.52 | 213.9 / 216.0 | 231.5 / 232.4 | 313.76 / 321.49 |
| B tplh / tphl | 179.8 / 171.5 | 193.3 / 184.5 | 270.29 / 245.54 | 210.8 / 196.8 | 226.9 / 213.1 | 320.25 / 285.46 |
| slowest arc | 188.5 | 202.6 | 281.52 | 216.0 | 232.4 | 321.49 |
| rise/fall | 4.82 | 4.77 | 10.08 | 7.08 | 6.47 | 12.19 |
| A/B | 9.92 | 9.81 | 14.65 | 9.73 | 9.08 | 12.62 |

- Schematic: `ngspice -b benches/balance_schematic.sp` and `benches/balance_schematic_twin.sp`
  ("jv_xor2_1 schematic balance", "jv_xor2l_1, the low-leakage twin of jv_xor2_1").
- Diffusion: `make balance`, the same benches on the schematic that `jv-cell --spice` writes with
  each finger's drawn diffusion (`build/diffusion/<cell>.spice`); its ad, as, pd and ps equal
  Magic's extraction of the drawn cell (`tests/py/test_diffusion_view.py`).
- Extracted: `signoff sim signoff/jv_cells.toml balance --corner tt_025C_1v80` (signoff 1.6c,
  with resistance), and for the twin the same on a copy of the configuration under `build/twin/`
  that names `jv_xor2l_1` and a copy of `benches/balance.sp` on it, 2026-12-20, 22:56 UTC, on
  the placement of the estimate objective. The diffusion column did not move with it: the
  fingers and contacts are those of the wiring bound's placement (`make balance`, the same day).
- The schematic to extracted step is 92 ps for the base and 105 ps for the twin: 14 and 16 ps of
  diffusion, the rest wiring capacitance and resistance.
- The wiring bound took the slowest arc 13.35 ps faster, and A/B went from 11.42 to 14.81 %. The
  estimate objective then gave 0.90 ps back, and A/B went to 14.65 %: 0.35 points under the
  row's 15 % ("jv_xor2_1", Wiring).

## Wiring

Three placements with today's widths: the placer's answer without a bound (35 columns), the
wiring bound of the last landing (20 columns), and the estimate objective (kept). Extracted is
the C-only extraction of the drawn cell by `signoff extract` on a copy of `signoff/jv_cells.toml`
with `parasitics = "c"` (as `make compare-hd` makes it), each net's figure the sum of every
capacitor that touches it, in fF; resistance is the sum of a net's resistors in the RC extraction
of `signoff sim ... balance`, in ohm. Estimate is the placer's (`solver.objective.nets_aF`), in
fF. Runs of 2026-12-20: the first two columns from the last landing's runs, the wiring bound's
estimate with that placement pinned (`jv-place --sites 8 --pin`), the rest from `make place` and
the same runs on its cell at 22:56 UTC.

| net | no bound, extracted | wiring bound, estimate | extracted | ohm | estimate objective, estimate | extracted | ohm |
|-----|---------------------|------------------------|-----------|-----|------------------------------|-----------|-----|
| `a_inv` | 1.641 | 1.772 | 1.563 | 4,825 | 1.684 | 1.489 | 4,776 |
| `a_buf` | 1.100 | 1.197 | 1.093 | 998 | 1.197 | 1.090 | 998 |
| `mux` | 1.912 | 1.823 | 1.505 | 3,598 | 1.759 | 1.522 | 5,042 |
| `Y` | 0.562 | 0.492 | 0.470 | 724 | 0.492 | 0.475 | 724 |
| the four | 5.215 | 5.284 | 4.631 | | 5.132 | 4.576 | |
| `b_inv` | 1.458 | | 1.647 | 1,828 | | 1.663 | 1,853 |
| A | 0.577 | | 0.620 | 852 | | 0.624 | 816 |
| B | 1.729 | | 1.511 | 1,745 | | 1.405 | 2,662 |

- The estimate objective took 0.152 fF off the estimate of the four nets and 0.055 fF off their
  extraction, 1.2 %: `a_inv` lost 0.074 fF. The slowest arc went from 280.62 to 281.52 ps,
  rise/fall from 10.75 to 10.08 % and A/B from 14.81 to 14.65 %.
- `mux` now runs on li1 from column 11 and up column 13 to the output gate, where it ran on met1:
  0.017 fF more, and 1.4 kohm more, since li1 has 12.8 ohm a square against met1's 0.125 (the
  kit's Magic style). The estimate counts capacitance only, and li1 costs less of it a um than
  met1 (129 against 157 aF in the estimate), so it prefers li1 (review row Z9).
- Placements of equal estimate differ in delay: a first build of this placer, whose model was
  the same but whose clauses were made in another order, gave another 5,132 aF placement, at
  280.98 ps, 9.57 % and 14.39 % (the row above in Sized with its twin). The estimate does not
  tell them apart.
- The estimate stands 1.04 to 1.16 times the extraction on the four nets of the kept placement
  and 1.05 to 1.21 times on those of the wiring bound's; `make test` holds each net within a
  factor of 1.5 (`python -m compare.wiring`).
- At 8 sites the devices keep the columns that the wiring bound gave them, and within those
  columns the routes move little: with the fingers, contacts and pins of the wiring bound's
  placement pinned, the least estimate is also 5,132 aF. The wiring that the issue aims to halve
  sits in the device order and the N row's width, which the levels study takes up.

## Width and area

jv_xor2_1 is 8 sites wide: 3.84 x 3.33 um, 12.787 um2, the same as `sky130_fd_sc_hs__xor2_1`.
Seven sites is unsat: each row's six fingers need contacts from column 2 to column 14. The first
landing's hand placement took 9 sites, 14.386 um2, because it stretched the `mux` contact over
two columns so that `b_inv` could cross in poly; the placer found the 8-site crossing above.

## Sign-off

From `make test` on 2026-12-20 at 23:00 UTC (signoff 1.6c), on the 8-site cell placed by
`jv-place` with the estimate objective, characterised again by `make lib` and routed in jv_rows
by `make block`:

| check | result |
|-------|--------|
| lock, original, lvs, rebuilt, lef, liberty, pex, logic, arcs, drc, routed, abutment | pass |
| faults F2 and F5 (lvs), F6 (`make place-check`) | caught |
| `xor2_1_rise_fall`, `xor2_1_a_b` | 10.08 % and 14.65 %, met |
| `xor2_1_speed` | 281.52 ps against 253.4 ps, open in `signoff/pending` |
| the twins' rows, `xor2l_1_*` and `xnor2l_1_*` | not measured, since no twin is in `library.cells`; open in `signoff/pending` |
| goals | `jv_xor2_1.area_um2` 12.787 um2, met |
| verdict | SIGNOFF OPEN, the rows of cells not built yet and the speed row |

- The same run gave 7.647 fF of wiring capacitance (`jv_xor2_1.wiring_fF`, Magic's C-only
  extraction), against 7.714 fF with the wiring bound, 8.080 fF before it and 7.20 fF for the
  9-site hand placement.
- A second simulation holds the figure: char's tables in `lib/jevra__tt_025C_1v80.lib`, read at
  0.1 ns and 10 fF, give 280.65 ps for the slowest arc (A falls at B = 0, Y falls), 0.31 % under
  the bench's 281.52 ps, within the 3 % that `make test` holds (`python -m compare.speed`, after
  the sign-off in the same run).
- The placer's estimate of each objective net stood 1.04 to 1.16 times Magic's C-only extraction
  in the same run (`make wiring`), within its factor of 1.5.

## Abutment

What a jv cell may draw at its edges is set by `[template.side]` in the rule table, from "Edge
study of the sky130hs cells", and `jv-cell` refuses anything else. `library.abuts` names the hs
cells nearest each band edge and inset, and the ten of review row DR17.

| run (2026-12-20, signoff 1.6c) | hs cells | junctions | result |
|--------------------------------|----------|-----------|--------|
| `signoff run signoff/jv_cells.toml`, abutment | 30 | 242 | no violation |
| the first band (from x = 0 to 4.32 um), with the ten of DR17 | 10 | (not printed) | 20 npc.2 markers |
| the same sweep on the 9-site hand placement, nine runs of up to 45 hs cells | 388 | 3,194 | no violation |
| the same sweep on today's cell, nine runs of up to 44 hs cells (22:46 to 22:48 UTC) | 388 | 3,194 | no violation |
| `decap_8` and `dlygate4sd3_1` alone | 2 | (not printed) | only Magic's licon.11, inside those cells |

The sweeps used copies of `signoff/jv_cells.toml` under `build/probe/` and `build/probe_sweep/`,
each with one slice of the 390 hs cells as `abuts`, and `signoff run ... --only abutment`; each
lays every jv and hs cell side by side in every flip, and samples the facing rows. A run lays
8N + 10 junctions for N hs cells, so both sweeps count 3,194. Magic finds the same licon.11 markers in
`decap_8` and `dlygate4sd3_1` alone, so a check with either of them in `abuts` cannot pass. The
npc band, the only shape that moved, is not extracted: the netlist, LEF and Liberty of the
redrawn cell are byte for byte those of the run before.
