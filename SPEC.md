# oxbiasscan: the specification

This is the library's specification: every limit a check judges, every figure the library is
measured by and every cell, view, bench, fault and corner it is to have.  Code, tests, `FIGURES.md`,
README and reports cite it by section (`SPEC.md 5.6`).  The limits that code reads are also in
`spec/limits.txt`, and the items to build in `spec/items.txt` (read through `tcl/spec.tcl`); the
check `spec_tables` (`tests/spec_tables.tcl`) fails when either differs from the tables here, row
for row.  A limit row is `| id | limit | value |`, its value `op number unit` (`=` for a setting).

Numbers in `../shared/reference/` come from other processes: context, never limits.

## 1. Scope and words

1.1 The library: SKY130 (sky130A) standard cells whose transistor bodies are reachable: every
`sky130_fd_pr__nfet_01v8` in a deep-nwell-isolated pwell (body VNB), every
`sky130_fd_pr__pfet_01v8_hvt` in nwell (body VPB), VNB and VPB on met2 straps of their own.  A
sleeping scan/configuration register built from them keeps its bits at lower power by reverse body
bias (VTMOS: |VAN| = |VAP| offset from the rails; the VTMOS shift-register paper, section II) and by
a reduced sleep supply.  Its worth is the saving proven beside the kit's flops
(`sky130_fd_sc_hd__sdfxtp_1`, `__edfxtp_1`) in the same bench.

1.2 Words.  *Built*: an item of section 11 whose checks all passed in the run (`make test`).
*Met*: a figure of section 9 measured in the run and within its goal.  *Gate*: a check with a
limit; every gate has damage cases (section 10.3).  *Reverse offset* `off`: VNB = -off, VPB =
VDD + off.  *Forward offset*: VNB = +off, VPB = VDD - off.

## 2. Template

2.1 Grid.  Cells are drawn in Magic Tcl (`cells/<cell>/<cell>.tcl`, primitives in
`tcl/oxb_template.tcl`), pins on li1, supplies on met1 rails at the cell's bottom (VGND) and top
(VPWR) edges, rows flipped alternately and sharing rails.

| id | limit | value |
|---|---|---|
| `tpl.row_height` | row height, 16 tracks of 0.34 um | = 5.44 um |
| `tpl.site_width` | SITE `oxb_site` width | = 0.46 um |
| `tpl.rail_width` | VPWR/VGND met1 rail width | = 0.48 um |

