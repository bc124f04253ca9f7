# Characterisation of the jv cells

We characterise every jv cell that has an output on the netlist that `signoff extract` writes
from its GDS, with wire resistance and capacitance (`parasitics = "rc"`). The same netlist is the
one the sign-off simulates again. `char/` (run as `python -m char`, or `make lib`) writes one
Liberty per corner into `build/lib/` and each cell's Verilog model into `build/verilog/`. The
committed copies are `lib/` and `cells/<cell>/<cell>.v`, and the sign-off's `rebuilt` check holds
them to the build. The comparison with the kit's cells (`make compare`) lives apart, in
`compare/`, and uses only char's public functions: what it changes never reaches the Liberty.

## Method

One ngspice process per cell and corner loads the kit's models once, sets `gmin=1e-18` and
`num_threads=1`, and runs every arc of the cell in turn, changing the sources and the load with
`alter` between transients. Each job has its own run folder, `build/char/<corner>/<cell>/`, and
the workers share the cores.

- **Models.** The section of the corner's process in `libs.tech/combined/sky130.lib.spice`, as
  the kit writes it, but with each file that holds nothing but subcircuits cut to the ones the
  cell uses (`models.spice` in the run folder). For `jv_xor2_1` that keeps `nfet_01v8` and
  `pfet_01v8` of the 22 FETs of `continuous/models_fet.spice`, and the load takes 0.3 s instead
  of 8 s. The leakage of every state comes out the same to every printed digit as with the whole
  library.
- **Step control.** ngspice's own truncation-error control with `reltol=2e-4`, `chgtol=1e-16` and
  `trtol=1`, and a 1 ns ceiling (`[grid]` in `char/cells.toml`). The charges on these nodes are a
  few fC, under ngspice's default `chgtol` of 10 fC, so the defaults let a step run across an
  edge: with them and a 1 ns ceiling, a 74 ps output transition at ss came out as 924 ps, and
  with `reltol=1e-4` and `trtol=1` but the default `chgtol` still 13 % long (one-off runs,
  2026-12-20). The PWL corners of the input are breakpoints, so each edge starts on a time point.
- **Measurement.** Each transient writes its waveform (`wrdata`, 13 digits) and `char` measures
  it: the input's 50 % point by a straight line (the ramp is straight), the output's 50, 20 and
  80 % points by the cubic through the four points around each crossing, and the supply and
  input charges by the trapezoid rule. ngspice's `meas` takes crossings on a straight line
  between points, which with steps of tens of ps put a transition over 1 ps out.

| corner | process | supply | temperature |
|--------|---------|--------|-------------|
| `tt_025C_1v80` | tt | 1.80 V | 25 C |
| `tt_100C_1v80` | tt | 1.80 V | 100 C, the hot corner of S3 and S4 |
| `ss_100C_1v60` | ss | 1.60 V | 100 C, the slow corner |

- **Grid.** 7 x 7: input transition by load. Transitions run from 0.01 to 1.5 ns, the range of
  the platform's own tables. Loads run geometrically from 0.5 fF to the cell's
  `max_capacitance`. The numbers are in `char/cells.toml`.
- **Arcs and side states.** For each input we take every state of the other inputs and ask
  whether the output follows the pin, opposes it, or stays. The states that follow make one
  `positive_unate` timing group and the states that oppose make one `negative_unate` group, each
  with its `when`. Each table point holds the slowest delay and the largest transition over the
  states of its group. For an XOR2 every group has one side state (`A` at `!B`, `A` at `B`,
  and so on).
- **Edges.** A straight ramp from rail to rail over the transition divided by 0.6, so that 20 to
  80 % takes the index value. Delays are taken at 50 %, and transitions from 20 to 80 % with
  `slew_derate_from_library` 1. Each transient drives the pin up and then down, so it gives the
  rise and the fall entry of one point.
- **Settling.** Each edge waits 0.8 ns, plus one ramp, plus 70 ns per pF of load. The output must
  then sit within 2 % of its rail, or the run stops and names the point.
- **Energy.** The supply energy of an edge, less the leakage of the state that the edge ends
  in. On a rising output we also subtract the load's C V^2, which the supply gives to the load.
  This is `rise_power` and `fall_power` of each timing group, in pJ. An input that switches
  without moving the output would get its own `internal_power`. XOR2 has no such state.
- **Pin capacitance.** The charge that the input source gives over the swing, at the middle
  point of the grid (0.123 ns, 5.5 fF for `jv_xor2_1`). We take the largest over the side
  states, rising and falling separately. That transient is run a second time by the old method
  (below) in the same process, and the charge is read from it: the figure must hold to 0.1 %,
  and the old method's own step moves it by 0.07 % against a 1 ps ceiling (one-off runs of the old
  deck with `tran 1p`, 2026-12-20).
- **Leakage.** An operating point in each input state, with the supply power in nW, written as
  `leakage_power` with `when`. `cell_leakage_power` is the mean of the states.
- **max_capacitance.** Inputs carry the platform's `max_transition` of 1.0 ns. The characteriser
  stops if a cell's output transition at `max_capacitance` passes 1.0 ns at any corner, for
  input transitions up to that limit. For `jv_xor2_1` (60 fF) the worst is 0.86 ns, rising, at
  `ss_100C_1v60`.
