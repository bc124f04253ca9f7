# jv_rows, the rows block

jv_rows is the combinational core of cmp16 built from jv cells alone, placed and routed on the
sky130hs platform with `jv_tap_1` and the platform's fill cells. The cells' sign-off reads it in
its `routed` check, which needs a schematic for every master, and the platform ships no hs SPICE
(Design review of the Jevra architecture, DR1). With the cells built so far the core is the
parity tree, par = XOR of the 32 bits of a and b: 31 `jv_xor2_1` in five levels. eq and gt join
as `jv_eq2_1` and `jv_gt_1` land, and the twins with S3; until then the block stays on the
pending list.

| port | direction | width |
|------|-----------|-------|
| a | input | 16 |
| b | input | 16 |
| par | output | 1 |

## Flow

`make block` writes the netlist (`block/rows/netlist.py`) and runs OpenROAD-flow-scripts with
`block/rows/config.mk` into `build/jv_rows`. Then `block/rows/check.py` reads the final database.

- Synthesis is skipped (`SYNTH_NETLIST_FILES`), so nothing maps the core onto platform cells.
  Every hs cell but the four fill cells is in `DONT_USE_CELLS` as well.
- `TAPCELL_TCL` is our own script, which names `jv_tap_1`, because the platform's `config.mk` sets
  `TAP_CELL_NAME` to its own tap after ours (DR3). Taps go in the platform's checkerboard, 14 um
  apart.
- No jv cell is a buffer, so the flow's buffer steps cannot run. We turn off port buffering, tie
  repair, timing-driven placement and repair after CTS and routing, and a hook
  (`block/rows/no_buffers.tcl`) leaves out `repair_design` and `clock_tree_synthesis`, for which
  the flow has no switch. Each says so in the flow's log.
- The platform's KLayout technology names its routing layers with tags that KLayout 0.30 no
  longer reads. The merged GDS then carried every routed shape on layers 1/0 to 12/0, which no
  sky130 deck knows. We write a copy of the technology with the sky130hd platform's LEF/DEF reader
  section (the same kit layer map) into `build/jv_rows` and pass it as `KLAYOUT_TECH_FILE`
  (`block/hs_lyt.py`).
- A virtual clock of 2.0 ns, with 0.2 ns at the inputs and outputs, bounds the paths to par.

## The check of the database

`block/rows/check.py` holds the final database to the rows block's rules:
- it holds only the jv cells of `[library] cells` in the cells' sign-off configuration,
  `jv_tap_1` and hs fill;
- it holds `jv_tap_1` and no `sky130_fd_sc_hs__tapvpwrvgnd_1`;
- every point of every other cell lies within 15 um of a `jv_tap_1`. Each well counts its own
  row's taps and those of the row that shares that well: in the checkerboard a row has one tap
  every 28 um, and the rows above and below fill the gaps.

A block that breaks a rule fails `make block`, and one that cannot be read fails too. The tests
(`tests/py/test_rows_check.py`) run it on the routed block and on copies with an hs inverter
added, a kit tap swapped in or added, and every jv tap removed.

## Figures

From the block stage of `.ci/run` on a clean clone of 7099681 (OpenROAD 26Q2, `OR_SEED = 1`,
`NUM_CORES = 2`, `taskset -c 0,1`, 2026-12-21), with `jv_xor2_1` as re-sized that day, and the
`signoff run signoff/jv_cells.toml` of the same run (signoff 1.6c):

| figure | value |
|--------|-------|
| die | 40.35 x 40.35 um (1628.1 um2) |
| core | 1182.8 um2 in 10 rows |
| cells | 31 `jv_xor2_1` (396.4 um2), 12 `jv_tap_1` (19.2 um2), 105 fill (767.2 um2) |
| utilisation | 35.1 % |
| worst tap reach | 13.44 um in the cell's wells; 27.36 um if a row counted its own taps only |
| nets routed | 63 |
| wire length | 440 um: met1 86, met2 299, met3 55 |
| router's DRC | 0 violations after the fourth iteration (16, 8 and 9 before) |
| worst setup slack | 0.54 ns at the 2.0 ns virtual clock |
| `routed` check | uses both row cells as now drawn; Magic and KLayout DRC clean; LVS 372 devices match |
| run time | 165 s for the block stage on 2 cores |

- The tap reach is `block/rows/check.py`'s own measure (`tap_reach`), read from the same
  database; the check holds it to 15 um.

## What the block found

- The router found no access point on pin A of `jv_xor2_1` (DRT-0073). A mcon on the old pad needs
  its met1 pad 0.135 um from the `a_inv` met1 in column 12, under the 0.14 um rule. Pin A's li1 now
  runs on into column 14. The cell's Liberty was made again (pin A: 2.076 to 2.102 fF at tt 25 C).
- With the platform's own KLayout technology, the routed check's DRC items passed a GDS whose
  routing lay on unknown layers; its LVS item failed it (259 nets in the layout against 189).
