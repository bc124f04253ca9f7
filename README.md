# Jevra

Jevra is a library of XOR-family standard cells for the 3.33 um rows of the sky130hs platform:
XOR, XNOR, parity and compare cells in two threshold flavours on one footprint, with rise and
fall delays that match. Every cell is generated from source by our C++17 PCells, characterised
with our own ngspice runs, and proven in a placed and routed block. The plan and its
specification are in the Jevra architecture; what is built and what is still open is listed in
`signoff/pending`.

Built so far:

| cell | function | sites | area (um2) |
|------|----------|-------|------------|
| `jv_xor2_1` | Y = A ^ B, 12 transistors, pins drive gates only | 8 | 12.787 |
| `jv_xor2l_1` | the twin of `jv_xor2_1` with `pfet_01v8_hvt`, on the same footprint; drawn, signed off with S3 | 8 | 12.787 |
| `jv_tap_1` | well and substrate ties of the row | 1 | 1.598 |

`jv-place` places a cell and its twin as one z3 problem and proves the width least: sat at 8
sites and unsat at 7 for `jv_xor2_1`. At that width it keeps the estimated wiring capacitance of
the nets of the slowest arc least: `a_inv`, `a_buf`, `mux` and `Y` span 20 columns at least, and
within them their estimate is 5,116 aF and 5,115 aF is unsat; over every 8-site placement it is
not shown least ("The placer, jv-place"). The build answers at the figures that `make
place-search` found and never searches.

Every jv cell abuts every sky130hs cell: what a cell may draw at its edges comes from a study of
the platform's GDS ("Edge study of the sky130hs cells"), and `jv-cell` refuses anything else.
They are drawn beside the PCells of S1 (a fingered FET for five devices, a tap, a guard ring and
an li1-met1-met2 via stack), whose sweep of 19 instances has a sign-off of its own ("The PCell
sweep"). The cells are proven in `jv_rows`, a placed and routed block of 31 `jv_xor2_1` and 12 `jv_tap_1` on
the sky130hs platform ("jv_rows, the rows block").

## Set-up

```
make          # the C++ core, the placements, every cell's GDS, LEF and .mag view, and the PCell sweep, under build/
make place    # place each footprint set with jv-place into build/place at its committed figures (part of make)
make place-search  # search each set's least width, columns and estimate; prints the figures to commit
make balance  # each member's schematic balance bench on its drawn diffusion (build/diffusion, written by make)
make lib      # extract each cell and characterise it at three corners: Liberty and Verilog
make char-bench      # jv_xor2_1 by the new and the old characterisation method, every entry compared
make char-reference  # every cell by the old method (5 ps step ceiling), into build/reference
make compare  # jv_xor2_1 beside the kit's hd cell and the platform's hs cells on our bench (not in CI)
make block    # place and route jv_rows with OpenROAD-flow-scripts ($FLOW_HOME) into build/jv_rows
make test     # ctest, pytest, and signoff run on signoff/jv_cells.toml and signoff/jv_pcells.toml; jv_xor2_1's
              # slowest arc in lib/ at 0.1 ns and 10 fF held within 3 % of the sign-off's bench (compare.speed);
              # the placer's estimate of each objective net within 1.5 times Magic's C-only extraction (compare.wiring)
```

`make lib` also runs the four grid corners of every arc at `ss_100C_1v60` a second time by the
old method, a 5 ps ceiling on the step, and fails if the new method misses the bounds of
"Characterisation of the jv cells" there.

After a change to a cell or to `char/`, `make lef-commit lib-commit` copies the new views into
`lef/`, `lib/` and `cells/`; the sign-off's `rebuilt` check holds the committed views to the ones
just built. `.ci/run` installs what these need, runs `make`, `make lib` and `make block`, and
calls `make test`. The Debian packages are `cmake`, `g++`, `make`, `pkg-config`, `libboost-dev`
(Boost.Polygon), `libtomlplusplus-dev` (toml++), `libz3-dev` (for the placer) and `time` (for
the flow); the PyPI packages are in `requirements.txt`. Every package the architecture names is
served under its own name, so none stands in for another. The tools come with the machine:
Magic, netgen, KLayout, ngspice, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
the sky130A kit under `$PDK_ROOT`.

## Sign-off

`signoff` is a tool the project needs: it judges what we build and builds nothing. Its last line
is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on the pending list, `signoff/pending`, which CI prints. No
release is made while that list holds a row.

```
signoff run signoff/jv_cells.toml                  # the cells: drawn checks, models, spec, faults
signoff run signoff/jv_pcells.toml                 # the PCell sweep: drc, lvs, and the Ion row
signoff run signoff/jv_cells.toml --only drc,lvs   # while working
```

The locked limits come from `../shared/lock` (`rsync -rl --exclude pending ../shared/lock/ .`);
`signoff run` compares our copies with it.

## Layout of the repository

| path | what |
|------|------|
| `rules/sky130hs.toml` | the template and the kit's rules by name; every number a generator draws with, the side bands too, and the wiring capacitance of the kit's Magic style that the placer estimates with |
| `rules/edge_study.py` | the edge study of the platform's cells (`make edge-study`), which judges the side bands and picks the hs cells that the sign-off abuts |
| `src/`, `include/jevra/`, `apps/` | the C++ core (geometry, GDS and LEF writers, PCells, the placement vocabulary and its checks, cell assembly, the z3 model), `jv-place`, `jv-cell` and `jv-pcell` |
| `pcell/` | the PCell sweep (`instances.toml`), its schematic writer, the Ion bench writer and the contact study |
| `cells/<cell>/` | schematic with sizes and Verilog model (written by `char/`); the tap's own figures |
| `magic/` | `gds2mag.tcl`, which writes the .mag view, and `extract.tcl` for the PCell extraction test |
| `char/` | the characteriser (`python -m char`): ngspice on the extracted netlists, Liberty and Verilog; the old method kept as its reference (`--method reference`) and the bench of the two (`python -m char.bench`) |
| `compare/` | the comparison with the kit's cells (`make compare`), on char's public functions: our Magic extraction of the hs cells (`python -m compare.extract`), their gates by flavour (`compare.gates`), a Liberty reader, and the tables beside the hd cell (`compare.hd`) and the hs cells (`compare.hs`); the slowest arc in a Liberty held to the bench's figure in a sign-off report (`compare.speed`, in `make test`); the placer's estimate of each net's wiring held to Magic's C-only extraction (`compare.wiring`, in `make test`) |
| `benches/` | ngspice benches; `balance_schematic.sp` and `balance_schematic_twin.sp` run before layout and, by `make balance`, on the drawn diffusion; `balance.sp` and `pcell_ion.sp` in the sign-off; `reference/` holds the lesson's tables |
| `lef/` | committed LEF, written by `jv-cell` and held equal to the build by `[[rebuilt]]` |
| `lib/` | committed Liberty at `tt_025C_1v80`, `tt_100C_1v80` and `ss_100C_1v60`, written by `char/` |
| `block/` | `jv_rows`: its netlist writer, flow configuration, tap script and database check |
| `signoff/` | configurations, locked limits, the pending list |
| `tests/` | ctest (`tests/cpp`), pytest (`tests/py`), inputs we wrote (`tests/cases`), fault patches (`tests/faults`) |
| `doc/` | design notes, the review table and reports |

GDS, .mag, extraction output, waveforms, .def, .spef and logs stay in `build/`, which git ignores.
