# jv_xor2_1 schematic balance

jv_xor2_1 is a 12-transistor transmission-gate XOR. Inverter A makes `a_inv`, inverter A2 makes
`a_buf` from `a_inv`, and inverter B makes `b_inv`. Transmission gate 1 passes `a_inv` to `mux`
when B = 0, gate 2 passes `a_buf` when B = 1, and the output inverter drives Y from `mux`. A2 is
there so that pin A drives gates only. All devices are L = 0.15 um, one finger each, nfet
`sky130_fd_pr__nfet_01v8` and pfet `sky130_fd_pr__pfet_01v8`.

## Sizes

Widths in um, from `cells/jv_xor2_1/jv_xor2_1.spice`. Total width is 6.97 um. The 2026-12-20
column is the sizing of the descent below, 6.37 um, and the earlier columns are the free sizing
that it replaced, 8.02 um in total.

| stage | nfet | W | earlier W | pfet | W | 2026-12-20 W | earlier W |
|-------|------|---|-----------|------|---|--------------|-----------|
| inverter A | XNA | 0.42 | 0.54 | XPA | 1.00 | 0.83 | 0.99 |
| inverter A2 | XNA2 | 0.42 | 0.47 | XPA2 | 1.00 | 0.80 | 0.73 |
| inverter B | XNB | 0.42 | 0.48 | XPB | 0.42 | 0.42 | 0.63 |
| gate 1 (B = 0) | XNT1 | 0.42 | 0.64 | XPT1 | 0.42 | 0.42 | 0.42 |
| gate 2 (B = 1) | XNT2 | 0.42 | 0.60 | XPT2 | 0.69 | 0.56 | 0.98 |
| output | XNY | 0.42 | 0.62 | XPY | 0.92 | 0.82 | 0.92 |

The widths are written `w=0.42 l=0.15`. The combined models set `.option scale=1.0u` in
`continuous/models_global.spice`, so this form and the kit's `w=420000u l=150000u` give the same
device. A check at tt showed identical Id for both forms at 0.42/0.15 and 1.1/0.15.

The layout holds all six nfets to one width, because the poly contacts above the N row sit on
lanes at a fixed height over the tallest nfet. The lanes also cap XPA and XPY at 1.03 um and the
other pfets at 1.10 um. We tried 0.42 um first and it met the targets, so 0.45 to 0.50 were not
run. Against the earlier free sizing the common width cost balance, not width: A/B under the ideal
source went from 6.9 to 9.9 %, inside the 10 % limit by 0.08 points, while the total fell from 8.02
to 6.37 um and rise/fall improved from 7.4 to 4.8 %. The A/B figure behind the realistic driver
fell from 16.2 to 13.6 %.

We started from the earlier pfets with every nfet at 0.42 um (7.19 um, 7.2 % rise/fall, 8.8 % A/B,
16.2 % driven A/B), then searched the six pfet widths from a point with the A2, B and gate 2 pfets
changed (7.09 um, all three figures met). The search was a fixed greedy descent: steps of 0.08,
0.04, 0.02 and 0.01 um, each step taking the single width cut, or at 0.02 um and above a cut paired
with half the step added to another pfet, that saved most width with rise/fall and ideal A/B at 10
% or less and driven A/B at 15 % or less, ties going to the larger margin. It stopped at 6.37 um,
where no 0.01 um cut keeps all three. This is a local minimum of that search, not a proof of the
smallest sizing. The search ran behind the earlier 0.62 / 0.92 driver; the table below comes
from the final run, with the driver matched to the new output inverter.

- XPA2 is the one pfet that grew. In the first runs at the common width it moved both figures
  most: 0.10 um more took rise/fall from 7.2 to 4.6 % and driven A/B from 16.2 to 14.2 %.
- The B inverter and XPT1 sit at the minimum. A small `b_inv` pull-up slows the B arc towards the
  three-stage A arc.
