# Where the scan flop's parasitics come from (oxb__sdfxtp_1, tt_025C_1v80)

Written by char/parasitics.tcl (`make parasitics`) from build/; one-off study, not part of `make test`.
Bench: char/compare_seq.tcl (definitions in its header: CLK and D slew 0.053 ns, light load 5 fF,
heavy load 50 fF, energy per 100 MHz clock cycle at the light load).  Every row is one ngspice
session on one netlist.  The kit's cell (sdfxtp_1) goes through the same steps: its
SPICE, then its own layout ($PDK_ROOT, read in place) extracted by tcl/magic/extract.tcl.

## Extraction steps

| cell | netlist | clk-Q rise/fall light ns | clk-Q rise/fall heavy ns | setup D rise/fall ns | energy toggling / not toggling fJ | step: clk-Q light (mean) | step: energy toggling |
|---|---|---|---|---|---|---|---|
| oxb__sdfxtp_1 | schematic (no AD/AS, no R, no C) | 0.2552 / 0.2455 | 0.9230 / 0.4028 | 0.0811 / 0.1799 | 46.13 / 16.20 |  |  |
| oxb__sdfxtp_1 | (b) extracted devices with AD/AS/PD/PS | 0.2916 / 0.2758 | 0.9595 / 0.4359 | 0.1104 / 0.2336 | 55.27 / 18.85 | +33 ps | +9.1 fJ |
| oxb__sdfxtp_1 | (c) + all extracted C, no R | 0.3858 / 0.4522 | 1.0546 / 0.6185 | 0.1348 / 0.3289 | 94.17 / 46.44 | +135 ps | +38.9 fJ |
| oxb__sdfxtp_1 | (d) + extresist R (PEX) | 0.4217 / 0.4463 | 1.1405 / 0.6308 | 0.1653 / 0.3313 | 86.58 / 39.88 | +15 ps | -7.6 fJ |
| sky130_fd_sc_hd__sdfxtp_1 | kit SPICE (no AD/AS, no R, no C) | 0.2197 / 0.1880 | 0.5531 / 0.3357 | 0.0640 / 0.1287 | 48.48 / 16.80 |  |  |
| sky130_fd_sc_hd__sdfxtp_1 | (b) extracted devices with AD/AS/PD/PS | 0.2412 / 0.2075 | 0.5746 / 0.3557 | 0.0798 / 0.1592 | 55.71 / 19.08 | +20 ps | +7.2 fJ |
| sky130_fd_sc_hd__sdfxtp_1 | (c) + all extracted C, no R | 0.3233 / 0.3247 | 0.6573 / 0.4751 | 0.1262 / 0.2043 | 89.36 / 42.03 | +100 ps | +33.6 fJ |
| sky130_fd_sc_hd__sdfxtp_1 | (d) + extresist R (PEX) | 0.3290 / 0.3175 | 0.6905 / 0.4830 | 0.1348 / 0.2129 | 80.70 / 35.47 | -1 ps | -8.7 fJ |

Schematic to PEX, clock-to-Q (light load, mean of rise and fall) and toggling energy, split over the
three steps (junction areas / capacitance / resistance):

- oxb__sdfxtp_1: clock-to-Q x1.73 (18% / 74% / 8%), energy x1.88 (23% / 96% / -19%).
- sky130_fd_sc_hd__sdfxtp_1: clock-to-Q x1.59 (17% / 83% / -1%), energy x1.66 (22% / 104% / -27%).
- PEX against kit PEX (the like-for-like row): clock-to-Q x1.34, energy x1.07; schematic against kit
  SPICE: clock-to-Q x1.23, energy x0.95.

## Capacitance in the extracted netlists

| cell | C-only netlist: C on signal nets fF | PEX netlist: C on signal nets fF | all C, C-only / PEX fF |
|---|---|---|---|
| oxb__sdfxtp_1 | 12.56 | 18.45 | 24.45 / 48.17 |
| sky130_fd_sc_hd__sdfxtp_1 | 10.93 | 15.07 | 15.08 / 24.47 |

Magic's extresist (8.3.629 here) gives each resistor-network node its share of the net's *total*
capacitance, coupling included, as a capacitor to the substrate node; the coupling capacitors
between nets whose names survive (pins, rails) are written as well, so they count twice, and
coupling between two internal nets becomes capacitance to ground (no Miller effect).  This is
RTimothyEdwards/magic issue #550.  It holds for ours and the kit's PEX netlists alike, so the
PEX-vs-kit-PEX comparison stays like for like, but absolute PEX numbers carry it; row (c), the
C-only netlist, keeps every capacitor once and in place.

