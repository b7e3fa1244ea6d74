# The hs333 template

All figures live in one place, `us/template.tcl`; the painter, the view writers
and the checks read them from there. Microns, on Magic's 5 nm grid. Rule names
are those of the kit's Magic deck (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`).

## Row and site

| figure | value |
|---|---|
| SITE | `us_hs333_site`, CLASS CORE, SYMMETRY Y, 0.48 × 3.33 |
| cell width | whole sites; the boundary is Magic's FIXED_BBOX (prBoundary in GDS) |
| met1 rails | 0.48 wide, centred on the cell edges: VGND y = −0.24…0.24, VPWR y = 3.09…3.57; shared by abutting rows (odd rows are mirrored) |
| li1 rails | 0.17 wide on the same centre lines, one mcon per site at x = 0.24 + 0.48k |
| li1 tracks | vertical, x = 0.24 + 0.48k (pitch 0.48); every signal pin is an li1 strip that crosses a track |
| met1 tracks | horizontal, y = 0.185 + 0.37k (pitch 0.37) |
| met2…met5 tracks | 0.48/0.48, 0.74/0.74, 0.96/0.96, 3.33/3.33 (offset/pitch) |

## Vertical plan (drawn for inv_1, 2 sites; dimensions in µm)

```
 y
 3.57 ┬───────────────────── met1 VPWR rail top / nwell top (3.33 + 0.24) ─────────
 3.415│ li1 rail top
 3.33 ┼═════════════════════ row edge, VPWR centre line ═══════════════════════════
 3.245│ li1 rail bottom
 3.015│                      N+ tap top (tap cell only; its implant then ends
 2.605│                      N+ tap bottom   0.19 below the rail, see Implants)
 2.92 │   pdiff top  (p_bot + Wp, Wp ≤ 1.12)
 1.80 │   pdiff bottom (p_bot): 0.22 inside the nwell (≥ 0.18, nwell.5)
 1.58 ┼───────────────────── nwell bottom edge (nwell_y0) ─────────────────────────
 1.58 │   gate strap / polycont pad top
 1.25 │   gate pad bottom; polycont 1.33…1.50 (0.19 from ndiff, licon.14)
 1.14 │   ndiff top (n_top): 0.44 below the nwell (≥ 0.34)
 0.40 │   ndiff bottom (n_top − Wn, Wn ≤ 0.74)
 0.725│                      P+ tap top (tap cell only)
 0.315│                      P+ tap bottom
 0.245│ pwell strip top (VNB label)
 0.00 ┼═════════════════════ row edge, VGND centre line ═══════════════════════════
−0.24 ┴───────────────────── met1 VGND rail bottom ────────────────────────────────
```

Horizontally: every diffusion is at least 0.135 inside the cell edge, so two
abutting cells keep the 0.27 diffusion spacing (diff/tap.3); the nwell overhangs
each side by 0.19 so a 0.48 µm tap cell encloses its N+ tap by 0.18 (nwell.5)
and the wells of neighbours merge. The bounding box is symmetric about the row
centre (−0.24 … 3.57), which Magic's `upsidedown` needs to mirror a row in place.

## Implants

Magic derives nsdm and psdm from the diffusion types (0.125 around ndiff,
pdiff, N+ and P+ taps) and npc from the poly contacts (0.1 around). Left to
that, the implants of two abutting cells stop 0.01 short of the shared edge
and leave a 0.02 gap; Magic mends such gaps in the parent cell when it writes
an arrangement, but a placed block is merged from each cell's GDS as it is and
the kit's KLayout deck then reports nsdm.1/psdm.1/npc.2 at every such edge
(seen in the first routed block). So every cell carries Magic mask hints
(`MASKHINTS_NSDM/PSDM/NPC`, painted by `us::implant_bands` / `us::npc_band`)
that stretch each band over the whole cell width:

| band | y (logic cells) |
|---|---|
| nsdm | NMOS diffusion − 0.125 … n_top + 0.125 (0.275 … 1.265 for full-width fingers) |
| psdm | p_bot − 0.125 … PMOS top + 0.125 (1.675 … 3.045) |
| npc  | 1.23 … 1.60 (the pad row of polycont cuts) |
| tap nsdm | 2.48 … 3.14 |
| tap psdm | 0.19 … 0.85 |

Bands of abutting cells meet at the edge; a fill cell (no implant, at least
0.48 wide) leaves a gap of ≥ 0.48, above the 0.38 spacing. The taps' bands
stop 0.19 from the rail, half the 0.38 spacing, so taps of mirrored rows
never leave a gap or touch at a corner. The sign-off checks this as a block
sees it: the KLayout deck runs on arrangements with Magic's parent-cell
shapes removed (tests/strip_top.py), with cells also mirrored left to right.

## Tap spacing

