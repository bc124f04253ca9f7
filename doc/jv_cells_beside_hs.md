# jv cells beside the hs cells

Each jv cell replaces the sky130hs cell of the same name, so we put the two on one bench: our
characteriser `char` with the kit's models, at the three corners of the locked limits. The
platform ships no SPICE of its hs cells, so we extract them from its GDS
(`$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`) with Magic, as our cells are
extracted. Of the three hs cells that the central cells replace, only `jv_xor2_1` is built;
`sky130_fd_sc_hs__xnor2_1` and `__xor2_2` stand here alone until jv_xnor2_1 and jv_xor2_2 land.
The platform's own Liberty stands beside each hs cell as a second reference. The tables come from
one `make compare` on 2026-12-21 at 05:17 to 05:28 UTC, on `jv_xor2_1` as re-sized that day (Run).

## Extraction

- Our Magic script, `magic/extract_cell.tcl`, runs the commands of the script that `signoff
  extract` logs for our cells, without resistance and with it. `compare.extract` gives it what
  signoff gives Magic: a flat copy of the one cell with the li1 and met1 pin shapes taken out and
  the text labels kept, so that a port sits where its label is. The port order is the platform
  LEF's.
- Each extraction must hold the cell's devices by flavour (`devices` in `char/cells.toml`,
  counted from the GDS by KLayout, `python -m compare.gates`), and every nfet body must reach VNB
  and every pfet body VPB through the wire resistors. A cell that the GDS lacks, or one with no
  paint, stops the run (review row DR23).
