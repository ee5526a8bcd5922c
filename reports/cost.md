# Where the CPU goes (`make cost-report`, tcl/cost.tcl)

From the build of the last `make test` (2026-12-17 21:17 UTC): CPU = user + sys of each stage's
sub-make and every tool under it.  CPU s on a loaded machine of hyper-threads run high; compare runs made alike.

| stage | CPU s | wall s | baseline CPU s | ratio |
|---|---|---|---|---|
| env | 38 | 24 | 60 | 0.63 |
| layout | 41 | 6 | 40 | 1.02 |
| drc | 1431 | 204 | 1294 | 1.11 |
| lvs | 59 | 9 | 48 | 1.22 |
| sim | 57 | 10 | 394 | 0.14 |
| views | 3501 | 518 | 3326 | 1.05 |
| pnr | 115 | 76 | 131 | 0.88 |
| macro | 144 | 28 | 196 | 0.73 |
| checks | 1834 | 252 | 1644 | 1.12 |
| damage | 2185 | 327 | 2070 | 1.06 |
| figures | 452 | 67 | 572 | 0.79 |
| **all** | **9857** | | **9776** | **1.01** |

Characterization, per cell and corner: the ngspice session's wall seconds (one thread; under `make -j` on
as many cores as jobs, about its CPU) and its transients by kind (a search of N rounds is N transients).

| cell | corner | ngspice s | transients | by kind |
|---|---|---|---|---|
| `oxb__buf_16` | ss_100C_1v60 | 60.618 | 49 | delay, transition, power tables 49 |
| `oxb__buf_16` | tt_025C_1v80 | 58.476 | 49 | delay, transition, power tables 49 |
| `oxb__buf_8` | ss_100C_1v60 | 20.019 | 49 | delay, transition, power tables 49 |
| `oxb__buf_8` | tt_025C_1v80 | 18.063 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_16` | ss_100C_1v60 | 62.844 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_16` | tt_025C_1v80 | 50.231 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_8` | ss_100C_1v60 | 21.252 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_8` | tt_025C_1v80 | 18.062 | 49 | delay, transition, power tables 49 |
| `oxb__decap_4` | ss_100C_1v60 | 0.208 | 0 |  |
| `oxb__decap_4` | tt_025C_1v80 | 0.137 | 0 |  |
| `oxb__decap_8` | ss_100C_1v60 | 0.247 | 0 |  |
| `oxb__decap_8` | tt_025C_1v80 | 0.229 | 0 |  |
| `oxb__edfxtp_1` | ss_100C_1v60 | 140.22 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_1` | tt_025C_1v80 | 117.851 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_2` | ss_100C_1v60 | 149.341 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_2` | tt_025C_1v80 | 126.065 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__endcapl_4` | ss_100C_1v60 | 0.162 | 0 |  |
| `oxb__endcapl_4` | tt_025C_1v80 | 0.168 | 0 |  |
| `oxb__endcapr_4` | ss_100C_1v60 | 0.161 | 0 |  |
| `oxb__endcapr_4` | tt_025C_1v80 | 0.15 | 0 |  |
| `oxb__fill_1` | ss_100C_1v60 | 0.161 | 0 |  |
| `oxb__fill_1` | tt_025C_1v80 | 0.174 | 0 |  |
| `oxb__fill_2` | ss_100C_1v60 | 0.159 | 0 |  |
| `oxb__fill_2` | tt_025C_1v80 | 0.15 | 0 |  |
| `oxb__fill_4` | ss_100C_1v60 | 0.162 | 0 |  |
| `oxb__fill_4` | tt_025C_1v80 | 0.148 | 0 |  |
| `oxb__fill_8` | ss_100C_1v60 | 0.172 | 0 |  |
| `oxb__fill_8` | tt_025C_1v80 | 0.171 | 0 |  |
| `oxb__inv_1` | ss_100C_1v60 | 3.098 | 49 | delay, transition, power tables 49 |
| `oxb__inv_1` | tt_025C_1v80 | 2.669 | 49 | delay, transition, power tables 49 |
| `oxb__inv_12` | ss_100C_1v60 | 30.055 | 49 | delay, transition, power tables 49 |
| `oxb__inv_12` | tt_025C_1v80 | 31.546 | 49 | delay, transition, power tables 49 |
| `oxb__inv_4` | ss_100C_1v60 | 6.603 | 49 | delay, transition, power tables 49 |
| `oxb__inv_4` | tt_025C_1v80 | 8.226 | 49 | delay, transition, power tables 49 |
| `oxb__mux2_1` | ss_100C_1v60 | 36.058 | 147 | delay, transition, power tables 147 |
| `oxb__mux2_1` | tt_025C_1v80 | 38.476 | 147 | delay, transition, power tables 147 |
| `oxb__sdfrtp_1` | ss_100C_1v60 | 230.187 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_1` | tt_025C_1v80 | 220.638 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_2` | ss_100C_1v60 | 249.453 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_2` | tt_025C_1v80 | 257.799 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_1` | ss_100C_1v60 | 170.458 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_1` | tt_025C_1v80 | 161.888 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_2` | ss_100C_1v60 | 171.704 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_2` | tt_025C_1v80 | 167.957 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_4` | ss_100C_1v60 | 208.004 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_4` | tt_025C_1v80 | 225.978 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sedfxtp_1` | ss_100C_1v60 | 217.454 | 295 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 144, pulse-width searches 36, input capacitance 1, leakage states 64 |
| `oxb__sedfxtp_1` | tt_025C_1v80 | 239.319 | 295 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 144, pulse-width searches 36, input capacitance 1, leakage states 64 |
| `oxb__tapvb_1` | ss_100C_1v60 | 0.151 | 0 |  |
| `oxb__tapvb_1` | tt_025C_1v80 | 0.167 | 0 |  |
| `oxb__tiehi_1` | ss_100C_1v60 | 0.177 | 0 |  |
| `oxb__tiehi_1` | tt_025C_1v80 | 0.209 | 0 |  |
| `oxb__tielo_1` | ss_100C_1v60 | 0.188 | 0 |  |
| `oxb__tielo_1` | tt_025C_1v80 | 0.224 | 0 |  |

