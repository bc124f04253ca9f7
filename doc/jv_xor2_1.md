# jv_xor2_1

jv_xor2_1 is Y = A ^ B at drive 1, a transmission-gate XOR of 12 transistors on the 3.33 um
sky130hs row. Inverter A makes `a_inv`, inverter A2 makes `a_buf` from it, inverter B makes
`b_inv`, and two transmission gates pass `a_inv` (B = 0) or `a_buf` (B = 1) to `mux`, which the
output inverter drives onto Y. A2 keeps pin A off the transmission gate, so both pins drive gates
only (second review, case 2). Sizes and the schematic balance run are in "jv_xor2_1 schematic
balance"; all six nfets are 0.42 um, the pfets 0.42 to 1.00 um, L = 0.15 um, one finger each.

| pin | direction | li1 track |
|-----|-----------|-----------|
| A | input | x = 0.24, y = 1.61 (lane3) |
| B | input | x = 0.24, y = 0.93 (lane1) |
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
  (column 9). B runs from its pin in column 1 along lane1 to column 2 and then along lane2 on li1
  to column 9, past inverter B's poly contact on lane2 in column 3; A runs from its pin in
  column 1 along lane3 to its gate's poly contact in column 5.
- `a_inv` (column 6) goes up on met1 from its N contact, along lane2 to column 11, where the A2
  gate's poly contact on lane3 takes it, back along lane4 and up to `join`, where li1 meets its P
  contact. `mux` (column 8) runs on met1 along lane1 to column 11, on li1 to column 13 and up it
  past the output gate's poly contact on lane3 to lane4, then down on met1 to `p_contact`, along
  which its P contact joins. `a_buf` (column 10) joins on met1 round columns 13 to 15; `b_inv`
  (column 2) joins on met1 up column 3 and on li1 along lane4, and reaches its gates along lane1
  on li1 and lane3 on met1; `Y` (column 14) runs on li1 in column 15, under its pin.
- The device columns are those of the placements before the re-sizing; the poly contacts of
  inverters B and A and of the output inverter, the routes of A, B and `b_inv`, and the pins of
  A and B moved, and the poly stairs of B are gone.
- Among the 8-site placements, the objective nets `a_inv`, `a_buf`, `mux` and `Y` span 20 columns
  together, the least (19 is unsat), and within those 20 columns their estimated wiring is
  5,116 aF, the least (5,115 aF is unsat). Over every 8-site placement that estimate is not shown
  least ("The placer, jv-place", The objective).

## Sized with its twin

We sized jv_xor2_1 and `jv_xor2l_1` together for the speed row and both balance rows (Jevra
architecture, S2, review rows DR27 and DR29) on 2026-12-20, at tt and 25 C, and kept the twin's
widths from that study. It found no sizing that meets the speed row with both balance rows at 8
sites, and none at 9 or 10 sites that the build could place and that met all three with the
twin.

The balance rows hold at both tt corners, 25 C and 100 C. At 100 C the widths of that study
gave 16.27 % A/B: the A arc's falling output at B = 1 runs through XNA, XPA2 and gate 2, and
the B arc's at A = 0 through XPT1 alone, and when hot the second gets faster while the first
does not. So four pfets of the base grew, and the nfets and the twin kept their widths:

| pfet | 2026-12-20 | today | why |
|------|------------|-------|-----|
| XPA2 | 0.80 | 1.00 | drives `a_buf` up, the A arc's falling output at B = 1 |
| XPT2 | 0.56 | 0.69 | passes the rising `a_buf` to `mux` at B = 1; 0.69 um is the most beside a poly contact on lane4 |
| XPA | 0.83 | 1.00 | drives `a_inv` up at B = 0 and the larger A2 gate; XPA2 alone took A/B past 15 % at 25 C |
| XPY | 0.82 | 0.92 | holds rise/fall, since the falling output is now the faster; with the placement of 2026-12-20 pinned, 0.92 um placed and 0.94 um did not |

