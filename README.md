# oxbiasscan

A SKY130 (sky130A) standard-cell library whose transistor bodies are reachable: every nfet_01v8
sits in deep-nwell-isolated pwell (body VNB), every pfet_01v8_hvt in nwell (body VPB), and VNB/VPB
run on met2 straps of their own, never on VPWR/VGND. A sleeping scan/configuration register built
from these cells keeps its bits at lower power in sleep: above all by a reduced sleep supply, and
by reverse body bias (VTMOS: bodies offset by |VAN| = |VAP| from the rails) where it pays, at the
cold corners (`reports/sleep.md`).

Cells (27): scan flops `oxb__sdfxtp_1/_2/_4`, scan flops with asynchronous active-low reset
`oxb__sdfrtp_1/_2`, enable flops `oxb__edfxtp_1/_2`, scan enable flop `oxb__sedfxtp_1`, scan mux
`oxb__mux2_1`, inverters `oxb__inv_1/_4/_12`, buffers `oxb__buf_8/_16`, clock buffers
`oxb__clkbuf_8/_16`, `oxb__tiehi_1`, `oxb__tielo_1`, the biased tap `oxb__tapvb_1`, end caps
`oxb__endcapl_4`/`oxb__endcapr_4`, fill `oxb__fill_1/_2/_4/_8`, decap `oxb__decap_4/_8`.  Macro: `oxb_cfg8x8`,
an 8-word x 8-bit scan configuration bank tiled from a 4-bit slice (`macro/`, see its README).

## Two commands

```sh
export PDK_ROOT=/opt/pdk PDK=sky130A     # the kit, read in place; nothing of it is copied here
make -j"$(nproc)" test                    # rebuild every view from source and run every check:
                                          # the failures, the unmet list, "N passed, N failed"
make -j"$(nproc)"                         # the same, then (only if all passed) update the committed
                                          # LEF (cells/, macro/) and Liberty (lib/)
```

`make help` lists every target (one view or check of one cell: `make drc-oxb__inv_1`, `lvs-`,
`lef-`, `sim-`, `char-`, `xor-`, `mag-`, `gds-`, `pex-`; the block `make pnr-test`, the bank
`make macro-test`).  `.ci/run` is what CI runs: `.ci/install.sh` (apt packages, only when
missing), `tcl/versions.tcl` (every tool and the kit by exact version, `reports/versions.md`),
then `make test`; it passes with an empty `HOME`.  A missing `$PDK_ROOT`, kit or tool, an unknown
cell or corner stops with its name and a non-zero exit.

## The views, where they lie, how a flow reads them

| view | committed | built (never committed) | read by |
|---|---|---|---|
| layout | `cells/<cell>/<cell>.tcl` (Magic Tcl over `tcl/oxb_template.tcl`) | `build/mag/<cell>.mag`, `.gds` | Magic (`make gds-<cell>`); the block merges the `.mag` under its DEF |
| abstract | `cells/<cell>/<cell>.lef`, SITE `oxb_site` in `tech/oxbiasscan.lef` | `build/lef/` | OpenROAD after the kit's `sky130_fd_sc_hd__nom.tlef`, then `tech/oxbiasscan.lef` (`pnr/scripts/common.tcl`) |
| timing, power | `lib/oxbiasscan__tt_025C_1v80.lib`, `__ss_100C_1v60.lib`; the sleep point `__tt_025C_sleep.lib` | `build/lib/` | OpenROAD/OpenSTA `read_liberty`; `pg_pin` VPWR/VGND (`related_bias_pin` VPB/VNB) and VPB/VNB (`nwell`/`pwell`), each signal pin related to VPWR/VGND |
| schematic | `cells/<cell>/<cell>.spice` (hand-written; pins in the layout's port order, SPEC.md 5.2) | `build/ext/<cell>/` (extracted, PEX) | netgen LVS; ngspice benches |
| behaviour | `cells/<cell>/<cell>.v` (Icarus model, same port order) | | Icarus; the block's LVS and the bank's simulation |
| bank `oxb_cfg8x8` | `macro/*.tcl`, `macro/oxb_cfg8x8.lef`, `.v`, `.spice` | `build/macro/` | as a hard macro (`macro/README.md`) |
| block `oxb_block` | `pnr/` (OpenROAD scripts, SDC, netlist) | `build/pnr/` | `make pnr`, `pnr/README.md` |

Every body is a pin: nfets sit in deep-nwell-isolated pwell (VNB), hvt pfets in nwell (VPB), both
on met2 straps of their own (SPEC.md 2.2); `oxb__tapvb_1` ties them, at most 15 um from any
diffusion of its own well (SPEC.md 5.3).  A flow connects VNB and VPB like VGND and VPWR (the
block: `pnr/scripts/bias.tcl`).

## Headline figures

From `bash .ci/run` on a fresh clone of c77a5b8, empty `HOME`, pinned to 2 cores of this machine
(`taskset -c 0,1`), 2026-12-18 00:40-01:22 UTC: 677 passed, 0 failed, 2,502 s.  Ours (Magic PEX)
over the kit's cell extracted by the same flow, in the same bench (`FIGURES.md` says how each is
measured; SPEC.md 9 and 10.1 set the goals).

