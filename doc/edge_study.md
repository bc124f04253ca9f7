# Edge study of the sky130hs cells

Written by `rules/edge_study.py` from `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds` (390 cells); do not edit. `make edge-study` writes it again under `build/edge_study/`.

For every layer, the study takes the pieces of each platform cell that lie within the layer's spacing rule of an edge: the left and right sides, where cells of one row meet, and the bottom and top, where facing rows meet. A piece's distance is from the edge into the cell, negative past it. The pieces are in `doc/edge_study.csv`.

## Pieces at the sides

| layer | cells | lowest start | highest end | nearest the side |
|-------|-------|--------------|-------------|------------------|
| npc | 376 | 0.135 (conb_1) | 3.195 (conb_1) | 0.000 (a2111o_1) |
| nsdm | 390 | -0.190 (a2111o_1) | 3.140 (tap_1) | 0.000 (a2111o_1) |
| psdm | 390 | 0.190 (tap_1) | 3.520 (a2111o_1) | 0.000 (a2111o_1) |
| nwell | 390 | 1.470 (mux2_4) | 3.520 (a2111o_1) | -0.190 (a2111o_1) |
| lvtn | 375 | 0.190 (a2111o_1) | 1.500 (a21bo_1) | 0.190 (a2111o_1) |
| hvtp | 0 | | | |
| poly | 140 | 0.155 (conb_1) | 3.175 (conb_1) | 0.105 (a2111o_2) |
| diff | 369 | 0.190 (xor2_2) | 3.195 (dfrbp_2) | 0.135 (a222o_1) |
| tap | 6 | 0.320 (tap_1) | 3.010 (tap_1) | 0.155 (tap_1) |
| li1 | 390 | -0.085 (a2111o_1) | 3.415 (a2111o_1) | 0.000 (a2111o_1) |
| licon1 | 6 | 0.440 (tap_1) | 2.890 (tap_1) | 0.155 (tap_1) |
| mcon | 390 | -0.085 (a2111o_1) | 3.415 (a2111o_1) | 0.155 (a2111o_1) |
| met1 | 390 | -0.245 (a2111o_1) | 3.575 (a2111o_1) | 0.000 (a2111o_1) |

## Pieces at the ends

Rows run across the cell, as rails, wells and implants do, and rail contacts sit on every site; the last column is the nearest other piece.

| layer | cells | least distance of a row piece | nearest other piece |
|-------|-------|-------------------------------|---------------------|
| npc | 66 | 0.135 (conb_1) | 0.155 (a211o_4, bottom) |
| nsdm | 390 | -0.190 (a2111o_1) |  |
| psdm | 390 | -0.190 (a2111o_1) |  |
| nwell | 390 | -0.190 (a2111o_1) |  |
| lvtn | 375 | 0.190 (a2111o_1) | 0.190 (clkdlyinv3sd2_1, bottom) |
| hvtp | 0 |  |  |
| poly | 100 |  | 0.105 (and2_4, bottom) |
| diff | 101 |  | 0.135 (dfbbn_1, top) |
| tap | 0 |  |  |
| li1 | 390 | -0.085 (a2111o_1) |  |
| licon1 | 0 |  |  |
| mcon | 390 | -0.085 (a2111o_1) |  |
| met1 | 390 | -0.245 (a2111o_1) |  |

## The template's side bands against the study

A band is a piece that a jv cell draws to a side. It must overlap each platform piece of its layer by the width rule or clear it by the spacing rule, and clear the layers that the rules space it from. The inset is how far a jv shape outside the bands keeps from a side, and the bottom and top insets how far one that does not cross those edges keeps from them, since a facing row meets a cell edge to edge; each must be at least what the nearest platform piece at that edge needs.