- We chose the widths on the extracted netlist of the placement of 2026-12-20 at both tt
  corners, with the widths of the devices, and their drain and source areas in proportion,
  changed in it (287 sizings of XPA, XPA2, XPT2 and XPY, 2026-12-21), then placed and drew two
  candidates. XPA2 at 0.95 um alone gave 15.03 % at 100 C and 15.76 % at 25 C on that netlist.
- Placed and drawn by the build, today's widths give 11.36 % at 25 C and 11.82 % at 100 C, and
  the slowest arc fell from 281.52 to 274.18 ps.

| sizing | sites | slowest arc, extracted (ps) | rise/fall | A/B | twin | run |
|--------|-------|-----------------------------|-----------|-----|------|-----|
| today's widths (kept) | 8 | 274.18 | 8.45 % | 11.36 % | 320.26 ps, 11.50 / 12.26 % | `signoff sim ... balance`, 2026-12-21 05:14 UTC |
| 2026-12-20 widths, 9-site hand placement | 9 | 282.0 | | | | sign-off of the first landing |
| 2026-12-20 widths, placer before the bound | 8 | 293.97 | 3.61 % | 11.42 % | 329.66 ps, 4.97 / 7.07 % | `signoff run`, earlier 2026-12-20 |
| 2026-12-20 widths, wiring bound | 8 | 280.62 | 10.75 % | 14.81 % | 320.93 ps, 12.96 / 12.83 % | `signoff sim ... balance`, 19:35 UTC |
| 2026-12-20 widths, estimate objective, first build | 8 | 280.98 | 9.57 % | 14.39 % | 320.77 ps, 11.61 / 12.35 % | `signoff sim ... balance`, 22:45 UTC |
| 2026-12-20 widths, estimate objective | 8 | 281.52 | 10.08 % | 14.65 % | 321.49 ps, 12.19 / 12.62 % | `signoff sim ... balance`, 22:56 UTC |
| XPT2 0.69, XPY 0.81 | 8 | 289.77 | 5.18 % | 9.36 % | unchanged | loop A, placer before the bound |
| XNY 0.50, XPT2 0.69, XPY 0.81 | 8 | 280.86 | 15.64 % | 14.10 % | | loop B |
| XNY 0.50, XPT2 0.69, XPY 1.03 (twin 1.03) | 8 | 286.88 | 7.41 % | 19.15 % | | loop B |
| widest single fingers | 9 | 249.52 | 18.28 % | 24.83 % | 20.4 % rise/fall on the diffusion bench | loop B |
| the same, least gates | 9 | 257.19 | 8.08 % | 10.16 % | 13.3 % rise/fall on the diffusion bench | loop B |
| wider N gates | 9 | 257.59 | 10.36 % | 11.97 % | 16.9 % rise/fall on the diffusion bench | loop B |
| twin XPY in two fingers | 10 | 254.85 | 10.76 % | 15.72 % | | loop B |

- The rows are at 25 C; today's figures at 100 C are in the table below. The study's own rows,
  from XPT2 0.69 on, change the widths of 2026-12-20.
- Loop A is `make place`, `make cells`, `make balance` and `signoff sim signoff/jv_cells.toml
  balance --corner tt_025C_1v80` in a copy of the tree with the placer before the wiring bound,
  and the twin through a copy of the configuration that names `jv_xor2l_1` (2026-12-20, 18:37 to
  18:59 UTC, 25 sizings with their placer probes). Loop B is the same with the wiring bound
  (19:01 to 19:35 UTC). The widths of each row are in "jv_xor2_1 schematic balance", Sized with
  the twin.
- At 8 sites the placements cross the transmission gates with poly contacts on lane1, and those
  of 2026-12-20 ran poly stairs on stair_low; both keep off an nfet over 0.42 um. XNY at 0.50 um still places;
  at 0.55 and 0.65 um 8 sites is unsat. Poly contacts on lane4 keep off a pfet over 0.69 um and
  those on lane3 off one over 1.03 um. In loop B, XPA at 0.90 um was unknown within 200,000,000
  of rlimit; today's widths are answered with seed 2 ("The placer, jv-place", Runs).