## Nets of oxb__sdfxtp_1 by capacitance

C: C-only netlist (every capacitor touching the net; to rails = to VPWR, VGND, VPB, VNB and the
substrate).  R: largest resistance between two device terminals of the net in the PEX network.
Geometry from Magic's .ext: area um2 / length um (half the perimeter) per layer.  Knock-out: the
bench on the C-only netlist with every capacitor on that net removed, minus row (c): what the
net's wiring costs (negative: faster or cheaper without it).  Knock-outs overlap (a coupling
capacitor goes with either net) and do not add up.

| net | extracted | gates: n, W x L um2 | C fF | to rails fF | largest coupling fF | PEX C fF | R ohm (resistors) | poly | li | met1 | met2 | estimate poly / li / met1 / met2 fF | diff um2 | knock-out: clk-Q rise / fall light ps | toggling energy fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cn | a_424_47 | 6, 0.378 | 3.64 | 1.41 | 1.08 (cp) | 3.59 | 1183 (13) | 1.09 / 7.3 | 0.69 / 4.7 | 1.43 / 9.0 | 1.20 / 5.1 | 0.92 / 0.41 / 0.77 / 0.41 | n 0.16, p 0.16 | -43 / -85 | -22.7 |
| cp | a_506_887 | 4, 0.252 | 3.10 | 1.43 | 1.08 (cn) | 2.95 | 1174 (9) | 0.78 / 5.2 | 0.60 / 4.1 | 1.02 / 6.3 | 1.51 / 6.3 | 0.66 / 0.35 / 0.54 / 0.50 | n 0.16, p 0.16 | -11 / -114 | -20.6 |
| sceb | a_144_47 | 2, 0.126 | 1.88 | 0.84 | 0.56 (SCE) | 1.78 | 1111 (5) | 0.39 / 2.6 | 0.35 / 2.6 | 0.90 / 5.8 | 0.36 / 1.6 | 0.33 / 0.22 / 0.49 / 0.13 | n 0.16, p 0.16 | -0 / -0 | -0.6 |
| SCE | SCE | 4, 0.252 | 1.50 | 0.69 | 0.56 (sceb) | 2.23 | 828 (7) | 0.70 / 4.7 | 0.58 / 3.7 | 0.41 / 2.8 |  | 0.59 / 0.33 / 0.23 / - |  | -0 / -1 | -0.3 |
| M | a_548_528 | 2, 0.126 | 1.42 | 0.34 | 0.51 (cn) | 1.41 | 1437 (8) | 0.38 / 2.5 | 0.32 / 2.2 | 0.39 / 2.6 | 0.49 / 2.1 | 0.32 / 0.19 / 0.22 / 0.17 | n 0.14, p 0.14 | -2 / -7 | -4.7 |
| A | a_36_528 |  | 1.04 | 0.35 | 0.27 (sceb) | 0.94 | 1462 (9) |  | 0.53 / 3.4 | 0.19 / 1.3 | 0.65 / 2.8 | - / 0.30 / 0.11 / 0.22 | n 0.26, p 0.26 | -1 / -1 | -1.8 |
| S | a_826_166 | 2, 0.126 | 0.95 | 0.35 | 0.19 (cp) | 0.94 | 1332 (9) | 0.31 / 2.1 | 0.78 / 4.7 |  |  | 0.26 / 0.41 / - / - | n 0.22, p 0.22 | -45 / -33 | -3.1 |
| SB | a_868_47 | 4, 0.345 | 0.84 | 0.52 | 0.14 (S) | 0.80 | 1249 (8) | 0.89 / 5.2 | 0.30 / 1.8 |  |  | 0.66 / 0.16 / - / - | n 0.16, p 0.16 | -26 / -29 | -2.6 |
| MB | a_718_637 | 2, 0.126 | 0.69 | 0.28 | 0.12 (M) | 0.69 | 1194 (9) | 0.32 / 2.2 | 0.46 / 2.9 |  |  | 0.27 / 0.25 / - / - | n 0.22, p 0.22 |  |  |
| R | a_1168_528 |  | 0.61 | 0.41 | 0.08 (S) | 0.47 | 1627 (5) |  | 0.66 / 4.1 |  |  | - / 0.36 / - / - | n 0.35, p 0.31 |  |  |
| SCD | SCD | 2, 0.126 | 0.45 | 0.24 | 0.12 (sceb) | 0.68 | 701 (4) | 0.38 / 2.5 | 0.11 / 0.7 | 0.09 / 0.6 |  | 0.32 / 0.06 / 0.05 / - |  |  |  |
| Q | Q |  | 0.41 | 0.20 | 0.13 (SB) | 0.62 | 841 (5) |  | 0.29 / 1.9 | 0.09 / 0.6 |  | - / 0.16 / 0.05 / - | n 0.19, p 0.15 |  |  |
| D | D | 2, 0.126 | 0.39 | 0.15 | 0.07 (cp) | 0.60 | 703 (2) | 0.38 / 2.5 | 0.06 / 0.5 |  |  | 0.32 / 0.04 / - / - |  |  |  |
| F | a_644_528 |  | 0.32 | 0.07 | 0.10 (M) | 0.32 | 1062 (5) |  | 0.26 / 1.7 |  |  | - / 0.15 / - / - | n 0.18, p 0.18 |  |  |
| CLK | CLK | 2, 0.126 | 0.32 | 0.15 | 0.15 (cn) | 0.48 | 329 (3) | 0.31 / 2.1 | 0.06 / 0.5 |  |  | 0.26 / 0.04 / - / - |  |  |  |
| ns | a_124_528 |  | 0.02 | 0.00 | 0.01 (SCE) | 0.02 | 94 (1) |  |  |  |  | - / - / - / - | n 0.14 |  |  |
| pd | a_356_772 |  | 0.02 | 0.01 | 0.00 (A) | 0.02 | 155 (1) |  |  |  |  | - / - / - / - | p 0.14 |  |  |
| ps | a_124_772 |  | 0.02 | 0.00 | 0.01 (sceb) | 0.02 | 155 (1) |  |  |  |  | - / - / - / - | p 0.14 |  |  |
| nd | a_356_528 |  | 0.02 | 0.01 | 0.00 (A) | 0.02 | 94 (1) |  |  |  |  | - / - / - / - | n 0.14 |  |  |