| layer | bands (y, um) | faults | inset | needed, set by | bottom | needed, set by | top | needed, set by |
|-------|---------------|--------|-------|----------------|--------|----------------|-----|----------------|
| npc | none | 0 | 0.270 | 0.270, a2111o_1 npc left | 0.135 | 0.135, conb_1 npc bottom | 0.135 | 0.135, conb_1 npc top |
| nsdm | -0.190 to 1.660, -0.190 to 0.190, 2.040 to 3.140 | 0 | 0.380 | 0.380, decap_4 nsdm left | 0.570 | 0.570, a2111o_1 nsdm bottom | 0.190 | 0.190, a2111o_1 psdm top |
| psdm | 1.660 to 3.520, 0.190 to 1.225, 3.140 to 3.520 | 0 | 0.380 | 0.380, a2111o_2 psdm right | 0.190 | 0.190, a2111o_1 nsdm bottom | 0.570 | 0.570, a2111o_1 psdm top |
| nwell | 1.660 to 3.520 | 0 | 0.635 | 0.635, fa_2 nwell left | 0.000 | 0.000 | 1.460 | 1.460, a2111o_1 nwell top |
| lvtn | none | 0 | 0.190 | 0.190, a2111o_1 lvtn left | 0.190 | 0.190, a2111o_1 lvtn bottom | 0.000 | 0.000 |
| hvtp | none | 0 | 0.190 | 0.190, a2111o_1 lvtn left | 0.190 | 0.190, a2111o_1 lvtn bottom | 0.000 | 0.000 |
| poly | none | 0 | 0.105 | 0.105, a2111o_2 poly right | 0.105 | 0.105, and2_4 poly bottom | 0.105 | 0.105, dfbbp_1 poly top |
| diff | none | 0 | 0.135 | 0.135, a222o_1 diff left | 0.135 | 0.135, dfrtp_2 diff bottom | 0.135 | 0.135, dfbbn_1 diff top |
| tap | none | 0 | 0.135 | 0.135, a222o_1 diff left | 0.135 | 0.135, dfrtp_2 diff bottom | 0.135 | 0.135, dfbbn_1 diff top |
| li1 | -0.085 to 0.085, 3.245 to 3.415 | 0 | 0.085 | 0.085, a211o_1 li1 left | 0.255 | 0.255, a2111o_1 li1 bottom | 0.255 | 0.255, a2111o_1 li1 top |
| licon1 | none | 0 | 0.015 | 0.015, tap_1 licon1 left | 0.000 | 0.000 | 0.000 | 0.000 |
| mcon | none | 0 | 0.035 | 0.035, a2111o_1 mcon left | 0.275 | 0.275, a2111o_1 mcon bottom | 0.275 | 0.275, a2111o_1 mcon top |
| met1 | -0.240 to 0.240, 3.090 to 3.570 | 0 | 0.140 | 0.140, a2111o_1 met1 left | 0.385 | 0.385, a2111o_1 met1 bottom | 0.385 | 0.385, a2111o_1 met1 top |

## Nearest platform cells of each band edge

| layer | band edge (um) | nearest piece end below | nearest piece end above |
|-------|----------------|-------------------------|-------------------------|
| nsdm | -0.190 | none | 0.190 (tap_1) |
| nsdm | 1.660 | 1.655 (decap_4) | 2.040 (tap_1) |
| nsdm | -0.190 | none | 0.190 (tap_1) |
| nsdm | 0.190 | -0.190 (a2111o_1) | 1.655 (decap_4) |
| nsdm | 2.040 | 1.660 (a2111o_1) | 3.140 (tap_1) |
| nsdm | 3.140 | 2.040 (tap_1) | none |
| psdm | 1.660 | 1.655 (decap_4) | 1.680 (a32o_2) |
| psdm | 3.520 | 3.140 (conb_1) | none |
| psdm | 0.190 | none | 1.275 (tap_1) |
| psdm | 1.225 | 0.190 (tap_1) | 1.275 (tap_1) |
| psdm | 3.140 | 3.105 (einvp_1) | 3.520 (a2111o_1) |
| psdm | 3.520 | 3.140 (conb_1) | none |
| nwell | 1.660 | 1.645 (fahcon_1) | 3.520 (a2111o_1) |
| nwell | 3.520 | 1.660 (a2111o_1) | none |
| li1 | -0.085 | none | 0.085 (a2111o_1) |
| li1 | 0.085 | -0.085 (a2111o_1) | 0.255 (a211o_1) |
| li1 | 3.245 | 3.075 (a2111oi_4) | 3.415 (a2111o_1) |
| li1 | 3.415 | 3.245 (a2111o_1) | none |
| met1 | -0.240 | -0.245 (a2111o_1) | 0.245 (a2111o_1) |
| met1 | 0.240 | -0.245 (a2111o_1) | 0.245 (a2111o_1) |
| met1 | 3.090 | 3.085 (a2111o_1) | 3.575 (a2111o_1) |
| met1 | 3.570 | 3.085 (a2111o_1) | 3.575 (a2111o_1) |

## Verdict

Every band and inset of `[template.side]` holds against every platform piece.
