# Storage cells: reconstruction of the thesis flip-flops (pre-layout)

Three positive-edge D flip-flops for issue 6, ports `CLK D Q VGND VPWR VPB VNB`:

| cell | what | devices (instances) | fingers |
|---|---|---|---|
| `us_hs333__dice_tspc_1` | TSPC DICE flip-flop, thesis 3.1.1 (Table 4.1: 22 transistors) | 22 | 31 |
| `us_hs333__cpser_1` | clocked-precharge SER flip-flop, thesis 3.1.2 (Table 4.1: 23) | **26** (23 + 3, see below) | 27 |
| `us_hs333__msdff_1` | plain transmission-gate master-slave DFF, reference (Table 4.1 MS DFF: 22) | 22 | 22 |

Source: R. Islam, M.A.Sc. thesis, Concordia 2011 (`/work/shared/seeds/000_13cd83e3ca421d95.txt`,
sections 1.4.2, 3.1.1, 3.1.2, 4.1, 4.2, 4.4). Its figures did not survive, so every
schematic below is a reading of the prose; where the prose names a transistor, the
schematic device carries that M-number, all other numbers are ours.

All devices are `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 µm, widths on the
0.005 µm grid, 0.42 ≤ W ≤ 0.74 (NMOS) / 1.12 (PMOS) per finger. A device wider than one
finger is one schematic instance with `mult=k` (netlist `m=k`), to be drawn as k parallel
fingers of the stated W; the "devices" count above counts instances, "fingers" counts
the fingers the layout has to place.

Schematics: `cells/<cell>/us_hs333__<cell>.sch` (+ `.sym`), lab_pin on every device pin.
Netlisted with
`xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set lvs_netlist 1; set top_subckt 1' -o DIR -N x.spice file.sch`;
the device counts above are the `XM` lines of those netlists.

## Benches and how the numbers were made

`tests/benches/ff_func.py` (driver, ngspice shared library, models loaded once per run) and
`tests/benches/ff_tb.sp.in` (deck). The driver netlists the schematic with the command
above, flattens the subcircuit into the deck (VPB→VPWR, VNB→VGND), and hangs five inv_1
loads on Q (pfet 1.12 / nfet 0.74, L 0.15) on their own supply, so that i(VPWR) is the
cell's current. Models: `combined/sky130.lib.spice`, tt (1.80 V, 25 °C) and ss (1.60 V,
100 °C). Scratch goes to `build/ff/`.

    python3 tests/benches/ff_func.py CELL tt|ss [--period T] [--qmax FC] [--netlist F] func margin strike

* **func**: 40 random bits (seed 6), clock period T = 2 ns (CLK low first half), D edges
  50 ps. Bit k is put on D a quarter period before rising edge k; in 21 of the 40 cycles
  a distractor pulse of the opposite value sits on D while CLK = 1 (0.6 T…0.85 T), so a
  flip-flop that is transparent during the high phase fails. Check, every cycle: from
  0.3 T after the rising edge to 0.02 T after the next one, Q stays above 0.8 VDD (bit 1)
  or below 0.2 VDD (bit 0) — i.e. Q must settle within 0.3 T (600 ps at T = 2 ns) and
  then hold through the low phase while D already carries the next bit. Clock-to-Q is
  measured on the same run (CLK 50 % to Q 50 %, data set up 0.5 ns before the edge).
* **margin**: the cell's keepers (the devices that fight a write) are widened by a factor
  k (W = k·W0 through a `.param`); write 1, 0, 1, 0 at T = 2 ns (the first write, from the
  power-up state, is not scored); a write passes if Q is
  right 0.45 T after the edge and still right after CLK fell. k is bisected to 1 %.
* **strike**: a double-exponential current I(t) = q/(τf−τr)·(e^(−t/τf) − e^(−t/τr)),
  **τr = 5 ps, τf = 50 ps**, integral q, between a storage node and ground, pulling the
  node toward the opposite rail (1→0 or 0→1 according to its value). Both stored values
  (D written at the 0.5 ns edge), both clock phases: strike at 0.9 ns (CLK = 1) or 2.1 ns
  (CLK = 0, falls at 1.9 ns), result read at 1.8 ns / 3.05 ns (before the next edge). An
  upset = Q or any storage node on the other side of VDD/2 than in the unstruck run. q is
  first tried at 100 fC (or `--qmax`); if that upsets, it is bracketed from 1 fC by
  doubling and bisected until (hi−lo) ≤ 1 % of hi; Qcrit reported = hi.

Device strength used for the write-ability ratios (ngspice, |Vgs| = |Vds| = VDD, µA):

| corner | nfet 0.42 | nfet 0.74 | pfet 0.42 | pfet 1.12 |
|---|---|---|---|---|
| tt 1.80 V 25 °C | 185 | 343 | 76 | 206 |
| ss 1.60 V 100 °C | 100 | 201 | 48 | 141 |