- At 9 sites the slowest arc comes to 250 to 259 ps. In the widest sizing the B arc's falling
  output, which passes one transmission gate that B itself turns on, is 25 % faster than A's;
  the least transmission gates bring A/B to 10 to 12 % and cost A's arcs 8 ps, past the row.
  The twin's hvt pull-ups leave its rise/fall at 13 to 20 % on the diffusion bench; a second
  finger on the twin's XPY needs 10 sites.
- So the pair keeps one finger a device in both members. The speed row stays open, at 274.18 ps
  (`jv_cells:spec:xor2_1_speed`), and the area goal is met.

| figure (ps, %) | jv_xor2_1 schematic | diffusion | extracted, 25 C | extracted, 100 C | jv_xor2l_1 schematic | diffusion | extracted, 25 C | extracted, 100 C |
|----------------|---------------------|-----------|-----------------|------------------|----------------------|-----------|-----------------|------------------|
| A tplh / tphl | 177.2 / 185.3 | 193.6 / 199.4 | 266.22 / 274.18 | 258.15 / 269.51 | 213.9 / 216.0 | 231.5 / 232.4 | 313.03 / 320.26 | 302.40 / 309.87 |
| B tplh / tphl | 178.7 / 172.7 | 192.3 / 186.1 | 267.02 / 246.22 | 253.30 / 241.03 | 210.8 / 196.8 | 226.9 / 213.1 | 318.10 / 285.29 | 302.77 / 279.74 |
| slowest arc | 185.3 | 199.4 | 274.18 | 269.51 | 216.0 | 232.4 | 320.26 | 309.87 |
| rise/fall | 4.61 | 3.32 | 8.45 | 5.09 | 7.08 | 6.47 | 11.50 | 8.23 |
| A/B | 7.31 | 7.18 | 11.36 | 11.82 | 9.73 | 9.08 | 12.26 | 10.77 |

