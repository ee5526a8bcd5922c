# Figures

Every figure of the specification (SPEC.md 9 and 10.1): one row each, with its goal (the limit
`figure.<id>` of spec/limits.txt, which `tcl/figures.tcl` reads; the check `spec_tables` keeps
this column equal to it), the section that sets it and how it is measured.  `tcl/figures.tcl`
measures each row from this run's results (one measurement proc per `id`), adds a row for every
item of SPEC.md 11 not built in this run (spec/items.txt), writes `build/results/figures.txt` and
prints, at the end of `make` and `make test`, `unmet: N` and one row per unmet figure and per item
not built (SPEC.md 10.2).  A figure whose measurement is missing (no proc for its id, its bench not
built, an input file absent or unparsable) is unmet, with "missing: <why>" or "not built: <why>".
A figure computed from an estimate (the CI time on more than 2 cores) says "estimate" in its row
and its verdict, and is listed: an estimate is not a measurement.  The list does not fail CI; a
release does: `build/results/release.res` fails while any git tag exists and the list is not empty.
A bench of a figure that fails to run fails its stage of `make test` (a failure, not only an
unmet figure).

Ratios are ours / kit with the same bench, models, slews and loads, as in the headline of
reports/cells.md (tcl/report.tcl, parsing shared in tcl/compare_parse.tcl): ours from our Magic
PEX netlist (`build/compare/<cell>/<corner>.oxb.txt`), the kit's cell from its own layout extracted
by the same Magic flow (kit PEX, `.kpex.txt`).  The flops' texts are char/compare_seq.tcl's
`light` parts (`<corner>.oxb.light.txt`, `.kpex.light.txt`): the light-load clock-to-Q run and
the leakage runs of the full bench with the same deck lines, without its heavy-load run and setup
bisection; they print the same numbers as the full bench in a third of the CPU time.  A ratio is
compared with its goal unrounded (it is printed to 3 decimals; reports/cells.md rounds to 2);
"worst" is the largest ratio.  The goal reads: an operator (`<=`, `<`, `>=`, `>`), a number and
the unit its proc measures in (`x` for a ratio, `min`, `count`).