(a stack of two equal devices is counted as half of one; these ratios are a guide, the
margin runs are the measurement).

---

## 1. dice_tspc_1 — TSPC DICE flip-flop (22 devices)

### Reading of the prose

* **Input stage (TSPC)**: "when clk = 0, node X is precharged to the complement of the
  data while node Y is precharged to 1": stage 1 is the P-type TSPC stage (M1, M2 pull X
  up through D and CLK, M3 pulls X down with D), stage 2 the N-type stage (M4 precharges
  Y while CLK = 0; M5 (X) and M6 (CLK) discharge it when CLK = 1 and X = 1). With D = 1
  at the edge X = 0 and Y stays 1; with D = 0, X = 1 and Y falls — as the text says.
* **Write stage**: "M7 and M8 are OFF" while CLK = 0 with Y = 1: M7 is the PMOS with gate
  Y that pulls X1 up ("pulls up node X1 through M7"), M8 the clocked NMOS foot of the X1
  pull-down; the second NMOS of that pull-down (our M9) has gate Y. This is the third
  TSPC stage, its output being DICE node X1.
* **DICE** (Figure 1.6(c) description: four nodes, each with one PMOS and one NMOS, each
  node's two transistors gated by its two neighbours). Stored 1 = (X0, X1, X2, X3) =
  (1, 0, 1, 0). Named roles fix the orientation: M17 "driven by node X0" must be
  overpowered when X3 is pulled up, so M17 is X3's NMOS with gate X0; "X3 is also pulled
  up through M18 and M16" makes M16 X3's PMOS (gate X2); M11 (minimum, like M17) is the
  matching keeper on X1 (NMOS, gate X2); M13 and M15, "slightly larger … to make the
  writing faster", are the NMOS of X0 (gate X1) and X2 (gate X3), which must discharge
  when a 0 is written. The remaining PMOS (M10: X1, gate X0; M12: X0, gate X3; M14: X2,
  gate X1) follow from the ring. M10/M12/M14 numbering is ours.
* **Equalizer M18**: it must conduct in both write cases (it pulls X3 down when writing 1
  and up when writing 0), so its gate is CLK: an NMOS between X1 and X3 that is on while
  CLK = 1. The DICE is written "by driving both nodes X1 and X3 to the same potential".
* **Output**: C-element on X1 and X3 ("since nodes X1 and X3 are both 0, Q is pulled up"),
  two series PMOS and two series NMOS. The late input X3 sits next to the rails.

Count: 3 + 3 + 3 (TSPC) + 8 (DICE) + 1 (M18) + 4 (C-element) = **22**, as Table 4.1; the laid-out
cell has **23** (M23, below).

### Devices

| device | type | W (µm) × fingers | D / G / S | role | thesis |
|---|---|---|---|---|---|
| M1 | pfet | 1 × 1 | n1 / D / VPWR | stage 1 pull-up, data (series with M2) | - |
| M2 | pfet | 1 × 1 | X / CLK / n1 | stage 1 pull-up, clock: X = !D while CLK=0 | - |
| M3 | nfet | 0.42 × 1 | X / D / VGND | stage 1 pull-down, data | - |
| M4 | pfet | 1.12 × 1 | Y / CLK / VPWR | stage 2 precharge of Y while CLK=0 | - |
| M5 | nfet | 0.74 × 2 | Y / X / n2 | stage 2 evaluate, X (2 fingers since layout: hold time at ss, see below) | - |
| M6 | nfet | 0.74 × 2 | n2 / CLK / VGND | stage 2 evaluate, clock (2 fingers since layout) | - |
| M7 | pfet | 1.12 × 3 | X1 / Y / VPWR | write 0: pulls X1 up when Y=0 | M7 |
| M8 | nfet | 0.74 × 3 | n3 / CLK / VGND | write 1: clock foot of the X1 pull-down (3 fingers since layout) | M8 |
| M9 | nfet | 0.74 × 3 | X1 / Y / n3 | write 1: pulls X1 down when Y=1, CLK=1 (3 fingers since layout) | - |
| M10 | pfet | 0.42 × 1 | X1 / X0 / VPWR | DICE: X1 pull-up (gate X0) | - |
| M11 | nfet | 0.42 × 1 | X1 / X2 / VGND | DICE: X1 pull-down (gate X2), keeper against write 0 | M11 |
| M12 | pfet | 0.42 × 1 | X0 / X3 / VPWR | DICE: X0 pull-up (gate X3) | - |
| M13 | nfet | 0.74 × 1 | X0 / X1 / VGND | DICE: X0 pull-down (gate X1) | M13 |
| M14 | pfet | 0.42 × 1 | X2 / X1 / VPWR | DICE: X2 pull-up (gate X1) | - |
| M15 | nfet | 0.74 × 1 | X2 / X3 / VGND | DICE: X2 pull-down (gate X3) | M15 |
| M16 | pfet | 0.42 × 1 | X3 / X2 / VPWR | DICE: X3 pull-up (gate X2) | M16 |
| M17 | nfet | 0.42 × 1 | X3 / X0 / VGND | DICE: X3 pull-down (gate X0), keeper against write 0 | M17 |
| M18 | nfet | 0.74 × 2 | X3 / CLK / X1 | equalizer X1-X3 while CLK=1 | M18 |
| M19 | pfet | 1.12 × 2 | n4 / X1 / VPWR | C-element pull-up, X1 | - |
| M20 | pfet | 1.12 × 2 | Q / X3 / n4 | C-element pull-up, X3 | - |
| M21 | nfet | 0.74 × 2 | Q / X1 / n5 | C-element pull-down, X1 | - |
| M22 | nfet | 0.74 × 2 | n5 / X3 / VGND | C-element pull-down, X3 (at the rail: X3 is the late input) | - |
| M23 | pfet | 1.12 × 1 | X3 / Y / VPWR | write 0 into X3 directly (added with the layout: 23 devices, see below) | - |

### Sizing and write-ability

Trap (a) confirmed: a 0 is written by pulling X1 up with PMOS M7 against NMOS keeper M11
and X3 up through the NMOS pass M18 against keeper M17; an NMOS passes a 1 only to
VDD − Vt (X3 plateaus at ≈ 0.9 V at tt, ≈ 0.78 V at ss) until X2 falls (M15, whose gate is
that weak X3) and M16 finishes the job; then Q falls through the series C-element. With
M7 at one 1.12 finger the write of 0 did not happen at all (X1 stuck at 0.33 V). The
width therefore goes into the write devices — M7 3 fingers, M18 2, the write-1 stack
M8/M9 2 fingers each, C-element 2 fingers per device — while the DICE keepers stay at
0.42 (M13/M15 0.74, "slightly larger"). M4 (Y precharge) is 1.12 because Y drives the
3-finger M7.

| write | writer | keeper | strength ratio tt | ss |
|---|---|---|---|---|
| 0 into X1 | M7 (3 × P1.12) | M11 (N0.42) | 3.3 | 4.2 |
| 0 into X3 | M18 (2 × N0.74, pass, limited to VDD − Vt) | M17 (N0.42) | 3.7 | 4.0 |
| 1 into X1 | M9 + M8 in series (2 × N0.74 each) | M10 (P0.42) | 4.5 | 4.2 |
| 1 into X3 | M18 + M9 + M8 in series | M16 (P0.42) | 3.0 | 2.8 |

Write margin (keepers M10, M11, M16, M17 widened together until a write fails):
**tt ×1.69** (write 0 fails first), **ss ×1.64** (write 1 fails first). At ss the write of
1 is limited by Y: Y is dynamic while CLK = 1 and X1 falling couples it down through the
gate-drain capacitance of the wide M7 (Y 1.60 → 1.22 V), which weakens M9 and half-opens
M7.

---

## 2. cpser_1 — clocked-precharge SER flip-flop (26 devices = thesis 23 + 3)

### Reading of the prose

* **Clocked input**: "when clk = 0 and clkb = 1 (M1 and M4 turn ON) … the complement of
  data is passed to node X": a clocked inverter M1 (PMOS, CLK) – M2 (PMOS, D) – X – M3
  (NMOS, D) – M4 (NMOS, CLKB). X = !D while CLK = 0 and is held (floating) while CLK = 1.
  CLKB comes from a local inverter (M22/M23; the cell has a single clock pin).
* **Transfer stacks**: "M6 and M9 turn ON to charge up Y3 and Y1" when Y is low → PMOS
  with gate Y; "Y1 and Y3 are pulled down … by M7-M8 and M10-M11 pull-down pairs at the
  rising edge of clk" when X is high → NMOS pairs with gates X and CLK. Sizing text kept:
  M9 > M6, M7-M8 > M10-M11, stacks stronger than M12/M14, M6/M9 stronger than M13/M15.
* **SERS**: Y1, Y3 hold the data, Y0, Y2 the complement; each node has one PMOS and one
  NMOS. The comparisons above fix M12/M13 as Y3's PMOS/NMOS and M14/M15 as Y1's; "PMOS
  pair M16 and M18 has a common gate Y3 while NMOS pair M17 and M19 has a common gate Y1"
  then drive Y0 (M16, M17) and Y2 (M18, M19). The gates of M12-M15 are not in the text;
  each must be Y0 or Y2 (a Y3 PMOS has to be on when Y3 = 1, so its gate is a complement
  node, and so on), leaving 2⁴ wirings, 8 up to the Y0↔Y2 symmetry of M16-M19. The strike
  test chose among them (below): **M12 gate Y0, M13 gate Y2, M14 gate Y2, M15 gate Y0**.
* **Output**: "2-input output buffer driven by Y0 and Y2", which is "not a C-element" and
  lets a large SET on Y0 or Y2 reach Q: a split-input inverter, PMOS M20 gate Y0, NMOS M21
  gate Y2.

Literal count: 2 (CLKB) + 4 (M1-M4) + 1 (M5) + 6 (M6-M11) + 8 (M12-M19) + 2 (output) =
**23**, Table 4.1's number. **That circuit cannot work**, for two reasons:

1. Nothing precharges Y. "With the rising edge of clk node Y discharges through NMOS M5"
   needs Y high before the edge, and Y must be fully high while a 0 is written, or M6/M9
   stay half on against the M7-M8/M10-M11 pull-downs (trap (b): the writer fights a
   half-on pull-up, a static current through the cell for the whole high phase).
2. Even with a precharge PMOS added (24 devices, Y precharged while CLK = 0, M5 gated by
   CLK between Y and X), Y discharges *into* X, and X is floating while CLK = 1 (its
   clocked inverter is off). Charge sharing leaves both at ≈ 0.84 V at tt (simulated):
   M6/M9 and M7/M10 are all half on. The 24-device cell failed the functional run (every
   write of 1 after a 0 failed). Two 25-device repairs were also simulated and failed:
   an NMOS keeper on X gated by Y1 (write 1 after 0 still fails: it waits for Y1, which
   the half-on M9 cannot raise) and a PMOS foot gated by X under M5 (Y only creeps to
   |Vtp| — 0.73 V after 1 ns).

What does work, with the fewest devices we found (**+3 = 26**):

* **M24** PMOS, gate CLK: precharges Y while CLK = 0.
* **M25/M26** inverter XB = !X. X is held while CLK = 1, so XB is too.
* **M5** keeps its role ("Y discharges through NMOS M5" after the rising edge when X is
  low) but its gate is XB and its source is CLKB: after the rising edge CLKB is driven to 0
  by the clock inverter, so Y is pulled down by an actively driven node and only when the
  captured X is 0; while CLK = 0, CLKB = 1 and M5 (if on) only helps the precharge.

Everything else is as read above. D changing while CLK = 1 cannot reach Y (X, XB held),
and while CLK = 0 the pull-downs are off (M8, M11) and the pull-ups are off (Y = 1).

### Devices

| device | type | W (µm) × fingers | D / G / S | role | thesis |
|---|---|---|---|---|---|
| M1 | pfet | 0.84 × 1 | a1 / CLK / VPWR | clocked inverter, clock pull-up | M1 |
| M2 | pfet | 0.84 × 1 | X / D / a1 | clocked inverter, data pull-up: X = !D while CLK=0 | - |
| M3 | nfet | 0.42 × 1 | X / D / a2 | clocked inverter, data pull-down | - |
| M4 | nfet | 0.42 × 1 | a2 / CLKB / VGND | clocked inverter, clock foot (CLKB) | M4 |
| M5 | nfet | 0.74 × 1 | Y / XB / CLKB | discharges Y into CLKB (low while CLK=1) when X=0 | M5 |
| M25 | pfet | 0.42 × 1 | XB / X / VPWR | ADDED: inverter XB = !X (X is held while CLK=1, so XB is) | - |
| M26 | nfet | 0.42 × 1 | XB / X / VGND | ADDED: inverter XB = !X | - |
| M24 | pfet | 0.42 × 1 | Y / CLK / VPWR | ADDED: precharge of Y while CLK=0 | - |
| M6 | pfet | 1.12 × 1 | Y3 / Y / VPWR | write 1: pulls Y3 up when Y=0 | M6 |
| M7 | nfet | 0.74 × 1 | Y3 / X / a3 | write 0: Y3 pull-down, data (X) | M7 |
| M8 | nfet | 0.74 × 1 | a3 / CLK / VGND | write 0: Y3 pull-down, clock | M8 |
| M9 | pfet | 1.12 × 2 | Y1 / Y / VPWR | write 1: pulls Y1 up when Y=0 | M9 |
| M10 | nfet | 0.64 × 1 | Y1 / X / a4 | write 0: Y1 pull-down, data (X) | M10 |
| M11 | nfet | 0.64 × 1 | a4 / CLK / VGND | write 0: Y1 pull-down, clock | M11 |
| M12 | pfet | 0.42 × 1 | Y3 / Y0 / VPWR | SERS: Y3 pull-up (gate Y0) | M12 |
| M13 | nfet | 0.42 × 1 | Y3 / Y2 / VGND | SERS: Y3 pull-down (gate Y2) | M13 |
| M14 | pfet | 0.42 × 1 | Y1 / Y2 / VPWR | SERS: Y1 pull-up (gate Y2) | M14 |
| M15 | nfet | 0.42 × 1 | Y1 / Y0 / VGND | SERS: Y1 pull-down (gate Y0) | M15 |
| M16 | pfet | 0.42 × 1 | Y0 / Y3 / VPWR | SERS: Y0 pull-up (gate Y3) | M16 |
| M17 | nfet | 0.42 × 1 | Y0 / Y1 / VGND | SERS: Y0 pull-down (gate Y1) | M17 |
| M18 | pfet | 0.42 × 1 | Y2 / Y3 / VPWR | SERS: Y2 pull-up (gate Y3) | M18 |
| M19 | nfet | 0.42 × 1 | Y2 / Y1 / VGND | SERS: Y2 pull-down (gate Y1) | M19 |
| M20 | pfet | 1.12 × 1 | Q / Y0 / VPWR | 2-input output inverter, pull-up (Y0) | - |
| M21 | nfet | 0.74 × 1 | Q / Y2 / VGND | 2-input output inverter, pull-down (Y2) | - |
| M22 | pfet | 0.55 × 1 | CLKB / CLK / VPWR | local clock inverter CLKB = !CLK | - |
| M23 | nfet | 0.42 × 1 | CLKB / CLK / VGND | local clock inverter | - |

### Sizing and write-ability

| write | writer | keeper | strength ratio tt | ss |
|---|---|---|---|---|
| 1 into Y1 | M9 (2 × P1.12) | M15 (N0.42) | 2.2 | 2.8 |
| 1 into Y3 | M6 (P1.12) | M13 (N0.42) | 1.1 | 1.4 |
| 0 into Y3 | M7 + M8 (N0.74 each, series) | M12 (P0.42) | 2.3 | 2.1 |
| 0 into Y1 | M10 + M11 (N0.64 each, series) | M14 (P0.42) | 1.9 | 1.8 |

M9 got a second finger because with one (P1.12 vs N0.42, ratio ≈ 1.1) the rise of Y1 took
120 ps and clock-to-Q(rise) was 290 ps; Y3 only needs to switch M16/M18 off (the
thesis's reason for M9 > M6). Write margin (M12-M15 widened together): **tt ×2.05** (write
1 fails first), **ss ×2.09** (write 0 fails first).

### SERS wiring decided by the strike test

All eight wirings (M12 fixed to Y0 by symmetry; same sizes; tt; strike into Y0..Y3, both
values, both phases, up to 100 fC). Listed: every (stored value, node) that upsets, with
Qcrit; no wiring upsets while CLK = 1 (the transfer unit drives Y1, Y3 then).

| M13 | M14 | M15 | upsets (CLK = 0), Qcrit fC | min |
|---|---|---|---|---|
| **Y2** | **Y2** | **Y0** | D0 Y1(0→1) 17.6; D1 Y0(0→1) 17.3 | **17.3** (chosen) |
| Y2 | Y0 | Y2 | D0 Y1 17.9; D1 Y2(0→1) 16.1 | 16.1 |
| Y2 | Y2 | Y2 | D0 Y1 18.0; D0 Y2(1→0) 12.6; D1 Y2 17.4 | 12.6 |
| Y2 | Y0 | Y0 | D0 Y0(1→0) 11.4; D0 Y1 17.9; D1 Y0 18.5 | 11.4 |
| Y0 | Y0 | Y0 | D0 Y0 11.1; D0 Y1 18.0; D1 Y0 19.3 | 11.1 |
| Y0 | Y2 | Y0 | D0 Y0 10.5; D0 Y1 17.9; D1 Y0 18.0 | 10.5 |
| Y0 | Y0 | Y2 | D0 Y0 10.2; D0 Y1 17.6; D1 Y2 15.1 | 10.2 |
| Y0 | Y2 | Y2 | D0 Y0 9.6; D0 Y1 17.8; D0 Y2 11.0; D1 Y2 16.6 | 9.6 |

The plain "two inverters" wiring (Y3 = !Y0, Y1 = !Y2; last row) is the weak one: four
upset cases, the lowest at 9.6 fC, no better than the master-slave reference. The wiring
in which each of Y1, Y3 has its PMOS and NMOS gated by *different* complement nodes
(Y3: P←Y0, N←Y2; Y1: P←Y2, N←Y0 — DICE-like) is the strongest and is the one built.

**But no wiring is immune to single-node strikes**, which contradicts thesis 4.4.1. Every
wiring upsets on Y1 0→1 with a 0 stored (≈ 18 fC at tt): Y1 is the common gate of M17 and
M19, so one struck node opens the pull-downs of *both* Y0 and Y2; they fall, and Y3,
whose two gates are Y0 and Y2, follows. This comes from the common-gate arrangement the
prose states, not from the choice of M12-M15. Re-sizing the SERS does not remove it:
widening M16/M18 (against M17/M19) and M12/M14 raised the Y1 figure only to 19-20 fC and
opened Y3 1→0 (1 stored) at 12-25 fC instead; the best of seven sizings tried had a
minimum of 19.5 fC at about twice the SERS width, so the minimum-size SERS was kept. Table 4.5 only
reports double-node charges, so the thesis gives no single-node number to compare with.

---

## 3. msdff_1 — transmission-gate master-slave reference (22 devices)

Positive-edge TGFF with local clocks: CLK → inverter → CKB → inverter → CKP (4);
master = input TG conducting while CLK = 0, forward inverter, feedback inverter, feedback
TG conducting while CLK = 1 (8); slave = input TG conducting while CLK = 1 from the
master's inverted node m2, forward inverter, feedback inverter, feedback TG conducting
while CLK = 0 (8); output inverter Q = !s1 (2). 4 + 8 + 8 + 2 = **22** (the thesis's MS DFF
also has 22; its circuit is not described, this is our own). Q = !s1 = m2 = !m1 = D.

| device | type | W (µm) × fingers | D / G / S | role | thesis |
|---|---|---|---|---|---|
| M1 | pfet | 0.84 × 1 | CKB / CLK / VPWR | clock inverter 1: CKB = !CLK | - |
| M2 | nfet | 0.52 × 1 | CKB / CLK / VGND | clock inverter 1 | - |
| M3 | pfet | 0.84 × 1 | CKP / CKB / VPWR | clock inverter 2: CKP = CLK | - |
| M4 | nfet | 0.52 × 1 | CKP / CKB / VGND | clock inverter 2 | - |
| M5 | nfet | 0.42 × 1 | m1 / CKB / D | master input TG (conducts while CLK=0) | - |
| M6 | pfet | 0.42 × 1 | m1 / CKP / D | master input TG | - |
| M7 | pfet | 1.12 × 1 | m2 / m1 / VPWR | master forward inverter m2 = !m1 | - |
| M8 | nfet | 0.74 × 1 | m2 / m1 / VGND | master forward inverter | - |
| M9 | pfet | 0.42 × 1 | m3 / m2 / VPWR | master feedback inverter | - |
| M10 | nfet | 0.42 × 1 | m3 / m2 / VGND | master feedback inverter | - |
| M11 | nfet | 0.42 × 1 | m1 / CKP / m3 | master feedback TG (conducts while CLK=1) | - |
| M12 | pfet | 0.42 × 1 | m1 / CKB / m3 | master feedback TG | - |
| M13 | nfet | 0.74 × 1 | s1 / CKP / m2 | slave input TG (conducts while CLK=1) | - |
| M14 | pfet | 1.12 × 1 | s1 / CKB / m2 | slave input TG | - |
| M15 | pfet | 0.55 × 1 | s2 / s1 / VPWR | slave forward inverter s2 = !s1 | - |
| M16 | nfet | 0.42 × 1 | s2 / s1 / VGND | slave forward inverter | - |
| M17 | pfet | 0.42 × 1 | s3 / s2 / VPWR | slave feedback inverter | - |
| M18 | nfet | 0.42 × 1 | s3 / s2 / VGND | slave feedback inverter | - |
| M19 | nfet | 0.42 × 1 | s1 / CKB / s3 | slave feedback TG (conducts while CLK=0) | - |
| M20 | pfet | 0.42 × 1 | s1 / CKP / s3 | slave feedback TG | - |
| M21 | pfet | 1.12 × 1 | Q / s1 / VPWR | output inverter Q = !s1 | - |
| M22 | nfet | 0.74 × 1 | Q / s1 / VGND | output inverter | - |

No write contention: each feedback TG is off while its latch is written (margin run: no
failure up to ×64 at tt; at ss the first failure is at ×62.5, an artefact of a 26 µm
feedback inverter loading the node).

---

## Results

### Function (40 random clocked bits, 21 distractor pulses, Q checked every cycle)

| cell | tt, T = 2 ns | ss, T = 2 ns | ss, T = 4 ns |
|---|---|---|---|
| msdff_1 | PASS 40/40 | PASS 40/40 | — |
| dice_tspc_1 | PASS 40/40 | **FAIL 10/40** (every 1→0: Q not settled 600 ps after the edge) | PASS 40/40 |
| cpser_1 | PASS 40/40 | PASS 40/40 | — |

The ss failures of dice_tspc_1 at 500 MHz are timing, not logic: they are exactly the ten
1→0 transitions; 600 ps after the edge Q is still at 1.14 V (of 1.60), and it reaches 0 V
later in the same cycle. At T = 4 ns (same check, 0.3 T = 1.2 ns) all 40 cycles pass.

### Clock-to-Q, five inv_1 loads (ps; CLK and D edges 50 ps)

| cell | tt rise | tt fall | ss rise | ss fall | thesis 65 nm (Table 4.4, max) |
|---|---|---|---|---|---|
| msdff_1 | 166.1 | 154.7 | 228.6 | 222.2 | 32.0 |
| dice_tspc_1 | 218.0 | 313.2 | 343.1 | 608.5 (T = 4 ns run) | 55.0 |
| cpser_1 | 198.7 | 137.5 | 283.6 | 210.2 | 43.4 |

Ratios to the reference at tt (worst edge): DICE 1.89, CP SER 1.20 (thesis: 1.72, 1.36).
Cell supply power in the same 40-bit run at tt, 500 MHz: msdff 21.9 µW, dice 34.1 µW,
cpser 24.4 µW (ss: 17.3, 28.7, 19.0) — the CP SER does not burn contention current.

### Single-node strikes (τr 5 ps, τf 50 ps), critical charge in fC

msdff_1 (holding latch = master while CLK = 1, slave while CLK = 0; 1 % bisection):

| stored | CLK | m1 | m2 | m3 | s1 | s2 | s3 |
|---|---|---|---|---|---|---|---|
| 0 | 1 | 13.25 | 29.50 | 21.63 | 29.75 | — | — |
| 1 | 1 | **8.31** | 38.50 | 12.19 | 47.25 | — | — |
| 0 | 0 | — | — | — | **8.81** | 16.25 | 13.63 |
| 1 | 0 | — | — | — | 14.25 | 10.38 | 23.75 |

(tt; — = no upset at 100 fC). ss: minimum 6.31 fC (m1, stored 1, CLK = 1) and 6.88 fC (s1,
stored 0, CLK = 0); also m2 70.8 fC while CLK = 0 (see below).

dice_tspc_1: **no upset at 100 fC on X0..X3, both values, both phases, at tt** — so the
DICE holds at 8.3 fC, and at twelve times that, where the msdff flips. Searching up to
1000 fC: with a 0 stored and CLK = 0, X1 (1→0) upsets at **103 fC** and X3 (1→0) at
**104 fC** (tt), **58.5 / 51.0 fC** at ss; nothing else upsets up to 1000 fC at either
corner. Mechanism (seen in the waveforms): the struck node is driven below ground
(−0.9 V), the equalizer M18 — gate at 0 V while CLK = 0 — then conducts and drags the
other written node down, so a single strike becomes a double-node upset of X1 and X3.
The same happens in msdff_1 at ss (m2 struck to −1.06 V opens the slave input TG, whose
NMOS gate is at 0 V, and s1 follows) and is a property of any pass device on a storage
node. While CLK = 1 a strike on X1 or X3 moves
both (M18 is on) and Q glitches by up to ~1 V, but the input stage restores them.

cpser_1 (wiring as built): tt **17.6 fC** (Y1 0→1, 0 stored, CLK = 0) and **17.3 fC** (Y0
0→1, 1 stored, CLK = 0); ss 12.0 and 11.8 fC; no other upset at 100 fC. About twice the
msdff's Qcrit, not immune (see the SERS section). Strikes on Y0/Y2 reach Q through the
split-input output inverter (Q disturbed by up to 1.6 V without an upset), as the thesis
says of its "2-input output buffer".

## What is not resolved

* **CP SER count**: the thesis's 23 transistors do not make a working flip-flop in our
  reading; ours has 26. A 23-device reading that works may exist with a clocking we did
  not think of (e.g. an external CLKB); we found none with a single clock pin.
* **SERS single-node immunity** (thesis 4.4.1) is not reproduced by any wiring: Y1 (0→1)
  upsets at ≈ 18 fC (tt) because of the common-gate pairs M16/M18 and M17/M19 the prose
  describes.
* **DICE speed**: writing a 0 through the NMOS equalizer is slow (313 ps tt, 608 ps ss
  clock-to-Q); at ss the cell misses a 500 MHz, 0.3 T settle window. More fingers on
  M7/M18/M15 and the C-element NMOS bought little (ss 600 → 510-530 ps for about 40 %
  more finger width); not pursued.
* **Equalizer-induced double upset** (103 fC tt, 51 fC ss) depends on how far below
  ground the struck node is driven, i.e. on junction capacitance and diodes that the
  layout will set; it must be re-run on the extracted netlist.
* Pre-layout only: no parasitics, no Monte Carlo, no setup/hold sweep, no double-node
  (Table 4.5) runs yet.

---

## Layout: `us::flop_cells` (us/flop.tcl)

The storage cells are painted from a column list in `us/cells.tcl`: node columns
`{N-net P-net}` (diffusion contacts) alternate with gate columns `{gate wn wp}`; a gate
with a device on one side only breaks the other side's diffusion. NMOS hang from
`n_top`, PMOS stand on `p_bot`, implants, npc and rails as in every hs333 cell; each gate
has its own poly pad and polycont in the pad row. Node columns and gate columns sit
0.42 µm apart (a via2 landing beside a neighbour's met2 riser), so any column can carry
a riser.

Routing (`us::fl::route`): each net gets a horizontal trunk, in met1 on one of six tracks
(two over the NMOS, one through the gate pads, three over the PMOS, 0.37 µm apart) or in
met3 on one of five tracks (0.63 µm apart, half of met3.2 inside the row edge); nets
longer than 3 µm try met3 first, and a net that fits no single trunk is split at one of
its terminals into two (recursively);
terminals on the trunk's own level drop an mcon on it, the others land on a track of
their own level and rise to the trunk in met2 (or, between neighbouring tracks, by one
met1 bar). Every gate pad is reserved first; nets are routed longest first and the nets
that fail are moved to the front until every net routes, or the call fails with the
nets it could not route. Internal nets carry their schematic names as labels, so the
extraction keeps them (the strike bench addresses them by name).

| cell | state | width | area | vs dfxtp_1 (8.16 × 3.33 = 27.2 µm²) |
|---|---|---|---|---|
| msdff_1 | signed off in make test (DRC Magic/KLayout 0, LVS, tie, extracted func tt/ss, XOR, LEF) | 13.44 µm (28 sites) | 44.8 µm² | 1.65 × |
| dice_tspc_1 | signed off in make test (same checks); 23 devices, see below | 28.32 µm (59 sites) | 94.3 µm² | 3.47 × |
| cpser_1 | signed off in make test (same checks); 26 devices, resized after extraction (below) | 29.28 µm (61 sites) | 97.5 µm² | 3.58 × |

msdff_1 extracted (C parasitics), 40 random bits, 5 inv_1 loads: tt clk-Q rise/fall
271/233 ps, 85.8 fJ per cycle at 500 MHz; ss 392/346 ps (pre-layout tt 166/155 ps: the
0.40 µm column grid and met2 risers cost both area and wire capacitance).

The cells use met2 and met3 inside (LEF obstructions); the block router keeps met4/met5 and
the free met2/met3 tracks.

### dice_tspc_1 after extraction: what the layout changed (trap a, continued)

With the 22-device sizing the extracted cell (junction and wire capacitance) failed the
functional bench: at tt every 1→0 write missed the 0.3 T window (clk-Q fall 687 ps), at
ss the write of 0 did not complete at all. Probing the write of 0 (ss): X1 rises through
M7 in time, but X3 can only rise through the NMOS pass M18 to VDD − Vt (~0.8 V at ss);
X2 then falls only through M15 with that weak X3 on its gate, and M16 finishes X3 only
after X2 has fallen. Widening M15/M18/M13/M7 gained < 100 ps each. The fix is one device:
**M23, a PMOS X3 ← VPWR with gate Y**, the twin of M7 for X3, so both DICE nodes of the
pair are written with full swing. It is off while Y = 1 (precharge, and every write of 1),
so it never fights the write of 1; during CLK = 1 X1 and X3 are joined by M18 anyway, so a
disturbed Y already reached both nodes before M23 (no new single-node weakness).
Then at ss the write of 1 was late (Y couples down through the wider write PMOS gates;
clk-Q rise > 600 ps): M8/M9 3 fingers each. Last, with a distractor on D 0.1 T after the
edge the ss write of 0 was cut short (TSPC: Y must finish evaluating before X moves — a
hold-time limit): M5/M6 2 fingers each. Each change was first tried on the extracted
netlist with parallel devices added, then made in the schematic and the layout.

| dice_tspc_1, extracted, 2 ns, 5 inv_1 | clk-Q rise | clk-Q fall | energy/cycle |
|---|---|---|---|
| tt | 260 ps | 314 ps | 143 fJ |
| ss | 400 ps | 459 ps | 117 fJ |

Layout: 28.32 µm (59 sites), 94.3 µm², 3.47 × dfxtp_1. Drain x positions per net are
written by the painter (build/cells/us_hs333__dice_tspc_1/drains.txt); nearest drains of
the pairs that hold the same value: X0/X2 10.08 µm; X1/X3 8.40 µm between the storage
devices, but 0.84 µm across the equalizer M18 itself, whose two diffusions are X1 and X3
by construction (the thesis's circuit, not the placement).

### cpser_1 after extraction

The first layout (24.96 µm) passed at tt but missed the 0.3 T window at ss (write of 1:
clk-Q rise > 600 ps; write of 0 then 550 ps). Probed on the extraction (ss, write of 1):
Y falls 230 ps after CLK because M5 discharges Y into CLKB, which only falls when the
clock inverter (M23, 0.42) has switched; Y1 and Y3 follow, and Y0/Y2 only through the
0.42 µm cross-coupled devices. Changes, each tried first as parallel devices on the
extraction: M23 0.42 → 0.74; M17/M19 (N) 0.42 → 0.74 and M16/M18 (P) 0.42 → 0.84 (they
carry the write from Y1/Y3 to Y0/Y2); M5, M6, M20, M21 two fingers each. Width 29.28 µm
is the most the cell can have without its own tap (LU.2/LU.3: 15 µm from the taps of the
row; the sign-off arrangements tap both sides only).

| cpser_1, extracted, 2 ns, 5 inv_1 | clk-Q rise | clk-Q fall | energy/cycle |
|---|---|---|---|
| tt | 340 ps | 311 ps | 154 fJ |
| ss | 506 ps | 523 ps | 123 fJ |

Nearest drains of the SERS pairs (x): Y0/Y2 15.96 µm, Y1/Y3 20.16 µm (the sign-off report
prints them from the painter's drains.txt).
