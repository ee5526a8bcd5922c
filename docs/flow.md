# oxbiasscan: how the flow works

The front door is `README.md`; this page holds the detail a developer needs: how a check
reports, the unmet list, the template, every view and check with its tool and sources, the
characterizer's numerics and what was found out about the tools.  Limits are SPEC.md's, cited
by section.

## How a check reports, and why it cannot lie

- Every check writes `build/results/<check>.res`: `PASS what`, `FAIL what: why`, or `N/A what: why`
  for a check that cannot fail on that cell (the arc re-simulation of a cell with no input; the
  XOR of a cell no kit cell is as wide as); N/A is listed and counted neither passed nor failed.
- Every entry point (`make`, `make test`, `make cell`, `make <view>-<cell>`, `make macro-test`,
  `make pnr-test`) removes the earlier results of its checks, runs them in stages (`mk/run.sh`,
  one sub-make each), and `tcl/summarize.tcl` prints each failure, the unmet list and
  `N passed, N failed`, and exits non-zero when any check failed, did not run (its inputs failed
  to build) or a stage failed.  A run that checked nothing fails.
- A tool runs inside its check: a crash, a kill or a missing report is a FAIL of that check.
  KLayout's exit status is kept (`<report>.rc`) and its report must be whole and hold every rule
  of the deck (`tcl/lyrdb_count.tcl`); Magic's report must end with its error count.  The function
  bench counts what it compared and fails at zero, and a model that gives `x` where it must give
  0/1 is a fault.  Every equality check counts the tokens it compared.
- Each rule lists every file its check reads, the committed LEF and Liberty included.  `make`
  compares nothing with the committed views (it is about to replace them); it copies them only
  when every other check passed, and otherwise says so and exits 1.
- A stage runs in a process group of its own: `kill` (TERM), Ctrl-C (INT) or HUP to `make` stops
  every tool of the running stage and no later stage starts.
- Sealed tools (`mk/setup.mk`): ngspice `-n` (no `.spiceinit` or `spice.rc` anywhere), Magic with
  the kit's rc only, KLayout `-b` with no user Python site or KLayout paths, OpenSTA and OpenROAD
  `-no_init`; `tests/sealed.sh` builds a cell twice, under an empty and a hostile `HOME` (and rc files
  in the work folders), and shows every output byte-identical (check `sealed`).
  `tests/env_selftest.sh`: `PDK=nokit`, no `PDK_ROOT`, a missing tool and a tool of another
  version each stop with a message naming them (check `env_selftest`).

## The specification and the unmet list

