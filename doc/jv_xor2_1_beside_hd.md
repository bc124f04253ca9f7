# jv_xor2_1 beside sky130_fd_sc_hd__xor2_1

We put jv_xor2_1 beside the kit's hd XOR2 at drive 1, `sky130_fd_sc_hd__xor2_1`, on one bench:
our characteriser `char`, the one behind our Liberty, with the combined models at tt, 25 C,
1.8 V. hd is the one kit library with SPICE; the platform's own `sky130_fd_sc_hs__xor2_1`, which
jv_xor2_1 replaces, is on the same bench through Magic in "jv cells beside the hs cells".
`signoff extract` gives a kit cell capacitance only, while our library is
extracted with wire resistance. So we extract jv_xor2_1 a second time from a copy of the
configuration with `parasitics = "c"` and compare the two C-only netlists. Our RC netlist, the one
our tt Liberty is made from, stands in the third column.

| cell | devices | pull-ups | pull-downs | size |
|------|---------|----------|------------|------|
| `sky130_fd_sc_hd__xor2_1` | 10: a NOR2 into an AOI21 | 5 `sky130_fd_pr__pfet_01v8_hvt`, W = 1.0 um | 5 `sky130_fd_pr__nfet_01v8`, W = 0.65 um | 3.22 x 2.72 um, 7 hd sites |
| `jv_xor2_1` | 12: three inverters, two transmission gates, output inverter | 6 `sky130_fd_pr__pfet_01v8`, W = 0.42 to 1.00 um | 6 `sky130_fd_pr__nfet_01v8`, W = 0.42 um | 3.84 x 3.33 um, 8 hs sites |

Both cells' pins drive gates only. Each hd pin drives four gates; our A drives the two of
inverter A, and our B drives inverter B and one device of each transmission gate.

## Figures

Input transition 0.1 ns (20-80 %), 10 fF on the output, delays at 50 %. Each delay row is the slower
of the pin's two side states. The figures are read from char's 7 x 7 tables by bilinear
interpolation, as a timer reads the Liberty. Energy is per output transition, the mean over both
arcs of each pin and both output edges. "Internal" is the supply energy less leakage and, on a
rising output, less the load's C V^2; the next row adds the 1/2 C V^2 that the load costs per
transition on average. The hd cell's tables run to 0.04 pF, where its output stays within our
1 ns max_transition; at 0.06 pF it rose in 1.34 ns.

| tt_025C_1v80, 0.1 ns, 10 fF | sky130_fd_sc_hd__xor2_1, C | jv_xor2_1, C | jv_xor2_1, RC |
|---|---|---|---|
| area (um2) | 8.758 | 12.787 | 12.787 |
| A to output, tplh (ps) | 280.0 | 240.8 | 265.5 |
| A to output, tphl (ps) | 215.0 | 248.3 | 273.3 |
| B to output, tplh (ps) | 270.4 | 247.2 | 266.9 |
| B to output, tphl (ps) | 203.0 | 227.4 | 245.6 |
| energy per output transition, internal (fJ) | 10.86 | 19.78 | 19.65 |
| energy per output transition, internal + load 1/2 C V^2 (fJ) | 27.06 | 35.98 | 35.85 |
| leakage !A&!B (pW) | 3.1 | 1193.0 | 1193.0 |
| leakage !A&B (pW) | 3.1 | 550.0 | 550.0 |
| leakage A&!B (pW) | 0.5 | 748.4 | 748.5 |
| leakage A&B (pW) | 2.9 | 994.6 | 994.5 |
| leakage mean (pW) | 2.4 | 871.5 | 871.5 |

`sky130_fd_sc_hs__xor2_1` takes 12.7872 um2, 8 sites of 0.48 x 3.33 um (the platform's Liberty,
`$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib`); its figures on this bench
are in "jv cells beside the hs cells".

From `make compare` on 2026-12-21 at 05:17 to 05:28 UTC (`make compare-hd` first, at 05:17), on the
8-site `jv_xor2_1` as re-sized on 2026-12-21 and placed again by `jv-place`, with the new step
control of `char` ("Characterisation of the jv cells", Method): `signoff extract` (signoff 1.6c)
into `build/compare/`, then `$PYTHON_EXE -m compare.hd` on the three netlists, ngspice-45 with one
thread a run, models `libs.tech/combined/sky130.lib.spice` section tt cut to the subcircuits each
netlist uses, gmin 1e-18; 588 transients in 24 s with 3 workers on 8 cores. `build/compare/table.md`
holds the table as printed. The RC netlist has the sha256 in the header of our tt Liberty, and its
column matches that Liberty's leakage per state and the delays of the Verilog specify block to the
digits printed there.

The same `make compare` ran our two netlists with char's old method for "jv cells beside the hs
cells": there our delays differ from the ones above by 0.1 ps at most (A tphl with resistance,
273.2 ps, and B tplh with it, 266.8 ps), the internal energies by 0.01 fJ, and leakage not at
all. The hd cell was not run with the old method here; in the run of the old method before the
placer (after the pin A change), its A and B tplh and B tphl moved by 0.1 ps.

## What the figures say

- Area: ours is 46 % larger than the hd cell and the same as the hs cell (the platform's figure).
  The hd cell sits on the 2.72 um hd row and does not place in an hs row.
- Delay, C-only: ours is faster on a rising output (A 241 against 280 ps, B 247 against 270 ps)
  and slower on a falling one (A 248 against 215 ps, B 227 against 203 ps). Our rise and fall lie
  within 3 % of each other on A and 9 % on B; the hd cell's rise, through two series
  `pfet_01v8_hvt`, is 30 to 33 % slower than its fall. Our slowest arc, A tphl, is 32 ps faster
  than the hd cell's slowest, A tplh.
- Our wire resistance adds 18 to 25 ps (8 to 10 %) to each arc and takes our slowest arc to
  273.3 ps, 7 ps under the hd cell's C-only 280.0 ps. The hd cell would also slow with its wire
  resistance, which we cannot extract, so the RC column does not compare with it.
- Energy: ours takes 82 % more internal energy (19.78 against 10.86 fJ), 33 % more with the
  load's share. Every output transition of ours moves `mux` and at least one inverter output. In
  the hd cell a change of one input while the other is 1 leaves its NOR node at 0, and only the
  output stage switches.
- Leakage: ours leaks about 360 times as much (872 against 2.4 pW mean). Its pull-ups are std-Vt
  `pfet_01v8`, and in every input state some of them are off with the full supply across them;
  the hd pull-ups are `pfet_01v8_hvt`. Wire resistance leaves our mean leakage the same and moves
  two states by 0.1 pW, the last digit printed, as it should at DC.

## Not simulated

- `sky130_fd_sc_hs__xor2_1`: not in this note; see "jv cells beside the hs cells".
- The hd cell with wire resistance.
- The corners tt_100C_1v80 and ss_100C_1v60, other transitions and loads, and mismatch.
- The energy that the driver spends on the input pins is in neither energy row. Both cells' B
  pins drive four gates; the hd A pin drives four and ours two, so on A this would count against
  the hd cell.
