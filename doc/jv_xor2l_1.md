# jv_xor2l_1, the low-leakage twin of jv_xor2_1

jv_xor2l_1 is Y = A ^ B at drive 1, the hvt twin of `jv_xor2_1`. Its subcircuit is the base's:
the same 12 devices, device names, nets and port order, the same six nfets at 0.42 um and
L = 0.15 um everywhere. Every pfet is `sky130_fd_pr__pfet_01v8_hvt` in place of
`sky130_fd_pr__pfet_01v8`, and the pfet widths are sized again so that the twin keeps the base's
balance. The schematic is `cells/jv_xor2l_1/jv_xor2l_1.spice`.

The pfets follow the twin rules (Jevra architecture, S3; review rows DR13 and DR29):
- they match the base's pull-up in the balance run, not the raw Ion ratio of 3.57 x N;
- one finger each, at most 1.10 um, and over 1.03 um only for a device whose gate has no poly
  contact on lane 3; the placement is not fixed, so we held every pfet to 1.03 um;
- widths on the 0.01 um grid and at least 0.42 um;
- rise/fall and A/B within 10 % in the schematic run at tt 25 C, so that the extracted 15 % rows
  have margin.

## Sizes

Widths in um. The base column is `cells/jv_xor2_1/jv_xor2_1.spice`.

| stage | device | base W | twin W |
|-------|--------|--------|--------|
| inverter A | XNA | 0.42 | 0.42 |
| inverter A | XPA | 1.00 | 0.91 |
| inverter A2 | XNA2 | 0.42 | 0.42 |
| inverter A2 | XPA2 | 1.00 | 0.85 |
| inverter B | XNB | 0.42 | 0.42 |
| inverter B | XPB | 0.42 | 0.42 |
| gate 1 (B = 0) | XNT1 | 0.42 | 0.42 |
| gate 1 (B = 0) | XPT1 | 0.42 | 0.42 |
| gate 2 (B = 1) | XNT2 | 0.42 | 0.42 |
| gate 2 (B = 1) | XPT2 | 0.69 | 0.54 |
| output | XNY | 0.42 | 0.42 |
| output | XPY | 0.92 | 0.97 |
| pfet total | | 4.45 | 4.11 |
| cell total | | 6.97 | 6.63 |

- We sized the twin against the base of 2026-12-20 (XPA 0.83, XPA2 0.80, XPT2 0.56 and XPY
  0.82 um). On 2026-12-21 those four base pfets grew for the base's A/B at tt and 100 C
  ("jv_xor2_1", Sized with its twin); the twin kept its widths, which meet both of its rows at
  both tt corners.
- No pfet is over 1.03 um, so none depends on which gates take a poly contact on lane 3, and
  none needs a second finger. The widest is XPY at 0.97 um.
- Review row R2-1 expected two P fingers for the output inverter at P = 1.50 um. The balance run
  does not need them. Each arc runs through two or more stages with alternating edges, so the
  weaker pull-ups slow both output edges: on the schematic bench the twin's worst tplh is 20 %
  and its worst tphl 17 % slower than today's base's (17 and 15 % against the base of
  2026-12-20).
- XPB and XPT1 stay at the least width, as in the base. At the Ion-matched 0.58 um (the first
  start below) the B arc is the fast one and A/B is 14.8 %.
- XPY sets rise/fall. In the search, XPY from 1.03 to 0.95 um (with XPT2 from 0.54 to 0.58 um)
  took rise/fall from 4.3 to 9.3 %.
- The new widths 0.54, 0.85, 0.91 and 0.97 um were added to the device table and the PCell
  sweep ("Device table", "The PCell sweep", runs of 2026-12-20).

## Layout

`jv-place` places the twin with `jv_xor2_1` as one footprint set, and `jv-cell` draws both
from `build/place/jv_xor2_1.json`: 8 sites, 12.787 um2 ("The placer, jv-place"). Contacts,
gates, li1, met1 and pins are the same in both; diffusion follows each member's widths, and
the twin alone carries hvtp, from y = 1.66 um to 0.19 um past the top and 0.19 um inside each
side. The two LEFs are equal after the name (`tests/py/test_twin_footprint.py`). The twin's
LVS, its hvtp rules, F4 and its leakage are the work of the Jevra architecture, S3, and are
not run here.

## Figures

Run `ngspice -b benches/balance_schematic_twin.sp` from the repository root for the twin and
`ngspice -b benches/balance_schematic.sp` for the base, both on 2026-12-20 with ngspice-45,
models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.8 V, gmin
1e-18, one thread. Input transition 0.1 ns (20-80 %), 10 fF on Y, delays at 50 % in ps. Each
arc's figure is the slowest of its two side states.

| figure | twin ideal | twin driven | base ideal | base driven |
|--------|------------|-------------|------------|-------------|
| A tplh, B = 0 / B = 1 | 184.3 / 213.9 | 163.9 / 184.1 | 167.4 / 182.4 | 147.7 / 158.6 |
| A tphl, B = 0 / B = 1 | 216.0 / 203.5 | 184.9 / 185.1 | 188.5 / 183.0 | 161.0 / 165.8 |
| B tplh, A = 0 / A = 1 | 153.5 / 210.8 | 138.3 / 178.4 | 137.2 / 179.8 | 123.4 / 150.8 |
| B tphl, A = 0 / A = 1 | 196.8 / 172.8 | 168.3 / 154.9 | 171.5 / 157.9 | 145.9 / 142.4 |
| rise/fall % | 7.08 | 5.96 | 4.82 | 4.52 |
| A/B % | 9.73 | 9.99 | 9.92 | 13.62 |
| A pin transition, rise / fall | 100 / 100 | 35.7 / 28.1 | 100 / 100 | 38.0 / 28.4 |
| B pin transition, rise / fall | 100 / 100 | 39.0 / 29.3 | 100 / 100 | 41.4 / 29.7 |
| A tplh / tphl from the driver's input | | 221.3 / 228.4 | | 196.5 / 212.3 |
| B tplh / tphl from the driver's input | | 218.3 / 211.5 | | 190.6 / 189.8 |

