# Inverter, buffer and clock families

All 19 cells are painted by one painter, `us::stages` (us/paint.tcl), from a
list of inverting stages `{nf wn wp}` per cell (`us::<fn>_defaults` in
us/cells.tcl): nf fingers of an NMOS wn wide and a PMOS wp wide, L = 0.15.

| function | stages {nf wn wp} per drive |
|---|---|
| inv 1/2/4/8/12/16 | {X 0.74 1.12} |
| clkinv 2/4/8 | {X 0.42 1.12} |
| buf 1 / 2 | {1 0.42 0.64} {1 or 2 0.74 1.12} |
| buf 4 / 8 / 16 | {X/4 0.74 1.12} {X 0.74 1.12} |
| clkbuf 1 / 2 | {1 0.42 0.86} {1 or 2 0.55 1.12} |
| clkbuf 4 / 8 / 16 | {X/4 0.55 1.12} {X 0.55 1.12} |

## How a stage is drawn

- One diffusion strip per device and stage; fingers share diffusion, contact
  columns alternate source (to the rail) and drain. Stages of a buffer sit on
  their own strips 0.27 apart (diff/tap.3).
- All gates of a stage hang on one poly strap in the lower half of the band
  between ndiff and pdiff. Every source column carries a polycont under an li1
  pad there: the source li1 is interrupted in that band, so the pads never meet
  a drain, and the gate strap is fed from every source column, not only from
  one end (inv_16's strap is 7 µm long).
- Drains of a stage with more than one drain column are joined by an li1 strap
  in the upper half of the band; PMOS source contacts start above it (li.3,
  li.5), which costs one contact of three per PMOS source column.
- A stage's output reaches the next stage's first pad by an li1 bridge along
  the pad row (buf_8's inner node is this bridge; the damage test cuts it).
- No row cell is wider than the gap between taps (29.28 µm); body ties come from the
  tap cells (docs/template.md), none of the cells carries its own.

## Sizing rationale

- Logic cells keep the kit's finger widths (NMOS 0.74, PMOS 1.12, ratio 1.51):
  the pull-up is then the slower edge (inv_1 at tt, 5 × inv_1 load: tplh 98.6
  ps, tphl 64.1 ps).
- Clock cells need equal rise and fall so that the tree's duty cycle and skew
  do not drift with depth. clkinv cuts the NMOS finger to the minimum 0.42
  (wp/wn = 2.67); clkbuf's output stage uses 0.55 (wp/wn = 2.04) and its first
  stage 0.42/0.86. At tt, five inv_1 loads, 0.1 ns input transition
  (reports/family_vs_kit.txt): tplh/tphl = 1.00 (clkinv_2, _4) and 0.99
  (clkinv_8), output transitions rise/fall 1.24-1.26; clkbuf_8 tplh/tphl 0.88,
  transitions 1.11; clkbuf_16 0.88 and 1.07. The kit reaches 0.87-1.08 and
  0.95-1.32. Fully equal transitions in clkinv would need wp/wn near 3.5, i.e.
  a second PMOS finger per NMOS finger, which costs area.
- Buffers: first stage about a quarter of the second (stage ratio ~4, the
  delay-optimal fanout of a two-stage chain), never below the minimum width.

Pictures of every layout: `build/png/<cell>.png` (made by `make`).
The measurements beside the kit: [reports/family_vs_kit.txt](../reports/family_vs_kit.txt).