| figure | goal | measured |
|---|---|---|
| `oxb__sdfxtp_1` area / kit `sdfxtp_1` | <= 1.25x | 1.333x (35.03 / 26.28 um2) |
| flop clock-to-Q, light load, worst | <= 1.10x | 1.415x (`oxb__sdfxtp_2` fall, tt) |
| flop standby at zero bias, worst | <= 1.00x | 1.952x (`oxb__edfxtp_2`, tt) |
| drive-cell delay, light load, worst | <= 1.00x | 1.330x (`oxb__buf_16`, tt) |
| bank sleep power per bit / kit `sdfxtp_1` at nominal, tt 25 C | <= 0.001x | 0.00094x (met) |
| bank sleep power per bit / kit `sdfxtp_1` at its own sleep point | <= 0.5x | tt 25 C 0.98x, ff 25 C 0.21x, tt 100 C 2.55x, ss 100 C 4.18x |
| total standby falls with reverse offset 0 .. 0.2 V | 0 rises | 141 of 144 steps rise |
| CI time on 2 cores | <= 60 min | 41.7 min (met) |
| the damage stage on 2 cores | <= 6 min | 11.1 min |
| flop characterization session, median | <= 60 s | 83.3 s |

`make test`'s CPU over the baseline (`ci_cpu_ratio`, goal 0.55x) is an estimate only: the baseline
ran on 8 cores (4,814 CPU s here against its 9,776).  Every other row of the unmet list (45 in that
run) is an item not built yet: the cells of SPEC.md 3.2 and 3.3, the independent Liberty bench,
forward bias, the ORFS platform, the cells' rules traced and a moved tree for every check (10.5).

## Map

| where | what |
|---|---|
| `SPEC.md` | the specification: template, cells, corners, every limit, figures, items to build; `spec/` its tables for code (`tcl/spec.tcl`) |
| `FIGURES.md` | how each figure is measured; the unmet list (SPEC.md 10.2) is printed by every `make test` |
| `Makefile`, `mk/*.mk` | the flow, one concern a file; `mk/run.sh` runs the stages of `make test` |
| `cells/<cell>/` | each cell's layout script, schematic, Verilog model and LEF |
| `tcl/` | the template (`oxb_template.tcl`), Magic steps (`tcl/magic/`), the checks' verdict scripts |
| `char/` | the characterizer (ngspice), function and arc benches, the comparison with the kit |
| `bias/` | body-bias and sleep benches: device, leakage, held bit, sweep, retention, sleep |
| `klayout/` | the ties check and the kit look-alike XOR |
| `macro/`, `pnr/` | the bank and the P&R block, each with its README |
| `tests/` | self-tests and damage cases (`tests/cases/damage/`: every gate just past and just inside its limit) |
| `reports/` | reports the flow writes: `cells.md` (beside the kit), `damage.md`, `bias.md`, `sleep.md`, `retention.txt`, `device.md`, `cost.md` (where the CPU goes, and every measured run) |
| `docs/flow.md` | how a check reports, the template's wells, every view and check with its tool, the characterizer's numerics, what was found out about the tools |

## Status

All 27 cells pass every per-cell check of `make test` from a rebuild from source (DRC in three
decks in 4-row contexts, LVS, bodies, function on PEX at tt and ss and at zero and deepest
reverse bias, LEF and Liberty equal to the committed ones, arc re-simulation, no kit look-alike);
the bank and the P&R block pass DRC, LVS, the body and tie checks, and the block times clean at
both corners of SPEC.md 7.3.  The tie check measures every diffusion against the taps of its own
well (SPEC.md 5.3).  The block's and the bank's rules list every file their tools read (check
`make_deps`, against a strace of each step) and their checks pass in a copy of the tree with the
original hidden (`tree_moved`; SPEC.md 10.5).  Every gate has damage cases (`reports/damage.md`).
What is not built or not met is the unmet list, printed by every run.

