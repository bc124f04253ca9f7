# The PCell sweep

The PCells are the foundation of the library: a fingered FET for the five devices of S1, a tap, a
guard ring and an li1-met1-met2 via stack, each a C++ function of a typed parameter struct
(`src/pcell.cpp`). A bad parameter is an error that names it and the rule it breaks; nothing is
clamped. `jv-pcell` makes one PCell from the command line or every instance of a TOML file:

```
build/cmake/jv-pcell --rules rules/sky130hs.toml --out build/pcell --name n1 fet \
    model=sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=2 contacts=3
build/cmake/jv-pcell --rules rules/sky130hs.toml --out build/pcell --instances pcell/instances.toml
```

`make pcell` writes the sweep's GDS, each schematic (`pcell/schematic.py`, from the parameters
alone) and each .mag view (`magic/gds2mag.tcl`) under `build/pcell/`.

## Design

| PCell | parameters | drawn |
|-------|------------|-------|
| `fet` | model, w (finger), l, nf, pitch, contacts | diffusion, nf gates, `contacts` licon columns in each source and drain, implant, well, hvtp or lvtn |
| lone `fet` | the same | the fingers, a poly row below them with a licon under each gate, li1-met1 stacks down every source and drain, met1 straps (drain above, source below), pins D, G, S on met1, and a guard ring of the well's tap with pin B on li1 |
| `tap` | kind, w, h | tap, licon column, li1, implant; an ntap's nwell is grown to nwell.1 |
| `guard_ring` | kind, inner_w, inner_h, width | a closed tap ring with li1 over it, licons on the straight sides only (the side columns start a licon space above the corners, so no two licons meet across a corner), implant ring, nwell for an ntap ring |
| `via_stack` | bottom, top, columns, rows, direction | mcon and via arrays centred on the origin; each pad meets its enclosures (the wider ones on `direction`) and is grown along `direction` to the least area (li.6, m1.6, m2.6) |

- The lone FET keeps difftap.3 between the ring and everything inside it, implants and wells
  included, so it is legal on its own. An nfet's ring is ptap; a pfet's is ntap in an nwell that
  covers ring and device.
- The fingers alternate source and drain from the left, and `pcell/schematic.py` writes the
  fingers in the same order, one device line each.
- Three licon columns a side is the sweep's choice; the cells' own fingers keep one column at the
  least pitch. The contact study below gives the reason.

## The sweep

`pcell/instances.toml` holds 19 instances, one under the 20 that the CI budget allows (Jevra
architecture, CI and budgets):

- every device, nf of 1, 2 and 4, narrow (0.42 um) and wide (2 um) fingers, and the least L
  (0.15 um, and 0.35 um for `pfet_01v8_lvt`);
- every finger width of the cells: the nfets at 0.42 um, `pfet_01v8` at the widths of
  `jv_xor2_1` (0.42, 0.69, 0.92 and 1.00 um), and `pfet_01v8_hvt` at those of `jv_xor2l_1`
  (0.42, 0.54 and 0.85 um, and 0.97 um at two fingers) but 0.91 um, which `pfet_01v8_lvt` takes;
- a ptap guard ring, an ntap and a 2 x 2 via stack.

The twin `jv_xor2l_1` brought four pfet widths that the sweep did not hold (0.54, 0.85, 0.91 and
0.97 um). On 2026-12-20 we moved two instances and added two:

| before | after | why |
|--------|-------|-----|
| `jv_pc_pfet_01v8_hvt_w110_nf2` | `jv_pc_pfet_01v8_hvt_w097_nf2` | It stood for the twins' widest finger, at the 1.10 um that the lanes allow, before a twin was drawn; the twin's widest is 0.97 um. It keeps nf = 2, the hvt device's only multi-finger instance. |
| `jv_pc_pfet_01v8_lvt_w042_nf1` | `jv_pc_pfet_01v8_lvt_w091_nf1` | It is kept for the device and its least L; 0.42 um stays on the four other devices. 0.91 um lies between two hvt instances (0.85 and 0.97 um), so of the four it is the one left to another device. |
| — | `jv_pc_pfet_01v8_hvt_w054_nf1` | the twin's XPT2 |
| — | `jv_pc_pfet_01v8_hvt_w085_nf1` | the twin's XPA2 |

- `test_sweep_holds_every_finger_width_of_the_cells` matches width and polarity, not the device,
  so 0.91 um counts as swept; the hvt device at 0.91 um is not drawn.