What-ifs on the C-only netlist (row c), one session each:

| netlist | clk-Q rise/fall light ns | clk-Q rise/fall heavy ns | setup D rise/fall ns | energy toggling / not toggling fJ |
|---|---|---|---|---|
| (c) as extracted | 0.3858 / 0.4522 | 1.0546 / 0.6185 | 0.1348 / 0.3289 | 94.17 / 46.44 |
| I1 and I2 pfets 0.64 um instead of 0.42 (junction areas as drawn) | 0.3858 / 0.4022 | 1.0547 / 0.5685 | 0.1323 / 0.3484 | 95.11 / 47.79 |
| cn-cp coupling capacitor replaced by the same capacitor to ground on each net | 0.3832 / 0.4262 | 1.0520 / 0.5925 | 0.1348 / 0.3533 | 88.65 / 41.27 |

The kit's cell, for scale (nets above 0.8 fF in its C-only netlist; names are the kit's):

| net | gates: n, W x L um2 | C fF | to rails fF | R ohm (resistors) | poly | li | met1 | met2 | estimate poly / li / met1 / met2 fF |
|---|---|---|---|---|---|---|---|---|---|
| a_27_47 | 6, 0.393 | 3.02 | 1.31 | 1311 (13) | 1.42 / 9.5 | 0.87 / 4.9 | 0.95 / 6.7 |  | 1.20 / 0.43 / 0.56 / - |
| a_193_47 | 4, 0.234 | 2.64 | 0.88 | 809 (9) | 0.77 / 5.1 | 1.23 / 6.0 | 0.90 / 6.3 |  | 0.65 / 0.53 / 0.53 / - |
| a_299_47 | 2, 0.159 | 1.39 | 0.39 | 1099 (5) | 0.45 / 3.0 | 1.10 / 5.9 |  |  | 0.38 / 0.52 / - / - |
| a_1520_315 | 4, 0.373 | 1.18 | 0.73 | 993 (9) | 0.89 / 5.7 | 0.94 / 3.8 |  |  | 0.73 / 0.34 / - / - |
| SCE | 4, 0.318 | 1.13 | 0.42 | 912 (7) | 0.80 / 5.4 | 0.52 / 3.2 |  |  | 0.68 / 0.28 / - / - |
| a_933_413 | 2, 0.208 | 1.08 | 0.45 | 1163 (9) | 0.47 / 3.1 | 0.74 / 4.3 |  |  | 0.39 / 0.38 / - / - |
| a_556_369 |  | 1.08 | 0.46 | 1433 (9) |  | 1.06 / 6.2 |  |  | - / 0.55 / - / - |
| a_1092_183 | 2, 0.126 | 1.00 | 0.42 | 1382 (9) | 0.44 / 2.9 | 0.63 / 3.3 |  |  | 0.37 / 0.29 / - / - |
| a_1349_413 | 2, 0.247 | 0.98 | 0.44 | 1219 (9) | 0.54 / 3.2 | 0.83 / 4.1 |  |  | 0.41 / 0.37 / - / - |

