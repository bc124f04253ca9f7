# jv_xor2_1

jv_xor2_1 is Y = A ^ B at drive 1, a transmission-gate XOR of 12 transistors on the 3.33 um
sky130hs row. Inverter A makes `a_inv`, inverter A2 makes `a_buf` from it, inverter B makes
`b_inv`, and two transmission gates pass `a_inv` (B = 0) or `a_buf` (B = 1) to `mux`, which the
output inverter drives onto Y. A2 keeps pin A off the transmission gate, so both pins drive gates
only (second review, case 2). Sizes and the schematic balance run are in "jv_xor2_1 schematic
balance"; all six nfets are 0.42 um, the pfets 0.42 to 0.83 um, L = 0.15 um.

| pin | direction | li1 track |
|-----|-----------|-----------|
| A | input | x = 3.12, y = 1.27 (lane2) |
| B | input | x = 1.20, y = 0.93 (lane1) |
| Y | output | x = 0.72, y = 0.93 (lane1) |

## Layout

`jv-place` places the cell with its twin `jv_xor2l_1` as one footprint set, and `jv-cell` draws
it from `build/place/jv_xor2_1.json` ("The placer, jv-place"). One diffusion strip in each row,
six gate columns on the site centres, every contact shared:

| column | 3 | 5 | 7 | 9 | 11 | 13 |
|--------|---|---|---|---|----|----|
| N | XNY | XNA2 | XNT2 (B) | XNT1 (b_inv) | XNA | XNB |
| P | XPY | XPA2 | XPT2 (b_inv) | XPT1 (B) | XPA | XPB |

- The transmission gates at columns 7 and 9 are both split. `b_inv` reaches their halves through
  poly contacts on lane3 (column 7) and lane1 (column 9), B through lane1 (column 7) and lane3
  (column 9); B crosses from one to the other on met1 along lane2.
- `mux` (column 8), `a_inv` (column 10) and `a_buf` (column 6) join their N and P contacts on
  met1; `Y` (column 2) and `b_inv` (column 14) on li1. Poly stairs into the empty gate columns at
  the ends carry `mux` and B past the poly contacts of columns 3 and 13.
- One npc band covers the poly contacts on lane1 to lane3, from column 3 to column 13.

## Width and area

jv_xor2_1 is 8 sites wide: 3.84 x 3.33 um, 12.787 um2, the same as `sky130_fd_sc_hs__xor2_1`.
Seven sites is unsat: each row's six fingers need contacts from column 2 to column 14. The first
landing's hand placement took 9 sites, 14.386 um2, because it stretched the `mux` contact over
two columns so that `b_inv` could cross in poly; the placer found the 8-site crossing above.

## Sign-off

From `signoff run signoff/jv_cells.toml` (signoff 1.6c) on 2026-12-20, on the 8-site cell
placed by `jv-place`, characterised again by `make lib` and routed in jv_rows by `make block`:

| check | result |
|-------|--------|
| lock, original, lvs, rebuilt, lef, liberty, pex, logic, arcs, drc, routed, abutment | pass |
| faults F2 and F5 (lvs), F6 (`make place-check`) | caught |
| `xor2_1_rise_fall`, `xor2_1_a_b` | 3.61 % and 11.42 %, met |
| `xor2_1_speed` | 294.0 ps against 253.4 ps, open in `signoff/pending` |
| goals | `jv_xor2_1.area_um2` 12.787 um2, met |
| verdict | SIGNOFF OPEN, the rows of cells not built yet and the speed row |

The same run gave 8.08 fF of wiring capacitance (`jv_xor2_1.wiring_fF`, Magic's C-only
extraction), against 7.20 fF for the 9-site hand placement. The longer met1 of `a_inv`, `mux`
and `a_buf` costs speed: the slowest arc went from 282.0 to 294.0 ps. The placer does not yet
keep those nets short; that, and the sizing for the speed row, is the next work of S2.

## Abutment

What a jv cell may draw at its edges is set by `[template.side]` in the rule table, from "Edge
study of the sky130hs cells", and `jv-cell` refuses anything else. `library.abuts` names the hs
cells nearest each band edge and inset, and the ten of review row DR17.

| run (2026-12-20, signoff 1.6c) | hs cells | junctions | result |
|--------------------------------|----------|-----------|--------|
| `signoff run signoff/jv_cells.toml`, abutment | 30 | 242 | no violation |
| the first band (from x = 0 to 4.32 um), with the ten of DR17 | 10 | (not printed) | 20 npc.2 markers |
| the same sweep on today's cells, nine runs of up to 45 hs cells | 388 | 3,194 | no violation |
| `decap_8` and `dlygate4sd3_1` alone | 2 | (not printed) | only Magic's licon.11, inside those cells |

The sweeps used copies of `signoff/jv_cells.toml` under `build/probe/`, each with one slice of the
390 hs cells as `abuts`, and `signoff run ... --only abutment`; each lays every jv and hs cell side
by side in every flip, and samples the facing rows. Magic finds the same licon.11 markers in
`decap_8` and `dlygate4sd3_1` alone, so a check with either of them in `abuts` cannot pass. The
npc band, the only shape that moved, is not extracted: the netlist, LEF and Liberty of the
redrawn cell are byte for byte those of the run before.