Open, and known:
- The kit's models leave out nfet GIDL (`agidl = 0` in every `nfet_01v8` bin) and give the well diodes
  no `NS` (ngspice takes 1): every simulated saving of reverse bias on the nfets is an upper bound,
  and the wells' edge current when hot depends on `NS` (SPEC.md 4.5; `reports/sleep.md` gives the
  bank's sleep power both ways: with `NS = N` the worst ratio to the kit is 3.54x instead of 4.18x).
- Our flops are slower than the kit's on like-for-like PEX (clock-to-Q 1.2-1.4x at the light load)
  and larger (`oxb__sdfxtp_1` 14 sites = 1.33x the kit's 26.28 um2; the target was 1.25x).
- Reverse body bias at nominal supply does not pay (`reports/bias.md`, SPEC.md 8.5): the VPWR
  (channel) leakage of every flop and of the slice falls at every step (gates `leak_monotonic_*`
  pass), but it is 1-2 % of the standby; the current into VPB (pfet gate-induced drain leakage and
  junctions) dominates and grows with VPB, so the total standby rises by ~48-50 % at tt and 14-29 % at
  ss from 0 to 0.2 V (figure `standby_monotonic` unmet).  The kit's flops, biased on VPB only, rise
  alike.  On the (VNB, VPB) plane the lowest standby keeps VPB at VDD: at tt VNB = -0.4 V gains
  ~1 %, at ss zero bias is best for most flops (VNB = -0.1 V gains at most 3.5 %, `sdfxtp_4`): the
  lever is the reduced sleep supply (SPEC.md 8.8).  Ours stand at 1.5-2.0x
  the kit's PEX standby at tt and ss (larger junction areas, well diodes), and 1.3-1.5x its
  clock-to-Q; reverse bias slows ours 4 % (tt) to 7 % (ss) at 0.2 V.
- Sleep (`reports/sleep.md`): the bank holds its bits at 0.35 V (tt), at 13.6 fW a bit, 0.00094x the
  kit flop at nominal (figure `sleep_vs_nominal` met) and 0.98x the kit flop at its own sleep point
  (0.30 V), 0.21x at ff 25 C, but 2.55x at tt 100 C and 4.18x at ss 100 C (figure
  `sleep_vs_kit_sleep`, goal 0.5x, unmet).  The kit's nwell junction is priced by the kit's own
  model of it (`..._diode_ps2nw` of its ngspice library); until 2026-12-17 the dnwell model ps2dn
  stood in for it and overstated the kit's sleep power 4x when hot (ss 100 C: 21.6 pW against
  5.2 pW), which had put us at 1.01x.  When hot the macro's wells (its dnwell's area 4.4 pW and
  edge 7.5 pW a bit, its pwell 1.2 pW at ss, by the kit's dnwell models) are 60 % of the bank's
  sleep power and alone 2.5x (ss) and 1.3x (tt 100 C) the kit flop's whole: no flop drawn on this
  template meets the figure there, so the junction cut of `fix.sleep_junctions` is not built (the
  slices' body-terminal current, 94 % of their sleep power at ss, flows through drawn diffusion
  edges 15-35 % above the rule minimum).  Our worst retention voltage over mismatch is also higher
  at ss (0.39 V against the kit's 0.32 V).  Reverse bias pays in sleep at tt 25 C (VNB -0.2 V) and
  ff 25 C (VNB -0.4 V, VPB +0.4 V), not when hot; forward VPB (below VPWR) costs more than it saves
  on the wells (a hand run, not in `make test`: `oxb__sedfxtp_1` at ss with VPB 0.05 V below VPWR
  leaks 22 % more).  Entering and leaving sleep costs 7-19 pJ:
  break-even after 0.8-4.8 ms.
- Retention voltages (`reports/retention.txt`) are not reproducible to one 0.01 V step: ngspice's
  `op` carries its start over from the op before it in a session, so a sample at its fold can read
  lost in one session and held solved alone (`oxb__sdfxtp_2` sample 77 at tt: lost at 0.29 V in the
  report, held at 0.27 V alone); the worst values may be high by a step or two (conservative for
  retention, pessimistic for power).  The retention gate's damage case therefore sits 25 mV below the
  worst sample, not one step.  `make retention` takes ~2.5 CPU h (about 30 min on 8 cores).
- Setup/hold tables are 1x1; min pulse width and recovery/removal are single values.
- CTS does not choose `oxb__clkbuf_8` (OpenROAD 26Q2 gives the branches the root's type); it is
  used as the clock input buffer.
- Magic's extresist counts coupling capacitance twice (`reports/parasitics.md`); Liberty and the
  benches use its R+C netlist as it is (pessimistic).

