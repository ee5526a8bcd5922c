# Where the CPU goes (`make cost-report`, tcl/cost.tcl)

From the build of the last `make test` (2026-12-17 20:33 UTC): CPU = user + sys of each stage's
sub-make and every tool under it.  CPU s on a loaded machine of hyper-threads run high; compare runs made alike.

| stage | CPU s | wall s | baseline CPU s | ratio |
|---|---|---|---|---|
| env | 34 | 22 | 60 | 0.58 |
| layout | 38 | 5 | 40 | 0.93 |
| drc | 1075 | 151 | 1294 | 0.83 |
| lvs | 52 | 7 | 48 | 1.07 |
| sim | 50 | 9 | 394 | 0.13 |
| views | 2489 | 367 | 3326 | 0.75 |
| pnr | 104 | 70 | 131 | 0.79 |
| macro | 115 | 23 | 196 | 0.59 |
| checks | 1521 | 211 | 1644 | 0.93 |
| damage | 1678 | 231 | 2070 | 0.81 |
| figures | 442 | 68 | 572 | 0.77 |
| **all** | **7598** | | **9776** | **0.78** |

Characterization, per cell and corner: the ngspice session's wall seconds (one thread; under `make -j` on
as many cores as jobs, about its CPU) and its transients by kind (a search of N rounds is N transients).

| cell | corner | ngspice s | transients | by kind |
|---|---|---|---|---|
| `oxb__buf_16` | ss_100C_1v60 | 40.078 | 49 | delay, transition, power tables 49 |
| `oxb__buf_16` | tt_025C_1v80 | 40.699 | 49 | delay, transition, power tables 49 |
| `oxb__buf_8` | ss_100C_1v60 | 13.763 | 49 | delay, transition, power tables 49 |
| `oxb__buf_8` | tt_025C_1v80 | 15.594 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_16` | ss_100C_1v60 | 45.365 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_16` | tt_025C_1v80 | 39.139 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_8` | ss_100C_1v60 | 15.594 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_8` | tt_025C_1v80 | 15.202 | 49 | delay, transition, power tables 49 |
| `oxb__decap_4` | ss_100C_1v60 | 0.127 | 0 |  |
| `oxb__decap_4` | tt_025C_1v80 | 0.202 | 0 |  |
| `oxb__decap_8` | ss_100C_1v60 | 0.14 | 0 |  |
| `oxb__decap_8` | tt_025C_1v80 | 0.156 | 0 |  |
| `oxb__edfxtp_1` | ss_100C_1v60 | 93.646 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_1` | tt_025C_1v80 | 90.523 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_2` | ss_100C_1v60 | 99.574 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_2` | tt_025C_1v80 | 94.346 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__endcapl_4` | ss_100C_1v60 | 0.16 | 0 |  |
| `oxb__endcapl_4` | tt_025C_1v80 | 0.097 | 0 |  |
| `oxb__endcapr_4` | ss_100C_1v60 | 0.112 | 0 |  |
| `oxb__endcapr_4` | tt_025C_1v80 | 0.181 | 0 |  |
| `oxb__fill_1` | ss_100C_1v60 | 0.109 | 0 |  |
| `oxb__fill_1` | tt_025C_1v80 | 0.177 | 0 |  |
| `oxb__fill_2` | ss_100C_1v60 | 0.135 | 0 |  |
| `oxb__fill_2` | tt_025C_1v80 | 0.111 | 0 |  |
| `oxb__fill_4` | ss_100C_1v60 | 0.15 | 0 |  |
| `oxb__fill_4` | tt_025C_1v80 | 0.103 | 0 |  |
| `oxb__fill_8` | ss_100C_1v60 | 0.158 | 0 |  |
| `oxb__fill_8` | tt_025C_1v80 | 0.165 | 0 |  |
| `oxb__inv_1` | ss_100C_1v60 | 2.1 | 49 | delay, transition, power tables 49 |
| `oxb__inv_1` | tt_025C_1v80 | 1.864 | 49 | delay, transition, power tables 49 |
| `oxb__inv_12` | ss_100C_1v60 | 20.247 | 49 | delay, transition, power tables 49 |
| `oxb__inv_12` | tt_025C_1v80 | 20.987 | 49 | delay, transition, power tables 49 |
| `oxb__inv_4` | ss_100C_1v60 | 5.757 | 49 | delay, transition, power tables 49 |
| `oxb__inv_4` | tt_025C_1v80 | 4.813 | 49 | delay, transition, power tables 49 |
| `oxb__mux2_1` | ss_100C_1v60 | 26.533 | 147 | delay, transition, power tables 147 |
| `oxb__mux2_1` | tt_025C_1v80 | 24.771 | 147 | delay, transition, power tables 147 |
| `oxb__sdfrtp_1` | ss_100C_1v60 | 166.597 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_1` | tt_025C_1v80 | 165.778 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_2` | ss_100C_1v60 | 179.433 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_2` | tt_025C_1v80 | 176.465 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_1` | ss_100C_1v60 | 112.55 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_1` | tt_025C_1v80 | 108.771 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_2` | ss_100C_1v60 | 120.586 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_2` | tt_025C_1v80 | 117.448 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_4` | ss_100C_1v60 | 148.015 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_4` | tt_025C_1v80 | 144.292 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sedfxtp_1` | ss_100C_1v60 | 165.974 | 295 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 144, pulse-width searches 36, input capacitance 1, leakage states 64 |
| `oxb__sedfxtp_1` | tt_025C_1v80 | 159.082 | 295 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 144, pulse-width searches 36, input capacitance 1, leakage states 64 |
| `oxb__tapvb_1` | ss_100C_1v60 | 0.095 | 0 |  |
| `oxb__tapvb_1` | tt_025C_1v80 | 0.09 | 0 |  |
| `oxb__tiehi_1` | ss_100C_1v60 | 0.201 | 0 |  |
| `oxb__tiehi_1` | tt_025C_1v80 | 0.114 | 0 |  |
| `oxb__tielo_1` | ss_100C_1v60 | 0.128 | 0 |  |
| `oxb__tielo_1` | tt_025C_1v80 | 0.114 | 0 |  |

Median session: combinational cells 0.2 s (38 cell-corners), sequential cells 132.4 s (16; figure
`char_flop_median`, goal <= 60 s with 1x1 constraint tables).

Projection (session seconds, transients' share as measured): today 19 combinational and 8 sequential cells;
with the open issues' cells (10 logic, 4 flops: SPEC.md 3.2, 3.3) at tt and ss, 3189 s; with 3x3 constraint
tables (the searches are 43 % of a flop's transients: nine points each) 14159 s; each further corner adds
half of that again (7079 s).  The plan to stay within 60 minutes on 2 cores is SPEC.md 10.1's.