- XPT2 dropped from 0.98 to 0.56 um. It carries the rising `a_buf` to `mux` only when B = 1, and
  the narrower device also loads `b_inv` less.
- The A/B margin was small, and after extraction A/B at tt and 100 C came past the row
  ("jv_xor2_1", Sized with its twin).

So on 2026-12-21 four pfets of the A path and the output grew, chosen on the extracted netlist
at both tt corners ("jv_xor2_1", Sized with its twin): XPA2 and XPT2 carry the rising `a_buf` to
`mux` at B = 1, XPA drives `a_inv` up at B = 0 and the larger A2 gate, and XPY holds rise/fall.
On this bench they took A/B from 9.9 to 7.3 % and the slowest arc from 188.5 to 185.3 ps.

## Figures

Run `ngspice -b benches/balance_schematic.sp` from the repository root, ngspice-45, models
`libs.tech/combined/sky130.lib.spice` section tt, 25 C, 1.8 V, gmin 1e-18, 2026-12-21 for today's
sizing and 2026-12-20 for that of the descent. Input transition 0.1 ns (20-80 %), 10 fF on Y,
delays at 50 % in ps. Each arc's delay is the slowest of its two side states.

| figure | ideal source | realistic driver | 2026-12-20 ideal | 2026-12-20 driver |
|--------|--------------|------------------|------------------|-------------------|
| A tplh, B = 0 / B = 1 | 165.3 / 177.2 | 145.3 / 154.6 | 167.4 / 182.4 | 147.7 / 158.6 |
| A tphl, B = 0 / B = 1 | 185.3 / 179.8 | 158.9 / 162.0 | 188.5 / 183.0 | 161.0 / 165.8 |
| B tplh, A = 0 / A = 1 | 132.4 / 178.7 | 117.6 / 149.5 | 137.2 / 179.8 | 123.4 / 150.8 |
| B tphl, A = 0 / A = 1 | 172.7 / 153.2 | 147.0 / 137.1 | 171.5 / 157.9 | 145.9 / 142.4 |
| `jv_xor2_1_rise_fall_pct` | 4.6 | 4.8 | 4.8 | 4.5 |
| `jv_xor2_1_a_b_pct` | 7.3 | 10.2 | 9.9 | 13.6 |
| A pin transition, rise / fall | 100 / 100 | 38.1 / 30.0 | 100 / 100 | 38.0 / 28.4 |
| B pin transition, rise / fall | 100 / 100 | 39.6 / 29.8 | 100 / 100 | 41.4 / 29.7 |
| A tplh / tphl from the driver's input | | 194.8 / 208.4 | | 196.5 / 212.3 |
| B tplh / tphl from the driver's input | | 189.9 / 190.6 | | 190.6 / 189.8 |

The realistic driver is an inverter at the output inverter's sizes, 0.42 / 0.92 for today's
sizing and 0.42 / 0.82 for that of 2026-12-20, fed with the same 0.1 ns ramp. Its delays are
read from the cell's pin. The driven pin switches in 30 to 40 ps, much faster than the 0.1 ns of
the locked rows, and B's arcs gain more from the sharper edge than A's, so A/B rises from 7.3 to
10.2 %. The free sizing gave 16.2 % there; a fast-slew point of the characterisation table may
still fail.

## Sized with the twin

The speed row's study of 2026-12-20 ("jv_xor2_1", Sized with its twin) kept the widths of that
day. The sizings that it measured after extraction, in um, base and then the twin's pfets where
they differ from today's twin; a dash is the width of 2026-12-20.

