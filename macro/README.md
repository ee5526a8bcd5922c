# macro/ -- oxb_cfg8x8, the library's macro

An 8-word x 8-bit scan configuration register (a sensor test controller's
configuration that sleeps holding its bits under reverse body bias), tiled
from a 4-bit slice, built only from the library's cells.

    make macro        layouts, GDS, Magic LEF            -> build/macro/
    make macro-test   16 checks, one PASS/FAIL line each -> build/results/
    make macro-leak   standby leakage at 0/0.1/0.2/0.3 V -> build/macro/sim/leak_*.txt

The checks are the stage `macro` of `make test`.

## Function

| pin | dir | layer, place | what |
|---|---|---|---|
| CLK | in | met4, bottom edge x 29.90 | clock, through one `oxb__clkbuf_16` |
| SCE | in | met4, bottom edge x 39.10 | scan enable (1: shift), through one `oxb__buf_8` |
| SI | in | met4, bottom edge x 70.10 | scan input |
| DIN[7:0] | in | met4, bottom edge | write data, one column per bit through all words |
| WE[7:0] | in | met3, left edge | word write enables (one-hot; several at once write several words) |
| Q[63:0] | out | met4, words 0..3 bottom edge, 4..7 top edge | every bit, Q[w*8+b]; Q[63] is also the scan output (SO) |
| VGND, VPWR | | met4 columns x 0.6 / 1.6, full height | rails, one via stack per rail |
| VNB, VPB | | met4 columns x 72.7 / 71.7, full height | bias straps, one via stack per strap; never joined to the rails |

Each bit is an `oxb__sedfxtp_1`: Q <= SCE ? SCD : (WE[w] ? DIN[b] : Q) on the
rising edge of CLK.  Scan chain: SI -> Q[0] -> Q[1] -> ... -> Q[63].

## Layout

* **Slice** `oxb_cfg_tile` (`oxb_cfg_tile.tcl`, 33.12 x 5.44 um, 72 sites):
  F0 tap F1 F2 tap F3 in one row (taps at most 15.64 um apart: latch-up).
  Its own routing is on met1..met3: met3 tracks along the row (local y:
  RET feed-through 0.285-0.585, CLK 1.04-1.34, WE 2.235-2.565, SCE
  4.885-5.215); each flop's Q bar (met3, y 3.30) rises to the link track
  (4.25-4.55) and runs right to the next flop's SCD; D pads at y 3.10.  Every
  flop pin (li1) is reached by its own via stack placed against the flop's
  met1/met2 (the met2 VPB/VNB straps pass through untouched).