The kit's latch-up rules LU.2 ("N-diff distance to P-tap must be < 15.0um") and
LU.3 ("P-diff distance to N-tap must be < 15.0um") bound every diffusion to
15 µm from a tap. Row cells carry no taps, so taps must stand at most 2 × 15 µm
apart less a margin: **a tap cell at least every 29.76 µm (62 sites, tap to
tap)** in every row. Between two taps lie 61 sites (29.28 µm), exactly the
widest storage cell (cpser_1); every diffusion of a cell is 0.135 µm inside its
edge and the tap's diffusion 0.135 µm inside the tap cell, so the farthest
diffusion is 29.28 / 2 + 0.135 = 14.775 µm from a tap's diffusion. (Until the
block held flip-flops the pitch was 28.8 µm, which leaves 28.32 µm between taps:
no room for cpser_1, and the flow's detailed placement failed on it.)

## Tap columns and the power grid

The platform (`flow/platform/us_hs333`) places the taps in **columns**: the
same x in every row, one column every 29.76 µm from the core's left edge, and
one more at the right edge when the last gap would leave a diffusion farther
than half a gap from a tap (`tap_columns.tcl`; OpenROAD's `tapcell` only
knows the checkerboard). The PDN (`pdn.tcl`) stands one met4 strap on each
column, as wide as the tap (`strap_w`, 0.48 µm), VDD and VSS on alternate
columns, and joins it to the met1 rails with a met1-met4 via stack on every
rail of its net. The block's supply pins are those met4 straps: a strap one
tap wide cannot take a via4 (0.8 µm cut), so there is no met5.

Why: the PDN checks its stacks for overlaps only, not for spacing, and the
flip-flops route inside on met2/met3. A stack over a tap has only the tap
(li1/met1) beside it. Its widest landings, as pdngen writes them, are the
via3 landing on met3 (0.38 µm across the strap) and the via2 landing on met2
(0.28 µm, taken as 0.37 to cover either orientation); centred on the tap they
stay 0.05 / 0.055 µm inside it. So every cell keeps met3 0.25 µm and met2
0.085 µm from its left and right edges (met3.2 0.30 and met2.2 0.14 less that
margin; `us::fl::side_band` in `us/flop.tcl`, enforced by the flip-flop
router). Row cells use li1 and met1 only. With the kit's strap pattern (1.6 µm
met4 every 27.14 µm wherever it falls) the block with flip-flops had 434
Magic DRC errors, a met3 short among them.

## Devices

`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` (standard Vt), L = 0.15.
The kit's hs cells use the low-Vt NMOS (`nfet_01v8_lvt`); standard Vt keeps the
leakage lower and needs no lvtn layer to line up across cell edges. The cost is
a slower pull-down (inv_1 tphl 64 ps at tt with five inv_1 loads); an lvt
variant is a template option for the drive families.

## Body pins

Row cells carry VPWR, VGND (met1 rails), VPB (nwell) and VNB (a pwell strip
label over the VGND rail), as the kit names them, and no taps. The tap cell
ties nwell to VPWR and the substrate to VGND; the sign-off's tie LVS proves it
by extracting a flattened two-row array in which the bodies reach the rails
only through the taps.

## Macro figures (`macro` in the template)

The regbank generator (`us/macro.tcl`) reads these; rule values it needs
beyond the flip-flop router's are in `us::mc::rule`, each with its rule name.

| figure | value | why |
|---|---|---|
| margin_sites | 1 | a site each side: the cells' nwell overhangs their edge by 0.19 µm and must stay inside the macro |
| channel_sites | 8 (9 when the column would be odd) | fill left of each column's tap: the router's met2 way down to the pins; the column pitch is kept an even number of sites so the middle of two columns (a branch point of the root tree) is on the site grid |
| root_drive, col_drive | 4, 4 | clkbuf drives: the root drives 8 column buffers and ~400 µm of met3; a column buffer 8 flip-flops (15.5 fF of CLK each) and ~75 µm of met4 |
| tree_step | 0.96 | each level of a column's tree stands one met4 pitch right of the last, so a level's vertical keeps met4.2 from the one below |
| slot0 | 0.34 | height in the clock row of the column buffers' met3/via3 landing (0.38 tall, met3.2/2 from the row edge) |
| track_pitch | 0.66 | the root tree's met3 tracks: a via2 landing (0.33) plus met3.2, so two branches of one jog never come closer than met3.2 |
| pin_len | 0.56 | met2 pins 0.14 wide (met2.1) reach met2.6's 0.0676 µm² at 0.49 µm |
| pin_step | 2 | pins on every second met2 track: room beside each for the block's router |

The macro's height is its rows, the clock row and one row of margin (the
pins' band below the first rail), so it sits on the row grid; its width is
whole sites.