- On `jv_xor2_1` our script and `signoff extract` give the same twelve devices with and without
  resistance. Without it Magic's two outputs hold the same lines once the labels are named alike,
  the capacitors in another order (a one-off diff of this run's outputs), and char's delays agree
  to 0.00 %.
  With it the devices and resistors agree, but Magic's own output moves the coupling capacitance
  of the unlabelled nets to the substrate: `a_inv` couples 1.32 fF to other nets without
  resistance and none with it, and VNB gathers 11.3 fF against 2.92 fF. Our delays then come out
  up to 3.99 % fast against signoff's netlist, which keeps the capacitance of the extraction
  without resistance on each net (review row E5). That misses the 1 % of the Jevra architecture,
  S2, and stands in `signoff/pending`.
- So the hs netlists with resistance come from `signoff extract` itself: a configuration that
  `compare.extract` writes names each hs cell with our extraction of it without resistance as its
  schematic, and signoff's match then only names the nets. These netlists pass the same device
  and body checks. The columns marked RC below come from them, the columns marked C from our
  script.

Each line below is char at tt 25 C, 0.1 ns and 10 fF on our script's netlist against signoff's,
the arc that differs most:

| cell, parasitics | devices | against signoff's | largest delay difference | relative | bound |
|---|---|---|---|---|---|
| jv_xor2_1, C | 12 | same | A rises at B = 0, output rises: 213.1 against 213.1 ps | 0.00 % | within 1 % |
| jv_xor2_1, RC | 12 | same | B falls at A = 1, output rises: 256.2 against 266.8 ps | 3.99 % | past 1 % |
| sky130_fd_sc_hs__xor2_1, RC | 10 | same | B falls at A = 0, output falls: 162.4 against 168.4 ps | 3.56 % | past 1 % |
| sky130_fd_sc_hs__xnor2_1, RC | 10 | same | B falls at A = 1, output falls: 154.2 against 158.1 ps | 2.47 % | past 1 % |
| sky130_fd_sc_hs__xor2_2, RC | 15 | same | A falls at B = 0, output falls: 205.9 against 212.7 ps | 3.22 % | past 1 % |

| cell | devices | pull-ups | pull-downs | size |
|------|---------|----------|------------|------|
| `jv_xor2_1` | 12: three inverters, two transmission gates, output inverter | 6 `sky130_fd_pr__pfet_01v8`, W = 0.42 to 1.00 um | 6 `sky130_fd_pr__nfet_01v8`, W = 0.42 um | 3.84 x 3.33 um, 8 sites |
| `sky130_fd_sc_hs__xor2_1` | 10: a NOR2 into an AOI21 | 5 `sky130_fd_pr__pfet_01v8`, W = 1.0 and 1.12 um | 5 `sky130_fd_pr__nfet_01v8_lvt`, W = 0.55 and 0.74 um | 3.84 x 3.33 um, 8 sites |
| `sky130_fd_sc_hs__xnor2_1` | 10: a NAND2 into an OAI21 | 5 `sky130_fd_pr__pfet_01v8`, W = 0.84 and 1.12 um | 5 `sky130_fd_pr__nfet_01v8_lvt`, W = 0.64 and 0.74 um | 3.36 x 3.33 um, 7 sites |
| `sky130_fd_sc_hs__xor2_2` | 15: a NOR2 into an AOI21 of 11 devices | 8 `sky130_fd_pr__pfet_01v8`, W = 1.0 and 1.12 um | 7 `sky130_fd_pr__nfet_01v8_lvt`, W = 0.64 and 0.74 um | 4.80 x 3.33 um, 10 sites |

Every device has L = 0.15 um. The hs pull-downs are low-Vt; ours are standard.

## Figures at tt, 25 C

Input transition 0.1 ns (20-80 %), 10 fF on the output, delays at 50 %, read from char's 7 x 7
tables by bilinear interpolation as a timer reads a Liberty. Each arc is one input edge at one
state of the other input. Rise/fall and A/B are the balance figures of the locked limits: per pin
the slowest rising and falling output over the side states, then the largest
|tplh - tphl| / min over the pins, and the largest spread between the pins over the two edges.
Energy is per output transition, the mean over every arc and both edges, with leakage taken out
and, on a rising output, the load's C V^2; the next row adds the 1/2 C V^2 that the load costs per
transition on average. The platform's column is read from
`$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib` at the same point by the
same interpolation (`compare/liberty.py`); its internal power is the mean of `rise_power` and
`fall_power`.

### sky130_fd_sc_hs__xor2_1 and jv_xor2_1

| tt_025C_1v80, 0.1 ns, 10 fF | jv_xor2_1, RC | sky130_fd_sc_hs__xor2_1, RC | jv_xor2_1, C | sky130_fd_sc_hs__xor2_1, C | sky130_fd_sc_hs__xor2_1, platform Liberty |
|---|---|---|---|---|---|
| area (um2) | 12.787 | 12.787 | 12.787 | 12.787 | 12.787 |
| A rises at B = 0, output rises (ps) | 231.3 | 210.7 | 213.1 | 192.9 | 192.7 |
| A falls at B = 0, output falls (ps) | 273.2 | 177.7 | 245.9 | 166.9 | 154.6 |
| A falls at B = 1, output rises (ps) | 265.5 | 230.1 | 240.8 | 197.1 | 207.0 |
| A rises at B = 1, output falls (ps) | 265.8 | 94.4 | 248.3 | 87.1 | 92.5 |
| B rises at A = 0, output rises (ps) | 180.4 | 222.3 | 168.0 | 194.2 | 198.1 |
| B falls at A = 0, output falls (ps) | 245.6 | 168.4 | 227.4 | 159.1 | 146.7 |
| B falls at A = 1, output rises (ps) | 266.8 | 202.5 | 247.2 | 184.0 | 186.2 |
| B rises at A = 1, output falls (ps) | 219.3 | 93.6 | 206.6 | 89.8 | 89.2 |
| slowest arc (ps) | 273.2 | 230.1 | 248.3 | 197.1 | 207.0 |
| rise/fall (%) | 8.7 | 32.0 | 8.7 | 22.0 | 35.1 |
| A/B (%) | 11.3 | 5.5 | 9.2 | 4.9 | 5.4 |
| energy per output transition, internal (fJ) | 19.64 | 11.46 | 19.78 | 11.46 | 15.69 |
| energy per output transition, internal + load 1/2 C V^2 (fJ) | 35.84 | 27.66 | 35.98 | 27.66 | 31.89 |
| leakage !A&!B (pW) | 1193.0 | 528.2 | 1193.0 | 528.2 | 76.2 |
| leakage !A&B (pW) | 550.0 | 510.7 | 550.0 | 510.7 | 142.7 |
| leakage A&!B (pW) | 748.5 | 219.9 | 748.4 | 219.9 | 44.7 |
| leakage A&B (pW) | 994.5 | 415.9 | 994.6 | 415.9 | 43.9 |
| leakage mean (pW) | 871.5 | 418.6 | 871.5 | 418.7 | 76.9 |

### sky130_fd_sc_hs__xnor2_1

| tt_025C_1v80, 0.1 ns, 10 fF | sky130_fd_sc_hs__xnor2_1, RC | sky130_fd_sc_hs__xnor2_1, C | sky130_fd_sc_hs__xnor2_1, platform Liberty |
|---|---|---|---|
| area (um2) | 11.189 | 11.189 | 11.189 |
| A rises at B = 1, output rises (ps) | 142.4 | 127.3 | 130.3 |
| A falls at B = 1, output falls (ps) | 162.5 | 148.0 | 153.9 |
| A falls at B = 0, output rises (ps) | 208.0 | 196.3 | 194.4 |
| A rises at B = 0, output falls (ps) | 101.7 | 89.1 | 98.5 |
| B rises at A = 1, output rises (ps) | 140.4 | 128.9 | 125.6 |
| B falls at A = 1, output falls (ps) | 158.1 | 141.2 | 152.9 |
| B falls at A = 0, output rises (ps) | 196.3 | 186.4 | 182.2 |
| B rises at A = 0, output falls (ps) | 90.5 | 82.9 | 85.8 |
| slowest arc (ps) | 208.0 | 196.3 | 194.4 |
| rise/fall (%) | 28.0 | 32.6 | 26.3 |
| A/B (%) | 5.9 | 5.3 | 6.7 |
| energy per output transition, internal (fJ) | 10.76 | 10.74 | 13.49 |
| energy per output transition, internal + load 1/2 C V^2 (fJ) | 26.96 | 26.94 | 29.69 |
| leakage !A&!B (pW) | 5.7 | 5.7 | 2.2 |
| leakage !A&B (pW) | 1049.4 | 1049.4 | 108.9 |
| leakage A&!B (pW) | 745.7 | 745.7 | 92.1 |
| leakage A&B (pW) | 763.7 | 763.7 | 76.9 |
| leakage mean (pW) | 641.1 | 641.1 | 70.0 |

### sky130_fd_sc_hs__xor2_2

| tt_025C_1v80, 0.1 ns, 10 fF | sky130_fd_sc_hs__xor2_2, RC | sky130_fd_sc_hs__xor2_2, C | sky130_fd_sc_hs__xor2_2, platform Liberty |
|---|---|---|---|
| area (um2) | 15.984 | 15.984 | 15.984 |
| A rises at B = 0, output rises (ps) | 153.7 | 132.9 | 149.3 |
| A falls at B = 0, output falls (ps) | 212.7 | 197.7 | 182.4 |
| A falls at B = 1, output rises (ps) | 168.0 | 140.9 | 163.3 |
| A rises at B = 1, output falls (ps) | 75.2 | 64.1 | 71.0 |
| B rises at A = 0, output rises (ps) | 155.8 | 134.1 | 147.9 |
| B falls at A = 0, output falls (ps) | 197.4 | 184.5 | 169.7 |
| B falls at A = 1, output rises (ps) | 150.9 | 125.4 | 148.1 |
| B rises at A = 1, output falls (ps) | 80.7 | 65.1 | 77.6 |
| slowest arc (ps) | 212.7 | 197.7 | 182.4 |
| rise/fall (%) | 26.7 | 40.3 | 14.6 |
| A/B (%) | 7.8 | 7.2 | 10.3 |
| energy per output transition, internal (fJ) | 16.93 | 16.90 | 23.34 |
| energy per output transition, internal + load 1/2 C V^2 (fJ) | 33.13 | 33.10 | 39.54 |
| leakage !A&!B (pW) | 1052.9 | 1052.9 | 44.4 |
| leakage !A&B (pW) | 513.4 | 513.4 | 144.8 |
| leakage A&!B (pW) | 223.4 | 223.4 | 46.6 |
| leakage A&B (pW) | 824.6 | 824.6 | 66.2 |
| leakage mean (pW) | 653.6 | 653.6 | 75.5 |

## Corners

The slowest arc, the internal energy and the mean leakage of each cell with resistance at the
three corners; the platform has Liberty at tt only, at 25 C and 100 C.

| slowest arc (ps) / internal energy (fJ) / leakage mean (pW) | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | platform Liberty, tt_025C_1v80 | platform Liberty, tt_100C_1v80 |
|---|---|---|---|---|---|
| jv_xor2_1, RC | 273.2 / 19.64 / 871.5 | 268.3 / 20.37 / 37114.9 | 404.8 / 15.93 / 4965.1 |  |  |
| sky130_fd_sc_hs__xor2_1, RC | 230.1 / 11.46 / 418.6 | 210.4 / 12.20 / 19797.4 | 299.7 / 9.49 / 2700.6 | 207.0 / 15.69 / 76.9 | 188.9 / 16.82 / 7883.1 |
| sky130_fd_sc_hs__xnor2_1, RC | 208.0 / 10.76 / 641.1 | 188.0 / 11.37 / 27714.0 | 264.7 / 8.81 / 3691.4 | 194.4 / 13.49 / 70.0 | 175.0 / 14.59 / 8567.0 |
| sky130_fd_sc_hs__xor2_2, RC | 212.7 / 16.93 / 653.6 | 204.5 / 18.15 / 31146.2 | 290.9 / 13.96 / 4234.1 | 182.4 / 23.34 / 75.5 | 176.8 / 25.22 / 8637.5 |

## Slowest arcs on the balance bench

The balance bench of the sign-off (`benches/balance.sp`) now prints each jv cell's slowest arc,
`jv_xor2_1_worst_ps`, beside its balance figures. `make compare` runs the same deck on our
models with `jv_xor2_1`, and then with each hs cell of the same function, xor2_1 and xor2_2,
standing in under its name, all extracted with resistance. The bench simulates each arc at 0.1 ns
and 10 fF; each slowest arc is held within 3 % of the one read from char's tables, and every arc
came within 1.6 % of them in this run.

| benches/balance.sp, tt_025C_1v80 | jv_xor2_1, RC | sky130_fd_sc_hs__xor2_1, RC, as jv_xor2_1 | sky130_fd_sc_hs__xor2_2, RC, as jv_xor2_1 |
|---|---|---|---|
| a_at_b0_tplh_ps | 231.8 | 211.7 | 154.7 |
| a_at_b0_tphl_ps | 274.2 | 178.1 | 213.5 |
| a_at_b1_tplh_ps | 266.2 | 230.4 | 168.3 |
| a_at_b1_tphl_ps | 267.1 | 94.7 | 75.9 |
| b_at_a0_tplh_ps | 181.1 | 223.2 | 156.7 |
| b_at_a0_tphl_ps | 246.2 | 168.5 | 197.9 |
| b_at_a1_tplh_ps | 267.0 | 202.7 | 151.1 |
| b_at_a1_tphl_ps | 220.2 | 93.7 | 82.0 |
| rise_fall_pct | 8.4 | 32.5 | 26.8 |
| a_b_pct | 11.4 | 5.7 | 7.8 |
| worst_ps | 274.2 | 230.4 | 213.5 |

jv_xor2_1: slowest arc 274.2 ps on the bench, 273.2 ps from char's tables (+0.35 %)

sky130_fd_sc_hs__xor2_1: slowest arc 230.4 ps on the bench, 230.1 ps from char's tables (+0.13 %)

sky130_fd_sc_hs__xor2_2: slowest arc 213.5 ps on the bench, 212.7 ps from char's tables (+0.35 %)

## Our bench against the platform's Liberty

We read the platform's Liberty beside the columns without resistance, the nearest to it: with
resistance every arc of ours is 4 to 33 ps slower. The differences past 10 %:

- **Leakage.** Every state but one is 3.5 to 24 times higher on our bench (mean 5.4, 9.2 and 8.7
  times for xor2_1, xnor2_1 and xor2_2). We worked the state !A&!B by hand. In xor2_1 the NOR
  node is high there and turns off the output's 1.12 um `pfet_01v8` pull-up with the whole supply
  across it; our models give that device 280.2 pA per um at 25 C ("Device table"; the lesson
  "Leakage: Threshold, Temperature and Multi-Vt" prints 280 pA), so 1.12 x 280.2 pA x 1.8 V =
  565 pW, against 528.2 pW on our bench and 76.2 pW in the Liberty. In xor2_2 the same state turns
  off two such devices: 1130 pW, against 1052.9 and 44.4 pW. The Liberty's figures would need 38
  and 11 pA per um. Its header names neither its models nor a date, and we have no way to run
  them, so we take its leakage as made with other models. The least gap, xnor2_1 at !A&!B (5.7
  against 2.2 pW, 2.6 times), is in the one state where no pfet stands off across the supply:
  there only low-Vt nfets leak.
- **Energy.** Ours is 20 to 28 % below the Liberty's. Both take the same load share out over a
  rise and a fall: the Liberty's `fall_power` of xor2_1 falls with the load at 1.62 pJ per pF,
  1/2 V^2, and its `rise_power` rises at the same rate, so the means compare. We cannot trace the
  gap further. On the kit's `sky130_fd_sc_hd__xor2_1`, whose netlist is the kit's own, our bench
  gives 37 % more energy than the kit's hd Liberty (10.86 against 7.90 fJ), delays 4 to 11 %
  slower and 44 % less leakage (2.4 against 4.3 pW mean; one-off run of char's old method and
  `compare/liberty.py` on that cell, 2026-12-20), so our bench and the kit's Liberties part in both
  directions.
- **Delays.** Every arc of xor2_1 and xnor2_1 lies within 10 % of the Liberty (the largest:
  xnor2_1's A rising at B = 0, 89.1 against 98.5 ps, 9.5 % fast). xor2_2's three rising outputs
  from A at B = 0, A at B = 1 and B at A = 1 are 11.0, 13.7 and 15.3 % faster here, and its fastest
  arc, B rising at A = 1 (65.1 against 77.6 ps), 16.1 %. Its falling outputs from a falling input
  are 8.4 and 8.7 % slower. We have no explanation that we could check. The balance bench, run
  with xor2_2 standing in, gives each of its arcs within 1.6 % of char's tables (both with
  resistance), so our interpolation is not the cause.
- **Rise/fall and A/B.** These are ratios of differences and follow the delays: rise/fall is
  22.0 % here against 35.1 % in the Liberty for xor2_1 and 40.3 against 14.6 % for xor2_2, and A/B
  7.2 against 10.3 % for xor2_2.

## Run

From `make compare` on 2026-12-21 (05:17 to 05:28 UTC), on the 8-site `jv_xor2_1` as re-sized on
2026-12-21 and placed again by `jv-place`: Magic 8.3.629 with `magic/extract_cell.tcl`, `signoff
extract` (signoff 1.6c), then `python -m compare.hs` with `--method reference`, ngspice-45, one
thread a run, the kit's combined models and `gmin=1e-18`. It took about 11 min with 3 workers on this
machine's 8 cores, 601 s of it in `compare.hs`. `build/compare/hs_tables.md` holds the tables as
printed, and the ones above are copied from it. char runs its old method here, a 5 ps ceiling on the
step: the new step control missed the old one's energy bound on xor2_2 at ss (review row E4,
"Characterisation of the jv cells", The old method).