- **Verilog.** `assign` of the function, and a `specify` path for each timing group with the
  delays of the tt 25 C tables at 0.1 ns and 10 fF.

## The old method

Before DR19 every transient ran under a fixed 5 ps ceiling with ngspice's default tolerances and
was measured by ngspice's `meas`, on the whole combined library. That method stays as the
reference of the new one, with the bounds of `[reference]` in `char/cells.toml` (Jevra
architecture, CI and budgets):

| figure | bound |
|--------|-------|
| delay, transition | 0.5 % or 0.5 ps |
| internal energy | 1 % or 0.05 fJ |
| leakage, pin capacitance | 0.1 % |

- **Every run.** At `ss_100C_1v60` the four grid corners of every arc (least and largest
  transition by least and largest load, 16 transients for `jv_xor2_1`) run a second time by the
  old method in the same ngspice process, after the new ones, with the default tolerances set
  back by `option`. These twins came out the same to every printed digit as the old method's own
  run. A miss of a bound fails `make lib`; the comparison is in `old_method.txt` in the run folder
  and its summary in the log.
- **`make char-bench`.** Both methods characterise `jv_xor2_1` at every corner, and every entry
  is compared ("Characterisation bench: the new method beside the old").
- **`make char-reference`.** The old method on every cell, into `build/reference/`. Its Liberty
  never goes to `build/lib`: `python -m char --method reference` refuses `--out build`.
- **A miss seen.** On `sky130_fd_sc_hs__xor2_2`, a drive-2 cell of the platform, the slice missed
  3 of its 104 entries, all energies of a falling output, by up to 1.5 times the bound (4.30
  against 4.23 fJ, `make compare`, 2026-12-20; review row E4). No jv cell misses, but a drive-2 jv
  cell may: the slice of `make lib` would stop it. `make compare` runs the old method throughout
  ("jv cells beside the hs cells").
- **The old method's own error.** Against a 1 ps ceiling, the old method is out by up to 0.39 of
  the delay bound, 0.81 of the transition bound and 0.41 of the energy bound over the three
  corners, the transition at tt 25 C on the least load (one-off runs of the old deck with
  `tran 1p`, 2026-12-20). Most of what the new method may differ by is so taken by the old one.
  Against the same runs at tt 25 C, decks with the new tolerances were out by 0.13, 0.83 and 0.55
  of the three bounds, where the old method was out by 0.30, 0.81 and 0.41. We hold the new
  method to the old, as the architecture asks, and not to a finer step.

## jv_xor2_1

From the committed Liberty, read at 0.1 ns and 10 fF by char's bilinear interpolation (the one
that gives the Verilog delays at tt 25 C). The Liberty was made by `make lib` on 2026-12-20 with
the new step control (ngspice-45). Delays in ps, the output edge first.

| arc | tt 25 C rise / fall | tt 100 C rise / fall | ss 100 C rise / fall |
|-----|--------------------|----------------------|----------------------|
| A at B = 0 | 234.6 / 281.0 | 233.7 / 273.2 | 347.6 / 417.9 |
| A at B = 1 | 274.6 / 279.5 | 265.5 / 280.6 | 393.4 / 433.0 |
| B at A = 0 | 187.8 / 252.0 | 184.8 / 246.2 | 272.8 / 375.7 |
| B at A = 1 | 264.2 / 230.2 | 250.4 / 232.1 | 372.3 / 357.7 |

Against the Liberty of the old method (`make lib` after the pin A change, the same netlist), no
delay of this table moved by more than 0.1 ps; pin capacitance and leakage are the same to every
printed digit, since both are read as before.

| figure | tt 25 C | tt 100 C | ss 100 C |
|--------|---------|----------|----------|
| pin A / B capacitance (fF) | 2.10 / 3.99 | 2.15 / 4.04 | 2.07 / 3.91 |
| leakage, A B = 00 / 01 / 10 / 11 (nW) | 0.825 / 0.391 / 0.488 / 0.780 | 35.8 / 18.1 / 21.6 / 34.4 | 5.24 / 2.48 / 3.19 / 4.74 |
| `cell_leakage_power` (nW) | 0.621 | 27.5 | 3.91 |

- The cell is a little faster at tt 100 C than at 25 C on most arcs, as the platform's hs
  cells are (Design review of the Jevra architecture, DR7). The ss corner is the slow one.
- Leakage rises 44 times from 25 C to 100 C at tt. States 00 and 11 leak about twice as much as
  01 and 10.
- Our slowest arc is A at B = 0, falling, at 281.0 ps. On A at B = 1 we give 274.5 ps rising,
  where the hs cell of the same name gives 207.0 ps in the platform's tt 25 C Liberty, but only
  92.5 ps on the same arc falling: it is faster and far from balanced, where ours is balanced
  and slower. The speed target of the central cells is a later issue.

## Balance