2.2 Wells and straps (y from the cell's VGND edge): dnwell over the full cell; bottom nwell strip
-0.40 .. 1.03 closing the dnwell ring; isolated pwell (VNB) 1.03 .. 3.40; top nwell (VPB) 3.40 ..
5.84.  VNB and VPB run on met2 straps of their own, never on VPWR/VGND:

| id | limit | value |
|---|---|---|
| `tpl.vpb_strap_y0` | VPB met2 strap, lower edge | = 0.46 um |
| `tpl.vpb_strap_y1` | VPB met2 strap, upper edge | = 0.74 um |
| `tpl.vnb_strap_y0` | VNB met2 strap, lower edge | = 1.36 um |
| `tpl.vnb_strap_y1` | VNB met2 strap, upper edge | = 1.64 um |

2.3 Devices: `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` only.  No kit cell is
copied or renamed (5.8).  Rows are closed by `oxb__endcapl_4`/`oxb__endcapr_4`; `oxb__tapvb_1` ties
the pwell to VNB and the nwells to VPB through drawn metal.

## 3. Cells

Prefix `oxb__`, the kit's function and pin names, drive suffixes `_1/_2/_4`...  Each cell passes
every gate of section 5 and is reported beside its kit counterpart (8.3).  The list, built and to
build, with the section-11 item of each:

3.1 Built (27): scan flops `sdfxtp_1/_2/_4`; scan flops with asynchronous active-low reset
`sdfrtp_1/_2`; enable flops `edfxtp_1/_2`; scan enable flop `sedfxtp_1`; `mux2_1`; inverters
`inv_1/_4/_12`; buffers `buf_8/_16`; clock buffers `clkbuf_8/_16`; `tiehi_1`, `tielo_1`; the biased
tap `tapvb_1`; end caps `endcapl_4`, `endcapr_4`; fill `fill_1/_2/_4/_8`; decap `decap_4/_8`.

3.2 Logic cells to build, so that real designs synthesize on the library alone: `nand2_1`,
`nor2_1`, `xor2_1`, `xnor2_1`, `a21oi_1`, `o21ai_1`, `inv_2`, `buf_1`, `buf_2`, `buf_4`.

3.3 Flops to build: plain D flop `dfxtp_1`; D flop with asynchronous reset `dfrtp_1`; the
falling-edge scan flop `sdfxtn_1` (pin `CLK_N`, `falling_edge` arcs, `setup_falling` /
`hold_falling`); the integrated clock gate `dlclkp_1` (CLK, GATE -> GCLK, latch transparent while
CLK is low, `clock_gating_integrated_cell`).

## 4. Corners and bias points

4.1 Corners (models from `libs.tech/combined/sky130.lib.spice`); value: model section,
temperature (C), VDD (V):

| id | limit | value |
|---|---|---|
| `corner.tt_025C_1v80` | typical, 25 C, 1.80 V | = tt,25,1.80 - |
| `corner.ss_100C_1v60` | slow, 100 C, 1.60 V | = ss,100,1.60 - |
| `lean.rel_tol` | a value of a bench with the lean model lines against the kit's whole section | = 1e-6 ratio |

A bench loads only the device models it uses (`oxb::lean_header`: the section's `.param` lines,
its transistor and diode parameter and model files and the kit cells' special_nfet/pfet files; the
whole section takes 5-9 CPU s to load, the lean lines 0.1 s); check `lean_models`
(`tests/lean_guard.tcl`) runs a fixed sample of this run's decks with the whole section instead
(a combinational table, a function bench, a flop's first bisection and leakage state, at tt and
ss) and requires every printed value within `lean.rel_tol`.  The benches whose sources stamp a
committed report (`char/compare_seq.tcl`, `bias/leak.tcl`, `bias/sweep.tcl`, `bias/device.tcl`)
keep the whole section until those reports are remade.

Corners to build (section 11): tt at 100 C, 1.80 V (the hot point of the offset sweep, 8.5); an ff
corner (-40 C or 25 C, stated) for retention (8.7); the sleep point of each corner (8.8); a
forward-bias slow corner (8.10).

4.2 Bias points.  The leakage tables report the reverse offsets below; function benches run at
zero and at the deepest of them.

| id | limit | value |
|---|---|---|
| `bias.offsets` | reverse offsets reported | = 0,0.1,0.2,0.3 V |

The offset sweep (8.5) and the bias benches (8.6) run |VAN| = |VAP| in these steps; the gates
of 8.6 judge the first five (0 .. 0.2 V):

| id | limit | value |
|---|---|---|
| `bias.sweep_offsets` | reverse offsets of the sweep | = 0,0.05,0.1,0.15,0.2,0.3,0.4 V |
| `bias.gate_offsets` | reverse offsets the leakage gates judge | = 0,0.05,0.1,0.15,0.2 V |

4.3 Bench corners: corners that benches run but the Liberty does not (value as in 4.1):

| id | limit | value |
|---|---|---|
| `bcorner.tt_100C_1v80` | typical, 100 C, 1.80 V: the hot point of the offset sweep | = tt,100,1.80 - |

4.4 Sleep corners: corners that only the sleep benches (8.7, 8.8) run, beside tt 25 C, tt 100 C
and ss 100 C (value as in 4.1; the mismatch section is the model section's `_mm` twin):

| id | limit | value |
|---|---|---|
| `scorner.ff_025C_1v95` | fast, 25 C, 1.95 V: the fast corner of retention (25 C: at -40 C the leakage currents sit below the solver's resolution) | = ff,25,1.95 - |

4.5 What the kit's models leave out, where results depend on it (check `kit_models`,
`tests/kit_models.tcl`: read from the model files the benches load, every section of 4.1, 4.3 and
4.4 and its `_mm` twin; check `kit_models_selftest`: it fails on a kit that is not there and on a
copy of a kit file with one bin or card changed).
- `sky130_fd_pr__nfet_01v8` has `agidl = 0` in every bin (48 in the combined library, the same
  file in every section; no binned `lagidl`, `wagidl`, `pagidl`, no `agisl`): nfet GIDL is absent.
  `pfet_01v8_hvt` has `agidl != 0`: pfet GIDL is modelled.  GIDL grows with the drain-to-body
  voltage that reverse bias on VNB raises, so every simulated benefit of reverse bias on the nfets
  is an upper bound: the VPWR leakage gate of 8.6, the offset sweep and the (VNB, VPB) search of
  8.5 (`reports/bias.md`), the sleep bias of 8.8 where VNB is below 0 (`reports/sleep.md`).  The
  kit flops simulated beside ours use the same models and lack it too (they also use
  `special_nfet_01v8`, whose bins have `agidl = 0` as well).
- The well diodes (`sky130_fd_pr__model__parasitic__diode_ps2dn` and `..._pw2dn` of the
  combined library, the kit's `..._diode_ps2nw`) give `N = 1.0791` and no `NS`: ngspice scales
  their edge (sidewall) saturation current with temperature by its default `NS = 1`, their area
  current by `N`.  With `NS = N` the dnwell's edge current at 100 C is about half (the ratio is
  measured in `reports/sleep.md`).  The figures use the cards as ngspice reads them (`NS = 1`);
  8.8 reports the bank's wells both ways.

## 5. Cell sign-off gates

A cell is done when all of these pass in `make test`, from source.

5.1 DRC.  Magic `drc(full)` (flat), the kit's `sky130A_mr.drc` (FEOL and BEOL) and the kit's
`sky130A.lydrc` with FEOL on, each on the cell's context: four rows, odd ones flipped, taps and end
caps; the cell beside every other cell, every other cell in sequence above it, the cell repeated,
the others again below.

| id | limit | value |
|---|---|---|
| `drc.errors` | errors of each deck in every context | <= 0 count |

5.2 LVS.  netgen, the kit's sky130A setup with W and L compared to a relative tolerance, the layout
extracted by Magic against the hand-written `cells/<cell>/<cell>.spice`; bodies tied only by drawn
metal.  Port order: every cell lists its pins in one order in every view that lists them: its
signal inputs (in the order of its layout's port indices, from 1), then its outputs, then VGND
VPWR VNB VPB (ports 10 to 13 of the cell frame).  The layout's port indices give this order to the
extracted netlist and the LEF; the schematic's `.subckt` line and the Verilog model's module
header list the same pins in the same order, so a cell instantiated by position gets the circuit
the layout draws.  (Not the kit's SPICE order, which puts the supplies before the outputs.)  Cell
LVS fails when the layout's `.subckt` line differs from the schematic's, naming the pins out of
place; check `lvs_port_order` (`gate.lvs_port_order`) compares, for every cell, the layout's order
with the schematic's, the Verilog model's and the regenerated LEF's.  Damage cases of LVS carry the
term *alone*: every other check of the cell passes on the damaged copy (10.3).

| id | limit | value |
|---|---|---|
| `lvs.w_rel_tol` | W tolerance, relative | = 1e-6 ratio |
| `lvs.l_rel_tol` | L tolerance, relative | = 1e-6 ratio |

5.3 Bodies and taps.  Every nfet body is the context's VNB and every pfet body its VPB, reached
through drawn taps, straps and vias (names from the top level only); no body is a source or drain.
Every diffusion lies within the latch-up distance of a tap tied by drawn metal in its own well
(Magic's LU.2 / LU.2.1 / LU.3; a well is never a tie, and a tap serves only the well it sits in).
Checks `macro.ties` (the bank) and `pnr_ties` (the block), `klayout/ties.py`: connectivity of tap,
licon, li1, mcon and the metals and vias only (never a well), every n-tap on VPB and p-tap on VNB;
each n-diffusion within the distance of such a p-tap of the connected pwell that holds it (dnwell
minus nwell, or the substrate outside both), each p-diffusion of such an n-tap of its connected
nwell; a diffusion that no one well of its kind holds fails.  The report names each far diffusion's
well and distance, and the farthest diffusion of each kind.  `ties_unit` shows the term 5 nm either
side of the limit on drawn layouts, a nearer tied tap in another well counting for nothing (both
kinds).  Damage pairs (one tap replaced by `oxb__fill_2`, same sites, wells, rails and straps;
distances measured and pinned): `bank_latchup_distance` (a slice's first tap in word row 4: an
n-diffusion 16.005 um from the p-taps of its isolated pwell, past; the service row's last tap:
14.665 um, inside) and `pnr_latchup_distance` (row 2 of the block: its last tap, 17.425 um, past;
its second, 13.245 um, inside; no one tap's loss in the block lands between).  The taps of the rows
above and below sit nearer, in other pwells.  Each layout's nwell is one region holding every n-tap,
so no one tap's loss moves a p-diffusion near the limit: that kind is shown on drawn layouts only.

| id | limit | value |
|---|---|---|
| `latchup.tap_distance` | any diffusion to a tap tied by metal | <= 15 um |

5.4 Function.  ngspice on the PEX netlist (R and C) at every corner of 4.1, at zero and at the
deepest reverse offset of 4.2, against the Verilog model in Icarus at every step; a model `x` where
a level is compared is a fault; a bench that compared nothing fails.  Tie, decap and no-device
cells have stated tests instead.

| id | limit | value |
|---|---|---|
| `func.high_level` | a logic 1 read from a PEX output | >= 0.8 xVDD |
| `func.low_level` | a logic 0 read from a PEX output | <= 0.2 xVDD |
| `func.compared` | output values compared by a function bench | >= 1 count |
| `tie.level` | tie output from its rail, 1 uA load and after power-up | <= 0.1 V |
| `decap.ratio` | decap C (AC, 1 MHz) against the drawn gate-oxide estimate | >= 0.5 ratio |
| `nodevice.current` | each supply of a cell with no device, supplies at distinct voltages | <= 1e-9 A |

5.5 LEF.  Magic `lef write`: every li1/met1/met2 shape under a pin or an OBS, every pin rect on its
own net; the regenerated LEF equals the committed one, coordinates to:

| id | limit | value |
|---|---|---|
| `lef.coord_tol` | two coordinates equal when they round alike to | = 0.0005 um |

5.6 Liberty.  Characterized by `char/` (ngspice, one session per cell and corner); the regenerated
library equals the committed one (per cell group and whole), number by number:

| id | limit | value |
|---|---|---|
| `lib.rel_tol` | any number, relative to the larger | = 0.005 ratio |
| `lib.abs_floor` | any number, absolute floor | = 1e-5 - |
| `lib.power_rel_tol` | internal power tables, relative | = 0.02 ratio |
| `lib.leakage_rel_tol` | leakage, relative (no floor) | = 0.005 ratio |
| `lib.bisect_tol` | setup, hold, recovery, removal, pulse widths | = 0.005 ns |

Liberty content to build (section 11): 3x3 setup/hold tables (data slew x clock slew) at least on
`sdfxtp_1` and `sdfrtp_1`; the scan `test_cell` group on the scan flops; `rise_capacitance` /
`fall_capacitance`; output `max_transition` and `max_capacitance`; leakage states with RESET_B = 0;
internal power on flop input pins; `mux2_1` S->X non-unate; constraints and arcs taken at the worst
state of the other inputs (SCE with D/SCD both ways; mux A0/A1 with the other input both ways;
SCD capacitance with SCE = 1); a RESET_B minimum pulse width that resets Q.

5.7 Arc re-simulation.  One arc of every cell with an arc, simulated between table points on the
PEX netlist at tt, against the cell's regenerated tt Liberty group:

| id | limit | value |
|---|---|---|
| `arc.rel_tol` | every table of the arc against the simulation | <= 0.10 ratio |

5.8 No kit look-alike.  KLayout XOR of diff, poly and met1 against every same-width kit cell at
origin and top, mirrored:

| id | limit | value |
|---|---|---|
| `xor.rel_window` | XOR area in each kit cell's window against ours there | >= 0.40 ratio |

## 6. The bank (`oxb_cfg8x8`)

6.1 An 8-word x 8-bit scan configuration bank, one scan chain, tiled from a 4-bit slice
(`oxb_cfg_tile`) and a service row (`macro/`).

6.2 Gates, on the slice and the bank: DRC with the three decks of 5.1 (errors <= 0); LVS and the
body check of 5.2/5.3 on one netlist extracted flat with the top cell's labels only; PEX function
of the slice against its Verilog (5.4 levels); Icarus of the bank; LEF pins (5.5).

6.3 The 101101 shift bench (the VTMOS shift-register paper, section 3.2, as the reference
pattern): on the slice's PEX at every corner of 4.1, at zero and the deepest reverse offset: clear
by a write, 101101 through SI, three flush clocks; Q0..Q3 after each of ten clocks equal the
values written by hand in `tests/cases/oxb_cfg_tile_101101.vec`; every stage at every clock and
bias point measured and compared, or the bench fails.

| id | limit | value |
|---|---|---|
| `shift.clocks` | clocks of the 101101 shift bench compared at every stage and bias point | = 10 count |

## 7. The P&R block (`pnr/`, `oxb_block`)

7.1 Physical sign-off.  An OpenROAD-placed and routed block that uses every logic cell (with a
clock tree); its merged layout passes the three decks of 5.1 (errors <= 0), LVS against the
router's netlist expanded to the cells' schematics, and the body check of 5.3, on one netlist
extracted flat with the block's own labels only.

7.2 Timing constraints (`pnr/oxb_block.sdc`), applied to the routed block:

| id | limit | value |
|---|---|---|
| `sta.clock_port` | clock port | = ck - |
| `sta.clock_period` | clock period (100 MHz) | = 10.0 ns |
| `sta.input_delay` | input delay of every signal input | = 1.0 ns |
| `sta.output_delay` | output delay of every output | = 1.0 ns |
| `sta.output_load` | load on every output | = 0.01 pF |
| `sta.derate_early` | timing derate, early (cells and nets) | = 0.95 - |
| `sta.derate_late` | timing derate, late (cells and nets) | = 1.05 - |
| `sta.max_transition` | design max_transition | = 0.75 ns |
| `sta.max_capacitance` | design max_capacitance | = 0.2 pF |
| `sta.max_fanout` | design max_fanout | = 10 - |

7.3 Timing corners: OpenSTA on the routed block with OpenRCX parasitics extracted with the kit's
rules `libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`, each Liberty corner with its RC:

| id | limit | value |
|---|---|---|
| `sta.rc.tt_025C_1v80` | RC rules of tt_025C_1v80 | = nom - |
| `sta.rc.ss_100C_1v60` | RC rules of ss_100C_1v60 | = max - |

7.4 Timing verdict: at each corner of 7.3, zero violations of each kind (setup, hold, transition,
capacitance, fanout); WNS and TNS reported.  The SDC, derates, limits and corner-RC pairs that STA
really used (read back from its own output) equal 7.2 and 7.3 (check `pnr_sta_spec`).

| id | limit | value |
|---|---|---|
| `sta.violations` | violations of each kind at each corner | <= 0 count |

7.5 To build (section 11): an OpenROAD-flow-scripts platform `platform/oxbiasscan/` (VNB/VPB on
nets of their own, taps at the latch-up distance of 5.3) and `gcd` from `$FLOW_HOME/designs/src`
routed on it, with the sign-off of 7.1 and the timing of 7.2-7.4, beside the kit's `sky130hd`
platform; `gcd` synthesized by yosys on the library's Liberty alone and proven equal to its RTL.

## 8. Benches

Every bench runs one ngspice thread per run, one run folder per worker, fixed seeds, limits by
count.  Kit cells are simulated in the same bench from their own layout extracted by the same
Magic flow (kit PEX) and from their SPICE; the kit flops' VNB is the p-substrate.

8.1 Function (5.4) and arc (5.7) benches: built.

8.2 The 101101 shift bench (6.3): built.

8.3 Beside the kit (`make compare`, `reports/cells.md`): area, delay at a light and a heavy load,
input capacitance, energy per cycle, leakage at the offsets of 4.2, ours (PEX) beside kit PEX and
kit SPICE: built.

8.4 Device bench (`make device-bench`, check `device_bench`): the VTMOS shift-register paper's
Ids-Vgs family (its section 2.1) redrawn for `nfet_01v8` in the template's isolated pwell: a test
device drawn in the well stack of 2.2, Magic-extracted; body offset VAN (body = gate - VAN, the
paper's definition) at Vds of `device.vds_family`; the fixed-body family (VNB = 0, -0.1, -0.2 V)
at `device.vds_fixed`; tt_025C_1v80 and ss_100C_1v60; drain, source and body currents; a table and
a plot with a log current axis in `reports/`.  The paper's 65 nm currents are context only.

| id | limit | value |
|---|---|---|
| `device.w` | test device width | = 1.0 um |
| `device.l` | test device length | = 0.15 um |
| `device.vgs` | gate-source voltages | = 0,0.05,0.1,0.15,0.2 V |
| `device.van` | body offsets VAN (body = gate - VAN) | = 0,0.05,0.1,0.15,0.2 V |
| `device.vds_family` | Vds of the VAN family | = 0.2 V |
| `device.vds_fixed` | Vds of the fixed-body family | = 1.8 V |
| `device.vnb_fixed` | body voltages of the fixed-body family | = 0,-0.1,-0.2 V |

8.5 Offset sweep (`make bias-sweep`, `reports/bias.md`; check `bias_report`: the committed report
is the one the current sources give): one ngspice session per corner (4.1 and 4.3), the offsets
`bias.sweep_offsets`, every flop of ours (PEX) and kit `sdfxtp_1`, `edfxtp_1` in the same session
(their own layouts extracted by the same flow, and their SPICE; their VNB is the p-substrate).
Per offset and stored state (Q = 0, Q = 1; clock stopped low, D = Q): current from VPWR, into VPB,
out of VNB, total standby power VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB); clock-to-Q rise and fall
at `sweep.load` and `sweep.slew`; energy per cycle at `sweep.clock` with D toggling at
`sweep.activity`; power-delay product = (energy per cycle x clock + standby) x mean clock-to-Q.
Our cells get the well diodes the extraction lacks, from the kit's parasitic diode models
(`sky130_fd_pr__model__parasitic__diode_ps2dn`, dnwell to p-substrate; `..._pw2dn`, isolated pwell
to dnwell) sized by the drawn dnwell and pwell of the cell as it sits in an array (area, and the
perimeter that does not abut a neighbour), `bias/wells.tcl`.  Also the (VNB, VPB) pair with the
lowest total standby power per corner, bit held, on the grid `plane.step` over VNB 0 .. -0.4 V and
VPB - VDD 0 .. 0.4 V at nominal supply (`make bias-plane`, in the report).

| id | limit | value |
|---|---|---|
| `sweep.load` | clock-to-Q load | = 0.005 pF |
| `sweep.slew` | CLK and D slew, 20-80 % | = 0.053 ns |
| `sweep.clock` | clock of the energy run | = 10 MHz |
| `sweep.activity` | D toggles per clock in the energy run | = 0.5 - |
| `plane.step` | grid step of the (VNB, VPB) search | = 0.1 V |

8.6 Bias gates, in `make test`.  Leakage (checks `bias_leak_<corner>` measure, at each corner
of 4.1 and 4.3, every flop of ours, the slice and the kit flops by operating point with the stored
state confirmed; `leak_monotonic_<corner>` judge tt and ss): VPWR (channel) leakage falls with every
step of `bias.gate_offsets`, for every flop and the slice, each state; the total standby power is
figure `standby_monotonic` (section 9).  Held bit (checks `bias_hold_<corner>`, tt and ss): clock
stopped low, inputs at their sleep levels, Q = 0 and Q = 1, bodies ramped from zero to
`hold.offset` and back once in `hold.ramp_slow` and once in `hold.ramp_fast` (the fastest edge a
bias generator is taken to give), on every flop's PEX netlist and on the slice: Q never crosses
`hold.mid_rail`, and the flop then captures and shifts correctly.

| id | limit | value |
|---|---|---|
| `leak.rises` | rises of VPWR leakage over `bias.gate_offsets`, each flop, the slice, each state, tt and ss | <= 0 count |
| `hold.offset` | deepest offset of the held-bit bench | = 0.4 V |
| `hold.ramp_slow` | slow body ramp | = 1e-6 s |
| `hold.ramp_fast` | fast body ramp | = 1e-8 s |
| `hold.mid_rail` | Q stays on its side of this part of VDD | = 0.5 xVDD |

8.7 Retention (`bias/retention.tcl`): a flop keeps its bit at a reduced supply, clock stopped
low, inputs at their isolation levels (SCE 0, DE 0, RESET_B 1) with D and SCD at the complement
of the bit (the worse sense), PEX with well diodes, over local mismatch: every transistor's
threshold shift drawn from the kit's mismatch model of the corner's `_mm` section (`tt_mm`,
`ss_mm`, `ff_mm`: its nominal and its one-deviation value read from the kit, the draws ours, fixed
seed).  A sample holds at a point when the operating point started from the state keeps Q and
the latch nets on their sides (5.4 levels); an op that does not converge from the state is solved
again from the state at 0.9 of the supply, then with gmin 1e-15 S (1e-18 S first), and one that
converges from none does not hold
(ngspice's transient-op fallback is off: a transient of microseconds would leave a node that moves
on femtoamperes where the start put it).  Its retention voltage is the lowest supply on the
`retention.step` grid at which it holds (`make retention`, every flop of ours and the kit's
`sdfxtp_1`, zero and sleep bias, reports/sleep.md).  Gate (checks `retention_<corner>`, every
sleep corner): every sample of every flop of ours, each state, holds at VPWR_sleep less
`retention.margin`, at zero bias and at the sleep bias; the kit's `sdfxtp_1` likewise at its own
sleep point.

| id | limit | value |
|---|---|---|
| `retention.samples` | Monte Carlo samples per flop, corner and stored state | = 200 count |
| `retention.seed` | seed of the draws | = 20261217 - |
| `retention.margin` | sleep supply above the worst sample's retention voltage | = 0.05 V |
| `retention.step` | supply grid of the retention voltage | = 0.01 V |

8.8 Sleep (`bias/sleep.tcl`).  The sleep point of each sleep corner is VPWR_sleep, VNB, VPB:
VPWR_sleep the worst retention voltage of 8.7 (all our flops, zero and sleep bias) plus
`retention.margin`, and the (VNB, VPB) of the `plane.step` grid (VNB 0 .. -0.4 V, VPB - VPWR
0 .. 0.4 V) with the lowest standby of the slice there, inputs at their isolation levels (all
data 0).  The kit's `sdfxtp_1` sleeps at its own best: its worst retention voltage plus the
margin, VNB = 0 (its pwell is the substrate), the best VPB of the same grid.  Checks
`sleep_point_<corner>`: the point is the one the rules give (supply from the retention report,
bias the plane's minimum).  The bank's sleep power (check `bank_sleep`): 16 slices, the service
row's cells and the macro's well diodes from its drawn areas, at nominal, at the best bias at
nominal supply and at the sleep point, beside 64 kit `sdfxtp_1` with their nwell diodes (the
kit's model of that junction, `sky130_fd_pr__model__parasitic__diode_ps2nw` of its ngspice
library), at nominal and at their sleep point; the energy to enter and leave sleep and the
break-even time; the macro's wells apart (dnwell area, dnwell edge, pwell), the slices'
body-terminal share, and the bound the wells alone set (wells / the kit's whole sleep power).
The wells also with `NS = N` (4.5) at the same sleep points, the kit's nwell diode likewise, and
the greatest ours / kit sleep ratio that gives: the figures use the cards as ngspice reads them
(`NS = 1`: the kit's models as given, and the larger dnwell edge current when hot); `NS = N` is
the sensitivity.
The entry/exit sequence (checks `sleep_seq_<corner>`, tt and ss in `make test`): on the
extracted slice with well diodes, Q = 0 and 1 in every bit, clock stopped low, inputs to their
isolation levels, VPWR ramped to VPWR_sleep, then the bodies to the sleep bias, held, the bodies
back, VPWR back, then a clean shift.  Where ours sleeps above the kit flop (hot corners), the
junction areas of the devices that leak in sleep are to be cut (item `fix.sleep_junctions`, not
built: at the hot corners the macro's wells alone draw more than the kit's whole sleep power
with the kit's cards as ngspice reads them, and with `NS = N` (4.5) more than the figure's goal
allows the whole bank (reports/sleep.md, the bound both ways), so no flop drawn on this template
meets `figure.sleep_vs_kit_sleep` there; the slices' junctions, the part a cut reaches, are under half
the bank's sleep power and their drawn edges 15-35 % above the rule minimum).  A Liberty at the tt sleep point (`lib/oxbiasscan__tt_025C_sleep.lib`,
leakage per state; check `sta_read_sleep`); check `lib_sleep_confirm` re-measures every state of
every cell with a transistor with a bench of its own, sharing no code with the characterizer.

| id | limit | value |
|---|---|---|
| `sleep.tt_025C_1v80` | sleep point: VPWR_sleep, VNB, VPB | = 0.35,-0.2,0.35 V |
| `sleep.tt_100C_1v80` | sleep point: VPWR_sleep, VNB, VPB | = 0.35,0,0.35 V |
| `sleep.ss_100C_1v60` | sleep point: VPWR_sleep, VNB, VPB | = 0.44,0,0.44 V |
| `sleep.ff_025C_1v95` | sleep point: VPWR_sleep, VNB, VPB | = 0.35,-0.4,0.75 V |
| `ksleep.tt_025C_1v80` | kit `sdfxtp_1` sleep point: VPWR_sleep, VNB, VPB | = 0.30,0,0.30 V |
| `ksleep.tt_100C_1v80` | kit `sdfxtp_1` sleep point: VPWR_sleep, VNB, VPB | = 0.35,0,0.35 V |
| `ksleep.ss_100C_1v60` | kit `sdfxtp_1` sleep point: VPWR_sleep, VNB, VPB | = 0.37,0,0.37 V |
| `ksleep.ff_025C_1v95` | kit `sdfxtp_1` sleep point: VPWR_sleep, VNB, VPB | = 0.35,0,0.75 V |
| `libsleep.leakage_rel_tol` | an independent bench against the sleep Liberty's leakage, each state and each cell's difference of states (check `lib_sleep_confirm`) | = 0.10 ratio |
| `seq.supply_ramp` | VPWR ramp between nominal and VPWR_sleep (a regulator's fastest) | = 1e-6 s |
| `seq.bias_ramp` | body ramp between zero and the sleep bias (a bias pump's fastest) | = 1e-6 s |

8.9 Independent Liberty bench (to build): a bench sharing no code with `char/` re-measures every
Liberty entry type of every cell at both corners; delays, transitions, CLK->Q within 3 %,
capacitance 5 %, internal power 10 %, leakage 10 %, constraints and pulse widths 10 ps + 5 %;
senses, edges and related pins by simulation; every constraint the worst over the other inputs'
states.

8.10 Forward bias and frequency (to build): clock-to-Q or delay, energy and standby of every flop
and drive cell at forward offsets 0 .. 0.4 V with the body-diode current; a Liberty corner at the
recommended slow-corner offset; the slice's register power from 100 kHz to 8 MHz (`make
freq-sweep`, reported, not a pass mark).

8.11 Clock gate glitch bench (to build): GATE toggling while CLK is high never makes a GCLK
pulse, at tt and ss, on PEX.

## 9. Figures

Each figure is measured by `make test` as `FIGURES.md` states; one not measured is unmet.

| id | limit | value |
|---|---|---|
| `figure.area_sdfxtp_1` | `oxb__sdfxtp_1` area / kit `sdfxtp_1` | <= 1.25 x |
| `figure.flop_clkq` | flop clock-to-Q at the light load, PEX / kit PEX, worst | <= 1.10 x |
| `figure.flop_standby` | flop standby at zero bias, PEX / kit PEX, worst | <= 1.00 x |
| `figure.drive_delay` | drive-cell delay at the light load, PEX / kit PEX, worst | <= 1.00 x |
| `figure.standby_monotonic` | rises of total standby power with reverse offset 0 .. 0.2 V (8.5), every flop and the slice, tt and ss | <= 0 count |
| `figure.sleep_vs_nominal` | bank sleep power per bit (8.8) / kit `sdfxtp_1` at nominal, tt 25 C | <= 0.001 x |
| `figure.sleep_vs_kit_sleep` | bank sleep power per bit / kit flop at its own best sleep point, every corner of 8.7 | <= 0.5 x |

## 10. CI and checks

10.1 `.ci/run` installs what it uses, passes with an empty `HOME`, runs `make test` and prints
`N passed, N failed` and the unmet list (10.2).  Its time on 2 cores is a figure; measured on more
cores it is an estimate (CPU time / 2) and says so: no bound either way, since CPU seconds
here move with the core count and the load (`reports/cost.md`, runs).  Where the CPU goes:
`reports/cost.md` (`make cost-report`: CPU per stage beside the baseline run of
`tests/cases/cost_baseline.txt`, the characterization's sessions and transients per cell, corner
and kind, the projection for the cells of 3.2 and 3.3).  The plan to stay within 60 minutes on 2
cores as the library grows: every bench loads only the models it uses (4.1); CI characterizes the
two corners of 4.1 in full, and each further PVT or bias corner is regenerated by `make` outside CI
while CI re-runs a fixed sample of its Liberty (one combinational cell, one flop) against the
committed file; 3x3 constraint tables come only with searches seeded from the neighbouring table
point (about 4 rounds where a full bracket takes 9), falling back to the full bracket.

| id | limit | value |
|---|---|---|
| `figure.ci_time` | `.ci/run` from a fresh clone on 2 cores | <= 60 min |
| `figure.damage_time` | the damage stage on 2 cores | <= 6 min |
| `figure.ci_cpu_ratio` | make test CPU against the baseline run of tests/cases/cost_baseline.txt | <= 0.55 x |
| `figure.char_flop_median` | characterization session per flop and corner, median, 1x1 constraint tables | <= 60 s |

10.2 The unmet list, printed by every `make test`: every figure of section 9 and 10.1 not met
(an estimate is not a measurement) and every item of section 11 not built, one row each.  It is
empty only when all is built and met; no release (git tag) is cut while it holds a row (check
`release`).

10.3 Damage cases: every gate has a case just past its limit, each side and kind, that must fail by
its named check for the reason named, and a twin just inside that passes it; cases are patches a
test applies to a copy (`tests/cases/damage/`), never a switch in the product.  A case marked
*alone* also requires every other check of its cell to pass on the copy (the copy holds this run's
build of the cell, so make reruns only what the edit reaches); the count is reported.  Reported in
`reports/damage.md`.

10.4 No false pass: a failed, killed or empty run fails; a check that compared nothing fails; every
entry point exits non-zero on a failure; no committed view is overwritten by one whose checks
failed.  Determinism: one run folder per worker, one ngspice thread per run, fixed seeds, limits by
count, never by seconds; no run reads the user's rc files.

10.5 Verdicts that cannot go stale, a tree that can move.  Every rule lists every file its tool
reads.  Check `make_deps` (`tests/deps_check.tcl`) holds the rules of the block's and the bank's
checks against `tests/cases/deps_inputs.txt`, the files each step's processes opened, traced with
strace on a built tree (`make deps-trace`, outside `make test`; never read from the rules): with
`make -t -W` in a scratch build of empty files, touching each traced input remakes that check,
and a traced script changed since the trace fails the check until the trace is made again.  Check
`tree_moved` (`tests/tree_moved.sh`): no build file the block's and the bank's checks read holds
the tree's path, and a copy of the tree elsewhere, the original hidden, passes the block's STA,
DRC, LVS and body checks.  Damage pairs `deps_magic_drc_def` (the block's Magic DRC rule without
its DEF) and `moved_rcx_log` (an OpenRCX log naming its rules by the tree's path).  Not yet: the
cells' rules (`mk/checks.mk`, `mk/views.mk`) traced alike, and every other check (the cells' DRC
contexts, the characterization and lean decks, the bias benches, which name netlists by the tree's
path) run in a moved tree (items `gate.deps_cells`, `gate.tree_moved_all`).

## 11. Items: built and to build

`spec/items.txt` holds these rows; an item is built when every check in its "built when" column
passed (or is N/A) in the run, and is a "not built" row of the unmet list (10.2) until then.  A
cell item's checks are the cell gates of section 5 (`@cell`: `drc_magic`, `drc_mr`, `drc_feol`,
`lvs`, `lef_pins`, `bodies`, `xor_kit`, `sim_<corner>`, `lef_equal`, `arc`, `lib_equal_<corner>`
for each corner of 4.1).  Checks named for items not built yet are the names their builders give
them.

<!-- the table: `tclsh tests/spec_tables.tcl . items` prints it from spec/items.txt -->

| item | kind | section | built when | what |
|---|---|---|---|---|
| `oxb__sdfxtp_1` | cell | 3.1 | `@cell` | scan flop, drive 1 |
| `oxb__sdfxtp_2` | cell | 3.1 | `@cell` | scan flop, drive 2 |
| `oxb__sdfxtp_4` | cell | 3.1 | `@cell` | scan flop, drive 4 |
| `oxb__sdfrtp_1` | cell | 3.1 | `@cell` | scan flop with asynchronous reset, drive 1 |
| `oxb__sdfrtp_2` | cell | 3.1 | `@cell` | scan flop with asynchronous reset, drive 2 |
| `oxb__edfxtp_1` | cell | 3.1 | `@cell` | enable flop, drive 1 |
| `oxb__edfxtp_2` | cell | 3.1 | `@cell` | enable flop, drive 2 |
| `oxb__sedfxtp_1` | cell | 3.1 | `@cell` | scan enable flop, drive 1 |
| `oxb__mux2_1` | cell | 3.1 | `@cell` | 2-input mux |
| `oxb__inv_1` | cell | 3.1 | `@cell` | inverter, drive 1 |
| `oxb__inv_4` | cell | 3.1 | `@cell` | inverter, drive 4 |
| `oxb__inv_12` | cell | 3.1 | `@cell` | inverter, drive 12 |
| `oxb__buf_8` | cell | 3.1 | `@cell` | buffer, drive 8 |
| `oxb__buf_16` | cell | 3.1 | `@cell` | buffer, drive 16 |
| `oxb__clkbuf_8` | cell | 3.1 | `@cell` | clock buffer, drive 8 |
| `oxb__clkbuf_16` | cell | 3.1 | `@cell` | clock buffer, drive 16 |
| `oxb__tiehi_1` | cell | 3.1 | `@cell` | tie high |
| `oxb__tielo_1` | cell | 3.1 | `@cell` | tie low |
| `oxb__tapvb_1` | cell | 3.1 | `@cell` | biased tap (pwell to VNB, nwells to VPB) |
| `oxb__endcapl_4` | cell | 3.1 | `@cell` | left end cap |
| `oxb__endcapr_4` | cell | 3.1 | `@cell` | right end cap |
| `oxb__fill_1` | cell | 3.1 | `@cell` | fill, 1 site |
| `oxb__fill_2` | cell | 3.1 | `@cell` | fill, 2 sites |
| `oxb__fill_4` | cell | 3.1 | `@cell` | fill, 4 sites |
| `oxb__fill_8` | cell | 3.1 | `@cell` | fill, 8 sites |
| `oxb__decap_4` | cell | 3.1 | `@cell` | decap, 4 sites |
| `oxb__decap_8` | cell | 3.1 | `@cell` | decap, 8 sites |
| `oxb__nand2_1` | cell | 3.2 | `@cell` | 2-input NAND |
| `oxb__nor2_1` | cell | 3.2 | `@cell` | 2-input NOR |
| `oxb__xor2_1` | cell | 3.2 | `@cell` | 2-input XOR |
| `oxb__xnor2_1` | cell | 3.2 | `@cell` | 2-input XNOR |
| `oxb__a21oi_1` | cell | 3.2 | `@cell` | 2-input AND into 2-input NOR |
| `oxb__o21ai_1` | cell | 3.2 | `@cell` | 2-input OR into 2-input NAND |
| `oxb__inv_2` | cell | 3.2 | `@cell` | inverter, drive 2 |
| `oxb__buf_1` | cell | 3.2 | `@cell` | buffer, drive 1 |
| `oxb__buf_2` | cell | 3.2 | `@cell` | buffer, drive 2 |
| `oxb__buf_4` | cell | 3.2 | `@cell` | buffer, drive 4 |
| `oxb__dfxtp_1` | cell | 3.3 | `@cell` | plain D flop |
| `oxb__dfrtp_1` | cell | 3.3 | `@cell` | D flop with asynchronous active-low reset |
| `oxb__sdfxtn_1` | cell | 3.3 | `@cell` | falling-edge scan flop (CLK_N) |
| `oxb__dlclkp_1` | cell | 3.3 | `@cell` | integrated clock gate (clock_gating_integrated_cell) |
| `corner.tt_025C_1v80` | corner | 4.1 | `lib_equal_tt_025C_1v80`, `tile.shift_tt_025C_1v80` | tt, 25 C, 1.80 V: Liberty, function and shift benches |
| `corner.ss_100C_1v60` | corner | 4.1 | `lib_equal_ss_100C_1v60`, `tile.shift_ss_100C_1v60` | ss, 100 C, 1.60 V: Liberty, function and shift benches |
| `corner.tt_100C_1v80` | corner | 4.3 | `bias_leak_tt_100C_1v80` | tt, 100 C, 1.80 V: the hot point of the offset sweep |
| `corner.ff` | corner | 4.4 | `retention_ff_025C_1v95`, `sleep_point_ff_025C_1v95` | ff, 25 C, 1.95 V: the fast corner of retention and sleep |
| `corner.sleep` | corner | 8.8 | `sleep_point_tt_025C_1v80`, `sleep_point_tt_100C_1v80`, `sleep_point_ss_100C_1v60`, `sleep_point_ff_025C_1v95` | the sleep point of each sleep corner (VPWR_sleep, VNB, VPB) |
| `corner.ss_fb` | corner | 4.1 | `lib_equal_ss_fb`, `sta_read_fb` | slow corner at the recommended forward offset (Liberty named for its bias) |
| `view.lib_3x3` | view | 5.6 | `libbench_constraints_3x3` | 3x3 setup/hold tables (data slew x clock slew) on sdfxtp_1 and sdfrtp_1 |
| `view.lib_test_cell` | view | 5.6 | `lib_test_cell` | scan test_cell group on every scan flop |
| `view.lib_rf_cap` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | rise_capacitance and fall_capacitance on every input |
| `view.lib_out_limits` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | output max_transition and max_capacitance from the characterized ranges |
| `view.lib_reset_leak` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | leakage states with RESET_B = 0 |
| `view.lib_input_power` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | internal power on flop CLK and data pins |
| `view.lib_mux_nonunate` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | mux2_1 S->X non-unate |
| `view.lib_worst_state` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | SCE constraints, mux A0/A1 arcs and SCD capacitance at the worst state of the other inputs |
| `view.lib_reset_pulse` | view | 5.6 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | RESET_B minimum pulse width that resets Q |
| `view.lib_sleep` | view | 8.8 | `sta_read_sleep`, `lib_sleep_equal`, `lib_sleep_confirm` | Liberty at the tt sleep point (voltage_map with VPWR_sleep and the bias), leakage per state confirmed by an independent bench |
| `gate.lvs_port_order` | gate | 5.2 | `lvs_port_order` | layout port order = schematic .subckt order = Verilog and LEF pin order, every cell |
| `gate.ties_metal_only` | gate | 5.3 | `macro.ties`, `pnr_ties`, `ties_unit` | every tap's p-tap and n-tap reaches its strap through metal, every device within the latch-up distance of such a tap in its own well (bank and block) |
| `gate.make_deps` | gate | 10.5 | `make_deps` | every rule of the block's and the bank's checks lists the files its tool reads (traced) |
| `gate.tree_moved` | gate | 10.5 | `tree_moved` | no check of the block or the bank depends on where the tree lies |
| `gate.deps_cells` | gate | 10.5 | `make_deps_cells` | the cells' rules (mk/checks.mk, mk/views.mk) traced and held like the block's |
| `gate.tree_moved_all` | gate | 10.5 | `tree_moved_all` | every check passes in a moved tree (cells' DRC contexts, characterization and lean decks, bias benches) |
| `gate.block_timing` | gate | 7.4 | `pnr_sta_tt_025C_1v80`, `pnr_sta_ss_100C_1v60`, `pnr_sta_spec` | the block timed at tt/nom and ss/max RC, zero violations, constraints as specified |
| `gate.leak_monotonic` | gate | 8.6 | `bias_leak_tt_025C_1v80`, `bias_leak_ss_100C_1v60`, `leak_monotonic_tt_025C_1v80`, `leak_monotonic_ss_100C_1v60` | VPWR leakage falls with reverse offset 0..0.2 V, every flop and the slice, each state |
| `gate.bias_hold` | gate | 8.6 | `bias_hold_tt_025C_1v80`, `bias_hold_ss_100C_1v60` | a held bit survives the bias transition (1 us and the fastest edge), then captures and shifts |
| `gate.sleep_sequence` | gate | 8.8 | `sleep_seq_tt_025C_1v80`, `sleep_seq_ss_100C_1v60` | sleep entry and exit on the extracted slice with well diodes, Q = 0 and 1 in every bit |
| `gate.retention_mc` | gate | 8.7 | `retention_tt_025C_1v80`, `retention_tt_100C_1v80`, `retention_ss_100C_1v60`, `retention_ff_025C_1v95` | every Monte Carlo retention sample held at the sleep supply less the margin, every sleep corner |
| `gate.fb_function` | gate | 8.10 | `fbb_func_ss_100C_1v60` | every flop's function vectors pass on PEX at ss at the recommended forward offset |
| `gate.clock_gate_glitch` | gate | 8.11 | `dlclkp_glitch_tt_025C_1v80`, `dlclkp_glitch_ss_100C_1v60` | no GCLK pulse from GATE toggling while CLK is high |
| `bench.function` | bench | 8.1 | `oxb__sdfxtp_1.sim_tt_025C_1v80`, `oxb__sdfxtp_1.sim_ss_100C_1v60`, `oxb__inv_1.arc` | function and arc benches (the cell gates of SPEC.md 5.4, 5.7) |
| `bench.shift_101101` | bench | 8.2 | `tile.shift_tt_025C_1v80`, `tile.shift_ss_100C_1v60` | the 101101 shift bench on the slice's PEX |
| `bench.compare` | bench | 8.3 | `fig:flop_clkq`, `fig:flop_standby`, `fig:drive_delay` | beside the kit: ours PEX, kit PEX, kit SPICE in the same bench |
| `bench.device` | bench | 8.4 | `device_bench` | Ids-Vgs family of nfet_01v8 in the isolated pwell, drain/source/body currents, tt and ss |
| `bench.bias_sweep` | bench | 8.5 | `bias_report` | offset sweep 0..0.4 V, every flop beside kit sdfxtp_1/edfxtp_1: leakage, clock-to-Q, energy, PDP, well diodes |
| `bench.bias_plane` | bench | 8.5 | `bias_report` | lowest total standby (VNB, VPB) pair per corner, bit held |
| `bench.retention` | bench | 8.7 | `retention_report`, `sleep_unit` | data-retention voltage over local mismatch, 200 samples per corner and state, fixed seed (make retention) |
| `bench.sleep_point` | bench | 8.8 | `sleep_point_tt_025C_1v80`, `sleep_point_tt_100C_1v80`, `sleep_point_ss_100C_1v60`, `sleep_point_ff_025C_1v95` | sleep point per corner at the lowest power per held bit with the retention margin |
| `bench.bank_sleep` | bench | 8.8 | `bank_sleep`, `sleep_energy_tt_025C_1v80`, `sleep_energy_tt_100C_1v80`, `sleep_energy_ss_100C_1v60`, `sleep_energy_ff_025C_1v95` | the bank's sleep power beside 64 kit sdfxtp_1 at their best reduced supply; entry/exit energy, break-even time |
| `bench.lib_independent` | bench | 8.9 | `libbench_tt_025C_1v80`, `libbench_ss_100C_1v60` | independent Liberty bench: every entry type of every cell, both corners |
| `bench.forward_bias` | bench | 8.10 | `fbb_bench` | forward offsets 0..0.4 V: clock-to-Q/delay, energy, standby, body-diode current |
| `bench.freq_sweep` | bench | 8.10 | `freq_sweep_report` | the slice's register power 100 kHz..8 MHz beside four kit sdfxtp_1 (make freq-sweep) |
| `bench.slice_falling` | bench | 8.2 | `tile_n.shift_tt_025C_1v80`, `tile_n.shift_ss_100C_1v60` | the 101101 bench on a slice of falling-edge scan flops |
| `fault.lvs_wl_schematic` | fault | 5.2 | `damage_lvs_w_schematic_past`, `damage_lvs_l_schematic_past` | W, then L, of one device just past the LVS tolerance in the schematic only: LVS alone fails |
| `fault.lvs_port_swap` | fault | 5.2 | `damage_lvs_port_swap_mux2_past`, `damage_lvs_port_swap_sdfxtp_past` | two ports swapped in a .subckt line: LVS fails naming them |
| `fault.tap_vpb_cut` | fault | 5.3 | `damage_bank_vpb_strap_cut_past`, `damage_pnr_vpb_strap_cut_past`, `damage_bank_vnb_strap_cut_past`, `damage_pnr_vnb_strap_cut_past`, `damage_bank_vpb_via_past`, `damage_pnr_vpb_via_past` | a tap's VPB (and VNB) tie cut in the bank and the block: caught though the wells join |
| `fault.tap_missing` | fault | 5.3 | `damage_bank_latchup_distance_past`, `damage_pnr_latchup_distance_past` | one tap replaced by fill in the bank and in the block: a diffusion past the latch-up distance from every tap of its own pwell, though taps of the neighbouring rows' pwells are nearer |
| `fault.stale_rule` | fault | 10.5 | `damage_deps_magic_drc_def_past` | the block's Magic DRC rule without the DEF its tool reads: make_deps fails naming the rule and the file |
| `fault.moved_tree` | fault | 10.5 | `damage_moved_rcx_log_past` | an OpenRCX log naming its SPEF by the tree's absolute path: tree_moved fails, the block's STA checks failing in the copy |
| `fault.bias_hold_weak` | fault | 8.6 | `damage_bias_hold_weak_past` | a copy whose feedback is weakened so the held bit flips: the bias-transition gate fails |
| `fix.sleep_junctions` | cell | 8.8 | `sleep_junction_fix` | drawn junction areas of the devices that leak in sleep cut where the kit flop sleeps lower (hot corners), before/after reported (not built: the wells alone exceed the kit, 8.8) |
| `fault.sleep_keeper` | fault | 8.8 | `damage_sleep_keeper_weak_past`, `damage_sleep_supply_low_past` | weakened keeper: the sleep sequence fails; sleep supply below the worst retention sample plus the margin: the retention gate fails |
| `block.bank` | block | 6.2 | `macro.drc_magic`, `macro.drc_mr`, `macro.drc_feol`, `macro.lvs`, `macro.bodies`, `macro.func`, `macro.lef_pins`, `macro.lef_equal` | the 8x8 scan bank oxb_cfg8x8 |
| `block.slice` | block | 6.2 | `tile.drc_magic`, `tile.drc_mr`, `tile.drc_feol`, `tile.lvs`, `tile.bodies`, `tile.sim_tt_025C_1v80` | the 4-bit slice oxb_cfg_tile |
| `block.pnr` | block | 7.1 | `pnr_drc`, `pnr_lvs`, `pnr_bodies` | oxb_block placed, routed and merged: DRC, LVS, bodies |
| `block.orfs_platform` | block | 7.5 | `orfs_platform` | OpenROAD-flow-scripts platform platform/oxbiasscan |
| `block.gcd` | block | 7.5 | `gcd_drc`, `gcd_lvs`, `gcd_bodies`, `gcd_sta_tt_025C_1v80`, `gcd_sta_ss_100C_1v60` | gcd routed on the platform: sign-off and timing |
| `block.gcd_synth` | block | 7.5 | `synth_gcd_equiv` | gcd synthesized on the library's Liberty alone, proven equal to its RTL |