- One place of the budget is free. A further width, such as one of `jv_xnor2l_1`, takes it; the
  next has to take the place of an instance.

## Sign-off

`signoff run signoff/jv_pcells.toml -j 3` on 2026-12-21, on the 19-instance sweep (signoff 1.6c,
ngspice 45, Magic 8.3.629, netgen 1.5.321):

| check | result |
|-------|--------|
| drc | 19 of 19 clean in the kit's KLayout deck and Magic's full rules |
| lvs | 16 of 16 FETs match; the ring, the tap and the via stack are refused ("the schematic holds no device"), three `tool:` rows in `signoff/pending`; the extraction test stands in |
| pex | 19 of 19 |
| spec `fet_ion` | least ratio 0.9304 at ff_cold, 0.9402 at tt, 0.9518 at ss_hot, against 0.95: open |

The `pcell_ion` bench (`benches/pcell_ion.sp`, written by `make pcell-bench` from the sweep)
holds each extracted FET instance (with resistance) and the bare model device of the same W, L
and nf at |Vgs| = |Vds| = vdd, and prints each ratio and their least, `worst_ratio`.

| instance | area (um2) | Ion at tt (uA) | bare (uA) | tt | ss_hot | ff_cold |
|----------|-----------:|---------------:|----------:|---:|-------:|--------:|
| `jv_pc_nfet_01v8_w042_nf1` | 10.51 | 178.4 | 185.4 | 0.9623 | 0.9718 | 0.9513 |
| `jv_pc_nfet_01v8_w042_nf2` | 13.66 | 356.4 | 370.7 | 0.9614 | 0.9712 | 0.9499 |
| `jv_pc_nfet_01v8_w200_nf4` | 32.62 | 3716.2 | 3952.6 | 0.9402 | 0.9518 | 0.9306 |
| `jv_pc_pfet_01v8_w042_nf1` | 11.56 | 72.6 | 75.9 | 0.9570 | 0.9665 | 0.9478 |
| `jv_pc_pfet_01v8_w069_nf1` | 12.98 | 122.6 | 129.3 | 0.9482 | 0.9586 | 0.9393 |
| `jv_pc_pfet_01v8_w092_nf1` | 12.98 | 160.2 | 170.1 | 0.9419 | 0.9520 | 0.9407 |
| `jv_pc_pfet_01v8_w100_nf1` | 14.39 | 173.8 | 183.0 | 0.9498 | 0.9580 | 0.9495 |
| `jv_pc_pfet_01v8_w200_nf2` | 23.89 | 701.2 | 740.9 | 0.9464 | 0.9557 | 0.9422 |
| `jv_pc_pfet_01v8_hvt_w042_nf1` | 11.56 | 53.5 | 55.4 | 0.9654 | 0.9732 | 0.9612 |
| `jv_pc_pfet_01v8_hvt_w054_nf1` | 11.56 | 68.1 | 70.9 | 0.9607 | 0.9684 | 0.9528 |
| `jv_pc_pfet_01v8_hvt_w085_nf1` | 12.98 | 109.1 | 114.0 | 0.9572 | 0.9637 | 0.9590 |
| `jv_pc_pfet_01v8_hvt_w097_nf2` | 18.46 | 249.3 | 259.6 | 0.9604 | 0.9661 | 0.9641 |
| `jv_pc_nfet_01v8_lvt_w042_nf1` | 10.82 | 208.1 | 216.0 | 0.9630 | 0.9723 | 0.9541 |
| `jv_pc_nfet_01v8_lvt_w200_nf4` | 33.13 | 4239.3 | 4497.0 | 0.9427 | 0.9533 | 0.9304 |
| `jv_pc_pfet_01v8_lvt_w091_nf1` | 13.64 | 142.4 | 148.0 | 0.9623 | 0.9695 | 0.9559 |
| `jv_pc_pfet_01v8_lvt_w200_nf2` | 25.79 | 639.5 | 662.7 | 0.9650 | 0.9714 | 0.9599 |