The `balance` bench of the cells' sign-off (`benches/balance.sp`) measures the locked rows on the
same RC netlist at tt 25 C, 0.1 ns and 10 fF. In the full `signoff run signoff/jv_cells.toml`
(signoff 1.6c) on 2026-12-20 with the Liberty of the new step control, read from its
`report.json`:

| row | figure | limit |
|-----|--------|-------|
| `xor2_1_rise_fall` | 4.67 % | 15 % |
| `xor2_1_a_b` | 11.61 % | 15 % |

The run with the old method's Liberty gave the same two figures, since the bench does not read
the Liberty. Read from the table above, the two rows are 19.8 % and 4.0 % with either Liberty
(the table's 0.1 ps changes move them by under 0.05 points).

The delays above are interpolated from the 7 x 7 tables, and the bench simulates the same point.
In the bench log of the same full run, the bench is slower than the tables on all eight side
states, by 0.2 ps (B at A = 1, rising) to 1.5 ps (A at B = 1, falling).

## What the sign-off simulates again

The `arcs` check simulates each delay and slew table of each corner again at one grid point, and
the pin capacitance, three leakage states and one energy sum per corner. In the full `signoff run
signoff/jv_cells.toml` on 2026-12-20 with the Liberty of the new step control, read from its
`report.json`:

| figure | largest difference from signoff's ngspice run | with the old method's Liberty |
|--------|-----------------------------------------------|-------------------------------|
| delay | 0.14 % (tt 100 C, B at A = 1, rising) | 0.25 % |
| slew | 0.48 % (tt 100 C, A at B = 0, rising) | 0.62 % |
| energy sum | 0.10 % (tt 25 C) | 0.22 % |
| leakage | 0.05 % (tt 25 C, A B = 01) | 0.05 % |
| pin capacitance | within 0.1 % of the top of signoff's range over the side states, but for pin A at ss: 2.070 against 2.058 fF, 0.6 % over | the same |

The right column is the full run after the pin A change, with the old method's Liberty; we did
not compare which grid points each run simulated.

The remaining figures are ours to hold:

- two grid points of the ss table, A to Y with B high at 0.284 ns and 27.016 or 2.466 fF, against
  one hand-written deck whose load the test sets, in pytest (`tests/cases/char_point_ss.sp`). At
  27 fF the rise and fall transitions of today's cell are 1.7 % apart, so a swapped transition edge
  would pass there; that case is a listed miss, and at 2.466 fF they are 5.5 % apart and the delays
  8.1 %;
- `max_capacitance`, checked by the characteriser itself as above;
- the netlist hash in each Liberty header, held by pytest to the netlist just extracted.

Not simulated: drivers other than an ideal ramp, two inputs switching together, mismatch, the ff
corner, and supply droop.

## Run

| machine | cells x corners | ngspice processes | transients | ngspice CPU | stage |
|---------|-----------------|-------------------|------------|-------------|-------|
| 2 cores, `.ci/run` under `taskset -c 0,1` on a clean clone of commit 77ef9df | 1 x 3 | 3 | 588 | 53.0 s | 36 s |
| the same on a clean clone of commit b38f7af, with an empty HOME | 1 x 3 | 3 | 588 | 62.5 s | 43 s |
| 2 cores, the same on a clean clone of commit bb7992e, the old method | 1 x 3 | 3 | 588 | | 166 s |

- The stage took 0.061 and 0.073 s a transient on 2 cores, model loads and the old method's
  slice counted, against the 0.075 s of the Jevra architecture (CI and budgets) and the 0.28 s of
  the old method. The same work took 18 % more CPU in the second run: the other work on the
  machine moves these figures too. The first clean clone, with the jobs in the order of the corners, took 50 s: two
  jobs of about 20 s ran together and the ss job, the longest with its slice, ran alone after
  them. The ss jobs now start first.
- 13 cells at those rates: the 9,702 transients take 870 to 1,030 s of ngspice CPU (0.090 to
  0.106 s each, the slice and the capacitance runs included, since both grow with the arcs), and
  `char` measures each corner's waveforms in about 1.3 s. On 2 cores that is 8 to 9 minutes,
  within the stage's 14.
- `make char-bench` (2026-12-20, 8 cores, the CI run on two others) gave 3.85 x in ngspice CPU
  time ("Characterisation bench: the new method beside the old"). Three earlier benches of the
  same cell and settings that day gave 3.73, 4.40 and 4.32 x; the old method's processes took
  65 to 87 s each across them, so the figure moves with the other work on the machine. The
  entries nearest their bounds take 0.70 of the transition bound (tt 25 C, B at A = 0, falling,
  at 1.5 ns and 12 fF), 0.57 of the energy bound and 0.42 of the delay bound.
- We tried shorter waits (0.4 ns, a quarter ramp and 45 ns per pF) with the old method. They took
  30 % less time, but at ss the entry of `rise_power` from B at A = 0 at 0.01 ns and 60 fF (7.5 fJ)
  fell by 4.4 %, since at the largest load the supply still gives charge after the output is
  within 2 % of its rail. We kept the longer waits; with the new step control the last 40 % of
  each half of a transient holds 3 % of its time points (a one-off count at tt 25 C), so a
  shorter wait would gain little.