`SPEC.md` is the library's specification: the template, the cells built and to build, corners and
bias points, every gate's limit, the P&R block's timing constraints and corners, the benches, the
figures and the CI budget; everything here cites it by section (`SPEC.md 5.6`).  The limits that
code reads are in `spec/limits.txt` (read through `tcl/spec.tcl`: `spec::value arc.rel_tol`; from
make or a shell, `tclsh tcl/spec.tcl value arc.rel_tol`; KLayout's Python parses the same lines),
the items to build in `spec/items.txt`; the check `spec_tables` (`make spec`) fails when either
differs from SPEC.md's tables or a goal of `FIGURES.md` from its limit.

`FIGURES.md` says how each figure of SPEC.md 9 and 10.1 is measured.  The last stage of `make
test` and `make` (`make figures`, `tcl/figures.tcl`) prints the unmet list (SPEC.md 10.2) before
the counts: `unmet: N (F figures not met, E estimated, I items not built)` and one row per figure
not met (or not measurable: "missing", or its bench "not built"), per figure measured only by an
estimate (the CI time on more than 2 cores: CPU time / 2, no bound of the 2-core wall time; "estimate" in its row
and verdict) and per item of `spec/items.txt` not built in this run (an item is built when every
check it names passed or is N/A; until then the row names the first check missing).  The list does
not fail a run; the check `release` fails when a git tag exists while the list holds a row.

## The template (tcl/oxb_template.tcl)

16 tracks of 0.34 um: rows 5.44 um tall, SITE `oxb_site` 0.46 x 5.44 (tech/oxbiasscan.lef, read
after the kit's tech LEF), met1 rails 0.48 um (VGND at y 0, VPWR at 5.44), signal pins on li1.

Well stack-up, y in um from the cell's VGND edge:

| layer | y | why |
|---|---|---|
| dnwell | 0 .. 5.44, full width | 6.3 um dnwell spacing > row height: it must merge with neighbours and rows |
| nwell, bottom strip | -0.40 .. 1.03 | closes the dnwell ring below the pwell (0.40 outside, 1.03 inside) |
| isolated pwell (VNB) | 1.03 .. 3.40 | n-diff 1.37 .. 3.06 (0.34 from nwell) |
| nwell, top (VPB) | 3.40 .. 5.84 | p-diff from 3.58 (0.18 inside) |
| met2 VPB strap | 0.46 .. 0.74 | over the bottom strip; taps reach it with licon/mcon/via1 |
| met2 VNB strap | 1.36 .. 1.64 | over the pwell |

Implants across the rails: every cell with hvt pfets covers its full width with hvtp and psdm from
the nwell edge (psdm from y 3.455) to 0.20 past the VPWR edge, and the flops (pfets in the bottom
strip) also from 0.20 past the VGND edge over that strip (Magic mask hints, `oxb::hvtp_cover`).
Rows sharing a rail then overlap by 0.40 on these layers instead of meeting with sub-0.38 gaps that
Magic bridged with steps in the parent (those steps violated hvtp.2/psdm.1 against a third cell).
The outer rows of a block (and of a DRC context) are closed by edge wells, dnwell 0.20 and nwell
0.60 beyond them (`oxb::edge_wells`), so that psdm does not straddle the dnwell edge (dnwell.5).

Flipped rows share a rail and merge their nwell strips around it. Rows are closed left and right
by `oxb__endcapl_4` / `oxb__endcapr_4` (full-height nwell over the dnwell edge); `oxb__tapvb_1`
taps the pwell to VNB and both nwell regions to VPB and must sit close enough that every diffusion
lies within 15 um of a tap of its own pwell or nwell (LU.2/LU.2.1/LU.3: Magic's full DRC, and
`macro.ties`/`pnr_ties` on the bank and the block). Cell layouts are Magic Tcl scripts with
explicit coordinates (`cells/<cell>/<cell>.tcl`); the `.mag` is rebuilt from them.

Electromigration (drive cells).  SkyWater publishes no current-density limit; we assume the
estimate used in the open-source sky130 community (Open Circuit Design): 0.65 mA per um of width,
DC/average, for met1 and met2, and we count no current in li1 (no figure).  The drive cells
(`inv_4/_12`, `buf_8/_16`, `clkbuf_8/_16`) fold their devices into fingers sharing diffusion and
collect the output on a met1 strap 0.60 um wide over the li1 one, so the output carries 0.39 mA
average; the 0.48 um rails carry 0.31 mA within a cell (a row's sum is the PDN's: met4/met5 straps).
0.39 mA is a 16x buffer switching its largest table load, 2.88 pF at 1.8 V, at 75 MHz (0.4 pF: 540
MHz); above that, split the load.

## Flow (Makefile, mk/*.mk)

| view / check | tool | source |
|---|---|---|
| layout `.mag`, GDS | Magic batch Tcl | `tcl/magic/layout.tcl`, `gds.tcl` |
| DRC context (4 rows, odd ones flipped, taps, end caps: the cell beside every other cell; every other cell in sequence above it; the cell repeated; the others again below) | Magic | `tcl/oxb_context.tcl` |
| DRC | Magic `drc(full)` flat; KLayout `sky130A_mr.drc` (FEOL+BEOL); `sky130A.lydrc` with FEOL on (run-time copy under build/) | `tcl/magic/drc.tcl`, `tcl/lydrc_feol.tcl` |
| LVS | netgen vs the hand-written `cells/<cell>/<cell>.spice`; the kit's setup with W and L compared exactly (the kit allows 1 %) | `tcl/lvs_ok.tcl`, `tech/netgen_setup.tcl` |
| port order (cell LVS; check `lvs_port_order` in stage checks) | one order per cell in every view that lists pins: signal inputs (the layout's port indices from 1), outputs, then VGND VPWR VNB VPB; cell LVS fails when the layout's `.subckt` line differs from the schematic's, naming the pins; `lvs_port_order`: layout = schematic = Verilog header = regenerated LEF for every cell (not the kit's SPICE order, which puts the supplies before the outputs) | `tcl/port_order.tcl`, `mk/checks.mk` |
| body ties through drawn metal (checks `macro.ties`, `pnr_ties`, `ties_unit`; SPEC.md 5.3) | KLayout connectivity of tap, licon, li1, mcon and the metals and vias only (never a well): every n-tap on VPB and p-tap on VNB, every diffusion within `latchup.tap_distance` of a tap so tied in its own well (the connected pwell, dnwell minus nwell or the substrate, or nwell that holds it), on the bank and the block; `ties_unit` on drawn layouts 5 nm either side of the distance, a nearer tap in another well counting for nothing; damage pairs `bank_latchup_distance` (16.005 / 14.665 um) and `pnr_latchup_distance` (17.425 / 13.245 um) | `klayout/ties.py`, `tests/ties_unit.py` |
| the kit's models (checks `kit_models`, `kit_models_selftest`; SPEC.md 4.5) | from the model files the benches load: `nfet_01v8` and `special_nfet_01v8` have `agidl = 0` in every bin of every section (nfet GIDL absent: every saving of reverse bias on the nfets is an upper bound), `pfet_01v8_hvt` has it, the well diodes give `N = 1.0791` and no `NS` (ngspice's default `NS = 1` sets their edge current's temperature scaling); copies with one planted fault fail by name | `tests/kit_models.tcl`, `mk/bias.mk` |
| lean models (check `lean_models`; SPEC.md 4.1) | the benches load only the models they use (`oxb::lean_header`); a fixed sample of this run's decks (inv_1's characterization, sdfxtp_1's function bench, sdfxtp_1's first bisection and leakage state; tt and ss) re-run with the kit's whole section: every printed value within `lean.rel_tol` | `tests/lean_guard.tcl`, `mk/lean.mk` |
| cost (`make cost-report`) | CPU per stage of the last `make test` beside a baseline run (`tests/cases/cost_baseline.txt`), each characterization session's seconds and transients by kind, the projection for the open issues' cells | `tcl/cost.tcl` -> `reports/cost.md` |
| bodies | the context with each row's VNB/VPB straps joined to two labelled met3 columns, extracted flat keeping only its own labels (no cell's label names a node): every nfet body is VNB, every pfet body VPB, none a source/drain | `tcl/magic/extract_flat.tcl`, `tcl/bodies_ok.tcl` |
| PEX | Magic extresist, R and C | `tcl/magic/extract.tcl` |
| function | ngspice on PEX at tt and ss, zero and 0.3 V reverse bias, vs Icarus on the Verilog model | `char/functest.tcl` |
| LEF | Magic `lef write`: wells from `-hide`; on li1/met1/met2 pins = all the net's shapes and OBS = every other net exactly, or, for a pin with a labelled met1 way in, only its labelled met1 (committed in `cells/<cell>/`); LEF pins checked against layout shapes and nets, every li1/met1 shape under a pin or OBS | `tcl/magic/lef.tcl`, `tcl/lef_pins.tcl` |
| Liberty | Tcl characterizer driving ngspice, one session per cell and corner (committed in `lib/`); flops: `ff` group, CLK->Q 7x7, setup/hold, recovery/removal, pulse widths | `char/liberty.tcl`, `char/liberty_seq.tcl` |
| regenerated = committed | token compare: Liberty numbers within 0.5 % or 1e-5; internal power 2 %; leakage 0.5 %; setup/hold/recovery/removal/pulse widths within one bisection step (5 ps); LEF numbers equal to 0.0005 um; LEF per cell, Liberty per cell group (`-cell`) and whole | `tcl/viewcmp.tcl` |
| arc re-simulation | one arc between table points: every table of it within 10 % of the simulated value (too fast or too slow alike), the cell's regenerated tt group (which the committed library equals) | `char/arccheck.tcl` |
| no kit look-alike | KLayout XOR of diff/poly/met1 vs same-width kit cells, at origin and top, mirrored: fails when in some kit cell's window the XOR is below 0.40 of our area there | `klayout/xor_kit.py` |
| rules that cannot go stale, a tree that can move (checks `make_deps`, `tree_moved`; SPEC.md 10.5) | every rule of the block's and the bank's checks lists the files its tools read: `make_deps` holds the rules against `tests/cases/deps_inputs.txt`, which `make deps-trace` writes by running each step under strace on a built tree (about 2 minutes); after changing a script a traced step reads, run `make deps-trace` (or `make deps-trace STEPS=<target>`) and commit the list, or `make_deps` fails naming the step.  No check of the block or the bank depends on where the tree lies: `tree_moved` finds no tree path in the files they read, copies the tree elsewhere, hides the original and reruns the block's STA, DRC, LVS and body checks in the copy | `tests/deps_check.tcl`, `tests/deps_trace.tcl`, `tests/tree_moved.sh`, `mk/pnr.mk` |
| damage cases (stage `damage`; `make damage-test`) | every gate: a case just past its limit must fail the check named for it, for the reason named; its twin just inside must pass it; one scratch copy of the sources per group (`reports/damage.md`); a case marked *alone* (the LVS cases) also requires every other check of its cell to pass on the copy, which holds this run's build of the cell so that make reruns only what the edit reaches (the count is reported) | `tests/damage.tcl`, `tests/damage_cases.tcl`, `tests/cases/damage/*.tcl` |
| block P&R (stage pnr of `make test`; `make pnr-test`) | OpenROAD (with CTS), merged GDS DRC; LVS and bodies on one netlist extracted flat with the block's own labels only; OpenRCX + OpenSTA at tt (nom RC) and ss (max RC): zero violations, and what STA used read back against SPEC.md 7.2/7.3 (`make test` prints its table) | `pnr/`, `mk/pnr.mk` |
| macro (stage `macro` of `make test`) | slice and 8x8 bank: DRC (3 decks); LVS and bodies on one netlist extracted flat with the top cell's own labels only (a body joins VNB/VPB only through drawn taps, straps and vias); PEX ngspice of the slice vs its Verilog; the 101101 shift bench (SPEC.md 6.3) on the slice's PEX at tt and ss, zero and 0.3 V reverse bias, against values written by hand (`make test` prints its tables); Icarus of the bank; LEF | `macro/`, `mk/macro.mk`, `tcl/magic/extract_flat.tcl` |
| held bit through the bias transition (checks `bias_hold_<corner>` in `make test`; `make bias-hold`; SPEC.md 8.6) | ngspice on every flop's PEX and the slice's, one session per netlist and corner: clock low, Q = 0 and 1 (slice 0101, 1010), inputs at sleep levels (SCE = DE = WE = 0, RESET_B = 1; D, SCD, SI at the bit and at its complement), bodies 0 -> 0.4 V and back in 10 ns and in 1 us: Q never crosses 0.5 VDD at any time point (sleep entry and ramps), then the flop captures through D and shifts through SCD (the slice: a write and four shifts through SI); a dead, cut or empty run fails; judge self-test `bias_hold_unit` | `bias/hold.tcl`, `mk/bias_hold.mk` |
| beside the kit | same bench on the kit's layout extracted by our Magic flow (kit PEX: the like-for-like row; netgen-checked against the kit's SPICE) and on the kit's SPICE (flops: also on our schematic) | `char/compare.tcl`, `char/compare_seq.tcl`, `tcl/kitext_ok.tcl` -> `reports/cells.md` |
| device bench (`make device-bench`; check `device_bench` in stage checks) | test structure (one nfet_01v8, W/L of SPEC.md 8.4, isolated pwell in dnwell with its nwell ring, p-tap B, n-tap NW) drawn with the template, Magic drc(full) + both KLayout decks standalone, netgen LVS vs its schematic, Magic extraction; ngspice per corner (one session): Ids-Vgs at body = gate - VAN and at fixed body, drain/source/body/NW currents, the well junctions from the kit's diode models (read at their cathode); the check reruns it and compares every table number with the committed report (0.5 % or 1e-16 A) | `bias/oxb_nfet_test.tcl`, `bias/device.tcl`, `mk/device.mk` -> `reports/device.md`, `reports/device_ids_vgs.svg` |
| well diodes | the junctions Magic's extraction lacks, dnwell to substrate (`..._diode_ps2dn`) and isolated pwell to dnwell (`..._pw2dn`), sized from the drawn wells of a layout and its subcells, as a cell in an array or a block alone; read at their cathode (at a biased anode ngspice loses the pw2dn current); check `wells_unit` on hand-made layouts | `bias/wells.tcl` |
| standby by operating point (checks `bias_leak_<corner>` at tt, ss and tt 100 C; `make bias-leak`) | one ngspice session per corner: every flop of ours (PEX + well diodes), the slice, kit `sdfxtp_1`/`edfxtp_1` (kit PEX, kit SPICE; their VNB is the substrate), each stored state set by `.nodeset` from a switch-level evaluation of the netlist and read back after every op, the offsets of SPEC.md 4.2; gates `leak_monotonic_<corner>` (VPWR leakage falls at every step 0..0.2 V, tt and ss, every flop and the slice, each state), figure `standby_monotonic`; unit test `leak_unit` | `bias/leak.tcl`, `mk/bias_leak.mk` |
| the offset sweep (`make bias-sweep`, outside `make test`: ~6 CPU min a corner) | the static half above, the (VNB, VPB) plane (`make bias-plane`, ~5 CPU min), the dynamic half (`make bias-sweep-tran`: clock-to-Q and energy per cycle of every flop and the kit's in one session per corner), joined in `reports/bias.md` with plots; check `bias_report` (in `make test`): the committed report was made from the current sources (a hash of every file the sweep comes from); `bias_sweep_selftest`: the tables' worst/least values and failing runs | `bias/plane.tcl`, `bias/sweep.tcl`, `bias/report.tcl`, `mk/bias.mk`, `mk/bias_sweep.mk` -> `reports/bias.md` |
| retention over mismatch (checks `retention_<corner>` at the four sleep corners; `make retention`, ~3 CPU h, outside `make test`; SPEC.md 8.7) | every flop of ours and kit `sdfxtp_1` (PEX, well diodes), clock stopped, isolation levels with D and SCD at the complement of the bit: every transistor's threshold shift from the kit's mismatch model of the corner's `_mm` section (its nominal and one-deviation `delvto` read back from the kit with AGAUSS redefined; linear in the draw, checked), our own seeded normal draws set by `alter` on the loaded flop (a parse per sample costs too much: ngspice's expansion grows with the square of the instances), one operating point per sample, state and supply from `.nodeset` values at that supply; the gate: all 200 samples of each state hold at VPWR_sleep less the margin, zero and sleep bias; `make retention`: each sample's retention voltage on the 0.01 V grid -> `reports/retention.txt` (check `retention_report`: made from the current sources) | `bias/retention.tcl`, `mk/sleep.mk` |
| sleep point, energy, the bank (checks `sleep_point_<corner>`, `sleep_energy_<corner>`, `bank_sleep`; `make sleep-report`; SPEC.md 8.8) | standby by operating point (the leak bench's session, lean models) of the bank's parts (16 slices, service-row cells, the macro's well diodes from its drawn areas) and of kit `sdfxtp_1` (with its nwell junction) on the (VNB, VPB) grid at the sleep supply and at nominal; the sleep point judged against the rules (supply from the retention report, bias the grid's lowest); the energy to enter and leave sleep from one transient of the rail ramps; break-even time; figures `sleep_vs_nominal`, `sleep_vs_kit_sleep` | `bias/sleep.tcl` -> `reports/sleep.md` |
| Liberty at the tt sleep point (`make lib-sleep`; checks `lib_sleep_equal`, `sta_read_sleep`, `lib_sleep_confirm`, `lib_sleep_unit`; SPEC.md 8.8) | leakage per state of every cell at VPWR_sleep and the sleep bias by operating point (flops: Q = 0 and 1 at the isolation levels, SCD = 0 and 1; the state read back), well diodes as in an array, voltage_map at the sleep point, pins and functions from the tt library, no timing; OpenSTA reads it; a bench of its own (`tests/lib_sleep_confirm.tcl`: decks written from each cell's PEX netlist, Verilog and LEF, no code shared with `char/` or `bias/`) confirms every state of every cell with a transistor (54 states of 20 cells) within `libsleep.leakage_rel_tol`, each cell's mean and the differences of its states too; cells with no transistor at 0 (a swap of a scan flop's SCD = 0 and SCD = 1 states, 1-3 % apart, is under that tolerance and not caught) | `char/liberty_sleep.tcl`, `mk/lib_sleep.mk`, `tests/lib_sleep_confirm.tcl` -> `lib/oxbiasscan__tt_025C_sleep.lib` |
| sleep entry and exit (checks `sleep_seq_<corner>`, tt and ss in `make test`; `make sleep-seq` all four) | the slice's PEX with well diodes: a pattern loaded, clock stopped, inputs to isolation levels, VPWR to VPWR_sleep, bodies to the sleep bias, dwell, back, then a clean shift and a parallel write; Q never crosses mid-rail of the supply at that instant; weakened-keeper damage pair | `bias/sleepseq.tcl`, `mk/sleep_seq.mk` -> `reports/sleep_sequence.svg` |
| min and max in both orders (checks `minmax_unit`, `minmax_selftest` in stage checks) | every worst/least/greatest value a check judges, a report prints or the Liberty holds, as a small named proc on made-up unequal inputs in both orders: `max_capacitance`/`default_max_transition` (the table ends), input capacitance (larger of rise and fall), `min_pulse_width` (larger of the two Q directions), the bisections' smallest passing value (in ngspice), the figures' worst ratio at any position, "lowest standby" of `reports/cells.md`, viewcmp's relative base, the device bench's largest difference; the self-test applies each min/max swap of `tests/cases/minmax/swaps.tcl` to a scratch copy and requires the unit test to fail by that value's tag (the sleep and leakage procs: `sleep_unit`, `leak_unit`) | `tests/minmax_unit.tcl`, `tests/minmax_selftest.tcl`, `mk/minmax.mk` |
| a dead simulator (check `ngrun_unit`; damage group `ngspice`) | every bench's ngspice run (cells' function bench, characterizer, arc check, comparison benches, the slice's benches, the sleep energy, the leak, hold, sweep and retention runs; the retention sessions through `oxb::ngrun_exit`: the process only, a failed op being a result there) goes through `oxb::ngrun`: a killed run, a non-zero exit, an error line or a run that printed nothing fails the bench as "ngspice failed (<deck>): <ngspice's first error line>" or "ngspice was killed (<deck>): <signal>"; an empty netlist is named; killed-ngspice damage cases for the leak, hold, retention and sweep runs, `char/compare_seq.tcl`'s in `ngrun_unit` | `char/ngrun.tcl`, `tests/ngrun_unit.tcl`, `tests/cases/damage/ngspice.tcl` |
| where the flop's parasitics come from (`make parasitics`, one-off) | bench on schematic, extracted devices, C only, R and C, ours and the kit's; per-net C, R, geometry, knock-outs | `char/parasitics.tcl` -> `reports/parasitics.md` |

Corners: `tt_025C_1v80` (tt, 25 C, 1.80 V) and `ss_100C_1v60` (ss, 100 C, 1.60 V), models from
`libs.tech/combined/sky130.lib.spice`. Liberty measurement definitions are in its header comment.

## Characterization (char/)

One ngspice session per cell and corner (`set num_threads=1`: ngspice's default two OpenMP
threads gave no speed here and halve the throughput of a parallel make).  Measurement definitions
are in the Liberty header.  So that a rebuild on another machine gives the committed numbers:

- ngspice's step control ignores charge errors below `chgtol` (1e-14 C by default), more than a
  cell output moves (1 fF x 1.8 V); benches set `chgtol=1e-16` (`char/spice.tcl`);
- the combinational cells' largest time step is a tenth of a lower estimate of the output edge and
  never over 20 ps (`oxb::max_step`): without it a fast edge got two or three points, transitions
  were 6 % off the converged value and moved ~1 % between CPUs (CI failed on it); a buffer's fast
  inner stage still needs this cap (with 50 ps its transitions moved 1 % for a 3 % step change);
- a flop's CLK->Q and RESET_B->Q runs take at most 50 ps (`oxb::seq_max_step`): they are long and
  flat, the fixed cap made them twice as slow, and with chgtol the tables agree with it within
  0.5 % and move < 0.25 % for a 3 % step change;
- a transient that ngspice aborts at a source breakpoint ("timestep too small", seen once on a
  flop at ss) is rerun with a 3 % smaller step (`oxb::tran`);
- setup, hold, recovery, removal and pulse widths are bisected inside ngspice (5 ps resolution,
  criterion in `char/liberty_seq.tcl`); the pass margin reads Q at the window start by
  interpolation (the first time point after it made hold times move 15 ps with the step size);
- checked: with every largest step changed by 0.1 %, all tables of the combinational cells moved
  < 0.1 % (timing) and < 0.25 % (power); with every step of sdfxtp_1 (tt), sdfrtp_1 (ss) and
  sedfxtp_1 (tt) 3 % smaller, delays, transitions and constraints moved < 0.25 %.

Setup/hold tables are 1x1 (data and CLK slew 0.053 ns, `oxb::constraint_slew_index`): a 3x3 index
costs nine times the bisections, which the 60-minute CI cannot afford with eight flops.

## Findings on tools (not in ../shared/notes)

- Magic's file locking: a batch step that opens a `.mag` another Magic holds opens it read-only
  and (in the macro's extraction at `make -j8`) without its subcells.  Every step runs `locking
  disable` (`tcl/magic/common.tcl`).
- ngspice writes stdout buffered and stderr unbuffered: in one file a warning split a printed
  `name = value` line.  Benches keep them apart (`oxb::ngspice`: `log` and `log.err`).
- The kit's SPICE netlists carry no junction areas (AD/AS/PD/PS) and no parasitics: every cell is
  compared beside the kit's own layout extracted by the same Magic flow (`build/kitext/`, from the
  kit's .mag read in place; `extract path` keeps every output under build/), flops also on our
  hand-written schematic against the kit's SPICE.
- Magic's extresist (8.3.629) gives each resistor-network node its share of the net's total
  capacitance, coupling included, as a capacitor to the substrate, and still writes the coupling
  capacitors between named nets: those count twice, and coupling between internal nets becomes
  capacitance to ground (Magic's tracker, #550).  `extract.tcl` also writes a C-only netlist
  (`build/ext/<cell>/c.spice`) that keeps every capacitor once; see `reports/parasitics.md`.
- Magic joins nodes by label name: every cell labels its own pwell, nwell and met2 straps VNB/VPB,
  so a hierarchical extraction (or `flatten` with the cells' labels) joined a cut strap, an untapped
  well or an island carrying a VNB label to VNB, and LVS matched.  `flatten -dotoplabels` keeps the
  top cell's labels only; `extract unique` then renames a top-level label that sits on two nets
  (`VNB_uq0`).  Under no dnwell a pwell extracts as the substrate (`VSUBS`), a node apart from the
  VNB of its tapped neighbours, so netgen sees it.
- In Magic's flattened layout a parent's nwell painted over a subcell's pwell does not cut that pwell
  (the subcell's paint wins); `flatten -doinplace` of an instance keeps its labels as hierarchical
  names (`F1/VNB`) in the parent.  Damage edits that cut wells are drawn in the cell.
- Magic writes the two nodes of a coupling capacitor in either order from run to run;
  `tcl/spice_sort.tcl` orders them, so an extracted netlist is the same text on every rebuild up
  to extresist's last-digit jitter.