The percent rows are `jv_xor2l_1_rise_fall_pct`, `jv_xor2l_1_a_b_pct` and their `driven`
forms, and the base's `jv_xor2_1` rows.

- All four balance figures meet the 10 % target, under the ideal source and behind the driver.
- Driven A/B is 9.99 %, inside the limit by 0.01 points, and it was the figure that stopped the
  search. The step before the last, 4.13 um (XPA2 0.83, XPT2 0.58), gave 9.75 % there and 9.48 %
  ideal A/B, for 0.02 um more. Run the bench again on the extracted netlist before the sizes are
  taken as final.
- Both A/B figures come from tphl, with A slower than B.

The bench is a copy of `benches/balance_schematic.sp` that includes the twin, instantiates
`jv_xor2l_1` and names its figures `jv_xor2l_1_*`. Its driver inverter is at the widths of the
twin's output inverter, 0.42 / 0.97, and keeps the base bench's `sky130_fd_pr__pfet_01v8`, so the
cell alone changes flavour. Behind that driver, 0.97 um of pfet against 0.82 um in the base bench
of 2026-12-20, the pins rose 2.3 to 2.4 ps faster than in that base run and fell within 0.4 ps of
it.

## Diffusion and extraction

The speed row's study ran the twin with its base on every sizing ("jv_xor2_1", Sized with its
twin) and kept these widths: no sizing met the speed row with both balance rows, and the twin's
hvt pull-ups left its rise/fall at 13 to 20 % on the diffusion bench with the wider sizings, where
a second finger on XPY needed 10 sites. On today's placement, that of the estimate objective
with the base's widths of 2026-12-21 (2026-12-21, the extracted columns at 05:14 UTC):

| figure (ps, %) | schematic | diffusion (`make balance`) | extracted, tt 25 C | extracted, tt 100 C |
|----------------|-----------|----------------------------|--------------------|---------------------|
| A tplh / tphl | 213.9 / 216.0 | 231.5 / 232.4 | 313.03 / 320.26 | 302.40 / 309.87 |
| B tplh / tphl | 210.8 / 196.8 | 226.9 / 213.1 | 318.10 / 285.29 | 302.77 / 279.74 |
| rise/fall | 7.08 | 6.47 | 11.50 | 8.23 |
| A/B | 9.73 | 9.08 | 12.26 | 10.77 |

The extracted columns are `signoff sim ... --corner tt_025C_1v80,tt_100C_1v80` on a copy of
`signoff/jv_cells.toml` under `build/twin/` that names `jv_xor2l_1`, with a copy of
`benches/balance.sp` on it, with resistance. All four figures are under the 15 % of the twins'
rows, which the lock now holds (`xor2l_1_rise_fall`,
`xor2l_1_a_b`); the sign-off judges them once the twin is in `library.cells` (S3), and until then
they stand in `signoff/pending` with these figures.

## Search

- Start, the base's pfets scaled by the std/hvt Ion ratio at each base width (1.37 to 1.39, from
  `doc/device_sweeps.csv`) and held to 1.03 um: 1.03, 1.03, 0.58, 0.58, 0.78, 1.03 for XPA, XPA2,
  XPB, XPT1, XPT2 and XPY, 5.03 um. It fails: 11.1 % rise/fall and 14.8 % A/B. Every pfet at
  1.03 um fails worse, 14.9 % and 23.6 %.
- With XPB and XPT1 back at 0.42 um, as in the base, the start meets all four figures: 4.71 um,
  8.5 % rise/fall, 7.8 % A/B, 7.6 % driven rise/fall, 7.8 % driven A/B.
- From there we ran the base note's fixed greedy descent: steps of 0.08, 0.04, 0.02 and 0.01 um,
  each step taking the single width cut, or at 0.02 um and above a cut paired with half the step
  added to another pfet, that saved most width with rise/fall and A/B at 10 % or less under both
  the ideal source and the driver, ties going to the larger margin. Widths stayed within 0.42 to
  1.03 um, and the driver followed XPY. It stopped at 4.11 um, where no move keeps all four.
- A second start with XPT2 at 0.56 um (4.49 um) stopped at 4.16 um: 0.95, 0.91, 0.42, 0.42, 0.53,
  0.93.
- With the base search's looser limit on driven A/B, 15 %, the same start stopped at 3.86 um
  (0.90, 0.77, 0.42, 0.42, 0.44, 0.91), with 9.96 % ideal A/B and 15.00 % driven A/B. Holding
  driven A/B to 10 % costs 0.25 um.

The first points and the three searches made 737 distinct ngspice runs of the twin bench, three
at a time, with the cell's widths and the driver's pfet written into a scratch copy. Their
scripts stayed in the git-ignored `build/twin_sizing/` and are not kept. The result is a local
minimum of that search, not a proof of the smallest sizing.

## What was simulated

- Simulated: the schematic only, at tt, 25 C, 1.8 V, with ideal ramps and with one inverter
  driver, at one input transition and one load.
- Not simulated: extraction, other corners, the twin's leakage, the 7 x 7 table, and any nfet
  width other than 0.42 um.