The hvt and lvt pfets pass at every corner, the least of them `pfet_01v8_hvt` at 0.54 um (0.9528
at ff_cold); the std pfets from 0.69 um and the wide four-finger nfets miss at tt and ff_cold.
`pfet_01v8` at 1.00 um misses only just (0.9498 at tt, 0.9495 at ff_cold): three licons fit in
each of its contact columns, where 0.69 and 0.92 um hold two and 0.42 um one. The thirteen FET
instances that stayed give the figures of the 20-instance run of 2026-12-20 to the last place
shown, and the least ratios did not move, since the four-finger nfets set them. The row stays in
`signoff/pending` with these figures.

## Contact study

Magic's extraction puts 185 ohm on each n+ licon and 585 ohm on each p+ licon (the kit's Magic
tech file), so one licon column a side costs up to 13 % of Ion. We swept the licon columns a side
with `pcell/contacts_study.py pcell/instances.toml --counts 1,2,3,4,6` (2026-12-20; it runs
`signoff run --only spec` on 75 variants). It ran on the 18-instance sweep, before the twin's
widths: its `hvt_w110_nf2` and `lvt_w042_nf1` rows are of instances no longer in the sweep, and the
four instances that the twin brought were not studied. The rows of the std pfets at 0.69, 0.92 and
1.00 um come from the same command on those three instances alone (15 variants, 2026-12-21), and
at three columns they give the figures of the sign-off run above. Least ratio over the three
corners:

| instance | 1 | 2 | 3 | 4 | 6 |
|----------|---|---|---|---|---|
| `nfet_01v8_w042_nf1` | 0.9237 | 0.9451 | 0.9513 | 0.9528 | 0.9533 |
| `nfet_01v8_w042_nf2` | 0.9179 | 0.9424 | 0.9499 | 0.9520 | 0.9529 |
| `nfet_01v8_w200_nf4` | 0.8831 | 0.9242 | 0.9306 | 0.9227 | 0.9014 |
| `pfet_01v8_w042_nf1` | 0.9033 | 0.9380 | 0.9478 | 0.9509 | 0.9524 |
| `pfet_01v8_w069_nf1` | 0.9117 | 0.9381 | 0.9393 | 0.9338 | 0.9171 |
| `pfet_01v8_w092_nf1` | 0.9006 | 0.9360 | 0.9407 | 0.9376 | 0.9248 |
| `pfet_01v8_w100_nf1` | 0.9307 | 0.9489 | 0.9495 | 0.9446 | 0.9302 |
| `pfet_01v8_w200_nf2` | 0.8720 | 0.9377 | 0.9422 | 0.9377 | 0.9230 |
| `pfet_01v8_hvt_w042_nf1` | 0.9270 | 0.9538 | 0.9612 | 0.9636 | 0.9647 |
| `pfet_01v8_hvt_w110_nf2` | 0.9376 | 0.9559 | 0.9579 | 0.9548 | 0.9442 |
| `nfet_01v8_lvt_w042_nf1` | 0.9281 | 0.9483 | 0.9541 | 0.9555 | 0.9560 |
| `nfet_01v8_lvt_w200_nf4` | 0.8833 | 0.9238 | 0.9304 | 0.9225 | 0.9012 |
| `pfet_01v8_lvt_w042_nf1` | 0.9299 | 0.9558 | 0.9630 | 0.9652 | 0.9663 |
| `pfet_01v8_lvt_w200_nf2` | 0.9070 | 0.9570 | 0.9599 | 0.9566 | 0.9458 |
| least | 0.8720 | 0.9238 | 0.9304 | 0.9225 | 0.9012 |

- Past three columns the wider devices lose. The extracted resistance from the source pin of
  `pfet_01v8` at w = 0.92 um is 357, 203 and 262 ohm with one, three and six columns (the study of
  2026-12-21). A hand sum of the six-column case (twelve p+ licons in parallel, 49 ohm, and the
  diffusion from the gate to the nearest column, about 30 ohm) gives about 79 ohm, so Magic's
  network charges the diffusion out to the far columns. We did not run a second extractor.
- The narrow devices still gain a little past three, but no count brings the std pfets from
  0.69 um or the wide nfets to 0.95 at ff_cold; `pfet_01v8` at 1.00 um comes nearest, 0.9495 at
  three columns.
- Not tried: a source and drain wider than the channel (a dogbone), which holds more licon rows
  at the same distance from the gate; it needs its own diffusion-jog rules against the gate
  endcap.

## Open

- `jv_pcells:spec:fet_ion`: measured above; the limit stands.
- The ring, the tap and the via stack have no LVS of signoff's. The extraction test checks that
  Magic extracts no device from them and finds each pin.