## Causes in the layout, and what a layout designer can do

1. **Capacitance, not resistance.**  Of the schematic-to-PEX clock-to-Q increase, 74% comes with
   the extracted capacitance (step c), 18% with the junction areas (b), 8% with the
   resistance (d); the kit's cell splits the same way (83% / 17% / -1%).  Ours grows more
   (x1.73 against x1.59) although its wiring capacitance is only a little larger (signal nets
   12.6 against 10.9 fF): the same wiring sits on weaker drivers (every device of ours
   is 0.42 um wide but I7 and I8; the kit's clock inverters have 0.64 um pfets) and on the
   slave path itself.
2. **Clock nets cn and cp** (3.64 and 3.10 fF, the two largest nets; the kit's two clock nets
   3.02 and 2.64 fF).  Without their capacitors Q is faster by 43 / 85 ps (cn, rise / fall)
   and 11 / 114 ps (cp), and a toggling cycle costs 22.7 + 20.6 fJ less (of 94.17 fJ in the C-only
   netlist; the clock runs whether Q toggles or not).  Their wiring: poly 7.3 / 5.2 um (each
   cut transmission-gate half has its own gate pad, and the lower-row I2 gate spans lanes B to NL),
   met1 9.0 / 6.3 um of risers and met2 5.1 / 6.3 um across the upper half of the cell
   (oxb::sdf::core: cn on met2 at y 2.80 and 3.95, cp at y 2.31 and 4.60, parallel 0.23 to 0.39 um
   apart).  cn and cp couple by 1.08 fF and swing in opposite directions; as two
   capacitors to ground instead (what-if) Q would be 3 / 26 ps faster, energy per cycle -5.5 fJ.  To act on:
   - upsize the I1 and I2 pfets to 0.64 um (the kit's): what-if 0 / 50 ps on clock-to-Q (the fall
     of Q waits for cp to rise), +0.9 fJ a cycle, setup of D -3 / +19 ps (rise / fall);
     CLK itself is 0.32 fF, so the input pays little;
   - move cn and cp apart (a quiet net or a rail between their met2 runs, or one of them on li for
     the short hops), and drop met2 where li or met1 reaches: every via1 stack adds its landing pads;
   - shorten the gate pads' poly (the Rt row pads sit 0.32 um above lane P, the y 2.31 pads below
     lane NU) where the contact can move onto the gate's end.
3. **Slave path S -> SB -> Q**, on the clock-to-Q path itself: S (0.95 fF) costs 45 / 33 ps and SB (0.84 fF)
   26 / 29 ps.  S runs 4.7 um of li from the upper row (TG2/TGF2) down to the I6 gate in the
   lower row; SB is mostly poly (5.2 um: the I8/I7 gates run from lane B to lane NL, plus the bridge in
   row Rb) and a met2 bridge.  To act on: keep I6 in the row of the TG2/TGF2 node so S stays short,
   and reach the output gates from their middle (li or met1 to a pad between lanes) rather than
   over a poly bridge from one end.
4. **Junction areas** (+33 ps; kit +20 ps).  Our devices are 0.42 um wide (output stage
   0.5/0.65), so drain diffusions weigh against the gates they load.  S and MB sit between gates
   0.68 um apart (contact-to-gate pitch 0.34 where a pad or an li riser passes): 0.22 and 0.22 um2 a side,
   against 0.14 um2 on an uncontacted stack node.  Where the riser can move, the 0.24 pitch shrinks them.
5. **Resistance** is small (+15 ps, kit -1 ps): a path between two device terminals of a net
   passes two diffusion contacts (585 ohm per p-diffusion and 185 ohm per n-diffusion contact in
   the tech file) and their diffusion, 0.7 to 1.6 kohm, the kit's cell the same.  No action needed.
6. **Energy**: the PEX netlist's lower energy than the C-only one (86.58 against 94.17 fJ) is the
   extresist bookkeeping above (cn-cp coupling moved to ground loses its doubled swing: the what-if
   gives -5.5 fJ of the -7.6), not a property of the layout.  The clock nets are the energy lever (about 43 fJ of 94.17).

Run: 10 knock-out and what-if sessions, ngspice 219 s in all (three at a time, about
73 s of wall time; a rerun reuses sessions whose netlist did not change);
bench sessions: sch 19.9 s, jx 19.2 s, cx 20.4 s, oxb 25.9 s, kit 20.6 s, kjx 18.8 s, kcx 20.3 s, kpex 38.1 s.