| sizing | XNA | XPA | XNA2 | XPA2 | XNB | XPB | XNT1 | XPT1 | XNT2 | XPT2 | XNY | XPY | twin pfets |
|--------|-----|-----|------|------|-----|-----|------|------|------|------|-----|-----|------------|
| XPT2 0.69, XPY 0.81 | - | - | - | - | - | - | - | - | - | 0.69 | - | 0.81 | - |
| XNY 0.50, XPT2 0.69, XPY 0.81 | - | - | - | - | - | - | - | - | - | 0.69 | 0.50 | 0.81 | - |
| XNY 0.50, XPT2 0.69, XPY 1.03 | - | - | - | - | - | - | - | - | - | 0.69 | 0.50 | 1.03 | XPY 1.03 |
| widest single fingers | 0.65 | 1.10 | 0.63 | 1.02 | 0.65 | 0.48 | 0.47 | 0.57 | 0.57 | 0.72 | 0.65 | 1.10 | XPA 1.10, XPA2 1.02, XPB 0.48, XPT1 0.57, XPT2 0.72, XPY 1.10 |
| the same, least gates | 0.65 | 1.10 | 0.63 | 1.02 | 0.65 | 0.48 | 0.47 | 0.42 | 0.42 | 0.92 | 0.65 | 1.10 | XPA 1.10, XPA2 1.02, XPB 0.48, XPT1 0.42, XPT2 0.92, XPY 1.10 |
| wider N gates | 0.65 | 1.10 | 0.63 | 1.02 | 0.65 | 0.48 | 0.65 | 0.50 | 0.55 | 0.92 | 0.65 | 1.10 | as above, XPT1 0.50 |
| twin XPY in two fingers | 0.65 | 1.10 | 0.65 | 1.02 | 0.65 | 0.48 | 0.65 | 0.50 | 0.65 | 0.92 | 0.65 | 1.10 | as above, XPY 1.50 |

## The 10-transistor variant

`tests/cases/jv_xor2_1_10t.spice` drops A2, and gate 2 passes pin A itself. It keeps the earlier
free sizing, not the one-width nfets above, and is not re-sized. It was run on a copy of the same
bench with only the include swapped; the run wrote that copy to a scratch folder, and these lines
make the same copy under build/:

```
mkdir -p build/balance
sed "s|^\.include .*|.include $PWD/tests/cases/jv_xor2_1_10t.spice|" benches/balance_schematic.sp > build/balance/balance_10t.sp
ngspice -b build/balance/balance_10t.sp
```

| figure | 12T ideal | 12T driven | 10T ideal | 10T driven |
|--------|-----------|------------|-----------|------------|
| A tplh / tphl, worst side state | 178.9 / 172.3 | 155.0 / 156.4 | 143.7 / 154.6 | 128.1 / 128.3 |
| A at B = 1 (pass from pin A), tplh / tphl | 178.9 / 171.9 | 155.0 / 156.4 | 120.4 / 102.0 | 103.8 / 96.9 |
| A pin transition, rise / fall | 100 / 100 | 40.0 / 26.5 | 100 / 100 | 66.3 / 42.5 |
| A tplh / tphl from the driver's input | | 188.6 / 205.9 | | 182.4 / 172.6 |
| rise/fall % | 7.4 | 7.6 | 7.6 | 7.3 |
| A/B % | 6.9 | 16.2 | 20.4 | 12.7 |

- In the 10T cell the driver charges `mux` and the output inverter's gate through gate 2, so the
  A pin's edge is 1.6x slower (66 against 40 ps rising) behind the same driver. A Liberty pin
  capacitance under an ideal source does not carry that, so the driver's delay in a block is
  optimistic.
- At the earlier sizes, the 10T cell fails A/B under the ideal source (20.4 %), because its A arc
  is now the fast one.

This section depends on the earlier sizes. Its 12T columns are the earlier sizing's figures, and
its 10T columns come from the 10T file, which still carries those sizes. It was not run again at
the one-width nfets, and a 10T cell under the same layout limit would need its own sizing.

## What was simulated

- Simulated: the schematic only, at tt, 25 C, 1.8 V, with ideal ramps and with one inverter
  driver, at one input transition and one load.
- Not simulated: extraction, other corners, the 7 x 7 table, a driven side input that switches,
  a re-sized 10T cell, and any nfet width other than 0.42 um.
