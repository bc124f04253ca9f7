# jv_xor2_1

jv_xor2_1 is Y = A ^ B at drive 1, a transmission-gate XOR of 12 transistors on the 3.33 um
sky130hs row. Inverter A makes `a_inv`, inverter A2 makes `a_buf` from it, inverter B makes
`b_inv`, and two transmission gates pass `a_inv` (B = 0) or `a_buf` (B = 1) to `mux`, which the
output inverter drives onto Y. A2 keeps pin A off the transmission gate, so both pins drive gates
only (second review, case 2). Sizes and the schematic balance run are in "jv_xor2_1 schematic
balance"; all six nfets are 0.42 um, the pfets 0.42 to 0.83 um, L = 0.15 um.

| pin | direction | li1 track |
|-----|-----------|-----------|
| A | input | x = 3.12, y = 1.665 |
| B | input | x = 3.60, y = 1.295 |
| Y | output | x = 0.24, the whole strap |

## Layout

One diffusion strip in each row, six gate columns on the site centres:

| column | 3 | 5 | 7 | 11 | 13 | 15 |
|--------|---|---|---|----|----|----|
| N | XNY | XNA2 | XNT2 (B) | XNT1 (b_inv) | XNA | XNB |
| P | XPY | XPA2 | XPT2 (b_inv) | XPT1 (B) | XPA | XPB |

- The transmission gates need B and `b_inv` crossed between their N and P halves. We stretch the
  `mux` contact over columns 8 to 10 and run `b_inv` under it in poly, as a staircase from the P
  half at column 7 to the N half at column 11; B crosses on li1 lane 2.
- `Y` and `b_inv` join their N and P contacts with li1 straps at the cell's two ends. `a_inv`,
  `a_buf` and `mux` join theirs on met1, and `a_inv` runs to the A2 gate on met1 over the P row.
- Poly contacts sit on three li1 lanes (y = 0.93, 1.27 and 1.61) between the rows. The lanes hold
  the nfets to one width and the pfets under the highest lane to 1.03 um.
- One npc band covers the poly contacts, from x = 0.535 to 3.785 um and y = 0.745 to 1.795 um. It
  stops 0.535 um short of each side: hs cells draw npc to their sides anywhere from y = 0.135 to
  2.155 um, and a band that ran to the sides failed npc.2 beside ten of them (review row DR17).

## Width and area

jv_xor2_1 is 9 sites wide: 4.32 x 3.33 um, 14.386 um2. `sky130_fd_sc_hs__xor2_1` is 8 sites,
3.84 x 3.33 um, 12.787 um2, so we are 12.5 % larger and miss the area goal of the locked limits;
the miss stands in `signoff/pending`.

- The strip of six gates takes contacts at columns 2 to 14 and fits 8 sites. The stretched `mux`
  contact adds two columns, and the strip then needs 9.
- Without the stretch, the crossing of B and `b_inv` and the `mux` join meet in the one column
  between the two transmission gates, where neither li1 nor met1 has room for both.
- The hs cell holds 10 transistors (five gates in each row of its GDS) against our 12.

## Sign-off

From `signoff run signoff/jv_cells.toml` (signoff 1.6c) in the CI run of commit ec598e1 on
2026-12-20, on a clean clone:

| check | result |
|-------|--------|
| drc, abutment, lvs, pex, lef, original, logic, rebuilt | pass |
| faults F2 and F5 | caught by lvs |
| routed, liberty, arcs, spec, goals | open, each row in `signoff/pending` |
| verdict | SIGNOFF OPEN |

The same run gave 7.18 fF of wiring capacitance (`jv_xor2_1.wiring_fF`, Magic's C-only
extraction). Not run yet: characterisation, the balance rows on the extracted netlist, and a
routed block.

Pin A's li1 pad has since been extended on into column 14, so that a router finds an access
point: its LEF port now runs from x = 2.955 to 3.445 um, and the point in the pin table still
lies on it. The full `signoff run signoff/jv_cells.toml` (signoff 1.6c) on 2026-12-20 after that
change gave 7.20 fF of wiring capacitance, 0.02 fF more than before.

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