## What the figures say

- Area: `jv_xor2_1` takes 12.787 um2 in 8 sites, the same as hs xor2_1.
- Speed: with resistance, our slowest arc is 274.2 ps (A falling at B = 0) against 230.4 ps for
  hs xor2_1 (A falling at B = 1) on the balance bench, 19 % slower; without resistance 248.3
  (A rising at B = 1) against 197.1 ps in char's tables, 26 % slower. The speed goal of S2 reads
  the first pair, against its row of 253.4 ps; it stays open in `signoff/pending` as
  `jv_cells:spec:xor2_1_speed` ("jv_xor2_1").
- Balance: our rise and fall lie within 8.7 % of each other, and A and B within 11.3 % (8.4
  and 11.4 % on the balance bench). The hs cell pulls down through `nfet_01v8_lvt` and falls in
  94 ps where the other input is high, but rises in up to 230 ps: rise/fall 32 %.
- Energy: ours takes 19.64 fJ of internal energy a transition against 11.46, 71 % more; every
  output transition of ours moves `mux` and at least one inverter output.
- Leakage: ours leaks 871.5 pW mean at 25 C against 418.6 (2.1 times) and 37.1 nW at 100 C against
  19.8 (87 % more).
- Corners: the hs cells are faster at 100 C than at 25 C (xor2_1 230.1 to 210.4 ps), ours gains
  about 2 % (273.2 to 268.3 ps); at ss all are 27 to 48 % slower than at tt 25 C.
- For the cells still to come: hs xnor2_1's slowest arc is 208.0 ps and xor2_2's 212.7 ps (213.5
  on the bench), with resistance, in 11.189 and 15.984 um2.

## Not done

- `jv_xnor2_1` and `jv_xor2_2` are not built; their hs cells stand alone, and hs xnor2_1 is not
  on the balance bench, which has no XNOR yet.
- Our script with resistance misses the 1 % of S2 (review row E5); the figures with resistance
  are signoff's extraction, matched to our extraction without it.
- The platform Liberty's leakage and energy are explained only as far as above, and xor2_2's
  faster rises not at all: we cannot run the models it was made with.
- Corners other than tt 25 C are reported as the slowest arc, energy and leakage only; the full
  7 x 7 tables of every run stay in `build/compare/beside_hs/char/`.
- Mismatch. The hd note's comparison ("jv_xor2_1 beside sky130_fd_sc_hd__xor2_1") ran in the same
  `make compare`, but with the new step control and at tt only.