* **Macro** `oxb_cfg8x8` (`oxb_cfg8x8.tcl`): row 0 holds the buffers, taps,
  decaps and a fill; rows 1..8 hold words 0..7 as end cap | decap_4 | slice A
  (bits 0..3) | slice B (bits 4..7) | decap_4 | end cap.  Rows alternate R0 /
  MX and share rails.  met4 columns: DIN (landing on every word's D pad), Q
  (one per word and bit), the CLK and SCE spines (one via3 per row onto the
  slices' tracks), the scan jogs at the row ends (row w's Q[w*8+7] down/up to
  row w+1's RET feed-through on the right; RET up to the slice's SI on the
  left), and the four supply/bias columns.  All instances are written with
  explicit transforms; the dnwell is repeated in the slice and in the macro.

**Area: 73.60 x 48.96 um = 3603 um^2** (56.3 um^2 per bit; the 64 flops alone
are 64 x 7.82 x 5.44 = 2723 um^2).

## Checks (`make macro-test`, all PASS on this branch)

| check | slice | macro |
|---|---|---|
| Magic drc(full), flat (slice in a 3-row context with end caps) | 0 errors | 0 errors |
| KLayout sky130A_mr.drc feol+beol | 0 | 0 |
| KLayout sky130A.lydrc, FEOL on (build/tech/sky130A_feol.drc) | 0 | 0 |
| netgen LVS vs hand-written netlist (`oxb_cfg_tile.spice`, `oxb_cfg8x8.spice`, cells' `.spice`, flattened by netgen) on the layout extracted flat with the top cell's own labels only (`tcl/magic/extract_flat.tcl`) | match | match |
| bodies (`tcl/bodies_ok.tcl`, the same netlist): every nfet body is the top level's VNB, every pfet body its VPB | 152 devices, 0 off | 2636 devices, 0 off |
| function | ngspice on the slice's PEX netlist (R+C) at tt, 27 steps (shift 8 bits through the 4 flops, write, hold, shift), all 4 Q vs Icarus on the structural Verilog, at 0 and 0.3 V reverse bias: 184 values, 0 mismatches | Icarus on `oxb_cfg8x8.v` with the cells' models (`tests/cases/oxb_cfg8x8_tb.v`): 64-bit pattern shifted in and out, every word written and read, hold, scan over WE: 89 checks |
| the 101101 shift bench (SPEC.md 6.3) (`tile_shift.tcl`, `tile.shift_<corner>`) | 101101 shifted in through SI on the PEX netlist at tt_025C_1v80 and ss_100C_1v60, at 0 and 0.3 V reverse bias (the deepest the library reports): Q0..Q3 after each of 10 clocks against values written by hand in `tests/cases/oxb_cfg_tile_101101.vec` (no Verilog): 80 values per corner; `make test` prints the tables | |
| LEF pins (Magic `lef write -hide`) on layout shapes; equal to the committed LEF | | 87 pins, 0 faults |

**Bodies joined by drawn metal only.**  Every cell labels its own pwell, nwell
and straps VNB/VPB, so an extraction that keeps those labels joins bodies by
name: a tap's via removed, a strap cut beside every tap, a floating pwell
island carrying a VNB label all matched in LVS, and a flop without deep nwell
under it matched too (its VNB merged into the substrate, which carries no
device).  The LVS netlist is therefore flattened keeping the top cell's labels
only (`flatten -dotoplabels`), and `extract unique` renames a top-level label
that sits on two nets (a stray VNB on an island becomes `VNB_uq0`).  The
damage cases (`tests/cases/damage/macro.tcl`, `reports/damage.md`) show each
of these faults failing LVS (netgen: pin matching or net counts) and the body
check, on the slice and on the bank; a pwell without dnwell extracts as the
substrate (`VSUBS`).  C3, a flop's scan and data inputs swapped in layout,
netlist and Verilog alike (LVS clean), fails the shift bench at tt and ss.

Run times (8 cores, `make -j8 macro-test` with the cells built): 48 s in
all; the longest steps are the slice's benches (tile_func ~45 s, each shift
bench ~35 s; ngspice's default tolerances: they read logic levels) and the
macro's lydrc FEOL run (~25 s).

## Standby leakage (`make macro-leak`)

Slice PEX netlist, bits loaded by scan (Q0..Q3 = 1 1 0 1, held through every
bias step), clock stopped, all inputs at 0; VNB = -off, VPB = VDD + off;
currents averaged over 150 ns of each 300 ns plateau; power = sum of -V*I over
VPWR, VPB, VNB.  **The macro figure is the slice x 16** (64 bits): the
service row (clock and SCE buffers, decaps) is left out, and so are the well
diodes (nwell/dnwell to substrate, isolated pwell to dnwell), which Magic's
extraction does not produce.

tt, 25 C, 1.80 V:

| offset (V) | I(VPWR) pA | I(VPB) pA | I(VNB) pA | slice pW | macro (x16) nW |
|---|---|---|---|---|---|
| 0   | -52.4 | -170.9 | 43.7 | 402 | 6.43 |
| 0.1 | -16.9 | -201.2 | 59.1 | 419 | 6.70 |
| 0.2 |   0.6 | -229.5 | 85.0 | 475 | 7.60 |
| 0.3 |   3.9 | -244.0 | 94.8 | 534 | 8.54 |

ss, 100 C, 1.60 V:

| offset (V) | I(VPWR) pA | I(VPB) pA | I(VNB) pA | slice pW | macro (x16) nW |
|---|---|---|---|---|---|
| 0   | -139.8 | -154.8 | 78.9  | 471 | 7.54 |
| 0.1 |  -19.5 | -237.8 | 154.9 | 451 | 7.22 |
| 0.2 |   17.3 | -277.9 | 195.4 | 512 | 8.19 |
| 0.3 |   31.6 | -295.5 | 225.5 | 578 | 9.25 |

(negative: current delivered by that supply.)  As the notes on the models
found for single flops: reverse bias cuts the VPWR current, but the body
currents (mostly junction/GIDL into the wells) grow, so total standby power
rises at tt 25 C and has a shallow minimum near 0.1 V at ss 100 C.

## Pin access: a change to oxb__sedfxtp_1 (outside macro/)

As first drawn, two pins of `oxb__sedfxtp_1` could not be reached from
above at all: CLK (its li pad was boxed in on met1 by the cn via pads and the
VGND cut, and the cn hop ran on met2 right over it) and D (the DE met1 riser
ran 0.01 um too close).  `cells/oxb__sedfxtp_1/oxb__sedfxtp_1.tcl` now hops cn
over the CLK pad on met1 (y 1.32-1.46), raises the VGND cut of the 2.825
source to y 1.80 and moves the DE riser to x 6.80; devices and pins are
unchanged (the cell's DRC in context x3, LVS, bodies, tt/ss function and XOR
checks pass).  **The same CLK blockage is in every flop of the library**
(`oxb__sdfxtp_1/_2/_4`, `oxb__edfxtp_1/_2`, `oxb__sdfrtp_1/_2`: no position
for an mcon on the CLK pad with 0.14 um met1 spacing), so no router can
connect their clocks yet; they were not changed here.

## Files

`oxb_macro.tcl` shared procs and the floorplan numbers; `oxb_cfg_tile.tcl`,
`oxb_cfg_tile_ctx.tcl`, `oxb_cfg8x8.tcl` layouts; `magic_build.tcl`,
`gds.tcl`, `pex.tcl`, `lef.tcl` Magic steps (the LVS netlist:
`tcl/magic/extract_flat.tcl`); `lvs.tcl` netgen;
`oxb_cfg_tile.spice`, `oxb_cfg8x8.spice` hand-written netlists;
`oxb_cfg8x8.v` structural Verilog; `tile_func.tcl` the PEX bench against the
Verilog (vectors `tests/cases/oxb_cfg_tile.vec`), `tile_shift.tcl` the 101101
shift bench (`tests/cases/oxb_cfg_tile_101101.vec`), `bench.tcl` what both
share; `leakage.tcl`.  Icarus bench: `tests/cases/oxb_cfg8x8_tb.v`.

## Left to do

* Clock skew/timing of the macro is not characterized (no Liberty view; the
  CLK spine is one met4 column from one `oxb__clkbuf_16`).
* Leakage of the service row and the well diodes is not in the figure above.
* The flops other than `oxb__sedfxtp_1` still have the CLK pin-access problem.