| id | figure | goal | spec | how measured |
|---|---|---|---|---|
| area_sdfxtp_1 | `oxb__sdfxtp_1` area | <= 1.25 x | SPEC.md 9 | Area of `oxb__sdfxtp_1` from the FIXED_BBOX of build/mag/oxb__sdfxtp_1.mag (Magic units of 0.005 um) / area of its kit pair in KIT_SEQ_PAIRS (`sky130_fd_sc_hd__sdfxtp_1`) from SIZE in the kit LEF `libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, read in place.  The "area" column of reports/cells.md's headline. |
| flop_clkq | flop clock-to-Q, light load, PEX vs kit PEX | <= 1.10 x | SPEC.md 9 | Every flop pair in KIT_SEQ_PAIRS (mk/views.mk; `oxb__edfxtp_2` against `edfxtp_1`, the kit has no `edfxtp_2`) at tt_025C_1v80, char/compare_seq.tcl (light parts): CLK 50 % to Q 50 % at the light load (5 fF, the first `clkq` line, checked to be 0.005 pF), rising and falling Q separately, ours PEX / kit PEX.  Measured: the worst of the 2 x flops ratios, naming its flop and edge.  A flop whose .oxb.light.txt or .kpex.light.txt is missing makes the figure missing. |
| flop_standby | flop zero-bias standby, PEX vs kit PEX | <= 1.00 x | SPEC.md 9 | The same flop pairs and files, tt_025C_1v80 only (ss_100C_1v60 is not measured: its benches would double the CI time this list adds): char/compare_seq.tcl's `offset 0.0 V` standby pW (clock stopped low, D = Q, mean of the two stored states, bodies at the rails; VPWR + VNB + VPB power), ours PEX / kit PEX.  Measured: the worst ratio, naming its flop. |
| drive_delay | drive-cell delay, PEX vs kit PEX | <= 1.00 x | SPEC.md 9 | Drive cells `oxb__inv_4`, `oxb__inv_12`, `oxb__buf_8`, `oxb__buf_16`, `oxb__clkbuf_8`, `oxb__clkbuf_16`, each with its kit pair in KIT_PAIRS (mk/views.mk), at tt_025C_1v80, char/compare.tcl: delay = mean of the rise and fall delay (input 50 % to output 50 %, input slew 0.053 ns) at the light load (5 fF, the first `load` line, checked to be 0.005 pF), ours PEX / kit PEX.  Measured: the worst ratio, naming its cell.  The cells are the ones named in backticks in this cell. |
| ci_time | CI time on 2 cores (`make test` from a fresh clone, `.ci/run`) | <= 60 min | SPEC.md 10.1 | Where `nproc` is 2: the run's wall time, now (when the list is computed, after the last stage) minus OXB_CI_START (epoch seconds exported by .ci/run at its start), or, when that is unset, the sum of the stages' wall seconds; said "wall time on 2 cores".  Elsewhere an **estimate**: the sum of user + sys CPU seconds of every stage (build/results/stage-<stage>.time, `wall W user U sys S`, written by mk/run.sh for each stage of `make test`) / 2, said "estimate: CPU time / 2 (N cores here; no bound ...)": no bound of the 2-core wall time either way: CPU seconds here move with the core count and the load (cc1d828 spent 5,236 CPU s pinned to 2 cores, 5,550 on 8 quiet cores; 7cfdaa6, the same checks, 9,857 on 8 loaded ones: reports/cost.md); its verdict is "estimate" and the row stays in the unmet list.  Every stage of `make test` must have its .time file, else the figure is missing. |
| damage_time | the damage cases (stage `damage` of `make test`) on 2 cores | <= 6 min | SPEC.md 10.1 | `build/results/stage-damage.time` (mk/run.sh): where `nproc` is 2 its wall seconds, said "wall time on 2 cores"; elsewhere an **estimate**, its user + sys CPU seconds / 2, said "estimate: CPU time / 2 (N cores here; no bound ...)" (no bound of the 2-core wall time, as for ci_time; verdict "estimate", listed as for ci_time).  Missing when the run has no damage stage. |
| ci_cpu_ratio | `make test`'s CPU against the baseline run the CPU work started from | <= 0.55 x | SPEC.md 10.1 | The sum of user + sys CPU seconds of every stage (build/results/stage-<stage>.time) over the sum of the `stage <name> <cpu s>` lines of tests/cases/cost_baseline.txt (a fresh clone's `make test` of the commit it names, on the machine and core count it names).  Measured only when this run and the baseline both ran on 2 cores (`nproc`, which follows `taskset`); any other pair is an **estimate**, said "estimate: another core count" or "estimate: only runs on 2 cores compare", listed whatever its value: CPU seconds of runs on 8 cores here move by up to 2x with the machine's load (reports/cost.md, runs).  Missing without `make test`'s stage times or the baseline. |
| char_flop_median | characterization session per flop and corner, median, 1x1 constraint tables | <= 60 s | SPEC.md 10.1 | The seconds char/liberty_seq.tcl prints for its ngspice session (`ngspice: N s`) in build/char/<flop>/liberty_<corner>.log, every flop of KIT_SEQ_PAIRS at every corner of SPEC.md 4.1: the median (of an even count, the mean of the middle two).  Wall seconds of one ngspice thread under the run's own load (`make -j` as many jobs as cores): about its CPU.  Missing when a log or its line is missing. |
| standby_monotonic | total standby power falls monotonically with reverse offset | <= 0 count | SPEC.md 9 | bias/leak.tcl (checks `bias_leak_<corner>`, mk/bias_leak.mk) at tt_025C_1v80 and ss_100C_1v60 (the corners of SPEC.md 4.1), offsets `bias.gate_offsets` (0 .. 0.2 V in 0.05 V steps), every flop of ours and the slice `oxb_cfg_tile` (PEX, with the well diodes of bias/wells.tcl), each stored state (a flop: Q = 0 and Q = 1; the slice: Q0..Q3 all 0 and all 1; clock stopped low, D = Q): DC operating points, the state read back at every point; total standby VDD I(VPWR) - VNB I(VNB) + VPB I(VPB) with the diodes (VNB <= 0) (`standby_pW` of build/bias/leak_<corner>.txt); measured: the number of steps where it does not fall (a rise; an equal value counts too), naming each series with a rise and its count.  "not built" while `bias_leak_<corner>` has not passed in the run or its file is absent; a file unparsable, or a series missing from it: "missing". |
| sleep_vs_nominal | bank sleep power per held bit against the kit flop at nominal supply | <= 0.001 x | SPEC.md 9 | Check `bank_sleep` (bias/sleep.tcl, SPEC.md 8.8): the bank `oxb_cfg8x8` (16 slices PEX, its service row's cells with devices, the macro's well diodes from its drawn areas) at its tt_025C_1v80 sleep point, over 64 bits, mean of bits all 0 and all 1, clock stopped, inputs at their isolation levels; over kit `sky130_fd_sc_hd__sdfxtp_1` (kit PEX with its nwell/substrate junction, by the kit's model of it, `sky130_fd_pr__model__parasitic__diode_ps2nw`) at 1.80 V, zero bias, same conditions.  From build/sleep/bank.txt; "not built" unless `bank_sleep` passed. |
| sleep_vs_kit_sleep | bank sleep power per held bit against the kit flop at its own best sleep point | <= 0.5 x | SPEC.md 9 | The same bank figure at each sleep corner (SPEC.md 4.4, 8.8) over kit `sdfxtp_1` at its own sleep point (ksleep.<corner>: its worst retention voltage plus retention.margin, VNB = 0, the grid's best VPB; taps' nwell not counted); measured: the greatest ratio over the corners, naming it.  The wells are priced with the kit's well-diode cards as ngspice reads them (NS = 1, SPEC.md 4.5); reports/sleep.md gives the ratio with NS = N beside it (the sensitivity, not the figure).  From build/sleep/bank.txt; "not built" unless `bank_sleep` passed. |