Median session: combinational cells 25.7 s (16 cell-corners), sequential cells 189.9 s (16; figure
`char_flop_median`, goal <= 60 s with 1x1 constraint tables).

Projection (session seconds, transients' share as measured): today 8 combinational cells with devices and 8 sequential;
with the open issues' cells (10 logic, 4 flops: SPEC.md 3.2, 3.3) at tt and ss, 5480 s; with 3x3 constraint
tables (the searches are 43 % of a flop's transients: nine points each) 21205 s; each further corner adds
half of that again (10603 s).  The plan to stay within 60 minutes on 2 cores is SPEC.md 10.1's.

## Runs

Whole runs of `make test` from a fresh clone (empty `HOME`), newest last; written by hand after
each run and kept by `make cost-report`.  CPU = user + sys of every stage.  CPU seconds on this
machine move with the core count and the load: on 8 cores the same checks spent 5,550 CPU s on a
quiet machine and 9,857 on a loaded one, and the same decks cost up to 40 % more from one 8-core
run to the next (characterization 2,489 -> 3,501 CPU s).  CPU / 2 of a run on more cores is therefore
an estimate of the 2-core time, no bound either way; only runs on equal core counts compare.

| commit / what | date (UTC) | cores | wall | CPU s | checks | note |
|---|---|---|---|---|---|---|
| before the body-bias gates | 2026-12-17 | 2 (pinned, idle) | 47.1 min | 4,364 (8 cores, idle) | 458 passed | 65.6 min on 2 pinned cores of a loaded machine |
| body-bias gates, spec, block timing | 2026-12-17 | 6 (`taskset -c 2-7`) | 26.3 min | 8,003 | 510 passed | a 2-core clone beside it: 44.4 min for its first eight stages (views 27.7, drc 9.2), ~70 min projected; per stage: env 58, layout 32, drc 1,078, lvs 42, sim 459, views 3,269, pnr 86, macro 144, checks 748, damage 1,530, figures 557; the body-bias gates ~460 CPU s in checks and ~420 in damage |
| sleep mode (SPEC.md 8.7, 8.8) | 2026-12-17 16:13 | 8 | 1,474 s | 8,810 | 557 | sleep checks ~700 CPU s, their damage groups ~150; `make retention` (~2.5 CPU h) is outside `make test` |
| 63bbe29 (baseline of `ci_cpu_ratio`) | 2026-12-17 19:34 | 8 | 1,576 s | 9,776 | 635 passed, 2 failed | `tests/cases/cost_baseline.txt`; whole model sections |
| lean model loading | 2026-12-17 20:14 | 8 | 1,167 s | 7,598 | 640 | function benches 394 -> 50-57 CPU s |
| 7cfdaa6 (11 more damage cases) | 2026-12-17 20:52 | 8 | 1,524 s | 9,857 | 651 passed | the checks that fail alone add ~780 CPU s (damage ~600) |
| 42659b4 | 2026-12-17 evening | 8 | 1,380 s | 8,992 | 651 passed | |
| cc1d828 | 2026-12-17 | 2 (pinned, quiet machine) | 2,730 s | 5,236 | 651 passed | a review run, its numbers as reported with it (not re-run in this tree); 7cfdaa6, the same checks, spent 9,857 CPU s on 8 cores |
| cc1d828 (with 2625ee7's figure texts: the same checks) | 2026-12-17 23:22 | 8 (quiet machine) | 917 s | 5,550 | 651 passed | in the work tree, empty `HOME`, `bash .ci/run`; ci_time estimate 46.2 min, damage 1,406 CPU s |
| c77a5b8 (issue 'Latch-up distance within each well...': same-well ties, make_deps, tree_moved, kit_models, every sleep state confirmed) | 2026-12-18 00:40 | 2 (`taskset -c 0,1`, fresh clone, empty `HOME`; the machine otherwise idle) | 2,502 s | 4,814 | 677 passed | per stage: env 19, layout 16, drc 624, lvs 22, sim 25, views 1,550, pnr 58, macro 69, checks 870, damage 1,306, figures 256; ci_time 41.7 min (met), damage stage 11.05 min, flop sessions median 83.3 s |
| ea03175 (the same checks) | 2026-12-18 01:29 | 8 (fresh clone, empty `HOME`, machine otherwise idle) | 829 s | 5,362 | 677 passed | the 2-core run of c77a5b8 spent 4,814 CPU s on the same checks |