- Schematic: `ngspice -b benches/balance_schematic.sp` and `benches/balance_schematic_twin.sp`
  at tt and 25 C ("jv_xor2_1 schematic balance", "jv_xor2l_1, the low-leakage twin of
  jv_xor2_1"), 2026-12-21 for the base.
- Diffusion: `make balance` (2026-12-21), the same benches on the schematic that `jv-cell
  --spice` writes with each finger's drawn diffusion (`build/diffusion/<cell>.spice`); its ad,
  as, pd and ps equal Magic's extraction of the drawn cell (`tests/py/test_diffusion_view.py`).
- Extracted: `signoff sim signoff/jv_cells.toml balance --corner tt_025C_1v80,tt_100C_1v80`
  (signoff 1.6c, with resistance), and for the twin the same on a copy of the configuration
  under `build/twin/` that names `jv_xor2l_1` and a copy of `benches/balance.sp` on it,
  2026-12-21, 05:14 UTC.
- The schematic to extracted step at 25 C is 89 ps for the base and 104 ps for the twin: 14 and
  16 ps of diffusion, the rest wiring capacitance and resistance.
- The twin's figures moved little with the base's new placement: its diffusion and its widths
  are those of 2026-12-20, and it keeps 2.74 points of A/B and 3.50 of rise/fall under its rows.

## Wiring

Four placements: with the widths of 2026-12-20, the placer's answer without a bound (35
columns), the wiring bound (20 columns) and the estimate objective; and today's, placed by the
estimate objective (kept). Extracted is the C-only extraction of the drawn cell by `signoff
extract` on a copy of `signoff/jv_cells.toml` with `parasitics = "c"` (as `make compare-hd`
makes it), each net's figure the sum of every capacitor that touches it, in fF; resistance is
the sum of a net's resistors in the RC extraction of `signoff sim ... balance`, in ohm. Estimate
is the placer's (`solver.objective.nets_aF`), in fF. The first three placements from the runs of
2026-12-20 (the wiring bound's estimate with that placement pinned, `jv-place --sites 8 --pin`),
today's from `make place`, `make wiring` and the balance run of 2026-12-21.

| net | no bound, extracted | wiring bound, estimate | extracted | ohm | estimate objective, estimate | extracted | ohm | today, estimate | extracted | ohm |
|-----|---------------------|------------------------|-----------|-----|------------------------------|-----------|-----|-----------------|-----------|-----|
| `a_inv` | 1.641 | 1.772 | 1.563 | 4,825 | 1.684 | 1.489 | 4,776 | 1.668 | 1.439 | 4,811 |
| `a_buf` | 1.100 | 1.197 | 1.093 | 998 | 1.197 | 1.090 | 998 | 1.197 | 1.090 | 981 |
| `mux` | 1.912 | 1.823 | 1.505 | 3,598 | 1.759 | 1.522 | 5,042 | 1.759 | 1.492 | 5,102 |
| `Y` | 0.562 | 0.492 | 0.470 | 724 | 0.492 | 0.475 | 724 | 0.492 | 0.473 | 720 |
| the four | 5.215 | 5.284 | 4.631 | | 5.132 | 4.576 | | 5.116 | 4.494 | |
| `b_inv` | 1.458 | | 1.647 | 1,828 | | 1.663 | 1,853 | | 1.546 | 1,808 |
| A | 0.577 | | 0.620 | 852 | | 0.624 | 816 | | 0.599 | 825 |
| B | 1.729 | | 1.511 | 1,745 | | 1.405 | 2,662 | | 1.375 | 1,820 |

- Today's placement has the devices in the same columns and `a_inv`, `a_buf`, `mux` and `Y` on
  the same routes, and at the new widths `a_inv`'s estimate is 16 aF less. B now runs on li1
  along lane2 without poly stairs, 842 ohm less.
- `mux` runs on li1 from column 11 and up column 13 to the output gate, where the wiring bound's
  placement ran it on met1: 1.4 kohm more, since li1 has 12.8 ohm a square against met1's 0.125
  (the kit's Magic style). The estimate counts capacitance only, and li1 costs less of it a um
  than met1 (129 against 157 aF in the estimate), so it prefers li1 (review row Z9).
- Placements of equal estimate differ in delay: a first build of this placer, whose model was
  the same but whose clauses were made in another order, gave another 5,132 aF placement with
  the widths of 2026-12-20, at 280.98 ps against 281.52 ps (Sized with its twin). The estimate
  does not tell them apart.
- The estimate stands 1.04 to 1.18 times the extraction on the four nets of today's placement;
  `make test` holds each net within a factor of 1.5 (`python -m compare.wiring`).
- At 8 sites the devices keep the columns that the wiring bound gave them, and within those
  columns the routes move little: with the fingers, contacts and pins of the wiring bound's
  placement pinned, the least estimate was also 5,132 aF with the widths of 2026-12-20. The
  wiring that the issue aims to halve sits in the device order and the N row's width, which the
  levels study takes up.

## Width and area

jv_xor2_1 is 8 sites wide: 3.84 x 3.33 um, 12.787 um2, the same as `sky130_fd_sc_hs__xor2_1`.
Seven sites is unsat: each row's six fingers need contacts from column 2 to column 14. The first
landing's hand placement took 9 sites, 14.386 um2, because it stretched the `mux` contact over
two columns so that `b_inv` could cross in poly; the placer found the 8-site crossing above.

## Sign-off

From `make signoff` on 2026-12-21, 05:24 to 05:33 UTC (signoff 1.6c), on the 8-site cell placed by
`jv-place` with the estimate objective, characterised again by `make lib` and routed in jv_rows
by `make block`:

| check | result |
|-------|--------|
| lock, original, lvs, rebuilt, lef, liberty, pex, logic, arcs, drc, routed, abutment | pass |
| faults F2 and F5 (lvs), F6 (`make place-check`) | caught |
| `xor2_1_rise_fall` | 8.45 % at tt_025C_1v80 and 5.09 % at tt_100C_1v80, met |
| `xor2_1_a_b` | 11.36 % at tt_025C_1v80 and 11.82 % at tt_100C_1v80, met |
| `xor2_1_speed` | 274.18 ps at tt_025C_1v80 against 253.4 ps, open in `signoff/pending` |
| the twins' rows, `xor2l_1_*` and `xnor2l_1_*` | not measured, since no twin is in `library.cells`; open in `signoff/pending` |
| goals | `jv_xor2_1.area_um2` 12.787 um2, met |
| verdict | SIGNOFF OPEN, the rows of cells not built yet and the speed row |

- The same run gave 7.435 fF of wiring capacitance (`jv_xor2_1.wiring_fF`, Magic's C-only
  extraction), against 7.647 fF with the widths of 2026-12-20, 7.714 fF with the wiring bound,
  8.080 fF before it and 7.20 fF for the 9-site hand placement.
- A second simulation holds the figure: char's tables in `lib/jevra__tt_025C_1v80.lib`, read at
  0.1 ns and 10 fF, give 273.31 ps for the slowest arc (A falls at B = 0, Y falls), 0.32 % under
  the bench's 274.18 ps, within the 3 % that `make test` holds (`python -m compare.speed`, after
  the sign-off in the same run). Read the same way, `lib/jevra__tt_100C_1v80.lib` gives 11.58 %
  A/B and 5.22 % rise/fall, and `lib/jevra__tt_025C_1v80.lib` 11.26 % and 8.63 %.
- The placer's estimate of each objective net stood 1.04 to 1.18 times Magic's C-only extraction
  (`make wiring`, 2026-12-21), within its factor of 1.5.

## Abutment

What a jv cell may draw at its edges is set by `[template.side]` in the rule table, from "Edge
study of the sky130hs cells", and `jv-cell` refuses anything else. `library.abuts` names the hs
cells nearest each band edge and inset, and the ten of review row DR17.

| run (signoff 1.6c) | hs cells | junctions | result |
|--------------------|----------|-----------|--------|
| `signoff run signoff/jv_cells.toml`, abutment, 2026-12-21 | 30 | 242 | no violation |
| the first band (from x = 0 to 4.32 um), with the ten of DR17, 2026-12-20 | 10 | (not printed) | 20 npc.2 markers |
| the same sweep on the 9-site hand placement, nine runs of up to 45 hs cells, 2026-12-20 | 388 | 3,194 | no violation |
| the same sweep on the cell of the estimate objective with the widths of 2026-12-20, nine runs of up to 44 hs cells (2026-12-20, 22:46 to 22:48 UTC) | 388 | 3,194 | no violation |
| the same sweep on today's cell, nine runs of up to 44 hs cells (2026-12-21, 05:17 to 05:20 UTC) | 388 | 3,194 | no violation |
| `decap_8` and `dlygate4sd3_1` alone, 2026-12-21 | 2 | 26 | only Magic's licon.11 (17 markers), inside those cells in every flip |

The sweeps used copies of `signoff/jv_cells.toml` under `build/probe/`, `build/probe_sweep/` and
`build/probe_sweep_1221/`, each with one slice of the 390 hs cells as `abuts`, and `signoff run
... --only abutment`; each lays every jv and hs cell side by side in every flip, and samples the
facing rows. A run lays 8N + 10 junctions for N hs cells, so each sweep counts 3,194. Magic finds
the same licon.11 markers in `decap_8` and `dlygate4sd3_1` alone, so a check with either of them
in `abuts` cannot pass. The sweeps name `jv_xor2_1` and `jv_tap_1`; the twin, whose shapes at the
edges are the base's but for diffusion, implant and hvtp, was not swept.
